ds_power: supply current 250 to 300 ns after a dead start with iref at 0, turn-on after iref steps to 100 uA, iref's pin voltage and test_out in each select state

.include spice/lna_top.spice

Xdut rf_inp rf_inn rf_outp rf_outn iref test_sel1 test_sel0 gain_low test_out vdd 0 lna_top

* no tone, the source resistance on the inputs and the mixer on the outputs
Rsrc_p rf_inp 0 50
Rsrc_n rf_inn 0 50
Cmix_p rf_outp 0 150f
Cmix_n rf_outn 0 150f

* Supply up from 1 to 11 ns with iref at 0, then iref to 100 uA at 300 ns
* with a 1 ns edge. The operating point with iref at 0 does not converge at
* slow_cold, so the run starts from a dead supply.
Vdd vdd 0 pwl(0 0 1n 0 11n {vdd})
Iref 0 iref pwl(0 0 300n 0 301n 100u)

* Selects 00 until 1100 ns, then 01, 10 from 1302 ns and 11 from 1500 ns,
* through 1 kOhm with 100 ps edges. The step from 01 to 10 passes 2 ns
* through 00, as the tester does.
Vsel1 sel1_drive 0 pwl(0 0 1302n 0 1302.1n {vdd})
Vsel0 sel0_drive 0 pwl(0 0 1100n 0 1100.1n {vdd} 1300n {vdd} 1300.1n 0 1500n 0 1500.1n {vdd})
Rsel1 sel1_drive test_sel1 1k
Rsel0 sel0_drive test_sel0 1k
.param gain_low=0
Vgain gain_low 0 dc {gain_low*vdd}

* tester
Ctest test_out 0 2p
Rtest test_out 0 10Meg

.option method=trap klu

.control
save v(vdd) i(vdd) v(iref) v(test_out) v(xdut.vbias) v(xdut.det) v(xdut.rep)
option reltol=1e-4
tran 1n 1900n 0 1n

* iref at 0, 250 to 300 ns after the supply ramp: vbias is still charging
* through the bias mirrors' leakage, so this is not the settled current
meas tran idd_off avg i(vdd) from=250n to=300n
meas tran viref_off avg v(iref) from=250n to=300n
meas tran test_out_off avg v(test_out) from=250n to=300n
let powerdown_ua = -idd_off*1e6

* settled, 750 to 800 ns after the step
meas tran idd_on avg i(vdd) from=1050n to=1100n
meas tran vdd_on avg v(vdd) from=1050n to=1100n
meas tran vbias_on avg v(xdut.vbias) from=1050n to=1100n
meas tran viref_on avg v(iref) from=1050n to=1100n
let power_mw = 1e3*(-idd_on*vdd_on + viref_on*100e-6)

* turn-on, the last time after the step that vbias or the supply current
* sits outside 1% of its settled value
let after = (time gt 301n) * (time lt 1100n)
let vbias_out = abs(v(xdut.vbias) - vbias_on) gt 0.01*vbias_on
let idd_out = abs(i(vdd) - idd_on) gt 0.01*abs(idd_on)
let vbias_settle_ns = 1e9*(vecmax(time*after*vbias_out) - 301e-9)
let idd_settle_ns = 1e9*(vecmax(time*after*idd_out) - 301e-9)

* test_out, 30 ns after each select edge for 8 ns, and again at each end
* The bias sense is read 300 ns after its edge.
meas tran test_out_00 avg v(test_out) from=1050n to=1100n
meas tran test_out_01 avg v(test_out) from=1130n to=1138n
meas tran test_out_01_end avg v(test_out) from=1290n to=1300n
meas tran test_out_10 avg v(test_out) from=1332n to=1340n
meas tran test_out_10_end avg v(test_out) from=1490n to=1500n
meas tran test_out_11 avg v(test_out) from=1800n to=1808n
meas tran test_out_11_end avg v(test_out) from=1890n to=1900n
meas tran det_node avg v(xdut.det) from=1050n to=1100n
meas tran rep_node avg v(xdut.rep) from=1050n to=1100n
meas tran vbias_end avg v(xdut.vbias) from=1890n to=1900n

echo "powerdown_ua = $&powerdown_ua"
echo "viref_off_v = $&viref_off"
echo "test_out_off_v = $&test_out_off"
echo "power_mw = $&power_mw"
echo "viref_v = $&viref_on"
echo "vbias_v = $&vbias_on"
echo "vbias_settle_ns = $&vbias_settle_ns"
echo "idd_settle_ns = $&idd_settle_ns"
echo "test_out_00_v = $&test_out_00"
echo "test_out_01_v = $&test_out_01"
echo "test_out_01_end_v = $&test_out_01_end"
echo "test_out_10_v = $&test_out_10"
echo "test_out_10_end_v = $&test_out_10_end"
echo "test_out_11_v = $&test_out_11"
echo "test_out_11_end_v = $&test_out_11_end"
echo "det_v = $&det_node"
echo "rep_v = $&rep_node"
echo "vbias_end_v = $&vbias_end"
.endc
.end
