Matched attenuator for the noise figure test (tests/test_noise.py runs it with ngspice -b in a scratch folder)
* The least-loss pad from the 100-ohm source to the 50-ohm load: 70.711 ohm in series, then 70.711 ohm
* across the load. Each side sees its own impedance, and the loss is 20 log10(1 + sqrt 2) = 7.6555 dB.
* Its resistors make noise at 290 K, so the noise figure equals the loss and the output density is
* k T0, -173.975 dBm/Hz. The source and load are wired as in benches/noise.sp, with inn grounded
* because the load is single-ended.
.temp 16.85
vsrc sp sn dc 0 ac 1
rsp sp inp 50 noisy=0
rsn sn inn 50 noisy=0
lsp sp 0 1
vgnd inn 0 0
r1 inp out 70.7107
r2 out 0 70.7107
rload out 0 50 noisy=0
.control
set num_threads=1
noise v(out) vsrc lin 11 2.40e9 2.50e9 1
setplot previous
set noiseplot = $curplot
ac lin 11 2.40e9 2.50e9
let gain = mag(v(out))
set acplot = $curplot
setplot $noiseplot
let gain = {$acplot}.gain
write noise_1.raw all
.endc
.end
