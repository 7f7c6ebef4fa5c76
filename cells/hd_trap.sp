.include hd_coil.sp

.subckt hd_trap d vss
* Series lc at 2 f0 = 4.88 GHz on one drain: it shorts the second-harmonic drain voltage where it
* forms ("Identifying Mechanisms of AM-PM Distortion in Large Signal Amplifiers", section 4.4), and
* at the carrier it is 0.71 pF, c/(1 - (f0/2f0)^2), tuned out by the feed coil.
* 2.0 nH: q = 10 leaves 3.1 ohm at 4.88 GHz against the 150-ohm drain load
xl  d  t  hd_coil l=2.0n
* 0.532 pF = 1/((2 pi 4.88 GHz)^2 x 2.0 nH)
xc  t  vss cap_cmim w=18.78u l=18.78u
.ends hd_trap
