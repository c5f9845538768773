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
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=RBa W=5.73 L=13.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 270 0 0 {name=l100 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 900 330 0 0 {name=l101 sig_type=std_logic lab=vrb}
C {devices/lab_pin.sym} 880 300 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1020 300 0 0 {name=RBb W=5.73 L=13.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l103 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l104 sig_type=std_logic lab=vrb}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1140 300 0 0 {name=RBc W=5.73 L=13.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 270 0 0 {name=l106 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1140 330 0 0 {name=l107 sig_type=std_logic lab=vrb}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 300 0 0 {name=RBd W=5.73 L=13.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 270 0 0 {name=l109 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1260 330 0 0 {name=l110 sig_type=std_logic lab=vrb}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l111 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1380 300 0 0 {name=RBe W=5.73 L=13.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 270 0 0 {name=l112 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1380 330 0 0 {name=l113 sig_type=std_logic lab=vrb}
C {devices/lab_pin.sym} 1360 300 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 300 0 0 {name=RBf W=5.73 L=13.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l115 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l116 sig_type=std_logic lab=vrb}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l117 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 300 0 0 {name=RBg W=5.73 L=13.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l118 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l119 sig_type=std_logic lab=vrb}
C {devices/lab_pin.sym} 1600 300 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1740 300 0 0 {name=RBh W=5.73 L=13.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1740 270 0 0 {name=l121 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1740 330 0 0 {name=l122 sig_type=std_logic lab=vrb}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1860 300 0 0 {name=RBi W=5.73 L=13.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 270 0 0 {name=l124 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1860 330 0 0 {name=l125 sig_type=std_logic lab=vrb}
C {devices/lab_pin.sym} 1840 300 0 0 {name=l126 sig_type=std_logic lab=vss}
T {rb 90 ohm, nine units of the bias resistor's unit in parallel, so that its spread and temperature coefficient follow the bias resistor} 900 360 0 0 0.2 0.2 {}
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
