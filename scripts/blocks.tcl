# Block runs for the model

source [file join [file dirname [file normalize [info script]]] ladder.tcl]

namespace eval blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Ladder load of the reference buffer run. At code 192 the two ladders draw about the
    # middle of their current range (0.83 mA at tt, between 0.10 mA at codes 0 and 1023 and
    # 1.56 mA near code 490), so the tangent of the rail there stays near its whole curve.
    variable railCode 192

    # largest rail offset that still means a working buffer, ten times its random offset
    variable offsetLimit 0.01

    # figures that each block run must print
    variable switchFigures {ron_p_ohm ron_n_ohm}
    variable railFigures {v(vrefh) v(vrefl) v(vrefh_in) v(vrefl_in) v(xdut.bufh_out) v(xdut.bufl_out)
        rcl_hi_ohm rcl_lo_ohm}
}

# Return a block bench after its title, each anchor of a map replaced. Fail if the deck no
# longer holds an anchor.
proc blocks::bench_body {name {map {}}} {
    variable root
    set path [file join $root benches $name.sp]
    if {![file readable $path]} {
        error "$path is missing or unreadable"
    }
    set file [open $path r]
    set body [join [lrange [split [read $file] \n] 1 end] \n]
    close $file
    foreach {anchor replacement} $map {
        if {[string first $anchor $body] < 0} {
            error "benches/$name.sp no longer holds \"$anchor\""
        }
    }
    return [string map $map $body]
}

# Return the leg switch run, unchanged
proc blocks::switch_body {} {
    return [bench_body leg_switch]
}

# Return the reference loop run at the rail code, with its loop data in the run folder and
# the inputs and buffer outputs printed beside the rails
proc blocks::rail_body {folder} {
    variable railCode
    set print {print v(vrefh) v(vrefl) v(outp) v(outn)}
    return [bench_body reference_loop [list \
        {.param code=0} ".param code=$railCode" \
        {wrdata loop_gain.dat } "wrdata [file join $folder loop_gain.dat] " \
        $print "$print\nprint v(vrefh_in) v(vrefl_in) v(xdut.bufh_out) v(xdut.bufl_out)"]]
}

# Return a whole block deck on the corner's header and netlist
proc blocks::deck {name header netlist body} {
    return [join [list "* possum-ladder $name block run for the model" \
        ".include \"$header\"" ".include \"$netlist\"" $body] \n]
}

# Read the "name = value" lines of a block run's log. Return name -> value for the names
# asked for. Fail if one is missing, printed twice or not a number.
proc blocks::read_figures {path names} {
    if {![file readable $path]} {
        error "block run log $path is missing or unreadable"
    }
    set file [open $path r]
    set lines [split [read $file] \n]
    close $file
    set found {}
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^\s*([^\s=]+)\s*=\s*(\S*)\s*$} $line -> name value]} continue
        set name [string tolower $name]
        if {$name ni $names} continue
        if {[dict exists $found $name]} {
            error "$path line $number: $name is printed a second time"
        }
        measure::check_numbers $path $number [list $value] [list $name]
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$path holds no $name"
        }
    }
    return $found
}

# Return the switch resistance of every leg, pMOS on VREFH and nMOS on VREFL
proc blocks::switch_params {figures} {
    set high [dict get $figures ron_p_ohm]
    set low [dict get $figures ron_n_ohm]
    foreach value [list $high $low] name {ron_p_ohm ron_n_ohm} {
        if {$value <= 0} {
            error "the leg switch run gives $name = $value"
        }
    }
    set params {}
    foreach side {p n} {
        foreach leg [concat $ladder::segments $ladder::fines term] {
            if {$leg ne "term"} {
                dict set params rhigh_${side}_$leg $high
            }
            dict set params rlow_${side}_$leg $low
        }
    }
    return $params
}

# Return the offset and R_cl of both rails (params) and each buffer's current (current). A
# rail sits at its input plus the offset less R_cl times the current that its buffer drives
# through the wire to the rail middle.
proc blocks::rail_params {figures wireHigh wireLow} {
    variable offsetLimit
    set params {}
    set currents {}
    foreach rail {h l} name {hi lo} wire [list $wireHigh $wireLow] sign {1 -1} {
        set resistance [dict get $figures rcl_${name}_ohm]
        if {$resistance <= 0} {
            error "the reference loop run gives rcl_${name}_ohm = $resistance"
        }
        set middle [dict get $figures v(vref$rail)]
        set current [expr {([dict get $figures v(xdut.buf${rail}_out)] - $middle) / $wire}]
        if {$sign * $current <= 0} {
            error [format "the ladders draw %.3g A from the %s rail, in the wrong direction" \
                $current [expr {$rail eq "h" ? "high" : "low"}]]
        }
        set offset [expr {$middle - [dict get $figures v(vref${rail}_in)] + $resistance * $current}]
        if {abs($offset) > $offsetLimit} {
            error [format "the %s rail is %.2f mV off its input" \
                [expr {$rail eq "h" ? "high" : "low"}] [expr {$offset * 1e3}]]
        }
        dict set params offset_$rail $offset
        dict set params rcl_$rail $resistance
        dict set currents $rail $current
    }
    return [dict create params $params current $currents]
}

# Return the sweep's parameters with the block-run values in their place. Fail unless the
# block runs name exactly the switch and rail parameters.
proc blocks::predict {fitted blocks} {
    set expected [dict keys [dict filter $fitted script {name value} {
        regexp {^(rhigh|rlow|offset|rcl)_} $name
    }]]
    set given [dict keys $blocks]
    if {[lsort $expected] ne [lsort $given]} {
        set missing [lmap name $expected {expr {$name in $given ? [continue] : $name}}]
        set extra [lmap name $given {expr {$name in $expected ? [continue] : $name}}]
        error "the block runs give [llength $given] of the [llength $expected] switch and rail parameters\
            (missing: [join [lrange $missing 0 3] {, }]; extra: [join [lrange $extra 0 3] {, }])"
    }
    return [dict merge $fitted $blocks]
}
