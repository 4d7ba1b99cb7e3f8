* lna_step: switched rppd T pad at the input, ahead of the gate coils

.subckt lna_step rf_inp rf_inn pad_p pad_n en_high en_low vss

* series arms, 27.8 ohm each
* The shunt is about 21 ohm a side, so arms of 33.2 ohm would match a 13.9 dB
* pad. Shorter arms put the step at 12.3 dB at typical, in the middle of its
* 10 to 14 dB window, since it spreads from 10.9 dB (ss_bcs_hot_low) to
* 13.1 dB (ff_wcs_cold_high). The stress at fast_cold holds with 12.8 dB.
XRa_p rf_inp mid_p vss rppd w=10u l=0.8u b=0
XRb_p mid_p pad_p vss rppd w=10u l=0.8u b=0
XRa_n rf_inn mid_n vss rppd w=10u l=0.8u b=0
XRb_n mid_n pad_n vss rppd w=10u l=0.8u b=0

* shunt switches from each midpoint to vss, 50 um, about 12 ohm each
* One switch a side steps common mode with the differential signal. The
* switch's drain sits on the midpoint and its leg behind its source, so in
* high gain the off channel hides the leg's capacitance from the input.
XMshunt_p mid_p gate_low foot_p vss sg13_lv_nmos w=50u l=0.13u ng=10
XMshunt_n mid_n gate_low foot_n vss sg13_lv_nmos w=50u l=0.13u ng=10

* legs, 8.9 ohm each, close to half the shunt
* Poly in the leg tracks the poly arms over the res corners. A shunt of the
* switch alone spread the step 3.6 dB over the crossings.
XRleg_p foot_p vss vss rppd w=24u l=0.555u b=0
XRleg_n foot_n vss vss rppd w=24u l=0.555u b=0

* bypass switches, 250 um each, 2.5 ohm at typical
* Sized for the least high-gain cost, 0.39 dB of S21 and 0.39 dB of NF at
* typical on the extracted core. Wider ones lose more to their capacitance at
* the input than they save in Ron. Lg stays at 4.7 nH: a longer one improves
* S11 but its own loss pushes the NF cost over 0.4 dB.
XMbypass_p rf_inp gate_high_p pad_p vss sg13_lv_nmos w=250u l=0.13u ng=40
XMbypass_n rf_inn gate_high_n pad_n vss sg13_lv_nmos w=250u l=0.13u ng=40

* gate feeds, 20 kOhm each, four stripes of 9.08 um (38.5 um in the model)
* Every gate has its own resistor, so that it follows its channel at RF and
* adds about 80 fF a terminal instead of its whole gate capacitance. A gate
* shared by both sides would sit at the common mode and load the input.
XRgate_p en_high gate_high_p vss rppd w=0.5u l=9.08u b=3
XRgate_n en_high gate_high_n vss rppd w=0.5u l=9.08u b=3
XRgate_low en_low gate_low vss rppd w=0.5u l=9.08u b=3

* DC reference, 10 kOhm from each shunt node, two stripes of 9.24 um
* Holds every switch terminal at 0 V, or gate leakage floats the pad up and
* halves the bypass drive.
XRtie_p mid_p vss vss rppd w=0.5u l=9.24u b=1
XRtie_n mid_n vss vss rppd w=0.5u l=9.24u b=1

.ends lna_step
