#!/usr/bin/env tclsh
# Settling measurement

namespace eval settle {
    variable lsb [expr {3.0 / 1024}]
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
        set final [value_at $time $vdiff $stop]
        set settle [last_exit $time $vdiff $edge $stop $final $band]
        set record [dict create edge $edge from $from to $to final $final settle $settle]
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

# Find a relative data file in the run folder that signoff names.
proc settle::run_file {path} {
    if {[file pathtype $path] eq "relative" && [info exists ::env(SIGNOFF_DIR)] && ![file exists $path]} {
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

    set worst_settle 0.0
    set worst_dip 0.0
    set worst_error 0.0
    set rail_count 0
    foreach record $results {
        set from [dict get $record from]
        set to [dict get $record to]
        set ns [expr {1e9 * [dict get $record settle]}]
        puts [format "settle_%d_%d_ns = %.3f" $from $to $ns]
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
