# Start-up measurement tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Write a start-up record: VREFH approaches 2.1 V with a 1 us time constant
# from 0.1 V below, VREFL approaches 0.6 V with 0.5 us from 50 mV above, the
# outputs hold their code-512 values from 1 us, reset is released at 6 us,
# and codes 1023 and 0 are clocked in at 6.1 us and 6.7 us.
proc write_record {path args} {
    set options [dict merge {-rail_offset 0.0 -dead_output 0} $args]
    set outn_512 [expr {1.35 - 1.5 / 1024 * 200e3 / (200e3 + 630)}]
    set channel [open $path w]
    for {set i 0} {$i <= 7300} {incr i} {
        set t [expr {$i * 1e-9}]
        set vrefh [expr {2.1 - 0.1 * exp(-$t / 1e-6) + [dict get $options -rail_offset]}]
        set vrefl [expr {0.6 + 0.05 * exp(-$t / 0.5e-6)}]
        set outp [expr {$t < 1e-6 ? 1.0 : 1.35}]
        set outn [expr {$t < 1e-6 ? 1.0 : $outn_512}]
        set rst [expr {$t < 6e-6 ? 0.0 : 1.2}]
        set phase [expr {fmod($t - 100e-9, 200e-9)}]
        set clock [expr {$t >= 100e-9 && $phase < 100e-9 ? 1.2 : 0.0}]
        set code [expr {$t < 6.0e-6 ? 512 : ($t < 6.6e-6 ? 1023 : 0)}]
        set vdiff [expr {$outp - $outn}]
        if {![dict get $options -dead_output]} {
            if {$t >= 6.12e-6 && $t < 6.72e-6} { set vdiff 1.4955 }
            if {$t >= 6.72e-6} { set vdiff -1.4955 }
        }
        puts $channel [join [lmap value [list $vdiff $clock $code $rst $outp $outn $vrefh $vrefl 2.1 0.6] {
            format "%.6e %.9e" $t $value
        }] " "]
    }
    close $channel
}

proc run_script {path} {
    global root
    set status [catch {exec tclsh [file join $root scripts startup.tcl] $path 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} { return $value }
    return {}
}

test startup-ready {ready when the slower rail enters 0.7 mV} -setup {
    set path [makeFile "" startup_ready.dat]
    write_record $path
} -body {
    lassign [run_script $path] status output
    set expected [expr {1e6 * 1e-6 * log(0.1 / 0.7e-3)}]
    puts "  ready: [figure $output ready_us] us, expected $expected"
    list $status [expr {abs([figure $output ready_us] - $expected) < 0.01}]
} -cleanup {
    removeFile startup_ready.dat
} -result {0 1}

test startup-never {a rail 1 mV off is never ready and reads the release time} -setup {
    set path [makeFile "" startup_never.dat]
    write_record $path -rail_offset 1e-3
} -body {
    lassign [run_script $path] status output
    puts "  never ready: [figure $output ready_us] us"
    list $status [string match "*not ready*" $output] [expr {abs([figure $output ready_us] - 6.0) < 0.01}]
} -cleanup {
    removeFile startup_never.dat
} -result {0 1 1}

test startup-dead {codes that never land read the release time} -setup {
    set path [makeFile "" startup_dead.dat]
    write_record $path -dead_output 1
} -body {
    lassign [run_script $path] status output
    puts "  dead output: [figure $output ready_us] us"
    list $status [string match "*settles at*" $output] [expr {abs([figure $output ready_us] - 6.0) < 0.01}]
} -cleanup {
    removeFile startup_dead.dat
} -result {0 1 1}

test startup-missing {a missing file fails with a message} -body {
    lassign [run_script [file join [temporaryDirectory] no_such_file.dat]] status output
    list $status [string match "*is missing*" $output]
} -result {1 1}

cleanupTests
