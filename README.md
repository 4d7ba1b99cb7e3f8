# fustic-lane

fustic-lane is a 5.8 GHz differential low-noise amplifier, a hard IP block for
the receiver of a Wi-Fi radio chip on IHP SG13G2. It runs from one 1.2 V
supply (1.08 to 1.32 V) over -40 to 85 C. Each half is a single common-source
sg13_lv_nmos with no cascode. Its drain winding, which is also the output tank
inductor, is coupled to its source degeneration winding, so the source swings
against the drain by k/n and cancels the Miller current of Cgd. A series gate
coil matches the input, a current mirror fed from an outside reference biases
the pair, and a peak detector with a matched replica lets a production tester
screen the gain with a CW tone and a DC voltmeter. A switched, matched
resistive pad ahead of the gate coils gives a low-gain mode about 12 dB down
for strong signals. The IP is delivered as one drawn cell, lna_ip, with
every port on its outline; the coils and their leads are the integrator's.

```
                                        vdd
                                         |
                                         Ld        drain winding and tank coil
                                         |
 rf_inp -- lna_step -- pad_p -- Lg -- Cb --+-- G  D --+---- rf_outp --> mixer, 150 fF
            (pad)                          |   M_p    +-- Ct -- vss
                                          R_B  S      +-- lna_detector (det, rep)
                                           |   |
                                       vbias   Ls       source winding, coupled to Ld by k
                                               |
                                              vss

 The n half mirrors it from rf_inn to rf_outn, and in low gain each half's
 pad leg is shunted to vss by its own switch.
 iref --> lna_bias --> vbias and the detector tail bias
 test_sel1, test_sel0, gain_low --> lna_decoder --> lna_mux (det, rep, vbias) --> test_out
                                                --> en_high, en_low --> lna_step

 lna_ip (drawn, 171 x 382 um)
 +---------------------------------------------+
 | lna_decoder, routed and filled (85 x 85 um) |  top edge: iref, test_sel1,
 |                                             |  test_sel0, gain_low, test_out
 | lna_core (drawn): lna_mux and lna_bias,     |
 |   lna_detector, lna_pair, lna_step          |
 +---------------------------------------------+
 left edge: gin_p, src_p, rf_outp, vdd, vss    right edge: the n side
 bottom edge: rf_inp, rf_inn, pad_p, pad_n     coils and leads outside
```

## Results

Every transistor figure below comes from the whole lna_top with lna_core
extracted from its layout (gain step, pair, bias and detector with their
wiring capacitance), the coils as their lumped models and the test mux and
decoder as schematics, at 5.8 GHz with 100 ohm differential ports and
150 fF per side at the output, in high gain unless the row says low gain.
The detector_law and mux_ron rows simulate their own blocks' schematics,
the model rows come from the Python model on block runs of the extracted
core, and the decoder rows from its RTL and gates in Icarus and its layout
routed by the kit's OpenROAD flow. Each figure was printed by
`signoff run signoff/lna.toml` in `bash .ci/run` on a fresh clone of
commit 376866c (its rows took 14.0 minutes on 8 cores), which ended
SIGNOFF OPEN with flow_violations alone open, and `signoff run
signoff/core.toml` ended SIGNOFF PASS. signoff reports the transistor rows as met on the schematic
because the coils and the mux stay schematic.

| Row | Kind | Limit | typical | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|---|---|
| S21 (sparams) | extracted | at least 10 dB | 11.87 | 11.10 | 12.36 | 11.73 |
| NF (noise) | extracted | at most 4.5 dB | 2.44 | 2.95 | 1.93 | 2.02 |
| S11, worst in 5.725 to 5.85 GHz (sparams) | extracted | at most -8 dB | -15.3 | -15.3 | -15.6 | -16.2 |
| S12 (sparams) | extracted | at most -25 dB | -34.0 | -35.0 | -33.9 | -34.8 |
| Rollett K, least over 1 to 20 GHz (sparams) | extracted | above 1 | 5.88 | 6.41 | 5.38 | 6.08 |
| abs(Delta), greatest over 1 to 20 GHz (sparams) | extracted | below 1 | 0.76 | 0.76 | 0.76 | 0.76 |
| detector gain error (detector) | extracted | within 2 dB | -0.22 | 0.39 | -0.58 | 0.12 |
| supply power, idle (top) | extracted | at most 20 mW at typical | 17.95 | | | |
| whole-circuit gain at -25 dBm (top) | extracted | at least 10 dB | 11.85 | 11.08 | 12.34 | 11.71 |
| model S21 less transistor S21 (model) | model | within 1 dB | 0.13 | 0.14 | 0.12 | 0.14 |
| model S21 less transistor S21, low gain (model, own row) | model | within 1 dB | 0.14 | 0.15 | 0.14 | 0.15 |
| IIP3, stretch, model's worse product (model) | model | at least -10 dBm | 9.08 | 8.35 | 10.01 | 8.54 |
| decoder bench failures (logic) | RTL and gates | 0 | 0 | | | |
| decoder outputs unknown after reset (logic) | RTL and gates | 0 | 0 | | | |
| decoder slack, slow corner, 5% derate (flow) | routed | at least 0 ns | 4.20 | | | |
| decoder slack, fast corner, 5% derate (flow) | routed | at least 0 ns | 4.11 | | | |
| decoder routing, DRC, antenna and density violations (flow) | routed | 0 | **7, unmet** | | | |
| S12 with k at 0.6 (sparams, own row) | extracted | at most -25 dB | -29.8 | -30.3 | -29.9 | -30.3 |
| model's design k against its S12 null (model, own row) | model | within 30% | -19.3 | -17.2 | -19.0 | -16.9 |
| detector read-back error (detector_law, own row) | schematic | within 1 dB | -0.02 | 0.07 | -0.04 | 0.20 |
| worst mux gate on-resistance (mux_ron, own row) | schematic | at most 5 kOhm | 0.19 | 0.55 | 0.09 | 3.01 |
| noise bench's 3 dB pad error (noise_pad, own row) | ideal pad | within 0.02 dB | 0.00 | 0.00 | 0.00 | 0.00 |
| S21 in low gain (sparams) | extracted | | -1.27 | -1.39 | -1.11 | -1.23 |
| gain step, S21 high less low (sparams, own row) | extracted | 10 to 14 dB | 13.14 | 12.48 | 13.48 | 12.96 |
| S11 in low gain (sparams, own row) | extracted | at most -8 dB | -18.4 | -17.3 | -18.2 | -17.8 |
| S12 in low gain (sparams, own row) | extracted | at most -25 dB | -47.1 | -47.5 | -47.4 | -47.7 |
| K in low gain, least (sparams, own row) | extracted | above 1 | 128 | 134 | 128 | 136 |
| abs(Delta) in low gain, greatest (sparams, own row) | extracted | below 1 | 0.27 | 0.31 | 0.23 | 0.29 |
| NF in low gain (noise) | extracted | | 15.65 | 15.71 | 14.99 | 14.28 |
| step + NF high + 1 dB less NF low (noise, own row) | extracted | at least 0 dB | 0.93 | 0.72 | 1.42 | 1.71 |
| drain-source peak, low gain, -10 dBm, mixer load alone (stress, own row) | extracted | at most 1.45 V | 1.31 | 1.20 | 1.42 | 1.19 |
| the same in high gain, for the record (stress) | extracted | | 1.84 | 1.70 | 1.97 | 1.73 |
| gain 200 ns after a mode change against final (mode, own row) | extracted | within 0.5 dB | 0.0001 | | | |
| vbias move through both mode changes (mode, own row) | extracted | under 5 mV | 0.38 | | | |
| low-gain detector error, tone at -12 dBm (detector, own row) | extracted | within 2 dB | -0.25 | | | |

Every row of the specification is met at every corner but the decoder's
violation count: 7 global minimum-density errors remain on its 140 um die
after the flow's metal fill and the kit's filler, and signoff/pending lists
the row with that reason. The detector row with ten fixed-seed mismatch
samples at typical reads -0.32 to -0.12 dB, and the noise figure meets the
3 dB stretch row at typical. Power at fast_cold is 21.2 mW, which no row
limits.

The model is a compact model of the half circuit (doc/model.rst): the input
loop with the gain step's pad as a two-port, the coupled windings as series
feedback and the tank, with every parameter from block runs of the
extracted core at the same corner. It holds S21 to 0.12 to 0.15 dB in both
gains, and a slip planted in a copy of its equations (the coupling's sign)
moves S21 past 1 dB (tests/test_model.py).

Sign-off extracts capacitance only. `make rc-check` on the same design
puts S21 0.47 dB and NF 0.11 dB worse with the wiring's resistance
(11.40 against 11.87 dB, 2.55 against 2.44 dB at typical), over the targets
of 0.1 dB and 0.05 dB after three recorded attempts at the pair's wiring
(doc/sizing.rst, RC record). No high-current segment is over the kit's DC
current density at fast_cold (doc/sizing.rst, Current density).

Both gains, at typical unless a corner is named (`make datasheet` on
commit 2df9b74, extracted, doc/datasheet.rst):

| Figure | high gain | low gain |
|---|---|---|
| input P1dB, 50 ohm ports (dBm), typical | -2.06 | 12.09 |
| input P1dB, least over the four corners (dBm) | -2.69 (slow_cold) | 11.25 (slow_hot) |
| IIP3, worse (lower) product, two tones at -35 / -22 dBm (dBm) | 5.20 | 19.29 |
| the same from the model (dBm) | 9.08 | 22.18 |
| largest continuous input, mixer's 150 fF alone, drain-source peak 1.45 V, fast_cold (dBm) | -21.9 | -8.4 |
| voltage gain into the mixer's 150 fF alone (dB) | 17.17 | 4.01 |
| swing per side into the mixer alone, tester's tone (mV) | 90.8 at -25 dBm | 89.1 at -12 dBm |
| S22 (dB) | -21.1 | -20.8 |
| NF (dB) | 2.44 | 15.65 |

The model's worse two-tone product is 3.9 dB above the transistors' in
high gain, a listed miss whose cause is not traced (doc/model.rst, Model
check against transistor runs). The gain step's off bypass starts to
conduct at +7.1 dBm (5 uA of DC), 15 dB above the drain-stress limit of
low gain, so the input limit in low gain is -8.4 dBm at the worst corner;
the earlier figure of +7 dBm as the low-gain input limit is withdrawn.
Power over the specification's ranges, crossings included, reaches
21.5 mW (ff, wcs passives, 85 C, 1.32 V), and powered down the block takes
at most 4.2 uA.

All five planted faults are caught: a source winding entered backwards
(fails s12 and the model's null row), replica gates tied to vdd (fails
detector_law), the bypass switches driven from the low-gain enable (fails
s21, 6.1 to 7.8 dB over the corners), the pair's guard ring and tie strip removed
(fails the core's DRC and the own LU.b count) and swapped select bits
(fails logic_bench).

On a fresh clone of commit 376866c, `make typical` with an empty HOME took
9.5 minutes (every bench met its rows but the flow's violation count,
which it reports and goes on), and `bash .ci/run` then took 17.6 minutes
on 8 cores with another empty HOME, with 210 pytest tests passed, SIGNOFF
PASS for signoff/core.toml and SIGNOFF OPEN for signoff/lna.toml with
flow_violations alone open, all five planted faults caught, and every
figure equal to the table above.

## Pins

| Pin | Direction | Function |
|---|---|---|
| rf_inp, rf_inn | input | RF input, 100 ohm differential, held at 0 V DC by the gain step's pad and DC-blocked ahead of the gates |
| rf_outp, rf_outn | output | RF output to the mixer, DC a few tens of mV below vdd |
| iref | input | bias reference, 100 uA into the pin; 0 powers the IP down |
| test_sel1, test_sel0 | input | test mux select: 00 off, 01 detector, 10 replica, 11 bias sense |
| gain_low | input | gain step: 0 high gain (the specification's rows), vdd low gain, about 12 dB less |
| test_out | output | analog test pin, read at DC |
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) |

The SPICE port order of `lna_top` is the order of this table. In low gain a
tester screens the gain with the tone raised by the nominal step, to
-12 dBm available, and the tester procedure takes the mode
(`python -m fustic_lane.tester --gain low`).

## Getting started

The project needs ngspice 45, Yosys with read_slang, Icarus Verilog,
OpenROAD, OpenSTA and KLayout with OpenROAD-flow-scripts in `$FLOW_HOME`,
KLayout's Python module (which the Makefile installs from PyPI), the IHP
SG13G2 kit in `$PDK_ROOT` and the `signoff` command, all but the Python
packages on the machine image.
On a fresh machine, build everything and run the main benches once each at
the typical corner with

    make typical

and the tests as CI runs them with

    bash .ci/run

The Makefile builds its own Python environment in build/venv (NumPy, SciPy,
scikit-rf, pytest, Matplotlib, KLayout and psutil), and every target that
runs Python uses it. The test command that CI calls is `make check`: the
Python tests, then `make antenna`, which runs the kit's antenna deck on
lna_core and lna_ip since signoff checks no antennas on a drawn cell, then
`make ip`, which runs the decoder's flow and assembles lna_ip with its LEF
abstract, and `signoff run` whole on signoff/lna.toml, signoff/core.toml
and signoff/ip.toml.

Two records are made outside CI and kept in doc/corners.rst:
`make crossings` runs each block's shortest bench at the ten crossings of
the supply, temperature and process ranges that no locked corner holds,
and `make mismatch` runs 100 fixed-seed mismatch samples at typical.
`make rc-check` extracts the core with its wiring resistance as well and runs
the S-parameter and noise benches at typical beside the signed-off C-only
extraction, and `make step-linearity` records the input P1dB, the two-tone
IIP3 and the off switches' DC currents in both gains at typical; both are
recorded in doc/sizing.rst.
`make datasheet`, also outside CI, runs the sweeps of doc/datasheet.toml
and signoff/lna.toml that doc/datasheet.rst quotes in both gains (S-parameters,
noise, the application load, power and turn-on over the corners and
crossings, the detector, the coil sweeps, compression at every corner, two
tones and the strong-signal sweeps) and redraws its plots; it took about
33 minutes for doc/plots.py on 3 lanes and about 75 minutes of runs for
doc/linearity.py on 4 to 7 lanes. `make model-check` runs only the part
that compares the model's NF, P1dB and both two-tone products with
transistor runs in both gains, recorded in doc/model.rst.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it: it runs
the benches at every corner of the specification and holds each figure to
its limit. Its last line decides. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that fails is listed in `signoff/pending`, and no
release is cut from such a run.

signoff/lna.toml holds every row of the specification, on lna_top with the
core extracted from its layout. The model, the decoder's logic bench and
its flow are command benches there (python/fustic_lane/model_bench.py,
tb/run_logic.py, flow/run_flow.py), and four of the planted faults
(tests/faults/) rerun their rows at every corner. The gain step's rows are
the project's own and sit there too: the step, S11, S12 and stability in
low gain, the low-gain NF, the drain stress in low gain at -10 dBm with the
mixer's load alone, the mode change and the low-gain detector screen. signoff/core.toml checks the drawn core: DRC
in the kit's deck, LVS, extraction, rows on the core with its coils alone at
the four corners and at the three crossings where the short benches read
worst, the project's own LU.b and wide-metal spacing counts, and the planted
layout fault. signoff/ip.toml checks lna_ip, the core and the decoder's
routed and filled block assembled: DRC, LVS against spice/lna_ip.spice
with the decoder's physical cells, its LEF abstract, and one row, S21 at
typical of lna_ip with its coils. The rows of signoff/lna.toml simulate
lna_core extracted with the decoder's gates, since the decoder's decaps
would slow every transient.

## Contents

| Path | What it holds |
|---|---|
| spice/ | one subcircuit a file (the gain step, pair, bias, detector, mux, and the coils with their leads), lna_core, which joins the drawn blocks, lna_ip, the whole drawn IP, and lna_top, which joins lna_core to the coils and the decoder |
| rtl/ | the select and gain step decoder |
| tb/ | the decoder's logic bench and reset test, and the script that runs them in Icarus |
| flow/ | the decoder's OpenROAD flow configuration, constraints and run script |
| layout/ | the core layout script, lna_ip's assembly and LEF scripts, the antenna check, and the project's own LU.b and wide-metal spacing count |
| benches/ | ngspice decks of the rows, of the model's block runs and of the datasheet's sweeps |
| corners/ | the crossing corners that `make crossings` runs |
| python/fustic_lane/ | the tester procedure, the detector read-back, the noise shares and the network model with its bench |
| tests/ | the Python tests, test inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet with its plots and their scripts (the coils' placement among them), block sizing, the model, corners and mismatch, the design review table, the design failures, the linearity record's script and pictures of the layout |
