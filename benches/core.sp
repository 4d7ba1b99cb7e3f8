core: lna_core with its coils alone, S-parameters in the band

* The core and coils sit one level down, as in lna_top. Instantiated at the
* top level, the same circuit read an NF below the gate coil's own loss.
.subckt core_coils rf_inp rf_inn rf_outp rf_outn iref det rep vdd vss
Xcoils pad_p pad_n gin_p gin_n src_p src_n rf_outp rf_outn vdd vss lna_coils
Xcore rf_inp rf_inn pad_p pad_n gin_p gin_n src_p src_n rf_outp rf_outn iref en_high en_low det rep vbias mux_off mux_off mux_off test_out vdd vss lna_core

* high gain, as the decoder drives it with gain_low at 0
Ven_high en_high vss dc {vdd}
Ven_low en_low vss dc 0

* test mux open, test_out on the tester's load
Vmux_off mux_off vss dc 0
Rtest test_out vss 10Meg
.ends core_coils

Xdut rf_inp rf_inn rf_outp rf_outn iref det rep vdd 0 core_coils

* supply, reference and the tester's load on det and rep
Vdd vdd 0 dc {vdd}
Iref 0 iref dc 100u
Rdet det 0 10Meg
Rrep rep 0 10Meg

* ports, 50 ohm per side, mixer load kept at the output
V1 rf_inp 0 dc 0 ac 1 portnum 1 z0 50
V2 rf_inn 0 dc 0 ac 1 portnum 2 z0 50
Cmix_p rf_outp 0 150f
Cmix_n rf_outn 0 150f
Cblk_p rf_outp out_p 10p
Cblk_n rf_outn out_n 10p
V3 out_p 0 dc 0 ac 1 portnum 3 z0 50
V4 out_n 0 dc 0 ac 1 portnum 4 z0 50

.control
op
let core_idd_ma = -i(vdd)*1e3
echo "core_idd_ma = $&core_idd_ma"

* 5 MHz grid over the band, 5.8 GHz at index 15
sp lin 26 5.725e9 5.85e9
let sdd11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2)/2
let sdd21 = (s_3_1 - s_3_2 - s_4_1 + s_4_2)/2
let sdd12 = (s_1_3 - s_1_4 - s_2_3 + s_2_4)/2
let f = real(frequency)
if abs(f[15] - 5.8e9) < 1e3
  let s21_db = db(sdd21[15])
  let s12_db = db(sdd12[15])
  let s11_db = vecmax(db(sdd11))
  echo "s21_db = $&s21_db"
  echo "s11_db = $&s11_db"
  echo "s12_db = $&s12_db"
end
.endc
.end
