#!/usr/bin/env tclsh
# dac_logic through the stock OpenROAD flow

# tclsh scripts/flow.tcl                              run the flow, then read its reports
# tclsh scripts/flow.tcl ROUTE_JSON SLACK_REPORT SDC  read the reports of a finished run

package require json

set root [file dirname [file dirname [file normalize [info script]]]]
set corners {slow fast}
set cores 2

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Return the router's violations left after its last iteration
proc read_route_violations {path} {
    set text [read_text $path]
    if {[catch {json::json2dict $text} metrics] || [catch {dict size $metrics}]} {
        fail "$path is not a JSON object"
    }
    set key detailedroute__route__drc_errors
    if {![dict exists $metrics $key]} {
        fail "$path has no $key"
    }
    set value [dict get $metrics $key]
    if {![regexp {^[0-9]+$} $value]} {
        fail "$path: $key is not a count: \"$value\""
    }
    return [scan $value %d]
}

# Return corner -> {setup S hold H} in ns from the report that the final
# stage writes: a line "time_unit SECONDS", then "CORNER setup|hold SLACK"
# in that unit for every corner
proc read_corner_slack {path corners} {
    set text [read_text $path]
    set slack [dict create]
    set unit {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {[llength $words] == 2 && [lindex $words 0] eq "time_unit"} {
            set value [lindex $words 1]
            if {$unit ne {} || ![string is double -strict $value] || $value < 1e-13 || $value > 1e-8} {
                fail "$path line $number: bad or repeated time unit \"$value\""
            }
            set unit $value
            continue
        }
        lassign $words corner check value
        if {[llength $words] != 3 || $corner ni $corners || $check ni {setup hold}} {
            fail "$path line $number is not a slack line: \"$line\""
        }
        if {![string is double -strict $value]} {
            fail "$path line $number: the $corner $check slack is not a number: \"$value\""
        }
        if {[dict exists $slack $corner $check]} {
            fail "$path gives the $corner $check slack twice"
        }
        dict set slack $corner $check $value
    }
    if {$unit eq {}} {
        fail "$path has no time unit"
    }

    # Convert to ns. OpenSTA gives a huge slack when no path is constrained.
    foreach corner $corners {
        foreach check {setup hold} {
            if {![dict exists $slack $corner $check]} {
                fail "$path has no $check slack at corner $corner"
            }
            set value [expr {[dict get $slack $corner $check] * $unit / 1e-9}]
            if {abs($value) > 1e3} {
                fail "$path: the $corner $check slack of $value ns means no constrained path"
            }
            dict set slack $corner $check $value
        }
    }
    return $slack
}

# Check that the constraints of the final stage still hold the 5 % derate
proc check_derate {path} {
    set text [read_text $path]
    foreach {edge factor} {early 0.95 late 1.05} {
        set found 0
        foreach line [split $text \n] {
            if {[regexp "^\\s*set_timing_derate\\s+-$edge\\s+(\\S+)\\s*\$" $line -> value]
                    && [string is double -strict $value] && abs($value - $factor) < 1e-6} {
                set found 1
            }
        }
        if {!$found} {
            fail "$path does not set the $edge derate to $factor"
        }
    }
}

# Run the flow on two cores in a fresh work folder
proc run_flow {work} {
    global root env cores
    if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) Makefile]]} {
        fail "FLOW_HOME does not point at the OpenROAD flow"
    }
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]
    set times [file join $work time.txt]
    puts "flow: running the flow in $work, log in $log"
    set status [catch {
        exec /usr/bin/time -o $times -f "%e %U %S" \
            make -f [file join $env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=[file join $root layout flow config.mk] \
            WORK_HOME=$work NUM_CORES=$cores >& $log
    } output]
    if {$status != 0} {
        puts [join [lrange [split [read_text $log] \n] end-40 end] \n]
        puts $output
        fail "the flow failed"
    }

    # Give the time of the whole make, its children included
    set words [regexp -all -inline {\S+} [read_text $times]]
    if {[llength $words] != 3 || ![string is double -strict [lindex $words 0]]} {
        fail "cannot read the run time in $times"
    }
    lassign $words wall user system
    puts [format "flow: finished in %.0f s wall and %.0f s CPU" $wall [expr {$user + $system}]]
}

if {[llength $argv] == 3} {
    lassign $argv route_json slack_report final_sdc
} elseif {[llength $argv] == 0} {
    if {[info exists env(SIGNOFF_DIR)]} {
        set work [file join $env(SIGNOFF_DIR) flow]
    } else {
        set work [file join $root build flow]
    }
    run_flow $work
    set stage [file join ihp-sg13g2 dac_logic base]
    set route_json [file join $work logs $stage 5_2_route.json]
    set slack_report [file join $work reports $stage corner_slack.rpt]
    set final_sdc [file join $work results $stage 6_final.sdc]
} else {
    fail "usage: tclsh scripts/flow.tcl ?ROUTE_JSON SLACK_REPORT SDC?"
}

# Read everything before printing any figure
puts "flow: reading $route_json, $slack_report and $final_sdc"
check_derate $final_sdc
set violations [read_route_violations $route_json]
set slack [read_corner_slack $slack_report $corners]

# Take the worse corner of each check
set setup {}
set hold {}
foreach corner $corners {
    set corner_setup [dict get $slack $corner setup]
    set corner_hold [dict get $slack $corner hold]
    puts [format "flow: %s corner, setup slack %.3f ns, hold slack %.3f ns" $corner $corner_setup $corner_hold]
    if {$setup eq {} || $corner_setup < $setup} { set setup $corner_setup }
    if {$hold eq {} || $corner_hold < $hold} { set hold $corner_hold }
}

puts "route_violations = $violations"
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
