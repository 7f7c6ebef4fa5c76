* sweep_drive.inc: drive, load and read-out of the sweep benches (sweep, trapcap), included after
* the driver is instantiated as xdut; parameter range_hi is 1 for RANGE=hi, 0 for RANGE=lo
.param tdrive=40n nsteps=65
vdd   vdd   0 {vdd}
vddhv vddhv 0 {vddhv}
ven   en_s  0 {vdd}
ren   en_s  en 1k
vrng  rng_s 0 {vdd*range_hi}
rrng  rng_s range 1k
* drive steps
* The available power steps 2 dB from -44 dBm (3 dB under -20 dBm output at the highest-gain
* corner), 0.5 dB from -24 to -2 dBm (the top 12 dB below every corner's input P1dB), then 1 dB to
* +8 dBm (6 dB past the highest input P1dB, for the device peaks). Each 40 ns step holds more than
* five gate-bias time constants before the extractor's two 4-cycle windows at its end.
* step index: floor(t/tdrive), with a 0.5 ns ramp at the end of each step
bstep step 0 v = min(floor(time/tdrive) + max(0, (time - floor(time/tdrive)*tdrive - tdrive + 0.5n)/0.5n), nsteps - 1)
* available power in dBm against the index, and the differential EMF amplitude
* sqrt(8*100 ohm*P) = sqrt(0.8)*10^(P/20) for P in dBm
bpav pav 0 v = pwl(v(step), 0,-44, 9,-26, 10,-24, 54,-2, 55,-1, 64,8)
bsp   sp 0 v =  0.5*sqrt(0.8)*pow(10, v(pav)/20)*sin(2*pi*2.44e9*time)
bsn   sn 0 v = -0.5*sqrt(0.8)*pow(10, v(pav)/20)*sin(2*pi*2.44e9*time)
rsp   sp inp 50
rsn   sn inn 50
rload out 0 50

.control
save v(sp) v(sn) v(out) v(step) v(xdut.gpa) v(xdut.xin.dp) v(xdut.xin.dn) v(xdut.dp) v(xdut.dn) v(xdut.xcore.yp) v(xdut.xcore.yn) v(xdut.xcore.xpa) v(xdut.xcore.xpb) v(xdut.xcore.xna) v(xdut.xcore.xnb)
* 64 points a cycle over nsteps*tdrive = 2.6 us: 406k points
let ts = 1/(64*2.44e9)
tran $&ts 2.6u 0 $&ts
write sweep.raw v(sp) v(sn) v(out) v(step) v(xdut.gpa) v(xdut.xin.dp) v(xdut.xin.dn) v(xdut.dp) v(xdut.dn) v(xdut.xcore.yp) v(xdut.xcore.yn) v(xdut.xcore.xpa) v(xdut.xcore.xpb) v(xdut.xcore.xna) v(xdut.xcore.xnb)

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
.endc
