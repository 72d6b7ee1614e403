* Reference buffer bias tree
.subckt bias_tree ibias bias_hi bias_lo vdd vss

* input diode, 10 uA, 4 um fingers
xmd   ibias ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 ; 0.92 V at tt, long for mirror accuracy

* 20 uA sink from the low buffer's pMOS diode
xmlo  bias_lo ibias vss vss sg13_hv_nmos w=8u l=2u ng=2 ; 2x xmd

* 20 uA source into the high buffer's nMOS diode
xmn   pd    ibias vss vss sg13_hv_nmos w=8u l=2u ng=2 ; 2x xmd
xmpd  pd    pd    vdd vdd sg13_hv_pmos w=24u l=2u ng=2 ; 12 um fingers, 1.6 V of headroom left at 2.7 V
xmhi  bias_hi pd  vdd vdd sg13_hv_pmos w=24u l=2u ng=2 ; 1x xmpd, 20 uA into the high buffer
.ends bias_tree
