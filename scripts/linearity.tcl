#!/usr/bin/env tclsh
# Static linearity from the code sweep
#
# Usage: tclsh scripts/linearity.tcl ?-points N? ?-fallbacks N? ?sweep? ?holds? ?log?
#   (default $SIGNOFF_DIR/linearity.dat, a sweep of 2048 half-code points, no fallback)
#
# Under signoff, relative files are read from $SIGNOFF_DIR only.
# Under signoff the ngspice log defaults to $SIGNOFF_DIR/run.log and is always read.

source [file join [file dirname [info script]] measure.tcl]

# reference inputs of the bench
set refHigh 2.1
set refLow 0.6

# No point may fall back. The sweep is held at its half codes, and the re-solved codes
# start from the logic levels that each code asks for.
set fallbackLimit 0
set sweepPoints 2048

# Take the options of a sweep of another length, such as the array's own
while {[string match -* [lindex $argv 0]]} {
    lassign $argv option value
    if {$option ni {-points -fallbacks} || ![string is integer -strict $value] || $value < 0} {
        puts stderr "linearity: usage: tclsh scripts/linearity.tcl ?-points N? ?-fallbacks N? ?sweep? ?holds? ?log?"
        exit 2
    }
    if {$option eq "-points"} {
        set sweepPoints $value
    } else {
        set fallbackLimit $value
    }
    set argv [lrange $argv 2 end]
    set argc [llength $argv]
}

if {$argc > 0} {
    set path [measure::run_file [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) linearity.dat]
} else {
    puts stderr "linearity: no sweep given and SIGNOFF_DIR is not set"
    exit 2
}

# Read and check the sweep
puts "linearity: reading $path"
if {[catch {measure::read_sweep $path 1024} sweep]} {
    puts stderr "linearity: $sweep"
    exit 1
}

# Check the sweep against the codes re-solved with every hold off
if {$argc > 1} {
    set holdPath [measure::run_file [lindex $argv 1]]
    puts "linearity: reading $holdPath"
    if {[catch {measure::hold_error $holdPath [dict get $sweep diff]} holdError]} {
        puts stderr "linearity: $holdError"
        exit 1
    }
    puts [format "hold_error_lsb = %.6f" $holdError]
    if {$holdError > 0.001} {
        puts stderr [format "linearity: the sweep differs from the re-solved codes by %.6f LSB, over 0.001 LSB" $holdError]
        exit 1
    }
}

# Count the points at which Newton gave up and ngspice fell back to gmin stepping
set logPath ""
if {$argc > 2} {
    set logPath [measure::run_file [lindex $argv 2]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set logPath [file join $env(SIGNOFF_DIR) run.log]
}
if {$logPath ne ""} {
    puts "linearity: reading $logPath"
    if {[catch {measure::gmin_fallbacks $logPath $sweepPoints} result]} {
        puts stderr "linearity: $result"
        exit 1
    }
    puts [format "gmin_fallbacks = %d" [dict get $result fallbacks]]
    if {[catch {measure::check_fallbacks $logPath $fallbackLimit $sweepPoints} message]} {
        puts stderr "linearity: $message"
        exit 1
    }
} else {
    puts "linearity: note: no ngspice log given, gmin-stepping fallbacks not counted"
}

# Compute the figures
set result [measure::linearity [dict get $sweep diff] [measure::ideal_span $refHigh $refLow]]
puts [format "linearity: worst INL %+.3f LSB at code %d, worst DNL %+.3f LSB at code %d" \
    [dict get $result inl_signed] [dict get $result inl_code] \
    [dict get $result dnl_signed] [dict get $result dnl_code]]

# Print the figures
puts [format "inl_lsb = %.4f" [dict get $result inl_lsb]]
puts [format "dnl_lsb = %.4f" [dict get $result dnl_lsb]]
puts [format "missing_codes = %d" [dict get $result missing_codes]]
puts [format "gain_error_pct = %.4f" [expr {round([dict get $result gain_error_pct] * 1e4) / 1e4}]]
puts [format "offset_pct = %.4f" [expr {round([dict get $result offset_pct] * 1e4) / 1e4}]]
set complement [measure::complement [dict get $sweep diff]]
puts [format "complement_error_lsb = %.4f" [dict get $complement complement_lsb]]
puts [format "complement_code = %d" [dict get $complement complement_code]]
foreach code {0 512} {
    foreach rail {vrefh vrefl} {
        puts [format "%s_code%d_v = %.6f" $rail $code [lindex [dict get $sweep $rail] $code]]
    }
}
