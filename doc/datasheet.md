# haydrive datasheet (preliminary: schematic)

2.44 GHz differential class-AB linear pre-driver, IHP SG13G2. Every figure and curve on this page is
from the **schematic with estimated wire loads**, from run **S1**: `.ci/run` (its `make test`, so `signoff run
signoff/haydrive.toml`) on a fresh clone of commit 1a1e6c3, 2026-12-21, unless a line names another run. No figure is
yet from an extracted layout or from the model.

## Pins

| pin | kind | level | what it does |
|---|---|---|---|
| inp, inn | RF input | AC-coupled | 100-ohm differential input |
| out | RF output | AC-coupled | 50-ohm single-ended output (lattice balun) |
| en | static CMOS | 0 / vdd | 1: on; 0: reference off, all gates at vss, vcas held near 1.5 V |
| range | static CMOS | 0 / vdd | 1: RANGE=hi, segments A and B; 0: RANGE=lo, segment A alone |
| vdd | supply | 1.08 to 1.32 V | input stage, bias mirrors, pin buffers |
| vddhv | supply | 3.0 to 3.6 V | output stage, reference, level shifter |
| vss | ground | 0 | one substrate ground |

Temperature -20 to 85 C. No pin is trimmed.

## Figures (run S1)

| figure | RANGE | typ | slow_hot | slow_cold | fast_cold | limit |
|---|---|---|---|---|---|---|
| gain at 2.44 GHz (dB) | hi | 16.95 | 15.62 | 15.39 | 17.69 | >= 12 |
| gain step hi - lo (dB) | | 5.88 | 5.84 | 5.85 | 5.91 | 4.5 to 7.5 |
| tone gain, -30 dBm available (dB) | hi | 16.94 | 15.56 | 15.33 | 17.71 | >= 12 |
| output P1dB (dBm) | hi | 11.06 | 7.32 | 9.94 | 13.19 | >= 5 |
| output P1dB (dBm) | lo | 5.70 | 1.74 | 4.63 | 7.77 | (none) |
| AM-PM, -20 dBm to P1dB - 3 dB (deg) | hi | 0.30 | 0.08 | 1.12 | 0.23 | <= 4 (stretch 2) |
| AM-PM, -20 dBm to P1dB - 3 dB (deg) | lo | 0.95 | 0.32 | 1.91 | 1.19 | <= 4 (stretch 2) |
| HD2 at P1dB - 3 dB (dBc) | hi | -45.5 | -40.3 | -36.7 | -40.5 | stretch -40 |
| HD2 at P1dB - 3 dB (dBc) | lo | -45.0 | -39.7 | -36.4 | -40.5 | stretch -40 |
| worst differential S11, 2.40-2.50 GHz (dB) | both | -12.58 | -11.75 | -12.09 | -12.71 | <= -9 |
| least mu, 0.1-10 GHz | both | 1.014 | 1.017 | 1.017 | 1.011 | > 1 |
| start-up after EN, within 1% (us) | hi | 0.42 | 0.57 | 0.62 | 0.31 | <= 1 |
| supply power, no drive (mW) | hi | 53.87 | | | | <= 75 (typ) |
| EN=0 supply current (uA) | | 5.4 | 4.9 | 4.3 | 6.8 | (none) |

Mismatch, 20 fixed-seed samples at typ: gain 16.22 to 17.83 dB, supply power 49.7 to 59.8 mW.
The mismatch of idle power comes mostly from the small replica CS (one finger, 1/20 of a segment).

## Curves

Both plots are generated files: `make plots` (`haydrive/plots.py`) writes them from run S1's folders.

![AM-AM and AM-PM](ampm.png)

Gain and output phase against output power at 2.44 GHz, both ranges, four corners (run S1, `sweep`
bench, the extractor's per-step rows; schematic). The grey band is the +-4 degree limit; AM-PM is read
from -20 dBm output to 3 dB below each curve's own P1dB.

![S-parameters and stability](sparam.png)

Transducer gain and differential S11 from 2.0 to 3.0 GHz, and mu from 0.1 to 10 GHz, both ranges, four
corners (run S1, `sparam` bench; schematic). The grey band is 2.40-2.50 GHz. The gain peak falls to
2.34-2.35 GHz at the slow corners, where the kit's MIM capacitance is 10% high (review item R1, open).

## The trap

At slow_cold, RANGE=hi (run S3, `make trapcap`, schematic), against a 0.71 pF capacitor of the same
carrier reactance on each drain:

| at slow_cold, RANGE=hi | with the traps | with capacitors |
|---|---|---|
| HD2 at P1dB - 3 dB (dBc) | -36.7 | -25.8 |
| AM-PM to P1dB - 3 dB (deg) | 1.12 | 1.10 |
| gain (dB) | 15.34 | 15.81 |
| output P1dB (dBm) | 9.94 | 10.17 |

The trap sets HD2; the AM-PM of this pseudo-differential
stage hardly moves with it, because the 2f0 at the outer drains is common-mode and the drains are far
above the knee at P1dB - 3 dB (finding R5).

## Not on this page yet

The split of the transistor AM-PM among its four mechanisms (gate capacitance with source resistance,
drain-gate feedback, load mistuning, harmonics) comes from the Verilog-A model, which is not built yet;
so do the model's two-tone and modulated-envelope records. The section 4.1 term alone, from its closed form, is in
the design notes. Layout figures come with the drawn core.
