#!/usr/bin/env tclsh

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable vvp [file join $root build model artpipe_model.vvp]
    variable period_ns 33.333
    variable vref 0.5
    variable stages {1 2 3 4 5 6}
}

# BLOCK RUNS
# Each deck runs at the bench's corner and mismatch sample, so every stage gets its own
# transfer, capacitor ratio and comparator thresholds. Settling and noise come from one stage.
# With noise 0 the noise run is left out and the model adds none, as the transistors add none.
proc model::block_runs {folder {noise 1}} {
    variable stages
    variable period_ns
    variable vref
    set figures [dict create]

    set required [dict create transfer {} capratio {} thresholds {flash_low flash_mid flash_high} \
        settling {tau_ns window_ns}]
    if {$noise} {
        dict set required noise {noise_uv noise_opamp_uv noise_ktc_uv}
    }
    foreach stage $stages {
        dict lappend required transfer stage${stage}_points
        dict lappend required capratio stage${stage}_ratio
        dict lappend required thresholds stage${stage}_thi stage${stage}_tlo
    }
    dict for {name names} $required {
        set body [spice::read_body benches/model/$name.sp]
        set deck [spice::write_deck $folder model_$name.sp "artpipe model block run: $name" $body]
        set figures [dict merge $figures [spice::run $folder $deck $names [expr {$name eq "thresholds"}]]]
    }

    set parameters [file join $folder model.params]
    set handle [open $parameters w]
    puts $handle "vref $vref"
    puts $handle "period_ns $period_ns"
    puts $handle "window_ns [dict get $figures window_ns]"
    puts $handle "noise_seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : 1}]"
    foreach name {flash_low flash_mid flash_high} {
        puts $handle "$name [dict get $figures $name]"
    }
    set sigma [expr {$noise ? [dict get $figures noise_uv] * 1e-6 : 0.0}]
    foreach stage $stages {
        puts $handle "stage${stage}_ratio [dict get $figures stage${stage}_ratio]"
        puts $handle "stage${stage}_tau_ns [dict get $figures tau_ns]"
        puts $handle "stage${stage}_thi [dict get $figures stage${stage}_thi]"
        puts $handle "stage${stage}_tlo [dict get $figures stage${stage}_tlo]"
        puts $handle "stage${stage}_noise $sigma"
        set points [expr {int([dict get $figures stage${stage}_points])}]
        puts $handle "stage${stage}_points $points"
        for {set i 0} {$i < $points} {incr i} {
            foreach axis {x y} {
                set name stage${stage}_$axis$i
                if {![dict exists $figures $name]} {
                    error "the transfer run printed no $name"
                }
                puts $handle "$name [dict get $figures $name]"
            }
        }
    }
    close $handle
    return [list $parameters $figures]
}

# MODEL RUN
# Returns the codes the model gave, one for each line of the input file, in order.
proc model::run {folder parameters input output} {
    variable vvp
    if {![file exists $vvp]} {
        error "$vvp is missing; build it with make rtl"
    }
    if {[catch {exec vvp -n $vvp +params=$parameters +input=$input +output=$output} message]} {
        error "the model failed: $message"
    }
    set handle [open $output r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set codes {}
    set expected 0
    foreach line $lines {
        if {[llength $line] != 2 || [lindex $line 0] != $expected || ![string is integer -strict [lindex $line 1]]} {
            error "$output: unreadable line '$line'"
        }
        lappend codes [lindex $line 1]
        incr expected
    }
    return $codes
}
