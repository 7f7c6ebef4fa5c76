* sweep_drive.inc: drive, load and read-out of the sweep benches (sweep, trapcap), included after
* the driver is instantiated as xdut; parameter range_hi is 1 for RANGE=hi, 0 for RANGE=lo
vdd   vdd   0 {vdd}
vddhv vddhv 0 {vddhv}
ven   en_s  0 {vdd}
ren   en_s  en 1k
vrng  rng_s 0 {vdd*range_hi}
rrng  rng_s range 1k
* drive steps
* Up to -24 dBm the gate bias hardly moves, so holds of 8 ns serve the small-signal gain and the
* -20 dBm output reference. Above it each hold leaves the gate bias (time constant about 20 ns at
* RANGE=hi) lagging about as far as in 0.5 dB steps of 40 ns, so gain, P1dB and AM-PM keep their
* values to 0.03 dB and 0.02 deg. From -2 dBm on, the holds are what the settling check needs at
* slow_cold.
*   available power     step        hold          read there
*   -44 to -24 dBm      4 dB        8 ns          small-signal gain, -20 dBm output
*   -20 to -12 dBm      4 dB        20 to 55 ns   AM-PM on the way up
*   -10.5 to -8.5 dBm   1.5, 1 dB   44 to 48 ns   AM-PM end (P1dB - 3 dB) at every corner
*   -8 to -3.5 dBm      0.5 dB      36 ns         input P1dB at every corner, both ranges
*   -2 to +3 dBm        1 dB        16 ns         device peaks 6 dB past P1dB (22 ns at -2 dBm)
*   +8 dBm              5 dB        52 ns         peaks over the whole sweep
* step index against time, with a 0.5 ns ramp at the end of each step
bstep step 0 v = pwl(time, 0,0,
+ 7.5n,0, 8n,1, 15.5n,1, 16n,2, 23.5n,2, 24n,3, 31.5n,3, 32n,4, 39.5n,4, 40n,5, 47.5n,5, 48n,6,
+ 67.5n,6, 68n,7, 102.5n,7, 103n,8, 157.5n,8, 158n,9,
+ 205.5n,9, 206n,10, 249.5n,10, 250n,11, 293.5n,11, 294n,12,
+ 329.5n,12, 330n,13, 365.5n,13, 366n,14, 401.5n,14, 402n,15, 437.5n,15, 438n,16, 473.5n,16,
+ 474n,17, 509.5n,17, 510n,18, 545.5n,18, 546n,19, 581.5n,19, 582n,20, 617.5n,20, 618n,21,
+ 653.5n,21, 654n,22,
+ 675.5n,22, 676n,23, 691.5n,23, 692n,24, 707.5n,24, 708n,25, 723.5n,25, 724n,26, 739.5n,26,
+ 740n,27, 755.5n,27, 756n,28,
+ 808n,28)
* available power in dBm against the index, and the differential EMF amplitude
* sqrt(8*100 ohm*P) = sqrt(0.8)*10^(P/20) for P in dBm
bpav pav 0 v = pwl(v(step),
+ 0,-44, 1,-40, 2,-36, 3,-32, 4,-28, 5,-24,
+ 6,-20, 7,-16, 8,-12,
+ 9,-10.5, 10,-9.5, 11,-8.5,
+ 12,-8, 13,-7.5, 14,-7, 15,-6.5, 16,-6, 17,-5.5, 18,-5, 19,-4.5, 20,-4, 21,-3.5,
+ 22,-2, 23,-1, 24,0, 25,1, 26,2, 27,3,
+ 28,8)
bsp   sp 0 v =  0.5*sqrt(0.8)*pow(10, v(pav)/20)*sin(2*pi*2.44e9*time)
bsn   sn 0 v = -0.5*sqrt(0.8)*pow(10, v(pav)/20)*sin(2*pi*2.44e9*time)
rsp   sp inp 50
rsn   sn inn 50
rload out 0 50

.control
save v(sp) v(sn) v(out) v(det) v(detref) v(step) v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb) v(xdut.xin.dp) v(xdut.xin.dn) v(xdut.dp) v(xdut.dn) v(xdut.xcore.yp) v(xdut.xcore.yn) v(xdut.xcore.xpa) v(xdut.xcore.xpb) v(xdut.xcore.xna) v(xdut.xcore.xnb)
* 64 points a cycle over 808 ns: 126k points
* Fewer points detune the 2 f0 trap, because gear integration adds series reactance that grows
* as the square of the time step (1.4 ohm against the trap's 3.1 ohm at 64 points). At 48 points
* HD2 rose by 1.8 dB and AM-PM by 0.1 deg (typ, RANGE=lo).
let ts = 1/(64*2.44e9)
tran $&ts 808n 0 $&ts
write sweep.raw v(sp) v(sn) v(out) v(det) v(detref) v(step) v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb) v(xdut.xin.dp) v(xdut.xin.dn) v(xdut.dp) v(xdut.dn) v(xdut.xcore.yp) v(xdut.xcore.yn) v(xdut.xcore.xpa) v(xdut.xcore.xpb) v(xdut.xcore.xna) v(xdut.xcore.xnb)

* peak vds over the whole sweep
* upper cascodes: drain - y; lower cascodes: y - x; lv: x and the input-stage drains
let hv_up = vecmax(v(xdut.dp) - v(xdut.xcore.yp))
let hv_un = vecmax(v(xdut.dn) - v(xdut.xcore.yn))
let hv_pa = vecmax(v(xdut.xcore.yp) - v(xdut.xcore.xpa))
let hv_pb = vecmax(v(xdut.xcore.yp) - v(xdut.xcore.xpb))
let hv_na = vecmax(v(xdut.xcore.yn) - v(xdut.xcore.xna))
let hv_nb = vecmax(v(xdut.xcore.yn) - v(xdut.xcore.xnb))
let lv_pa = vecmax(v(xdut.xcore.xpa))
let lv_pb = vecmax(v(xdut.xcore.xpb))
let lv_na = vecmax(v(xdut.xcore.xna))
let lv_nb = vecmax(v(xdut.xcore.xnb))
let lv_ip = vecmax(v(xdut.xin.dp))
let lv_in = vecmax(v(xdut.xin.dn))
* max(a, b) = (a + b + |a - b|)/2
let hv_u = (hv_up + hv_un + abs(hv_up - hv_un))/2
let hv_p = (hv_pa + hv_pb + abs(hv_pa - hv_pb))/2
let hv_n = (hv_na + hv_nb + abs(hv_na - hv_nb))/2
let hv_l = (hv_p + hv_n + abs(hv_p - hv_n))/2
let vds_hv_peak = (hv_u + hv_l + abs(hv_u - hv_l))/2
let lv_p = (lv_pa + lv_pb + abs(lv_pa - lv_pb))/2
let lv_n = (lv_na + lv_nb + abs(lv_na - lv_nb))/2
let vds_lv_core = (lv_p + lv_n + abs(lv_p - lv_n))/2
let vds_lv_input = (lv_ip + lv_in + abs(lv_ip - lv_in))/2
echo "vds_hv_upper_peak_v = $&hv_u"
echo "vds_hv_lower_peak_v = $&hv_l"
echo "vds_hv_peak_v = $&vds_hv_peak"
echo "vds_lv_core_peak_v = $&vds_lv_core"
echo "vds_lv_input_peak_v = $&vds_lv_input"

* upper cascode drains to vss over the whole sweep
let vd_sub_p = vecmax(v(xdut.dp))
let vd_sub_n = vecmax(v(xdut.dn))
let vd_sub_peak = (vd_sub_p + vd_sub_n + abs(vd_sub_p - vd_sub_n))/2
echo "vd_sub_peak_v = $&vd_sub_peak"
.endc
