model_detector: lna_detector alone at the drains' operating point, its load at 5.8 GHz

* The model bench completes this template and runs it in its run folder.
* This is the detector's schematic, as the extracted core holds it only flat.
.include @HEADER@
.include @BIAS@
.include @DETECTOR@

Xbias iref vbias vbdet vdd 0 lna_bias
Xdetector in_p in_n det rep vbdet vdd 0 lna_detector
Vdd vdd 0 dc {vdd}
Iref 0 iref dc 100u

* drains at their voltage from the pair deck, through 1 H
Vdrain_p drain_p 0 dc @DRAIN_P@
Ldrain_p drain_p in_p 1
Vdrain_n drain_n 0 dc @DRAIN_N@
Ldrain_n drain_n in_n 1

Cport1 in_p port1 1u
Vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
Cport2 in_n port2 1u
Vport2 port2 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15

sp lin 3 5.775e9 5.825e9
wrdata detector_y.txt y_1_1 y_1_2 y_2_1 y_2_2
.endc
.end
