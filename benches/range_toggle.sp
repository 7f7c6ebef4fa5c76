* range_toggle: bias and supply current settling after RANGE flips with EN=1 held, both directions (transient)
* EN rises at 0.1 us with RANGE=1, RANGE falls at 3 us and rises again at 6 us, each edge 1 ns through
* 1 kohm. For each direction the bench prints the time from the edge after which each signal stays
* within 1% of its final value (its mean over the last 0.5 us before the next edge or the end). A
* signal that is not steady over that last 1 us (within 0.1%) gets the whole 3 us.
.include ../cells/haydrive.sp
vdd   vdd   0 {vdd}
vddhv vddhv 0 {vddhv}
ven   en_s  0 pwl(0 0 100n 0 101n {vdd})
ren   en_s  en 1k
vrng  rng_s 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 6u 0 6.001u {vdd})
rrng  rng_s range 1k
rsp   inp 0 50
rsn   inn 0 50
rload out 0 50
xdut inp inn out det detref en range vdd vddhv 0 haydrive
* probes at the top level, the supply current as a voltage (1 V per A)
bvcas   vcas   0 v = v(xdut.vcas)
brg     rg     0 v = v(xdut.rg)
bgpa    gpa    0 v = v(xdut.gpa)
bsupply supply 0 v = -(i(vdd) + i(vddhv))

.control
save v(vcas) v(rg) v(gpa) v(supply)
tran 1n 9u 0 1n
* the edges are at 3 us (to RANGE=lo) and 6 us (back to RANGE=hi)
let worst = vector(2)*0
let k = 0
foreach dir lo hi
  let tedge = 3u*(1 + k)
  let tend = tedge + 3u
  let window = (time gt tedge)*(time le tend)
  let final_part = (time ge tend - 0.5u)*(time le tend)
  let late = (time ge tend - 1u)*(time le tend)
  foreach sig vcas rg gpa supply
    let w = v($sig)
    let wf = mean(final_part*w)/mean(final_part)
    let wander = vecmax(late*abs(w - wf))/abs(wf)
    let t = vecmax(window*time*(abs(w - wf) gt 0.01*abs(wf))) - tedge
    let t = (t + abs(t))/2
    let t = (wander lt 1m)*t + (1 - (wander lt 1m))*3u
    let t_us = t*1e6
    echo "settle_{$sig}_{$dir}_us = $&t_us"
    let worst[k] = (worst[k] + t_us + abs(worst[k] - t_us))/2
  end
  let k = k + 1
end
let worst_lo = worst[0]
let worst_hi = worst[1]
echo "settle_lo_us = $&worst_lo"
echo "settle_hi_us = $&worst_hi"
let sel = (time ge 2.5u)*(time le 3u)
let p = mean(sel*v(supply))/mean(sel)*1e3
echo "isupply_hi_ma = $&p"
let sel = (time ge 5.5u)*(time le 6u)
let p = mean(sel*v(supply))/mean(sel)*1e3
echo "isupply_lo_ma = $&p"
.endc
.end
