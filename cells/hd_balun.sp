.include hd_coil.sp

.subckt hd_balun dp dn out vddhv vss

* feed coils
* 3.3 nH resonates each drain's 1.44 pF (output stack, the trap's 0.71 pF at the carrier, the upper
* cascode's gate divider, dc block, lattice) with the output trap's carrier load seen through the
* lattice: the RANGE=hi gain peaks at 2.53 GHz at typical and 2.42 GHz at slow_cold, where the mim
* is 10% high
xlfp  dp  vddhv  hd_coil l=3.3n
xlfn  dn  vddhv  hd_coil l=3.3n
* 10 pF cold end, 6.5 ohm at 2.44 GHz
xcdec vddhv vss cap_cmim w=81.5u l=81.5u

* dc blocks, 4 pF: -16 ohm beside the 150-ohm half load
xcbp  dp  bp  cap_cmim w=51.5u l=51.5u
xcbn  dn  bn  cap_cmim w=51.5u l=51.5u

* lattice from 50 ohm to 300 ohm between the drains
* x = sqrt(50 x 300) = 122.5 ohm: 7.99 nH and 0.532 pF; the two arms shift +-90 degrees, so the
* drain currents add at out
xll1  bp  out  hd_coil l=7.99n
xcl1  out  bn  cap_cmim w=18.78u l=18.78u
xcl2  bp  vss  cap_cmim w=18.78u l=18.78u
xll2  bn  vss  hd_coil l=7.99n

* output 2f0 trap
* The lattice passes the drains' common-mode 2f0 to out at about half its amplitude, and the drain
* traps detune by 5% with the mim corner. This trap shorts what is left at out against the
* lattice's -j81 ohm at 2f0, about 10 dB less hd2 at slow_cold.
* 3.0 nH: at the carrier it is 0.47 pF across the 50-ohm load, which the feed coils absorb
xlo   out  to   hd_coil l=3.0n
* 0.355 pF = 1/((2 pi 4.88 GHz)^2 x 3.0 nH)
xco   to   vss  cap_cmim w=15.32u l=15.32u
.ends hd_balun
