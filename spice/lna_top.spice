* lna_top: 5.8 GHz transformer-feedback LNA with detector test mode

.subckt lna_top rf_inp rf_inn rf_outp rf_outn iref test_sel1 test_sel0 gain_low test_out vdd vss k=0.7 q=8

* coils, outside the core, from the gain step's output
Xcoils coil_pad_p coil_pad_n coil_gin_p coil_gin_n coil_src_p coil_src_n coil_out_p coil_out_n
+ coil_vdd_p coil_vdd_n coil_vss_p coil_vss_n lna_coils k={k} q={q}

* coil leads, lengths in um from the coils' placement
* A return's length runs on to the differential axis, where the two halves'
* taps are joined, since the differential current closes there.
.param lead_pad=60 lead_gin=60 lead_out=40 lead_src=40 lead_vdd=100 lead_vss=100
Xlead_pad_p pad_p coil_pad_p vss lna_lead length={lead_pad}
Xlead_pad_n pad_n coil_pad_n vss lna_lead length={lead_pad}
Xlead_gin_p gin_p coil_gin_p vss lna_lead length={lead_gin}
Xlead_gin_n gin_n coil_gin_n vss lna_lead length={lead_gin}
Xlead_out_p rf_outp coil_out_p vss lna_lead length={lead_out}
Xlead_out_n rf_outn coil_out_n vss lna_lead length={lead_out}
Xlead_src_p src_p coil_src_p vss lna_lead length={lead_src}
Xlead_src_n src_n coil_src_n vss lna_lead length={lead_src}
Xlead_vdd_p vdd coil_vdd_p vss lna_lead length={lead_vdd}
Xlead_vdd_n vdd coil_vdd_n vss lna_lead length={lead_vdd}
Xlead_vss_p vss coil_vss_p vss lna_lead length={lead_vss}
Xlead_vss_n vss coil_vss_n vss lna_lead length={lead_vss}

* gain step, pair, bias, detector and test mux
Xcore rf_inp rf_inn pad_p pad_n gin_p gin_n src_p src_n rf_outp rf_outn iref en_high en_low det rep vbias en_det en_rep en_bias test_out vdd vss lna_core

* test mux and gain step drive
Xdecoder test_sel1 test_sel0 gain_low en_det en_rep en_bias en_high en_low vdd vss lna_decoder

* Wire loads on the nets that leave the drawn core, at 0.1 fF/um: the run
* from each port to the core's outer edge in the layout, and 20 um more to
* the coil or the decoder beside it. test_out takes 50 um to the IP's pin.
XCw_pad_p pad_p vss cparasitic c=2f
XCw_pad_n pad_n vss cparasitic c=2f
XCw_gin_p gin_p vss cparasitic c=2f
XCw_gin_n gin_n vss cparasitic c=2f
XCw_src_p src_p vss cparasitic c=2f
XCw_src_n src_n vss cparasitic c=2f
XCw_outp rf_outp vss cparasitic c=3.6f
XCw_outn rf_outn vss cparasitic c=3.6f
XCw_iref iref vss cparasitic c=2f
XCw_en_high en_high vss cparasitic c=2f
XCw_en_low en_low vss cparasitic c=2f
XCw_en_det en_det vss cparasitic c=2f
XCw_en_rep en_rep vss cparasitic c=2f
XCw_en_bias en_bias vss cparasitic c=2f
XCw_test_out test_out vss cparasitic c=5f

.ends lna_top

* A coil lead as a line of 1 pH/um and 0.1 fF/um, its capacitance split
* between its ends.
.subckt lna_lead ip coil vss length=50
L1 ip coil {1p*length}
XC1 ip vss cparasitic c={0.05f*length}
XC2 coil vss cparasitic c={0.05f*length}
.ends lna_lead
