model_pair: drain current of each pair side against its gate drive, on DC feeds

* The model bench completes this template and runs it in its run folder.
.include @HEADER@
.include @NETLIST@

* lna_top less its coils, at the top level so every core net has its name
@TOP@

* the coils as DC feeds, open at 5.8 GHz
@FEEDS@
Xfeeds @COIL_NODES@ model_feeds
Rsource_p rf_inp 0 50
Rsource_n rf_inn 0 50

* supplies and control pins, as in the sparams bench
Vdd vdd 0 dc {vdd}
Iref 0 iref dc 100u
Vsel1 test_sel1 0 dc 0
Vsel0 test_sel0 0 dc 0
Vgain gain_low 0 dc 0
Ctest test_out 0 2p
Rtest test_out 0 10Meg

* Current forced into vbias moves both gates through the gate feeds, which
* carry no DC. The point at zero is the operating point itself.
Iforce 0 vbias dc 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* about -120 to +115 mV of vgs at typical
dc Iforce -500u 750u 50u
let vgs_p = v(@GATE_P@) - v(src_p)
let vgs_n = v(@GATE_N@) - v(src_n)
let id_p = i(v.xfeeds.vsense_p)
let id_n = i(v.xfeeds.vsense_n)
let vd_p = v(rf_outp)
let vd_n = v(rf_outn)
wrdata pair_sweep.txt vgs_p id_p vgs_n id_n vd_p vd_n
.endc
.end
