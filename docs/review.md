# Review table: each design-review finding, the test or run that shows its fix, and its result

The findings (R1 to R10) are those of the architecture's design review. Runs: **S1** is `.ci/run` (its
`make test`, so `signoff run signoff/haydrive.toml`) on a fresh clone of commit 1a1e6c3, 2026-12-21;
**S2** is `make stack` on commit b395b3b (its cells and bench are unchanged in 1a1e6c3); **S3** is
`make trapcap` on commit 1a1e6c3. Every figure is from the schematic with estimated wire
loads. "Open" means the fix does not yet hold in full; the cause is given.

| id | finding (short) | test or run | result |
|---|---|---|---|
| R1 | trap reactance and coil losses: gain peak in band | S1, `sparam` prints `peak_ghz_hi` (RANGE=hi gain peak) | typ 2.45 GHz, in band; slow_hot 2.34 GHz and slow_cold 2.35 GHz, **open**: below 2.40 GHz (fast_cold 2.58 GHz). Cause: the resonating capacitance is mostly cap_cmim, 1.1x typical at wcs, so every resonance falls about 5%; the in-band gain holds (15.39 dB worst, slow_cold). See the design notes. |
| R2 | self-biased input stage fails over corners | S1, `sparam` at the four corners | gain_hi 16.95 dB typ, 15.39 to 17.69 dB over corners (within 1.6 dB of typ, limit 3 dB); S11 -12.58 dB typ, -11.75 dB worst (slow_hot), limit -10 dB: **met** |
| R3 | input stage swing and gate swing at P1dB | S1, `sweep` post prints `swing_input_v` (input-stage drain, side p) and `swing_gate_v` (segment A gate) at P1dB, both ranges; `op1db_hi` at slow_cold | input stage 0.28 to 0.45 V peak, gate 0.26 to 0.42 V peak over corners and ranges (typ, hi: 0.37 / 0.34 V); op1db_hi at slow_cold +9.94 dBm. **Open** in part: the plan's gate swing of at most 0.25 V at P1dB holds at no corner, since the output stage's large-signal gain is about 3.3, not 4.5; the input stage still carries it, and P1dB holds with 2.3 dB of margin (slow_hot). |
| R4 | gate-capacitance AM-PM budget | the section 4.1 closed-form estimate in the design notes, beside S1's `sweep` AM-PM at typ | section 4.1 term 0.25 deg (RANGE=hi) and 0.17 deg (RANGE=lo) at typ; measured AM-PM 0.30 and 0.95 deg. The term is small, as planned (Vov 0.21 V against a 0.22 V gate swing at P1dB - 3 dB); in RANGE=lo another mechanism dominates (see the notes). |
| R5 | the node near triode is x inside the cascode; the trap's effect | S2: DC sweep of one stack to 5x idle; S3: `trapcap` against `sweep` at slow_cold, RANGE=hi | x - Vdsat at 4x idle (above the P1dB peak of about 3.6x): 0.146 V typ, 0.126 V slow_hot, 0.260 V slow_cold, 0.142 V fast_cold (at least 0.1 V: **met**); at 5x 0.04 to 0.20 V. S3, slow_cold, RANGE=hi: with the traps HD2 -36.7 dBc, AM-PM 1.12 deg, gain 15.34 dB; with 0.71 pF capacitors in their place HD2 -25.8 dBc, AM-PM 1.10 deg, gain 15.81 dB. The trap takes 10.9 dB off HD2 and moves AM-PM by 0.01 deg, as the finding expects of a pseudo-differential stage whose outer drains are far above the knee; it costs 0.47 dB of gain (its Q = 10 coil). |
| R6 | drive steps shorter than the gate-bias constant | extractor test `test_unsettled_step_fails` (both signs, 0.03 dB or 0.08 deg fails, 0.01 dB or 0.03 deg passes) and the settling check in every S1 `sweep` run; step length 40 ns against Rfeed*(Cc+Cg) of about 6.4 ns | every S1 sweep passed the 0.02 dB / 0.05 deg settling check at every step (8 runs); the unsettled-step tests fail as they must: **met** |
| R7 | AM-PM read at step points; sweep starting too high | extractor tests `test_window_ends_between_steps`, `test_sweep_starting_above_minus_20_dbm_fails`, `test_fit_exact_on_uneven_points_with_or_without_weights` | all pass (pytest); S1 sweeps start at -44 dBm available, -26.3 dBm output at fast_cold (below -20 dBm by 6.3 dB): **met** |
| R8 | cascode gates at vss, hv stress | S1 `sweep` prints the peak Vds of every core device over the whole sweep, to +4 dBm available (7.7 dB past the input P1dB at fast_cold, more elsewhere: a reading at 6 dB of overdrive or more); S1 `startup` prints the EN=0 static Vds | EN=0 at fast_cold: hv 2.41 V, lv 1.19 V (within 3.3 / 1.5 V: met). RF peaks at fast_cold: lv 1.06 V core, 1.09 V input stage (rule 1.65 V; 1.25 V at most at any corner: met); hv **5.11 V, open**: above the 4.5 V rule (BVdss min 5.3 V); typ 4.28 V, slow corners 3.72 V at most. The lever is the plan's: a second stacked hv cascode. |
| R9 | a dead reference looks settled; EN drive at 1.08 V | S1 `startup` at slow_cold; S1's planted fault `no_startup` (the start-up device removed) | slow_cold 0.62 us with the final state checked as the operating state (8.29 mA in the core) and steady; the fault made `spec:startup` fail (S1 faults check passed): **met** |
| R10 | start-up from charging the decoupling | S1 `startup` at slow_cold, limit of the plan 0.7 us | 0.62 us (typ 0.42 us, fast_cold 0.31 us): **met** |
