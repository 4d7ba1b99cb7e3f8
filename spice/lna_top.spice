* lna_top: 5.8 GHz transformer-feedback LNA with detector test mode

.subckt lna_top rf_inp rf_inn rf_outp rf_outn iref test_sel1 test_sel0 gain_low test_out vdd vss k=0.7 q=8

* coils and their leads, outside the IP, from the gain step's output
Xcoils pad_p pad_n gin_p gin_n src_p src_n rf_outp rf_outn vdd vss lna_coils k={k} q={q}

* gain step, pair, bias, detector and test mux
Xcore rf_inp rf_inn pad_p pad_n gin_p gin_n src_p src_n rf_outp rf_outn iref en_high en_low det rep vbias en_det en_rep en_bias test_out vdd vss lna_core

* test mux and gain step drive
Xdecoder test_sel1 test_sel0 gain_low en_det en_rep en_bias en_high en_low vdd vss lna_decoder

* wire loads between the core and the decoder and up to the IP's pins
* Runs measured in lna_ip's layout at 0.1 fF/um. The RF ports sit on the
* core's outline, and their leads to the coils are in lna_coils.
XCw_iref iref vss cparasitic c=14f
XCw_en_high en_high vss cparasitic c=4f
XCw_en_low en_low vss cparasitic c=4f
XCw_en_det en_det vss cparasitic c=10f
XCw_en_rep en_rep vss cparasitic c=9f
XCw_en_bias en_bias vss cparasitic c=7.5f
XCw_test_out test_out vss cparasitic c=13f

.ends lna_top
