* envelope: a 2.44 GHz carrier whose available power rises from -44 dBm to -9 dBm and falls back, through the whole driver (transient)
* The power moves linearly in dB, 35 dB in 1 us each way, after a 40 ns hold at -44 dBm. -9 dBm is
* about 3 dB below the input P1dB at every corner (-10.5 to -8.5 dBm in the sweep). The output phase
* is read cycle by cycle against the input. parameter range_hi is 1 for RANGE=hi, 0 for RANGE=lo.
.include ../cells/haydrive.sp
xdut inp inn out det detref en range vdd vddhv 0 haydrive

vdd   vdd   0 {vdd}
vddhv vddhv 0 {vddhv}
ven   en_s  0 {vdd}
ren   en_s  en 1k
vrng  rng_s 0 {vdd*range_hi}
rrng  rng_s range 1k

* available power in dBm against time, and the differential EMF amplitude sqrt(0.8)*10^(P/20)
bpav  pav 0 v = pwl(time, 0,-44, 40n,-44, 1040n,-9, 2040n,-44)
bsp   sp 0 v =  0.5*sqrt(0.8)*pow(10, v(pav)/20)*sin(2*pi*2.44e9*time)
bsn   sn 0 v = -0.5*sqrt(0.8)*pow(10, v(pav)/20)*sin(2*pi*2.44e9*time)
rsp   sp inp 50
rsn   sn inn 50
rload out 0 50

.control
save v(sp) v(sn) v(out) v(pav)
* 64 points a carrier cycle, as in the sweep, to keep the 2f0 trap tuned
let ts = 1/(64*2.44e9)
tran $&ts 2040n 0 $&ts
write envelope.raw v(sp) v(sn) v(out) v(pav)
.endc
.end
