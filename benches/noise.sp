* noise: noise figure and output noise density of the whole driver at 2.40 to 2.50 GHz, both ranges
* The source is one floating EMF between two 50-ohm resistors, which with the load are noiseless:
* ngspice takes every resistor's noise at the corner's temperature, while the noise figure wants the
* source at 290 K, so haydrive/noise.py adds the source's 4kT0 x 100 ohm by arithmetic. The inductor
* is the input's DC path, noiseless and 15 Gohm at the carrier (a second one would close a DC loop
* with the source).
.param range_on=1
.include ../cells/haydrive.sp
* ngspice 45 runs no .noise on klu
.option sparse
vdd   vdd   0 {vdd}
vddhv vddhv 0 {vddhv}
ven   en_s  0 {vdd}
ren   en_s  en 1k
vrng  rng_s 0 {vdd*range_on}
rrng  rng_s range 1k
vsrc  sp sn dc 0 ac 1
rsp   sp inp 50 noisy=0
rsn   sn inn 50 noisy=0
lsp   sp 0 1
rload out 0 50 noisy=0
xdut inp inn out det detref en range vdd vddhv 0 haydrive

.control
foreach r 1 0
  alterparam range_on = $r
  reset
  * 2.40 to 2.50 GHz in 10 MHz steps, every point with its per-device summary
  noise v(out) vsrc lin 11 2.40e9 2.50e9 1
  setplot previous
  set noiseplot = $curplot
  * |v(out)| per volt of EMF at the same points, beside the spectra
  ac lin 11 2.40e9 2.50e9
  let gain = mag(v(out))
  set acplot = $curplot
  setplot $noiseplot
  let gain = {$acplot}.gain
  write noise_{$r}.raw all
end
.endc
.end
