* detect: law, envelope bandwidth, carrier ripple, loading and supply current of hd_detect alone (transient)
.include ../cells/hd_detect.sp
xdut  out det detref en vdd 0 hd_detect
.include detect_drive.inc

.control
* 32 points a carrier cycle
let ts = 1/(32*2.44e9)

* supply current and loading with no drive
op
let idd = -i(vdd)*1e3
set idd_ma = "$&idd"
ac lin 1 2.44e9 2.44e9
* current into the detector over v(out), less the 50-ohm load
let ydet = (v(src) - v(out))/50/v(out) - 1/50
let cdet = imag(ydet)/(2*pi*2.44e9)*1e15
set load_ff = "$&cdet"

* law sweep
tran $&ts 1399.5n 0 $&ts
write detect_law.raw v(step) v(pav) v(emf) v(out) v(det) v(detref)

* envelope response at the bottom and the top of the range, after 100 ns of carrier
alterparam sweep=0
alterparam am=1
alterparam p_fixed=-15
reset
tran $&ts 600n 0 $&ts
write detect_am_bottom.raw v(env) v(det) v(detref)
alterparam p_fixed=10
reset
tran $&ts 600n 0 $&ts
write detect_am_top.raw v(env) v(det) v(detref)

* device peaks at the overdrive level, every node kept
alterparam am=0
alterparam p_fixed=16.5
reset
tran $&ts 40n 20n $&ts
write detect_peak.raw

* EN=0
alterparam en_on=0
reset
op
let ioff = abs(i(vdd))*1e6

echo "idd_ma = $idd_ma"
echo "ioff_ua = $&ioff"
echo "load_ff = $load_ff"
.endc
.end
