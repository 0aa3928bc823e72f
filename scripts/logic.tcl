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
# With "reset" only the reset test runs, as the sign-off bench of the reset row; it exits
# non-zero only when the bench cannot run, so that a bad figure is judged as a figure.
if {[catch {
    if {[lindex $argv 0] eq "reset"} {
        set reset [run_bench [lindex $argv 1] {unknown_bits checks}]
        puts "unknown_bits = [dict get $reset unknown_bits]"
        set bad 0
    } else {
        lassign $argv bench_vvp reset_vvp
        set bench [run_bench $bench_vvp {failures checked}]
        set reset [run_bench $reset_vvp {unknown_bits checks}]
        puts "checked = [dict get $bench checked]"
        puts "failures = [dict get $bench failures]"
        puts "unknown_bits = [dict get $reset unknown_bits]"
        set bad [expr {[dict get $bench failures] + [dict get $reset unknown_bits]}]
    }
} message]} {
    puts stderr "logic.tcl: $message"
    exit 1
}
if {$bad > 0} {
    puts "LOGIC BENCHES FAILED"
    exit 1
}
