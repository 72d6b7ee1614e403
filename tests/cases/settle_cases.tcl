#!/usr/bin/env tclsh
# Settling test waveforms

# Writes settle_*.dat beside this script in ngspice wrdata layout
# (time value pairs for vdiff, clk, code, vrefh, vrefl).

set here [file dirname [file normalize [info script]]]
set lsb [expr {3.0 / 1024}]

proc clock_at {t rise fall} {
    # 0.1 ns edges centred on the given times
    set high 1.2
    foreach {centre up} [list $rise 1 $fall 0] {
        if {abs($t - $centre) < 0.05e-9} {
            set x [expr {($t - $centre + 0.05e-9) / 0.1e-9}]
            return [expr {$up ? $high * $x : $high * (1 - $x)}]
        }
    }
    if {$t > $rise && $t < $fall} { return $high }
    return 0.0
}

proc write_case {name samples} {
    global here
    set channel [open [file join $here $name] w]
    foreach row $samples {
        lassign $row t vdiff clk code vrefh vrefl
        puts $channel [format "%.6e %.9e %.6e %.9e %.6e %.9e %.6e %.9e %.6e %.9e" \
            $t $vdiff $t $clk $t $code $t $vrefh $t $vrefl]
    }
    close $channel
    puts "wrote $name"
}

# Clock edges rise at 20 ns and 100 ns, and fall at 60 ns and 300 ns.
proc clock_two {t} {
    return [expr {max([clock_at $t 20e-9 60e-9], [clock_at $t 100e-9 300e-9])}]
}

# exponential rise, tau 20 ns, code 0 to 1023, rail dip 0.3 V with tau 30 ns
set rows {}
for {set i 0} {$i <= 1200} {incr i} {
    set t [expr {$i * 0.5e-9}]
    set code [expr {$t < 60e-9 ? 0 : 1023}]
    if {$t < 100e-9} {
        set vdiff -1.5
        set vrefh 2.1
    } else {
        set vdiff [expr {1.5 - 3.0 * exp(-($t - 100e-9) / 20e-9)}]
        set vrefh [expr {2.1 - 0.3 * exp(-($t - 100e-9) / 30e-9)}]
    }
    lappend rows [list $t $vdiff [clock_two $t] $code $vrefh 0.6]
}
write_case settle_exponential.dat $rows

# falling step, same time constant, clock falls long after the step settles
set rows {}
for {set i 0} {$i <= 1200} {incr i} {
    set t [expr {$i * 0.5e-9}]
    set code [expr {$t < 60e-9 ? 1023 : 0}]
    if {$t < 100e-9} {
        set vdiff 1.5
    } else {
        set vdiff [expr {-1.5 + 3.0 * exp(-($t - 100e-9) / 20e-9)}]
    }
    lappend rows [list $t $vdiff [clock_two $t] $code 2.1 0.6]
}
write_case settle_falling.dat $rows

# ringing back out of the band: in at 20 ns, out again to 4 LSB at 60 ns,
# back in for good at 75 ns after the edge
set top 1.5
set points [list 0 -1.5 20e-9 $top 40e-9 $top 60e-9 [expr {$top + 4 * $lsb}] 80e-9 $top 500e-9 $top]
set rows {}
for {set i 0} {$i <= 1200} {incr i} {
    set t [expr {$i * 0.5e-9}]
    set code [expr {$t < 60e-9 ? 0 : 1023}]
    if {$t < 100e-9} {
        set vdiff -1.5
    } else {
        set local [expr {$t - 100e-9}]
        set vdiff $top
        for {set k 0} {$k + 3 < [llength $points]} {incr k 2} {
            lassign [lrange $points $k [expr {$k + 3}]] ta va tb vb
            if {$local >= $ta && $local <= $tb} {
                set vdiff [expr {$va + ($vb - $va) * ($local - $ta) / ($tb - $ta)}]
                break
            }
        }
    }
    lappend rows [list $t $vdiff [clock_two $t] $code 2.1 0.6]
}
write_case settle_ringing.dat $rows

# Code sequence of the settling bench, one code a 200 ns period: rising
# clock edges at 100 ns + k 200 ns, codes changing at the falling edges.
# levels maps the index of a step in the sequence to its final value; the
# output moves there with a 10 ns time constant after its edge.
set sequence {512 0 1023 0 511 512 511}
set load_gain [expr {200e3 / (200e3 + 630)}]

proc ideal_level {code} {
    return [expr {1.5 * (2 * $code - 1023) / 1024.0}]
}

proc sequence_levels {gain {changes {}}} {
    global sequence
    set levels {}
    set index 0
    foreach code $sequence {
        set level [expr {$gain * [ideal_level $code]}]
        if {[dict exists $changes $index]} { set level [dict get $changes $index] }
        lappend levels $level
        incr index
    }
    return $levels
}

proc sequence_rows {levels} {
    global sequence
    set count [llength $sequence]
    set rows {}
    for {set i 0} {$i <= 400 * ($count + 1)} {incr i} {
        set t [expr {$i * 0.5e-9}]
        set clock 0.0
        set phase [expr {$t - 100e-9 - 200e-9 * floor(($t - 100e-9) / 200e-9)}]
        if {$t >= 100e-9 && $phase < 100e-9} { set clock 1.2 }
        set slot [expr {min(int(floor($t / 200e-9)), $count - 1)}]
        set code [lindex $sequence $slot]

        # the output follows the code taken at the last rising edge
        set taken [expr {int(floor(($t - 100e-9) / 200e-9))}]
        set vdiff [lindex $levels 0]
        if {$taken >= 1} {
            set index [expr {min($taken, $count - 1)}]
            set previous [lindex $levels [expr {$index - 1}]]
            set target [lindex $levels $index]
            set local [expr {$t - 100e-9 - 200e-9 * $index}]
            if {$local >= 0} {
                set vdiff [expr {$target + ($previous - $target) * exp(-$local / 10e-9)}]
            } else {
                set vdiff $previous
            }
        }
        lappend rows [list $t $vdiff $clock $code 2.1 0.6]
    }
    return $rows
}

# bench sequence with the load gain; code 512 sits 0.3 LSB high, so the
# one-code steps are 1.3 LSB
set high_512 [expr {$load_gain * ([ideal_level 512] + 0.3 * $lsb)}]
write_case settle_sequence.dat [sequence_rows [sequence_levels $load_gain [list 0 $high_512 5 $high_512]]]

# output that never moves
write_case settle_flat.dat [sequence_rows [sequence_levels 0.0]]

# every level 4 % below the load gain
write_case settle_low_gain.dat [sequence_rows [sequence_levels [expr {0.96 * $load_gain}]]]

# the step from 1023 back to 0 stops at -1.40 V
write_case settle_wrong_level.dat [sequence_rows [sequence_levels $load_gain {3 -1.40}]]

# code 512 reads as 511, so the one-code steps do not move
set level_511 [expr {$load_gain * [ideal_level 511]}]
write_case settle_stuck_lsb.dat [sequence_rows [sequence_levels $load_gain [list 0 $level_511 5 $level_511]]]

# code 512 reads as 513, so the one-code steps move by 2 LSB
set level_513 [expr {$load_gain * [ideal_level 513]}]
write_case settle_double_lsb.dat [sequence_rows [sequence_levels $load_gain [list 0 $level_513 5 $level_513]]]
