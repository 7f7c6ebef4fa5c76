* hd_bias: replica gate-bias generator of haydrive, with its enable and range pins.
* A constant-gm reference (hv nmos beta multiplier with an rppd source resistor) on vddhv feeds
*   - I_REF x 5.5 into rc, the diode-connected replica stack of hd_core (1/20 of a segment), so the
*     output stage idles at 20 x 137.5 uA = 2.75 mA a segment by ratio, without a loop;
*   - 200 uA into ibi, the diode-connected bias device of the input stage, from vdd by an lv pmos.
* rg (the replica CS gate = drain) is decoupled to an AC ground and feeds the output-stage gates
* through rppd Rfeed (segment A always, segment B when RANGE=1); rc is filtered to vcas, the
* cascode gate line. A uA rppd string holds vcas near 1.5 V when EN=0 (a cascode gate is never
* parked at vss) and gives the cascode biases (vpc2 = 0.45 vddhv, vpc1 = 0.25 vddhv) that keep
* every hv device of this block within 3.3 V of Vds with EN=0 at vddhv = 3.6 V.
* EN, RANGE: static 1.2 V CMOS pins. EN is buffered on vdd and shifted to vddhv before it
* drives an hv gate (1.08 V leaves an hv nmos only ~0.26 V of drive at slow_cold).
* EN=0: reference off (ng at vss), rg and all output gates at vss, ibi = 0, vcas held at vpc2.
.subckt hd_bias en range vdd vddhv vss rg rc gpa gna gpb gnb vcas ibi

* ---- pin buffers on vdd (lv inverters, static pins: minimum devices) -----------------------------
xen_n1  enb_lv en     vss vss sg13_lv_nmos w=1u l=0.13u
xen_p1  enb_lv en     vdd vdd sg13_lv_pmos w=2u l=0.13u
xen_n2  en_lv  enb_lv vss vss sg13_lv_nmos w=1u l=0.13u
xen_p2  en_lv  enb_lv vdd vdd sg13_lv_pmos w=2u l=0.13u
xrn_n1  rangeb_lv range     vss vss sg13_lv_nmos w=1u l=0.13u
xrn_p1  rangeb_lv range     vdd vdd sg13_lv_pmos w=2u l=0.13u
xrn_n2  range_lv  rangeb_lv vss vss sg13_lv_nmos w=1u l=0.13u
xrn_p2  range_lv  rangeb_lv vdd vdd sg13_lv_pmos w=2u l=0.13u

* ---- uA rppd string: vcas hold and cascode biases (always on, 5 uA at 3.3 V = 17 uW) ---------
* 660 kohm total at 260 ohm/sq, w = 0.5 um; taps at 0.45 and 0.25 of vddhv
* upper leg 363 kohm: vpc2 = 0.45 vddhv (1.35 V at 3.0 V, 1.62 V at 3.6 V)
xrdiv1 vddhv vpc2 vss rppd w=0.5u l=698u
* middle leg 132 kohm: vpc1 = 0.25 vddhv (0.75 V at 3.0 V, 0.9 V at 3.6 V)
xrdiv2 vpc2  vpc1 vss rppd w=0.5u l=254u
* lower leg 165 kohm
xrdiv3 vpc1  vss  vss rppd w=0.5u l=317u
* 100 kohm from vpc2 holds vcas at ~1.49 V when EN=0; at EN=1 it loads the 4 kohm filter by 4%
* of (vpc2 - rc), a few mV
xrhold vpc2  vcas vss rppd w=0.5u l=192u

* ---- hv level shifter for EN (cascoded: no device sees more than ~2.6 V static) -------------
* lv pull-downs (gate on 1.08..1.32 V: 0.6 V of drive at slow_cold), hv nmos cascodes on vpc2
* (their sources stay <= vpc2 - Vt ~ 1.0 V, inside the lv rating), hv pmos cascodes on vpc2
* (their sources stay >= vpc2 + |Vt| ~ 2.2 V, so the cross-coupled pair sees <= 1.4 V).
* Cross-coupled pmos 0.5 um / 2 um: weak, so the 4 um pull-downs flip it at slow_cold.
xls_n1  ls_b1  en_lv  vss   vss sg13_lv_nmos w=4u l=0.13u
xls_n1c enb_hv vpc2   ls_b1 vss sg13_hv_nmos w=4u l=0.45u
xls_p1c enb_hv vpc2   ls_a1 vddhv sg13_hv_pmos w=2u l=0.45u
xls_p1  ls_a1  en_hv  vddhv vddhv sg13_hv_pmos w=0.5u l=2u
xls_n2  ls_b2  enb_lv vss   vss sg13_lv_nmos w=4u l=0.13u
xls_n2c en_hv  vpc2   ls_b2 vss sg13_hv_nmos w=4u l=0.45u
xls_p2c en_hv  vpc2   ls_a2 vddhv sg13_hv_pmos w=2u l=0.45u
xls_p2  ls_a2  enb_hv vddhv vddhv sg13_hv_pmos w=0.5u l=2u

* ---- constant-gm reference: I_REF = 25 uA a branch, K = 4 --------------------------------------
* gm(xref_n1) = 2(1 - 1/sqrt(K))/Rs = 1/Rs: the output-stage and input-stage currents are set
* against an rppd, as their loads are, so gm*R holds over corners to first order.
* pmos mirror 40 um / 1 um (0.63 uA/um, gm/ID ~ 9, Vsg ~ 0.8 V): long for matching and output
* resistance; its cascodes (gate vpc1) keep its drains away from vss when EN=0.
xref_p1  ref_a1 pg     vddhv vddhv sg13_hv_pmos w=40u l=1u ng=4
xref_p1c ng     vpc1   ref_a1 vddhv sg13_hv_pmos w=20u l=0.45u ng=2
xref_p2  pg     pg     vddhv vddhv sg13_hv_pmos w=40u l=1u ng=4
xref_p2c ref_m2 vpc1   pg    vddhv sg13_hv_pmos w=20u l=0.45u ng=2
* nmos pair 26 um / 1 um (0.96 uA/um, gm/ID ~ 12) and 4 x 26 um; L = 1 um for gm/gds ~ 125
xref_n1  ng     ng     vss   vss sg13_hv_nmos w=26u l=1u ng=4
xref_n2  ref_n2 ng     ref_s vss sg13_hv_nmos w=104u l=1u ng=16
* cascode on vpc2: holds xref_n2's drain near vpc2 - Vgs ~ 0.6..1.0 V, next to ng ~ 0.75 V
* (matched Vds), and keeps it inside ratings when EN=0
xref_n2c ref_m2 vpc2   ref_n2 vss sg13_hv_nmos w=20u l=0.45u ng=2
* Rs = 2.89 kohm (10.98 um / 1 um plus heads): 25 uA at typical (1/Rs = 0.35 mS; set by simulation)
xref_rs  ref_s  vss    vss   rppd w=1u l=10.98u
* EN=0: ng to vss, so the reference, the rc mirror and the ibi leg carry only leakage
xref_off ng     enb_lv vss   vss sg13_lv_nmos w=1u l=0.13u

* ---- start-up ---------------------------------------------------------------------------------
* Sense: su = NOR(ng, enb_lv): high only while EN=1 and the reference is at zero (ng < ~0.4 V);
* the 0.5/2 um pmos is weak, so su sits at vss once ng ~ 0.6-0.85 V (static current < 1 uA).
xsu_p1  su_m   enb_lv vdd   vdd sg13_lv_pmos w=0.5u l=1u
xsu_p2  su     ng     su_m  vdd sg13_lv_pmos w=0.5u l=2u
xsu_n1  su     ng     vss   vss sg13_lv_nmos w=1u l=0.5u
xsu_n2  su     enb_lv vss   vss sg13_lv_nmos w=1u l=0.13u
* START-UP DEVICE: pulls the cascoded drain of xref_n2 down while su is high, which draws current
* through the pmos diode and so turns the mirror on; off once ng rises. Without this one device
* the reference stays in its zero-current state.
xstart  ref_n2 su     vss   vss sg13_lv_nmos w=1u l=0.13u

* ---- mirror into rc: 5.5 x I_REF = 137.5 uA = 2.75 mA / 20 ----------------------------------------
* 220 um / 1 um: 5.5 x xref_p2 at the same density; cascode on vpc2 (source ~2.2 V) keeps its
* drain above rc ~1.5-1.8 V in saturation and away from vss when EN=0
xrc_p   rc_a   pg     vddhv vddhv sg13_hv_pmos w=220u l=1u ng=22
xrc_pc  rc     vpc2   rc_a  vddhv sg13_hv_pmos w=60u l=0.45u ng=6

* ---- mirror into ibi: 200 uA from vdd ------------------------------------------------------------
* hv nmos leg 2 x xref_n1 (50 uA) into an lv pmos diode on vdd; lv pmos 1:4 to ibi.
* L = 0.5 um pmos at 1.67 uA/um (gm/ID ~ 12, Vdsat ~ 0.15 V): saturated with ibi at 0.7 V and vdd 1.08 V
xibi_n  pbi    ng     vss   vss sg13_hv_nmos w=52u l=1u ng=8
xibi_pd pbi    pbi    vdd   vdd sg13_lv_pmos w=30u l=0.5u ng=2
xibi_p  ibi    pbi    vdd   vdd sg13_lv_pmos w=120u l=0.5u ng=8
* EN=0: pbi to vdd, ibi = 0
xibi_off pbi   en_lv  vdd   vdd sg13_lv_pmos w=1u l=0.13u

* ---- rg: output-stage gate bias ----------------------------------------------------------------
* 4.0 pF cap_cmim: 16 ohm at 2.44 GHz next to the 3 kohm Rfeed (an AC ground); charged from
* 0 to 0.65 V by the replica current in ~20 ns
xc_rg   rg     vss    cap_cmim w=51.6u l=51.6u
* EN=0: rg to vss (all output gates follow through Rfeed)
xrg_off rg     enb_lv vss   vss sg13_lv_nmos w=2u l=0.13u
* Rfeed 3.0 kohm (11.4 um / 1 um + heads): tau = 3k x (2 pF coupling + 0.14 pF gate) = 6.4 ns
xrf_pa  rg     gpa    vss   rppd w=1u l=11.4u
xrf_na  rg     gna    vss   rppd w=1u l=11.4u

* ---- segment B gate bias, switched by RANGE behind its Rfeed --------------------------------------
* transmission gate rg -> rgb (no DC current: only rgb's decoupling and the gates charge through it)
xrs_n   rgb    range_lv  rg  vss sg13_lv_nmos w=4u l=0.13u
xrs_p   rgb    rangeb_lv rg  vdd sg13_lv_pmos w=4u l=0.13u
* RANGE=0: rgb to vss, so B's gates sit at vss through Rfeed
xrb_off rgb    rangeb_lv vss vss sg13_lv_nmos w=2u l=0.13u
* 2.0 pF: rgb is an AC ground for B's Rfeed, as rg is for A's
xc_rgb  rgb    vss    cap_cmim w=36.5u l=36.5u
xrf_pb  rgb    gpb    vss   rppd w=1u l=11.4u
xrf_nb  rgb    gnb    vss   rppd w=1u l=11.4u

* ---- rc -> vcas: pass switch and filter ------------------------------------------------------
* hv nmos switch on en_hv (Vgs ~ 1.4 V at slow_cold): open at EN=0 so the vcas hold does not
* feed the replica; ~0.5 kohm on
xvc_sw  rc     en_hv  rc_f  vss sg13_hv_nmos w=4u l=0.45u
* filter 4 kohm x 10 pF = 40 ns (<= 50 ns); vcas starts from its 1.49 V hold, so the decoupling
* moves by only ~0.1-0.3 V at EN (pre-charged)
xrflt   rc_f   vcas   vss   rppd w=1u l=15.25u
* 2 x 5.05 pF cap_cmim (58 um square, the kit's cells stop at 75 um): 6.5 ohm at 2.44 GHz
xc_vc1  vcas   vss    cap_cmim w=58u l=58u
xc_vc2  vcas   vss    cap_cmim w=58u l=58u
.ends hd_bias
