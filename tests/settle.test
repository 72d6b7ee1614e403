# Settling measurement tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts settle.tcl]

proc run_script {args} {
    global root
    set status [catch {exec tclsh [file join $root scripts settle.tcl] {*}$args 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} { return $value }
    return {}
}

proc near {value expected tolerance} {
    expr {$value ne {} && abs($value - $expected) <= $tolerance}
}

set tau_settle_ns [expr {20.0 * log(1024.0)}]

test settle-exponential {exponential step settles at tau ln(1024)} -body {
    lassign [run_script [file join $cases settle_exponential.dat]] status output
    puts "  exponential: [figure $output settle_0_1023_ns] ns, expected $tau_settle_ns"
    list $status [near [figure $output settle_0_1023_ns] $tau_settle_ns 0.3] \
        [near [figure $output settle_512_0_ns] 0.0 1e-6]
} -result {0 1 1}

test settle-rail {rail dip and rail error 100 ns after the edge} -body {
    lassign [run_script [file join $cases settle_exponential.dat]] status output
    set expected_error [expr {300.0 * exp(-100.0 / 30.0)}]
    puts "  rail: dip [figure $output rail_dip_mv] mV, error [figure $output rail_error_100ns_mv] mV"
    list $status [near [figure $output rail_dip_mv] 300.0 0.5] \
        [near [figure $output rail_error_100ns_mv] $expected_error 0.05]
} -result {0 1 1}

test settle-falling {falling step measured from the rising clock edge} -body {
    lassign [run_script [file join $cases settle_falling.dat]] status output
    puts "  falling: [figure $output settle_1023_0_ns] ns"
    list $status [near [figure $output settle_1023_0_ns] $tau_settle_ns 0.3] \
        [near [figure $output settle_ns] $tau_settle_ns 0.3]
} -result {0 1 1}

test settle-ringing {ringing back out of the band counts the last exit} -body {
    lassign [run_script [file join $cases settle_ringing.dat]] status output
    puts "  ringing: [figure $output settle_0_1023_ns] ns, expected 75"
    list $status [near [figure $output settle_0_1023_ns] 75.0 0.05]
} -result {0 1}

test settle-worst {the worst step is reported wherever it sits} -body {
    set data [settle::read_wrdata [file join $cases settle_ringing.dat] {vdiff clk code vrefh vrefl}]
    set records [settle::measure $data]
    list [llength $records] [dict get [lindex $records 0] from] [dict get [lindex $records 1] to]
} -result {2 512 1023}

test settle-missing {a missing file fails with a message} -body {
    lassign [run_script [file join $cases no_such_file.dat]] status output
    list $status [string match "*is missing*" $output]
} -result {1 1}

test settle-garbled {a garbled line fails with a message} -setup {
    set path [makeFile "" settle_garbled.dat]
    set channel [open $path w]
    puts $channel "0 0 0 0 0 0 0 2.1 0 0.6"
    puts $channel "1e-9 0 1e-9 x 1e-9 0 1e-9 2.1 1e-9 0.6"
    close $channel
} -body {
    lassign [run_script $path] status output
    list $status [string match "*not a number*" $output]
} -cleanup {
    removeFile settle_garbled.dat
} -result {1 1}

test settle-truncated {a line cut short fails with a message} -setup {
    set path [makeFile "" settle_cut.dat]
    set channel [open $path w]
    puts $channel "0 0 0 0 0 0 0 2.1 0 0.6"
    puts $channel "1e-9 0 1e-9 0 1e-9"
    close $channel
} -body {
    lassign [run_script $path] status output
    list $status [string match "*fields, expected 10*" $output]
} -cleanup {
    removeFile settle_cut.dat
} -result {1 1}

cleanupTests
