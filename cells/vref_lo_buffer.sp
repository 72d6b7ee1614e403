* VREFL reference buffer
.subckt vref_lo_buffer inp inn out bias vdd vss

* bias diode and mirrors, 12 um fingers
xmb   bias bias vdd vdd sg13_hv_pmos w=12u l=2u ng=1 ; gives 20 uA to bias_tree
xmt   tail bias vdd vdd sg13_hv_pmos w=144u l=2u ng=12 ; 12x, 250 uA tail
xm7   out  bias vdd vdd sg13_hv_pmos w=540u l=2u ng=45 ; 45x, 0.93 mA quiescent keeps gm of xm6 near 12 mS at code 0

* input pair in its own well, n1 on the inp side
xm1   n1   inp tail tail sg13_hv_pmos w=480u l=3u ng=24 ; 0.37 V above vdsat at ss 125 C
xm2   dio  inn tail tail sg13_hv_pmos w=480u l=3u ng=24 ; matches xm1

* mirror load
* The nMOS output conductance sets R_cl here, hence L = 3 um. xm4 is 0.3 % wider than
* xm3 to cancel the systematic offset from the unequal drain voltages.
xm3   dio  dio vss vss sg13_hv_nmos w=120u l=3u ng=12 ; long for output conductance, pole kept above 3x UGF
xm4   n1   dio vss vss sg13_hv_nmos w=120.36u l=3u ng=12 ; 10.03 um fingers, 0.3 % wider than xm3

* output device, sinks only
xm6   out  n1  vss vss sg13_hv_nmos w=800u l=0.5u ng=40 ; 2.4 mA at 0.6 V, 0.39 V above vdsat at ss 125 C

* Miller compensation, Cc about 6x the 1.2 pF at n1, Rz 0.8 kOhm
xrz   n1   nz  vss rppd w=2u l=6u b=0 ; about 0.8 kohm, as in the high buffer
xcc1  nz   out cap_cmim w=50u l=50u ; 2 x 3.75 pF
xcc2  nz   out cap_cmim w=50u l=50u ; second half of Cc
.ends vref_lo_buffer
