mode: gain and vbias through a change of gain_low each way, with a tone applied

.include spice/lna_top.spice

* -25 dBm available, as EMF in antiphase through 50 ohm a side
* The tone is applied only in bursts around each read, because a tone over
* the whole 600 ns holds the step near 10 ps, and one such run of the
* schematic was still going after 16 minutes.
* Each burst is on 6 ns before its read, and the tank settles in 2 ns.
Vburst burst 0 pwl(0 0 204n 0 205n 1 215n 1 216n 0 284n 0 285n 1 295n 1 296n 0
+ 494n 0 495n 1 505n 1 506n 0 584n 0 585n 1 595n 1 596n 0)
Binp gen_p 0 v = 25.15m*v(burst)*sin(2*pi*5.8e9*time)
Binn gen_n 0 v = -25.15m*v(burst)*sin(2*pi*5.8e9*time)
Rgen_p gen_p rf_inp 50
Rgen_n gen_n rf_inn 50

Xdut rf_inp rf_inn rf_outp rf_outn iref test_sel1 test_sel0 gain_low test_out vdd 0 lna_top

* mixer load and the 50 ohm terminations of the rows
Cmixp rf_outp 0 150f
Cmixn rf_outn 0 150f
Cblkp rf_outp loadp 20p
Cblkn rf_outn loadn 20p
Rloadp loadp 0 50
Rloadn loadn 0 50

* supplies and control pins
Vdd vdd 0 {vdd}
Iref 0 iref 100u
Vsel1 test_sel1 0 dc 0
Vsel0 test_sel0 0 dc 0
Ctest test_out 0 2p
Rtest test_out 0 10Meg

* gain_low up at 10 ns and down at 300 ns, through 1 kOhm with 100 ps edges
Vgain gain_drive 0 pwl(0 0 10n 0 10.1n {vdd} 300n {vdd} 300.1n 0)
Rgain gain_drive gain_low 1k

.option method=trap klu

.control
save loadp loadn xdut.vbias
option reltol=1e-4 trtol=1
tran 100p 600n

* output swing 201 to 205 ns after each change, and at the end of each mode
let out = v(loadp) - v(loadn)
meas tran low_early pp out from=211n to=215n
meas tran low_final pp out from=291n to=295n
meas tran high_early pp out from=501n to=505n
meas tran high_final pp out from=591n to=595n
let low_error = abs(20*log10(low_early/low_final))
let high_error = abs(20*log10(high_early/high_final))
let settle_error_db = low_error + (high_error - low_error)*(high_error gt low_error)
let mode_step_db = 20*log10(high_final/low_final)
echo "mode_step_db = $&mode_step_db"
echo "settle_error_db = $&settle_error_db"

* vbias against its value before the first change
meas tran vbias_start avg v(xdut.vbias) from=8n to=10n
meas tran vbias_high max v(xdut.vbias) from=10n to=600n
meas tran vbias_low min v(xdut.vbias) from=10n to=600n
let rise = vbias_high - vbias_start
let fall = vbias_start - vbias_low
let vbias_shift_mv = 1e3*(rise + (fall - rise)*(fall gt rise))
echo "vbias_shift_mv = $&vbias_shift_mv"
.endc
.end
