* level shifter transient
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies through small source resistance
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vsupl vddl_src 0 {vdd_logic}
rsupl vddl_src vddl 0.5

* references for the loads
vrefh refh_src 0 2.1
rrefh refh_src refh 2
vrefl refl_src 0 0.6
rrefl refl_src refl 2

* logic input through a kit buffer on VDDL
vpat pat_src 0 pulse(0 {vdd_logic} 5n 0.2n 0.2n 20n 60n)
rpat pat_src pat 100
xbuf in pat vddl 0 sg13g2_buf_1

* device under test
xdut in g gb vdd vddl 0 level_shifter

* loads, one switch gate on each output through its wire
.subckt gate_wire a y
rw a y 15
cw y 0 12f
.ends gate_wire
xwire_g g gate_n gate_wire
xwire_gb gb gate_p gate_wire
xsw_n refh refl gate_n leg_n vdd 0 leg_switch
xsw_p refh refl gate_p leg_p vdd 0 leg_switch
rleg_n leg_n mid 10k
rleg_p leg_p mid 10k
vmid mid 0 1.35

.control
set num_threads=1
option method=gear
tran 5p 50n

* read the supplies
let vl = v(vddl_src)[0]
let vh = v(vdd_src)[0]

* clear the measures, since a failed one keeps its old value
foreach name t_in_r t_in_f t_g_r t_gb_f t_g_f t_gb_r t_g_r90 t_gb_f10 t_g_f10 t_gb_r90 e_g_r e_g_f e_gb_r e_gb_f
  let $name = 0
end

* logic input crossings
meas tran t_in_r when v(in)=0.5*vl rise=1
meas tran t_in_f when v(in)=0.5*vl fall=1

* output crossings at the switch gates
meas tran t_g_r when v(gate_n)=0.5*vh rise=1
meas tran t_gb_f when v(gate_p)=0.5*vh fall=1
meas tran t_g_f when v(gate_n)=0.5*vh fall=1
meas tran t_gb_r when v(gate_p)=0.5*vh rise=1
meas tran t_g_r90 when v(gate_n)=0.9*vh rise=1
meas tran t_gb_f10 when v(gate_p)=0.1*vh fall=1
meas tran t_g_f10 when v(gate_n)=0.1*vh fall=1
meas tran t_gb_r90 when v(gate_p)=0.9*vh rise=1

* output edges, 10 to 90 %
meas tran e_g_r trig v(gate_n) val=0.1*vh rise=1 targ v(gate_n) val=0.9*vh rise=1
meas tran e_g_f trig v(gate_n) val=0.9*vh fall=1 targ v(gate_n) val=0.1*vh fall=1
meas tran e_gb_r trig v(gate_p) val=0.1*vh rise=1 targ v(gate_p) val=0.9*vh rise=1
meas tran e_gb_f trig v(gate_p) val=0.9*vh fall=1 targ v(gate_p) val=0.1*vh fall=1

* supply charge per transition, static current in each state
meas tran q_vdd_r integ i(vsup) from=4.5n to=20n
meas tran q_vdd_f integ i(vsup) from=24.5n to=40n
meas tran q_vddl_r integ i(vsupl) from=4.5n to=20n
meas tran q_vddl_f integ i(vsupl) from=24.5n to=40n
meas tran i_high avg i(vsup) from=18n to=20n
meas tran i_low avg i(vsup) from=45n to=50n

* stop if any event was missed
let events = vector(14)
let events[0] = t_in_r
let events[1] = t_in_f
let events[2] = t_g_r
let events[3] = t_gb_f
let events[4] = t_g_f
let events[5] = t_gb_r
let events[6] = t_g_r90
let events[7] = t_gb_f10
let events[8] = t_g_f10
let events[9] = t_gb_r90
let events[10] = e_g_r
let events[11] = e_g_f
let events[12] = e_gb_r
let events[13] = e_gb_f
if vecmin(events) <= 0
  echo "error: an output edge was not found"
  quit 1
end

let rise = vector(2)
let rise[0] = t_g_r - t_in_r
let rise[1] = t_gb_f - t_in_r
let fall = vector(2)
let fall[0] = t_g_f - t_in_f
let fall[1] = t_gb_r - t_in_f
let reach = vector(4)
let reach[0] = t_g_r90 - t_in_r
let reach[1] = t_gb_f10 - t_in_r
let reach[2] = t_g_f10 - t_in_f
let reach[3] = t_gb_r90 - t_in_f
let edges = vector(4)
let edges[0] = e_g_r
let edges[1] = e_g_f
let edges[2] = e_gb_r
let edges[3] = e_gb_f
let static = vector(2)
let static[0] = abs(i_high)
let static[1] = abs(i_low)
let delay_rise_ns = vecmax(rise) * 1e9
let delay_fall_ns = vecmax(fall) * 1e9
let reach_ns = vecmax(reach) * 1e9
let edge_ns = vecmax(edges) * 1e9
let qvdd_rise_pc = -q_vdd_r * 1e12
let qvdd_fall_pc = -q_vdd_f * 1e12
let qvddl_rise_pc = -q_vddl_r * 1e12
let qvddl_fall_pc = -q_vddl_f * 1e12
let idd_static_na = vecmax(static) * 1e9

* latch node swing over the whole run
let lows = vector(2)
let lows[0] = vecmin(v(xdut.x))
let lows[1] = vecmin(v(xdut.xb))
let highs = vector(2)
let highs[0] = vecmax(v(xdut.x))
let highs[1] = vecmax(v(xdut.xb))
let latch_min_v = vecmin(lows)
let latch_max_v = vecmax(highs)
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "reach_ns = $&reach_ns"
echo "edge_ns = $&edge_ns"
echo "qvdd_rise_pc = $&qvdd_rise_pc"
echo "qvdd_fall_pc = $&qvdd_fall_pc"
echo "qvddl_rise_pc = $&qvddl_rise_pc"
echo "qvddl_fall_pc = $&qvddl_fall_pc"
echo "idd_static_na = $&idd_static_na"
echo "latch_min_v = $&latch_min_v"
echo "latch_max_v = $&latch_max_v"
.endc
.end
