#!/usr/bin/env tclsh

namespace eval codes {
    variable lsb [expr {1.0 / 256}]
    variable required {time vd p1e clk valid c7 c6 c5 c4 c3 c2 c1 c0}
}

# RECORD
# wrdata with wr_singlescale and wr_vecnames: one header line of names, then rows of numbers.
proc codes::read_record {path} {
    variable required
    if {![file exists $path]} {
        error "record $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} {
        error "record $path holds no data"
    }

    set names {}
    foreach name [lindex $lines 0] {
        lappend names [string tolower $name]
    }
    foreach name $required {
        if {[lsearch -exact $names $name] < 0} {
            error "record $path has no column $name"
        }
    }

    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set width [llength $names]
    set previous -Inf
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} count] || $count != $width} {
            error "record $path line $row has [expr {[catch {llength $line}] ? "unreadable" : $count}] fields, expected $width"
        }
        foreach name $names value $line {
            if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
                error "record $path line $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
        set now [lindex $line [lsearch -exact $names time]]
        if {$now < $previous} {
            error "record $path line $row: time runs backwards"
        }
        set previous $now
    }
    if {[llength [dict get $columns time]] < 2} {
        error "record $path holds no data"
    }
    return $columns
}

# WAVEFORM HELPERS
proc codes::mid_level {values} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high - $low < 0.1} {
        error "a logic column never switches"
    }
    return [expr {($low + $high) / 2.0}]
}

# Times where values cross level in the given direction (rise or fall), by linear interpolation.
proc codes::crossings {times values level direction} {
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set rising [expr {$v0 < $level && $v1 >= $level}]
        set falling [expr {$v0 > $level && $v1 <= $level}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
            lappend found [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

proc codes::value_at {times values when} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$when < [lindex $times $low] || $when > [lindex $times $high]} {
        error "time $when lies outside the record"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $when} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($when - $t0) / ($t1 - $t0)}]
}

proc codes::ideal_code {vd} {
    variable lsb
    set code [expr {int(floor($vd / $lsb)) + 128}]
    return [expr {max(0, min(255, $code))}]
}

# Largest magnitude of a list of signed values, with the sign kept; the first of equal
# magnitudes wins.
proc codes::worst {errors} {
    if {[llength $errors] == 0} {
        error "no values to judge"
    }
    set pick [lindex $errors 0]
    foreach error $errors {
        if {abs($error) > abs($pick)} {
            set pick $error
        }
    }
    return $pick
}

# CONVERSION
# Sample n is taken where p1e falls through mid-supply at stage 1's top-plate switch gate.
# Its code is loaded on the latency-th rising clk edge after that instant and read a quarter
# period later. Only samples whose instant lies in [first, first + count periods) are judged.
proc codes::judge {columns first count latency} {
    set times [dict get $columns time]
    set p1e [dict get $columns p1e]
    set clk [dict get $columns clk]

    set instants [crossings $times $p1e [mid_level $p1e] fall]
    set edges [crossings $times $clk [mid_level $clk] rise]
    if {[llength $edges] < 2} {
        error "the clock has fewer than two rising edges"
    }
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
    set level [mid_level [dict get $columns c0]]
    set valid_level [mid_level [dict get $columns valid]]
    set stop [expr {$first + $count * $period}]

    set results {}
    foreach instant $instants {
        if {$instant < $first || $instant >= $stop} continue
        set later {}
        foreach edge $edges {
            if {$edge > $instant} {
                lappend later $edge
            }
        }
        if {[llength $later] < $latency} {
            error "the record ends before the code of the sample at $instant"
        }
        set read [expr {[lindex $later [expr {$latency - 1}]] + $period / 4.0}]
        if {[value_at $times [dict get $columns valid] $read] < $valid_level} {
            error "valid is low when the code of the sample at $instant is read"
        }
        set code 0
        foreach bit {7 6 5 4 3 2 1 0} {
            set code [expr {2 * $code + ([value_at $times [dict get $columns c$bit] $read] > $level)}]
        }
        set vd [value_at $times [dict get $columns vd] $instant]
        set ideal [ideal_code $vd]
        lappend results [dict create instant $instant vd $vd code $code ideal $ideal error [expr {$code - $ideal}]]
    }
    if {[llength $results] != $count} {
        error "found [llength $results] samples where $count were expected"
    }
    return $results
}

proc codes::main {arguments} {
    set options [dict create -first 0 -count 64 -latency 5]
    if {[llength $arguments] % 2 == 0} {
        error "usage: codes.tcl RECORD ?-first SECONDS? ?-count N? ?-latency EDGES? ?-prefix NAME?"
    }
    set record [lindex $arguments 0]
    foreach {key value} [lrange $arguments 1 end] {
        if {$key ni {-first -count -latency -prefix -table}} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    set results [judge [read_record $record] [dict get $options -first] \
        [dict get $options -count] [dict get $options -latency]]

    set errors {}
    foreach result $results {
        lappend errors [dict get $result error]
    }
    if {[dict exists $options -table]} {
        set handle [open [dict get $options -table] w]
        puts $handle "instant_ns vd_mv code ideal error"
        foreach result $results {
            puts $handle [format "%.4f %.3f %d %d %d" [expr {[dict get $result instant] * 1e9}] \
                [expr {[dict get $result vd] * 1e3}] [dict get $result code] \
                [dict get $result ideal] [dict get $result error]]
        }
        close $handle
    }
    set prefix [expr {[dict exists $options -prefix] ? "[dict get $options -prefix]_" : ""}]
    set worst [worst $errors]
    puts "${prefix}samples = [llength $results]"
    puts "${prefix}worst_err_lsb = $worst"
    puts "${prefix}max_err_lsb = [expr {abs($worst)}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {codes::main $argv} message]} {
        puts stderr "codes.tcl: $message"
        exit 1
    }
}
