* hd_core: the cascode class-AB output stage of haydrive, with its bias replica (drawn block).
* Per side (p: gpa, gpb -> dp; n: gna, gnb -> dn) two equal segments A and B, each an
* sg13_lv_nmos common source under an sg13_hv_nmos cascode; the two cascode drains of a side are
* joined, every cascode gate sits on vcas. RANGE=lo turns B off at its CS gate only (its cascode
* stays on vcas, so its x node is held near vcas - Vt,hv and no hv device sees its source at vss).
* Idle: Vov ~ 0.2 V, 2.75 mA per segment, so the gate stays near or above threshold up to
* P1dB - 3 dB and the gate-capacitance step ("Identifying Mechanisms of AM-PM Distortion in Large
* Signal Amplifiers", section 4.1) is barely engaged; class AB near P1dB, ~20 mA peak per side.
* Replica: one CS finger (1/20 of a segment) diode-connected at rg under two cascode fingers
* (1/20) diode-connected at rc. The replica CS runs at Vds = Vgs = VG, the output CS at
* Vds = vcas - Vgs,hv = VG, so the idle current is 20 x I(rc) by ratio, without a loop.
* w is the total width; finger width = w/ng (PCell-regular: multiples of 10 nm, >= 0.3 um).
* Matched devices are separate instances (no m), so each draws its own mismatch.
* Layout intent: A and B interleaved per side, mirrored between sides, the replica central in the
* CS row, cascodes above their CS, dummies at both ends of each row.
* Wire loads: estimated, as cparasitic (gate feeds ~100 um of M2: 10 fF; x straps: 8 fF;
* joined drains ~150 um of wide top metal: 30 fF; bias nodes 5-20 fF). Replaced by extraction later.
.subckt hd_core gpa gna gpb gnb vcas dp dn rg rc vss

* ---- side p -----------------------------------------------------------------------------------
* CS A: 72 um / 0.13 um, 20 fingers of 3.6 um: 2.75 mA at Vgs = 0.65 V (38 uA/um, gm/ID ~ 8.5),
* gm ~ 23 mS a segment (45 mS a side with B), Cgg ~ 0.13 pF (input stage sized for 0.15 pF)
xcs_pa  xpa  gpa  vss  vss  sg13_lv_nmos w=72u l=0.13u ng=20
* cascode A: 400 um / 0.45 um, 40 fingers of 10 um: 5.5x the CS width, so its Vgs rises only
* 0.19 V from 1x to 4x idle and x stays >= Vdsat,CS + 0.15 V at 4x (DC sweep, typical)
xcc_pa  dp   vcas xpa  vss  sg13_hv_nmos w=400u l=0.45u ng=40
* CS B and cascode B: identical to A (B is the half that RANGE switches)
xcs_pb  xpb  gpb  vss  vss  sg13_lv_nmos w=72u l=0.13u ng=20
xcc_pb  dp   vcas xpb  vss  sg13_hv_nmos w=400u l=0.45u ng=40

* ---- side n: the mirror image of side p, device for device (same sizes, same reasons) --------
xcs_na  xna  gna  vss  vss  sg13_lv_nmos w=72u l=0.13u ng=20
xcc_na  dn   vcas xna  vss  sg13_hv_nmos w=400u l=0.45u ng=40
xcs_nb  xnb  gnb  vss  vss  sg13_lv_nmos w=72u l=0.13u ng=20
xcc_nb  dn   vcas xnb  vss  sg13_hv_nmos w=400u l=0.45u ng=40

* ---- replica stack (N = 20) ------------------------------------------------------------------
* one 3.6 um finger = 1/20 of a CS segment, diode at rg: Vgs = Vds = VG at I(rc) = 137.5 uA
xrep_cs rg   rg   vss  vss  sg13_lv_nmos w=3.6u l=0.13u ng=1
* two 10 um fingers = 1/20 of a cascode, diode at rc: rc = VG + Vgs,hv, the cascode gate bias
xrep_cc rc   rc   rg   vss  sg13_hv_nmos w=20u l=0.45u ng=2

* ---- dummies (row ends; all terminals on vss) -------------------------------------------------
* one finger each at both ends of the CS row and the cascode row, same finger width as the row
xdum_cs1 vss vss vss vss sg13_lv_nmos w=3.6u l=0.13u ng=1
xdum_cs2 vss vss vss vss sg13_lv_nmos w=3.6u l=0.13u ng=1
xdum_cc1 vss vss vss vss sg13_hv_nmos w=10u l=0.45u ng=1
xdum_cc2 vss vss vss vss sg13_hv_nmos w=10u l=0.45u ng=1

* ---- estimated wire loads ----------------------------------------------------------------------
xcw_gpa gpa  vss cparasitic c=10f
xcw_gpb gpb  vss cparasitic c=10f
xcw_gna gna  vss cparasitic c=10f
xcw_gnb gnb  vss cparasitic c=10f
xcw_xpa xpa  vss cparasitic c=8f
xcw_xpb xpb  vss cparasitic c=8f
xcw_xna xna  vss cparasitic c=8f
xcw_xnb xnb  vss cparasitic c=8f
xcw_dp  dp   vss cparasitic c=30f
xcw_dn  dn   vss cparasitic c=30f
xcw_vc  vcas vss cparasitic c=20f
xcw_rg  rg   vss cparasitic c=5f
xcw_rc  rc   vss cparasitic c=5f
.ends hd_core
