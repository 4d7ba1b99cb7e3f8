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
extracted from its layout (gain step, pair, bias, detector and test mux
with their wiring capacitance), the coils as their lumped models with the
leads of their placement around lna_ip, and the decoder's gates, at 5.8 GHz
with 100 ohm differential ports and 150 fF per side at the output, in high
gain unless the row says low gain. lna_top takes the synthesized decoder
build/lna_decoder.spice, whose ports follow the RTL, and the routed block's
CDL build/lna_decoder.cdl, whose ports are in OpenROAD's order, fits lna_ip
alone. The detector_law row simulates its block's schematic, the model rows
come from the Python model on block runs of the extracted core, and the
decoder rows from its RTL and gates in Icarus and its layout routed by the
kit's OpenROAD flow. Each figure was printed by `signoff run
signoff/lna.toml` in `bash .ci/run` on a fresh clone of commit 9fe19d7 (its
33 rows took 663 s on 8 cores), which ended SIGNOFF PASS with all five
planted faults caught; a fresh clone of ad17df4 had printed the same
figures but missed one fault at one corner, mended in 9fe19d7
(doc/failures.rst). signoff reports the transistor rows as met on the
schematic because the coils stay schematic.

| Row | Kind | Limit | typical | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|---|---|
| S21 (sparams) | extracted | at least 10 dB | 11.16 | 10.39 | 11.67 | 10.99 |
| NF (noise) | extracted | at most 4.5 dB | 2.34 | 2.84 | 1.84 | 1.93 |
| S11, worst in 5.725 to 5.85 GHz (sparams) | extracted | at most -8 dB | -16.9 | -16.9 | -17.0 | -16.2 |
| S12 (sparams) | extracted | at most -25 dB | -29.2 | -30.1 | -28.8 | -29.6 |
| Rollett K, least over 1 to 20 GHz (sparams) | extracted | above 1 | 3.62 | 4.19 | 3.30 | 3.76 |
| abs(Delta), greatest over 1 to 20 GHz (sparams) | extracted | below 1 | 0.79 | 0.78 | 0.79 | 0.79 |
| detector gain error (detector) | extracted | within 2 dB | 0.35 | 0.94 | 0.03 | 0.68 |
| supply power, idle (top) | extracted | at most 20 mW at typical | 17.96 |  |  |  |
| whole-circuit gain at -25 dBm (top) | extracted | at least 10 dB | 11.14 | 10.37 | 11.65 | 10.96 |
| model S21 less transistor S21 (model) | model | within 1 dB | 0.10 | 0.12 | 0.09 | 0.08 |
| model S21 less transistor S21, low gain (model, own row) | model | within 1 dB | 0.05 | 0.10 | 0.01 | 0.06 |
| IIP3, stretch, model's worse product (model) | model | at least -10 dBm | 10.20 | 9.42 | 11.16 | 9.71 |
| decoder bench failures (logic) | RTL and gates | 0 | 0 |  |  |  |
| decoder outputs unknown after reset (logic) | RTL and gates | 0 | 0 |  |  |  |
| decoder slack, slow corner, 5% derate (flow) | routed | at least 0 ns | 4.19 |  |  |  |
| decoder slack, fast corner, 5% derate (flow) | routed | at least 0 ns | 4.11 |  |  |  |
| decoder routing, DRC, antenna and density violations (flow) | routed | 0 | 0 |  |  |  |
| S12 with k at 0.6 (sparams, own row) | extracted | at most -25 dB | -26.9 | -27.6 | -26.7 | -27.3 |
| model's design k against its S12 null (model, own row) | model | within 30% | -25.5 | -23.0 | -26.0 | -23.5 |
| detector read-back error (detector_law, own row) | schematic | within 1 dB | -0.02 | 0.07 | -0.04 | 0.20 |
| worst mux gate on-resistance (mux_ron, own row) | extracted | at most 5 kOhm | 0.19 | 0.55 | 0.09 | 3.01 |
| noise bench's 3 dB pad error (noise_pad, own row) | ideal pad | within 0.02 dB | 0.00 | 0.00 | 0.00 | 0.00 |
| S21 in low gain (sparams) | extracted |  | -1.17 | -1.11 | -1.14 | -1.13 |
| gain step, S21 high less low (sparams, own row) | extracted | 10 to 14 dB | 12.33 | 11.51 | 12.81 | 12.12 |
| common-mode S21, high less low gain (sparams) | extracted |  | 12.23 | 11.41 | 12.71 | 12.03 |
| S11 in low gain (sparams, own row) | extracted | at most -8 dB | -17.8 | -18.5 | -16.4 | -18.7 |
| S12 in low gain (sparams, own row) | extracted | at most -25 dB | -41.5 | -41.6 | -41.6 | -41.7 |
| K in low gain, least (sparams, own row) | extracted | above 1 | 67 | 67 | 67 | 68 |
| abs(Delta) in low gain, greatest (sparams, own row) | extracted | below 1 | 0.30 | 0.34 | 0.28 | 0.32 |
| NF in low gain (noise) | extracted |  | 14.88 | 14.80 | 14.33 | 13.50 |
| step + NF high + 1 dB less NF low (noise, own row) | extracted | at least 0 dB | 0.79 | 0.55 | 1.32 | 1.55 |
| drain-source peak, low gain, -10 dBm, mixer load alone (stress, own row) | extracted | at most 1.45 V | 1.32 | 1.21 | 1.43 | 1.20 |
| the same in high gain, for the record (stress) | extracted |  | 1.82 | 1.68 | 1.95 | 1.70 |
| gain 200 ns after a mode change against final (mode, own row) | extracted | within 0.5 dB | 0.0063 |  |  |  |
| vbias move through both mode changes (mode, own row) | extracted | under 5 mV | 0.41 |  |  |  |
| low-gain detector error, tone at -12 dBm (detector, own row) | extracted | within 2 dB | 0.32 |  |  |  |

Every row of the specification is met at every corner. signoff/core.toml
(the drawn core with its coils alone, DRC, LVS, extraction and its rows at
the four corners and three crossings) and signoff/ip.toml (lna_ip's DRC,
LVS with the decoder's physical cells, LEF and S21 of 11.16 dB at typical)
end SIGNOFF PASS, and `make antenna` reads 0 errors from the kit's antenna
deck on lna_core and lna_ip. signoff/pending lists only the two rows whose
reason starts with 'tool:', for the antenna check that signoff does not
make. The detector row with ten fixed-seed mismatch samples at typical
reads 0.27 to 0.42 dB, and the noise figure meets the 3 dB stretch row at
typical. Power at fast_cold is 21.2 mW, which no row limits.

The coils' leads (doc/datasheet.rst, Coil placement) cost about 0.7 dB of
S21, with Lg and Ld retuned for them, and the S12 rows hold only with each
side's vdd and vss taps bypassed at the pins by the integrator, since the
two halves' taps are 171 um apart on chip (design review W3, still open
for the layout). The low gain now attenuates common mode by 12.2 dB at
typical, against 4.8 dB before the pad's legs were shunted to vss.

The model is a compact model of the half circuit (doc/model.rst): the input
loop with the gain step's pad as a two-port, the coupled windings as series
feedback and the tank, with every parameter from block runs of the
extracted core at the same corner. It holds S21 to 0.01 to 0.12 dB in both
gains, and a slip planted in a copy of its equations (the coupling's sign)
moves S21 past 1 dB (tests/test_model.py).

Sign-off extracts capacitance only. `make rc-check` on c718a34, whose layout
is the final one, puts S21 0.45 dB and NF 0.12 dB worse with the wiring's
resistance (10.72 against 11.16 dB, 2.45 against 2.34 dB at typical), over
the project's targets of 0.15 dB and 0.05 dB after the recorded attempts
(doc/sizing.rst, RC record). No segment or via array from a source to its
pin is over the kit's DC current density at fast_cold, the worst at 0.94 of
its limit (doc/sizing.rst, Current density).

The datasheet's linearity and strong-signal figures come from `make
datasheet` on commit 2df9b74, before the whole IP was drawn (extracted C,
doc/datasheet.rst):

| Figure | high gain | low gain |
|---|---|---|
| input P1dB, 50 ohm ports (dBm), typical | -2.06 | 12.09 |
| input P1dB, least over the four corners (dBm) | -2.69 (slow_cold) | 11.25 (slow_hot) |
| IIP3, worse (lower) product, two tones at -35 / -22 dBm (dBm) | 5.20 | 19.29 |
| the same from the model (dBm) | 9.08 | 22.18 |
| largest continuous input, mixer's 150 fF alone, drain-source peak 1.45 V, fast_cold (dBm) | -21.9 | -8.4 |
| NF (dB) | 2.44 | 15.65 |

The input limits are derived again on the final layout with the stress
rows of both gains. The gain step's off bypass starts to conduct at
+7.1 dBm (5 uA of DC), far above the drain-stress limit of low gain; the
earlier figure of +7 dBm as the low-gain input limit is withdrawn.

All five planted faults are caught: a source winding entered backwards
(fails s12 and the model's null row), replica gates tied to vdd (fails
detector_law), the bypass switches driven from the low-gain enable (fails
s21), the pair's guard ring and tie strip removed (fails the core's DRC
and the own LU.b count) and swapped select bits (fails logic_bench).

On a fresh clone of commit 9fe19d7, `make typical` with an empty HOME took
9.0 minutes, every bench meeting its rows, and `bash .ci/run` then took
14.0 minutes on 8 cores with another empty HOME: 219 pytest tests passed,
`make antenna` read 0 errors on lna_core and lna_ip, and signoff/lna.toml,
signoff/core.toml and signoff/ip.toml each ended SIGNOFF PASS, with every
figure equal to the table above.

## Pins

| Pin | Direction | Function |
|---|---|---|
| rf_inp, rf_inn | input | RF input, 100 ohm differential, held at 0 V DC by the gain step's pad and DC-blocked ahead of the gates |
| rf_outp, rf_outn | output | RF output to the mixer, DC a few tens of mV below vdd |
| iref | input | bias reference, 100 uA into the pin; 0 turns the bias off; the leakage current that remains is not specified |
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
