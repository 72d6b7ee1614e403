#!/usr/bin/env tclsh
# Logic bench and reset test

# tclsh scripts/logic.tcl                     compile and run both in Icarus, then read them
# tclsh scripts/logic.tcl BENCH_LOG RESET_LOG read two logs that the benches wrote

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# Read a bench log. Every line must be a progress or mismatch line of the
# bench (prefix), blank, or one of the figures named, and each figure must
# be a count that is printed exactly once.
proc read_log {path prefix names} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set figures [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        if {$line eq "" || [string match "$prefix: *" $line]} continue
        if {![regexp {^(\w+) = (.*)$} $line -> name value]} {
            fail "$path line $number is not a line of the bench: \"$line\""
        }
        if {$name ni $names} {
            fail "$path line $number has an unknown figure \"$name\""
        }
        if {![regexp {^[0-9]+$} $value]} {
            fail "$path line $number: $name is not a count: \"$value\""
        }
        if {[dict exists $figures $name]} {
            fail "$path prints $name twice"
        }
        dict set figures $name [scan $value %d]
    }

    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "$path has no line \"$name = N\", so the bench did not finish"
        }
    }
    if {[dict get $figures checks] == 0} {
        fail "$path made no checks"
    }
    return $figures
}

# Compile one testbench with the RTL. A clean compile prints nothing, so any
# warning fails as well.
proc compile {bench image} {
    global root
    set sources [list [file join $root benches logic $bench] \
        [file join $root rtl dac_logic.sv] [file join $root rtl dac_logic_cosim.sv]]
    puts "logic: compiling $bench"
    set status [catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} output]
    if {$status != 0 || [string trim $output] ne ""} {
        puts $output
        fail "iverilog failed on $bench"
    }
}

# Run one image and keep its output as a log
proc simulate {image log} {
    puts "logic: running [file tail $image]"
    set status [catch {exec vvp -n $image > $log 2>@1} output]
    if {$status != 0} {
        if {[file exists $log]} {
            set channel [open $log r]
            puts [read $channel]
            close $channel
        }
        puts $output
        fail "vvp failed on [file tail $image]"
    }
}

if {[llength $argv] == 2} {
    lassign $argv bench_log reset_log
} elseif {[llength $argv] == 0} {
    if {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic]
    }
    file mkdir $folder
    set bench_log [file join $folder logic_bench.log]
    set reset_log [file join $folder logic_reset.log]
    file delete $bench_log $reset_log

    compile dac_logic_tb.sv [file join $folder logic_bench.vvp]
    compile dac_logic_reset_tb.sv [file join $folder logic_reset.vvp]
    simulate [file join $folder logic_bench.vvp] $bench_log
    simulate [file join $folder logic_reset.vvp] $reset_log
} else {
    fail "usage: tclsh scripts/logic.tcl ?BENCH_LOG RESET_LOG?"
}

# Read both logs before printing any figure
puts "logic: reading $bench_log and $reset_log"
set bench [read_log $bench_log logic_bench {checks failures}]
set reset [read_log $reset_log logic_reset {checks unknown_outputs failures}]

puts "logic: bench, [dict get $bench checks] checks, [dict get $bench failures] failed"
puts "logic: reset test, [dict get $reset checks] checks, [dict get $reset unknown_outputs] unknown output bits, [dict get $reset failures] wrong values"

# Count wrong values of the reset test as failures of the bench
puts "failures = [expr {[dict get $bench failures] + [dict get $reset failures]}]"
puts "unknown_outputs = [dict get $reset unknown_outputs]"
