ip: lna_ip with its coils, S21 at 5.8 GHz in high gain

* The IP and coils sit one level down, as in lna_top, so that the bench's
* own nets cannot meet the IP's.
.subckt ip_coils rf_inp rf_inn rf_outp rf_outn iref test_out vdd vss
Xcoils pad_p pad_n gin_p gin_n src_p src_n rf_outp rf_outn vdd vss lna_coils
Xip rf_inp rf_inn pad_p pad_n gin_p gin_n src_p src_n rf_outp rf_outn iref sel1 sel0 gain test_out vdd vss lna_ip

* high gain, test mux open
Vsel1 sel1 vss dc 0
Vsel0 sel0 vss dc 0
Vgain gain vss dc 0
.ends ip_coils

Xdut rf_inp rf_inn rf_outp rf_outn iref test_out vdd 0 ip_coils

* supply, reference and the tester's load on test_out
Vdd vdd 0 dc {vdd}
Iref 0 iref dc 100u
Rtest test_out 0 10Meg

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
let ip_idd_ma = -i(vdd)*1e3
echo "ip_idd_ma = $&ip_idd_ma"

sp lin 3 5.75e9 5.85e9
let sdd21 = (s_3_1 - s_3_2 - s_4_1 + s_4_2)/2
let f = real(frequency)
if abs(f[1] - 5.8e9) < 1e3
  let s21_db = db(sdd21[1])
  echo "s21_db = $&s21_db"
end
.endc
.end
