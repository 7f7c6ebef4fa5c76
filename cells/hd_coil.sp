* hd_coil: a lumped on-chip coil, Q = 10 at the 2.44 GHz carrier.
* The kit has no inductor model, so a coil is its inductance in series with the loss resistance
* that gives Q = 10 at f0: R = 2*pi*f0*L/10. Coils sit outside the drawn core and are never drawn.
* Included by the blocks that use it; not a listed cell.
.subckt hd_coil a b l=1n
* the inductance itself
l1 a m {l}
* series loss for Q = 10 at 2.44 GHz (2*pi*2.44e9*L/10, 1.53 ohm per nH)
r1 m b {2*3.14159265*2.44e9*l/10}
.ends hd_coil
