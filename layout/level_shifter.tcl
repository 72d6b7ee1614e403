# level_shifter layout

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout mos_row.tcl]

set output [file join $root build layout level_shifter.gds]

# Read the devices from the schematic
lassign [mosrow::read_schematic [file join $root cells level_shifter.sp]] devices ports
puts "level_shifter: [dict size $devices] devices, ports $ports"

# Order the row from gb's buffer through the latch to g's buffer, so that each net stays short
# Each cascode sits beside its pull-down, so that their shared node crosses the row in the
# gap between them. The VDDL well of the input inverter has an nMOS on each side, whose guard
# rings tie the substrate between it and the VDD wells, more than 1.8 um away.
set order {
    xgb3_p xgb3_n xgb2_p xgb2_n xgb1_p xgb1_n xpu_xb xcas_xb xpd_xb
    xinv_n xinv_p xpd_x
    xcas_x xpu_x xg1_n xg1_p xg2_n xg2_p xg3_n xg3_p
}
if {[lsort $order] ne [lsort [dict keys $devices]]} {
    error "level_shifter: the row does not hold exactly the schematic's devices"
}

# Label the ports and the inner nets that benches hold by name
set labels [concat $ports {inb x xb x_cas xb_cas g_1 g_2 gb_1 gb_2}]
# The supplies carry the output stages' switching current along the whole row, so they get
# wide tracks with a via column at every source stripe
lassign [mosrow::draw level_shifter $devices $order $labels 0.25 risers {vdd 2.0 vss 2.0 vddl 1.0}] width top bottom

# Write the GDS
file mkdir [file dirname $output]
select top cell
puts "level_shifter: bounding box [box values]"
gds write $output
puts "level_shifter: wrote $output"
quit -noprompt
