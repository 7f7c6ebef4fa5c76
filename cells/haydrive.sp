* haydrive: 2.44 GHz differential class-AB linear pre-driver, the whole driver.
* 100-ohm differential input (inp, inn), 50-ohm single-ended output (out), two output ranges
* (RANGE=1: segments A and B; RANGE=0: A alone, 6 dB less), enable EN. EN and RANGE are static
* 1.2 V CMOS pins acting on transistor switches: the IP has no clocked logic.
* Blocks (one a file): input stage, output core, bias, a 2f0 trap on each drain, balun.
.include hd_coil.sp
.include hd_input.sp
.include hd_core.sp
.include hd_bias.sp
.include hd_trap.sp
.include hd_balun.sp
.subckt haydrive inp inn out en range vdd vddhv vss
* resistive-feedback CS input stage, current-biased from ibi, AC-coupled to each segment gate
xin    inp inn gpa gna gpb gnb ibi vdd vss                     hd_input
* output stage: two segments a side, lv CS under hv cascodes, and the bias replica
xcore  gpa gna gpb gnb vcas dp dn rg rc vss                    hd_core
* constant-gm reference, replica current, gate feeds, range switch, cascode bias
xbias  en range vdd vddhv vss rg rc gpa gna gpb gnb vcas ibi   hd_bias
* series LC at 4.88 GHz on each drain: shorts the 2f0 drain voltage where it forms
xtrapp dp vss hd_trap
xtrapn dn vss hd_trap
* drain feeds, DC blocks and the lattice balun into the 50-ohm load
xbal   dp dn out vddhv vss                                     hd_balun
.ends haydrive
