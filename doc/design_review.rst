Design review
=============

Each row is a finding of the design review of the architecture (R1 to R10), of its review after the
first cut (R11 to R16), of the review of the built specification (R17 to R30) or of the review of the
datasheet's revision (R31 to R34, D4 and D5): the failing case, how severe it was, the fix, and the test or run that shows
the fix holding, with its result. Run S1 is `.ci/run` on a fresh clone of commit 1a1e6c3 (first cut,
schematic). Run S6 is `.ci/run` on a fresh clone of commit a690a05 (extracted ``hd_core``, every
other block schematic); runs C1 (``make crossings``), S7 (``make stack``), S8 (``make trapcap``) and V1
(``make vcas-shift``) are on the same commit as S6. Run S13 is `.ci/run` on a fresh clone of commit
ccee39e, with the shorter drive grid and the model. Run S20 is `.ci/run` on a fresh clone of commit
2509a43 (the output trap, the eight-finger replica, the phase budget); run T1 is ``make trapcap`` on
that commit, K1 ``make stack`` (schematic) and K2 a 20 us run of the ``stress`` deck's RANGE=0 state
at slow_cold and typ (a study deck, not kept). Run S22 is `.ci/run` on a fresh clone of commit 02174cb,
with all three transistor blocks drawn and every whole-driver bench on their extractions (the
``model`` bench's sweeps on the core's alone). Run S25 is `.ci/run` on a fresh clone of commit b3d99f2, with the model
fitted at each point's own operating point and every block extracted in its sweeps; every row value
but the model row's equals S22's. Run M4 is ``make model`` on commit bf54d43. Run S27 is `.ci/run`
on a fresh clone of commit 84626e2 (the noise, intercept and EVM benches, the R34 device, CI's fresh
environment); runs P1 (``make typ``), E1 (``make evm-memory``) and M5 (``make model``) are on the same
commit. Run S29 is `.ci/run` on a fresh clone of commit 53dd616, with the output detector drawn,
extracted and on the driver's output; runs X1 to X5 are the detector's design runs, named in the
design notes. Run S31 is `.ci/run` on a fresh clone of commit b01620e, with substrate tie strips in
the detector's layout and its typical law refitted.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 25 35

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and result
   * - R1
     - trap reactance left out of the tuning: the feed coil resonates near 1.9 GHz, gain about 4 dB low
     - binding row
     - trap 2.0 nH + 0.53 pF, feed coil from the real drain capacitance; its check on the gain peak
       was replaced by R15
     - S1: peak 2.45 GHz at typ, 2.34 to 2.35 GHz at the slow corners (MIM 10% high at wcs), so the
       peak check can't hold; the band's gain is checked instead (R15)
   * - R2
     - self-biased input stage: gm and input match drift over corners
     - binding rows
     - input cs current-biased from the constant-gm reference, rf dc-blocked
     - S6 ``sparam``: RANGE=hi gain 16.37 to 18.17 dB over corners, within 1.4 dB of typical (plan: 3 dB); S11 -11.49 dB worst (limit -9 dB): met
   * - R3
     - input stage can't swing what the output gates need at P1dB
     - binding row
     - input stage at 6.9 mA a side with its drain at 0.5 V at 1.08 V
     - S6 ``sweep`` prints ``swing_input_v`` and ``swing_gate_v`` at P1dB: input stage 0.26 to 0.42 V,
       gate 0.24 to 0.40 V peak; op1db_hi at slow_cold +9.71 dBm. Open in part: the plan's gate swing
       of at most 0.25 V holds only at slow_hot (the output stage's large-signal gain is about 3);
       P1dB holds
   * - R4
     - section 4.1 gate-capacitance AM-PM under-budgeted
     - stretch row
     - vov about 0.2 V at idle, source impedance about 35 ohm
     - hand calculation in the design notes beside the ``sweep`` AM-PM: the term is 0.17 to 0.41 deg
       (S1 figures); S6 AM-PM 0.13 to 0.76 deg (hi), 0.47 to 2.47 deg (lo)
   * - R5
     - the node near triode is x inside the cascode, beyond the trap's reach
     - binding rows
     - wide cascode, then the stack and a 0.25 V raise of x in RANGE=hi; trap shown against a
       capacitor
     - the raise keeps x above the cs's knee: S6 OP1dB at slow_hot +7.21 dBm
       (limit +5 dBm). S7, on the schematic: x - vdsat at 4x idle 0.18 to 0.31 V over corners (plan:
       at least 0.1 V at the P1dB peak, about 3.6x): met. S8 at slow_cold, RANGE=hi, extracted core:
       HD2 -36.6 dBc with the traps and -26.9 dBc with capacitors in their place, AM-PM 0.76 and
       0.60 deg: the trap sets HD2, not the AM-PM
   * - R6
     - drive steps shorter than the gate-bias constant
     - measurement
     - the extractor's settling check; the drive grid sized to it, with 0.5 dB steps held 36 ns
       around every corner's P1dB
     - extractor tests (an unsettled step fails, with and without a step node): met. Open in part:
       the gate bias's time constant is about 21 ns at RANGE=hi and 12.5 ns at RANGE=lo (fitted to
       the typical sweep's step responses while sizing the grid), not 10 ns or less, so no step is
       held five time constants; every sweep of run S13 passed the settling check, and the grid
       keeps the 40 ns grid's typical figures within 0.03 dB and 0.02 deg (design notes). Six more
       attempts on the bias loops left the constant at 20 to 27 ns (design notes, with R23)
   * - R7
     - AM-PM read at step points, sweep starting too high
     - measurement
     - interpolation at both window ends, a start above -20 dBm fails; fine steps near P1dB
     - extractor tests: met. Open in part: the 29-step drive grid, sized for ``make typ``, has 4 dB
       steps up to -12 dBm available, then 1.5 and 1 dB steps, and 0.5 dB steps from -8 to -3.5
       dBm, which start from 0.3 dB above (slow_hot) to 4.2 dB below (fast_cold, RANGE=hi) each
       corner's input P1dB of run S13, not 12 dB below it; at typical its figures are within
       0.022 dB and 0.015 deg of the 65-step grid's (design notes)
   * - R8
     - hv stress: cascode gates parked at vss; RF peaks near BVdss under overdrive
     - reliability
     - cascodes never at vss; the stack of two hv devices a side (design notes, three attempts)
     - S6 ``sweep``: at 6.1 to 7.0 dB past each corner's P1dB the hv peak is 2.94 V at most (fast_cold,
       RANGE=hi) and the lv peak 1.24 V (rules 4.5 V and 1.65 V), 2.98 V over the whole sweep to
       +8 dBm (rule 5.0 V); ``stress``: static within ratings (R13): met
   * - R9
     - a dead reference looks settled; EN drive at 1.08 V
     - binding row
     - ``startup`` checks the operating state and EN=0 leakage; hv level shifter
     - S6 ``startup`` at slow_cold 0.48 us with the operating state checked; the planted ``no_startup``
       fault fails the row: caught. S22, with the bias block drawn: 0.74 us at slow_cold; the fault
       now takes the start-up device out of the layout too, and its build redraws and extracts the
       block: caught
   * - R10
     - start-up slowed by charging the decoupling
     - binding row
     - pre-charged vcas, 40 ns filter
     - S6 ``startup``: 0.37 to 0.48 us (plan 0.7 us, limit 1 us): met; S22 (eight-finger replica,
       extracted bias block): 0.51 to 0.74 us: met
   * - R11
     - a raised vcas lifts the output cs's vds while a diode replica stays at its gate voltage:
       replica tracking fails
     - binding row
     - the replica cs's drain sits a resistor's drop above its gate and vcas is taken from the
       replica, so both cs run at the same vds
     - S6, ``signoff/hd_core.toml``, ``core_idle`` on the extracted core: -0.06% to +0.62% over
       corners (limit +-5%); V1, the cascode bias moved 0.15 V either way against the replica's:
       -4.10% to +4.42%: met
   * - R12
     - RANGE=0: the off segment's x node over the lv rating
     - reliability
     - the raise is steered off in RANGE=0; every probed inner net labelled on metal
     - S6 ``stress`` at RANGE=0 and EN=0 on the extracted core: lv static 1.34 V at most (rule 1.5 V): met
   * - R13
     - static stress printed for core devices only
     - reliability
     - a kept ``stress`` bench over every device of the whole driver
     - S6 ``stress``, every corner: hv 2.63 V (Vds) and 3.08 V (gate), lv 1.34 V (rules 3.3 V, 1.5 V):
       met; it found the level shifter's 3.6 V gates, mended (design notes). S22 on the three
       extracted blocks: hv 2.64 V (Vds) and 3.10 V (gate), lv 1.34 V: met
   * - R14
     - one replica finger: 5% sigma of idle current
     - binding row margin
     - replica of four fingers (1/5 of a segment)
     - S6 ``idle``, 20 mismatch samples: every sample within -6.2% and +5.7% of the mean (rule 10%):
       met; sigma/mean 3.56%, over the 3.3% of the project's row, which gates again and is met by an
       eight-finger replica since (R22)
   * - R15
     - the gain peak can't stay in band at the slow corners
     - binding row
     - check the band's least gain instead
     - S6 ``sparam`` ``gain_band_hi_db``: 16.17 dB at worst, slow_hot (rule 12 dB): met
   * - R16
     - the specification's command line fails on a raw file with no step node
     - usability
     - steps found from the input's envelope
     - extractor tests: the same figures with and without a step node; a single-level drive and too
       short steps fail: met
   * - R17
     - RANGE=lo has ten times RANGE=hi's AM-PM: segment A's x node idles lower and the off segment
       leaves the cascodes at half current
     - stretch row
     - the budget confirms the cascodes: at slow_cold x to y is +2.03 deg in RANGE=lo against +0.86 in
       RANGE=hi, y to the drain +2.46 against +1.89 (S20; +1.89 against +0.75 and +2.37 against
       +1.80 in S22); the plan's steered segment B was built and
       drawn, and not adopted (design notes)
     - S20 ``sweep`` budget at every corner and range; the steered circuit on the extracted core
       while designing: 2.24 deg at slow_cold with 24-finger upper cascodes, with the model's error
       at 1.002 deg (row 1 deg). Open: ``ampm_lo_stretch`` missed, 2.18 deg at slow_cold (S22),
       in ``signoff/pending``
   * - R18
     - the off segment's x node is read while it still creeps
     - reliability
     - the ``stress`` bench fails a state whose nodes still move over its last 0.2 us by more than
       10 mV; ``range_toggle`` shows the bias settling after each RANGE edge; segment B stays off in
       RANGE=lo (R17), so its x node is still held by leakage
     - S22 ``stress`` at every corner: 1.34 V lv static at worst (rule 1.5 V); S22 ``range_toggle``:
       0.29 us at worst (project rows, 1 us). Open in part: K2 at slow_cold, RANGE=0: the off x node
       reads 1.200 V at 2 us and still rises about 16 mV a doubling of time, 1.253 V at 20 us
       (``signoff/pending``)
   * - R19
     - the model's fit points are the typical RANGE=hi idle at every corner
     - model row
     - the ``model`` bench reads the whole driver's operating point at the corner and range and fits
       about it, with every block extracted in its sweeps; it also prints ``ampm_err_window_deg``,
       the model's phase change against the transistors' over their own window
     - S25 ``model`` at every corner and range: ``ampm_err_deg`` 0.72 deg at worst (row 1 deg),
       ``ampm_err_window_deg`` 0.83 deg at worst (fast_cold, hi): met
   * - R20
     - the upper drains' voltage to the substrate is printed nowhere
     - reliability
     - the sweep prints each drain's peak to vss 6 dB past P1dB and over the whole sweep; project rows
       against the kit's documented junction breakdown (12 V typical, no rating documented)
     - S22 ``sweep``: 6.18 V at worst; the missing rating is listed in ``signoff/pending``
   * - R21
     - the four-mechanism split does not add up
     - datasheet
     - a phase budget along the signal path in the sweep, terms summing exactly to the signed AM-PM
     - extractor tests: the identity on typed-in phasors, a known answer that catches a doubled or
       inverted term; S25 prints the budget at every corner and range. M4 (typ and slow_cold, both
       ranges): the model's error, the mechanisms switched off cumulatively, the partition, the
       junctions and the rest by stage add up to the transistors' AM-PM in each case; the 16 subsets
       at slow_cold RANGE=lo give every order (gate capacitance -0.42 to -0.24 deg, drain-gate
       feedback +0.38 to +0.58 deg over the orders); records tests check that the parts add up
   * - R22
     - the core current's spread row was eased after it failed
     - project row
     - ``core_idle_sigma`` (sigma/mean at most 3.3%) gates again; the replica grows to eight fingers
     - S20 ``idle``, 20 samples: 2.33%; S22, with the bias block extracted: 2.64%: met
   * - R23
     - the settling check compares windows 1.6 ns apart against a 21 ns bias constant
     - measurement
     - the extractor's ``--settle-gap``; a test with a slow exponential step fails with a 10 ns gap
     - extractor tests: met. Open with R6: the constant stays at 20 to 27 ns after six attempts
       (design notes), so the sweep still compares adjacent windows
   * - R24
     - fit failures are printed, never judged
     - model row
     - a fit that does not converge or passes its stated bound (8% current, 6% gate charge, 6.5%
       junction, 12% delay) fails the bench
     - fit tests: optimisers stopped before converging and shapes the law can't follow fail, the
       worst fits of the eight points pass; S25 ``model``: every fit within its bound (5.96, 4.03,
       4.69 and 8.92% at worst): met
   * - R25
     - without a step node the record's tail becomes a step of its own
     - measurement
     - the tail after the last level is no step; every message names what was read
     - extractor test on an outside-shaped sweep (15-cycle steps, sharp edges, no step node, a record
       running past its last level) with typed-in figures: met
   * - R26
     - HD2 misses -40 dBc at slow_cold, slow_hot (RANGE=lo) and fast_cold (RANGE=hi)
     - stretch row
     - the drain traps stay; a second 2f0 trap at the output shorts the common-mode 2f0 that the
       lattice passes, and the feed coils go to 3.3 nH (three attempts, design notes)
     - S22 ``sweep``: HD2 -46.9 dBc at worst; ``make trapcap`` run T1: HD2 -47.4 dBc with the drain traps and -40.1 dBc with capacitors in their place (slow_cold, RANGE=hi)
   * - R27
     - plots said to come from one run were written by others
     - datasheet
     - ``make plots RUN=NAME`` writes the run's name into every plot from that run's folders
     - the datasheet's plots from run S31 and the split's from run M5, each titled with its run;
       the titles say that every block with transistors is extracted
   * - R28
     - a series switch in B's coupling path moves with drive and loads the input stage
     - design
     - no switch in the RF path; the steered-cascode circuit that would have replaced B's gate switch
       was not adopted (R17), so B's gate stays switched behind its feed, as before
     - S22 ``sparam``: S11 -11.33 dB at worst over both ranges, step 6.32 to 6.37 dB
   * - R29
     - the budget must read node voltages, with A and B apart, at P1dB - 3 dB and at the step of peak
       drift
     - measurement
     - the extractor's ``--stage`` with branches; figures at both points
     - S22 and S25 ``sweep``, every corner and range; S25 ``model`` prints the model's terms
       beside the transistors' (largest stage difference 0.92 deg, slow_cold RANGE=lo); M4 holds
       each stage to 0.25 deg and misses it in six stages, listed in ``signoff/pending``
   * - R30
     - a lower-impedance drain trap costs output power
     - stretch row
     - the drain traps keep 2.0 nH; the second trap sits at the output instead
     - S20 ``sweep``: OP1dB at slow_hot 7.12 dBm against 7.15 dBm in S17 (limit +5 dBm), 7.01 dBm in
       S22 with all blocks extracted; a 1.0 nH
       drain trap would have cost 1.2 dB of it (attempts in the design notes)
   * - R31
     - on a machine without matplotlib, pytest stopped at collection, since ``tests/test_records.py``
       imports ``haydrive.plots``; CI never installed it
     - CI
     - ``requirements.txt`` names every package the project imports; ``.ci/run`` installs it into a
       fresh virtual environment, first on PATH for the benches' post commands and command benches;
       the README's Needs list names the file
     - S27: ``.ci/run`` on a fresh clone with an empty HOME built its environment from the file
       alone; pytest collected and passed 382 tests, and the four configurations ended SIGNOFF PASS
   * - R32
     - CI's summed bench time about 9,500 core-seconds, the planted model fault rerunning the whole
       model bench at eight points
     - CI
     - the fault is aimed at the ``model_cv`` bench (the fit alone, and the compiled model's gate C-V
       against the extracted core's, row ``model_gate_cv``), the model row and bench kept; the C-V
       deck drops each AC run's plot (77 s to 2.7 s a fit, the same data); ``.ci/run`` prints its
       wall time and the benches' summed core-seconds (``haydrive.benchtime``)
     - S27: 934 s of wall time on 8 cores and 5,920 core-seconds over the benches (aims 20 min and
       6,000); the model fault caught by ``model_gate_cv`` (26.4 to 27.7% against 6%) in 72
       core-seconds; every row value that S25 also had is shown unchanged to its printed digits but
       those the R34 device moved (design notes). The model bench's transistor sweep still repeats
       the sweep bench's up to -3.5 dBm (1,148 core-seconds), listed in ``signoff/pending``
   * - R33
     - ``make typ`` printed segment B's branch terms in RANGE=lo, where B carries no signal
     - measurement
     - ``haydrive/table.py`` prints B's branch only in RANGE=hi
     - ``tests/test_table.py`` (B's terms absent in RANGE=lo, present in RANGE=hi); run P1, ``make
       typ`` on commit 84626e2, prints ``-`` for gate_b, x_b and y_b in RANGE=lo
   * - R34
     - at EN=0 ``ibi`` was driven by nothing, and the EN=0 current (11.7 uA at typ) was read before it
       settled
     - design
     - an lv nmos (1 um / 0.13 um) pulls ``ibi`` to vss at EN=0, drawn in ``layout/hd_bias.py``; the
       ``startup`` bench fails an EN=0 current that moves more than 1% + 10 nA between 0.5 and 0.95 us
     - S27 ``startup``: the EN=0 current settled at every corner (5.52, 4.41, 4.28 and 7.06 uA at
       typ, slow_hot, slow_cold and fast_cold, within 0.5 nA between 0.5 and 0.95 us), against 11.7 uA
       at typ before; start-up 0.74 us at worst; the bias block's DRC and LVS pass; the moved rows
       are in the design notes
   * - D4
     - a multitone divided by one complex gain books the driver's group delay as memory; a 64-point
       frame at 20 Msps folds third-order regrowth onto the data tones
     - measurement
     - each tone divided by the small-signal gain at its own frequency, from a tone set 20 dB lower in
       the same run, the delay printed; the OFDM frame oversampled four times before the gain table
     - ``tests/test_multitone.py`` (a pure delay of either sign and a gain slope read no memory; a
       known cubic reads as computed, twice the cubic 6 dB worse) and ``tests/test_evm.py`` (a known
       AM-PM law and AM-AM law against a direct computation); run E1: group delay 0.51 ns in both
       ranges, the tone EVM on transistors -39.38 dB (RANGE=hi) and -41.41 dB (RANGE=lo) against
       -42.75 and -42.57 dB through the memoryless table
   * - D5
     - ngspice takes the source resistors' noise at the corner's temperature, while noise figure is
       defined with the source at 290 K
     - measurement
     - the source resistors and the load ``noisy=0``, the noise figure 1 + the input-referred density
       over 4kT0 x 100 ohm with T0 = 290 K
     - ``tests/test_noise.py`` (a noiseless gain reads 0 dB, a matched attenuator its loss, a hot one
       against a source at T0); S27 ``noise``: at 2.44 GHz, RANGE=hi, 4.01 dB at typ, 4.70 dB at slow_hot
       and 3.78 dB at slow_cold, following the devices' temperature with the source held at 290 K
   * - D1
     - a weak-inversion follower slews at I_b/C, so a 40 MHz pole follows only about 26 mV of
       envelope at the top of the range, and one pole leaves 22% carrier ripple at -15 dBm
     - function
     - the follower's own capacitor at 0.19 pF (0.38 pF held the top to 39 MHz at slow_hot); a
       two-section rppd and cap_cmim low-pass to det and to detref
     - run X2 (``signoff sim`` of the ``detect`` bench at slow_hot on commit 9d45e91's extracted
       block): 47.4 MHz at +10 dBm and 50.9 MHz at -15 dBm, ripple 0.014%; run X1 (the four corners,
       extracted, before the couplings were folded): 46.4 to 66.1 MHz at the top, 51.0 to 93.0 MHz at
       the bottom, ripple 0.009 to 0.038%; run S29 (``.ci/run`` on a fresh clone of 53dd616, the
       driver's ``detect`` bench at the four corners): 47.4 to 66.5 MHz at the top, 50.9 to 92.8 MHz
       at the bottom, ripple 0.014 to 0.051%; run S31 (the same on commit b01620e, with the
       detector's tie strips): 46.5 to 67.3 MHz at the top, 50.8 to 92.5 MHz at the bottom, ripple
       0.014 to 0.050%
   * - D2
     - a passive tap gives about 0.5 mV at -15 dBm against a pair offset of about 1 mV, and the corners
       carry no mismatch
     - function
     - a gain stage (common source with tail and cascode) ahead of follower a, follower b on a divider
       for the top; the range read over 20 mismatch samples, each on its own law fitted in power
     - run X3 (``signoff sim`` of ``signoff/hd_detect.toml`` with 20 samples, extracted, before the
       couplings were folded), re-read with the committed fit: 33 to 34 dB in every sample, the whole
       bench from -20 to +14 dBm in 19 of them; run S29, the range row of ``signoff/hd_detect.toml``:
       33 to 34 dB over the 20 samples (least at sample 5), and 34 dB at each corner in the driver;
       run S31, the same row: 33 to 34 dB (least at sample 14), and 34 dB at each corner
   * - D3
     - a detector read on the sweep's 8 ns steps reads low at the bottom of its range
     - measurement
     - the law read on the ``detect`` bench's own 40 ns steps, each step's last two windows 10 ns
       apart held within 0.05 dB; the driver's sweep read through the typical law only on its steps
       held 35 ns or more
     - ``tests/test_detect.py`` (an exponential creep on one step fails, a small one passes); runs X1,
       X2, S29 and S31 passed the check at every step
