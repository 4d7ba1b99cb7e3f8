bias: lna_bias with the pair's reference and one pair half on vbias, currents at the operating point

.include spice/lna_pair.spice

Xbias iref vbias vbdet vdd 0 lna_bias
Vref vbias ref 0
Xref_p ref 0 0 lna_pair_ref
Xref_n ref 0 0 lna_pair_ref
Xhalf d vbias 0 0 lna_pair_half
Xtail tail vbdet 0 0 sg13_lv_nmos w=6u l=6u ng=2

* pair drain at vdd less the drop across the windings, tail at the det level
Vdd vdd 0 {vdd}
Vd d 0 {vdd-0.04}
Vtail tail 0 0.85
Iref 0 iref 100u

.control
op
let pair_ma = -i(vd)*1e3
let tail_ua = -i(vtail)*1e6
let supply_ma = -i(vdd)*1e3
let ref_ma = i(vref)*1e3
let vbias_v = v(vbias)
let vbdet_v = v(vbdet)
echo "pair_ma = $&pair_ma"
echo "tail_ua = $&tail_ua"
echo "bias_supply_ma = $&supply_ma"
echo "ref_ma = $&ref_ma"
echo "vbias_v = $&vbias_v"
echo "vbdet_v = $&vbdet_v"
.endc
.end
