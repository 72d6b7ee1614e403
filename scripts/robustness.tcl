#!/usr/bin/env tclsh
# Linearity robustness table
#
# Usage: tclsh scripts/robustness.tcl ?folder?   (default build/robustness)
#
# Reads every run folder that make robustness leaves under folder/CORNER_seedN and prints one
# row a run. Exits non-zero when any run fell back to gmin stepping at more points than the
# bench allows, or left no readable log or figures.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set folder build/robustness
if {$argc > 0} {
    set folder [lindex $argv 0]
}
set limit 8

# Read the figures that the post script printed
proc read_figures {path} {
    set figures {}
    if {![file readable $path]} {
        return $figures
    }
    set file [open $path r]
    foreach line [split [read $file] \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    close $file
    return $figures
}

# Return a figure formatted, or a dash when the run printed none
proc figure {figures name format} {
    if {![dict exists $figures $name]} {
        return -
    }
    return [format $format [dict get $figures $name]]
}

# Collect one row for each run folder
set rows {}
set bad {}
foreach group [lsort [glob -nocomplain -type d -directory $folder *_seed*]] {
    if {![regexp {^(.+)_seed(\d+)$} [file tail $group] -> corner seed]} continue
    foreach run [lsort -dictionary [glob -nocomplain -type d -directory [file join $group spec linearity] *]] {
        if {![regexp {_sample_(\d+)$} [file tail $run] -> sample]} continue
        set log [file join $run run.log]
        if {[catch {measure::gmin_fallbacks $log} fallbacks]} {
            set count unread
            lappend bad "$corner seed $seed sample $sample: $fallbacks"
        } else {
            set count [dict get $fallbacks fallbacks]
            if {$count > $limit} {
                lappend bad "$corner seed $seed sample $sample: $count fallbacks, over $limit"
            }
        }

        # time from the deck's writing to the log's last line
        set seconds -
        if {[file exists $log] && [file exists [file join $run run.sp]]} {
            set seconds [expr {[file mtime $log] - [file mtime [file join $run run.sp]]}]
        }

        set figures [read_figures [file join $run post.log]]
        if {![dict exists $figures inl_lsb]} {
            lappend bad "$corner seed $seed sample $sample: no figures in post.log"
        }
        lappend rows [list $corner $seed $sample $count $seconds \
            [figure $figures inl_lsb %.4f] [figure $figures dnl_lsb %.4f] \
            [figure $figures complement_error_lsb %.4f] [figure $figures hold_error_lsb %.6f]]
    }
}
if {![llength $rows]} {
    puts stderr "robustness: no linearity runs under $folder"
    exit 1
}

# Print the table
set header {corner seed sample fallbacks seconds inl_lsb dnl_lsb complement_lsb hold_error_lsb}
set format "%-9s %5s %7s %9s %7s %8s %8s %14s %14s"
puts [format $format {*}$header]
foreach row $rows {
    puts [format $format {*}$row]
}

# Print the worst of each column
set counts [lsearch -all -inline -integer -regexp [lmap row $rows {lindex $row 3}] {^\d+$}]
puts ""
puts "robustness: [llength $rows] runs, fallbacks [join [lsort -integer -unique $counts] {, }] (at most $limit allowed)"
foreach index {4 5 6 7 8} name {seconds inl_lsb dnl_lsb complement_lsb hold_error_lsb} {
    set values [lsearch -all -inline -not -exact [lmap row $rows {lindex $row $index}] -]
    if {[llength $values]} {
        puts "robustness: $name [tcl::mathfunc::min {*}$values] to [tcl::mathfunc::max {*}$values]"
    }
}
if {[llength $bad]} {
    foreach message $bad {
        puts stderr "robustness: $message"
    }
    exit 1
}
