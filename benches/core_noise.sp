core_noise: noise figure of lna_core with its coils alone at 5.8 GHz

* The core and coils sit one level down, as in lna_top. Instantiated at the
* top level, the same circuit read an NF below the gate coil's own loss.
.subckt core_coils rf_inp rf_inn rf_outp rf_outn iref det rep vdd vss
Xcoils pad_p pad_n gin_p gin_n src_p src_n rf_outp rf_outn vdd vss lna_coils
Xcore rf_inp rf_inn pad_p pad_n gin_p gin_n src_p src_n rf_outp rf_outn iref en_high en_low det rep vbias mux_off mux_off mux_off test_out vdd vss lna_core

* high gain, as the decoder drives it with gain_low at 0
Ven_high en_high vss dc {vdd}
Ven_low en_low vss dc 0

* test mux open, test_out on the tester's load
Vmux_off mux_off vss dc 0
Rtest test_out vss 10Meg
.ends core_coils

Xdut rf_inp rf_inn rf_outp rf_outn iref det rep vdd 0 core_coils

* supply, reference and the tester's load on det and rep
Vdd vdd 0 dc {vdd}
Iref 0 iref dc 100u
Rdet det 0 10Meg
Rrep rep 0 10Meg

* source at 290 K and noiseless load, as in the noise bench of lna_top
.option tnom=27
Vsrc src_p src_n dc 0 ac 1
Rsrc_p src_p rf_inp 50 temp=-10.15
Rsrc_n rf_inn src_n 50 temp=-10.15
Rref_p src_p 0 1G noisy=0
Rref_n src_n 0 1G noisy=0
Cmix_p rf_outp 0 150f
Cmix_n rf_outn 0 150f
Cblk_p rf_outp out_p 10p
Cblk_n rf_outn out_n 10p
Rload_p out_p 0 50 noisy=0
Rload_n out_n 0 50 noisy=0

.control
op
noise v(out_p,out_n) Vsrc lin 3 5.79e9 5.81e9 1
setplot noise1
let f = real(frequency)
let nf_db = 10*log10(inoise_spectrum[1]^2/(4*1.380649e-23*290*100))
if abs(f[1] - 5.8e9) < 1e3
  echo "nf_db = $&nf_db"
end
.endc
.end
