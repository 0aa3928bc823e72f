#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]
source [file join $here model.tcl]

# INPUTS
# A ramp of 17 samples a code from 3 codes below to 3 codes above full scale, and a coherent
# sine of 1857 cycles in 4096 samples (13.60 MHz at 30 MS/s) at 0.49 V peak.
proc write_ramp {path} {
    set lsb [expr {1.0 / 256}]
    set low [expr {-0.5 - 3 * $lsb}]
    set high [expr {0.5 + 3 * $lsb}]
    set count [expr {262 * 17}]
    set handle [open $path w]
    for {set n 0} {$n < $count} {incr n} {
        puts $handle [format "%.4f %.9f" [expr {$n * $model::period_ns}] \
            [expr {$low + ($high - $low) * $n / ($count - 1)}]]
    }
    close $handle
}

proc write_sine {path} {
    set pi [expr {acos(-1)}]
    set handle [open $path w]
    for {set n 0} {$n < 4096} {incr n} {
        puts $handle [format "%.4f %.9f" [expr {$n * $model::period_ns}] \
            [expr {0.49 * sin(2 * $pi * 1857 * $n / 4096.0)}]]
    }
    close $handle
}

# FIGURES
proc measure {mode path names} {
    global here
    if {[catch {exec tclsh [file join $here linearity.tcl] $mode $path} output]} {
        error "linearity.tcl $mode failed: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "linearity.tcl $mode printed no $name"
        }
        puts "$name = [dict get $figures $name]"
    }
}

# MAIN
# The noise estimate from .noise and kT/C is added in the model at every stage's sampling.
if {[catch {
    set folder [spice::setting SIGNOFF_DIR]
    lassign [model::block_runs $folder 1] parameters figures
    foreach name {noise_uv noise_opamp_uv noise_ktc_uv tau_ns window_ns} {
        puts "$name = [dict get $figures $name]"
    }

    write_ramp [file join $folder ramp_input.txt]
    model::run $folder $parameters [file join $folder ramp_input.txt] [file join $folder ramp_codes.txt]
    measure ramp [file join $folder ramp_codes.txt] {inl_lsb dnl_lsb}

    write_sine [file join $folder sine_input.txt]
    model::run $folder $parameters [file join $folder sine_input.txt] [file join $folder sine_codes.txt]
    measure sine [file join $folder sine_codes.txt] {sndr_db sfdr_db enob}
} message]} {
    puts stderr "model_bench.tcl: $message"
    exit 1
}
