#!/usr/bin/env tclsh
# Test runner

# Runs each tests/*.test file in its own tclsh. A failure named in
# tests/misses (name, then its reason) is a listed miss and does not fail.

set here [file dirname [file normalize [info script]]]

set listed {}
set misses_file [file join $here misses]
if {[file exists $misses_file]} {
    set channel [open $misses_file r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend listed [lindex [split $line] 0]
    }
    close $channel
}

set passed 0
set failed 0
set missed 0
set broken 0
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    puts "running $name"
    set status [catch {exec tclsh $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "$name: no totals line, counted as broken"
        incr broken
        continue
    }
    if {$skip > 0} {
        puts "$name: $skip skipped tests, counted as failures"
        incr failed $skip
    }
    incr passed $pass
    foreach {line test} [regexp -all -inline -line {^==== (\S+) .* FAILED$} $output] {
        if {$test in $listed} {
            puts "$name: $test failed, listed miss"
            incr missed
        } else {
            incr failed
        }
    }
}

puts "listed misses: $missed"
if {$broken > 0} {
    puts "test files that did not finish: $broken"
    incr failed $broken
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
