noise_pad: the noise bench's source and termination around a matched 3 dB pad

* source as in the noise bench, at 290 K
.option tnom=27
Vsrc src_p src_n dc 0 ac 1
Rsrc_p src_p rf_inp 50 temp=-10.15
Rsrc_n rf_inn src_n 50 temp=-10.15
Rref_p src_p 0 1G noisy=0
Rref_n src_n 0 1G noisy=0

* Pad of exactly 2 in power per side, at the bench temperature, in place of
* the IP: series 50 (sqrt2 - 1)/(sqrt2 + 1), shunt 100 sqrt2.
Rpad_p1 rf_inp mid_p 8.5786
Rpad_p2 mid_p rf_outp 8.5786
Rpad_p3 mid_p 0 141.421
Rpad_n1 rf_inn mid_n 8.5786
Rpad_n2 mid_n rf_outn 8.5786
Rpad_n3 mid_n 0 141.421

* load as in the noise bench
Cmix_p rf_outp 0 150f
Cmix_n rf_outn 0 150f
Cblk_p rf_outp out_p 10p
Cblk_n rf_outn out_n 10p
Rload_p out_p 0 50 noisy=0
Rload_n out_n 0 50 noisy=0

* bench temperature, read back from the operating point
Btemp temperature 0 v=temper

.control
op
let temp_c = v(temperature)
noise v(out_p,out_n) Vsrc lin 3 5.79e9 5.81e9 1
setplot noise1
let f = real(frequency)
let nf = 10 * log10(inoise_spectrum[1]^2 / (4 * 1.380649e-23 * 290 * 100))
setplot op1
let expected = 10 * log10(1 + (temp_c + 273.15) / 290)
let error = noise1.nf - expected
if abs(noise1.f[1] - 5.8e9) < 1e3
  echo "pad_nf_db = $&noise1.nf"
  echo "pad_expected_db = $&expected"
  echo "pad_nf_error_db = $&error"
end
.endc

.end
