* vi_stage block testbench: input match, Gm and noise into a mirror-diode load
.include models.spice
.include ../../netlist/vi_stage.spice
.include ../../../spice/coil.spice

.param vsup=1.8 iref=52.8u
.option savecurrents

* rf source, pad and input network
Vport rfin 0 dc 0 ac 1 portnum 1 z0 50
Cpad rfin 0 100f
XCin rfin ga sky130_fd_pr__cap_mim_m3_1 W=80 L=80 MF=1
Xlg ga g coil l=6n
Xls s 0 coil l=0.7n

Xdut g s d vbn vcas 0 vi_stage

* mirror diode leg standing in for mirror_array
Vdd vdd 0 {vsup}
Vsense d load 0
XMcas load vcasp node0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=286.5 nf=191
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMdiode node0 load vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=286.5 nf=191
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Vcasp vcaspsource 0 {vsup-1.25}
Rcasp vcaspsource vcasp 1k
Ccasp vcasp vdd 10p

* vbn from a cascoded replica of m1 and m2 at 1:60
Iref vdd vbnsource {iref}
XMrep1 repx vbnsource 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMrep2 vbnsource vcas repx 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Rbn vbnsource vbn 1k
Cbn vbn 0 10p

* vcas from a long diode
Icas vdd vcassource 40u
XMcasgen vcassource vcassource 0 0 sky130_fd_pr__nfet_01v8 L=0.8 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Rcas vcassource vcas 1k
Ccas vcas 0 10p

* output current as a voltage, for .noise
Hout iout 0 Vsense 1

.control
set num_threads=1
let boltzmann = 1.380649e-23
let kt0rs = 4*boltzmann*290*50

op
let idd_ma = -1000*i(Vsense)
let vg_v = v(g)
let vs_mv = 1000*v(s)
let vx_v = v(xdut.x)
let vd_v = v(d)
let vbn_v = v(vbn)
let vcas_v = v(vcas)
let gm_m1_ms = 1000*@m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]
let m1_margin_mv = 1000*(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let m2_margin_mv = 1000*(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat])
print idd_ma vg_v vs_mv vx_v vd_v vbn_v vcas_v gm_m1_ms m1_margin_mv m2_margin_mv

* the port is a 1 V EMF behind 50 ohm, so s11 = 2 v(rfin) - 1
ac lin 85 2.0e9 2.84e9
let s11 = 2*v(rfin) - 1
let s11db = db(s11)
let rin = real(50*(1+s11)/(1-s11))
let xin = imag(50*(1+s11)/(1-s11))
let gmag = mag(i(Vsense))
meas ac s11_max_db max s11db from=2.40e9 to=2.4835e9
meas ac rin_ohm find rin at=2.44e9
meas ac xin_ohm find xin at=2.44e9
meas ac s11_dip_ghz min_at s11db from=2.0e9 to=2.84e9
meas ac gm_s find gmag at=2.44e9
let gm_ms = 1000*gm_s
let s11_dip_ghz = s11_dip_ghz/1e9
print s11_max_db rin_ohm xin_ohm s11_dip_ghz gm_ms

* a negative real part anywhere would warn of an input oscillation
ac dec 50 1e8 1e10
let wide = 2*v(rfin) - 1
let rwide = real(50*(1+wide)/(1-wide))
meas ac rin_min_ohm min rwide
print rin_min_ohm

* noise factor added by the stage, referred to 290 K
noise v(iout) Vport lin 1 2.44e9 2.44e9 1
let gain2 = (onoise_spectrum/inoise_spectrum)^2*kt0rs
let f_stage = inoise_spectrum^2/kt0rs
let f_m1 = onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8^2/gain2
let f_m2 = onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8^2/gain2
let f_coils = (onoise_r.xlg.r1^2 + onoise_r.xls.r1^2)/gain2
let f_r1 = (onoise_r.xdut.xr1.rbody^2 + onoise_r.xdut.xr1.rhead^2)/gain2
let f_m1_lg_ls = f_m1 + f_coils
print f_stage f_m1_lg_ls f_m1 f_m2 f_coils f_r1
.endc
.end
