v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p4 lab=vcasp}
C {devices/iopin.sym} -300 -370 0 0 {name=p5 lab=gain0}
C {devices/iopin.sym} -300 -340 0 0 {name=p6 lab=gain1}
C {devices/iopin.sym} -300 -310 0 0 {name=p7 lab=gain2}
C {devices/iopin.sym} -300 -280 0 0 {name=p8 lab=gain3}
C {devices/iopin.sym} -300 -250 0 0 {name=p9 lab=gain4}
C {devices/iopin.sym} -300 -220 0 0 {name=p10 lab=gain5}
C {devices/iopin.sym} -300 -190 0 0 {name=p11 lab=gain6}
C {devices/iopin.sym} -300 -160 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -300 -130 0 0 {name=p13 lab=vss}
T {mirror unit: pfet 3.0/0.15 um, wide for 0.95 v of vsg at the slow hot crossing; each branch is one device of its unit count} -300 -460 0 0 0.2 0.2 {}
T {sink unit: nfet 0.735/0.42 um. the servo sets their dc, so they are kept small: the gate charge} -300 -440 0 0 0.2 0.2 {}
T {that a sink releases into sg when its switch opens is what the gain settles from} -300 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MD L=0.15 W=573 nf=191 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l2 sig_type=std_logic lab=vdd}
T {diode, 191 units} 240 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 140 0 0 {name=MC L=0.15 W=573 nf=191 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 140 0 0 {name=l3 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 220 140 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {always-on switch copy, 191 units} 240 150 0 0 0.2 0.2 {}
N 220 30 220 70 {}
N 220 70 220 110 {}
C {devices/lab_pin.sym} 220 70 0 1 {name=l5 sig_type=std_logic lab=x0}
N 220 170 220 200 {}
N 220 200 140 200 {}
N 140 200 140 0 {}
N 140 0 180 0 {}
N 140 0 140 -60 {}
N 60 -60 140 -60 {}
C {devices/iopin.sym} 60 -60 0 0 {name=p1 lab=in}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MB0 L=0.15 W=51 nf=17 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l7 sig_type=std_logic lab=vdd}
T {branch 0, 17 units} 440 10 0 0 0.2 0.2 {}
N 380 0 360 0 {}
N 360 0 360 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 140 0 0 {name=MA0 L=0.15 W=51 nf=17 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 140 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 140 0 1 {name=MX0 L=0.15 W=51 nf=17 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 140 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 170 0 0 {name=l10 sig_type=std_logic lab=vss}
T {steer and dump, 17 units each} 440 200 0 0 0.2 0.2 {}
N 420 30 420 70 {}
N 420 70 420 110 {}
N 420 70 520 70 {}
N 520 70 520 110 {}
C {devices/lab_pin.sym} 520 70 0 1 {name=l11 sig_type=std_logic lab=x1}
N 420 170 420 240 {}
C {devices/lab_pin.sym} 380 140 0 0 {name=l12 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 560 140 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MK0 L=0.42 W=12.495 nf=17 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 700 0 1 {name=l14 sig_type=std_logic lab=vss}
T {sink, 17 units} 460 660 0 0 0.2 0.2 {}
N 380 700 360 700 {}
N 360 700 360 640 {}
N 420 670 420 600 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MW0 L=0.15 W=17.85 nf=17 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 830 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 800 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 800 0 0 {name=l17 sig_type=std_logic lab=vdd}
T {source switch, a finger a unit} 460 850 0 0 0.2 0.2 {}
N 420 730 420 770 {}
C {devices/lab_pin.sym} 420 750 0 1 {name=l18 sig_type=std_logic lab=sk0}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MB1 L=0.15 W=21 nf=7 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {branch 1, 7 units} 760 10 0 0 0.2 0.2 {}
N 700 0 680 0 {}
N 680 0 680 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 140 0 0 {name=MA1 L=0.15 W=21 nf=7 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 140 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 140 0 1 {name=MX1 L=0.15 W=21 nf=7 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 140 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 170 0 0 {name=l23 sig_type=std_logic lab=vss}
T {steer and dump, 7 units each} 760 200 0 0 0.2 0.2 {}
N 740 30 740 70 {}
N 740 70 740 110 {}
N 740 70 840 70 {}
N 840 70 840 110 {}
C {devices/lab_pin.sym} 840 70 0 1 {name=l24 sig_type=std_logic lab=x2}
N 740 170 740 240 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 360 0 0 {name=MSP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 330 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 360 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 480 0 0 {name=MSN1 L=0.15 W=2.94 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 510 0 1 {name=l27 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 740 480 0 1 {name=l28 sig_type=std_logic lab=vss}
T {msn: low ron into the steering gate} 680 530 0 0 0.2 0.2 {}
T {msp, mtp, mtn: minimum, gate loads only} 680 550 0 0 0.2 0.2 {}
N 700 360 680 360 {}
N 680 360 680 420 {}
N 680 420 680 480 {}
N 680 480 700 480 {}
C {devices/lab_pin.sym} 680 420 0 0 {name=l29 sig_type=std_logic lab=gain0}
N 740 390 740 420 {}
N 740 420 740 450 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 360 0 0 {name=MTP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 330 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 360 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 860 480 0 0 {name=MTN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 510 0 1 {name=l32 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 880 480 0 1 {name=l33 sig_type=std_logic lab=vss}
N 740 420 780 420 {}
N 780 420 820 420 {}
N 840 360 820 360 {}
N 820 360 820 420 {}
N 820 420 820 480 {}
N 820 480 840 480 {}
N 880 390 880 420 {}
N 880 420 880 450 {}
C {devices/lab_pin.sym} 880 420 0 1 {name=l34 sig_type=std_logic lab=sd1}
C {devices/lab_pin.sym} 780 420 0 0 {name=l35 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 700 140 0 0 {name=l36 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 880 140 0 1 {name=l37 sig_type=std_logic lab=sd1}
C {sky130_fd_pr/nfet_01v8.sym} 720 700 0 0 {name=MK1 L=0.42 W=5.145 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 700 0 1 {name=l38 sig_type=std_logic lab=vss}
T {sink, 7 units} 780 660 0 0 0.2 0.2 {}
N 700 700 680 700 {}
N 680 700 680 640 {}
N 740 670 740 600 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=MW1 L=0.15 W=7.35 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 830 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 800 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 800 0 0 {name=l41 sig_type=std_logic lab=gain0}
T {source switch, a finger a unit} 780 850 0 0 0.2 0.2 {}
N 740 730 740 770 {}
C {devices/lab_pin.sym} 740 750 0 1 {name=l42 sig_type=std_logic lab=sk1}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MB2 L=0.15 W=30 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {branch 2, 10 units} 1080 10 0 0 0.2 0.2 {}
N 1020 0 1000 0 {}
N 1000 0 1000 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 140 0 0 {name=MA2 L=0.15 W=30 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 140 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 140 0 1 {name=MX2 L=0.15 W=30 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1160 140 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 170 0 0 {name=l47 sig_type=std_logic lab=vss}
T {steer and dump, 10 units each} 1080 200 0 0 0.2 0.2 {}
N 1060 30 1060 70 {}
N 1060 70 1060 110 {}
N 1060 70 1160 70 {}
N 1160 70 1160 110 {}
C {devices/lab_pin.sym} 1160 70 0 1 {name=l48 sig_type=std_logic lab=x3}
N 1060 170 1060 240 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 360 0 0 {name=MSP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 330 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 360 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 480 0 0 {name=MSN2 L=0.15 W=4.2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 510 0 1 {name=l51 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l52 sig_type=std_logic lab=vss}
T {msn: low ron into the steering gate} 1000 530 0 0 0.2 0.2 {}
T {msp, mtp, mtn: minimum, gate loads only} 1000 550 0 0 0.2 0.2 {}
N 1020 360 1000 360 {}
N 1000 360 1000 420 {}
N 1000 420 1000 480 {}
N 1000 480 1020 480 {}
C {devices/lab_pin.sym} 1000 420 0 0 {name=l53 sig_type=std_logic lab=gain1}
N 1060 390 1060 420 {}
N 1060 420 1060 450 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 360 0 0 {name=MTP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 360 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1180 480 0 0 {name=MTN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1200 510 0 1 {name=l56 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1200 480 0 1 {name=l57 sig_type=std_logic lab=vss}
N 1060 420 1100 420 {}
N 1100 420 1140 420 {}
N 1160 360 1140 360 {}
N 1140 360 1140 420 {}
N 1140 420 1140 480 {}
N 1140 480 1160 480 {}
N 1200 390 1200 420 {}
N 1200 420 1200 450 {}
C {devices/lab_pin.sym} 1200 420 0 1 {name=l58 sig_type=std_logic lab=sd2}
C {devices/lab_pin.sym} 1100 420 0 0 {name=l59 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 1020 140 0 0 {name=l60 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 1200 140 0 1 {name=l61 sig_type=std_logic lab=sd2}
C {sky130_fd_pr/nfet_01v8.sym} 1040 700 0 0 {name=MK2 L=0.42 W=7.35 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 700 0 1 {name=l62 sig_type=std_logic lab=vss}
T {sink, 10 units} 1100 660 0 0 0.2 0.2 {}
N 1020 700 1000 700 {}
N 1000 700 1000 640 {}
N 1060 670 1060 600 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MW2 L=0.15 W=10.5 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l65 sig_type=std_logic lab=gain1}
T {source switch, a finger a unit} 1100 850 0 0 0.2 0.2 {}
N 1060 730 1060 770 {}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l66 sig_type=std_logic lab=sk2}
C {sky130_fd_pr/pfet_01v8.sym} 1360 0 0 0 {name=MB3 L=0.15 W=42 nf=14 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {branch 3, 14 units} 1400 10 0 0 0.2 0.2 {}
N 1340 0 1320 0 {}
N 1320 0 1320 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 140 0 0 {name=MA3 L=0.15 W=42 nf=14 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 140 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 140 0 1 {name=MX3 L=0.15 W=42 nf=14 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 140 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 170 0 0 {name=l71 sig_type=std_logic lab=vss}
T {steer and dump, 14 units each} 1400 200 0 0 0.2 0.2 {}
N 1380 30 1380 70 {}
N 1380 70 1380 110 {}
N 1380 70 1480 70 {}
N 1480 70 1480 110 {}
C {devices/lab_pin.sym} 1480 70 0 1 {name=l72 sig_type=std_logic lab=x4}
N 1380 170 1380 240 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 360 0 0 {name=MSP3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 330 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 360 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 480 0 0 {name=MSN3 L=0.15 W=6 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 510 0 1 {name=l75 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1380 480 0 1 {name=l76 sig_type=std_logic lab=vss}
T {msn: low ron into the steering gate} 1320 530 0 0 0.2 0.2 {}
T {msp, mtp, mtn: minimum, gate loads only} 1320 550 0 0 0.2 0.2 {}
N 1340 360 1320 360 {}
N 1320 360 1320 420 {}
N 1320 420 1320 480 {}
N 1320 480 1340 480 {}
C {devices/lab_pin.sym} 1320 420 0 0 {name=l77 sig_type=std_logic lab=gain2}
N 1380 390 1380 420 {}
N 1380 420 1380 450 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 360 0 0 {name=MTP3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 360 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 480 0 0 {name=MTN3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 510 0 1 {name=l80 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l81 sig_type=std_logic lab=vss}
N 1380 420 1420 420 {}
N 1420 420 1460 420 {}
N 1480 360 1460 360 {}
N 1460 360 1460 420 {}
N 1460 420 1460 480 {}
N 1460 480 1480 480 {}
N 1520 390 1520 420 {}
N 1520 420 1520 450 {}
C {devices/lab_pin.sym} 1520 420 0 1 {name=l82 sig_type=std_logic lab=sd3}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l83 sig_type=std_logic lab=sa3}
C {devices/lab_pin.sym} 1340 140 0 0 {name=l84 sig_type=std_logic lab=sa3}
C {devices/lab_pin.sym} 1520 140 0 1 {name=l85 sig_type=std_logic lab=sd3}
C {sky130_fd_pr/nfet_01v8.sym} 1360 700 0 0 {name=MK3 L=0.42 W=10.29 nf=14 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 700 0 1 {name=l86 sig_type=std_logic lab=vss}
T {sink, 14 units} 1420 660 0 0 0.2 0.2 {}
N 1340 700 1320 700 {}
N 1320 700 1320 640 {}
N 1380 670 1380 600 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 800 0 0 {name=MW3 L=0.15 W=14.7 nf=14 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 830 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 800 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 800 0 0 {name=l89 sig_type=std_logic lab=gain2}
T {source switch, a finger a unit} 1420 850 0 0 0.2 0.2 {}
N 1380 730 1380 770 {}
C {devices/lab_pin.sym} 1380 750 0 1 {name=l90 sig_type=std_logic lab=sk3}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MB4 L=0.15 W=60 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {branch 4, 20 units} 1720 10 0 0 0.2 0.2 {}
N 1660 0 1640 0 {}
N 1640 0 1640 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 140 0 0 {name=MA4 L=0.15 W=60 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 140 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 140 0 1 {name=MX4 L=0.15 W=60 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1800 140 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l95 sig_type=std_logic lab=vss}
T {steer and dump, 20 units each} 1720 200 0 0 0.2 0.2 {}
N 1700 30 1700 70 {}
N 1700 70 1700 110 {}
N 1700 70 1800 70 {}
N 1800 70 1800 110 {}
C {devices/lab_pin.sym} 1800 70 0 1 {name=l96 sig_type=std_logic lab=x5}
N 1700 170 1700 240 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 360 0 0 {name=MSP4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 330 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 360 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 480 0 0 {name=MSN4 L=0.15 W=8.4 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 510 0 1 {name=l99 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1700 480 0 1 {name=l100 sig_type=std_logic lab=vss}
T {msn: low ron into the steering gate} 1640 530 0 0 0.2 0.2 {}
T {msp, mtp, mtn: minimum, gate loads only} 1640 550 0 0 0.2 0.2 {}
N 1660 360 1640 360 {}
N 1640 360 1640 420 {}
N 1640 420 1640 480 {}
N 1640 480 1660 480 {}
C {devices/lab_pin.sym} 1640 420 0 0 {name=l101 sig_type=std_logic lab=gain3}
N 1700 390 1700 420 {}
N 1700 420 1700 450 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 360 0 0 {name=MTP4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 330 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1840 360 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 480 0 0 {name=MTN4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 510 0 1 {name=l104 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1840 480 0 1 {name=l105 sig_type=std_logic lab=vss}
N 1700 420 1740 420 {}
N 1740 420 1780 420 {}
N 1800 360 1780 360 {}
N 1780 360 1780 420 {}
N 1780 420 1780 480 {}
N 1780 480 1800 480 {}
N 1840 390 1840 420 {}
N 1840 420 1840 450 {}
C {devices/lab_pin.sym} 1840 420 0 1 {name=l106 sig_type=std_logic lab=sd4}
C {devices/lab_pin.sym} 1740 420 0 0 {name=l107 sig_type=std_logic lab=sa4}
C {devices/lab_pin.sym} 1660 140 0 0 {name=l108 sig_type=std_logic lab=sa4}
C {devices/lab_pin.sym} 1840 140 0 1 {name=l109 sig_type=std_logic lab=sd4}
C {sky130_fd_pr/nfet_01v8.sym} 1680 700 0 0 {name=MK4 L=0.42 W=14.7 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 700 0 1 {name=l110 sig_type=std_logic lab=vss}
T {sink, 20 units} 1740 660 0 0 0.2 0.2 {}
N 1660 700 1640 700 {}
N 1640 700 1640 640 {}
N 1700 670 1700 600 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 800 0 0 {name=MW4 L=0.15 W=21 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 830 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 800 0 1 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 800 0 0 {name=l113 sig_type=std_logic lab=gain3}
T {source switch, a finger a unit} 1740 850 0 0 0.2 0.2 {}
N 1700 730 1700 770 {}
C {devices/lab_pin.sym} 1700 750 0 1 {name=l114 sig_type=std_logic lab=sk4}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MB5 L=0.15 W=84 nf=28 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {branch 5, 28 units} 2040 10 0 0 0.2 0.2 {}
N 1980 0 1960 0 {}
N 1960 0 1960 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 140 0 0 {name=MA5 L=0.15 W=84 nf=28 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 140 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2140 140 0 1 {name=MX5 L=0.15 W=84 nf=28 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 140 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l119 sig_type=std_logic lab=vss}
T {steer and dump, 28 units each} 2040 200 0 0 0.2 0.2 {}
N 2020 30 2020 70 {}
N 2020 70 2020 110 {}
N 2020 70 2120 70 {}
N 2120 70 2120 110 {}
C {devices/lab_pin.sym} 2120 70 0 1 {name=l120 sig_type=std_logic lab=x6}
N 2020 170 2020 240 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 360 0 0 {name=MSP5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 360 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 480 0 0 {name=MSN5 L=0.15 W=11.76 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 510 0 1 {name=l123 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 2020 480 0 1 {name=l124 sig_type=std_logic lab=vss}
T {msn: low ron into the steering gate} 1960 530 0 0 0.2 0.2 {}
T {msp, mtp, mtn: minimum, gate loads only} 1960 550 0 0 0.2 0.2 {}
N 1980 360 1960 360 {}
N 1960 360 1960 420 {}
N 1960 420 1960 480 {}
N 1960 480 1980 480 {}
C {devices/lab_pin.sym} 1960 420 0 0 {name=l125 sig_type=std_logic lab=gain4}
N 2020 390 2020 420 {}
N 2020 420 2020 450 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 360 0 0 {name=MTP5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2160 330 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2160 360 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2140 480 0 0 {name=MTN5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2160 510 0 1 {name=l128 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 2160 480 0 1 {name=l129 sig_type=std_logic lab=vss}
N 2020 420 2060 420 {}
N 2060 420 2100 420 {}
N 2120 360 2100 360 {}
N 2100 360 2100 420 {}
N 2100 420 2100 480 {}
N 2100 480 2120 480 {}
N 2160 390 2160 420 {}
N 2160 420 2160 450 {}
C {devices/lab_pin.sym} 2160 420 0 1 {name=l130 sig_type=std_logic lab=sd5}
C {devices/lab_pin.sym} 2060 420 0 0 {name=l131 sig_type=std_logic lab=sa5}
C {devices/lab_pin.sym} 1980 140 0 0 {name=l132 sig_type=std_logic lab=sa5}
C {devices/lab_pin.sym} 2160 140 0 1 {name=l133 sig_type=std_logic lab=sd5}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=MK5 L=0.42 W=20.58 nf=28 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 700 0 1 {name=l134 sig_type=std_logic lab=vss}
T {sink, 28 units} 2060 660 0 0 0.2 0.2 {}
N 1980 700 1960 700 {}
N 1960 700 1960 640 {}
N 2020 670 2020 600 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MW5 L=0.15 W=29.4 nf=28 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l136 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l137 sig_type=std_logic lab=gain4}
T {source switch, a finger a unit} 2060 850 0 0 0.2 0.2 {}
N 2020 730 2020 770 {}
C {devices/lab_pin.sym} 2020 750 0 1 {name=l138 sig_type=std_logic lab=sk5}
C {sky130_fd_pr/pfet_01v8.sym} 2320 0 0 0 {name=MB6 L=0.15 W=117 nf=39 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2340 -30 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2340 0 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {branch 6, 39 units} 2360 10 0 0 0.2 0.2 {}
N 2300 0 2280 0 {}
N 2280 0 2280 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} 2320 140 0 0 {name=MA6 L=0.15 W=117 nf=39 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2340 140 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2460 140 0 1 {name=MX6 L=0.15 W=117 nf=39 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2440 140 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2440 170 0 0 {name=l143 sig_type=std_logic lab=vss}
T {steer and dump, 39 units each} 2360 200 0 0 0.2 0.2 {}
N 2340 30 2340 70 {}
N 2340 70 2340 110 {}
N 2340 70 2440 70 {}
N 2440 70 2440 110 {}
C {devices/lab_pin.sym} 2440 70 0 1 {name=l144 sig_type=std_logic lab=x7}
N 2340 170 2340 240 {}
C {sky130_fd_pr/pfet_01v8.sym} 2320 360 0 0 {name=MSP6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2340 330 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2340 360 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2320 480 0 0 {name=MSN6 L=0.15 W=16.38 nf=9 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2340 510 0 1 {name=l147 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 2340 480 0 1 {name=l148 sig_type=std_logic lab=vss}
T {msn: low ron into the steering gate} 2280 530 0 0 0.2 0.2 {}
T {msp, mtp, mtn: minimum, gate loads only} 2280 550 0 0 0.2 0.2 {}
N 2300 360 2280 360 {}
N 2280 360 2280 420 {}
N 2280 420 2280 480 {}
N 2280 480 2300 480 {}
C {devices/lab_pin.sym} 2280 420 0 0 {name=l149 sig_type=std_logic lab=gain5}
N 2340 390 2340 420 {}
N 2340 420 2340 450 {}
C {sky130_fd_pr/pfet_01v8.sym} 2460 360 0 0 {name=MTP6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2480 330 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 360 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2460 480 0 0 {name=MTN6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2480 510 0 1 {name=l152 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 2480 480 0 1 {name=l153 sig_type=std_logic lab=vss}
N 2340 420 2380 420 {}
N 2380 420 2420 420 {}
N 2440 360 2420 360 {}
N 2420 360 2420 420 {}
N 2420 420 2420 480 {}
N 2420 480 2440 480 {}
N 2480 390 2480 420 {}
N 2480 420 2480 450 {}
C {devices/lab_pin.sym} 2480 420 0 1 {name=l154 sig_type=std_logic lab=sd6}
C {devices/lab_pin.sym} 2380 420 0 0 {name=l155 sig_type=std_logic lab=sa6}
C {devices/lab_pin.sym} 2300 140 0 0 {name=l156 sig_type=std_logic lab=sa6}
C {devices/lab_pin.sym} 2480 140 0 1 {name=l157 sig_type=std_logic lab=sd6}
C {sky130_fd_pr/nfet_01v8.sym} 2320 700 0 0 {name=MK6 L=0.42 W=28.665 nf=39 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2340 700 0 1 {name=l158 sig_type=std_logic lab=vss}
T {sink, 39 units} 2380 660 0 0 0.2 0.2 {}
N 2300 700 2280 700 {}
N 2280 700 2280 640 {}
N 2340 670 2340 600 {}
C {sky130_fd_pr/nfet_01v8.sym} 2320 800 0 0 {name=MW6 L=0.15 W=40.95 nf=39 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2340 830 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2340 800 0 1 {name=l160 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 800 0 0 {name=l161 sig_type=std_logic lab=gain5}
T {source switch, a finger a unit} 2380 850 0 0 0.2 0.2 {}
N 2340 730 2340 770 {}
C {devices/lab_pin.sym} 2340 750 0 1 {name=l162 sig_type=std_logic lab=sk6}
C {sky130_fd_pr/pfet_01v8.sym} 2640 0 0 0 {name=MB7 L=0.15 W=168 nf=56 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2660 -30 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2660 0 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {branch 7, 56 units} 2680 10 0 0 0.2 0.2 {}
N 2620 0 2600 0 {}
N 2600 0 2600 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 140 0 0 {name=MA7 L=0.15 W=168 nf=56 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2660 140 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2780 140 0 1 {name=MX7 L=0.15 W=168 nf=56 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2760 140 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2760 170 0 0 {name=l167 sig_type=std_logic lab=vss}
T {steer and dump, 56 units each} 2680 200 0 0 0.2 0.2 {}
N 2660 30 2660 70 {}
N 2660 70 2660 110 {}
N 2660 70 2760 70 {}
N 2760 70 2760 110 {}
C {devices/lab_pin.sym} 2760 70 0 1 {name=l168 sig_type=std_logic lab=x8}
N 2660 170 2660 240 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 360 0 0 {name=MSP7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2660 330 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2660 360 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2640 480 0 0 {name=MSN7 L=0.15 W=23.52 nf=14 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2660 510 0 1 {name=l171 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 2660 480 0 1 {name=l172 sig_type=std_logic lab=vss}
T {msn: low ron into the steering gate} 2600 530 0 0 0.2 0.2 {}
T {msp, mtp, mtn: minimum, gate loads only} 2600 550 0 0 0.2 0.2 {}
N 2620 360 2600 360 {}
N 2600 360 2600 420 {}
N 2600 420 2600 480 {}
N 2600 480 2620 480 {}
C {devices/lab_pin.sym} 2600 420 0 0 {name=l173 sig_type=std_logic lab=gain6}
N 2660 390 2660 420 {}
N 2660 420 2660 450 {}
C {sky130_fd_pr/pfet_01v8.sym} 2780 360 0 0 {name=MTP7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2800 330 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2800 360 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2780 480 0 0 {name=MTN7 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2800 510 0 1 {name=l176 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 2800 480 0 1 {name=l177 sig_type=std_logic lab=vss}
N 2660 420 2700 420 {}
N 2700 420 2740 420 {}
N 2760 360 2740 360 {}
N 2740 360 2740 420 {}
N 2740 420 2740 480 {}
N 2740 480 2760 480 {}
N 2800 390 2800 420 {}
N 2800 420 2800 450 {}
C {devices/lab_pin.sym} 2800 420 0 1 {name=l178 sig_type=std_logic lab=sd7}
C {devices/lab_pin.sym} 2700 420 0 0 {name=l179 sig_type=std_logic lab=sa7}
C {devices/lab_pin.sym} 2620 140 0 0 {name=l180 sig_type=std_logic lab=sa7}
C {devices/lab_pin.sym} 2800 140 0 1 {name=l181 sig_type=std_logic lab=sd7}
C {sky130_fd_pr/nfet_01v8.sym} 2640 700 0 0 {name=MK7 L=0.42 W=41.16 nf=56 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2660 700 0 1 {name=l182 sig_type=std_logic lab=vss}
T {sink, 56 units} 2700 660 0 0 0.2 0.2 {}
N 2620 700 2600 700 {}
N 2600 700 2600 640 {}
N 2660 670 2660 600 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 800 0 0 {name=MW7 L=0.15 W=58.8 nf=56 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2660 830 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2660 800 0 1 {name=l184 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 800 0 0 {name=l185 sig_type=std_logic lab=gain6}
T {source switch, a finger a unit} 2700 850 0 0 0.2 0.2 {}
N 2660 730 2660 770 {}
C {devices/lab_pin.sym} 2660 750 0 1 {name=l186 sig_type=std_logic lab=sk7}
C {sky130_fd_pr/nfet_01v8.sym} 2960 700 0 0 {name=MKR L=0.42 W=5.88 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2980 700 0 1 {name=l187 sig_type=std_logic lab=vss}
T {residue sink, 8 units: m6 minus m4} 3020 660 0 0 0.2 0.2 {}
N 2940 700 2920 700 {}
N 2920 700 2920 640 {}
N 2980 670 2980 600 {}
C {sky130_fd_pr/nfet_01v8.sym} 2960 800 0 0 {name=MWR L=0.15 W=8.4 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2980 830 0 1 {name=l188 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 800 0 1 {name=l189 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2940 800 0 0 {name=l190 sig_type=std_logic lab=vdd}
T {always-on switch copy} 3020 850 0 0 0.2 0.2 {}
N 2980 730 2980 770 {}
C {devices/lab_pin.sym} 2980 750 0 1 {name=l191 sig_type=std_logic lab=skr}
N 140 -60 360 -60 {}
N 360 -60 680 -60 {}
N 680 -60 1000 -60 {}
N 1000 -60 1320 -60 {}
N 1320 -60 1640 -60 {}
N 1640 -60 1960 -60 {}
N 1960 -60 2280 -60 {}
N 2280 -60 2600 -60 {}
N 420 240 740 240 {}
N 740 240 1060 240 {}
N 1060 240 1380 240 {}
N 1380 240 1700 240 {}
N 1700 240 2020 240 {}
N 2020 240 2340 240 {}
N 2340 240 2660 240 {}
N 420 600 740 600 {}
N 740 600 1060 600 {}
N 1060 600 1380 600 {}
N 1380 600 1700 600 {}
N 1700 600 2020 600 {}
N 2020 600 2340 600 {}
N 2340 600 2660 600 {}
N 2660 600 2980 600 {}
N 2660 240 3160 240 {}
N 3160 240 3160 600 {}
N 3160 600 2980 600 {}
N 3160 240 3260 240 {}
C {devices/iopin.sym} 3260 240 0 0 {name=p2 lab=a}
N 260 640 360 640 {}
N 360 640 680 640 {}
N 680 640 1000 640 {}
N 1000 640 1320 640 {}
N 1320 640 1640 640 {}
N 1640 640 1960 640 {}
N 1960 640 2280 640 {}
N 2280 640 2600 640 {}
N 2600 640 2920 640 {}
C {devices/iopin.sym} 260 640 0 0 {name=p3 lab=sg}
