# rdac_array layout

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout placement.tcl]

set output [file join $root build layout rdac_array_magic.gds]

# Grid and wiring rules (um)
set pitchX 6.0
set ringHalf 34.775
set padOffset 33.875
set channelMargin 0.825
set trackSpace 0.8
set stubWidth 2.5
set linkWidth 3.0
set trimStubWidth 1.0
set riserWidth 1.6
set laneOffset 1.5
set wideRiserWidth 4.6
set netWidth 1.0
set sumWidth 5.0
set pinSlot 3.0
set pinMinimum 0.3
set viaBorder 0.2
set viaSize 0.19
set viaSpace 0.22
set trimPitch 13.0
set trimPadOffset 4.05
set trimRingHalf 1.76

# Read the kit's typical sheet and via resistances
proc read_resistances {} {
    global env
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]
    set file [open $path r]
    set text [read $file]
    close $file
    set result {}
    set started 0
    foreach line [split $text \n] {
        if {[regexp {^\s*variants\s+\(\),\(lvs\)} $line]} {
            set started 1
        } elseif {$started && [regexp {^\s*variants} $line]} {
            break
        } elseif {$started && [regexp {^\s*resist\s+\(allm(\d)\)/\S+\s+(\d+)} $line -> layer value]} {
            dict set result metal$layer [expr {$value / 1000.0}]
        } elseif {$started && [regexp {^\s*contact\s+(via\d)\s+(\d+)} $line -> via value]} {
            dict set result $via [expr {$value / 1000.0}]
        }
    }
    foreach key {metal2 metal3 metal4 metal5 via2 via3 via4} {
        if {![dict exists $result $key]} {
            error "rdac_array: no $key resistance in $path"
        }
    }
    return $result
}
set sheet [read_resistances]

# Read devices, sizes and nets from the schematic
proc read_schematic {path} {
    set file [open $path r]
    set lines [split [read $file] \n]
    close $file
    set devices {}
    set ports {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [lindex [split $line ";"] 0]]
        if {[lindex $words 0] eq ".subckt"} {
            set ports [lrange $words 2 end]
            set inside 1
        } elseif {$inside && [lindex $words 0] eq "+"} {
            lappend ports {*}[lrange $words 1 end]
        } elseif {[regexp {^x} [lindex $words 0]]} {
            set inside 0
            lassign $words name first second bulk model
            set sizes {}
            foreach word [lrange $words 5 end] {
                if {[regexp {^(w|l)=([0-9.]+)u$} $word -> key value]} {
                    dict set sizes $key $value
                }
            }
            if {[dict size $sizes] != 2} {
                error "rdac_array: cannot read the sizes of $name"
            }
            dict set devices $name [dict create model $model nets [list $first $second] \
                w [dict get $sizes w] l [dict get $sizes l]]
        } elseif {[llength $words]} {
            set inside 0
        }
    }
    return [list $devices $ports]
}
lassign [read_schematic [file join $root cells rdac_array.sp]] devices ports

# Check the table against the schematic
puts "rdac_array: checking [placement::check] placed units"
lassign [placement::size] rows columns
foreach unit [placement::units] {
    lassign $unit name ladder role row column
    if {![dict exists $devices $name] || [dict get $devices $name model] ne "rppd"} {
        error "rdac_array: $name is placed but is no rppd of the schematic"
    }
    set site($row,$column) $name
}
set trims {}
dict for {name device} $devices {
    if {[dict get $device model] eq "rsil"} {
        lappend trims $name
    } elseif {[catch {placement::site $name}]} {
        error "rdac_array: $name of the schematic is not placed"
    }
}

# Orient units so that a net shared with the unit above lies on top
proc shared_net {first second} {
    global devices
    foreach net [dict get $devices $first nets] {
        if {$net in [dict get $devices $second nets]} {
            return $net
        }
    }
    return ""
}
foreach unit [placement::units] {
    lassign $unit name ladder role row column
    lassign [dict get $devices $name nets] bottom top
    if {[info exists site([expr {$row + 1}],$column)] &&
            [set net [shared_net $name $site([expr {$row + 1}],$column)]] ne ""} {
        set top $net
        set bottom [lsearch -inline -not -exact [dict get $devices $name nets] $net]
    } elseif {[info exists site([expr {$row - 1}],$column)] &&
            [set net [shared_net $name $site([expr {$row - 1}],$column)]] ne ""} {
        set bottom $net
        set top [lsearch -inline -not -exact [dict get $devices $name nets] $net]
    }
    if {$bottom eq ""} { set bottom $top }
    if {$top eq ""} { set top $bottom }
    set ends($name) [list $bottom $top]
}

# Collect unit ends by channel
# Channel k lies between rows k - 1 and k. A terminal is {net x side owner}, and side is below
# for the top end of the unit under the channel.
set columnX {}
for {set column 0} {$column < $columns} {incr column} {
    lappend columnX [expr {$column * $pitchX}]
}
set centreX [expr {($columns - 1) * $pitchX / 2.0}]
for {set channel 0} {$channel <= $rows} {incr channel} {
    set terminals($channel) {}
}
foreach unit [placement::units] {
    lassign $unit name ladder role row column
    if {$ladder eq "dummy"} continue
    lassign $ends($name) bottom top
    set x [lindex $columnX $column]
    lappend terminals($row) [list $bottom $x above $name]
    lappend terminals([expr {$row + 1}]) [list $top $x below $name]
}

# Place the P trims under the array and the N trims at their point mirror above it
set index 0
foreach name [lsort -dictionary $trims] {
    if {![string match xp_* $name]} continue
    set x [expr {$centreX + ($index - 2.5) * $trimPitch}]
    set trimAt($name) [list 0 $x 90]
    regsub {^xp_} $name xn_ mirror
    if {[lsearch -exact $trims $mirror] < 0} {
        error "rdac_array: $name has no N counterpart"
    }
    set trimAt($mirror) [list $rows [expr {2 * $centreX - $x}] 270]
    incr index
}
foreach name $trims {
    if {![info exists trimAt($name)]} {
        error "rdac_array: trim $name has no place"
    }
    lassign $trimAt($name) channel x angle
    lassign [dict get $devices $name nets] left right
    set side [expr {$channel == 0 ? "below" : "above"}]
    # first terminal on the right after a turn by 90
    if {$angle == 90} {
        lappend terminals($channel) [list $left [expr {$x + $trimPadOffset}] $side $name]
        lappend terminals($channel) [list $right [expr {$x - $trimPadOffset}] $side $name]
    } else {
        lappend terminals($channel) [list $left [expr {$x - $trimPadOffset}] $side $name]
        lappend terminals($channel) [list $right [expr {$x + $trimPadOffset}] $side $name]
    }
}

# Index terminals by net
set pinNets [lsearch -all -inline -not -exact $ports vss]
foreach channel [array names terminals] {
    foreach terminal $terminals($channel) {
        set net [lindex $terminal 0]
        dict lappend netTerminals $net [list $channel {*}[lrange $terminal 1 end]]
    }
}

# Join two ends in one column by a straight link, give every other net a track
set links {}
dict for {net list} $netTerminals {
    set channels [lsort -unique [lmap terminal $list {lindex $terminal 0}]]
    set xs [lsort -unique [lmap terminal $list {lindex $terminal 1}]]
    if {[llength $list] == 2 && [llength $channels] == 1 && [llength $xs] == 1 &&
            $net ni $pinNets && [lindex $channels 0] > 0 && [lindex $channels 0] < $rows} {
        dict set links $net [list [lindex $channels 0] [lindex $xs 0]]
        continue
    }
    foreach channel $channels {
        dict lappend tracks($channel) $net {}
    }
    dict set netChannels $net $channels
}

# Return a net's track width
proc track_width {net} {
    global sumWidth netWidth pinSlot
    if {[regexp {^sum[pn]$} $net]} { return $sumWidth }
    if {[regexp {^l[pn]_} $net]} { return $pinSlot }
    return $netWidth
}

# Return the edge that a leg pin leaves by
proc pin_side {net} {
    global netTerminals centreX
    set x [lindex [dict get $netTerminals $net] 0 1]
    if {$x < $centreX} { return left }
    if {$x > $centreX} { return right }
    return [expr {[string match lp_* $net] ? "left" : "right"}]
}

# Order the tracks of a channel
# In every column a net fed from below must lie under one fed from above, or their stubs would meet.
proc order_channel {channel} {
    global tracks terminals
    set nets [dict keys $tracks($channel)]
    set rank {}
    foreach net $nets {
        set sides [lsort -unique [lmap terminal $terminals($channel) {
            expr {[lindex $terminal 0] eq $net ? [lindex $terminal 2] : [continue]}}]]
        set key [expr {$sides eq "below" ? 0 : ($sides eq "above" ? 2 : 1)}]
        if {[regexp {^sum[pn]$} $net]} {
            set key [expr {$key == 0 ? -1 : ($key == 2 ? 3 : $key)}]
        }
        dict set rank $net $key
    }
    # constraints by column
    set before {}
    foreach a $terminals($channel) {
        foreach b $terminals($channel) {
            lassign $a netA xA sideA
            lassign $b netB xB sideB
            if {$netA ne $netB && abs($xA - $xB) < 1e-6 && $sideA eq "below" && $sideB eq "above"
                    && [dict exists $tracks($channel) $netA] && [dict exists $tracks($channel) $netB]} {
                dict lappend before $netB $netA
            }
        }
    }
    # topological order, lowest rank first
    set order {}
    set left $nets
    while {[llength $left]} {
        set ready {}
        foreach net $left {
            set waiting 0
            if {[dict exists $before $net]} {
                foreach other [dict get $before $net] {
                    if {$other in $left} { set waiting 1 }
                }
            }
            if {!$waiting} { lappend ready [list $net [dict get $rank $net]] }
        }
        if {![llength $ready]} {
            error "rdac_array: no track order in channel $channel"
        }
        set next [lindex [lsort -integer -index 1 [lsort -dictionary -index 0 $ready]] 0 0]
        lappend order $next
        set left [lsearch -all -inline -not -exact $left $next]
    }
    return $order
}

# Pack slots, a left pin and a right pin of one ladder sharing each
proc slots_of {channel} {
    set order [order_channel $channel]
    set slots {}
    set open {}
    foreach net $order {
        if {[regexp {^l[pn]_} $net]} {
            set group [string range $net 0 1]
            set side [pin_side $net]
            set placed 0
            if {[dict exists $open $group]} {
                set index [dict get $open $group]
                set slot [lindex $slots $index]
                if {[lindex $slot 0] eq "pin" && ![dict exists [lindex $slot 2] $side]} {
                    set members [lindex $slot 2]
                    dict set members $side $net
                    lset slots $index 2 $members
                    dict unset open $group
                    set placed 1
                }
            }
            if {!$placed} {
                lappend slots [list pin [track_width $net] [dict create $side $net]]
                dict set open $group [expr {[llength $slots] - 1}]
            }
        } else {
            lappend slots [list net [track_width $net] [dict create any $net]]
        }
    }
    return $slots
}

# Size channels, mirrored so that the P and N halves match
for {set channel 0} {$channel <= $rows} {incr channel} {
    if {![info exists tracks($channel)]} { set tracks($channel) {} }
    set slots($channel) [slots_of $channel]
    set height 0.0
    foreach slot $slots($channel) {
        set height [expr {$height + [lindex $slot 1] + $trackSpace}]
    }
    set content($channel) [expr {max(0.4, $height - $trackSpace)}]
}
for {set channel 0} {$channel <= $rows} {incr channel} {
    set mirror [expr {$rows - $channel}]
    set content($channel) [expr {max($content($channel), $content($mirror))}]
}

# Stack rows
proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}
set rowY [list 0.0]
for {set row 1} {$row < $rows} {incr row} {
    lappend rowY [snap [expr {[lindex $rowY end] + 2 * $ringHalf + 2 * $channelMargin + $content($row)}]]
}

# Return the lower edge of a channel's tracks
proc channel_base {channel} {
    global rowY ringHalf channelMargin content rows
    if {$channel == 0} {
        return [expr {[lindex $rowY 0] - $ringHalf - $channelMargin - $content(0)}]
    }
    return [expr {[lindex $rowY [expr {$channel - 1}]] + $ringHalf + $channelMargin}]
}
for {set channel 0} {$channel <= $rows} {incr channel} {
    set y [channel_base $channel]
    foreach slot $slots($channel) {
        lassign $slot kind width members
        set centre [snap [expr {$y + $width / 2.0}]]
        dict for {side net} $members {
            dict set trackAt $net $channel [list $centre $width]
        }
        set y [expr {$y + $width + $trackSpace}]
    }
}
set bottomY [expr {[channel_base 0] - $channelMargin}]
set topY [expr {[channel_base $rows] + $content($rows) + $channelMargin}]
set trimY(0) [snap [expr {$bottomY - $trimRingHalf - 0.6}]]
set trimY($rows) [snap [expr {$topY + $trimRingHalf + 0.6}]]

# Return the height of a terminal's pad
proc pad_y {channel side owner} {
    global rowY padOffset trimY rows
    if {[string match *_rsil $owner]} {
        return $trimY($channel)
    }
    if {$side eq "below"} {
        return [expr {[lindex $rowY [expr {$channel - 1}]] + $padOffset}]
    }
    return [expr {[lindex $rowY $channel] - $padOffset}]
}

# Assign riser lanes, two over every column and two for each summing node
set lanes {}
for {set column 0} {$column < $columns} {incr column} {
    lappend lanes [expr {[lindex $columnX $column] - $laneOffset}] [expr {[lindex $columnX $column] + $laneOffset}]
}
set laneUse {}
proc lane_free {lane low high} {
    global laneUse
    if {![dict exists $laneUse $lane]} { return 1 }
    foreach span [dict get $laneUse $lane] {
        lassign $span a b
        if {$low < $b + 2.0 && $high > $a - 2.0} { return 0 }
    }
    return 1
}
proc net_span {net} {
    global trackAt
    set ys {}
    dict for {channel track} [dict get $trackAt $net] {
        lassign $track y width
        lappend ys [expr {$y - $width / 2.0}] [expr {$y + $width / 2.0}]
    }
    return [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}
set risers {}
foreach {net first} [list sump [expr {2 * (($columns - 1) / 2) - 1}] sumn [expr {2 * (($columns - 1) / 2) + 1}]] {
    if {[llength [dict get $netChannels $net]] < 2} continue
    lassign [net_span $net] low high
    set x [expr {([lindex $lanes $first] + [lindex $lanes $first+1]) / 2.0}]
    dict lappend laneUse $first [list $low $high]
    dict lappend laneUse [expr {$first + 1}] [list $low $high]
    dict set risers $net [list $x $wideRiserWidth $low $high]
}
dict for {net channels} $netChannels {
    if {[llength $channels] < 2 || [dict exists $risers $net]} continue
    lassign [net_span $net] low high
    set xs [lmap terminal [dict get $netTerminals $net] {lindex $terminal 1}]
    set want [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
    set best ""
    set lane 0
    foreach x $lanes {
        if {[lane_free $lane $low $high] && ($best eq "" || abs($x - $want) < abs([lindex $lanes $best] - $want))} {
            set best $lane
        }
        incr lane
    }
    if {$best eq ""} {
        error "rdac_array: no free lane for $net"
    }
    dict lappend laneUse $best [list $low $high]
    dict set risers $net [list [lindex $lanes $best] $riserWidth $low $high]
}

# Set the pin edges
set leftX [expr {[lindex $columnX 0] - 6.0}]
set rightX [expr {[lindex $columnX end] + 6.0}]

# Return the point that a net's wiring is measured to
# A leg pin is measured to its edge, a summing node to its riser in the middle channel.
proc root_of {net} {
    global risers trackAt leftX rightX netChannels rows
    if {[regexp {^l[pn]_} $net]} {
        set channel [lindex [dict get $netChannels $net] 0]
        return [list $channel [expr {[pin_side $net] eq "left" ? $leftX : $rightX}]]
    }
    set channel [expr {[regexp {^sum[pn]$} $net] ? $rows / 2 : [lindex [dict get $netChannels $net] 0]}]
    if {[dict exists $risers $net]} {
        return [list $channel [lindex [dict get $risers $net] 0]]
    }
    return [list $channel ""]
}

# Span tracks over terminals, riser and pin end
dict for {net channels} $netChannels {
    foreach channel $channels {
        set xs {}
        foreach terminal [dict get $netTerminals $net] {
            if {[lindex $terminal 0] == $channel} { lappend xs [lindex $terminal 1] }
        }
        if {[dict exists $risers $net]} { lappend xs [lindex [dict get $risers $net] 0] }
        if {[regexp {^l[pn]_} $net]} { lappend xs [lindex [root_of $net] 1] }
        dict set trackSpan $net $channel [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
}

# Return via and wire resistances
proc cuts {width} {
    global viaBorder viaSize viaSpace
    return [expr {max(1, int(floor(($width - 2 * $viaBorder + $viaSpace) / ($viaSize + $viaSpace))))}]
}
proc via_r {via width height} {
    global sheet
    return [expr {[dict get $sheet $via] / double([cuts $width] * [cuts $height])}]
}
proc wire_r {layer length width} {
    global sheet
    return [expr {[dict get $sheet $layer] * abs($length) / $width}]
}

# Return the resistance from a terminal to its net's root
proc path_r {net channel x side owner {pinWidth ""}} {
    global trackAt risers stubWidth trimStubWidth sheet wideRiserWidth
    if {![dict exists $trackAt $net]} { return 0.0 }
    lassign [dict get $trackAt $net $channel] trackY trackWidth
    if {$pinWidth ne ""} { set trackWidth $pinWidth }
    set stub [expr {[string match *_rsil $owner] ? $trimStubWidth : $stubWidth}]
    set r [expr {[wire_r metal2 [expr {$trackY - [pad_y $channel $side $owner]}] $stub] +
        [via_r via2 $stub $trackWidth]}]
    lassign [root_of $net] rootChannel rootX
    if {$rootX eq ""} { return $r }
    if {$rootChannel == $channel || ![dict exists $risers $net]} {
        return [expr {$r + [wire_r metal3 [expr {$rootX - $x}] $trackWidth]}]
    }
    lassign [dict get $risers $net] riserX riserWidth
    lassign [dict get $trackAt $net $rootChannel] rootY rootWidth
    set length [expr {$rootY - $trackY}]
    set riser [wire_r metal4 $length $riserWidth]
    if {$riserWidth == $wideRiserWidth} {
        set upper [expr {[wire_r metal5 $length $riserWidth] + 2 * [via_r via4 $riserWidth $trackWidth]}]
        set riser [expr {1.0 / (1.0 / $riser + 1.0 / $upper)}]
    }
    return [expr {$r + [wire_r metal3 [expr {$riserX - $x}] $trackWidth] +
        [via_r via3 $riserWidth $trackWidth] + $riser + [via_r via3 $riserWidth $rootWidth] +
        [wire_r metal3 [expr {$rootX - $riserX}] $rootWidth]}]
}
proc terminal_of {net owner} {
    global netTerminals
    foreach terminal [dict get $netTerminals $net] {
        if {[lindex $terminal 3] eq $owner} { return $terminal }
    }
    error "rdac_array: $owner has no end on $net"
}
proc link_r {net} {
    global links rowY padOffset linkWidth
    lassign [dict get $links $net] channel x
    set length [expr {([lindex $rowY $channel] - $padOffset) - ([lindex $rowY [expr {$channel - 1}]] + $padOffset)}]
    return [wire_r metal2 $length $linkWidth]
}

# Sum each leg's wiring except the horizontal run of its pin track
set legs {}
foreach side {p n} {
    foreach role {t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4 b5 term} {
        set pin l${side}_$role
        set middle m${side}_$role
        set first x${side}_${role}a
        set second x${side}_${role}b
        set far [lsearch -inline -not -exact [dict get $devices $second nets] $middle]
        set pinTerminal [terminal_of $pin $first]
        set farTerminal [terminal_of $far $second]
        lassign [root_of $pin] pinChannel pinX
        set pinLength [expr {abs($pinX - [lindex $pinTerminal 1])}]
        set fixed [expr {[path_r $pin {*}[lrange $pinTerminal 0 3] $pinSlot] -
            [wire_r metal3 $pinLength $pinSlot] + [link_r $middle]}]
        if {[regexp {^t[0-9]+$} $role]} {
            set fixed [expr {$fixed + [path_r $far {*}[lrange $farTerminal 0 3]]}]
        }
        dict set legs $pin [list $pinLength $fixed [regexp {^t[0-9]+$} $role]]
    }
}

# Narrow pin tracks until every leg matches the worst one
set target 0.0
dict for {pin leg} $legs {
    lassign $leg length fixed
    set target [expr {max($target, $fixed + [wire_r metal3 $length $pinSlot])}]
}
set pinWidth {}
dict for {pin leg} $legs {
    lassign $leg length fixed
    set spare [expr {$target - $fixed}]
    set width [expr {$spare > 0 ? [dict get $sheet metal3] * $length / $spare : $pinSlot}]
    dict set pinWidth $pin [expr {min($pinSlot, max($pinMinimum, [snap $width]))}]
}

# Report and check the leg wiring
puts "rdac_array: leg wiring from pin to summing node, ohm (fine legs to their fine node)"
set segmentR {}
dict for {pin leg} $legs {
    lassign $leg length fixed segment
    set width [dict get $pinWidth $pin]
    set total [expr {$fixed + [wire_r metal3 $length $width]}]
    puts [format "  %-8s %-7s pin track %5.1f um x %.3f um  rest %6.3f  total %6.3f" $pin \
        [expr {$segment ? "segment" : "fine"}] $length $width $fixed $total]
    if {$segment} { lappend segmentR $total }
}
set worst [tcl::mathfunc::max {*}$segmentR]
set spread [expr {$worst - [tcl::mathfunc::min {*}$segmentR]}]
puts [format "rdac_array: segment leg wiring %.3f to %.3f ohm, spread %.3f ohm" \
    [tcl::mathfunc::min {*}$segmentR] $worst $spread]
if {$worst >= 10.0 || $spread >= 2.0} {
    error "rdac_array: segment leg wiring must stay under 10 ohm and within 2 ohm"
}

# Draw rectangles and labels in um
proc um {value} { return "[format %.3f [snap $value]]um" }
proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}
proc tag {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}
set vias {}
set tags {}

# Generate each distinct cell once
set unitSizes [lsort -unique [lmap name [dict keys $devices] {
    expr {[dict get $devices $name model] eq "rppd" ? [list [dict get $devices $name w] [dict get $devices $name l]] : [continue]}}]]
foreach size $unitSizes {
    lassign $size w l
    set unitCell($size) [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0]
}
foreach name $trims {
    set size [list [dict get $devices $name w] [dict get $devices $name l]]
    if {![info exists trimCell($size)]} {
        set trimCell($size) [magic::gencell_makecell sg13g2::rsil w [lindex $size 0] l [lindex $size 1] \
            bar 0 res_diff_spacing 0.6 end_spacing 0.6]
    }
}
cellname create rdac_array
load rdac_array

# Place units at their table sites
puts "rdac_array: placing [llength [placement::units]] units and [llength $trims] trims"
foreach unit [placement::units] {
    lassign $unit name ladder role row column
    set size [list [dict get $devices $name w] [dict get $devices $name l]]
    box values 0 0 0 0
    getcell $unitCell($size) child 0 0 parent [um [lindex $columnX $column]] [um [lindex $rowY $row]]
    identify $name
}
foreach name $trims {
    lassign $trimAt($name) channel x angle
    set size [list [dict get $devices $name w] [dict get $devices $name l]]
    box values 0 0 0 0
    getcell $trimCell($size) $angle child 0 0 parent [um $x] [um $trimY($channel)]
    identify $name
}

# Tie guard rings and dummy ends to vss
set strapLeft [expr {[lindex $columnX 0] - 4.0}]
set strapRight [expr {[lindex $columnX end] + 4.0}]
foreach y $rowY {
    rect metal1 $strapLeft [expr {$y + $ringHalf - 0.275}] $strapRight [expr {$y + $ringHalf + 0.225}]
    rect metal1 $strapLeft [expr {$y - $ringHalf - 0.225}] $strapRight [expr {$y - $ringHalf + 0.275}]
}
foreach channel [list 0 $rows] {
    set y $trimY($channel)
    rect metal1 $strapLeft [expr {$y + 1.6}] $strapRight [expr {$y + 2.1}]
    rect metal1 $strapLeft [expr {$y - 2.1}] $strapRight [expr {$y - 1.6}]
}
set lowY [expr {$trimY(0) - 2.1}]
set highY [expr {$trimY($rows) + 2.1}]
rect metal1 $strapLeft $lowY [expr {[lindex $columnX 0] - 2.3}] $highY
rect metal1 [expr {[lindex $columnX end] + 2.3}] $lowY $strapRight $highY
tag vss metal1 [expr {$strapLeft + 0.8}] [lindex $rowY 0]
foreach unit [placement::units] {
    lassign $unit name ladder role row column
    if {$ladder ne "dummy"} continue
    set x [lindex $columnX $column]
    set y [lindex $rowY $row]
    foreach sign {1 -1} {
        rect metal1 [expr {$x - 0.6}] [expr {$y + $sign * ($padOffset - 0.1)}] \
            [expr {$x + 0.6}] [expr {$y + $sign * ($ringHalf - 0.1)}]
    }
}

# Join the two units of each leg
dict for {net link} $links {
    lassign $link channel x
    set low [expr {[lindex $rowY [expr {$channel - 1}]] + $padOffset - 0.185}]
    set high [expr {[lindex $rowY $channel] - $padOffset + 0.185}]
    rect metal2 [expr {$x - $linkWidth / 2.0}] $low [expr {$x + $linkWidth / 2.0}] $high
    lappend tags [list $net metal2 $x [expr {($low + $high) / 2.0}]]
}

# Draw tracks, stubs and risers
dict for {net byChannel} $trackAt {
    dict for {channel track} $byChannel {
        lassign $track y width
        if {[dict exists $pinWidth $net]} { set width [dict get $pinWidth $net] }
        lassign [dict get $trackSpan $net $channel] x1 x2
        set pad [expr {[regexp {^l[pn]_} $net] ? 0.0 : $width / 2.0}]
        rect metal3 [expr {$x1 - max($pad, $stubWidth / 2.0)}] [expr {$y - $width / 2.0}] \
            [expr {$x2 + max($pad, $stubWidth / 2.0)}] [expr {$y + $width / 2.0}]
        foreach terminal [dict get $netTerminals $net] {
            lassign $terminal terminalChannel x side owner
            if {$terminalChannel != $channel} continue
            set stub [expr {[string match *_rsil $owner] ? $trimStubWidth : $stubWidth}]
            set padY [pad_y $channel $side $owner]
            rect metal2 [expr {$x - $stub / 2.0}] $padY [expr {$x + $stub / 2.0}] $y
            lappend vias [list via2 $x $y $stub [lindex $track 1]]
        }
        if {[dict exists $risers $net]} {
            lassign [dict get $risers $net] x riserWidth
            lappend vias [list via3 $x $y $riserWidth $width]
            if {$riserWidth == $wideRiserWidth} {
                lappend vias [list via4 $x $y $riserWidth $width]
            }
        }
        if {[regexp {^l[pn]_} $net]} {
            lappend tags [list $net metal3 [expr {[lindex [root_of $net] 1] + ([pin_side $net] eq "left" ? 0.5 : -0.5)}] $y]
        } elseif {![info exists tagged($net)] && $channel == [lindex [root_of $net] 0]} {
            if {[dict exists $risers $net]} {
                lappend tags [list $net metal4 [lindex [dict get $risers $net] 0] [expr {$y + $width / 2.0 + 0.3}]]
            } else {
                lappend tags [list $net metal3 [expr {($x1 + $x2) / 2.0 + $stubWidth / 2.0 + 0.3}] $y]
            }
            set tagged($net) 1
        }
    }
}
dict for {net riser} $risers {
    lassign $riser x width low high
    # Run past the end tracks, or the end vias lack their endcap enclosure (M4.c1, V4.c1).
    set low [expr {$low - 0.5}]
    set high [expr {$high + 0.5}]
    rect metal4 [expr {$x - $width / 2.0}] $low [expr {$x + $width / 2.0}] $high
    if {$width == $wideRiserWidth} {
        rect metal5 [expr {$x - $width / 2.0}] $low [expr {$x + $width / 2.0}] $high
    }
}
foreach via $vias {
    lassign $via layer x y width height
    centred $layer $x $y $width $height
}

# Label last, on finished metal
foreach entry $tags {
    tag {*}$entry
}

# Write the GDS
file mkdir [file dirname $output]
select top cell
puts "rdac_array: bounding box [box values]"
gds write $output
puts "rdac_array: wrote $output"
quit -noprompt
