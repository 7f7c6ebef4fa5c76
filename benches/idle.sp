* idle: supply power and output-stage current with no drive, enabled, RANGE=hi then RANGE=lo (transient)
.include ../cells/haydrive.sp

vdd   vdd   0 {vdd}
vddhv vddhv 0 {vddhv}
ven   en_s  0 pwl(0 0 100n 0 101n {vdd})
ren   en_s  en 1k
* RANGE falls at 2 us: RANGE=lo is read from 3.8 to 4.0 us
vrng  rng_s 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rrng  rng_s range 1k

* inputs in their 50-ohm source halves, output in 50 ohms
rsp   inp 0 50
rsn   inn 0 50
rload out 0 50
xdut inp inn out det detref en range vdd vddhv 0 haydrive

.control
save v(vdd) v(vddhv) i(vdd) i(vddhv) l.xdut.xbal.xlfp.l1#branch l.xdut.xbal.xlfn.l1#branch
tran 1n 4u 0 1n

* averages over 1.8-2.0 us, long after the bias has settled
let pwr = -(v(vdd)*i(vdd) + v(vddhv)*i(vddhv))
let icore = -(l.xdut.xbal.xlfp.l1#branch + l.xdut.xbal.xlfn.l1#branch)
meas tran pavg avg pwr from=1.8u to=2.0u
meas tran ilv avg i(vdd) from=1.8u to=2.0u
meas tran ihv avg i(vddhv) from=1.8u to=2.0u
meas tran icr avg icore from=1.8u to=2.0u
let pdc = pavg*1e3
let ivdd = -ilv*1e3
let ivddhv = -ihv*1e3
let icore_ma = icr*1e3
echo "pdc_mw = $&pdc"
echo "icore_ma = $&icore_ma"
echo "ivdd_ma = $&ivdd"
echo "ivddhv_ma = $&ivddhv"

* RANGE=lo
meas tran pavg_lo avg pwr from=3.8u to=4.0u
meas tran icr_lo avg icore from=3.8u to=4.0u
let pdc_lo = pavg_lo*1e3
let icore_lo = icr_lo*1e3
echo "pdc_lo_mw = $&pdc_lo"
echo "icore_lo_ma = $&icore_lo"
.endc
.end
