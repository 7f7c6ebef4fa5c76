Noiseless gain for the noise figure test (tests/test_noise.py runs it with ngspice -b in a scratch folder)
* The source and load are wired as in benches/noise.sp. A noiseless VCVS gives v(out) = 2 E across the
* load, so the noise figure is 0 dB, the transducer gain 8 x 2^2 (15.051 dB) and the output density
* k T0 G, -158.924 dBm/Hz.
.temp 16.85
vsrc sp sn dc 0 ac 1
rsp sp inp 50 noisy=0
rsn sn inn 50 noisy=0
lsp sp 0 1
e1 out 0 inp inn 2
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
