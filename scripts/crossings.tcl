#!/usr/bin/env tclsh
# Block and DAC benches at the crossing corners

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set folder build/crossings
set slots 2

# Take the number of runs side by side from -j
if {[lindex $argv 0] eq "-j"} {
    set slots [lindex $argv 1]
    if {![string is integer -strict $slots] || $slots < 1} {
        puts stderr "crossings: usage: tclsh scripts/crossings.tcl ?-j runs? ?bench? ?corner?"
        exit 2
    }
    set argv [lrange $argv 2 end]
}

# corner name, process, VDD, temperature, resistors, capacitors, VDDL
set corners {
    ff_2v7_125c       ff 2.7 125 {}  {}  1.32
    ff_3v6_m40c       ff 3.6 -40 {}  {}  1.32
    ss_3v6_m40c_1v08  ss 3.6 -40 {}  {}  1.08
    ss_rc_bcs         ss 3.3 27  bcs bcs 1.2
    ff_rc_wcs         ff 3.3 27  wcs wcs 1.32
    ff_2v7_m40c_1v08  ff 2.7 -40 {}  {}  1.08
    sf_2v7_125c_1v08  sf 2.7 125 {}  {}  1.08
    fs_2v7_125c_1v08  fs 2.7 125 {}  {}  1.08
}

# The block benches run at the first five crossings on the schematics. The DAC benches run
# with the drawn array, switches and shifters extracted, as in CI, at the crossings that pull
# the level shifters and the supplies apart.
set blockCorners {ff_2v7_125c ff_3v6_m40c ss_3v6_m40c_1v08 ss_rc_bcs ff_rc_wcs}
set dacCorners {ff_2v7_m40c_1v08 sf_2v7_125c_1v08 fs_2v7_125c_1v08 ss_3v6_m40c_1v08}

# bench name, configuration, deck, parameter settings (one run each), post script
set benches {
    level_shifter  crossings benches/level_shifter.sp  {{}}              {tclsh scripts/fallbacks.tcl}
    leg_switch     crossings benches/leg_switch.sp     {{}}              {tclsh scripts/fallbacks.tcl -analyses 2}
    buffer_step    crossings benches/buffer_step.sp    {{}}              {tclsh scripts/fallbacks.tcl}
    reference_loop crossings benches/reference_loop.sp {code=0 code=512} {tclsh scripts/fallbacks.tcl -analyses 5}
    array          crossings benches/array.sp          {{}}              {tclsh scripts/linearity.tcl -points 1024 -fallbacks 0 array.dat}
    settling       dac       benches/settling.sp       {{}}              {tclsh scripts/fallbacks.tcl && tclsh scripts/settle.tcl settling.dat}
    startup        dac       benches/startup.sp        {{}}              {tclsh scripts/fallbacks.tcl && tclsh scripts/startup.tcl startup.dat}
    whole          dac       benches/whole.sp          {{}}              {tclsh scripts/fallbacks.tcl && tclsh scripts/whole.tcl whole.dat 1.05e-6}
}

# Write one configuration: the schematic leaves (crossings) or the drawn ones (dac)
proc write_config {kind} {
    global folder corners benches
    set config $folder/$kind.toml
    set channel [open $config w]
    puts $channel "# crossing corners, written by scripts/crossings.tcl"
    puts $channel "kind = \"models\""
    puts $channel "kit = \"ihp-sg13g2\""
    puts $channel ""
    puts $channel "\[models\]"
    puts $channel "no_liberty = \"block and DAC benches at the crossing corners, run once outside CI\""
    puts $channel ""
    puts $channel "\[library\]"
    puts $channel "cells = \[\"level_shifter\", \"leg_switch\", \"rdac_array\", \"vref_hi_buffer\", \"vref_lo_buffer\", \"bias_tree\"\]"
    puts $channel "schematic = \"cells/{cell}.sp\""
    if {$kind eq "dac"} {
        puts $channel ""
        puts $channel "\[\[cell\]\]"
        puts $channel "name = \"rdac_array\""
        puts $channel "layout = \"build/layout/rdac_array.gds\""
        foreach cell {leg_switch level_shifter} {
            puts $channel ""
            puts $channel "\[\[cell\]\]"
            puts $channel "name = \"$cell\""
            puts $channel "layout = \"build/layout/$cell.gds\""
            puts $channel "extracted = \"build/merged/$cell.spice\""
        }
    }
    puts $channel ""
    puts $channel "\[spice\]"
    puts $channel "options = \"reltol=1e-4\""
    foreach {name process vdd temp res cap vddl} $corners {
        puts $channel ""
        puts $channel "\[\[corner\]\]"
        puts $channel "name = \"$name\""
        puts $channel "process = \"$process\""
        puts $channel "vdd = $vdd"
        puts $channel "temp = $temp"
        if {$res ne ""} { puts $channel "res = \"$res\"" }
        if {$cap ne ""} { puts $channel "cap = \"$cap\"" }
        puts $channel "params = { vdd_logic = $vddl }"
    }
    foreach {bench benchConfig deck settings post} $benches {
        if {$benchConfig ne $kind} continue
        puts $channel ""
        puts $channel "\[\[bench\]\]"
        puts $channel "name = \"$bench\""
        puts $channel "deck = \"$deck\""
        puts $channel "post = \"$post\""
    }
    close $channel
    puts "crossings: wrote $config"
    if {[catch {exec signoff validate $config 2>@1} message]} {
        puts stderr "crossings: $message"
        exit 1
    }
}

# Write both configurations
file mkdir $folder
write_config crossings
write_config dac

# List the runs, or only those of the bench and corner given
lassign $argv only_bench only_corner
set queue {}
foreach {bench benchConfig deck settings post} $benches {
    if {$only_bench ne "" && $bench ne $only_bench} continue
    set benchCorners [expr {$benchConfig eq "dac" ? $dacCorners : $blockCorners}]
    foreach setting $settings {
        foreach corner $benchCorners {
            if {$only_corner ne "" && $corner ne $only_corner} continue
            set label $bench
            if {$setting ne ""} { append label _[string map {= ""} $setting] }
            lappend queue [list $bench $setting $corner ${label}_$corner $folder/$benchConfig.toml]
        }
    }
}
set total [llength $queue]
if {$total == 0} {
    puts stderr "crossings: no run of bench \"$only_bench\" at crossing \"$only_corner\""
    exit 1
}
set done 0
set running 0
set failed {}
set figures {}

# Start the next run in a free slot
proc start_next {} {
    global queue running folder
    while {$running < $::slots && [llength $queue] > 0} {
        set queue [lassign $queue run]
        lassign $run bench setting corner label config
        set command [list signoff sim $config $bench --corner $corner -j 1 --out $folder/runs/$label]
        if {$setting ne ""} { lappend command --at $setting }
        set pipe [open "|$command 2>@1" r]
        fconfigure $pipe -blocking 0
        set ::output($pipe) ""
        fileevent $pipe readable [list collect $pipe $run]
        incr running
        puts "crossings: started $label"
    }
}

# Gather a run's output, then save its figures
proc collect {pipe run} {
    global running done total failed figures folder
    append ::output($pipe) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    set text $::output($pipe)
    unset ::output($pipe)
    lassign $run bench setting corner label

    file mkdir $folder/logs
    set log [open $folder/logs/$label.log w]
    puts -nonewline $log $text
    close $log

    # figures from the summary line, rails from the deck's own print
    set found 0
    foreach line [split $text \n] {
        if {[regexp "^$bench $corner\[^:\]*: (.*)$" $line -> list]} {
            foreach pair [split $list ,] {
                if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
                    lappend figures [list $bench $setting $corner $name $value]
                    incr found
                }
            }
        }
    }
    foreach path [glob -nocomplain $folder/runs/$label/spec/$bench/*/run.log] {
        set channel [open $path r]
        foreach line [split [read $channel] \n] {
            if {[regexp {^v\((\w+)\) = (\S+)$} $line -> node value]} {
                lappend figures [list $bench $setting $corner v_$node $value]
            }
        }
        close $channel
    }

    incr running -1
    incr done
    if {$status || $found == 0} {
        lappend failed $label
        puts "crossings: $label failed ($done of $total), see $folder/logs/$label.log"
    } else {
        puts "crossings: $label done, $found figures ($done of $total)"
    }
    start_next
    if {$running == 0} { set ::finished 1 }
}

# Record the commit and start time of the run
set channel [open $folder/run.txt w]
puts $channel "commit [exec git rev-parse --short HEAD]"
puts $channel "modified [expr {[exec git status --porcelain --untracked-files=no] ne {}}]"
puts $channel "start [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]"
close $channel

# Run everything, a few at once
start_next
vwait finished

# Save the figures
set channel [open $folder/figures.csv w]
puts $channel "bench,setting,corner,figure,value"
foreach row $figures {
    puts $channel [join $row ,]
}
close $channel
puts "crossings: wrote $folder/figures.csv"

if {[llength $failed] > 0} {
    puts stderr "crossings: failed runs: [join $failed {, }]"
    exit 1
}
