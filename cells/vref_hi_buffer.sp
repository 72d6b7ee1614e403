* VREFH reference buffer
.subckt vref_hi_buffer inp inn out bias vdd vss

* bias diode and mirrors, 4 um fingers
xmb   bias bias vss vss sg13_hv_nmos w=4u l=2u ng=1 ; takes 20 uA from bias_tree
xmt   tail bias vss vss sg13_hv_nmos w=48u l=2u ng=12 ; 12x, 250 uA tail
xm7   out  bias vss vss sg13_hv_nmos w=180u l=2u ng=45 ; 45x, 0.95 mA quiescent keeps gm of xm6 near 9 mS at code 0

* input pair, n1 on the inp side
xm1   n1   inp tail vss sg13_hv_nmos w=400u l=4u ng=20 ; long for gain (R_cl 0.3 ohm at code 512), 0.55 V above vdsat at ss 2.7 V
xm2   dio  inn tail vss sg13_hv_nmos w=400u l=4u ng=20 ; matches xm1

* mirror load
* xm4 is 0.2 % wider than xm3. This cancels most of the systematic offset left by the 0.1 V
* between the drains of xm1 and xm2, and centres the rail between codes 0 and 512.
xm3   dio  dio vdd vdd sg13_hv_pmos w=240u l=1.5u ng=16 ; Vsg close to that of xm6
xm4   n1   dio vdd vdd sg13_hv_pmos w=240.48u l=1.5u ng=16 ; 15.03 um fingers, 0.2 % wider than xm3 to cancel the systematic offset

* output device, sources only
xm6   out  n1  vdd vdd sg13_hv_pmos w=1200u l=0.5u ng=60 ; 2.4 mA at 0.6 V, 0.35 V above vdsat at ss 125 C

* Miller compensation
* Cc is about 5x the 1.9 pF at n1. Rz (0.8 kOhm) puts the zero near p2 at light load.
* A larger Rz flattens the loop gain at heavy load and pushes unity gain past 40 MHz
* at slow_cold.
xrz   n1   nz  vss rppd w=2u l=6u b=0 ; about 0.8 kohm, zero above the unity-gain frequency at code 512
xcc1  nz   out cap_cmim w=58u l=58u ; 2 x 5 pF
xcc2  nz   out cap_cmim w=58u l=58u ; second half of Cc, about 5x C1
.ends vref_hi_buffer
