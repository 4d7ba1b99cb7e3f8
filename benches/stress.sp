stress: drain-source peak of the pair at -10 dBm with the mixer load alone, in both gains

.include spice/lna_top.spice

* -10 dBm available, as EMF in antiphase through 50 ohm a side
.param gain_low=1
Vinp gen_p 0 dc 0 sin(0 141.4m 5.8G)
Vinn gen_n 0 dc 0 sin(0 -141.4m 5.8G)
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
save rf_outp rf_outn xdut.src_p xdut.src_n
tran 2p 4n 0 2p
let vds_p = v(rf_outp) - v(xdut.src_p)
let vds_n = v(rf_outn) - v(xdut.src_n)
meas tran peak_p max vds_p from=3n to=4n
meas tran peak_n max vds_n from=3n to=4n
let vds_peak_low_v = peak_p + (peak_n - peak_p)*(peak_n gt peak_p)
echo "vds_peak_low_v = $&vds_peak_low_v"

* high gain at the same level, for the record
alterparam gain_low=0
reset
tran 2p 4n 0 2p
let vds_p = v(rf_outp) - v(xdut.src_p)
let vds_n = v(rf_outn) - v(xdut.src_n)
meas tran peak_p max vds_p from=3n to=4n
meas tran peak_n max vds_n from=3n to=4n
let vds_peak_high_v = peak_p + (peak_n - peak_p)*(peak_n gt peak_p)
echo "vds_peak_high_v = $&vds_peak_high_v"
.endc
.end
