#!/usr/bin/env tclsh
# Linearity under a linear sheet gradient

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout placement.tcl]
source [file join $root scripts measure.tcl]

set gradient 0.01
set refHigh 2.1
set refLow 0.6

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        puts stderr "gradient: $name is not set; run this through signoff"
        exit 2
    }
}
set folder $env(SIGNOFF_DIR)

# Return a SPICE number in SI units
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?[a-z]*$} \
            $text -> value suffix]} {
        error "gradient: cannot read the number \"$text\""
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return [expr {double($value)}]
}

# Split the netlist into lines and find the rppd devices of rdac_array with their two nets
proc array_units {lines} {
    set inside 0
    set units {}
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq "rdac_array"} {
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string tolower [lindex $words 4]] eq "rppd"} {
            lappend units [list [lindex $words 0] $index [lsort [lrange $words 1 2]]]
        }
        incr index
    }
    return $units
}

# Return instance -> sorted net pair of every rppd of the schematic, in instance order
proc schematic_units {path} {
    set file [open $path r]
    set lines [split [read $file] \n]
    close $file
    set units {}
    foreach unit [array_units $lines] {
        lassign $unit instance index nets
        dict set units $instance $nets
    }
    return $units
}

# Return instance -> {x y} of every rppd unit in the drawn array, from the GDS instance names
proc drawn_units {gds} {
    global env root
    if {![file readable $gds]} {
        error "the layout $gds is missing; run make layout"
    }
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    set lines [split [exec $python [file join $root scripts unit_positions.py] $gds] \n]
    set units {}
    foreach line $lines {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 4} {
            error "cannot read the instance line \"$line\""
        }
        lassign $line instance cell x y
        if {[string match rppd* $cell]} {
            dict set units $instance [list $x $y]
        }
    }
    return $units
}

# Return a copy of the netlist lines with each mapped device's l scaled by its unit's factor
proc scale_units {lines units factors} {
    foreach unit $units {
        lassign $unit device index instance
        set line [lindex $lines $index]
        if {![regexp -nocase {(^|\s)l=(\S+)} $line -> lead value]} {
            error "gradient: $device ($instance) has no l= to scale"
        }
        set length [expr {[spice_number $value] * [dict get $factors $instance]}]
        regsub -nocase {(^|\s)l=\S+} $line "\\1l=[format %.6e $length]" line
        lset lines $index $line
    }
    return $lines
}

# Return instance -> factor for a gradient along x or y over the drawn span of the unit centres
proc gradient_factors {sites direction} {
    global gradient drawn
    set axis [expr {$direction eq "x" ? 0 : 1}]
    set values [lmap site [dict values $drawn] {lindex $site $axis}]
    set low [tcl::mathfunc::min {*}$values]
    set extent [expr {[tcl::mathfunc::max {*}$values] - $low}]
    set factors {}
    dict for {instance site} $sites {
        set position [lindex $site $axis]
        dict set factors $instance [expr {1.0 + $gradient * ($position - $low - $extent / 2.0) / $extent}]
    }
    return $factors
}

# Read the signoff netlist and the ladder units in it
set file [open $env(SIGNOFF_NETLIST) r]
set netlist [split [read $file] \n]
close $file
set units [array_units $netlist]
puts "gradient: [llength $units] rppd units in rdac_array"

# Read unit positions from the drawn array and check them against the table
placement::check
set ladders {}
foreach row [placement::units] {
    lassign $row instance ladder
    dict set ladders $instance $ladder
}
set gds [file join $root build layout rdac_array.gds]
if {[catch {drawn_units $gds} drawn]} {
    puts stderr "gradient: $drawn"
    exit 1
}
puts "gradient: [dict size $drawn] rppd units drawn in $gds"
foreach instance [dict keys $ladders] {
    if {![dict exists $drawn $instance]} {
        puts stderr "gradient: $instance of the placement table is not drawn"
        exit 1
    }
}
foreach instance [dict keys $drawn] {
    if {![dict exists $ladders $instance]} {
        puts stderr "gradient: $instance is drawn but not in the placement table"
        exit 1
    }
}

# Map each netlist device to its unit by its two nets
# The dummies all sit on vss alone, so they are only counted.
set byNets {}
dict for {instance nets} [schematic_units [file join $root cells rdac_array.sp]] {
    if {[dict get $ladders $instance] eq "dummy"} continue
    if {[dict exists $byNets $nets]} {
        puts stderr "gradient: $instance and [dict get $byNets $nets] share the nets $nets"
        exit 1
    }
    dict set byNets $nets $instance
}
set dummies [lsort [lmap {instance ladder} $ladders {expr {$ladder eq "dummy" ? $instance : [continue]}}]]
set mapped {}
set named {}
foreach unit $units {
    lassign $unit device index nets
    if {[dict exists $byNets $nets]} {
        set instance [dict get $byNets $nets]
    } elseif {$nets eq {vss vss} && [llength $dummies]} {
        set instance [lindex $dummies 0]
        set dummies [lrange $dummies 1 end]
    } else {
        puts stderr "gradient: device $device on nets $nets maps to no unit"
        exit 1
    }
    if {[dict exists $named $instance]} {
        puts stderr "gradient: devices [dict get $named $instance] and $device both map to $instance"
        exit 1
    }
    dict set named $instance $device
    lappend mapped [list $device $index $instance]
}
if {[dict size $named] != [dict size $ladders]} {
    puts stderr "gradient: [dict size $named] units mapped, [dict size $ladders] in the table"
    exit 1
}
puts "gradient: every unit mapped by its nets"

# Check that every N unit sits at the point mirror of its P unit in the drawing
set centre {}
dict for {instance ladder} $ladders {
    if {$ladder ne "P"} continue
    set mirror [string replace $instance 0 1 xn]
    if {![dict exists $drawn $mirror]} {
        puts stderr "gradient: $instance has no N unit $mirror"
        exit 1
    }
    lassign [dict get $drawn $instance] px py
    lassign [dict get $drawn $mirror] nx ny
    set middle [list [expr {($px + $nx) / 2.0}] [expr {($py + $ny) / 2.0}]]
    if {$centre eq ""} {
        set centre $middle
    } elseif {abs([lindex $middle 0] - [lindex $centre 0]) > 0.01
            || abs([lindex $middle 1] - [lindex $centre 1]) > 0.01} {
        puts stderr "gradient: $instance and $mirror are not mirrored about [join $centre {, }]"
        exit 1
    }
}
puts [format "gradient: every N unit at the mirror of its P unit about (%.2f, %.2f) um" {*}$centre]

# Take the drawn sites, and the sites with the P segments in instance order
# A device generator fills the sites row by row from the bottom left, so segment tk takes
# the k-th P segment leg site in that order. Its N leg moves to the mirror of that site, so
# the mirror still cancels a linear gradient in OUTP - OUTN and only each output alone sees
# the order.
set placed $drawn
set legs {}
for {set k 1} {$k <= 15} {incr k} {
    lassign [dict get $drawn xp_t${k}a] x y
    lappend legs [list $k $x $y]
}
set legs [lsort -real -index 1 $legs]
set legs [lsort -real -index 2 $legs]
set sequential $drawn
set k 1
foreach leg $legs {
    set from [lindex $leg 0]
    foreach ladder {xp xn} {
        foreach unit {a b} {
            dict set sequential ${ladder}_t$k$unit [dict get $drawn ${ladder}_t$from$unit]
        }
    }
    incr k
}
puts "gradient: instance order takes the P segment legs of [join [lmap leg $legs {format t%d [lindex $leg 0]}] { }] in turn"

# Take the linearity deck without its title and point its output into the run folder
set file [open [file join $root benches linearity.sp] r]
set bench [split [read $file] \n]
close $file
set body [join [lrange $bench 1 end] \n]
foreach name {linearity holds} {
    if {![regexp "wrdata $name\\.dat" $body]} {
        puts stderr "gradient: benches/linearity.sp no longer writes $name.dat"
        exit 1
    }
}

# Collect each output at the whole codes too, for the single-ended figures
set singleBlock {
* keep each output alone at the whole codes
let swept_outp = v(outp)
let swept_outn = v(outn)
let outp_code = vector(count)
let outn_code = vector(count)
let k = 0
repeat $&count
  let outp_code[k] = swept_outp[2 * k + 1]
  let outn_code[k] = swept_outn[2 * k + 1]
  let k = k + 1
end
wrdata SINGLE outp_code outn_code
}

# Write one netlist and deck per case. The case with no gradient is the reference for the
# single-ended figures. The instance-order cases only show what the random walk does, so
# they run when GRADIENT_SEQUENTIAL=1 (make gradient-order) and not in CI.
set cases {placed_x placed_y none}
if {[info exists env(GRADIENT_SEQUENTIAL)] && $env(GRADIENT_SEQUENTIAL) eq "1"} {
    lappend cases sequential_x sequential_y
}
foreach case $cases {
    if {$case eq "none"} {
        set factors [dict map {instance site} $drawn {expr {1.0}}]
    } else {
        lassign [split $case _] order direction
        set factors [gradient_factors [set $order] $direction]
    }
    set scaled [scale_units $netlist $mapped $factors]

    # Check that the written lengths carry the gradient asked for, so that a case whose
    # scaling went wrong cannot read as a design that the gradient does not move
    set ratios {}
    foreach unit $mapped {
        set index [lindex $unit 1]
        regexp -nocase {(?:^|\s)l=(\S+)} [lindex $netlist $index] -> before
        regexp -nocase {(?:^|\s)l=(\S+)} [lindex $scaled $index] -> after
        lappend ratios [expr {[spice_number $after] / [spice_number $before]}]
    }
    set spread [expr {[tcl::mathfunc::max {*}$ratios] - [tcl::mathfunc::min {*}$ratios]}]
    set expected [expr {$case eq "none" ? 0.0 : $gradient}]
    if {abs($spread - $expected) > 0.1 * $gradient} {
        puts stderr [format "gradient: %s spreads the unit lengths by %.4f, expected %.4f" $case $spread $expected]
        exit 1
    }
    puts [format "gradient: %-13s unit lengths spread by %.4f" $case $spread]
    set cells [file join $folder $case.spice]
    set file [open $cells w]
    puts $file [join $scaled \n]
    close $file

    set data [file join $folder $case.dat]
    set deck [file join $folder $case.sp]
    set file [open $deck w]
    puts $file "* rdac_array gradient, $case"
    puts $file ".include \"$env(SIGNOFF_HEADER)\""
    puts $file ".include \"$cells\""
    set holds [file join $folder $case.holds.dat]
    set outputs [string map [list SINGLE [file join $folder $case.single.dat]] $singleBlock]
    puts $file [string map [list "wrdata linearity.dat" "$outputs\nwrdata $data" "wrdata holds.dat" "wrdata $holds"] $body]
    close $file
}

# Run up to three decks at a time, one thread each
proc run_decks {names} {
    global folder root
    set jobs {}
    foreach case $names {
        set deck [file join $folder $case.sp]
        set log [file join $folder $case.log]
        file delete -force [file join $folder $case.dat] [file join $folder $case.holds.dat] \
            [file join $folder $case.single.dat]
        puts "gradient: simulating $case"
        lappend jobs $case [open |[list ngspice -b $deck >& $log] w]
    }
    set failed {}
    foreach {case channel} $jobs {
        if {[catch {close $channel} message]} {
            lappend failed "$case ($message)"
        }
    }
    return $failed
}

set start [clock seconds]
cd $root
set failed {}
for {set first 0} {$first < [llength $cases]} {incr first 3} {
    lappend failed {*}[run_decks [lrange $cases $first [expr {$first + 2}]]]
}
puts "gradient: simulations took [expr {[clock seconds] - $start}] s"

# Check each log for simulator errors
foreach case $cases {
    set file [open [file join $folder $case.log] r]
    set log [read $file]
    close $file
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small} $line]} {
            lappend failed "$case: [string trim $line]"
            break
        }
    }
}
if {[llength $failed]} {
    foreach message $failed {
        puts stderr "gradient: simulation failed: $message"
    }
    exit 1
}

# Fail a case whose sweep or re-solved codes fell back to gmin stepping
set fallbacks {}
foreach case $cases {
    if {[catch {measure::check_fallbacks [file join $folder $case.log] 0} count]} {
        puts stderr "gradient: $count"
        exit 1
    }
    lappend fallbacks $count
}
puts "gmin_fallbacks = [tcl::mathfunc::max {*}$fallbacks]"

# Measure each case
set span [measure::ideal_span $refHigh $refLow]
foreach case $cases {
    if {[catch {
        set sweep [measure::read_sweep [file join $folder $case.dat] 1024]
        set outputs [measure::read_columns [file join $folder $case.single.dat] {outp_code outn_code} 1024]
    } message]} {
        puts stderr "gradient: $message"
        exit 1
    }
    dict set singles $case $outputs
    set result [measure::linearity [dict get $sweep diff] $span]
    dict set inl $case [dict get $result inl_lsb]

    # check the sweep against its codes re-solved with every hold off
    if {[catch {measure::hold_error [file join $folder $case.holds.dat] [dict get $sweep diff]} holdError]} {
        puts stderr "gradient: $holdError"
        exit 1
    }
    dict set holdErrors $case $holdError
    if {$holdError > 0.001} {
        puts stderr [format "gradient: %s differs from its re-solved codes by %.6f LSB, over 0.001 LSB" $case $holdError]
        exit 1
    }
    puts [format "gradient: %-13s INL %+.3f LSB at code %d, DNL %+.3f LSB at code %d" $case \
        [dict get $result inl_signed] [dict get $result inl_code] \
        [dict get $result dnl_signed] [dict get $result dnl_code]]
}

# Judge each output alone on the change that the gradient makes in it, in its own LSB
# Each output has a bow of its own from the unequal pMOS and nMOS switch resistances, which
# the reference sweep with no gradient takes out.
set singleLsb [expr {($refHigh - $refLow) / 1024.0}]
set plain [dict get $singles none]
foreach case $cases {
    if {$case eq "none"} continue
    set worst 0.0
    foreach output {outp outn} {
        set change [measure::change_inl [dict get $singles $case ${output}_code] \
            [dict get $plain ${output}_code] $singleLsb]
        puts [format "gradient: %-13s %s alone, INL of the change %+.3f LSB at code %d" $case \
            [string toupper $output] [dict get $change inl_signed] [dict get $change inl_code]]
        set worst [expr {max($worst, [dict get $change inl_lsb])}]
    }
    dict set single $case $worst
}

# Print the worse direction of each placement
puts [format "inl_lsb = %.4f" [expr {max([dict get $inl placed_x], [dict get $inl placed_y])}]]
puts [format "inl_single_lsb = %.4f" [expr {max([dict get $single placed_x], [dict get $single placed_y])}]]
puts [format "inl_plain_lsb = %.4f" [dict get $inl none]]
if {[dict exists $inl sequential_x]} {
    puts [format "inl_sequential_lsb = %.4f" \
        [expr {max([dict get $inl sequential_x], [dict get $inl sequential_y])}]]
    puts [format "inl_single_sequential_lsb = %.4f" \
        [expr {max([dict get $single sequential_x], [dict get $single sequential_y])}]]
}
puts [format "hold_error_lsb = %.6f" [tcl::mathfunc::max {*}[dict values $holdErrors]]]
