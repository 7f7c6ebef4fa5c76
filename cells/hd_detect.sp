.subckt hd_detect out det detref en vdd vss

* enable: a minimum inverter, it drives only gates
xen_n   enb  en   vss vss sg13_lv_nmos w=1u l=0.13u
xen_p   enb  en   vdd vdd sg13_lv_pmos w=2u l=0.13u

* reference, 20 uA
* 4 um: a small drop at 20 uA; the rppd sets the current from vdd less the diode's vgs
xref_sw ref_a enb vdd vdd sg13_lv_pmos w=4u l=0.13u
xref_r  ref_a nref vss rppd w=1u l=139u
* every nmos mirror is drawn in 1 um fingers at l = 2 um, about 4 uA a finger
xref_d  nref nref vss vss sg13_lv_nmos w=5u l=2u ng=5
* EN=0 pull-downs are minimum size, they carry no current when on
xref_off nref enb vss vss sg13_lv_nmos w=1u l=0.13u

* gain-stage gate bias
* A replica of the common source at its current density sits on an rppd, so the real source node
* idles at the replica's 0.28 V and the tail keeps its headroom.
* three mirror fingers, about 12 uA, feed the replica through a 1:1 pmos mirror
xrep_n  pb   nref vss vss sg13_lv_nmos w=3u l=2u ng=3
xrep_pd pb   pb   vdd vdd sg13_lv_pmos w=5.5u l=0.5u
xrep_pm vb   pb   vdd vdd sg13_lv_pmos w=5.5u l=0.5u
xrep_off pb  en   vdd vdd sg13_lv_pmos w=1u l=0.13u
xrep_cs vb   vb   rep_x vss sg13_lv_nmos w=1.4u l=0.13u
xrep_rx rep_x vss vss rppd w=0.5u l=39u
* 1 pF holds vb against the carrier that reaches it through xrb
xcvb    vb   vss  cap_cmim w=25.8u l=25.8u

* sense tap
* 51 fF into the tap node's 75 fF: 0.41 of the output at the gate, about 30 fF on out; 58 fF put
* 1.50 V from the common source's gate to its drain at slow_cold's overdrive peak
xct     out  tap  cap_cmim w=5.8u l=5.8u
* 20 kohm: over 20 times the tap node's 0.87 kohm at 2.44 GHz
xrb     vb   tap  vss rppd w=0.5u l=39u

* gain stage
* The tail fixes the mean current, so the mean of d1 does not move with drive. Without it the
* common source rectifies, and its drain's mean would pass to the follower and not to the twin.
* 45 um at the tail's 450 uA (112 mirror fingers) for a 1/gm of about 200 ohm
xcs     dcs  tap  cs  vss sg13_lv_nmos w=45u l=0.13u ng=9
xtail   cs   nref vss vss sg13_lv_nmos w=112u l=2u ng=112
* 2 pF: 33 ohm at 2.44 GHz against the common source's 1/gm of 200 ohm
xcbyp   cs   vss  cap_cmim w=36.5u l=36.5u
* cascode on vdd: no miller on the tap node, and the common source's vgd stays inside 1.5 V
xcas    d1   vdd  dcs vss sg13_lv_nmos w=20u l=0.13u ng=4
* 667 ohm: 0.3 V at 450 uA, under the cascode's vgs at fast_cold
xrl     vdd  d1   vss rppd w=2u l=4.9u

* follower a, after gain
* 40 um / 0.5 um at 16 uA: weak inversion, 20 um2 of gate for its offset
xfa     vdd  d1   sa  vss sg13_lv_nmos w=40u l=0.5u ng=8
xsa     sa   nref vss vss sg13_lv_nmos w=4u l=2u ng=4
* 0.19 pF keeps the follower's own pole above 150 MHz at the top of the range, where it conducts
* only on the carrier's peaks; 0.38 pF held the envelope bandwidth there to 39 MHz at slow_hot
xcsa    sa   vss  cap_cmim w=11.2u l=11.2u

* twin gate: d1 low-passed to its mean, two 20 kohm and 74 fF sections near 107 MHz, the carrier down
* about 54 dB
xlp1    d1   lp1  vss rppd w=0.5u l=39u
xclp1   lp1  vss  cap_cmim w=7u l=7u
xlp2    lp1  gr   vss rppd w=0.5u l=39u
xclp2   gr   vss  cap_cmim w=7u l=7u

* follower b, on a divider from the tap node for the top of the range
* The divider keeps b's gate within 1.5 V of vdd at the overdrive peak. Its 24 fF is 2.7 kohm at the
* carrier, so xrbb's 20 kohm bias loads it little. xfb and xsb are a quarter of a's at a's density.
xcb     tap  gb   cap_cmim w=4u l=4u
xrbb    gr   gb   vss rppd w=0.5u l=39u
xfb     vdd  gb   sb  vss sg13_lv_nmos w=10u l=0.5u ng=2
xsb     sb   nref vss vss sg13_lv_nmos w=1u l=2u
xcsb    sb   vss  cap_cmim w=3.7u l=3.7u

* twin: four times a and b at their current density
xft     vdd  gr   st  vss sg13_lv_nmos w=200u l=0.5u ng=40
xst     st   nref vss vss sg13_lv_nmos w=20u l=2u ng=20
xcst    st   vss  cap_cmim w=23.7u l=23.7u

* sum and low-pass to det: a weighs 0.65, b 0.35 (7.8 and 14.6 kohm), then 20 kohm and 37 fF; the two
* sections give about 110 MHz from stiff sources
xra     sa   fa   vss rppd w=0.5u l=15u
xrbs    sb   fa   vss rppd w=0.5u l=28u
xc1a    fa   vss  cap_cmim w=10u l=10u
xr2a    fa   det  vss rppd w=0.5u l=39u
xc2a    det  vss  cap_cmim w=5u l=5u

* low-pass to detref, as det: 9.7 um makes the 5.1 kohm of xra and xrbs in parallel
xr1r    st   fr   vss rppd w=0.5u l=9.7u
xc1r    fr   vss  cap_cmim w=10u l=10u
xr2r    fr   detref vss rppd w=0.5u l=39u
xc2r    detref vss cap_cmim w=5u l=5u
.ends hd_detect
