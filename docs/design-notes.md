# Design notes: failures met on the way, their causes and fixes

Each note: what failed, why, what fixed it (or why it stands). Figures are from the schematic with
estimated wire loads, from the runs named.

## Input stage: gain to the segment gates short of the budget
- Failed: the budget asks about 4 (12 dB) from the input-stage input to each segment gate; the first
  cut of `hd_input` gives 2.6 to 3.0 (8.3 to 9.4 dB) over the four corners (block bench with four
  stand-in segments as its load, schematic).
- Why: with the input matched the drain gain is 1 - RF/Rin, and reaching 4 at Rin = 50 ohm needs
  gm*|Z_drain| of about 6.5. The drain floor (0.45 V at vdd = 1.08 V, res wcs) caps I*RL near 0.55 V,
  so RL stays at 82 ohm, and the CS's own output conductance (gm/gds about 19) and about 0.3 pF of
  segment gates load the drain further. gm*RL does not depend on the current, so more current does
  not help; sweeps of W, L, RL, RF and Cin found at most 2.9 with S11 at -10 dB or better.
- Standing: the whole driver still has 3.3 dB of margin on gain_hi at its worst corner (15.28 dB at
  slow_cold against 12 dB, `signoff sim ... sparam` at the four corners), so the first cut keeps the
  plan's topology. The lever, measured in the block bench only and not adopted: a 15 nH coil with
  30 ohm from drain to vdd beside RL = 180 ohm (gain 4.2 to 4.8), at the cost of a coil in the input
  stage and a 1.77 V drain peak at fast_cold under overdrive, over the 1.65 V lv stress rule.

## Input stage: mu below 1 above 8 GHz
- Failed: the input stage with its load had mu of 0.92 to 0.93 from 8 to 40 GHz (block bench).
- Why: above 8 GHz the CS still has gain and RF feeds it back with little loss in the gate loop.
- Fix: 10 ohm of rppd in series with each CS gate; mu is then at least 1.03 from 1 MHz to 40 GHz, for
  0.05 of gain.

## Input stage: slow bias settling after enable
- Failed: with a 3 kohm gate feed and a 4 pF DC block in RF, the CS drains took 0.6 to 0.8 us to settle
  after `ibi` arrived, and through the 2 pF couplings their slow ramp pulled the output-stage gates off
  their bias (the whole driver's output current settled 1.1 us after EN at typical).
- Why: the RF DC block charges through the gate feed with the stage's low-frequency gain behind it
  (Miller), so the gate's time constant is the feed resistance times about (1 + gm*RL) times Cf; a
  drain ramp dV/dt shifts each coupled gate by Rfeed*Cc*dV/dt.
- Fix: gate feed 1 kohm and Cf 3 pF (22 ohm at f0 beside RF = 280 ohm). The drains settle in 0.28 to
  0.40 us, and the whole driver's start-up is 0.31 to 0.62 us over the corners.

## Bias: every hv path cascoded for EN=0 at 3.6 V
- Failed (in the block's first sizing): with EN=0 at vddhv = 3.6 V, single hv devices from vddhv to a
  node at vss would hold more than 3.3 V of Vds.
- Fix: a 5 uA rppd string gives 0.45 and 0.25 of vddhv as cascode gate biases; every path from vddhv to
  vss in `hd_bias` is cascoded on them. Peak static Vds at EN=0 is 2.44 V on an hv device and 1.32 V on
  an lv one (block bench, four corners); in the whole driver the core's cascode holds 2.41 V at
  fast_cold (`startup` bench).

## Output tuning: gain peak below the band at the slow corners (finding R1)
- Failed: the RANGE=hi gain peaks at 2.41 GHz at typical but at 2.30 GHz at slow_hot and slow_cold,
  and at 2.54 GHz at fast_cold (`sparam`, `peak_ghz_hi`).
- Why: every capacitance that the feed coils and the lattice resonate is mostly cap_cmim (the trap's
  0.71 pF, the lattice's 0.53 pF, the DC blocks), and the kit's cap_wcs is 1.1 times the typical MIM
  capacitance: about -5% in every resonance, -0.12 GHz at 2.44 GHz. The response is broad (the Q = 10
  coils and the 300-ohm load), so gain in the band holds (15.3 dB at slow_cold), but the peak moves.
- Standing: open in the review table. Centring typical at 2.45 GHz still leaves the slow corners near
  2.33 GHz; a peak inside 2.40-2.50 GHz at both MIM extremes needs less MIM in the resonance (device
  and metal capacitance) or a trim, which the specification excludes.
