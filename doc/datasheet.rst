fustic-lane LNA datasheet
=========================

.. note::

   The figures and plots of this datasheet were made on commits e874488
   and 45828b4, before the core was redrawn and the gain step was added.
   The redrawn design reads about 0.8 dB less S21 and 0.3 dB more NF in
   high gain (the README's results, ``signoff run signoff/lna.toml`` on
   4090ff7), and its low-gain mode is not covered here yet. The datasheet
   for both gains, at the application load, is the next piece of work.

fustic-lane is a 5.8 GHz differential low-noise amplifier for the receiver
of a Wi-Fi radio on IHP SG13G2. It gives about 12.7 dB of gain with a noise
figure of 2.1 dB from one 1.2 V supply at 17 mW. Each half is one
common-source sg13_lv_nmos with no cascode. Its drain winding, which is
also the output tank, is coupled to its source winding, so the source
swings against the drain and cancels the Miller current of Cgd. A series
gate coil matches the input to 100 ohm differential, and the output drives
a mixer of 150 fF per side directly. A peak detector and a matched replica
on the output let a production tester screen the gain with a CW tone and a
DC voltmeter.

The block is delivered as the drawn core lna_core (pair, bias mirror and
detector), the lumped coil models lna_coils, the test mux lna_mux and the
select decoder lna_decoder, joined in lna_top. The coils are placed
outside the core by the integrator.

Pins
----

============================  =========  ===================================================
Pin                           Direction  Function
============================  =========  ===================================================
rf_inp, rf_inn                input      RF input, 100 ohm differential, DC-blocked inside
rf_outp, rf_outn              output     RF output to the mixer, DC about 40 mV below vdd
iref                          input      bias reference, 100 uA into the pin, 0 powers down
test_sel1, test_sel0          input      test select: 00 off, 01 detector, 10 replica, 11 bias
test_out                      output     analog test pin, read at DC
vdd, vss                      supply     1.2 V
============================  =========  ===================================================

The SPICE port order of lna_top is the order of this table. The inputs
need a DC path to ground outside the block (a balun's centre tap, for
example), because the gate coil and the DC-block capacitor leave the input
node with no DC reference of its own. The outputs carry vdd less the drop
across the drain windings, so the mixer must be AC-coupled or accept a DC
level near vdd.

Operating conditions
--------------------

==============================  ==================  ==================================
Quantity                        Range               Note
==============================  ==================  ==================================
Supply vdd                      1.08 to 1.32 V      1.2 V nominal
Junction temperature            -40 to 85 C
Bias reference iref             100 uA              every current is a copy of it
Source impedance                100 ohm diff.       50 ohm per side
Load                            150 fF per side     the mixer, kept at rf_outp, rf_outn
Coils                           Q of 8 at 5.8 GHz   see Coil Q below
Tester load on test_out         2 pF, 10 MOhm
Select inputs                   0 or vdd            static while test_out is read
==============================  ==================  ==================================

Performance
-----------

The table gives each row at the typical corner (tt, 1.2 V, 27 C) and its
least and greatest value over the four sign-off corners (typical, slow_hot:
ss, 1.08 V, 85 C, wcs passives; fast_cold: ff, 1.32 V, -40 C, bcs passives;
slow_cold: ss, 1.08 V, -40 C, wcs passives). All transistor figures come
from lna_top with lna_core extracted from its layout (its wiring
capacitance included), the coils as their lumped models and the mux and
decoder as schematics, at 5.8 GHz with 50 ohm ports per side and 150 fF
per side at the output. "Extracted" marks such a figure, "schematic" a
figure of a block's own schematic and "model" a figure of the Python model.
The run of each figure is ``signoff run signoff/lna.toml`` in ``bash
.ci/run`` on a fresh clone of commit e874488 (a fresh clone of 45828b4
printed the same figures), except the detector sweep,
the strong-signal figures and the coil Q sweep, whose runs are named where
they appear.

===========================================  ============  ========  ========  ========  ==========
Row                                          Limit         Least     Typical   Greatest  Source
===========================================  ============  ========  ========  ========  ==========
S21 (dB)                                     >= 10         12.01     12.68     13.12     extracted
NF (dB)                                      <= 4.5        1.70      2.11      2.49      extracted
S11, worst in 5.725 to 5.85 GHz (dB)         <= -8         -15.0     -14.6     -14.0     extracted
S12 (dB)                                     <= -25        -41.1     -38.9     -38.1     extracted
Rollett K, least over 1 to 20 GHz            > 1           3.49      3.68      3.92      extracted
abs(Delta), greatest over 1 to 20 GHz        < 1           0.769     0.773     0.779     extracted
Detector gain error at -25 dBm (dB)          within 2      -0.37     -0.04     0.55      extracted
Detector gain error, 10 mismatch samples     within 2      -0.16               0.11      extracted
Supply power, idle (mW)                      <= 20 (typ.)  13.8      17.16     20.15     extracted
Whole-circuit gain at -25 dBm (dB)           >= 10         11.99     12.65     13.09     extracted
Model S21 less transistor S21 (dB)           within 1      0.00      0.00      0.00      model
IIP3 (dBm), stretch                          >= -10        3.75      5.65      6.76      model
NF at typical (dB), stretch                  <= 3                    2.11                extracted
Decoder bench failures                       0                       0                   RTL, gates
Decoder outputs unknown after reset          0                       0                   RTL, gates
Decoder slack, slow and fast corners (ns)    >= 0          4.19                          routed
Decoder routing, DRC and antenna violations  0                       0                   routed
===========================================  ============  ========  ========  ========  ==========

The power limit holds at the typical corner. At fast_cold and 1.32 V the
block takes 20.15 mW. The mismatch row is ten fixed-seed samples at
typical. The model agrees with the transistors to within 0.001 dB because
it solves the coils and the ports around the core's own admittance matrix,
taken from a block run of the extracted core at the same corner
(doc/model.rst). The decoder figures come from its own testbench in Icarus
and from the kit's OpenROAD flow, whose DRC count leaves out the density
rules (Block sizing, Test mux and decoder).

The project also holds rows of its own. S12 stays at -32.8 dB or better
with the windings' coupling 0.1 under its design value. The tester law
reads a known detector swing back within 0.21 dB, and the worst test-mux
gate shows 3.0 kOhm (slow_cold at 0.55 V).

Test mode
---------

The detector and its replica are biased in mission mode too, so the
output load does not change when the tester selects them. The detector's
followers sit on rf_outp and rf_outn and charge a shared hold capacitor
(det) to the peak of the output swing. The replica pair sits at the output
common mode and gives the same DC level with no signal (rep). The
difference det - rep depends only on the swing, the temperature and the
followers' slope factor.

The tester applies a CW tone of -25 dBm available power at 5.8 GHz
(50.3 mV peak differential EMF from 100 ohm) with the output loaded by the
mixer alone, as on the chip. It then reads test_out with select 01 (det)
and 10 (rep), each 30 ns after the select edge, averaged over 8 ns. The
bias sense (11) connects vbias through 20 kOhm, which keeps the tester's
2 pF from knocking the gate bias (at most 1.9 mV at the edge, fast_cold,
top bench). The read therefore settles with about 50 ns (20 kOhm and the
gate's 2 kOhm into 2 pF, an estimate from these values), so the tester
should read the bias 300 ns after the edge, within 1 mV of a 0.2 V step.

The procedure, in python/fustic_lane/tester.py, inverts the follower law

    det - rep = V_T ln I0(A / (n V_T))

for the swing A per side, with V_T = kT/q at the known test temperature
and n = 1.21, fitted once at typical and held at every corner. It then maps
the swing to gain through the fixed ratio of the terminated to the
unterminated output swing (0.532):

    S21 = 20 log10(4 A x 0.532 / 50.3 mV)

Worked example (detector bench at typical, 27 C): det - rep = 46.0 mV.
V_T is 25.86 mV, so A = 101.3 mV, and the inferred S21 is 12.64 dB against
12.68 dB from the S-parameters, an error of -0.04 dB. The same reading
taken at 85 C would be read as a larger swing, because V_T is larger
there, so the test temperature must be the one the law is given. The
procedure holds no process information, so the error budget of 2 dB
covers the process spread of the load ratio and the slope factor.

Strong signals
--------------

The block has no gain step, so a strong signal drives the pair far into
its nonlinear range. A single-tone sweep on transistors at typical, with
the rows' 50 ohm terminations and 150 fF loads, gives (the compression
bench of doc/datasheet.toml, run by ``make datasheet``):

==============  ===========  =========  ===========  ===============
Input (dBm)     Gain (dB)    vdd (mA)   Drain peak   Drain-source
                                        (V)          peak (V)
==============  ===========  =========  ===========  ===============
-40             12.66        14.26      1.17         1.17
-20             12.64        14.35      1.26         1.29
-14             12.61        14.63      1.35         1.42
-10             12.52        15.21      1.46         1.56
-7              12.37        16.19      1.57         1.71
-4              12.00        18.05      1.71         1.90
-2              11.44        19.94      1.80         2.00
0               10.52        21.99      1.88         2.12
==============  ===========  =========  ===========  ===============

The input 1 dB compression point lies at -2.8 dBm (interpolated between
the -4 and -2 dBm points), where the supply current is 19.2 mA. Two tones
of -20 dBm at 5.79 and 5.81 GHz give an input IIP3 of 5.4 dBm (two_tone
bench). Well before that, the drain of each lv device swings far
above the supply, because the tank rings about vdd, and the source winding
swings below vss at the same time, so the drain-source peak exceeds the
drain peak. We therefore give the largest continuous input as -14 dBm
available, where the drain-source peak is 1.42 V, within 1.1 times the
top of the supply range (1.45 V). That limit is the project's own margin,
because the kit documents on this machine give no voltage rating for the
lv device. Above it the device is stressed, and at 0 dBm the supply current
is 22 mA, half as much again as idle.

The detector is biased in mission mode and follows the signal. Its
followers add 41% of the tank's capacitance at typical (39 to 43% over the
corners) and 1.1% of its conductance (the model bench's
detector_c_share_pct and detector_g_share_pct). At strong input the
hold node climbs from 0.86 V to 1.19 V at -4 dBm and then stays there, so
the detector's loading changes with level. The tester's reading, told the
applied level, stays within 0.16 dB of S21 from -40 to -18 dBm and reads
1.56 dB low at -10 dBm (detector bench at each level, ``make datasheet``),
so the test level of -25 dBm has ample room on both sides.

Coil Q
------

The coils are lumped models with the series resistance for a Q of 8 at
5.8 GHz. The gate coil's 21.4 ohm is about a third of the input's real
part, so its Q sets both the match and the gain. A better coil raises the
gain and lowers the input's real part below 50 ohm, so the match worsens.
A sweep of the coils' Q with every coil changed together gives
(``signoff sim signoff/lna.toml sparams --corner typical --at
coil_q=6,8,10,12``, extracted):

======  ========  ========  ========  =========
Q       S21 (dB)  S11 (dB)  S12 (dB)  K (least)
======  ========  ========  ========  =========
6       11.61     -21.3     -40.6     4.03
8       12.68     -14.6     -38.9     3.68
10      13.37     -11.7     -37.3     3.11
12      13.86     -10.1     -36.1     2.74
======  ========  ========  ========  =========

With coils of Q 12 the match still holds -8 dB at typical, but the margin
is small, and Lg should then be retuned. Between Q 6 and 8 the gain moves
by about 0.5 dB for each step of 1 in Q.

Area
----

The drawn core (lna_core) is 232 um by 135 um (31,300 um2). The coils,
the test mux and the decoder are placed outside it. The decoder alone,
routed by the kit's flow, takes a 140 um die, which the platform's power
ring sets.

Plots
-----

The plots are drawn by doc/plots.py (``make datasheet`` on commit e874488,
redrawn with ``--reuse`` after a fix to the script's reading of the model
bench's log) from the runs listed in its summary, all on the extracted core at typical except where a
legend names the corners.

.. image:: datasheet_sparams.png

S21, S11 and S12 from 1 to 20 GHz at the four corners. The grey band is
5.725 to 5.85 GHz.

.. image:: datasheet_nf.png

Noise figure from 4 to 8 GHz at typical, referred to a 290 K source.

.. image:: datasheet_detector.png

det - rep and the tester's gain error against the available input power,
with the output loaded by the mixer alone.

.. image:: datasheet_compression.png

Gain, supply current and the drain and drain-source peaks of the pair
against the available input power, with the rows' terminations.

.. image:: datasheet_neutralization.png

S12 and the design coupling against the S12 null, from the model at
typical, with both transformers' k swept together. The dotted line is the
design value, k = 0.7.

.. image:: lna_core.png

The drawn core, lna_core (layout/lna_core.py).
