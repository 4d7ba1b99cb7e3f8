model_top: transistor S-parameters of lna_top in the band, both gains, beside the model

* The model bench completes this template and runs it in its run folder.
.include @HEADER@
.include @NETLIST@
.include @TOP_FILE@

Xdut rf_inp rf_inn rf_outp rf_outn iref test_sel1 test_sel0 gain_low test_out vdd 0 lna_top

* supplies and control pins
Vdd vdd 0 dc {vdd}
Iref 0 iref dc 100u
Vsel1 test_sel1 0 dc 0
Vsel0 test_sel0 0 dc 0
.param gain_low=0
Vgain gain_low 0 dc {gain_low*vdd}
Ctest test_out 0 2p
Rtest test_out 0 10Meg

* ports, 50 ohm per side, mixer load kept at the output
V1 rf_inp 0 dc 0 ac 1 portnum 1 z0 50
V2 rf_inn 0 dc 0 ac 1 portnum 2 z0 50
Cmix_p rf_outp 0 150f
Cmix_n rf_outn 0 150f
Cblk_p rf_outp out_p 10p
Cblk_n rf_outn out_n 10p
V3 out_p 0 dc 0 ac 1 portnum 3 z0 50
V4 out_n 0 dc 0 ac 1 portnum 4 z0 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15

* the band in 25 MHz steps, 5.8 GHz at index 3
sp lin 6 5.725e9 5.85e9
wrdata top_high.txt @S@

alterparam gain_low=1
reset
sp lin 6 5.725e9 5.85e9
wrdata top_low.txt @S@
.endc
.end
