model_pair: admittance of the pair's nets in the extracted core, with its operating point

* The model bench completes this template and runs it in its run folder.
.include @HEADER@
.include @PROBE@

* lna_top's blocks less the coils, the core with the pair's gates as pins
Xcore rf_inp rf_inn pad_p pad_n gin_p gin_n src_p src_n rf_outp rf_outn iref en_high en_low det rep vbias en_det en_rep en_bias test_out vdd 0 gate_p gate_n lna_core_probe
Xdecoder test_sel1 test_sel0 gain_low en_det en_rep en_bias en_high en_low vdd 0 lna_decoder
Rsource_p rf_inp 0 50
Rsource_n rf_inn 0 50

* The windings become 1 H chokes with their own series R, so the pair
* keeps lna_top's bias and the chokes leave the nets open at 5.8 GHz.
Vsense_p vdd feed_p 0
Lfeed_dp feed_p dfeed_p 1
Rfeed_dp dfeed_p rf_outp @RLD_P@
Vsense_n vdd feed_n 0
Lfeed_dn feed_n dfeed_n 1
Rfeed_dn dfeed_n rf_outn @RLD_N@
Lfeed_sp src_p sfeed_p 1
Rfeed_sp sfeed_p 0 @RLS_P@
Lfeed_sn src_n sfeed_n 1
Rfeed_sn sfeed_n 0 @RLS_N@

* supplies and control pins, as in the sparams bench
Vdd vdd 0 dc {vdd}
Iref 0 iref dc 100u
Vsel1 test_sel1 0 dc 0
Vsel0 test_sel0 0 dc 0
Vgain gain_low 0 dc 0
Ctest test_out 0 2p
Rtest test_out 0 10Meg

* ports on gin, gate, source and drain of each side
* gin sits at 0 V DC, as the pad holds it through the gate coil, so its
* port needs no DC block and gives it its DC reference.
Vport1 gin_p 0 dc 0 ac 1 portnum 1 z0 50
Cport2 gate_p port2 1u
Vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
Cport3 src_p port3 1u
Vport3 port3 0 dc 0 ac 1 portnum 3 z0 50
Cport4 rf_outp port4 1u
Vport4 port4 0 dc 0 ac 1 portnum 4 z0 50
Vport5 gin_n 0 dc 0 ac 1 portnum 5 z0 50
Cport6 gate_n port6 1u
Vport6 port6 0 dc 0 ac 1 portnum 6 z0 50
Cport7 src_n port7 1u
Vport7 port7 0 dc 0 ac 1 portnum 7 z0 50
Cport8 rf_outn port8 1u
Vport8 port8 0 dc 0 ac 1 portnum 8 z0 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15

op
let vg_p = v(gate_p)
let vs_p = v(src_p)
let vd_p = v(rf_outp)
let id_p = i(vsense_p)
let vg_n = v(gate_n)
let vs_n = v(src_n)
let vd_n = v(rf_outn)
let id_n = i(vsense_n)
wrdata pair_op.txt vg_p vs_p vd_p id_p vg_n vs_n vd_n id_n

sp lin 3 5.775e9 5.825e9
wrdata pair_y.txt @Y@
.endc
.end
