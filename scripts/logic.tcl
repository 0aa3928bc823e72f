#!/usr/bin/env tclsh

proc run_bench {vvp names} {
    if {![file exists $vvp]} {
        error "$vvp is missing; build it with make logic"
    }
    if {[catch {exec vvp -n $vvp} output]} {
        error "vvp $vvp failed: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (-?\d+)$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$vvp printed no $name"
        }
    }
    return $figures
}

# MAIN
# make logic runs the RTL bench with ideal decisions, the bench around the model and the reset
# test, and fails when any of them counts a fault. With "signoff" the model bench and the reset
# test run as the sign-off bench; it exits non-zero only when a bench cannot run, so that a bad
# figure is judged as a figure.
if {[catch {
    if {[lindex $argv 0] eq "signoff"} {
        lassign [lrange $argv 1 end] model_vvp reset_vvp
        set model [run_bench $model_vvp {failures checked}]
        set reset [run_bench $reset_vvp {unknown_bits checks}]
        puts "checked = [dict get $model checked]"
        puts "failures = [dict get $model failures]"
        puts "unknown_bits = [dict get $reset unknown_bits]"
        set bad 0
    } else {
        lassign $argv bench_vvp model_vvp reset_vvp
        set bench [run_bench $bench_vvp {failures checked}]
        set model [run_bench $model_vvp {failures checked}]
        set reset [run_bench $reset_vvp {unknown_bits checks}]
        puts "rtl_checked = [dict get $bench checked]"
        puts "rtl_failures = [dict get $bench failures]"
        puts "checked = [dict get $model checked]"
        puts "failures = [dict get $model failures]"
        puts "unknown_bits = [dict get $reset unknown_bits]"
        set bad [expr {[dict get $bench failures] + [dict get $model failures] + [dict get $reset unknown_bits]}]
    }
} message]} {
    puts stderr "logic.tcl: $message"
    exit 1
}
if {$bad > 0} {
    puts "LOGIC BENCHES FAILED"
    exit 1
}
