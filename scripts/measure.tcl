# DAC static measurements

namespace eval measure {
    namespace export read_sweep read_columns change_inl linearity complement read_holds hold_error run_file
}

# Find a relative data file in the run folder that signoff names, and only there: a file of
# the same name left in the current folder by an earlier run is never read in its place
proc measure::run_file {path} {
    if {[file pathtype $path] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
        return [file join $::env(SIGNOFF_DIR) $path]
    }
    return $path
}

# Raise an error naming the file and line unless the line holds one number for each column
proc measure::check_numbers {path number line columns} {
    if {[catch {llength $line} words] || $words != [llength $columns]} {
        error "$path line $number: expected [llength $columns] columns ([join $columns {, }]), found \"$line\""
    }
    foreach value $line {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$path line $number: \"$value\" is not a number"
        }
    }
}

# Read a code sweep written by ngspice wrdata (single scale, with a header line).
# Return a dict of lists: code, diff, vrefh, vrefl. Raise an error naming the file and line
# when the file is missing, holds a line that is not four numbers, skips a code or ends
# before the expected count.
proc measure::read_sweep {path {count 1024}} {
    return [read_columns $path {diff vrefh vrefl} $count]
}

# Read a sweep of the given vectors against code 0, 1, 2 ... (wrdata, single scale, an
# optional header line naming the vectors). Return a dict of lists, code first. Raise an
# error naming the file and line when the file is missing, holds a line that is not one
# number for the code and each vector, skips a code or ends before the expected count.
proc measure::read_columns {path names {count 1024}} {
    if {![file readable $path]} {
        error "sweep file $path is missing or unreadable"
    }
    set file [open $path r]
    set lines [split [read $file] \n]
    close $file

    set columns [linsert $names 0 code]
    set result [dict create]
    foreach name $columns {
        dict set result $name {}
    }
    set number 0
    set next 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue

        # skip the header of vector names
        if {$number == 1 && [regexp {^v-sweep\s} $line] && [lrange $line 1 end] eq $names} continue

        check_numbers $path $number $line $columns
        set code [lindex $line 0]
        if {abs($code - $next) > 1e-6} {
            error "$path line $number: expected code $next, found $code"
        }
        foreach name $columns value $line {
            dict lappend result $name $value
        }
        incr next
    }
    if {$next != $count} {
        error "$path holds $next codes, expected $count (truncated sweep?)"
    }
    dict set result code [lmap code [dict get $result code] {expr {round($code)}}]
    return $result
}

# Return the INL of the change that a disturbance makes in one output: graded and plain are
# the output at codes 0..N-1 with and without it. The change is taken against the line
# through its own first and last codes, in the given LSB (not the change's own span, which
# is a small fraction of the output's). Return a dict: inl_lsb, inl_signed, inl_code.
proc measure::change_inl {graded plain lsb} {
    set count [llength $graded]
    if {$count < 3 || [llength $plain] != $count} {
        error "change_inl needs two sweeps of the same length (at least 3 codes), got $count and [llength $plain]"
    }
    if {$lsb <= 0} {
        error "change_inl needs a positive LSB, got $lsb"
    }
    set first [expr {[lindex $graded 0] - [lindex $plain 0]}]
    set last [expr {[lindex $graded end] - [lindex $plain end]}]
    set slope [expr {($last - $first) / ($count - 1.0)}]
    set inl 0.0
    set inlCode 0
    set code 0
    foreach with $graded without $plain {
        set error [expr {($with - $without - $first - $slope * $code) / $lsb}]
        if {abs($error) > abs($inl)} {
            set inl $error
            set inlCode $code
        }
        incr code
    }
    return [dict create inl_lsb [expr {abs($inl)}] inl_signed $inl inl_code $inlCode]
}

# Compute static linearity of a monotonic-by-design transfer against the endpoint line.
# values is the output for codes 0..N-1; idealSpan is the ideal output change from the first
# to the last code. Return a dict: lsb, inl_lsb, inl_code, dnl_lsb, dnl_code, missing_codes,
# gain_error_pct, offset_pct. inl_lsb and dnl_lsb are the largest magnitudes; inl_code and dnl_code say
# where they sit (a DNL belongs to the upper code of its step). offset_pct is the midpoint of the
# first and last outputs, which is zero for a differential output, in % of the ideal span.
proc measure::linearity {values idealSpan} {
    set count [llength $values]
    if {$count < 3} {
        error "linearity needs at least 3 codes, got $count"
    }
    set first [lindex $values 0]
    set last [lindex $values end]
    set span [expr {$last - $first}]
    set curve [inl_curve $values]
    set lsb [expr {$span / ($count - 1.0)}]

    # worst integral error against the endpoint line
    set inl 0.0
    set inlCode 0
    set code 0
    foreach error $curve {
        if {abs($error) > abs($inl)} {
            set inl $error
            set inlCode $code
        }
        incr code
    }

    # step errors; a step of one LSB or more downward is a missing code
    set dnl 0.0
    set dnlCode 1
    set missing 0
    for {set code 1} {$code < $count} {incr code} {
        set step [expr {([lindex $values $code] - [lindex $values $code-1]) / $lsb - 1.0}]
        if {abs($step) > abs($dnl)} {
            set dnl $step
            set dnlCode $code
        }
        if {$step <= -1.0} {
            incr missing
        }
    }

    return [dict create \
        lsb $lsb \
        inl_lsb [expr {abs($inl)}] inl_signed $inl inl_code $inlCode \
        dnl_lsb [expr {abs($dnl)}] dnl_signed $dnl dnl_code $dnlCode \
        missing_codes $missing \
        gain_error_pct [expr {($span / $idealSpan - 1.0) * 100.0}] \
        offset_pct [expr {($first + $last) / 2.0 / $idealSpan * 100.0}]]
}

# Return the INL of every code against the line through the first and last codes, in the
# LSB of that line. Raise an error when the output does not move.
proc measure::inl_curve {values} {
    set count [llength $values]
    set first [lindex $values 0]
    set span [expr {[lindex $values end] - $first}]
    if {$count < 2 || $span == 0} {
        error "output does not move from the first code to the last"
    }
    set lsb [expr {$span / ($count - 1.0)}]
    set curve {}
    set code 0
    foreach value $values {
        lappend curve [expr {($value - $first) / $lsb - $code}]
        incr code
    }
    return $curve
}

# Worst sum of the outputs of a code and its complement over all pairs, in
# the endpoint LSB. Return a dict: complement_lsb, complement_signed and
# complement_code, the lower code of the worst pair.
proc measure::complement {values} {
    set count [llength $values]
    if {$count < 2 || $count % 2} {
        error "complement needs an even number of codes, got $count"
    }
    set span [expr {[lindex $values end] - [lindex $values 0]}]
    if {$span == 0} {
        error "output does not move from the first code to the last"
    }
    set lsb [expr {$span / ($count - 1.0)}]

    set worst 0.0
    set worstCode 0
    for {set code 0} {$code < $count / 2} {incr code} {
        set sum [expr {([lindex $values $code] + [lindex $values end-$code]) / $lsb}]
        if {abs($sum) > abs($worst)} {
            set worst $sum
            set worstCode $code
        }
    }
    return [dict create complement_lsb [expr {abs($worst)}] complement_signed $worst \
        complement_code $worstCode]
}

# Return the differential span of a 10-bit DAC between references low and high
proc measure::ideal_span {high low {bits 10}} {
    set codes [expr {1 << $bits}]
    return [expr {2.0 * ($high - $low) * ($codes - 1) / $codes}]
}

# Read the codes that the linearity bench re-solves with every hold off (code, differential
# output). Return a dict of code and output. Raise an error when the file is missing, holds a
# line that is not two numbers, or does not list exactly the expected codes in order.
proc measure::read_holds {path {codes {0 63 64 511 512 959 960 1023}}} {
    if {![file readable $path]} {
        error "hold file $path is missing or unreadable"
    }
    set file [open $path r]
    set lines [split [read $file] \n]
    close $file

    set result [dict create]
    set number 0
    set index 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        check_numbers $path $number $line {code diff}
        lassign $line code diff
        set expected [lindex $codes $index]
        if {$expected eq "" || abs($code - $expected) > 1e-6} {
            error "$path line $number: expected code [expr {$expected eq "" ? "none" : $expected}], found [format %g $code]"
        }
        dict set result $expected $diff
        incr index
    }
    if {$index != [llength $codes]} {
        error "$path holds $index codes, expected [llength $codes] ($codes)"
    }
    return $result
}

# Return the worst difference in LSB (endpoint LSB of values) between a sweep and the codes
# of a hold file
proc measure::hold_error {path values} {
    set holds [read_holds $path]
    set lsb [expr {([lindex $values end] - [lindex $values 0]) / ([llength $values] - 1.0)}]
    if {$lsb == 0} {
        error "output does not move from the first code to the last"
    }
    set worst 0.0
    dict for {code diff} $holds {
        set error [expr {abs([lindex $values $code] - $diff) / abs($lsb)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# Count the points at which ngspice left Newton for a fallback (gmin stepping, then source
# stepping, then a transient operating point) in a log. A point that tries several fallbacks
# counts once. Return a dict: fallbacks, failed (points no fallback solved) and rows, the
# row counts of the analyses in order. Raise an error when the log is missing, holds an
# error, or shows no finished analysis of sweepRows rows.
proc measure::gmin_fallbacks {path {sweepRows 2048}} {
    if {![file readable $path]} {
        error "ngspice log $path is missing or unreadable"
    }
    set file [open $path r]
    set text [read $file]
    close $file

    # ngspice writes stderr and stdout into the log unsynchronised, so a note can start
    # in the middle of another line: scan the text, not whole lines
    set pattern {(?i)(?:starting (?:dynamic |true |spice3 )?gmin stepping|starting source stepping|transient op started|stepping failed|transient op failed|stepping completed|transient op finished|no\. of data rows\s*:\s*\d+|simulation\(s\) aborted|\merror\M[^\n]*)}
    set fallbacks 0
    set failed 0
    set rows {}
    set chained 0
    set open 0
    foreach event [regexp -all -inline $pattern $text] {
        set event [string tolower $event]
        switch -regexp -- $event {
            {^(starting|transient op started)} {
                if {!$chained} {
                    incr fallbacks
                }
                set chained 0
                set open 1
            }
            {failed$} {
                set chained 1
            }
            {(completed|finished)$} {
                set chained 0
                set open 0
            }
            {^no\. of data rows} {
                if {$chained} {
                    incr failed
                }
                set chained 0
                set open 0
                lappend rows [lindex $event end]
            }
            default {
                error "$path: ngspice reports \"[string trim $event]\""
            }
        }
    }
    if {$chained || $open} {
        error "$path: the log ends inside a fallback (truncated run?)"
    }
    if {$sweepRows ni $rows} {
        error "$path shows no finished sweep of $sweepRows points (truncated or garbled log?)"
    }
    return [dict create fallbacks $fallbacks failed $failed rows $rows]
}

# Return the fallback count of a log, and raise an error when it cannot be read, when a point
# was left unsolved, or when more than limit points fell back
proc measure::check_fallbacks {path limit {sweepRows 2048}} {
    set result [gmin_fallbacks $path $sweepRows]
    set count [dict get $result fallbacks]
    if {[dict get $result failed]} {
        error "$path: [dict get $result failed] points were left unsolved by every fallback"
    }
    if {$count > $limit} {
        error "$path: $count points fell back to gmin stepping, over $limit"
    }
    return $count
}
