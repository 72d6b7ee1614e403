# MOS row drawing

namespace eval mosrow {
    variable grid 0.005
    variable gap 1.0
    variable viaSize 0.3
    variable riserWidth 0.2
    variable trackSpace 0.3
    variable strapHeight 0.16
    # one finger's lone gate pad is under the Metal1 minimum area (M1.d)
    variable strapMinimum 0.6
    # p-well between n-wells of different nets (NW.b1), which the kit's deck does not flag here
    variable wellSpacing 1.8
    # plates keep the wide-metal spacing (M3.e) from each other
    variable plateGap 0.3
    # two Via2 columns (V2.a, V2.b, V2.c)
    variable padWidth 0.62
}

# Read MOS devices, sizes and nets from a schematic
proc mosrow::read_schematic {path} {
    set file [open $path r]
    set lines [split [read $file] \n]
    close $file
    set devices {}
    set ports {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [lindex [split $line ";"] 0]]
        if {[lindex $words 0] eq ".subckt"} {
            set ports [lrange $words 2 end]
        } elseif {[regexp {^x} [lindex $words 0]]} {
            lassign $words name drain gate source bulk model
            set sizes [dict create ng 1]
            foreach word [lrange $words 6 end] {
                if {[regexp {^(w|l)=([0-9.]+)u$} $word -> key value]} {
                    dict set sizes $key $value
                } elseif {[regexp {^ng=([0-9]+)$} $word -> value]} {
                    dict set sizes ng $value
                }
            }
            if {![dict exists $sizes w] || ![dict exists $sizes l]} {
                error "mosrow: cannot read the sizes of $name"
            }
            dict set devices $name [dict merge $sizes [dict create model $model \
                drain $drain gate $gate source $source bulk $bulk]]
        }
    }
    return [list $devices $ports]
}

# Snap to the manufacturing grid
proc mosrow::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

# Draw rectangles, vias and labels in um
proc mosrow::um {value} { return "[format %.3f [snap $value]]um" }
proc mosrow::rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc mosrow::centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}
proc mosrow::tag {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# Generate one device and read its stripes, gate pads and guard ring
# The finger width is the schematic's total width over its fingers. The guard ring keeps its
# bottom and side contacts but no top metal, so the gate strap can leave over the top strip.
proc mosrow::generate {device} {
    set nf [dict get $device ng]
    set width [snap [expr {[dict get $device w] / double($nf)}]]
    set viaBottom [expr {[dict get $device source] eq [dict get $device bulk] ? 100 : 0}]
    set cell [magic::gencell_makecell sg13g2::[dict get $device model] \
        w $width l [dict get $device l] nf $nf guard 1 full_metal 0 gtc 0 viagate 0 viagb $viaBottom]

    # Find the port labels and the ring centre lines in the generated cell
    # Read them in place. Saving the generated cell to a scratch folder made a later getcell fail.
    load $cell
    select top cell
    set bbox [lmap value [box values] {string trimright $value um}]
    set stripes {}
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        set kind [expr {$k % 2 == 0 ? "D" : "S"}]
        foreach {list name} [list stripes $kind gates G] {
            set label [expr {$nf == 1 ? $name : "$name$k"}]
            if {$k == $nf && ($name eq "G" || $nf > 1)} continue
            if {[catch {findlabel $label}]} continue
            lassign [lmap value [box values] {string trimright $value um}] x y
            lappend $list [expr {$name eq "G" ? [list $x $y] : [list $x $kind]}]
        }
    }
    set ring [property FIXED_BBOX]

    # Read the n-well's extent, if the device has one
    # An empty selection reports a box of one grid step at the origin.
    box values -1000um -1000um 1000um 1000um
    select clear
    select area nwell
    set well [lmap value [select bbox] {string trimright $value um}]
    if {[llength $well] != 4 || [lindex $well 2] - [lindex $well 0] < 0.1} {
        set well {}
    }
    select top cell
    set stripes [lsort -real -index 0 $stripes]
    set gates [lsort -real -index 0 $gates]
    if {[llength $stripes] < 2 || [llength $gates] != $nf || [llength $ring] != 4} {
        error "mosrow: cannot read the geometry of $cell"
    }

    # Complete the stripe list, since the last stripe carries no label
    lassign [lindex $stripes 0] first firstKind
    set pitch [expr {[lindex $stripes 1 0] - $first}]
    set list {}
    for {set k 0} {$k <= $nf} {incr k} {
        set kind [expr {$k % 2 == 0 ? $firstKind : ($firstKind eq "D" ? "S" : "D")}]
        lappend list [list [expr {$first + $k * $pitch}] $kind]
    }
    return [dict create cell $cell bbox $bbox stripes $list pitch $pitch \
        gateXs [lmap gate $gates {lindex $gate 0}] gateY [lindex $gates 0 1] ring $ring well $well]
}

# Pack nets on tracks by the left-edge rule, from track base up
proc mosrow::pack {spans {base 0}} {
    variable trackSpace
    set order [lsort -real -index 1 [lmap {net span} $spans {list $net {*}$span}]]
    set ends {}
    set result {}
    foreach entry $order {
        lassign $entry net low high
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + $trackSpace > $low} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $track $high
        }
        dict set result $net [expr {$base + $track}]
    }
    return [list $result [llength $ends]]
}

# Pack the plate nets on the first track and the other nets beyond them
# A plate would short every track between the row and its own, so each plate net takes the
# track next to the row.
proc mosrow::pack_plates {spans plateNets} {
    set first [dict filter $spans script {net span} {expr {$net in $plateNets}}]
    set rest [dict filter $spans script {net span} {expr {$net ni $plateNets}}]
    lassign [pack $first] tracks count
    if {$count > 1} {
        error "mosrow: the plate nets [dict keys $first] overlap and cannot share the first track"
    }
    lassign [pack $rest $count] others otherCount
    return [list [dict merge $tracks $others] [expr {$count + $otherCount}]]
}

# Fail unless every two n-wells of different nets are at least wellSpacing apart
proc mosrow::check_wells {devices order geometries placeXs placeYs} {
    variable wellSpacing
    set wells {}
    foreach name $order {
        set well [dict get $geometries $name well]
        if {[llength $well] != 4} continue
        lassign $well x1 y1 x2 y2
        set dx [dict get $placeXs $name]
        set dy [dict get $placeYs $name]
        lappend wells [list $name [dict get $devices $name bulk] \
            [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    set closest {}
    foreach first $wells {
        foreach second $wells {
            lassign $first name net ax1 ay1 ax2 ay2
            lassign $second other otherNet bx1 by1 bx2 by2
            if {$net eq $otherNet || [string compare $name $other] >= 0} continue
            set dx [expr {max(0.0, max($bx1 - $ax2, $ax1 - $bx2))}]
            set dy [expr {max(0.0, max($by1 - $ay2, $ay1 - $by2))}]
            set distance [expr {hypot($dx, $dy)}]
            if {$distance < $wellSpacing - 1e-6} {
                error [format "mosrow: the wells of %s (%s) and %s (%s) are %.3f um apart, under %.1f um" \
                    $name $net $other $otherNet $distance $wellSpacing]
            }
            if {$closest eq "" || $distance < [lindex $closest 0]} {
                set closest [list $distance $name $other]
            }
        }
    }
    if {$closest ne ""} {
        puts [format "mosrow: wells of different nets at least %.3f um apart (%s and %s)" {*}$closest]
    }
}

# Cover one device with its drain and source plates and join them to their stripes and tracks
# The plates meet the row's middle with a gap wider than the wide-metal spacing. A ring tied
# to the source brings its bottom Metal2 strip, which is joined to the source plate as well.
proc mosrow::draw_plates {device geo centre py drainTrack sourceTrack trackWidth} {
    variable plateGap
    variable padWidth
    set half [expr {[snap [expr {[dict get $device w] / double([dict get $device ng])}]] / 2.0}]
    set stripeEnd [expr {$half - 0.03}]
    set inner [expr {[llength [dict get $geo stripes]] % 2 == 1 ? "S" : "D"}]
    set xs [lmap stripe [dict get $geo stripes] {expr {$centre + [lindex $stripe 0]}}]
    set low [expr {[tcl::mathfunc::min {*}$xs] - $padWidth / 2.0 - 0.1}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + $padWidth / 2.0 + 0.1}]

    # Plates from the middle to the tracks
    rect metal3 $low [expr {$py + $plateGap / 2.0}] $high [expr {$drainTrack + $trackWidth / 2.0}]
    rect metal3 $low [expr {$sourceTrack - $trackWidth / 2.0}] $high [expr {$py - $plateGap / 2.0}]

    # Via2 columns along the drain stripes above the middle and the source stripes below it
    set viaLow [expr {$plateGap / 2.0 + 0.1}]
    set viaHigh [expr {$stripeEnd - 0.1}]
    if {$viaHigh - $viaLow < 0.2} {
        error "mosrow: the stripes of a [dict get $device w] um device are too short for plates"
    }
    foreach stripe [dict get $geo stripes] {
        lassign $stripe sx kind
        set sx [expr {$centre + $sx}]
        if {$kind eq $inner} {
            rect via2 [expr {$sx - 0.1}] [expr {$py + $viaLow}] [expr {$sx + 0.1}] [expr {$py + $viaHigh}]
        } else {
            rect via2 [expr {$sx - 0.1}] [expr {$py - $viaHigh}] [expr {$sx + 0.1}] [expr {$py - $viaLow}]
        }
    }

    # Carry each stripe on to its track as a Metal2 riser with two Via2 columns
    # Drains rise above the row and sources fall below it, where no stripe of the other net runs.
    foreach stripe [dict get $geo stripes] {
        lassign $stripe sx kind
        set sx [expr {$centre + $sx}]
        set sign [expr {$kind eq $inner ? 1 : -1}]
        set near [expr {$py + $sign * ($stripeEnd - 0.3)}]
        set far [expr {$kind eq $inner ? $drainTrack + $trackWidth / 2.0 - 0.05 : $sourceTrack - $trackWidth / 2.0 + 0.05}]
        rect metal2 [expr {$sx - $padWidth / 2.0}] $near [expr {$sx + $padWidth / 2.0}] $far
        rect via2 [expr {$sx - $padWidth / 2.0}] [expr {$py + $sign * ($stripeEnd + 0.15)}] \
            [expr {$sx + $padWidth / 2.0}] [expr {$far - $sign * 0.05}]
    }

    # Join a source-tied ring through Via2 along its bottom Metal2 strip
    if {[dict get $device source] eq [dict get $device bulk]} {
        lassign [dict get $geo ring] rx1 ry1 rx2 ry2
        rect via2 [expr {max($low + 0.05, $centre + $rx1 + 0.2)}] [expr {$py + $ry1 - 0.1}] \
            [expr {min($high - 0.05, $centre + $rx2 - 0.2)}] [expr {$py + $ry1 + 0.1}]
    }
    return [list $low $high [expr {$py + $plateGap / 2.0}] [expr {$py - $plateGap / 2.0}]]
}

# Draw a row of devices with their nets on Metal3 tracks above and below
# Drains and gates reach the tracks above, sources the tracks below. Every net in labels gets a
# label on its track, and a label with no device terminal gets a track piece of its own.
# With style risers each stripe runs to its track on one Metal2 riser. With style plates the
# upper half of each device is covered by a Metal3 plate on its drain stripes and the lower
# half by one on its source stripes, each joined to its stripes by a Via2 column along them and
# running on to the track next to the row, for the low wiring resistance of a switch.
# A net named in widths gets a track of its own width, such as a supply that carries the
# switching current of the whole row.
proc mosrow::draw {top devices order labels trackWidth {style risers} {widths {}}} {
    variable gap
    variable viaSize
    variable riserWidth
    variable strapHeight
    variable strapMinimum

    # Generate each device
    foreach name $order {
        set geometry($name) [generate [dict get $devices $name]]
    }
    cellname create $top
    load $top

    # Place devices left to right with their tops level, so that every drain and gate riser is short
    set maxTop 0.0
    foreach name $order {
        set maxTop [expr {max($maxTop, [lindex [dict get $geometry($name) bbox] 3])}]
    }
    set x 0.0
    set minBottom 0.0
    foreach name $order {
        lassign [dict get $geometry($name) bbox] x1 y1 x2 y2
        set centre [snap [expr {$x - $x1}]]
        set placeX($name) $centre
        set placeY($name) [snap [expr {$maxTop - $y2}]]
        box values 0 0 0 0
        getcell [dict get $geometry($name) cell] child 0 0 parent [um $centre] [um $placeY($name)]
        identify $name
        set x [expr {$centre + $x2 + $gap}]
        set minBottom [expr {min($minBottom, $placeY($name) + $y1)}]
    }
    set rightX [expr {$x - $gap}]
    check_wells $devices $order [array get geometry] [array get placeX] [array get placeY]

    # Collect terminals above and below
    # With an even finger count the generator puts drains on both ends. The drain net takes the
    # inner stripes instead, so its junction matches the model's shared drain and stays small.
    set above {}
    set below {}
    foreach name $order {
        set device [dict get $devices $name]
        set geo $geometry($name)
        set centre $placeX($name)
        set inner [expr {[llength [dict get $geo stripes]] % 2 == 1 ? "S" : "D"}]
        set sources {}
        foreach stripe [dict get $geo stripes] {
            lassign $stripe sx kind
            set sx [expr {$centre + $sx}]
            if {$kind eq $inner} {
                dict lappend above [dict get $device drain] [list $sx drain $name]
            } else {
                dict lappend below [dict get $device source] [list $sx source $name]
                lappend sources $sx
            }
        }
        dict lappend above [dict get $device gate] [list [lindex $sources 0] gate $name]
        set gateAt($name) [lindex $sources 0]
    }

    # Cross the row in the device gap nearest the middle of each net with terminals on both sides
    # A gap holds no stripe, riser or via, so a Metal2 jog there joins the net's two tracks.
    set gaps {}
    foreach left [lrange $order 0 end-1] right [lrange $order 1 end] {
        set leftEdge [expr {$placeX($left) + [lindex [dict get $geometry($left) bbox] 2]}]
        set rightEdge [expr {$placeX($right) + [lindex [dict get $geometry($right) bbox] 0]}]
        lappend gaps [snap [expr {($leftEdge + $rightEdge) / 2.0}]]
    }
    set jogs {}
    foreach net [dict keys $above] {
        if {![dict exists $below $net]} continue
        if {$style eq "plates"} {
            error "mosrow: $net has terminals above and below a row of plates"
        }
        set xs [lmap terminal [concat [dict get $above $net] [dict get $below $net]] {lindex $terminal 0}]
        set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set best {}
        foreach gapX $gaps {
            if {$gapX in [dict values $jogs]} continue
            if {$best eq "" || abs($gapX - $middle) < abs($best - $middle)} {
                set best $gapX
            }
        }
        if {$best eq ""} {
            error "mosrow: no free gap for $net to cross the row"
        }
        dict set jogs $net $best
        puts [format "mosrow: %s crosses the row at x = %.3f um" $net $best]
    }

    # Assign tracks
    set spans {}
    dict for {net list} $above {
        set xs [lmap terminal $list {lindex $terminal 0}]
        if {[dict exists $jogs $net]} {
            lappend xs [dict get $jogs $net]
        }
        dict set spans $net [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
    }
    set drainNets [lmap name $order {dict get $devices $name drain}]
    set sourceNets [lmap name $order {dict get $devices $name source}]
    if {$style eq "plates"} {
        lassign [pack_plates $spans $drainNets] aboveTrack aboveCount
    } else {
        lassign [pack $spans] aboveTrack aboveCount
    }
    set aboveSpans $spans
    set spans {}
    dict for {net list} $below {
        set xs [lmap terminal $list {lindex $terminal 0}]
        if {[dict exists $jogs $net]} {
            lappend xs [dict get $jogs $net]
        }
        dict set spans $net [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
    }
    set bulks [lmap name $order {dict get $devices $name bulk}]
    foreach net $labels {
        if {![dict exists $above $net] && ![dict exists $below $net] && $net ni $bulks} {
            dict set spans $net [list -0.3 1.2]
        }
    }
    if {$style eq "plates"} {
        lassign [pack_plates $spans $sourceNets] belowTrack belowCount
    } else {
        lassign [pack $spans] belowTrack belowCount
    }
    set belowSpans $spans
    # Stack the tracks out from the row, each as wide as its widest net
    foreach {side tracks count edge sign} [list above $aboveTrack $aboveCount [expr {$maxTop + 0.9}] 1 \
            below $belowTrack $belowCount [expr {$minBottom - 0.6}] -1] {
        set trackWidths [lrepeat $count $trackWidth]
        dict for {net track} $tracks {
            if {[dict exists $widths $net]} {
                lset trackWidths $track [expr {max([lindex $trackWidths $track], [dict get $widths $net])}]
            }
        }
        set centres {}
        foreach width $trackWidths {
            lappend centres [snap [expr {$edge + $sign * $width / 2.0}]]
            set edge [expr {$edge + $sign * ($width + 0.3)}]
        }
        dict for {net track} $tracks {
            set trackY($net,$side) [lindex $centres $track]
        }
    }
    puts "mosrow: $top has [llength $order] devices, $aboveCount tracks above and $belowCount below"

    # Join the gate contacts of each device top and bottom, and lead the top strap out
    foreach name $order {
        set geo $geometry($name)
        set centre $placeX($name)
        set gateXs [dict get $geo gateXs]
        set gateY [dict get $geo gateY]
        set py $placeY($name)
        set gx $gateAt($name)
        set low [expr {$centre + [lindex $gateXs 0] - 0.13}]
        set high [expr {$centre + [lindex $gateXs end] + 0.13}]
        set middle [expr {($low + $high) / 2.0}]
        set span [expr {max($high - $low, $strapMinimum)}]
        centred metal1 $middle [expr {$py - $gateY}] $span $strapHeight
        set low [expr {min($low, $middle - $span / 2.0, $gx - $viaSize / 2.0)}]
        set high [expr {max($high, $middle + $span / 2.0, $gx + $viaSize / 2.0)}]
        rect metal1 $low [expr {$py + $gateY - $strapHeight / 2.0}] $high [expr {$py + $gateY + $strapHeight / 2.0}]
        set viaY [expr {$py + [lindex [dict get $geo bbox] 3] + 0.3}]
        rect metal1 [expr {$gx - $viaSize / 2.0}] [expr {$py + $gateY - $strapHeight / 2.0}] \
            [expr {$gx + $viaSize / 2.0}] [expr {$viaY + $viaSize / 2.0}]
        centred via1 $gx $viaY $viaSize $viaSize
        set net [dict get $devices $name gate]
        rect metal2 [expr {$gx - $riserWidth / 2.0}] $viaY [expr {$gx + $riserWidth / 2.0}] $trackY($net,above)
    }

    # Close the notches where the ring's side strips meet its bottom strip
    foreach name $order {
        lassign [dict get $geometry($name) ring] rx1 ry1 rx2 ry2
        set ry1 [expr {$placeY($name) + $ry1}]
        foreach rx [list $rx1 $rx2] {
            set cx [expr {$placeX($name) + $rx}]
            rect metal1 [expr {$cx - 0.08}] [expr {$ry1 - 0.105}] [expr {$cx + 0.08}] [expr {$ry1 + 0.3}]
        }
        set bulk [dict get $devices $name bulk]
        # A bulk net with a track of its own is labelled on the track only. Labelled on a guard
        # ring too, the port was taken there, where the ring reaches the track only through the
        # substrate (about 175 ohm in the level shifter's resistance extraction).
        if {$bulk ne [dict get $devices $name source] && $bulk in $labels
                && ![dict exists $below $bulk] && ![dict exists $above $bulk]} {
            tag $bulk metal1 [expr {$placeX($name) + $rx1}] [expr {$ry1 + 0.15}]
        }
    }

    # Run drains up and sources down to their tracks
    foreach {side terminals} [list above $above below $below] {
        dict for {net list} $terminals {
            foreach terminal $list {
                lassign $terminal tx kind owner
                if {$kind ne "gate" && $style eq "plates"} continue
                if {$kind ne "gate"} {
                    rect metal2 [expr {$tx - $riserWidth / 2.0}] $placeY($owner) [expr {$tx + $riserWidth / 2.0}] $trackY($net,$side)
                }
                centred via2 $tx $trackY($net,$side) $viaSize $viaSize

                # Give a wide track a column of vias down its width
                if {$kind ne "gate" && [dict exists $widths $net]} {
                    set reach [expr {([dict get $widths $net] - $viaSize) / 2.0 - 0.1}]
                    for {set offset 0.6} {$offset <= $reach} {set offset [expr {$offset + 0.6}]} {
                        foreach dy [list $offset -$offset] {
                            set vy [expr {$trackY($net,$side) + $dy}]
                            rect metal2 [expr {$tx - $riserWidth / 2.0}] [expr {min($vy, $trackY($net,$side))}] \
                                [expr {$tx + $riserWidth / 2.0}] [expr {max($vy, $trackY($net,$side))}]
                            centred via2 $tx $vy $viaSize $viaSize
                        }
                    }
                }
            }
        }
    }
    # Draw the plates, and join those of neighbours on one net across the gap between them
    if {$style eq "plates"} {
        foreach name $order {
            set plate($name) [draw_plates [dict get $devices $name] $geometry($name) $placeX($name) \
                $placeY($name) $trackY([dict get $devices $name drain],above) \
                $trackY([dict get $devices $name source],below) $trackWidth]
        }
        foreach left [lrange $order 0 end-1] right [lrange $order 1 end] {
            lassign $plate($left) leftLow leftHigh leftDrain leftSource
            lassign $plate($right) rightLow rightHigh rightDrain rightSource
            foreach role {drain source} side {above below} {
                set net [dict get $devices $left $role]
                if {$net ne [dict get $devices $right $role]} continue
                set inner [expr {$role eq "drain" ? max($leftDrain, $rightDrain) : min($leftSource, $rightSource)}]
                rect metal3 $leftHigh $inner $rightLow $trackY($net,$side)
                set labelAt($net) [list [expr {($leftHigh + $rightLow) / 2.0}] [expr {($inner + $trackY($net,$side)) / 2.0}]]
            }
        }
    }

    # Join the two tracks of each net that crosses the row
    dict for {net jogX} $jogs {
        rect metal2 [expr {$jogX - $riserWidth / 2.0}] $trackY($net,below) [expr {$jogX + $riserWidth / 2.0}] $trackY($net,above)
        centred via2 $jogX $trackY($net,below) $viaSize $viaSize
        centred via2 $jogX $trackY($net,above) $viaSize $viaSize
    }

    # Draw the tracks and label them
    foreach {side spans} [list above $aboveSpans below $belowSpans] {
        dict for {net span} $spans {
            lassign $span low high
            set y $trackY($net,$side)
            set width [expr {[dict exists $widths $net] ? [dict get $widths $net] : $trackWidth}]
            rect metal3 $low [expr {$y - $width / 2.0}] $high [expr {$y + $width / 2.0}]
            if {$net in $labels && [info exists labelAt($net)]} {
                tag $net metal3 {*}$labelAt($net)
            } elseif {$net in $labels && $style eq "plates" && $net in [concat $drainNets $sourceNets]} {
                tag $net metal3 [expr {($low + $high) / 2.0}] $y
            } elseif {$net in $labels} {
                tag $net metal3 [expr {$low + 0.1}] $y
            }
        }
    }
    return [list $rightX $maxTop $minBottom]
}
