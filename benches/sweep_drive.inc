* sweep_drive.inc: the drive, load and read-out of the sweep benches (sweep, trapcap), included by
* each after it instantiates its driver as xdut (ports inp inn out en range vdd vddhv vss).
* See benches/sweep.sp for what the steps are and what is printed.
.param tdrive=40n nsteps=61
vdd   vdd   0 {vdd}
vddhv vddhv 0 {vddhv}
ven   en_s  0 {vdd}
ren   en_s  en 1k
vrng  rng_s 0 {vdd*range_hi}
rrng  rng_s range 1k
* step index: floor(t/tdrive), with a 0.5 ns ramp at the end of each step
bstep step 0 v = min(floor(time/tdrive) + max(0, (time - floor(time/tdrive)*tdrive - tdrive + 0.5n)/0.5n), nsteps - 1)
* available power in dBm against the index, and the differential EMF amplitude
* sqrt(8*100 ohm*P) = sqrt(0.8)*10^(P/20) for P in dBm
bpav pav 0 v = pwl(v(step), 0,-44, 9,-26, 10,-24, 54,-2, 55,-1, 60,4)
bsp   sp 0 v =  0.5*sqrt(0.8)*pow(10, v(pav)/20)*sin(2*pi*2.44e9*time)
bsn   sn 0 v = -0.5*sqrt(0.8)*pow(10, v(pav)/20)*sin(2*pi*2.44e9*time)
rsp   sp inp 50
rsn   sn inn 50
rload out 0 50

.control
save v(sp) v(sn) v(out) v(step) v(xdut.gpa) v(xdut.xin.dp) v(xdut.dp) v(xdut.dn) v(xdut.xcore.xpa) v(xdut.xcore.xpb) v(xdut.xcore.xna) v(xdut.xcore.xnb)
* 64 points a cycle over nsteps*tdrive = 2.44 us: 381k points
let ts = 1/(64*2.44e9)
tran $&ts 2.44u 0 $&ts
* for the post script: drive, load, step index, and the input-stage drain and segment-A gate of
* side p, whose swings at P1dB it prints (finding R3)
write sweep.raw v(sp) v(sn) v(out) v(step) v(xdut.gpa) v(xdut.xin.dp)
* device stress over the whole sweep, to 7.7 dB or more past the input P1dB (finding R8, information):
* peak Vds of the hv cascodes (drain - x) and of the lv devices (x; the input-stage drains)
let hv_pa = vecmax(v(xdut.dp) - v(xdut.xcore.xpa))
let hv_pb = vecmax(v(xdut.dp) - v(xdut.xcore.xpb))
let hv_na = vecmax(v(xdut.dn) - v(xdut.xcore.xna))
let hv_nb = vecmax(v(xdut.dn) - v(xdut.xcore.xnb))
let lv_pa = vecmax(v(xdut.xcore.xpa))
let lv_pb = vecmax(v(xdut.xcore.xpb))
let lv_na = vecmax(v(xdut.xcore.xna))
let lv_nb = vecmax(v(xdut.xcore.xnb))
let lv_in = vecmax(v(xdut.xin.dp))
* max(a, b) = (a + b + |a - b|)/2, pairwise
let hv_p = (hv_pa + hv_pb + abs(hv_pa - hv_pb))/2
let hv_n = (hv_na + hv_nb + abs(hv_na - hv_nb))/2
let vds_hv_peak = (hv_p + hv_n + abs(hv_p - hv_n))/2
let lv_p = (lv_pa + lv_pb + abs(lv_pa - lv_pb))/2
let lv_n = (lv_na + lv_nb + abs(lv_na - lv_nb))/2
let vds_lv_peak = (lv_p + lv_n + abs(lv_p - lv_n))/2
echo "vds_hv_peak_v = $&vds_hv_peak"
echo "vds_lv_core_peak_v = $&vds_lv_peak"
echo "vds_lv_input_peak_v = $&lv_in"
.endc
