package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts codes.tcl]
set cases [file join $here cases]
set scratch [makeDirectory codes_scratch]

# SYNTHETIC RECORDS
# An ideal converter: the clock is high in p1, p1e falls lead seconds after the clock's
# falling edge, and sample n's code is loaded latency rising edges after its instant.
# shift moves the code stream by that many rising edges; bump adds to chosen codes.
proc synth {path args} {
    set options [dict create -period 33.333e-9 -lead 0.4e-9 -latency 5 -shift 0 -bump {} \
        -input ramp -gain 1.0 -samples 70 -step 0.2e-9 -invalid {}]
    foreach {key value} $args {
        dict set options $key $value
    }
    dict for {key value} $options {
        set [string range $key 1 end] $value
    }
    set vdd 1.2
    set stop [expr {($samples + 8) * $period}]
    set count [expr {int($stop / $step)}]

    set instants {}
    for {set n 0} {$n < $samples + 7} {incr n} {
        lappend instants [expr {($n + 0.5) * $period + $lead}]
    }

    set handle [open $path w]
    puts $handle "time vd p1e clk valid c7 c6 c5 c4 c3 c2 c1 c0"
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set vd [synth_input $input $t $stop $period]
        set phase [expr {fmod($t, $period) / $period}]
        set clk [expr {$vdd * [pulse $t $period 0.0]}]
        set p1e [expr {$vdd * [pulse $t $period $lead]}]

        # The register holds the latest sample loaded at (n + latency + shift) periods.
        set n [expr {int(floor($t / $period - $latency - $shift))}]
        set code 0
        set valid 0.0
        if {$n >= 0 && $n < [llength $instants]} {
            set sampled [synth_input $input [lindex $instants $n] $stop $period]
            set code [codes::ideal_code [expr {$sampled * $gain}]]
            if {[dict exists $bump $n]} {
                set code [expr {max(0, min(255, $code + [dict get $bump $n]))}]
            }
            set valid [expr {$n in $invalid ? 0.0 : $vdd}]
        }
        set bits {}
        foreach bit {7 6 5 4 3 2 1 0} {
            lappend bits [expr {($code >> $bit) & 1 ? $vdd : 0.0}]
        }
        puts $handle [join [list [format %.6e $t] [format %.6e $vd] $p1e $clk $valid {*}$bits]]
    }
    close $handle
    return $path
}

# High from delay to half a period plus delay in every period, with 0.4 ns linear edges
# so that every crossing lies between two record points.
proc pulse {t period delay} {
    set width 0.4e-9
    set cycle [expr {floor(($t - $delay + 0.25 * $period) / $period)}]
    set rise [expr {$cycle * $period + $delay}]
    set fall [expr {$rise + 0.5 * $period}]
    set level [expr {min(($t - $rise) / $width + 0.5, ($fall - $t) / $width + 0.5)}]
    return [expr {max(0.0, min(1.0, $level))}]
}

proc synth_input {input t stop period} {
    switch -- $input {
        ramp { return [expr {-0.49 + 0.98 * $t / $stop}] }
        sine { return [expr {0.49 * sin(2 * acos(-1) * 29.0 / 64.0 / $period * $t)}] }
        negative { return [expr {-0.3 - 0.15 * $t / $stop}] }
    }
    error "unknown input $input"
}

proc judge_file {path args} {
    set options [dict create -first 60e-9 -count 64 -latency 5]
    foreach {key value} $args {
        dict set options $key $value
    }
    set results [codes::judge [codes::read_record $path] [dict get $options -first] \
        [dict get $options -count] [dict get $options -latency]]
    set errors {}
    foreach result $results {
        lappend errors [dict get $result error]
    }
    return [codes::worst $errors]
}

# IDEAL CODE
test ideal-1 {one LSB is 1/256 V and mid-scale is 128} -body {
    list [codes::ideal_code 0.0] [codes::ideal_code 0.0039] [codes::ideal_code 0.0040] \
        [codes::ideal_code -0.0001] [codes::ideal_code 0.4999] [codes::ideal_code -0.5]
} -result {128 128 129 127 255 0}

test ideal-2 {clamps out of range} -body {
    list [codes::ideal_code 0.7] [codes::ideal_code -0.7]
} -result {255 0}

# KNOWN ANSWERS
test known-1 {an ideal ramp reads with no error} -body {
    judge_file [synth $scratch/ideal.txt]
} -result 0

test known-2 {one code off by +3 is found} -body {
    judge_file [synth $scratch/bump.txt -bump {20 3}]
} -result 3

test known-3 {a converter with twice the gain is caught} -body {
    expr {abs([judge_file [synth $scratch/gain.txt -gain 2.0]]) > 50}
} -result 1

test known-4 {negative inputs keep their sign} -body {
    judge_file [synth $scratch/negative.txt -input negative]
} -result 0

test known-5 {a near-Nyquist sine reads with no error} -body {
    judge_file [synth $scratch/sine.txt -input sine]
} -result 0

test known-6 {a sine read on the falling edge of p1e has no error} -body {
    judge_file [synth $scratch/sine_lead.txt -input sine -lead 2e-9]
} -result 0

test known-7 {the rising edge of p1e taken as the instant is caught} -body {
    # Inverting p1e puts its falling crossings where the rising ones were, half a cycle off.
    set columns [codes::read_record [synth $scratch/swapped.txt -input sine]]
    dict set columns p1e [lmap value [dict get $columns p1e] {expr {1.2 - $value}}]
    set errors [lmap result [codes::judge $columns 60e-9 64 5] {dict get $result error}]
    expr {abs([codes::worst $errors]) > 10}
} -result 1

test known-8 {codes loaded half a cycle late are caught} -body {
    expr {abs([judge_file [synth $scratch/late.txt -input sine -shift 0.5]]) > 10}
} -result 1

test known-9 {the wrong latency is caught} -body {
    expr {abs([judge_file [synth $scratch/ideal.txt] -latency 4]) > 0}
} -result 1

# WORST PICK
test worst-1 {unequal errors in one order} -body {
    codes::worst {2 -3 1}
} -result -3

test worst-2 {unequal errors in the other order} -body {
    codes::worst {1 -3 2}
} -result -3

test worst-3 {positive worst ahead of a smaller negative} -body {
    list [codes::worst {-2 3}] [codes::worst {3 -2}]
} -result {3 3}

test worst-4 {two bumped codes in both orders} -body {
    list [judge_file [synth $scratch/b1.txt -bump {10 2 30 -4}]] \
         [judge_file [synth $scratch/b2.txt -bump {10 -4 30 2}]]
} -result {-4 -4}

# BAD RECORDS
test bad-1 {a missing record fails} -body {
    codes::read_record $cases/no_such_record.txt
} -returnCodes error -match glob -result {*missing*}

test bad-2 {an empty record fails} -body {
    codes::read_record $cases/empty.txt
} -returnCodes error -match glob -result {*no data*}

test bad-3 {a header with no rows fails} -body {
    codes::read_record $cases/header_only.txt
} -returnCodes error -match glob -result {*no data*}

test bad-4 {a missing column fails} -body {
    codes::read_record $cases/missing_column.txt
} -returnCodes error -match glob -result {*no column c0*}

test bad-5 {a garbled value fails} -body {
    codes::read_record $cases/garbled.txt
} -returnCodes error -match glob -result {*not a number*}

test bad-6 {too few samples fail} -body {
    judge_file [synth $scratch/short.txt -samples 30]
} -returnCodes error -match regexp -result {samples where 64 were expected|record ends before}

test bad-7 {valid low at a read fails} -body {
    judge_file [synth $scratch/invalid.txt -invalid {33}]
} -returnCodes error -match glob -result {*valid is low*}

test bad-8 {a truncated row fails} -body {
    set path [synth $scratch/cut.txt]
    set handle [open $path a]
    puts $handle "1e-6 0.1 1.2"
    close $handle
    codes::read_record $path
} -returnCodes error -match glob -result {*fields, expected 13*}

test bad-9 {the script exits non-zero on a bad record} -body {
    set status [catch {exec [info nameofexecutable] [file join $here .. scripts codes.tcl] \
        $cases/garbled.txt -first 0 -count 64} output]
    list $status [string match *codes.tcl:* $output]
} -result {1 1}

test main-1 {the script prints the figure by name} -body {
    exec [info nameofexecutable] [file join $here .. scripts codes.tcl] \
        [synth $scratch/main.txt -bump {12 -2}] -first 60e-9 -count 64 -prefix ramp
} -result "ramp_samples = 64\nramp_worst_err_lsb = -2\nramp_max_err_lsb = 2"

cleanupTests
