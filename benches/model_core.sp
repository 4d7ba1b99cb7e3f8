model_core: lna_core on DC feeds, admittance and noise at its RF nets, and its gates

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

* ports through 1 uF on the six nets that the coils reach
Cport1 gin_p port1 1u
Vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
Cport2 gin_n port2 1u
Vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
Cport3 src_p port3 1u
Vport3 port3 0 dc 0 ac 1 portnum 3 z0 50
Cport4 src_n port4 1u
Vport4 port4 0 dc 0 ac 1 portnum 4 z0 50
Cport5 rf_outp port5 1u
Vport5 port5 0 dc 0 ac 1 portnum 5 z0 50
Cport6 rf_outn port6 1u
Vport6 port6 0 dc 0 ac 1 portnum 6 z0 50

* Ports 7 and 8 read the pair's gates behind the DC blocks through buffers
* and 50 ohm, so they load nothing. The sp analysis slows down several times
* past eight ports, which is why the detector has its own deck.
Egate_p buffer_p 0 @GATE_P@ 0 1
Rgate_p buffer_p gate_sense_p 50 noisy=0
Cport7 gate_sense_p port7 1u
Vport7 port7 0 dc 0 ac 1 portnum 7 z0 50
Egate_n buffer_n 0 @GATE_N@ 0 1
Rgate_n buffer_n gate_sense_n 50 noisy=0
Cport8 gate_sense_n port8 1u
Vport8 port8 0 dc 0 ac 1 portnum 8 z0 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* the band in 25 MHz steps, 5.8 GHz at index 3, with noise
sp lin 6 5.725e9 5.85e9 1
wrdata core_y.txt @Y@
wrdata core_cy.txt @CY@

* The tone spacing and twice the carrier, for the pair's square term. A
* two-point lin sweep stops after its first point in ngspice 45, so three
* are run and the middle one is not read.
sp lin 3 10e6 11.6e9
wrdata core_mixing.txt @Y@
.endc
.end
