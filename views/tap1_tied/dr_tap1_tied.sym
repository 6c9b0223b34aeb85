v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -30 60 30 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=rf dir=in}
T {rf} -55 -6 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
T {out} 55 -6 0 1 0.2 0.2 {}
L 4 0 50 0 30 {}
B 5 -2.5 47.5 2.5 52.5 {name=gnd dir=inout}
T {gnd} 5 14 0 0 0.2 0.2 {}
T {@symname} -55 35 0 0 0.2 0.2 {}
T {@name} -55 -50 0 0 0.2 0.2 {}
