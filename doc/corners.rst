Corners, crossings and mismatch
===============================

.. note::

   The crossings and the mismatch record below were run before the core
   was redrawn and the gain step was added, and were not run again on the
   redrawn design. CI's three crossing corners of signoff/core.toml do run
   on it, and pass.

CI runs four corners, typical (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V,
85 C, wcs passives), fast_cold (ff, 1.32 V, -40 C, bcs passives) and
slow_cold (ss, 1.08 V, -40 C, wcs passives), and the three crossings below
where the short benches read worst. The rest of the crossings and the long
mismatch record are runs outside CI, kept here.

Crossings
---------

``make crossings`` runs each block's shortest bench once at every crossing
of the specification's ranges that no locked corner holds: ss devices cold
at 1.32 V, ff devices hot at 1.08 V, and ss devices with bcs passives and
ff devices with wcs passives, each at both ends of the supply and the
temperature. The configuration is corners/crossings.toml, which adds these
corners to signoff/lna.toml. sparams and noise simulate the extracted core,
the other benches their own blocks' schematics.

The figures below come from the run of ``make crossings`` on the commit that
adds this file (build/records/crossings.log). S21, S12 and NF are at
5.8 GHz, S11 is the worst over 5.725 to 5.85 GHz, K and abs(Delta) the
least and greatest over 1 to 20 GHz. "Law error" is the detector_law
bench's amplitude error, "mux R_on" the worst gate of the test mux over
0.55 to 1.1 V, and "power" the operating-point supply power of the sparams
bench.

=================  =====  =====  =====  ====  ==========  ====  =========  =========  =========  =====
Crossing           S21    S11    S12    K     abs(Delta)  NF    Law error  Pair       Mux R_on   Power
                   (dB)   (dB)   (dB)         max         (dB)  (dB)       (mA/side)  (kOhm)     (mW)
=================  =====  =====  =====  ====  ==========  ====  =========  =========  =========  =====
ss_cold_high       12.94  -14.8  -39.6  3.51  0.772       1.71  0.24       6.99       0.27       18.8
ff_hot_low         12.32  -14.2  -37.5  3.87  0.773       2.46  -0.20      6.95       0.14       15.4
ss_bcs_cold_low    12.59  -14.7  -39.3  3.70  0.773       1.73  0.20       6.21       3.01       13.8
ss_bcs_hot_low     12.04  -13.9  -40.3  3.95  0.776       2.51  0.08       6.31       0.55       14.1
ss_bcs_cold_high   12.96  -14.9  -39.6  3.53  0.772       1.72  0.24       6.99       0.27       18.8
ss_bcs_hot_high    12.38  -13.9  -41.1  3.77  0.775       2.49  0.12       7.07       0.17       19.1
ff_wcs_cold_low    12.67  -13.3  -37.8  3.64  0.771       1.70  -0.08      6.79       0.25       14.9
ff_wcs_hot_low     12.28  -13.6  -38.3  3.85  0.774       2.44  -0.20      6.95       0.14       15.4
ff_wcs_cold_high   13.09  -14.3  -38.4  3.48  0.769       1.69  -0.04      7.53       0.09       20.1
ff_wcs_hot_high    12.67  -14.3  -39.3  3.70  0.772       2.42  -0.16      7.64       0.08       20.5
=================  =====  =====  =====  ====  ==========  ====  =========  =========  =========  =====

Every block works at every crossing and every row holds, so nothing was
mended. The worst crossings are ff_wcs_cold_low for S11, ff_hot_low for S12
and ss_bcs_hot_low for S21 and NF. signoff/core.toml keeps those three as
corners, where the core with its coils must hold S21, S11, S12 and NF in CI.
The supply power passes 20 mW at ff devices and 1.32 V. The specification
sets its power limit at typical only, where the IP takes 17 mW.

Mismatch
--------

``make mismatch`` runs 100 fixed-seed mismatch samples at typical of the
detector_law bench (lna_detector alone) and of the sparams bench (the whole
IP with the extracted core). In CI the detector row runs ten samples of the
whole detector bench.

The figures below come from the run of ``make mismatch`` on the commit that
adds this record (build/records/mismatch.log), on the design as it stands
after the crossings.

=====================================  ========  ========  ========
Figure (100 samples, typical)          Least     Greatest  Sigma
=====================================  ========  ========  ========
detector_law amplitude error (dB)      -0.158    0.118     0.060
detector_law det - rep (mV)            61.53     64.38     0.61
S21 (dB)                               12.603    12.767    0.035
S11, worst in the band (dB)            -14.616   -14.513   0.025
S12 (dB)                               -39.14    -38.67    0.11
supply power, operating point (mW)     16.39     17.96     0.33
supply current (mA)                    13.66     14.97     0.28
=====================================  ========  ========  ========

The supply power here is the sparams bench's operating point, the idle
state without the tester's select, which the top bench reads from its
transient as 17.16 mW at typical. Its sigma was 0.67 mW with the first
reference (finding R21) and is half that now. The pair's mirror and the
replica are where matching matters. Their share shows in the power and in
det - rep, and the amplitude error stays within 0.16 dB.
