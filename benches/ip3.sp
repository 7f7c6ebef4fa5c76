* ip3: output third-order intercept of the whole driver, two tones at 2.44 GHz +- 5 MHz (transient)
* Each tone is -30 dBm available, then -25 dBm in a second run from the operating point, both inside
* the 3:1 region. The tones start at an envelope null, and the envelope repeats every 100 ns.
* haydrive/ip3.py fits tones and products over the last two envelope periods of each run and compares
* them for settling, so the first 100 ns are for the bias. After only 50 ns the bias network, which
* partly follows the 10 MHz envelope, still moved IM3 by 0.08 dB from one window to the next
* (slow_cold, RANGE=hi), against 0.015 dB after 100 ns. parameter range_hi is 1 for RANGE=hi, 0 for
* RANGE=lo.
.param ptone=-30
.include ../cells/haydrive.sp
xdut inp inn out det detref en range vdd vddhv 0 haydrive

vdd   vdd   0 {vdd}
vddhv vddhv 0 {vddhv}
ven   en_s  0 {vdd}
ren   en_s  en 1k
vrng  rng_s 0 {vdd*range_hi}
rrng  rng_s range 1k

* EMF amplitude per tone sqrt(8*100 ohm*P) = sqrt(0.8)*10^(P/20) for P in dBm, half on each side
bsp   sp 0 v =  0.5*sqrt(0.8)*pow(10, ptone/20)*(sin(2*pi*2.435e9*time) - sin(2*pi*2.445e9*time))
bsn   sn 0 v = -0.5*sqrt(0.8)*pow(10, ptone/20)*(sin(2*pi*2.435e9*time) - sin(2*pi*2.445e9*time))
rsp   sp inp 50
rsn   sn inn 50
rload out 0 50

.control
save v(sp) v(sn) v(out)
* 64 points a carrier cycle, as in the sweep, to keep the 2f0 trap tuned
let ts = 1/(64*2.44e9)
foreach p -30 -25
  alterparam ptone = $p
  reset
  tran $&ts 300n 0 $&ts
  write ip3_{$p}.raw v(sp) v(sn) v(out)
end
.endc
.end
