* two_tone: two equal tones at 2.44 GHz +- 10 MHz through the whole driver, in steps of total available power (transient)
* The tones are 20 MHz apart, so the envelope repeats every 50 ns and a step needs only a few
* envelope periods: the whole run is 1.83 us. The products (2.41 and 2.47 GHz for IM3) stay well inside
* the output network's band, so tones and products see nearly the same load. The bias network (gate
* feeds 6.4 ns, vcas filter 40 ns) partly follows a 20 MHz envelope, as it would in a measurement at
* this spacing. parameter range_hi is 1 for RANGE=hi, 0 for RANGE=lo.
.include ../cells/haydrive.sp
xdut inp inn out det detref en range vdd vddhv 0 haydrive

vdd   vdd   0 {vdd}
vddhv vddhv 0 {vddhv}
ven   en_s  0 {vdd}
ren   en_s  en 1k
vrng  rng_s 0 {vdd*range_hi}
rrng  rng_s range 1k

* drive steps
* Every step ends at an envelope null (25 ns + k 50 ns), where the level changes without an edge.
* Its last two envelope periods are read and must agree. Before them the bias settles for 50 to
* 150 ns, longer at the larger steps: at slow_cold, RANGE=hi, it settles with a time constant of
* about 55 ns, and moved 0.06 deg an envelope period at the top steps after 100 ns.
*   total available power      hold
*   -34 dBm                    125 ns (from the operating point)
*   -26 and -20 dBm            150 ns
*   -16 and -13 dBm            200 ns
*   -10 to -4 dBm, 4 steps     250 ns
bstep step 0 v = pwl(time, 0,0,
+ 125n,0, 125.5n,1, 275n,1, 275.5n,2, 425n,2, 425.5n,3, 625n,3, 625.5n,4, 825n,4, 825.5n,5,
+ 1075n,5, 1075.5n,6, 1325n,6, 1325.5n,7, 1575n,7, 1575.5n,8, 1825n,8)
bpav pav 0 v = pwl(v(step),
+ 0,-34, 1,-26, 2,-20, 3,-16, 4,-13, 5,-10, 6,-8, 7,-6, 8,-4)
* each tone carries half the total: EMF amplitude sqrt(8*100 ohm*P/2) = sqrt(0.4)*10^(P/20), P in dBm
bsp   sp 0 v =  0.5*sqrt(0.4)*pow(10, v(pav)/20)*(sin(2*pi*2.43e9*time) + sin(2*pi*2.45e9*time))
bsn   sn 0 v = -0.5*sqrt(0.4)*pow(10, v(pav)/20)*(sin(2*pi*2.43e9*time) + sin(2*pi*2.45e9*time))
rsp   sp inp 50
rsn   sn inn 50
rload out 0 50

.control
save v(sp) v(sn) v(out) v(step)
* 64 points a carrier cycle, as in the sweep, to keep the 2f0 trap tuned
let ts = 1/(64*2.44e9)
tran $&ts 1825n 0 $&ts
write two_tone.raw v(sp) v(sn) v(out) v(step)
.endc
.end
