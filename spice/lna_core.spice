* lna_core: pair, bias and detector, drawn as one cell

.subckt lna_core gin_p gin_n src_p src_n rf_outp rf_outn iref det rep vbias vdd vss
Xpair gin_p gin_n src_p src_n rf_outp rf_outn vbias vss lna_pair
Xbias iref vbias vbdet vdd vss lna_bias
Xdetector rf_outp rf_outn det rep vbdet vdd vss lna_detector
.ends lna_core
