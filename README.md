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

Every figure below comes from the whole lna_top with lna_core extracted from
its layout (pair, bias and detector with their wiring capacitance), the
coils as their lumped models and the test mux and decoder as schematics, at
5.8 GHz with 100 ohm differential ports and 150 fF per side at the output.
The detector_law and mux_ron rows simulate their own blocks' schematics.
Each figure was printed by `signoff run signoff/lna.toml` in `make signoff`
on the commit that adds this table, which signoff reports per row as met
on the schematic because the coils and mux stay schematic.

| Row | Limit | Netlist | typical | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|---|---|
| S21 (sparams) | at least 10 dB | extracted core | 12.68 | 12.01 | 13.12 | 12.56 |
| NF (noise) | at most 4.5 dB | extracted core | 2.11 | 2.49 | 1.70 | 1.72 |
| S11, worst in 5.725 to 5.85 GHz (sparams) | at most -8 dB | extracted core | -14.6 | -14.0 | -15.0 | -14.1 |
| S12 (sparams) | at most -25 dB | extracted core | -38.9 | -41.1 | -38.1 | -39.8 |
| Rollett K, least over 1 to 20 GHz (sparams) | above 1 | extracted core | 3.68 | 3.92 | 3.49 | 3.68 |
| abs(Delta), greatest over 1 to 20 GHz (sparams) | below 1 | extracted core | 0.77 | 0.78 | 0.77 | 0.77 |
| detector gain error (detector) | within 2 dB | extracted core | -0.04 | 0.55 | -0.37 | 0.32 |
| supply power, idle (top) | at most 20 mW at typical | extracted core | 17.16 | | | |
| whole-circuit gain at -25 dBm (top) | at least 10 dB | extracted core | 12.65 | 11.99 | 13.09 | 12.54 |
| S12 with k at 0.6 (sparams, own row) | at most -25 dB | extracted core | -32.9 | -33.9 | -32.8 | -33.6 |
| detector read-back error (detector_law, own row) | within 1 dB | schematic | -0.02 | 0.07 | -0.04 | 0.20 |
| worst mux gate on-resistance (mux_ron, own row) | at most 5 kOhm | schematic | 0.19 | 0.55 | 0.09 | 3.01 |

Every row of the table is met at every corner. The detector row with ten
fixed-seed mismatch samples at typical reads -0.16 to 0.11 dB, and the
noise figure meets the 3 dB stretch row at typical. signoff/core.toml holds
the core's DRC (zero errors) and LVS, and rows on the core with its coils
alone at the four corners and at three crossings (doc/corners.rst); it ends
SIGNOFF PASS. The Python model, the tester's temperature law check, the
noise shares, the datasheet and one of the planted faults are not built yet.
They are listed with their reasons in `signoff/pending`, which CI prints.

That `make signoff` took 16 minutes on 8 cores and 93 minutes of CPU, with
the top bench as the longest single run. `make typical` on a fresh clone
with an empty HOME took 10.8 minutes, most of it the detector and top
benches.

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

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it: it runs
the benches at every corner of the specification and holds each figure to
its limit. Its last line decides. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that fails is listed in `signoff/pending`, and no
release is cut from such a run.

signoff/lna.toml holds every row of the specification, on lna_top with the
core extracted from its layout. signoff/core.toml checks the drawn core: DRC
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
| benches/ | ngspice decks of the rows |
| corners/ | the crossing corners that `make crossings` runs |
| python/fustic_lane/ | the tester procedure and the detector read-back |
| tests/ | the Python tests, test inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | block sizing, corners and mismatch, the design review table and the design failures |
