v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm 49 mS at 3.7 mA, 12 uA/um} 60 80 0 0 0.2 0.2 {}
T {as m1, shares its diffusion} 60 -120 0 0 0.2 0.2 {}
T {20 kohm, adds 0.01 to F} -390 -20 0 0 0.2 0.2 {}
T {cgs top-up for lg 6 nH} -170 290 0 0 0.2 0.2 {}
T {wire estimate} 190 -10 0 0 0.2 0.2 {}
T {wire estimate} -470 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 L=0.15 W=300 nf=60 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 70 0 0 {name=p1 lab=x}
C {devices/lab_pin.sym} -20 100 0 0 {name=p2 lab=g}
C {devices/lab_pin.sym} 20 130 0 0 {name=p3 lab=s}
C {devices/lab_pin.sym} 20 100 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M2 L=0.15 W=300 nf=60 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -130 0 0 {name=p5 lab=d}
C {devices/lab_pin.sym} -20 -100 0 0 {name=p6 lab=vcas}
C {devices/lab_pin.sym} 20 -70 0 0 {name=p7 lab=x}
C {devices/lab_pin.sym} 20 -100 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 0 0 0 {name=R1 W=0.35 L=19.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 -30 0 0 {name=p9 lab=vbn}
C {devices/lab_pin.sym} -200 30 0 0 {name=p10 lab=g}
C {devices/lab_pin.sym} -220 0 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 250 0 0 {name=C1 model=cap_mim_m3_1 W=11.5 L=11.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 220 0 0 {name=p12 lab=g}
C {devices/lab_pin.sym} -100 280 0 0 {name=p13 lab=s}
C {devices/capa.sym} 150 0 0 0 {name=Cw1 value=5f}
C {devices/lab_pin.sym} 150 -30 0 0 {name=p14 lab=x}
C {devices/lab_pin.sym} 150 30 0 0 {name=p15 lab=vss}
C {devices/capa.sym} -300 150 0 0 {name=Cw2 value=5f}
C {devices/lab_pin.sym} -300 120 0 0 {name=p16 lab=g}
C {devices/lab_pin.sym} -300 180 0 0 {name=p17 lab=vss}
C {devices/iopin.sym} -500 -200 0 0 {name=p18 lab=g}
C {devices/iopin.sym} -500 -170 0 0 {name=p19 lab=s}
C {devices/iopin.sym} -500 -140 0 0 {name=p20 lab=d}
C {devices/iopin.sym} -500 -110 0 0 {name=p21 lab=vbn}
C {devices/iopin.sym} -500 -80 0 0 {name=p22 lab=vcas}
C {devices/iopin.sym} -500 -50 0 0 {name=p23 lab=vss}
