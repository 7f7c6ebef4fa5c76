.subckt hd_coil a b l=1n
* The kit has no inductor model, so a coil is its inductance in series with the loss that gives
* q = 10 at the 2.44 GHz carrier. Coils sit outside the drawn core.
l1 a m {l}
* 2 pi f0 l / 10: 1.53 ohm a nH
r1 m b {2*3.14159265*2.44e9*l/10}
.ends hd_coil
