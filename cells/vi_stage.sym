v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 0 -100 0 -80 {}
L 4 100 -40 80 -40 {}
L 4 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=g dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=s dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=d dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbn dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=vcas dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=vss dir=inout}
T {g} -75 -47 0 0 0.15 0.15 {}
T {s} -5 60 0 0 0.15 0.15 {}
T {d} -5 -77 0 0 0.15 0.15 {}
T {vbn} -75 -7 0 0 0.15 0.15 {}
T {vcas} -75 33 0 0 0.15 0.15 {}
T {vss} 50 -47 0 0 0.15 0.15 {}
T {@symname} -40 -20 0 0 0.2 0.2 {}
T {@name} -40 0 0 0 0.2 0.2 {}
