* tone: a -30 dBm available 2.44 GHz tone through the whole driver, RANGE=hi (transient)
* The 100-ohm differential source is two 50-ohm halves driven in antiphase; the output is the
* 50-ohm load. The fundamental of v(out) and of the source EMF is taken by a DFT over the last
* 16 whole cycles, after 56 cycles (23 ns, more than 3 gate-bias time constants) of settling from
* the operating point. Prints gain_db = 10 log(Pout / Pavail) (rows function_typ and function).
.include ../cells/haydrive.sp
vdd   vdd   0 {vdd}
vddhv vddhv 0 {vddhv}
ven   en_s  0 {vdd}
ren   en_s  en 1k
vrng  rng_s 0 {vdd}
rrng  rng_s range 1k
* -30 dBm available from 100 ohm: EMF 2a with (2a)^2/(8*100) = 1 uW, a = 14.14 mV a side
vsp   sp 0 dc 0 sin(0  14.142m 2.44e9)
vsn   sn 0 dc 0 sin(0 -14.142m 2.44e9)
rsp   sp inp 50
rsn   sn inn 50
rload out 0 50
xdut inp inn out det detref en range vdd vddhv 0 haydrive

.control
save v(out) v(sp) v(sn)
* 64 points a cycle, 72 cycles
let tper = 1/2.44e9
let ts = tper/64
let tstop = 72*tper
tran $&ts $&tstop 0 $&ts
linearize v(out) v(sp) v(sn)
let npt = length(time)
let first = npt - 16*64
let last = npt - 1
let tt = time[first,last]
let vo = v(out)[first,last]
let vi = v(sp)[first,last] - v(sn)[first,last]
let wt = 2*pi*2.44e9*tt
* fundamental phasors over whole cycles: a = 2 mean(v cos), b = 2 mean(v sin)
let ao = 2*mean(vo*cos(wt))
let bo = 2*mean(vo*sin(wt))
let ai = 2*mean(vi*cos(wt))
let bi = 2*mean(vi*sin(wt))
let pout = (ao^2 + bo^2)/(2*50)
let pav = (ai^2 + bi^2)/(8*100)
let gain = 10*log10(pout/pav)
echo "gain_db = $&gain"
.endc
.end
