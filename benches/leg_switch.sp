* leg switch resistance and gate charge

* references through small source resistance
vrefh refh_src 0 2.1
rrefh refh_src refh 1
vrefl refl_src 0 0.6
rrefl refl_src refl 1
vsup vdd 0 {vdd}

* pMOS on, leg through 2R to the low rail
vgp gate_p 0 0
xsw_p refh refl gate_p leg_p vdd 0 leg_switch
rleg_p leg_p sense_p 10k
vsense_p sense_p refl 0

* nMOS on, leg through 2R to the high rail
xsw_n refh refl vdd leg_n vdd 0 leg_switch
rleg_n leg_n sense_n 10k
vsense_n refh sense_n 0

* switch toggled through its gate wire, leg through 2R to mid-rail
vgate drive 0 pulse(0 {vdd} 2n 0.2n 0.2n 20n 40n)
rdrive drive gate_t 50
xwire gate_t gate_w gate_wire
xsw_t trefh trefl gate_w leg_t vdd 0 leg_switch
vtrefh refh trefh 0
vtrefl refl trefl 0
rleg_t leg_t mid 10k
vmid mid 0 1.35

.subckt gate_wire a y
rw a y 15
cw y 0 12f
.ends gate_wire

.control
set num_threads=1
option method=gear

* resistance at the operating point
op
let ron_p_ohm = (v(refh) - v(leg_p)) / i(vsense_p)
let ron_n_ohm = (v(leg_n) - v(refl)) / i(vsense_n)
echo "ron_p_ohm = $&ron_p_ohm"
echo "ron_n_ohm = $&ron_n_ohm"

* clear the measures, since a failed one keeps its old value
tran 5p 42n
foreach name t_gate_r t_gate_f
  let $name = 0
end

* check that both gate edges arrived
meas tran t_gate_r when v(gate_w)=0.9*v(vdd) rise=1
meas tran t_gate_f when v(gate_w)=0.1*v(vdd) fall=1
if (t_gate_r <= 0) or (t_gate_f <= 0)
  echo "error: a gate edge was not found"
  quit 1
end

* gate charge of the rising edge
meas tran q_gate integ i(vgate) from=1.9n to=12n
let qgate_pc = -q_gate * 1e12
echo "qgate_pc = $&qgate_pc"

* rail charge of each edge beyond the steady leg current, positive out of the rail
meas tran q_h_r integ i(vtrefh) from=1.9n to=12n
meas tran q_l_r integ i(vtrefl) from=1.9n to=12n
meas tran q_h_f integ i(vtrefh) from=22.1n to=32.2n
meas tran q_l_f integ i(vtrefl) from=22.1n to=32.2n
meas tran i_h_r find i(vtrefh) at=12n
meas tran i_l_r find i(vtrefl) at=12n
meas tran i_h_f find i(vtrefh) at=32.2n
meas tran i_l_f find i(vtrefl) at=32.2n
let qrefh_rise_pc = (q_h_r - i_h_r * 10.1n) * 1e12
let qrefl_rise_pc = (q_l_r - i_l_r * 10.1n) * 1e12
let qrefh_fall_pc = (q_h_f - i_h_f * 10.1n) * 1e12
let qrefl_fall_pc = (q_l_f - i_l_f * 10.1n) * 1e12
echo "qrefh_rise_pc = $&qrefh_rise_pc"
echo "qrefl_rise_pc = $&qrefl_rise_pc"
echo "qrefh_fall_pc = $&qrefh_fall_pc"
echo "qrefl_fall_pc = $&qrefl_fall_pc"
.endc
.end
