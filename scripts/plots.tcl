#!/usr/bin/env tclsh
# Datasheet plots from signoff run folders
#
# Usage: tclsh scripts/plots.tcl ?-runs DIR? ?-out DIR? ?-corner CORNER? ?-loop-corner CORNER?
#            ?-spectrum-corner CORNER? ?transfer settling loop spectrum?
#
# DIR holds one folder a bench (build/signoff/possum_ladder/spec after signoff run, or
# build/signoff/possum_ladder.sim.BENCH/spec after signoff sim). Each plot is drawn by
# gnuplot into a PNG of 640 x 400 pixels.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts settle.tcl]

namespace eval plots {
    variable runs build/signoff/possum_ladder/spec
    variable out doc
    variable scratch build/plots
    variable corner ""
    variable loopCorner tt
    variable spectrumCorner ""
    variable largest 61440
}

# Return the run folders of a bench, with their names, sorted
proc plots::run_folders {bench} {
    variable runs
    set folder [file join $runs $bench]
    if {![file isdirectory $folder]} {
        error "no run folder of bench $bench under $runs"
    }
    set found [lsort [glob -nocomplain -type d -directory $folder *]]
    if {[llength $found] == 0} {
        error "$folder holds no runs"
    }
    return $found
}

# Return the path of a file in a run folder, or raise an error naming it
proc plots::run_file {folder name} {
    set path [file join $folder $name]
    if {![file readable $path]} {
        error "$path is missing; run the bench again"
    }
    return $path
}

# Turn a run folder name into words for a title (slow_hot_sample_3 -> slow_hot, sample 3).
# Underscores are escaped twice, for gnuplot's strings and then for its enhanced text.
proc plots::describe {folder} {
    set name [file tail $folder]
    if {[regexp {^(.*)_sample_(\d+)$} $name -> corner sample]} {
        set name "$corner, sample $sample"
    } elseif {[regexp {^(.*)_code_(\d+)$} $name -> corner code]} {
        set name "$corner, code $code"
    }
    return [string map {_ \\\\_} $name]
}

# Read a file of numeric columns after an optional header line; raise an error on a bad line
proc plots::read_columns {path columns {least 2}} {
    set file [open $path r]
    set lines [split [read $file] \n]
    close $file
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {$number == 1 && ![string is double -strict [lindex $line 0]]} continue
        measure::check_numbers $path $number $line $columns
        lappend rows $line
    }
    if {[llength $rows] < $least} {
        error "$path holds [llength $rows] lines, expected at least $least"
    }
    return $rows
}

# Return a tic step that gives two to five tics over a range
proc plots::tic_step {low high} {
    set span [expr {max($high - $low, 1e-9)}]
    foreach step {0.01 0.02 0.05 0.1 0.2 0.5 1 2 5 10 20 50 100 200 500} {
        if {$span / $step <= 5} {
            return $step
        }
    }
    return [expr {$span / 5}]
}

# Run gnuplot on a script and check the PNG that it writes into the scratch folder
proc plots::draw {name script} {
    variable scratch
    variable largest
    set png [file join $scratch $name.png]
    set gp [file join $scratch $name.gp]
    set file [open $gp w]
    puts $file "set terminal pngcairo size 640,400 font \",10\""
    puts $file "set output \"$png\""
    puts $file $script
    puts $file "unset output"
    close $file
    if {[catch {exec gnuplot $gp 2>@1} message]} {
        error "gnuplot failed on $gp: $message"
    }
    if {$message ne ""} {
        puts "plots: gnuplot on $gp: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
    if {[file size $png] > $largest} {
        error "$png is [file size $png] bytes, over $largest"
    }
    return $png
}

# Transfer, INL and DNL of the linearity run with the largest |INL|
proc plots::transfer {} {
    variable scratch
    set worst -1.0
    set count 0
    foreach folder [run_folders linearity] {
        set sweep [measure::read_sweep [run_file $folder linearity.dat] 1024]
        set values [dict get $sweep diff]
        set result [measure::linearity $values [measure::ideal_span 2.1 0.6]]
        incr count
        if {[dict get $result inl_lsb] > $worst} {
            set worst [dict get $result inl_lsb]
            set worstFolder $folder
            set worstValues $values
            set worstResult $result
        }
    }

    # write code, output, INL and DNL
    set lsb [dict get $worstResult lsb]
    set first [lindex $worstValues 0]
    set data [file join $scratch linearity.dat]
    set file [open $data w]
    set previous $first
    set code 0
    set inls {}
    set dnls {}
    foreach value $worstValues {
        set inl [expr {($value - $first) / $lsb - $code}]
        set dnl [expr {$code == 0 ? 0.0 : ($value - $previous) / $lsb - 1.0}]
        puts $file [format "%d %.9f %.6f %.6f" $code $value $inl $dnl]
        lappend inls $inl
        lappend dnls $dnl
        set previous $value
        incr code
    }
    close $file
    set inlStep [tic_step [tcl::mathfunc::min {*}$inls] [tcl::mathfunc::max {*}$inls]]
    set dnlStep [tic_step [tcl::mathfunc::min {*}$dnls] [tcl::mathfunc::max {*}$dnls]]

    set where [describe $worstFolder]
    set inlText [format "%.3f" [dict get $worstResult inl_lsb]]
    set dnlText [format "%.3f" [dict get $worstResult dnl_lsb]]
    set pngs {}
    lappend pngs [draw transfer [string map [list @DATA@ $data @WHERE@ $where @COUNT@ $count] {
set title "Transfer, @WHERE@ (largest |INL| of @COUNT@ linearity runs)"
set xlabel "code"
set ylabel "OUTP - OUTN (V)"
set xrange [0:1023]
set xtics 128
set grid
unset key
plot "@DATA@" using 1:2 with lines lw 1.5 lc rgb "#1f4e9a"
}]]
    lappend pngs [draw inl_dnl [string map [list @DATA@ $data @WHERE@ $where @COUNT@ $count \
        @INL@ $inlText @DNL@ $dnlText @INLSTEP@ $inlStep @DNLSTEP@ $dnlStep] {
set multiplot layout 2,1 title "INL and DNL, @WHERE@ (largest |INL| of @COUNT@ linearity runs)"
set xrange [0:1023]
set xtics 128
set grid
unset key
set ylabel "INL (LSB)"
set ytics @INLSTEP@
set format x ""
set style textbox opaque noborder
set label 1 "worst |INL| @INL@ LSB" at graph 0.02, graph 0.88 front boxed
plot "@DATA@" using 1:3 with lines lw 1 lc rgb "#1f4e9a"
set xlabel "code"
set format x "%g"
set ylabel "DNL (LSB)"
set ytics @DNLSTEP@
set label 1 "worst |DNL| @DNL@ LSB" at graph 0.02, graph 0.88 front boxed
plot "@DATA@" using 1:4 with impulses lw 1 lc rgb "#9a1f1f"
unset multiplot
}]]
    foreach png $pngs {
        puts "plots: [file tail $png] from $worstFolder (|INL| $inlText LSB, the largest of $count runs)"
    }
}

# Full-scale step 0 to 1023 with both rails
proc plots::settling {} {
    variable corner

    # measure every corner, or only the one asked for
    set worst -1.0
    set count 0
    foreach folder [run_folders settling] {
        if {$corner ne "" && [file tail $folder] ne $corner} continue
        incr count
        set path [run_file $folder settling.dat]
        set data [settle::read_wrdata $path {vdiff clk code vrefh vrefl}]
        set records [settle::measure $data]
        set settle 0.0
        set step {}
        foreach record $records {
            set settle [expr {max($settle, [dict get $record settle])}]
            if {[dict get $record from] == 0 && [dict get $record to] == 1023} {
                set step $record
            }
        }
        if {$step eq ""} {
            error "$path holds no step from code 0 to 1023"
        }
        if {$settle > $worst} {
            set worst $settle
            set worstFolder $folder
            set worstData $data
            set worstStep $step
            set worstPath $path
        }
    }
    if {$worst < 0} {
        error "no settling run at corner $corner"
    }

    # rails just before the edge, and the 1 LSB band about the final value
    set edge [dict get $worstStep edge]
    set time [dict get $worstData time]
    set before [expr {$edge - 2e-9}]
    set railHigh [settle::value_at $time [dict get $worstData vrefh] $before]
    set railLow [settle::value_at $time [dict get $worstData vrefl] $before]
    set final [dict get $worstStep final]
    set settleText [format "%.1f" [expr {1e9 * [dict get $worstStep settle]}]]

    # rail tics from the largest change in the plotted window
    set low 0.0
    set high 0.0
    foreach t $time vh [dict get $worstData vrefh] vl [dict get $worstData vrefl] {
        if {$t < $edge - 20e-9 || $t > $edge + 200e-9} continue
        foreach change [list [expr {1e3 * ($vh - $railHigh)}] [expr {1e3 * ($vl - $railLow)}]] {
            set low [expr {min($low, $change)}]
            set high [expr {max($high, $change)}]
        }
    }
    set railStep [tic_step $low $high]
    set why [expr {$corner eq "" ? "slowest of $count settling runs" : "corner asked for"}]

    set png [draw settling [string map [list @DATA@ $worstPath @EDGE@ $edge @WHERE@ [describe $worstFolder] \
        @WHY@ $why @HIGH@ $railHigh @LOW@ $railLow @FINAL@ $final @LSB@ $settle::lsb @SETTLE@ $settleText @RAILSTEP@ $railStep] {
set multiplot layout 3,1 title "Step from code 0 to 1023, @WHERE@ (@WHY@), 1 LSB in @SETTLE@ ns"
set xrange [-20:200]
set grid
set key top right
set format x ""
set ylabel "output (V)"
set ytics 1
plot "@DATA@" using (($1 - @EDGE@) * 1e9):2 with lines lw 1.5 lc rgb "#1f4e9a" notitle
set ylabel "error (LSB)"
set yrange [-4:4]
set ytics 2
plot "@DATA@" using (($1 - @EDGE@) * 1e9):(($2 - @FINAL@) / @LSB@) with lines lw 1.5 lc rgb "#1f4e9a" notitle, \
     1 with lines dt 2 lc rgb "#606060" title "+-1 LSB", \
     -1 with lines dt 2 lc rgb "#606060" notitle
set xlabel "time after the clock edge (ns)"
set format x "%g"
set ylabel "rail (mV)"
set autoscale y
set ytics @RAILSTEP@
plot "@DATA@" using (($7 - @EDGE@) * 1e9):(($8 - @HIGH@) * 1e3) with lines lw 1.5 lc rgb "#9a1f1f" title "VREFH", \
     "@DATA@" using (($9 - @EDGE@) * 1e9):(($10 - @LOW@) * 1e3) with lines lw 1.5 lc rgb "#1f7a3a" title "VREFL"
unset multiplot
}]]
    puts "plots: [file tail $png] from $worstFolder (0 to 1023 settles in $settleText ns)"
}

# Loop gain and phase of both buffers at codes 0 and 512
proc plots::loop {} {
    variable loopCorner
    variable runs
    run_folders reference_loop
    set folders {}
    foreach code {0 512} {
        set folder [file join $runs reference_loop ${loopCorner}_code_$code]
        if {![file isdirectory $folder]} {
            error "no reference_loop run at $loopCorner, code $code ($folder)"
        }
        set path [run_file $folder loop_gain.dat]
        read_columns $path {frequency gain_hi_db phase_hi_deg gain_lo_db phase_lo_deg} 50
        lappend folders $folder
        set data($code) $path
    }

    set png [draw loop_gain [string map [list @ZERO@ $data(0) @MID@ $data(512) @CORNER@ $loopCorner] {
set multiplot layout 2,1 title "Reference buffer loop gain, @CORNER@" noenhanced
set logscale x
set xrange [10:1e9]
set format x ""
set grid
set key top right
set ylabel "gain (dB)"
set yrange [-40:100]
plot "@ZERO@" using 1:2 with lines lw 1.5 lc rgb "#9a1f1f" title "VREFH, code 0", \
     "@MID@" using 1:2 with lines lw 1.5 dt 2 lc rgb "#9a1f1f" title "VREFH, code 512", \
     "@ZERO@" using 1:4 with lines lw 1.5 lc rgb "#1f4e9a" title "VREFL, code 0", \
     "@MID@" using 1:4 with lines lw 1.5 dt 2 lc rgb "#1f4e9a" title "VREFL, code 512"
set xlabel "frequency (Hz)"
set format x "10^{%L}"
set ylabel "phase (deg)"
set yrange [-270:0]
set ytics 45
set key bottom left
plot "@ZERO@" using 1:3 with lines lw 1.5 lc rgb "#9a1f1f" notitle, \
     "@MID@" using 1:3 with lines lw 1.5 dt 2 lc rgb "#9a1f1f" notitle, \
     "@ZERO@" using 1:5 with lines lw 1.5 lc rgb "#1f4e9a" notitle, \
     "@MID@" using 1:5 with lines lw 1.5 dt 2 lc rgb "#1f4e9a" notitle, \
     -180 with lines dt 3 lc rgb "#404040" notitle
unset multiplot
}]]
    puts "plots: [file tail $png] from [join $folders { and }]"
}

# Return the SFDR of a spectrum file (largest bin against the next largest)
proc plots::spectrum_sfdr {path} {
    set levels [lsort -real -decreasing [lmap row [read_columns $path {bin fraction level} 32] {lindex $row 2}]]
    return [expr {[lindex $levels 0] - [lindex $levels 1]}]
}

# SFDR spectrum at the worst corner, or the corner asked for
proc plots::spectrum {} {
    variable spectrumCorner
    set worst {}
    foreach folder [run_folders spectrum] {
        if {$spectrumCorner ne "" && [file tail $folder] ne $spectrumCorner} continue
        set path [run_file $folder spectrum_db.dat]
        set sfdr [spectrum_sfdr $path]
        if {$worst eq "" || $sfdr < $worst} {
            set worst $sfdr
            set worstFolder $folder
            set worstPath $path
        }
    }
    if {$worst eq ""} {
        error "no spectrum run at corner $spectrumCorner"
    }
    set sfdrText [format "%.1f" $worst]
    set why [expr {$spectrumCorner eq "" ? "lowest SFDR" : "corner asked for"}]

    set png [draw spectrum [string map [list @DATA@ $worstPath @WHERE@ [describe $worstFolder] \
        @WHY@ $why @SFDR@ $sfdrText] {
set title "Output spectrum, @WHERE@ (@WHY@), SFDR @SFDR@ dB"
set xlabel "frequency / sample rate"
set ylabel "level (dBFS)"
set xrange [0:0.5]
set yrange [-160:10]
set grid
unset key
plot "@DATA@" using 2:3 with lines lw 1 lc rgb "#1f4e9a"
}]]
    puts "plots: [file tail $png] from $worstFolder (SFDR $sfdrText dB)"
}

# Read the options
set chosen {}
for {set index 0} {$index < $argc} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        -runs { set plots::runs [file normalize [lindex $argv [incr index]]] }
        -out { set plots::out [file normalize [lindex $argv [incr index]]] }
        -corner { set plots::corner [lindex $argv [incr index]] }
        -loop-corner { set plots::loopCorner [lindex $argv [incr index]] }
        -spectrum-corner { set plots::spectrumCorner [lindex $argv [incr index]] }
        transfer - settling - loop - spectrum { lappend chosen $word }
        default {
            puts stderr "plots: unknown argument \"$word\""
            exit 2
        }
    }
}
if {[llength $chosen] == 0} {
    set chosen {transfer settling loop spectrum}
}

# Work from the project root; the folders given were made absolute above
cd $root

# Warn about run folders that signoff run did not finish (signoff sim writes no report)
if {![file exists [file join [file dirname $plots::runs] report.json]]} {
    puts "plots: note: no report.json beside $plots::runs, so these runs are single benches or an unfinished run"
}
file mkdir $plots::scratch $plots::out

# Draw each plot, and stop at the first that cannot be drawn
set names {transfer {transfer inl_dnl} settling settling loop loop_gain spectrum spectrum}
foreach plot $chosen {
    puts "plots: drawing $plot from $plots::runs"
    foreach name [dict get $names $plot] {
        file delete [file join $plots::scratch $name.png]
    }
    if {[catch {plots::$plot} message]} {
        puts stderr "plots: $plot: $message"
        puts stderr "plots: nothing was copied to $plots::out"
        exit 1
    }
}

# Copy the plots only when every one was drawn, so that no partial set lands in the output folder
foreach plot $chosen {
    foreach name [dict get $names $plot] {
        file copy -force [file join $plots::scratch $name.png] $plots::out
        puts "plots: wrote [file join $plots::out $name.png]"
    }
}
