v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=b dir=inout}
L 4 -80 0 -60 0 {}
T {b} -55 -5 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=inout}
L 4 60 0 80 0 {}
T {out} 55 -5 0 1 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vbn dir=inout}
L 4 -80 40 -60 40 {}
T {vbn} -55 35 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} 5 -55 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {vss} 5 45 0 0 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 -75 0 0 0.2 0.2 {}
