* lna_top: 5.8 GHz transformer-feedback LNA with detector test mode

.subckt lna_top rf_inp rf_inn rf_outp rf_outn iref test_sel1 test_sel0 test_out vdd vss k=0.7 q=8

* coils, outside the core
Xcoils rf_inp rf_inn gin_p gin_n src_p src_n rf_outp rf_outn vdd vss lna_coils k={k} q={q}

* pair, bias and detector
Xcore gin_p gin_n src_p src_n rf_outp rf_outn iref det rep vbias vdd vss lna_core

* test mux and its select decoder
* gain_low is held at high gain until lna_top gets its gain step
Xdecoder test_sel1 test_sel0 vss en_det en_rep en_bias en_high en_low vdd vss lna_decoder
Xmux det rep vbias en_det en_rep en_bias test_out vdd vss lna_mux

* Wire loads on the nets that leave the drawn core, at 0.1 fF/um: the run
* from each port to the core's outer edge in the layout, and 20 um more to
* the coil or the mux beside it.
XCw_gin_p gin_p vss cparasitic c=2f
XCw_gin_n gin_n vss cparasitic c=2f
XCw_src_p src_p vss cparasitic c=2f
XCw_src_n src_n vss cparasitic c=2f
XCw_outp rf_outp vss cparasitic c=3.6f
XCw_outn rf_outn vss cparasitic c=3.6f
XCw_vbias vbias vss cparasitic c=6f
XCw_det det vss cparasitic c=3.5f
XCw_rep rep vss cparasitic c=3.5f
XCw_iref iref vss cparasitic c=2f

.ends lna_top
