* lna_step: switched rppd T pad at the input, ahead of the gate coils

.subckt lna_step rf_inp rf_inn pad_p pad_n en_high en_low vss

* series arms, 33.2 ohm each
* A matched T pad of K = 10^(13.9/20) needs 50 (K - 1)/(K + 1) per arm. The off
* bypass bridges the arms with its own capacitance, which takes about 0.7 dB
* off the step, so the pad is drawn for 13.9 dB to give about 13.1 dB. The
* stress at fast_cold (1.45 V) needs about 13.3 dB there.
XRa_p rf_inp mid_p vss rppd w=10u l=1.01u b=0
XRb_p mid_p pad_p vss rppd w=10u l=1.01u b=0
XRa_n rf_inn mid_n vss rppd w=10u l=1.01u b=0
XRb_n mid_n pad_n vss rppd w=10u l=1.01u b=0

* shunt legs, 10.7 ohm each, plus half the shunt switch (about 10 ohm)
* The shunt needs 100 K/(K^2 - 1) = 21.0 ohm a side to the midpoint.
XRleg_p mid_p leg_p vss rppd w=20u l=0.555u b=0
XRleg_n mid_n leg_n vss rppd w=20u l=0.555u b=0

* shunt switch at the midpoint, 30 um
* Kept small on purpose: off in high gain, its junction and channel
* capacitance hangs the legs on the input, and at 130 um that cost 0.16 dB
* of NF. Its Ron is part of the leg.
XMshunt leg_p gate_low leg_n vss sg13_lv_nmos w=30u l=0.13u ng=6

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
