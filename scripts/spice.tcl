#!/usr/bin/env tclsh

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# ENVIRONMENT
proc spice::setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set; this script runs as a signoff command bench"
    }
    return $env($name)
}

# DECK
# A deck is the title, the corner's header, the configured netlist and the bench body, with
# $ROOT replaced by the project's root. The compiled correction logic is linked into the run
# folder under a lower-case name, because ngspice lowers the case of d_cosim's path.
proc spice::write_deck {folder name title body} {
    variable root
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    foreach path [list $header $netlist] {
        if {![file exists $path]} {
            error "$path is missing"
        }
    }
    set vvp [file join $root build rtl artpipe_correct.vvp]
    if {[string match {*$ROOT/build/rtl/artpipe_correct.vvp*} $body]} {
        if {![file exists $vvp]} {
            error "$vvp is missing; build it with make rtl"
        }
        set link [file join $folder correct.vvp]
        file delete $link
        file link -symbolic $link $vvp
        set body [string map [list {$ROOT/build/rtl/artpipe_correct.vvp} ./correct.vvp] $body]
    }
    set body [string map [list {$ROOT} $root] $body]
    set path [file join $folder $name]
    set handle [open $path w]
    puts $handle $title
    puts $handle ".include \"$header\""
    puts $handle ".include \"$netlist\""
    puts $handle $body
    close $handle
    return $path
}

# Reads a bench body, dropping its title line and its .end. Files that it includes from the
# benches folder are written in place, so that $ROOT is replaced in them too.
proc spice::read_body {path {title 1}} {
    variable root
    set handle [open [file join $root $path] r]
    set lines [split [read $handle] \n]
    close $handle
    set kept {}
    foreach line [lrange $lines $title end] {
        if {[string trim [string tolower $line]] eq ".end"} continue
        if {[regexp -nocase {^\.include\s+\$ROOT/(benches/\S+)\s*$} $line -> included]} {
            lappend kept [read_body $included 0]
            continue
        }
        lappend kept $line
    }
    return [join $kept \n]
}

# RUN
# Runs one deck in its folder and returns the figures it printed as a dict. A run that ngspice
# aborts, or one that lacks a required figure, is an error. A deck that repeats a stopped
# analysis itself and exits non-zero when the repeat fails too is named in recovers.
proc spice::run {folder deck required {recovers 0}} {
    set log [file join $folder [file rootname [file tail $deck]].log]
    set status [catch {exec sh -c "cd '$folder' && ngspice -b '[file tail $deck]'" > $log 2>@1} message]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set patterns {{no simulations run} {[Ee]rror on line[^\n]*} {Unable to open input file[^\n]*} {mismatched XSPICE/co-simulator[^\n]*}}
    if {!$recovers} {
        lappend patterns {Timestep too small[^\n]*} {simulation\(s\) aborted} {[Ss]imulation interrupted due to error}
    }
    foreach pattern $patterns {
        if {[regexp $pattern $text found]} {
            error "[file tail $deck]: $found (see $log)"
        }
    }
    if {$status} {
        error "[file tail $deck]: ngspice failed: $message (see $log)"
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict set figures [string tolower $name] $value
        }
    }
    foreach name $required {
        if {![dict exists $figures $name]} {
            error "[file tail $deck] printed no $name (see $log)"
        }
    }
    return $figures
}
