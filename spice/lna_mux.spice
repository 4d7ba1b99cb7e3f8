* lna_mux, analog test mux onto test_out

.subckt lna_mux det rep vbias en_det en_rep en_bias test_out vdd vss

* det gate
* The switches are 12x (nMOS) and 10x (pMOS) the 2 um / 4 um gate, which peaked
* near 50 kOhm at 0.55 V in slow_cold. The nMOS carries the low end of the window,
* so it takes the larger share of the width (3.0 kOhm worst, slow_cold at 0.55 V).
* The pMOS dummy on the source side absorbs the pMOS channel charge at turn-off.
* At 8 um it nets the injection to about zero near 0.8 V and to 2 fC at the
* window ends, which keeps the 2 pF hold node within about 1 mV.
* Both switch gates come from weak local inverters with matched slow edges, one
* stage apart, so the nMOS and pMOS kicks overlap in time and largely cancel.
XNdet det det_gate_n test_out vss sg13_lv_nmos w=24u l=0.13u ng=4
XPdet det det_gate_p test_out vdd sg13_lv_pmos w=40u l=0.13u ng=8
XDdet det det_gate_n det vdd sg13_lv_pmos w=8u l=0.13u ng=2
XNsdet det_stage en_det vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XPsdet det_stage en_det vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XNpdet det_gate_p en_det vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XPpdet det_gate_p en_det vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNndet det_gate_n det_stage vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XPndet det_gate_n det_stage vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* rep gate
XNrep rep rep_gate_n test_out vss sg13_lv_nmos w=24u l=0.13u ng=4
XPrep rep rep_gate_p test_out vdd sg13_lv_pmos w=40u l=0.13u ng=8
XDrep rep rep_gate_n rep vdd sg13_lv_pmos w=8u l=0.13u ng=2
XNsrep rep_stage en_rep vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XPsrep rep_stage en_rep vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XNprep rep_gate_p en_rep vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XPprep rep_gate_p en_rep vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNnrep rep_gate_n rep_stage vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XPnrep rep_gate_n rep_stage vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* vbias gate
* The 20 kOhm isolation lets the tester's 2 pF charge through 40 ns, so it
* takes a few uA from vbias in place of a 30 mV knock on the pair bias.
XRsense vbias sense vss rppd w=0.5u l=39u b=0
XNbias sense bias_gate_n test_out vss sg13_lv_nmos w=24u l=0.13u ng=4
XPbias sense bias_gate_p test_out vdd sg13_lv_pmos w=40u l=0.13u ng=8
XDbias sense bias_gate_n sense vdd sg13_lv_pmos w=8u l=0.13u ng=2
XNsbias bias_stage en_bias vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XPsbias bias_stage en_bias vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XNpbias bias_gate_p en_bias vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XPpbias bias_gate_p en_bias vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNnbias bias_gate_n bias_stage vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XPnbias bias_gate_n bias_stage vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

.ends lna_mux
