* lna_bias: pair bias mirror, vbias bypass and detector tail bias

.subckt lna_bias iref vbias vbdet vdd vss

* input diode and its copy, long channel
XMin iref iref vss vss sg13_lv_nmos w=16u l=4u ng=4
XMcopy pmir iref vss vss sg13_lv_nmos w=16u l=4u ng=4

* pMOS mirror, 1 : 8
XMpd1 pmir pmir vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMpo1 vbias pmir vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMpo2 vbias pmir vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMpo3 vbias pmir vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMpo4 vbias pmir vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMpo5 vbias pmir vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMpo6 vbias pmir vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMpo7 vbias pmir vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMpo8 vbias pmir vdd vdd sg13_lv_pmos w=32u l=1u ng=8

* The reference diode that vbias feeds is in lna_pair, inside the pair's array.

* vbias bypass, 5.1 pF
XCbias vbias vss cap_cmim w=58u l=58u

* tail leg, a quarter of iref
XMleg pleg iref vss vss sg13_lv_nmos w=4u l=4u ng=1
XMpd pleg pleg vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMpm vbdet pleg vdd vdd sg13_lv_pmos w=4u l=1u ng=2

* long-channel diode for the detector tails, copied 1:1 in lna_detector
XMdiode vbdet vbdet vss vss sg13_lv_nmos w=6u l=6u ng=2
XCbdet vbdet vss cap_cmim w=26u l=26u
.ends lna_bias
