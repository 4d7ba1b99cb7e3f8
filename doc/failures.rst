Design failures
===============

Each failure met during design, with its cause and fix, in the order met.
Figures are from the schematic. "Block run" means a plain ngspice run of
one block with ideal sources around it, outside CI.

Gain too low within the first coupling range
--------------------------------------------

With k held at 0.6 or less and a 100 um pair, the best S21 a search found
was 11.1 dB at typical and 10.5 dB at slow_hot (block run). Cause: Cgd is
0.37 of Cgs in this kit and gm/Id is near 6 per volt at 6.5 mA, so the
series feedback of the coupled source voltage takes much of the gain. Fix:
an 80 um pair with a larger Lg and k = 0.7, under the 0.8 limit. Ct stays
positive. See the sizing note.

Noise source at the wrong temperature
-------------------------------------

The first noise bench held its two 50 ohm source resistors at 290 K by the
instance parameter ``temp=16.85``. A matched 3 dB pad in place of the IP
then read 3.28 dB at typical and 2.78 dB at fast_cold, where 3.08 dB and
2.56 dB are right (plain ngspice runs of the pad deck). Cause: ngspice 45
takes a resistor's instance ``temp`` in ``.noise`` as an offset from
``tnom`` (27 C), so the sources sat at 43.85 C and NF read about 0.3 dB
high. Fix: the noise benches pin ``tnom`` at 27 C and write ``temp=-10.15``.
The row noise_pad_check reads the pad at every corner, so a change in this
behaviour fails CI.

Detector tails under 20 uA
--------------------------

With the tail leg at a quarter of the reference width the detector tails
came out at 19.4 uA (block run, typical). Cause: the narrow leg device gives
less current than its width ratio. Fix: a third of the reference width,
25.6 uA.

Replica midpoint loading the tank
---------------------------------

The 2 x 20 kOhm midpoint that sets the replica gates brought the detector's
parallel resistance to 3.39 kOhm a side (block run). Fix: 2 x 50 kOhm, which
gives 3.77 kOhm. Most of what is left is the followers' own gate resistance
and channel lag.

Mux charge injection on the hold nodes
--------------------------------------

The first mux knocked det and rep by 4.8 mV and vbias by 1.8 mV when a gate
opened (block run). Cause: about 10 fC of net pMOS channel charge, and an
nMOS gate edge that came 100 ps ahead of the pMOS one. A pMOS dummy alone
nulled the charge but left a 7 mV dip. Fix: the 8 um pMOS dummy with weak
matched drivers for both switch gates, so the kicks cancel in time as well
as in total (0.26 to 0.73 mV over the corners).

A DC bench of the mux first printed a negative R_on, with the probe current
taken with the wrong sign, and then empty leakage figures, echoed after the
``.dc`` had replaced the ``.op`` plot. Both were fixed in the bench.

Gain peak pulled to 5.2 GHz by the detector
-------------------------------------------

The pair was first sized against 100 fF of detector load. The followers
actually present 240 fF and 3.8 kOhm a side, and lna_top adds wire loads on
the nets between cells. The first whole-IP sparams run
(``signoff sim signoff/lna.toml sparams --corner typical``) put the S21 peak
at 5.23 GHz, with 11.77 dB at 5.8 GHz and S11 of -12 dB. Fix: Ct
from 200 fF to 60 fF and Lg from 4.7 nH to 4.1 nH, giving 12.27 dB
(``signoff sim signoff/lna.toml sparams --corner typical``).

ngspice crash on a measure of an S-parameter vector
---------------------------------------------------

``meas ... when`` on a vector of an ``.sp`` run crashed ngspice 45, so the
sparams bench finds the tank resonance with vector masks instead.

Detector bench too slow and one measure empty
---------------------------------------------

The first detector bench read det first, from a tester load at 0 V, and
needed 142 ns of transient at a fixed 5 ps step with ``reltol=1e-4``. One
run (``signoff sim signoff/lna.toml detector --corner typical``, with its ten
mismatch samples beside it) took over 20 minutes of CPU, and its measure of the differential output
swing found no vector, so the load ratio line printed empty. Fix: the bench
reads rep first, from the operating point with test_sel at 10, then det
through 00, in 84 ns, at the default ``reltol``. The swing is measured side
by side.

Top bench read before the gate bias settled
-------------------------------------------

The first top bench measured idle power 115 ns after the supply ramp and
printed 3.0 mW and a gain of 8.9 to 11.0 dB that rose from one select state
to the next (``signoff sim signoff/lna.toml top --corner typical``). Cause: each gate feed charges 3.15 pF through
18 kOhm, a time constant of 57 ns, so the pair was still turning on. Fix:
the tone starts at 400 ns, and the idle power is taken just before it
(14.8 mW).

Gear integration damping the tone
---------------------------------

With the step left free up to 100 ps to speed up the ramp, the top bench
read a gain of 11.30 dB at typical, where the same deck at a fixed 5 ps step
read 12.10 dB. Cause: Gear integration damps a sine it samples coarsely.
Fix: the top bench uses the trapezoidal rule, which on the free step read
12.11 dB in 103 s of CPU against 574 s for the fixed step (plain ngspice
runs of the top deck at typical).

Sign-off configuration refused by the first whole run
-----------------------------------------------------

The first whole ``signoff run`` (in a fresh clone, through ``.ci/run``)
stopped with errors on every row that simulates lna_top, because the
decoder's cell entry named its synthesized netlist but left its schematic
empty, and on noise_pad_check, whose pad deck never uses vdd. Single-bench
``signoff sim`` runs had not shown either. Fix: the decoder's schematic is
the same synthesized netlist, and the pad row says why its deck has no
supply.

Bias mirror out of saturation at slow corners
---------------------------------------------

The first pre-mirror for the four-finger reference used pMOS units of
8 um / 0.5 um. At slow_hot the output units sit at 0.33 V of drain-source
voltage, and they left the pair at 5.09 mA a side against 6.56 mA at typical
(``signoff sim signoff/lna.toml bias --corner slow_hot``). Cause: too much
overdrive for the headroom between vbias and a 1.08 V supply. Fix: units of
32 um / 1 um, which give 6.31 mA at slow_hot and 6.98 mA at typical.

Extracted pair off its match
----------------------------

The first extracted core read S11 of -10.9 dB and a tank at 6.18 GHz
(``signoff sim signoff/lna.toml sparams --corner typical``). Cause: the
extracted devices carry ``pre_layout=0``, which takes the schematic's
estimate of the overlap and fringe capacitance out of the model. One
extracted side shows Cgs 107 fF, Cgd 29 fF and Rg 2 ohm, where the
schematic side showed 108 fF, 40 fF and 3.4 ohm, so the input resistance
fell to 29 ohm a side. Fix: Ls from 0.2 to 0.25 nH for more real part,
Lg from 4.1 to 4.4 nH and Ct from 60 to 100 fF (sweeps of the extracted
sparams deck, block runs). Once the wire loads outside the core were taken
from the layout (a few fF in place of 15 to 30 fF), Lg went to 4.7 nH.

Detector resistors drawn bent
-----------------------------

LVS of the first assembled core failed on the two midpoint resistors, drawn
as four stripes of 23.21 um while the schematic said one stripe of 95 um
(``signoff run signoff/core.toml --only drc,lvs``). Fix: the schematic
gives the PCell's own l and b (23.21 um, three bends), which the kit's
model also reads as 95 um.

TopMetal1 notch at the larger tank caps
---------------------------------------

With Ct at 8 um the TopMetal1 link to its plate stopped 0.02 um short of the
plate, which the PCell insets by 0.22 um at that size, and DRC flagged
TM1.b. Fix: the link runs 1 um into the plate.

Core rows judged on a schematic
-------------------------------

In signoff/core.toml the coils were first a cell with no layout, so the row
on the core with its coils was read as met on the schematic and failed.
Fix: the coils come in as a model file, which they are, since they are
lumped models that are never drawn.

Layout rule bench refused
-------------------------

signoff refused the first rule bench because the command never opened the
extracted netlist, so nothing tied its counts to the circuit under test.
Fix: the rule script takes the netlist and fails unless it holds a
subcircuit of the measured top cell.

Noise figure below the gate coil's own loss
-------------------------------------------

The first core noise bench instantiated the core and coils at the top
level of the deck and read NF of 0.32 to 1.0 dB, where the gate coil's
21.4 ohm alone sets a floor of 1.55 dB
(``signoff run signoff/core.toml``). The same circuit one subcircuit level
down read 2.11 dB at typical, as the noise bench of lna_top does. We first
put this down to ngspice. The real cause is a net-name collision: the
bench's generator nets were named src_p and src_n, which are the core's
source-winding nets once the core sits at the top level, so the generator
was tied across the source windings. With the generator nets renamed the
flat deck reads 2.113 dB, equal to the nested one (the design review of
the drawn core, finding R31). Fix: every bench names its own nets so that
they cannot meet the IP's (gen_p and gen_n for the generators).

Detector bench read low from its integration
--------------------------------------------

Gear at a 5 ps step read the open swing 1.5% low at typical (96.5 mV
against 98.0 mV from trapezoidal integration at 1 ps with
``reltol=1e-4``), and the tester's load ratio had been fitted on such a
run (plain ngspice runs of the detector deck at typical). Fix: the
trapezoidal rule at 5 ps, within 0.015 dB of the reference, and the load
ratio refitted on the reference run.

Top bench read low from its step control
----------------------------------------

The top bench's free trapezoidal step read the gain 0.17 dB under a 2 ps
run with reltol=1e-4, and a maximum step of 10 or 20 ps did not help
(0.03 dB low). Cause: the default truncation tolerance lets the step grow
over the tone. Fix: reltol=1e-4 and trtol=1 on the free step, 0.006 dB
from the reference at 1.5 times the CPU (plain ngspice runs of the top
deck at typical, doc/sizing.rst).

Idle power read before the gate bias settled
--------------------------------------------

The top bench read idle power at 380 to 400 ns, where the supply current
still rose by 0.28% in 20 ns (``signoff sim signoff/lna.toml top --corner
typical``). Cause: the gate feeds settle with about 57 ns. Fix: the tone
starts at 600 ns and the idle power is read at 580 to 600 ns, where the
drift is 0.009% in 20 ns.

Bias feeds over their noise budget
----------------------------------

The first run of the noise shares put R_B at 0.12 dB of the noise figure
at typical and slow_hot (2.7 to 2.8% of the output noise), over the 0.1 dB
that the noise budget gave it (``signoff sim signoff/lna.toml noise
--corner CORNER``). Cause: 18 kOhm was chosen for the bias settling time
and checked against 15 kOhm only. Not fixed: about 23 kOhm would be needed,
which takes a folded resistor beside the Cex trim in the core layout and a
quarter more settling time, while NF keeps 0.9 dB of margin to the stretch
target.

Noise shares that did not add up
--------------------------------

The first cut of the noise-share post required the device entries of
ngspice's noise summary to add up to the total within 2%, and failed at
slow_hot with 102.3%. Cause: the entries add up to 1 to 2.3% more than
the summary's total at every corner. Fix: the post prints the difference as
its own share and fails only beyond 5%.

Model block run slowed by its port count
----------------------------------------

The model's first core run put ten ports on one ``.sp`` (six core nets, two
gates, two detector inputs), and one frequency point took about 38 s
against about 4 s with eight ports (plain ngspice runs of the model deck at
typical). A gate wired straight to a port was as slow. Fix: the detector
runs in a deck of its own, and the gates are read through a
voltage-controlled buffer into 50 ohm, which does not load them.

A two-point sweep that stopped after one point
----------------------------------------------

``sp lin 2`` stopped after its first point in ngspice 45, so the model's
mixing run had no second frequency. Fix: a three-point sweep whose middle
point is ignored.

Null search on a singular coupling
----------------------------------

The model's first search for the S12 null stopped with "inner node floats"
because its grid reached k = 1, where the coupled-inductance matrix is
singular. Fix: the grid ends at 0.99.

Model IIP3 without the square term
----------------------------------

The first IIP3 of the model left out gm2 and read 6.95 dBm at typical,
1.3 dB over the 5.65 dBm of the full solution (``signoff sim
signoff/lna.toml model --corner typical``). Cause: gm2 (65 mS/V) is larger
than gm, and its products at 2f and at the tone spacing mix back into the
third-order product. Fix: both products are solved on the network and mixed
back.

Two-tone products in the numerical floor
----------------------------------------

The first two-tone runs of lna_top at typical (tones at 5.79 and 5.81 GHz,
trapezoidal at 5 ps over 110 ns) read IIP3 as 4.2 to 4.8 dBm at -20 dBm
per tone, 3.0 dBm at -25 dBm and anywhere from 1.4 to 6.6 dBm at -30 dBm
(plain ngspice runs of the two_tone deck). Cause: below -20 dBm the
third-order products, 56 to 70 dB under the tones, reach the transient's
numerical floor, so they no longer fall 3 dB for each dB of drive. Fix: the
datasheet's two-tone run is taken at -20 dBm, where the products sit 48 dB
under the tones.

Two layout builds racing on the kit's temporary file
----------------------------------------------------

The first ``bash .ci/run`` on a fresh clone of fe2c7e7 failed signoff/core.toml:
the planted fault pair_ties_removed_lu_b reported that its layout build had
failed, with ``FileNotFoundError: /tmp/via_stack_code_pre.py`` raised inside
the kit's KLayout cell library. Cause: the library writes each preprocessed
module to one fixed name in the temporary folder and deletes it after the
import, and signoff built the two faults' layouts at once, so one build
deleted the other's file. Four builds started together from one shell
reproduced it (three of four failed). Fix: layout/lna_core.py imports the
library with a temporary folder of its own; four builds together then all
passed, and the drawn core is unchanged (KLayout's layout compare finds the
GDS equal).

CI over its 30 minutes
----------------------

``bash .ci/run`` on fresh clones took 36.2 minutes (e874488) and 33.6
minutes (fe2c7e7) on 8 cores, over the specification's 30-minute aim. With
two runs at once, a detector run took 4.4 minutes and a top run 6.2; with
eight at once they ran for more than 9 and 14 minutes (their process times,
read while the second CI run went). Cause: the decks with the extracted core
hold about 41 thousand matrix entries, and the default solver spent a third
of a 10 ns detector run factoring them (ngspice's rusage, one thread). The
OpenROAD flow also ran on every core, and the model bench ran two ngspice
runs, beside the other seven workers. Fix: the detector, top, S-parameter
and detector-law benches factor with KLU (same figures, 25 to 45% less time;
Block sizing, Transient accuracy), the flow runs with one thread and the
model bench one ngspice run at a time.

Stacked gate rails that loaded the gate
---------------------------------------

The first redraw for the gate resistance ran the gate rails on Metal3 to
Metal5 under TopMetal1, 0.4 um from the other side's rail. The gate wiring
fell under 1 ohm, but its capacitance rose from 35 to 127 fF, 37 fF of it
between gate_p and gate_n, and S21 fell to 5.9 dB with S11 at -2.7 dB and
the peak at 4.21 GHz (``make rc-check``, C-only half). Fix: the gate runs
on TopMetal1 alone and drops to each unit through a small stack.

Inner poly contacts that cost more than they saved
--------------------------------------------------

Contacting each finger at its inner end as well needed gate rails in the
band between the rows, next to the source rails. They added about 20 fF,
mostly to the sources and the other gate, and S11 stayed at -6.1 dB
(``make rc-check``, second attempt). Fix: the poly is contacted at the outer
end only. With the rails fed at every unit the gate wiring extracts
1.02 ohm a side.

A gate strip fed only through the band
--------------------------------------

The n side's gate bar was drawn over the p side's height only, so the
lower outer strip of the n side was cut off and its units were fed through
the band rails alone. LVS still passed, because the band joined them. A
variant without the band rails showed it. Fix: the bar spans every outer
strip.

A vbias riser over the vss strap
--------------------------------

The Metal2 riser from the reference units crossed the tank cap's Metal1 to
Metal5 stack on the vss strap and shorted vbias to vss (LVS). Fix: the
riser moved 0.95 um.

New vias against the minimum-area rules
---------------------------------------

The redrawn pair, detector and gain step each failed DRC first: Metal2
under 1 by 2 stacks and a single-via Metal2 pad under its minimum area
(M2.d), a dummy's gate contact under the Metal1 minimum area (M1.d),
TopVia1 enclosure at strip ends, the detector ring less than 0.31 um of pSD
from the tie strip (pSD.b), rppd heads 0.7 um apart (Sal.b, EXTB.b, pSD.b)
and a leg length off the 5 nm grid. Fix: pads of the minimum area, cuts
placed inside their enclosure, the tie strip merged into the ring, a 0.9 um
arm gap and lengths on the grid.

Noise shares on the RC netlist
------------------------------

The noise bench's post found no pair devices by name in the RC netlist and
stopped. Fix: ``make rc-check`` drops the post in its copy of the
configuration and reads the deck's own nf_db.

A decoder output that was its own input
---------------------------------------

en_low is gain_low itself, so Yosys wrote the decoder with a jumper source
between the two ports, which the Makefile refuses, and the flow's placement
later removed the buffer that replaced it and left an assign. Fix: the
synthesis inserts a buffer cell (``insbuf``), and the flow holds every cell
of our netlist with set_dont_touch before the floorplan. The flow script
fails if the routed netlist adds or drops a logic cell.

A mode change that ngspice did not see
--------------------------------------

The first both-mode S-parameter deck changed gain_low with ``alter`` on its
DC source between two ``sp`` runs. ngspice printed no error, the
operating point still read gain_low at 0 V, and the step read 0.00 dB
(``signoff sim signoff/lna.toml sparams --corner typical --schematic``).
Fix: gain_low is a parameter, changed with alterparam and reset, as the
detector bench already changed its terminations.

A mode bench that ran for the length of its tone
------------------------------------------------

The first mode bench applied its tone over the whole 600 ns. The tone held
the step near 10 ps, and one run of the schematic was still going after
16 minutes. Fix: the tone is applied in bursts around the four reads only.
With bursts the schematic run finished and printed its figures.

The shunt switch at its planned size
------------------------------------

A 130 um shunt switch, off in high gain, hangs its junction and channel
capacitance on the input through the legs and cost 0.16 dB of NF (plain
ngspice decks of the schematic pad on the extracted core). Fix: a 30 um
shunt whose Ron is designed into the leg.

Lg retuned up for the pad
-------------------------

A longer gate coil improves S11 with the bypass switches' capacitance on
the input, but R(Lg) grows with it at Q = 8 and NF rises about 0.025 dB
for each 0.1 nH. At 4.8 nH the pad's NF cost on the extracted core was
0.41 dB, over its 0.4 dB budget. Fix: Lg is not lengthened for the pad.

The step under its pad's nominal loss
-------------------------------------

The off bypass bridges the series arms with about 34 fF between rf_inp and
pad_p, mostly its own interleaved strips, and the step came out about
0.7 dB under the pad's nominal loss. Narrowing the Metal3 crossings took off
only 3 fF. Fix: the pad is drawn for 13.9 dB and steps 13.1 dB at typical.

A stress level read 3 dB low
----------------------------

The gain step's first sizing used 0.2 V of peak differential EMF for
-10 dBm available, where 100 ohm differential needs 0.283 V (141 mV a side,
as the stress bench applies). Its own decks read 1.401 V at fast_cold,
where the stress bench read 1.453 V, over the 1.45 V limit. Fix: the pad
was redrawn for 13.9 dB, and the bench reads 1.437 V.

The drawn core detuned
----------------------

With the pair redrawn for its gate resistance and current density, the
gate and drain wiring grew, and S21 at typical fell from 12.68 to 11.72 dB
with S11 at -9.6 dB and the gain peak at 5.21 GHz (``signoff sim
signoff/lna.toml sparams --corner typical``, extracted, before the step).
With the step in, the peak sat at 5.46 GHz and the tank at 5.62 GHz. Fix:
Lg 4.5 nH in place of 4.7 nH and tank caps of 5.5 um in place of 8 um, so
S21 is 11.87 dB with S11 at -15.3 dB.

Dummies that stalled every transient
------------------------------------

With the detector's new dummies in, the top and mode benches ran past
30 minutes a corner where the top bench had taken about 7. A 0.3 ns run of
the mode deck from its operating point took 1,116 time points, about
0.27 ps a step with a third of the steps rejected, and it stayed so with
the gain step's switches and resistors taken out. Taking the RF card off
the four detector dummies alone brought the same run to 172 points (plain
ngspice runs of the deck that ``signoff run`` left, extracted core). The
dummies had been written with ``rfmode=1`` like the followers, and the
card's non-quasi-static channel, held in accumulation with the gate at vss
and both diffusions at vdd, set the step. Fix: the dummies are plain
devices. They carry no signal, so the RF card has nothing to model there.

The main command stopped on a known miss
----------------------------------------

Once the flow's violation count included the density rules, ``make
typical`` on a fresh clone stopped at the flow bench with exit 2, because
``signoff sim`` exits non-zero on a missed row and the target stopped on
any bench's failure (11.6 minutes, every other bench met). Fix: the
target runs the flow bench last and reports its miss, which
signoff/pending lists, and the full ``signoff run`` in CI still holds the
row to its limit.

Switch currents read after the spectrum's linearize
---------------------------------------------------

The first ``make step-linearity`` run measured the off switches' DC in the
two-tone deck after ``linearize``, which makes a new plot that holds only
the load voltage, so every switch measure failed and signoff voided the
four two-tone runs, though they had printed both products. Fix: the deck
takes the switch currents right after the transient.

A model row that could not fail
-------------------------------

The first model re-solved the extracted core's own six-port admittance and
noise matrices around the coil file, so its S21 matched the transistor run
of the same circuit to 2.8e-6 dB and stayed there with a slip planted in
the core or the coils (design review finding R28). Fix: a compact model of
the half circuit from named parameters that block runs of the core give,
with the pad as a two-port. It now reads 0.12 to 0.15 dB above the
transistors in both gains, and a wrong coupling sign planted in a copy of
its equations moves S21 past 1 dB (tests/test_model.py).

A gm3 that moved with its fit
-----------------------------

The first model took gm3 from a degree-5 fit over +-80 mV at 10 mV steps,
and refits of the same sweep moved IIP3 from 4.0 to 9.7 dBm; its P1dB was
IIP3 less 9.63 dB by construction (finding R29). Fix: centred differences
on a 1 mV DC sweep with the vds, vbs and cross terms, a describing
function for compression, and both two-tone products by nonlinear
currents. gm3 moves by under 0.01% with a 2 mV step or a three times wider
span at every corner (model bench, doc/model.rst).

The model's lower two-tone product
----------------------------------

``make model-check`` on 2df9b74 found the model's two products within
0.02 dB of each other, where the transistors read the lower product
4.8 dB worse than the upper one in high gain: the model's worse product is
3.9 dB too high (2.9 dB in low gain), while P1dB agrees within 0.4 dB in
high gain and NF within 0.02 dB. The cause is not traced; the model leaves
out the charge nonlinearity and the detector's own nonlinearity, and the
detector's hold node, which follows the 100 MHz beat, is the first
candidate. Not fixed: the miss stands in doc/model.rst, and the stretch
row iip3, which takes the model's worse product, reads high by as much.

A model check that needed a run it did not make
-----------------------------------------------

``doc/linearity.py --model-check --reuse-transistors`` ran the model bench
alone and then failed on the missing noise run, because the record of
``make datasheet`` holds no noise run. Fix: that option runs the noise
bench beside the model bench.

A differential shunt that left common mode alone
------------------------------------------------

The pad's only shunt was one switch between the two legs, so common mode
stepped by 4.8 dB against 13.1 dB differential at typical (finding R48).
The figures of this note are extracted C from ``signoff sim`` of the
sparams and noise benches on the gain step's working branch, and the
switch-only and leg-ahead trials plain ngspice runs with the step's
schematic on the extracted core.
A switch from each midpoint to vss with no leg spread the step from 10.06
to 13.70 dB over the crossings and reached 14.16 dB at fast_cold, because
the switch's Ron follows the MOS corner and the arms the resistor corner.
A leg between the midpoint and the switch cost 0.05 dB of NF, and 60 um
switches as drawn read an NF of 2.454 dB because the extraction adds about
7 fF from each midpoint to the switch's interleaved source strips. Fix: a
50 um switch from each midpoint to vss with an 8.9 ohm rppd leg behind its
source and arms of 27.8 ohm. The step is 12.3 dB at typical and the
common-mode step 12.2 dB (``bash .ci/run`` on 9fe19d7), and NF was
2.435 dB against 2.442 dB before (noise bench at typical on 1924f77).

Leads to the outline that detuned the tanks
-------------------------------------------

The first floorplan with every port on the outline read 11.70 dB of S21 at
typical (extracted C, sparams bench on ddde253's working tree) with the tank at 5.77 GHz: the new leads added about 15 fF to each
drain and 10 fF to each source and coupled 3.6 fF from src to gin. Fix:
2 um and 4 um of space from the DC block and the tank cap, and the tank
cap cut from 5.5 to 4.8 um a side. Leads on Metal5 then cost 0.69 dB of
S21 in the RC extraction, so they moved to TopMetal2 of 2.5 um through
TopVia1 arrays.

The kit's antenna diode stalled the power-up transient
------------------------------------------------------

With a dantenna on each pair gate the kit's antenna deck read 0 errors,
but the top bench at typical, which powers up from a ramp, had not
finished after 9.9 minutes (``signoff sim`` on the merged tree before
ce9490f, extracted C), where the same deck with the diodes taken out
ran by ngspice took 4.1 minutes. A
five-line deck with one dantenna behind 18 kOhm stalled the same way, and
a copy of the diode model without its transit time, series resistance or
breakdown terms ran at once. Fix: an antenna tie, an off nmos whose drain
is on the gate and whose gate and source sit on a substrate tie, which the
deck takes as a diode since it counts any contacted diffusion on the net.
Without the ties the deck reads 128 Ant.b errors on lna_core
(layout/antenna.py on a copy of ce9490f's layout with the ties left out).

An antenna tie that the extraction lumped
-----------------------------------------

The first tie had both diffusions on the gate. The extraction then gave
its source 35.5 um2 of diffusion and 138 um of perimeter, about 50 fF on
each gate, and S21 fell to 10.07 dB at typical with its peak at 5.12 GHz
(extracted C, sparams at typical on ce9490f).
Fix: the drain alone on the gate and the source on the tie, which extracts
at 0.34 um2 a terminal, and S21 is back at 11.16 dB.

Coil leads that spoiled S21 and S12
-----------------------------------

The leads of an earlier cut of the coils' placement took S21 at typical
from 11.87 to 10.52 dB (extracted C, sparams at typical on the merged
tree before the antenna ties) and S12 with k at 0.6 to -24.4 dB, with the taps' returns run on
to the differential axis (116 um a side) and Lg and Ld as they were. The
returns spoil the neutralization, and the gate and drain leads detune the
input and the tank. Fix: Lg retuned to 4.1 nH and Ld to 1.13 nH for their
leads, the placement tightened to 20 um from the outline, and each side's
taps bypassed at the pin by the integrator, which the datasheet makes a
condition. S21 is 11.16 dB at typical and 10.39 dB at slow_hot, and S12
with k at 0.6 is -26.9 dB at typical (``bash .ci/run`` on 9fe19d7). Not fixed in the layout: the two
halves' taps are 171 um apart, joined on chip only through the supply
straps.

Noise shares above the total
----------------------------

With the leads, the noise shares post failed at slow_hot (noise bench on
the merged tree with the leads, extracted C) because the device entries
added up to 105.2% of the summary's total against its 5% bound, so
the NF rows there had no value. The sum exceeds the total because the
pair's drain noise and its induced gate noise are correlated, which no
device entry carries, and it reads 8.7% over at slow_hot. Fix: the bound
now applies only to a sum that falls short of the total, which is what a
device missed by the listing gives, and the excess is printed as a
negative unassigned share. A device cannot be counted twice, since the
listing gives each name once. The diodes are now read from the listing
too, and a zero gate-coil share fails.

Pins of the merged core
-----------------------

Three faults came from joining the core's floorplan with the drawn mux
and lna_ip. rf_inp and rf_inn ended 0.03 um inside the core's outline,
under the substrate tie's implant, so lna_ip refused to place the core.
Fix: the input pins start at the tie's lower edge. The core had no vss pin
on its top edge for the decoder's strap, and a first one beside the lane
risers met their pins under lna_ip's 5 um supply riser (M3.b and M2.d in
lna_ip). Fix: the vss pin on the bias block's Metal1 strap at its top
corner. The coils' block run of the model bench then failed on the leads'
cparasitic, since it read the netlist without the kit's header. Fix: the
deck includes both.

The decoder's density, die by die
---------------------------------

The flow's TopMetal fill and the kit's came too close inside the decoder
(21 TM2Fil.b errors, which the flow's own DRC deck does not check and the
kit's deck in signoff/ip.toml found). Fix: the flow's TopMetal fill is
removed before the kit's filler runs. An 80 um die misses density (M4.j/k,
or AFil.g/g1 with a wider core), so the die stays at 85 um. The kit's
via_stack cell draws one TopVia1 and one TopVia2 whatever its counts, which
would have carried the core's supply current through one cut, so lna_ip
draws its own cut arrays.

A planted fault that ended in an error
--------------------------------------

On the fresh clone of ad17df4 every row was met, but the planted source
winding reversed in its polarity (source_polarity_model) was not caught at
slow_hot: the model bench's transistor run met a singular matrix at its
operating point, which dynamic gmin stepping then solved, and the bench
stopped on the warning, so the row had no value rather than a failing one.
The bench stopped on any singular-matrix warning because such a matrix can
end in a transient op, whose answer is not the bias. Fix: the bench stops
on a transient op or a failed stepping, and takes an operating point that
gmin or source stepping solved. The row then reads -177% at slow_hot with
the fault, against its 30% limit.

