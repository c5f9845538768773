v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M7 L=0.15 W=200 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {about 20 ohm out at 4 mA, wide so that its vgs leaves m8 its margin at trim code 15 hot, body on source in its own p-well} 40 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=p2 lab=b}
C {devices/lab_pin.sym} 20 30 0 0 {name=p3 lab=out}
C {devices/lab_pin.sym} 20 0 0 0 {name=p4 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M8 L=0.5 W=400 nf=80 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4 mA, long for output resistance, wide so that it keeps 50 mv at trim code 15 hot} 40 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 130 0 0 {name=p5 lab=out}
C {devices/lab_pin.sym} -20 160 0 0 {name=p6 lab=vbn}
C {devices/lab_pin.sym} 20 190 0 0 {name=p7 lab=vss}
C {devices/lab_pin.sym} 20 160 0 0 {name=p8 lab=vss}
C {devices/iopin.sym} -300 -100 0 0 {name=p9 lab=b}
C {devices/iopin.sym} -300 -80 0 0 {name=p10 lab=out}
C {devices/iopin.sym} -300 -60 0 0 {name=p11 lab=vbn}
C {devices/iopin.sym} -300 -40 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -300 -20 0 0 {name=p13 lab=vss}
