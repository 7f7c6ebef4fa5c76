v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {haydrive placed, each pin on a net of its port's name} -100 -160 0 0 0.3 0.3 {}
C {haydrive.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 -40 0 0 {name=p1 lab=inp}
C {lab_pin.sym} -100 -20 0 0 {name=p2 lab=inn}
C {lab_pin.sym} 100 -20 0 1 {name=p3 lab=out}
C {lab_pin.sym} 100 20 0 1 {name=p9 lab=det}
C {lab_pin.sym} 100 40 0 1 {name=p10 lab=detref}
C {lab_pin.sym} -100 20 0 0 {name=p4 lab=en}
C {lab_pin.sym} -100 40 0 0 {name=p5 lab=range}
C {lab_pin.sym} -20 -100 1 0 {name=p6 lab=vdd}
C {lab_pin.sym} 20 -100 1 0 {name=p7 lab=vddhv}
C {lab_pin.sym} 0 100 3 0 {name=p8 lab=vss}
