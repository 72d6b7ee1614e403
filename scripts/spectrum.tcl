#!/usr/bin/env tclsh
# Spectrum of a coherent sine record
#
# Usage: tclsh scripts/spectrum.tcl record cycles amplitude_v ?spectrum_out?
#
# Under signoff, relative files are read from $SIGNOFF_DIR only.

source [file join [file dirname [info script]] measure.tcl]

namespace eval spectrum {}

# Read "time value" lines; return a dict of times and values
proc spectrum::read_record {path} {
    if {![file readable $path]} {
        error "record $path is missing or unreadable"
    }
    set file [open $path r]
    set lines [split [read $file] \n]
    close $file

    set times {}
    set values {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        measure::check_numbers $path $number $line {time value}
        lappend times [expr {double([lindex $line 0])}]
        lappend values [expr {double([lindex $line 1])}]
    }
    return [dict create times $times values $values]
}

# Raise an error unless the count is a power of two, at least 64, and the times are evenly spaced
proc spectrum::check_record {times} {
    set count [llength $times]
    if {$count < 64} {
        error "record holds $count samples, expected at least 64"
    }
    if {$count & ($count - 1)} {
        error "record holds $count samples, not a power of two"
    }
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    if {$step <= 0} {
        error "record times do not increase"
    }

    # Allow 10 % of a step, so that times printed with six digits still pass.
    for {set index 1} {$index < $count} {incr index} {
        set gap [expr {[lindex $times $index] - [lindex $times $index-1]}]
        if {abs($gap - $step) > 0.1 * $step} {
            error [format "record sample %d is %.4g s after the one before, expected %.4g s" \
                $index $gap $step]
        }
    }
    return $step
}

# Radix-2 FFT in place; return a list of real and imaginary lists
proc spectrum::fft {real imag} {
    set count [llength $real]
    set levels 0
    while {(1 << $levels) < $count} {
        incr levels
    }

    # reorder by bit reversal
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        set bits $index
        for {set level 0} {$level < $levels} {incr level} {
            set reversed [expr {($reversed << 1) | ($bits & 1)}]
            set bits [expr {$bits >> 1}]
        }
        if {$reversed > $index} {
            set swap [lindex $real $index]
            lset real $index [lindex $real $reversed]
            lset real $reversed $swap
            set swap [lindex $imag $index]
            lset imag $index [lindex $imag $reversed]
            lset imag $reversed $swap
        }
    }

    # twiddle factors for the whole record
    set pi [expr {acos(-1.0)}]
    set cosines {}
    set sines {}
    for {set index 0} {$index < $count / 2} {incr index} {
        set angle [expr {-2.0 * $pi * $index / $count}]
        lappend cosines [expr {cos($angle)}]
        lappend sines [expr {sin($angle)}]
    }

    # butterflies, one stage at a time
    for {set half 1} {$half < $count} {set half [expr {$half * 2}]} {
        set stride [expr {$count / (2 * $half)}]
        for {set start 0} {$start < $count} {incr start [expr {2 * $half}]} {
            for {set offset 0} {$offset < $half} {incr offset} {
                set top [expr {$start + $offset}]
                set bottom [expr {$top + $half}]
                set c [lindex $cosines [expr {$offset * $stride}]]
                set s [lindex $sines [expr {$offset * $stride}]]
                set xr [lindex $real $bottom]
                set xi [lindex $imag $bottom]
                set tr [expr {$c * $xr - $s * $xi}]
                set ti [expr {$c * $xi + $s * $xr}]
                set ur [lindex $real $top]
                set ui [lindex $imag $top]
                lset real $top [expr {$ur + $tr}]
                lset imag $top [expr {$ui + $ti}]
                lset real $bottom [expr {$ur - $tr}]
                lset imag $bottom [expr {$ui - $ti}]
            }
        }
    }
    return [list $real $imag]
}

# Return the one-sided amplitude of bins 0 to count/2
proc spectrum::amplitudes {values} {
    set count [llength $values]
    set imag [lrepeat $count 0.0]
    lassign [fft $values $imag] real imag
    set result {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        set magnitude [expr {hypot([lindex $real $bin], [lindex $imag $bin]) / $count}]
        if {$bin > 0 && $bin < $count / 2} {
            set magnitude [expr {2.0 * $magnitude}]
        }
        lappend result $magnitude
    }
    return $result
}

# Return the bin where harmonic h of a tone in bin cycles lands after aliasing
proc spectrum::alias {cycles harmonic count} {
    set bin [expr {($cycles * $harmonic) % $count}]
    if {$bin > $count / 2} {
        set bin [expr {$count - $bin}]
    }
    return $bin
}

# Measure SFDR and THD; raise an error for a record that does not carry the tone asked for
proc spectrum::measure {amplitudes cycles expected} {
    set half [expr {[llength $amplitudes] - 1}]
    set count [expr {2 * $half}]
    if {$cycles < 1 || $cycles >= $half} {
        error "fundamental bin $cycles lies outside 1 to [expr {$half - 1}]"
    }
    set fundamental [lindex $amplitudes $cycles]

    # find the largest bin other than DC and the fundamental
    set spurBin 0
    set spur -1.0
    for {set bin 1} {$bin <= $half} {incr bin} {
        if {$bin == $cycles} continue
        if {[lindex $amplitudes $bin] > $spur} {
            set spur [lindex $amplitudes $bin]
            set spurBin $bin
        }
    }

    # judge the tone against the request
    if {$fundamental <= $spur} {
        error [format "the largest bin is %d (%.4g V), not the fundamental in bin %d (%.4g V)" \
            $spurBin $spur $cycles $fundamental]
    }
    if {abs($fundamental - $expected) > 0.05 * $expected} {
        error [format "fundamental amplitude %.6g V is more than 5 %% from the requested %.6g V" \
            $fundamental $expected]
    }
    if {$spur <= 0} {
        error "every bin but DC and the fundamental is exactly zero"
    }

    # total harmonic distortion, harmonics 2 to 9 folded into the first Nyquist band
    set power 0.0
    set bins {}
    for {set harmonic 2} {$harmonic <= 9} {incr harmonic} {
        set bin [alias $cycles $harmonic $count]
        if {$bin == 0 || $bin == $cycles || $bin in $bins} continue
        lappend bins $bin
        set power [expr {$power + [lindex $amplitudes $bin] ** 2}]
    }
    set thd [expr {$power > 0 ? 10.0 * log10($power / $fundamental ** 2) : -300.0}]

    return [dict create fundamental $fundamental spur_bin $spurBin spur $spur \
        sfdr_db [expr {20.0 * log10($fundamental / $spur)}] \
        thd_db $thd harmonic_bins $bins]
}

# Write "bin frequency_fraction level_dbfs" for bins 1 to count/2, full scale being the request
proc spectrum::write_spectrum {path amplitudes expected} {
    set count [expr {2 * ([llength $amplitudes] - 1)}]
    set file [open $path w]
    for {set bin 1} {$bin < [llength $amplitudes]} {incr bin} {
        set level [expr {max([lindex $amplitudes $bin] / $expected, 1e-15)}]
        puts $file [format "%d %.8f %.3f" $bin [expr {double($bin) / $count}] [expr {20.0 * log10($level)}]]
    }
    close $file
}

# Check the arguments
if {$argc < 3 || $argc > 4} {
    puts stderr "usage: tclsh scripts/spectrum.tcl record cycles amplitude_v ?spectrum_out?"
    exit 2
}
lassign $argv recordArgument cycles expected spectrumPath
if {![string is integer -strict $cycles] || $cycles < 1} {
    puts stderr "spectrum: cycles \"$cycles\" is not a positive whole number"
    exit 2
}
if {![string is double -strict $expected] || $expected <= 0} {
    puts stderr "spectrum: amplitude \"$expected\" is not a positive number"
    exit 2
}
set path [measure::run_file $recordArgument]

# Read and check the record
puts "spectrum: reading $path"
if {[catch {
    set record [spectrum::read_record $path]
    set step [spectrum::check_record [dict get $record times]]
} message]} {
    puts stderr "spectrum: $message"
    exit 1
}
set count [llength [dict get $record values]]
puts [format "spectrum: %d samples at %.6g S/s, fundamental in bin %d (%.6g Hz)" \
    $count [expr {1.0 / $step}] $cycles [expr {$cycles / ($count * $step)}]]

# Transform and measure
set amplitudes [spectrum::amplitudes [dict get $record values]]
if {[catch {spectrum::measure $amplitudes $cycles $expected} result]} {
    puts stderr "spectrum: $result"
    exit 1
}

# Write the spectrum for the plot
if {$spectrumPath ne ""} {
    if {[info exists env(SIGNOFF_DIR)] && [file pathtype $spectrumPath] eq "relative"} {
        set spectrumPath [file join $env(SIGNOFF_DIR) $spectrumPath]
    }
    spectrum::write_spectrum $spectrumPath $amplitudes $expected
    puts "spectrum: wrote $spectrumPath"
}

# Print the figures
set fundamental [dict get $result fundamental]
puts [format "spectrum: worst spur in bin %d, harmonics in bins %s" \
    [dict get $result spur_bin] [join [dict get $result harmonic_bins] ", "]]
puts [format "fundamental_v = %.6f" $fundamental]
puts [format "fundamental_error_pct = %.3f" [expr {($fundamental / $expected - 1.0) * 100.0}]]
puts [format "spur_bin = %d" [dict get $result spur_bin]]
puts [format "spur_dbc = %.2f" [expr {-[dict get $result sfdr_db]}]]
puts [format "thd_db = %.2f" [dict get $result thd_db]]
puts [format "sfdr_db = %.2f" [dict get $result sfdr_db]]
