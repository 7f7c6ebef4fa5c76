Known sine for the raw-file reader test (tests/test_rawfile.py runs it with ngspice -b in a scratch folder)
* v(a): 0.1 V dc + 0.5 V sine at 2.44 GHz, 30 degrees at t = 0, i.e. 0.5 V at -60 degrees as a cosine phasor;
* v(b) = v(a) / 2 across equal resistors. The pulse on c has 5 ps edges, so the time points come unevenly.
V1 a 0 SIN(0.1 0.5 2.44e9 0 0 30)
R1 a b 100
R2 b 0 100
V2 c 0 PULSE(0 1 0.3n 5p 5p 0.4n 1n)
R3 c 0 1k
.tran 10p 5n
.control
set num_threads=1
run
write sine_binary.raw v(a) v(b)
set filetype=ascii
write sine_ascii.raw v(a) v(b)
.endc
.end
