# Logic bench reading tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc run_script {args} {
    global root cases
    set paths [lmap name $args {file join $cases $name}]
    set status [catch {exec tclsh [file join $root scripts logic.tcl] {*}$paths 2>@1} output]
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
    lindex [regexp -all -inline -line {^logic: (?!reading).*$} $output] end
}

# Write stand-ins for iverilog and vvp into a folder; broken names the one that fails
proc fake_tools {folder broken} {
    foreach tool {iverilog vvp} {
        set path [file join $folder $tool]
        set channel [open $path w]
        puts $channel "#!/bin/sh"
        if {$tool eq $broken} {
            puts $channel "echo \"$tool: stand-in failure\""
            puts $channel "exit 1"
        } elseif {$tool eq "iverilog"} {
            puts $channel "exit 0"
        } else {
            puts $channel "echo 'checks = 5'"
            puts $channel "echo 'unknown_outputs = 0'"
            puts $channel "echo 'failures = 0'"
        }
        close $channel
        file attributes $path -permissions 0755
    }
}

# Run the whole script with the stand-in tools first on the path
proc run_with_tools {broken} {
    global root env
    set folder [makeDirectory tools_$broken]
    fake_tools $folder $broken
    set saved [list $env(PATH) [array get env SIGNOFF_DIR]]
    set env(PATH) "$folder:$env(PATH)"
    set env(SIGNOFF_DIR) [makeDirectory run_$broken]
    set status [catch {exec tclsh [file join $root scripts logic.tcl] 2>@1} output]
    lassign $saved env(PATH) signoff_dir
    if {$signoff_dir eq {}} { unset env(SIGNOFF_DIR) } else { array set env $signoff_dir }
    removeDirectory tools_$broken
    removeDirectory run_$broken
    return [list $status $output]
}

test logic-clean {clean logs give no failure and no unknown output} -body {
    lassign [run_script logic_bench_clean.log logic_reset_clean.log] status output
    puts "  [join [figures $output] {, }]"
    list $status [figure $output failures] [figure $output unknown_outputs]
} -result {0 0 0}

test logic-failures {failures of the bench and wrong reset values add up} -body {
    lassign [run_script logic_bench_failures.log logic_reset_unknown.log] status output
    puts "  [join [figures $output] {, }]"
    list $status [figure $output failures] [figure $output unknown_outputs]
} -result {0 5 4}

test logic-bench-failures-alone {failures of the bench alone} -body {
    lassign [run_script logic_bench_failures.log logic_reset_clean.log] status output
    puts "  [join [figures $output] {, }]"
    list $status [figure $output failures] [figure $output unknown_outputs]
} -result {0 3 0}

test logic-missing-line {a bench log without its failures line fails} -body {
    lassign [run_script logic_bench_missing.log logic_reset_clean.log] status output
    puts "  [message $output]"
    list $status [figures $output] [string match {*has no line "failures = N"*} [message $output]]
} -result {1 {} 1}

test logic-reset-missing-line {a reset log without its unknown_outputs line fails} -body {
    lassign [run_script logic_bench_clean.log logic_reset_missing.log] status output
    puts "  [message $output]"
    list $status [figures $output] [string match {*has no line "unknown_outputs = N"*} [message $output]]
} -result {1 {} 1}

test logic-garbled {a garbled count fails} -body {
    lassign [run_script logic_bench_garbled.log logic_reset_clean.log] status output
    puts "  [message $output]"
    list $status [figures $output] [string match {*failures is not a count*} [message $output]]
} -result {1 {} 1}

test logic-stray-line {a line that the bench does not print fails} -body {
    lassign [run_script logic_bench_stray.log logic_reset_clean.log] status output
    puts "  [message $output]"
    list $status [figures $output] [string match {*line 2 is not a line of the bench*} [message $output]]
} -result {1 {} 1}

test logic-no-checks {a bench that checked nothing fails} -body {
    lassign [run_script logic_bench_no_checks.log logic_reset_clean.log] status output
    puts "  [message $output]"
    list $status [figures $output] [string match {*made no checks} [message $output]]
} -result {1 {} 1}

test logic-absent-log {a missing log fails} -body {
    lassign [run_script logic_bench_absent.log logic_reset_clean.log] status output
    puts "  [message $output]"
    list $status [figures $output] [string match {*cannot read*} [message $output]]
} -result {1 {} 1}

test logic-compile-fails {a failed compile fails with no figure} -body {
    lassign [run_with_tools iverilog] status output
    puts "  [message $output]"
    list $status [figures $output] [string match {*iverilog failed*} [message $output]]
} -result {1 {} 1}

test logic-run-fails {a failed simulation fails with no figure} -body {
    lassign [run_with_tools vvp] status output
    puts "  [message $output]"
    list $status [figures $output] [string match {*vvp failed*} [message $output]]
} -result {1 {} 1}

test logic-rtl {the RTL passes both benches in Icarus} -body {
    set folder [makeDirectory run_rtl]
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $root scripts logic.tcl] 2>@1} output]
    if {$saved eq {}} { unset env(SIGNOFF_DIR) } else { array set env $saved }
    removeDirectory run_rtl
    puts "  [join [figures $output] {, }]"
    list $status [figure $output failures] [figure $output unknown_outputs]
} -result {0 0 0}

cleanupTests
