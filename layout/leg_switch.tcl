# leg_switch layout

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout mos_row.tcl]

set output [file join $root build layout leg_switch.gds]

# Read the devices from the schematic
lassign [mosrow::read_schematic [file join $root cells leg_switch.sp]] devices ports
puts "leg_switch: [dict size $devices] devices, ports $ports"

# Draw the pMOS and nMOS side by side on drain and source plates, with 1 um tracks
lassign [mosrow::draw leg_switch $devices {xmp xmn} $ports 1.0 plates] width top bottom

# Write the GDS
file mkdir [file dirname $output]
select top cell
puts "leg_switch: bounding box [box values]"
gds write $output
puts "leg_switch: wrote $output"
quit -noprompt
