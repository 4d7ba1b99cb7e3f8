* lna_top: 5.8 GHz transformer-feedback LNA with detector test mode

.subckt lna_top rf_inp rf_inn rf_outp rf_outn iref test_sel1 test_sel0 gain_low test_out vdd vss k=0.7 q=8

* coils, outside the core, from the gain step's output
Xcoils pad_p pad_n gin_p gin_n src_p src_n rf_outp rf_outn vdd vss lna_coils k={k} q={q}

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
