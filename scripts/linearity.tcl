#!/usr/bin/env tclsh

package require math::fourier
source [file join [file dirname [file normalize [info script]]] codes.tcl]

namespace eval linearity {
    variable levels 256
    variable least_per_code 16
}

# RECORD
# One sample a line, "index code", with indices counting up by one.
proc linearity::read_codes {path} {
    variable levels
    if {![file exists $path]} {
        error "code list $path is missing"
    }
    if {[catch {open $path r} handle]} {
        error "code list $path cannot be read: $handle"
    }
    set text [read $handle]
    close $handle

    set codes {}
    set row 0
    set previous ""
    foreach line [split $text \n] {
        incr row
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(-?[0-9]+)\s+(-?[0-9]+)\s*$} $line -> index code]} {
            error "code list $path line $row is not two integers 'index code': '[string trim $line]'"
        }
        # scan reads leading zeros as decimal, where expr would take them as octal.
        scan $index %d index
        scan $code %d code
        if {$code < 0 || $code >= $levels} {
            error "code list $path line $row: code $code lies outside 0..[expr {$levels - 1}]"
        }
        if {$previous ne "" && $index != $previous + 1} {
            error "code list $path line $row: index $index follows $previous"
        }
        set previous $index
        lappend codes $code
    }
    if {[llength $codes] == 0} {
        error "code list $path holds no samples"
    }
    return $codes
}

# WORST PICK
# Largest magnitude and the signed value that has it.
proc linearity::worst {values} {
    set pick [codes::worst $values]
    return [list [expr {abs($pick)}] $pick]
}

# CODE DENSITY
proc linearity::histogram {codes} {
    variable levels
    set counts [lrepeat $levels 0]
    foreach code $codes {
        lset counts $code [expr {[lindex $counts $code] + 1}]
    }
    return $counts
}

# Codes 0 and 255 hold the overdrive and are left out. The INL of code k is that of its
# lower transition, against the line through the transitions into codes 1 and 255.
proc linearity::ramp {codes} {
    variable levels
    variable least_per_code
    set top [expr {$levels - 1}]
    set counts [histogram $codes]
    if {[lindex $counts 0] == 0 || [lindex $counts $top] == 0} {
        error "the ramp does not overdrive both ends (code 0: [lindex $counts 0] samples, code $top: [lindex $counts $top])"
    }
    set inner [tcl::mathop::+ {*}[lrange $counts 1 end-1]]
    set per_code [expr {double($inner) / ($levels - 2)}]
    if {$per_code < $least_per_code} {
        error [format "the ramp gives %.1f samples a code where at least %d are needed" $per_code $least_per_code]
    }

    set dnl {}
    set edges {0.0}
    foreach count [lrange $counts 1 end-1] {
        set width [expr {$count / $per_code}]
        lappend dnl [expr {$width - 1.0}]
        lappend edges [expr {[lindex $edges end] + $width}]
    }

    # End-point fit
    set first [lindex $edges 0]
    set slope [expr {([lindex $edges end] - $first) / ($levels - 2)}]
    set inl {}
    for {set k 0} {$k < $levels - 2} {incr k} {
        lappend inl [expr {[lindex $edges $k] - $first - $slope * $k}]
    }

    set missing [llength [lsearch -all -exact [lrange $counts 1 end-1] 0]]
    return [dict create dnl $dnl inl $inl missing $missing per_code $per_code \
        dnl_worst [worst $dnl] inl_worst [worst $inl]]
}

# SPECTRUM
# The record must be coherent: no window is applied and the fundamental is one bin.
proc linearity::sine {codes} {
    set count [llength $codes]
    if {$count < 64 || ($count & ($count - 1)) != 0} {
        error "a sine record needs a power-of-two length of at least 64, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$codes] / double($count)}]
    set centred [lmap code $codes {expr {$code - $mean}}]
    set transform [math::fourier::dft $centred]

    # One-sided power of bins 1 to N/2; the Nyquist bin has no mirror.
    set half [expr {$count / 2}]
    set powers {}
    for {set k 1} {$k <= $half} {incr k} {
        lassign [lindex $transform $k] real imaginary
        set weight [expr {$k == $half ? 1.0 : 2.0}]
        lappend powers [expr {$weight * ($real * $real + $imaginary * $imaginary)}]
    }

    set peak [tcl::mathfunc::max {*}$powers]
    if {$peak <= 0.0} {
        error "the record holds no signal"
    }
    set signal_bin [expr {[lsearch -exact -real $powers $peak] + 1}]
    set others [lreplace $powers [expr {$signal_bin - 1}] [expr {$signal_bin - 1}]]
    set rest [tcl::mathop::+ {*}$others]
    set spur [tcl::mathfunc::max {*}$others]
    if {$rest <= 0.0 || $spur <= 0.0} {
        error "the record holds nothing but the fundamental, so no SNDR can be read"
    }

    set sndr [expr {10.0 * log10($peak / $rest)}]
    return [dict create signal_bin $signal_bin sndr_db $sndr \
        sfdr_db [expr {10.0 * log10($peak / $spur)}] enob [expr {($sndr - 1.76) / 6.02}]]
}

# MAIN
proc linearity::main {arguments} {
    if {[llength $arguments] != 2 || [lindex $arguments 0] ni {ramp sine}} {
        error "usage: linearity.tcl ramp|sine CODE_LIST"
    }
    lassign $arguments mode path
    set codes [read_codes $path]

    if {$mode eq "ramp"} {
        set result [ramp $codes]
        lassign [dict get $result inl_worst] inl inl_signed
        lassign [dict get $result dnl_worst] dnl dnl_signed
        puts [format "inl_lsb = %.4f" $inl]
        puts [format "inl_worst_lsb = %.4f" $inl_signed]
        puts [format "dnl_lsb = %.4f" $dnl]
        puts [format "dnl_worst_lsb = %.4f" $dnl_signed]
        puts "missing_codes = [dict get $result missing]"
    } else {
        set result [sine $codes]
        puts "signal_bin = [dict get $result signal_bin]"
        puts [format "sndr_db = %.3f" [dict get $result sndr_db]]
        puts [format "sfdr_db = %.3f" [dict get $result sfdr_db]]
        puts [format "enob = %.3f" [dict get $result enob]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {linearity::main $argv} message]} {
        puts stderr "linearity.tcl: $message"
        exit 1
    }
}
