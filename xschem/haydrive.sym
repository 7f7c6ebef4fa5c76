v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* haydrive: cells/haydrive.sp and its blocks, included by the testbench"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -20 -100 -20 -80 {}
L 4 20 -100 20 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=out dir=out}
B 5 97.5 17.5 102.5 22.5 {name=det dir=out}
B 5 97.5 37.5 102.5 42.5 {name=detref dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=range dir=in}
B 5 -22.5 -102.5 -17.5 -97.5 {name=vdd dir=inout}
B 5 17.5 -102.5 22.5 -97.5 {name=vddhv dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {inp} -75 -46 0 0 0.2 0.2 {}
T {inn} -75 -26 0 0 0.2 0.2 {}
T {out} 75 -26 0 1 0.2 0.2 {}
T {det} 75 14 0 1 0.2 0.2 {}
T {detref} 75 34 0 1 0.2 0.2 {}
T {en} -75 14 0 0 0.2 0.2 {}
T {range} -75 34 0 0 0.2 0.2 {}
T {vdd} -20 -75 0 1 0.2 0.2 {}
T {vddhv} 20 -75 0 0 0.2 0.2 {}
T {vss} 0 60 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 80 -95 0 0 0.2 0.2 {}
