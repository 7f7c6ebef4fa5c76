# haydrive

haydrive is a 2.44 GHz differential class-AB linear pre-driver for the transmit path of a WLAN chip,
analog RF IP on IHP SG13G2. It takes a 100-ohm differential input and drives a 50-ohm single-ended load
through a lumped balun, in two output ranges 6 dB apart, and keeps its AM-PM under 4 degrees up to
3 dB below output compression. Its defining technique is a series LC trap to ground at twice the
carrier on each output drain: it shorts the second-harmonic drain voltage where it forms, and its
reactance at the carrier is absorbed into the output tuning (after "Identifying Mechanisms of AM-PM
Distortion in Large Signal Amplifiers", section 4.4).

```
 vdd 1.2 V                  vddhv 3.3 V                                        vddhv
   |                           |                                                  |
 inp --Cin--+-[hd_input*]--+--Cc-- gpa -[hd_core*: per side CS_A, CS_B (lv)  dp--+--[hd_trap]--vss
 inn --Cin--+  CS, RL, RF  +--Cc-- gpb -  under hv cascodes, then one       dn--+--[hd_trap]--vss
            ^ ibi          (gna, gnb)     bootstrapped hv cascode; replica]     +--[hd_balun]-- out
            |                               ^ vcas   ^ rg  ^ rc                   (feed coils, lattice)
            +------------------------------[hd_bias*: constant-gm reference, start-up,
                                             EN level shifter, RANGE switch]<-- en, range
```

Blocks marked `*` are drawn, and the whole driver is simulated from their extracted layouts. The
output detector `hd_detect` (drawn) sits on `out` and gives `det` and `detref`.

| block | file | what it is |
|---|---|---|
| `hd_input` | `cells/hd_input.sp`, drawn by `layout/hd_input.py` | per side an lv nmos common source with rppd load and rppd feedback (DC-blocked), current-biased from `ibi`; cap_cmim input and segment couplings |
| `hd_core` | `cells/hd_core.sp`, drawn by `layout/hd_core.py` | per side two equal segments A and B (lv CS under an hv cascode), joined at y under one hv cascode whose gate takes 0.3 of the drain swing; the 2/5 replica (eight fingers), whose resistor raises every x node by about 0.25 V; dummies |
| `hd_bias` | `cells/hd_bias.sp`, drawn by `layout/hd_bias.py` | constant-gm reference with start-up device on vddhv, EN level shifter, replica feed into `rc` and the raise sink steered by RANGE, mirror into `ibi`, rppd gate feeds, RANGE switch behind segment B's feed, vcas switch, filter and EN=0 hold |
| `hd_trap` | `cells/hd_trap.sp` | 2.0 nH + 0.53 pF to ground, resonant at 4.88 GHz; 0.71 pF at the carrier |
| `hd_balun` | `cells/hd_balun.sp` | 3.3 nH drain feed coils, DC blocks, lumped lattice balun from 300 ohm differential to 50 ohm, and a second series trap at 4.88 GHz on the 50-ohm output, which shorts the common-mode 2f0 that the lattice passes |
| `hd_coil` | `cells/hd_coil.sp` | a coil as L with the series loss of Q = 10 at 2.44 GHz (the kit has no inductor model) |
| `hd_detect` | `cells/hd_detect.sp`, drawn by `layout/hd_detect.py` | output power and envelope detector on `out`: a 51 fF tap, a gain stage ahead of follower a, follower b on a divider for the top, their twin with no RF, two-section rppd and cap_cmim low-pass filters to `det` and `detref` |
| `haydrive` | `cells/haydrive.sp` | the top: the six blocks and two traps; ports `inp inn out det detref en range vdd vddhv vss` |

EN and RANGE are static 1.2 V CMOS pins acting on transistor switches and a transistor level shifter.
The IP has no clocked logic, so it has no RTL, no OpenROAD flow and no logic fault.

The four transistor blocks are drawn with the kit's PCells (`layout/hd_input.py`, `layout/hd_core.py`,
`layout/hd_bias.py`, `layout/hd_detect.py`, each with `--png` for its picture in the datasheet). Each passes the kit's
KLayout DRC and netgen LVS in its own configuration, and every whole-driver bench simulates their Magic
extractions. Since the kit's deck checks its latch-up rule LU.b (every part of an n+ active within
20 um of a substrate tie) only for whole actives, `tests/test_latchup.py` measures it on every part;
all four blocks meet it. The coils, traps and balun have no transistor and stay schematic.

## Results

Every figure below is from **run S31**: `.ci/run` (its `make test`, so `signoff run` of each
configuration) on a fresh clone of commit b01620e, 2026-12-24, with an empty HOME, in its own fresh
virtual environment from `requirements.txt`, on 8 cores, exit 0 (its times are no measure: another
CI run shared the cores for most of it; run S30, under Open items, gives the times). `haydrive` ends
SIGNOFF PASS (every gating row met, the start-up fault and the model fault caught, the detector's rows met), and so do `hd_input`, `hd_core`,
`hd_bias` and `hd_detect` (DRC, LVS, extraction, each one's row, each one's layout fault caught).
Run S29 (commit 53dd616) added the output power detector `hd_detect` to the driver against run S27
(commit 84626e2). It senses `out` through a 51 fF tap and drives the pins det and detref. Its
loading moved the driver's figures slightly; the largest moves were in HD2 at typ (-63.7 to
-66.3 dBc in RANGE=hi, -64.0 to -65.3 dBc in RANGE=lo), in the supply power with no drive (66.2 to
66.9 mW in RANGE=hi, which now includes the detector's own 0.58 mA) and in the worst S22 at typ
(-6.60 to -6.47 dB in RANGE=hi). Run S31 differs from run S29 by two substrate tie strips in the
detector's layout (LU.b, above) and its typical law refitted on the new extraction. At their printed
digits that moved HD2 in RANGE=hi at typ (-66.3 to -66.2 dBc) and at fast_cold (-54.8 to
-54.9 dBc), two EN=0 figures at fast_cold (the settled supply current, 7.07 to 7.00 uA, and the
static hv Vds, 2.67 to 2.64 V), the detector's bandwidths and ripple (the least bandwidth 47.4 to
46.5 MHz, slow_hot) and its mismatch samples, whose draws follow the extracted netlist's device order
(datasheet); no other figure of the tables moved.
The transistor figures are from the four extracted blocks, and the model figures
from the model (`models/hd_core.va`) fitted at the same corner and range, compared with the same
extracted driver. `make stack` alone runs on the schematic, since it reads device currents by name.
Corners: typ (tt, 1.2/3.3 V, 25 C), slow_hot (ss, 1.08/3.0 V, 85 C, wcs), slow_cold (ss, 1.08/3.0 V,
-20 C, wcs), fast_cold (ff, 1.32/3.6 V, -20 C, bcs); mismatch: 20 fixed-seed samples at typ.

| row | limit | typ | worst over corners (where) | status |
|---|---|---|---|---|
| gain at 2.44 GHz, RANGE=hi | >= 12 dB | 17.93 dB | 16.60 dB (slow_hot) | met, extracted |
| gain step hi to lo | 6 +- 1.5 dB | 6.35 dB | 6.32 to 6.37 dB | met, extracted |
| output P1dB, RANGE=hi | >= +5 dBm | +11.05 dBm | +7.01 dBm (slow_hot) | met, extracted |
| AM-PM to P1dB - 3 dB, RANGE=hi | <= 4 deg | 0.10 deg | 0.69 deg (slow_hot) | met, extracted |
| AM-PM to P1dB - 3 dB, RANGE=lo | <= 4 deg | 0.87 deg | 2.19 deg (slow_cold); larger, within 4 deg, at slow transistors, -20 C, vdd 1.32 V and vddhv 3.0 V, outside the four corners | met, extracted |
| differential S11, 2.40-2.50 GHz, both ranges | <= -9 dB | -12.43 dB | -11.33 dB (slow_hot) | met, extracted |
| supply power, no drive, RANGE=hi | <= 75 mW (typ) | 66.9 mW | - | met, extracted |
| mu 0.1-10 GHz, RANGE=hi and lo | > 1 | 1.014 | 1.011 (fast_cold) | met, extracted |
| start-up, bias within 1% after EN | <= 1 us | 0.60 us | 0.73 us (slow_cold) | met, extracted |
| tone gain, -30 dBm, RANGE=hi (function) | >= 12 dB | 17.94 dB | 16.57 dB (slow_hot) | met, extracted |
| gain, RANGE=hi, 20 mismatch samples | >= 12 dB | 17.59 to 18.38 dB | - | met, extracted |
| supply power, 20 mismatch samples | <= 75 mW | 64.7 to 70.3 mW | - | met, extracted |
| model AM-PM against transistors, both ranges | <= 1 deg | 0.55 / 0.02 deg | 0.72 deg (fast_cold, hi) | met, model against extracted |
| project: model gate C-V against the extracted core, both ranges | <= 6% | 1.16 / 1.19% | 1.37% (fast_cold, lo) | met, compiled model against extracted |
| project: least gain over 2.40-2.50 GHz, RANGE=hi | >= 12 dB | 17.73 dB | 16.46 dB (slow_hot) | met, extracted |
| project: static device voltages, hv / lv | <= 3.3 / 1.5 V | 2.80 / 1.27 V | 3.10 V (fast_cold) / 1.34 V (slow_hot) | met, extracted |
| project: RF peak 6 dB past P1dB, hv / lv, both ranges | <= 4.5 / 1.65 V | 2.54 / 1.19 V | 2.87 V (fast_cold) / 1.23 V (slow_hot) | met, extracted |
| project: hv peak over the whole sweep, both ranges | < 5.0 V | 2.56 V | 2.92 V (fast_cold) | met, extracted |
| project: upper drains' peak to vss, whole sweep and 6 dB past P1dB, both ranges | < 12 V (junction breakdown) | 5.32 V | 6.19 V (fast_cold, hi) | met, extracted |
| project: bias settling after a RANGE edge, both directions | <= 1 us | 0.25 us | 0.29 us (slow_hot) | met, extracted |
| project: core idle current, 20 samples, within 10% of typical | 12.19 to 14.90 mA | 12.93 to 14.20 mA | - | met, extracted |
| project: core idle current sigma/mean, 20 samples | <= 3.3% | 2.38% | - | met, extracted |
| project: detector range within 1 dB of the corner's own law | >= 25 dB | 34 dB | 34 dB (every corner) | met, extracted |
| project: detector envelope bandwidth at +10 / -15 dBm | >= 40 MHz | 58.4 / 70.2 MHz | 46.5 / 50.8 MHz (slow_hot) | met, extracted |
| project: detector carrier ripple at -15 dBm, of its swing | <= 1% | 0.026% | 0.050% (fast_cold) | met, extracted |
| project: detector supply current, EN=1 / EN=0 | <= 1 mA / < 1 uA | 0.580 mA / 0.011 uA | 0.783 mA (fast_cold) / 0.035 uA (slow_hot) | met, extracted |
| project: detector lv device voltages at +16.5 dBm | <= 1.5 V | 1.30 V | 1.44 V (slow_cold) | met, extracted |
| block: S11 of `hd_input` alone | <= -9 dB | -11.70 dB | -10.98 dB (slow_hot) | met, extracted |
| block: replica tracking in `hd_core` | +-5% | - | -0.23% to +0.48% | met, extracted |
| block: `hd_bias` rc to ibi current ratio, 20 samples at typ | +-10% | -4.16% to +0.42% | - | met, extracted |
| block: `hd_detect` range within 1 dB of its own law, 20 samples at typ | >= 25 dB | 33 to 34 dB | - | met, extracted |
| stretch: AM-PM both ranges | <= 2 deg | 0.10 / 0.87 deg | 2.19 deg (slow_cold, lo) | missed at slow_cold lo, and further at slow transistors, -20 C, vdd 1.32 V and vddhv 3.0 V |
| stretch: HD2 at P1dB - 3 dB | <= -40 dBc | -66.2 / -65.3 dBc | -46.7 dBc (slow_cold, lo) | met |

The datasheet's figures with no limit, same run, RANGE=hi / RANGE=lo (the datasheet has every corner):

| figure | typ | range over the corners |
|---|---|---|
| noise figure at 2.44 GHz (source at 290 K) | 4.01 / 4.37 dB | 3.47 (fast_cold) to 5.17 dB (slow_hot, lo) |
| output noise density at 2.44 GHz | -152.0 / -158.0 dBm/Hz | -159.4 to -152.0 dBm/Hz |
| worst S22, 2.40-2.50 GHz | -6.47 / -6.51 dB | -9.91 to -4.23 dB (fast_cold, hi) |
| least reverse isolation, 2.40-2.50 GHz | 81.3 / 78.7 dB | 78.4 (slow_cold, lo) to 82.0 dB |
| OIP3, two tones 10 MHz apart on transistors | 17.62 / 10.98 dBm | 8.02 (slow_cold, lo) to 19.53 dBm |
| average output at -40 dB EVM, 802.11 64-QAM frame, memoryless | +0.45 / -7.40 dBm | -10.30 (slow_hot, lo) to +3.34 dBm |
| average output at -35 dB EVM, same | +3.58 / -4.27 dBm | -7.24 (slow_hot, lo) to +5.96 dBm |

RANGE=lo at typ, same run: gain 11.58 dB, output P1dB +3.61 dBm, HD2 -65.3 dBc, supply power with no
drive 44.6 mW. mu's least value sits at 0.1 GHz, where it is 1/|S22| of the nearly lossless output
network. The hv figures are the worst of both hv devices of each stack (the bootstrapped upper
cascode and the segments' lower cascodes). The `sweep` bench also prints the phase budget along the
signal path (the datasheet's table), whose terms sum to the signed AM-PM. The `model` bench prints,
beside the locked row, the model's phase change against the transistors' over their own window
(0.84 deg at most, fast_cold RANGE=hi) and both phase budgets stage by stage. `make model` (run M5,
commit 84626e2) splits the transistors' AM-PM into the model's error, the four mechanisms switched
off cumulatively, the channel-charge partition, the drain junctions and what the model keeps by
stage, which add up to it in every case (datasheet, "Records of the model"). The design notes give
each figure's move when the input stage and the bias block went from schematic to extracted.

The rows marked "project" are the project's own (not locked): the band's least gain (design review
R15), the device stress rules (R8, R12, R13), the drains' peak to the substrate (R20), the bias's
settling after a RANGE edge (R18), the core current's spread (R14, R22) and the output detector's
limits (D1 to D3, datasheet "Output detector"). The crossings
(`make crossings`, run C1 on commit a690a05: ff at 85 C and 1.08/3.0 V, ss with bcs passives, ff with
wcs passives) met every row of the four short benches: gain 16.88 dB and band gain 16.53 dB at
worst, step 6.35 to 6.42 dB, S11 -11.59 dB, mu 1.011, idle power 64.8 mW, start-up 0.50 us, tone
gain 16.92 dB (extracted core); that run came before the output trap and the eight-finger replica, and
was not repeated. The datasheet (in `doc/`) has the curves, the model's agreement and
its records, the review table (`doc/design_review.rst`) shows how each design-review finding was
checked, and the design notes keep the failures met on the way.

## Open items

`signoff/pending`, which CI prints, lists what is not met, none of it a row that gates: the missed
stretch row `ampm_lo_stretch` with its best figure and the attempts behind it, the parts of
design-review findings R3, R5, R6, R7, R18 and R23 that stay open (the bias settles with a time
constant of 20 to 27 ns, so the sweep compares adjacent windows; R7: the drive grid has fine steps
over fewer than the top 12 dB), the kit's missing rating for the hv drain junction, the six stages
where the model's phase budget misses its 0.25-degree bound against the transistors' (run M5), the
model bench's transistor sweep that repeats part of the sweep bench's (R32), and the detector's second
instance with the envelope compensator, which is not built. CI's two aims (20 min on 8 cores, 6,000
core-seconds), met in run S27, are missed with the detector in place (run S29: 1680 s, 11,193
core-seconds; run S30, `.ci/run` on a fresh clone of commit a4a88d0, which differs from S31's only
in the typical law's file: 2950 s, 19,881 core-seconds on a slower machine, where the bias block's
configuration, unchanged since S29, took 735 core-seconds against 495 in a CI run of commit
763b31b), since the detector adds about half to every transient of the whole driver. The EVM figures
are a memoryless estimate, which the multitone of run E1 finds 1.2 to 3.4 dB optimistic at the -40 dB point (datasheet). One row is a `tool:` row: the
kit's DRC deck, which signoff runs, judges its latch-up rule LU.b only for whole actives, so
`tests/test_latchup.py` stands in and measures every part (all four blocks meet it).

## Use

Needs: ngspice 45, OpenVAF, KLayout, xschem, GNU make and patch, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with
the packages of `requirements.txt` (numpy, scipy, gdstk, matplotlib, scikit-rf, pytest; `.ci/run`
installs them into a fresh virtual environment), and `signoff`, the project's sign-off command, which draws no
layout and writes no bench but runs the benches at the corners of the locked limits, checks the drawn
blocks (DRC, LVS, extraction) and judges every row. Only a run whose last line reads SIGNOFF PASS is
signed off; SIGNOFF OPEN means that every miss is on the pending list.

| command | what it does |
|---|---|
| `make typ` | the S-parameters and a sweep at typical stopped after its -4.5 dBm step (`haydrive/typ.py`, the sweep bench's figures without the device peaks), then a short table of gain, output P1dB, AM-PM, HD2 and the phase budget for RANGE=hi and RANGE=lo (`haydrive/table.py`); 2 min 30 s on a fresh clone of b3d99f2, 8 cores, the machine otherwise idle, the three blocks drawn and extracted first |
| `make corners` | every bench at the four corners, with a table of the rows |
| `make views` | the `sparam` bench at the four corners, then a three-port Touchstone file (inp, inn, out, 50 ohm each, 0.1 to 10 GHz) for each corner and range under build/views (`haydrive/touchstone.py`; generated, not committed); the xschem symbol of the top is `xschem/haydrive.sym` |
| `make evm-memory` | the sweep at typical in both ranges, then a 16-tone multitone of the 802.11 frame's 20 MHz span through the whole driver at the power where the memoryless EVM estimate reads -40 dB, each tone divided by the small-signal gain at its own frequency; prints the tone EVM beside the estimate and the delay (`haydrive/multitone.py`) |
| `make detect-law` | the output detector's typical law (`benches/detect_typ_law.json`, generated, committed) from the `detect_law` bench at typ |
| `make detect-loading` | gain, AM-PM and S22 at typ and slow_cold with the detector on `out` and without it (`haydrive/loading.py`) |
| `make mc` | the mismatch rows: 20 fixed-seed samples at typical |
| `make layout` | draws `hd_input`, `hd_core` and `hd_bias` (build/gds), runs each one's sign-off (DRC, LVS, extraction and its row), merges their extractions' fingers, then runs the whole driver's |
| `make crossings` | the short benches once at the crossings of the specification's ranges (a configuration under build/) |
| `make vcas-shift` | replica tracking with the cascode bias moved 0.15 V either way against the replica's |
| `make gmid` | gm/ID tables of the kit's lv and hv MOS (from `gmid/gmid.sp`; built, not committed) |
| `make stack` | the output stack's DC sweep to 5x idle current at every corner (schematic) |
| `make trapcap` | the sweep with each trap replaced by a capacitor of equal carrier reactance, at slow_cold |
| `make model` | fits the output-stage model at typ and slow_cold in both ranges and runs its records on the whole driver: two-tone, modulated envelope, trap against an equal capacitor, and the AM-PM split on the phase budget with the mechanisms switched off cumulatively (`haydrive/records.py`, build/model/records.md); 35.7 min with four ngspice runs at a time (run M5, commit 84626e2) |
| `make plots RUN=NAME RECORDS_RUN=NAME` | the datasheet's PNG plots from the last `make signoff` run and `make model`'s records where present, each titled with the run that made it |
| `make test` | the test command: pytest (`tests/`), then `signoff run` on each configuration in `signoff/` |
| `python3 -m haydrive.ampm RAW --in vin --out voutp,voutn` | per drive step (from a `step` node if saved, else from the input's envelope): input and output power, gain, phase and HD2; then gain_db, op1db_dbm, ampm_deg, hd2_dbc; `--peak NAME=P[,N]` adds a voltage's peak 6 dB past the input P1dB; `--stage NAME=P[,N][/P[,N]]` adds the phase budget along the path (`budget_NAME_deg` at P1dB - 3 dB and at the step of peak drift, summing to `ampm_signed_deg`, then each stage's gain change `budget_NAME_gain_db`, summing to `gain_change_db`); `--settle-gap NS` sets how far apart the two windows of the settling check lie |

The `model` bench (`haydrive/model.py`, a command bench on `hd_core`) reads the whole driver's
operating point at the corner and range, fits the model there from DC and C-V sweeps of the extracted
core (`haydrive/fit.py`, which fails a fit that does not converge or passes its stated error bound),
then sweeps the whole driver once with the model in place of the core and once with the
transistors, every other transistor block extracted. It prints the difference of their AM-PM
(`ampm_err_deg`, the locked row), the largest difference of their phase change over the
transistors' own window (`ampm_err_window_deg`), and both phase budgets stage by stage. CI (`.ci/run`) installs what the project uses, draws the three blocks, compiles the model with
OpenVAF, runs `make test` and prints `signoff/pending`.

## Files

`cells/` blocks · `layout/` the three blocks' gdstk scripts and the finger merge · `models/` the output
stage's Verilog-A device and the subcircuit that puts it in place of `hd_core` · `benches/` ngspice
decks (sparam, sweep, idle, startup, tone, stress, range_toggle, noise, ip3; core_idle, input_match
and bias_ratio for the blocks alone; stack, trapcap and multitone studies; two-tone and
envelope records) · `haydrive/` the AM-PM extractor, the model's fit, bench and records (split by
record: two-tone, envelope, AM-PM split), the stress read-out, the noise, intercept and EVM readers,
the multitone study, the Touchstone writer, the raw-file reader, the short table, CI's bench-time
sum, the gm/ID table script and the plots · `xschem/` the top's symbol ·
`gmid/` the gm/ID sweep deck · `signoff/` the configurations, the locked limits (copies, never
edited), the pending list · `tests/` pytest, `tests/cases/` the project's own test inputs,
`tests/faults/` planted patches · `doc/` datasheet, review table, design notes, plots.
