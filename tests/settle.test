# Settling measurement tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass body error}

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

proc message {output} {
    lindex [regexp -all -inline -line {^settle: (?!reading).*$} $output] 0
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

test settle-sequence {bench sequence at the load gain passes, one-code steps of 1.3 LSB included} -body {
    lassign [run_script [file join $cases settle_sequence.dat]] status output
    puts "  sequence: gain [figure $output gain], [figure $output steps] steps"
    list $status [near [figure $output gain] [expr {200e3 / (200e3 + 630)}] 1e-5] [figure $output steps]
} -result {0 1 6}

test settle-flat {an output that never moves fails on its gain} -body {
    lassign [run_script [file join $cases settle_flat.dat]] status output
    puts "  flat: [message $output]"
    list $status [string match "*gain 0.00000 between codes 0 and 1023*" $output] \
        [figure $output settle_ns]
} -result {1 1 {}}

test settle-low-gain {a gain 4 % below the load gain fails} -body {
    lassign [run_script [file join $cases settle_low_gain.dat]] status output
    puts "  low gain: [message $output]"
    list $status [string match "*-4.00 % from the load gain*" $output] [figure $output settle_ns]
} -result {1 1 {}}

test settle-wrong-level {a full-scale step to the wrong level fails} -body {
    lassign [run_script [file join $cases settle_wrong_level.dat]] status output
    puts "  wrong level: [message $output]"
    list $status [string match "*step 1023 to 0 ends at -1.4000 V*" $output] \
        [string match "*step 512 to 0*" $output] [figure $output settle_ns]
} -result {1 1 0 {}}

test settle-stuck-lsb {one-code steps that do not move fail} -body {
    lassign [run_script [file join $cases settle_stuck_lsb.dat]] status output
    puts "  stuck: [message $output]"
    list $status [string match "*step 511 to 512 moves 0.000 mV*" $output] \
        [string match "*step 512 to 511 moves 0.000 mV*" $output] [figure $output settle_ns]
} -result {1 1 1 {}}

test settle-double-lsb {one-code steps of 2 LSB fail} -body {
    lassign [run_script [file join $cases settle_double_lsb.dat]] status output
    puts "  double: [message $output]"
    list $status [string match "*step 511 to 512 moves 5.841 mV*" $output] [figure $output settle_ns]
} -result {1 1 {}}

test settle-no-full-scale {a record without a step to code 1023 fails} -setup {
    set path [makeFile "" settle_half.dat]
    set channel [open $path w]
    foreach {t clock code vdiff} {0 0 0 0.0  99e-9 0 0 0.0  100e-9 1.2 0 0.0  150e-9 1.2 0 -1.49  300e-9 0 0 -1.49} {
        puts $channel "$t $vdiff $t $clock $t $code $t 2.1 $t 0.6"
    }
    close $channel
} -body {
    lassign [run_script $path] status output
    list $status [string match "*no step ends at code 1023*" $output]
} -cleanup {
    removeFile settle_half.dat
} -result {1 1}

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
