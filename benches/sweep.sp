* sweep: drive steps through the whole driver for gain, P1dB, AM-PM and HD2 (transient)
* The 100-ohm differential source steps its available power: 2 dB steps from -44 dBm (at least 3 dB
* below -20 dBm output at the highest-gain corner), 0.5 dB steps from -24 to -8 dBm (the top 12 dB
* below the input P1dB of about -8 dBm, and 4 dB more), then 1 dB steps to +2 dBm (past P1dB by
* 6 dB or more: the device-stress reading). Each step lasts tdrive = 40 ns: more than 5 gate-bias
* time constants (Rfeed*(Cc+Cg), under 7 ns) before the two 4-cycle windows at its end.
* The node `step` holds the step index (0, 1, ...), with 0.5 ns edges, for the extractor; the
* EMF amplitude follows it with the same edges. The post script (python3 -m haydrive.ampm) reads
* sweep.raw and prints gain_db, op1db_dbm, ampm_deg and hd2_dbc (rows op1db_hi, ampm_hi, ampm_lo
* and the stretch rows). Parameter range_hi: 1 for RANGE=hi, 0 for RANGE=lo.
.param tdrive=40n nsteps=53
.include ../cells/haydrive.sp
vdd   vdd   0 {vdd}
vddhv vddhv 0 {vddhv}
ven   en_s  0 {vdd}
ren   en_s  en 1k
vrng  rng_s 0 {vdd*range_hi}
rrng  rng_s range 1k
* step index: floor(t/tdrive), with a 0.5 ns ramp at the end of each step
bstep step 0 v = min(floor(time/tdrive) + max(0, (time - floor(time/tdrive)*tdrive - tdrive + 0.5n)/0.5n), nsteps - 1)
* available power in dBm against the index, and the differential EMF amplitude
* sqrt(8*100 ohm*P) = sqrt(0.8)*10^(P/20) for P in dBm
bpav pav 0 v = pwl(v(step), 0,-44, 9,-26, 10,-24, 42,-8, 43,-7, 52,2)
bsp   sp 0 v =  0.5*sqrt(0.8)*pow(10, v(pav)/20)*sin(2*pi*2.44e9*time)
bsn   sn 0 v = -0.5*sqrt(0.8)*pow(10, v(pav)/20)*sin(2*pi*2.44e9*time)
rsp   sp inp 50
rsn   sn inn 50
rload out 0 50
xdut inp inn out en range vdd vddhv 0 haydrive

.control
save v(sp) v(sn) v(out) v(step)
* 64 points a cycle over nsteps*tdrive = 2.12 us: 331k points
let ts = 1/(64*2.44e9)
tran $&ts 2.12u 0 $&ts
write sweep.raw v(sp) v(sn) v(out) v(step)
.endc
.end
