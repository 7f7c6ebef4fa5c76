* hd_input: resistive-feedback common-source input stage, one per side (p, n).
* 100-ohm differential input; drives the gates of the two output-stage segments A and B per side.
* Current-biased: the bias current ibi (200 uA at typical, from hd_bias's constant-gm reference)
* feeds a diode-connected lv nmos, and each CS gate takes its DC from that diode through an rppd,
* so the CS current is a fixed ratio (34) of ibi and gm*RL, gm*RF and the input resistance
* (RF+RL')/(1+gm*RL') hold as resistor ratios over corners. RF is DC-blocked, so no DC flows in it and
* the gate sits exactly at the diode's voltage. With ibi = 0 (EN=0) both CS are off.
* The drain's DC is vdd - I*RL: RL is as large as the 0.45 V drain floor at vdd = 1.08 V, res wcs allows.
* That floor and the CS's own output conductance (gm/gds about 19) hold gm*(RL || rds) near 4, so with
* the input matched the gain to each segment gate is 2.6-3.0 (8.3-9.4 dB over corners), not more.
* The segment gates' DC is hd_bias's (0.62 V replica through about 3 kohm); here they are only AC-coupled.
* Estimated wire loads (not extracted: this block stays schematic): cparasitic of 15 fF on each CS drain
* and gate, 10 fF on each coupled segment-gate node (the run from this block to the core).
.subckt hd_input inp inn gpa gna gpb gnb ibi vdd vss

* bias: the mirror's diode, 2 fingers of the CS's 4.2 um finger: ratio 68/2 = 34, 6.9 mA at ibi = 200 uA
* (6.3 mA at the slow corners, where the CS drain sits 0.12-0.15 V below the diode's Vds; 7.5 mA fast)
xmb   ibi ibi vss vss sg13_lv_nmos w=8.4u l=0.13u ng=2
* 2 pF: decouples the mirror node (33 ohm at 2.44 GHz) so neither side nor hd_bias's pmos
* couples into the gates; it charges from ibi in 6 ns
xcb   ibi vss cap_cmim w=36.46u l=36.46u

* ---- side p ----
* input coupling 12 pF (two 6 pF devices, the kit's MIM is at most 75 um square): 5.4 ohm at 2.44 GHz
* in series with the 50-ohm input
xcinp1 inp gp cap_cmim w=63.19u l=63.19u
xcinp2 inp gp cap_cmim w=63.19u l=63.19u
* CS: 68 fingers x 4.2 um, L = 0.13 um (fT 25-35 GHz): gm 68 mS at 6.9 mA (gm/ID 10); gm/gds 19
xmp   dp gip vss vss sg13_lv_nmos w=285.6u l=0.13u ng=68
* RL 82 ohm (12 um wide for the 6.9 mA DC, 0.6 mA/um against the kit's 1.2 mA/um): at 1.08 V, res wcs
* (91 ohm at 85 C) and 6.4 mA the drain sits at 0.505 V
xrlp  vdd dp vss rppd w=12u l=3.52u
* RF 280 ohm: the drain gain is 1 - RF/Rin; larger RF raises Rin and S11 (-11.8 dB worst here)
xrfp  dp fp vss rppd w=4u l=4.04u
* 3 pF DC block in RF (22 ohm at 2.44 GHz beside 280 ohm); at start-up the gate charges it
* through the stage's low-frequency gain, so it is no larger than S11 needs
xcfp  fp gp cap_cmim w=44.67u l=44.67u
* 1 kohm gate feed from the mirror: 20x the 50-ohm input; no DC flows. It is small so that the gates
* (Cin plus the Miller-multiplied Cf) charge from ibi quickly: each CS drain settles within 1%
* 0.28-0.40 us after ibi arrives
xrbp  ibi gp vss rppd w=1u l=3.6u
* 10 ohm in series with the CS gate: loss above 8 GHz, where the CS still has gain and RF feeds back;
* it lifts mu of the stage with its load from 0.92 to 1.03 (1 MHz-40 GHz) and costs 0.05 of gain
xrgp  gp gip vss rppd w=20u l=0.5u
* 2 pF coupling to each segment gate (about 150 fF each): 13x, 95% of the drain swing reaches the gate;
* with hd_bias's 3 kohm feed the gate-bias constant is 6.5 ns
xccpa dp gpa cap_cmim w=36.46u l=36.46u
xccpb dp gpb cap_cmim w=36.46u l=36.46u
* estimated wire loads
xwdp  dp vss cparasitic c=15f
xwgp  gp vss cparasitic c=15f
xwap  gpa vss cparasitic c=10f
xwbp  gpb vss cparasitic c=10f

* ---- side n (mirror image of side p) ----
xcinn1 inn gn cap_cmim w=63.19u l=63.19u
xcinn2 inn gn cap_cmim w=63.19u l=63.19u
xmn   dn gin vss vss sg13_lv_nmos w=285.6u l=0.13u ng=68
xrln  vdd dn vss rppd w=12u l=3.52u
xrfn  dn fn vss rppd w=4u l=4.04u
xcfn  fn gn cap_cmim w=44.67u l=44.67u
xrbn  ibi gn vss rppd w=1u l=3.6u
xrgn  gn gin vss rppd w=20u l=0.5u
xccna dn gna cap_cmim w=36.46u l=36.46u
xccnb dn gnb cap_cmim w=36.46u l=36.46u
xwdn  dn vss cparasitic c=15f
xwgn  gn vss cparasitic c=15f
xwan  gna vss cparasitic c=10f
xwbn  gnb vss cparasitic c=10f
.ends hd_input
