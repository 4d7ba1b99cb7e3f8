Network model
=============

.. note::

   Since the gain step was added the model leaves its pad out: the port
   drives the gate coil directly, where the transistor run has the pad in
   high gain ahead of it. The model's S21 error, 0.06 to 0.18 dB over the
   corners on 4090ff7, is mostly that pad's loss. The model still holds the
   rest of the circuit by construction (design review finding R28), and a
   compact model with the pad as a two-port is the next piece of work.

The model in python/fustic_lane/model.py solves the whole LNA at one corner
as a nodal network at 5.8 GHz. The core (pair, bias, detector and their
wiring) enters as its admittance matrix and noise current correlation at
the six nets that the coils reach (gin, src and rf_out of each side), taken
from a block run of the extracted core at that corner. The coils enter as
the coupled windings of spice/lna_coils.spice, read from the file with
their node order, so a winding entered backwards flips the sign of its
mutual inductance. The bench's 50 ohm ports, DC blocks and 150 fF loads
close the network. Gain, match, reverse isolation and noise then come from
one solution, and the coupled source voltage acts as the series feedback
that it is, with no textbook shortcut.

Block runs
----------

The ``model`` bench (python/fustic_lane/model_bench.py) runs four decks
through the corner's header and the listed cells, so the core is the
extracted one:

==========================  =================================================================
Deck                        What it gives the model
==========================  =================================================================
benches/model_core.sp       the core's 6-port admittance and noise correlation from 1 to 20 GHz,
                            with the coils replaced by 1 H chokes and their own resistances so
                            the core keeps lna_top's bias, and the gate voltages read through
                            buffered sense ports
benches/model_pair.sp       gm, gm2 and gm3 of each side from a DC sweep of the gate drive
                            around the operating point, and the products at 10 MHz and 11.6 GHz
benches/model_detector.sp   the detector's admittance on the tank, from its schematic
benches/model_top.sp        the transistor S-parameters of the whole lna_top, for the comparison
==========================  =================================================================

The S12 null is found by solving the network against the coupling k on a
grid to 0.99. The neutralization figure is the design k of each side
against that null, in percent, and the bench prints the worse side. A row of
the project's own holds it within 30%, where the transistor sweep of Block
sizing (Coupling and the S12 null) keeps S12 under about -30 dB.

Compression and IIP3 refer the pair's drain current, a cubic in vgs, to the
available input power through the same network. The products of the square
term at twice the carrier and at the 10 MHz tone spacing are solved and
mixed back, because gm2 (65 mS/V at typical) is larger than gm and lifts the
third-order product. Left out are the drain-voltage and capacitance
nonlinearities, the detector's own nonlinearity, any shift of the bias with
drive, terms past the third order and the offset of the IM3 tones from the
carrier.

Agreement with the transistors
------------------------------

The model's S21 agrees with the transistor run of lna_top to within
0.001 dB at every corner, because both solve the same core around the same
coils. The row model_agreement therefore checks the network solution, the
coil file's reading and the winding sense, not an approximation of the
device. With a source winding entered backwards (the planted fault
source_polarity) the model follows the transistors to -17.6 dB of S12, and
its neutralization figure moves from -9% to about -190%.

(``signoff sim signoff/lna.toml model --corner CORNER``, extracted core)

=============================  ========  ========  =========  =========
Figure                         typical   slow_hot  fast_cold  slow_cold
=============================  ========  ========  =========  =========
S21, model (dB)                12.68     12.01     13.12      12.56
S21, model less transistors    0.00      0.00      0.00       0.00
S12, model (dB)                -38.9     -41.1     -38.1      -39.8
S12 null, k                    0.772     0.744     0.778      0.751
design k against the null (%)  -9.3      -5.9      -10.1      -6.8
NF, model (dB)                 2.11      2.49      1.70       1.72
input P1dB, model (dBm)        -3.98     -5.88     -2.86      -2.86
IIP3, model (dBm)              5.65      3.75      6.75       6.76
detector share of tank C (%)   41.0      39.2      43.1       39.9
detector share of tank G (%)   1.07      1.00      1.18       1.08
=============================  ========  ========  =========  =========

Model check against transistor runs
-----------------------------------

``make model-check`` (or ``make datasheet``) compares the model's NF,
P1dB and IIP3 at typical with transistor runs of lna_top: the noise bench,
the single-tone sweep of the compression bench from -40 to 0 dBm and one
two-tone run (5.79 and 5.81 GHz, -20 dBm each) of the two_tone bench. The
table comes from ``make datasheet`` on commit e874488, whose summary was
written again with ``doc/plots.py --reuse`` after the script learned to
read the model bench's command.log:

===================  =======  ===========  ==========
Figure               Model    Transistors  Difference
===================  =======  ===========  ==========
NF (dB)              2.11     2.11         0.00
input P1dB (dBm)     -3.98    -2.76        -1.21
IIP3 (dBm)           5.65     5.37         +0.28
===================  =======  ===========  ==========

NF agrees because the model takes the core's noise correlation from the
same extracted netlist. IIP3 agrees within 0.3 dB. P1dB is a miss of
1.2 dB, with the model compressing early. Its cubic in vgs is fitted over
80 mV around the operating point, while the gate swings far wider at
compression, and the drain swing and the detector's level-dependent load
are left out. Which of these sets the difference was not run down. The
stretch row iip3 uses the model's figure, which the two-tone run supports.
The transistor two-tone figure at lower levels is not usable (Design
failures, Two-tone products in the numerical floor).
