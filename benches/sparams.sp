sparams: mixed-mode S-parameters of lna_top, 1 to 20 GHz

.include spice/lna_top.spice

* coupling of the windings, lowered by a row to hold S12 with a weaker
* transformer, and the coils' Q, swept for the datasheet
.param coil_k=0.7 coil_q=8

Xdut rf_inp rf_inn rf_outp rf_outn iref test_sel1 test_sel0 gain_low test_out vdd 0 lna_top k={coil_k} q={coil_q}

* supplies and control pins
Vdd vdd 0 dc {vdd}
Iref 0 iref dc 100u
Vsel1 test_sel1 0 dc 0
Vsel0 test_sel0 0 dc 0
.param gain_low=0
Vgain gain_low 0 dc {gain_low*vdd}
Ctest test_out 0 2p
Rtest test_out 0 10Meg

* ports, 50 ohm per side
* The inputs are not DC-blocked because the IP blocks DC itself and the
* port has to give rf_inp and rf_inn their ground reference.
V1 rf_inp 0 dc 0 ac 1 portnum 1 z0 50
V2 rf_inn 0 dc 0 ac 1 portnum 2 z0 50
Cmix_p rf_outp 0 150f
Cmix_n rf_outn 0 150f
Cblk_p rf_outp out_p 10p
Cblk_n rf_outn out_n 10p
V3 out_p 0 dc 0 ac 1 portnum 3 z0 50
V4 out_n 0 dc 0 ac 1 portnum 4 z0 50

* KLU factors the matrix in less time than the default solver, with the
* same figures.
.option klu

.control
op
let vin_op = v(rf_inp)
let idd_ma = -i(vdd)*1e3
let power_mw = idd_ma*v(vdd)
echo "vin_op_v = $&vin_op"
echo "idd_ma = $&idd_ma"
echo "power_mw = $&power_mw"

* 5 MHz grid, so 5.725, 5.8 and 5.85 GHz are points
sp lin 3801 1e9 20e9

* mixed mode, ports 1 and 2 in, 3 and 4 out
let sdd11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2)/2
let sdd21 = (s_3_1 - s_3_2 - s_4_1 + s_4_2)/2
let sdd12 = (s_1_3 - s_1_4 - s_2_3 + s_2_4)/2
let sdd22 = (s_3_3 - s_3_4 - s_4_3 + s_4_4)/2
let scc21 = (s_3_1 + s_3_2 + s_4_1 + s_4_2)/2
let delta = sdd11*sdd22 - sdd12*sdd21
let rollett = (1 - mag(sdd11)^2 - mag(sdd22)^2 + mag(delta)^2)/(2*mag(sdd12*sdd21))

let f = real(frequency)
let center = 960
let s21_db = db(sdd21[center])
let s12_db = db(sdd12[center])
let s22_db = db(sdd22[center])
let s21_cm_db = db(scc21[center])
let outside = (f lt 5.7249e9) + (f gt 5.8501e9)
let s11_db = vecmax(db(sdd11) - 1000*outside)
let k_min = vecmin(rollett)
let delta_max = vecmax(mag(delta))
let s21_all = db(sdd21)
let s21_peak_db = vecmax(s21_all)
let f_peak_ghz = vecmax(f*(s21_all ge s21_peak_db))/1e9

* output resonance, where the IP side of the DC blocks turns real
let zdd22 = 100*(1 + sdd22)/(1 - sdd22)
let zout_im = imag(zdd22) + 2/(2*pi*f*10e-12)
* meas when on an sp vector crashes ngspice 45, so take the last point of
* 3 to 10 GHz that is still inductive
let f_tank = vecmax(f*(zout_im gt 0)*(f gt 3e9)*(f lt 10e9))
let f_tank_ghz = f_tank/1e9

* curves for the datasheet
let s11_all = db(sdd11)
let s12_all = db(sdd12)
let s22_all = db(sdd22)
set wr_singlescale
set wr_vecnames
wrdata sparams_curve.txt s21_all s11_all s12_all s22_all

* print nothing if the grid moved
if abs(f[center] - 5.8e9) < 1e3
  echo "s21_db = $&s21_db"
  echo "s11_db = $&s11_db"
  echo "s12_db = $&s12_db"
  echo "s22_db = $&s22_db"
  echo "k_min = $&k_min"
  echo "delta_max = $&delta_max"
  echo "s21_peak_db = $&s21_peak_db"
  echo "f_peak_ghz = $&f_peak_ghz"
  echo "s21_cm_db = $&s21_cm_db"
  if (f_tank > 3.1e9) & (f_tank < 9.9e9)
    echo "f_tank_ghz = $&f_tank_ghz"
  end
end
set s21_high = "$&s21_db"
set s21_cm_high = "$&s21_cm_db"

* low gain, gain_low at vdd, same instance
alterparam gain_low=1
reset
op
let vpad_low_mv = v(xdut.pad_p)*1e3
echo "vpad_low_mv = $&vpad_low_mv"
sp lin 3801 1e9 20e9
let sdd11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2)/2
let sdd21 = (s_3_1 - s_3_2 - s_4_1 + s_4_2)/2
let sdd12 = (s_1_3 - s_1_4 - s_2_3 + s_2_4)/2
let sdd22 = (s_3_3 - s_3_4 - s_4_3 + s_4_4)/2
let scc21 = (s_3_1 + s_3_2 + s_4_1 + s_4_2)/2
let delta = sdd11*sdd22 - sdd12*sdd21
let rollett = (1 - mag(sdd11)^2 - mag(sdd22)^2 + mag(delta)^2)/(2*mag(sdd12*sdd21))
let f = real(frequency)
let center = 960
let outside = (f lt 5.7249e9) + (f gt 5.8501e9)
let s21_low_db = db(sdd21[center])
let step_db = $s21_high - s21_low_db
let s21_cm_low_db = db(scc21[center])
let step_cm_db = $s21_cm_high - s21_cm_low_db
let s12_low_db = db(sdd12[center])
let s11_low_db = vecmax(db(sdd11) - 1000*outside)
let k_min_low = vecmin(rollett)
let delta_max_low = vecmax(mag(delta))
let s21_low_all = db(sdd21)
let s11_low_all = db(sdd11)
wrdata sparams_low_curve.txt s21_low_all s11_low_all
if abs(f[center] - 5.8e9) < 1e3
  echo "s21_low_db = $&s21_low_db"
  echo "step_db = $&step_db"
  echo "s21_cm_low_db = $&s21_cm_low_db"
  echo "step_cm_db = $&step_cm_db"
  echo "s11_low_db = $&s11_low_db"
  echo "s12_low_db = $&s12_low_db"
  echo "k_min_low = $&k_min_low"
  echo "delta_max_low = $&delta_max_low"
end
.endc
.end
