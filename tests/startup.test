# Start-up measurement tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]

# Write a start-up record: VREFH approaches 2.1 V with a 1 us time constant
# from 0.1 V below, VREFL approaches 0.6 V with 0.5 us from 50 mV above, the
# outputs hold their code-512 values from 1 us, reset is released at 6 us,
# and codes 1023 and 0 are clocked in at 6.1 us and 6.7 us. The output moves
# to the level of each code -land after its edge; -high_code is the code
# whose level code 1023 gives.
proc write_record {path args} {
    set options [dict merge {
        -rail_offset 0.0 -outp_offset 0.0 -outn_offset 0.0 -dead_output 0
        -gain 0.996860 -high_code 1023 -land 20e-9
    } $args]
    dict with options {}
    set outn_512 [expr {1.35 - 1.5 / 1024 * 200e3 / (200e3 + 630)}]
    set high [expr {${-gain} * 1.5 * (2 * ${-high_code} - 1023) / 1024}]
    set low [expr {-${-gain} * 1.5 * 1023 / 1024}]
    set channel [open $path w]
    for {set i 0} {$i <= 7300} {incr i} {
        set t [expr {$i * 1e-9}]
        set vrefh [expr {2.1 - 0.1 * exp(-$t / 1e-6) + ${-rail_offset}}]
        set vrefl [expr {0.6 + 0.05 * exp(-$t / 0.5e-6)}]
        set outp [expr {$t < 1e-6 ? 1.0 : 1.35 + ${-outp_offset}}]
        set outn [expr {$t < 1e-6 ? 1.0 : $outn_512 + ${-outn_offset}}]
        set rst [expr {$t < 6e-6 ? 0.0 : 1.2}]
        set phase [expr {fmod($t - 100e-9, 200e-9)}]
        set clock [expr {$t >= 100e-9 && $phase < 100e-9 ? 1.2 : 0.0}]
        set code [expr {$t < 6.0e-6 ? 512 : ($t < 6.6e-6 ? 1023 : 0)}]
        set vdiff [expr {$outp - $outn}]
        if {!${-dead_output}} {
            if {$t >= 6.1e-6 + ${-land} && $t < 6.7e-6 + ${-land}} { set vdiff $high }
            if {$t >= 6.7e-6 + ${-land}} { set vdiff $low }
        }
        puts $channel [join [lmap value [list $vdiff $clock $code $rst $outp $outn $vrefh $vrefl 2.1 0.6] {
            format "%.6e %.9e" $t $value
        }] " "]
    }
    close $channel
}

# Ready time of the record: VREFH is the last to come within 0.7 mV of the
# value it holds at the release
set ready_expected [expr {1e6 * 1e-6 * log(0.1 / (0.7e-3 + 0.1 * exp(-6.0)))}]

proc run_script {path} {
    global root
    set status [catch {exec tclsh [file join $root scripts startup.tcl] $path 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} { return $value }
    return {}
}

proc message {output} {
    lindex [regexp -all -inline -line {^startup: (?!reading).*$} $output] 0
}

proc near {value expected tolerance} {
    expr {$value ne {} && abs($value - $expected) <= $tolerance}
}

test startup-ready {ready when the slower rail holds its settled value within 0.7 mV} -setup {
    set path [makeFile "" startup_ready.dat]
    write_record $path
} -body {
    lassign [run_script $path] status output
    puts "  ready: [figure $output ready_us] us, expected $ready_expected"
    list $status [near [figure $output ready_us] $ready_expected 0.01] \
        [near [figure $output span_error_pct] 0.0 0.01] [near [figure $output mid_error_lsb] 0.0 0.01]
} -cleanup {
    removeFile startup_ready.dat
} -result {0 1 1 1}

test startup-rail-offset {a rail 1 mV off its input still reads ready} -setup {
    set path [makeFile "" startup_offset.dat]
    write_record $path -rail_offset 1e-3
} -body {
    lassign [run_script $path] status output
    puts "  rail 1 mV off: [figure $output ready_us] us"
    list $status [string match "*not ready*" $output] [near [figure $output ready_us] $ready_expected 0.01]
} -cleanup {
    removeFile startup_offset.dat
} -result {0 0 1}

test startup-rail-off {a rail settled 20 mV off its input is not ready} -setup {
    set path [makeFile "" startup_rail_off.dat]
    write_record $path -rail_offset -20e-3
} -body {
    lassign [run_script $path] status output
    puts "  rail 20 mV off: [message $output]"
    list $status [string match "*vrefh settles at*from its input*" $output] \
        [near [figure $output ready_us] 6.0 0.01]
} -cleanup {
    removeFile startup_rail_off.dat
} -result {0 1 1}

test startup-output-off {an output settled 4 mV off its code-512 value is not ready} -setup {
    set path [makeFile "" startup_output_off.dat]
    write_record $path -outn_offset -4e-3
} -body {
    lassign [run_script $path] status output
    puts "  output 4 mV off: [message $output]"
    list $status [string match "*outn settles at*beyond 1 LSB*" $output] \
        [near [figure $output ready_us] 6.0 0.01]
} -cleanup {
    removeFile startup_output_off.dat
} -result {0 1 1}

test startup-stuck-bit {a stuck fine bit b5 (code 1023 reads as 991) is not ready} -setup {
    set path [makeFile "" startup_stuck.dat]
    write_record $path -high_code 991
} -body {
    lassign [run_script $path] status output
    puts "  stuck b5: [message $output]"
    list $status [string match "*span -3.13 % from the ideal*" $output] \
        [string match "*code 512 settles at*from the line*" $output] \
        [near [figure $output ready_us] 6.0 0.01]
} -cleanup {
    removeFile startup_stuck.dat
} -result {0 1 1 1}

test startup-span {a span 1.5 % short with code 512 on its line is not ready} -setup {
    set path [makeFile "" startup_span.dat]
    write_record $path -gain [expr {0.985 * 0.996860}]
} -body {
    lassign [run_script $path] status output
    puts "  short span: [message $output]"
    list $status [string match "*span -1.50 % from the ideal*" $output] \
        [string match "*from the line*" $output] [near [figure $output ready_us] 6.0 0.01]
} -cleanup {
    removeFile startup_span.dat
} -result {0 1 0 1}

test startup-mid {code 512 off the line by 1.7 LSB is not ready} -setup {
    set path [makeFile "" startup_mid.dat]
    write_record $path -outp_offset 2.5e-3 -outn_offset -2.5e-3
} -body {
    lassign [run_script $path] status output
    puts "  mid-scale off: [message $output] ([figure $output mid_error_lsb] LSB)"
    list $status [string match "*code 512 settles at*from the line*" $output] \
        [string match "*settles at*beyond*" $output] [near [figure $output ready_us] 6.0 0.01]
} -cleanup {
    removeFile startup_mid.dat
} -result {0 1 0 1}

test startup-slow {a code that lands 250 ns after its edge is not ready} -setup {
    set path [makeFile "" startup_slow.dat]
    write_record $path -land 250e-9
} -body {
    lassign [run_script $path] status output
    puts "  slow landing: [message $output]"
    list $status [string match "*code 1023 is * LSB from its settled value 198 ns after its edge*" $output] \
        [near [figure $output ready_us] 6.0 0.01]
} -cleanup {
    removeFile startup_slow.dat
} -result {0 1 1}

test startup-dead {codes that never land read the release time} -setup {
    set path [makeFile "" startup_dead.dat]
    write_record $path -dead_output 1
} -body {
    lassign [run_script $path] status output
    puts "  dead output: [figure $output ready_us] us"
    list $status [string match "*a span -100.00 %*" $output] [near [figure $output ready_us] 6.0 0.01]
} -cleanup {
    removeFile startup_dead.dat
} -result {0 1 1}

test startup-missing {a missing file fails with a message} -body {
    lassign [run_script [file join [temporaryDirectory] no_such_file.dat]] status output
    list $status [string match "*is missing*" $output]
} -result {1 1}

cleanupTests
