* ladder leg switch
.subckt leg_switch vrefh vrefl gate leg vdd vss

* Tie the pMOS body to vrefh, not VDD. With no body effect the device is about 25 % smaller for
* the same r, so it carries less gate charge into the rail, and its r no longer moves with VDD.
* The leg never rises above vrefh, and vrefh never exceeds VDD, so the well stays reverse biased.
xmp leg gate vrefh vrefh sg13_hv_pmos w=110u l=0.4u ng=10 ; 86 ohm at ss 2.7 V 125 C passing 2.1 V
* Eight fingers, because each drawn stripe adds about 3 ohm between its finger and its metal.
xmn leg gate vrefl vss sg13_hv_nmos w=40u l=0.45u ng=8 ; 83 ohm at ss 2.7 V 125 C passing 0.6 V, near the pMOS r
.ends leg_switch
