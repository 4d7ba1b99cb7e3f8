model_noise: drain current noise of each pair side in the extracted core

* The model bench completes this template and runs it in its run folder.
.include @HEADER@
.include @PROBE@

Xcore rf_inp rf_inn pad_p pad_n gin_p gin_n src_p src_n rf_outp rf_outn iref en_high en_low det rep vbias en_det en_rep en_bias test_out vdd 0 gate_p gate_n lna_core_probe
Xdecoder test_sel1 test_sel0 gain_low en_det en_rep en_bias en_high en_low vdd 0 lna_decoder
Rsource_p rf_inp 0 50
Rsource_n rf_inn 0 50

* DC feeds as in the pair deck
Lfeed_dp vdd dfeed_p 1
Rfeed_dp dfeed_p rf_outp @RLD_P@
Lfeed_dn vdd dfeed_n 1
Rfeed_dn dfeed_n rf_outn @RLD_N@
Lfeed_sp src_p sfeed_p 1
Rfeed_sp sfeed_p 0 @RLS_P@
Lfeed_sn src_n sfeed_n 1
Rfeed_sn sfeed_n 0 @RLS_N@

Vdd vdd 0 dc {vdd}
Iref 0 iref dc 100u
Vsel1 test_sel1 0 dc 0
Vsel0 test_sel0 0 dc 0
Vgain gain_low 0 dc 0
Ctest test_out 0 2p
Rtest test_out 0 10Meg

* Gates and sources held at AC ground right at the device, and each drain
* read across a noiseless 1 ohm, so the drain node's voltage is the
* channel's current noise to within 0.1%.
Cgate_p gate_p 0 1u
Cgate_n gate_n 0 1u
Csource_p src_p 0 1u
Csource_n src_n 0 1u
Cdrain_p rf_outp sense_p 1u
Rdrain_p sense_p 0 1 noisy=0
Cdrain_n rf_outn sense_n 1u
Rdrain_n sense_n 0 1 noisy=0
Vin gin_p 0 dc 0 ac 1
Vgin_n gin_n 0 dc 0

* .noise stays on the default solver, which KLU breaks
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15

noise v(sense_p) Vin lin 3 5.79e9 5.81e9 1
setplot noise1
let sp_p = onoise_spectrum
noise v(sense_n) Vin lin 3 5.79e9 5.81e9 1
setplot noise3
let sp_n = onoise_spectrum
let sp_p = noise1.sp_p
wrdata drain_noise.txt sp_p sp_n
.endc
.end
