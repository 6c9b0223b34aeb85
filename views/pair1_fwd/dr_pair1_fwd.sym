v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -50 60 50 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=rf_a dir=in}
T {rf_a} -55 -26 0 0 0.2 0.2 {}
L 4 80 -20 60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=out_a dir=out}
T {out_a} 55 -26 0 1 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=rf_b dir=in}
T {rf_b} -55 14 0 0 0.2 0.2 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=out_b dir=out}
T {out_b} 55 14 0 1 0.2 0.2 {}
L 4 0 70 0 50 {}
B 5 -2.5 67.5 2.5 72.5 {name=gnd dir=inout}
T {gnd} 5 34 0 0 0.2 0.2 {}
L 4 0 -70 0 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vbody dir=inout}
T {vbody} 5 -46 0 0 0.2 0.2 {}
T {@symname} -55 55 0 0 0.2 0.2 {}
T {@name} -55 -70 0 0 0.2 0.2 {}
