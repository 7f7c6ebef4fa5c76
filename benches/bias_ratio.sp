* bias_ratio: current into rc over current into ibi, hd_bias alone after start-up (transient)
.include ../cells/hd_bias.sp

* supplies and pins, EN low for 1 us so that the start-up runs
vdd   vdd   0 {vdd}
vddhv vddhv 0 {vddhv}
ven   en_s  0 pwl(0 0 1u 0 1.001u {vdd})
ren   en_s  en 1k
vrng  rng_s 0 {vdd}
rrng  rng_s range 1k

* outputs held, each through its own source
vrc   rc  0 2.0
vibi  ibi 0 0.7
vrg   rg  0 0.665

* what the feeds see in the driver: each segment gate's 2 pF coupling and 0.14 pF gate, and the
* cascode gates on vcas
cgpa  gpa  0 2.1p
cgna  gna  0 2.1p
cgpb  gpb  0 2.1p
cgnb  gnb  0 2.1p
cvcas vcas 0 1p

xdut en range vdd vddhv 0 rg rc gpa gna gpb gnb vcas ibi hd_bias

.control
save i(vrc) i(vibi)
tran 1n 3u 0 1n
* current flows out of the block into each source's positive node
meas tran irc avg i(vrc) from=2.5u to=3u
meas tran iibi avg i(vibi) from=2.5u to=3u
* rc takes 58 x i_ref and ibi 8 x i_ref
let ratio_err = (irc/(7.25*iibi) - 1)*100
let irc_ua = irc*1e6
let iibi_ua = iibi*1e6
echo "ratio_err_pct = $&ratio_err"
echo "irc_ua = $&irc_ua"
echo "iibi_ua = $&iibi_ua"
.endc
.end
