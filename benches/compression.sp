compression: single-tone gain, supply current and drain peaks of lna_top against available input power

.include spice/lna_top.spice

* available tone power into 100 ohm differential, as EMF in antiphase
.param pin_dbm=-25
.param emf={0.5*sqrt(0.8*pwr(10, pin_dbm/10))}
.csparam tone_dbm={pin_dbm}
.option method=trap

Vinp rf_inp 0 dc 0 sin(0 {emf} 5.8G)
Vinn rf_inn 0 dc 0 sin(0 {-emf} 5.8G)
Rsrcp rf_inp rf_inp_pin 50
Rsrcn rf_inn rf_inn_pin 50

Xdut rf_inp_pin rf_inn_pin rf_outp rf_outn iref test_sel1 test_sel0 gain_low test_out vdd 0 lna_top

* mixer load and the 50 ohm terminations of the rows
Cmixp rf_outp 0 150f
Cmixn rf_outn 0 150f
Cblkp rf_outp loadp 20p
Cblkn rf_outn loadn 20p
Rloadp loadp 0 50
Rloadn loadn 0 50

* supply, reference and mission mode (selects 00)
Vdd vdd 0 dc {vdd}
Iref 0 iref dc 100u
Vsel1 test_sel1 0 dc 0
Vsel0 test_sel0 0 dc 0
.param gain_low=0
Vgain gain_low 0 dc {gain_low*vdd}
Ctester test_out 0 2p
Rtester test_out 0 10meg

.control
* A 0 dBm run over 40 ns held its gain within 0.01 dB and its current within
* 0.2% from 5 ns on, so 29 periods from 5 ns are read.
save v(loadp) v(loadn) i(vdd) v(rf_outp) v(rf_outn) v(xdut.src_p) v(xdut.src_n) v(xdut.det)
+ v(xdut.pad_p) v(xdut.pad_n) v(xdut.xcore.xstep_mid_p) v(xdut.xcore.xstep_mid_n)
+ v(xdut.xcore.xstep_leg_p) v(xdut.xcore.xstep_leg_n)
tran 5p 10n 0 5p
let pavail = 1e-3 * 10^(tone_dbm/10)

* fundamental at the load
let vload = v(loadp) - v(loadn)
let phase = 2*pi*5.8e9*time
let vload_c = vload*cos(phase)
let vload_s = vload*sin(phase)
meas tran load_c integ vload_c from=5n to=10n
meas tran load_s integ vload_s from=5n to=10n
let amplitude = 2*sqrt(load_c^2 + load_s^2)/5n
let gain_db = 10*log10(amplitude^2/200/pavail)
let pout_dbm = 10*log10(amplitude^2/200/1e-3)

meas tran idd avg i(vdd) from=5n to=10n
let idd_ma = -1e3*idd

* drain extremes of each pair side, and the detector following the tone
meas tran drain_peak_p max v(rf_outp) from=5n to=10n
meas tran drain_peak_n max v(rf_outn) from=5n to=10n
meas tran drain_low_p min v(rf_outp) from=5n to=10n
meas tran drain_low_n min v(rf_outn) from=5n to=10n
let vds_p = v(rf_outp) - v(xdut.src_p)
let vds_n = v(rf_outn) - v(xdut.src_n)
meas tran vds_peak_p max vds_p from=5n to=10n
meas tran vds_peak_n max vds_n from=5n to=10n
meas tran det_v avg v(xdut.det) from=5n to=10n

echo "gain_db = $&gain_db"
echo "pout_dbm = $&pout_dbm"
echo "idd_ma = $&idd_ma"
echo "drain_peak_p_v = $&drain_peak_p"
echo "drain_peak_n_v = $&drain_peak_n"
echo "drain_low_p_v = $&drain_low_p"
echo "drain_low_n_v = $&drain_low_n"
echo "vds_peak_p_v = $&vds_peak_p"
echo "vds_peak_n_v = $&vds_peak_n"
echo "det_v = $&det_v"

* DC through the off switches of the gain step, from the drop across the
* pad's own resistors at their drawn values (arm 33.2 ohm, leg 10.7 ohm)
* The gate coil's side of pad is DC-blocked, so a series arm carries the
* bypass's DC and a leg the shunt switch's.
let arm_p = v(xdut.pad_p) - v(xdut.xcore.xstep_mid_p)
let arm_n = v(xdut.pad_n) - v(xdut.xcore.xstep_mid_n)
let leg_p = v(xdut.xcore.xstep_mid_p) - v(xdut.xcore.xstep_leg_p)
let leg_n = v(xdut.xcore.xstep_mid_n) - v(xdut.xcore.xstep_leg_n)
meas tran arm_p_dc avg arm_p from=5n to=10n
meas tran arm_n_dc avg arm_n from=5n to=10n
meas tran leg_p_dc avg leg_p from=5n to=10n
meas tran leg_n_dc avg leg_n from=5n to=10n
let bypass_dc_ua = 1e6*(abs(arm_p_dc) + abs(arm_n_dc))/2/33.2
let shunt_dc_ua = 1e6*(abs(leg_p_dc) + abs(leg_n_dc))/2/10.7
echo "bypass_dc_ua = $&bypass_dc_ua"
echo "shunt_dc_ua = $&shunt_dc_ua"
.endc
.end
