v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=b}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vcg}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vrb}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M4 L=0.5 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {2.2 mA, under m6 so that the sinks always carry current} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M5 L=0.15 W=120 nf=40 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {gm 26 mS at 2.3 mA} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M6 L=0.5 W=300 nf=60 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l10 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {2.3 mA, wide so that it stays saturated at trim code 15} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RB W=9 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l13 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 900 30 0 0 {name=l14 sig_type=std_logic lab=vrb}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {83 ohm, drawn beside the bias resistor} 930 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 0 0 0 {name=Cw1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l16 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 0 0 0 {name=Cw2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l18 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l19 sig_type=std_logic lab=vss}
