# haydrive datasheet

haydrive is a 2.44 GHz differential class-AB linear pre-driver on IHP SG13G2. A resistive-feedback
input stage drives, per side, two equal output segments (an lv common source under an hv cascode),
joined under a second hv cascode whose gate follows 0.3 of the drain swing. A series LC trap at
4.88 GHz sits on each drain, and a lumped lattice balun turns the 300-ohm differential drain load into
50 ohms, with a second series trap at 4.88 GHz on its output. A replica of two fifths of a segment
sets the idle current by ratio, from a constant-gm reference. A Verilog-A model of the output stage
(`models/hd_core.va`), fitted at each corner and range to the drawn core, stands in for it in the
records too long for transistors.

Every figure on this page is from run **S31** (`.ci/run`, so `signoff run` of the whole driver's
configuration and of each drawn block's, on a fresh clone of commit b01620e with an empty HOME), with
the four transistor blocks (`hd_input`, `hd_core`, `hd_bias`, `hd_detect`) simulated from their
extracted layouts and the coils, traps and balun from their schematics, unless a line names another
run or says that it comes from the model. Against run S25 (commit b3d99f2) the bias block gained the
device that holds `ibi` at EN=0, which moved the EN=0 current, some static device voltages, the
mismatch samples and a few model figures in their last printed digit (run S27, commit 84626e2). The
driver then gained the output detector on `out` (run S29, commit 53dd616), which moved the gain by
0.06 dB, the AM-PM by 0.10 degree, HD2 by 2.6 dB, S22 by 0.13 dB and OIP3 by 0.10 dB at most against
run S27, and added 0.7 mW of supply power; the noise figure and S11 stayed as they were. The
detector's layout then gained two substrate tie strips (run S31), which moved HD2 in RANGE=hi by
0.1 dB at typ and fast_cold, two EN=0 figures at fast_cold and the detector's own figures in their
last printed digits against run S29. The design notes list every move.

## Pins

| pin | kind | level | what it does |
|---|---|---|---|
| inp, inn | RF input | AC-coupled | 100-ohm differential input |
| out | RF output | AC-coupled | 50-ohm single-ended output (lattice balun) |
| det, detref | analog output | about 0.3 to 0.6 V | output detector and its reference; an ADC reads det - detref (high impedance, through the detector's rppd filters) |
| en | static CMOS | 0 / vdd | 1: on; 0: reference off, all gates at vss, vcas held near 1.3 V |
| range | static CMOS | 0 / vdd | 1: RANGE=hi, segments A and B; 0: RANGE=lo, segment A alone |
| vdd | supply | 1.08 to 1.32 V | input stage, bias mirrors, pin buffers |
| vddhv | supply | 3.0 to 3.6 V | output stage, reference, level shifter |
| vss | ground | 0 | one substrate ground |

Temperature -20 to 85 C. No pin is trimmed.

## Output detector

`hd_detect` sits on `out` through a 51 fF tap. A tail-fed common source with a cascode amplifies the
tap for the bottom of the range and drives follower a; follower b reads a capacitive divider from the
tap for the top. Their twin, four times their size at the same current density, takes the gain
stage's drain low-passed to its mean, so det - detref cancels the DC level. Each output passes a
two-section rppd and cap_cmim low-pass. EN=0 turns the reference and the gain stage off.

The law is fitted as 20 log10(det - detref) in dBV, a polynomial of degree 4 in P/10 (P the output
power in dBm), weighted to least squares in power. The typical law is `benches/detect_typ_law.json`
(written by `make detect-law`). The figures are from run S31, the driver's `detect` bench on the
extracted block at each corner:

| figure | limit | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| range within 1 dB of the corner's own law (dB) | >= 25 | 34 | 34 | 34 | 34 |
| envelope bandwidth at +10 dBm (MHz) | >= 40 | 58.4 | 46.5 | 54.1 | 67.3 |
| envelope bandwidth at -15 dBm (MHz) | >= 40 | 70.2 | 50.8 | 57.7 | 92.5 |
| carrier ripple at -15 dBm (% of swing) | <= 1 | 0.026 | 0.014 | 0.016 | 0.050 |
| supply current, EN=1 (mA) | <= 1 | 0.580 | 0.419 | 0.411 | 0.783 |
| supply current, EN=0 (uA) | < 1 | 0.011 | 0.035 | 0.0002 | 0.007 |
| largest lv device voltage at +16.5 dBm (V) | <= 1.5 | 1.298 | 1.380 | 1.435 | 1.320 |
| swing of det - detref over the range (mV) | | 170.7 | 142.3 | 154.8 | 199.4 |
| drift through the typical law at -20 / +14 dBm (dB) | | -0.16 / -0.17 | -1.98 / -4.64 | +0.89 / -2.00 | +0.59 / +1.88 |
| largest drift over the range (dB, where) | | +0.21 (+2 dBm) | -6.79 (+11 dBm) | -4.82 (+9 dBm) | +6.26 (+5 dBm) |

The range reaches both ends of the bench (-20 and +14 dBm) at every corner, so the figure is a lower
bound. Over the 20 mismatch samples at typ (`signoff/hd_detect.toml`, the `detect_law` bench on the
extracted block) it is 34 dB in 19 samples and 33 dB in one, whose pair offset leaves 0.51 mV of
det - detref at -20 dBm against 2.5 mV at the typical corner. Over the samples det - detref at
-20 dBm spans 0.51 to 4.20 mV and the swing 169.2 to 173.9 mV.

The drift is the error of the power read through the typical law at another corner. It follows the
followers' conversion gain, which falls at the slow corners and with temperature, and is largest in
the upper half of the range, where the law flattens. A power loop with no calibration sees it. Read
through the typical law by the driver's own sweep, the detector tracks the output power within -0.18 dB (RANGE=hi) and -0.54 dB
(RANGE=lo) at typ over the steps held 35 ns or more, and within -6.7 to +6.5 dB over the corners.

![hd_detect law](detect.png)

The law at each corner, det - detref against output power (points) with the corner's own fit
(lines), and the power read back through that fit (run S31, `detect` bench, extracted;
`make plots RUN=S31`).

The detector changes the driver's gain by 0.026 dB at most, its AM-PM by 0.030 degree and its S22 by
0.13 dB at typ and slow_cold (`make detect-loading`, design notes). At fast_cold, which the loading
study leaves out, the same benches give -0.055 dB of gain and +0.093 degree of AM-PM in RANGE=hi
(run X5), beyond the budgets of 0.05 dB and 0.05 degree (`signoff/pending`).

## Modes

| EN | RANGE | state |
|---|---|---|
| 0 | either | reference off, every output gate and `ibi` at vss, vcas held at 1.25 to 1.33 V (run S6), 4.3 to 7.0 uA from both supplies |
| 1 | 1 | segments A and B on; every x node raised about 0.25 V above the gate bias by the replica |
| 1 | 0 | segment B's gates at vss, its cascodes on vcas; the raise is off, so B's idle x node stays within the lv rating |

## Figures (run S31, extracted blocks)

| figure | typ | slow_hot | slow_cold | fast_cold | limit |
|---|---|---|---|---|---|
| gain at 2.44 GHz, RANGE=hi (dB) | 17.93 | 16.60 | 16.78 | 18.50 | >= 12 |
| gain at 2.44 GHz, RANGE=lo (dB) | 11.58 | 10.23 | 10.41 | 12.18 | |
| gain step hi - lo (dB) | 6.35 | 6.37 | 6.37 | 6.32 | 4.5 to 7.5 |
| least gain 2.40-2.50 GHz, RANGE=hi (dB) | 17.73 | 16.46 | 16.64 | 18.18 | >= 12 (project) |
| tone gain, -30 dBm available, RANGE=hi (dB) | 17.94 | 16.57 | 16.74 | 18.54 | >= 12 |
| output P1dB, RANGE=hi (dBm) | 11.05 | 7.01 | 9.46 | 13.35 | >= +5 |
| output P1dB, RANGE=lo (dBm) | 3.61 | 0.58 | 3.22 | 4.97 | |
| AM-PM to P1dB - 3 dB, RANGE=hi (deg) | 0.10 | 0.69 | 0.48 | 0.21 | <= 4 (stretch 2) |
| AM-PM to P1dB - 3 dB, RANGE=lo (deg) | 0.87 | 0.35 | 2.19 | 0.99 | <= 4 (stretch 2) |
| HD2 at P1dB - 3 dB, RANGE=hi (dBc) | -66.2 | -51.1 | -47.4 | -54.9 | stretch -40 |
| HD2 at P1dB - 3 dB, RANGE=lo (dBc) | -65.3 | -50.3 | -46.7 | -56.5 | stretch -40 |
| worst differential S11, 2.40-2.50 GHz, both ranges (dB) | -12.43 | -11.33 | -11.72 | -12.95 | <= -9 |
| least mu, 0.1-10 GHz, both ranges | 1.014 | 1.017 | 1.017 | 1.011 | > 1 |
| start-up after EN, within 1% (us) | 0.60 | 0.70 | 0.73 | 0.51 | <= 1 |
| bias settling after RANGE falls / rises, within 1% (us) | 0.25 / 0.12 | 0.29 / 0.15 | 0.24 / 0.24 | 0.24 / 0.09 | <= 1 (project) |
| supply power, no drive, RANGE=hi / lo (mW) | 66.9 / 44.6 | | | | <= 75 (typ, RANGE=hi) |
| EN=0 supply current, settled (uA) | 5.53 | 4.44 | 4.34 | 7.00 | |

RANGE=lo's AM-PM rises with vdd and falls with vddhv, so within the pin table's ranges it is largest at
slow transistors, -20 C, vdd 1.32 V and vddhv 3.0 V, where it stays within 4 degrees.

Mismatch, 20 fixed-seed samples at typ: gain 17.59 to 18.38 dB, supply power 64.7 to 70.3 mW,
output-stage idle current 12.93 to 14.20 mA (13.51 mA without mismatch; sigma over mean 2.38%, the
project's row 3.3%).

At EN=0 an lv nmos holds `ibi` at vss. The `startup` bench starts at EN=0 and reads the supply
current at 0.5 and 0.95 us, and fails a reading that still moves by more than 1% + 10 nA between the
two; typ, slow_hot and fast_cold settle to within 0.5 nA, and slow_cold still moves by 10 nA
(0.2%). No row bounds this current.

Start-up is slower than with the four-finger replica, which gave 0.46 us at slow_hot and 0.48 us at
slow_cold on otherwise the same design (the `startup` bench while designing). The replica's feed
doubled with it, and its 2320 um pmos hangs on the reference's mirror gate; no run has separated that
from the replica's own nodes. With the bias block extracted, slow_cold's start-up went from 0.62 us
(run S20) to 0.73 us.

## Phase budget (run S31, extracted blocks)

The `sweep` bench splits the AM-PM along the signal path: each term is the change, from -20 dBm
output to 3 dB below P1dB, of one node's phase against the node before it, reading differential node
voltages (source EMF, input-stage drain, segment gate, x, y, drain, output). Segments A and B are
branches, each summing to the total on its own; the table gives branch A, and branch B where it
differs. The terms sum to the signed AM-PM exactly.

| corner, RANGE | input stage | gate | x (A / B) | y (A / B) | drain | output | total |
|---|---|---|---|---|---|---|---|
| typ, hi | +0.04 | +0.02 | -1.63 / -1.66 | +0.25 / +0.28 | +1.18 | +0.09 | -0.05 |
| typ, lo | +0.00 | +0.02 | -1.42 | +0.70 | +1.55 | +0.03 | +0.87 |
| slow_hot, hi | +0.02 | +0.01 | -1.26 / -1.30 | -0.21 / -0.17 | +0.69 | +0.06 | -0.69 |
| slow_hot, lo | +0.01 | +0.01 | -0.99 | +0.21 | +1.09 | +0.02 | +0.35 |
| slow_cold, hi | +0.11 | +0.02 | -2.24 / -2.36 | +0.72 / +0.84 | +1.75 | +0.11 | +0.48 |
| slow_cold, lo | +0.05 | +0.02 | -2.16 | +1.90 | +2.33 | +0.05 | +2.19 |
| fast_cold, hi | +0.02 | +0.03 | -1.92 / -1.93 | +0.78 / +0.79 | +1.20 | +0.10 | +0.21 |
| fast_cold, lo | -0.02 | +0.02 | -1.67 | +0.96 | +1.69 | +0.01 | +0.99 |

In RANGE=lo segment B's gate is at vss, so its branch terms (large and opposite at x and y) carry no
signal and are left out. The input stage and the gate network move the phase by 0.14 degree at most.
In every case the common source's transfer to x lags by 1 to 2.3 degrees with drive, and the two
cascodes (x to y, y to the drain) lead, by more than that lag in RANGE=lo and at the cold corners and
by less at typ and slow_hot in RANGE=hi, where the total is negative. RANGE=lo differs from RANGE=hi
in the cascodes: at slow_cold the x-to-y term is +1.90 against +0.72 degree and the drain term +2.33
against +1.75, because with segment B off the upper cascode runs at half its current, and the pole at
y moves further with the class-AB average current. The output term (the load and balun, with the
detector's tap on `out`) leads by 0.06 to 0.11 degree in RANGE=hi and by 0.05 degree at most in
RANGE=lo. In run S27, before the detector, it was within 0.01 degree.

## Device stress (run S31, extracted blocks)

The project's own rules: static Vds, Vgs and Vgd of every device of the whole driver within 3.3 V
(hv) and 1.5 V (lv) at EN=0 and at EN=1 in both ranges (the `stress` bench); RF peak Vds within
4.5 V (hv) and 1.65 V (lv) at the first drive step 6 dB past each corner's own input P1dB, and under
5.0 V over the whole sweep to +8 dBm available (the `sweep` bench). Each upper cascode's drain is
also held to vss under 12 V, the hv nmos drain junction's breakdown in the kit's SG13G2 Process
Specification (section 2.4); the kit states no operating rating for that junction.

| device stress (V) | typ | slow_hot | slow_cold | fast_cold | rule |
|---|---|---|---|---|---|
| static hv, worst abs(Vds) | 2.39 | 2.17 | 2.28 | 2.64 | 3.3 |
| static hv, worst abs(Vgs) or abs(Vgd) | 2.80 | 2.53 | 2.46 | 3.10 | 3.3 |
| static lv, worst abs(Vds), abs(Vgs) or abs(Vgd) | 1.27 | 1.34 | 1.22 | 1.32 | 1.5 |
| RF hv peak 6 dB past P1dB, RANGE=hi / lo | 2.54 / 1.78 | 2.11 / 1.56 | 2.31 / 1.68 | 2.87 / 2.09 | 4.5 |
| RF lv peak 6 dB past P1dB, RANGE=hi / lo | 1.19 / 1.05 | 1.23 / 1.16 | 1.15 / 1.13 | 1.14 / 1.08 | 1.65 |
| hv peak over the whole sweep, RANGE=hi / lo | 2.56 / 1.88 | 2.17 / 1.59 | 2.35 / 1.69 | 2.92 / 2.23 | 5.0 |
| drain to vss over the whole sweep, RANGE=hi / lo | 5.32 / 4.27 | 4.46 / 3.73 | 4.66 / 3.83 | 6.19 / 4.82 | 12 (breakdown) |

## Noise (run S31, extracted blocks)

The `noise` bench runs `.noise` from the 50-ohm output back to a floating 100-ohm differential
source, with the source's two 50-ohm resistors and the load noiseless, so the input-referred density
is the driver's own at every corner. The noise figure is 1 + that density over 4kT0 x 100 ohm with
T0 = 290 K, and the output density is the power into the load with the source at T0 added. The
analyses run on the Sparse solver, since ngspice 45 runs no `.noise` on KLU.

| figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| noise figure at 2.40 GHz, RANGE=hi (dB) | 4.01 | 4.69 | 3.78 | 3.47 |
| noise figure at 2.44 GHz, RANGE=hi (dB) | 4.01 | 4.70 | 3.78 | 3.47 |
| noise figure at 2.50 GHz, RANGE=hi (dB) | 4.02 | 4.72 | 3.80 | 3.47 |
| output noise density at 2.44 GHz, RANGE=hi (dBm/Hz) | -152.0 | -152.7 | -153.4 | -152.0 |
| noise figure at 2.40 GHz, RANGE=lo (dB) | 4.37 | 5.15 | 4.16 | 3.76 |
| noise figure at 2.44 GHz, RANGE=lo (dB) | 4.37 | 5.17 | 4.18 | 3.76 |
| noise figure at 2.50 GHz, RANGE=lo (dB) | 4.39 | 5.20 | 4.20 | 3.76 |
| output noise density at 2.44 GHz, RANGE=lo (dBm/Hz) | -158.0 | -158.6 | -159.4 | -158.0 |

The input stage sets the noise figure. At 2.44 GHz in RANGE=hi its loudest MOS and its loudest rppd
each give 7.5 to 9.3 dB less than the whole output noise, the output stage's loudest device 15.5 to
16.3 dB less and the bias block's loudest rppd 28.4 to 28.9 dB less, over the corners. The noise
figure follows the devices' temperature (4.70 dB at slow_hot, 3.78 dB at slow_cold), while the source
stays at 290 K. RANGE=lo reads 0.3 to 0.5 dB higher: with 6 dB less gain
the output stage's share of the output noise rises (its loudest device from -16.3 to -10.9 dB at
typical). The bench fails a block whose rppd or MOS makes no noise.

## Output match and isolation (run S31, extracted blocks)

From the `sparam` run, 50-ohm reference at the output and 100-ohm differential at the input.

| figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| worst S22, 2.40-2.50 GHz, RANGE=hi (dB) | -6.47 | -9.91 | -9.76 | -4.23 |
| worst S22, 2.40-2.50 GHz, RANGE=lo (dB) | -6.51 | -9.90 | -9.84 | -4.26 |
| least reverse isolation, 2.40-2.50 GHz, RANGE=hi (dB) | 81.3 | 80.8 | 80.8 | 82.0 |
| least reverse isolation, 2.40-2.50 GHz, RANGE=lo (dB) | 78.7 | 78.8 | 78.4 | 79.1 |
| differential S11 at 2.44 GHz, RANGE=hi / lo (dB) | -12.69 / -12.47 | -11.49 / -11.37 | -11.89 / -11.76 | -13.29 / -12.97 |

The output is matched for power and AM-PM, not for a 50-ohm return. S22 is worst at the band's lower
edge, 2.40 GHz, at every corner, where the output's resistance is 18 to 26 ohm and its reactance
-2 ohm (slow corners) to -35 ohm (fast_cold), read from the Touchstone views of the same run. No limit applies to either figure.
Isolation is the inverse of the output-to-differential-input transmission.

## Intercept (run S31, extracted blocks)

The `ip3` bench drives two equal tones at 2.44 GHz +- 5 MHz, -30 and then -25 dBm available each,
through the whole driver on transistors. IM3 at 2f1 - f2 and 2f2 - f1 is read against the tone
beside it, each run's last two envelope periods must agree, and the intercept is the lower side's,
Pout + (Pout - P_IM3) / 2 at -30 dBm.

| figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| OIP3, RANGE=hi (dBm) | 17.62 | 15.19 | 14.45 | 19.53 |
| output a tone / IM3 at -30 dBm a tone, RANGE=hi | -12.07 dBm / -59.4 dBc | -13.45 dBm / -57.3 dBc | -13.27 dBm / -55.4 dBc | -11.47 dBm / -62.1 dBc |
| IM3 slope from -30 to -25 dBm, RANGE=hi | 2.99 | 3.00 | 2.99 | 2.99 |
| OIP3, RANGE=lo (dBm) | 10.98 | 8.86 | 8.02 | 12.52 |
| output a tone / IM3 at -30 dBm a tone, RANGE=lo | -18.42 dBm / -58.8 dBc | -19.82 dBm / -57.3 dBc | -19.64 dBm / -55.3 dBc | -17.79 dBm / -60.7 dBc |
| IM3 slope from -30 to -25 dBm, RANGE=lo | 3.00 | 3.00 | 2.99 | 3.01 |

Both levels sit in the 3:1 region, and the intercept read at -25 dBm agrees with the one at -30 dBm
within 0.03 dB. OIP3 lies 5.0 (slow_cold) to 8.2 dB (slow_hot) above the output P1dB in RANGE=hi. The model's two-tone
record (below) uses tones 10 MHz apart and is a separate figure.

## EVM of an 802.11 frame (run S31, extracted blocks)

`haydrive/evm.py` passes a fixed-seed frame of the 20 MHz 802.11 numerology (64-point FFT, 52 used
tones with four BPSK pilots, 64-QAM on the 48 data tones, 0.8 us guard, 48 symbols, oversampled four
times; 9.78 dB peak to average) through the driver's gain and phase against input amplitude, as each
step of the `sweep` bench measured them. The output is normalised by one least-squares complex gain,
and the error is taken on the data tones after the FFT, with no pilot tracking. This is a memoryless
estimate: what the driver remembers of the envelope is not in it (see the multitone below).

| figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| EVM 4 dB below OP1dB, RANGE=hi (dB at dBm average) | -26.9 at 7.05 | -27.9 at 3.01 | -27.6 at 5.46 | -25.7 at 9.35 |
| EVM 9 dB below OP1dB, RANGE=hi | -37.6 at 2.05 | -36.8 at -1.99 | -36.4 at 0.46 | -38.3 at 4.35 |
| EVM 14 dB below OP1dB, RANGE=hi | -44.9 at -2.95 | -45.1 at -6.99 | -42.2 at -4.54 | -45.8 at -0.65 |
| average output at -35 dB EVM, RANGE=hi (dBm) | 3.58 | -0.85 | 1.65 | 5.96 |
| average output at -40 dB EVM, RANGE=hi (dBm) | 0.45 | -4.04 | -2.86 | 3.34 |
| EVM 4 dB below OP1dB, RANGE=lo (dB at dBm average) | -27.4 at -0.39 | -27.9 at -3.42 | -26.7 at -0.78 | -27.1 at 0.97 |
| EVM 9 dB below OP1dB, RANGE=lo | -36.9 at -5.39 | -36.9 at -8.42 | -35.0 at -5.78 | -37.1 at -4.03 |
| EVM 14 dB below OP1dB, RANGE=lo | -45.1 at -10.39 | -45.7 at -13.42 | -42.1 at -10.78 | -45.5 at -9.03 |
| average output at -35 dB EVM, RANGE=lo (dBm) | -4.27 | -7.24 | -5.74 | -2.87 |
| average output at -40 dB EVM, RANGE=lo (dBm) | -7.40 | -10.30 | -9.41 | -5.80 |

![EVM against average output power](evm.png)

EVM against average output power, both ranges, four corners (run S31, the `sweep` bench's steps;
extracted blocks). The lines mark -35 and -40 dB.

The estimate is also printed with each law alone. The AM-AM alone reaches -40 dB within 0.1 dB of
the same power in RANGE=hi at every corner, so compression sets the EVM there; the AM-PM alone
reaches -40 dB only at 8.75 dBm or above. In RANGE=lo the AM-PM counts more: at slow_cold the AM-AM alone
reaches -40 dB at -8.76 dBm and the AM-PM alone at -5.70 dBm, against -9.41 dBm for both.

The driver's memory is read against the estimate by `make evm-memory` (run E1 on commit 84626e2, at
typical, extracted blocks). Sixteen equal tones at 2.44 GHz + k 1.25 MHz (k = -8 to -1 and 1 to 8, the
frame's 20 MHz span, fixed-seed phases) run through the whole driver on transistors, first 20 dB
below the test level and then at it, at the drive where the frame's estimate reads -40 dB. Each
output tone is divided by the driver's small-signal gain at its own frequency, taken from the low
level of the same run, so the driver's delay and the band's slope are not counted as distortion.
The same tones passed through the sweep's gain table give the memoryless figure beside it.

| RANGE | average output, transistors / table (dBm) | tone EVM, transistors (dB) | tone EVM, memoryless table (dB) | small-signal gain (dB) | group delay (ns) |
|---|---|---|---|---|---|
| hi | 0.48 / 0.47 | -39.38 | -42.75 | 17.97 | 0.507 |
| lo | -7.35 / -7.36 | -41.41 | -42.57 | 11.62 | 0.510 |

The transistors read 3.4 dB worse than the memoryless table in RANGE=hi and 1.2 dB worse in
RANGE=lo, so the driver's memory is not small at the -40 dB point, and the estimate above is
optimistic by about that much. The low level still carries a hundredth of the test level's
third-order distortion, which reads the tone EVM 0.09 dB low. The multitone's figures differ from the
frame's at the same power because sixteen tones have another amplitude distribution than the frame;
only the two columns of one row compare.

## Views

`make views` runs the `sparam` bench at the four corners and writes a three-port Touchstone file for
each corner and range (build/views/haydrive_CORNER_hi.s3p and _lo.s3p, ports inp, inn and out, 50
ohm each, 0.1 to 10 GHz with the 2.0 to 3.0 GHz band on a finer grid). The files are generated and
never committed. A test reads one back with scikit-rf and finds the differential gain and S11 at
2.44 GHz equal to the bench's printed figures. `xschem/haydrive.sym` is the top's symbol with its
eight pins, so the IP can be placed in an xschem schematic; the netlisted instance carries the pins
in the subcircuit's order, and the testbench includes `cells/haydrive.sp`.

## Curves

The plots are generated files (`haydrive/plots.py`), and each plot's title names its run.
`make plots RUN=S31` wrote ampm.png, sparam.png, model.png, evm.png and detect.png from run S31's folders. The
split (split.png) is from the records of `make model` run M5, written by
`make plots RUN=S27 RECORDS_RUN=M5`.

![AM-AM and AM-PM](ampm.png)

Gain and output phase against output power at 2.44 GHz, both ranges, four corners (run S31, `sweep`
bench, the extractor's per-step rows; extracted blocks). The grey band is the +-4 degree limit; AM-PM is
read from -20 dBm output to 3 dB below each curve's own P1dB.

![S-parameters and stability](sparam.png)

Transducer gain and differential S11 from 2.0 to 3.0 GHz, and mu from 0.1 to 10 GHz, both ranges, four
corners (run S31, `sparam` bench; extracted blocks). The grey band is 2.40-2.50 GHz. The RANGE=hi gain
peaks at 2.53 GHz at typical and 2.43 GHz at the slow corners, where the kit's MIM is 10% high; the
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
its capacitance, and the partition charge adds a delay cp / gm. `models/hd_core.sp` puts one `hd_fet` in the place of each of the core's
devices, with the bootstrap's and the replica's kit passives, so the whole driver runs with the model
and every other block as transistors; the load, traps and balun stay as they are and give the load
and harmonic phase (sections 4.3 and 4.4). The replica's two devices are segment A's, scaled by 8/20.

The `model` bench first reads the whole driver's operating point at the corner and range, with the
transistors and no drive, and fits every device about it (`haydrive/fit.py`): DC sweeps of the
extracted core with its inner nodes forced (each device's current over gate, source and drain
voltages, the others held off) and AC runs at 2.44 GHz with one node excited at a time (gate charge,
drain-gate and junction capacitance, and from the drain's charge and in-phase current the delay that
gives rg and cp), less the model's own passives. A fit that does not converge, or whose rms error
passes its bound, fails the bench:

| fit | bound | worst in run S31 |
|---|---|---|
| drain current | 8% | 5.96% (upper cascode, slow_cold, hi) |
| gate charge | 6% | 4.03% (lower cascode, fast_cold, lo) |
| junction | 6.5% | 4.69% (lower cascode, fast_cold, lo) |
| delay | 12% | 8.92% (segment B's lower cascode, slow_hot, lo) |

The hv devices' rg is fitted at 31.5 to 37.5 ohm (26.7 and 29.9 ohm for segment B's lower cascodes
in RANGE=lo at slow_hot and slow_cold, where their source floats); the kit's hv devices carry an rgo
of 35 ohm. Then the bench
sweeps the whole driver once with the model and once with the transistors, the input stage, the
bias block and the detector extracted in both, so its transistor figures equal the `sweep` bench's.
The locked row compares the two AM-PMs, each read to its own P1dB - 3 dB. Beside it the bench prints the largest
difference of their phase changes at equal output power over the transistors' own window, and the
largest difference of their phase budgets, stage by stage at the transistors' P1dB - 3 dB (in
RANGE=lo without segment B's branch, which carries no signal there). Run S31:

| corner, RANGE | gain (dB), model / transistors | output P1dB (dBm), model / transistors | AM-PM (deg), model / transistors | difference (deg), limit 1 | over the transistors' window (deg) | largest stage difference (deg) |
|---|---|---|---|---|---|---|
| typ, hi | 17.61 / 17.95 | 11.45 / 11.05 | 0.65 / 0.10 | 0.55 | 0.60 | 0.22 |
| typ, lo | 11.39 / 11.60 | 4.46 / 3.61 | 0.85 / 0.87 | 0.02 | 0.26 | 0.46 |
| slow_hot, hi | 16.52 / 16.58 | 8.11 / 7.01 | 0.14 / 0.69 | 0.55 | 0.76 | 0.50 |
| slow_hot, lo | 10.32 / 10.21 | 1.87 / 0.58 | 0.49 / 0.35 | 0.13 | 0.04 | 0.31 |
| slow_cold, hi | 16.65 / 16.75 | 9.63 / 9.46 | 0.93 / 0.48 | 0.45 | 0.38 | 0.50 |
| slow_cold, lo | 10.43 / 10.39 | 3.77 / 3.22 | 1.68 / 2.19 | 0.51 | 0.79 | 0.92 |
| fast_cold, hi | 18.09 / 18.55 | 13.05 / 13.35 | 0.92 / 0.21 | 0.72 | 0.84 | 0.79 |
| fast_cold, lo | 11.83 / 12.22 | 5.51 / 4.97 | 0.89 / 0.99 | 0.11 | 0.30 | 0.66 |

The model's AM-PM is within 1 degree of the transistors' at every corner in both ranges (0.72 degree
at most, fast_cold RANGE=hi), and so is its phase change over the transistors' own window (0.84
degree at most). Fitted at the typical RANGE=hi idle at every point, as in run S22, the model was
0.84 degree off at worst, at the same place. Its gain is within 0.5 dB of the transistors' (0.45 dB
low at fast_cold RANGE=hi), and its output P1dB from 0.30 dB low to 1.28 dB high (slow_hot RANGE=lo).
Stage by stage the largest differences lie in the cascodes: at fast_cold RANGE=hi the model's drain
term leads by 0.79 degree more than the transistors' (+1.99 against +1.20), and at slow_cold RANGE=lo
its y term leads by 0.92 degree less (+0.97 against +1.90), with the x term 0.48 degree short of the
transistors' lag. The model's AM-PM sums these with opposite signs, which is why its total can agree
better than its stages; the records of the model below hold its stages to 0.25 degree. A core with
segment B steered between the sides and denser upper cascodes, tried for RANGE=lo's linearity, took
the model's RANGE=hi error to 1.002 degree at fast_cold (design notes, with the model then fitted at
the typical RANGE=hi idle), so the model's margin in RANGE=hi is what limits such changes.

![model against transistors](model.png)

Output phase against output power, the model's and the transistors' sweeps of the `model` bench,
each corner, both ranges (run S31).

## Layout

The four transistor blocks are drawn with gdstk from the kit's PCells. Each passes the kit's KLayout
DRC and netgen LVS in its own configuration, with one row on the block alone, and every whole-driver
bench simulates its Magic extraction with the fingers merged into the schematic's multi-finger
devices (`layout/merge_fingers.py`). In the netlists of the bias block and the detector the couplings
under 0.5 fF are folded to ground, each net keeping its capacitance. The kit's deck flags an n+
active under its latch-up rule LU.b (any part of an n+ active within 20 um of a substrate tie) only
when no part of it comes that near, so `tests/test_latchup.py` measures the rule on every part of
each block's n+ active, with round 20 um reach; all four blocks meet it. The pictures are generated by
each script's `--png`. Figures from run S31 (the same as runs S27's and S29's for the first three
blocks).

| block | script | area (um2) | extracted wiring (fF) | own row | worst (limit) |
|---|---|---|---|---|---|
| `hd_input` | `layout/hd_input.py` | 42211 | 602 | S11 of the stage alone, 2.40-2.50 GHz | -10.98 dB at slow_hot (<= -9 dB) |
| `hd_core` | `layout/hd_core.py` | 7916 | 525 | replica tracking | -0.23% to +0.48% over the corners (+-5%) |
| `hd_bias` | `layout/hd_bias.py` | 120277 | 3151 | rc to ibi current ratio, 20 mismatch samples at typ | -4.16% to +0.42% (+-10%) |
| `hd_detect` | `layout/hd_detect.py` | 15275 | 621 | range within 1 dB of its own law, 20 mismatch samples at typ | 33 dB in sample 14, 34 dB in the others (>= 25 dB) |

![hd_input layout](hd_input_layout.png)

`hd_input`: the two sides mirrored about the centre line. Each side's 68-finger common source has its
feedback and load resistors directly above it on a short drain strap of metal 3 to 5, the series gate
resistor below it and the gate feed near the centre. The gate-bias diode and its 2 pF sit on the
centre line, and the MIMs stand at the outer edges (the DC block and the two segment couplings, then
the two input couplings). A substrate tie ring surrounds the devices. Alone the extracted stage's S11
is 1.5 to 1.7 dB worse than its schematic's, from the input MIMs' bottom plates and the finger
array's drain; in the whole driver S11 is -11.33 dB at worst.

![hd_core layout](hd_core_layout.png)

`hd_core`: per side the segments A and B in A-B-B-A finger groups, p left and n right, mirrored; the
eight-finger replica and its resistor in the centre with a dummy finger on each side; the lower and
upper cascode rows above their cs; the bootstrap capacitors and resistors above the rows; a substrate
tie ring. With the cascode bias moved 0.15 V either way against the replica's, replica tracking was
-4.10% to +4.42% with the four-finger replica (run V1, `make vcas-shift`); that study was not run
again on the eight-finger replica.

![hd_bias layout](hd_bias_layout.png)

`hd_bias`: rows over metal 2 channels, with vertical trunks at the left edge. The reference pair (1:4)
is in common centroid with dummies; the reference mirror and the 58 times larger replica feed share
one 244-finger pmos row, placed symmetrically with dummies at both ends; the ibi mirror is in common
centroid; the reference resistor has a dummy on each side, and the divider and hold resistors are
chains of straight segments. The pin logic, level shifter and start-up sit in the bottom rows and the
four MIMs along the top edge. The segment gate feeds leave on short tracks of their own, about 1.5 fF
each. The lv nmos that holds `ibi` at EN=0 sits in the pin-logic rows. The block is sparse (461 x 261 um), because the 244-finger row sets its width.

![hd_detect layout](hd_detect_layout.png)

`hd_detect`: rows over metal 2 channels of one line a net, from the bottom: the bias rows (the
reference and replica resistors as chains of straight segments, the enable switches) with the bias
MIMs beside them, three rows of tail and mirror fingers, the sink row, the follower row, the gain
stage's gate resistors and low-pass, and the gain stage under the tap MIM at the top. Followers a and
b and their twin are two-finger units in common centroid with a dummy at each end, and their sinks
follow the same order in the row below, b's odd finger alone between two dummies in the middle. The
rppd segments of the det filter stand at the left end of the sink row and those of detref at its
right, their MIMs above them, and a substrate tie ring surrounds the block. Inside it, substrate ties
stand between the sink pieces and beside the gain stage, and contacted tie strips run between the
second and third mirror rows and under the follower row, so that no part of an n+ active lies more
than 20 um from a tie (LU.b). The planted layout fault straps one of the twin's sink units to follower
a's source, which draws without a clash and fails LVS.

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

Run M5 is `make model` on commit 84626e2 (35.7 min with four ngspice runs at a time), with the model
fitted per corner and range from the extracted core at that case's own operating point, and every
transistor block extracted in the whole driver. Its tables and curves are in build/model/
(records.md, records.csv, budget.csv). Every figure in this section is from the model, except the
transistor columns. Its tables equal those of run M4 (commit bf54d43, before the records were split
by record and before the R34 device) to their printed digits, but for the model error at slow_cold
RANGE=hi, -0.37 against -0.38 degree.

### AM-PM split

The split starts from the phase budget. Every sweep of a case is read at one output power, the
transistors' own P1dB - 3 dB, as each stage's phase change from -20 dBm output along segment A's
branch, so the stages add up to the signed AM-PM there. The model's stage terms stand beside the
transistors', and their difference is the model's error in that stage. Inside the model the
mechanisms of "Identifying Mechanisms of AM-PM Distortion in Large Signal Amplifiers" (sections 4.1
to 4.4) are then switched off cumulatively, in this order: every device's gate capacitance held at
its idle value, the drain-gate capacitance removed, the feed coils scaled until the load that the
upper cascodes' channel current sees is in phase at the drive that gives that output power (by 1.24
at typ, 1.08 at slow_cold), and each trap made a lossless series LC at exactly 4.88 GHz. Two parts
outside the four follow, the drain's share of the channel charge (cp = 0) and the drain junctions
held at their idle capacitance. What a step removes is the stage's term before it less its term
after it, and the rest is what the model keeps with all six off, named by its stage. In every stage,
and so in the total, the model's error, the six removals and the rest add up to the transistors'
term exactly.

| corner, RANGE | transistors | model error | gate capacitance | drain-gate feedback | load mistuning | harmonics | channel-charge partition | drain junctions | rest |
|---|---|---|---|---|---|---|---|---|---|
| typ, hi | -0.08 | -0.60 | -0.03 | +0.00 | +0.14 | +0.08 | -0.18 | -0.09 | +0.59 |
| typ, lo | +0.87 | +0.25 | -0.11 | +0.22 | +0.10 | +0.07 | -0.19 | -0.04 | +0.56 |
| slow_cold, hi | +0.45 | -0.37 | -0.17 | +0.17 | +0.03 | +0.18 | -0.26 | -0.10 | +0.98 |
| slow_cold, lo | +2.18 | +0.79 | -0.42 | +0.52 | +0.05 | +0.20 | -0.27 | -0.07 | +1.37 |

Degrees at the transistors' P1dB - 3 dB, each part summed over the stages. By stage, at slow_cold
RANGE=lo:

| stage | transistors | model | model error | gate capacitance | drain-gate feedback | load mistuning | harmonics | partition | junctions | rest |
|---|---|---|---|---|---|---|---|---|---|---|
| input stage | +0.05 | +0.05 | -0.00 | +0.02 | +0.06 | +0.00 | -0.00 | +0.00 | +0.00 | -0.02 |
| gate | +0.02 | +0.01 | +0.01 | +0.00 | +0.01 | -0.00 | -0.00 | +0.00 | +0.00 | -0.00 |
| x node | -2.16 | -1.68 | -0.49 | +0.14 | -0.32 | -0.02 | -0.07 | -0.15 | +0.00 | -1.24 |
| y node | +1.89 | +0.98 | +0.92 | -0.27 | +0.84 | +0.12 | +0.10 | -0.47 | -0.03 | +0.69 |
| drain | +2.37 | +2.01 | +0.36 | -0.31 | -0.06 | -0.04 | +0.17 | +0.35 | -0.04 | +1.94 |
| output | +0.00 | +0.00 | -0.00 | -0.00 | +0.00 | -0.00 | -0.00 | +0.00 | -0.00 | +0.00 |

![AM-PM split](split.png)

The largest part is the rest, the model's own drain-current law with every capacitance linear: the
common source's transfer to x lags by 0.85 to 1.24 degrees with drive, and the two cascodes' terms
(x to y, y to the drain) lead by 1.44 to 2.63 degrees, which points at the poles at x and y moving
with the class-AB average current. Of the four mechanisms, drain-gate feedback adds up to +0.52
degree in RANGE=lo (+0.84 at the y node less 0.32 at x), and holding the gate capacitance constant raises the model's AM-PM by up to 0.42 degree. Retuning
the load moves it by 0.14 degree at most, and the ideal 2f0 shorts by 0.20 degree. The partition
offsets 0.18 to 0.27 degree, and the junctions 0.10 degree at most.

The model's stage terms are the check on the split. A stage's error is held to 0.25 degree, four of
which in one direction would make the 1 degree that `model_ampm` allows. Six stages miss it, all in
the cascodes: the model's x term lags less than the transistors' (by 0.33 to 0.50 degree at typ
RANGE=lo and at slow_cold), its y term leads less in RANGE=lo (0.45 degree at typ, 0.92 at slow_cold)
and its drain term by 0.36 degree at slow_cold RANGE=lo. These are listed in `signoff/pending`.

| corner, RANGE | input stage | gate | x node | y node | drain | output |
|---|---|---|---|---|---|---|
| typ, hi | -0.02 | +0.00 | -0.21 | -0.17 | -0.20 | -0.00 |
| typ, lo | +0.00 | +0.00 | -0.33 | +0.45 | +0.13 | -0.00 |
| slow_cold, hi | -0.02 | +0.01 | -0.50 | +0.07 | +0.07 | +0.00 |
| slow_cold, lo | -0.00 | +0.01 | -0.49 | +0.92 | +0.36 | -0.00 |

The model's error by stage, transistors less model (degrees).

The order matters most between the two gate-side mechanisms. At slow_cold RANGE=lo every subset of
the four was run, which gives all 24 orders:

| mechanism | in the order above | least over the orders | most over the orders | average over the orders |
|---|---|---|---|---|
| gate capacitance | -0.42 | -0.42 | -0.24 | -0.33 |
| drain-gate feedback | +0.52 | +0.38 | +0.58 | +0.47 |
| load mistuning | +0.05 | -0.01 | +0.05 | +0.01 |
| harmonics | +0.20 | +0.15 | +0.25 | +0.20 |

### Two-tone, envelope and trap

| corner, RANGE | IM3 at -20 dBm total available (dBc) | IM3 at -10 dBm (dBc) | output power at -10 dBm (dBm) | envelope phase at -10 / -6 dBm (deg) |
|---|---|---|---|---|
| typ, hi | -45.6 | -27.3 | 6.90 | +0.57 / +0.94 |
| typ, lo | -45.6 | -27.2 | 0.69 | +1.26 / +2.62 |
| slow_cold, hi | -41.7 | -24.0 | 5.67 | +1.06 / +1.76 |
| slow_cold, lo | -41.4 | -24.0 | -0.50 | +1.92 / +3.37 |

Two tones at 2.44 GHz +- 10 MHz (`benches/two_tone.sp`), total available power in steps from -34 to
-4 dBm: the worse of the two IM3 products against the tone beside it, and the output envelope's
phase at its peak against the input envelope as the small-signal driver passes it (two-tone AM-PM).
IM3 relative to the tones rises 2 dB per dB of drive up to about -16 dBm.

| corner, RANGE | top output power (dBm) | AM-PM rising (deg) | AM-PM falling (deg) | largest rising less falling (deg) |
|---|---|---|---|---|
| typ, hi | 8.02 | +0.41 | +0.48 | -0.24 |
| typ, lo | 1.81 | +0.87 | +0.91 | -0.20 |
| slow_cold, hi | 6.79 | +0.80 | +0.86 | -0.43 |
| slow_cold, lo | 0.65 | +1.47 | +1.50 | -0.31 |

A carrier whose available power rises linearly in dB from -44 to -9 dBm in 1 us and falls back
(`benches/envelope.sp`): AM-PM cycle by cycle against the envelope, from -20 dBm output up, in each
direction. The two directions differ by less than half a degree, so the model shows little memory
over a 1 us envelope.

| corner, RANGE | HD2, traps / capacitors (dBc) | AM-PM, traps / capacitors (deg) |
|---|---|---|
| typ, hi | -63.8 / -47.4 | 0.61 / 0.53 |
| typ, lo | -64.1 / -47.6 | 0.84 / 0.78 |
| slow_cold, hi | -47.9 / -40.6 | 0.90 / 0.76 |
| slow_cold, lo | -47.5 / -40.1 | 1.67 / 1.56 |

The traps against a 0.709 pF capacitor of equal carrier reactance on each drain, on the model: as on
the transistors (run T1), the traps take 7 to 16 dB off HD2 and add 0.06 to 0.14 degree of AM-PM.
