detector: gain read through the detector test mode against S21 of the same instance

.include spice/lna_top.spice

.param rterm=1m atone=0

* Available tone power. The tone is 25.15 mV per side at -25 dBm and scales
* from there, so the default run applies exactly the level it always did.
.param pin_dbm=-25
.csparam tone_dbm={pin_dbm}
* KLU factors this matrix (about 41k entries with the extracted core) in
* about 40% less time than the default solver; .noise decks keep the default.
.option method=trap klu

* source ports, tone as EMF in antiphase
Vinp rf_inp 0 dc 0 sin(0 {atone} 5.8G) portnum 1 z0 50
Vinn rf_inn 0 dc 0 sin(0 {-atone} 5.8G) portnum 2 z0 50

Xdut rf_inp rf_inn rf_outp rf_outn iref test_sel1 test_sel0 gain_low test_out vdd 0 lna_top

* mixer load
Cmixp rf_outp 0 150f
Cmixn rf_outn 0 150f

* Output ports for S21. rterm opens them for the tone, since a tester sees
* only the mixer and the detector on the output.
Cblkp rf_outp termp 20p
Cblkn rf_outn termn 20p
Rtermp termp portp {rterm}
Rtermn termn portn {rterm}
Voutp portp 0 dc 0 portnum 3 z0 50
Voutn portn 0 dc 0 portnum 4 z0 50

* supply and reference
Vdd vdd 0 {vdd}
Iref 0 iref 100u

* Selects 10 (rep) from the operating point, then 01 (det) from 42 ns,
* through 1 kOhm with 100 ps edges. The change passes through 00 because a
* skewed step through 11 knocks vbias.
Vsel1 sel1_drive 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
Vsel0 sel0_drive 0 pwl(0 0 42n 0 42.1n {vdd})
Rsel1 sel1_drive test_sel1 1k
Rsel0 sel0_drive test_sel0 1k
.param gain_low=0
Vgain gain_low 0 dc {gain_low*vdd}

* tester
Ctester test_out 0 2p
Rtester test_out 0 10meg

* matched load that checks the available power of the tone
Vcheck check_drive 0 dc 0 sin(0 {atone} 5.8G)
Rcheck_source check_drive check 50
Rcheck_load check 0 50

.control
set wr_singlescale
set wr_vecnames

* S21 with the ports in place
op
sp lin 3 5.75G 5.85G
let sdd21 = (S_3_1 - S_3_2 - S_4_1 + S_4_2) / 2
let s21_db = db(sdd21[1])
set s21_value = "$&s21_db"
echo "s21_db = $s21_value"
echo "s21_db = $s21_value" > s21_db.txt

* tone into the mixer load alone, same instance
let tone_emf = 25.15e-3 * 10^((tone_dbm + 25) / 20)
alterparam rterm=1e12
alterparam atone=$&tone_emf
reset
save v(test_out) v(test_sel1) v(test_sel0) v(rf_outp) v(rf_outn) v(xdut.det) v(xdut.rep) v(check)
tran 5p 84n 0 5p
wrdata test_out.txt v(test_out) v(test_sel1) v(test_sel0)

* tone level, doubled for the antiphase side
meas tran check_rms rms v(check) from=20n to=80n
let pin_avail_dbm = 10 * log10(2 * check_rms * check_rms / 50 / 1e-3)
echo "pin_avail_dbm = $&pin_avail_dbm"

* inner nodes and the open swing, for the record
meas tran outp_pp pp v(rf_outp) from=70n to=80n
meas tran outn_pp pp v(rf_outn) from=70n to=80n
meas tran det_node avg v(xdut.det) from=72n to=80n
meas tran rep_node avg v(xdut.rep) from=30n to=38n
let amplitude = (outp_pp + outn_pp) / 4
let rf_out_amplitude_mv = amplitude * 1e3
let load_ratio = 10^($s21_value / 20) * 50.3e-3 * 10^((tone_dbm + 25) / 20) / (4 * amplitude)
echo "rf_out_amplitude_mv = $&rf_out_amplitude_mv"
echo "load_ratio = $&load_ratio"
.endc

.end
