* retune_drive.inc: a held 2.44 GHz tone for the load retuning of the model's AM-PM split, included
* after the driver is instantiated as xdut with the model in place of hd_core. Parameters range_hi
* and drive_dbm (available power in dBm) come from the deck.
vdd   vdd   0 {vdd}
vddhv vddhv 0 {vddhv}
ven   en_s  0 {vdd}
ren   en_s  en 1k
vrng  rng_s 0 {vdd*range_hi}
rrng  rng_s range 1k
vsp   sp 0 dc 0 sin(0 { 0.5*sqrt(0.8)*pow(10, drive_dbm/20)} 2.44e9)
vsn   sn 0 dc 0 sin(0 {-0.5*sqrt(0.8)*pow(10, drive_dbm/20)} 2.44e9)
rsp   sp inp 50
rsn   sn inn 50
rload out 0 50

.control
* the upper cascodes' channel currents are their ich probe nodes, 1 V per mA
save v(sp) v(sn) v(out) v(xdut.dp) v(xdut.dn) v(n.xdut.xcore.ncu_p#ich) v(n.xdut.xcore.ncu_n#ich)
let ts = 1/(64*2.44e9)
tran $&ts 160n 0 $&ts
write retune.raw v(sp) v(sn) v(out) v(xdut.dp) v(xdut.dn) v(n.xdut.xcore.ncu_p#ich) v(n.xdut.xcore.ncu_n#ich)
.endc
