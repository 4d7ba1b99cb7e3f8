ds_coils: S21, S11, S12 and NF of lna_top at 5.8 GHz with the coils moved off their design values

.include spice/lna_top.spice

* Coil changes. Q, L and the return inductance are set on the lumped coils
* by alter once the netlist is read, so lna_coils itself stays as signed off.
* The return inductance of each side's vdd or vss tap is added to its
* winding, lossless, with the winding's own mutual inductance kept.
.param coil_k=0.7 coil_qg=8 coil_qt=8 coil_lg=1 coil_ld=1 coil_ls=1
.param coil_return_vdd=0 coil_return_vss=0 coil_cterm=0 coil_cww=0
.csparam qg={coil_qg}
.csparam qt={coil_qt}
.csparam lg_scale={coil_lg}
.csparam ld_scale={coil_ld}
.csparam ls_scale={coil_ls}
.csparam return_vdd={coil_return_vdd}
.csparam return_vss={coil_return_vss}
.csparam k_winding={coil_k}

Xdut rf_inp rf_inn rf_outp rf_outn iref test_sel1 test_sel0 gain_low test_out vdd 0 lna_top k={coil_k}

* coil capacitance on lna_top's coil nets
* Each terminal that is not on a supply gets coil_cterm to ground. The
* inter-winding capacitance is split between the dotted ends (vdd and src)
* and the other ends (rf_out and vss).
Cterm_pad_p xdut.pad_p 0 {coil_cterm}
Cterm_pad_n xdut.pad_n 0 {coil_cterm}
Cterm_gin_p xdut.gin_p 0 {coil_cterm}
Cterm_gin_n xdut.gin_n 0 {coil_cterm}
Cterm_src_p xdut.src_p 0 {coil_cterm}
Cterm_src_n xdut.src_n 0 {coil_cterm}
Cterm_out_p rf_outp 0 {coil_cterm}
Cterm_out_n rf_outn 0 {coil_cterm}
Cww_dot_p vdd xdut.src_p {coil_cww/2}
Cww_dot_n vdd xdut.src_n {coil_cww/2}
Cww_end_p rf_outp 0 {coil_cww/2}
Cww_end_n rf_outn 0 {coil_cww/2}

* supplies and control pins, high gain
Vdd vdd 0 dc {vdd}
Iref 0 iref dc 100u
Vsel1 test_sel1 0 dc 0
Vsel0 test_sel0 0 dc 0
Vgain gain_low 0 dc 0
Ctest test_out 0 2p
Rtest test_out 0 10Meg

* source and load as in the noise bench, with a drive at the load for S12
.option tnom=27
Vsrc gen_p gen_n dc 0 ac 1
Rsrc_p gen_p rf_inp 50 temp=-10.15
Rsrc_n rf_inn gen_n 50 temp=-10.15
Rref_p gen_p 0 1G noisy=0
Rref_n gen_n 0 1G noisy=0
Cmix_p rf_outp 0 150f
Cmix_n rf_outn 0 150f
Cblk_p rf_outp out_p 10p
Cblk_n rf_outn out_n 10p
Rload_p out_p drive_p 50 noisy=0
Rload_n out_n drive_n 50 noisy=0
Vdrive_p drive_p 0 dc 0 ac 0
Vdrive_n drive_n 0 dc 0 ac 0 180

.control
let omega = 2*pi*5.8e9
let lg = @l.xdut.xcoils.lg_p[inductance] * lg_scale
let ld = @l.xdut.xcoils.ld_p[inductance] * ld_scale
let ls = @l.xdut.xcoils.ls_p[inductance] * ls_scale
let ld_total = ld + return_vdd
let ls_total = ls + return_vss
let k_total = k_winding * sqrt(ld * ls / (ld_total * ls_total))
let rlg = omega * lg / qg
let rld = omega * ld / qt
let rls = omega * ls / qt
foreach side p n
  alter @l.xdut.xcoils.lg_$side[inductance] = $&lg
  alter @l.xdut.xcoils.ld_$side[inductance] = $&ld_total
  alter @l.xdut.xcoils.ls_$side[inductance] = $&ls_total
  alter @r.xdut.xcoils.rlg_$side[resistance] = $&rlg
  alter @r.xdut.xcoils.rld_$side[resistance] = $&rld
  alter @r.xdut.xcoils.rls_$side[resistance] = $&rls
  alter @k.xdut.xcoils.k_$side[k] = $&k_total
end
op

* noise first, so that its plot is noise1 as in the noise bench
noise v(out_p,out_n) Vsrc lin 3 5.79e9 5.81e9 1
setplot noise1
let nf_db = 10*log10(inoise_spectrum[1]^2/(4*1.380649e-23*290*100))
let noise_grid_error = abs(real(frequency[1]) - 5.8e9)
set nf_value = "$&nf_db"
set noise_grid_error = "$&noise_grid_error"

* forward, 5 MHz grid over the band, so index 15 is 5.8 GHz
ac lin 26 5.725e9 5.85e9
let vin = v(rf_inp) - v(rf_inn)
let vout = v(out_p) - v(out_n)
let s21_db = db(2*vout[15])
let s11_db = vecmax(db(2*vin - 1))
let grid_error = abs(real(frequency[15]) - 5.8e9)
set s21_value = "$&s21_db"
set s11_value = "$&s11_db"
set grid_error = "$&grid_error"

* reverse, the drive at the load and the source at 0
alter @vsrc[acmag] = 0
alter @vdrive_p[acmag] = 0.5
alter @vdrive_n[acmag] = 0.5
ac lin 26 5.725e9 5.85e9
let vin = v(rf_inp) - v(rf_inn)
let vout = v(out_p) - v(out_n)
let s12_db = db(2*vin[15])
let s22_db = db(2*vout[15] - 1)

* print nothing if a grid moved
if ($grid_error < 1e3) & ($noise_grid_error < 1e3)
  echo "s21_db = $s21_value"
  echo "s11_db = $s11_value"
  echo "s12_db = $&s12_db"
  echo "s22_db = $&s22_db"
  echo "nf_db = $nf_value"
end
.endc
.end
