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
set points [list 0 0.0 20e-9 1.0 40e-9 1.0 60e-9 [expr {1.0 + 4 * $lsb}] 80e-9 1.0 500e-9 1.0]
set rows {}
for {set i 0} {$i <= 1200} {incr i} {
    set t [expr {$i * 0.5e-9}]
    set code [expr {$t < 60e-9 ? 0 : 1023}]
    if {$t < 100e-9} {
        set vdiff 0.0
    } else {
        set local [expr {$t - 100e-9}]
        set vdiff 1.0
        foreach {ta va tb vb} [lrange $points 0 end-2] {break}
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
