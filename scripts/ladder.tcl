# Ladder model extraction

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ladder {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # bench values shared by the transistor and model decks
    variable refHigh 2.1
    variable refLow 0.6
    variable loadResistance 200e3
    variable commonMode 1.35

    # legs of one ladder, and the codes at which exactly one leg of each ladder changes
    variable segments {t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15}
    variable fines {b0 b1 b2 b3 b4 b5}
    variable codes {0 1 2 4 8 16 32 64 128 192 256 320 384 448 512 576 640 704 768 832 896 960}
}

# Return the nets of each leg switch in cells/possum_ladder.sp: a dict of ladder (p, n) ->
# leg -> {high low pin}, with the rail taps as the switch sees them
proc ladder::switches {{path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root cells possum_ladder.sp]
    }
    set file [open $path r]
    set text [read $file]
    close $file
    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*xsw([pn])_(\w+)\s+(\S+)\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+\S+\s+leg_switch\s*$} \
                $line -> side leg high low pin]} {
            dict set result $side $leg [list $high $low $pin]
        }
    }
    foreach side {p n} {
        if {![dict exists $result $side] || [dict size [dict get $result $side]] != 22} {
            error "$path: expected 22 leg switches on the $side ladder"
        }
    }
    return $result
}

# Return the ohmic value of the wire from a buffer output to its rail middle
proc ladder::buffer_wire {name {path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root cells possum_ladder.sp]
    }
    set file [open $path r]
    set text [read $file]
    close $file
    if {![regexp -line -nocase "^\\s*$name\\s+\\S+\\s+\\S+\\s+(\[0-9.eE+-\]+)\\s*$" $text -> value]} {
        error "$path: no plain resistor $name"
    }
    return $value
}

# Return the vectors that a transistor run writes for the extraction, in order
proc ladder::probes {} {
    set switches [switches]
    set names {code outp outn vrefh_in vrefl_in cm xdut.vrefh xdut.vrefl
        xdut.xcore.bufh_out xdut.xcore.bufl_out xdut.xcore.sump xdut.xcore.sumn}
    foreach side {p n} {
        dict for {leg nets} [dict get $switches $side] {
            lappend names xdut.xcore.[lindex $nets 2]
        }
        foreach node {0 1 2 3 4 5} {
            lappend names xdut.xcore.xarray.f$side$node
        }
    }
    return $names
}

# Return the lines of benches/linearity.sp after its title
proc ladder::linearity_deck {} {
    variable root
    set file [open [file join $root benches linearity.sp] r]
    set lines [split [read $file] \n]
    close $file
    return [lrange $lines 1 end]
}

# Return the linearity deck after its title with its data files renamed and the probes
# written right after the sweep. Fail if the deck no longer holds a line that is changed.
proc ladder::sweep_body {files} {
    set body [join [linearity_deck] \n]
    set save {save code outp outn xdut.vrefh xdut.vrefl}
    set sweep {set sweep = $curplot}
    foreach anchor [list $save $sweep {wrdata linearity.dat } {wrdata holds.dat }] {
        if {[string first $anchor $body] < 0} {
            error "benches/linearity.sp no longer holds \"$anchor\""
        }
    }
    set probes [probes]
    set extra [lmap name $probes {expr {$name in $save ? [continue] : $name}}]
    set write [join [list $sweep "set wr_singlescale" "set wr_precision=10" "set wr_vecnames" \
        "wrdata [dict get $files extraction] [join $probes]" "unset wr_vecnames"] \n]
    return [string map [list \
        $save "$save [join $extra]" \
        $sweep $write \
        {wrdata linearity.dat } "wrdata [dict get $files linearity] " \
        {wrdata holds.dat } "wrdata [dict get $files holds] "] $body]
}

# Return the control lines of the linearity deck that set the rail hold targets, from the
# code at -0.5 to the rail holds switched back on, with the code source renamed
proc ladder::rail_search {{source vcode}} {
    set lines [linearity_deck]
    set first [lsearch -exact $lines {alter vcode dc=-0.5}]
    set last [lsearch -exact $lines {alter vrailholds dc=1}]
    if {$first < 0 || $last < $first} {
        error "benches/linearity.sp no longer sets its rail hold targets before the sweep"
    }
    return [string map [list {alter vcode } "alter $source "] [lrange $lines $first $last]]
}

# Return the circuit of the linearity deck (title and control block left out) with its
# code source replaced by a swept index that steps through codes in half codes: index k
# gives the k-th code and index k - 0.5 the half code below it, where the holds act.
proc ladder::index_body {codes} {
    set lines [linearity_deck]
    set end [lsearch -exact $lines .control]
    set source [lsearch -exact $lines {vcode code 0 0}]
    if {$end < 0 || $source < 0 || $source > $end} {
        error "benches/linearity.sp no longer holds \"vcode code 0 0\" ahead of .control"
    }
    set points {}
    set index 0
    foreach code $codes {
        lappend points [expr {$index - 0.5}] [expr {$code - 0.5}] $index $code
        incr index
    }
    set map [list "vindex index 0 0" \
        "bcode code 0 v = pwl(v(index), [join $points {, }])"]
    return [join [lreplace [lrange $lines 0 $end-1] $source $source {*}$map] \n]
}

# Read a wrdata file with a header of vector names. Return a dict of name -> list.
proc ladder::read_table {path {minimum 1}} {
    if {![file readable $path]} {
        error "$path is missing or unreadable"
    }
    set file [open $path r]
    set lines [split [string trim [read $file]] \n]
    close $file
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "$path has no header of vector names"
    }
    set columns [lmap name $names {list}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        measure::check_numbers $path $number $values $names
        set index 0
        foreach value $values {
            lset columns $index end+1 $value
            incr index
        }
    }
    if {$number - 1 < $minimum} {
        error "$path holds [expr {$number - 1}] rows, expected at least $minimum"
    }
    set table {}
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

# Return code -> name -> value at each listed code, from the rows where v(code) is that code
proc ladder::at_codes {table codes} {
    if {![dict exists $table code]} {
        error "the extraction data holds no code column"
    }
    set points {}
    set row 0
    foreach value [dict get $table code] {
        set code [expr {round($value)}]
        if {abs($value - $code) < 1e-6 && $code in $codes && ![dict exists $points $code]} {
            set point {}
            dict for {name column} $table {
                dict set point $name [lindex $column $row]
            }
            dict set points $code $point
        }
        incr row
    }
    foreach code $codes {
        if {![dict exists $points $code]} {
            error "the extraction data holds no point at code $code"
        }
    }
    return $points
}

# Solve the least-squares problem rows x = values by Householder QR. Return x.
proc ladder::least_squares {rows values} {
    set m [llength $rows]
    set n [llength [lindex $rows 0]]
    if {$m < $n} {
        error "least squares: $m equations for $n unknowns"
    }
    set a $rows
    set b $values
    for {set k 0} {$k < $n} {incr k} {
        set norm 0.0
        for {set i $k} {$i < $m} {incr i} {
            set norm [expr {$norm + [lindex $a $i $k] ** 2}]
        }
        set norm [expr {sqrt($norm)}]
        if {$norm == 0.0} {
            error "least squares: unknown $k is not determined by the data"
        }
        set akk [lindex $a $k $k]
        set alpha [expr {$akk > 0 ? -$norm : $norm}]
        set v [lrepeat $m 0.0]
        lset v $k [expr {$akk - $alpha}]
        for {set i [expr {$k + 1}]} {$i < $m} {incr i} {
            lset v $i [lindex $a $i $k]
        }
        set vv 0.0
        for {set i $k} {$i < $m} {incr i} {
            set vv [expr {$vv + [lindex $v $i] ** 2}]
        }
        for {set j $k} {$j < $n} {incr j} {
            set dot 0.0
            for {set i $k} {$i < $m} {incr i} {
                set dot [expr {$dot + [lindex $v $i] * [lindex $a $i $j]}]
            }
            set scale [expr {2.0 * $dot / $vv}]
            for {set i $k} {$i < $m} {incr i} {
                lset a $i $j [expr {[lindex $a $i $j] - $scale * [lindex $v $i]}]
            }
        }
        set dot 0.0
        for {set i $k} {$i < $m} {incr i} {
            set dot [expr {$dot + [lindex $v $i] * [lindex $b $i]}]
        }
        set scale [expr {2.0 * $dot / $vv}]
        for {set i $k} {$i < $m} {incr i} {
            lset b $i [expr {[lindex $b $i] - $scale * [lindex $v $i]}]
        }
    }

    # back-substitute, refusing a column that the data leave undetermined
    set largest 0.0
    for {set k 0} {$k < $n} {incr k} {
        set largest [expr {max($largest, abs([lindex $a $k $k]))}]
    }
    set x [lrepeat $n 0.0]
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set diagonal [lindex $a $k $k]
        if {abs($diagonal) < 1e-12 * $largest} {
            error "least squares: unknown $k is not determined by the data"
        }
        set sum [lindex $b $k]
        for {set j [expr {$k + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $a $k $j] * [lindex $x $j]}]
        }
        lset x $k [expr {$sum / $diagonal}]
    }
    return $x
}

# Return 1 when a leg of a ladder is on VREFH at a code. The N ladder holds the
# complement, and the terminations never leave VREFL.
proc ladder::on_high {side leg code} {
    if {$leg eq "term"} {
        return 0
    }
    if {[string index $leg 0] eq "t"} {
        set high [expr {$code / 64 >= [string range $leg 1 end]}]
    } else {
        set high [expr {($code >> [string range $leg 1 end]) & 1}]
    }
    return [expr {$side eq "p" ? $high : !$high}]
}

# Return the value of a probe at a code
proc ladder::probe {points code name} {
    if {![dict exists $points $code $name]} {
        error "the extraction data holds no $name at code $code"
    }
    return [dict get $points $code $name]
}

# Fit the conductances of one ladder's array to Kirchhoff's current law at its six fine
# nodes and its summing node at every extraction code. The law is linear in the
# conductances, and the load current (through the ideal load resistor) sets their scale.
# Return a dict: conductance (leg, h1 to h5, link -> S) and residual (worst current, A).
proc ladder::fit_array {points side} {
    variable segments
    variable fines
    variable loadResistance
    set switches [switches]
    set legs [concat $segments $fines term]
    set unknowns [concat $legs {h1 h2 h3 h4 h5 link}]
    set column {}
    foreach name $unknowns {
        dict set column $name [dict size $column]
    }
    set pin {}
    foreach leg $legs {
        dict set pin $leg xdut.xcore.[lindex [dict get $switches $side $leg] 2]
    }

    set rows {}
    set values {}
    foreach code [lsort -integer [dict keys $points]] {
        set node {}
        for {set j 0} {$j < 6} {incr j} {
            lappend node [probe $points $code xdut.xcore.xarray.f$side$j]
        }
        lappend node [probe $points $code xdut.xcore.sum$side]

        # fine node j: its bit leg, the termination or the rung below, the rung or link above
        for {set j 0} {$j < 6} {incr j} {
            set row [lrepeat [llength $unknowns] 0.0]
            set here [lindex $node $j]
            lset row [dict get $column b$j] [expr {[probe $points $code [dict get $pin b$j]] - $here}]
            if {$j == 0} {
                lset row [dict get $column term] [expr {[probe $points $code [dict get $pin term]] - $here}]
            } else {
                lset row [dict get $column h$j] [expr {[lindex $node $j-1] - $here}]
            }
            set upper [expr {$j < 5 ? "h[expr {$j + 1}]" : "link"}]
            lset row [dict get $column $upper] [expr {[lindex $node $j+1] - $here}]
            lappend rows $row
            lappend values 0.0
        }

        # summing node: segment legs and the link carry the load current
        set row [lrepeat [llength $unknowns] 0.0]
        set here [lindex $node 6]
        foreach leg $segments {
            lset row [dict get $column $leg] [expr {[probe $points $code [dict get $pin $leg]] - $here}]
        }
        lset row [dict get $column link] [expr {[lindex $node 5] - $here}]
        lappend rows $row
        lappend values [expr {([probe $points $code out$side] - [probe $points $code cm]) / $loadResistance}]
    }

    set solution [least_squares $rows $values]
    set residual 0.0
    foreach row $rows target $values {
        set current 0.0
        foreach a $row g $solution {
            set current [expr {$current + $a * $g}]
        }
        set residual [expr {max($residual, abs($current - $target))}]
    }
    set conductance {}
    foreach name $unknowns g $solution {
        if {$g <= 0} {
            error "ladder $side: the conductance of $name comes out at $g S"
        }
        dict set conductance $name $g
    }
    return [dict create conductance $conductance residual $residual]
}

# Extract the model parameters from the transistor points at the extraction codes.
# Return a dict: params (name -> value, in the model's names), residual (worst current
# error of the array fits, A) and rail_residual (worst rail voltage off its line, V).
proc ladder::extract {points} {
    variable segments
    variable fines
    variable loadResistance
    set switches [switches]
    set codes [lsort -integer [dict keys $points]]
    set params {}
    set residual 0.0

    foreach side {p n} {
        set fit [fit_array $points $side]
        set residual [expr {max($residual, [dict get $fit residual])}]
        set conductance [dict get $fit conductance]
        for {set j 1} {$j <= 5} {incr j} {
            dict set params rrung_$side$j [expr {1.0 / [dict get $conductance h$j]}]
        }
        dict set params rlink_$side [expr {1.0 / [dict get $conductance link]}]

        # output wire from the summing node, carrying the load current
        set wire {}
        foreach code $codes {
            set load [expr {([probe $points $code out$side] - [probe $points $code cm]) / $loadResistance}]
            if {abs($load) > 2e-6} {
                lappend wire [expr {([probe $points $code xdut.xcore.sum$side] - [probe $points $code out$side]) / $load}]
            }
        }
        if {[llength $wire] == 0} {
            error "ladder $side: no extraction code loads the output"
        }
        dict set params rwire_$side [expr {[tcl::mathop::+ {*}$wire] / [llength $wire]}]

        # Measure each switch from the rail middle, where its buffer senses, at the code that
        # puts the most current through it in that state. The rail line's drop at that code
        # is then part of the figure.
        foreach leg [concat $segments $fines term] {
            set g [dict get $conductance $leg]
            dict set params rleg_${side}_$leg [expr {1.0 / $g}]
            lassign [dict get $switches $side $leg] high low pinNet
            set pin xdut.xcore.$pinNet
            if {$leg in $segments} {
                set node xdut.xcore.sum$side
            } elseif {$leg eq "term"} {
                set node xdut.xcore.xarray.f${side}0
            } else {
                set node xdut.xcore.xarray.f$side[string range $leg 1 end]
            }
            foreach state {1 0} name {rhigh rlow} rail {xdut.vrefh xdut.vrefl} {
                if {$leg eq "term" && $state} continue
                set best 0.0
                foreach code $codes {
                    if {[on_high $side $leg $code] != $state} continue
                    set current [expr {$g * ([probe $points $code $pin] - [probe $points $code $node])}]
                    if {abs($current) > $best} {
                        set best [expr {abs($current)}]
                        set resistance [expr {([probe $points $code $rail] - [probe $points $code $pin]) / $current}]
                    }
                }
                if {$best < 1e-6} {
                    error "ladder $side: leg $leg carries under 1 uA on the [expr {$state ? "high" : "low"}] side at every extraction code"
                }
                if {$resistance <= 0} {
                    error "ladder $side: the $name switch of leg $leg comes out at $resistance ohm"
                }
                dict set params ${name}_${side}_$leg $resistance
            }
        }
    }

    # Fit each rail middle to its input plus offset less R_cl times the buffer current, read
    # across the wire from the buffer output
    set railResidual 0.0
    foreach rail {h l} {
        set wire [buffer_wire rwbuf$rail]
        set rows {}
        set values {}
        foreach code $codes {
            set current [expr {([probe $points $code xdut.xcore.buf${rail}_out] - [probe $points $code xdut.vref$rail]) / $wire}]
            lappend rows [list 1.0 [expr {-$current}]]
            lappend values [expr {[probe $points $code xdut.vref$rail] - [probe $points $code vref${rail}_in]}]
        }
        lassign [least_squares $rows $values] offset resistance
        foreach row $rows target $values {
            lassign $row one current
            set railResidual [expr {max($railResidual, abs($offset + $current * $resistance - $target))}]
        }
        if {$resistance <= 0} {
            error "rail $rail: R_cl comes out at $resistance ohm"
        }
        dict set params offset_$rail $offset
        dict set params rcl_$rail $resistance
    }
    return [dict create params $params residual $residual rail_residual $railResidual]
}

# Write the parameters, one "name value" a line
proc ladder::write_params {path params} {
    set file [open $path w]
    foreach name [lsort -dictionary [dict keys $params]] {
        puts $file [format "%s %.10g" $name [dict get $params $name]]
    }
    close $file
}

# Return the model card for a parameter set
proc ladder::card {params threshold} {
    set lines [list ".model possum_ladder_model possum_ladder" [format "+ vth=%.6g" $threshold]]
    foreach name [lsort -dictionary [dict keys $params]] {
        lappend lines [format "+ %s=%.10g" $name [dict get $params $name]]
    }
    return [join $lines \n]
}

# Return the deck lines shared by the model runs: references, loads and the model itself
proc ladder::model_circuit {params threshold} {
    variable refHigh
    variable refLow
    variable loadResistance
    variable commonMode
    variable segments
    variable fines
    set ports [join [concat $segments $fines]]
    return [join [list \
        "* references through their source resistance" \
        "vrefh refh_src 0 $refHigh" "rrefh refh_src vrefh_in 1k" \
        "vrefl refl_src 0 $refLow" "rrefl refl_src vrefl_in 1k" \
        "" "* output loads" "vcm cm 0 $commonMode" \
        "rloadp outp cm $loadResistance" "cloadp outp 0 2p" \
        "rloadn outn cm $loadResistance" "cloadn outn 0 2p" \
        "" "nmodel vrefh_in vrefl_in outp outn $ports possum_ladder_model" \
        [card $params $threshold]] \n]
}

# Return a model deck that sweeps all 1024 codes and writes code and differential output
proc ladder::model_sweep_deck {header params level data} {
    variable segments
    variable fines
    set lines [list "* possum-ladder model, all 1024 codes" ".include \"$header\"" "" \
        [model_circuit $params [expr {$level / 2.0}]] "" "* register outputs decoded from the swept code" \
        "vcode code 0 0"]
    set k 1
    foreach bit $segments {
        lappend lines "b$bit ${bit}_src 0 v = $level * (floor((v(code) + 0.25) / 64) > [expr {$k - 0.5}])"
        incr k
    }
    set weight 1
    foreach bit $fines {
        lappend lines "b$bit ${bit}_src 0 v = $level * (floor((v(code) + 0.25) / $weight) - 2 * floor((v(code) + 0.25) / [expr {2 * $weight}]))"
        set weight [expr {2 * $weight}]
    }
    foreach bit [concat $segments $fines] {
        lappend lines "r$bit ${bit}_src $bit 1k"
    }
    lappend lines "" ".control" "set num_threads=1" "dc vcode 0 1023 1" \
        "let diff = v(outp) - v(outn)" "set wr_singlescale" "set wr_precision=10" \
        "wrdata $data diff" ".endc" ".end"
    return [join $lines \n]
}

# Read a model sweep (code, differential output) and return the outputs of codes 0 to 1023
proc ladder::read_model_sweep {path} {
    if {![file readable $path]} {
        error "model sweep $path is missing or unreadable"
    }
    set file [open $path r]
    set lines [split [string trim [read $file]] \n]
    close $file
    set result {}
    set number 0
    foreach line $lines {
        incr number
        set values [regexp -all -inline {\S+} $line]
        measure::check_numbers $path $number $values {code diff}
        lassign $values code diff
        if {abs($code - [llength $result]) > 1e-6} {
            error "$path line $number: expected code [llength $result], found $code"
        }
        lappend result $diff
    }
    if {[llength $result] != 1024} {
        error "$path holds [llength $result] codes, expected 1024"
    }
    return $result
}

# Return the worst code-by-code difference of two INL curves and its code
proc ladder::inl_match {transistor model} {
    if {[llength $transistor] != [llength $model]} {
        error "the transistor sweep holds [llength $transistor] codes and the model [llength $model]"
    }
    set worst 0.0
    set worstCode 0
    set code 0
    foreach a [measure::inl_curve $transistor] b [measure::inl_curve $model] {
        if {abs($b - $a) > abs($worst)} {
            set worst [expr {$b - $a}]
            set worstCode $code
        }
        incr code
    }
    return [list [expr {abs($worst)}] $worstCode $worst]
}

# Run one ngspice deck from the project root. Raise an error when it fails or its log
# holds an error. stdout is line-buffered, or ngspice's notes on stderr land inside its
# block-buffered output.
proc ladder::simulate {deck log} {
    variable root
    set here [pwd]
    cd $root
    set status [catch {exec stdbuf -oL ngspice -b $deck >& $log} message]
    cd $here
    set file [open $log r]
    set text [read $file]
    close $file
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|doAnalyses: } $line]} {
            error "[file tail $deck]: [string trim $line]"
        }
    }
    if {$status} {
        error "[file tail $deck]: ngspice failed ($message)"
    }
}

# Return the register bit (0 or 1) of a code
proc ladder::bit_of {bit code} {
    set weight [string range $bit 1 end]
    if {[string index $bit 0] eq "t"} {
        return [expr {$code / 64 >= $weight}]
    }
    return [expr {($code >> $weight) & 1}]
}

# Read the sine samples (time, differential output), one at each period's end less the
# guard time. Return a list of {time value}.
proc ladder::read_samples {path count period guard} {
    if {![file readable $path]} {
        error "samples $path are missing or unreadable"
    }
    set file [open $path r]
    set lines [split [string trim [read $file]] \n]
    close $file
    if {[llength $lines] != $count} {
        error "$path holds [llength $lines] samples, expected $count"
    }
    set result {}
    set number 0
    foreach line $lines {
        incr number
        set values [regexp -all -inline {\S+} $line]
        measure::check_numbers $path $number $values {time value}
        lassign $values time value
        set expected [expr {$number * $period - $guard}]
        if {abs($time - $expected) > 1e-12} {
            error "$path line $number: sample at $time s, expected $expected s"
        }
        lappend result [list $time $value]
    }
    return $result
}
