# Single-ended gradient measurement tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass body error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts measure.tcl]

# One output's LSB, and a ramp of 1024 codes across the references
set lsb [expr {1.5 / 1024.0}]
set plain [lmap code [lsearch -all [lrepeat 1024 x] x] {expr {0.6 + $code * $lsb}}]

# Return plain plus a parabola peaking at height LSB at the given code, zero at both ends
proc bowed {plain height peak} {
    global lsb
    set result {}
    set code 0
    foreach value $plain {
        if {$code <= $peak} {
            set shape [expr {double($code) / $peak}]
        } else {
            set shape [expr {double(1023 - $code) / (1023 - $peak)}]
        }
        lappend result [expr {$value + $height * $lsb * $shape * (2.0 - $shape)}]
        incr code
    }
    return $result
}

# Return plain plus a triangle of height LSB at the given code, 100 codes wide on each side
proc bumped {plain height centre} {
    global lsb
    set result {}
    set code 0
    foreach value $plain {
        set shape [expr {max(0.0, 1.0 - abs($code - $centre) / 100.0)}]
        lappend result [expr {$value + $height * $lsb * $shape}]
        incr code
    }
    return $result
}

# Return the change's figures rounded for comparison
proc change {graded plain} {
    global lsb
    set result [measure::change_inl $graded $plain $lsb]
    list [format %.4f [dict get $result inl_lsb]] [format %+.4f [dict get $result inl_signed]] \
        [dict get $result inl_code]
}

test bow-known {a bow of 0.5 LSB at mid-scale reads 0.5 LSB there} -body {
    change [bowed $plain 0.5 511] $plain
} -result {0.5000 +0.5000 511}

test bow-double {twice the bow reads twice the figure} -body {
    change [bowed $plain 1.0 511] $plain
} -result {1.0000 +1.0000 511}

test bow-sign {a bow the other way reads negative} -body {
    change [bowed $plain -0.5 511] $plain
} -result {0.5000 -0.5000 511}

# The output's own bow is in both sweeps and cancels; a gain and offset change is no INL
test own-bow {a bow common to both sweeps cancels} -body {
    set own [bowed $plain 0.7 300]
    change [bowed $own 0.25 700] $own
} -result {0.2500 +0.2500 700}

test gain-offset {a gain and offset change alone reads zero} -body {
    set graded [lmap value $plain {expr {1.003 * $value + 0.002}}]
    format %.4f [dict get [measure::change_inl $graded $plain $lsb] inl_lsb]
} -result 0.0000

# Unequal errors in both orders
test unequal-first {the larger error early is found} -body {
    change [bumped [bumped $plain 0.6 200] -0.3 800] $plain
} -result {0.6000 +0.6000 200}

test unequal-last {the larger error late is found} -body {
    change [bumped [bumped $plain 0.3 200] -0.6 800] $plain
} -result {0.6000 -0.6000 800}

test lengths-differ {sweeps of different lengths fail} -body {
    measure::change_inl [lrange $plain 0 end-1] $plain $lsb
} -returnCodes error -match glob -result {*same length*}

test no-lsb {a zero LSB fails} -body {
    measure::change_inl $plain $plain 0
} -returnCodes error -match glob -result {*positive LSB*}

# Reading the single-ended sweep
test read-outputs {both outputs are read by code} -body {
    set sweep [measure::read_columns [file join $cases gradient_outputs.dat] {outp_code outn_code} 4]
    list [dict get $sweep code] [dict get $sweep outp_code] [dict get $sweep outn_code]
} -result {{0 1 2 3} {0.600 0.601 0.602 0.603} {2.100 2.099 2.098 2.097}}

test read-garbled {a corrupted number fails and names its line} -body {
    measure::read_columns [file join $cases gradient_garbled.dat] {outp_code outn_code} 4
} -returnCodes error -match glob -result {*line 4*not a number*}

test read-short-line {a line missing an output fails} -body {
    measure::read_columns [file join $cases gradient_short_line.dat] {outp_code outn_code} 4
} -returnCodes error -match glob -result {*line 3: expected 3 columns*}

test read-truncated {a sweep that ends early fails} -body {
    measure::read_columns [file join $cases gradient_truncated.dat] {outp_code outn_code} 4
} -returnCodes error -match glob -result {*holds 3 codes, expected 4*}

test read-wrong-vectors {a file of other vectors fails at its header} -body {
    measure::read_columns [file join $cases gradient_outputs.dat] {diff vrefh} 4
} -returnCodes error -match glob -result {*line 1*}

test read-missing {a missing file fails} -body {
    measure::read_columns [file join $cases gradient_none.dat] {outp_code outn_code} 4
} -returnCodes error -match glob -result {*missing or unreadable*}

cleanupTests
