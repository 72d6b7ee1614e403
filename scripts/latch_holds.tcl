#!/usr/bin/env tclsh
# Level-shifter holds for the linearity sweep
#
# Usage: tclsh scripts/latch_holds.tcl ?output? ?outputs|latch|all? ?levels?
#   (default benches/latch_holds.inc, all: every driven node of each shifter, and the
#   starting levels of the held nodes in benches/latch_levels.inc)
#
# Every switched leg node is held at the rail tap that its switch selects, whatever the scope.

set root [file dirname [file dirname [file normalize [info script]]]]
set output [file join $root benches latch_holds.inc]
set levelOutput [file join $root benches latch_levels.inc]
set scope all
if {$argc > 0} {
    set output [lindex $argv 0]
}
if {$argc > 1} {
    set scope [lindex $argv 1]
}
if {$argc > 2} {
    set levelOutput [lindex $argv 2]
}
if {$scope ni {outputs latch all}} {
    puts stderr "latch_holds: scope must be outputs, latch or all, not $scope"
    exit 2
}

# bench nets and hold strength
set bench [file join $root benches linearity.sp]
set dut xdut
set codeNet code
set switchNet holds
set strength latch_hold
set checkParam check_code
set refHigh 2.1
set refLow 0.6
set supplies [dict create vdd {vdd} vddl {vdd_logic}]

# A cascode node whose input device is off settles about this far under the cascode's gate
# (0.36 V to 0.41 V over the corners).
set cascodeDrop 0.4

# Read a SPICE file into logical lines, continuations joined, comments dropped
proc spice_lines {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    set lines {}
    foreach line [split $text \n] {
        regsub {;.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return [lmap line $lines {string tolower $line}]
}

# Collect subcircuits (nested ones too) as name -> {ports instances}
proc read_subckts {path} {
    global subckts
    set stack {}
    foreach line [spice_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            dict set subckts $name ports [lsearch -all -inline -not [lrange $words 2 end] *=*]
            dict set subckts $name instances {}
            lappend stack $name
        } elseif {$first eq ".ends"} {
            set stack [lrange $stack 0 end-1]
        } elseif {[llength $stack] && [string index $first 0] eq "x"} {
            set nets [lsearch -all -inline -not [lrange $words 1 end] *=*]
            dict with subckts [lindex $stack end] {
                lappend instances [list $first [lrange $nets 0 end-1] [lindex $nets end]]
            }
        }
    }
}

# Return the flat name of a net seen inside an instance
proc resolve {net prefix portmap} {
    if {$net eq "0"} {
        return 0
    }
    if {[dict exists $portmap $net]} {
        return [dict get $portmap $net]
    }
    return $prefix$net
}

# Walk the hierarchy and return every level_shifter as {path portmap}
proc find_shifters {subckt prefix portmap} {
    global subckts
    set found {}
    foreach instance [dict get $subckts $subckt instances] {
        lassign $instance name nets child
        if {![dict exists $subckts $child]} continue
        set childMap {}
        foreach port [dict get $subckts $child ports] net $nets {
            dict set childMap $port [resolve $net $prefix $portmap]
        }
        if {$child eq "level_shifter"} {
            lappend found [list $prefix$name $childMap]
        } else {
            lappend found {*}[find_shifters $child "$prefix$name." $childMap]
        }
    }
    return $found
}

# Read the cells and the bench's DUT line
set subckts {}
read_subckts [file join $root cells level_shifter.sp]
read_subckts [file join $root cells possum_ladder.sp]
puts "latch_holds: read [dict size $subckts] subcircuits"
set top {}
foreach line [spice_lines $bench] {
    set words [regexp -all -inline {\S+} $line]
    if {[lindex $words 0] eq $dut} {
        set top [lrange $words 1 end]
    }
}
if {![llength $top]} {
    puts stderr "latch_holds: no $dut line in $bench"
    exit 1
}
set topCell [lindex $top end]
set topMap {}
foreach port [dict get $subckts $topCell ports] net [lrange $top 0 end-1] {
    dict set topMap $port $net
}

# Find each node's pull-down gate and pull-up supply inside the shifter
# An nMOS whose gate sits on a supply is a cascode. The node above it is pulled down by the
# device below it, and the cascode node between them has no pull-up of its own.
set pullDown {}
set pullUp {}
set cascodes {}
set latchNodes {}
set file [open [file join $root cells level_shifter.sp] r]
set text [string tolower [read $file]]
close $file
foreach line [split $text \n] {
    regsub {;.*$} $line {} line
    if {![regexp {^\s*x\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(\S*(nmos|pmos))\s} $line \
            -> drain gate source model kind]} continue
    if {$kind eq "nmos" && [dict exists $supplies $gate]} {
        dict set cascodes $drain [list $source $gate]
    } elseif {$kind eq "nmos"} {
        dict set pullDown $drain $gate
    } else {
        dict set pullUp $drain [list $gate $source]
    }
}

# Give the node above each cascode the input of the device below it
set cascodeNodes {}
dict for {drain cascode} $cascodes {
    lassign $cascode source gate
    if {![dict exists $pullDown $source]} {
        puts stderr "latch_holds: the cascode under $drain has no input device below it"
        exit 1
    }
    dict set pullDown $drain [dict get $pullDown $source]
    dict set cascodeNodes $source $gate
}
foreach node [dict keys $pullDown] {
    if {[dict exists $cascodeNodes $node]} continue
    if {![dict exists $pullUp $node]} {
        puts stderr "latch_holds: $node has a pull-down but no pull-up"
        exit 1
    }
    # a latch node's pull-up is driven by another held node, not by its own input
    if {[lindex [dict get $pullUp $node] 0] ne [dict get $pullDown $node]} {
        lappend latchNodes $node
    }
}
puts "latch_holds: [dict size $pullDown] driven nodes, latch nodes [lsort $latchNodes],\
    cascode nodes [lsort [dict keys $cascodeNodes]]"

# Return 1 when a node is high for a high input
proc follows_input {node} {
    global pullDown
    set inverted 0
    while {$node ne "in"} {
        if {![dict exists $pullDown $node]} {
            error "latch_holds: $node does not lead back to in"
        }
        set node [dict get $pullDown $node]
        set inverted [expr {!$inverted}]
    }
    return [expr {!$inverted}]
}

# Find the decode of each code pin in the bench: pin <- resistor <- B-source of {vdd_logic} * bit.
# The targets use the decode itself rather than the pin voltage, so that they flip in the same
# Newton iteration as the decode does.
set decoded {}
set resistors {}
foreach line [spice_lines $bench] {
    set words [regexp -all -inline {\S+} $line]
    if {[regexp {^b\S+\s+(\S+)\s+0\s+v\s*=\s*\{vdd_logic\}\s*\*\s*(.+)$} $line -> net bit]} {
        dict set decoded $net [string trim $bit]
    } elseif {[string index [lindex $words 0] 0] eq "r" && [llength $words] == 4} {
        lappend resistors [lrange $words 1 2]
    }
}
proc pin_bit {pin} {
    global decoded resistors
    foreach pair $resistors {
        lassign $pair a b
        if {$b eq $pin && [dict exists $decoded $a]} {
            return [dict get $decoded $a]
        }
        if {$a eq $pin && [dict exists $decoded $b]} {
            return [dict get $decoded $b]
        }
    }
    error "latch_holds: no decode source drives $pin through a resistor"
}

# Return a target written in the bench's parameters for the code that the checks re-solve
# Nodesets at the logic levels that a code asks for, taken from the decode and never from
# a sweep, for decks that start an operating point at one code
proc guess {target} {
    global codeNet checkParam
    return [string map [list "v($codeNet)" $checkParam] $target]
}

# Write one hold per node and shifter
set shifters [find_shifters $topCell "$dut." $topMap]
set holds {}
set guesses {}
set factor "(abs(v($codeNet) - floor(v($codeNet) + 0.5)) > 0.25)"
foreach shifter $shifters {
    lassign $shifter path portmap
    set bit [pin_bit [dict get $portmap in]]
    foreach node [lsort -dictionary [dict keys $pullDown]] {
        if {$scope ne "all" && $node ni $latchNodes
                && !($scope eq "outputs" && $node in [dict get $subckts level_shifter ports])} continue
        set net [resolve $node "$path." $portmap]
        set level [expr {[follows_input $node] ? $bit : "(1 - $bit)"}]
        set name "bh_[string map {. _} [string range $path [string length $dut.] end]]_$node"
        if {[dict exists $cascodeNodes $node]} {
            set gate [dict get $cascodeNodes $node]
            set supply [resolve $gate "$path." $portmap]
            set high "(v($supply) - $cascodeDrop)"
            set guessHigh "([dict get $supplies $gate] - $cascodeDrop)"
        } else {
            set source [lindex [dict get $pullUp $node] 1]
            set supply [resolve $source "$path." $portmap]
            set high "v($supply)"
            set guessHigh [dict get $supplies $source]
        }
        lappend holds "$name $net 0 i = {$strength} * v($switchNet) * $factor * (v($net) - $high * $level)"
        lappend guesses "v($net)={[guess "$guessHigh * $level"]}"
    }
}

# Hold each leg node at the rail tap that its switch selects. The switch gate comes from a
# shifter output through a gate wire; a high gate turns on the nMOS to VREFL. The target is
# the tap itself, not the reference source, so that no switch carries current at a half
# code and each rail sees the same load there whatever the buffer's offset.
set wires {}
set legs 0
foreach instance [dict get $subckts possum_core instances] {
    lassign $instance name nets child
    if {$child eq "gate_wire"} {
        dict set wires [lindex $nets 1] [lindex $nets 0]
    }
}
set outputs {}
foreach shifter $shifters {
    lassign $shifter path portmap
    set bit [pin_bit [dict get $portmap in]]
    foreach port {g gb} {
        set level [expr {[follows_input $port] ? $bit : "(1 - $bit)"}]
        dict set outputs [string range [dict get $portmap $port] [string length $dut.] end] $level
    }
}
set corePath [lindex [lindex $shifters 0] 0]
set corePath [string range $corePath 0 [string last . $corePath]]
foreach instance [dict get $subckts possum_core instances] {
    lassign $instance name nets child
    if {$child ne "leg_switch"} continue
    lassign $nets high low gate leg
    if {![dict exists $wires $gate]} continue
    set driver $corePath[dict get $wires $gate]
    set driver [string range $driver [string length $dut.] end]
    if {![dict exists $outputs $driver]} {
        puts stderr "latch_holds: the gate of $name comes from $driver, which is no shifter output"
        exit 1
    }
    set gateHigh [dict get $outputs $driver]
    set net $corePath$leg
    set hold "bh_[string map {. _} [string range $corePath [string length $dut.] end]]$leg $net 0 i = {$strength} * v($switchNet) * $factor"
    set tapHigh $corePath$high
    set tapLow $corePath$low
    lappend holds "$hold * (v($net) - v($tapLow) * $gateHigh - v($tapHigh) * (1 - $gateHigh))"
    lappend guesses "v($net)={[guess "$refLow * $gateHigh + $refHigh * (1 - $gateHigh)"]}"
    incr legs
}
if {$legs != 42} {
    puts stderr "latch_holds: found $legs switched legs, expected 42"
    exit 1
}

set file [open $output w]
puts $file "* level-shifter holds of the linearity sweep"
puts $file "* Generated by scripts/latch_holds.tcl from cells/level_shifter.sp, cells/possum_ladder.sp"
puts $file "* and the decode in benches/linearity.sp. Edit those and regenerate."
puts $file ""
puts $file "* [llength $shifters] shifters and $legs legs, [llength $holds] holds ($scope shifter nodes)"
puts $file [join $holds \n]
close $file
puts "latch_holds: wrote [llength $holds] holds for [llength $shifters] shifters to $output"

set file [open $levelOutput w]
puts $file "* level-shifter and leg starting levels"
puts $file "* Generated by scripts/latch_holds.tcl with benches/latch_holds.inc. Edit the sources and regenerate."
puts $file ""
puts $file "* the logic levels of the code in $checkParam at every held node"
foreach guess $guesses {
    puts $file ".nodeset $guess"
}
close $file
puts "latch_holds: wrote [llength $guesses] starting levels to $levelOutput"
