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

All figures come from the schematic (no layout exists yet) of the whole
lna_top, with estimated wire loads, at 5.8 GHz with 100 ohm differential
ports and 150 fF per side at the output. Each was printed by the bench that
the row names, run as `signoff sim signoff/lna.toml BENCH --corner CORNER`
(with `--samples 0` for the detector) on the commit that adds this table.

| Row | Limit | typical | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|---|
| S21 (sparams) | at least 10 dB | 12.27 | 11.64 | 12.66 | 12.21 |
| NF (noise) | at most 4.5 dB | 2.04 | 2.41 | 1.64 | 1.65 |
| S11, worst in 5.725 to 5.85 GHz (sparams) | at most -8 dB | -12.6 | -12.3 | -13.1 | -13.4 |
| S12 (sparams) | at most -25 dB | -30.9 | -31.1 | -31.5 | -31.6 |
| Rollett K, least over 1 to 20 GHz (sparams) | above 1 | 2.72 | 2.85 | 2.78 | 2.75 |
| abs(Delta), greatest over 1 to 20 GHz (sparams) | below 1 | 0.78 | 0.81 | 0.77 | 0.79 |
| detector gain error (detector) | within 2 dB | -0.04 | 0.46 | -0.29 | 0.19 |
| supply power, idle (top) | at most 20 mW at typical | 14.8 | | | |
| whole-circuit gain at -25 dBm (top) | at least 10 dB | 12.11 | 11.37 | 12.57 | 12.02 |

Every row of the table is met at every corner. The detector row with ten
fixed-seed mismatch samples at typical reads -0.22 to 0.14 dB
(`signoff sim signoff/lna.toml detector --corner typical`). The noise
figure also meets the 3 dB stretch row at typical. The Python model, the
logic bench, the decoder's flow, the layout and the planted faults are not
built yet. They are listed with their reasons in `signoff/pending`, which CI
prints.

In those runs a detector run took 3 to 9 minutes of CPU and a top run about
2 minutes (one ngspice thread, with other runs on the machine), and the
small-signal benches took seconds. The first passing `bash .ci/run` on a
fresh clone took 12.5 minutes on 8 cores, 52 minutes of CPU in all.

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

The project needs ngspice 45, Yosys with read_slang, KLayout's Python module
(which the Makefile installs from PyPI), the IHP SG13G2 kit in `$PDK_ROOT`
and the `signoff` command, all but the Python packages on the machine image.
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
| layout/ | the core layout script and the project's own LU.b and wide-metal spacing count |
| benches/ | ngspice decks of the rows |
| corners/ | the crossing corners that `make crossings` runs |
| python/fustic_lane/ | the tester procedure and the detector read-back |
| tests/ | the Python tests, test inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | block sizing, corners and mismatch, the design review table and the design failures |
