stress: drain-source, gate-drain and gate-source peaks of the pair with the mixer load alone, in both gains

.include spice/lna_top.spice

* available tone power into 100 ohm differential, as EMF in antiphase
* through 50 ohm a side (the stress_low row reads -10 dBm)
.param pin_dbm=-10
.param emf={0.5*sqrt(0.8*pwr(10, pin_dbm/10))}
.csparam tone_dbm={pin_dbm}
.param gain_low=1
Vinp gen_p 0 dc 0 sin(0 {emf} 5.8G)
Vinn gen_n 0 dc 0 sin(0 {-emf} 5.8G)
Rgen_p gen_p rf_inp 50
Rgen_n gen_n rf_inn 50

Xdut rf_inp rf_inn rf_outp rf_outn iref test_sel1 test_sel0 gain_low test_out vdd 0 lna_top

* the mixer alone, as in the application
Cmixp rf_outp 0 150f
Cmixn rf_outn 0 150f

* supplies and control pins
Vdd vdd 0 {vdd}
Iref 0 iref 100u
Vsel1 test_sel1 0 dc 0
Vsel0 test_sel0 0 dc 0
Vgain gain_low 0 dc {gain_low*vdd}
Ctest test_out 0 2p
Rtest test_out 0 10Meg

* The tank and the input loop settle within 3 ns of the tone's start. A
* 2 ps trapezoidal step reads the peak within 1 mV of a 1 ps one.
.option method=trap klu

.control
save rf_outp rf_outn xdut.src_p xdut.src_n xdut.xcore.xpair_gate_p xdut.xcore.xpair_gate_n
tran 2p 4n 0 2p
echo "pin_avail_dbm = $&tone_dbm"

* peaks over the last period, worse side
let vds_p = v(rf_outp) - v(xdut.src_p)
let vds_n = v(rf_outn) - v(xdut.src_n)
let vgd_p = abs(v(xdut.xcore.xpair_gate_p) - v(rf_outp))
let vgd_n = abs(v(xdut.xcore.xpair_gate_n) - v(rf_outn))
let vgs_p = abs(v(xdut.xcore.xpair_gate_p) - v(xdut.src_p))
let vgs_n = abs(v(xdut.xcore.xpair_gate_n) - v(xdut.src_n))
meas tran vds_low_p max vds_p from=3n to=4n
meas tran vds_low_n max vds_n from=3n to=4n
meas tran vgd_low_p max vgd_p from=3n to=4n
meas tran vgd_low_n max vgd_n from=3n to=4n
meas tran vgs_low_p max vgs_p from=3n to=4n
meas tran vgs_low_n max vgs_n from=3n to=4n
let vds_peak_low_v = vds_low_p + (vds_low_n - vds_low_p)*(vds_low_n gt vds_low_p)
let vgd_peak_low_v = vgd_low_p + (vgd_low_n - vgd_low_p)*(vgd_low_n gt vgd_low_p)
let vgs_peak_low_v = vgs_low_p + (vgs_low_n - vgs_low_p)*(vgs_low_n gt vgs_low_p)
echo "vds_peak_low_v = $&vds_peak_low_v"
echo "vgd_peak_low_v = $&vgd_peak_low_v"
echo "vgs_peak_low_v = $&vgs_peak_low_v"

* High gain at the same level. Its measures take their own names, because a
* failed measure keeps the value of the low-gain run.
alterparam gain_low=0
reset
tran 2p 4n 0 2p
let vds_p = v(rf_outp) - v(xdut.src_p)
let vds_n = v(rf_outn) - v(xdut.src_n)
let vgd_p = abs(v(xdut.xcore.xpair_gate_p) - v(rf_outp))
let vgd_n = abs(v(xdut.xcore.xpair_gate_n) - v(rf_outn))
let vgs_p = abs(v(xdut.xcore.xpair_gate_p) - v(xdut.src_p))
let vgs_n = abs(v(xdut.xcore.xpair_gate_n) - v(xdut.src_n))
meas tran vds_high_p max vds_p from=3n to=4n
meas tran vds_high_n max vds_n from=3n to=4n
meas tran vgd_high_p max vgd_p from=3n to=4n
meas tran vgd_high_n max vgd_n from=3n to=4n
meas tran vgs_high_p max vgs_p from=3n to=4n
meas tran vgs_high_n max vgs_n from=3n to=4n
let vds_peak_high_v = vds_high_p + (vds_high_n - vds_high_p)*(vds_high_n gt vds_high_p)
let vgd_peak_high_v = vgd_high_p + (vgd_high_n - vgd_high_p)*(vgd_high_n gt vgd_high_p)
let vgs_peak_high_v = vgs_high_p + (vgs_high_n - vgs_high_p)*(vgs_high_n gt vgs_high_p)
echo "vds_peak_high_v = $&vds_peak_high_v"
echo "vgd_peak_high_v = $&vgd_peak_high_v"
echo "vgs_peak_high_v = $&vgs_peak_high_v"
.endc
.end
