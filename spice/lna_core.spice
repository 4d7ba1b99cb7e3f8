* lna_core: gain step, pair, bias, detector and test mux, drawn as one cell

.subckt lna_core rf_inp rf_inn pad_p pad_n gin_p gin_n src_p src_n rf_outp rf_outn iref en_high en_low det rep vbias en_det en_rep en_bias test_out vdd vss
Xstep rf_inp rf_inn pad_p pad_n en_high en_low vss lna_step
Xpair gin_p gin_n src_p src_n rf_outp rf_outn vbias vss lna_pair
Xbias iref vbias vbdet vdd vss lna_bias
Xdetector rf_outp rf_outn det rep vbdet vdd vss lna_detector
Xmux det rep vbias en_det en_rep en_bias test_out vdd vss lna_mux
.ends lna_core
