possum-ladder reference buffer loop gain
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

* DAC with both follower wires open
xdut vdd 0 vddl ibias vrefh_in vrefl_in outp outn
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4 b5
+ fbh fbl vrefh vrefl possum_core

* Break each sense wire at the rail end. A series source and a shunt current
* source there give the loop gain by Tian's method, which stays exact although
* the wide input pair loads the sense wire with a few pF.
vbrkh senseh vrefh dc 0 ac 0
ibrkh 0 vrefh dc 0 ac 0
rwfbh senseh fbh 10
cwfbh fbh 0 20f
vbrkl sensel vrefl dc 0 ac 0
ibrkl 0 vrefl dc 0 ac 0
rwfbl sensel fbl 10
cwfbl fbl 0 20f

* Help the operating point at slow_cold. Without these, gmin and source stepping
* fail on the array's resistor nodes and ngspice falls back to a transient
* operating point that does not finish.
.nodeset v(vrefh)=2.1 v(vrefl)=0.6 v(fbh)=2.1 v(fbl)=0.6
.option rshunt=1e10
* Start the operating point from the levels of {code}
.param start_code={code}
.include benches/start_core.inc

* KLU takes the run from 57 s to 32 s at tt, with the figures the same to 0.02 %
.option klu

.control
set num_threads=1
op
print v(vrefh) v(vrefl) v(outp) v(outn)

* high buffer, voltage then current injection; the voltage run is plot ac1
alter @vbrkh[acmag] = 1
ac dec 50 1 1g
let tv = -v(vrefh)/v(senseh)
alter @vbrkh[acmag] = 0
alter @ibrkh[acmag] = 1
ac dec 50 1 1g
let iy = -i(vbrkh)
let ti = (1-iy)/iy
let tloop = ({ac1}.tv*ti-1)/({ac1}.tv+ti+2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac ugf_hi when tdb=0 fall=1
meas ac phase_hi find tph at=ugf_hi
let pm_hi = 180+phase_hi
let ugf_hi_mhz = ugf_hi/1e6
let lg_hi = tdb[0]
let rcl_hi = mag(v(vrefh)[0])
set hi_figures = ( $&pm_hi $&ugf_hi_mhz $&lg_hi $&rcl_hi )
alter @ibrkh[acmag] = 0

* low buffer, voltage then current injection; the voltage run is plot ac3
alter @vbrkl[acmag] = 1
ac dec 50 1 1g
let tv = -v(vrefl)/v(sensel)
alter @vbrkl[acmag] = 0
alter @ibrkl[acmag] = 1
ac dec 50 1 1g
let iy = -i(vbrkl)
let ti = (1-iy)/iy
let tloop = ({ac3}.tv*ti-1)/({ac3}.tv+ti+2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac ugf_lo when tdb=0 fall=1
meas ac phase_lo find tph at=ugf_lo
let pm_lo = 180+phase_lo
let ugf_lo_mhz = ugf_lo/1e6
let lg_lo = tdb[0]
let rcl_lo = mag(v(vrefl)[0])

* write both loops for the datasheet plot, the high one from plot ac2
let gain_hi_db = {ac2}.tdb
let phase_hi_deg = {ac2}.tph
let gain_lo_db = tdb
let phase_lo_deg = tph
set wr_singlescale
set wr_vecnames
wrdata loop_gain.dat gain_hi_db phase_hi_deg gain_lo_db phase_lo_deg

echo "pm_hi_deg = $hi_figures[1]"
echo "ugf_hi_mhz = $hi_figures[2]"
echo "loop_gain_hi_db = $hi_figures[3]"
echo "rcl_hi_ohm = $hi_figures[4]"
echo "pm_lo_deg = $&pm_lo"
echo "ugf_lo_mhz = $&ugf_lo_mhz"
echo "loop_gain_lo_db = $&lg_lo"
echo "rcl_lo_ohm = $&rcl_lo"
.endc
.end
