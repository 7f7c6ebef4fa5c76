* detect_drive.inc: supply, enable and the 50-ohm drive of the detector benches, included after the
* detector is instantiated as xdut on out. The EMF drives out through 50 ohm and out is loaded by
* 50 ohm, so the source's available power is the output power that the driver would deliver.
.param en_on=1 sweep=1 am=0 p_fixed=-15 m=0.01
vdd   vdd   0 {vdd}
ven   en_s  0 {vdd*en_on}
ren   en_s  en 1k

* law steps
* Steps of 1 dB from -20 to +14 dBm, each held 40 ns with a 0.5 ns ramp into the next, then the
* overdrive step at +16.5 dBm (2.1 V peak at out), read only for the device peaks. The slowest
* settling constant, about 7 ns in the middle of the range, fits five times into a hold.
.param hold=40n ramp=0.5n
bstep step  0 v = floor(time/hold) + max(0, (time - floor(time/hold)*hold - hold + ramp)/ramp)
bpav  pav   0 v = sweep*(min(v(step), 34) - 20 + 2.5*max(0, v(step) - 34)) + (1 - sweep)*p_fixed

* fourteen AM tones on a 2 MHz grid, 1% each, phases spread so that the envelope stays within 8%
benv  env   0 v = 1 + am*m*(cos(2*pi*2e6*time) + cos(2*pi*6e6*time+0.22) + cos(2*pi*10e6*time+0.90)
+ + cos(2*pi*16e6*time+2.02) + cos(2*pi*24e6*time+3.59) + cos(2*pi*32e6*time+5.61) + cos(2*pi*40e6*time+1.80)
+ + cos(2*pi*50e6*time+4.71) + cos(2*pi*64e6*time+1.80) + cos(2*pi*80e6*time+5.61) + cos(2*pi*100e6*time+3.59)
+ + cos(2*pi*130e6*time+2.02) + cos(2*pi*170e6*time+0.90) + cos(2*pi*250e6*time+0.22))

* EMF amplitude sqrt(8 x 50 ohm x P) = sqrt(0.4) 10^(P/20) for P in dBm
bsrc  emf   0 v = sqrt(0.4)*pow(10, v(pav)/20)*v(env)*sin(2*pi*2.44e9*time)
vac   emf   src dc 0 ac 1
rsrc  src   out 50
rload out   0 50
