possum-ladder reference rail step
.include cells/possum_ladder.sp
.include benches/stimulus.inc

.param code=0

* supplies
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd_logic}

* references, bias and output loads
xboard vrefh_in vrefl_in ibias outp outn vdd 0 dac_board

* register bits held at the levels of {code}, 100 ohm each
.param seg={floor(code/64)}
.param fine={code-64*floor(code/64)}
.func seg_on(j) {vdd_logic*min(max(seg-j+1, 0), 1)}
.func fine_bit(i) {vdd_logic*(floor(fine/2**i)-2*floor(fine/2**(i+1)))}
vt1  dt1  0 {seg_on(1)}
vt2  dt2  0 {seg_on(2)}
vt3  dt3  0 {seg_on(3)}
vt4  dt4  0 {seg_on(4)}
vt5  dt5  0 {seg_on(5)}
vt6  dt6  0 {seg_on(6)}
vt7  dt7  0 {seg_on(7)}
vt8  dt8  0 {seg_on(8)}
vt9  dt9  0 {seg_on(9)}
vt10 dt10 0 {seg_on(10)}
vt11 dt11 0 {seg_on(11)}
vt12 dt12 0 {seg_on(12)}
vt13 dt13 0 {seg_on(13)}
vt14 dt14 0 {seg_on(14)}
vt15 dt15 0 {seg_on(15)}
vb0  db0  0 {fine_bit(0)}
vb1  db1  0 {fine_bit(1)}
vb2  db2  0 {fine_bit(2)}
vb3  db3  0 {fine_bit(3)}
vb4  db4  0 {fine_bit(4)}
vb5  db5  0 {fine_bit(5)}
rt1  dt1  t1  100
rt2  dt2  t2  100
rt3  dt3  t3  100
rt4  dt4  t4  100
rt5  dt5  t5  100
rt6  dt6  t6  100
rt7  dt7  t7  100
rt8  dt8  t8  100
rt9  dt9  t9  100
rt10 dt10 t10 100
rt11 dt11 t11 100
rt12 dt12 t12 100
rt13 dt13 t13 100
rt14 dt14 t14 100
rt15 dt15 t15 100
rb0  db0  b0  100
rb1  db1  b1  100
rb2  db2  b2  100
rb3  db3  b3  100
rb4  db4  b4  100
rb5  db5  b5  100

* DAC core, its follower wires closed below
xdut vdd 0 vddl ibias vrefh_in vrefl_in outp outn
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4 b5
+ fbh fbl vrefh vrefl possum_core

* sense wires closed, as in possum_ladder
rwfbh vrefh fbh 10
cwfbh fbh 0 20f
rwfbl vrefl fbl 10
cwfbl fbl 0 20f

* Draw 8 pC from VREFH and push 8 pC into VREFL over 4 ns, starting at 200 ns.
* This is the charge that a full-scale step moves through each rail.
.param qstep=8p tstep=4n
istph vrefh 0 dc 0 pwl(0 0 200n 0 {200n+tstep/4} {qstep/(0.75*tstep)} {200n+tstep*0.75} {qstep/(0.75*tstep)} {200n+tstep} 0)
istpl 0 vrefl dc 0 pwl(0 0 200n 0 {200n+tstep/4} {qstep/(0.75*tstep)} {200n+tstep*0.75} {qstep/(0.75*tstep)} {200n+tstep} 0)

.options method=gear

* Help the operating point at slow_cold. Without these, gmin and source stepping
* fail on the array's resistor nodes and ngspice falls back to a transient
* operating point that does not finish.
.nodeset v(vrefh)=2.1 v(vrefl)=0.6 v(fbh)=2.1 v(fbl)=0.6
.option rshunt=1e10
* Start the operating point from the levels of {code}
.param start_code={code}
.include benches/start_core.inc

.control
set num_threads=1
save v(vrefh) v(vrefl)

* rest level, dip, error at 100 ns and time back within 0.7 mV
tran 0.1n 320n 0 0.2n
meas tran hi_rest avg v(vrefh) from=150n to=200n
meas tran lo_rest avg v(vrefl) from=150n to=200n
meas tran hi_min min v(vrefh) from=200n to=320n
meas tran lo_max max v(vrefl) from=200n to=320n
meas tran hi_100 find v(vrefh) at=300n
meas tran lo_100 find v(vrefl) at=300n
let hi_error = abs(v(vrefh)-hi_rest)
let lo_error = abs(v(vrefl)-lo_rest)
meas tran hi_settled when hi_error=0.7m cross=last
meas tran lo_settled when lo_error=0.7m cross=last
let settle_hi = (hi_settled-200n)*1e9
let settle_lo = (lo_settled-200n)*1e9
let dip_hi = (hi_rest-hi_min)*1e3
let dip_lo = (lo_max-lo_rest)*1e3
let err_hi = abs(hi_100-hi_rest)*1e3
let err_lo = abs(lo_100-lo_rest)*1e3
echo "rail_dip_hi_mv = $&dip_hi"
echo "rail_dip_lo_mv = $&dip_lo"
echo "rail_error_hi_mv = $&err_hi"
echo "rail_error_lo_mv = $&err_lo"
echo "rail_settle_hi_ns = $&settle_hi"
echo "rail_settle_lo_ns = $&settle_lo"
.endc
.end
