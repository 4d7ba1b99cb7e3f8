top: whole IP from a supply and reference ramp, amplifying a tone while the test mux steps

.include spice/lna_top.spice

* -25 dBm available from 600 ns, as EMF in antiphase
Vinp rf_inp 0 dc 0 sin(0 25.15m 5.8G 600n)
Vinn rf_inn 0 dc 0 sin(0 -25.15m 5.8G 600n)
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

* supply and reference ramps
Vdd vdd 0 pwl(0 0 1n 0 11n {vdd})
Iref 0 iref pwl(0 0 2n 0 12n 100u)

* Selects 00, then 01 at 615 ns, 10 at 632 ns and 11 at 647 ns, through
* 1 kOhm. The step from 01 to 10 passes 2 ns through 00, as a tester does,
* because a skewed step through 11 knocks vbias.
Vsel1 sel1_drive 0 pwl(0 0 632n 0 632.1n {vdd})
Vsel0 sel0_drive 0 pwl(0 0 615n 0 615.1n {vdd} 630n {vdd} 630.1n 0 647n 0 647.1n {vdd})
Rsel1 sel1_drive test_sel1 1k
Rsel0 sel0_drive test_sel0 1k

* high gain, as the rows are
Vgain gain_low 0 dc 0

* tester
Ctester test_out 0 2p
Rtester test_out 0 10meg

.control
save v(vdd) i(vdd) v(iref) v(loadp) v(loadn) v(xdut.vbias)
* The gate feeds settle with about 57 ns (18 kOhm on 3.15 pF), so the idle
* power is read ten time constants after the ramp and the tone starts at
* 600 ns. The step is left free up to 100 ps, because a fixed fine step
* through the ramp costs most of the run. With reltol=1e-4 and trtol=1 the
* free trapezoidal step reads the gain within 0.01 dB of a 2 ps one, where
* the default tolerances read 0.17 dB low and Gear 0.8 dB low. KLU factors
* the matrix of the extracted core in about 40% less time, same figures.
option reltol=1e-4 trtol=1 klu
tran 100p 662n

* idle power after the ramp, tone off and mux off
meas tran idd_idle avg i(vdd) from=580n to=600n
meas tran vdd_idle avg v(vdd) from=580n to=600n
meas tran viref_idle avg v(iref) from=580n to=600n
meas tran vbias_v avg v(xdut.vbias) from=580n to=600n
let power_mw = (-idd_idle * vdd_idle + viref_idle * 100e-6) * 1e3
echo "power_mw = $&power_mw"

* drift of the idle supply current over the 20 ns before the read
meas tran idd_early avg i(vdd) from=560n to=580n
let power_drift_pct = 100 * (idd_idle - idd_early) / idd_idle
echo "power_drift_pct = $&power_drift_pct"

* vbias knock when the tester selects the bias sense at 647 ns
meas tran vbias_before avg v(xdut.vbias) from=640n to=647n
meas tran vbias_high max v(xdut.vbias) from=647n to=662n
meas tran vbias_low min v(xdut.vbias) from=647n to=662n
meas tran vbias_end avg v(xdut.vbias) from=658n to=662n
let knock_up = vbias_high - vbias_before
let knock_down = vbias_before - vbias_low
let vbias_knock_mv = 1e3 * knock_up
if knock_down > knock_up
  let vbias_knock_mv = 1e3 * knock_down
end
let vbias_left_mv = 1e3 * (vbias_end - vbias_before)
echo "vbias_knock_mv = $&vbias_knock_mv"
echo "vbias_left_mv = $&vbias_left_mv"

* transducer gain in each select state
let pavail = 50.3e-3 * 50.3e-3 / 800
let vload = v(loadp) - v(loadn)
meas tran vout00 rms vload from=607n to=615n
meas tran vout01 rms vload from=622n to=630n
meas tran vout10 rms vload from=639n to=647n
meas tran vout11 rms vload from=654n to=662n
let gain00 = 10 * log10(vout00 * vout00 / 100 / pavail)
let gain01 = 10 * log10(vout01 * vout01 / 100 / pavail)
let gain10 = 10 * log10(vout10 * vout10 / 100 / pavail)
let gain11 = 10 * log10(vout11 * vout11 / 100 / pavail)
echo "gain_sel00_db = $&gain00"
echo "gain_sel01_db = $&gain01"
echo "gain_sel10_db = $&gain10"
echo "gain_sel11_db = $&gain11"
compose gains values $&gain00 $&gain01 $&gain10 $&gain11
let gain_db = vecmin(gains)
echo "gain_db = $&gain_db"
.endc

.end
