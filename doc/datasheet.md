# haydrive datasheet

haydrive is a 2.44 GHz differential class-AB linear pre-driver on IHP SG13G2. A resistive-feedback
input stage drives, per side, two equal output segments (an lv common source under an hv cascode),
joined under a second hv cascode whose gate follows 0.3 of the drain swing. A series LC trap at
4.88 GHz sits on each drain, and a lumped lattice balun turns the 300-ohm differential drain load into
50 ohms, with a second series trap at 4.88 GHz on its output. A replica of two fifths of a segment
sets the idle current by ratio, from a constant-gm reference. A Verilog-A model of the output stage
(`models/hd_core.va`), fitted at each corner to the drawn core, stands in for it in the records too
long for transistors.

Every figure on this page is from run **S20** (`.ci/run`, so `signoff run` of both configurations,
on a fresh clone of commit 2509a43 with an empty HOME), with `hd_core` simulated from its extracted
layout and every other block from its schematic with estimated wire loads, unless a line names
another run or says that it comes from the model.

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

## Figures (run S20, extracted core)

| figure | typ | slow_hot | slow_cold | fast_cold | limit |
|---|---|---|---|---|---|
| gain at 2.44 GHz, RANGE=hi (dB) | 17.75 | 16.40 | 16.56 | 18.34 | >= 12 |
| gain at 2.44 GHz, RANGE=lo (dB) | 11.40 | 10.03 | 10.20 | 12.02 | |
| gain step hi - lo (dB) | 6.35 | 6.37 | 6.36 | 6.32 | 4.5 to 7.5 |
| least gain 2.40-2.50 GHz, RANGE=hi (dB) | 17.56 | 16.23 | 16.41 | 18.03 | >= 12 (project) |
| tone gain, -30 dBm available, RANGE=hi (dB) | 17.76 | 16.36 | 16.53 | 18.38 | >= 12 |
| output P1dB, RANGE=hi (dBm) | 11.18 | 7.12 | 9.62 | 13.47 | >= +5 |
| output P1dB, RANGE=lo (dBm) | 3.70 | 0.67 | 3.35 | 5.09 | |
| AM-PM to P1dB - 3 dB, RANGE=hi (deg) | 0.07 | 0.64 | 0.64 | 0.30 | <= 4 (stretch 2) |
| AM-PM to P1dB - 3 dB, RANGE=lo (deg) | 1.01 | 0.44 | 2.40 | 1.13 | <= 4 (stretch 2) |
| HD2 at P1dB - 3 dB, RANGE=hi (dBc) | -63.5 | -51.3 | -47.4 | -55.3 | stretch -40 |
| HD2 at P1dB - 3 dB, RANGE=lo (dBc) | -63.8 | -50.2 | -46.7 | -56.3 | stretch -40 |
| worst differential S11, 2.40-2.50 GHz, both ranges (dB) | -12.24 | -11.49 | -11.86 | -12.34 | <= -9 |
| least mu, 0.1-10 GHz, both ranges | 1.013 | 1.016 | 1.016 | 1.011 | > 1 |
| start-up after EN, within 1% (us) | 0.59 | 0.67 | 0.62 | 0.51 | <= 1 |
| bias settling after RANGE falls / rises, within 1% (us) | 0.25 / 0.12 | 0.28 / 0.15 | 0.24 / 0.23 | 0.24 / 0.09 | <= 1 (project) |
| supply power, no drive, RANGE=hi / lo (mW) | 66.2 / 43.9 | | | | <= 75 (typ, RANGE=hi) |
| EN=0 supply current (uA) | 5.8 | 5.1 | 4.3 | 7.6 | |

Mismatch, 20 fixed-seed samples at typ: gain 17.39 to 18.15 dB, supply power 63.5 to 69.2 mW,
output-stage idle current 12.92 to 14.15 mA (13.51 mA without mismatch; sigma over mean 2.33%, the
project's row 3.3%).

Start-up is slower than with the four-finger replica, which gave 0.46 us at slow_hot and 0.48 us at
slow_cold on otherwise the same design (the `startup` bench while designing). The replica's feed
doubled with it, and its 2320 um pmos hangs on the reference's mirror gate; no run has separated that
from the replica's own nodes.

## Phase budget (run S20, extracted core)

The `sweep` bench splits the AM-PM along the signal path: each term is the change, from -20 dBm
output to 3 dB below P1dB, of one node's phase against the node before it, reading differential node
voltages (source EMF, input-stage drain, segment gate, x, y, drain, output). Segments A and B are
branches, each summing to the total on its own; the table gives branch A, and branch B where it
differs. The terms sum to the signed AM-PM exactly.

| corner, RANGE | input stage | gate | x (A / B) | y (A / B) | drain | output | total |
|---|---|---|---|---|---|---|---|
| typ, hi | -0.01 | +0.02 | -1.58 / -1.61 | +0.35 / +0.38 | +1.28 | +0.00 | +0.07 |
| typ, lo | -0.03 | +0.01 | -1.39 | +0.78 | +1.63 | +0.00 | +1.01 |
| slow_hot, hi | -0.00 | +0.01 | -1.25 / -1.29 | -0.16 / -0.12 | +0.76 | -0.01 | -0.64 |
| slow_hot, lo | -0.01 | +0.01 | -0.98 | +0.26 | +1.15 | +0.00 | +0.44 |
| slow_cold, hi | +0.04 | +0.02 | -2.19 / -2.29 | +0.86 / +0.97 | +1.89 | +0.01 | +0.64 |
| slow_cold, lo | -0.01 | +0.02 | -2.10 | +2.03 | +2.46 | +0.00 | +2.40 |
| fast_cold, hi | -0.04 | +0.03 | -1.83 / -1.84 | +0.86 / +0.86 | +1.27 | +0.01 | +0.30 |
| fast_cold, lo | -0.05 | +0.02 | -1.63 | +1.03 | +1.76 | +0.00 | +1.13 |

In RANGE=lo segment B's gate is at vss, so its branch terms (large and opposite at x and y) carry no
signal and are left out. The input stage and the gate network move the phase by 0.05 degree at most.
In every case the common source's transfer to x lags by 1 to 2.3 degrees with drive, and the two
cascodes (x to y, y to the drain) lead by more. RANGE=lo differs from RANGE=hi in the cascodes: at
slow_cold the x-to-y term is +2.03 against +0.86 degree and the drain term +2.46 against +1.89,
because with segment B off the upper cascode runs at half its current, and the pole at y moves further
with the class-AB average current. The load and balun add nothing that moves (the output term).

## Device stress (run S20, extracted core)

The project's own rules: static Vds, Vgs and Vgd of every device of the whole driver within 3.3 V
(hv) and 1.5 V (lv) at EN=0 and at EN=1 in both ranges (the `stress` bench); RF peak Vds within
4.5 V (hv) and 1.65 V (lv) at the first drive step 6 dB past each corner's own input P1dB, and under
5.0 V over the whole sweep to +8 dBm available (the `sweep` bench). Each upper cascode's drain is
also held to vss under 12 V, the hv nmos drain junction's breakdown in the kit's SG13G2 Process
Specification (section 2.4); the kit states no operating rating for that junction.

| device stress (V) | typ | slow_hot | slow_cold | fast_cold | rule |
|---|---|---|---|---|---|
| static hv, worst abs(Vds) | 2.39 | 2.15 | 2.10 | 2.64 | 3.3 |
| static hv, worst abs(Vgs) or abs(Vgd) | 2.80 | 2.53 | 2.45 | 3.10 | 3.3 |
| static lv, worst abs(Vds), abs(Vgs) or abs(Vgd) | 1.25 | 1.34 | 1.20 | 1.32 | 1.5 |
| RF hv peak 6 dB past P1dB, RANGE=hi / lo | 2.54 / 1.78 | 2.10 / 1.56 | 2.33 / 1.69 | 2.89 / 2.11 | 4.5 |
| RF lv peak 6 dB past P1dB, RANGE=hi / lo | 1.19 / 1.05 | 1.23 / 1.16 | 1.16 / 1.12 | 1.15 / 1.09 | 1.65 |
| hv peak over the whole sweep, RANGE=hi / lo | 2.57 / 1.88 | 2.17 / 1.59 | 2.35 / 1.69 | 2.91 / 2.23 | 5.0 |
| drain to vss over the whole sweep, RANGE=hi / lo | 5.32 / 4.27 | 4.46 / 3.73 | 4.67 / 3.83 | 6.17 / 4.82 | 12 (breakdown) |

## Curves

The plots are generated files: `make plots RUN=S20` (`haydrive/plots.py`) writes them from run S20's
folders, and each plot's title names that run. The split's plot further down comes from the records
of `make model` (run M3) and has not been drawn again since.

![AM-AM and AM-PM](ampm.png)

Gain and output phase against output power at 2.44 GHz, both ranges, four corners (run S20, `sweep`
bench, the extractor's per-step rows; extracted core). The grey band is the +-4 degree limit; AM-PM is
read from -20 dBm output to 3 dB below each curve's own P1dB.

![S-parameters and stability](sparam.png)

Transducer gain and differential S11 from 2.0 to 3.0 GHz, and mu from 0.1 to 10 GHz, both ranges, four
corners (run S20, `sparam` bench; extracted core). The grey band is 2.40-2.50 GHz. The RANGE=hi gain
peaks at 2.53 GHz at typical and 2.42 GHz at the slow corners, where the kit's MIM is 10% high; the
band's least gain is the figure that counts (design review R15).

## The output-stage model

`models/hd_core.va` holds one device, `hd_fet`, written as the equations of "Identifying Mechanisms of
AM-PM Distortion in Large Signal Amplifiers": the EKV drain current as forward minus reverse current
(section 3), with a slope factor, mobility reduction, channel-length modulation and drain-induced
barrier lowering fitted; a gate charge whose capacitance rises from cmin to cmax across threshold as a
tanh (section 4.1); a constant drain-gate capacitance (section 4.2); a drain-bulk junction; a gate
resistance in front of all of them; and the drain's share of the channel charge, -cp q_f on the
drain and its opposite on the source. The last two carry the 10 to 25 ps by which the kit's hv
devices deliver their drain current late at 2.44 GHz: the inner gate trails its drive by rg times
its capacitance (rg is fitted at 33 to 38 ohm in run S20; the kit's hv devices carry an rgo of
35 ohm), and the partition charge adds a delay cp / gm. `models/hd_core.sp` puts one `hd_fet` in the place of each of the core's
devices, with the bootstrap's and the replica's kit passives, so the whole driver runs with the model
and every other block as transistors; the load, traps and balun stay as they are and give the load
and harmonic phase (sections 4.3 and 4.4). The replica's two devices are segment A's, scaled by 8/20.

The `model` bench fits every device at each corner (`haydrive/fit.py`) from DC sweeps of the
extracted core with its inner nodes forced (each device's current over gate, source and drain
voltages, the others held off) and from AC runs at 2.44 GHz with one node excited at a time (gate
charge, drain-gate and junction capacitance, and from the drain's charge and in-phase current the
delay that gives rg and cp), less the model's own passives. Then it sweeps the whole driver once
with the model and once with the transistors. Run S20:

| corner, RANGE | gain (dB), model / transistors | output P1dB (dBm), model / transistors | AM-PM (deg), model / transistors | difference (deg), limit 1 |
|---|---|---|---|---|
| typ, hi | 17.44 / 17.76 | 11.68 / 11.18 | 0.82 / 0.07 | 0.76 |
| typ, lo | 11.23 / 11.41 | 4.59 / 3.70 | 1.03 / 1.01 | 0.03 |
| slow_hot, hi | 16.25 / 16.37 | 8.22 / 7.12 | 0.24 / 0.64 | 0.39 |
| slow_hot, lo | 10.09 / 10.00 | 1.99 / 0.67 | 0.58 / 0.44 | 0.14 |
| slow_cold, hi | 16.41 / 16.53 | 9.84 / 9.62 | 1.04 / 0.64 | 0.40 |
| slow_cold, lo | 10.27 / 10.17 | 3.90 / 3.35 | 1.65 / 2.40 | 0.76 |
| fast_cold, hi | 17.91 / 18.39 | 13.36 / 13.47 | 1.11 / 0.30 | 0.81 |
| fast_cold, lo | 11.64 / 12.07 | 5.65 / 5.09 | 1.16 / 1.13 | 0.03 |

The model's AM-PM is within 1 degree of the transistors' at every corner in both ranges (0.81 degree
at most, fast_cold RANGE=hi). Its gain is within 0.5 dB of the transistors' (0.48 dB low at
fast_cold RANGE=hi), and its output P1dB from 0.11 dB low to 1.32 dB high (slow_hot RANGE=lo). The
fitted EKV current's transconductance overshoots the kit's by up to a quarter above about 2 V of
gate-source voltage (design notes), which would let the model compress late; no run has isolated
it. In RANGE=hi the model's AM-PM is the larger at three corners of four, by up to 0.81 degree
(fast_cold). A core with segment B steered between the sides and denser upper cascodes, tried for
RANGE=lo's linearity, took the model's RANGE=hi error to 1.002 degree at fast_cold (design notes), so
the model's margin in RANGE=hi is what limits such changes.

![model against transistors](model.png)

Output phase against output power, the model's and the transistors' sweeps of the `model` bench,
each corner, both ranges (run S20).

## Layout

![hd_core layout](hd_core_layout.png)

`hd_core` (`layout/hd_core.py`, gdstk with the kit's PCells) is 7916 um2: per side the segments A and B
in A-B-B-A finger groups, p left and n right, mirrored; the eight-finger replica and its resistor in
the centre with a dummy finger on each side; the lower and upper cascode rows above their cs; the
bootstrap capacitors and resistors above the rows; a substrate tie ring. It passes the kit's KLayout
DRC and netgen LVS (run S20, `signoff/hd_core.toml`), and its Magic extraction (525 fF of wiring) is
what every bench simulates, with its fingers merged into the schematic's multi-finger devices
(`layout/merge_fingers.py`). Replica tracking on the extracted core: -0.23% to +0.48% over the
corners (run S20, limit +-5%). With the cascode bias moved 0.15 V either way against the replica's it
was -4.10% to +4.42% with the four-finger replica (run V1, `make vcas-shift`); that study was not run
again on the eight-finger replica. The picture is generated by `python3 layout/hd_core.py --png`.

## The traps

Each drain carries a series LC to ground at 4.88 GHz (2.0 nH, 0.53 pF), which shorts the second
harmonic where it forms and is 0.71 pF at the carrier ("Identifying Mechanisms of AM-PM Distortion in
Large Signal Amplifiers", section 4.4). In this pseudo-differential stage the drains' 2f0 is
common-mode, and the lattice balun passes a common-mode drain voltage to the output at about half its
amplitude. The drain traps' MIM is 10% off at the cap corners, so their null moves about 5%, which
left HD2 at -36.1 dBc at slow_cold. A second series trap at 4.88 GHz (3.0 nH, 0.355 pF) on the 50-ohm
output shorts what the lattice passes against the lattice's own -j81 ohm at 2f0, and is 0.47 pF across
the load at the carrier, absorbed by 3.3 nH feed coils (design notes).

At slow_cold, RANGE=hi (run T1, `make trapcap` on commit 2509a43, extracted core), against a 0.71 pF
capacitor of the same carrier reactance on each drain, the output trap kept:

| at slow_cold, RANGE=hi | with the drain traps | with capacitors |
|---|---|---|
| HD2 at P1dB - 3 dB (dBc) | -47.4 | -40.1 |
| AM-PM to P1dB - 3 dB (deg) | 0.64 | 0.48 |
| gain (dB) | 16.53 | 16.99 |
| output P1dB (dBm) | 9.62 | 9.84 |

The drain traps take 7.3 dB off HD2 and cost 0.5 dB of gain (their Q = 10 coils). The AM-PM hardly
depends on them, 0.16 degree more with the traps, because the 2f0 at the outer drains is common-mode
and the drains are far above the knee at P1dB - 3 dB (design review R5).

## Records of the model

Run M3 is `make model` (13.1 min with eight ngspice runs at a time) on commit 102add0, on the design
as it was before the output trap and the eight-finger replica (`make model` was not run again), with
the model fitted at typ and slow_cold from the extracted core; its tables and curves are in build/model/
(records.md, records.csv). Every figure in this section is from the model, except the transistor
columns.

The four mechanisms of AM-PM ("Identifying Mechanisms of AM-PM Distortion in Large Signal
Amplifiers", sections 4.1 to 4.4) are switched off in the model in turn: every device's gate
capacitance held at its own idle value, the drain-gate capacitance removed, the feed coils scaled
until the load that the upper cascodes' channel current sees is in phase at P1dB - 3 dB (by 1.17 at
typ, 1.02 at slow_cold), and each trap made a lossless series LC at exactly 4.88 GHz. Each column is
the AM-PM that the mechanism removes, the model's signed AM-PM at P1dB - 3 dB less that without it.

| corner, RANGE | gate capacitance | drain-gate feedback | load mistuning | harmonics | sum | model | transistors | transistors less sum |
|---|---|---|---|---|---|---|---|---|
| typ, hi | -0.01 | -0.15 | -0.07 | +0.01 | -0.21 | +0.82 | +0.11 | +0.32 |
| typ, lo | -0.08 | +0.13 | -0.10 | +0.01 | -0.05 | +1.03 | +1.02 | +1.06 |
| slow_cold, hi | -0.17 | -0.12 | -0.01 | +0.03 | -0.27 | +1.04 | +0.69 | +0.96 |
| slow_cold, lo | -0.53 | +0.25 | -0.02 | +0.02 | -0.29 | +1.66 | +2.44 | +2.73 |

Outside the four, the model also carries the drain's share of the channel charge, which the kit's hv
devices show; with it removed (cp = 0 in every card) the model's AM-PM rises by 0.26 (typ, hi), 0.24
(typ, lo), 0.31 (slow_cold, hi) and 0.38 degree (slow_cold, lo).

![AM-PM split](split.png)

Switched off alone, none of the four removes much of the model's AM-PM: the drain-gate feedback
gives +0.13 and +0.25 degree in RANGE=lo, as the reference has it, and at most 0.15 degree against
it in RANGE=hi; holding the gate capacitance constant raises the model's AM-PM, by up to 0.53 degree
(slow_cold, RANGE=lo); retuning the load and shorting 2f0 ideally each move it by 0.10 degree or
less. The four add up to -0.29 to -0.05 degree against the model's +0.82
to +1.66, so the sum leaves 1.03 to 1.95 degrees of the model's own AM-PM unexplained, and 0.32 to
2.73 degrees of the transistors'. The split does not switch off the model's other nonlinear parts,
the drain junctions' capacitance against the drain swing, the class-AB bias that moves with drive,
and the input stage, which stays as transistors; what is left lies with them or with the
mechanisms' interaction, and neither was measured here.

| corner, RANGE | IM3 at -20 dBm total available (dBc) | IM3 at -10 dBm (dBc) | output power at -10 dBm (dBm) | envelope phase at -10 / -6 dBm (deg) |
|---|---|---|---|---|
| typ, hi | -46.3 | -27.8 | 6.72 | +0.74 / +1.55 |
| typ, lo | -46.2 | -27.7 | 0.50 | +1.43 / +2.96 |
| slow_cold, hi | -42.5 | -24.6 | 5.47 | +1.14 / +1.92 |
| slow_cold, lo | -42.2 | -24.5 | -0.67 | +1.83 / +3.35 |

Two tones at 2.44 GHz +- 10 MHz (`benches/two_tone.sp`), total available power in steps from -34 to
-4 dBm: the worse of the two IM3 products against the tone beside it, and the output envelope's
phase at its peak against the input envelope as the small-signal driver passes it (two-tone AM-PM).
IM3 relative to the tones rises 2 dB per dB of drive up to about -16 dBm.

| corner, RANGE | top output power (dBm) | AM-PM rising (deg) | AM-PM falling (deg) | largest rising less falling (deg) |
|---|---|---|---|---|
| typ, hi | 7.83 | +0.51 | +0.55 | -0.22 |
| typ, lo | 1.62 | +0.97 | +1.00 | -0.17 |
| slow_cold, hi | 6.58 | +0.81 | +0.84 | -0.37 |
| slow_cold, lo | 0.47 | +1.35 | +1.37 | -0.26 |

A carrier whose available power rises linearly in dB from -44 to -9 dBm in 1 us and falls back
(`benches/envelope.sp`): AM-PM cycle by cycle against the envelope, from -20 dBm output up, in each
direction. The two directions differ by less than half a degree, so the model shows little memory
over a 1 us envelope.

| corner, RANGE | HD2, traps / capacitors (dBc) | AM-PM, traps / capacitors (deg) |
|---|---|---|
| typ, hi | -45.0 / -27.3 | 0.82 / 0.72 |
| typ, lo | -45.5 / -27.6 | 1.03 / 0.97 |
| slow_cold, hi | -37.2 / -27.5 | 1.04 / 0.89 |
| slow_cold, lo | -36.9 / -27.0 | 1.66 / 1.56 |

The trap against a 0.709 pF capacitor of equal carrier reactance on each drain, on the model: as on
the transistors (run S8), the trap takes 10 to 18 dB off HD2 and adds 0.06 to 0.15 degree of AM-PM.
