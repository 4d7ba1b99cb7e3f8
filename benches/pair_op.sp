pair_op: one side of lna_pair at the mirror's own bias, Cgs, Cgd, gm and Rg

.include spice/lna_pair.spice

* Gate on vbias from lna_bias, drain at vdd less the 40 mV across the
* windings. The 1 F bench cap holds vbias at AC ground for the Y parameters.
Xbias iref vbias vbdet vdd 0 lna_bias
Xref_p vbias 0 0 lna_pair_ref
Xref_n vbias 0 0 lna_pair_ref
Iref 0 iref 100u
Cground vbias 0 1
Vdd vdd 0 {vdd}
Vg g vbias dc 0 ac 1
Vd d 0 dc {vdd-0.04} ac 0
Xhalf d g 0 0 lna_pair_half

.control
op
let id = -i(vd)
let vds = v(d)
let vgs = v(g)

* Y parameters at 5.8 GHz, drain and gate AC-shorted in turn
ac lin 1 5.8e9 5.8e9
let y11 = -i(vg)
let y21 = -i(vd)
alter @vg[acmag] = 0
alter @vd[acmag] = 1
ac lin 1 5.8e9 5.8e9
let y12 = -i(vg)
let y22 = -i(vd)

let omega = 2*pi*5.8e9
let cgd_ff = -imag(y12)/omega*1e15
let cgs_ff = (imag(ac1.y11)+imag(y12))/omega*1e15
let cdd_ff = imag(y22)/omega*1e15
let gm_ms = real(ac1.y21)*1e3
let rg_ohm = real(1/ac1.y11)
let id_ma = op1.id*1e3
let vgs_v = op1.vgs
let vds_v = op1.vds
let ft_ghz = gm_ms*1e-3/(2*pi*(cgs_ff+cgd_ff)*1e-15)/1e9
let ratio = cgd_ff/cgs_ff

* print nothing if the pair is off
if id_ma > 1
  echo "id_ma = $&id_ma"
  echo "vgs_v = $&vgs_v"
  echo "vds_v = $&vds_v"
  echo "cgs_ff = $&cgs_ff"
  echo "cgd_ff = $&cgd_ff"
  echo "cdd_ff = $&cdd_ff"
  echo "gm_ms = $&gm_ms"
  echo "rg_ohm = $&rg_ohm"
  echo "ft_ghz = $&ft_ghz"
  echo "cgd_over_cgs = $&ratio"
end
.endc
.end
