* lna_coils, lumped coil models outside the drawn core, with their leads

.subckt lna_coils rf_inp rf_inn gin_p gin_n src_p src_n rf_outp rf_outn vdd vss k=0.7 q=8

* Every coil is an ideal L with the series R for Q = q (8) at 5.8 GHz,
* R = 2 pi 5.8e9 L / q, because the PDK has no inductor model.
* Lg of 4.1 nH and Ld of 1.13 nH tune the input and the tank together with
* their leads below, which add about 0.2 nH to the gate path and 0.1 nH to
* the drain's. A longer Lg improves S11 but adds its own loss to NF.
.param lg=4.1n ld=1.13n ls=0.25n
.param rq={2*3.14159265*5.8e9/q}

* lead lengths in um, from the coils' placement (doc/coil_placement.py)
* Each tap's lead ends at the IP's vdd or vss pin beside the winding, which
* the integrator bypasses there, so the return closes at the tap.
.param lead_pad=45 lead_gin=160 lead_out=20 lead_src=20 lead_vdd=20 lead_vss=20

* on-chip runs from the pair to the src and rf_out pins, in um
* Extraction gives their capacitance but no inductance, so the inductance is
* added here.
.param run_out=59 run_src=54

* gate coils
Lg_p coil_pad_p lg_p {lg}
Rlg_p lg_p coil_gin_p {rq*lg}
Lg_n coil_pad_n lg_n {lg}
Rlg_n lg_n coil_gin_n {rq*lg}

* drain windings, also the tank inductors
Ld_p coil_vdd_p ld_p {ld}
Rld_p ld_p coil_out_p {rq*ld}
Ld_n coil_vdd_n ld_n {ld}
Rld_n ld_n coil_out_n {rq*ld}

* source windings
Ls_p coil_src_p ls_p {ls}
Rls_p ls_p coil_vss_p {rq*ls}
Ls_n coil_src_n ls_n {ls}
Rls_n ls_n coil_vss_n {rq*ls}

* coupling, n = sqrt(Ld/Ls) = 2.13, k/n = 0.33 at k = 0.7
* The dots are the first nodes (vdd and src), so a positive k makes the
* source swing against the drain.
K_p Ld_p Ls_p {k}
K_n Ld_n Ls_n {k}

* leads
Xlead_pad_p rf_inp coil_pad_p vss lna_lead length={lead_pad}
Xlead_pad_n rf_inn coil_pad_n vss lna_lead length={lead_pad}
Xlead_gin_p gin_p coil_gin_p vss lna_lead length={lead_gin}
Xlead_gin_n gin_n coil_gin_n vss lna_lead length={lead_gin}
Lrun_out_p rf_outp pin_out_p {1p*run_out}
Lrun_out_n rf_outn pin_out_n {1p*run_out}
Xlead_out_p pin_out_p coil_out_p vss lna_lead length={lead_out}
Xlead_out_n pin_out_n coil_out_n vss lna_lead length={lead_out}
Lrun_src_p src_p pin_src_p {1p*run_src}
Lrun_src_n src_n pin_src_n {1p*run_src}
Xlead_src_p pin_src_p coil_src_p vss lna_lead length={lead_src}
Xlead_src_n pin_src_n coil_src_n vss lna_lead length={lead_src}
Xlead_vdd_p vdd coil_vdd_p vss lna_lead length={lead_vdd}
Xlead_vdd_n vdd coil_vdd_n vss lna_lead length={lead_vdd}
Xlead_vss_p vss coil_vss_p vss lna_lead length={lead_vss}
Xlead_vss_n vss coil_vss_n vss lna_lead length={lead_vss}

.ends lna_coils

* A lead as a line of 1 pH/um and 0.1 fF/um, its capacitance split between
* its ends.
.subckt lna_lead pin coil vss length=30
L1 pin coil {1p*length}
XC1 pin vss cparasitic c={0.05f*length}
XC2 coil vss cparasitic c={0.05f*length}
.ends lna_lead
