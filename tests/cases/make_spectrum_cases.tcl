#!/usr/bin/env tclsh
# Spectrum test records
#
# Writes the spectrum_*.dat cases beside this script: 256 samples at 5 MS/s holding a
# 1.4955 V sine in bin 13, tones at given levels below it, 10 mV of offset and a seeded
# noise floor near -140 dBc. tests/spectrum.test sources this file for write_record and
# writes its long record itself.

namespace eval cases {
    variable here [file dirname [file normalize [info script]]]
    variable amplitude 1.4955
}

# Write one record; tones is a list of bin and level in dBc, edit replaces sample lines
proc cases::write_record {path count cycles amplitude tones {edit {}}} {
    set pi [expr {acos(-1.0)}]
    set step 2e-7
    set seed 12345
    set file [open $path w]
    for {set index 0} {$index < $count} {incr index} {
        set value [expr {0.01 + $amplitude * sin(2.0 * $pi * $cycles * $index / $count + 0.4)}]
        foreach {bin level} $tones {
            set value [expr {$value + $amplitude * 10.0 ** ($level / 20.0) \
                * sin(2.0 * $pi * $bin * $index / $count + 0.1 * $bin)}]
        }

        # add a uniform noise floor from a fixed-seed generator
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        set value [expr {$value + 2e-7 * ($seed / 2147483648.0 - 0.5)}]

        set line [format "%.8e %.10e" [expr {$index * $step}] $value]
        if {[dict exists $edit $index]} {
            set line [dict get $edit $index]
        }
        puts $file $line
    }
    close $file
    puts "wrote $path"
}

# Write every committed case
proc cases::write_all {} {
    variable here
    variable amplitude
    set full $amplitude

    # third harmonic at -66 dBc
    write_record [file join $here spectrum_third.dat] 256 13 $full {39 -66}

    # one spur at a bin that is no harmonic, -61 dBc
    write_record [file join $here spectrum_other.dat] 256 13 $full {100 -61}

    # two unequal spurs, the larger one in the lower bin, then in the higher bin
    write_record [file join $here spectrum_larger_first.dat] 256 13 $full {26 -63 65 -70}
    write_record [file join $here spectrum_larger_last.dat] 256 13 $full {26 -70 65 -63}

    # records that must fail
    write_record [file join $here spectrum_length.dat] 250 13 $full {39 -66}
    write_record [file join $here spectrum_short.dat] 32 3 $full {9 -66}
    write_record [file join $here spectrum_flat.dat] 256 13 0.0 {}
    write_record [file join $here spectrum_half.dat] 256 13 [expr {$full / 2}] {39 -66}
    write_record [file join $here spectrum_wrong_bin.dat] 256 14 $full {42 -66}
    write_record [file join $here spectrum_garbled.dat] 256 13 $full {39 -66} \
        {117 "2.34000000e-05 1.2x45e-01"}
    write_record [file join $here spectrum_uneven.dat] 256 13 $full {39 -66} \
        {117 "2.32000000e-05 0.0"}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cases::write_all
}
