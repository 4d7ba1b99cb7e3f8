two_tone: third-order intercept of lna_top from two tones 50 MHz either side of 5.8 GHz

.include spice/lna_top.spice

* available power of each tone into 100 ohm differential, as EMF in antiphase
.param pin_dbm=-30
.param emf={0.5*sqrt(0.8*pwr(10, pin_dbm/10))}
.csparam tone_dbm={pin_dbm}
.option method=trap

Vinp1 rf_inp tone_p 0 sin(0 {emf} 5.75G)
Vinp2 tone_p 0 0 sin(0 {emf} 5.85G)
Vinn1 rf_inn tone_n 0 sin(0 {-emf} 5.75G)
Vinn2 tone_n 0 0 sin(0 {-emf} 5.85G)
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
* The products sit 60 to 80 dB under the tones, which only a 1 ps step
* resolves. Tones 100 MHz apart put every line on a 50 MHz grid, so 20 ns
* of settled waveform hold whole periods of each.
option reltol=1e-4
save v(loadp) v(loadn) v(xdut.pad_p) v(xdut.pad_n) v(xdut.xcore.xstep_mid_p) v(xdut.xcore.xstep_mid_n)
+ v(xdut.xcore.xstep_leg_p) v(xdut.xcore.xstep_leg_n)
tran 1p 28n 0 1p
* DC through the off switches of the gain step, from the drop across the
* pad's own resistors at their drawn values (arm 33.2 ohm, leg 10.7 ohm)
* The gate coil's side of pad is DC-blocked, so a series arm carries the
* bypass's DC and a leg the shunt switch's.
let arm_p = v(xdut.pad_p) - v(xdut.xcore.xstep_mid_p)
let arm_n = v(xdut.pad_n) - v(xdut.xcore.xstep_mid_n)
let leg_p = v(xdut.xcore.xstep_mid_p) - v(xdut.xcore.xstep_leg_p)
let leg_n = v(xdut.xcore.xstep_mid_n) - v(xdut.xcore.xstep_leg_n)
meas tran arm_p_dc avg arm_p from=8n to=28n
meas tran arm_n_dc avg arm_n from=8n to=28n
meas tran leg_p_dc avg leg_p from=8n to=28n
meas tran leg_n_dc avg leg_n from=8n to=28n
let bypass_dc_ua = 1e6*(abs(arm_p_dc) + abs(arm_n_dc))/2/33.2
let shunt_dc_ua = 1e6*(abs(leg_p_dc) + abs(leg_n_dc))/2/10.7
echo "bypass_dc_ua = $&bypass_dc_ua"
echo "shunt_dc_ua = $&shunt_dc_ua"


* Spectrum of the load voltage over 20 ns from 8 ns, on a uniform 1 ps grid
let vload = v(loadp) - v(loadn)
linearize vload
let window = vload[8000,27999]
let phase = 2*pi*5e7*time[8000,27999]
foreach line 113 115 117 119
  let line_c = mean(window*cos($line*phase))
  let line_s = mean(window*sin($line*phase))
  let line_$line = 2*sqrt(line_c^2 + line_s^2)
end

* per-tone power at the load and intercepts from each product
let pavail_dbm = tone_dbm
let p_low = 10*log10(line_115^2/200/1e-3)
let p_high = 10*log10(line_117^2/200/1e-3)
let im3_low = 10*log10(line_113^2/200/1e-3)
let im3_high = 10*log10(line_119^2/200/1e-3)
let gain_db = (p_low + p_high)/2 - pavail_dbm
let im3_low_dbc = im3_low - p_low
let im3_high_dbc = im3_high - p_high
let iip3_low_dbm = pavail_dbm - im3_low_dbc/2
let iip3_high_dbm = pavail_dbm - im3_high_dbc/2
let iip3_dbm = iip3_low_dbm - (iip3_low_dbm - iip3_high_dbm)*(iip3_high_dbm lt iip3_low_dbm)
echo "gain_db = $&gain_db"
echo "im3_low_dbc = $&im3_low_dbc"
echo "im3_high_dbc = $&im3_high_dbc"
echo "iip3_low_dbm = $&iip3_low_dbm"
echo "iip3_high_dbm = $&iip3_high_dbm"
echo "iip3_dbm = $&iip3_dbm"

.endc
.end
