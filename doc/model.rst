Compact model
=============

The compact model in python/fustic_lane/model.py describes one half of the
LNA as the few elements that set its gain, match, isolation and noise: the
source and the gain step's pad, the gate coil, the DC block and gate feed,
the device as a hybrid-pi, the coupled windings and the tank with its load.
Every element value is a named parameter taken from a small block run of the
extracted core at the corner in question, and nothing of the core's own
admittance matrix is carried over. The differential figures are the mean of
the p and n half circuits, each solved in differential mode, and the
even-order products of the distortion are solved in the common-mode half.
python/fustic_lane/distortion.py adds the channel current's nonlinearity to
the same network.

The half circuit
----------------

The half circuit has eight nodes: the input port (rf), the pad's output
(pad), the gate coil's far end (gin), the gate terminal, the gate behind its
resistance (gint), the source, the drain and the output port. The source is
50 ohm per side, which is the 100 ohm differential port of the sparams
bench, and the output sees 150 fF per side at the drain and 10 pF into
50 ohm, as that bench loads it. The compression and two-tone figures use
20 pF, as their benches do.

.. code-block:: text

   rf --[pad]-- pad --Lg,R_lg-- gin --Cb-- gate --Rg-- gint
                        |                 |  |          |
                      C_gin             R_B  Cgd       Cgs'      gm v(gint, src)
                                       Cgb    |         |        + gmb v(0, src)
                                              drain -- src         (drain to src)
                                                |       |
                                    Zd (Ld, R_ld)      Zs (Ls, R_ls), coupled by M
                                    Cdd, Gdd, detector, 150 fF, 10 pF to 50 ohm

The pad is a two-port admittance per side, taken from the pad's own
four-port in the mode being solved. In high gain it is the through of the
bypass switches with their loss, and in low gain the matched T pad with its
loss and match.

The channel current is gm times the voltage across Cgs', which sits behind
Rg, plus gmb times the bulk to source voltage. Cgs' holds everything between
gate and source apart from the bulk, so Cex is part of it.

The coupled windings are series feedback. With the drain and source
windings written as an impedance matrix from their core nets to AC ground,

.. math::

   \begin{pmatrix} v_d \\ v_s \end{pmatrix} =
   \begin{pmatrix} Z_d & -j\omega M \\ -j\omega M & Z_s \end{pmatrix}
   \begin{pmatrix} i_d \\ i_s \end{pmatrix}

where :math:`i_d` flows from the drain net into its winding and :math:`i_s`
from the source net into its winding. A current drawn by the channel from
the drain into the source winding then gives the source a swing of
:math:`-(M/L_d)\,v_d = -(k/n)\,v_d` against the drain, with
:math:`n = \sqrt{L_d/L_s}`. M is signed: it is positive for the windings as
drawn, and a winding entered backwards gives a negative M, so a negative
signed k.

The tank is Ld with its series R against the core's own drain
capacitance (the pair's drain junction, Ct and the drawn wiring), the
detector's C and G from its own run, the 150 fF load and the output port
through its DC block. The nodal equations of these branches give S11, S21
and S12 at once. S11 is the worst over 5.725 to 5.85 GHz in 25 MHz steps,
and S21 and S12 are read at 5.8 GHz.

Neutralization
--------------

With the gate held and the drain driven, the source follows the drain by

.. math::

   \frac{v_s}{v_d} = -\frac{k/n - Z_s'\,g_{ds}}
                          {1 + Z_s'\,(g_m + g_{mb} + g_{ds} + j\omega(C_{gs}' + C_{sb}))}

where :math:`k/n` is here :math:`Z_m/Z_d` with the windings' losses, and
:math:`Z_s' = Z_s - Z_m^2/Z_d` is the source winding as the drain winding
loads it. The current that the drain sends back into the held gate is
:math:`-j\omega v_d\,(C_{gd} + C_{gs}'\,v_s/v_d)`, so S12 has its null where
:math:`C_{gd} = C_{gs}'\,\mathrm{Re}(-v_s/v_d)`. To first order that is
:math:`k/n = C_{gd}/C_{gs}'`, the rule of the architecture. The model finds
k_null, the coupling that satisfies the full equation, for each side, and
the neutralization error is the design signed k against it
(:math:`100\,(k/k_{null} - 1)`). The bench prints the worse side as
neutralization_error_pct, which the row model_neutralization holds within
30%. With the p source winding entered backwards (the planted fault
source_polarity_model) the p side reads -180.7% at typical.

The bench also writes the S12 of the whole half-circuit network against the
coupling of both transformers, k from 0.30 to 0.95 in steps of 0.01, to
s12_against_k.txt in its run folder. Its columns are ``k s12_db error_p_pct
error_n_pct``, and the datasheet's neutralization plot reads it. The
network's S12 is least at k = 0.87 at typical, where the equation puts
k_null (0.868).

Noise
-----

Each element's noise enters as a current between its nodes, and the noise
figure is the output noise of both halves against the part that comes from
the 50 ohm source at 290 K, as the noise bench refers it. The sources are:

* the gate coil's and the DC block's series R, Rg and R_B, at the corner's
  temperature;
* the drain and source windings' series R, entered through the coupled
  windings;
* the channel, :math:`4kT\gamma g_m`, with gamma from a noise run of the
  pair (below);
* the core's drain conductance and the detector's G;
* the pad, a passive two-port whose noise current correlation is
  :math:`4kT\,\mathrm{Re}(Y)`.

The output port's 50 ohm is noiseless, as in the noise bench.

Distortion
----------

The drain current is expanded about the operating point in its three
controlling voltages, vgs (across Cgs'), vds and vbs, to the third order,
with every cross term. The coefficients come from centred differences on a
DC sweep with 1 mV steps. The drain swings about 2.7 times the gate, and the
source swings about 0.7 times the gate against the bulk, so the vds and vbs
terms matter. The bench prints how far the vgs cube's coefficient moves
with a 2 mV step (gm3_step_shift_pct) and on a sweep of three times the span
(gm3_span_shift_pct). Both stay within 0.01% at every corner.

The two-tone products are Volterra kernels by the method of nonlinear
currents. The first-order control voltages at each tone come from the
differential half circuit. The square terms then give a current at the
difference (f2 - f1) and the sums (2 f1, f1 + f2, 2 f2). Those products
are even, so the two sides carry them in phase and they are solved in the
common-mode half circuit, with the common-mode pad, detector and core
values. The cube terms and the square terms' mixing with those products give
the third-order current at 2 f1 - f2 and 2 f2 - f1. The intercepts refer
the lower and upper products to the available power of each tone into
100 ohm differential, as benches/two_tone.sp does with its tones at 5.75 and
5.85 GHz, and iip3_dbm is the worse of the two. A test checks the kernels
against a harmonic balance of the same network and polynomial, which
agrees to within 0.05 dB.

Compression uses the describing function over the whole swing. The drain
current is read from a wide DC sweep of vgs and vds, and its fundamental
along the swing's ellipse, less its small-signal part, is fed back into the
network as a current until it settles. The gain of the fundamental at
5.8 GHz against the available input power gives the input P1dB, with 20 pF
and 50 ohm at each output as in the compression bench.

Parameters and block runs
-------------------------

The bench (python/fustic_lane/model_bench.py) runs these decks one at a
time through the corner's header and netlist, so every core run is of the
extracted core, biased as lna_top biases it:

=========================  ==================================================================
Deck                       What it gives the model
=========================  ==================================================================
benches/model_coils.sp     Z of lna_coils at 5.8 GHz with k = 0.7 and Q = 8: each winding's
                           L and series R, and the signed M from the drain to source term
benches/model_pair.sp      the operating point, and Y at 5.8 GHz of gin, gate, source and
                           drain of both sides, with the windings as 1 H chokes carrying their
                           own series R
benches/model_noise.sp     the drain current noise of each side with gate and source held
benches/model_dc.sp        drain current of a schematic pair half at the extracted core's
                           operating point: 1 mV grids for the derivatives and a coarse grid
                           over the whole swing
benches/model_detector.sp  the detector's schematic at the drains' operating point
benches/model_step.sp      the pad's four-port from rf_inp, rf_inn to pad_p, pad_n, gain_low
                           at 0 and at vdd through the decoder
benches/model_top.sp       lna_top's transistor S-parameters in both gains, for the comparison
=========================  ==================================================================

The pair deck needs the gate nets, which only sit inside the extracted
lna_core, so the bench adds a copy of that subcircuit with the two gate
nets as extra pins to the netlist that the pair and noise decks include.
The DC sweeps use the schematic half, because the core is extracted with
capacitance only and that adds no DC element.

Each side's parameters follow from its half of the pair deck's 8-port Y,
taken as Y(own) - Y(other) in differential mode and Y(own) + Y(other) in
common mode. With gin, gate, source and drain as the ports, the gate to
source term gives Rg and Cgs', the gate to drain term Cgd, the drain to gate
term gm, the source to drain term gds, and the remainder of the drain to
source term gmb. The row sums give the branches to ground: Cdd and Gdd at
the drain (less the detector's run), Csb at the source, R_B and Cgb at the
gate and C_gin at gin. The gin to gate term gives Cb with its series R.

Gamma is the drain noise of the noise deck over :math:`4kTg_m`, less the
part that Rg gives.

============================  ========  ==============  ===========
Parameter (bench name)        Symbol    Block run       typical
============================  ========  ==============  ===========
gm_ms                         gm        pair            41.1 mS
gmb_ms                        gmb       pair            5.08 mS
gds_ms                        gds       pair            1.48 mS
cgs_ff                        Cgs'      pair            87.0 fF
cgd_ff                        Cgd       pair            32.0 fF
cdd_ff                        Cdd       pair, detector  133 fF
csb_ff                        Csb       pair            148 fF
rg_ohm                        Rg        pair            3.59 ohm
cb_pf                         Cb        pair            3.01 pF
rb_kohm                       R_B       pair            16.4 kOhm
gamma                         gamma     noise           0.83
lg_nh, ld_nh, ls_nh           L         coils           4.5, 1.15, 0.25 nH
k_signed_p, k_signed_n        k         coils           0.70
detector_c_ff                 C_det     detector        229 fF
detector_g_ms                 G_det     detector        0.265 mS
gm_dc_ms, gmb_dc_ms           gm, gmb   dc              41.1, 5.10 mS
gm2_ms_v                      k20       dc              65.3 mS/V
gm3_ms_v2                     k30       dc              -30.9 mS/V^2
============================  ========  ==============  ===========

gm2_ms_v and gm3_ms_v2 are the Taylor coefficients of the vgs terms, that
is a half and a sixth of the derivatives. The bench writes every side's
parameters to model_parameters.toml in its run folder. The test case
tests/cases/model_typical.toml is a copy of the one from the typical run.

What is left out
----------------

* The capacitances are linear. The charge nonlinearity of Cgs, Cgd and the
  junctions, and the detector's own nonlinearity on the drains, are not
  in the distortion.
* The pad and the detector are linear in both gains, so the off bypass
  switches that start to conduct above +7.1 dBm in low gain (doc/datasheet.rst,
  Strong signals) do not compress the model.
* Element values are taken at 5.8 GHz. The products at the difference and
  sum frequencies use the same lumped values, and the pad's two-port is
  held at its 5.8 GHz value there.
* The wide sweep for compression holds vbs at its operating point, and the
  bias does not shift with drive.
* The model's drain capacitance leaves out the wire loads that lna_top puts
  outside the core (2 to 3.6 fF a net).
* The induced gate noise and the correlation of gate and drain noise.

Results at the corners
----------------------

The table was printed by ``signoff sim signoff/lna.toml model --corner X``
on commit facb202, with lna_core extracted, one corner at a time. The
figures are model figures unless the row says transistors, and the
transistor rows come from the bench's own run of lna_top. Each run took 22
to 26 s on its own and 60 s at typical, which shared the machine with other
runs.

==============================  ==========  ==========  ============  ==========
Figure                          typical     slow_hot    fast_cold     slow_cold
==============================  ==========  ==========  ============  ==========
S21 (dB)                        12.00       11.23       12.49         11.88
S21, transistors (dB)           11.87       11.10       12.36         11.73
S21 error (dB)                  0.13        0.14        0.12          0.14
S21 low gain (dB)               -1.13       -1.24       -0.98         -1.08
S21 low gain, transistors (dB)  -1.27       -1.39       -1.11         -1.23
S21 error, low gain (dB)        0.14        0.15        0.14          0.15
S11, worst in band (dB)         -14.7       -14.6       -15.2         -15.6
S11, transistors (dB)           -15.3       -15.3       -15.6         -16.2
S11 low gain (dB)               -18.2       -17.1       -18.1         -17.6
S12 (dB)                        -34.0       -34.9       -33.9         -34.8
S12, transistors (dB)           -34.0       -35.0       -33.9         -34.8
S12 low gain (dB)               -47.1       -47.4       -47.4         -47.7
NF (dB)                         2.43        2.93        1.92          2.01
NF low gain (dB)                15.63       15.69       14.97         14.26
input P1dB (dBm)                -1.69       -2.34       -1.00         -2.31
input P1dB low gain (dBm)       11.43       10.12       12.47         10.63
IIP3, worse product (dBm)       9.08        8.35        10.01         8.54
IIP3 lower, upper (dBm)         9.08, 9.08  8.36, 8.35  10.02, 10.01  8.56, 8.54
IIP3 low gain (dBm)             22.18       20.79       23.47         21.45
k_null                          0.868       0.846       0.864         0.842
design k against the null (%)   -19.3       -17.2       -19.0         -16.9
gm3 shift, 2 mV step (%)        -0.007      -0.005      -0.010        -0.006
detector share of tank C (%)    44.8        43.2        46.6          43.9
detector share of tank G (%)    8.5         8.0         9.4           8.5
gm (mS)                         41.1        34.2        47.3          40.1
gamma                           0.83        0.87        0.79          0.78
==============================  ==========  ==========  ============  ==========

The model holds S21 to 0.12 to 0.15 dB above the transistors in both gains
and S12 to 0.1 dB. Its S11 reads 0.3 to 0.6 dB shallower. The NF of both
gains is within 0.02 dB of the noise bench's extracted figures in the
project's results table.

Model check against transistor runs
-----------------------------------

``make model-check`` compares the model with transistor runs of lna_top at
typical, product by product. The table below was printed by
``doc/linearity.py --model-check --reuse`` on commit 2df9b74, reading the
model run and the noise run that the script's own run list makes
(build/linearity/model_typical and noise_typical) and the compression and
two-tone runs of ``make datasheet`` on the same commit (extracted C). The
script also writes it to build/linearity/model_check.txt with every run
folder.

=====================================================  =======  ===========  ==========
Figure                                                 Model    Transistors  Difference
=====================================================  =======  ===========  ==========
input P1dB, high gain (dBm)                            -1.69    -2.06        +0.38
IIP3, lower product, high gain, -35 dBm tones (dBm)    9.08     5.20         +3.88
IIP3, upper product, high gain, -35 dBm tones (dBm)    9.08     9.99         -0.91
IIP3, worse product, high gain (dBm)                   9.08     5.20         +3.88
NF, high gain (dB)                                     2.43     2.44         -0.01
input P1dB, low gain (dBm)                             11.43    12.09        -0.66
IIP3, lower product, low gain, -22 dBm tones (dBm)     22.19    19.29        +2.90
IIP3, upper product, low gain, -22 dBm tones (dBm)     22.18    21.33        +0.85
IIP3, worse product, low gain (dBm)                    22.18    19.29        +2.89
NF, low gain (dB)                                      15.63    15.65        -0.02
=====================================================  =======  ===========  ==========

Misses, plainly:

* **The lower product.** The model puts the two products within 0.02 dB
  of each other, where the transistors read the lower one 4.8 dB (high
  gain) and 2.0 dB (low gain) worse than the upper one. The model's
  worse product is therefore 3.9 dB too high in high gain and 2.9 dB in
  low gain, on the optimistic side. The upper product agrees within
  0.9 dB. The cause is not traced. The model leaves out the charge
  nonlinearity of Cgs, Cgd and the junctions and the detector's own
  nonlinearity on the drains (What is left out), and both can make the
  two products differ; the detector's hold node, which follows the
  100 MHz beat, is the first candidate. Until it is traced, the stretch
  row iip3, which takes the model's worse product, reads 3.9 dB high; the
  transistors' 5.2 dBm still meets its -10 dBm.
* **P1dB in low gain** reads 0.66 dB below the transistors. The likely
  cause, not traced by a run of its own: above +7.1 dBm the transistors'
  off bypass conducts (29 uA at +9 dBm, 181 uA at +11 dBm) and passes part
  of the tone around the pad, which holds their gain up (design review
  finding G8), while the model's pad stays linear and keeps its loss.

P1dB in high gain agrees within 0.4 dB and NF within 0.02 dB in both
gains.
