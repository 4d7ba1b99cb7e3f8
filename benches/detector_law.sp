detector_law: lna_detector alone on a driven tank, amplitude read back through the tester law

.include spice/lna_detector.spice
.include spice/lna_bias.spice

Xdetector rf_outp rf_outn det rep vbdet vdd 0 lna_detector
Xbias iref vbias vbdet vdd 0 lna_bias
Iref 0 iref 100u
Vdd vdd 0 {vdd}

* Bench tank in place of the pair's, with the same coil and about the same
* capacitance less the detector's own 240 fF, so it sits near 5.8 GHz. The
* pair is stood in by its drain current: 7 mA of DC and a tone in antiphase.
Ltank_p vdd tank_p 1.15n
Rtank_p tank_p rf_outp 5.239
Ltank_n vdd tank_n 1.15n
Rtank_n tank_n rf_outn 5.239
Cload_p rf_outp 0 415f
Cload_n rf_outn 0 415f
Idrive_p rf_outp 0 dc 7m sin(7m 0.4m 5.8G)
Idrive_n rf_outn 0 dc 7m sin(7m -0.4m 5.8G)

* KLU factors the matrix in less time than the default solver, with the
* same figures.
.option klu

.control
save v(rf_outp) v(rf_outn) v(det) v(rep)
tran 5p 30n 0 5p

* peak swing per side, from the peak-to-peak of each side
meas tran outp_pp pp v(rf_outp) from=20n to=30n
meas tran outn_pp pp v(rf_outn) from=20n to=30n
meas tran det_v avg v(det) from=20n to=30n
meas tran rep_v avg v(rep) from=20n to=30n
meas tran det_early avg v(det) from=10n to=20n
let amplitude_mv = 1e3 * (outp_pp + outn_pp) / 4
let det_minus_rep_mv = 1e3 * (det_v - rep_v)
let det_drift_mv = 1e3 * (det_v - det_early)
echo "amplitude_mv = $&amplitude_mv"
echo "det_minus_rep_mv = $&det_minus_rep_mv"
echo "det_drift_mv = $&det_drift_mv"
echo "amplitude_mv = $&amplitude_mv" > swing.txt
echo "det_minus_rep_mv = $&det_minus_rep_mv" >> swing.txt
.endc
.end
