#!/usr/bin/env tclsh
# Device voltages against the model cards' limits

set root [file dirname [file dirname [file normalize [info script]]]]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "soa: $name is not set; run this through signoff"
        exit 2
    }
}
set folder $env(SIGNOFF_DIR)

# Stop with a message and no figure
proc fail {message} {
    puts stderr "soa: $message"
    exit 1
}

# Return the block of a flat device path, from the instance names of cells/possum_ladder.sp
proc block_of {path} {
    foreach {pattern block} {
        *.xls_*       level_shifter
        *.xsw*        leg_switch
        *.xbufh.*     vref_hi_buffer
        *.xbufl.*     vref_lo_buffer
        *.xbias.*     bias_tree
        *.xlogic.*    logic_front
        xsoa_probe*   probe
    } {
        if {[string match $pattern $path]} {
            return $block
        }
    }
    return other
}

# Take the settling deck without its title, with its paths made absolute
set file [open [file join $root benches settling.sp] r]
set bench [split [read $file] \n]
close $file
set body [join [lrange $bench 1 end] \n]
set data [file join $folder settling.dat]
if {![regexp {wrdata settling\.dat} $body]} {
    fail "benches/settling.sp no longer writes settling.dat"
}

# Save every node of one level shifter as well, so that the solution's own swing can be
# set beside the reports, which come from Newton iterates
set nodes {
    v(t1) v(xdut.xcore.xls_t1.inb) v(xdut.xcore.xls_t1.x) v(xdut.xcore.xls_t1.xb)
    v(xdut.xcore.xls_t1.x_cas) v(xdut.xcore.xls_t1.xb_cas)
    v(xdut.xcore.xls_t1.g_1) v(xdut.xcore.xls_t1.g_2) v(xdut.xcore.g_t1)
    v(xdut.xcore.xls_t1.gb_1) v(xdut.xcore.xls_t1.gb_2) v(xdut.xcore.gb_t1)
}
set swing {
* swing of the shifter's nodes in the solution
let shifter_top = vecmax(v(xdut.xcore.g_t1))
let shifter_bottom = vecmin(v(xdut.xcore.g_t1))
foreach node NODES
  let top = vecmax($node)
  let bottom = vecmin($node)
  echo "swing $node $&bottom $&top"
  if top > shifter_top
    let shifter_top = top
  end
  if bottom < shifter_bottom
    let shifter_bottom = bottom
  end
end
echo "shifter_top_v = $&shifter_top"
echo "shifter_bottom_v = $&shifter_bottom"
wrdata settling.dat}
set nodes [join $nodes]
set swing [string map [list NODES $nodes] $swing]
set paths [list \$ROOT $root \$PDK_ROOT $env(PDK_ROOT)]
if {![regexp {save v\(outp\)} $body]} {
    fail "benches/settling.sp no longer saves v(outp)"
}
set body [string map [list "save v(outp)" "save $nodes v(outp)" "wrdata settling.dat" $swing] $body]
set body [string map [concat $paths [list "wrdata settling.dat" "wrdata $data"]] $body]

# Copy the bench's own includes into the run folder with their paths made absolute
# The logic front end names its Icarus image under $ROOT, which only signoff's decks expand.
foreach {line include} [regexp -all -inline -line {^\.include\s+(benches/\S+)$} $body] {
    set file [open [file join $root $include] r]
    set text [string map $paths [read $file]]
    close $file
    set copy [file join $folder [file tail $include]]
    set file [open $copy w]
    puts -nonewline $file $text
    close $file
    set body [string map [list $line ".include \"$copy\""] $body]
}

# Write the deck with the kit's check switched on
# The probe is one hv nMOS held at 3.6 V drain-source, so a run in which the switch did not
# take effect reports nothing for it and fails.
set deck [file join $folder soa.sp]
set file [open $deck w]
puts $file "* possum-ladder settling with the safe operating area check"
puts $file ".include \"$env(SIGNOFF_HEADER)\""
puts $file ".include \"$env(SIGNOFF_NETLIST)\""
puts $file ".param SWSOA=1"
puts $file "vsoa_probe soa_probe 0 3.6"
puts $file "xsoa_probe soa_probe 0 0 0 sg13_hv_nmos w=1u l=0.45u ng=1"
puts $file $body
close $file

# Run it, keeping the worst reported voltage of each device and limit
# The model reports at every evaluation, millions of lines a run, so awk keeps the worst of
# each device and limit and passes the rest of the output to soa.log. The reports of the
# operating point come from the iterates of its search, hundreds of volts off at times, so
# only those after the initial transient solution count. A transient report is still taken
# at a Newton iterate, so each figure is an upper bound on the solution's own voltage.
set filter {
    /^Initial Transient Solution/ { transient = 1 }
    /^OSDI\(debug\) n\..*: PSP103VA: .* has exceeded / {
        if (!transient) {
            skipped++
            next
        }
        device = $2
        sub(/^n\./, "", device)
        sub(/\.n[^.]*:$/, "", device)
        split($4, reported, "=")
        split($7, allowed, "=")
        value = reported[2] + 0
        if (value < 0) value = -value
        key = device " " reported[1]
        if (!(key in worst) || value > worst[key]) worst[key] = value
        limit[key] = allowed[2]
        reports++
        next
    }
    { print > logfile }
    END {
        for (key in worst) print "over", key, worst[key], limit[key]
        print "reports", reports + 0, skipped + 0
    }
}
file delete -force $data
puts "soa: simulating the settling sequence with SWSOA=1"
set start [clock seconds]
set channel [open |[list ngspice -b $deck |& awk -v logfile=[file join $folder soa.log] $filter] r]
set reports ""
set skipped ""
set worst {}
set limits {}
while {[gets $channel line] >= 0} {
    switch -- [lindex $line 0] {
        over {
            lassign $line - device quantity value limit
            dict set worst [list $device $quantity] $value
            dict set limits [list $device $quantity] $limit
        }
        reports {
            lassign $line - reports skipped
        }
        default {
            fail "cannot read the filter's line \"$line\""
        }
    }
}
if {[catch {close $channel} message]} {
    fail "ngspice failed: $message (see soa.log)"
}
puts "soa: simulation took [expr {[clock seconds] - $start}] s, $reports reports in the transient, $skipped from the operating point search left out"

# Check that the run reached its end and that the check was on
if {![file readable $data]} {
    fail "the transient wrote no settling.dat (see soa.log)"
}
set file [open $data r]
set lines [llength [split [string trim [read $file]] \n]]
close $file
if {$lines < 100} {
    fail "settling.dat holds $lines lines, the transient did not finish"
}
set file [open [file join $folder soa.log] r]
set log [read $file]
close $file
if {[regexp -line {^.*(Unable to open|mismatched XSPICE/co-simulator).*$} $log problem]} {
    fail "the logic did not load: $problem"
}
if {[catch {exec tclsh [file join $root scripts settle.tcl] $data 2>@1} message]} {
    fail "the output did not follow the codes: $message"
}
puts "soa: the output followed the settling sequence"
foreach name {shifter_top_v shifter_bottom_v} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
        fail "the run printed no $name"
    }
    set solution($name) $value
}
if {$reports eq "" || $reports == 0 || ![dict exists $worst [list xsoa_probe Vds]]} {
    fail "the probe device was not reported, so the check did not run"
}

# Group the devices by block and device name, worst over the instances
set groups {}
set instances {}
dict for {key value} $worst {
    lassign $key device quantity
    set block [block_of $device]
    if {$block eq "probe"} continue
    set group [list $block [lindex [split $device .] end] $quantity [dict get $limits $key]]
    dict set instances $group $device 1
    if {![dict exists $groups $group] || $value > [dict get $groups $group]} {
        dict set groups $group $value
    }
}

# Print the table, one line for each block, device and limit
set table [open [file join $folder soa.txt] w]
puts $table [format "%-16s %-10s %-9s %9s %8s %8s" block device quantity instances worst_v limit_v]
foreach group [lsort [dict keys $groups]] {
    lassign $group block name quantity limit
    puts $table [format "%-16s %-10s %-9s %9d %8.3f %8.3f" $block $name $quantity \
        [dict size [dict get $instances $group]] [dict get $groups $group] $limit]
}
close $table
set file [open [file join $folder soa.txt] r]
puts -nonewline [read $file]
close $file

# Print the figures
set devices [lsort -unique [lmap key [dict keys $worst] {
    expr {[block_of [lindex $key 0]] eq "probe" ? [continue] : [lindex $key 0]}
}]]
puts "devices_over = [llength $devices]"
foreach name {shifter_top_v shifter_bottom_v} {
    puts [format "%s = %.3f" $name $solution($name)]
}
foreach quantity {Vgs Vgd Vgb Vds Vdb Vsb} {
    set values [lmap {key value} $worst {
        expr {[lindex $key 1] eq $quantity && [block_of [lindex $key 0]] ne "probe" ? $value : [continue]}
    }]
    if {[llength $values]} {
        puts [format "worst_%s_v = %.3f" [string tolower $quantity] [tcl::mathfunc::max {*}$values]]
    }
}
