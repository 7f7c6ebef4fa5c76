* core_idle: idle current of the output segments against the replica current (transient)
.include ../cells/haydrive.sp
.param vshift=0

vdd   vdd   0 {vdd}
vddhv vddhv 0 {vddhv}
ven   en_s  0 pwl(0 0 100n 0 101n {vdd})
ren   en_s  en 1k
vrng  rng_s 0 {vdd}
rrng  rng_s range 1k
rsp   inp 0 50
rsn   inn 0 50
rload out 0 50

* the top's blocks, with ammeters on the replica's two bias nets; vshift moves the cascode bias
* against the replica's (make vcas-shift, design review R11)
xin    inp inn gpa gna gpb gnb ibi vdd 0                       hd_input
xcore  gpa gna gpb gnb vcas_c dp dn rg_c rc_c 0                hd_core
vshift vcas_c vcas {vshift}
xbias  en range vdd vddhv 0 rg rc gpa gna gpb gnb vcas ibi     hd_bias
vmrg   rg_c rg 0
vmrc   rc rc_c 0
xtrapp dp 0 hd_trap
xtrapn dn 0 hd_trap
xbal   dp dn out vddhv 0                                       hd_balun

.control
save vmrg#branch vmrc#branch l.xbal.xlfp.l1#branch l.xbal.xlfn.l1#branch
tran 1n 2u 0 1n
* the feed coils carry the four segments' drain current; the replica cs carries what enters at rc
* less what leaves through rg
let isegments = -(l.xbal.xlfp.l1#branch + l.xbal.xlfn.l1#branch)
let ireplica = vmrc#branch - vmrg#branch
meas tran iseg avg isegments from=1.8u to=2.0u
meas tran irep avg ireplica from=1.8u to=2.0u
* four segments of two and a half replicas each
let ratio_err = (iseg/(10*irep) - 1)*100
let iseg_ma = iseg*1e3
let irep_ua = irep*1e6
echo "ratio_err_pct = $&ratio_err"
echo "isegments_ma = $&iseg_ma"
echo "ireplica_ua = $&irep_ua"
.endc
.end
