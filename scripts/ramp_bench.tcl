#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]
source [file join $here codes.tcl]
source [file join $here model.tcl]

# TRANSISTOR RUN
proc transistor_run {folder} {
    set body [spice::read_body benches/ramp.sp]
    set deck [spice::write_deck $folder ramp.sp "artpipe ramp at 30 MS/s" $body]
    set figures [spice::run $folder $deck {power_mw supply_a supply_d}]
    foreach name {supply_a supply_d power_mw} {
        puts "$name = [dict get $figures $name]"
    }

    set table [file join $folder codes.txt]
    set results [codes::judge [codes::read_record [file join $folder record.txt]] 199.998e-9 64 5]
    set errors {}
    set handle [open $table w]
    puts $handle "instant_ns vd_mv code ideal error"
    foreach result $results {
        lappend errors [dict get $result error]
        puts $handle [format "%.4f %.3f %d %d %d" [expr {[dict get $result instant] * 1e9}] \
            [expr {[dict get $result vd] * 1e3}] [dict get $result code] \
            [dict get $result ideal] [dict get $result error]]
    }
    close $handle
    set worst [codes::worst $errors]
    puts "samples = [llength $results]"
    puts "worst_err_lsb = $worst"
    puts "max_err_lsb = [expr {abs($worst)}]"
    return $results
}

# MODEL ON THE SAME SAMPLES
# The model takes the transistor run's own sampling instants and input values, with its
# parameters from block runs at this corner, and every code is compared.
proc model_agreement {folder results} {
    lassign [model::block_runs $folder 0] parameters
    set input [file join $folder model_input.txt]
    set handle [open $input w]
    foreach result $results {
        puts $handle [format "%.6f %.9f" [expr {[dict get $result instant] * 1e9}] [dict get $result vd]]
    }
    close $handle
    set codes [model::run $folder $parameters $input [file join $folder model_codes.txt]]
    if {[llength $codes] != [llength $results]} {
        error "the model gave [llength $codes] codes for [llength $results] samples"
    }
    set differences {}
    foreach code $codes result $results {
        lappend differences [expr {$code - [dict get $result code]}]
    }
    set worst [codes::worst $differences]
    puts "model_worst_lsb = $worst"
    puts "model_agree_lsb = [expr {abs($worst)}]"
}

if {[catch {
    set folder [spice::setting SIGNOFF_DIR]
    set results [transistor_run $folder]
    model_agreement $folder $results
} message]} {
    puts stderr "ramp_bench.tcl: $message"
    exit 1
}
