Design review
=============

The plan was reviewed before any design work by readers who had only the
requirements and the plan. Findings R1 to R12 came from reading and hand
calculation, R13 to R18 from a reader who also ran ngspice on half circuits,
and S1 from a second reading of the plan. R19 to R27 came from a review of
the first cut, which read its netlists, benches and tester code, ran the
README's two commands on a fresh clone and simulated the landed circuit
outside the project. R28 to R42 came from a review of the drawn core, the
model and the datasheet, which also ran an RC extraction of the core and
the flow's DRC with the deck's defaults. G1 to G9 came from the review of
the gain step's plan, first a switched shunt across the tank (rejected) and
then the switched pad at the input that was built. R43 to R53 came from a
review of the redrawn core with the gain step, which ran the kit's antenna
deck, an RC extraction net by net, stress and leak runs over input level, a
common-mode AC run and the decoder's flow with other fill settings. W1 to W5
came from a review of the plan for the whole IP's layout. Each row gives the
failing case in short, its severity, the fix and what covers it. A row whose
fix is not built says "Open" and what is planned.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One rfmode=1 instance carries 40 ohm of gate resistance whatever its
       finger count, so R(Lg) + Rg exceeds the 50 ohm of Re(Zin) and NF
       reaches 4.4 dB at 27 C and 4.9 dB at 85 C.
     - blocks nf
     - One rfmode instance per finger (32 a side), so Rg is a few ohm, with
       its own line in the match and noise budgets.
     - pair_op prints rg_ohm of one schematic side. sparams and noise at
       every corner on the extracted core (rows s11 and nf).
   * - R2
     - The textbook S21 leaves out the series feedback of the coupled source
       voltage and reads 2.5 to 5 dB high, so S21 at slow_hot may fall to
       5.5 dB.
     - blocks s21 at slow_hot
     - Gain, match and neutralization sized together on the coupled network
       in ngspice. The pair runs near 6.5 mA a side.
     - sparams at the four corners on the extracted core (row s21). The
       model bench solves the coupled network on the core's own admittances
       at every corner (row model_agreement).
   * - R3
     - The plan's ranges of Lg, k and Ld drove Ct negative, or left S12
       at -17.6 to -24.5 dB.
     - risks s12
     - Ld near 1 nH, Ls 0.2 to 0.35 nH and Ct kept positive. The planned k
       of 0.3 to 0.6 left S21 at 10.5 dB at slow_hot in this kit (block
       run), so the design uses k = 0.7, under the 0.8 limit, with Ld
       1.15 nH, Ls 0.25 nH (n = 2.14) and Ct 100 fF after extraction.
     - sparams at the four corners (row s12). The sizing note gives Cgs,
       Cgd, n, k and Ct with the run that made them.
   * - R4
     - 5 kOhm of gate feed costs 0.23 to 0.45 dB of NF, because its noise
       sees the source and Lg in series.
     - risks nf_typical
     - R_B of 15 kOhm or more.
     - noise at every corner (rows nf and nf_typical) prints each
       element's share. R_B (18 kOhm) costs 0.12 dB at typical and
       slow_hot, 0.02 dB over the 0.1 dB budget line, and is kept (sizing
       note, Noise). NF is 2.11 dB at typical.
   * - R5
     - A detector run with the 50 ohm output port in place reads 5.5 dB
       high, because a tester's output sees only the mixer.
     - blocks detector_gain
     - The detector transient drives the mixer load and the detector alone.
       S21 comes from the same instance in the same run, with the
       terminations switched by alterparam and reset. The tester procedure
       maps the open swing to S21 through a fixed load ratio.
     - detector at the four corners and ten mismatch samples (rows
       detector_gain and detector_gain_mismatch).
   * - R6
     - The follower bodies sit at vss, so the plan's law n V_T ln I0(A/nV_T)
       reads a 56 mV swing as 48 mV, an error of 1.2 to 1.5 dB.
     - risks detector_gain
     - The tester law is V_T ln I0(A/nV_T), with n fitted once at typical.
     - Unit test test_56_mv_reads_56_mv. detector at the four corners.
   * - R7
     - At 10 mV of det - rep a 3 mV offset costs 1.4 dB.
     - risks detector_gain_mismatch
     - The open swing of R5, followers of W L = 40 um2 at L = 0.2 um, and
       long-channel tails matched to 0.6% (one sigma, block run). 80 um2
       would double the 240 fF that the followers already put on each
       output.
     - detector with ten samples at typical (row detector_gain_mismatch).
   * - R8
     - ngspice holds the source resistors at the corner temperature, so NF
       is referred to 358 K at slow_hot and a failing design passes.
     - risks nf
     - The noise bench holds its source resistors at 290 K and its output
       termination noiseless.
     - Row noise_pad_check: a matched 3 dB pad at the corner temperature,
       between the noise bench's source and termination, must read
       10 log10(1 + T/290 K), which is 3.49 dB at 85 C and 2.56 dB at -40 C.
   * - R9
     - DC blocks both in the IP and at the bench ports leave the input nodes
       bounded by capacitors, so the operating point is singular.
     - voids runs
     - Only the outputs are DC-blocked in the benches.
     - sparams prints v(rf_inp) at the operating point.
   * - R10
     - The kit's LU.b check passes an N+ island that any part of reaches a
       tie, so the planned layout fault would not be caught.
     - blocks the layout fault
     - The layout fault removes every tie within 20 um. The project's own
       LU.b script checks every part.
     - Fault pair_ties_removed, caught by drc and by the row lu_b in
       signoff/core.toml. Tests test_strip_tied_at_one_end and
       test_strip_tied_at_both_ends of the own script.
   * - R11
     - A replica drawn unlike its detector fails LVS first, and a 10% sizing
       slip moves the reading under 1 dB, so the planned fault escapes.
     - blocks a circuit fault
     - The fault ties the replica gates to vdd. The tester procedure gives a
       failing figure, not a crash, when det is not above rep.
     - Fault replica_gates_vdd, caught by the row detector_law with a
       figure of -4.0 dB at typical. Unit tests
       test_det_not_above_rep_fails_with_figure and
       test_det_not_above_rep_gives_the_floor.
   * - R12
     - The plan's run times add up to an hour of CPU per CI run.
     - plan defect
     - Benches run side by side, and each transient stops once its slowest
       node has settled.
     - The whole sign-off, ``make signoff``: 16 minutes on 8 cores and
       93 minutes of CPU with the extracted core (README).
   * - R13
     - One 50-finger rfmode instance shows 41 ohm and too little gate
       capacitance, where extraction presents 50 one-finger devices. Coils
       sized on it leave the extracted pair 37% over-neutralized.
     - blocks s21 and nf
     - The schematic writes the pair one instance per finger. n, k, Lg and
       Ct were sized from that, then resized on the extracted core.
     - pair_op prints Rg and Cgs of the per-finger side. sparams and noise
       at every corner on the extracted core.
   * - R14
     - The gate and drain nets between cells are in no drawn cell, so
       per-cell extraction leaves them out and S11 moves by 3 to 6 dB.
     - risks s21 and s11
     - The gate network sits inside lna_pair, and lna_core draws every net
       between the pair, the bias and the detector. lna_top keeps estimated
       loads only on the nets that leave the core, taken from the layout.
     - sparams at the four corners on the extracted core, with 68 fF of
       extracted wiring on each drain and 35 fF on each gate.
   * - R15
     - A port source is noiseless in .noise and .noise refers to one source,
       so a noise bench built on the S-parameter ports reads wrong.
     - risks nf
     - One floating source between two noisy 50 ohm resistors at 290 K, and
       a noiseless output termination.
     - Row noise_pad_check, through the same bench.
   * - R16
     - det and rep sit at 0.62 to 0.96 V and vbias at 0.62 to 0.77 V, where a
       small transmission gate peaks at 48 kOhm.
     - risks detector_gain
     - The mux is sized for 5 kOhm or less over 0.55 to 1.1 V at every
       corner, since det reaches 1.05 V at fast_cold with 150 mV of swing.
     - Row mux_ron at every corner. detector reads det and rep through the
       mux at every corner.
   * - R17
     - A port's pwr sets half the stated power, so a tone set by pwr lands
       3 dB low.
     - risks detector_gain
     - Tones are set as EMF, 25.15 mV per side in antiphase.
     - detector prints pin_avail_dbm from a matched load driven by the same
       EMF (-25.0 dBm at every corner).
   * - R18
     - The whole IP costs about 1 s of CPU per simulated ns, so a top bench
       through four select states takes 5 to 8 minutes a corner.
     - plan defect
     - The detector bench starts from the operating point and only the top
       bench ramps.
     - The whole CI run (README). The top bench leaves its step free
       through the ramp with tight tolerances (R23).
   * - S1
     - The pair, bias and detector are drawn and extracted alone and lna_top
       joins them ideally, so a short between drains, a floating vbias or a
       spacing error between cells passes every check.
     - blocks the extracted rows
     - One drawn lna_core cell holds the pair, bias, detector and all wiring
       between them, with DRC, LVS and extraction on the whole, and its
       extracted netlist in the row benches.
     - signoff/core.toml passes DRC and LVS on lna_core, and every row of
       signoff/lna.toml simulates its extracted netlist.
   * - R19
     - On a fresh machine ``make typical`` stopped at the detector, whose
       post imports SciPy from CI's environment only, and it ran the ten
       mismatch samples as well.
     - blocks the README's main command
     - The Makefile builds the project's Python environment in build/venv,
       and every Python step uses it, the posts too. ``make typical`` runs
       each main bench once at typical with ``--samples 0``.
     - ``make typical`` on a fresh clone with an empty HOME passed in
       10.8 minutes, the detector's post running from build/venv (README).
       ``bash .ci/run`` runs ``make check`` in the same environment.
   * - R20
     - The locked corners pair wcs passives with ss devices and bcs with ff,
       so the worst S11, S12 and detector error sat at crossings no locked
       corner holds.
     - risks s11, s12, detector_gain
     - ``make crossings`` runs each block's shortest bench at the ten
       crossings on the extracted core. The worst crossings of the short
       benches are corners of signoff/core.toml.
     - doc/corners.rst. Rows core_s21, core_s11, core_s12 and core_nf at
       ff_wcs_cold_low, ff_hot_low and ss_bcs_hot_low in CI.
   * - R21
     - The 0.19 um2 bias reference set 85% of the supply current spread
       (power sigma 0.67 mW over twenty samples).
     - risks power and s21 spread
     - The reference is four of the pair's own fingers at 0.8 mA, fed by a
       long-channel pre-mirror with a 1 : 8 pMOS mirror.
     - ``make mismatch`` (doc/corners.rst): power sigma 0.33 mW over 100
       samples at typical.
   * - R22
     - The top bench read idle power while the gate bias still settled,
       3% low.
     - misreads power
     - The idle power is read at 580 to 600 ns, ten time constants of the
       gate feeds after the ramp, and the bench prints its drift over the
       20 ns before.
     - top at every corner prints power_drift_pct (0.009% at typical).
   * - R23
     - Both transient benches read low from their integration step, and
       the tester's load ratio was fitted on such a run.
     - misreads gain, costs CI time
     - The detector bench uses the trapezoidal rule at 5 ps, within
       0.015 dB of a 1 ps run with reltol=1e-4. The top bench keeps its free
       step with reltol=1e-4 and trtol=1, within 0.006 dB of a 2 ps run,
       where the default tolerances read 0.17 dB low. LOAD_RATIO is refitted
       on the 1 ps detector run (0.532, from 0.525). Both factor with
       KLU, which reads the same figures in about 40% less time.
     - The convergence table in doc/sizing.rst. The whole CI run timed
       (README).
   * - R24
     - The S12 null sat near k = 0.90 on the schematic, 22% over the design
       k, and S12 moves about 3.5 dB for 0.1 of k.
     - risks s12
     - The null and the slope of S12 with k are recorded on the extracted
       core (null near k = 0.77, 6 dB for 0.1 of k below it), and S12 is held
       with k 0.1 under its design value. The model places the null by
       solving the network against k (0.77 at typical, 0.74 to 0.78 over the
       corners).
     - Row s12_k_low (sparams at k = 0.6, every corner). The model bench's
       own row model_neutralization (design k within 30% of the null) and
       the planted fault source_polarity, which moves it to about -190%.
   * - R25
     - lna_bias defaulted to 40 fingers and the bias table was for 40
       fingers, while pair_op sized at 6.5 mA where the mirror gave 6.29.
     - misleads
     - The bias has no finger parameter. pair_op biases its half from
       lna_bias itself, and the sizing tables are rerun at that current.
     - pair_op and bias at every corner (doc/sizing.rst).
   * - R26
     - Near compression each drain swings about 0.6 V around 1.17 V, and
       the supply current rises from 12.7 to 21.7 mA at 0 dBm input, while
       the detector loads the tank with a level-dependent 240 fF.
     - datasheet, reliability
     - The datasheet gives the largest continuous input (-14 dBm, where the
       drain-source peak is 1.42 V), the supply current at strong input
       (22 mA at 0 dBm) and the detector's share of the tank (41% of its
       capacitance, 1.1% of its conductance at typical).
     - The single-tone sweep of ``make datasheet`` at typical, recorded in
       the datasheet (Strong signals). The model bench prints the
       detector's shares at every corner.
   * - R27
     - Selecting the bias sense dumped the tester's 2 pF onto vbias, a
       31 mV knock that lifted the gain by 0.07 dB.
     - disturbs the bias read
     - The bias sense passes 20 kOhm of rppd before its mux gate, and vbias
       sits on a lower impedance (four reference fingers at 0.8 mA). The
       sense settles with about 50 ns into the tester's 2 pF.
     - top at every corner prints vbias_knock_mv (0.8 mV at typical).
       mux_ron holds the gate itself to 5 kOhm and prints the whole path.
   * - R28
     - The model re-solves the extracted core's own admittance and noise
       matrices around the coil file, so model_agreement read 2.8e-6 dB and
       stayed there with a slip planted in the core or the coils.
     - voids model_agreement
     - A compact model of the half circuit (python/fustic_lane/model.py):
       the input loop with the pad as a two-port, the coupled windings as
       series feedback, the tank, S21, S11, S12 and NF from named
       parameters, which block runs of the extracted core give at each
       corner (pair, detector, pad, noise and DC decks). It holds S21 to
       0.12 to 0.15 dB in both gains, and the low gain has its own row.
     - model at every corner (rows model_agreement and
       model_agreement_low, 0.12 to 0.15 dB, doc/model.rst); pytest
       plants a wrong coupling sign in a copy of the model and sees S21
       move past 1 dB (tests/test_model.py).
   * - R29
     - gm3 came from a degree-5 fit over +-80 mV, which refits moved by a
       factor of four, and P1dB was IIP3 less 9.63 dB by construction.
     - voids the IIP3 stretch row's basis
     - gm, gm2 and gm3 with the vds, vbs and cross terms by centred
       differences on a 1 mV DC sweep; the model bench prints how far gm3
       moves with a 2 mV step and a three times wider span (under 0.01% at
       every corner). Compression is a describing function over the whole
       swing through the same feedback, and the two-tone products come
       from nonlinear currents, both products.
     - model at every corner (gm3_step_shift_pct, gm3_span_shift_pct,
       p1db_dbm, iip3_lower_dbm, iip3_upper_dbm); ``make model-check``
       against transistors in both gains (doc/model.rst): P1dB within
       0.4 dB in high gain and 0.7 dB in low gain, the upper product
       within 0.9 dB, and the lower product a listed miss, 3.9 dB high in
       high gain and 2.9 dB in low gain, its cause not traced.
   * - R30
     - The two-tone bench averaged its two products and stepped at 5 ps,
       which did not resolve them below -20 dBm a tone.
     - misstates IIP3
     - The bench steps at 1 ps with tones 100 MHz apart on a 50 MHz grid,
       prints both products' intercepts and quotes the worse. It runs at
       two levels 7 dB apart in each gain. The model gives both products
       as well, and the stretch row iip3 takes the model's worse product.
     - ``make datasheet`` (doc/linearity.py: two_tone at -35 and -28 dBm
       in high gain, -22 and -15 dBm in low gain, doc/datasheet.rst,
       Linearity); ``make model-check`` product by product
       (doc/model.rst).
   * - R31
     - The failure note on an NF below the gate coil's loss blamed
       ngspice, where the bench's generator nets src_p and src_n had met the
       core's source windings.
     - misstates a failure's cause
     - The note names the collision. Bench generators are gen_p and gen_n.
     - Reading doc/failures.rst and the benches.
   * - R32
     - The drawn gate path had about 6.5 ohm a side, which C-only
       extraction leaves out (RC S21 12.13 against 12.68 dB).
     - costs S21 and NF unseen
     - TopMetal1 gate rails fed at every unit through a Metal1 to Metal5
       stack with six Via1 and two TopVia1, joined at a TopMetal1 bar. The
       gate wiring extracts 1.02 ohm a side. Poly is contacted at the outer
       end of each finger only, because rails in the band between the rows
       cost more in capacitance than the inner contact saves. The RC
       extraction misses its target on S21 (doc/sizing.rst).
     - ``make rc-check`` at typical: RC less C-only is -0.47 dB of S21 and
       +0.11 dB of NF with the step in, -0.38 and +0.05 dB on the pair
       alone (doc/sizing.rst, RC record).
   * - R33
     - The drain metal ran 1.4 to 2.2 mA/um at fast_cold, over the kit's
       DC density.
     - reliability
     - A six-cut Via1 column down each drain into Metal2, drain rails of
       1.25 um on Metal3 to Metal5, the Metal3 rail tied into the strap,
       source rails of 1.2 um and straps of 4 um.
     - ``layout/lna_core.py --currents`` with the fast_cold currents of the
       bias bench: worst segment at 0.94 of its limit (doc/sizing.rst).
   * - R34
     - The bias reference was a shared-diffusion device 113 um from the
       pair, with its own 4 ohm vss return.
     - risks power and gain spread
     - Two of the pair's own units inside its array, point-symmetric at
       opposite row ends inside the dummies, each with its source on its
       side's source net. Four fingers against 64, so the 1:8 pre-mirror
       ratio stands.
     - bias at every corner (pair current unchanged, 6.98 mA at typical);
       LVS of the core.
   * - R35
     - No guard ring round the pair or the detector, and ties only at the
       row ends.
     - risks noise and coupling
     - A ptap ring round the pair with a tie strip between its rows, one
       round the detector and one round the gain step.
     - core DRC, LVS and the own LU.b count (signoff/core.toml); the layout
       fault removes the pair's ring and strip.
   * - R36
     - The detector row had no dummies, so rf_outp extracted 3.34 fF to
       vdd against 2.18 fF for rf_outn.
     - risks detector offset
     - An off dummy unit at each row end, and vss shields that make the P
       and N gate buses mirror images about the CM bus. rf_outp and
       rf_outn now agree within 0.3% to vdd and 2.2% to the CM net.
     - detector_law and detector at every corner, detector_gain_mismatch.
   * - R37
     - The flow passed densityRules=false, so flow_violations read 0 where
       the deck reports 15 density errors, and the open item sat under a
       key signoff ignores.
     - signs off a failing check
     - The count includes the density rules, with the flow's metal fill and
       the kit's filler inside a temporary EdgeSeal frame. 7 errors remain,
       listed as lna:spec:flow_violations.
     - flow (violations = 7, pending).
   * - R38
     - The routed decoder was never simulated, because the flow
       synthesized its own netlist with buffers.
     - leaves the routed block unverified
     - The flow routes the project's synthesized netlist with its cells
       held, and the flow script fails if the routed netlist adds or drops
       a logic cell.
     - flow (prints 0 added and 0 dropped); logic on that netlist.
   * - R39
     - With the mixer's load alone the lv drain passes 1.45 V near -23 dBm
       at 1.32 V, and the datasheet gave its input limit with the rows'
       ports.
     - datasheet, reliability
     - The gain step lifts the input limit. The datasheet gives the
       largest continuous input in each gain from level sweeps with the
       mixer load alone at fast_cold (1.32 V) and typical, and the step's
       own input limit from the off bypass's DC current in a compression
       sweep that passes the low-gain P1dB.
     - stress at every corner in low gain (row stress_low); ``make
       datasheet`` (doc/linearity.py, strong_signal and compression
       sweeps; doc/datasheet.rst, Strong signals).
   * - R40
     - The datasheet lacked S22, the coils' specification, test_out's
       windows and more, and its plots had no limit lines.
     - datasheet
     - doc/datasheet.rst covers both gains: the application load (gain,
       swing, S22, Zout), P1dB at each corner, power over the ranges with
       the crossings, strong signals, power-down, turn-on and iref's
       compliance, test_out's window in each select state, the tester's
       read sequence, the coils' specification from sweeps with NF, the
       area, and plots with limit lines, both gains, NF at the corners and
       a zoomed picture of the matched rows.
     - ``make datasheet`` (doc/plots.py and doc/linearity.py, with tests
       of their reading code in tests/test_plots.py and
       tests/test_linearity.py); each figure names its run and kind.
   * - R41
     - Two tests of the tester's level compared a formula or a call with
       itself.
     - tests that cannot fail
     - Both compare with a typed value, 50.30 mV of EMF at -25 dBm.
     - pytest (tests/test_tester_level.py).
   * - R42
     - Stale comments: Ct's size in lna_pair, the decoder's reason in
       signoff/lna.toml, the sizing note's reason for the null's distance.
     - stale
     - Updated.
     - Reading.
   * - G1
     - A tank shunt sized as a load divider left out the source winding's
       feedback and gave a 6.4 dB step, not 10 dB.
     - blocks the step
     - Superseded: the step is a pad at the input.
     - sparams in both modes at every corner (row step).
   * - G2
     - At fast_cold the tank shunt left a drain-source peak of 1.517 V at
       -10 dBm with the mixer load alone.
     - blocks the stress row
     - The pad is sized from the stress row at fast_cold: drawn for
       13.9 dB, it gives a 13.4 dB step there and 1.437 V.
     - stress at every corner (row stress_low).
   * - G3
     - An off switch AC-coupled to the drain forward-biased and conducted.
     - off switch conducts
     - The pad's switches see only the input's swing, every terminal at
       0 V DC.
     - ``make step-linearity`` prints the off switches' DC currents.
   * - G4
     - A drain shunt changes the tester's load ratio, so low gain would
       read 3.5 to 4.5 dB high.
     - voids the low-gain test
     - With the pad the output side is the same in both modes. The tester
       takes the mode and raises the tone by the nominal 13 dB step.
     - detector at typical in low gain (row detector_gain_low).
   * - G5
     - Shunting the drain removes the transformer's feedback and raises the
       gate swing, so low gain would be less linear at its input.
     - defeats the mode's purpose
     - The pad lowers the gate swing by its loss. Low gain lifts P1dB by
       14.0 dB and the worse IIP3 by 14.1 dB.
     - ``make step-linearity`` (P1dB and IIP3 in both gains).
   * - G6
     - A bypass gate tied hard to vdd puts about 0.63 pF a side on the
       input, which no retune of Lg absorbs.
     - fails nf in high gain
     - Every switch gate is fed through its own 20 kOhm of rppd. The
       bypass is 250 um and the shunt 30 um, for the least high-gain cost.
     - sparams and noise in high gain at every corner; the switch sizes
       tried are in doc/sizing.rst.
   * - G7
     - Ron inside the shunt leg and the off bypass's capacitance pull the
       step under the pad's nominal loss.
     - misses the step
     - The pad is designed with the shunt's Ron inside its leg and drawn
       for 13.9 dB, so the step lands in its 10 to 14 dB window.
     - sparams at every corner (row step).
   * - G8
     - With hard-driven gates the off bypass rectifies 0.72 mA at +8 dBm
       and masks compression.
     - a row met by a leak
     - The gate resistors of G6. They are not enough at the top of the
       low-gain sweep: the off bypass carries 4.7 uA at +7 dBm and 181 uA
       at +11 dBm, so the low-gain P1dB of 12.09 dBm is met with it
       conducting, and the step's own input limit is +7.1 dBm. The input
       limit that binds in low gain is the drain stress, -8.4 dBm at
       fast_cold (R47), so the leak lies 15 dB above it. Open until the
       limit rows of R47 stand (R49).
     - ``make datasheet`` (doc/linearity.py) prints the off switches'
       currents at each level (doc/datasheet.rst, Strong signals).
   * - G9
     - With no DC reference the pad floats up on gate leakage and the
       bypass loses drive.
     - shifts nf, floats the switches
     - 10 kOhm of rppd from each shunt node to vss.
     - sparams prints the pad's DC in low gain (vpad_low_mv); noise with
       the floating source.
   * - R43
     - The kit's antenna deck flags all 64 pair gates (Ant.b on TopMetal1
       and TopMetal2, ratio 212 to 215 against 200): the DC block's top
       plate and the TopMetal1 rails hang on the gates with no diode.
       signoff checks no antennas on a drawn cell.
     - blocks a release
     - Closed. An antenna tie on gate_p and gate_n, an off nmos (1 um by
       0.13 um) whose drain is on the gate and whose gate and source sit
       on a substrate tie, which the deck takes as a diode; no other
       gate net is flagged. The kit's dantenna was tried first and
       dropped because its model stalls the power-up transient of the
       top bench (doc/failures.rst). make antenna runs the kit's antenna
       deck on lna_core and lna_ip in make check, with 'tool:' rows in
       signoff/pending.
     - make antenna, 0 errors on lna_core and lna_ip (c718a34); 128
       Ant.b errors on a copy without the ties.
   * - R44
     - The Metal4 and Metal5 source rails stop 5.4 um short of the source
       strap, where the 1.2 um Metal3 rail alone carries the row's current,
       about 2.8 mA/um at fast_cold against the kit's 2 mA/um.
     - reliability
     - Closed. The source rails end in a 4 by 6 Metal2 to Metal5 via
       field, and the source leaves on TopMetal2 through a 40-cut
       TopVia1 array. The density table lists every segment and via
       array from a source to its pin with its cut count.
     - lna_core.py --currents with the fast_cold currents of the bias
       bench (7.53 mA a side): worst 0.94 of the kit's limit;
       doc/sizing.rst, Current density.
   * - R45
     - The wiring's resistance takes 0.47 dB of S21 at typical, mostly in
       the source wiring (0.14 dB), the detector's gate feed (0.12 dB) and
       the step's plates (0.10 dB), which the RC record's attempts did not
       touch.
     - costs S21
     - Partly closed. The detector's gate buses are fed at their centre
       through 6 by 2 Via2 arrays and widened to 0.6 um, the bypass
       plates have 9 Via2 arrays of 2 by 5, and the source runs on
       Metal4, Metal5 and TopMetal2. RC still costs 0.47 dB of S21 and
       0.12 dB of NF at typical, over the project's target of 0.15 dB
       and 0.05 dB, since the kit's LEF gives 20 ohm a Via1 to Via4 cut
       and the floorplan's leads added their own.
     - make rc-check, both gains, with its attempts in doc/sizing.rst,
       RC record.
   * - R46
     - Ports sit inside the cell (src 26.5 um in, rf_outp and rf_outn 55
       and 84 um in), the bias block makes the outline asymmetric, and the
       decoder's enables sit between the two input leads.
     - blocks the whole IP's layout
     - Closed. Every port of lna_core and of lna_ip is on its outline,
       the halves are mirror images about the differential axis with the
       bias, mux and decoder above, the RF input and the pad's outputs
       on the bottom edge, each side's gin, src and rf_out with its vss
       and vdd taps on that side, and the control and test pins on the
       top edge. lna_ip.py stops on a port off the outline, a control
       pin off the top edge or an unmirrored pair.
     - make ip (port table in doc/datasheet.rst, Pins); signoff/ip.toml
       DRC, LVS and LEF, SIGNOFF PASS.
   * - R47
     - With the mixer's load alone the pair's drain-source peak passes
       1.45 V near -9 dBm in low gain and below -20 dBm in high gain at
       fast_cold, while the README gave +7 dBm as the low-gain limit and the
       stress row reads only Vds at -10 dBm in low gain.
     - misstates the input limit
     - Open for the rows. The datasheet now states each gain's largest
       continuous input from a level sweep of the stress bench with the
       mixer alone, and the +7 dBm claim is withdrawn. Rows at typed levels
       in both gains, with Vgd and Vgs printed, follow on the final layout.
     - Datasheet, Strong signals (a record); rows planned.
   * - R48
     - The pad's only shunt sits between the legs, so common mode steps by
       5.1 dB against 13.8 dB differential, and a balun 1 dB and 10 degrees
       out of balance uses up the low gain's stress margin.
     - risks the stress row
     - Closed for the shunt. A 50 um switch from each midpoint to vss
       with an 8.9 ohm leg behind its source; the common-mode step is
       now 12.2 dB against 12.3 dB differential at typical. The stress
       row with the imbalanced input is built with the input limits
       (R47, W2).
     - sparams prints s21_cm_db, s21_cm_low_db and step_cm_db (c718a34
       at typical).
   * - R49
     - The off bypass conducts above about +7 dBm at typical, its gate
       following the channel's midpoint.
     - a target missed, moot
     - Under R47 the low gain's input limit lies near -9 dBm, where the
       bypass does not conduct, so G8 closes as moot once the limit rows
       stand. The datasheet states the leak's onset.
     - Datasheet, Strong signals (switch currents over level).
   * - R50
     - The crossings and the mismatch run predate the redraw and the step,
       and at ff_wcs_cold_high the schematic reads a 14.25 dB step.
     - corners not closed
     - Open. Both rerun on the final layout in both gains, with the worst
       crossing of the short benches kept as rows.
     - None yet (planned: ``make crossings``, ``make mismatch``).
   * - R51
     - mode_settling compares the gain early and late in each mode, so a
       gain_low that never takes effect reads 0 dB and passes.
     - a row that cannot fail
     - Open. The bench's mode_step_db held in the step's 10 to 14 dB
       window, shown to fail once with gain_low held.
     - None yet.
   * - R52
     - Stale figures: 1.437 V and 13.4 dB in G2 and a failure note (signed
       off 1.419 V and 13.48 dB), the datasheet's pin table without
       gain_low, and lna_step's comment on a 4.7 nH Lg (built 4.5 nH).
     - stale
     - The datasheet's pin table is rewritten with gain_low. The others are
       open.
     - Reading.
   * - R53
     - The decoder's flow leaves 7 global minimum-density errors on its
       140 um die.
     - blocks a release
     - Closed. The platform's default fill cells with their decaps, the
       project's own PDN script (Metal1 followpins, TopMetal1 straps, no
       ring), the kit's filler with its TopMetal fill after the flow's
       own TopMetal fill is removed, the fill frame outside the die, and
       TopMetal density counted as density. The smallest die that closes
       is 85 um (80 um misses); the LVS netlist comes from write_cdl
       with the physical cells.
     - flow at typical: 0 violations, slack 4.19 and 4.11 ns (bash
       .ci/run on 9fe19d7); signoff/ip.toml LVS of lna_ip with the
       decoder's cells.
   * - W1
     - The decoder's density decaps inside lna_core would put several
       hundred MOS devices into every row's extracted netlist (a 3 ns tone
       run went from 18.7 s to 147 s).
     - blocks CI
     - Closed. The decoder stays a block of its own, placed with
       lna_core in lna_ip, which signoff/ip.toml checks (DRC, LVS with
       the physical cells, LEF, one S21 row); the rows keep simulating
       lna_core with the decoder's gates.
     - signoff/ip.toml, SIGNOFF PASS; the CI time in the README.
   * - W2
     - An input limit set where 1.45 V is reached, with a row at that same
       level, holds no margin, and a level derived in each run cannot
       fail.
     - risks a release
     - Open. One fixed level a gain, where the worst corner with the input
       1 dB and 10 degrees out of balance reaches 1.45 V, less 1 dB, typed
       into the rows.
     - None yet.
   * - W3
     - The differential current returns across the IP through the supply
       straps, whose inductance no bench sees: 100 pH a side takes S12 at
       k = 0.6 from -29.8 to -26.5 dB.
     - risks s12
     - Partly closed. Each side's winding ends sit side by side with
       their taps, and lna_coils gives every lead the length of the
       coils' placement (doc/coil_placement.py) at 1 pH/um and 0.1
       fF/um, and the on-chip src and rf_out runs their inductance, with
       Lg and Ld retuned for them. The taps are not joined at the axis:
       they are 171 um apart and joined only through the supply straps,
       so the datasheet makes a bypass from vdd to vss at each side's
       taps a condition of the S12 rows. With the join counted into the
       returns instead, S12 with k at 0.6 read -24.7 dB
       (doc/datasheet.rst, Coil placement). Open: the taps joined at the
       axis in the layout.
     - sparams at every corner with the leads (s12_k_low -26.9 dB at
       typical on c718a34).
   * - W4
     - With the routed decoder inside the extracted core, the planted fault
       bypass_gate_swap would no longer reach the simulated netlist.
     - voids a planted fault
     - Settled by W1: the rows keep simulating the decoder's gates.
     - bypass_gate_swap at every corner.
   * - W5
     - Two 60 um shunt switches to vss raise the high-gain NF from 2.442 to
       2.463 dB, over the pad's 0.4 dB budget.
     - budget
     - Closed. The legs trimmed to 8.9 ohm behind the source so that 50
       um switches serve; NF 2.435 dB against 2.442 dB before the
       shunts.
     - noise at typical (doc/sizing.rst, Gain step).
   * - S2
     - Datasheet gave a powered-down current read while vbias charged and
       a performance table from before the leads; README left lna_top's
       decoder netlist unnamed.
     - misleads integrators
     - Rows withdrawn, table from the 9fe19d7 run, netlist named.
     - Documents only.
