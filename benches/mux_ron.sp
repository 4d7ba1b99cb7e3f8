mux_ron: on-resistance and off-state leakage of the test mux

Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}

* on-resistance, one gate closed per instance
* The idle inputs sit on the swept node, so the open gates carry no current.
Vin in 0 0.55
Vprobe_det in out_det 1m
Vprobe_rep in out_rep 1m
Vprobe_bias in out_bias 1m
Xdet in in in high 0 0 out_det vdd 0 lna_mux
Xrep in in in 0 high 0 out_rep vdd 0 lna_mux
Xbias in in in 0 0 high out_bias vdd 0 lna_mux

* leakage of the open gates into a det reading
* A det read of 0.80 V through 2 kOhm is compared with a twin whose open
* inputs sit at the det level, so only the open gates' leakage differs.
Vsource source 0 0.80
Vlow low 0 0.55
Vtop top 0 1.0
Rsource_ref source det_ref 2k
Rsource_a source det_a 2k
Rsource_b source det_b 2k
Xref det_ref det_ref det_ref high 0 0 read_ref vdd 0 lna_mux
Xleak_a det_a top low high 0 0 read_a vdd 0 lna_mux
Xleak_b det_b low top high 0 0 read_b vdd 0 lna_mux
Rtester_ref read_ref 0 10meg
Rtester_a read_a 0 10meg
Rtester_b read_b 0 10meg

.control
op
let leak_a = abs(v(read_a) - v(read_ref))
let leak_b = abs(v(read_b) - v(read_ref))
let leak_error_mv = 1000 * leak_a
if leak_b > leak_a
  let leak_error_mv = 1000 * leak_b
end
let read_offset_mv = 1000 * (v(read_ref) - 0.80)
echo "leak_error_mv = $&leak_error_mv"
echo "read_offset_mv = $&read_offset_mv"

dc Vin 0.55 1.1 0.005
let ron_det = -1m / i(Vprobe_det) / 1k
let ron_rep = -1m / i(Vprobe_rep) / 1k
* The bias input passes its 20 kOhm isolation before the gate, so the gate
* is read from the node behind that resistor.
let ron_bias = (v(xbias.sense) - v(out_bias)) / (-i(Vprobe_bias)) / 1k
let ron_bias_path = -1m / i(Vprobe_bias) / 1k
let ron_bias_path_kohm = vecmax(ron_bias_path)
let ron_det_max_kohm = vecmax(ron_det)
let ron_rep_max_kohm = vecmax(ron_rep)
let ron_bias_max_kohm = vecmax(ron_bias)
let ron_max_kohm = vecmax(ron_det)
if ron_rep_max_kohm > ron_max_kohm
  let ron_max_kohm = ron_rep_max_kohm
end
if ron_bias_max_kohm > ron_max_kohm
  let ron_max_kohm = ron_bias_max_kohm
end
let ron_min_kohm = vecmin(ron_det)

echo "ron_det_max_kohm = $&ron_det_max_kohm"
echo "ron_rep_max_kohm = $&ron_rep_max_kohm"
echo "ron_bias_max_kohm = $&ron_bias_max_kohm"
echo "ron_bias_path_kohm = $&ron_bias_path_kohm"
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_min_kohm = $&ron_min_kohm"
.endc

.end
