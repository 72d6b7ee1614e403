# Flow report reading tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc run_script {route slack sdc} {
    global root cases
    set paths [lmap name [list $route $slack $sdc] {file join $cases $name}]
    set status [catch {exec tclsh [file join $root scripts flow.tcl] {*}$paths 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} { return $value }
    return {}
}

proc figures {output} {
    regexp -all -inline -line {^\w+ = .*$} $output
}

proc message {output} {
    lindex [regexp -all -inline -line {^flow: (?!reading).*$} $output] end
}

proc near {value expected} {
    expr {$value ne {} && abs($value - $expected) <= 0.0005}
}

test flow-known-answer {setup and hold both worst at the slow corner} -body {
    lassign [run_script flow_route_clean.json flow_slack_slow_worse.rpt flow_derate.sdc] status output
    puts "  [join [figures $output] {, }]"
    list $status [figure $output route_violations] \
        [near [figure $output setup_slack_ns] 3.912] [near [figure $output hold_slack_ns] 0.119]
} -result {0 0 1 1}

test flow-other-order {setup and hold both worst at the fast corner} -body {
    lassign [run_script flow_route_clean.json flow_slack_fast_worse.rpt flow_derate.sdc] status output
    puts "  [join [figures $output] {, }]"
    list $status [near [figure $output setup_slack_ns] 3.912] [near [figure $output hold_slack_ns] 0.119]
} -result {0 1 1}

test flow-negative-hold {a hold miss at one corner keeps its sign} -body {
    lassign [run_script flow_route_clean.json flow_slack_negative_hold.rpt flow_derate.sdc] status output
    puts "  [join [figures $output] {, }]"
    list $status [near [figure $output setup_slack_ns] 3.912] [near [figure $output hold_slack_ns] -0.052]
} -result {0 1 1}

test flow-picoseconds {slack in ps is converted with the report's time unit} -body {
    lassign [run_script flow_route_clean.json flow_slack_picoseconds.rpt flow_derate.sdc] status output
    puts "  [join [figures $output] {, }]"
    list $status [near [figure $output setup_slack_ns] 3.9118] [near [figure $output hold_slack_ns] 0.1188]
} -result {0 1 1}

test flow-route-violations {the total after the last iteration, not an earlier one} -body {
    lassign [run_script flow_route_violations.json flow_slack_slow_worse.rpt flow_derate.sdc] status output
    puts "  [join [figures $output] {, }]"
    list $status [figure $output route_violations]
} -result {0 4}

test flow-route-no-total {a route report without the total fails} -body {
    lassign [run_script flow_route_no_total.json flow_slack_slow_worse.rpt flow_derate.sdc] status output
    puts "  [message $output]"
    list $status [figures $output] [string match {*has no detailedroute__route__drc_errors} [message $output]]
} -result {1 {} 1}

test flow-route-truncated {a truncated route report fails} -body {
    lassign [run_script flow_route_truncated.json flow_slack_slow_worse.rpt flow_derate.sdc] status output
    puts "  [message $output]"
    list $status [figures $output] [string match {*is not a JSON object} [message $output]]
} -result {1 {} 1}

test flow-slack-missing {a missing slack report fails} -body {
    lassign [run_script flow_route_clean.json flow_slack_absent.rpt flow_derate.sdc] status output
    puts "  [message $output]"
    list $status [figures $output] [string match {*cannot read*flow_slack_absent.rpt} [message $output]]
} -result {1 {} 1}

test flow-slack-no-corner {a report without the fast hold slack fails} -body {
    lassign [run_script flow_route_clean.json flow_slack_no_fast_hold.rpt flow_derate.sdc] status output
    puts "  [message $output]"
    list $status [figures $output] [string match {*has no hold slack at corner fast} [message $output]]
} -result {1 {} 1}

test flow-slack-garbled {a garbled slack fails} -body {
    lassign [run_script flow_route_clean.json flow_slack_garbled.rpt flow_derate.sdc] status output
    puts "  [message $output]"
    list $status [figures $output] [string match {*the slow hold slack is not a number*} [message $output]]
} -result {1 {} 1}

test flow-slack-no-unit {a report without its time unit fails} -body {
    lassign [run_script flow_route_clean.json flow_slack_no_unit.rpt flow_derate.sdc] status output
    puts "  [message $output]"
    list $status [figures $output] [string match {*has no time unit} [message $output]]
} -result {1 {} 1}

test flow-slack-unconstrained {the huge slack of an unconstrained design fails} -body {
    lassign [run_script flow_route_clean.json flow_slack_unconstrained.rpt flow_derate.sdc] status output
    puts "  [message $output]"
    list $status [figures $output] [string match {*means no constrained path} [message $output]]
} -result {1 {} 1}

test flow-no-derate {constraints without the derate fail} -body {
    lassign [run_script flow_route_clean.json flow_slack_slow_worse.rpt flow_no_derate.sdc] status output
    puts "  [message $output]"
    list $status [figures $output] [string match {*does not set the early derate to 0.95} [message $output]]
} -result {1 {} 1}

test flow-half-derate {a derate of 2.5 % fails} -body {
    lassign [run_script flow_route_clean.json flow_slack_slow_worse.rpt flow_half_derate.sdc] status output
    puts "  [message $output]"
    list $status [figures $output] [string match {*does not set the early derate to 0.95} [message $output]]
} -result {1 {} 1}

# Run the whole script against a stand-in flow folder
proc run_flow_home {flow_home} {
    global root env
    set saved [list [array get env FLOW_HOME] [array get env SIGNOFF_DIR]]
    set env(FLOW_HOME) $flow_home
    set env(SIGNOFF_DIR) [makeDirectory run_flow]
    set status [catch {exec tclsh [file join $root scripts flow.tcl] 2>@1} output]
    unset env(FLOW_HOME) env(SIGNOFF_DIR)
    foreach pair $saved { array set env $pair }
    removeDirectory run_flow
    return [list $status $output]
}

test flow-no-flow {a FLOW_HOME without the flow fails} -body {
    lassign [run_flow_home [file join [temporaryDirectory] nowhere]] status output
    puts "  [message $output]"
    list $status [figures $output] [string match {*does not point at the OpenROAD flow} [message $output]]
} -result {1 {} 1}

test flow-make-fails {a flow whose make fails gives no figure} -setup {
    set folder [makeDirectory broken_flow]
    makeFile "all:\n\t@echo stand-in flow stops\n\t@false" Makefile $folder
} -body {
    lassign [run_flow_home $folder] status output
    puts "  [message $output]"
    list $status [figures $output] [string match {*the flow failed} [message $output]] \
        [string match {*stand-in flow stops*} $output]
} -cleanup {
    removeDirectory broken_flow
} -result {1 {} 1 1}

cleanupTests
