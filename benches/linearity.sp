* possum-ladder static linearity, all 1024 codes

.include cells/possum_ladder.sp

* supplies and bias
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd_logic}
ibias 0 ibias 10u

* references through their source resistance
vrefh refh_src 0 2.1
rrefh refh_src vrefh_in 1k
vrefl refl_src 0 0.6
rrefl refl_src vrefl_in 1k

* output loads
vcm cm 0 1.35
rloadp outp cm 200k
cloadp outp 0 2p
rloadn outn cm 200k
cloadn outn 0 2p

* code source, swept by the .dc below
vcode code 0 0

* decode the code into the register outputs
* The sweep runs in half codes from -0.5. A point half a code below code k already decodes as k,
* and there the holds below pull the shifters and rails to their targets while the switches
* flip. The point at k is solved with every hold exactly zero and starts from the held point.
* Compare against j - 0.5 because ngspice's B-source ">= 15" read false at exactly 15.
bt1  t1_src  0 v = {vdd_logic} * (floor((v(code) + 0.75) / 64) > 0.5)
bt2  t2_src  0 v = {vdd_logic} * (floor((v(code) + 0.75) / 64) > 1.5)
bt3  t3_src  0 v = {vdd_logic} * (floor((v(code) + 0.75) / 64) > 2.5)
bt4  t4_src  0 v = {vdd_logic} * (floor((v(code) + 0.75) / 64) > 3.5)
bt5  t5_src  0 v = {vdd_logic} * (floor((v(code) + 0.75) / 64) > 4.5)
bt6  t6_src  0 v = {vdd_logic} * (floor((v(code) + 0.75) / 64) > 5.5)
bt7  t7_src  0 v = {vdd_logic} * (floor((v(code) + 0.75) / 64) > 6.5)
bt8  t8_src  0 v = {vdd_logic} * (floor((v(code) + 0.75) / 64) > 7.5)
bt9  t9_src  0 v = {vdd_logic} * (floor((v(code) + 0.75) / 64) > 8.5)
bt10 t10_src 0 v = {vdd_logic} * (floor((v(code) + 0.75) / 64) > 9.5)
bt11 t11_src 0 v = {vdd_logic} * (floor((v(code) + 0.75) / 64) > 10.5)
bt12 t12_src 0 v = {vdd_logic} * (floor((v(code) + 0.75) / 64) > 11.5)
bt13 t13_src 0 v = {vdd_logic} * (floor((v(code) + 0.75) / 64) > 12.5)
bt14 t14_src 0 v = {vdd_logic} * (floor((v(code) + 0.75) / 64) > 13.5)
bt15 t15_src 0 v = {vdd_logic} * (floor((v(code) + 0.75) / 64) > 14.5)
bb0  b0_src  0 v = {vdd_logic} * (floor((v(code) + 0.75) / 1)  - 2 * floor((v(code) + 0.75) / 2))
bb1  b1_src  0 v = {vdd_logic} * (floor((v(code) + 0.75) / 2)  - 2 * floor((v(code) + 0.75) / 4))
bb2  b2_src  0 v = {vdd_logic} * (floor((v(code) + 0.75) / 4)  - 2 * floor((v(code) + 0.75) / 8))
bb3  b3_src  0 v = {vdd_logic} * (floor((v(code) + 0.75) / 8)  - 2 * floor((v(code) + 0.75) / 16))
bb4  b4_src  0 v = {vdd_logic} * (floor((v(code) + 0.75) / 16) - 2 * floor((v(code) + 0.75) / 32))
bb5  b5_src  0 v = {vdd_logic} * (floor((v(code) + 0.75) / 32) - 2 * floor((v(code) + 0.75) / 64))

* register output resistance
rt1  t1_src  t1  1k
rt2  t2_src  t2  1k
rt3  t3_src  t3  1k
rt4  t4_src  t4  1k
rt5  t5_src  t5  1k
rt6  t6_src  t6  1k
rt7  t7_src  t7  1k
rt8  t8_src  t8  1k
rt9  t9_src  t9  1k
rt10 t10_src t10 1k
rt11 t11_src t11 1k
rt12 t12_src t12 1k
rt13 t13_src t13 1k
rt14 t14_src t14 1k
rt15 t15_src t15 1k
rb0  b0_src  b0  1k
rb1  b1_src  b1  1k
rb2  b2_src  b2  1k
rb3  b3_src  b3  1k
rb4  b4_src  b4  1k
rb5  b5_src  b5  1k

xdut vdd 0 vddl ibias vrefh_in vrefl_in outp outn
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4 b5 possum_ladder

* Continuation holds, switched off by vholds for the check after the sweep. 10 S is far
* stiffer than any device at the held nodes. The rail holds are 1 kS. They pull each rail
* to where its buffer holds it unloaded, so no buffer is driven out of its range, and at
* 10 S the buffers' own loops took about 60 % more Newton iterations a point to settle.
vholds holds 0 1
.param rail_hold=1000 latch_hold=10

* Rail hold targets, set by the control block to where each buffer holds its rail
* unloaded. A target at the reference itself is a buffer offset away from where the
* buffer regulates, so 10 S drives the buffer out of its range at every half code. With a
* few millivolts of offset Newton then fails at every whole code.
vholdh holdh 0 2.1
vholdl holdl 0 0.6

* Strength of the rail holds for the search below, taken to the fourth power so that the
* steps towards zero shrink with the hold
vrailholds railholds 0 1

* Hold each rail at its target, every node of each shifter at its level and each switched
* leg at the rail tap its switch selects, at the half-code points only. Without the holds
* every code change falls back to gmin stepping, because Newton cannot flip the shifter
* latches or settle the rails within itl2 iterations. At every whole code each hold is
* exactly zero, in current and in its Jacobian, so each written point is the DAC's own
* solution. The check after the sweep proves it.
bholdh xdut.vrefh holdh i = {rail_hold} * v(holds) * pow(v(railholds), 4) * (abs(v(code) - floor(v(code) + 0.5)) > 0.25) * (v(xdut.vrefh) - v(holdh))
bholdl xdut.vrefl holdl i = {rail_hold} * v(holds) * pow(v(railholds), 4) * (abs(v(code) - floor(v(code) + 0.5)) > 0.25) * (v(xdut.vrefl) - v(holdl))
.include benches/latch_holds.inc

* Shunt every node with 10 GOhm. Nodes inside the MOS models are nearly floating at DC, and
* without the shunt the sweep needs about nine times the Newton iterations. The shunt moves
* the INL by less than 0.001 LSB.
.option rshunt=1e10

* Start the rails near their values (the operating point fails at slow_cold
* without it) and use KLU.
.nodeset v(xdut.vrefh)=2.1 v(xdut.vrefl)=0.6
.option klu

* Start the buffers and the bias tree near their operating points too, the nodes that
* hang from VDD relative to it. Without these guesses the cold operating points at -0.5
* fell back to gmin stepping in sample 6 of the default seed at tt, even with 300
* iterations, and took about 500 iterations each. A nodeset only seeds the first
* iterations, so it leaves every solution as it is.
.nodeset v(xdut.xcore.xbufh.n1)={vdd - 0.75} v(xdut.xcore.xbufh.nz)={vdd - 0.75}
+ v(xdut.xcore.xbufh.dio)={vdd - 0.86} v(xdut.xcore.xbufh.tail)=1.09 v(xdut.xcore.bufh_out)=2.1
.nodeset v(xdut.xcore.xbufl.n1)=0.72 v(xdut.xcore.xbufl.nz)=0.72 v(xdut.xcore.xbufl.dio)=0.84
+ v(xdut.xcore.xbufl.tail)=1.48 v(xdut.xcore.bufl_out)=0.6
.nodeset v(xdut.xcore.xbias.pd)={vdd - 0.99} v(xdut.xcore.bias_hi)=1.06
+ v(xdut.xcore.bias_lo)={vdd - 1.14} v(ibias)=0.92

* Give the cold operating points at -0.5 up to 300 Newton iterations. Some mismatch draws
* needed about 190 before the nodesets above (tt sample 2 of the default seed), and at the
* default 100 they fall back to gmin stepping, which the post script counts. A sweep point
* that fails its itl2 iterations is retried from cold with these itl1 iterations, and
* ngspice notes only a fallback beyond that, so the holds must keep every point within itl2.
.option itl1=300

.control
set num_threads=1
save code outp outn xdut.vrefh xdut.vrefl

* Find where each buffer holds its rail with the legs held at their taps, so that the rails
* carry no ladder current. Start from the held point at -0.5 and let the rail holds go in
* steps, because a cold operating point without them falls back to gmin stepping.
alter vcode dc=-0.5
dc vrailholds 1 0 -0.05
let last = length(v(xdut.vrefh)) - 1
let unloadedh = v(xdut.vrefh)[last]
let unloadedl = v(xdut.vrefl)[last]
echo "rails unloaded at $&unloadedh V and $&unloadedl V"
alter vholdh dc=$&unloadedh
alter vholdl dc=$&unloadedl
alter vrailholds dc=1

* sweep every code in half codes, each point starting from the last (2048 points)
dc vcode -0.5 1023 0.5
set sweep = $curplot

* keep the points at whole codes
let swept_diff = v(outp) - v(outn)
let swept_vrefh = v(xdut.vrefh)
let swept_vrefl = v(xdut.vrefl)
let count = length(swept_diff) / 2
let diff = vector(count)
let vrefh = vector(count)
let vrefl = vector(count)
let k = 0
repeat $&count
  let diff[k] = swept_diff[2 * k + 1]
  let vrefh[k] = swept_vrefh[2 * k + 1]
  let vrefl[k] = swept_vrefl[2 * k + 1]
  let k = k + 1
end
let code = vector(count)
setscale code

* write code, differential output and both rails for the post script
set wr_singlescale
set wr_precision=10
wrdata linearity.dat diff vrefh vrefl

* Re-solve eight codes with every hold off, each in a sweep of its own that starts cold at
* the half code below it, where the holds set every shifter node, leg and rail to the levels
* that the code asks for, and then switches the holds off (vholds 0) at the half code and
* the code itself. A check code starts from its own logic levels and never from the sweep,
* so a hold that is not zero at a written code, or a latch that the sweep left in the wrong
* state, moves the sweep away from the re-solved point. Unlike reset and an operating point
* from nodesets, this reads the circuit once.
let checked = vector(8)
let resolved = vector(8)
let k = 0
foreach value 0 63 64 511 512 959 960 1023
  let start = $value - 0.5
  dc vcode $&start $value 0.5 vholds 1 0 -1
  let {$sweep}.resolved[{$sweep}.k] = (v(outp) - v(outn))[3]
  let {$sweep}.checked[{$sweep}.k] = $value
  setplot $sweep
  let k = k + 1
end
setscale checked
wrdata holds.dat resolved
.endc
.end
