v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=1 W=24 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=pb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pb}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {40 ua diode, low vov for copy headroom} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=1 W=96 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=nb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=pb}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {4x m1, 160 ua} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=1 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=nb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {reference 160 ua} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=1 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=pb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=nb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=ns}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {4x m3 at 1/4 current} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R1 W=5.73 L=66.14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l17 lab=ns}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l18 lab=n3}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l19 lab=vss}
T {fixed 3826 ohm, code 15 is +18 percent gm} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RT3 W=5.73 L=12.59 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l20 lab=n3}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l21 lab=n2}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=vss}
T {section 787 ohm} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MT3 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l23 lab=n3}
C {devices/lab_pin.sym} -20 300 0 0 {name=l24 lab=trim3}
C {devices/lab_pin.sym} 20 330 0 0 {name=l25 lab=n2}
C {devices/lab_pin.sym} 20 300 0 0 {name=l26 lab=vss}
T {ron under 1/10 of section} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RT2 W=5.73 L=5.67 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l27 lab=n2}
C {devices/lab_pin.sym} 400 330 0 0 {name=l28 lab=n1}
C {devices/lab_pin.sym} 380 300 0 0 {name=l29 lab=vss}
T {section 394 ohm} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MT2 L=0.15 W=15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 270 0 0 {name=l30 lab=n2}
C {devices/lab_pin.sym} 780 300 0 0 {name=l31 lab=trim2}
C {devices/lab_pin.sym} 820 330 0 0 {name=l32 lab=n1}
C {devices/lab_pin.sym} 820 300 0 0 {name=l33 lab=vss}
T {ron under 1/10 of section} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=RT1 W=5.73 L=2.19 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l34 lab=n1}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l35 lab=n0}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l36 lab=vss}
T {section 197 ohm} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MT1 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l37 lab=n1}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l38 lab=trim1}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l39 lab=n0}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l40 lab=vss}
T {ron under 1/10 of section} 1660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 300 0 0 {name=RT0 W=5.73 L=2.19 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l41 lab=n0}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l43 lab=vss}
T {section 98 ohm with rt0b, as two 197 ohm halves so that the contacts keep the ratio} 2060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MT0 L=0.15 W=60 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l44 lab=n0}
C {devices/lab_pin.sym} -20 600 0 0 {name=l45 lab=trim0}
C {devices/lab_pin.sym} 20 630 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l47 lab=vss}
T {ron under 1/10 of section} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 630 0 0 {name=l48 lab=su}
C {devices/lab_pin.sym} 380 600 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 420 570 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 420 600 0 0 {name=l51 lab=vdd}
T {always on, about 1 ua} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 0 {name=l52 lab=su}
C {devices/lab_pin.sym} 780 600 0 0 {name=l53 lab=nb}
C {devices/lab_pin.sym} 820 630 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l55 lab=vss}
T {pulls su low once running} 860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MS3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l56 lab=pb}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l57 lab=su}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l58 lab=nb}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l59 lab=vss}
T {kick from pb into nb} 1260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=MCvbn1 L=1 W=30.0 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l60 lab=vbn1}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l61 lab=pb}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l63 lab=vdd}
T {60 ua copy} 1660 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MKvbn1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l64 lab=vbn1}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l65 lab=vcas}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l66 lab=bs}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l67 lab=vss}
T {m2 copy, holds m1 vds} 2060 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MRvbn1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 870 0 0 {name=l68 lab=bs}
C {devices/lab_pin.sym} -20 900 0 0 {name=l69 lab=vbn1}
C {devices/lab_pin.sym} 20 930 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l71 lab=vss}
T {m1 density 15 ua/um} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=MCvcas L=1 W=36.0 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 930 0 0 {name=l72 lab=vcas}
C {devices/lab_pin.sym} 380 900 0 0 {name=l73 lab=pb}
C {devices/lab_pin.sym} 420 870 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 420 900 0 0 {name=l75 lab=vdd}
T {60 ua copy} 460 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MRvcas L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 870 0 0 {name=l76 lab=vcas}
C {devices/lab_pin.sym} 780 900 0 0 {name=l77 lab=vcas}
C {devices/lab_pin.sym} 820 930 0 0 {name=l78 lab=cs}
C {devices/lab_pin.sym} 820 900 0 0 {name=l79 lab=vss}
T {m2 density 15 ua/um} 860 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=MCvbn4 L=1 W=30.0 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l80 lab=vbn4}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l81 lab=pb}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l83 lab=vdd}
T {50 ua copy} 1260 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MKvbn4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l84 lab=vbn4}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l85 lab=vcg}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l86 lab=fs}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l87 lab=vss}
T {m5 copy, holds m4 vds} 1660 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MRvbn4 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l88 lab=fs}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l89 lab=vbn4}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l91 lab=vss}
T {m4 density 25 ua/um} 2060 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MCvcg L=1 W=30.0 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l92 lab=vcg}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l93 lab=pb}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l95 lab=vdd}
T {50 ua copy} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MRvcg L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l96 lab=vcg}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l97 lab=vcg}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l98 lab=gs}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l99 lab=vss}
T {m5 density 25 ua/um} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1200 0 0 {name=MCvbn8 L=1 W=30.0 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l100 lab=vbn8}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l101 lab=pb}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l103 lab=vdd}
T {50 ua copy} 860 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MRvbn8 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l104 lab=vbn8}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l105 lab=vbn8}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l107 lab=vss}
T {m8 density 25 ua/um} 1260 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=RCAS W=0.69 L=10.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l108 lab=cs}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l110 lab=vss}
T {m1 vds about 0.3 v, so m2 keeps its margin at trim code 15} 1660 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=RCG W=0.69 L=24.33 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l111 lab=gs}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l113 lab=vss}
T {node a about 0.6 v} 2060 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MCsink L=1 W=30.0 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l114 lab=nl}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l115 lab=pb}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l117 lab=vdd}
T {50 ua copy} 60 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1500 0 0 {name=MDsink L=1 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l118 lab=nl}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l119 lab=nl}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l120 lab=vss}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l121 lab=vss}
T {vdsat about 0.1 v} 460 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1500 0 0 {name=MCvbp6 L=1 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l122 lab=vbp6}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l123 lab=nl}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l125 lab=vss}
T {50 ua sink} 860 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MRvbp6 L=0.5 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l126 lab=vbp6}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l127 lab=vbp6}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l129 lab=vdd}
T {m6 density, 7.6 ua/um at tt} 1260 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1500 0 0 {name=MCvcasp L=1 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l130 lab=vcasp}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l131 lab=nl}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l132 lab=vss}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l133 lab=vss}
T {40 ua sink} 1660 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1500 0 0 {name=MRvcasp L=0.5 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l134 lab=vcasp}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l135 lab=vcasp}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l137 lab=vdd}
T {vsg about 1.55 v, leaves the mirror units 0.1 v beyond vdsat at trim code 15} 2060 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=RDT W=0.69 L=15.42 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l139 lab=vrb}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l140 lab=vss}
T {0.26 of divider} 60 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1800 0 0 {name=RDB W=0.69 L=45.95 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l141 lab=vrb}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l143 lab=vss}
T {0.74 of divider} 460 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1800 0 0 {name=Cvbn1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l144 lab=vbn1}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l145 lab=vss}
T {1.8 pf} 860 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1800 0 0 {name=Cvcas W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l146 lab=vcas}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l147 lab=vss}
T {1.8 pf} 1260 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1800 0 0 {name=Cvbn4 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1770 0 0 {name=l148 lab=vbn4}
C {devices/lab_pin.sym} 1600 1830 0 0 {name=l149 lab=vss}
T {1.8 pf} 1660 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1800 0 0 {name=Cvcg W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1770 0 0 {name=l150 lab=vcg}
C {devices/lab_pin.sym} 2000 1830 0 0 {name=l151 lab=vss}
T {1.8 pf} 2060 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2100 0 0 {name=Cvbn8 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l152 lab=vbn8}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l153 lab=vss}
T {1.8 pf} 60 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2100 0 0 {name=Cvcasp W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2070 0 0 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 400 2130 0 0 {name=l155 lab=vcasp}
T {1.8 pf} 460 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2100 0 0 {name=Cvbp6 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 2070 0 0 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 800 2130 0 0 {name=l157 lab=vbp6}
T {1.8 pf} 860 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2100 0 0 {name=Cvrb W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2070 0 0 {name=l158 lab=vrb}
C {devices/lab_pin.sym} 1200 2130 0 0 {name=l159 lab=vss}
T {3.2 pf} 1260 2140 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2400 0 0 {name=Cw1 value=1.2f}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l160 lab=nb}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l161 lab=vss}
C {devices/capa.sym} 150 2400 0 0 {name=Cw2 value=1.6f}
C {devices/lab_pin.sym} 150 2370 0 0 {name=l162 lab=pb}
C {devices/lab_pin.sym} 150 2430 0 0 {name=l163 lab=vss}
C {devices/capa.sym} 300 2400 0 0 {name=Cw3 value=0.6f}
C {devices/lab_pin.sym} 300 2370 0 0 {name=l164 lab=ns}
C {devices/lab_pin.sym} 300 2430 0 0 {name=l165 lab=vss}
C {devices/capa.sym} 450 2400 0 0 {name=Cw4 value=0.4f}
C {devices/lab_pin.sym} 450 2370 0 0 {name=l166 lab=n3}
C {devices/lab_pin.sym} 450 2430 0 0 {name=l167 lab=vss}
C {devices/capa.sym} 600 2400 0 0 {name=Cw5 value=0.4f}
C {devices/lab_pin.sym} 600 2370 0 0 {name=l168 lab=n2}
C {devices/lab_pin.sym} 600 2430 0 0 {name=l169 lab=vss}
C {devices/capa.sym} 750 2400 0 0 {name=Cw6 value=0.4f}
C {devices/lab_pin.sym} 750 2370 0 0 {name=l170 lab=n1}
C {devices/lab_pin.sym} 750 2430 0 0 {name=l171 lab=vss}
C {devices/capa.sym} 900 2400 0 0 {name=Cw7 value=0.4f}
C {devices/lab_pin.sym} 900 2370 0 0 {name=l172 lab=n0}
C {devices/lab_pin.sym} 900 2430 0 0 {name=l173 lab=vss}
C {devices/capa.sym} 1050 2400 0 0 {name=Cw8 value=0.2f}
C {devices/lab_pin.sym} 1050 2370 0 0 {name=l174 lab=su}
C {devices/lab_pin.sym} 1050 2430 0 0 {name=l175 lab=vss}
C {devices/capa.sym} 1200 2400 0 0 {name=Cw9 value=0.6f}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l176 lab=nl}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=l177 lab=vss}
C {devices/capa.sym} 1350 2400 0 0 {name=Cw10 value=0.2f}
C {devices/lab_pin.sym} 1350 2370 0 0 {name=l178 lab=bs}
C {devices/lab_pin.sym} 1350 2430 0 0 {name=l179 lab=vss}
C {devices/capa.sym} 1500 2400 0 0 {name=Cw11 value=0.2f}
C {devices/lab_pin.sym} 1500 2370 0 0 {name=l180 lab=fs}
C {devices/lab_pin.sym} 1500 2430 0 0 {name=l181 lab=vss}
C {devices/capa.sym} 1650 2400 0 0 {name=Cw12 value=0.2f}
C {devices/lab_pin.sym} 1650 2370 0 0 {name=l182 lab=cs}
C {devices/lab_pin.sym} 1650 2430 0 0 {name=l183 lab=vss}
C {devices/capa.sym} 1800 2400 0 0 {name=Cw13 value=0.2f}
C {devices/lab_pin.sym} 1800 2370 0 0 {name=l184 lab=gs}
C {devices/lab_pin.sym} 1800 2430 0 0 {name=l185 lab=vss}
T {wire loads, 0.2 ff per um} 0 2460 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=trim0}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=trim1}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=trim2}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=trim3}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vbn1}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vcas}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vcasp}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vbn4}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vcg}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vbp6}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vrb}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vbn8}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2800 0 0 {name=RST W=0.69 L=15.42 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2770 0 0 {name=l300 lab=vdd}
C {devices/lab_pin.sym} 0 2830 0 0 {name=l301 lab=vrs}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l302 lab=vss}
T {twin of the vrb divider, carries no load, so the servo reference stays put when rb draws current} 60 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 2800 0 0 {name=RSB W=0.69 L=45.95 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 2770 0 0 {name=l303 lab=vrs}
C {devices/lab_pin.sym} 400 2830 0 0 {name=l304 lab=vss}
C {devices/lab_pin.sym} 380 2800 0 0 {name=l305 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2800 0 0 {name=Cvrs W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 2770 0 0 {name=l306 lab=vrs}
C {devices/lab_pin.sym} 800 2830 0 0 {name=l307 lab=vss}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=vrs}
C {sky130_fd_pr/res_high_po.sym} 2400 300 0 0 {name=RT0b W=5.73 L=2.19 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l941 lab=n0}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l942 lab=vss}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l943 lab=vss}
T {other half of the lsb section} 2460 340 0 0 0.2 0.2 {}
