#!/usr/bin/env tclsh

package require json

proc fail {message} {
    puts stderr "run_flow.tcl: $message"
    exit 1
}

proc slurp {path what} {
    if {![file isfile $path] || [catch {open $path r} handle]} {
        fail "the $what $path is missing or unreadable"
    }
    set text [read $handle]
    close $handle
    return $text
}

proc metric {path key} {
    if {[catch {json::json2dict [slurp $path "metrics file"]} metrics]} {
        fail "the metrics file $path cannot be parsed: $metrics"
    }
    if {![dict exists $metrics $key]} {
        fail "the metrics file $path has no $key"
    }
    set value [dict get $metrics $key]
    if {![string is double -strict $value]} {
        fail "the metrics file $path gives $key as '$value'"
    }
    return $value
}

# CPU seconds of every child process waited for so far (cutime and cstime in /proc/self/stat).
proc child_cpu_seconds {} {
    set stat [slurp /proc/self/stat "process status"]
    set fields [string range $stat [expr {[string last ")" $stat] + 2}] end]
    lassign [lrange $fields 13 14] user system
    return [expr {($user + $system) / double([exec getconf CLK_TCK])}]
}

# Worst slack by corner and check from the final report's "corner NAME CHECK" sections.
proc corner_slacks {path} {
    set slacks [dict create]
    set section ""
    set row 0
    foreach line [split [slurp $path "corner slack report"] \n] {
        incr row
        set line [string trim $line]
        if {[regexp {^corner (\S+) (setup|hold)$} $line -> corner check]} {
            set section [list $corner $check]
        } elseif {$line eq "" || [regexp {^-+$} $line] || [regexp {^Group\s+Slack$} $line]} {
            continue
        } elseif {$section ne "" && [regexp {^(\S+)\s+(-?[0-9]+\.[0-9]+)$} $line -> group slack]} {
            if {[dict exists $slacks $section $group]} {
                fail "$path line $row: group $group appears twice under corner $section"
            }
            dict set slacks $section $group $slack
        } else {
            fail "$path line $row cannot be read: '$line'"
        }
    }
    return $slacks
}

# SETUP
if {[llength $argv] != 1} {
    fail "usage: tclsh flow/run_flow.tcl WORK_FOLDER"
}
if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not name an OpenROAD flow with its Makefile"
}
set flow [file dirname [file normalize [info script]]]
set home [file normalize $env(FLOW_HOME)]
set work [file normalize [lindex $argv 0]]
if {$work eq $home || [string first $home/ $work/] == 0} {
    fail "the work folder $work lies inside FLOW_HOME"
}
file mkdir $work
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
set reports [file join $work reports ihp-sg13g2 artpipe_correct base]
set logs [file join $work logs ihp-sg13g2 artpipe_correct base]

# FLOW
set log [file join $work flow.log]
set start [clock milliseconds]
set cpu_start [child_cpu_seconds]
set status [catch {exec make -C $work -f [file join $home Makefile] DESIGN_CONFIG=[file join $flow config.mk] \
    WORK_HOME=$work NUM_CORES=1 finish >& $log} message]
set wall [expr {([clock milliseconds] - $start) / 1000.0}]
set cpu [expr {[child_cpu_seconds] - $cpu_start}]
set timing [format "flow wall %.0f s, cpu %.0f s" $wall $cpu]
set handle [open [file join $work flow_time.txt] w]
puts $handle $timing
close $handle
puts stderr $timing
if {$status} {
    set lines [split [string trimright [slurp $log "flow log"]] \n]
    puts stderr [join [lrange $lines end-29 end] \n]
    fail "the flow stopped ([lindex [split $message \n] end]); its log is $log"
}

# ROUTING
# Unrouted nets stop the routing step itself, so a finished flow has none.
set listed [regexp -all -line {^\s*violation type:} [slurp [file join $reports 5_route_drc.rpt] "routing DRC report"]]
set route [file join $logs 5_2_route.json]
set drc [metric $route detailedroute__route__drc_errors]
if {$drc != $listed} {
    fail "the router counts $drc DRC violations and its report lists $listed"
}
set antenna [metric $route detailedroute__antenna__violating__nets]
if {$drc < 0 || $antenna < 0} {
    fail "the router reports $drc DRC violations and $antenna antenna nets"
}

# TIMING
set slacks [corner_slacks [file join $reports 6_corner_slack.rpt]]
set worst [dict create]
foreach check {setup hold} {
    set values {}
    foreach corner {slow fast} {
        if {![dict exists $slacks [list $corner $check]]} {
            fail "the corner slack report has no $check slack at $corner"
        }
        lappend values {*}[dict values [dict get $slacks [list $corner $check]]]
    }
    dict set worst $check [tcl::mathfunc::min {*}$values]
    foreach corner {slow fast} {
        puts stderr [format "%s slack at %s: %.3f ns" $check $corner \
            [tcl::mathfunc::min {*}[dict values [dict get $slacks [list $corner $check]]]]]
    }
    set overall [metric [file join $logs 6_report.json] finish__timing__${check}__ws]
    if {abs([dict get $worst $check] - $overall) > 0.001} {
        fail "the worst $check slack at the corners, [dict get $worst $check] ns, differs from the final report's $overall ns"
    }
}

puts "violations = [expr {int($drc + $antenna)}]"
puts [format "setup_slack_ns = %.3f" [dict get $worst setup]]
puts [format "hold_slack_ns = %.3f" [dict get $worst hold]]
