.subckt hd_core gpa gna gpb gnb vcas dp dn rg rc vss

* side p, segment a
* 20 x 3.6 um at l = 0.13 um: 3.4 mA at vov 0.23 V, gm 27 mS, cgg 0.13 pF
xcs_pa  xpa  gpa  vss  vss  sg13_lv_nmos w=72u l=0.13u ng=20
* 20 x 10 um at l = 0.45 um: small, since its drain capacitance at y costs gain; the replica's
* raise keeps x above the cs's knee at the current peak
xcc_pa  yp   vcas xpa  vss  sg13_hv_nmos w=200u l=0.45u ng=20

* side p, segment b (the half that range switches)
xcs_pb  xpb  gpb  vss  vss  sg13_lv_nmos w=72u l=0.13u ng=20
xcc_pb  yp   vcas xpb  vss  sg13_hv_nmos w=200u l=0.45u ng=20

* side n, as side p
xcs_na  xna  gna  vss  vss  sg13_lv_nmos w=72u l=0.13u ng=20
xcc_na  yn   vcas xna  vss  sg13_hv_nmos w=200u l=0.45u ng=20
xcs_nb  xnb  gnb  vss  vss  sg13_lv_nmos w=72u l=0.13u ng=20
xcc_nb  yn   vcas xnb  vss  sg13_hv_nmos w=200u l=0.45u ng=20

* upper cascodes, one a side over both segments
* The feed coil lets the drain swing to nearly twice vddhv under overdrive, more than one hv device
* and the lv cs can hold at 3.6 V. The upper device's gate sits at the drain's dc and follows 0.3 of
* its swing, so the two hv devices share the crest and the lower one keeps its vds at the trough.
* 40 x 10 um: both segments' current at the lower cascodes' density
xcu_p   dp   gup  yp   vss  sg13_hv_nmos w=400u l=0.45u ng=40
xcu_n   dn   gun  yn   vss  sg13_hv_nmos w=400u l=0.45u ng=40
* c1 0.4 pF and c2 1.6 pF: with the device's own gate-drain capacitance, 0.3 of the drain swing
xc1_p   dp   gup  cap_cmim w=16.3u l=16.3u
xc2_p   gup  vss  cap_cmim w=32.6u l=32.6u
xc1_n   dn   gun  cap_cmim w=16.3u l=16.3u
xc2_n   gun  vss  cap_cmim w=32.6u l=32.6u
* 20 kohm from the drain for the gate's dc: 600x the 33 ohm of c1 + c2 at 2.44 GHz
xrb_p   dp   gup  vss  rppd w=0.5u l=38.2u
xrb_n   dn   gun  vss  rppd w=0.5u l=38.2u

* replica, 2/5 of a segment
* The replica cs is not a diode: its drain xr sits i(rs)*rrs above its gate and vcas is taken from
* rc, so every x node idles about 0.25 V above the gate bias, at the replica's vds, and the current
* tracks by ratio. The raise keeps the cs out of triode at the current peak.
* 8 x 3.6 um: 1.4 mA, the segment's density; eight fingers for the idle current's spread (2.33%
* sigma/mean over 20 samples, against 3.56% with four)
xrep_cs xr   rg   vss  vss  sg13_lv_nmos w=28.8u l=0.13u ng=8
* 8 x 10 um, diode at rc: 1.45 mA with the sink's 50 uA, 4% above the lower cascodes' density
xrep_cc rc   rc   xr   vss  sg13_hv_nmos w=80u l=0.45u ng=8
* 4.4 kohm with hd_bias's 50 uA sink at rg: the raise
xrep_rs xr   rg   vss  rppd w=0.5u l=8.3u

* dummies at both row ends and beside the replica, terminals on vss
xdum_cs1 vss vss vss vss sg13_lv_nmos w=3.6u l=0.13u ng=1
xdum_cs2 vss vss vss vss sg13_lv_nmos w=3.6u l=0.13u ng=1
xdum_cs3 vss vss vss vss sg13_lv_nmos w=3.6u l=0.13u ng=1
xdum_cs4 vss vss vss vss sg13_lv_nmos w=3.6u l=0.13u ng=1
xdum_cc1 vss vss vss vss sg13_hv_nmos w=10u l=0.45u ng=1
xdum_cc2 vss vss vss vss sg13_hv_nmos w=10u l=0.45u ng=1
xdum_cc3 vss vss vss vss sg13_hv_nmos w=10u l=0.45u ng=1
xdum_cc4 vss vss vss vss sg13_hv_nmos w=10u l=0.45u ng=1
.ends hd_core
