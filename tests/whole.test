# Whole-circuit error measurement tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts whole.tcl]

# Write a wrdata file: one code a 200 ns period from a rising edge at
# 100 ns + k 200 ns, and an output that steps to its value 10 ns after
# each edge. errors maps a code to its error in LSB.
proc write_sequence {path codes errors {lsb 0.00292}} {
    set channel [open $path w]
    set count [llength $codes]
    set previous [expr {-1.5}]
    for {set i 0} {$i <= 200 * ($count + 1)} {incr i} {
        set t [expr {$i * 1e-9}]
        set k [expr {int(floor(($t - 100e-9) / 200e-9))}]
        set phase [expr {$t - 100e-9 - $k * 200e-9}]
        set clock [expr {$phase >= 0 && $phase < 100e-9 ? 1.2 : 0.0}]
        set next [expr {int(floor(($t - 0e-9) / 200e-9))}]
        set code [lindex $codes [expr {min(max($next, 0), $count - 1)}]]
        set value 0.0
        if {$k >= 0 && $k < $count} {
            set held [lindex $codes $k]
            set error [expr {[dict exists $errors $held] ? [dict get $errors $held] : 0.0}]
            set value [expr {$lsb * ($held - 511.5 + $error)}]
            if {$phase < 10e-9} { set value $previous }
        }
        if {$phase >= 10e-9} { set previous $value }
        puts $channel [format "%.6e %.9e %.6e %.3f %.6e %d" $t $value $t $clock $t $code]
    }
    close $channel
}

proc run_script {path} {
    global root
    set status [catch {exec tclsh [file join $root scripts whole.tcl] $path 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} { return $value }
    return {}
}

proc near {value expected tolerance} {
    expr {$value ne {} && abs($value - $expected) <= $tolerance}
}

set sequence {0 1023 511 512 63 960 100 923}

test whole-known {one code off by 0.5 LSB, one pair off by 0.3 LSB} -setup {
    set path [makeFile "" whole_known.dat]
    write_sequence $path $sequence {63 0.5 923 0.3}
} -body {
    lassign [run_script $path] status output
    puts "  known: max [figure $output max_error_lsb], complement [figure $output complement_error_lsb]"
    list $status [near [figure $output max_error_lsb] 0.5 0.01] [figure $output worst_code] \
        [near [figure $output complement_error_lsb] 0.5 0.01]
} -cleanup {
    removeFile whole_known.dat
} -result {0 1 63 1}

test whole-order {the worst error is found at the other end too} -setup {
    set path [makeFile "" whole_order.dat]
    write_sequence $path $sequence {63 -0.2 960 0.7}
} -body {
    lassign [run_script $path] status output
    puts "  order: max [figure $output max_error_lsb] at [figure $output worst_code]"
    list $status [near [figure $output max_error_lsb] 0.7 0.01] [figure $output worst_code] \
        [near [figure $output complement_error_lsb] 0.5 0.01]
} -cleanup {
    removeFile whole_order.dat
} -result {0 1 960 1}

test whole-half-level {a record at half the level fails against the expected line} -setup {
    set path [makeFile "" whole_half.dat]
    write_sequence $path $sequence {} 0.00146
} -body {
    lassign [run_script $path] status output
    puts "  half level: max [figure $output max_error_lsb] at [figure $output worst_code], span [figure $output span_error_pct] %"
    list $status [expr {[figure $output max_error_lsb] > 1.5}] [near [figure $output span_error_pct] -50.0 0.1] \
        [string match "*beyond 1 %*expected line*" $output]
} -cleanup {
    removeFile whole_half.dat
} -result {0 1 1 1}

test whole-span-inside {a span 0.8 % short keeps the record's own line} -setup {
    set path [makeFile "" whole_short_span.dat]
    write_sequence $path $sequence {63 0.5} [expr {0.00292 * 0.992}]
} -body {
    lassign [run_script $path] status output
    puts "  span 0.8 % short: max [figure $output max_error_lsb], span [figure $output span_error_pct] %"
    list $status [near [figure $output max_error_lsb] 0.5 0.01] [near [figure $output span_error_pct] -0.817 0.01] \
        [string match "*expected line*" $output]
} -cleanup {
    removeFile whole_short_span.dat
} -result {0 1 1 0}

test whole-no-full-scale {a sequence without code 1023 fails} -setup {
    set path [makeFile "" whole_short.dat]
    write_sequence $path {0 511 512} {}
} -body {
    lassign [run_script $path] status output
    list $status [string match "*codes 0 and 1023*" $output]
} -cleanup {
    removeFile whole_short.dat
} -result {1 1}

test whole-missing {a missing file fails with a message} -body {
    lassign [run_script [file join [temporaryDirectory] no_such_file.dat]] status output
    list $status [string match "*is missing*" $output]
} -result {1 1}

test whole-garbled {a garbled line fails with a message} -setup {
    set path [makeFile "0 0 0 0 0 0\n1e-9 0 1e-9 0 1e-9 zz\n" whole_garbled.dat]
} -body {
    lassign [run_script $path] status output
    list $status [string match "*not a number*" $output]
} -cleanup {
    removeFile whole_garbled.dat
} -result {1 1}

cleanupTests
