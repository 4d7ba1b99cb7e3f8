* lna_bias: pair reference diode, vbias bypass and detector tail bias

* Reference width rule: wref = 1.2 * 2.5u * pair_fingers / 65 for 65 x iref
* per side. The 1.2 covers channel-length modulation, because the pair drains
* sit near 1.17 V while this diode sits at vbias (about 0.7 V).
.subckt lna_bias iref vbias vbdet vdd vss pair_fingers=40
.param wref={1.2*2.5u*pair_fingers/65}

* reference diode, same model card and length as the pair
* The short rppd only separates the pin from vbias and carries no DC current.
XMref iref iref vss vss sg13_lv_nmos w={wref} l=0.13u ng=1 rfmode=1
XRfeed iref vbias vss rppd w=1u l=2u b=0

* vbias bypass, 5.1 pF
XCbias vbias vss cap_cmim w=58u l=58u

* tail leg, about iref / 4
XMleg pleg vbias vss vss sg13_lv_nmos w={wref/3} l=0.13u ng=1 rfmode=1
XMpd pleg pleg vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMpm vbdet pleg vdd vdd sg13_lv_pmos w=4u l=1u ng=2

* long-channel diode for the detector tails, copied 1:1 in lna_detector
XMdiode vbdet vbdet vss vss sg13_lv_nmos w=6u l=6u ng=2
XCbdet vbdet vss cap_cmim w=26u l=26u
.ends lna_bias
