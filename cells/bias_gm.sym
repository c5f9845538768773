v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 180 80 180 {}
L 4 -80 -20 -80 180 {}
L 4 80 -20 80 180 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=trim0 dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=trim1 dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=trim2 dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=trim3 dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=vbn1 dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=vcas dir=inout}
B 5 -102.5 117.5 -97.5 122.5 {name=vcasp dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=vbn4 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vcg dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=vbp6 dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=vrb dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=vbn8 dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=vdd dir=inout}
B 5 97.5 117.5 102.5 122.5 {name=vss dir=inout}
B 5 -102.5 137.5 -97.5 142.5 {name=vrs dir=inout}
B 5 97.5 137.5 102.5 142.5 {name=pbo dir=inout}
B 5 97.5 157.5 102.5 162.5 {name=pb dir=inout}
L 4 -100 0 -80 0 {}
T {trim0} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {trim1} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {trim2} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
T {trim3} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
T {vbn1} -75 74 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
T {vcas} -75 94 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
T {vcasp} -75 114 0 0 0.15 0.15 {}
L 4 100 0 80 0 {}
T {vbn4} 35 -6 0 0 0.15 0.15 {}
L 4 100 20 80 20 {}
T {vcg} 35 14 0 0 0.15 0.15 {}
L 4 100 40 80 40 {}
T {vbp6} 35 34 0 0 0.15 0.15 {}
L 4 100 60 80 60 {}
T {vrb} 35 54 0 0 0.15 0.15 {}
L 4 100 80 80 80 {}
T {vbn8} 35 74 0 0 0.15 0.15 {}
L 4 100 100 80 100 {}
T {vdd} 35 94 0 0 0.15 0.15 {}
L 4 100 120 80 120 {}
T {vss} 35 114 0 0 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 190 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
T {vrs} -75 134 0 0 0.15 0.15 {}
L 4 100 140 80 140 {}
T {pbo} 35 134 0 0 0.15 0.15 {}
L 4 100 160 80 160 {}
T {pb} 35 154 0 0 0.15 0.15 {}
