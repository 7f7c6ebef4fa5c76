.subckt hd_core gpa gna gpb gnb vcas dp dn rg rc vss

* side p
ncs_pa  xpa  gpa  vss  vss  hd_cs_pa
ncc_pa  yp   vcas xpa  vss  hd_cc_pa
ncs_pb  xpb  gpb  vss  vss  hd_cs_pb
ncc_pb  yp   vcas xpb  vss  hd_cc_pb
ncu_p   dp   gup  yp   vss  hd_cu_p

* side n
ncs_na  xna  gna  vss  vss  hd_cs_na
ncc_na  yn   vcas xna  vss  hd_cc_na
ncs_nb  xnb  gnb  vss  vss  hd_cs_nb
ncc_nb  yn   vcas xnb  vss  hd_cc_nb
ncu_n   dn   gun  yn   vss  hd_cu_n

* upper cascode gate bootstrap, the kit's passives as drawn
xc1_p   dp   gup  cap_cmim w=16.3u l=16.3u
xc2_p   gup  vss  cap_cmim w=32.6u l=32.6u
xrb_p   dp   gup  vss  rppd w=0.5u l=38.2u
xc1_n   dn   gun  cap_cmim w=16.3u l=16.3u
xc2_n   gun  vss  cap_cmim w=32.6u l=32.6u
xrb_n   dn   gun  vss  rppd w=0.5u l=38.2u

* replica, its devices 2/5 of segment a's
ncs_r   xr   rg   vss  vss  hd_cs_r
ncc_r   rc   rc   xr   vss  hd_cc_r
xrep_rs xr   rg   vss  rppd w=0.5u l=8.3u
.ends hd_core
