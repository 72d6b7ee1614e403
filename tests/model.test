# Model extraction and agreement tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass body error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts ladder.tcl]
source [file join $root scripts blocks.tcl]
set scratch [file join [::tcltest::temporaryDirectory] model_test_[pid]]
file mkdir $scratch

# Return an ideal transfer of 1024 codes with extra LSB at some codes (code -> LSB)
proc transfer {{errors {}}} {
    set lsb [expr {3.0 / 1024}]
    set values {}
    for {set code 0} {$code < 1024} {incr code} {
        set extra [expr {[dict exists $errors $code] ? [dict get $errors $code] : 0.0}]
        lappend values [expr {($code - 511.5 + $extra) * $lsb}]
    }
    return $values
}

# Write a text file
proc write_file {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

# INL match

test match-bump {a 0.3 LSB bump at code 300 gives 0.3 LSB at code 300} -body {
    lassign [ladder::inl_match [transfer] [transfer {300 0.3}]] worst code signed
    list [format %.4f $worst] $code [format %+.4f $signed]
} -result {0.3000 300 +0.3000}

test match-sign {the model below the transistors gives a negative difference} -body {
    lassign [ladder::inl_match [transfer {300 0.3}] [transfer]] worst code signed
    list [format %.4f $worst] $code [format %+.4f $signed]
} -result {0.3000 300 -0.3000}

test match-unequal-first {the larger of two errors wins when it comes last} -body {
    lassign [ladder::inl_match [transfer] [transfer {100 0.2 700 -0.3}]] worst code
    list [format %.4f $worst] $code
} -result {0.3000 700}

test match-unequal-last {the larger of two errors wins when it comes first} -body {
    lassign [ladder::inl_match [transfer] [transfer {100 0.3 700 -0.2}]] worst code
    list [format %.4f $worst] $code
} -result {0.3000 100}

test match-gain {a gain error alone leaves the INL unchanged} -body {
    set scaled [lmap value [transfer {500 0.1}] {expr {$value * 0.99 + 0.01}}]
    lassign [ladder::inl_match [transfer {500 0.1}] $scaled] worst
    expr {$worst < 1e-9}
} -result 1

test match-length {sweeps of different length fail} -body {
    ladder::inl_match [transfer] [lrange [transfer] 0 end-1]
} -returnCodes error -match glob -result {*1024 codes and the model 1023*}

test match-flat {a flat model fails} -body {
    ladder::inl_match [transfer] [lrepeat 1024 0.5]
} -returnCodes error -match glob -result {*does not move*}

# Least squares

test solve-square {a square system is solved exactly} -body {
    set x [ladder::least_squares {{2 1 0} {1 3 1} {0 1 4}} {3 5 5}]
    lmap value $x {format %.9f $value}
} -result {1.000000000 1.000000000 1.000000000}

test solve-undetermined {a column the data leave open fails} -body {
    ladder::least_squares {{1 2} {2 4} {3 6}} {1 2 3}
} -returnCodes error -match glob -result {*not determined*}

# Extraction from a known linear network

# Solve the nodal equations of a known DAC at one code. Every leg switch hangs on the rail
# middle, and each buffer is its input plus offset behind R_cl, so the extraction must give
# back exactly the values that built the network. Return name -> voltage under the probe names.
proc known_dac {truth code} {
    set switches [ladder::switches]
    set nodes {vh vl}
    foreach side {p n} {
        foreach leg [concat $ladder::segments $ladder::fines term] {
            lappend nodes $side.$leg
        }
        lappend nodes {*}[lmap j {0 1 2 3 4 5} {list $side.f$j}] $side.sum $side.out
    }
    set index {}
    foreach node $nodes {
        dict set index $node [dict size $index]
    }
    set size [llength $nodes]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set current [lrepeat $size 0.0]

    # stamp a conductance between two nodes, or to a source when b is a number
    set stamp {{a b g} {
        upvar 1 matrix matrix current current index index
        set i [dict get $index $a]
        lset matrix $i $i [expr {[lindex $matrix $i $i] + $g}]
        if {[dict exists $index $b]} {
            set j [dict get $index $b]
            lset matrix $j $j [expr {[lindex $matrix $j $j] + $g}]
            lset matrix $i $j [expr {[lindex $matrix $i $j] - $g}]
            lset matrix $j $i [expr {[lindex $matrix $j $i] - $g}]
        } else {
            lset current $i [expr {[lindex $current $i] + $g * $b}]
        }
    }}
    apply $stamp vh [expr {2.1 + [dict get $truth offset_h]}] [expr {1.0 / [dict get $truth rcl_h]}]
    apply $stamp vl [expr {0.6 + [dict get $truth offset_l]}] [expr {1.0 / [dict get $truth rcl_l]}]
    foreach side {p n} {
        foreach leg [concat $ladder::segments $ladder::fines term] {
            set high [ladder::on_high $side $leg $code]
            set switch [dict get $truth [expr {$high ? "rhigh" : "rlow"}]_${side}_$leg]
            apply $stamp $side.$leg [expr {$high ? "vh" : "vl"}] [expr {1.0 / $switch}]
            if {$leg in $ladder::segments} {
                set node $side.sum
            } elseif {$leg eq "term"} {
                set node $side.f0
            } else {
                set node $side.f[string range $leg 1 end]
            }
            apply $stamp $side.$leg $node [expr {1.0 / [dict get $truth rleg_${side}_$leg]}]
        }
        for {set j 1} {$j <= 5} {incr j} {
            apply $stamp $side.f[expr {$j - 1}] $side.f$j [expr {1.0 / [dict get $truth rrung_$side$j]}]
        }
        apply $stamp $side.f5 $side.sum [expr {1.0 / [dict get $truth rlink_$side]}]
        apply $stamp $side.sum $side.out [expr {1.0 / [dict get $truth rwire_$side]}]
        apply $stamp $side.out 1.35 [expr {1.0 / $ladder::loadResistance}]
    }
    set voltage {}
    foreach node $nodes value [ladder::least_squares $matrix $current] {
        dict set voltage $node $value
    }

    # name the nodes as the transistor run does, and put each buffer output across its wire
    set point [dict create code $code cm 1.35 vrefh_in 2.1 vrefl_in 0.6 \
        xdut.vrefh [dict get $voltage vh] xdut.vrefl [dict get $voltage vl]]
    foreach rail {h l} source {2.1 0.6} {
        set railCurrent [expr {($source + [dict get $truth offset_$rail] - [dict get $voltage v$rail]) / [dict get $truth rcl_$rail]}]
        dict set point xdut.xcore.buf${rail}_out \
            [expr {[dict get $voltage v$rail] + $railCurrent * [ladder::buffer_wire rwbuf$rail]}]
    }
    foreach side {p n} {
        foreach leg [concat $ladder::segments $ladder::fines term] {
            dict set point xdut.xcore.[lindex [dict get $switches $side $leg] 2] [dict get $voltage $side.$leg]
        }
        foreach j {0 1 2 3 4 5} {
            dict set point xdut.xcore.xarray.f$side$j [dict get $voltage $side.f$j]
        }
        dict set point xdut.xcore.sum$side [dict get $voltage $side.sum]
        dict set point out$side [dict get $voltage $side.out]
    }
    return $point
}

# Return a known parameter set, every leg and switch its own value
proc known_truth {} {
    set truth [dict create offset_h 0.0004 rcl_h 0.3 offset_l -0.0006 rcl_l 0.2]
    set k 0
    foreach side {p n} {
        foreach leg [concat $ladder::segments $ladder::fines term] {
            incr k
            dict set truth rleg_${side}_$leg [expr {10000.0 + 7.0 * $k - 0.05 * $k * $k}]
            dict set truth rlow_${side}_$leg [expr {40.0 + 0.3 * $k}]
            if {$leg ne "term"} {
                dict set truth rhigh_${side}_$leg [expr {60.0 - 0.2 * $k}]
            }
        }
        for {set j 1} {$j <= 5} {incr j} {
            dict set truth rrung_$side$j [expr {5030.0 + 3.0 * $j + ($side eq "n" ? 11 : 0)}]
        }
        dict set truth rlink_$side [expr {$side eq "p" ? 5027.0 : 5041.0}]
        dict set truth rwire_$side [expr {$side eq "p" ? 5.0 : 7.5}]
    }
    return $truth
}

set truth [known_truth]
set points {}
foreach code $ladder::codes {
    dict set points $code [known_dac $truth $code]
}

test extract-known {every parameter of a known linear network comes back} -body {
    set result [ladder::extract $points]
    set params [dict get $result params]
    set wrong {}
    dict for {name value} $truth {
        if {![dict exists $params $name]} {
            lappend wrong "$name missing"
        } elseif {abs([dict get $params $name] - $value) > 1e-6 * abs($value) + 1e-9} {
            lappend wrong "$name [dict get $params $name] against $value"
        }
    }
    list [llength $wrong] [lrange $wrong 0 4] [expr {[dict size $params] == [dict size $truth]}]
} -result {0 {} 1}

test extract-residual {the known network fits to rounding} -body {
    set result [ladder::extract $points]
    list [expr {[dict get $result residual] < 1e-12}] [expr {[dict get $result rail_residual] < 1e-12}]
} -result {1 1}

test extract-one-leg {a longer unit in one leg moves that leg's figure alone} -body {
    set changed [dict replace $truth rleg_p_t7 [expr {[dict get $truth rleg_p_t7] * 1.005}]]
    set moved {}
    foreach code $ladder::codes {
        dict set moved $code [known_dac $changed $code]
    }
    set before [dict get [ladder::extract $points] params]
    set after [dict get [ladder::extract $moved] params]
    set names {}
    dict for {name value} $after {
        if {abs($value - [dict get $before $name]) > 1e-6 * abs($value)} {
            lappend names $name
        }
    }
    set names
} -result {rleg_p_t7}

test extract-missing-code {data without an extraction code fails} -body {
    ladder::at_codes [dict create code {0 1 2}] $ladder::codes
} -returnCodes error -match glob -result {*no point at code 4*}

test extract-missing-probe {a probe missing from the data fails} -body {
    ladder::extract [dict map {code point} $points {dict remove $point xdut.xcore.xarray.fp3}]
} -returnCodes error -match glob -result {*no xdut.xcore.xarray.fp3*}

test extract-swapped {a ladder whose legs are wired backwards gives a negative conductance and fails} -body {
    set swapped [dict map {code point} $points {
        dict set point xdut.xcore.sump [expr {2.7 - [dict get $point xdut.xcore.sump]}]
    }]
    ladder::extract $swapped
} -returnCodes error -match glob -result {*comes out at*}


# Block runs

# Return the tail of a reference loop log with the rails, inputs and buffer outputs of a
# known buffer pair: high rail 0.1 mV over its input at no load, 0.2 ohm, 1 mA out; low rail
# 0.3 mV under, 0.25 ohm, 1 mA in; each wire 10.5 mohm
proc rail_log {{leave {}} {extra {}}} {
    set values [dict create \
        v(vrefh) [expr {2.1 + 0.0001 - 0.2 * 0.001}] v(vrefl) [expr {0.6 - 0.0003 + 0.25 * 0.001}] \
        v(outp) 0.88 v(outn) 1.81 v(vrefh_in) 2.1 v(vrefl_in) 0.6]
    dict set values v(xdut.bufh_out) [expr {[dict get $values v(vrefh)] + 0.001 * 0.0105}]
    dict set values v(xdut.bufl_out) [expr {[dict get $values v(vrefl)] - 0.001 * 0.0105}]
    set text "Note: Dynamic gmin stepping completed\n\nNo. of Data Rows : 1\n"
    dict for {name value} $values {
        if {$name ni $leave} {
            append text [format "%s = %.10e\n" $name $value]
        }
    }
    foreach {name value} [list pm_hi_deg 78.1893 rcl_hi_ohm 0.2 pm_lo_deg 85.9559 rcl_lo_ohm 0.25] {
        if {$name ni $leave} {
            append text "$name = $value\n"
        }
    }
    return "$text$extra"
}

test block-switch {the leg switch figures are read from its log} -body {
    set path [write_file [file join $scratch leg_switch.log] \
        "Doing analysis at TEMP = 27.000000\nron_p_ohm = 61.37\nron_n_ohm = 41.6753\nt_gate_r            =  2.195367e-09\n"]
    blocks::read_figures $path $blocks::switchFigures
} -result {ron_p_ohm 61.37 ron_n_ohm 41.6753}

test block-switch-missing {a leg switch log without ron_p_ohm fails} -body {
    set path [write_file [file join $scratch leg_switch_short.log] "ron_n_ohm = 41.6753\n"]
    blocks::read_figures $path $blocks::switchFigures
} -returnCodes error -match glob -result {*holds no ron_p_ohm}

test block-switch-garbled {a leg switch figure that is not a number fails} -body {
    set path [write_file [file join $scratch leg_switch_nan.log] "ron_p_ohm = nan\nron_n_ohm = 41.6753\n"]
    blocks::read_figures $path $blocks::switchFigures
} -returnCodes error -match glob -result {*line 1: "nan" is not a number}

test block-switch-empty {a leg switch figure printed without a value fails} -body {
    set path [write_file [file join $scratch leg_switch_empty.log] "ron_p_ohm = \nron_n_ohm = 41.6753\n"]
    blocks::read_figures $path $blocks::switchFigures
} -returnCodes error -match glob -result {*line 1: ** is not a number}

test block-switch-twice {a figure printed twice fails} -body {
    set path [write_file [file join $scratch leg_switch_twice.log] "ron_p_ohm = 61\nron_n_ohm = 41\nron_p_ohm = 62\n"]
    blocks::read_figures $path $blocks::switchFigures
} -returnCodes error -match glob -result {*line 3: ron_p_ohm is printed a second time}

test block-switch-log-missing {a block run without a log fails} -body {
    blocks::read_figures [file join $scratch none.log] $blocks::switchFigures
} -returnCodes error -match glob -result {*missing or unreadable}

test block-switch-params {every leg takes the pMOS figure on VREFH and the nMOS figure on VREFL} -body {
    set params [blocks::switch_params {ron_p_ohm 61.37 ron_n_ohm 41.6753}]
    list [dict size $params] [dict get $params rhigh_p_t15] [dict get $params rhigh_n_b0] \
        [dict get $params rlow_n_term] [dict get $params rlow_p_t1] [dict exists $params rhigh_p_term]
} -result {86 61.37 61.37 41.6753 41.6753 0}

test block-switch-negative {a negative switch resistance fails} -body {
    blocks::switch_params {ron_p_ohm -61.37 ron_n_ohm 41.6753}
} -returnCodes error -match glob -result {*ron_p_ohm = -61.37}

test block-rails {offset and R_cl of both rails come back from a known buffer pair} -body {
    set path [write_file [file join $scratch reference_loop.log] [rail_log]]
    set rails [blocks::rail_params [blocks::read_figures $path $blocks::railFigures] 0.0105 0.0105]
    set params [dict get $rails params]
    list [format %.4f [expr {[dict get $params offset_h] * 1e3}]] [dict get $params rcl_h] \
        [format %.4f [expr {[dict get $params offset_l] * 1e3}]] [dict get $params rcl_l] \
        [format %.4f [expr {[dict get $rails current h] * 1e3}]] [format %.4f [expr {[dict get $rails current l] * 1e3}]]
} -result {0.1000 0.2 -0.3000 0.25 1.0000 -1.0000}

test block-rails-missing {a reference loop log without rcl_lo_ohm fails} -body {
    set path [write_file [file join $scratch reference_loop_short.log] [rail_log rcl_lo_ohm]]
    blocks::read_figures $path $blocks::railFigures
} -returnCodes error -match glob -result {*holds no rcl_lo_ohm}

test block-rails-no-buffer-output {a reference loop log without a buffer output fails} -body {
    set path [write_file [file join $scratch reference_loop_nobuf.log] [rail_log v(xdut.bufh_out)]]
    blocks::read_figures $path $blocks::railFigures
} -returnCodes error -match glob -result {*holds no v(xdut.bufh_out)}

test block-rails-swapped {buffer outputs swapped with the rails give a current in the wrong direction and fail} -body {
    set figures [blocks::read_figures [write_file [file join $scratch reference_loop_swap.log] [rail_log]] \
        $blocks::railFigures]
    set swapped [dict replace $figures v(vrefh) [dict get $figures v(xdut.bufh_out)] \
        v(xdut.bufh_out) [dict get $figures v(vrefh)]]
    blocks::rail_params $swapped 0.0105 0.0105
} -returnCodes error -match glob -result {*from the high rail, in the wrong direction}

test block-rails-stuck {a rail 30 mV off its input fails} -body {
    set figures [blocks::read_figures [write_file [file join $scratch reference_loop_stuck.log] [rail_log]] \
        $blocks::railFigures]
    blocks::rail_params [dict replace $figures v(vrefl_in) 0.63] 0.0105 0.0105
} -returnCodes error -match glob -result {*the low rail is -30.30 mV off its input}

test block-rail-body {the reference loop runs at the rail code with its data in the run folder} -body {
    set body [blocks::rail_body /run]
    list [regexp -all {\.param code=192\n} $body] [string match "*wrdata /run/loop_gain.dat gain_hi_db*" $body] \
        [string match "*\nprint v(vrefh_in) v(vrefl_in) v(xdut.bufh_out) v(xdut.bufl_out)\n*" $body] \
        [string match "*.include cells/possum_ladder.sp*" $body] [string match "*possum-ladder reference*" $body]
} -result {1 1 1 1 0}

test block-switch-body {the leg switch runs unchanged after its title} -body {
    set body [blocks::switch_body]
    list [string match "*\nop\n*ron_p_ohm*ron_n_ohm*" $body] [string match "*leg switch resistance*" $body]
} -result {1 0}

test block-anchor {a bench that no longer holds an anchor fails} -body {
    blocks::bench_body reference_loop {{.param code=7} {.param code=192}}
} -returnCodes error -match glob -result {*no longer holds ".param code=7"}

test block-predict {the prediction keeps the array and takes every switch and rail from the block runs} -body {
    set blocks [dict merge [blocks::switch_params {ron_p_ohm 50.0 ron_n_ohm 45.0}] \
        {offset_h 0.001 rcl_h 0.5 offset_l -0.002 rcl_l 0.4}]
    set prediction [blocks::predict $truth $blocks]
    set kept {}
    dict for {name value} $truth {
        if {![regexp {^(rhigh|rlow|offset|rcl)_} $name] && [dict get $prediction $name] != $value} {
            lappend kept $name
        }
    }
    list [dict size $prediction] $kept [dict get $prediction rhigh_n_t9] [dict get $prediction rlow_p_term] \
        [dict get $prediction offset_l] [dict get $prediction rcl_h]
} -result {148 {} 50.0 45.0 -0.002 0.5}

test block-predict-short {block runs that leave a switch out fail} -body {
    set blocks [dict merge [blocks::switch_params {ron_p_ohm 50.0 ron_n_ohm 45.0}] \
        {offset_h 0.001 rcl_h 0.5 offset_l -0.002 rcl_l 0.4}]
    blocks::predict $truth [dict remove $blocks rlow_n_b3]
} -returnCodes error -match glob -result {*give 89 of the 90 switch and rail parameters (missing: rlow_n_b3; extra: )}

test block-predict-known {a network with uniform switches is predicted exactly from its array and block figures} -body {
    set uniform $truth
    dict for {name value} $truth {
        if {[string match rhigh_* $name]} {
            dict set uniform $name 61.0
        } elseif {[string match rlow_* $name]} {
            dict set uniform $name 42.0
        }
    }
    set uniformPoints {}
    foreach code $ladder::codes {
        dict set uniformPoints $code [known_dac $uniform $code]
    }
    set fitted [dict get [ladder::extract $uniformPoints] params]

    # change the fit's switches and rails, which the prediction must put back
    set spoiled [dict map {name value} $fitted {
        expr {[regexp {^(rhigh|rlow|offset|rcl)_} $name] ? 2.0 * $value : $value}
    }]
    set blocks [dict merge [blocks::switch_params {ron_p_ohm 61.0 ron_n_ohm 42.0}] \
        [dict filter $truth key offset_* rcl_*]]
    set prediction [blocks::predict $spoiled $blocks]
    set wrong {}
    dict for {name value} $uniform {
        if {abs([dict get $prediction $name] - $value) > 1e-6 * abs($value) + 1e-9} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

# Input files

test read-table {a wrdata table is read by its header} -body {
    set path [write_file [file join $scratch table.dat] " v-sweep code outp\n 0 0 1.5\n 1 1 1.25\n"]
    set table [ladder::read_table $path 2]
    list [dict get $table code] [dict get $table outp]
} -result {{0 1} {1.5 1.25}}

test read-table-missing {a missing table fails} -body {
    ladder::read_table [file join $scratch none.dat]
} -returnCodes error -match glob -result {*missing*}

test read-table-garbled {a garbled line fails} -body {
    set path [write_file [file join $scratch garbled.dat] " v-sweep code outp\n 0 0 1.5\n 1 1 x1.25\n"]
    ladder::read_table $path
} -returnCodes error -match glob -result {*line 3*not a number*}

test read-table-short {a table with a short line fails} -body {
    set path [write_file [file join $scratch short.dat] " v-sweep code outp\n 0 0 1.5\n 1 1\n"]
    ladder::read_table $path
} -returnCodes error -match glob -result {*line 3: expected 3 columns*}

test read-table-truncated {a table with too few rows fails} -body {
    set path [write_file [file join $scratch truncated.dat] " v-sweep code outp\n 0 0 1.5\n"]
    ladder::read_table $path 2048
} -returnCodes error -match glob -result {*1 rows, expected at least 2048*}

test read-table-headless {a table without its header fails} -body {
    set path [write_file [file join $scratch headless.dat] " 0 0 1.5\n 1 1 1.25\n"]
    ladder::read_table $path
} -returnCodes error -match glob -result {*no header*}

test read-model-sweep {a model sweep of 1024 codes is read} -body {
    set text ""
    set code 0
    foreach value [transfer] {
        append text " $code $value\n"
        incr code
    }
    set values [ladder::read_model_sweep [write_file [file join $scratch sweep.dat] $text]]
    list [llength $values] [format %.6f [lindex $values 1023]]
} -result {1024 1.498535}

test read-model-sweep-skipped {a model sweep that skips a code fails} -body {
    set path [write_file [file join $scratch skipped.dat] " 0 -1.4\n 2 -1.39\n"]
    ladder::read_model_sweep $path
} -returnCodes error -match glob -result {*expected code 1, found 2*}

test read-model-sweep-truncated {a model sweep that ends early fails} -body {
    set path [write_file [file join $scratch ended.dat] " 0 -1.4\n 1 -1.39\n"]
    ladder::read_model_sweep $path
} -returnCodes error -match glob -result {*2 codes, expected 1024*}

test read-samples {samples one guard time before each period's end are read} -body {
    set path [write_file [file join $scratch samples.dat] " 1.99e-07 0.1\n 3.99e-07 0.2\n"]
    ladder::read_samples $path 2 200e-9 1e-9
} -result {{1.99e-07 0.1} {3.99e-07 0.2}}

test read-samples-time {a sample at the wrong time fails} -body {
    set path [write_file [file join $scratch late.dat] " 1.99e-07 0.1\n 4.00e-07 0.2\n"]
    ladder::read_samples $path 2 200e-9 1e-9
} -returnCodes error -match glob -result {*line 2: sample at 4.00e-07 s*}

test read-samples-count {too few samples fail} -body {
    set path [write_file [file join $scratch few.dat] " 1.99e-07 0.1\n"]
    ladder::read_samples $path 2 200e-9 1e-9
} -returnCodes error -match glob -result {*1 samples, expected 2*}

# Decks

test index-body {the index source steps through each code and the half code below it} -body {
    set body [ladder::index_body {0 64 960}]
    regexp {bcode code 0 v = pwl\(v\(index\), ([^)]*)\)} $body -> points
    list $points [string match "*vcode code 0 0*" $body] [string match "*.control*" $body]
} -result {{-0.5, -0.5, 0, 0, 0.5, 63.5, 1, 64, 1.5, 959.5, 2, 960} 0 0}

test bits {the register bits of a code} -body {
    lmap bit {t1 t8 t9 t15 b0 b4 b5} {ladder::bit_of $bit 560}
} -result {1 1 0 0 0 1 1}

file delete -force $scratch
cleanupTests
