#!/usr/bin/env tclsh
# Parallel MOS fingers of an extracted netlist merged into one device

namespace eval fingers {
    variable summed {w ad as pd ps ng}
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    # merged wiring must give each terminal the resistance of the extracted network this closely
    variable tolerance 1e-6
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

# Split a netlist into its ports, fingers, wire resistors and other lines
# Returns a dict: ports, fingers (each a dict), resistors ({name a b ohms}), items (the lines
# in order, each {line TEXT}, {finger INDEX} or {resistor INDEX}).
proc fingers::parse {text} {
    variable summed
    set ports {}
    set fingers {}
    set resistors {}
    set items {}
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {[string equal -nocase $first .subckt]} {
            set ports [lrange $words 2 end]
        }

        # Wire resistors
        if {[string match -nocase r* $first]} {
            if {[llength $words] != 4} {
                error "cannot read the resistor line \"$line\""
            }
            lassign $words name a b value
            if {[catch {number $value} ohms] || $ohms <= 0} {
                error "$name: cannot read the resistance \"$value\""
            }
            lappend items [list resistor [llength $resistors]]
            lappend resistors [list $name $a $b $ohms]
            continue
        }

        # MOS fingers
        if {![string match -nocase x* $first] || [llength $words] < 6
                || ![string match -nocase sg13_*mos* [lindex $words 5]]} {
            lappend items [list line $line]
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
        lappend items [list finger [llength $fingers]]
        lappend fingers [dict create name $name drain $drain gate $gate source $source body $body \
            model $model values $values fixed $fixed]
    }
    return [dict create ports $ports fingers $fingers resistors $resistors items $items]
}

# Return node -> net, a net being the nodes that wire resistors join
# A net takes the name of its port, or else of its first node without "__" in it.
proc fingers::nets {ports resistors} {
    set parent [dict create]
    foreach resistor $resistors {
        lassign $resistor name a b
        foreach node [list $a $b] {
            if {![dict exists $parent $node]} {
                dict set parent $node $node
            }
        }
        set rootA [find parent $a]
        set rootB [find parent $b]
        if {$rootA ne $rootB} {
            dict set parent $rootA $rootB
        }
    }
    set members [dict create]
    foreach node [lsort [dict keys $parent]] {
        dict lappend members [find parent $node] $node
    }
    set result [dict create]
    dict for {root nodes} $members {
        set named [lmap node $nodes {expr {$node in $ports ? $node : [continue]}}]
        if {[llength $named] > 1} {
            error "the ports $named are joined by wire resistors"
        }
        if {[llength $named] == 0} {
            set named [lmap node $nodes {expr {[string first __ $node] < 0 ? $node : [continue]}}]
        }
        set net [expr {[llength $named] ? [lindex $named 0] : [lindex $nodes 0]}]
        foreach node $nodes {
            dict set result $node $net
        }
    }
    return $result
}

# Union-find root of a node in the dict named by parentName
proc fingers::find {parentName node} {
    upvar 1 $parentName parent
    while {[dict get $parent $node] ne $node} {
        set node [dict get $parent $node]
    }
    return $node
}

# Return the net of a node
proc fingers::net_of {nets node} {
    if {[dict exists $nets $node]} {
        return [dict get $nets $node]
    }
    return $node
}

# Reduce a resistor network to the nodes in keep by nodal analysis
# Every other node is eliminated (Kron reduction), which leaves the same currents at the kept
# nodes for any voltages on them. Returns {a b ohms} for each pair that stays joined.
proc fingers::reduce {resistors keep} {
    set index [dict create]
    foreach node $keep {
        dict set index $node [dict size $index]
    }
    foreach resistor $resistors {
        foreach node [lrange $resistor 1 2] {
            if {![dict exists $index $node]} {
                dict set index $node [dict size $index]
            }
        }
    }
    set size [dict size $index]
    set row [lrepeat $size 0.0]
    set matrix [lrepeat $size $row]
    foreach resistor $resistors {
        lassign $resistor name a b ohms
        set i [dict get $index $a]
        set j [dict get $index $b]
        if {$i == $j} continue
        set g [expr {1.0 / $ohms}]
        lset matrix $i $i [expr {[lindex $matrix $i $i] + $g}]
        lset matrix $j $j [expr {[lindex $matrix $j $j] + $g}]
        lset matrix $i $j [expr {[lindex $matrix $i $j] - $g}]
        lset matrix $j $i [expr {[lindex $matrix $j $i] - $g}]
    }

    # Eliminate the inner nodes, last first
    set kept [llength $keep]
    for {set k [expr {$size - 1}]} {$k >= $kept} {incr k -1} {
        set pivot [lindex $matrix $k $k]
        if {$pivot == 0.0} continue
        for {set i 0} {$i < $k} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / $pivot}]
            if {$factor == 0.0} continue
            for {set j 0} {$j < $k} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
        }
    }

    set result {}
    for {set i 0} {$i < $kept} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $kept} {incr j} {
            set g [expr {-[lindex $matrix $i $j]}]
            if {$g > 1e-12} {
                lappend result [list [lindex $keep $i] [lindex $keep $j] [expr {1.0 / $g}]]
            }
        }
    }
    return $result
}

# Group the fingers of a parsed netlist into devices
# Fingers merge when they share the model, gate net, body net, the pair of drain and source nets
# (in either order) and every parameter but the summed ones. Returns {groups order}: key ->
# device (the first finger's nets, the summed values and each terminal's finger nodes).
proc fingers::group {parsed nets} {
    variable summed
    set groups [dict create]
    set order {}
    foreach finger [dict get $parsed fingers] {
        set values [dict get $finger values]
        set drainNet [net_of $nets [dict get $finger drain]]
        set sourceNet [net_of $nets [dict get $finger source]]
        set gateNet [net_of $nets [dict get $finger gate]]
        set bodyNet [net_of $nets [dict get $finger body]]
        set fixed [dict get $finger fixed]
        set key [list [dict get $finger model] $gateNet $bodyNet [lsort [list $drainNet $sourceNet]] [lsort $fixed]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create drain $drainNet source $sourceNet gate $gateNet \
                body $bodyNet model [dict get $finger model] fixed $fixed \
                w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0 ng 0]
            lappend order $key
        }
        set device [dict get $groups $key]
        set drain [dict get $finger drain]
        set source [dict get $finger source]
        if {$drainNet ne [dict get $device drain]} {
            set values [dict replace $values ad [dict get $values as] as [dict get $values ad] \
                pd [dict get $values ps] ps [dict get $values pd]]
            lassign [list $source $drain] drain source
        }
        foreach parameter $summed {
            dict set device $parameter [expr {[dict get $device $parameter] + [dict get $values $parameter]}]
        }
        foreach role {drain gate source} node [list $drain [dict get $finger gate] $source] {
            dict lappend device nodes.$role $node
        }
        dict set groups $key $device
    }
    return [list $groups $order]
}

# Return the tied node of each terminal (index -> role -> node) and the wires renamed onto them
# Every finger terminal of a device on one net is tied into one node, named after the net and
# the device. A terminal on a port itself stays on the port.
proc fingers::tie {parsed nets groups order} {
    set rename [dict create]
    set terminals [dict create]
    set index 0
    foreach key $order {
        set device [dict get $groups $key]
        set onNet [dict create]
        foreach role {drain gate source} {
            set net [dict get $device $role]
            set nodes [lsort -unique [dict get $device nodes.$role]]
            set tied [expr {[lsearch -exact $nodes $net] >= 0 ? $net : "${net}__m$index"}]
            if {[dict exists $onNet $net]} {
                set tied [dict get $onNet $net]
            }
            dict set onNet $net $tied
            dict set terminals $index $role $tied
            foreach node $nodes {
                if {[dict exists $rename $node] && [dict get $rename $node] ne $tied} {
                    error "$node is a terminal of two merged devices"
                }
                dict set rename $node $tied
            }
        }
        incr index
    }
    set wires {}
    foreach resistor [dict get $parsed resistors] {
        lassign $resistor name a b ohms
        foreach end {a b} {
            if {[dict exists $rename [set $end]]} {
                set $end [dict get $rename [set $end]]
            }
        }
        lappend wires [list $name $a $b $ohms]
    }
    return [list $terminals $wires]
}

# Return the wiring resistance from its port to each device terminal, fingers tied
# The key is the device's model, gate, body and drain-source nets, then the terminal's role. Every
# other terminal of the net is left open, as it is when only one device of a net conducts.
proc fingers::wiring {text} {
    set parsed [parse $text]
    set nets [nets [dict get $parsed ports] [dict get $parsed resistors]]
    lassign [group $parsed $nets] groups order
    lassign [tie $parsed $nets $groups $order] terminals wires
    set result [dict create]
    set index 0
    foreach key $order {
        set device [dict get $groups $key]
        set name [list [dict get $device model] [dict get $device gate] [dict get $device body] \
            [lsort [list [dict get $device drain] [dict get $device source]]]]
        foreach role {drain gate source} {
            set net [dict get $device $role]
            set tied [dict get $terminals $index $role]
            set ohms 0.0
            if {$tied ne $net} {
                set reduced [reduce $wires [list $net $tied]]
                if {[llength $reduced] != 1} {
                    error "the $role of [lindex $name 0] on $net has no wire to its net's port"
                }
                set ohms [lindex $reduced 0 2]
            }
            dict set result [list {*}$name $role $net] $ohms
        }
        incr index
    }
    return $result
}

# Fail unless two wiring tables name the same terminals with the same resistances
proc fingers::compare {expected actual {tolerance ""}} {
    if {$tolerance eq ""} {
        set tolerance $::fingers::tolerance
    }
    if {[lsort [dict keys $expected]] ne [lsort [dict keys $actual]]} {
        error "the merged netlist has other terminals than the extracted one"
    }
    dict for {key ohms} $expected {
        set other [dict get $actual $key]
        if {abs($other - $ohms) > $tolerance * max(1.0, abs($ohms))} {
            error [format "%s: %.6g ohm merged against %.6g ohm extracted" $key $other $ohms]
        }
    }
}

# Merge the fingers in a netlist's text and return {text fingers devices}
# The merged device takes the first finger's drain and source, and a finger that runs the other
# way brings its source area and perimeter to the drain side. With wire resistors, each net's
# network is reduced to resistors between its port and the merged devices' terminals, with each
# device's finger terminals tied, and its capacitors move to the port.
proc fingers::merge {text} {
    set parsed [parse $text]
    set nets [nets [dict get $parsed ports] [dict get $parsed resistors]]
    lassign [group $parsed $nets] groups order
    lassign [tie $parsed $nets $groups $order] terminals wires

    # Reduce each net's wires to its port and tied terminals
    set reduced {}
    set byNet [dict create]
    foreach wire $wires {
        dict lappend byNet [net_of $nets [lindex $wire 1]] $wire
    }
    dict for {net list} $byNet {
        set keep [list $net]
        foreach key $order index [lsearch -all $order *] {
            foreach role {drain gate source} {
                set tied [dict get $terminals $index $role]
                if {[dict get $groups $key $role] eq $net && $tied ne $net && $tied ni $keep} {
                    lappend keep $tied
                }
            }
        }
        lappend reduced {*}[reduce $list $keep]
    }

    # Sum the capacitors between each pair of nets, at the nets' ports
    set capacitors [dict create]
    if {[llength $wires]} {
        foreach item [dict get $parsed items] {
            lassign $item kind value
            set words [regexp -all -inline {\S+} $value]
            if {$kind ne "line" || ![string match -nocase c* [lindex $words 0]]} continue
            if {[llength $words] != 4 || [catch {number [lindex $words 3]} farads]} {
                error "cannot read the capacitor line \"$value\""
            }
            set pair [lsort [list [net_of $nets [lindex $words 1]] [net_of $nets [lindex $words 2]]]]
            if {[lindex $pair 0] eq [lindex $pair 1]} continue
            if {![dict exists $capacitors $pair]} {
                dict set capacitors $pair 0.0
            }
            dict set capacitors $pair [expr {[dict get $capacitors $pair] + $farads}]
        }
    }

    # Write the lines in order, the devices where their first fingers were
    set text {}
    set written {}
    set wiresDone 0
    set capacitorsDone 0
    foreach item [dict get $parsed items] {
        lassign $item kind value
        if {$kind eq "resistor"} {
            if {!$wiresDone} {
                set number 0
                foreach resistor $reduced {
                    lassign $resistor a b ohms
                    lappend text [format "Rm%d %s %s %.9g" $number $a $b $ohms]
                    incr number
                }
                set wiresDone 1
            }
            continue
        }
        if {$kind eq "line"} {
            if {[llength $wires] && [string match -nocase c* [lindex $value 0]]} {
                if {!$capacitorsDone} {
                    set number 0
                    dict for {pair farads} $capacitors {
                        lappend text [format "Cm%d %s %s %.6g" $number {*}$pair $farads]
                        incr number
                    }
                    set capacitorsDone 1
                }
                continue
            }
            lappend text $value
            continue
        }
        set finger [lindex [dict get $parsed fingers] $value]
        set key [list [dict get $finger model] [net_of $nets [dict get $finger gate]] \
            [net_of $nets [dict get $finger body]] \
            [lsort [list [net_of $nets [dict get $finger drain]] [net_of $nets [dict get $finger source]]]] \
            [lsort [dict get $finger fixed]]]
        if {$key in $written} continue
        lappend written $key
        set index [lsearch -exact $order $key]
        set device [dict get $groups $key]
        set line [format "XM%d %s %s %s %s %s w=%.6e l=%s ng=%d ad=%.6e as=%.6e pd=%.6e ps=%.6e" $index \
            [dict get $terminals $index drain] [dict get $terminals $index gate] \
            [dict get $terminals $index source] [dict get $device body] [dict get $device model] \
            [dict get $device w] [string range [lsearch -inline [dict get $device fixed] l=*] 2 end] \
            [expr {round([dict get $device ng])}] [dict get $device ad] [dict get $device as] \
            [dict get $device pd] [dict get $device ps]]
        foreach parameter [dict get $device fixed] {
            if {![string match l=* $parameter]} {
                append line " $parameter"
            }
        }
        lappend text $line
    }
    return [list [join $text \n] [llength [dict get $parsed fingers]] [llength $order]]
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

    # Check the merged wiring against the extracted network before writing it
    if {[catch {
        set extracted [fingers::wiring $text]
        fingers::compare $extracted [fingers::wiring $merged]
    } message]} {
        puts stderr "merge_fingers: $source: $message"
        exit 1
    }
    file mkdir [file dirname $target]
    set file [open $target w]
    puts $file "* Generated by scripts/merge_fingers.tcl from $source: parallel fingers merged"
    puts -nonewline $file $merged
    close $file
    puts "merge_fingers: $fingers fingers into $devices devices in $target"
    dict for {key ohms} $extracted {
        if {$ohms > 0} {
            puts [format "merge_fingers: %s %s of %s: %.4f ohm of wiring" [lindex $key 0] \
                [lindex $key end-1] [lindex $key end] $ohms]
        }
    }
}
