* lna_coils, lumped coil models outside the drawn core

.subckt lna_coils rf_inp rf_inn gin_p gin_n src_p src_n rf_outp rf_outn vdd_p vdd_n vss_p vss_n k=0.7 q=8

* Every coil is an ideal L with the series R for Q = q (8) at 5.8 GHz,
* R = 2 pi 5.8e9 L / q, because the PDK has no inductor model.
* Lg of 4.5 nH tunes the input with the drawn gate wiring and the gain step's
* bypass switches. A longer one improves S11 but adds its own loss to NF.
.param lg=4.5n ld=1.15n ls=0.25n
.param rq={2*3.14159265*5.8e9/q}

* gate coils
Lg_p rf_inp lg_p {lg}
Rlg_p lg_p gin_p {rq*lg}
Lg_n rf_inn lg_n {lg}
Rlg_n lg_n gin_n {rq*lg}

* drain windings, also the tank inductors
* Each winding's supply end is a port of its own, so that lna_top can give
* each side's return its lead.
Ld_p vdd_p ld_p {ld}
Rld_p ld_p rf_outp {rq*ld}
Ld_n vdd_n ld_n {ld}
Rld_n ld_n rf_outn {rq*ld}

* source windings
Ls_p src_p ls_p {ls}
Rls_p ls_p vss_p {rq*ls}
Ls_n src_n ls_n {ls}
Rls_n ls_n vss_n {rq*ls}

* coupling, n = sqrt(Ld/Ls) = 2.14, k/n = 0.33 at k = 0.7
* The dots are the first nodes (vdd and src), so a positive k makes the
* source swing against the drain.
K_p Ld_p Ls_p {k}
K_n Ld_n Ls_n {k}

.ends lna_coils
