* stress: worst static Vds and Vgs of every MOS device of the whole driver, in three pin states (transient)
.include ../cells/haydrive.sp
.param en_on=0 range_on=1
vdd   vdd   0 {vdd}
vddhv vddhv 0 {vddhv}
ven   en_s  0 pwl(0 0 100n 0 101n {en_on*vdd})
ren   en_s  en 1k
vrng  rng_s 0 {range_on*vdd}
rrng  rng_s range 1k
* inputs terminated in the 100-ohm source at rest, output in its 50-ohm load
rsp   inp 0 50
rsn   inn 0 50
rload out 0 50
xdut inp inn out det detref en range vdd vddhv 0 haydrive

.control
* ngspice cuts every listed line at 4 kB and warns once a line: only the long .model cards are cut
listing e > stress_listing.txt

* EN=0, RANGE=1
alterparam en_on=0
alterparam range_on=1
reset
tran 1n 2u 1.8u 1n
write stress_off.raw
destroy all

* EN=1, RANGE=0
alterparam en_on=1
alterparam range_on=0
reset
tran 1n 2u 1.8u 1n
write stress_lo.raw
destroy all

* EN=1, RANGE=1
alterparam en_on=1
alterparam range_on=1
reset
tran 1n 2u 1.8u 1n
write stress_hi.raw
.endc
.end
