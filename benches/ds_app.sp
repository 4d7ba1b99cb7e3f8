ds_app: output side of lna_top at the application load, the mixer's 150 fF alone, in both gains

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

* Input ports, 50 ohm a side, with 1 V of differential EMF for the ac runs.
* rterm opens the output ports for the ac runs, so the mixer is the load.
.param rterm=1m
V1 rf_inp 0 dc 0 ac 0.5 portnum 1 z0 50
V2 rf_inn 0 dc 0 ac 0.5 180 portnum 2 z0 50
Cmix_p rf_outp 0 150f
Cmix_n rf_outn 0 150f
Cblk_p rf_outp term_p 10p
Cblk_n rf_outn term_n 10p
Rterm_p term_p port_p {rterm}
Rterm_n term_n port_n {rterm}
V3 port_p 0 dc 0 portnum 3 z0 50
V4 port_n 0 dc 0 portnum 4 z0 50

.option klu

.control
let omega = 2*pi*5.8e9
* per-side peak EMF of -25 dBm available, and the low-gain test tone 13 dB up
let emf = 25.15e-3
let emf_low = emf * 10^(13/20)

foreach gain 0 1
  alterparam gain_low=$gain
  alterparam rterm=1m
  reset
  op

  * S-parameters with the mixer in place, 5 MHz grid so 960 is 5.8 GHz
  sp lin 3801 1e9 20e9
  let sdd21 = (s_3_1 - s_3_2 - s_4_1 + s_4_2)/2
  let sdd11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2)/2
  let sdd12 = (s_1_3 - s_1_4 - s_2_3 + s_2_4)/2
  let sdd22 = (s_3_3 - s_3_4 - s_4_3 + s_4_4)/2
  let s21 = db(sdd21)
  let s11 = db(sdd11)
  let s12 = db(sdd12)
  let s22 = db(sdd22)
  set wr_singlescale
  set wr_vecnames
  set curve_file = ds_sparams_high.txt
  if $gain = 1
    set curve_file = ds_sparams_low.txt
  end
  wrdata $curve_file s21 s11 s12 s22

  * the IP's own output impedance, behind the mixer and the port's DC block
  let zdd22 = 100*(1 + sdd22[960])/(1 - sdd22[960])
  let znode = zdd22 - 2/(j(1)*omega*10e-12)
  let yout = 1/znode - j(1)*omega*75e-15
  let zout = 1/yout
  let s22_db = db(sdd22[960])
  let zout_re_ohm = real(zout)
  let zout_im_ohm = imag(zout)
  let rout_par_ohm = 1/real(yout)
  let cout_par_ff = imag(yout)/omega*1e15
  let grid_error = abs(real(frequency[960]) - 5.8e9)
  set s22_value = "$&s22_db"
  set zout_re = "$&zout_re_ohm"
  set zout_im = "$&zout_im_ohm"
  set rout_par = "$&rout_par_ohm"
  set cout_par = "$&cout_par_ff"
  set grid_sp = "$&grid_error"

  * gain into the mixer alone, 2 vout / EMF, and the swing a side
  alterparam rterm=1e12
  reset
  ac lin 3 5.75e9 5.85e9
  let vout = v(rf_outp) - v(rf_outn)
  let app_gain_db = db(2*vout[1])
  let swing_mv = 1e3*emf*2*mag(v(rf_outp)[1])
  let swing_n_mv = 1e3*emf*2*mag(v(rf_outn)[1])
  let swing_low_tone_mv = 1e3*emf_low*2*mag(v(rf_outp)[1])
  let grid_error = abs(real(frequency[1]) - 5.8e9)
  if ($grid_sp < 1e3) & (grid_error < 1e3)
    if $gain = 0
      echo "s22_app_db = $s22_value"
      echo "zout_re_ohm = $zout_re"
      echo "zout_im_ohm = $zout_im"
      echo "rout_par_ohm = $rout_par"
      echo "cout_par_ff = $cout_par"
      echo "app_gain_db = $&app_gain_db"
      echo "swing_mv = $&swing_mv"
      echo "swing_n_mv = $&swing_n_mv"
    else
      echo "s22_low_db = $s22_value"
      echo "zout_low_re_ohm = $zout_re"
      echo "zout_low_im_ohm = $zout_im"
      echo "rout_low_par_ohm = $rout_par"
      echo "cout_low_par_ff = $cout_par"
      echo "app_gain_low_db = $&app_gain_db"
      echo "swing_low_mv = $&swing_mv"
      echo "swing_low_tone_mv = $&swing_low_tone_mv"
    end
  end
end
.endc
.end
