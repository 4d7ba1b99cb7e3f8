* lna_top: 5.8 GHz transformer-feedback LNA with detector test mode

.subckt lna_top rf_inp rf_inn rf_outp rf_outn iref test_sel1 test_sel0 test_out vdd vss

* coils, outside the core
Xcoils rf_inp rf_inn gin_p gin_n src_p src_n rf_outp rf_outn vdd vss lna_coils

* core
Xpair gin_p gin_n src_p src_n rf_outp rf_outn vbias vss lna_pair
Xbias iref vbias vbdet vdd vss lna_bias pair_fingers=32
Xdetector rf_outp rf_outn det rep vbdet vdd vss lna_detector

* test mux and its select decoder
Xdecoder test_sel1 test_sel0 en_det en_rep en_bias vdd vss lna_decoder
Xmux det rep vbias en_det en_rep en_bias test_out vdd vss lna_mux

* Wire loads on the nets that run between cells. No drawn cell holds these
* wires, so they are estimates until the core layout gives its distances
* (15 fF at a gate and 30 fF at a drain cost about 0.5 dB of S21).
XCw_gin_p gin_p vss cparasitic c=15f
XCw_gin_n gin_n vss cparasitic c=15f
XCw_src_p src_p vss cparasitic c=10f
XCw_src_n src_n vss cparasitic c=10f
XCw_outp rf_outp vss cparasitic c=30f
XCw_outn rf_outn vss cparasitic c=30f
XCw_vbias vbias vss cparasitic c=20f
XCw_det det vss cparasitic c=10f
XCw_rep rep vss cparasitic c=10f

.ends lna_top
