# haydrive

haydrive is a 2.44 GHz differential class-AB linear pre-driver for the transmit path of a WLAN chip,
analog RF IP on IHP SG13G2. It takes a 100-ohm differential input and drives a 50-ohm single-ended load
through a lumped balun, in two output ranges 6 dB apart, and keeps its AM-PM under 4 degrees up to
3 dB below output compression. Its defining technique is a series LC trap to ground at twice the
carrier on each output drain: it shorts the second-harmonic drain voltage where it forms, and its
reactance at the carrier is absorbed into the output tuning (after "Identifying Mechanisms of AM-PM
Distortion in Large Signal Amplifiers", section 4.4).

```
 vdd 1.2 V                     vddhv 3.3 V                                       vddhv
   |                              |                                                 |
 inp --Cin--+--[hd_input]--+--Cc-- gpa -[hd_core: per side CS_A, CS_B (lv)     dp--+--[hd_trap]--vss
 inn --Cin--+  CS, RL, RF  +--Cc-- gpb -   under hv cascodes; replica rg/rc]   dn--+--[hd_trap]--vss
            ^ ibi           (gna, gnb)      ^ vcas   ^ rg  ^ rc                    +--[hd_balun]-- out (50 ohm)
            |                               |        |     |                        (feed coils, lattice)
            +------------------------------[hd_bias: constant-gm reference, start-up,
                                             EN level shifter, RANGE switch]<-- en, range
```

| block | file | what it is |
|---|---|---|
| `hd_input` | `cells/hd_input.sp` | per side an lv nmos common source with rppd load and rppd feedback (DC-blocked), current-biased from `ibi`; cap_cmim input and segment couplings |
| `hd_core` | `cells/hd_core.sp` | per side two equal segments A and B, lv CS under hv cascode, drains joined; the 1/20 replica stack; dummies (to be drawn) |
| `hd_bias` | `cells/hd_bias.sp` | constant-gm reference with start-up device on vddhv, EN level shifter, mirrors into `rc` and `ibi`, rppd gate feeds, RANGE switch behind segment B's feed, vcas filter and EN=0 hold |
| `hd_trap` | `cells/hd_trap.sp` | 2.0 nH + 0.53 pF to ground, resonant at 4.88 GHz; 0.71 pF at the carrier |
| `hd_balun` | `cells/hd_balun.sp` | drain feed coils, DC blocks, lumped lattice balun from 300 ohm differential to 50 ohm |
| `hd_coil` | `cells/hd_coil.sp` | a coil as L with the series loss of Q = 10 at 2.44 GHz (the kit has no inductor model) |
| `haydrive` | `cells/haydrive.sp` | the top: the five blocks and two traps; ports `inp inn out en range vdd vddhv vss` |

EN and RANGE are static 1.2 V CMOS pins acting on transistor switches and a transistor level shifter.
The IP has no clocked logic, so it has no RTL, no OpenROAD flow and no logic fault.

## Results

Every figure below is from the schematic with estimated wire loads (no layout is drawn yet), from one
run: **run S1**, `.ci/run` (its `make test`, so `signoff run signoff/haydrive.toml`) on a fresh clone of
commit 1a1e6c3, 2026-12-21, which ended SIGNOFF OPEN (all rows met but the model row, which has no bench yet). Corners: typ (tt,
1.2/3.3 V, 25 C), slow_hot (ss, 1.08/3.0 V, 85 C, wcs), slow_cold (ss, 1.08/3.0 V, -20 C, wcs),
fast_cold (ff, 1.32/3.6 V, -20 C, bcs); mismatch: 20 fixed-seed samples at typ.

| row | limit | typ | worst over corners (where) | status |
|---|---|---|---|---|
| gain at 2.44 GHz, RANGE=hi | >= 12 dB | 16.95 dB | 15.39 dB (slow_cold) | met, schematic |
| gain step hi to lo | 6 +- 1.5 dB | 5.88 dB | 5.84 dB (slow_hot) | met, schematic |
| output P1dB, RANGE=hi | >= +5 dBm | +11.06 dBm | +7.32 dBm (slow_hot) | met, schematic |
| AM-PM to P1dB - 3 dB, RANGE=hi | <= 4 deg | 0.30 deg | 1.12 deg (slow_cold) | met, schematic |
| AM-PM to P1dB - 3 dB, RANGE=lo | <= 4 deg | 0.95 deg | 1.91 deg (slow_cold) | met, schematic |
| differential S11, 2.40-2.50 GHz, both ranges | <= -9 dB | -12.58 dB | -11.75 dB (slow_hot) | met, schematic |
| supply power, no drive, RANGE=hi | <= 75 mW (typ) | 53.87 mW | - | met, schematic |
| mu 0.1-10 GHz, RANGE=hi and lo | > 1 | 1.014 | 1.011 (fast_cold) | met, schematic |
| start-up, bias within 1% after EN | <= 1 us | 0.42 us | 0.62 us (slow_cold) | met, schematic |
| tone gain, -30 dBm, RANGE=hi (function) | >= 12 dB | 16.94 dB | 15.33 dB (slow_cold) | met, schematic |
| gain, RANGE=hi, 20 mismatch samples | >= 12 dB | 16.22 to 17.83 dB | - | met, schematic |
| supply power, 20 mismatch samples | <= 75 mW | 49.7 to 59.8 mW | - | met, schematic |
| model AM-PM against transistors | <= 1 deg | - | - | pending: no model yet |
| stretch: AM-PM both ranges | <= 2 deg | 0.30 / 0.95 deg | 1.91 deg (slow_cold, lo) | met, schematic |
| stretch: HD2 at P1dB - 3 dB | <= -40 dBc | -45.5 / -45.0 dBc | -36.4 dBc (slow_cold, lo) | missed at slow_cold and slow_hot lo |

RANGE=lo at typ, same run: gain 11.07 dB, output P1dB +5.70 dBm. mu's least value sits at 0.1 GHz,
where it is 1/|S22| of the nearly lossless output network; from 0.3 to 10 GHz it is at least 1.07,
least near 4.5 to 5 GHz, by the traps (run S1, both ranges, four corners). The
datasheet (in docs/) has the curves; the review table shows how each design-review finding was
checked; the design notes keep the failures met on the way.

## Not built yet

Listed in `signoff/pending`, which CI prints: the drawn and extracted `hd_core` (so no figure is yet
from an extracted layout), the Verilog-A model of the output stage with its fit and the `model` bench
(row model_ampm), and the two planted faults that come with those parts (one in a circuit that moves a
model figure, one in the layout). `make layout` and `make model` say so and fail.

## Use

Needs: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with numpy (and matplotlib for
`make plots`), and `signoff`, the project's sign-off command, which runs the benches at the corners of
the locked limits and judges every row. Only a run whose last line reads SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every miss is on the pending list.

| command | what it does |
|---|---|
| `make typ` | gain, P1dB and AM-PM for RANGE=hi and RANGE=lo, and the S-parameters, at typical |
| `make corners` | every bench at the four corners, with a table of the rows |
| `make mc` | the mismatch rows: 20 fixed-seed samples at typical |
| `make gmid` | gm/ID tables of the kit's lv and hv MOS (from `gmid/gmid.sp`; built, not committed) |
| `make stack` | the output stack's DC sweep to 5x idle current at every corner |
| `make trapcap` | the sweep with each trap replaced by a capacitor of equal carrier reactance, at slow_cold |
| `make plots` | the datasheet's PNG plots from the last `make signoff` run |
| `make test` | the test command: pytest (`tests/`), then `signoff run` on each configuration in `signoff/` |
| `python3 -m haydrive.ampm RAW --in sp,sn --out out` | per drive step: input and output power, gain, phase and HD2; then gain_db, op1db_dbm, ampm_deg, hd2_dbc |

CI (`.ci/run`) installs what the project uses, runs `make test` and prints `signoff/pending`.

## Files

`cells/` blocks · `benches/` ngspice decks (sparam, sweep, idle, startup, tone; stack and trapcap
studies) · `haydrive/` the AM-PM extractor, its raw-file reader, the gm/ID table script and the plots ·
`gmid/` the gm/ID sweep deck · `signoff/` the configuration, the locked limits (a copy, never edited),
the pending list · `tests/` pytest, `tests/cases/` the project's own test inputs, `tests/faults/`
planted patches · `docs/` datasheet, review table, design notes, plots.
