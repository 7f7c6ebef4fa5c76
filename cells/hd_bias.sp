.subckt hd_bias en range vdd vddhv vss rg rc gpa gna gpb gnb vcas ibi

* pin buffers on vdd, static pins: minimum devices
xen_n1  enb_lv en     vss vss sg13_lv_nmos w=1u l=0.13u
xen_p1  enb_lv en     vdd vdd sg13_lv_pmos w=2u l=0.13u
xen_n2  en_lv  enb_lv vss vss sg13_lv_nmos w=1u l=0.13u
xen_p2  en_lv  enb_lv vdd vdd sg13_lv_pmos w=2u l=0.13u
xrn_n1  rangeb_lv range     vss vss sg13_lv_nmos w=1u l=0.13u
xrn_p1  rangeb_lv range     vdd vdd sg13_lv_pmos w=2u l=0.13u
xrn_n2  range_lv  rangeb_lv vss vss sg13_lv_nmos w=1u l=0.13u
xrn_p2  range_lv  rangeb_lv vdd vdd sg13_lv_pmos w=2u l=0.13u

* cascode bias string, always on: 5 uA, 660 kohm at w = 0.5 um
* vpc3 = 0.6 vddhv
xrdiv0 vddhv vpc3 vss rppd w=0.5u l=507.6u
* vpc2 = 0.45 vddhv (1.35 V at 3.0 V, 1.62 V at 3.6 V)
xrdiv1 vpc3  vpc2 vss rppd w=0.5u l=190.4u
* vpc1 = 0.25 vddhv
xrdiv2 vpc2  vpc1 vss rppd w=0.5u l=254u
xrdiv3 vpc1  vss  vss rppd w=0.5u l=317u

* vcas hold at EN=0
* 100 kohm to vpc2 holds vcas near 1.3 V, so no cascode gate is parked at vss; the hv switch opens
* it at EN=1, where its few uA through the filter would set vcas below rc
* 1 um: it carries only the hold's few uA
xhold_sw vcas  enb_hv hold vss sg13_hv_nmos w=1u l=0.45u
xrhold   hold  vpc2   vss  rppd w=0.5u l=192u

* EN level shifter to vddhv
* 1.08 V leaves an hv nmos about 0.26 V of drive at slow_cold, so lv pull-downs switch it; the hv
* nmos cascodes on vpc2 keep them under 1.0 V. The cross-coupled pmos take their gates from the
* pmos cascodes' sources, which swing between vpc1 + |vt| and vddhv, so no gate sees the whole
* 3.6 V and each still gets 1.3 V of drive at slow_cold.
xls_n1  ls_b1  en_lv  vss   vss sg13_lv_nmos w=4u l=0.13u
xls_n1c enb_hv vpc2   ls_b1 vss sg13_hv_nmos w=4u l=0.45u
xls_p1c enb_hv vpc1   ls_a1 vddhv sg13_hv_pmos w=2u l=0.45u
* 0.5 um / 2 um: weak, so the 4 um pull-downs flip it at slow_cold
xls_p1  ls_a1  ls_a2  vddhv vddhv sg13_hv_pmos w=0.5u l=2u
xls_n2  ls_b2  enb_lv vss   vss sg13_lv_nmos w=4u l=0.13u
xls_n2c en_hv  vpc2   ls_b2 vss sg13_hv_nmos w=4u l=0.45u
xls_p2c en_hv  vpc1   ls_a2 vddhv sg13_hv_pmos w=2u l=0.45u
xls_p2  ls_a2  ls_a1  vddhv vddhv sg13_hv_pmos w=0.5u l=2u

* constant-gm reference, 25 uA a branch, k = 4
* gm(xref_n1) = 1/rs, so the currents below are set against an rppd, as the loads are
* 40 um / 1 um pmos (gm/id 9): long for matching and output resistance
xref_p1  ref_a1 pg     vddhv vddhv sg13_hv_pmos w=40u l=1u ng=4
xref_p1c ng     vpc1   ref_a1 vddhv sg13_hv_pmos w=20u l=0.45u ng=2
xref_p2  pg     pg     vddhv vddhv sg13_hv_pmos w=40u l=1u ng=4
xref_p2c ref_m2 vpc1   pg    vddhv sg13_hv_pmos w=20u l=0.45u ng=2
* 52 um / 2 um (gm/id 12) and 4x
* The pair's offset sets i_ref's spread, and with it the output stage's idle current, so the pair
* and every mirror from ng are drawn at l = 2 um, four times the area of l = 1 um at the same density.
xref_n1  ng     ng     vss   vss sg13_hv_nmos w=52u l=2u ng=8
xref_n2  ref_n2 ng     ref_s vss sg13_hv_nmos w=208u l=2u ng=32
* cascode on vpc2: matches xref_n2's vds to ng's and keeps it in ratings at EN=0
xref_n2c ref_m2 vpc2   ref_n2 vss sg13_hv_nmos w=20u l=0.45u ng=2
* about 3 kohm, 4 um wide so that its own spread is small beside the pair's: 25 uA at typical
xref_rs  ref_s  vss    vss   rppd w=4u l=46.5u
* EN=0: ng to vss, so the reference and its mirrors carry only leakage
* 1 um: it only holds a node that carries no current at EN=0
xref_off ng     enb_lv vss   vss sg13_lv_nmos w=1u l=0.13u

* start-up
* su = nor(ng, enb_lv) is high only while EN=1 and ng < 0.4 V; the weak pmos leaves under 1 uA
* once the reference runs
xsu_p1  su_m   enb_lv vdd   vdd sg13_lv_pmos w=0.5u l=1u
xsu_p2  su     ng     su_m  vdd sg13_lv_pmos w=0.5u l=2u
xsu_n1  su     ng     vss   vss sg13_lv_nmos w=1u l=0.5u
xsu_n2  su     enb_lv vss   vss sg13_lv_nmos w=1u l=0.13u
* Without this device the reference can rest at zero current: it pulls xref_n2's drain down while
* su is high, which turns the pmos mirror on.
xstart  ref_n2 su     vss   vss sg13_lv_nmos w=1u l=0.13u

* replica feed: 58 x i_ref = 1.45 mA into rc, 3.5 mA a segment by ratio
* 2320 um / 1 um: 58x xref_p2 at its density; 1.4 mA reaches the replica cs, 50 uA the sink
xrc_p   rc_a   pg     vddhv vddhv sg13_hv_pmos w=2320u l=1u ng=232
* cascode on vpc3: rc reaches 2.2 V at slow_hot, above what a vpc2 cascode leaves
xrc_pc  rc     vpc3   rc_a  vddhv sg13_hv_pmos w=480u l=0.45u ng=48

* raise sink: 2 x i_ref = 50 uA, steered by range
* RANGE=1: from rg, through the replica's 4.4 kohm, so every x node idles about 0.25 V above vg
* and the cs stays out of triode at the current peak. RANGE=0: from rc, so the raise is gone and
* the off segment's x node, which floats up to about vcas - 0.5 V, stays inside the lv rating; the
* replica cs carries 1.4 mA in both ranges.
* 2x xref_n1 each; a 10 um switch in each source drops about 2 mV, about 2% of the sink current
xsk_hi  rg     ng     sk_hi vss sg13_hv_nmos w=104u l=2u ng=16
xsk_his sk_hi  range_lv  vss vss sg13_lv_nmos w=10u l=0.13u
xsk_lo  rc     ng     sk_lo vss sg13_hv_nmos w=104u l=2u ng=16
xsk_los sk_lo  rangeb_lv vss vss sg13_lv_nmos w=10u l=0.13u

* ibi: 200 uA from vdd for the input stage
* rc over ibi: 58 x i_ref from xrc_p over 4 x (2 x i_ref) here, a design ratio of 7.25
* 2x xref_n1 (50 uA) into an lv pmos diode, 1:4 to ibi; l = 0.5 um keeps vdsat near 0.15 V, so the
* pmos stays saturated with ibi at 0.7 V and vdd at 1.08 V
xibi_n  pbi    ng     vss   vss sg13_hv_nmos w=104u l=2u ng=16
xibi_pd pbi    pbi    vdd   vdd sg13_lv_pmos w=30u l=0.5u ng=2
xibi_p  ibi    pbi    vdd   vdd sg13_lv_pmos w=120u l=0.5u ng=8
* 1 um: EN=0 pulls pbi to vdd against 50 uA at most while the reference stops
xibi_off pbi   en_lv  vdd   vdd sg13_lv_pmos w=1u l=0.13u
* 1 um: EN=0 holds ibi, which the mirror no longer drives, at vss, so the input stage's gate
* bias does not drift by leakage
xibi_pull ibi  enb_lv vss   vss sg13_lv_nmos w=1u l=0.13u

* rg, the output-stage gate bias
* 4 pF: 16 ohm at 2.44 GHz beside the 3 kohm feeds
xc_rg   rg     vss    cap_cmim w=51.6u l=51.6u
* 2 um: discharges rg's 4 pF at EN=0
xrg_off rg     enb_lv vss   vss sg13_lv_nmos w=2u l=0.13u
* 3.0 kohm feeds: tau = 3k x (2 pF coupling + 0.14 pF gate) = 6.4 ns
xrf_pa  rg     gpa    vss   rppd w=1u l=11.4u
xrf_na  rg     gna    vss   rppd w=1u l=11.4u

* segment b gate bias, switched by range behind its feeds
* 4 um transmission gate: no dc current, only rgb's 2 pF and b's gates charge through it
xrs_n   rgb    range_lv  rg  vss sg13_lv_nmos w=4u l=0.13u
xrs_p   rgb    rangeb_lv rg  vdd sg13_lv_pmos w=4u l=0.13u
* 2 um: holds b's feed at vss at RANGE=0
xrb_off rgb    rangeb_lv vss vss sg13_lv_nmos w=2u l=0.13u
* 2.0 pF: rgb is an ac ground for b's feeds, as rg is for a's
xc_rgb  rgb    vss    cap_cmim w=36.5u l=36.5u
xrf_pb  rgb    gpb    vss   rppd w=1u l=11.4u
xrf_nb  rgb    gnb    vss   rppd w=1u l=11.4u

* rc to vcas: enable switch and filter
* hv pmos: rc reaches 2.2 V, where an nmos on vddhv would no longer pass it; open at EN=0, so the
* hold does not feed the replica
xvc_sw  rc_f   enb_hv rc    vddhv sg13_hv_pmos w=4u l=0.45u
* EN=0 clamp: the hold current runs down the replica through it, so rc stays near 0.5 V and the
* switch's gate, at vddhv, sees under 3.3 V; at EN=1 rc = vcas and it is off
xvc_clp vcas   vcas   rc    vss sg13_hv_nmos w=1u l=0.45u
* 4 kohm x 10 pF = 40 ns
xrflt   rc_f   vcas   vss   rppd w=1u l=15.25u
* two 5.05 pF: the kit's cmim stops at 75 um; 6.5 ohm at 2.44 GHz
xc_vc1  vcas   vss    cap_cmim w=58u l=58u
xc_vc2  vcas   vss    cap_cmim w=58u l=58u
.ends hd_bias
