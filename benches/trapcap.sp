* trapcap: the sweep with each 2f0 trap replaced by a capacitor of the same carrier reactance
* (finding R5, information; `make trapcap` runs it at slow_cold). A bench-local top composes the
* product's blocks as cells/haydrive.sp does, except that each drain gets a 0.71 pF cap_cmim (the
* trap's reactance at 2.44 GHz, C_t/(1-(f0/2f0)^2)) in place of hd_trap: the carrier tuning stays,
* the 2f0 short goes. Compare its hd2_dbc and ampm_deg with the sweep bench's at the same corner.
.include ../cells/haydrive.sp
.subckt haydrive_trapcap inp inn out det detref en range vdd vddhv vss
xin    inp inn gpa gna gpb gnb ibi vdd vss                     hd_input
xcore  gpa gna gpb gnb vcas dp dn rg rc vss                    hd_core
xbias  en range vdd vddhv vss rg rc gpa gna gpb gnb vcas ibi   hd_bias
* 0.709 pF: 21.69 um square at 1.5 fF/um2 plus 0.04 fF/um of edge
xcapp  dp vss cap_cmim w=21.69u l=21.69u
xcapn  dn vss cap_cmim w=21.69u l=21.69u
xbal   dp dn out vddhv vss                                     hd_balun
xdet   out det detref en vdd vss                               hd_detect
.ends haydrive_trapcap
xdut inp inn out det detref en range vdd vddhv 0 haydrive_trapcap
.include sweep_drive.inc
.end
