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
* det comes from the detector itself, through its followers' own output
* impedance. The core is read with rep and vbias at either end of the
* window, then with both at the det level, when the open gates carry nothing.
Vrep_leak rep_leak 0 1.0
Vbias_leak bias_leak 0 0.55
Xleak 0 0 0 0 0 0 0 0 vdd vdd iref_leak vdd 0 det_leak rep_leak bias_leak high 0 0 read_leak vdd 0 lna_core
Iref_leak 0 iref_leak dc 100u
Rtester read_leak 0 10meg

.control
* Each op starts a new plot, so the readings are kept as variables.
op
let reading = v(read_leak)
set read_a = $&reading
alter Vrep_leak dc = 0.55
alter Vbias_leak dc = 1.0
op
let reading = v(read_leak)
set read_b = $&reading
let level = v(det_leak)
set det_level = $&level
alter Vrep_leak dc = $det_level
alter Vbias_leak dc = $det_level
op
let read_ref = v(read_leak)
let leak_a = abs($read_a - read_ref)
let leak_b = abs($read_b - read_ref)
let leak_error_mv = 1000 * leak_a
if leak_b > leak_a
  let leak_error_mv = 1000 * leak_b
end
let read_offset_mv = 1000 * (read_ref - v(det_leak))
let det_level_v = v(det_leak)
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
