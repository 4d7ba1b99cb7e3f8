model_coils: impedance of each winding of lna_coils at 5.8 GHz

* The model bench completes this template and runs it in its run folder.
.include @HEADER@
.include @NETLIST@

* every coil end that is not a port sits at AC ground
Xcoils 0 0 gin_p gin_n src_p src_n rf_outp rf_outn 0 0 lna_coils k=0.7 q=8

V1 gin_p 0 dc 0 ac 1 portnum 1 z0 50
V2 gin_n 0 dc 0 ac 1 portnum 2 z0 50
V3 src_p 0 dc 0 ac 1 portnum 3 z0 50
V4 src_n 0 dc 0 ac 1 portnum 4 z0 50
V5 rf_outp 0 dc 0 ac 1 portnum 5 z0 50
V6 rf_outn 0 dc 0 ac 1 portnum 6 z0 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15

* a two-point lin sweep stops after its first point, so three
sp lin 3 5.775e9 5.825e9
wrdata coils_z.txt z_1_1 z_2_2 z_3_3 z_4_4 z_5_5 z_6_6 z_3_5 z_4_6
.endc
.end
