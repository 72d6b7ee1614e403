#!/usr/bin/env tclsh
# Linearity test sweeps
#
# Writes the linearity_*.dat cases beside this script. Each sweep is an ideal 10-bit
# differential ladder (2.1 V and 0.6 V references) with code errors e(k) in LSB added,
# scaled by a gain factor, in the format that benches/linearity.sp writes.

set here [file dirname [file normalize [info script]]]
set lsb [expr {3.0 / 1024}]

# Write one sweep; errors is a dict of code and error in LSB, lines limits the codes
# written and edit replaces the line of a code
proc write_case {name {errors {}} {gain 1.0} {lines 1024} {edit {}}} {
    global here lsb
    set path [file join $here linearity_$name.dat]
    set file [open $path w]
    puts $file " v-sweep           diff              vrefh             vrefl"
    for {set code 0} {$code < $lines} {incr code} {
        set error [expr {[dict exists $errors $code] ? [dict get $errors $code] : 0.0}]
        set diff [expr {($code - 511.5 + $error) * $lsb * $gain}]
        set vrefh [expr {2.1 - 2e-6 * $code}]
        set vrefl [expr {0.6 + 1e-6 * $code}]
        set line [format "%d %.8f %.7f %.7f" $code $diff $vrefh $vrefl]
        if {[dict exists $edit $code]} {
            set line [dict get $edit $code]
        }
        puts $file $line
    }
    close $file
    puts "wrote $path"
}

# One step of 2 LSB at code 640. The other 1022 steps are 1021/1022 LSB, so the endpoint
# LSB stays exact and the DNL at 640 is +1.
set errors {}
set position 0.0
for {set code 1} {$code < 1024} {incr code} {
    set position [expr {$position + ($code == 640 ? 2.0 : 1021.0 / 1022)}]
    dict set errors $code [expr {$position - $code}]
}
write_case step $errors

# Worst INL (+0.8) and worst DNL (-0.8) early, a smaller single-code error late, gain -1.2 %
set errors {201 0.16 202 0.32 203 0.48 204 0.64 205 0.8 700 -0.5}
write_case unequal_first $errors 0.988

# Mirror image: a smaller error early, worst INL (-0.8) and DNL (+0.8) late, gain +0.5 %
set errors {200 0.5 701 -0.16 702 -0.32 703 -0.48 704 -0.64 705 -0.8}
write_case unequal_last $errors 1.005

# Two downward steps past one LSB (-1.3 at 106, -1.5 at 600), one that is not (-0.95 at 900)
set errors {101 0.26 102 0.52 103 0.78 104 1.04 105 1.3 600 -1.5 900 -0.95}
write_case missing $errors

# Complement pairs: 300 and 723 both high (+0.4 LSB together), 100 and 923 both low (-0.15 LSB)
set errors {100 -0.1 300 0.25 723 0.15 923 -0.05}
write_case complement $errors

# Failures: a sweep that stops at code 1000 and one with a corrupted number at code 517
write_case truncated {} 1.0 1000
write_case garbled {} 1.0 1024 {517 "517 -0.001a6484 2.0989660 0.6005170"}

# ngspice logs of the bench: the rail search, the sweep and the eight cold operating points
set analysis "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n\nUsing KLU as Direct Linear Solver"
set fallback "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed"
set checks [string repeat "$analysis\n$fallback\n\nNo. of Data Rows : 1\n" 8]

# Write one log from its parts
proc write_log {name parts} {
    global here
    set path [file join $here linearity_$name.log]
    set file [open $path w]
    puts -nonewline $file [join $parts \n]
    close $file
    puts "wrote $path"
}

set head "\nNote: No compatibility mode selected!\n\n\nCircuit: * run at ss, 2.7 v, 125 c, res bcs, cap wcs, hbt wcs\n"
set search "$analysis\n\nNo. of Data Rows : 21\nrails unloaded at 2.09979 V and 0.600007 V"
set tail "Note: Simulation executed from .control section \n"

# A clean run: only the eight checked codes fall back
write_log clean [list $head $search $analysis "\nNo. of Data Rows : 2048" $checks $tail]

# Two points of the sweep fall back as well, one through every fallback in turn. A model
# warning on stderr cuts into the notes, as ngspice writes them.
set warning "OSDI(debug) n.xdut.xcore.xarray.x135.nr1: WARNING: V(i1,c) voltage is greater th"
set sweep [join [list $analysis $fallback \
    "Note: Starting dynamic gmin stepping" \
    "${warning}Warning: Dynamic gmin stepping failed" \
    "Note: Starting true gmin stepping" \
    "${warning}Warning: True gmin stepping failed" \
    "Note: Starting source stepping" \
    "Warning: source stepping failed" \
    "${warning}Note: Transient op started" \
    "Note: Transient op finished successfully" \
    "\nNo. of Data Rows : 2048"] \n]
write_log over [list $head $search $sweep $checks $tail]

# A run stopped by its time-out inside a fallback of the sweep
write_log truncated [list $head $search $analysis "Note: Starting dynamic gmin stepping" $warning]

# The array's own bench: one sweep of 1024 codes, clean and with one point falling back
write_log array [list $head $analysis "\nNo. of Data Rows : 1024" $tail]
write_log array_over [list $head $analysis $fallback "\nNo. of Data Rows : 1024" $tail]

# A file that is no ngspice log of the bench
write_log garbled [list "linearity.dat" " 0 -1.4985e+00 2.1 0.6" " 1 -1.4956e+00 2.1 0.6"]
