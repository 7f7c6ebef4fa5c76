* hd_balun: drain feeds and a lumped lattice balun from the differential drains to 50 ohm.
* The lattice (two coils, two capacitors) turns the 50-ohm load into R_Ldiff = 300 ohm between
* the drains at f0: X = sqrt(50*R_Ldiff) = 122.5 ohm, L = X/w0 = 7.99 nH, C = 1/(w0*X) = 0.532 pF.
* The feed coils resonate each drain's own capacitance (output devices, trap at 0.71 pF, DC block,
* wiring) at 2.44 GHz and carry the DC from vddhv. All coils are hd_coil (Q = 10).
.include hd_coil.sp
.subckt hd_balun dp dn out vddhv vss
* feed coils: 1/(w0^2 * C_drain) with C_drain about 1.15 pF per side (0.31 pF of devices and wiring,
* 0.71 pF of trap, 0.05 pF from the DC block, the lattice's own): 3.7 nH puts the RANGE=hi gain
* peak at 2.45 GHz at typical in the sparam bench (finding R1)
xlfp  dp  vddhv  hd_coil l=3.7n
xlfn  dn  vddhv  hd_coil l=3.7n
* cold end of the feeds: 10 pF to vss (6.5 ohm at f0), 81.5 um square
xcdec vddhv vss cap_cmim w=81.5u l=81.5u
* DC blocks into the lattice: 4 pF each (-16 ohm at f0, in series with the 150-ohm half load),
* 51.5 um square
xcbp  dp  bp  cap_cmim w=51.5u l=51.5u
xcbn  dn  bn  cap_cmim w=51.5u l=51.5u
* lattice: bp -L- out, bn -C- out, bp -C- vss, bn -L- vss; the two arms shift +-90 degrees, so the
* drain currents add at out
xll1  bp  out  hd_coil l=7.99n
* 0.532 pF: 18.78 um square
xcl1  out  bn  cap_cmim w=18.78u l=18.78u
xcl2  bp  vss  cap_cmim w=18.78u l=18.78u
xll2  bn  vss  hd_coil l=7.99n
.ends hd_balun
