# Design notes: failures met on the way, their causes and fixes

Each note: what failed, why, what fixed it (or why it stands). Figures are from the schematic with
estimated wire loads, from the runs named: run S1 is `.ci/run` on a fresh clone of commit 1a1e6c3
(2026-12-21), as in the README; "block bench" means a short bench of one block with stand-ins for its
neighbours, run while designing that block and not kept in the project.

## Input stage: gain to the segment gates short of the budget
- Failed: the budget asks about 4 (12 dB) from the input-stage input to each segment gate; the first
  cut of `hd_input` gives 2.6 to 3.0 (8.3 to 9.4 dB) over the four corners (block bench with four
  stand-in segments as its load, schematic).
- Why: with the input matched the drain gain is 1 - RF/Rin, and reaching 4 at Rin = 50 ohm needs
  gm*|Z_drain| of about 6.5. The drain floor (0.45 V at vdd = 1.08 V, res wcs) caps I*RL near 0.55 V,
  so RL stays at 82 ohm, and the CS's own output conductance (gm/gds about 19) and about 0.3 pF of
  segment gates load the drain further. gm*RL does not depend on the current, so more current does
  not help; sweeps of W, L, RL, RF and Cin found at most 2.9 with S11 at -10 dB or better.
- Standing: the whole driver still has 3.4 dB of margin on gain_hi at its worst corner (15.39 dB at
  slow_cold against 12 dB, run S1), so the first cut keeps the plan's topology. The lever, measured in the block bench only and not adopted: a 15 nH coil with
  30 ohm from drain to vdd beside RL = 180 ohm (gain 4.2 to 4.8), at the cost of a coil in the input
  stage and a 1.77 V drain peak at fast_cold under overdrive, over the 1.65 V lv stress rule.

## Input stage: mu below 1 above 8 GHz
- Failed: the input stage with its load had mu of 0.92 to 0.93 from 8 to 40 GHz (block bench).
- Why: above 8 GHz the CS still has gain and RF feeds it back with little loss in the gate loop.
- Fix: 10 ohm of rppd in series with each CS gate; mu is then at least 1.03 from 1 MHz to 40 GHz, for
  0.05 of gain.

## Input stage: slow bias settling after enable
- Failed: with a 3 kohm gate feed and a 4 pF DC block in RF, the CS drains took 0.6 to 0.8 us to settle
  after `ibi` arrived (block bench). Through the 2 pF couplings such a slow drain ramp pulls the
  output-stage gates off their bias: in a whole-driver run with a stand-in input stage of the same
  kind (10 kohm feed, 4 pF DC block), the output current settled 1.1 us after EN at typical.
- Why: the RF DC block charges through the gate feed with the stage's low-frequency gain behind it
  (Miller), so the gate's time constant is the feed resistance times about (1 + gm*RL) times Cf; a
  drain ramp dV/dt shifts each coupled gate by Rfeed*Cc*dV/dt.
- Fix: gate feed 1 kohm and Cf 3 pF (22 ohm at f0 beside RF = 280 ohm). The drains settle in 0.28 to
  0.40 us (block bench), and the whole driver's start-up is 0.31 to 0.62 us over the corners (run S1).

## Bias: every hv path cascoded for EN=0 at 3.6 V
- Failed (in the block's first sizing): with EN=0 at vddhv = 3.6 V, single hv devices from vddhv to a
  node at vss would hold more than 3.3 V of Vds.
- Fix: a 5 uA rppd string gives 0.45 and 0.25 of vddhv as cascode gate biases; every path from vddhv to
  vss in `hd_bias` is cascoded on them. Peak static Vds at EN=0 is 2.44 V on an hv device and 1.32 V on
  an lv one (block bench, four corners); in the whole driver the core's cascode holds 2.41 V at
  fast_cold (`startup` bench, run S1).

## Output tuning: gain peak below the band at the slow corners (finding R1)
- Failed: with 3.9 nH feed coils (sized from 1.07 pF of drain capacitance) the RANGE=hi gain peaked
  at 2.41 GHz at typical and at 2.30 GHz at both slow corners (`sparam`, `peak_ghz_hi`, before run S1).
  With 3.7 nH (1.15 pF: the lattice's own share counted) it peaks at 2.45 GHz at typical, 2.34 GHz at
  slow_hot, 2.35 GHz at slow_cold and 2.58 GHz at fast_cold (run S1).
- Why: every capacitance that the feed coils and the lattice resonate is mostly cap_cmim (the trap's
  0.71 pF, the lattice's 0.53 pF, the DC blocks), and the kit's cap_wcs is 1.1 times the typical MIM
  capacitance: about -5% in every resonance, -0.12 GHz at 2.44 GHz. The response is broad (Q = 10 coils
  and the 300-ohm load), so the gain in band holds (15.39 dB at slow_cold), but the peak moves.
- Standing: open in the review table. A peak inside 2.40-2.50 GHz at typical and both slow corners
  needs a typical peak above 2.51 GHz and below 2.50 GHz at once with this share of MIM; it needs less
  MIM in the resonance (device and metal capacitance) or a trim, which the specification excludes.

## HD2 stretch row missed at slow_cold (and slow_hot, RANGE=lo)
- Failed: HD2 at P1dB - 3 dB is -36.7 dBc (hi) and -36.4 dBc (lo) at slow_cold, against the -40 dBc
  stretch row; -45.5 / -45.0 dBc at typ (run S1).
- Why: the trap's 0.53 pF is a MIM too, so at cap_wcs its resonance falls from 4.88 to about 4.65 GHz
  and it no longer shorts 2f0 as well; S3 shows how much the trap does: with a capacitor in its place
  HD2 at slow_cold is worse still (review table, R5).
- Standing: a stretch row, printed and gating nothing.

## hv stress at fast_cold under 6 dB overdrive (finding R8)
- Failed: the project's own stress rule allows 4.5 V of RF peak Vds on an hv device; at fast_cold
  (vddhv = 3.6 V), driven to 7.7 dB past P1dB, a cascode sees 5.11 V (run S1, `vds_hv_peak_v`), below
  BVdss min (5.3 V) but above the rule. Typical reaches 4.28 V; the slow corners 3.72 V at most.
- Why: the inductor-fed drain swings about vddhv above and below itself, so under overdrive it peaks
  near 2 vddhv less the knee, while the inner node x stays near 0.65 V.
- Standing: open. The plan's lever is a second stacked hv cascode (a second cascode bias from
  hd_bias); it changes the drawn core, so it comes with the layout.

## Section 4.1 estimate beside the measured AM-PM (finding R4)
A closed-form evaluation, with the numbers listed (no simulation of its own), of eq. 4.11 of "Identifying Mechanisms of AM-PM Distortion in Large Signal Amplifiers" (section 4.1),
with the step C-V of its Fig. 4.3: phi(Vs) = atan(Rs w0 (Cmin + (Cmax - Cmin)/(2 pi) (alpha - sin(alpha/2)/2)))
for Vs > VB - Vt0, alpha = 2 arccos((Vt0 - VB)/Vs); phi = atan(Rs w0 Cmax) below.
- Cmin and Cmax of one segment (72 um / 0.13 um), from the gm/ID sweep's Cgg with overlaps (`make gmid`,
  typical): 91.5 fF at Vgs = 0.2 V and 119.5 fF at 0.65 V, so dC = 28 fF a segment (56 fF a side in
  RANGE=hi, 28 fF in RANGE=lo, where segment B sits off at vss and does not swing across threshold).
- VB - Vt0 (the segment's Vov at idle, operating point of the whole driver): 0.648 - 0.442 = 0.207 V at
  typ, 0.690 - 0.504 = 0.186 V at slow_cold.
- Vs, the gate swing at P1dB - 3 dB: S1's `swing_gate_v` at P1dB (0.344 V typ hi, 0.363 V typ lo,
  0.352 / 0.371 V slow_cold hi / lo) scaled by the 3.8 dB less drive (3 dB and the 0.8 dB less
  compression): 0.222 V typ hi, 0.234 V typ lo, 0.228 / 0.239 V slow_cold.
- Rs, the interstage source resistance: the input stage's output, RL || rds || (RF + 50)/(1 + gm 50)
  = 82 || 280 || 75 ohm, about 35 ohm.
- Result: the section 4.1 term over the AM-PM window is 0.25 deg (typ, hi), 0.17 deg (typ, lo),
  0.41 deg (slow_cold, hi), 0.23 deg (slow_cold, lo). Measured total AM-PM (S1): 0.30, 0.95, 1.12 and
  1.91 deg. So in RANGE=hi at typical the gate-capacitance term is most of it, as planned; in RANGE=lo,
  and at slow_cold, another mechanism dominates. The likeliest, not yet split out: the pole at the
  inner node x (the cascode's source, near the hv device's fT, 6 to 8 GHz), whose phase at 2.44 GHz
  moves with the cascode current (about -22 deg at idle and -16 deg at twice idle in a block bench of
  hd_core run while designing it, not kept in the project), and which RANGE=lo drives harder a
  segment. The model's four-mechanism split, when built,
  will say.
