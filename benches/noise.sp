noise: noise figure of lna_top at 5.8 GHz

.include spice/lna_top.spice

Xdut rf_inp rf_inn rf_outp rf_outn iref test_sel1 test_sel0 gain_low test_out vdd 0 lna_top

* supplies and control pins
Vdd vdd 0 dc {vdd}
Iref 0 iref dc 100u
Vsel1 test_sel1 0 dc 0
Vsel0 test_sel0 0 dc 0
.param gain_low=0
Vgain gain_low 0 dc {gain_low*vdd}
Ctest test_out 0 2p
Rtest test_out 0 10Meg

* source, one floating generator between two 50 ohm resistors at 290 K
* ngspice 45 adds tnom to a resistor's instance temp in .noise, so tnom is
* pinned at 27 C and 290 K is written as temp=-10.15. The noise_pad bench
* checks the arrangement at every corner. The 1 GOhm legs give the input a
* DC reference only.
.option tnom=27
Vsrc gen_p gen_n dc 0 ac 1
Rsrc_p gen_p rf_inp 50 temp=-10.15
Rsrc_n rf_inn gen_n 50 temp=-10.15
Rref_p gen_p 0 1G noisy=0
Rref_n gen_n 0 1G noisy=0

* load, noiseless 50 ohm per side after the DC blocks
Cmix_p rf_outp 0 150f
Cmix_n rf_outn 0 150f
Cblk_p rf_outp out_p 10p
Cblk_n rf_outn out_n 10p
Rload_p out_p 0 50 noisy=0
Rload_n out_n 0 50 noisy=0

.control
op

* three points around 5.8 GHz so the summary has a band to integrate
noise v(out_p,out_n) Vsrc lin 3 5.79e9 5.81e9 1
setplot noise1
let f = real(frequency)
let nf_db = 10*log10(inoise_spectrum[1]^2/(4*1.380649e-23*290*100))
let gain_db = 20*log10(onoise_spectrum[1]/inoise_spectrum[1])
if abs(f[1] - 5.8e9) < 1e3
  echo "nf_db = $&nf_db"
  set nf_high = "$&nf_db"
  set gain_high = "$&gain_db"
end

* each element's output noise over that band, and the flat netlist that
* names its nets, for the post
setplot noise2
print all > noise_summary.txt
listing expand > listing.txt

* noise figure against frequency, for the datasheet
noise v(out_p,out_n) Vsrc lin 81 4e9 8e9
setplot noise3
let nf_all = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*100))
set wr_singlescale
set wr_vecnames
wrdata nf_curve.txt nf_all

* low gain, same instance and source
* The row holds the low-gain NF to the step plus the high-gain NF plus
* 1 dB, with the step read from this bench's own voltage gains.
alterparam gain_low=1
reset
op
noise v(out_p,out_n) Vsrc lin 3 5.79e9 5.81e9 1
setplot noise5
let f = real(frequency)
let nf_low_db = 10*log10(inoise_spectrum[1]^2/(4*1.380649e-23*290*100))
let noise_step_db = $gain_high - 20*log10(onoise_spectrum[1]/inoise_spectrum[1])
let nf_low_margin_db = noise_step_db + $nf_high + 1 - nf_low_db
if abs(f[1] - 5.8e9) < 1e3
  echo "nf_low_db = $&nf_low_db"
  echo "noise_step_db = $&noise_step_db"
  echo "nf_low_margin_db = $&nf_low_margin_db"
end
.endc
.end
