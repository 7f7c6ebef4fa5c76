.subckt hd_input inp inn gpa gna gpb gnb ibi vdd vss

* bias
* Each cs takes its gate dc from this diode through an rppd and rf is dc-blocked, so the cs current
* is 34 x ibi and gm*rl, gm*rf and the input resistance hold as resistor ratios over corners.
* 2 fingers of the cs's 4.2 um: 6.9 mA at ibi = 200 uA (6.3 mA slow, 7.5 mA fast)
xmb   ibi ibi vss vss sg13_lv_nmos w=8.4u l=0.13u ng=2
* 2 pF: 33 ohm at 2.44 GHz, so neither side nor hd_bias's pmos couples into the gates
xcb   ibi vss cap_cmim w=36.46u l=36.46u

* side p
* 12 pF input coupling as two 6 pF, the kit's mim stops at 75 um: 5.4 ohm at 2.44 GHz
xcinp1 inp gp cap_cmim w=63.19u l=63.19u
xcinp2 inp gp cap_cmim w=63.19u l=63.19u
* 68 x 4.2 um at l = 0.13 um: gm 68 mS at 6.9 mA (gm/id 10), gm/gds 19
xmp   dp gip vss vss sg13_lv_nmos w=285.6u l=0.13u ng=68
* 82 ohm, 12 um wide for 6.9 mA: the drain sits at 0.505 V at 1.08 V and res wcs, 85 C
xrlp  vdd dp vss rppd w=12u l=3.52u
* 280 ohm: the drain gain is 1 - rf/rin, and a larger rf costs s11
xrfp  dp fp vss rppd w=4u l=4.04u
* 3 pF dc block, 22 ohm at 2.44 GHz beside rf
* The gate charges it through the stage's low-frequency gain at start-up, so it is no larger than
* s11 needs.
xcfp  fp gp cap_cmim w=44.67u l=44.67u
* 1 kohm gate feed, 20x the input: small, so the drains settle within 0.4 us of ibi
xrbp  ibi gp vss rppd w=1u l=3.6u
* 10 ohm in series with the gate: loss above 8 GHz, where rf still feeds back gain (mu 0.92 to 1.03)
xrgp  gp gip vss rppd w=20u l=0.5u
* 2 pF to each segment gate (0.15 pF): 95% of the drain swing reaches it, 6.5 ns with the 3 kohm feed
xccpa dp gpa cap_cmim w=36.46u l=36.46u
xccpb dp gpb cap_cmim w=36.46u l=36.46u

* side n, as side p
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
.ends hd_input
