#!/usr/bin/env tclsh
# Parallel MOS fingers of an extracted netlist merged into one device

namespace eval fingers {
    variable summed {w ad as pd ps ng}
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# Return a SPICE number in SI units
proc fingers::number {text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} \
            $text -> value suffix]} {
        error "cannot read the number \"$text\""
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return [expr {double($value)}]
}

# Return the logical lines of a netlist, continuations joined
proc fingers::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Merge the fingers in a netlist's text and return {text fingers devices}
# A finger is an X line of an sg13 MOS device. Fingers merge when they share the model, gate,
# body, the pair of drain and source nets (in either order) and every parameter but the summed
# ones. The merged device takes the first finger's drain and source, and a finger that runs
# the other way brings its source area and perimeter to the drain side.
proc fingers::merge {text} {
    variable summed
    set output {}
    set groups {}
    set fingers 0
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]] || [llength $words] < 6
                || ![string match -nocase sg13_*mos* [lindex $words 5]]} {
            lappend output [list line $line]
            continue
        }
        lassign $words name drain gate source body model
        set values {}
        set fixed {}
        foreach word [lrange $words 6 end] {
            if {![regexp {^([^=]+)=(.+)$} $word -> key value]} {
                error "$name: cannot read the parameter \"$word\""
            }
            set key [string tolower $key]
            if {$key in $summed} {
                dict set values $key [number $value]
            } else {
                lappend fixed $key=$value
            }
        }
        foreach key {w ad as pd ps} {
            if {![dict exists $values $key]} {
                error "$name: no $key= on the device"
            }
        }
        if {[lsearch $fixed l=*] < 0} {
            error "$name: no l= on the device"
        }
        if {![dict exists $values ng]} {
            dict set values ng 1
        }
        incr fingers

        set key [list $model $gate $body [lsort [list $drain $source]] [lsort $fixed]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create drain $drain source $source gate $gate body $body \
                model $model fixed $fixed w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0 ng 0]
            lappend output [list device $key]
        }
        set group [dict get $groups $key]
        if {$drain ne [dict get $group drain]} {
            set values [dict replace $values ad [dict get $values as] as [dict get $values ad] \
                pd [dict get $values ps] ps [dict get $values pd]]
        }
        foreach parameter $summed {
            dict set group $parameter [expr {[dict get $group $parameter] + [dict get $values $parameter]}]
        }
        dict set groups $key $group
    }

    set text {}
    set index 0
    foreach item $output {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend text $value
            continue
        }
        set group [dict get $groups $value]
        set line [format "XM%d %s %s %s %s %s w=%.6e l=%s ng=%d ad=%.6e as=%.6e pd=%.6e ps=%.6e" $index \
            [dict get $group drain] [dict get $group gate] [dict get $group source] \
            [dict get $group body] [dict get $group model] [dict get $group w] \
            [string range [lsearch -inline [dict get $group fixed] l=*] 2 end] \
            [expr {round([dict get $group ng])}] [dict get $group ad] [dict get $group as] \
            [dict get $group pd] [dict get $group ps]]
        foreach parameter [dict get $group fixed] {
            if {![string match l=* $parameter]} {
                append line " $parameter"
            }
        }
        lappend text $line
        incr index
    }
    return [list [join $text \n] $fingers $index]
}

# Command line: source netlist, merged netlist
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {$argc != 2} {
        puts stderr "usage: tclsh scripts/merge_fingers.tcl extracted.spice merged.spice"
        exit 2
    }
    lassign $argv source target
    if {![file readable $source]} {
        puts stderr "merge_fingers: $source is missing; run signoff extract first"
        exit 1
    }
    set file [open $source r]
    set text [read $file]
    close $file
    if {[catch {fingers::merge $text} result]} {
        puts stderr "merge_fingers: $source: $result"
        exit 1
    }
    lassign $result merged fingers devices
    if {$devices == 0} {
        puts stderr "merge_fingers: $source holds no MOS device"
        exit 1
    }
    file mkdir [file dirname $target]
    set file [open $target w]
    puts $file "* Generated by scripts/merge_fingers.tcl from $source: parallel fingers merged"
    puts -nonewline $file $merged
    close $file
    puts "merge_fingers: $fingers fingers into $devices devices in $target"
}
