v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p3 lab=vcg}
C {devices/iopin.sym} -400 -270 0 0 {name=p4 lab=vbp}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vrb}
C {devices/iopin.sym} -400 -210 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M6C L=0.5 W=50.4 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=vbp}
T {copy of m6: 10 of its 75 fingers, 0.8 percent wide to centre the residue} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MCN L=0.15 W=18 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 60 0 0 {name=l4 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 20 60 0 1 {name=l5 sig_type=std_logic lab=vss}
T {cascode at the density of m5,} 40 50 0 0 0.2 0.2 {}
T {so m4d drains at the level of node a} 40 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M4D L=0.5 W=15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 230 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l7 sig_type=std_logic lab=vss}
T {3 fingers of 5 um} 40 230 0 0 0.2 0.2 {}
N 20 -170 20 -100 {}
N 20 -100 20 30 {}
N 20 90 20 130 {}
N 20 130 20 170 {}
C {devices/lab_pin.sym} 20 130 0 1 {name=l8 sig_type=std_logic lab=gd}
N -20 200 -60 200 {}
N -60 200 -60 -100 {}
N -60 -100 20 -100 {}
C {devices/lab_pin.sym} -60 -100 0 0 {name=l9 sig_type=std_logic lab=gp}
N 20 -100 200 -100 {}
N 200 -100 340 -100 {}
N 340 -100 340 200 {}
N 340 200 380 200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -70 0 0 {name=CN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -40 0 0 {name=l10 sig_type=std_logic lab=vss}
T {1.8 pf: keeps the copy} 215 -50 0 0 0.2 0.2 {}
T {noise off node a} 215 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M6 L=0.5 W=375 nf=75 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l13 sig_type=std_logic lab=vbp}
T {wide for a low vdsat, so that it stays saturated at trim code 15 hot and 1.7 v} 440 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M5 L=0.15 W=180 nf=60 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 0 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l15 sig_type=std_logic lab=vcg}
T {gm about 29 ms, wide so that the sinks and m4 take less of the signal at node a} 440 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M4 L=0.5 W=99.5 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 230 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l17 sig_type=std_logic lab=vss}
T {20 fingers of 4.975 um; m6 minus m4, about} 440 230 0 0 0.2 0.2 {}
T {4 percent of the mirror current, is the residue} 440 250 0 0 0.2 0.2 {}
N 420 -170 420 -100 {}
N 420 -100 420 -30 {}
N 420 30 420 100 {}
N 420 100 420 170 {}
N 420 -100 600 -100 {}
N 600 -100 600 -90 {}
C {sky130_fd_pr/res_high_po.sym} 600 -60 0 0 {name=RB W=5.73 L=13 model=res_high_po spiceprefix=X mult=8}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l18 sig_type=std_logic lab=vrb}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l19 sig_type=std_logic lab=vss}
T {100 ohm, eight parallel units of the bias resistor's own unit, so that it follows its spread and temperature coefficient; sized on the extracted array} 620 -50 0 0 0.2 0.2 {}
N 420 100 700 100 {}
C {devices/iopin.sym} 700 100 0 0 {name=p1 lab=a}
N 600 -100 700 -100 {}
C {devices/iopin.sym} 700 -100 0 0 {name=p2 lab=b}
C {devices/capa.sym} 900 300 0 0 {name=Cw1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 270 0 0 {name=l20 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 900 330 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1100 300 0 0 {name=Cw2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l22 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1300 300 0 0 {name=Cw3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l24 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 300 0 0 {name=Cw4
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l26 sig_type=std_logic lab=gd}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l27 sig_type=std_logic lab=vss}
