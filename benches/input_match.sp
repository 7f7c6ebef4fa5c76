* input_match: differential S11 of the input stage alone over 2.40-2.50 GHz
* Ports 1 (inp) and 2 (inn) form the 100-ohm differential port; Sdd11 = (S11 - S12 - S21 + S22)/2.
.include ../cells/hd_input.sp

vdd  vdd 0 {vdd}
iibi vdd ibi dc 200u
vp1  inp 0 dc 0 ac 1 portnum 1 z0 50
vp2  inn 0 dc 0 ac 1 portnum 2 z0 50
xdut inp inn gpa gna gpb gnb ibi vdd 0 hd_input

* one output segment's gate at idle on each output
cpa gpa 0 0.15p
cna gna 0 0.15p
cpb gpb 0 0.15p
cnb gnb 0 0.15p
* The outputs sit behind the coupling mims with no dc path, which leaves the operating point
* singular; 100 Mohm to vss gives them one and is 5 orders above their 435 ohm at 2.44 GHz.
rpa gpa 0 100meg
rna gna 0 100meg
rpb gpb 0 100meg
rnb gnb 0 100meg

.control
sp lin 11 2.40e9 2.50e9
let sdd11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2)/2
let val = vecmax(db(sdd11))
echo "s11_db = $&val"
.endc
.end
