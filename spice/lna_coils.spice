* lna_coils, lumped coil models outside the drawn core

.subckt lna_coils rf_inp rf_inn gin_p gin_n src_p src_n rf_outp rf_outn vdd vss

* Every coil is an ideal L with the series R for Q = 8 at 5.8 GHz,
* R = 2 pi 5.8e9 L / 8, because the PDK has no inductor model.

* gate coils, 4.1 nH
Lg_p rf_inp lg_p 4.1n
Rlg_p lg_p gin_p 18.68
Lg_n rf_inn lg_n 4.1n
Rlg_n lg_n gin_n 18.68

* drain windings, 1.15 nH (tank inductors)
Ld_p vdd ld_p 1.15n
Rld_p ld_p rf_outp 5.239
Ld_n vdd ld_n 1.15n
Rld_n ld_n rf_outn 5.239

* source windings, 0.2 nH
Ls_p src_p ls_p 0.2n
Rls_p ls_p vss 0.911
Ls_n src_n ls_n 0.2n
Rls_n ls_n vss 0.911

* coupling, n = sqrt(Ld/Ls) = 2.40, k/n = 0.29
* The dots are the first nodes (vdd and src), so a positive k makes the
* source swing against the drain.
K_p Ld_p Ls_p 0.7
K_n Ld_n Ls_n 0.7

.ends lna_coils
