v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 0 0 0 {name=M1 L=2 W=96 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {diode, low vov for copy headroom, long for supply rejection} 40 36 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 0 0 0 {name=l1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -20 180 0 0 {name=M4 L=0.15 W=380 nf=76 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4.75x m3 at 1/4 current, 5 um fingers as m1} 40 216 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 180 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 360 0 0 {name=R1a W=5.73 L=7.82 model=res_high_po spiceprefix=X mult=1}
T {fixed part, five sections, 2.6 kohm} 40 396 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 360 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 540 0 0 {name=R1b W=5.73 L=7.82 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 540 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 720 0 0 {name=R1c W=5.73 L=7.82 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 720 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=R1d W=5.73 L=7.82 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 900 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1080 0 0 {name=R1e W=5.73 L=7.82 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 0 1110 0 0 {name=l9 lab=n3}
N 0 30 0 90 {}
C {devices/lab_pin.sym} 0 90 0 0 {name=l10 lab=pbo}
N 0 210 0 270 {}
N 0 270 0 330 {}
C {devices/lab_pin.sym} 0 270 0 0 {name=l11 lab=ns}
N 0 390 0 450 {}
N 0 450 0 510 {}
C {devices/lab_pin.sym} 0 450 0 0 {name=l12 lab=r1}
N 0 570 0 630 {}
N 0 630 0 690 {}
C {devices/lab_pin.sym} 0 630 0 0 {name=l13 lab=r2}
N 0 750 0 810 {}
N 0 810 0 870 {}
C {devices/lab_pin.sym} 0 810 0 0 {name=l14 lab=r3}
N 0 930 0 990 {}
N 0 990 0 1050 {}
C {devices/lab_pin.sym} 0 990 0 0 {name=l15 lab=r4}
T {constant-gm core} -100 -120 0 0 0.2 0.2 {}
N -40 0 -60 0 {}
N -60 0 -60 90 {}
N -60 90 0 90 {}
C {devices/lab_pin.sym} -40 180 0 0 {name=l16 lab=nb}
C {sky130_fd_pr/res_high_po.sym} 0 1260 0 0 {name=RT3 W=5.73 L=9.25 model=res_high_po spiceprefix=X mult=1}
T {section 600 ohm} 40 1296 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1260 0 0 {name=MT3 L=0.15 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ron under 3 percent of its section at ss, 105 c, 1.7 v} 180 1296 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 1260 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 140 1260 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 100 1260 0 0 {name=l19 lab=trim3}
N 0 1110 0 1170 {}
N 0 1170 0 1230 {}
N 0 1230 140 1230 {}
N 0 1290 140 1290 {}
C {devices/lab_pin.sym} 0 1310 0 0 {name=l20 lab=n2}
N 0 1290 0 1310 {}
C {sky130_fd_pr/res_high_po.sym} 0 1440 0 0 {name=RT2 W=5.73 L=4.01 model=res_high_po spiceprefix=X mult=1}
T {section 300 ohm} 40 1476 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1440 0 0 {name=MT2 L=0.15 W=160 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ron under 3 percent of its section at ss, 105 c, 1.7 v} 180 1476 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 140 1440 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 100 1440 0 0 {name=l23 lab=trim2}
N 0 1310 0 1360 {}
N 0 1360 0 1410 {}
N 0 1410 140 1410 {}
N 0 1470 140 1470 {}
C {devices/lab_pin.sym} 0 1490 0 0 {name=l24 lab=n1}
N 0 1470 0 1490 {}
C {sky130_fd_pr/res_high_po.sym} 0 1620 0 0 {name=RT1 W=5.73 L=1.38 model=res_high_po spiceprefix=X mult=1}
T {section 150 ohm} 40 1656 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1620 0 0 {name=MT1 L=0.15 W=320 nf=64 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ron under 3 percent of its section at ss, 105 c, 1.7 v} 180 1656 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 1620 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 140 1620 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 100 1620 0 0 {name=l27 lab=trim1}
N 0 1490 0 1540 {}
N 0 1540 0 1590 {}
N 0 1590 140 1590 {}
N 0 1650 140 1650 {}
C {devices/lab_pin.sym} 0 1670 0 0 {name=l28 lab=n0}
N 0 1650 0 1670 {}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=RT0 W=5.73 L=1.38 model=res_high_po spiceprefix=X mult=1}
T {section 75 ohm with rt0b} 40 1836 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1800 0 0 {name=MT0 L=0.15 W=640 nf=128 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ron under 3 percent of its section at ss, 105 c, 1.7 v} 180 1836 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 140 1800 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 100 1800 0 0 {name=l31 lab=trim0}
N 0 1670 0 1720 {}
N 0 1720 0 1770 {}
N 0 1770 140 1770 {}
N 0 1830 140 1830 {}
C {sky130_fd_pr/res_high_po.sym} -140 1800 0 0 {name=RT0b W=5.73 L=1.38 model=res_high_po spiceprefix=X mult=1}
T {other half of the lsb section} -260 1860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -160 1800 0 0 {name=l32 lab=vss}
N -140 1770 0 1770 {}
N -140 1830 0 1830 {}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=M2 L=2 W=384 nf=64 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4x m1} 540 36 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 0 0 0 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 180 0 0 {name=M3 L=0.15 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {167 ua at tt, about a sixth of m1's density for matching} 540 216 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 180 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 500 210 0 0 {name=l37 lab=vss}
N 500 30 500 90 {}
C {devices/lab_pin.sym} 500 90 0 0 {name=l38 lab=nb}
C {devices/lab_pin.sym} 460 0 0 0 {name=l39 lab=pb}
N 460 180 440 180 {}
N 440 180 440 90 {}
N 440 90 500 90 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 0 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {always on, about 1 ua} 1040 36 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 180 0 0 {name=MS2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {senses vcas, so that the core cascodes are on before ms3 lets go} 1040 216 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 180 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1000 210 0 0 {name=l43 lab=vss}
N 1000 30 1000 90 {}
N 1000 90 1000 150 {}
C {devices/lab_pin.sym} 1000 90 0 0 {name=l44 lab=su}
T {start-up} 900 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 0 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 960 180 0 0 {name=l46 lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 1120 90 0 0 {name=MS3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pulls pbo down, which starts the mirrors and vcas} 1180 126 0 0 0.2 0.2 {}
T {on the diode side, so that a break of the gate line also cuts the start-up's loop} 1180 156 0 0 0.2 0.2 {}
N 1100 90 1000 90 {}
C {devices/lab_pin.sym} 1140 60 0 0 {name=l47 lab=pbo}
C {devices/lab_pin.sym} 1140 120 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1140 90 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 1900 0 0 {name=MCvbn1 L=2 W=120 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {50 ua copy, mfa adds 12 ua} 40 1936 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1900 0 0 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -20 2080 0 0 {name=MKvbn1 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {m2 copy, holds m1 vds} 40 2116 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 2080 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -20 2260 0 0 {name=MRvbn1 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {one finger of m1, in its width bin, so the copy holds over temperature} 40 2296 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 2260 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 0 1870 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 0 2290 0 0 {name=l54 lab=vss}
N 0 1930 0 1990 {}
N 0 1990 0 2050 {}
C {devices/lab_pin.sym} 0 1990 0 0 {name=l55 lab=vbn1}
N 0 2110 0 2170 {}
N 0 2170 0 2230 {}
C {devices/lab_pin.sym} 0 2170 0 0 {name=l56 lab=bs}
T {input stage bias} -100 1780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 1900 0 0 {name=l57 lab=pb}
C {devices/lab_pin.sym} -40 2080 0 0 {name=l58 lab=vcas}
N -40 2260 -80 2260 {}
N -80 2260 -80 1990 {}
N -80 1990 0 1990 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1900 0 0 {name=MCvcas L=2 W=144 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {60 ua copy} 540 1936 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 1900 0 0 {name=l59 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 2080 0 0 {name=MRvcas L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {m2 density 15 ua/um} 540 2116 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 2080 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 2260 0 0 {name=RCAS W=0.69 L=8.5 model=res_high_po spiceprefix=X mult=1}
T {m1 vds about 0.3 v, copy keeps 50 mv at ss_hot_rlow} 540 2296 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 2260 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 500 1870 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 500 2290 0 0 {name=l63 lab=vss}
N 500 1930 500 1990 {}
N 500 1990 500 2050 {}
C {devices/lab_pin.sym} 500 1990 0 0 {name=l64 lab=vcas}
N 500 2110 500 2170 {}
N 500 2170 500 2230 {}
C {devices/lab_pin.sym} 500 2170 0 0 {name=l65 lab=cs}
T {input cascode bias} 400 1780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 460 1900 0 0 {name=l66 lab=pb}
N 460 2080 440 2080 {}
N 440 2080 440 1990 {}
N 440 1990 500 1990 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 1900 0 0 {name=MCvbn4 L=2 W=120 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {50 ua copy} 1040 1936 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 1900 0 0 {name=l67 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 2080 0 0 {name=MKvbn4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {m5 copy, holds m4 vds} 1040 2116 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 2080 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 2260 0 0 {name=MRvbn4 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {m4 density 25 ua/um} 1040 2296 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 2260 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1000 1870 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1000 2290 0 0 {name=l71 lab=vss}
N 1000 1930 1000 1990 {}
N 1000 1990 1000 2050 {}
C {devices/lab_pin.sym} 1000 1990 0 0 {name=l72 lab=vbn4}
N 1000 2110 1000 2170 {}
N 1000 2170 1000 2230 {}
C {devices/lab_pin.sym} 1000 2170 0 0 {name=l73 lab=fs}
T {common-gate source bias} 900 1780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 1900 0 0 {name=l74 lab=pb}
C {devices/lab_pin.sym} 960 2080 0 0 {name=l75 lab=vcg}
N 960 2260 920 2260 {}
N 920 2260 920 1990 {}
N 920 1990 1000 1990 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1900 0 0 {name=RTcg W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
T {supply share of node a} 1540 1936 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1480 1900 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2080 0 0 {name=MRvcg L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {narrow, so vcg rises with the current} 1540 2116 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 2080 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 2260 0 0 {name=RCG W=0.69 L=19.2 model=res_high_po spiceprefix=X mult=1}
T {node a 0.55 to 0.75 v} 1540 2296 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1480 2260 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1500 1870 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1500 2290 0 0 {name=l80 lab=vss}
N 1500 1930 1500 1990 {}
N 1500 1990 1500 2050 {}
C {devices/lab_pin.sym} 1500 1990 0 0 {name=l81 lab=vcg}
N 1500 2110 1500 2170 {}
N 1500 2170 1500 2230 {}
C {devices/lab_pin.sym} 1500 2170 0 0 {name=l82 lab=gs}
T {common-gate bias} 1400 1780 0 0 0.2 0.2 {}
N 1460 2080 1440 2080 {}
N 1440 2080 1440 1990 {}
N 1440 1990 1500 1990 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 2140 0 0 {name=MCgs L=2 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {bias share of node a} 1680 2176 0 0 0.2 0.2 {}
N 1640 2170 1500 2170 {}
C {devices/lab_pin.sym} 1640 2110 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1600 2140 0 0 {name=l84 lab=pb}
C {devices/lab_pin.sym} 1640 2140 0 0 {name=l85 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 1900 0 0 {name=MCvbn8 L=2 W=120 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {50 ua copy} 2240 1936 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 1900 0 0 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2180 2080 0 0 {name=MRvbn8 L=0.5 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {m8 density} 2240 2116 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 2080 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2200 1870 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 2200 2110 0 0 {name=l89 lab=vss}
N 2200 1930 2200 1990 {}
N 2200 1990 2200 2050 {}
C {devices/lab_pin.sym} 2200 1990 0 0 {name=l90 lab=vbn8}
T {follower bias} 2100 1780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2160 1900 0 0 {name=l91 lab=pb}
N 2160 2080 2140 2080 {}
N 2140 2080 2140 1990 {}
N 2140 1990 2200 1990 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2680 1900 0 0 {name=MCsink L=2 W=120 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {50 ua copy} 2740 1936 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2700 1900 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2680 2080 0 0 {name=MDsink L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {vdsat about 0.1 v} 2740 2116 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2700 2080 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 2700 1870 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 2700 2110 0 0 {name=l95 lab=vss}
N 2700 1930 2700 1990 {}
N 2700 1990 2700 2050 {}
C {devices/lab_pin.sym} 2700 1990 0 0 {name=l96 lab=nl}
T {nmos reference} 2600 1780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2660 1900 0 0 {name=l97 lab=pb}
N 2660 2080 2640 2080 {}
N 2640 2080 2640 1990 {}
N 2640 1990 2700 1990 {}
C {sky130_fd_pr/pfet_01v8.sym} 3180 1900 0 0 {name=MRvbp6 L=0.5 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {two fingers of m6, at its length and density} 3240 1936 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3200 1900 0 0 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3180 2080 0 0 {name=MCvbp6 L=1 W=25 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {60 ua sink, wide so that it keeps 50 mv under vbp6} 3240 2116 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3200 2080 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 3200 1870 0 0 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 3200 2110 0 0 {name=l101 lab=vss}
N 3200 1930 3200 1990 {}
N 3200 1990 3200 2050 {}
C {devices/lab_pin.sym} 3200 1990 0 0 {name=l102 lab=vbp6}
T {common-gate load bias} 3100 1780 0 0 0.2 0.2 {}
N 3160 1900 3140 1900 {}
N 3140 1900 3140 1990 {}
N 3140 1990 3200 1990 {}
C {devices/lab_pin.sym} 3160 2080 0 0 {name=l103 lab=nl}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3680 1900 0 0 {name=MRvcasp L=1 W=26.2 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {high vt at L 1: its vsg moves with process like the short units' and cascodes', and with temperature and current like a long device's} 3740 1936 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3700 1900 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3680 2080 0 0 {name=MCvcasp L=1 W=15.3 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {37 ua sink, mfm adds 11 ua} 3740 2116 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3700 2080 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 3700 1870 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 3700 2110 0 0 {name=l107 lab=vss}
N 3700 1930 3700 1990 {}
N 3700 1990 3700 2050 {}
C {devices/lab_pin.sym} 3700 1990 0 0 {name=l108 lab=vcasp}
T {mirror cascode bias} 3600 1780 0 0 0.2 0.2 {}
N 3660 1900 3640 1900 {}
N 3640 1900 3640 1990 {}
N 3640 1990 3700 1990 {}
C {devices/lab_pin.sym} 3660 2080 0 0 {name=l109 lab=nl}
C {sky130_fd_pr/res_high_po.sym} 4300 0 0 0 {name=RDT W=0.69 L=17.9 model=res_high_po spiceprefix=X mult=1}
T {0.34 of divider, room for m6 at 1.7 v, 105 c} 4340 36 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4280 0 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4300 180 0 0 {name=RDB W=0.69 L=34.8 model=res_high_po spiceprefix=X mult=1}
T {0.66 of divider} 4340 216 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4280 180 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 4300 -30 0 0 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 4300 210 0 0 {name=l113 lab=vss}
N 4300 30 4300 90 {}
N 4300 90 4300 150 {}
C {devices/lab_pin.sym} 4300 90 0 0 {name=l114 lab=vrb}
T {common-gate reference} 4200 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4800 0 0 0 {name=RST W=0.69 L=17.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4800 180 0 0 {name=RSB W=0.69 L=34.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4780 180 0 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 4800 -30 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 4800 210 0 0 {name=l118 lab=vss}
N 4800 30 4800 90 {}
N 4800 90 4800 150 {}
C {devices/lab_pin.sym} 4800 90 0 0 {name=l119 lab=vrs}
T {twin of the vrb divider, carries no load, so the servo reference stays put when rb draws current} 4700 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3000 0 0 {name=Cvbn1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {1.8 pf} 40 3036 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 2970 0 0 {name=l120 lab=vbn1}
C {devices/lab_pin.sym} 0 3030 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3000 0 0 {name=Cvcas W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {1.8 pf} 440 3036 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 2970 0 0 {name=l122 lab=vcas}
C {devices/lab_pin.sym} 400 3030 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 3000 0 0 {name=Cvbn4 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {1.8 pf} 840 3036 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 2970 0 0 {name=l124 lab=vbn4}
C {devices/lab_pin.sym} 800 3030 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 3000 0 0 {name=Cvcg W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {1.8 pf} 1240 3036 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 2970 0 0 {name=l126 lab=vcg}
C {devices/lab_pin.sym} 1200 3030 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 3000 0 0 {name=Cvbn8 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {1.8 pf} 1640 3036 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 2970 0 0 {name=l128 lab=vbn8}
C {devices/lab_pin.sym} 1600 3030 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 3000 0 0 {name=Cvcasp W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {1.8 pf} 2040 3036 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 2970 0 0 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 2000 3030 0 0 {name=l131 lab=vcasp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 3000 0 0 {name=Cvbp6 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {1.8 pf} 2440 3036 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 2970 0 0 {name=l132 lab=vdd}
C {devices/lab_pin.sym} 2400 3030 0 0 {name=l133 lab=vbp6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 3000 0 0 {name=Cvrb W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {3.2 pf} 2840 3036 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2800 2970 0 0 {name=l134 lab=vrb}
C {devices/lab_pin.sym} 2800 3030 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 3000 0 0 {name=Cvrs W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.8 pf} 3240 3036 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3200 2970 0 0 {name=l136 lab=vrs}
C {devices/lab_pin.sym} 3200 3030 0 0 {name=l137 lab=vss}
C {devices/capa.sym} 0 3400 0 0 {name=Cw1 value=1.2f}
C {devices/lab_pin.sym} 0 3370 0 0 {name=l138 lab=nb}
C {devices/lab_pin.sym} 0 3430 0 0 {name=l139 lab=vss}
C {devices/capa.sym} 150 3400 0 0 {name=Cw2 value=1.6f}
C {devices/lab_pin.sym} 150 3370 0 0 {name=l140 lab=pb}
C {devices/lab_pin.sym} 150 3430 0 0 {name=l141 lab=vss}
C {devices/capa.sym} 300 3400 0 0 {name=Cw3 value=0.6f}
C {devices/lab_pin.sym} 300 3370 0 0 {name=l142 lab=ns}
C {devices/lab_pin.sym} 300 3430 0 0 {name=l143 lab=vss}
C {devices/capa.sym} 450 3400 0 0 {name=Cw4 value=0.4f}
C {devices/lab_pin.sym} 450 3370 0 0 {name=l144 lab=n3}
C {devices/lab_pin.sym} 450 3430 0 0 {name=l145 lab=vss}
C {devices/capa.sym} 600 3400 0 0 {name=Cw5 value=0.4f}
C {devices/lab_pin.sym} 600 3370 0 0 {name=l146 lab=n2}
C {devices/lab_pin.sym} 600 3430 0 0 {name=l147 lab=vss}
C {devices/capa.sym} 750 3400 0 0 {name=Cw6 value=0.4f}
C {devices/lab_pin.sym} 750 3370 0 0 {name=l148 lab=n1}
C {devices/lab_pin.sym} 750 3430 0 0 {name=l149 lab=vss}
C {devices/capa.sym} 900 3400 0 0 {name=Cw7 value=0.4f}
C {devices/lab_pin.sym} 900 3370 0 0 {name=l150 lab=n0}
C {devices/lab_pin.sym} 900 3430 0 0 {name=l151 lab=vss}
C {devices/capa.sym} 1050 3400 0 0 {name=Cw8 value=0.2f}
C {devices/lab_pin.sym} 1050 3370 0 0 {name=l152 lab=su}
C {devices/lab_pin.sym} 1050 3430 0 0 {name=l153 lab=vss}
C {devices/capa.sym} 1200 3400 0 0 {name=Cw9 value=0.6f}
C {devices/lab_pin.sym} 1200 3370 0 0 {name=l154 lab=nl}
C {devices/lab_pin.sym} 1200 3430 0 0 {name=l155 lab=vss}
C {devices/capa.sym} 1350 3400 0 0 {name=Cw10 value=0.2f}
C {devices/lab_pin.sym} 1350 3370 0 0 {name=l156 lab=bs}
C {devices/lab_pin.sym} 1350 3430 0 0 {name=l157 lab=vss}
C {devices/capa.sym} 1500 3400 0 0 {name=Cw11 value=0.2f}
C {devices/lab_pin.sym} 1500 3370 0 0 {name=l158 lab=fs}
C {devices/lab_pin.sym} 1500 3430 0 0 {name=l159 lab=vss}
C {devices/capa.sym} 1650 3400 0 0 {name=Cw12 value=0.2f}
C {devices/lab_pin.sym} 1650 3370 0 0 {name=l160 lab=cs}
C {devices/lab_pin.sym} 1650 3430 0 0 {name=l161 lab=vss}
C {devices/capa.sym} 1800 3400 0 0 {name=Cw13 value=0.2f}
C {devices/lab_pin.sym} 1800 3370 0 0 {name=l162 lab=gs}
C {devices/lab_pin.sym} 1800 3430 0 0 {name=l163 lab=vss}
C {devices/capa.sym} 1950 3400 0 0 {name=Cw14 value=0.2f}
C {devices/lab_pin.sym} 1950 3370 0 0 {name=l164 lab=r1}
C {devices/lab_pin.sym} 1950 3430 0 0 {name=l165 lab=vss}
C {devices/capa.sym} 2100 3400 0 0 {name=Cw15 value=0.2f}
C {devices/lab_pin.sym} 2100 3370 0 0 {name=l166 lab=r2}
C {devices/lab_pin.sym} 2100 3430 0 0 {name=l167 lab=vss}
C {devices/capa.sym} 2250 3400 0 0 {name=Cw16 value=0.2f}
C {devices/lab_pin.sym} 2250 3370 0 0 {name=l168 lab=r3}
C {devices/lab_pin.sym} 2250 3430 0 0 {name=l169 lab=vss}
C {devices/capa.sym} 2400 3400 0 0 {name=Cw17 value=0.2f}
C {devices/lab_pin.sym} 2400 3370 0 0 {name=l170 lab=r4}
C {devices/lab_pin.sym} 2400 3430 0 0 {name=l171 lab=vss}
T {wire loads, 0.2 ff per um} 0 3460 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=trim0}
C {devices/iopin.sym} -600 40 0 0 {name=p2 lab=trim1}
C {devices/iopin.sym} -600 80 0 0 {name=p3 lab=trim2}
C {devices/iopin.sym} -600 120 0 0 {name=p4 lab=trim3}
C {devices/iopin.sym} -600 160 0 0 {name=p5 lab=vbn1}
C {devices/iopin.sym} -600 200 0 0 {name=p6 lab=vcas}
C {devices/iopin.sym} -600 240 0 0 {name=p7 lab=vcasp}
C {devices/iopin.sym} -600 280 0 0 {name=p8 lab=vbn4}
C {devices/iopin.sym} -600 320 0 0 {name=p9 lab=vcg}
C {devices/iopin.sym} -600 360 0 0 {name=p10 lab=vbp6}
C {devices/iopin.sym} -600 400 0 0 {name=p11 lab=vrb}
C {devices/iopin.sym} -600 440 0 0 {name=p12 lab=vbn8}
C {devices/iopin.sym} -600 480 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -600 520 0 0 {name=p14 lab=vss}
C {devices/iopin.sym} -600 560 0 0 {name=p15 lab=vrs}
C {devices/iopin.sym} -600 600 0 0 {name=p16 lab=pbo}
C {devices/iopin.sym} -600 640 0 0 {name=p17 lab=pb}
T {gate line brought out at the diode (pbo) and at the mirrors (pb), joined at the top level, so that a testbench can break the core's loop there} -560 620 0 0 0.2 0.2 {}
T {supply feed-forward} -100 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 3700 0 0 {name=MFT L=2 W=72 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {30 ua tail, a copy of the reference} 40 3736 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 3700 0 0 {name=l172 lab=pb}
C {devices/lab_pin.sym} 0 3670 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 0 3700 0 0 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 0 3730 0 0 {name=l175 lab=ft}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 3880 0 0 {name=MFA L=1 W=50 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {feeds the vbn1 copy, less as the supply rises} 40 3916 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 3880 0 0 {name=l176 lab=sa}
C {devices/lab_pin.sym} 0 3850 0 0 {name=l177 lab=ft}
C {devices/lab_pin.sym} 0 3880 0 0 {name=l178 lab=ft}
C {devices/lab_pin.sym} 0 3910 0 0 {name=l179 lab=vbn1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 3880 0 0 {name=MFA2 L=1 W=30 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {its share lifts vcasp with the supply, so the mirror keeps both margins} 540 3916 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 460 3880 0 0 {name=l180 lab=sa}
C {devices/lab_pin.sym} 500 3850 0 0 {name=l181 lab=ft}
C {devices/lab_pin.sym} 500 3880 0 0 {name=l182 lab=ft}
C {devices/lab_pin.sym} 500 3910 0 0 {name=l183 lab=fn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 3880 0 0 {name=MFB L=1 W=80 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {gate on vbn8, which has almost no temperature coefficient} 1040 3916 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 3880 0 0 {name=l184 lab=vbn8}
C {devices/lab_pin.sym} 1000 3850 0 0 {name=l185 lab=ft}
C {devices/lab_pin.sym} 1000 3880 0 0 {name=l186 lab=ft}
C {devices/lab_pin.sym} 1000 3910 0 0 {name=l187 lab=vss}
T {the a side carries two thirds of the tail, so it can add at most a third at low supply or slow devices} -100 3960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 4100 0 0 {name=MFN L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {diode} 540 4136 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 460 4100 0 0 {name=l188 lab=fn}
C {devices/lab_pin.sym} 500 4070 0 0 {name=l189 lab=fn}
C {devices/lab_pin.sym} 500 4100 0 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} 500 4130 0 0 {name=l191 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 4100 0 0 {name=MFM L=1 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1.5 x mfn, takes the share from the vcasp diode} 1040 4136 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 4100 0 0 {name=l192 lab=fn}
C {devices/lab_pin.sym} 1000 4070 0 0 {name=l193 lab=vcasp}
C {devices/lab_pin.sym} 1000 4100 0 0 {name=l194 lab=vss}
C {devices/lab_pin.sym} 1000 4130 0 0 {name=l195 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 3700 0 0 {name=RFA1 W=0.35 L=246.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 3670 0 0 {name=l196 lab=vdd}
C {devices/lab_pin.sym} 1500 3730 0 0 {name=l197 lab=sa}
C {devices/lab_pin.sym} 1480 3700 0 0 {name=l198 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 3880 0 0 {name=RFA2 W=0.35 L=179.8 model=res_high_po spiceprefix=X mult=1}
T {sa at 0.42 of the supply, 400 kohm in all} 1540 3916 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 3850 0 0 {name=l199 lab=sa}
C {devices/lab_pin.sym} 1500 3910 0 0 {name=l200 lab=vss}
C {devices/lab_pin.sym} 1480 3880 0 0 {name=l201 lab=vss}
C {devices/capa.sym} 2550 3400 0 0 {name=Cw18 value=1f}
C {devices/lab_pin.sym} 2550 3370 0 0 {name=l202 lab=ft}
C {devices/lab_pin.sym} 2550 3430 0 0 {name=l203 lab=vss}
C {devices/capa.sym} 2700 3400 0 0 {name=Cw19 value=2f}
C {devices/lab_pin.sym} 2700 3370 0 0 {name=l204 lab=sa}
C {devices/lab_pin.sym} 2700 3430 0 0 {name=l205 lab=vss}
C {devices/capa.sym} 3000 3400 0 0 {name=Cw21 value=1f}
C {devices/lab_pin.sym} 3000 3370 0 0 {name=l206 lab=fn}
C {devices/lab_pin.sym} 3000 3430 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 0 150 0 0 {name=l300 lab=n4d}
C {devices/lab_pin.sym} 500 150 0 0 {name=l301 lab=n3d}
T {core cascodes, so that the core holds over supply} 1440 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 180 0 0 {name=MC4 L=0.15 W=380 nf=76 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as m4} 1580 216 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1540 150 0 0 {name=l302 lab=pbo}
C {devices/lab_pin.sym} 1500 180 0 0 {name=l303 lab=vcas}
C {devices/lab_pin.sym} 1540 210 0 0 {name=l304 lab=n4d}
C {devices/lab_pin.sym} 1540 180 0 0 {name=l305 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1720 180 0 0 {name=MC3 L=0.15 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as m3, diode taken at its drain} 1780 216 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1740 150 0 0 {name=l306 lab=nb}
C {devices/lab_pin.sym} 1700 180 0 0 {name=l307 lab=vcc}
C {devices/lab_pin.sym} 1740 210 0 0 {name=l308 lab=n3d}
C {devices/lab_pin.sym} 1740 180 0 0 {name=l309 lab=vss}
T {cascode line of m3, m3's drain about 0.25 v at tt} 1900 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1950 0 0 0 {name=MCvcc L=2 W=24 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {10 ua copy} 2010 36 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1970 -30 0 0 {name=l310 lab=vdd}
C {devices/lab_pin.sym} 1930 0 0 0 {name=l311 lab=pb}
C {devices/lab_pin.sym} 1970 0 0 0 {name=l312 lab=vdd}
C {devices/lab_pin.sym} 1970 30 0 0 {name=l313 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 1950 180 0 0 {name=MRvcc L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {at mc3's density} 2010 216 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1970 150 0 0 {name=l314 lab=vcc}
C {devices/lab_pin.sym} 1930 180 0 0 {name=l315 lab=vcc}
C {devices/lab_pin.sym} 1970 180 0 0 {name=l316 lab=vss}
C {devices/lab_pin.sym} 1970 210 0 0 {name=l317 lab=ccs}
C {sky130_fd_pr/res_high_po.sym} 1970 360 0 0 {name=RCC W=0.69 L=56 model=res_high_po spiceprefix=X mult=1}
T {sets m3's drain, 27 kohm} 2010 396 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1970 330 0 0 {name=l318 lab=ccs}
C {devices/lab_pin.sym} 1970 390 0 0 {name=l319 lab=vss}
C {devices/lab_pin.sym} 1950 360 0 0 {name=l320 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 180 0 0 {name=Cvcc W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 150 0 0 {name=l321 lab=vcc}
C {devices/lab_pin.sym} 2200 210 0 0 {name=l322 lab=vss}
