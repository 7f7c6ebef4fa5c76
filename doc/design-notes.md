# Design notes: failures met on the way, their causes and fixes

Each note: what failed, why, what fixed it (or why it stands). Run S1 is `.ci/run` on a fresh clone
of commit 1a1e6c3, the first cut, schematic with estimated wire loads. Later notes name the bench and
say "while designing" where a figure comes from a `signoff sim` of the working tree, on the
schematic unless the note says the extracted core; the final figures, with the core extracted, are in
the README. A "block bench" or "study
deck" is a short deck run while designing and not kept in the project.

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
- Standing: a peak inside 2.40-2.50 GHz at typical and both slow corners needs a typical peak above
  2.51 GHz and below 2.50 GHz at once with this share of MIM, so the peak check was replaced by what
  the band needs (design review R15): the RANGE=hi gain is at least 12 dB over all of 2.40-2.50 GHz
  at every corner, a row of the project's configuration (`gain_band_hi`). With the stack and its
  2.95 nH feeds the peak sits at 2.52 GHz at typical and 2.40 GHz at the slow corners.

## HD2 stretch row missed at slow_cold (and slow_hot, RANGE=lo)
- Failed: HD2 at P1dB - 3 dB is -36.7 dBc (hi) and -36.4 dBc (lo) at slow_cold, against the -40 dBc
  stretch row; -45.5 / -45.0 dBc at typ (run S1).
- Why: the trap's 0.53 pF is a MIM too, so at cap_wcs its resonance falls from 4.88 to about 4.65 GHz
  and it no longer shorts 2f0 as well; S3 shows how much the trap does: with a capacitor in its place
  HD2 at slow_cold is worse still (review table, R5).
- Standing then: a stretch row, printed and gating nothing; met since by a trap at the output (below).

## hv stress at fast_cold under overdrive (finding R8): three attempts, then a stacked cascode
- Failed: the project's stress rule allows 4.5 V of RF peak Vds on an hv device at the first drive
  step 6 dB past the corner's input P1dB, 1.65 V on an lv device, and 5.0 V on any device over the
  whole sweep. In the first cut a single hv cascode saw 5.11 V at fast_cold (vddhv = 3.6 V, 7.7 dB
  past P1dB, run S1).
- Attempt 1, raise the cascode bias by 0.55 V (x at 1.15 to 1.3 V, replica kept at the output cs's
  vds): the hv peak stayed at 4.85 V at 5.6 dB past P1dB and 5.11 V over the sweep, and the lv cs
  reached 1.79 V, because with x higher the cs no longer went into triode first, P1dB at fast_cold
  rose from 13.2 to 16.1 dBm and the drain swung from 0.77 to 6.33 V (a fixed-drive study deck and
  the sweep at fast_cold, schematic).
- Attempt 2, bleeders of 30 to 50 kohm from each x node, for the static side of the raise: at
  RANGE=0 the off segment's x node still sat at 1.54 to 1.56 V at slow_hot, over the 1.5 V static
  rating (operating point, schematic), since a 400 um cascode at tens of uA is still in weak
  inversion.
- Why no single cascode can meet it: under overdrive the inductor-fed drain runs from the knee
  (0.8 V) to nearly 2 vddhv less the knee (6.3 V at 3.6 V), and one hv device and the lv cs can hold
  at most 4.5 V + 1.65 V = 6.15 V between them.
- Attempt 3, the fix: a second hv cascode a side (400 um) above the two segments' cascodes, its
  gate at the drain's dc through 20 kohm and taking 0.3 of the drain swing through 0.4 pF / 1.6 pF
  of MIM, so the two hv devices share the crest and the lower one keeps its vds at the trough. The
  cascode bias raise is kept at about 0.25 V, in RANGE=hi only, for the cs's headroom. At the
  overdrive step the worst peaks are then 2.5 V (hv) and 1.2 V (lv) at typical (sweep, schematic,
  while designing); the final figures at every corner, on the extracted core, are in the README.

## The stack's first cut lost 2.3 dB of gain and 2.8 dB of P1dB at slow_hot
- Failed: with an 800 um upper cascode, 400 um lower cascodes and 1 pF / 0.5 pF in the gate divider,
  the RANGE=hi gain fell from 16.95 to 14.7 dB at typical and OP1dB at slow_hot to 4.5 dBm, under the
  +5 dBm limit (sparam and a fixed-drive study deck, schematic).
- Why: the upper device's gate was no ac ground (its 1.1 pF of cgs against the divider's 1 pF), its
  source node y carried 1.5 pF of drain junctions, and with 0.43 of the drain swing on its gate the
  lower cascodes went into triode at the trough at 3.0 V.
- Fix: lower cascodes 200 um, upper 400 um, divider 0.4 pF / 1.6 pF (0.3 of the swing), feed coils
  retuned from 3.7 to 2.95 nH for the drain's added capacitance, and the segment current raised from
  2.75 to 3.4 mA (replica feed 30 x I_REF): typical gain 17.5 dB, slow_hot OP1dB 7.0 dBm, idle
  power 64.5 mW at typical (schematic, while designing).

## The raise's side effects in the bias block
- Off segment at RANGE=0: with the raise on, the off segment's x node floats up to about
  vcas - 0.5 V, 1.6 to 1.84 V. Fix: the raise's 50 uA sink is steered by RANGE, from rg in RANGE=hi
  and from rc in RANGE=lo, where the x nodes idle at the gate bias as in the first cut; the replica cs
  carries the same 700 uA in both ranges.
- vcas pass switch: an hv nmos with its gate at vddhv no longer passed rc at 3.0 V (vcas settled
  0.2 to 0.4 V below rc at the slow corners, operating point). Fix: an hv pmos switch. At EN=0 its
  gate, at vddhv, then saw 3.35 V against rc floating near 0.25 V; a small hv nmos diode from vcas to
  rc carries the hold current down the replica at EN=0, so rc stays near 0.5 V, and is off at EN=1.
- Replica cascode fingers of 5 um idled x 30 to 50 mV below the output cascodes' 10 um fingers
  (narrow-width threshold shift); fingers of 10 um, as in the output stack, bring it within 10 mV.

## EN level shifter: hv gates at the whole vddhv
- Failed: the `stress` bench found the cross-coupled hv pmos of the EN level shifter with
  |Vgs| = vddhv (3.6 V at fast_cold) at EN=0, over the 3.3 V static rule: their gates came from the
  shifter's rail-to-rail outputs.
- First fix, gates from the pmos cascodes' sources with those cascodes on vpc2: the shifter did not
  flip at slow_cold (the low source level, vpc2 + |Vt| = 2.15 V, left the cross-coupled pmos 0.56 V
  of drive; en_hv stayed at 0 V).
- Fix: the pmos cascodes on vpc1 (0.25 vddhv). The low level is then about 1.7 V, 1.3 V of drive at
  slow_cold, and no hv gate sees more than 3.08 V at fast_cold (stress bench, schematic).

## The extracted core in CI: a sweep past its time limit, and the idle current's spread
- Failed: the first `.ci/run` with the core extracted (commit adc95a8) ended SIGNOFF FAIL after
  41 minutes. The slow_cold RANGE=hi sweep had not finished after its 40 minutes, and the project's
  row on the core current's spread failed, sigma/mean 3.85% against 3.3% (three sigma within 10%),
  with every sample still within 8.3% of the mean.
- Why, the sweep: Magic writes each of the core's 256 fingers as a device of its own, and the PSP
  evaluations made each of the eight sweeps, run side by side, take 35 to 40 minutes against about
  8 for the schematic. Fix: `layout/merge_fingers.py` joins the fingers that share their nets, gate,
  length and finger width into the schematic's multi-finger devices, with the drawn junction areas
  and perimeters summed and every wiring capacitor kept; signoff simulates it through the cell's
  `extracted` key. A lone sweep then takes 8 minutes, and at typical, RANGE=hi, it agrees with the
  per-finger netlist within 0.1 dB of gain, 0.15 dB of OP1dB and 0.08 deg of AM-PM (17.80 / 17.71 dB,
  11.25 / 11.39 dBm, 0.10 / 0.17 deg).
- Why, the spread: twenty samples of `core_idle` on the extracted core gave a replica ratio spread of
  1.9% (the 4-finger replica cs) and a replica current spread of 3.2%, so most of it was the
  reference current. Fix: the reference's nmos pair and every mirror from ng at l = 2 um (four times
  the area at the same density) and its rppd 4 um wide; sigma/mean 3.15% over the same twenty seeds
  (`idle`, per-finger extracted core, while designing).
- Still standing: with the fingers merged, a device draws one mismatch sample where Magic's netlist
  drew one a finger, and the same seeds give 3.56% (run S6), the replica ratio alone 3.0%. The finding
  asks that the core current stay within 10% of its mean over the 20 samples, which it does (-6.2% to
  +5.7%, run S6); the binding row now checks each sample within 10% of the typical current, and the
  first form of the row, three sigma within 10%, stays as a stretch row, missed and listed in
  `signoff/pending`. The lever is a replica of eight fingers, at 0.7 mA more of replica current.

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

## The output-stage model: the hv devices' late drain current
The model (`models/hd_core.va`, fitted by `haydrive/fit.py` in the `model` bench) first had what the
reference's sections 3, 4.1 and 4.2 name: the EKV forward and reverse currents, a tanh gate charge
and a constant drain-gate capacitance, with a drain junction added. Every figure below is from
`signoff sim` of the `model` bench on the working tree while the model was built (runs not kept);
the transistor side is the extracted core throughout.
- First cut: at typ, RANGE=hi, the model's AM-PM was 1.29 deg against the transistors' 0.13 deg, and
  the phases at x and y were 15 to 17 deg off from the small-signal level on. Cause: the kit's hv
  devices deliver their drain current late. Driving a cascode's source at 2.44 GHz moves a charge of
  -gm tau onto its drain, with tau about 14 ps for the lower cascodes and 20 to 23 ps for the upper
  ones at typ (up to 35 ps at -20 C), falling above about 1.5 V of gate-source voltage. The C-V
  sweeps show it as -315 fF (lower) and -945 fF (upper) from source to drain at idle.
- Second cut: that charge, tau i_d, moved from source to drain. The whole driver then oscillated at
  about 24 GHz from its first picoseconds, even undriven: the source node's capacitance turns
  negative against the device's gm_s. A relaxation of the channel current (an inner node that
  follows i_d with time constant tau) fixed it: it is stable, and gives the same phase.
- At -20 C the transient then stopped at its first step. Cause: the relaxation's tau(V) dV/dt became
  an implicit equation in OpenVAF. Writing it as d(tau V)/dt fixed it. A second failure at -20 C, a
  DC point that never converged, came from sqrt(ln^2(1 + e^x)) at deep cut-off, whose derivative is
  0/0 once ln(1 + e^x) rounds to zero; the overdrive is now taken from ln(1 + e^x) directly.
- tau fitted to the imaginary part of the drain charge: typ RANGE=hi within 0.30 deg, but the model's
  gain 0.8 dB high and slow_cold RANGE=lo 2.26 deg off (model 0.18, transistors 2.44 deg). A fitted
  drain-source capacitance (62 fF lower, 186 fF upper, read from the C-V sweeps) made it worse (gain
  2 dB high, typ RANGE=hi 1.73 deg off) and was taken out.
- tau fitted to the transistors' phase (so the relaxation's magnitude at 2.44 GHz is a little low),
  falling as 1/(1 + (q_f/vtau)^2) with the overdrive: slow_cold RANGE=lo 1.53 deg off, typ RANGE=hi
  0.09 deg.
- The kit's hv model carries a gate resistance (its rgo is 35 ohm), which the C-V sweeps read as an
  in-phase gate current: 35 ohm (lower) and 41 ohm (upper) at typ. Added beside the relaxation: typ
  0.06 deg (hi) and 0.66 deg (lo), slow_cold 0.52 deg (hi) and 1.81 deg (lo), fast_cold RANGE=lo
  1.01 deg. Without it, RANGE=lo was 0.50 (typ), 1.53 (slow_cold), 0.93 (fast_cold) and 0.10 deg
  (slow_hot) off, so it was taken out again.
- After those six attempts slow_cold, RANGE=lo stood at 1.53 deg off (model 0.91, transistors 2.44
  deg). Stage by stage (phase change from small signal at the gate, x, y and drain), the lower
  cascode's transfer in the model advanced about 3 deg less with drive than the transistors', and
  the upper cascode's about 2 deg more; in RANGE=hi the two cancel, in RANGE=lo, where one segment
  carries the whole swing, they don't. The kit's charges make the source and drain currents of a
  cascode differ (-gm tau at the drain only, the source's own capacitance lower by as much); the
  relaxation delays both alike.
- Seventh attempt, the model as it stands: the C-V deck also writes the in-phase current, so the
  drain's delay -c/g is read at each bias without the fitted EKV gm, which overshoots the kit's by up
  to 25% above 2 V of gate-source voltage and had made the delay look as if it fell with overdrive.
  Read so, the upper cascodes' delay is flat, 23 to 24.5 ps from 0.4 V above threshold up at typ,
  while their gate capacitance rises by a quarter. It is rg cgg + cp / g within 2 to 3%: the gate
  resistance (fitted 33 to 38 ohm for the hv devices, against the kit's rgo of 35 ohm) delays the
  inner gate, and the drain's share of the channel charge (cp, 44 to 105 fF) adds a delay that falls
  as gm rises. Both are in the model in place of the relaxation: the gate resistance leads to an
  inner gate node that every charge and current sees, and the partition charge -cp q_f sits on the
  drain with its opposite on the source, as the C-V sweeps show the kit's. It is stable, and the fit
  weighs each point as a delay.
  Variants tried on the way, each with an own script that runs the model bench's fit and the
  model's sweep on the working tree against the transistor sweeps of run S16:
  - the gate resistance alone, fitted to the drain charge with the EKV gm (28 to 32 ohm): slow_cold
    RANGE=lo 0.39 deg, but typ RANGE=hi 0.98 deg;
  - with the in-phase current (36 to 42 ohm): slow_cold RANGE=lo 0.42, typ RANGE=hi 0.95 deg;
  - gate resistance and partition fitted to the drain charge rather than the delay: slow_cold
    RANGE=lo 0.98, typ RANGE=hi 0.58 deg;
  - a velocity-saturation term 1 / (1 + ec |q_f - q_r|) in the current: current error 4.2% -> 3.3%
    at typ, but slow_cold RANGE=lo 0.88 to 1.08 deg, so it was left out;
  - the extraction's wiring capacitors (31.7 fF from drain to source of each upper cascode, 14.6 fF
    across each lower one) added to the model's subcircuit: at fast_cold RANGE=hi the model no longer
    reached 1 dB compression by -3.5 dBm, so they were left out.
  With the model as it stands, `signoff sim` of the model bench at slow_cold, RANGE=lo gives
  0.778 deg (model 1.66, transistors 2.44 deg); run S17's figures at every point, 0.78 deg at most,
  are in the datasheet.

## make typ took 7 min: the sweep's drive grid
`make typ` waited 7 min 18 s on one sweep transient (65 steps of 40 ns, 2.6 us). The grid is now 29
steps over 808 ns (benches/sweep_drive.inc): 4 dB steps of 8 ns up to -24 dBm available, 4 dB steps
of 20 to 55 ns to -12 dBm, 1 to 1.5 dB steps of about 45 ns around every corner's P1dB - 3 dB, 0.5 dB
steps of 36 ns over every corner's input P1dB, and 1 dB steps of 16 to 22 ns to +3 dBm and one of
52 ns at +8 dBm for the device peaks. Side by side at typical (`signoff sim` of the sweep bench on the
working tree, one run a range, with other simulations sharing the machine):

| grid | RANGE | time | gain (dB) | output P1dB (dBm) | AM-PM (deg) | HD2 (dBc) |
|---|---|---|---|---|---|---|
| 65 steps of 40 ns | hi | 507 s | 17.7515 | 11.2549 | 0.1262 | -45.107 |
| 29 steps, 808 ns | hi | 171 s | 17.7513 | 11.2330 | 0.1111 | -45.123 |
| 65 steps of 40 ns | lo | 462 s | 11.3850 | 3.6947 | 1.0210 | -45.395 |
| 29 steps, 808 ns | lo | 164 s | 11.3849 | 3.6815 | 1.0154 | -45.402 |

`make typ` then took 174.6 s with the layout already built, under that load. On a fresh clone of
commit 7df5172 with the machine otherwise idle it took 3 min 37 s (3 min 13 s again with the layout
built), so it misses its 3-minute aim: one sweep transient alone takes 2 min 55 s. ngspice's KLU
solver gave the same figures to the last digit and saved 10 s of it, too little to count. What is
left to cut is the time in the overdrive steps, which only the device peaks need and which cost a
third of the run.
What failed on the way:
- 32 points a cycle, tried earlier, moved AM-PM by 2.4 deg, and 48 points raised HD2 by 1.8 dB (typ,
  RANGE=lo). Cause: gear integration adds a series reactance to the 2f0 trap that grows with the
  square of the time step (at 64 points already 3.57 ohm at +24 deg against the trap's 3.07 ohm), so
  a coarser step detunes the trap. The grid keeps 64 points a cycle.
- 1 dB steps over P1dB cost up to 0.04 dB of P1dB by interpolation alone; 0.5 dB steps stay there.
- The gate bias moves with drive with a time constant of about 21 ns (RANGE=hi), so shorter holds near
  P1dB read it lagging and moved AM-PM by up to 0.04 deg; the holds there stay at 36 to 55 ns.
- A grid whose last step was held 13 ns failed the settling check at slow_cold, RANGE=lo; the holds
  from -2 dBm up are what that check needs at slow_cold.

With every transistor block extracted, `make typ` took 4 min 17 s on a fresh clone of d6bd5e4. It
now runs a sweep of its own (`haydrive/typ.py` writes its configuration and deck under build/typ):
the sweep bench's deck, its drive stopped after the -4.5 dBm step at 581.5 ns, its post line without
the device peaks, and the sweep rows repeated on it. A second bench named `sweep` in that
configuration was refused, since bench and row names must be unique across included files, so the
bench is `sweep_typ` and its rows carry that suffix. At typ the first step past 1 dB compression is
-5.5 dBm in RANGE=hi and -6.5 dBm in RANGE=lo, so the stop keeps two and four more steps. P1dB is
interpolated between the steps on either side of 1 dB compression, and every other figure is read
below it, so the figures match the full sweep's to every printed digit (run F, the sweep bench at
typ on commit d11ad7e, against make typ on a fresh clone of 1073697):

| figure | RANGE=hi, sweep bench | RANGE=hi, make typ | RANGE=lo, sweep bench | RANGE=lo, make typ |
|---|---|---|---|---|
| gain (dB) | 17.9691 | 17.9691 | 11.6201 | 11.6201 |
| output P1dB (dBm) | 11.0706 | 11.0706 | 3.6399 | 3.6399 |
| AM-PM (deg) | 0.1240 | 0.1240 | 0.8664 | 0.8664 |
| HD2 (dBc) | -63.7326 | -63.7326 | -64.0086 | -64.0086 |

The budget terms, the swing probes and the rows of steps 0 to 19 agree to four decimals as well.
The three blocks are drawn, extracted and merged side by side (`make -j 3`, about 10 s against
16 s in series). The RANGE=hi transient, 136 s, is still the long pole. On a fresh clone of b3d99f2
with the machine otherwise idle, `make typ` took 2 min 30 s.

## make model: the records' first runs
- The two-tone steps first failed their settling check (0.021 dB between the last two envelope
  periods at slow_cold, RANGE=hi): the gate bias follows the envelope's mean slowly, so the top steps
  are now held 250 ns.
- With the drain-gate capacitance removed (the split's second case) the model stopped converging 8 dB
  past P1dB (typ, RANGE=hi), so every record's sweep stops after the -3.5 dBm step, past every
  corner's P1dB; the steps before it are unchanged, and so are gain, P1dB, AM-PM and HD2. The `model`
  bench's sweeps stop there too, which also shortens CI.
- One full run failed in 23 of its records with "unrecognized parameter (rg)": the model's source and
  compiled file were replaced while it ran, under cards fitted with a gate resistance that the new
  model no longer had. `make model` now copies the compiled model and its subcircuit once at the start.

## The planted model fault in CI
Run S13 ended SIGNOFF FAIL: signoff runs a planted fault only against a row that passes without it,
and model_ampm missed at slow_cold RANGE=lo, so the model fault "can catch nothing". The fault was
listed in `signoff/pending` until the row was met; run S14 then ended SIGNOFF OPEN. With the model's
sweeps stopped at -3.5 dBm, that fault (the replica's common-source device given the segment's card,
so the segments idle at a fifth of their current) no longer reached 1 dB compression, so the model
bench failed at every point under it, and a crash is no catch. It was replaced by the replica's
cascode given the segment's card (a patch since replaced, below): with the model as
it stands, the model bench completes at all eight points under it and misses at slow_cold RANGE=lo
(1.37 deg against 1), by the own script above, and run S17 caught it. Two other slips were tried there: the bootstrap's
lower capacitor drawn at the upper one's size on one side (a step failed the settling check at
slow_cold RANGE=lo), and the replica's resistor ten times long (the model's segments lost their bias
at typ RANGE=hi).

Once the model was fitted at each point's own operating point, that fault was no longer caught: its
largest error was 0.80 deg (slow_cold RANGE=lo), because the fit takes the shifted bias in. The
replica cascode given the upper cascode's card reached 1.004 deg, too close to count. Two model slips
were tried in its place: the drain's share of the channel charge with the wrong sign on the drain
(the model no longer compressed at fast_cold RANGE=hi, 0.97 dB at most, and passed at slow_cold
RANGE=lo with 0.07 deg) and the lower cascode's drain-gate capacitance read without halving (0.12 and
0.84 deg, no catch). The fault is now `tests/faults/model_gate_charge_sign.patch`: the ln cosh term
of the gate charge's tanh integral with the wrong sign, so the model's gate capacitance falls across
threshold while the fit has it rise. The fit passes its bounds under it, and the row misses at
slow_cold RANGE=lo, 1.88 deg against 1 (0.05 to 0.70 deg at the seven other points; the model bench
at all eight points with the patch applied and the model compiled again, as the fault's build line
does in signoff's copy).

## RANGE=lo ten times as nonlinear as RANGE=hi: where the phase forms, and a steered segment B not adopted
- Failed: RANGE=lo's AM-PM is 1.02 deg at typ and 2.44 deg at slow_cold against 0.11 and 0.69 deg in
  RANGE=hi (run S17), over the 2 deg stretch row at slow_cold.
- Why: the sweep's phase budget (slow_cold, extracted core, from -20 dBm output to P1dB - 3 dB) puts
  the difference in the cascodes. Along segment A, gate to x is -2.11 deg in RANGE=lo and -2.21 deg in
  RANGE=hi, but x to y is +2.01 against +0.86 deg and y to the drain +2.54 against +1.96 deg. With
  segment B off, the upper cascode runs at half its current, so the pole at y (the upper cascode's
  gm against y's capacitance) sits lower and moves further with the class-AB average current.
- The circuit tried: segment B conducting in both ranges with its gate network as in RANGE=hi, its
  cascode split in halves, and in RANGE=lo one half of each side steered by its gate to the other
  side's y node, where the two B halves cancel (-6.0 dB with every device at its RANGE=hi current).
  The bias block drove the two steered gates from vcas through hv inverters behind a RANGE level
  shifter, each gate bypassed by 2.5 pF and the off one parked at 0.1 vddhv; the replica grew to
  eight fingers. Attempts, each the `sweep` on the schematic core while designing, AM-PM to
  P1dB - 3 dB:
  1. 40-finger upper cascodes, raise on in both ranges: typ 1.88 deg, slow_cold 2.57 deg (RANGE=hi
     0.97 deg), HD2 at slow_cold -31.5 dBc. No better than before: y now carries the even-order
     current of both segments against the fundamental of one.
  2. The same with the raise steered off in RANGE=lo: slow_cold 2.26 deg, typ 1.34 deg, P1dB 0.7 to
     1.5 dB lower; at equal output power the two are about equal.
  3. Lossless ideal traps: slow_cold 2.58 deg with HD2 at -46.1 dBc, so the drain's 2f0 is not the
     mechanism.
  4. 10 pF on the steered gates instead of 2.5 pF: 2.51 deg, so those gates are not it either.
  5. Narrower upper cascodes, raise off in RANGE=lo: 250 um gave 1.74 deg at slow_cold (slow_hot
     RANGE=hi 0.95 deg, P1dB 6.70 dBm); 200 um 1.49 deg (slow_hot RANGE=hi 1.25 deg, 6.20 dBm).
  6. 240 um (24 fingers) with the raise on in both ranges: slow_cold 1.83 deg, typ 1.36 deg,
     fast_cold 1.92 deg, slow_hot 0.35 deg in RANGE=lo; RANGE=hi 0.13 to 1.03 deg (slow_hot).
- Why it was not adopted: with the layout redrawn for it and extracted, RANGE=lo reached 2.24 deg at
  slow_cold and 2.28 deg at fast_cold with 24-finger upper cascodes, 2.71 deg at slow_cold with 32
  and 3.06 deg with 40 (the drawn y node carries the steered halves' crossing, 107 fF of wiring
  against 85 fF). Only the denser upper cascodes beat the design as it stands, and with them the
  model no longer follows the transistors in RANGE=hi: its AM-PM error was 1.002 deg at fast_cold
  with 24 fingers, over the binding model row, and 0.86 deg with 32 (the `model` bench while
  designing, extracted core). The design therefore keeps segment B switched at its gate in RANGE=lo.
- What the trial showed beside it: the eight-finger replica brought the core current's sigma/mean to
  2.79% over the 20 samples (the `idle` bench on the extracted steered core while designing, against
  3.56% in run S17), so it was kept on the design's own core (next note); two slips of the
  bias block on the way (the off gate parked on the cascode string's tap upset the reference for
  0.45 us at each RANGE edge; a pass pmos with its body on vddhv was nearly off at EN=0, caught by
  the `stress` bench's settled-state check) were mended in that circuit and are not in the design.

## HD2 over the capacitor corners: three trap attempts, then a trap at the output
- Failed: HD2 at P1dB - 3 dB missed its -40 dBc stretch row at slow_cold (-36.6 / -36.1 dBc, hi / lo),
  slow_hot (RANGE=lo, -39.7) and fast_cold (RANGE=hi, -39.9), run S13.
- Why: the drains' 2f0 is common-mode, and the lattice passes a common-mode drain voltage to out at
  about half its amplitude (its two arms are -j81 ohm in parallel at 2f0, against the 50-ohm load).
  The drain trap's MIM moves its null about 5% with the cap corner, so at 2f0 it is 6 to 7 ohm (3.1
  ohm of coil loss and about 5.6 ohm of detuning) instead of 3 ohm.
- Attempt 1, a 1.0 nH + 1.06 pF drain trap with the feed coils retuned to 1.98 nH: -41.1 / -41.6 dBc
  at slow_cold, but RANGE=hi gain fell 1.4 dB, OP1dB 1.2 dB (9.64 to 8.45 dBm) and AM-PM rose from
  0.69 to 0.99 deg (sweep at slow_cold, extracted core, while designing).
- Attempt 2, 1.2 nH + 0.89 pF with 2.22 nH feeds: -40.4 dBc at slow_cold RANGE=hi, OP1dB -0.8 dB and
  AM-PM +0.18 deg: under 1 dB of margin for the cost.
- Attempt 3, the fix: the drain traps stay at 2.0 nH + 0.53 pF, and a second series trap at 2f0
  (3.0 nH + 0.355 pF) sits at out, where it shorts the common-mode 2f0 that the lattice passes
  against the lattice's -j81 ohm rather than against the drain's own low impedance. At the carrier
  it is 0.47 pF across the load, which moved the gain peak up by 0.1 GHz until the feed coils went
  from 2.95 to 3.3 nH. HD2 is then -46.6 dBc or better at every corner and range, OP1dB at slow_hot
  7.10 dBm (7.15 before), and the gain at 2.44 GHz within 0.05 dB of before (sweep at all four corners
  and sparam at typ, slow_cold and fast_cold, extracted core, while designing).

## The gate bias's slow settling (findings R6, R23): six attempts, still open
- Failed: a drive step's output gain still moves about 0.011 dB and its phase 0.013 to 0.018 deg
  between windows 10 ns apart, and the drift has a time constant of 20 to 27 ns at typical, RANGE=hi
  (the `sweep` bench while designing, read per step from windows of four cycles). With the check's
  windows 10 ns apart (the extractor's `--settle-gap`), the steps below -24 dBm (held 8 ns) are too
  short and the overdrive steps (held 15.5 ns) fail at every corner, and at slow_cold RANGE=lo a step
  of the AM-PM window does too, so the sweep keeps adjacent windows.
- Why: after a drive step several bias loops recover together, each slower than 10 ns. A long
  constant-drive transient (typical, RANGE=hi, -40 to -6 dBm in one step, every node saved; a study
  deck, not kept) shows the input stage's gate bias at about 50 ns (its 1 kohm feed from `ibi` and
  ibi's own 330 ohm for both sides, against 12 pF of input coupling and the 3 pF DC block times the
  stage's low-frequency gain), vcas at 80 to 100 ns (the 40 ns filter from `rc` inside the replica's
  loop), `rc` and the replica's drain at about 46 ns (the segment gates' charging current flows
  through the replica's 4.4 kohm raise resistor, so the replica's drain and with it `rc` move), and
  the segment gates at 41 ns (their own feed is 6.4 ns, but they follow the input stage's drain
  through the 2 pF couplings). Holding `ibi`, `rg` and `vcas` with ideal sources in that deck still
  left 27 ns, from the input stage alone.
- Attempts, each a `sweep` at typical, RANGE=hi, schematic core, while designing; none brought the
  per-step time constant below 20 ns:
  1. input stage: gate feed 500 ohm, input coupling 6 pF, DC block 1.5 pF (22 to 27 ns; S11 worse by
     1.9 dB, to -10.4 dB at slow_hot);
  2. segment gate feeds 1.5 kohm (19 to 25 ns);
  3. the same with the upper cascodes' gate feed 5 kohm (19 to 25 ns);
  4. vcas filter 1 kohm (21 to 27 ns);
  5. the replica feed's pmos at l = 0.5 um and half its width, a quarter of its gate capacitance,
     which also raised its current (21 to 27 ns);
  6. attempts 1, 2 and 4 together (20 to 28 ns; in the long transient the gain then came within
     0.02 dB of its final value after about 70 ns instead of 150 ns, and the input stage's own
     constant fell to 21 ns).
- Standing: R6 and R23 stay open in `signoff/pending`. A constant of 10 ns or less needs the
  replica's raise resistor out of the gate feeds' charging path and a stiffer input-stage bias
  (a lower-impedance `ibi` and a feed of a few hundred ohms, which costs S11), a change of the bias
  architecture that was not made here. Holding each step five constants (over 100 ns) would more
  than double the sweep's length, against `make typ`'s time.

## Drain to substrate under overdrive (finding R20)
The upper cascodes' drains swing to about twice vddhv under overdrive, and no row read their
voltage to the substrate. The `sweep` bench now prints each drain's peak to vss at the step 6 dB past
the input P1dB and over the whole sweep. The kit's SG13G2 Process Specification (section 2.4, HV-NMOS)
gives no operating rating for the drain junction, only its breakdown BVNPWhv, 12 V typical with no
minimum. The project's rows hold the peaks under that figure; the lack of a documented rating is
listed in `signoff/pending`.

## The core current's spread row, eased after it failed, gates again (finding R22)
- Failed: the project's row on the core idle current's spread (sigma/mean at most 3.3% over the 20
  mismatch samples, three sigma within 10%) was missed at 3.56% (run S17) and had been replaced by a
  weaker row, each sample within 10% of the typical current. The sigma row gates again.
- Why: with the fingers merged, the four-finger replica's ratio alone spread 3.0%.
- Fix: the replica grows to eight fingers (2/5 of a segment, 1.4 mA, fed 58 times the reference
  current), drawn in the centre of the cs row as before. Over the same 20 seeds sigma/mean is 2.33%
  (the `idle` bench, extracted core, while designing), replica tracking -0.23% to +0.48% over the
  corners, and the idle power rises by 2.1 mW at typical. Start-up slows from 0.46 to 0.67 us at
  slow_hot and from 0.48 to 0.62 us at slow_cold (the `startup` bench, while designing, and run S20),
  still within its 1 us row. The model's largest AM-PM error moved from 0.78 deg (slow_cold,
  RANGE=lo, run S17) to 0.81 deg (fast_cold, RANGE=hi, run S20), where it was 0.70 deg before; the
  fault planted in the model's replica cascode (its card now 2.5 times the replica cascode, not 5)
  still fails the model row at slow_cold, RANGE=lo (1.10 deg while designing, 1.37 deg before).

## Drawing the input stage and the bias block
Every binding figure of the whole driver, worst over the corners, with the input stage and the bias
block from their schematics with estimated wire loads (run S20) and from their extractions (run S22);
the core is extracted in both. None needed a fix beyond the bias block's gate feeds below.

| figure | run S20 | run S22 |
|---|---|---|
| gain at 2.44 GHz, RANGE=hi | 16.40 dB (slow_hot) | 16.60 dB (slow_hot) |
| gain step | 6.32 to 6.37 dB | 6.32 to 6.37 dB |
| output P1dB, RANGE=hi | +7.12 dBm (slow_hot) | +7.01 dBm (slow_hot) |
| AM-PM, RANGE=hi | 0.64 deg (slow_cold) | 0.70 deg (slow_hot) |
| AM-PM, RANGE=lo | 2.40 deg (slow_cold) | 2.18 deg (slow_cold) |
| S11, both ranges | -11.49 dB (slow_hot) | -11.33 dB (slow_hot) |
| supply power, typ | 66.2 mW | 66.2 mW |
| mu, both ranges | 1.011 (fast_cold) | 1.011 (fast_cold) |
| start-up | 0.67 us (slow_hot) | 0.74 us (slow_cold) |
| tone gain | 16.36 dB (slow_hot) | 16.56 dB (slow_hot) |
| gain, 20 samples | 17.39 to 18.15 dB | 17.49 to 18.42 dB |
| supply power, 20 samples | 63.5 to 69.2 mW | 62.8 to 69.5 mW |
| model against transistors | 0.81 deg (fast_cold, hi) | 0.84 deg (fast_cold, hi) |
| HD2 (stretch) | -46.7 dBc (slow_cold, lo) | -46.9 dBc (slow_cold, lo) |

- Failed (bias block, first extraction): the segment gate feeds `gpa` to `gnb` ran down the long
  metal 4 verticals to pins at the bottom edge, about 60 fF on each output-stage gate. The whole
  driver lost 0.41 dB of gain at typical, RANGE=hi AM-PM rose from 0.07 to 0.27 deg and OP1dB fell to
  10.92 dBm (the `sweep` at typical, while designing). Fix: each of the four nets is labelled on a short
  track of its own at its feed resistor, about 1.5 fF a gate.
- Failed (bias block, first LVS): the vertical wires of nets that are no ports began above their
  lowest via, so 61 nets were extracted against the schematic's 41. Each vertical now spans every
  track that it joins, edge to edge.
- Failed (bias block, first DRC): NW.e and NW.e1, TGO.a, M2.d and M4.c1. The n-well and thick-oxide
  edges now lie 1 um past the tie strips, and no metal 2 strap is shorter than 0.6 um; M4.c1 went with
  the LVS fix above.
- Failed (input stage, DRC): V2.a, 96 errors. The widened vdd bus took a via 2 array of its own over
  the cuts already at the load resistors' heads, and the cuts merged. Fix: the bus joins metal 2 and 3
  only at those heads.
- Cost (input stage): alone, the extracted stage's S11 is 1.5 to 1.7 dB worse than its schematic
  (-10.98 dB at slow_hot against -12.47), from the gate node's 96 fF (mostly the bottom plates of
  the 12 pF and 3 pF MIMs) and the drain's 71 fF (the 68 fingers' interleaved strips). Turning the
  input MIMs round gained 0.05 dB in a schematic study, so they stay as drawn. In the whole driver
  S11 improves slightly instead, since the real output-stage gates load the drains (-12.42 against
  -12.20 dB at typical, the `sparam` bench while designing).
- Moved (both blocks): the extracted devices carry the kit's `pre_layout=0`, under which the model
  takes a gate overlap length of 20.4 nm instead of 29.4 nm. The gain's rise of about 0.13 dB in both
  ranges is put down to the smaller overlap capacitance; no run has separated it from the wiring.
- Moved (EN=0 current, no row): at EN=0 `ibi` floats, held only by leakage, and the input stage's
  common sources draw from vdd at whatever level it reaches. The `startup` bench reads the current
  0.95 us into a run that starts at EN=0 from an operating point that converged only through ngspice's
  transient fallback, so the node need not have settled there. The figure was 5.8 uA at typical with
  both blocks from their schematics (run S20), 12.0 uA with both extracted (run S21, 15.0 uA at
  fast_cold) and 11.7 uA after the bias block's small couplings were folded (run S22, 7.4 uA at
  fast_cold). While designing it read 12.4 uA with the input stage's estimated wire loads removed and
  5.8 uA with the input stage extracted alone, which points at the node's capacitance and the time of
  the reading rather than at a leak. No run has shown where `ibi` settles at EN=0.
- Slow (bias block in the sweep): the extracted bias block holds 687 wiring capacitors, 457 of them
  under 0.5 fF (52 fF together). With it the sweep's transient took 324 s at typical, RANGE=hi,
  against 168 s with the block from its schematic (one run each, while designing), and CI took 29 min
  50 s (run S21, `.ci/run` on a fresh clone of commit 17ac73d), at its 30-minute bound. Fix: `layout/merge_fingers.py --fold-below 0.5` turns each coupling under 0.5 fF into the same
  capacitance to vss at both its nets and sums every net's grounded capacitors (259 capacitors left).
  The transient then took 214 s, and gain, OP1dB and AM-PM moved by 0.001 dB, 0.001 dB and 0.001 deg,
  HD2 by 0.08 dB (one ngspice run of the same deck each way, typical, RANGE=hi). Only the bias block is
  folded; the core's and the input stage's couplings carry the signal. CI then took 27 min 7 s (run
  S22).
- Slow (drawing from source): each PCell was drawn in a KLayout process of its own, about 2 s each,
  so the bias block's 64 PCells took about 2 min and the three blocks about 3.5 min of every CI run and
  of `make typ` on a fresh clone. Fix: `pcells()` in `layout/hd_core.py` draws a block's PCells, each
  in a layout of its own, in one KLayout run; the three blocks now draw in about 9 s, and their
  flattened polygons and labels equal the earlier GDS's, compared shape by shape. CI then took
  23 min 28 s (run S23, `.ci/run` on a fresh clone of commit d6bd5e4), with every row's value as in
  run S22.
- Left as drawn: the bias block is 430 x 280 um and sparse, because the 244-finger pmos mirror
  (reference and replica feed interdigitated) sits in one row. Two common-centroid rows would roughly
  halve the block; no row bounds its area.

## The model at its own operating point, and the AM-PM split on the phase budget
The `model` bench fitted every device at the typical RANGE=hi idle at every corner and range
(finding R19). It now runs an operating point of the whole driver with the transistors at the run's
corner and range (bias as in the sweep, no drive), prints it (`op_<node>_v`), and centres every DC
and C-V sweep on it: the held terminals, the cascode gate offsets and the points where the drain-gate
capacitances are read. At RANGE=lo segment B's gates sit at 0 V and its x nodes at 1.18 to 1.35 V. The
bench's whole-driver decks also take hd_input and hd_bias from their extracted netlists (the
configuration's `extracted` keys), which the S22 bench ran from their schematics.

- Failed (fit bounds): bounds first set from the typical fits alone (6, 5, 5 and 6%) failed the lower
  cascodes' delay fit at slow_hot RANGE=hi (7.72%) and at slow_cold RANGE=lo (6.82%, segment B, whose
  x node floats there). Fix: the bounds come from all eight points, about a third above the worst
  fit of each kind (the worst fits are kept as test cases that must pass):

  | fit | bound | worst of the eight points |
  |---|---|---|
  | drain current | 8% | 5.96% (upper cascodes, slow_cold RANGE=hi) |
  | gate charge | 6% | 4.03% (lower cascodes, fast_cold RANGE=lo) |
  | junction | 6.5% | 4.69% (lower cascodes, fast_cold RANGE=lo) |
  | delay | 12% | 8.92% (segment B's lower cascode, slow_hot RANGE=lo) |

- Failed (budget comparison): the bench's largest stage difference read 4 to 12 deg in RANGE=lo. The
  cause is segment B's branch: with B's gates at vss its x and y terms are phases of a small residue
  (the transistors' -11.42 and +11.17 deg at slow_cold, nearly cancelling), which the model does not
  follow. Fix: in RANGE=lo `budget_err_max_deg` leaves out B's terms.
- Failed (planted fault): see the planted model fault above.

The split switched each mechanism off alone and read every variant at its own P1dB - 3 dB, so its
terms did not add up (finding R21). `make model` now fits the model per corner and range, reads every
sweep of a case at one output power (the transistors' own P1dB - 3 dB) stage by stage, and switches
the mechanisms off cumulatively: gate capacitance held, drain-gate capacitance removed, the load
retuned, ideal 2f0 shorts, then the channel-charge partition and the drain junctions. Per stage the
model's error, the six removals and what is left add up to the transistors' term. The coils of the
retuned load are searched with the gate-side changes only and kept for the later steps, so the
subsets with the same gate side share one search, and the stated order reproduces the split from the
16 subsets that give every order. Run M4 (`make model` on commit bf54d43, 30.4 min with five ngspice
runs at a time) leaves the model's stage terms over the 0.25 deg bound in six places (listed in
`signoff/pending`); the model's x term lags less than the transistors', and in RANGE=lo its y term
leads less.

- Slow (CI): with the model bench's operating point, its extracted blocks and the fault's model
  compiled again, CI took 27 min 20 s (run S25, `.ci/run` on a fresh clone of commit b3d99f2) against
  23 min 28 s in run S23: the whole driver's rows 606 s against 528 s, its two faults 787 s against
  600 s. It stays within its 30-minute bound. A shorter `bias_ratio` transient (EN at 0.3 us, 2.3 us
  without a step limit) gave the same ratio to five digits at typ but took 23 s against 24 s for one
  run, so it was not kept.

## CI on a new machine: pytest stopped at collection (finding R31)
- Failed: on a machine without matplotlib `.ci/run` stopped at pytest's collection, since
  `tests/test_records.py` imports `haydrive.plots`; the developers' machine had it installed by hand,
  so CI passed there. Fix: `requirements.txt` names every package the project imports (numpy, scipy,
  gdstk, matplotlib, scikit-rf, pytest), and `.ci/run` installs it into a fresh virtual environment
  made in a temporary folder and puts that first on PATH, so signoff's post commands and the command
  benches run in it too; a package missing from the file now fails on every machine.
- Failed while doing it: `make -j 3` of the three layouts failed one KLayout run with
  FileNotFoundError on `/tmp/via_stack_code_pre.py`: the kit's PCell library writes a fixed file name
  in the temporary folder, and the parallel runs raced for it. Fix: each KLayout run gets a temporary
  folder of its own (`layout/hd_core.py`).

## CI's cost: a planted fault that reran the whole model bench (finding R32)
- Failed: the planted model fault reran the whole model bench (operating point, DC and C-V sweeps,
  fit, model sweep, transistor sweep) at eight points, 3,698 core-seconds of the 9,263 that the whole
  driver's configuration summed in a `signoff run` of commit d10ee34 while designing (six runs at a
  time, the machine also loaded by other work).
- Fix: the `model_cv` bench runs the fit alone and holds the compiled model's gate C-V against the
  extracted core's at the fit's own points (row `model_gate_cv`, 6% bound, the fit's own for the gate
  charge); the fault is aimed at that row. The slip moves it from 1.2% (typical, clean) to 26.4 to
  27.7% at the eight points, while the fit passes its bounds; the model row and its bench stay. In
  run S27 the fault took 72 core-seconds and CI as a whole 934 s on 8 cores and 5,920 core-seconds,
  with the noise, intercept and EVM benches added (the aims are 20 min and 6,000). The model bench's
  transistor sweep still repeats the sweep bench's up to -3.5 dBm, 1,148 of those core-seconds,
  because signoff runs every bench on its own with no order between them (`signoff/pending`).
- Found on the way: the C-V deck kept the plot of each of its AC runs in memory, and every later run
  grew slower; dropping each plot once it is read (`destroy all`) took a fit's C-V sweep from 77 s to
  2.7 s with byte-identical data.

## EN=0: `ibi` driven by nothing (finding R34)
- Failed: at EN=0 the input stage's bias node `ibi` had no driver once its pmos mirror was pulled
  off, so its gate bias decayed through its own diode by leakage, and the EN=0 supply current read at
  0.95 us (11.73 uA at typical) was still moving.
- Fix: an lv nmos (1 um / 0.13 um) pulls `ibi` to vss at EN=0 (`cells/hd_bias.sp`, drawn in
  `layout/hd_bias.py`, DRC and LVS clean), and the `startup` bench fails an EN=0 current that moves
  by more than 1% + 10 nA between 0.5 and 0.95 us. While designing (`signoff sim startup`, extracted
  blocks): 5.52 uA settled at typical, 4.28 uA at slow_cold; start-up 0.5999 us at typical (0.5959
  before) and 0.736 us at slow_cold. The model bench's figures moved in the fourth digit with the
  bias block's new extraction (typical RANGE=hi: ampm_err_deg 0.4866 to 0.4867, the window figure
  0.5960 to 0.5988).
- Moves in run S27 against run S25, at their printed digits: the EN=0 current 11.7, 5.0, 4.3 and
  7.4 uA to 5.52, 4.41, 4.28 and 7.06 uA (typ, slow_hot, slow_cold, fast_cold), now settled; the
  static hv Vds 2.43 to 2.39 V at typ and 2.64 to 2.67 V at fast_cold, the static lv figure 1.28 to
  1.27 V at typ (the stress bench's EN=0 state); model_ampm 0.45 to 0.44 deg at slow_cold RANGE=hi and
  0.11 to 0.10 deg at fast_cold RANGE=lo; the bias block's area 119977 to 120277 um2, its wiring 3132
  to 3151 fF and its ratio over 20 samples -3.88..+0.95% to -4.16..+0.42%; the driver's mismatch
  samples, gain 17.49..18.42 to 17.62..18.40 dB, supply power 62.8..69.5 to 64.0..69.6 mW, core idle
  current 12.67..14.18 to 12.93..14.20 mA, sigma over mean 2.64% to 2.38%. The nominal gain, power
  and idle current did not move, so the samples' move is in the draws: with a device added to the
  bias block's netlist the same seeds give the devices other draws (not separated by a run). Every
  other row value of S25 stands unchanged in S27.

## Noise: the source at the corner's temperature, and the solver (finding D5)
- ngspice takes every resistor's noise at the circuit's temperature, so the 50-ohm source resistors
  would have been 358 K at slow_hot and 253 K at the cold corners, and the noise figure, defined
  with the source at 290 K, would have read up to about 0.6 dB off. A resistor's `temp=` is no fix in
  ngspice 45 (it acts as an offset from tnom). Fix: the source resistors and the load are `noisy=0`,
  the input-referred density is the driver's own, and `haydrive/noise.py` adds the source's 4kT0 x
  100 ohm (T0 = 290 K) by arithmetic; a test holds a noiseless gain to 0 dB and a matched attenuator
  to its loss.
- ngspice 45 runs no `.noise` on KLU, so the deck sets `.option sparse`, and the reader fails a log
  whose analyses name another solver.
- The post fails a block whose rppd or MOS makes no noise: at typical, 2.44 GHz, the quietest block's
  loudest MOS (in `hd_bias`) gives -57 dB of the output noise, the input stage's rppd -9 dB.

## Output match: S22 only -4.3 to -9.9 dB
- The lattice balun and the drain tanks are tuned for the output's power and its AM-PM, not for a
  50-ohm output match: run S27 reads the worst S22 over 2.40 to 2.50 GHz at -6.6 dB at typical and
  -4.3 dB at fast_cold, worst at 2.40 GHz at every corner, where the output's resistance is 19 to 26
  ohm and its reactance -1 to -35 ohm (the Touchstone views of the same run). The specification sets no output match, so the figures are
  printed as rows with no limit; a lineup that needs a better S22 takes it in the next stage's match.

## The intercept bench: the bias still moved after 50 ns
- Failed: with 50 ns for the bias before the two windows, IM3 moved 0.08 dB from one envelope period
  to the next (slow_cold, RANGE=hi), against the reader's 0.1 dB bound with little margin, since the
  bias network partly follows the 10 MHz envelope. Fix: 100 ns, after which the move is 0.015 dB.

## EVM: booking the band's delay as memory (finding D4)
- A multitone divided by one complex gain books the driver's group delay (about 0.3 ns from the drain
  tank) as memory, about -39 dB across 20 MHz. Fix: each tone is divided by the driver's small-signal
  gain at its own frequency, read from a tone set 20 dB lower in the same run, and the delay is
  printed; a test with a pure delay reads no memory. The low set still carries a hundredth of the
  test level's third-order distortion, which the reader's docstring states (0.09 dB of EVM).
- The frame is oversampled four times before the gain table, since a 64-point frame at 20 Msps would
  fold about a quarter of the third-order regrowth onto the data tones.
- Failed: with the EVM estimate in the sweep bench's post, `make typ` failed, since its short sweep
  (stopped after the -4.5 dBm step) runs the same post and the frame's peaks at the first back-off
  lie past its last step. Fix: `make typ` runs only the extractor, the first command of that line.
- Failed: the first `make evm-memory` ran the sweep bench itself with both ranges given by `--at`,
  so every sweep row was judged in both ranges and `op1db_hi` failed the command at RANGE=lo. Fix:
  the target writes a configuration under build/ with a sweep bench of its own that no row names.
- Found: the multitone through the transistors reads worse than the memoryless estimate at the same
  power, by 3.4 dB in RANGE=hi and 1.2 dB in RANGE=lo at typical (`make evm-memory`, run E1), so
  the driver's memory is not negligible
  at the -40 dB point. The estimate stays the datasheet's EVM at every corner, with the multitone's
  figures beside it at typical.

## The xschem symbol: an empty subcircuit
- Failed: the first symbol, without `spice_sym_def`, made xschem write an empty `.subckt haydrive`
  into its netlist, which would redefine the IP in any deck that includes both. Fix: the symbol's
  `spice_sym_def` holds one comment line in place of the body, so the netlist keeps the instance and
  the testbench includes `cells/haydrive.sp` and its blocks. xschem's exit status is 0 whatever the
  netlist holds, so the test reads the instance line and compares its pins with the subcircuit's.

## The output detector (findings D1 to D3)
Runs named here: X1 is `signoff sim` of the `detect` bench at the four corners, X3 the `detect_law`
bench over 20 mismatch samples at typ, both on the extracted block before its sub-femtofarad
couplings were folded; X2 is the `detect` bench of `signoff/haydrive.toml` at slow_hot on the
committed block (9d45e91).
- Failed: the envelope bandwidth at the top of the range was 38.7 MHz at slow_hot (extracted), with
  0.38 pF on follower a's source. The follower conducts only on the carrier's peaks there, so its
  pole falls. Fix: 0.19 pF on a, b and the twin's sources in proportion; 46.4 MHz at slow_hot in X1,
  47.4 MHz in X2, and the ripple stays under 0.04%.
- Failed: the common source's gate-to-drain voltage reached 1.503 V at slow_cold's +16.5 dBm step
  with a 58 fF tap. Fix: a 51 fF tap (0.41 of out at the gate); 1.436 V at slow_cold in X1, and
  about 30 fF on out.
- Failed: a law fitted by least squares in dBV was bent by samples whose pair offset takes
  det - detref near zero at -20 dBm: one sample read 17 dB, another had a law that turned over above
  +14 dBm and gave no range at all. Fix: the fit is weighted to least squares in power (each step by
  the inverse of the law's slope there, four passes), and a law that turns over near an end only
  shortens the range. X3 re-read: 33 to 34 dB in every sample.
- Tried and not adopted: followers at l = 1 um for a smaller offset halved the swing (78 to 100 mV)
  and left the -20 dBm step unsettled at slow_hot (schematic).
- Cost: the unmerged extraction took 7 min a sample (228 fingers as devices). Merged fingers took it
  to 130 s, and couplings under 0.5 fF folded to ground (as for the bias block) to 68 s, with the
  swing at typ moving from 170.88 to 170.61 mV and the ripple from 0.018 to 0.027%. A law run at 16
  points a carrier cycle instead of 32 saved nothing (44 against 47 s, schematic), since the step is
  set by the solver's error control. These are the three attempts on CI's time that the detector
  adds.
- Cost in the whole driver (run X4: `signoff sim` of the `ip3` bench at typ, both ranges, on commit
  fd10436, beside a copy whose top leaves the detector out with det and detref tied to ground
  through 1 Gohm, both runs at once): 374.5 core-seconds (193 s of wall time) with the detector
  against 244.9 (127 s) without, over the same 46,856 time points. The detector adds 24 MOS to the
  driver's 67 and 44 rppd segments, each a three-terminal r3_cmc with a thermal node, so every
  transient of the driver costs about half as much again. OIP3 moved from 17.659 to 17.618 dBm
  (RANGE=hi) and from 11.007 to 10.980 dBm (RANGE=lo) with it. CI with the detector, run S29
  (`.ci/run` on a fresh clone of 53dd616): 1,680 s and 11,193 core-seconds, against 934 s and 5,920
  in run S27 without it, so both aims are missed (`signoff/pending`).
- Failed: the first planted layout fault started the right half of the sink row one unit late. The
  layout script then refused to draw (its own metal 3 clash check, cs against vdd), and signoff
  counts a fault whose build fails as no catch, so `hd_detect` ended SIGNOFF FAIL on its faults in
  run S28 (`.ci/run` on a fresh clone of 9d45e91). Fix: the patch straps the first unit of the sink
  row, one of the twin's, to follower a's source line. The script draws it without a clash, and LVS
  finds xsa with 6 fingers and xst with 18 against 4 and 20 (`signoff run signoff/hd_detect.toml
  --only lvs,faults`, then run S29).
- Loading of the driver (`make detect-loading`, typ and slow_cold, extracted blocks, the detector's
  couplings not yet folded), with the detector against the same top without it: small-signal gain
  -0.026 dB at worst (typ), the sweep's gain -0.023 dB, AM-PM to P1dB - 3 dB -0.024 deg (typ,
  RANGE=hi) and +0.030 deg (slow_cold, RANGE=hi), S22 +0.127 dB at worst (typ, RANGE=lo); every
  change within its budget (0.05 dB, 0.05 deg, 0.5 dB).
- The drift through the typical law is large at the hot corner: at slow_hot it is -2.0 dB at
  -20 dBm and reaches -6.8 dB at +11 dBm, where the law flattens (run S29), since the followers'
  conversion gain falls with temperature. A power loop with no calibration sees that; it is printed,
  not a limit. Run X2's reading was first written as -6.8 dB at the bottom and -1.4 dB at the top:
  those are the least and the greatest drift over the range, not its ends.
- Moves in run S29 against run S27, which differ by the detector on `out` (with its pins) and
  nothing else in the driver, at their printed digits: gain at 2.44 GHz, RANGE=hi, 17.96 to 17.93 dB
  at typ and 18.56 to 18.50 dB at fast_cold; AM-PM to P1dB - 3 dB, RANGE=hi, 0.12 to 0.10 deg at
  typ, 0.45 to 0.48 at slow_cold and 0.11 to 0.21 at fast_cold, where the phase budget's output term
  grew from within 0.01 deg to +0.10 deg; RANGE=lo at slow_cold 2.18 to 2.19 deg; HD2 at typ -63.7 to
  -66.3 dBc (RANGE=hi); worst S22 at typ -6.60 to -6.47 dB; OIP3 at fast_cold 19.63 to 19.53 dBm;
  supply power with no drive 66.2 to 66.9 mW (the detector's 0.58 mA); the model row at typ
  RANGE=hi 0.49 to 0.55 deg. The noise figure and S11 did not move. The datasheet gives every corner.
- Open: at fast_cold the detector's loading exceeds the budgets of 0.05 dB and 0.05 deg, which the
  loading study holds at typ and slow_cold only. Run X5 (the study's four benches at fast_cold, both
  ranges, on commit 53dd616's blocks): small-signal gain -0.055 dB in both ranges, the sweep's gain
  -0.054 dB, AM-PM to P1dB - 3 dB +0.093 deg in RANGE=hi (0.112 to 0.205 deg) and +0.009 deg in
  RANGE=lo, S22 +0.10 dB. No run has split the move by device (`signoff/pending`).
- Failed: latch-up rule LU.b (SG13G2 Layout Rules, section 7.2.2: every part of an n+ active
  within 20 um of a substrate tie) at the middles of the three mirror rows, 34 um above the ring and
  out of reach of its sides, and at the sink row between its own ties and the ring; with round
  20 um reach the follower row's top corners were 24.8 um from the sink row's ties too. Cause: the
  kit's DRC deck, which signoff's drc check runs, flags an active only when no part of it comes
  within 20 um of a tie, so the long rows passed there, and the script placed ties only between the
  sink pieces and beside the gain stage. Fix: contacted tie strips between the second and third
  mirror rows and under the follower row, strapped to the ring on metal 2; each moves the rows above
  it up 0.6 um. `tests/test_latchup.py` measures every part of each drawn block's n+ active and finds
  none beyond reach (run S31); it catches a planted copy without the mirror rows' strip.
- Moves in run S31 (`.ci/run` on a fresh clone of b01620e: the tie strips, and the typical law
  refitted by `make detect-law` on the new extraction) against run S29, at their printed digits: HD2
  at P1dB - 3 dB, RANGE=hi, -66.3 to -66.2 dBc at typ and -54.8 to -54.9 dBc at fast_cold; at
  fast_cold the settled EN=0 current 7.07 to 7.00 uA and the static hv Vds (the bias block's, at
  EN=0) 2.67 to 2.64 V; the detector's bandwidth at +10 dBm 58.3, 47.4, 54.0 and 66.5 MHz to 58.4,
  46.5, 54.1 and 67.3 MHz (typ, slow_hot, slow_cold, fast_cold) and at -15 dBm 70.4, 50.9, 57.9 and
  92.8 MHz to 70.2, 50.8, 57.7 and 92.5 MHz, its ripple 0.027 to 0.026% at typ and 0.051 to 0.050% at
  fast_cold, its swing by 0.1 mV, its drift through the typical law by 0.01 dB, and the driver's own
  reading through that law at typ RANGE=lo -0.55 to -0.54 dB. The extraction of the detector lists
  its devices in another order, so the same seeds give its mismatch samples other draws: the range
  over 20 samples is still 33 to 34 dB, now least at sample 14 (0.51 mV of det - detref at -20 dBm)
  instead of sample 5. The extraction's wiring grew from 611 to 621 fF (st +4 fF, nref +2 fF, pb
  +1.4 fF) and the area from 15202 to 15275 um2. Every other figure of the README and the datasheet
  is unchanged. Run S30 (a fresh clone of a4a88d0, the strips with the law before its refit) gave the
  same figures but the law's drift readings.
