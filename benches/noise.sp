possum-ladder output noise at a static code
.include cells/possum_ladder.sp
.include benches/stimulus.inc

* ngspice has no periodic noise analysis and its devices make no noise in a
* transient, so this is an estimate at a static code, without the clock.
.param code=512

* supplies
vvdd vdd 0 dc {vdd} ac 1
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

* DAC with both buffers closed as followers
xdut vdd 0 vddl ibias vrefh_in vrefl_in outp outn
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4 b5 possum_ladder

* Help the operating point at slow_cold, as in the loop-gain bench. KLU is left off
* because it breaks .noise.
.nodeset v(xdut.vrefh)=2.1 v(xdut.vrefl)=0.6
.option rshunt=1e10
* Start the operating point from the levels of {code}
.param start_code={code}
.include benches/start_ladder.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* check the operating point against the code
op
let vdiff = v(outp) - v(outn)
let lsb = 2 * (2.1 - 0.6) / 1024
let code_error = (vdiff - 0.997 * (2.1 - 0.6) * (2 * 512 - 1023) / 1024) / lsb
let rail_error = abs(v(xdut.vrefh) - 2.1) + abs(v(xdut.vrefl) - 0.6)
print v(xdut.vrefh) v(xdut.vrefl)
echo "op_error_lsb = $&code_error"
if (abs(code_error) > 0.5) or (rail_error > 0.01)
  echo "error: the operating point does not hold code 512 on 2.1 V and 0.6 V rails"
  quit 1
end

* differential noise over the Nyquist band at 5 MS/s
set lsb_v = $&lsb
noise v(outp, outn) vvdd dec 20 1k 2.5meg
setplot noise2
let noise_diff_uv = onoise_total * 1e6
let noise_diff_lsb = onoise_total / $lsb_v
set band_figures = ( $&noise_diff_uv $&noise_diff_lsb )

* OUTP alone over the same band, with the rails' noise in it
noise v(outp) vvdd dec 20 1k 2.5meg
setplot noise4
let noise_outp_uv = onoise_total * 1e6
set outp_figure = $&noise_outp_uv

* differential density from 10 Hz to 1 GHz, and its total
noise v(outp, outn) vvdd dec 20 10 1g
setplot noise6
let noise_wide_uv = onoise_total * 1e6
set wide_figure = $&noise_wide_uv
setplot noise5
wrdata noise.dat onoise_spectrum

* read the density at each decade from 100 Hz, 20 points a decade from 10 Hz
let density = vector(6)
let index = 20
let target = 100
let k = 0
repeat 6
  if abs(frequency[index] / target - 1) > 1e-3
    echo "error: the noise sweep has no point at $&target Hz"
    quit 1
  end
  let density[k] = onoise_spectrum[index] * 1e9
  let index = index + 20
  let target = target * 10
  let k = k + 1
end
set densities = ( $&density )

echo "density_100hz_nv = $densities[1]"
echo "density_1khz_nv = $densities[2]"
echo "density_10khz_nv = $densities[3]"
echo "density_100khz_nv = $densities[4]"
echo "density_1mhz_nv = $densities[5]"
echo "density_10mhz_nv = $densities[6]"
echo "noise_diff_uv = $band_figures[1]"
echo "noise_diff_lsb = $band_figures[2]"
echo "noise_outp_uv = $outp_figure"
echo "noise_wide_uv = $wide_figure"
.endc
.end
