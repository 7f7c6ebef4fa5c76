.include hd_coil.sp
.include hd_input.sp
.include hd_core.sp
.include hd_bias.sp
.include hd_trap.sp
.include hd_balun.sp
.include hd_detect.sp

.subckt haydrive inp inn out det detref en range vdd vddhv vss
* input stage
xin    inp inn gpa gna gpb gnb ibi vdd vss                     hd_input
* output stage and bias replica
xcore  gpa gna gpb gnb vcas dp dn rg rc vss                    hd_core
* reference, replica feed, gate feeds, range switch, cascode bias
xbias  en range vdd vddhv vss rg rc gpa gna gpb gnb vcas ibi   hd_bias
* 2f0 traps on the drains
xtrapp dp vss hd_trap
xtrapn dn vss hd_trap
* drain feeds and balun into the 50-ohm load
xbal   dp dn out vddhv vss                                     hd_balun
* output power and envelope detector on the 50-ohm output
xdet   out det detref en vdd vss                               hd_detect
.ends haydrive
