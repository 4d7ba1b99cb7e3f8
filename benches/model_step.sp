model_step: the gain step's pad as a four-port in both gains, from the extracted core

* The model bench completes this template and runs it in its run folder.
.include @HEADER@
.include @NETLIST@

Xcore rf_inp rf_inn pad_p pad_n gin_p gin_n src_p src_n rf_outp rf_outn iref en_high en_low det rep vbias en_det en_rep en_bias test_out vdd 0 lna_core
Xdecoder test_sel1 test_sel0 gain_low en_det en_rep en_bias en_high en_low vdd 0 lna_decoder

* DC feeds as in the pair deck, with the gates' side left open
Lfeed_dp vdd dfeed_p 1
Rfeed_dp dfeed_p rf_outp @RLD_P@
Lfeed_dn vdd dfeed_n 1
Rfeed_dn dfeed_n rf_outn @RLD_N@
Lfeed_sp src_p sfeed_p 1
Rfeed_sp sfeed_p 0 @RLS_P@
Lfeed_sn src_n sfeed_n 1
Rfeed_sn sfeed_n 0 @RLS_N@
Rgin_p gin_p 0 1Meg
Rgin_n gin_n 0 1Meg

Vdd vdd 0 dc {vdd}
Iref 0 iref dc 100u
Vsel1 test_sel1 0 dc 0
Vsel0 test_sel0 0 dc 0
.param gain_low=0
Vgain gain_low 0 dc {gain_low*vdd}
Ctest test_out 0 2p
Rtest test_out 0 10Meg

* The pad holds both sides at 0 V DC, so the ports need no DC block.
V1 rf_inp 0 dc 0 ac 1 portnum 1 z0 50
V2 rf_inn 0 dc 0 ac 1 portnum 2 z0 50
V3 pad_p 0 dc 0 ac 1 portnum 3 z0 50
V4 pad_n 0 dc 0 ac 1 portnum 4 z0 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15

sp lin 3 5.775e9 5.825e9
wrdata step_high.txt @S@

alterparam gain_low=1
reset
sp lin 3 5.775e9 5.825e9
wrdata step_low.txt @S@
.endc
.end
