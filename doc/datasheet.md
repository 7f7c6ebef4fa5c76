# haydrive datasheet

haydrive is a 2.44 GHz differential class-AB linear pre-driver on IHP SG13G2. A resistive-feedback
input stage drives, per side, two equal output segments (an lv common source under an hv cascode),
joined under a second hv cascode whose gate follows 0.3 of the drain swing. A series LC trap at
4.88 GHz sits on each drain, and a lumped lattice balun turns the 300-ohm differential drain load into
50 ohms. A replica of one fifth of a segment sets the idle current by ratio, from a constant-gm
reference.

Every figure and curve on this page is from run **S6** (`.ci/run`, so `signoff run` of both
configurations, on a fresh clone of the commit named in the README), with `hd_core` simulated from its
extracted layout and every other block from its schematic with estimated wire loads, unless a line
names another run. No figure is from the model yet.

## Pins

| pin | kind | level | what it does |
|---|---|---|---|
| inp, inn | RF input | AC-coupled | 100-ohm differential input |
| out | RF output | AC-coupled | 50-ohm single-ended output (lattice balun) |
| en | static CMOS | 0 / vdd | 1: on; 0: reference off, all gates at vss, vcas held near 1.3 V |
| range | static CMOS | 0 / vdd | 1: RANGE=hi, segments A and B; 0: RANGE=lo, segment A alone |
| vdd | supply | 1.08 to 1.32 V | input stage, bias mirrors, pin buffers |
| vddhv | supply | 3.0 to 3.6 V | output stage, reference, level shifter |
| vss | ground | 0 | one substrate ground |

Temperature -20 to 85 C. No pin is trimmed.

## Modes

| EN | RANGE | state |
|---|---|---|
| 0 | either | reference off, every output gate at vss, vcas held at 1.25 to 1.33 V, 4.3 to 7.6 uA from both supplies |
| 1 | 1 | segments A and B on; every x node raised about 0.25 V above the gate bias by the replica |
| 1 | 0 | segment B's gates at vss, its cascodes on vcas; the raise is off, so B's idle x node stays within the lv rating |

## Figures (run S6, extracted core)

| figure | typ | slow_hot | slow_cold | fast_cold | limit |
|---|---|---|---|---|---|
| gain at 2.44 GHz, RANGE=hi (dB) | 17.74 | 16.37 | 16.54 | 18.17 | >= 12 |
| gain at 2.44 GHz, RANGE=lo (dB) | 11.37 | 9.98 | 10.15 | 11.83 | |
| gain step hi - lo (dB) | 6.37 | 6.39 | 6.38 | 6.34 | 4.5 to 7.5 |
| least gain 2.40-2.50 GHz, RANGE=hi (dB) | 17.54 | 16.17 | 16.35 | 17.81 | >= 12 (project) |
| tone gain, -30 dBm available, RANGE=hi (dB) | 17.75 | 16.33 | 16.50 | 18.22 | >= 12 |
| output P1dB, RANGE=hi (dBm) | 11.25 | 7.21 | 9.71 | 13.41 | >= +5 |
| output P1dB, RANGE=lo (dBm) | 3.69 | 0.65 | 3.35 | 4.92 | |
| AM-PM to P1dB - 3 dB, RANGE=hi (deg) | 0.13 | 0.54 | 0.76 | 0.41 | <= 4 (stretch 2) |
| AM-PM to P1dB - 3 dB, RANGE=lo (deg) | 1.02 | 0.47 | 2.47 | 1.15 | <= 4 (stretch 2) |
| HD2 at P1dB - 3 dB, RANGE=hi (dBc) | -45.1 | -40.5 | -36.6 | -39.9 | stretch -40 |
| HD2 at P1dB - 3 dB, RANGE=lo (dBc) | -45.4 | -39.6 | -36.1 | -41.0 | stretch -40 |
| worst differential S11, 2.40-2.50 GHz, both ranges (dB) | -12.24 | -11.49 | -11.86 | -12.34 | <= -9 |
| least mu, 0.1-10 GHz, both ranges | 1.013 | 1.016 | 1.016 | 1.011 | > 1 |
| start-up after EN, within 1% (us) | 0.43 | 0.46 | 0.48 | 0.37 | <= 1 |
| supply power, no drive, RANGE=hi (mW) | 64.1 | | | | <= 75 (typ) |
| EN=0 supply current (uA) | 5.8 | 5.0 | 4.3 | 7.6 | |

Mismatch, 20 fixed-seed samples at typ: gain 17.33 to 18.19 dB, supply power 61.2 to 67.7 mW,
output-stage idle current 12.81 to 14.45 mA (13.54 mA without mismatch; sigma over mean 3.56%).

## Device stress (run S6, extracted core)

The project's own rules: static Vds, Vgs and Vgd of every device of the whole driver within 3.3 V
(hv) and 1.5 V (lv) at EN=0 and at EN=1 in both ranges (the `stress` bench); RF peak Vds within
4.5 V (hv) and 1.65 V (lv) at the first drive step 6 dB past each corner's own input P1dB, and under
5.0 V over the whole sweep to +8 dBm available (the `sweep` bench).

| device stress (V) | typ | slow_hot | slow_cold | fast_cold | rule |
|---|---|---|---|---|---|
| static hv, worst abs(Vds) | 2.38 | 2.14 | 2.13 | 2.63 | 3.3 |
| static hv, worst abs(Vgs) or abs(Vgd) | 2.78 | 2.51 | 2.44 | 3.08 | 3.3 |
| static lv, worst abs(Vds), abs(Vgs) or abs(Vgd) | 1.25 | 1.34 | 1.20 | 1.32 | 1.5 |
| RF hv peak 6 dB past P1dB, RANGE=hi / lo | 2.56 / 1.77 | 2.13 / 1.57 | 2.35 / 1.71 | 2.94 / 2.10 | 4.5 |
| RF lv peak 6 dB past P1dB, RANGE=hi / lo | 1.19 / 1.05 | 1.24 / 1.15 | 1.15 / 1.11 | 1.14 / 1.09 | 1.65 |
| hv peak over the whole sweep, RANGE=hi / lo | 2.58 / 1.87 | 2.18 / 1.61 | 2.36 / 1.71 | 2.98 / 2.22 | 5.0 |

## Curves

Both plots are generated files: `make plots` (`haydrive/plots.py`) writes them from run S6's folders.

![AM-AM and AM-PM](ampm.png)

Gain and output phase against output power at 2.44 GHz, both ranges, four corners (run S6, `sweep`
bench, the extractor's per-step rows; extracted core). The grey band is the +-4 degree limit; AM-PM is
read from -20 dBm output to 3 dB below each curve's own P1dB.

![S-parameters and stability](sparam.png)

Transducer gain and differential S11 from 2.0 to 3.0 GHz, and mu from 0.1 to 10 GHz, both ranges, four
corners (run S6, `sparam` bench; extracted core). The grey band is 2.40-2.50 GHz. The RANGE=hi gain
peaks at 2.52 GHz at typical and 2.41 GHz at the slow corners, where the kit's MIM is 10% high; the
band's least gain is the figure that counts (design review R15).

## Layout

![hd_core layout](hd_core_layout.png)

`hd_core` (`layout/hd_core.py`, gdstk with the kit's PCells) is 7916 um2: per side the segments A and B
in A-B-B-A finger groups, p left and n right, mirrored; the replica and its resistor in the centre with
a dummy beside it; the lower and upper cascode rows above their cs; the bootstrap capacitors and
resistors above the rows; a substrate tie ring. It passes the kit's KLayout DRC and netgen LVS, and its
Magic extraction (514 fF of wiring) is what every bench simulates, with its fingers merged into the
schematic's multi-finger devices (`layout/merge_fingers.py`). Replica tracking on the extracted core:
-0.06% to +0.62% over the corners (run S6, `signoff/hd_core.toml`, limit +-5%), and -4.10% to
+4.42% with the cascode bias moved 0.15 V either way against the replica's (run V1, `make vcas-shift`).

## The trap

At slow_cold, RANGE=hi (run S8, `make trapcap` on the commit of run S6, extracted core), against a
0.71 pF capacitor of the same carrier reactance on each drain:

| at slow_cold, RANGE=hi | with the traps | with capacitors |
|---|---|---|
| HD2 at P1dB - 3 dB (dBc) | -36.6 | -26.9 |
| AM-PM to P1dB - 3 dB (deg) | 0.76 | 0.60 |
| gain (dB) | 16.51 | 16.94 |
| output P1dB (dBm) | 9.71 | 9.90 |

The trap takes 9.7 dB off HD2 and costs 0.4 dB of gain (its Q = 10 coil). The AM-PM of this
pseudo-differential stage hardly depends on it, 0.16 degree more with the traps here, because the
2f0 at the outer drains is common-mode and the drains are far above the knee at P1dB - 3 dB (design
review R5). The trap's own MIM is 10% high at this corner, so its null sits near 4.65 GHz; that is
why HD2 misses the -40 dBc stretch row here.

## Not on this page yet

The split of the transistor AM-PM among its four mechanisms (gate capacitance with source resistance,
drain-gate feedback, load mistuning, harmonics) comes from the Verilog-A model, which is not built yet,
and so do the model's two-tone and modulated-envelope records. The section 4.1 term alone, from its
closed form, is in the design notes.
