* lna_ip: lna_core and the decoder's routed block with its fill and decap cells

* The decoder comes from the flow's build/lna_decoder.cdl, whose port order
* is OpenROAD's, and its cells from the kit's stdcell CDL.
.subckt lna_ip rf_inp rf_inn pad_p pad_n gin_p gin_n src_p src_n rf_outp rf_outn iref test_sel1 test_sel0 gain_low test_out vdd vss
Xcore rf_inp rf_inn pad_p pad_n gin_p gin_n src_p src_n rf_outp rf_outn iref en_high en_low det rep vbias en_det en_rep en_bias test_out vdd vss lna_core
Xdecoder en_bias en_det en_high en_low en_rep gain_low test_sel0 test_sel1 vss vdd lna_decoder
.ends lna_ip
