#!/usr/bin/env tclsh
# Whole-circuit error at the end of each period

source [file join [file dirname [file normalize [info script]]] settle.tcl]

namespace eval whole {}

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
# each complement pair against exact negation, both in endpoint LSB.
proc whole::errors {samples} {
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
    set lsb [expr {($v1023 - $v0) / 1023.0}]
    if {$lsb <= 0} {
        error "whole: code 1023 does not lie above code 0"
    }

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
        pairs $pairs lsb $lsb samples [llength $samples]]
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
