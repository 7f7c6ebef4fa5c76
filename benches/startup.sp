* startup: bias settling after the enable edge, from a settled EN=0 state (transient)
* EN is low for 1 us, where the supply current is the EN=0 leakage, then rises in 1 ns through
* 1 kohm, and the run goes on 3 us. Watched are the output-stage gate bias, the cascode bias and the
* output-stage supply current; the final value of each is its mean over the last 0.5 us.
* A reference stuck at zero current would look settled at once (design review R9). So unless the
* final state is the operating state (output-stage current 5 to 20 mA, vcas above 1 V) and steady
* (each signal within 0.1% over the last 1 us), and the EN=0 supply current is under 50 uA and
* settled (within 1% and 10 nA between 0.5 us and 0.95 us), settle_us is printed as the whole 3 us
* after the edge, which fails.
.include ../cells/haydrive.sp
vdd   vdd   0 {vdd}
vddhv vddhv 0 {vddhv}
ven   en_s  0 pwl(0 0 1u 0 1.001u {vdd})
ren   en_s  en 1k
vrng  rng_s 0 {vdd}
rrng  rng_s range 1k
rsp   inp 0 50
rsn   inn 0 50
rload out 0 50
xdut inp inn out det detref en range vdd vddhv 0 haydrive

.control
save v(xdut.gpa) v(xdut.vcas) i(vdd) i(vddhv) l.xdut.xbal.xlfp.l1#branch l.xdut.xbal.xlfn.l1#branch
tran 1n 4u 0 1n
let tedge = 1u
* a coil's branch current counts from its first node (the drain) to vddhv: the supply current is minus it
let iout = -(l.xdut.xbal.xlfp.l1#branch + l.xdut.xbal.xlfn.l1#branch)
let vg = v(xdut.gpa)
let vc = v(xdut.vcas)
meas tran ioutf avg iout from=3.5u to=4u
meas tran vgf avg vg from=3.5u to=4u
meas tran vcf avg vc from=3.5u to=4u
meas tran ileak find i(vddhv) at=0.95u
meas tran ileaklv find i(vdd) at=0.95u
meas tran ileakh find i(vddhv) at=0.5u
meas tran ileaklvh find i(vdd) at=0.5u
let after = time gt tedge
* last time each signal is more than 1% away from its final value
let t_i = vecmax(after*time*(abs(iout - ioutf) gt 0.01*abs(ioutf)))
let t_g = vecmax(after*time*(abs(vg - vgf) gt 0.01*abs(vgf)))
let t_c = vecmax(after*time*(abs(vc - vcf) gt 0.01*abs(vcf)))
let t_ig = (t_i + t_g + abs(t_i - t_g))/2
let t_last = (t_ig + t_c + abs(t_ig - t_c))/2
* steady over the last 1 us: each signal within 0.1% of its final value from 3 us on
let late = time ge 3u
let wander = vecmax(late*abs(iout - ioutf))/abs(ioutf) + vecmax(late*abs(vg - vgf))/abs(vgf) + vecmax(late*abs(vc - vcf))/abs(vcf)
* EN=0 supply current, and its drift over the second half of the EN=0 time
let ioff = abs(ileak) + abs(ileaklv)
let ioff_drift = abs(ioff - abs(ileakh) - abs(ileaklvh))
let off_ok = (ioff lt 50u)*(ioff_drift le 0.01*ioff + 10n)
let ok = (ioutf ge 5m)*(ioutf le 20m)*(vcf ge 1)*(wander lt 1m)*off_ok
let settle = ok*(t_last - tedge) + (1 - ok)*3u
let settle_us = settle*1e6
let iout_ma = ioutf*1e3
let ioff_ua = ioff*1e6
let ioff_early_ua = (abs(ileakh) + abs(ileaklvh))*1e6
echo "settle_us = $&settle_us"
echo "iout_ma = $&iout_ma"
echo "vgate_v = $&vgf"
echo "vcas_v = $&vcf"
echo "ioff_ua = $&ioff_ua"
echo "ioff_early_ua = $&ioff_early_ua"
.endc
.end
