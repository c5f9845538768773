v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -400 0 0 {name=p3 lab=vrb}
C {devices/iopin.sym} -500 -370 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -500 -340 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -500 -310 0 0 {name=p6 lab=vss}
C {devices/iopin.sym} 700 -90 0 0 {name=p1 lab=b}
C {sky130_fd_pr/res_high_po.sym} 700 -60 0 0 {name=RF W=0.35 L=52 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l1 sig_type=std_logic lab=vss}
T {48 kohm with cf: 4 mhz, keeps rf off the servo} 720 -70 0 0 0.2 0.2 {}
N 700 -30 700 0 {}
N 700 0 620 0 {}
N 620 0 520 0 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 30 0 0 {name=CF model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 60 0 0 {name=l2 sig_type=std_logic lab=vss}
T {0.8 pf} 635 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 0 0 1 {name=l3 sig_type=std_logic lab=bf}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MI1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l4 sig_type=std_logic lab=vrb}
C {devices/lab_pin.sym} 220 0 0 1 {name=l5 sig_type=std_logic lab=vss}
T {long for offset} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 1 {name=MI2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {matches mi1} 530 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 100 0 0 {name=RD1 W=0.35 L=115 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 100 0 0 {name=l7 sig_type=std_logic lab=vss}
T {110 kohm, cuts gm for a slow loop} 240 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 100 0 0 {name=RD2 W=0.35 L=115 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {matches rd1} 500 100 0 0 0.2 0.2 {}
N 220 30 220 70 {}
N 480 30 480 70 {}
N 220 130 220 160 {}
N 220 160 350 160 {}
N 350 160 480 160 {}
N 480 160 480 130 {}
C {sky130_fd_pr/nfet_01v8.sym} 330 220 0 0 {name=MT L=2.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 350 160 350 190 {}
C {devices/lab_pin.sym} 310 220 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 350 250 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 350 220 0 1 {name=l11 sig_type=std_logic lab=vss}
T {tail about 3 ua} 370 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 350 160 0 1 {name=l12 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -140 0 0 {name=ML1 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {low vt for headroom over the pair;} 240 -130 0 0 0.2 0.2 {}
T {four times the output copies} 240 -110 0 0 0.2 0.2 {}
N 180 -140 160 -140 {}
N 160 -140 160 -80 {}
N 160 -80 220 -80 {}
N 220 -110 220 -80 {}
N 220 -80 220 -30 {}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l15 sig_type=std_logic lab=o1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -140 0 1 {name=ML2 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -170 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -140 0 0 {name=l17 sig_type=std_logic lab=vdd}
T {matches ml1} 560 -130 0 0 0.2 0.2 {}
N 520 -140 540 -140 {}
N 540 -140 540 -80 {}
N 540 -80 480 -80 {}
N 480 -110 480 -80 {}
N 480 -80 480 -30 {}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l18 sig_type=std_logic lab=o2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -140 0 1 {name=ML4 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 -170 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -120 -140 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {quarter copy of o1} -260 -200 0 0 0.2 0.2 {}
N -80 -140 160 -140 {}
C {sky130_fd_pr/nfet_01v8.sym} -140 60 0 0 {name=MN1 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 90 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -120 60 0 1 {name=l22 sig_type=std_logic lab=vss}
T {mirror diode} -100 80 0 0 0.2 0.2 {}
N -120 -110 -120 0 {}
N -120 0 -120 30 {}
N -160 60 -180 60 {}
N -180 60 -180 0 {}
N -180 0 -120 0 {}
C {devices/lab_pin.sym} -120 0 0 1 {name=l23 sig_type=std_logic lab=o3}
N -180 60 -180 320 {}
N -180 320 940 320 {}
N 940 320 940 60 {}
N 940 60 980 60 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -140 0 0 {name=ML3 L=2 W=1.08 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -140 0 1 {name=l25 sig_type=std_logic lab=vdd}
T {quarter copy of o2 into sg: keeps unity gain under 1 mhz;} 1040 -130 0 0 0.2 0.2 {}
T {8 percent wide against the offset that its higher drain voltage gives} 1040 -110 0 0 0.2 0.2 {}
N 540 -140 540 -220 {}
N 540 -220 980 -220 {}
N 980 -220 980 -140 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=MN2 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l27 sig_type=std_logic lab=vss}
T {matches mn1} 1040 80 0 0 0.2 0.2 {}
N 1020 -110 1020 -40 {}
N 1020 -40 1020 30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 0 0 0 {name=CI model=cap_mim_m3_1 W=80 L=80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l28 sig_type=std_logic lab=vss}
T {integrator 12.8 pf} 1140 10 0 0 0.2 0.2 {}
N 1020 -40 1120 -40 {}
N 1120 -40 1120 -30 {}
N 1120 -40 1880 -40 {}
N 1880 -40 1960 -40 {}
C {devices/iopin.sym} 1960 -40 0 0 {name=p4 lab=sg}
T {start-up boost} 1640 -460 0 0 0.2 0.2 {}
T {after power-up b is far above vrb, the pair starves o1, x falls and mbo pulls sg up.} 1640 -440 0 0 0.2 0.2 {}
T {in operation mbq holds x at vdd and mbo is off.} 1640 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -300 0 0 {name=MBQ L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l31 sig_type=std_logic lab=o1}
T {twice ml1, holds x high} 1740 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -160 0 0 {name=MBN L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -160 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -160 0 0 {name=l34 sig_type=std_logic lab=vbn}
T {about 0.8 ua} 1740 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -300 0 0 {name=MBO L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 -330 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 -300 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {a few ua into sg} 1900 -290 0 0 0.2 0.2 {}
N 1720 -270 1720 -230 {}
N 1720 -230 1720 -190 {}
N 1720 -230 1800 -230 {}
N 1800 -230 1800 -300 {}
N 1800 -300 1840 -300 {}
C {devices/lab_pin.sym} 1800 -230 0 1 {name=l37 sig_type=std_logic lab=x}
N 1880 -270 1880 -40 {}
C {devices/capa.sym} 0 500 0 0 {name=Cw1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 470 0 0 {name=l38 sig_type=std_logic lab=bf}
C {devices/lab_pin.sym} 0 530 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 500 0 0 {name=Cw2
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 470 0 0 {name=l40 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 200 530 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 500 0 0 {name=Cw3
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 470 0 0 {name=l42 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 400 530 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 500 0 0 {name=Cw4
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 470 0 0 {name=l44 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 600 530 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 500 0 0 {name=Cw5
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 470 0 0 {name=l46 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 800 530 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 500 0 0 {name=Cw6
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l48 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 500 0 0 {name=Cw7
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l50 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 500 0 0 {name=Cw8
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 470 0 0 {name=l52 sig_type=std_logic lab=sg}
C {devices/lab_pin.sym} 1400 530 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 500 0 0 {name=Cw9
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l54 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1600 530 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 70 0 1 {name=l56 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 480 70 0 0 {name=l57 sig_type=std_logic lab=t2}
