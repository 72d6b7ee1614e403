#!/usr/bin/env tclsh
# Operating-point fallbacks of a deck
#
# Usage: tclsh scripts/fallbacks.tcl ?-limit N? ?-analyses N? ?log?
#   (default $SIGNOFF_DIR/run.log, no fallback allowed, one analysis)
#
# A relative log is read from the run folder that signoff names, never from the current folder.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set usage "fallbacks: usage: tclsh scripts/fallbacks.tcl ?-limit N? ?-analyses N? ?log?"
set limit 0
set analyses 1

# Read the options
while {[string match -* [lindex $argv 0]]} {
    lassign $argv option value
    if {$option ni {-limit -analyses} || ![string is integer -strict $value] || $value < 0} {
        puts stderr $usage
        exit 2
    }
    set [string range $option 1 end] $value
    set argv [lrange $argv 2 end]
}
if {[llength $argv] > 1} {
    puts stderr $usage
    exit 2
}

# Name the log
set path [lindex $argv 0]
if {$path eq ""} {
    set path run.log
}
if {[file pathtype $path] eq "relative"} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "fallbacks: $path is relative and SIGNOFF_DIR is not set"
        exit 2
    }
    set path [file join $env(SIGNOFF_DIR) $path]
}

# Count, print, then judge against the bar
puts "fallbacks: reading $path"
if {[catch {measure::deck_fallbacks $path $analyses} count]} {
    puts stderr "fallbacks: $count"
    exit 1
}
puts [format "gmin_fallbacks = %d" $count]
if {$count > $limit} {
    puts stderr "fallbacks: $count operating points fell back to gmin stepping, over $limit"
    exit 1
}
puts "fallbacks: $count operating points fell back in $analyses analyses, at most $limit allowed"
