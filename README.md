# fustic-lane

fustic-lane is a 5.8 GHz differential low-noise amplifier, a hard IP block for
the receiver of a Wi-Fi radio chip on IHP SG13G2. It runs from one 1.2 V
supply (1.08 to 1.32 V) over -40 to 85 C. Each half is a single common-source
sg13_lv_nmos with no cascode. Its drain winding, which is also the output tank
inductor, is coupled to its source degeneration winding, so the source swings
against the drain by k/n and cancels the Miller current of Cgd. A series gate
coil matches the input, a current mirror fed from an outside reference biases
the pair, and a peak detector with a matched replica lets a production tester
screen the gain with a CW tone and a DC voltmeter.

```
                        vdd
                         |
                         Ld        drain winding and tank coil
                         |
 rf_inp -- Lg -- Cb --+-- G  D --+------- rf_outp --> mixer, 150 fF
                      |   M_p    +-- Ct -- vss
                     R_B  S      +-- lna_detector (det, rep)
                      |   |
                  vbias   Ls       source winding, coupled to Ld by k
                          |
                         vss

 The n half mirrors it from rf_inn to rf_outn.
 iref --> lna_bias --> vbias and the detector tail bias
 test_sel1, test_sel0 --> lna_decoder --> lna_mux (det, rep, vbias) --> test_out
```

## Results

Every transistor figure below comes from the whole lna_top with lna_core
extracted from its layout (pair, bias and detector with their wiring
capacitance), the coils as their lumped models and the test mux and decoder
as schematics, at 5.8 GHz with 100 ohm differential ports and 150 fF per
side at the output. The detector_law and mux_ron rows simulate their own
blocks' schematics, the model rows come from the Python model on block runs
of the extracted core, and the decoder rows from its RTL and gates in
Icarus and its layout routed by the kit's OpenROAD flow. Each figure was
printed by `signoff run signoff/lna.toml` in `bash .ci/run` on a fresh
clone of commit 45828b4, which ended SIGNOFF PASS for signoff/lna.toml and
signoff/core.toml. signoff reports the transistor rows as met on the
schematic because the coils and the mux stay schematic.

| Row | Kind | Limit | typical | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|---|---|
| S21 (sparams) | extracted | at least 10 dB | 12.68 | 12.01 | 13.12 | 12.56 |
| NF (noise) | extracted | at most 4.5 dB | 2.11 | 2.49 | 1.70 | 1.72 |
| S11, worst in 5.725 to 5.85 GHz (sparams) | extracted | at most -8 dB | -14.6 | -14.0 | -15.0 | -14.1 |
| S12 (sparams) | extracted | at most -25 dB | -38.9 | -41.1 | -38.1 | -39.8 |
| Rollett K, least over 1 to 20 GHz (sparams) | extracted | above 1 | 3.68 | 3.92 | 3.49 | 3.68 |
| abs(Delta), greatest over 1 to 20 GHz (sparams) | extracted | below 1 | 0.77 | 0.78 | 0.77 | 0.77 |
| detector gain error (detector) | extracted | within 2 dB | -0.04 | 0.55 | -0.37 | 0.32 |
| supply power, idle (top) | extracted | at most 20 mW at typical | 17.16 | | | |
| whole-circuit gain at -25 dBm (top) | extracted | at least 10 dB | 12.65 | 11.99 | 13.09 | 12.54 |
| model S21 less transistor S21 (model) | model | within 1 dB | 0.00 | 0.00 | 0.00 | 0.00 |
| IIP3, stretch (model) | model | at least -10 dBm | 5.65 | 3.75 | 6.75 | 6.76 |
| decoder bench failures (logic) | RTL and gates | 0 | 0 | | | |
| decoder outputs unknown after reset (logic) | RTL and gates | 0 | 0 | | | |
| decoder slack, slow corner, 5% derate (flow) | routed | at least 0 ns | 4.41 | | | |
| decoder slack, fast corner, 5% derate (flow) | routed | at least 0 ns | 4.19 | | | |
| decoder routing, DRC and antenna violations (flow) | routed | 0 | 0 | | | |
| S12 with k at 0.6 (sparams, own row) | extracted | at most -25 dB | -32.9 | -33.9 | -32.8 | -33.6 |
| model's design k against its S12 null (model, own row) | model | within 30% | -9.3 | -5.9 | -10.1 | -6.8 |
| detector read-back error (detector_law, own row) | schematic | within 1 dB | -0.02 | 0.07 | -0.04 | 0.20 |
| worst mux gate on-resistance (mux_ron, own row) | schematic | at most 5 kOhm | 0.19 | 0.55 | 0.09 | 3.01 |
| noise bench's 3 dB pad error (noise_pad, own row) | ideal pad | within 0.02 dB | 0.00 | 0.00 | 0.00 | 0.00 |

Every row is met at every corner. The detector row with ten fixed-seed
mismatch samples at typical reads -0.16 to 0.11 dB, and the noise figure
meets the 3 dB stretch row at typical. The model agrees with the
transistors to within 0.001 dB because it solves the coils and ports
around the core's own admittance matrix (doc/model.rst). signoff/core.toml
holds the core's DRC (zero errors) and LVS, and rows on the core with its
coils alone at the four corners and at three crossings (doc/corners.rst).
All four planted faults are caught: a source winding entered backwards
(fails s12 and the model's null row), replica gates tied to vdd (fails
detector_law), the substrate ties removed from the pair (fails the core's
DRC and the own LU.b count) and swapped select bits (fails logic_bench).

What stays open is listed in `signoff/pending`, which CI prints: the
decoder's routed block is checked without the density rules of the
platform's DRC deck, because the kit's fill works only inside a seal ring.
The datasheet is doc/datasheet.rst. The bias feeds cost 0.12 dB of NF at
typical, over the 0.1 dB that the plan's noise budget gave them (doc/sizing.rst,
Noise).

On that fresh clone, `make typical` with an empty HOME took 12.7 minutes,
and `bash .ci/run` then took 17.5 minutes on 8 cores with 101 minutes of
CPU. Two earlier fresh-clone runs took 36.2 and 33.6 minutes, over the
30-minute aim, until the benches with the extracted core factored their
matrix with KLU, with the same figures (Design failures, CI over its 30
minutes).

## Pins

| Pin | Direction | Function |
|---|---|---|
| rf_inp, rf_inn | input | RF input, 100 ohm differential, DC-blocked inside |
| rf_outp, rf_outn | output | RF output to the mixer, DC a few tens of mV below vdd |
| iref | input | bias reference, 100 uA into the pin; 0 powers the IP down |
| test_sel1, test_sel0 | input | test mux select: 00 off, 01 detector, 10 replica, 11 bias sense |
| test_out | output | analog test pin, read at DC |
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) |

The SPICE port order of `lna_top` is the order of this table.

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
Python tests, then `signoff run` whole on signoff/lna.toml and
signoff/core.toml.

Two records are made outside CI and kept in doc/corners.rst:
`make crossings` runs each block's shortest bench at the ten crossings of
the supply, temperature and process ranges that no locked corner holds,
and `make mismatch` runs 100 fixed-seed mismatch samples at typical.
`make datasheet`, also outside CI, runs the strong-signal, two-tone and
detector sweeps of doc/datasheet.toml with the S-parameter, noise and model
benches and redraws the plots of doc/datasheet.rst. `make model-check` runs
only the part that compares the model's NF, P1dB and IIP3 with transistor
runs, recorded in doc/model.rst.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it: it runs
the benches at every corner of the specification and holds each figure to
its limit. Its last line decides. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that fails is listed in `signoff/pending`, and no
release is cut from such a run.

signoff/lna.toml holds every row of the specification, on lna_top with the
core extracted from its layout. The model, the decoder's logic bench and
its flow are command benches there (python/fustic_lane/model_bench.py,
tb/run_logic.py, flow/run_flow.py), and three of the planted faults
(tests/faults/) rerun their rows at every corner. signoff/core.toml checks the drawn core: DRC
in the kit's deck, LVS, extraction, rows on the core with its coils alone at
the four corners and at the three crossings where the short benches read
worst, the project's own LU.b and wide-metal spacing counts, and the planted
layout fault.

## Contents

| Path | What it holds |
|---|---|
| spice/ | one subcircuit a file, lna_core, which joins the drawn blocks, and lna_top, which joins lna_core to the coils and the test mux |
| rtl/ | the select decoder |
| tb/ | the decoder's logic bench and reset test, and the script that runs them in Icarus |
| flow/ | the decoder's OpenROAD flow configuration, constraints and run script |
| layout/ | the core layout script and the project's own LU.b and wide-metal spacing count |
| benches/ | ngspice decks of the rows, of the model's block runs and of the datasheet's sweeps |
| corners/ | the crossing corners that `make crossings` runs |
| python/fustic_lane/ | the tester procedure, the detector read-back, the noise shares and the network model with its bench |
| tests/ | the Python tests, test inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet with its plots and their script, block sizing, the model, corners and mismatch, the design review table and the design failures |
