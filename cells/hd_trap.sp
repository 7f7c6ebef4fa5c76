* hd_trap: series LC to ground at 2*f0 = 4.88 GHz on one drain (the defining technique).
* It shorts the second-harmonic drain voltage where it forms, which removes the harmonic-driven
* AM-PM of the low-Q output network ("Identifying Mechanisms of AM-PM Distortion in Large Signal
* Amplifiers", section 4.4). At f0 it is a capacitance C_t/(1-(f0/2f0)^2) = 0.71 pF, absorbed
* into the drain tuning by the feed coil.
.include hd_coil.sp
.subckt hd_trap d vss
* 2.0 nH: Q = 10 leaves 3.1 ohm at 4.88 GHz, a short next to the 150-ohm drain load
xl  d  t  hd_coil l=2.0n
* 0.532 pF = 1/((2*pi*4.88G)^2*2.0n): 18.78 um square at 1.5 fF/um2 plus 0.04 fF/um of edge
xc  t  vss cap_cmim w=18.78u l=18.78u
.ends hd_trap
