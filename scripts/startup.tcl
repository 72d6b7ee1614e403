#!/usr/bin/env tclsh
# Start-up time

source [file join [file dirname [file normalize [info script]]] settle.tcl]

namespace eval startup {
    variable lsb [expr {3.0 / 1024}]
    # tolerances of the ready state
    variable rail_band 0.7e-3
    variable output_band 1.46e-3
    # code-512 values of the two outputs with ideal references and loads
    variable outp_512 1.35
    variable outn_512 [expr {1.35 - 1.5 / 1024 * 200e3 / (200e3 + 630)}]
}

# True where both rails and both outputs hold their code-512 values.
proc startup::ready_at {data index} {
    variable rail_band
    variable output_band
    variable outp_512
    variable outn_512
    foreach {rail input} {vrefh vrefh_in vrefl vrefl_in} {
        set error [expr {abs([lindex [dict get $data $rail] $index] - [lindex [dict get $data $input] $index])}]
        if {$error > $rail_band} { return 0 }
    }
    if {abs([lindex [dict get $data outp] $index] - $outp_512) > $output_band} { return 0 }
    if {abs([lindex [dict get $data outn] $index] - $outn_512) > $output_band} { return 0 }
    return 1
}

# Ready time: from the start of the run until the DAC holds the ready state
# for good before reset is released. Then codes 1023 and 0, clocked in after
# the release, must each land within 1 LSB of the value they settle to.
proc startup::measure {data} {
    variable lsb
    set time [dict get $data time]
    set release_edges [settle::rising_edges $time [dict get $data rst_n] 0.5]
    if {[llength $release_edges] == 0} {
        error "startup: reset is never released"
    }
    set release [lindex $release_edges 0]

    set ready {}
    set count [llength $time]
    for {set i 0} {$i < $count} {incr i} {
        set t [lindex $time $i]
        if {$t > $release} break
        if {[ready_at $data $i]} {
            if {$ready eq {}} { set ready $t }
        } else {
            set ready {}
        }
    }
    # A DAC that is not ready at the release gets the release time, a lower
    # bound of its ready time that lies above the limit, so the row fails
    # rather than going unmeasured.
    if {$ready eq {}} {
        puts [format "startup: not ready when reset is released at %.3f us" [expr {1e6 * $release}]]
        return [dict create ready $release release $release bound 1]
    }

    # check the two full-scale codes after the release
    set data_steps [settle::measure $data -reset_code 512]
    set landed {}
    foreach record $data_steps {
        if {[dict get $record edge] < $release} continue
        set to [dict get $record to]
        set edge [dict get $record edge]
        set final [dict get $record final]
        set value [settle::value_at $time [dict get $data vdiff] [expr {$edge + 198e-9}]]
        set expected [expr {1.5 * (2 * $to - 1023) / 1024.0}]
        if {abs($value - $final) > $lsb} {
            puts [format "startup: code %d is %.2f LSB from its final value 200 ns after its edge" \
                $to [expr {abs($value - $final) / $lsb}]]
            return [dict create ready $release release $release bound 1]
        }
        if {abs($final - $expected) > 0.02 * 3.0} {
            puts [format "startup: code %d settles at %.4f V, expected about %.4f V" $to $final $expected]
            return [dict create ready $release release $release bound 1]
        }
        lappend landed $to
    }
    foreach code {1023 0} {
        if {$code ni $landed} {
            error "startup: code $code was never clocked in after the release"
        }
    }
    return [dict create ready $ready release $release bound 0]
}

proc startup::main {argv} {
    if {[llength $argv] < 1} {
        error "usage: startup.tcl DATAFILE"
    }
    set path [settle::run_file [lindex $argv 0]]
    puts "startup: reading $path"
    set data [settle::read_wrdata $path {vdiff clk code rst_n outp outn vrefh vrefl vrefh_in vrefl_in}]
    set result [measure $data]
    puts [format "release_us = %.3f" [expr {1e6 * [dict get $result release]}]]
    if {[dict get $result bound]} {
        puts "startup: ready_us below is the release time, a lower bound"
    }
    puts [format "ready_us = %.3f" [expr {1e6 * [dict get $result ready]}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {startup::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
