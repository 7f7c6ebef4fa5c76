* multitone: 16 tones over 20 MHz at 2.44 GHz through the whole driver, 20 dB below the test level and at it (transient)
* The tones sit at 2.44 GHz + k 1.25 MHz, k = -8..-1 and 1..8, with fixed-seed phases
* (haydrive.multitone, which reads the run), so the envelope repeats every 800 ns. The low level
* gives each tone's small-signal gain, and the last 800 ns of each level are read. The test level
* holds 250 ns before its window opens, about ten of the bias's time constants at RANGE=hi.
* parameter range_hi is 1 for RANGE=hi, 0 for RANGE=lo; mt_hi_dbm and mt_lo_dbm give the test
* level's total average available power in each range (make evm-memory sets them).
.include ../cells/haydrive.sp
xdut inp inn out det detref en range vdd vddhv 0 haydrive

vdd   vdd   0 {vdd}
vddhv vddhv 0 {vddhv}
ven   en_s  0 {vdd}
ren   en_s  en 1k
vrng  rng_s 0 {vdd*range_hi}
rrng  rng_s range 1k

* drive
* total available power in dBm: 20 dB down to 900 ns, then the test level after a 0.5 ns ramp
.param level = {range_hi*mt_hi_dbm+(1-range_hi)*mt_lo_dbm}
bpav pav 0 v = {level - 20} + pwl(time, 0,0, 900n,0, 900.5n,20, 1950n,20)
* each tone carries a sixteenth of the power: EMF amplitude sqrt(8*100 ohm*P/16) = sqrt(0.05)*10^(P/20)
bmt mt 0 v = sin(2*pi*2430.000e6*time+5.5328) + sin(2*pi*2431.250e6*time+5.6737)
+ + sin(2*pi*2432.500e6*time+0.6013) + sin(2*pi*2433.750e6*time+1.3936)
+ + sin(2*pi*2435.000e6*time+3.0958) + sin(2*pi*2436.250e6*time+5.9736)
+ + sin(2*pi*2437.500e6*time+4.4327) + sin(2*pi*2438.750e6*time+2.2930)
+ + sin(2*pi*2441.250e6*time+2.1567) + sin(2*pi*2442.500e6*time+1.7000)
+ + sin(2*pi*2443.750e6*time+0.8614) + sin(2*pi*2445.000e6*time+2.0325)
+ + sin(2*pi*2446.250e6*time+0.5151) + sin(2*pi*2447.500e6*time+1.9594)
+ + sin(2*pi*2448.750e6*time+6.2254) + sin(2*pi*2450.000e6*time+4.2656)
bsp   sp 0 v =  0.5*sqrt(0.05)*pow(10, v(pav)/20)*v(mt)
bsn   sn 0 v = -0.5*sqrt(0.05)*pow(10, v(pav)/20)*v(mt)
rsp   sp inp 50
rsn   sn inn 50
rload out 0 50

.control
save v(sp) v(sn) v(out)
* 64 points a carrier cycle, as in the sweep, to keep the 2f0 trap tuned
let ts = 1/(64*2.44e9)
tran $&ts 1950n 0 $&ts
write multitone.raw v(sp) v(sn) v(out)
.endc
.end
