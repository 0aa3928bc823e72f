package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts linearity.tcl]
set cases [file join $here cases]
set scratch [makeDirectory linearity_scratch]

# SYNTHETIC CONVERTERS
# Transition k (1 to 255) enters code k, in LSB of input. Each change moves every transition
# above one code: widen CODE by +X or narrow it by -X.
proc transitions {args} {
    set levels {}
    for {set k 1} {$k <= 255} {incr k} {
        lappend levels [expr {double($k)}]
    }
    foreach {code change} $args {
        for {set k [expr {$code + 1}]} {$k <= 255} {incr k} {
            lset levels [expr {$k - 1}] [expr {[lindex $levels [expr {$k - 1}]] + $change}]
        }
    }
    return $levels
}

# Samples of a ramp from start to stop LSB. With transitions on quarter LSB and samples
# offset by 1/64 LSB, no sample lands on a transition and each count is exact.
proc ramp_codes {levels {step 0.03125} {start -20.0} {stop 260.0}} {
    set codes {}
    set code 0
    for {set n 0} {$start + ($n + 0.5) * $step < $stop} {incr n} {
        set x [expr {$start + ($n + 0.5) * $step}]
        while {$code < 255 && $x >= [lindex $levels $code]} {
            incr code
        }
        lappend codes $code
    }
    return $codes
}

# Expected DNL of code k and INL of its lower transition, from the transitions themselves.
proc geometry {levels} {
    set first [lindex $levels 0]
    set lsb [expr {([lindex $levels end] - $first) / 254.0}]
    set dnl {}
    set inl {}
    for {set k 1} {$k <= 254} {incr k} {
        set low [lindex $levels [expr {$k - 1}]]
        lappend dnl [expr {([lindex $levels $k] - $low) / $lsb - 1.0}]
        lappend inl [expr {($low - $first) / $lsb - ($k - 1)}]
    }
    return [dict create dnl $dnl inl $inl]
}

proc largest_difference {measured expected} {
    set largest 0.0
    foreach a $measured b $expected {
        set largest [expr {max($largest, abs($a - $b))}]
    }
    return $largest
}

# Coherent sine of cycles periods in count samples, rounded to codes and clipped to 0..255,
# with an optional third harmonic.
proc sine_codes {cycles amplitude centre {third 0.0} {count 4096}} {
    set pi [expr {acos(-1)}]
    set codes {}
    for {set n 0} {$n < $count} {incr n} {
        set phase [expr {2 * $pi * $cycles * $n / $count}]
        set x [expr {$centre + $amplitude * sin($phase) + $third * sin(3 * $phase + 0.3)}]
        lappend codes [expr {max(0, min(255, int(floor($x + 0.5))))}]
    }
    return $codes
}

# Power of one tone by correlation in time, and the AC power of the record (Parseval),
# so that the expected figures owe nothing to the transform under test.
proc tone_power {codes cycles} {
    set pi [expr {acos(-1)}]
    set count [llength $codes]
    set real 0.0
    set imaginary 0.0
    set n 0
    foreach code $codes {
        set phase [expr {2 * $pi * $cycles * $n / $count}]
        set real [expr {$real + $code * cos($phase)}]
        set imaginary [expr {$imaginary + $code * sin($phase)}]
        incr n
    }
    return [expr {2.0 * ($real * $real + $imaginary * $imaginary) / ($count * $count)}]
}

proc ac_power {codes} {
    set mean [expr {[tcl::mathop::+ {*}$codes] / double([llength $codes])}]
    set sum 0.0
    foreach code $codes {
        set sum [expr {$sum + ($code - $mean) ** 2}]
    }
    return [expr {$sum / [llength $codes]}]
}

proc expected_sndr {codes cycles} {
    set signal [tone_power $codes $cycles]
    return [expr {10.0 * log10($signal / ([ac_power $codes] - $signal))}]
}

proc write_codes {path codes} {
    set handle [open $path w]
    set n 0
    foreach code $codes {
        puts $handle "$n $code"
        incr n
    }
    close $handle
    return $path
}

proc lsb_figures {result} {
    lassign [dict get $result dnl_worst] dnl dnl_signed
    lassign [dict get $result inl_worst] inl inl_signed
    return [lmap value [list $dnl $dnl_signed $inl $inl_signed] {format %.4f $value}]
}

# A near-Nyquist input: 1857 cycles in 4096 samples (13.6 MHz at 30 MS/s).
set cycles 1857

# RAMP
test ramp-1 {an ideal converter has no DNL or INL, however far the ramp overdrives} -body {
    set result [linearity::ramp [ramp_codes [transitions] 0.03125 -60.0 300.0]]
    list [format %.6f [lindex [dict get $result dnl_worst] 0]] \
        [format %.6f [lindex [dict get $result inl_worst] 0]] [dict get $result missing]
} -result {0.000000 0.000000 0}

test ramp-2 {a code widened by half an LSB and a missing code} -body {
    set levels [transitions 100 0.5 150 -1.0]
    set result [linearity::ramp [ramp_codes $levels]]
    set expected [geometry $levels]
    list {*}[lsb_figures $result] \
        [format %.4f [lindex [dict get $result dnl] 99]] [format %.4f [lindex [dict get $result dnl] 149]] \
        [dict get $result missing] \
        [expr {[largest_difference [dict get $result dnl] [dict get $expected dnl]] < 1e-9}] \
        [expr {[largest_difference [dict get $result inl] [dict get $expected inl]] < 1e-9}]
} -result {1.0000 -1.0000 0.7949 0.7949 0.5030 -1.0000 1 1 1}

test ramp-3 {a narrowed code gives negative DNL and INL} -body {
    set levels [transitions 60 -0.5]
    set result [linearity::ramp [ramp_codes $levels]]
    set expected [geometry $levels]
    list {*}[lsb_figures $result] [dict get $result missing] \
        [expr {[largest_difference [dict get $result inl] [dict get $expected inl]] < 1e-9}]
} -result {0.4990 -0.4990 0.3826 -0.3826 0 1}

test ramp-4 {a quarter-LSB step reads as a quarter, not a half or an eighth} -body {
    lsb_figures [linearity::ramp [ramp_codes [transitions 128 0.25]]]
} -result {0.2488 0.2488 0.1249 -0.1249}

test ramp-5 {the INL of a code is that of its lower transition} -body {
    set result [linearity::ramp [ramp_codes [transitions 100 0.5]]]
    lmap code {1 100 101 254} {format %.4f [lindex [dict get $result inl] [expr {$code - 1}]]}
} -result {0.0000 -0.1945 0.3026 0.0020}

test ramp-6 {fewer than 16 samples a code fail} -body {
    linearity::ramp [ramp_codes [transitions] 0.125]
} -returnCodes error -match glob -result {*8.0 samples a code*at least 16*}

test ramp-7 {a ramp that stops short of code 255 fails} -body {
    linearity::ramp [ramp_codes [transitions] 0.03125 -20.0 250.0]
} -returnCodes error -match glob -result {*does not overdrive*}

test ramp-8 {a ramp that starts above code 0 fails} -body {
    linearity::ramp [ramp_codes [transitions] 0.03125 1.5 260.0]
} -returnCodes error -match glob -result {*does not overdrive*}

# SINE
test sine-1 {a full-scale quantised sine gives the ideal 8-bit SNDR} -body {
    set codes [sine_codes $cycles 127.4 127.5]
    set result [linearity::sine $codes]
    set expected [expected_sndr $codes $cycles]
    list [dict get $result signal_bin] [format %.2f $expected] \
        [expr {abs([dict get $result sndr_db] - $expected) < 0.01}]
} -result {1857 49.91 1}

test sine-2 {half the amplitude, off centre, loses about 6 dB and the DC is not counted} -body {
    set codes [sine_codes $cycles 63.7 100.0]
    set result [linearity::sine $codes]
    set expected [expected_sndr $codes $cycles]
    list [dict get $result signal_bin] [format %.2f $expected] \
        [expr {abs([dict get $result sndr_db] - $expected) < 0.01}]
} -result {1857 43.71 1}

test sine-3 {a third harmonic of 2 LSB sets SFDR and SNDR} -body {
    set codes [sine_codes $cycles 120.0 127.5 2.0]
    set result [linearity::sine $codes]
    set signal [tone_power $codes $cycles]
    set spur [tone_power $codes [expr {3 * $cycles}]]
    set sfdr [expr {10.0 * log10($signal / $spur)}]
    set sndr [expected_sndr $codes $cycles]
    list [format %.2f $sfdr] [expr {abs([dict get $result sfdr_db] - $sfdr) < 0.01}] \
        [format %.2f $sndr] [expr {abs([dict get $result sndr_db] - $sndr) < 0.01}]
} -result {35.60 1 35.42 1}

test sine-4 {ENOB follows SNDR} -body {
    set result [linearity::sine [sine_codes $cycles 127.4 127.5]]
    expr {abs([dict get $result enob] - ([dict get $result sndr_db] - 1.76) / 6.02) < 1e-12
        && abs([dict get $result enob] - 8.0) < 0.05}
} -result 1

test sine-5 {the fundamental is the largest bin, also at a low frequency} -body {
    set codes [sine_codes 7 100.0 127.5]
    set result [linearity::sine $codes]
    list [dict get $result signal_bin] \
        [expr {abs([dict get $result sndr_db] - [expected_sndr $codes 7]) < 0.01}]
} -result {7 1}

test sine-6 {a record that is no power of two fails} -body {
    linearity::sine [sine_codes $cycles 100.0 127.5 0.0 4095]
} -returnCodes error -match glob -result {*power-of-two*4095*}

test sine-7 {a constant record fails} -body {
    linearity::sine [lrepeat 4096 128]
} -returnCodes error -match glob -result {*no signal*}

# WORST PICK
test worst-1 {unequal values in one order} -body {
    linearity::worst {0.2 -0.5 0.3}
} -result {0.5 -0.5}

test worst-2 {unequal values in the other order} -body {
    linearity::worst {0.3 -0.5 0.2}
} -result {0.5 -0.5}

test worst-3 {a positive worst ahead of and behind a smaller negative} -body {
    list [linearity::worst {-0.2 0.5}] [linearity::worst {0.5 -0.2}]
} -result {{0.5 0.5} {0.5 0.5}}

test worst-4 {an empty list fails} -body {
    linearity::worst {}
} -returnCodes error -match glob -result {*no values*}

test worst-5 {two faulty codes in both orders} -body {
    list [lsb_figures [linearity::ramp [ramp_codes [transitions 40 -0.25 200 0.5]]]] \
         [lsb_figures [linearity::ramp [ramp_codes [transitions 40 0.5 200 -0.25]]]]
} -result {{0.4985 0.4985 0.4454 -0.4454} {0.4985 0.4985 0.4602 0.4602}}

# BAD RECORDS
test bad-1 {a missing code list fails} -body {
    linearity::read_codes $cases/no_such_codes.txt
} -returnCodes error -match glob -result {*missing*}

test bad-2 {an empty code list fails} -body {
    linearity::read_codes $cases/codes_empty.txt
} -returnCodes error -match glob -result {*no samples*}

test bad-3 {a garbled code fails} -body {
    linearity::read_codes $cases/codes_garbled.txt
} -returnCodes error -match glob -result {*line 3 is not two integers*}

test bad-4 {a code above 255 fails} -body {
    linearity::read_codes $cases/codes_high.txt
} -returnCodes error -match glob -result {*code 256 lies outside 0..255*}

test bad-5 {a negative code fails} -body {
    linearity::read_codes $cases/codes_low.txt
} -returnCodes error -match glob -result {*code -1 lies outside 0..255*}

test bad-6 {a skipped index fails} -body {
    linearity::read_codes $cases/codes_gap.txt
} -returnCodes error -match glob -result {*index 3 follows 1*}

test bad-7 {a third column fails} -body {
    linearity::read_codes $cases/codes_extra.txt
} -returnCodes error -match glob -result {*line 1 is not two integers*}

test bad-8 {leading zeros read as decimal} -body {
    set path [file join $scratch zeros.txt]
    set handle [open $path w]
    puts $handle "08 010\n09 0255"
    close $handle
    linearity::read_codes $path
} -result {10 255}

test bad-9 {the script exits non-zero on a missing, empty or garbled list} -body {
    lmap name {no_such_codes.txt codes_empty.txt codes_garbled.txt} {
        set status [catch {exec [info nameofexecutable] [file join $here .. scripts linearity.tcl] \
            ramp $cases/$name} output]
        list $status [string match linearity.tcl:* $output]
    }
} -result {{1 1} {1 1} {1 1}}

test bad-10 {the script exits non-zero on an unknown mode} -body {
    catch {exec [info nameofexecutable] [file join $here .. scripts linearity.tcl] \
        histogram $cases/codes_garbled.txt} output
} -result 1

# COMMAND LINE
test main-1 {the ramp figures print by name} -body {
    exec [info nameofexecutable] [file join $here .. scripts linearity.tcl] ramp \
        [write_codes [file join $scratch ramp.txt] [ramp_codes [transitions 100 0.5 150 -1.0]]]
} -result "inl_lsb = 0.7949\ninl_worst_lsb = 0.7949\ndnl_lsb = 1.0000\ndnl_worst_lsb = -1.0000\nmissing_codes = 1"

test main-2 {the sine figures print by name} -body {
    set codes [sine_codes $cycles 127.4 127.5]
    set output [exec [info nameofexecutable] [file join $here .. scripts linearity.tcl] sine \
        [write_codes [file join $scratch sine.txt] $codes]]
    set figures [dict create]
    foreach line [split $output \n] {
        regexp {^(\w+) = (-?[0-9.]+)$} $line -> name value
        dict set figures $name $value
    }
    list [dict keys $figures] [dict get $figures signal_bin] \
        [expr {abs([dict get $figures sndr_db] - [expected_sndr $codes $cycles]) < 0.01}]
} -result {{signal_bin sndr_db sfdr_db enob} 1857 1}

cleanupTests
