fustic-lane LNA datasheet
=========================

fustic-lane is a 5.8 GHz differential low-noise amplifier for the receiver
of a Wi-Fi radio on IHP SG13G2. In high gain it gives 11.2 dB of S21 with a
noise figure of 2.3 dB from one 1.2 V supply at 18 mW. A switched, matched
pad ahead of the gate coils gives a low-gain mode 12.3 dB down for strong
signals (typical, the run of Performance in both gains). Each half is one
common-source sg13_lv_nmos with no cascode. Its drain winding, which is
also the output tank, is coupled to its source winding, so the source
swings against the drain and cancels the Miller current of Cgd. A series
gate coil matches the input to 100 ohm differential, and the output drives
a mixer of 150 fF per side directly. A peak detector and a matched replica
on the output let a production tester screen the gain in either mode with a
CW tone and a DC voltmeter.

The block is delivered as lna_ip, one drawn cell that holds lna_core (gain
step, pair, bias mirror, detector and test mux) and the select decoder's
routed and filled block, with every port on its outline. The coils and
their leads are the integrator's, placed to the specification and the
drawing under Coils.

The figures of the following sections, except those of Performance in both
gains, come from ``make datasheet`` on commit 2df9b74, before the whole IP
was drawn. Since then the pad shunts each leg to vss (the step is 12.3 dB
at typical rather than 13.1 dB), the mux is drawn into the core, every port
moved to the outline, and the coils carry the leads of their placement,
which takes S21 at typical from 11.9 to 11.2 dB (extracted C, ``bash
.ci/run`` on a fresh clone of 9fe19d7 against the run of 2df9b74). The
README's results table holds the rows of the present design from ``bash
.ci/run``. ``make datasheet`` is run again on the final layout together
with the stress rows of both gains.

How the figures were made
-------------------------

Every figure names its run and its kind:

* **extracted C**: lna_top with lna_core extracted from its layout with
  wiring capacitance only (the sign-off extraction), the coils as their
  lumped models and the mux and decoder as schematics;
* **extracted RC**: the same with the wiring's resistance, from ``make
  rc-check``;
* **schematic**: a block's own schematic;
* **model**: the Python model of python/fustic_lane/model.py on block runs
  of the extracted core (doc/model.rst).

Unless a section says otherwise, the runs are those of ``make datasheet``
on commit 2df9b74: doc/plots.py for the S-parameters, noise, application
load, power, test mode and coil sweeps (33.3 min on 3 lanes), and
doc/linearity.py for compression, two tones and strong signals. Each run
is one ``signoff sim`` of a bench of doc/datasheet.toml or
signoff/lna.toml at one corner, listed with its folder in the summaries
that the two scripts write (build/datasheet/summary.txt and
build/linearity/summary.txt). The four sign-off corners are typical (tt,
1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C, wcs passives), fast_cold (ff,
1.32 V, -40 C, bcs passives) and slow_cold (ss, 1.08 V, -40 C, wcs
passives). The ten crossings of corners/crossings.toml add the corners of
the supply, temperature and process ranges that none of the four holds.

Pins
----

============================  =========  ===================================================
Pin                           Direction  Function
============================  =========  ===================================================
rf_inp, rf_inn                input      RF input, 100 ohm differential, held at 0 V DC by
                                         the pad and DC-blocked ahead of the gates
rf_outp, rf_outn              output     RF output to the mixer, DC a few tens of mV below vdd
iref                          input      bias reference, 100 uA into the pin; 0 turns the
                                         bias off; the leakage current that remains is not
                                         specified
test_sel1, test_sel0          input      test select: 00 off, 01 detector, 10 replica, 11 bias
gain_low                      input      0 high gain, vdd low gain (about 12 dB less)
test_out                      output     analog test pin, read at DC
vdd, vss                      supply     1.2 V
============================  =========  ===================================================

The SPICE port order of lna_top is the order of this table. The outputs
carry vdd less the drop across the drain windings, so the mixer must be
AC-coupled or accept a DC level near vdd.

lna_ip's ports lie on its outline, labelled on metal in its top cell. The
p half is on the left and the n half its mirror image, the RF input and
the pad's outputs on the bottom edge, each side's gate-coil input (gin)
and transformer ports (src, rf_out) with their vss and vdd taps on that
side, and the bias, control and test pins on the top edge beside the
decoder. Positions are the pin's centre along its edge, from the bottom
for the side edges and from the left for the top and bottom edges, in a
cell of 171.33 um by 381.53 um (``make ip``, build/lna_ip_ports.rst):

=========  ======  =========  =============  ==========
Port       Edge    Layer      Position (um)  Width (um)
=========  ======  =========  =============  ==========
rf_inp     bottom  Metal3     61.56          9.80
rf_inn     bottom  Metal3     109.77         9.80
pad_p      bottom  Metal3     72.56          10.00
pad_n      bottom  Metal3     98.77          10.00
gin_p      left    Metal5     56.53          4.00
gin_n      right   Metal5     56.53          4.00
src_p      left    TopMetal2  29.03          2.50
src_n      right   TopMetal2  29.03          2.50
rf_outp    left    TopMetal2  85.93          2.50
rf_outn    right   TopMetal2  85.93          2.50
iref       top     Metal4     131.77         0.60
test_sel1  top     Metal2     85.89          0.20
test_sel0  top     Metal2     84.93          0.20
gain_low   top     Metal2     83.97          0.20
test_out   top     Metal2     161.41         0.60
vdd        left    Metal5     91.93          5.00
vdd        right   Metal5     91.93          5.00
vdd        top     TopMetal1  104.65         2.20
vss        left    Metal3     23.28          2.50
vss        right   Metal3     23.28          2.50
vss        top     TopMetal1  66.84          2.20
=========  ======  =========  =============  ==========

The control pins test_sel1, test_sel0 and gain_low are the decoder's own
Metal2 pins; the supplies also enter on TopMetal1 straps at the top edge.
The SPICE netlist of lna_ip for chip-level LVS is spice/lna_ip.spice with
the decoder's physical cells from the flow (build/lna_decoder.cdl).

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
Coils                           see Coils           Q of 8 at 5.8 GHz in the models
Tester load on test_out         2 pF, 10 MOhm
Select and gain inputs          0 or vdd            static while test_out is read
==============================  ==================  ==================================

Performance in both gains
-------------------------

Each row at 5.8 GHz with 50 ohm ports per side and the mixer's 150 fF per
side at the output, at typical, with its least and greatest value over the
four corners. Kind: extracted C except the model rows, which are model
figures. Every figure is from ``signoff run signoff/lna.toml`` in ``bash
.ci/run`` on a fresh clone of commit 9fe19d7, the run of the README's
results, on the delivered design with the coils' leads. Least and greatest
are taken over the four corners of that run. The README's results of that
run give no S22, and give the power and the low-gain detector error at
typical only (the power also at fast_cold), so those cells are empty.

=============================================  ============  ========  ========  ========
Row                                            Limit         Typical   Least     Greatest
=============================================  ============  ========  ========  ========
S21, high gain (dB)                            >= 10         11.16     10.39     11.67
S21, low gain (dB)                                           -1.17     -1.17     -1.11
Gain step, high less low (dB)                  10 to 14      12.33     11.51     12.81
NF, high gain (dB)                             <= 4.5        2.34      1.84      2.84
NF, low gain (dB)                                            14.88     13.50     14.88
S11, worst in 5.725 to 5.85 GHz, high (dB)     <= -8         -16.9     -17.0     -16.2
S11, worst in band, low gain (dB)              <= -8         -17.8     -18.7     -16.4
S12, high gain (dB)                            <= -25        -29.2     -30.1     -28.8
S12, low gain (dB)                             <= -25        -41.5     -41.7     -41.5
S22 at the 50 ohm port, high gain (dB)
Rollett K, least over 1 to 20 GHz, high        > 1           3.62      3.30      4.19
Rollett K, least over 1 to 20 GHz, low         > 1           67        67        68
abs(Delta), greatest over 1 to 20 GHz, high    < 1           0.79      0.78      0.79
abs(Delta), greatest over 1 to 20 GHz, low     < 1           0.30      0.28      0.34
Supply power, idle (mW)                        <= 20 (typ.)  17.96               21.2
Detector gain error, high, -25 dBm (dB)        within 2      0.35      0.03      0.94
Detector gain error, low, -12 dBm (dB)         within 2      0.32
Model S21 less transistor S21, high (dB)       within 1      0.10      0.08      0.12
Model S21 less transistor S21, low (dB)        within 1      0.05      0.01      0.10
IIP3, stretch, model's worse product (dBm)     >= -10        10.20     9.42      11.16
=============================================  ============  ========  ========  ========

The low-gain limits are the project's own rows (signoff/lna.toml): the
step's window, S11, S12 and stability, and NF low no worse than NF high
plus the step plus 1 dB (0.55 to 1.55 dB of margin). The model rows come
from the model bench of the same run, at each corner on block runs of the
extracted core at that corner. The power limit holds at typical. The
greatest power is that run's figure at fast_cold, which has the highest
supply. The detector rows with ten fixed-seed mismatch samples and the
decoder's rows are in the README's results. S22 from ``make datasheet`` on
commit 2df9b74, before the leads, is under Application load.

Sign-off extracts capacitance only. ``make rc-check`` on commit c718a34,
whose layout is the delivered one, puts S21 0.45 dB lower and NF 0.12 dB
higher with the wiring's resistance (extracted RC, 10.72 dB and 2.45 dB at
typical, doc/sizing.rst).

Application load
----------------

On the chip the output sees the mixer's 150 fF per side alone. The ds_app
bench (extracted C) drives the input from 50 ohm a side and leaves the
output ports open, so only the mixer loads the tank. "Voltage gain" is the
differential output voltage over the voltage that the source's EMF puts
across a matched 100 ohm input. The swing is the peak per side with the
stated available power. S22 and the output impedance are read with the
output ports in place and the mixer's capacitance then taken off, so Zout
is the block's own, differential.

=============================================  ========  ========  ========
Figure, mixer load alone                       Typical   Least     Greatest
=============================================  ========  ========  ========
Voltage gain, high gain (dB)                   17.17     16.90     17.35
Voltage gain, low gain (dB)                    4.01      3.86      4.39
Swing per side, high gain, -25 dBm (mV)        90.8      88.0      92.6
Swing per side, low gain, -25 dBm (mV)         20.0      19.6      20.8
Swing per side, low gain, -12 dBm (mV)         89.1      87.6      93.1
S22, high gain (dB)                            -21.1     -31.0     -17.9
S22, low gain (dB)                             -20.8     -30.2     -17.7
Zout, high gain, real (ohm)                    79.2      73.4      87.5
Zout, high gain, imaginary (ohm)               20.1      17.6      25.7
Zout as parallel R, high gain (ohm)            84.3      77.6      95.1
Zout as parallel C, high gain (fF)             -82.7     -84.8     -82.7
=============================================  ========  ========  ========

The output is inductive across the band (a parallel "C" of -83 fF
differential, about 9 nH): the tank is tuned with the mixer's 75 fF
differential in place, so a mixer of other input capacitance detunes it.
Low gain leaves the output side as it is (Zout within 1.5 ohm of high gain
at every corner).

Linearity
---------

A single tone at 5.8 GHz with the rows' 50 ohm ports (after 20 pF) and
150 fF per side, stepped in level, gives the input 1 dB compression point
at each corner (compression bench, extracted C, doc/linearity.py on
commit 2df9b74; the typical sweeps step by 0.5 dB across the point, the
other corners by 1 dB, and the point is interpolated between the two
levels that bracket it):

=========  ====================  ====================
Corner     P1dB, high gain       P1dB, low gain
=========  ====================  ====================
typical    -2.06 dBm             12.09 dBm
slow_hot   -2.56 dBm             11.25 dBm
fast_cold  -1.67 dBm             12.83 dBm
slow_cold  -2.69 dBm             11.26 dBm
=========  ====================  ====================

Two tones at 5.75 and 5.85 GHz (two_tone bench at typical, extracted C,
1 ps step) give both third-order products. The lower product is the worse
in both gains, and IIP3 is that product's intercept:

=========  ===========  ==============  ==============
Gain       Tone level   Lower product   Upper product
=========  ===========  ==============  ==============
high       -35 dBm      5.20 dBm        9.99 dBm
high       -28 dBm      5.88 dBm        11.30 dBm
low        -22 dBm      19.29 dBm       21.33 dBm
low        -15 dBm      20.11 dBm       22.76 dBm
=========  ===========  ==============  ==============

The intercepts move by 0.7 to 1.4 dB over the 7 dB between the levels, so
the products are not yet purely third order at the upper level, and the
lower level's figure is the one to quote: IIP3 is 5.2 dBm in high gain and
19.3 dBm in low gain. Low gain lifts P1dB and IIP3 by 14.1 to 14.2 dB, a
little more than the step. The model gives P1dB within 0.4 dB in high gain
and 0.7 dB in low gain, but puts both products at the same level, 3.9 dB
above the transistors' lower product in high gain (doc/model.rst, Model
check against transistor runs). The stretch row iip3 (at least -10 dBm)
takes the model's worse product, 9.08 dBm at typical, and the transistors'
5.2 dBm meets it as well.

Strong signals
--------------

On the chip the output sees the mixer alone, so the tank swings more than
with the rows' 50 ohm ports, and the drain of each lv device swings above
the supply while its source winding swings below vss. The kit documents on
this machine give no voltage rating for the lv device, so the project
holds the drain-source peak to 1.45 V, 1.1 times the top of the supply
range. A level sweep with the mixer's 150 fF alone (strong_signal bench,
the stress deck, extracted C, doc/linearity.py on commit 2df9b74) at
fast_cold, which has the highest supply (1.32 V) and read the highest peak
of the four corners in the stress row, and at typical gives the largest
continuous input in each gain:

=========  ==========  ======================  ===========================
Corner     Gain        Largest input           Gate-drain, gate-source
                       (Vds peak 1.45 V)       peaks there
=========  ==========  ======================  ===========================
fast_cold  high        -21.9 dBm               0.74 V, 0.75 V
fast_cold  low         -8.4 dBm                0.74 V, 0.75 V
typical    high        -17.4 dBm               0.73 V, 0.79 V
typical    low         -4.2 dBm                0.73 V, 0.79 V
=========  ==========  ======================  ===========================

So the largest continuous input is -22 dBm in high gain and -8.4 dBm in
low gain, at the worst corner. The receiver should switch to low gain
before its input reaches -22 dBm. The project's row stress_low holds the
drain-source peak at -10 dBm in low gain under 1.45 V at every corner
(1.42 V at fast_cold, signoff/lna.toml).

The gain step has a limit of its own: with hard drive the off bypass
switches start to conduct. The low-gain compression sweep at typical,
which runs to +15 dBm, above the low-gain P1dB of 12.1 dBm, reads their DC
current: 0.37 uA at 0 dBm, 4.7 uA at +7 dBm, 29 uA at +9 dBm and 181 uA at
+11 dBm. At 5 uA, taken as the onset, the step's input limit is +7.1 dBm
(between the runs at +7 and +9 dBm). The low-gain P1dB is therefore
reached with the bypass conducting, and the step's limit lies 15 dB above
the drain-stress limit of low gain, which is the one that binds. The
earlier figure of +7 dBm as the low-gain input limit is withdrawn.

Power and bias
--------------

The ds_power bench (extracted C) starts from a dead supply with iref at 0,
raises vdd in 10 ns, steps iref to 100 uA at 300 ns with a 1 ns edge, and
then walks the select through its four states, with the tester's 2 pF and
10 MOhm on test_out, no tone and high gain. It ran at the four corners and
the ten crossings.

===========================================  ========  ========  ========  ==================
Figure                                       Typical   Least     Greatest  Greatest at
===========================================  ========  ========  ========  ==================
Supply power, idle (mW)                      17.96     14.43     21.52     ff_wcs_hot_high
vbias within 1% after iref steps (ns)        117       95        139       ff_wcs_cold_high
Supply current within 1% (ns)                373       300       454       slow_cold
iref pin voltage at 100 uA (V)               0.586     0.518     0.658     slow_hot
===========================================  ========  ========  ========  ==================

With iref at 0 the bias is off, but leakage through the bias mirrors
still draws a current that this datasheet does not specify.

The greatest power over the specification's ranges is 21.5 mW, at ff with
wcs passives, 85 C and 1.32 V. No row limits power away from typical. The
block is on within 0.5 us of iref reaching 100 uA. The iref source must
hold 100 uA with its pin at up to 0.66 V, that is with 0.42 V of headroom
below the lowest vdd of 1.08 V.

Test mode
---------

The detector and its replica are biased in mission mode too, so the
output load does not change when the tester selects them. The detector's
followers sit on rf_outp and rf_outn and charge a shared hold capacitor
(det) to the peak of the output swing. The replica pair sits at the output
common mode and gives the same DC level with no signal (rep). The
difference det - rep depends only on the swing, the temperature and the
followers' slope factor.

test_out's DC level in each select state, with no tone (ds_power, the
four corners and the ten crossings, extracted C):

======  ================  ==========  ==========  ==========
Select  test_out          Typical     Least       Greatest
======  ================  ==========  ==========  ==========
00      off               35 mV       31 mV       61 mV
01      det               0.854 V     0.642 V     1.056 V
10      rep               0.854 V     0.643 V     1.056 V
11      vbias             0.762 V     0.686 V     0.838 V
======  ================  ==========  ==========  ==========

With the test tone (detector bench, four corners, extracted C), det sits
33.9 to 45.4 mV above rep in high gain at -25 dBm and 37.1 to 45.5 mV above
it in low gain at -12 dBm. In state 00 the mux's gates are off and the
tester's 10 MOhm holds test_out near ground.

The tester's read sequence, as the detector, mode and ds_power benches run
it (nothing else was simulated):

1. Power up with iref at 100 uA and wait 0.5 us (Power above).
2. Set gain_low: 0 for high gain, vdd for low gain. After a change of mode
   wait 200 ns (the mode bench holds the gain within 0.5 dB of its final
   value 200 ns after each change, typical).
3. Apply the CW tone at 5.8 GHz: -25 dBm available in high gain, -12 dBm
   in low gain (the nominal step of 13 dB higher, so the detector sees the
   same swing).
4. Select 10 (rep) and read test_out 30 ns after the edge, averaged over
   8 ns.
5. Pass through 00 for at least 2 ns, select 01 (det), and read 30 ns after
   the edge, averaged over 8 ns. The tone has then been on for 72 ns, which
   is the time the detector bench allows the hold node. Going from 10 to 01
   through 11 knocks vbias, so the step passes through 00.
6. Optionally select 11 and read vbias 300 ns after the edge. It passes
   20 kOhm before the mux, which keeps the tester's 2 pF from knocking the
   gate bias; at 300 ns it reads within 0.7 mV of its value 90 ns later at
   every corner and crossing.
7. Return the select to 00.

The procedure, in python/fustic_lane/tester.py (``python -m
fustic_lane.tester --gain high|low``), inverts the follower law

    det - rep = V_T ln I0(A / (n V_T))

for the swing A per side, with V_T = kT/q at the known test temperature
and n = 1.21, fitted once at typical and held at every corner. It then maps
the swing to gain through the fixed ratio of the terminated to the
unterminated output swing (0.532):

    S21 = 20 log10(4 A x 0.532 / EMF)

with the EMF of the tone's level (50.3 mV peak differential at -25 dBm,
225 mV at -12 dBm). In low gain the tester subtracts nothing more: the
inferred S21 is the low-gain S21. Worked example (detector bench at
typical, 27 C, high gain): det - rep = 38.6 mV, so A = 90.3 mV and the
inferred S21 is 11.65 dB against 11.87 dB from the S-parameters, an error
of -0.22 dB. The test temperature must be the one the law is given.

The detector sweep at typical in high gain (extracted C, ``make datasheet``
on commit 2df9b74) holds the tester's error within -0.33 to -0.13 dB from
-40 to -18 dBm, and -0.93 dB at -10 dBm, so the test level has room on both
sides.

Coils
-----

The coils are outside the IP. lna_coils models each as an ideal L with
the series R for its Q at 5.8 GHz, and each lead between a coil and its
pin as a line of 1 pH/um and 0.1 fF/um with the length of the placement
below. The integrator's coils must meet the values below. The last column
is the edge that the rows reach at typical in the sweeps of 2df9b74, made
before the leads were added, where a row's limit is met with no margin left
or the sweep ends first; the required value keeps margin for the other
corners.

Since the leads were added, Lg is 4.1 nH (4.5 nH before) and Ld 1.13 nH
(1.15 nH), so that each coil with its leads tunes as the coil alone did.
The sweep edges of the table were found at 4.5 nH and 1.15 nH.

=====================================  ===========================  ===========================
Quantity                               Required                     Edge of the rows at typical
=====================================  ===========================  ===========================
Gate coil Lg, each input               4.1 nH within 5%             S11 -9.5 dB at 0.9 of design
Gate coil Q at 5.8 GHz                 8 or better (R 18.7 ohm)     NF 3.22 dB at Q 5, met
Drain winding Ld (tank)                1.13 nH within 5%            met from 0.9 to 1.1
Source winding Ls                      0.25 nH within 5%            met from 0.9 to 1.1
Transformer Q at 5.8 GHz               8 or better (R 5.15 ohm in   S21 11.25 dB at Q 5, met
                                       Ld, 1.14 ohm in Ls)
Coupling k, Ld to Ls                   0.7 within 0.05              S12 -26.9 dB at k = 0.5
Turns ratio n = sqrt(Ld/Ls)            2.13
Winding sense                          dots at vdd and at the
                                       source, so the source
                                       swings against the drain
Series R at DC                         no more than the 5.8 GHz R   not swept
Terminal capacitance, off-supply end   20 fF at most                S11 -9.0 dB, S21 10.25 dB
                                                                    at 40 fF
Inter-winding capacitance, Ld to Ls    160 fF at most               met to 160 fF
Return inductance, each vdd/vss tap    100 pH at most               S12 -25.4 dB at 200 pH
Self-resonance, lowest                 16 GHz for Lg, 30 GHz for
                                       the windings
=====================================  ===========================  ===========================

The values come from the coil sweeps of ds_coils at typical in high gain
(extracted C, ``make datasheet`` on commit 2df9b74, one coil quantity
moved at a time, NF in every sweep, datasheet_coils.png):

* Lg within 5% keeps S11 at -12.1 dB or better (-9.5 dB at 0.9) and S21
  within 0.12 dB; NF moves from 2.38 to 2.51 dB.
* Ld and Ls within 5% move S21 by 0.08 dB at most and S12 by 0.8 dB; at
  10% S12 stays under -32.6 dB.
* The gate coil's Q sets NF: 3.22 dB at Q 5, 2.44 dB at 8, 1.95 dB at 12,
  with S11 rising to -11.3 dB at Q 12 (Lg would then be retuned). The
  transformer's Q moves S21 from 11.25 dB (Q 5) to 12.23 dB (Q 12) and NF
  by 0.08 dB.
* k sets the neutralization: S12 is -29.8 dB at k = 0.6 and -26.9 dB at
  0.5, against the limit of -25 dB; S21 moves by 0.09 dB and NF by
  0.01 dB.
* Terminal capacitance on the gate and drain nets detunes both tanks:
  20 fF costs 0.7 dB of S21 (11.15 dB) and leaves S11 at -12.7 dB; 40 fF
  takes S11 to -9.0 dB and S21 to 10.25 dB, close to both limits, and
  slow_hot reads 0.8 dB less S21 than typical.
* Inter-winding capacitance up to 160 fF moves S21 by 0.03 dB.
* Return inductance in series with each tap spoils the neutralization:
  S12 is -32.4 dB at 25 pH, -28.6 dB at 100 pH and -25.4 dB at 200 pH; NF
  does not move.

The series R at DC carries the bias: each drain winding passes about
7 mA, so its DC drop is under 40 mV for the modelled R. The self-resonance
was not swept: it follows from the terminal capacitance allowed, since
4.5 nH with 20 fF resonates at 16.8 GHz and 1.15 nH with 20 fF at 33 GHz.
The stability rows reach 20 GHz with the coils as ideal L and R, so a coil
resonance below 20 GHz is outside what they checked.

Coil placement
--------------

The coils sit beside lna_ip as drawn below (doc/coil_placement.py, which
reads the port labels of lna_ip and lna_core and writes
datasheet_placement.png). Each transformer faces its side's four ports, its
drain winding's ends beside rf_out and the vdd tap and its source
winding's ends beside src and the vss tap, 20 um from the outline. The gate
coils sit under the p and n halves, 20 um clear of the transformers and of
each other, with their pad terminal under pad and their gin lead run up
the side of the IP. Each coil's two terminals sit 20 um apart on the face
that looks at the IP.

.. image:: datasheet_placement.png

=====================================  =============  =================================
Lead, each side                        Length (um)    In lna_coils
=====================================  =============  =================================
pad to the gate coil                   45             lead_pad
gate coil to gin                       160            lead_gin
rf_out, src, vdd tap, vss tap          20 each        lead_out, lead_src, lead_vdd,
                                                      lead_vss
on-chip run from the pair to rf_out    59             run_out, inductance only
on-chip run from the pair to src       54             run_src, inductance only
=====================================  =============  =================================

The on-chip runs are TopMetal2 leads inside lna_core, whose capacitance the
extraction holds but whose inductance it does not, so lna_coils adds it.
The model takes each tap's pin as an AC ground, which the integrator must
provide by bypassing vdd to vss at each side's taps, because the two
halves' taps are joined on chip only through the supply straps, about
86 um from each tap to the differential axis. With that join counted into
the returns, the sparams deck (extracted C) of an earlier cut of the placement (leads of
30 um to pad and to each winding end, 116 um to gin, 116 um on each tap
with the join, Lg at 4.35 nH and Ld at 0.95 nH), written by ``signoff sim``
on the merged layout before the antenna ties and run again by ngspice at
typical, read S12 at -24.7 dB with k at 0.6 against the limit of -25 dB,
and -26.8 dB with 30 um taps and Ld at 1.03 nH. The bypass at the taps is therefore a
condition of the S12 rows.

Area
----

lna_ip is 171.33 um by 381.53 um, 65,368 um2 (``signoff run
signoff/ip.toml``, figure lna_ip.area_um2), of which lna_core takes
171.33 um by 255.53 um (43,780 um2, ``signoff run signoff/core.toml``) and
the decoder's routed and filled block 85 um by 85 um, the smallest die on
which its flow closes density (doc/sizing.rst). With the coils as placed
above, the whole block spans about 0.51 mm by 0.62 mm, most of it the four
coils and their clearances.

Plots
-----

The plots are drawn by ``make datasheet`` on commit 2df9b74 (doc/plots.py
and doc/linearity.py), from the runs listed in their summaries. Every plot
carries its limit lines, dashed red.

.. image:: datasheet_sparams.png

S21, S11 and S12 from 1 to 20 GHz at the four corners in both gains
(extracted C). The grey band is 5.725 to 5.85 GHz. The S12 axis reaches
its limit of -25 dB.

.. image:: datasheet_nf.png

Noise figure from 4 to 8 GHz at the four corners in high gain
(extracted C), referred to a 290 K source, with the limit and the stretch
row at typical. The low gain's NF is in the table above.

.. image:: datasheet_compression.png

Gain against available input power in both gains at typical (extracted
C, 50 ohm ports), with the 1 dB compression points marked (P1dB at the
other corners is in the Linearity table), and the drain-source peak
against input power with the mixer load alone at typical and fast_cold
(strong_signal bench), with the project's 1.45 V line and the high-gain S21 limit.

.. image:: datasheet_detector.png

det - rep and the tester's gain error against the available input power,
with the output loaded by the mixer alone (extracted C).

.. image:: datasheet_coils.png

S21, S11, S12 and NF margins against their limits with each coil quantity
moved off its design value (ds_coils, extracted C, typical).

.. image:: datasheet_neutralization.png

S12 and the design coupling against the S12 null, from the model at
typical, with both transformers' k swept together. The dotted line is the
design value, k = 0.7.

.. image:: datasheet_matching.png

The pair's and the detector's rows of the drawn core, zoomed, with their
common-centroid orders (layout/lna_core.py).

.. image:: lna_core.png

The drawn core, lna_core (layout/lna_core.py).
