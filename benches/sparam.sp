* sparam: gain, gain step, differential S11, S22, reverse isolation and mu of the whole driver, both ranges
* Ports 1 (inp) and 2 (inn) form the 100-ohm differential input, port 3 (out) the 50-ohm output;
* mixed-mode from the single-ended matrix, d = (1 - 2)/sqrt2 and c = (1 + 2)/sqrt2, so the transducer
* gain is |Ssd|^2.
.param range_on=1
.include ../cells/haydrive.sp
vdd   vdd   0 {vdd}
vddhv vddhv 0 {vddhv}
* static pins through 1 kohm
ven   en_s  0 {vdd}
ren   en_s  en 1k
vrng  rng_s 0 {vdd*range_on}
rrng  rng_s range 1k
vp1 inp 0 dc 0 ac 1 portnum 1 z0 50
vp2 inn 0 dc 0 ac 1 portnum 2 z0 50
vp3 out 0 dc 0 ac 1 portnum 3 z0 50
xdut inp inn out det detref en range vdd vddhv 0 haydrive

.control
set wr_singlescale
set wr_vecnames
foreach r 1 0
  alterparam range_on = $r
  reset
  * 2.0 to 3.0 GHz in 10 MHz steps: the band 2.40-2.50 GHz is indices 40 to 50, 2.44 GHz is 44
  sp lin 101 2.0e9 3.0e9
  let sdd11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2)/2
  let ssd = (s_3_1 - s_3_2)/sqrt(2)
  * results go into control variables: the vectors of one plot are gone once the next analysis runs
  let val = db(ssd[44])
  set gain_{$r} = "$&val"
  let val = vecmin(db(ssd[40,50]))
  set band_{$r} = "$&val"
  let val = vecmax(db(sdd11[40,50]))
  set s11_{$r} = "$&val"
  * for the datasheet's plot (make plots): frequency, gain |Ssd| and Sdd11 in dB
  let gain_db = db(ssd)
  let s11_db = db(sdd11)
  wrdata sparam_{$r}.dat gain_db s11_db
  * where the gain peaks: the index whose |Ssd| is the largest
  let ispeak = mag(ssd) ge vecmax(mag(ssd))
  let val = mean(ispeak*real(frequency))*length(ispeak)/1e9
  set peak_{$r} = "$&val"
  * output match and reverse isolation over the band, and the differential S11 at the carrier.
  * The isolation is kept positive: the band's largest |Sds| in dB, negated.
  let val = db(sdd11[44])
  set s11c_{$r} = "$&val"
  let val = vecmax(db(s_3_3[40,50]))
  set s22_{$r} = "$&val"
  let reverse = (s_1_3 - s_2_3)/sqrt(2)
  let val = -vecmax(db(reverse[40,50]))
  set iso_{$r} = "$&val"
  * the single-ended three-port matrix for the Touchstone view, here and over 0.1-10 GHz; wrdata
  * gives each complex vector as two columns, real then imaginary, under its name
  wrdata sparam3_band_{$r}.dat s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
  * 0.1 to 10 GHz for mu
  sp dec 40 0.1e9 10e9
  let sdd11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2)/2
  let sds = (s_1_3 - s_2_3)/sqrt(2)
  let ssd = (s_3_1 - s_3_2)/sqrt(2)
  let scc11 = (s_1_1 + s_1_2 + s_2_1 + s_2_2)/2
  let scs = (s_1_3 + s_2_3)/sqrt(2)
  let ssc = (s_3_1 + s_3_2)/sqrt(2)
  * Edwards-Sinsky: mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|), D = S11 S22 - S12 S21
  let dd = sdd11*s_3_3 - sds*ssd
  let mu = (1 - mag(sdd11)^2) / (mag(s_3_3 - dd*(real(sdd11) - j(imag(sdd11)))) + mag(sds*ssd))
  let val = vecmin(mu)
  set mu_{$r} = "$&val"
  * for the datasheet's plot: frequency and mu
  wrdata mu_{$r}.dat mu
  let dc = scc11*s_3_3 - scs*ssc
  let mucm = (1 - mag(scc11)^2) / (mag(s_3_3 - dc*(real(scc11) - j(imag(scc11)))) + mag(scs*ssc))
  let val = vecmin(mucm)
  set mucm_{$r} = "$&val"
  wrdata sparam3_wide_{$r}.dat s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
end
let step = $gain_1 - $gain_0
* the worse of the two ranges: max(a, b) = (a + b + |a - b|)/2
let s11w = ($s11_1 + $s11_0 + abs($s11_1 - $s11_0))/2
echo "gain_hi_db = $gain_1"
echo "gain_lo_db = $gain_0"
echo "gain_band_hi_db = $band_1"
echo "step_db = $&step"
echo "s11_db = $&s11w"
echo "mu_hi = $mu_1"
echo "mu_lo = $mu_0"
echo "mu_cm_hi = $mucm_1"
echo "mu_cm_lo = $mucm_0"
echo "peak_ghz_hi = $peak_1"
echo "s11_carrier_hi_db = $s11c_1"
echo "s11_carrier_lo_db = $s11c_0"
echo "s22_hi_db = $s22_1"
echo "s22_lo_db = $s22_0"
echo "iso_hi_db = $iso_1"
echo "iso_lo_db = $iso_0"
.endc
.end
