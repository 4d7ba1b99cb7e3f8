# Compact model parameters at the typical corner, copied from the
# model_parameters.toml that the model bench wrote in its run folder
# (signoff sim signoff/lna.toml model --corner typical, extracted core),
# with the transistor S21 that the same run printed.

[p.device]
gm = [0.041086172314068505, -0.0005773712327180168]
gmb = [0.005078078242850816, -0.00034418105754503757]
cgs = 8.702681365129804e-14
rg = 3.588355964180775
cgd = 3.1965504324640645e-14
gds = 0.0014837936096678325
cds = 1.5716074475248888e-14
cdd = 1.3319071651997915e-13
gdd = -9.490515887484037e-05
csb = 1.4750343257902753e-13
cgb = 4.801560716887101e-14
rb = 16426.55028104425
cb = 3.0075518406155607e-12
r_cb = 0.05488028692366258
c_gin = 1.9757642037245333e-14

[p.coils]
lg = 4.500000000000002e-09
r_lg = 20.49889204124993
ld = 1.1499999999999995e-09
r_ld = 5.238605743874964
ls = 2.5000000000000007e-10
r_ls = 1.138827335625002
m = 3.753331853167262e-10

[p.half]
detector_g = 0.00026482724518337304
detector_c = 2.294933464055325e-13
gamma = 0.8324089345040893
temperature = 300.15

[p.pad_high]
y_real = [[0.4228437399043438, -0.42273247182950513], [-0.42273247175196355, 0.4228439757737574]]
y_imag = [[0.006939976454052026, -0.0034813337194678677], [-0.0034813563084199473, 0.007046153075985875]]

[p.pad_low]
y_real = [[0.02170104586360548, -0.008393728900117128], [-0.008393728898774041, 0.02170114155209237]]
y_imag = [[0.00607126045274812, -0.0033620777708125867], [-0.0033620780699034894, 0.006175566348370685]]

[n.device]
gm = [0.04108617223080351, -0.0005775116496939167]
gmb = [0.005077909439046534, -0.00034422358563976395]
cgs = 8.702676168698722e-14
rg = 3.587264136948859
cgd = 3.1930729324149595e-14
gds = 0.0014839593263228962
cds = 1.5716592228323735e-14
cdd = 1.3342031985196486e-13
gdd = -9.509020707390293e-05
csb = 1.472076123739784e-13
cgb = 4.80674424261638e-14
rb = 16424.177132122844
cb = 3.0075518405524813e-12
r_cb = 0.054880286926079276
c_gin = 1.9757642269133338e-14

[n.coils]
lg = 4.500000000000002e-09
r_lg = 20.49889204124993
ld = 1.1500000000000002e-09
r_ld = 5.23860574387497
ls = 2.5e-10
r_ls = 1.138827335625001
m = 3.753331853167262e-10

[n.half]
detector_g = 0.00026482724518337304
detector_c = 2.294933464055325e-13
gamma = 0.8324532842575311
temperature = 300.15

[n.pad_high]
y_real = [[0.4228437399043438, -0.42273247182950513], [-0.42273247175196355, 0.4228439757737574]]
y_imag = [[0.006939976454052026, -0.0034813337194678677], [-0.0034813563084199473, 0.007046153075985875]]

[n.pad_low]
y_real = [[0.02170104586360548, -0.008393728900117128], [-0.008393728898774041, 0.02170114155209237]]
y_imag = [[0.00607126045274812, -0.0033620777708125867], [-0.0033620780699034894, 0.006175566348370685]]

[transistor]
s21_db = 11.864975547100462
s21_low_db = -1.2707724560349183
