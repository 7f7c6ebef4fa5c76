* idle: supply power of the whole driver with no drive, RANGE=hi, enabled (transient)
* EN rises at 100 ns through 1 kohm; the supplies are averaged over 1.8-2.0 us, well after the
* bias has settled (the startup bench shows it). Prints pdc_mw (rows pdc_idle and
* pdc_idle_mismatch) and, for information, the vdd and vddhv currents in mA.
.include ../cells/haydrive.sp
vdd   vdd   0 {vdd}
vddhv vddhv 0 {vddhv}
ven   en_s  0 pwl(0 0 100n 0 101n {vdd})
ren   en_s  en 1k
vrng  rng_s 0 {vdd}
rrng  rng_s range 1k
* inputs terminated in the 100-ohm source at rest, output in its 50-ohm load
rsp   inp 0 50
rsn   inn 0 50
rload out 0 50
xdut inp inn out en range vdd vddhv 0 haydrive

.control
save v(vdd) v(vddhv) i(vdd) i(vddhv)
tran 1n 2u 0 1n
let pwr = -(v(vdd)*i(vdd) + v(vddhv)*i(vddhv))
meas tran pavg avg pwr from=1.8u to=2.0u
meas tran ilv avg i(vdd) from=1.8u to=2.0u
meas tran ihv avg i(vddhv) from=1.8u to=2.0u
let pdc = pavg*1e3
let ivdd = -ilv*1e3
let ivddhv = -ihv*1e3
echo "pdc_mw = $&pdc"
echo "ivdd_ma = $&ivdd"
echo "ivddhv_ma = $&ivddhv"
.endc
.end
