#!/usr/bin/env tclsh
# Start-up time

source [file join [file dirname [file normalize [info script]]] settle.tcl]

namespace eval startup {
    variable lsb [expr {3.0 / 1024}]
    variable load_gain [expr {200e3 / (200e3 + 630)}]
    # ready windows about each signal's own settled value
    variable rail_band 0.7e-3
    variable output_band 1.46e-3
    # furthest a working rail settles from its input
    variable rail_reach 10e-3
    # code-512 values of the two outputs with ideal references and loads
    variable outp_512 1.35
    variable outn_512 [expr {1.35 - 1.5 / 1024 * $load_gain}]
}

# True where both rails and both outputs are within their windows of the
# values they settle to.
proc startup::ready_at {data index settled} {
    variable rail_band
    variable output_band
    foreach {name band} [list vrefh $rail_band vrefl $rail_band outp $output_band outn $output_band] {
        if {!(abs([lindex [dict get $data $name] $index] - [dict get $settled $name]) <= $band)} {
            return 0
        }
    }
    return 1
}

# Check that the settled values belong to a working DAC. Return the reasons
# they do not.
proc startup::implausible {settled} {
    variable rail_reach
    variable lsb
    variable outp_512
    variable outn_512
    set reasons {}
    foreach {rail input} {vrefh vrefh_in vrefl vrefl_in} {
        set offset [expr {[dict get $settled $rail] - [dict get $settled $input]}]
        if {!(abs($offset) <= $rail_reach)} {
            lappend reasons [format "%s settles at %.4f V, %.2f mV from its input, beyond %.0f mV" \
                $rail [dict get $settled $rail] [expr {1e3 * $offset}] [expr {1e3 * $rail_reach}]]
        }
    }
    foreach {output ideal} [list outp $outp_512 outn $outn_512] {
        set offset [expr {[dict get $settled $output] - $ideal}]
        if {!(abs($offset) <= $lsb)} {
            lappend reasons [format "%s settles at %.5f V, %.2f mV from its code-512 value %.5f V, beyond 1 LSB" \
                $output [dict get $settled $output] [expr {1e3 * $offset}] $ideal]
        }
    }
    return $reasons
}

# Ready time: from the start of the run until both rails and both outputs
# hold their settled values for good before reset is released. The settled
# values must be those of a working DAC, and codes 1023 and 0, clocked in
# after the release, must land and lie on one line with code 512.
proc startup::measure {data} {
    variable lsb
    variable load_gain
    set time [dict get $data time]
    set release_edges [settle::rising_edges $time [dict get $data rst_n] 0.5]
    if {[llength $release_edges] == 0} {
        error "startup: reset is never released"
    }
    set release [lindex $release_edges 0]

    # read the settled values just before the release
    set settled {}
    foreach name {vrefh vrefl outp outn vrefh_in vrefl_in vdiff} {
        dict set settled $name [settle::value_at $time [dict get $data $name] [expr {$release - 1e-9}]]
    }
    set reasons [implausible $settled]

    # find the start of the ready state
    set ready {}
    set count [llength $time]
    for {set i 0} {$i < $count} {incr i} {
        set t [lindex $time $i]
        if {$t > $release} break
        if {[ready_at $data $i $settled]} {
            if {$ready eq {}} { set ready $t }
        } else {
            set ready {}
        }
    }
    if {$ready eq {}} {
        lappend reasons "the rails and outputs never hold their settled values"
    }

    # check that codes 1023 and 0 land after the release
    set level {}
    foreach record [settle::measure $data -reset_code 512] {
        set edge [dict get $record edge]
        set to [dict get $record to]
        if {$edge < $release || ($to != 0 && $to != 1023)} continue
        set final [dict get $record final]
        set value [settle::value_at $time [dict get $data vdiff] [expr {$edge + 198e-9}]]
        if {!(abs($value - $final) <= $lsb)} {
            lappend reasons [format "code %d is %.2f LSB from its settled value 198 ns after its edge" \
                $to [expr {abs($value - $final) / $lsb}]]
        }
        dict set level $to $final
    }
    foreach code {1023 0} {
        if {![dict exists $level $code]} {
            error "startup: code $code was never clocked in after the release"
        }
    }

    # check the span and that code 512 lies on the line through 0 and 1023
    set span [expr {[dict get $level 1023] - [dict get $level 0]}]
    set ideal_span [expr {$load_gain * 3.0 * 1023 / 1024}]
    set span_error [expr {100.0 * ($span / $ideal_span - 1.0)}]
    if {!(abs($span_error) <= 1.0)} {
        lappend reasons [format "codes 0 and 1023 settle at %.4f V and %.4f V, a span %+.2f %% from the ideal %.4f V" \
            [dict get $level 0] [dict get $level 1023] $span_error $ideal_span]
    }
    set line [expr {[dict get $level 0] + $span * 512 / 1023.0}]
    set mid_error [expr {([dict get $settled vdiff] - $line) / $lsb}]
    if {!(abs($mid_error) <= 1.0)} {
        lappend reasons [format "code 512 settles at %.5f V, %.2f LSB from the line through codes 0 and 1023" \
            [dict get $settled vdiff] $mid_error]
    }

    set result [dict create release $release settled $settled span_error $span_error mid_error $mid_error]
    if {[llength $reasons] > 0} {
        # A DAC that is not ready gets the release time, a lower bound of its
        # ready time that lies above the limit, so the row fails rather than
        # going unmeasured.
        foreach reason $reasons {
            puts "startup: $reason"
        }
        puts [format "startup: not ready when reset is released at %.3f us" [expr {1e6 * $release}]]
        return [dict merge $result [dict create ready $release bound 1]]
    }
    return [dict merge $result [dict create ready $ready bound 0]]
}

proc startup::main {argv} {
    if {[llength $argv] < 1} {
        error "usage: startup.tcl DATAFILE"
    }
    set path [settle::run_file [lindex $argv 0]]
    puts "startup: reading $path"
    set data [settle::read_wrdata $path {vdiff clk code rst_n outp outn vrefh vrefl vrefh_in vrefl_in}]
    set result [measure $data]
    set settled [dict get $result settled]
    foreach name {vrefh vrefl outp outn} {
        puts [format "%s_settled_v = %.6f" $name [dict get $settled $name]]
    }
    puts [format "span_error_pct = %.4f" [dict get $result span_error]]
    puts [format "mid_error_lsb = %.4f" [dict get $result mid_error]]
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
