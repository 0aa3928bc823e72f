#!/usr/bin/env tclsh

namespace eval pex {
    variable scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
}

# READING
proc pex::number {text} {
    variable scale
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

# Logical lines: continuations joined, comments and blank lines dropped. Magic ends some lines
# with an ngspice comment after a dollar sign.
proc pex::lines {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set result {}
    foreach line [split $text \n] {
        regsub {(;|\s\$).*} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $result]} {
                error "$path starts with a continuation line"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# A subcircuit call: name, nodes, model, then key=value pairs.
proc pex::element {line} {
    set words [regexp -all -inline {\S+} $line]
    set first [lsearch -glob $words *=*]
    if {$first < 0} {
        set first [llength $words]
    }
    if {$first < 3} {
        error "no nodes and model in '$line'"
    }
    set params [dict create]
    foreach word [lrange $words $first end] {
        if {![regexp {^([^=]+)=([^=]+)$} $word -> key value]} {
            error "bad parameter '$word' in '$line'"
        }
        dict set params [string tolower $key] $value
    }
    return [dict create name [lindex $words 0] nets [lrange $words 1 $first-2] \
        model [string tolower [lindex $words $first-1]] params $params]
}

proc pex::get {values key fallback} {
    return [expr {[dict exists $values $key] ? [dict get $values $key] : $fallback}]
}

proc pex::is_mos {model} {
    return [regexp {_[np]mos$} $model]
}

proc pex::read_schematic {path cell} {
    set ports {}
    set devices {}
    set inside 0
    foreach line [lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set ports [lrange $words 2 end]
            set inside 1
        } elseif {$key eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match -nocase x* $key]} {
            lappend devices [element $line]
        }
    }
    if {![llength $ports]} {
        error "$path has no .subckt $cell"
    }
    return [dict create ports $ports devices $devices]
}

proc pex::read_magic {path} {
    set devices {}
    set capacitors {}
    foreach line [lines $path] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt - .ends - .end {}
            c* {
                if {[llength $words] != 4} {
                    error "bad capacitor '$line'"
                }
                number [lindex $words 3]
                lappend capacitors [lrange $words 1 3]
            }
            x* {
                set device [element $line]
                if {[is_mos [dict get $device model]]} {
                    if {[llength [dict get $device nets]] != 4} {
                        error "a MOS device needs four nodes: '$line'"
                    }
                    foreach key {w l ad as pd ps} {
                        if {![dict exists $device params $key]} {
                            error "no $key in '$line'"
                        }
                        dict set device $key [number [dict get $device params $key]]
                    }
                    if {[dict exists $device params m]} {
                        error "Magic merged '$line' already; extract with merge none"
                    }
                }
                lappend devices $device
            }
            default {
                error "unexpected line '$line'"
            }
        }
    }
    if {![llength $devices]} {
        error "$path holds no device"
    }
    return [dict create devices $devices capacitors $capacitors]
}

# MERGING
# Fingers merge when they share model, l, finger width, gate and bulk and join the same pair of
# nets. Each junction is summed on the side of the net it sits on, because a finger may be turned
# the other way round from the first one.
proc pex::merge {devices} {
    set merged [dict create]
    set others {}
    foreach device $devices {
        if {![is_mos [dict get $device model]]} {
            lappend others $device
            continue
        }
        lassign [dict get $device nets] drain gate source bulk
        if {[llength [lsort -unique [list $drain $gate $source $bulk]]] == 1} {
            continue
        }
        set key [list [dict get $device model] [format %.4g [dict get $device l]] \
            [format %.4g [dict get $device w]] $gate $bulk [lsort [list $drain $source]]]
        if {![dict exists $merged $key]} {
            dict set merged $key [dict merge $device {ng 0 wt 0.0 at {} pt {}}]
        }
        set group [dict get $merged $key]
        dict incr group ng
        dict set group wt [expr {[dict get $group wt] + [dict get $device w]}]
        foreach {area perimeter net} [list ad pd $drain as ps $source] {
            dict set group at $net [expr {[get [dict get $group at] $net 0.0] + [dict get $device $area]}]
            dict set group pt $net [expr {[get [dict get $group pt] $net 0.0] + [dict get $device $perimeter]}]
        }
        dict set merged $key $group
    }
    return [concat [dict values $merged] $others]
}

# NAMING
# Nets and devices take the schematic's names where one schematic device fits exactly one merged
# device, given the nets already known, starting from the ports. Connectivity is left as it is.
proc pex::fits {map back mine theirs} {
    foreach net $mine other $theirs {
        if {[dict exists $map $net] || [dict exists $back $other]} {
            if {[get $map $net ""] ne $other} {
                return 0
            }
        } else {
            dict set map $net $other
            dict set back $other $net
        }
    }
    return 1
}

proc pex::size {device} {
    set params [dict get $device params]
    set w [expr {[dict exists $device wt] ? [dict get $device wt] : [number [get $params w 0]]}]
    return [list [expr {$w * [number [get $params m 1]]}] [number [get $params l 0]]]
}

proc pex::same_size {one two} {
    foreach a [size $one] b [size $two] {
        if {abs($a - $b) > 0.01 * max(abs($a), abs($b))} {
            return 0
        }
    }
    return 1
}

proc pex::name {devices schematic} {
    set map [dict create]
    set back [dict create]
    set lookup [dict create]
    foreach port [dict get $schematic ports] {
        dict set lookup [string tolower $port] $port
    }
    foreach device $devices {
        foreach net [dict get $device nets] {
            if {[dict exists $lookup [string tolower $net]]} {
                dict set map $net [dict get $lookup [string tolower $net]]
                dict set back [dict get $lookup [string tolower $net]] $net
            }
        }
    }

    set names [dict create]
    set used [dict create]
    set wanted [dict get $schematic devices]
    set progress 1
    while {$progress} {
        set progress 0
        foreach want $wanted {
            if {[dict exists $names [dict get $want name]]} {
                continue
            }
            set found {}
            set index 0
            foreach device $devices {
                set nets [dict get $device nets]
                set orders [list $nets]
                if {[is_mos [dict get $device model]]} {
                    lappend orders [lreplace $nets 0 2 [lindex $nets 2] [lindex $nets 1] [lindex $nets 0]]
                }
                if {![dict exists $used $index] && [dict get $device model] eq [dict get $want model]
                        && [same_size $device $want]} {
                    foreach order [lsort -unique $orders] {
                        if {[fits $map $back $order [dict get $want nets]]} {
                            lappend found [list $index $order]
                        }
                    }
                }
                incr index
            }
            if {[llength $found] == 1} {
                lassign [lindex $found 0] index order
                dict set names [dict get $want name] $index
                dict set used $index 1
                foreach net $order other [dict get $want nets] {
                    dict set map $net $other
                    dict set back $other $net
                }
                set progress 1
            }
        }
    }
    set called [dict create]
    dict for {want index} $names {
        dict set called $index $want
    }
    return [list $map $called]
}

# WRITING
proc pex::net {map net} {
    return [expr {[dict exists $map $net] ? [dict get $map $net] : $net}]
}

proc pex::write {path cell schematic devices capacitors} {
    lassign [name $devices $schematic] map called
    set lookup [dict create]
    foreach port [dict get $schematic ports] {
        dict set lookup [string tolower $port] $port
    }
    foreach device $devices {
        foreach net [dict get $device nets] {
            dict unset lookup [string tolower [net $map $net]]
        }
    }
    if {[dict size $lookup]} {
        error "no device of the layout reaches the port [join [dict values $lookup] {, }]"
    }

    set out [list "* $cell: Magic extraction, parallel fingers merged, shorted dummies dropped" \
        ".subckt $cell [dict get $schematic ports]"]
    set index 0
    foreach device $devices {
        set label [expr {[dict exists $called $index] ? [dict get $called $index] : [dict get $device name]}]
        set nets {}
        foreach node [dict get $device nets] {
            lappend nets [net $map $node]
        }
        if {[dict exists $device wt]} {
            lassign [dict get $device nets] drain gate source
            set sizes [format "w=%.6gu l=%.6gu ng=%d" [expr {[dict get $device wt] * 1e6}] \
                [expr {[dict get $device l] * 1e6}] [dict get $device ng]]

            # A device with both sides on one net has both sides summed there, so each takes half.
            set share [expr {$drain eq $source ? 0.5 : 1.0}]
            foreach {area perimeter side} [list ad pd $drain as ps $source] {
                append sizes [format " %s=%.6gp %s=%.6gu" \
                    $area [expr {$share * [dict get $device at $side] * 1e12}] \
                    $perimeter [expr {$share * [dict get $device pt $side] * 1e6}]]
            }
        } else {
            set sizes {}
            dict for {key value} [dict get $device params] {
                lappend sizes $key=$value
            }
        }
        lappend out "$label $nets [dict get $device model] $sizes"
        incr index
    }
    set total 0.0
    set count 0
    foreach capacitor $capacitors {
        lassign $capacitor one two value
        set one [net $map $one]
        set two [net $map $two]
        if {$one ne $two} {
            lappend out "C[incr count] $one $two $value"
            set total [expr {$total + [number $value]}]
        }
    }
    lappend out ".ends $cell"

    set handle [open $path w]
    puts $handle [join $out \n]
    close $handle
    return [dict create devices [llength $devices] named [dict size $called] capacitors $count farads $total]
}

proc pex::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: pex_merge.tcl CELL MAGIC_NETLIST SCHEMATIC OUTPUT"
    }
    lassign $arguments cell raw schematic output
    set found [read_magic $raw]
    set devices [merge [dict get $found devices]]
    set result [write $output $cell [read_schematic $schematic $cell] $devices [dict get $found capacitors]]
    puts [format "%s: %d devices (%d named as in the schematic) and %d capacitors, %.4g fF" $cell \
        [dict get $result devices] [dict get $result named] [dict get $result capacitors] \
        [expr {[dict get $result farads] * 1e15}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pex::main $argv} message]} {
        puts stderr "pex_merge.tcl: $message"
        exit 1
    }
}
