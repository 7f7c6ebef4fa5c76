* detect_law: the law of hd_detect alone against output power, and its range (transient)
.include ../cells/hd_detect.sp
xdut  out det detref en vdd 0 hd_detect
.include detect_drive.inc

.control
* 32 points a carrier cycle; the steps up to +14 dBm, stopped where the ramp to the overdrive step begins
let ts = 1/(32*2.44e9)
tran $&ts 1399.5n 0 $&ts
write detect_law.raw v(step) v(pav) v(emf) v(out) v(det) v(detref)
.endc
.end
