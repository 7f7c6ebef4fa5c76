* stack: DC sweep of one output-stage stack to 5x its idle current, both ranges (finding R5, information)
* The whole driver's blocks, wired as in the top, at EN=1, but with the gate of segment A of side p
* taken off its feed (the feed resistor and coupling capacitor end on a node of their own) and forced
* by a DC source that sweeps it past its bias; the replica and segment B stay as they are. Segment
* A's current (its cascode's drain current) rises from idle to 5x; at each multiple the bench prints
* x - Vdsat of the CS, the margin by which the inner node x stays out of triode, for RANGE=hi and
* RANGE=lo. The architecture asks at least 0.1 V up to the P1dB current peak (about 10 mA a
* segment, 3.6x idle).
.param range_on=1
.include ../cells/haydrive.sp
vdd   vdd   0 {vdd}
vddhv vddhv 0 {vddhv}
ven   en_s  0 {vdd}
ren   en_s  en 1k
vrng  rng_s 0 {vdd*range_on}
rrng  rng_s range 1k
rsp   inp 0 50
rsn   inn 0 50
rload out 0 50
vgate gpa_forced 0 0.6
xin    inp inn gpa gna gpb gnb ibi vdd 0                     hd_input
xcore  gpa_forced gna gpb gnb vcas dp dn rg rc 0             hd_core
xbias  en range vdd vddhv 0 rg rc gpa gna gpb gnb vcas ibi   hd_bias
xtrapp dp 0 hd_trap
xtrapn dn 0 hd_trap
xbal   dp dn out vddhv 0                                     hd_balun

.control
foreach r 1 0
  alterparam range_on = $r
  reset
  * the idle gate voltage is the replica's rg (no DC flows in Rfeed): take it from the operating point
  op
  let vg0 = v(rg)
  set vg0 = "$&vg0"
  save @n.xcore.xcc_pa.nsg13_hv_nmos[ids] @n.xcore.xcs_pa.nsg13_lv_nmos[vdss] v(xcore.xpa) v(rg)
  dc vgate 0.3 1.2 0.002
  let ida = @n.xcore.xcc_pa.nsg13_hv_nmos[ids]
  let margin = v(xcore.xpa) - @n.xcore.xcs_pa.nsg13_lv_nmos[vdss]
  meas dc ida0 find ida at=$vg0
  let ratio = ida/ida0
  meas dc m1 find margin when ratio=1
  meas dc m2 find margin when ratio=2
  meas dc m3 find margin when ratio=3
  meas dc m4 find margin when ratio=4
  meas dc m5 find margin when ratio=5
  * results go into control variables: the vectors of one plot are gone once the next analysis runs
  set m1_{$r} = "$&m1"
  set m2_{$r} = "$&m2"
  set m3_{$r} = "$&m3"
  set m4_{$r} = "$&m4"
  set m5_{$r} = "$&m5"
  let idle_ma = ida0*1e3
  set idle_{$r} = "$&idle_ma"
end
echo "x_margin_1x_hi_v = $m1_1"
echo "x_margin_2x_hi_v = $m2_1"
echo "x_margin_3x_hi_v = $m3_1"
echo "x_margin_4x_hi_v = $m4_1"
echo "x_margin_5x_hi_v = $m5_1"
echo "idle_segment_hi_ma = $idle_1"
echo "x_margin_1x_lo_v = $m1_0"
echo "x_margin_2x_lo_v = $m2_0"
echo "x_margin_3x_lo_v = $m3_0"
echo "x_margin_4x_lo_v = $m4_0"
echo "x_margin_5x_lo_v = $m5_0"
echo "idle_segment_lo_ma = $idle_0"
.endc
.end
