#!/usr/bin/env tclsh
# Whole-circuit error at the end of each period

source [file join [file dirname [file normalize [info script]]] settle.tcl]

namespace eval whole {
    # ideal full-scale span times the gain that the 630 ohm ladder output
    # leaves under the 200 kohm loads
    variable expected_span [expr {3.0 * 1023 / 1024 * 200e3 / (200e3 + 630)}]
}

# Read the output at the end of every clock period, just ahead of the next
# rising edge, with the code that the edge clocked in.
proc whole::samples {data args} {
    set options [dict merge [dict create -guard 2e-9 -skip_before 0] $args]
    set time [dict get $data time]
    set clock [dict get $data clk]
    set high 0.0
    foreach v $clock { set high [expr {max($high, $v)}] }
    set edges [settle::rising_edges $time $clock [expr {$high / 2}]]
    if {[llength $edges] < 3} {
        error "whole: fewer than three clock edges"
    }
    set period [expr {[lindex $edges 1] - [lindex $edges 0]}]
    set end [lindex $time end]
    set result {}
    set count [llength $edges]
    for {set k 0} {$k < $count} {incr k} {
        set edge [lindex $edges $k]
        if {$edge < [dict get $options -skip_before]} continue
        if {$k + 1 < $count} {
            set next [lindex $edges [expr {$k + 1}]]
        } else {
            set next [expr {$edge + $period}]
        }
        if {$next > $end + 1e-12} break
        set code [expr {round([settle::value_at $time [dict get $data code] $edge])}]
        set value [settle::value_at $time [dict get $data vdiff] [expr {$next - [dict get $options -guard]}]]
        lappend result [list $code $value]
    }
    return $result
}

# Error of each sample against the line through codes 0 and 1023, and of
# each complement pair against exact negation, both in endpoint LSB. A span
# more than 1 % from the expected one is an error itself, and the samples are
# then judged against the expected line, centred at zero.
proc whole::errors {samples} {
    variable expected_span
    set low {}
    set high {}
    foreach sample $samples {
        lassign $sample code value
        if {$code == 0} { lappend low $value }
        if {$code == 1023} { lappend high $value }
    }
    if {[llength $low] == 0 || [llength $high] == 0} {
        error "whole: the sequence must hold codes 0 and 1023"
    }
    set v0 [expr {[tcl::mathop::+ {*}$low] / [llength $low]}]
    set v1023 [expr {[tcl::mathop::+ {*}$high] / [llength $high]}]
    set span_error [expr {100.0 * (($v1023 - $v0) / $expected_span - 1.0)}]
    set reason {}
    if {!(abs($span_error) <= 1.0)} {
        set reason [format "full-scale span %.4f V is %+.2f %% from the expected %.4f V, beyond 1 %%, so the errors are taken against the expected line" \
            [expr {$v1023 - $v0}] $span_error $expected_span]
        set v0 [expr {-$expected_span / 2}]
        set v1023 [expr {$expected_span / 2}]
    }
    set lsb [expr {($v1023 - $v0) / 1023.0}]

    set worst 0.0
    set worst_code {}
    foreach sample $samples {
        lassign $sample code value
        set error [expr {abs($value - ($v0 + $lsb * $code)) / $lsb}]
        if {$error > $worst} {
            set worst $error
            set worst_code $code
        }
        lappend by_code($code) $value
    }

    set complement 0.0
    set pairs 0
    foreach code [array names by_code] {
        set other [expr {1023 - $code}]
        if {$code > $other || ![info exists by_code($other)]} continue
        incr pairs
        foreach a $by_code($code) {
            foreach b $by_code($other) {
                set complement [expr {max($complement, abs($a + $b) / $lsb)}]
            }
        }
    }
    if {$pairs == 0} {
        error "whole: the sequence holds no complement pair"
    }
    return [dict create max_error $worst worst_code $worst_code complement $complement \
        pairs $pairs lsb $lsb samples [llength $samples] span_error $span_error reason $reason]
}

proc whole::main {argv} {
    if {[llength $argv] < 1} {
        error "usage: whole.tcl DATAFILE (columns vdiff clk code)"
    }
    set path [settle::run_file [lindex $argv 0]]
    set skip 0
    if {[llength $argv] > 1} { set skip [lindex $argv 1] }
    puts "whole: reading $path"
    set data [settle::read_wrdata $path {vdiff clk code}]
    set result [errors [samples $data -skip_before $skip]]
    if {[dict get $result reason] ne ""} {
        puts "whole: [dict get $result reason]"
    }
    puts [format "span_error_pct = %.4f" [dict get $result span_error]]
    puts [format "periods = %d" [dict get $result samples]]
    puts [format "complement_pairs = %d" [dict get $result pairs]]
    puts [format "lsb_mv = %.5f" [expr {1e3 * [dict get $result lsb]}]]
    puts [format "worst_code = %d" [dict get $result worst_code]]
    puts [format "max_error_lsb = %.4f" [dict get $result max_error]]
    puts [format "complement_error_lsb = %.4f" [dict get $result complement]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {whole::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
