#!/usr/bin/env tclsh
# Settling measurement

namespace eval settle {
    variable lsb [expr {3.0 / 1024}]
    # gain that the 630 ohm ladder output leaves under the 200 kohm loads
    variable load_gain [expr {200e3 / (200e3 + 630)}]
}

# Read an ngspice wrdata file as columns; every line must carry the same
# number of (time, value) pairs.
proc settle::read_wrdata {path names} {
    if {![file exists $path]} {
        error "settle: data file '$path' is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set width [expr {2 * [llength $names]}]
    set time {}
    foreach name $names { set column($name) {} }
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "settle: line $number of '$path' has [llength $fields] fields, expected $width"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "settle: line $number of '$path' holds '$field', which is not a number"
            }
        }
        set stamp [lindex $fields 0]
        if {[llength $time] > 0 && $stamp < [lindex $time end]} {
            error "settle: line $number of '$path' goes back in time"
        }
        lappend time $stamp
        set index 1
        foreach name $names {
            lappend column($name) [lindex $fields $index]
            incr index 2
        }
    }
    if {[llength $time] < 2} {
        error "settle: '$path' holds no waveform"
    }
    set result [dict create time $time]
    foreach name $names { dict set result $name $column($name) }
    return $result
}

# Interpolate a column at time t.
proc settle::value_at {time values t} {
    set last [expr {[llength $time] - 1}]
    if {$t <= [lindex $time 0]} { return [lindex $values 0] }
    if {$t >= [lindex $time $last]} { return [lindex $values $last] }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] <= $t} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $time $low]
    set t1 [lindex $time $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Find rising crossings of a threshold.
proc settle::rising_edges {time values threshold} {
    set edges {}
    set count [llength $time]
    for {set i 1} {$i < $count} {incr i} {
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$v0 < $threshold && $v1 >= $threshold} {
            set t0 [lindex $time [expr {$i - 1}]]
            set t1 [lindex $time $i]
            lappend edges [expr {$t0 + ($threshold - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    return $edges
}

# Time after start at which the signal last leaves the band around final,
# so that it stays inside from then to stop. Zero if it never leaves.
proc settle::last_exit {time values start stop final band} {
    set count [llength $time]
    set exit $start
    set previous_t $start
    set previous_d [expr {abs([value_at $time $values $start] - $final)}]
    for {set i 0} {$i < $count} {incr i} {
        set t [lindex $time $i]
        if {$t <= $start} continue
        if {$t > $stop} break
        set d [expr {abs([lindex $values $i] - $final)}]
        if {$previous_d > $band && $d <= $band} {
            set exit [expr {$previous_t + ($previous_d - $band) * ($t - $previous_t) / ($previous_d - $d)}]
        } elseif {$d > $band} {
            set exit $t
        }
        set previous_t $t
        set previous_d $d
    }
    return [expr {$exit - $start}]
}

# Worst deviation of a column from its value at start, within a window.
proc settle::worst_dip {time values start stop} {
    set origin [value_at $time $values $start]
    set worst 0.0
    foreach t $time v $values {
        if {$t < $start} continue
        if {$t > $stop} break
        set worst [expr {max($worst, abs($v - $origin))}]
    }
    return $worst
}

# Measure every code step clocked in on a rising edge. The code column is
# the code in volts-weighted form and is rounded at each edge.
proc settle::measure {data args} {
    variable lsb
    set options [dict merge [dict create -band $lsb -reset_code 512 -guard 1e-9 -rail_time 100e-9] $args]
    set band [dict get $options -band]
    set time [dict get $data time]
    set vdiff [dict get $data vdiff]
    set clock [dict get $data clk]
    set code [dict get $data code]

    set high 0.0
    foreach v $clock { set high [expr {max($high, $v)}] }
    set edges [rising_edges $time $clock [expr {$high / 2}]]

    # keep the edges that change the code
    set steps {}
    set previous [dict get $options -reset_code]
    foreach edge $edges {
        set now [expr {round([value_at $time $code $edge])}]
        if {$now != $previous} {
            lappend steps [list $edge $previous $now]
        }
        set previous $now
    }
    if {[llength $steps] == 0} {
        error "settle: no code step found on a rising clock edge"
    }

    set results {}
    set end [lindex $time end]
    set count [llength $steps]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $steps $k] edge from to
        if {$k + 1 < $count} {
            set stop [lindex $steps [expr {$k + 1}] 0]
        } else {
            set stop $end
        }
        set stop [expr {$stop - [dict get $options -guard]}]
        set start [value_at $time $vdiff $edge]
        set final [value_at $time $vdiff $stop]
        set settle [last_exit $time $vdiff $edge $stop $final $band]
        set record [dict create edge $edge from $from to $to start $start final $final settle $settle]
        foreach rail {vrefh vrefl} {
            if {[dict exists $data $rail]} {
                set values [dict get $data $rail]
                dict set record ${rail}_dip [worst_dip $time $values $edge $stop]
                # a window shorter than the rail time has no rail error
                set later [expr {$edge + [dict get $options -rail_time]}]
                if {$later <= $stop} {
                    dict set record ${rail}_error [expr {abs([value_at $time $values $later] - [value_at $time $values $stop])}]
                }
            }
        }
        lappend results $record
    }
    return $results
}

# Ideal differential level of a code
proc settle::ideal_level {code} {
    return [expr {1.5 * (2 * $code - 1023) / 1024.0}]
}

# Judge every step's final value against the level that its code asks for,
# scaled by the gain that the same run measures between codes 0 and 1023.
# Return the gain and a list of failures.
proc settle::judge {records} {
    variable lsb
    variable load_gain

    # measure the gain of this run
    foreach code {0 1023} {
        set finals($code) {}
    }
    foreach record $records {
        set to [dict get $record to]
        if {$to == 0 || $to == 1023} {
            lappend finals($to) [dict get $record final]
        }
    }
    foreach code {0 1023} {
        if {[llength $finals($code)] == 0} {
            error "settle: no step ends at code $code, so the gain cannot be measured"
        }
        set level($code) [expr {[tcl::mathop::+ {*}$finals($code)] / [llength $finals($code)]}]
    }
    set span [expr {[ideal_level 1023] - [ideal_level 0]}]
    set gain [expr {($level(1023) - $level(0)) / $span}]
    set failures {}
    if {abs($gain / $load_gain - 1.0) > 0.02} {
        lappend failures [format "gain %.5f between codes 0 and 1023 (%.4f V to %.4f V) is %+.2f %% from the load gain %.5f, beyond 2 %%" \
            $gain $level(0) $level(1023) [expr {100.0 * ($gain / $load_gain - 1.0)}] $load_gain]
    }

    # judge each step from the level it left
    set before {}
    foreach record $records {
        set from [dict get $record from]
        set to [dict get $record to]
        set final [dict get $record final]
        if {$before eq {}} { set before [dict get $record start] }

        # A one-code step is judged by its size, because 2 % of one LSB is far
        # below the DNL that mismatch allows. Half an LSB tells a step of one
        # code from one that did not move or moved by two.
        if {abs($to - $from) == 1} {
            set step [expr {$final - $before}]
            set expected [expr {$gain * $lsb * ($to - $from)}]
            set band [expr {0.5 * $gain * $lsb}]
            if {!(abs($step - $expected) <= $band)} {
                lappend failures [format "step %d to %d moves %.3f mV, expected %.3f mV within %.3f mV" \
                    $from $to [expr {1e3 * $step}] [expr {1e3 * $expected}] [expr {1e3 * $band}]]
            }
        } else {
            set expected [expr {$gain * [ideal_level $to]}]
            set band [expr {0.02 * $gain * abs([ideal_level $to] - [ideal_level $from])}]
            if {!(abs($final - $expected) <= $band)} {
                lappend failures [format "step %d to %d ends at %.4f V, expected %.4f V within %.4f V" \
                    $from $to $final $expected $band]
            }
        }
        set before $final
    }
    return [dict create gain $gain failures $failures]
}

# Find a relative data file in the run folder that signoff names, and only there: a file of
# the same name left in the current folder by an earlier run is never read in its place
proc settle::run_file {path} {
    if {[file pathtype $path] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
        return [file join $::env(SIGNOFF_DIR) $path]
    }
    return $path
}

proc settle::main {argv} {
    if {[llength $argv] < 1} {
        error "usage: settle.tcl DATAFILE (columns vdiff clk code vrefh vrefl)"
    }
    set path [run_file [lindex $argv 0]]
    puts "settle: reading $path"
    set data [read_wrdata $path {vdiff clk code vrefh vrefl}]
    set results [measure $data]
    set verdict [judge $results]

    set worst_settle 0.0
    set worst_dip 0.0
    set worst_error 0.0
    set rail_count 0
    foreach record $results {
        set from [dict get $record from]
        set to [dict get $record to]
        set ns [expr {1e9 * [dict get $record settle]}]
        puts [format "settle_%d_%d_ns = %.3f" $from $to $ns]
        puts [format "final_%d_%d_v = %.6f" $from $to [dict get $record final]]
        set worst_settle [expr {max($worst_settle, $ns)}]
        foreach rail {vrefh vrefl} {
            set worst_dip [expr {max($worst_dip, [dict get $record ${rail}_dip])}]
            if {[dict exists $record ${rail}_error]} {
                set worst_error [expr {max($worst_error, [dict get $record ${rail}_error])}]
                incr rail_count
            }
        }
    }
    if {$rail_count == 0} {
        error "settle: no step lasts long enough to read the rail error"
    }
    puts [format "gain = %.6f" [dict get $verdict gain]]
    set failures [dict get $verdict failures]
    if {[llength $failures] > 0} {
        error "settle: [join $failures "\nsettle: "]"
    }
    puts [format "steps = %d" [llength $results]]
    puts [format "settle_ns = %.3f" $worst_settle]
    puts [format "rail_dip_mv = %.4f" [expr {1e3 * $worst_dip}]]
    puts [format "rail_error_100ns_mv = %.4f" [expr {1e3 * $worst_error}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {settle::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
