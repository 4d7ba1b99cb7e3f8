mux_ron: on-resistance and off-state leakage of the test mux in the drawn core

* Each core has its RF ports held at DC, the pair's drains on vdd and its own
* 100 uA into iref. A source on det, rep or vbias overrides the block that
* drives it.

Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}

* on-resistance, one gate closed per instance
* The idle inputs sit on the swept node, so the open gates carry no current.
Vin in 0 0.55
Vprobe_det in out_det 1m
Vprobe_rep in out_rep 1m
Vprobe_bias in out_bias 1m
Xdet 0 0 0 0 0 0 0 0 vdd vdd iref_det vdd 0 in in in high 0 0 out_det vdd 0 lna_core
Iref_det 0 iref_det dc 100u
Xrep 0 0 0 0 0 0 0 0 vdd vdd iref_rep vdd 0 in in in 0 high 0 out_rep vdd 0 lna_core
Iref_rep 0 iref_rep dc 100u
Xbias 0 0 0 0 0 0 0 0 vdd vdd iref_bias vdd 0 in in in 0 0 high out_bias vdd 0 lna_core
Iref_bias 0 iref_bias dc 100u

* leakage of the open gates into a det reading
* det comes from the detector itself, whose followers give it their own
* output impedance. The reference copies det onto rep and vbias, so only the
* open gates' leakage differs between it and the other two.
Vlow low 0 0.55
Vtop top 0 1.0
Erep_ref rep_ref 0 det_ref 0 1
Ebias_ref bias_ref 0 det_ref 0 1
Xref 0 0 0 0 0 0 0 0 vdd vdd iref_ref vdd 0 det_ref rep_ref bias_ref high 0 0 read_ref vdd 0 lna_core
Iref_ref 0 iref_ref dc 100u
Xleak_a 0 0 0 0 0 0 0 0 vdd vdd iref_leak_a vdd 0 det_a top low high 0 0 read_a vdd 0 lna_core
Iref_leak_a 0 iref_leak_a dc 100u
Xleak_b 0 0 0 0 0 0 0 0 vdd vdd iref_leak_b vdd 0 det_b low top high 0 0 read_b vdd 0 lna_core
Iref_leak_b 0 iref_leak_b dc 100u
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
let read_offset_mv = 1000 * (v(read_ref) - v(det_ref))
let det_level_v = v(det_ref)
echo "leak_error_mv = $&leak_error_mv"
echo "read_offset_mv = $&read_offset_mv"
echo "det_level_v = $&det_level_v"

dc Vin 0.55 1.1 0.005
let ron_det = -1m / i(Vprobe_det) / 1k
let ron_rep = -1m / i(Vprobe_rep) / 1k
* The bias input passes its 20 kOhm isolation before the gate, so the gate
* is read from the node behind that resistor.
let ron_bias = (v(xbias.xmux.sense) - v(out_bias)) / (-i(Vprobe_bias)) / 1k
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
