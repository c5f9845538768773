bukas headroom
.include ../spice/coil.spice
.include ../spice/bukas.spice
.include pins.spice
.include ports.spice

* unit width of mirror_array; the post fails when the replica's current is
* not the diode's current over its 191 units
.param unit_w=3.0

* replicas of the array's units, each held at its own terminals in the
* extracted array (named by bukas.extract), because the wiring drops between
* a unit, its cascode and the ports are tens of millivolts
Erep_vdd rep_vdd 0 vdd 0 1
Erep_d rep_d 0 xdut.d 0 1
Erep_vcasp rep_vcasp 0 xdut.xcore.vcasp 0 1
Erep_s0 rep_s0 0 xdut.xcore.xmirror.vdd__in_x0 0 1
Erep_u0 rep_u0 0 xdut.xcore.xmirror.x0__in_vdd 0 1
Erep_c0 rep_c0 0 xdut.xcore.xmirror.x0__vcasp_in 0 1
Erep_dc rep_dc 0 xdut.xcore.xmirror.in__vcasp_x0 0 1
Erep_s1 rep_s1 0 xdut.xcore.xmirror.vdd__in_x1 0 1
Erep_u1 rep_u1 0 xdut.xcore.xmirror.x1__in_vdd 0 1
Erep_c1 rep_c1 0 xdut.xcore.xmirror.x1__vcasp_a 0 1
Erep_a1 rep_a1 0 xdut.xcore.xmirror.a__vcasp_x1 0 1
Erep_s2 rep_s2 0 xdut.xcore.xmirror.vdd__in_x2 0 1
Erep_u2 rep_u2 0 xdut.xcore.xmirror.x2__in_vdd 0 1
Erep_c2 rep_c2 0 xdut.xcore.xmirror.x2__sa1_a 0 1
Erep_a2 rep_a2 0 xdut.xcore.xmirror.a__sa1_x2 0 1
Erep_s3 rep_s3 0 xdut.xcore.xmirror.vdd__in_x3 0 1
Erep_u3 rep_u3 0 xdut.xcore.xmirror.x3__in_vdd 0 1
Erep_c3 rep_c3 0 xdut.xcore.xmirror.x3__sa2_a 0 1
Erep_a3 rep_a3 0 xdut.xcore.xmirror.a__sa2_x3 0 1
Erep_s4 rep_s4 0 xdut.xcore.xmirror.vdd__in_x4 0 1
Erep_u4 rep_u4 0 xdut.xcore.xmirror.x4__in_vdd 0 1
Erep_c4 rep_c4 0 xdut.xcore.xmirror.x4__sa3_a 0 1
Erep_a4 rep_a4 0 xdut.xcore.xmirror.a__sa3_x4 0 1
Erep_s5 rep_s5 0 xdut.xcore.xmirror.vdd__in_x5 0 1
Erep_u5 rep_u5 0 xdut.xcore.xmirror.x5__in_vdd 0 1
Erep_c5 rep_c5 0 xdut.xcore.xmirror.x5__sa4_a 0 1
Erep_a5 rep_a5 0 xdut.xcore.xmirror.a__sa4_x5 0 1
Erep_s6 rep_s6 0 xdut.xcore.xmirror.vdd__in_x6 0 1
Erep_u6 rep_u6 0 xdut.xcore.xmirror.x6__in_vdd 0 1
Erep_c6 rep_c6 0 xdut.xcore.xmirror.x6__sa5_a 0 1
Erep_a6 rep_a6 0 xdut.xcore.xmirror.a__sa5_x6 0 1
Erep_s7 rep_s7 0 xdut.xcore.xmirror.vdd__in_x7 0 1
Erep_u7 rep_u7 0 xdut.xcore.xmirror.x7__in_vdd 0 1
Erep_c7 rep_c7 0 xdut.xcore.xmirror.x7__sa6_a 0 1
Erep_a7 rep_a7 0 xdut.xcore.xmirror.a__sa6_x7 0 1
Erep_s8 rep_s8 0 xdut.xcore.xmirror.vdd__in_x8 0 1
Erep_u8 rep_u8 0 xdut.xcore.xmirror.x8__in_vdd 0 1
Erep_c8 rep_c8 0 xdut.xcore.xmirror.x8__sa7_a 0 1
Erep_a8 rep_a8 0 xdut.xcore.xmirror.a__sa7_x8 0 1

* diode unit and its always-on cascode
Xrd rep_u0 rep_d rep_s0 rep_vdd sky130_fd_pr__pfet_01v8 L=0.15 W={unit_w} nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Xrc rep_dc rep_vcasp rep_c0 rep_vdd sky130_fd_pr__pfet_01v8 L=0.15 W={unit_w} nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* branch units and their steering cascodes; a cascode that is on has its
* gate at vcasp through a pass switch that carries no dc
Xrb0 rep_u1 rep_d rep_s1 rep_vdd sky130_fd_pr__pfet_01v8 L=0.15 W={unit_w} nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Xra0 rep_a1 rep_vcasp rep_c1 rep_vdd sky130_fd_pr__pfet_01v8 L=0.15 W={unit_w} nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Xrb1 rep_u2 rep_d rep_s2 rep_vdd sky130_fd_pr__pfet_01v8 L=0.15 W={unit_w} nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Xra1 rep_a2 rep_vcasp rep_c2 rep_vdd sky130_fd_pr__pfet_01v8 L=0.15 W={unit_w} nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Xrb2 rep_u3 rep_d rep_s3 rep_vdd sky130_fd_pr__pfet_01v8 L=0.15 W={unit_w} nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Xra2 rep_a3 rep_vcasp rep_c3 rep_vdd sky130_fd_pr__pfet_01v8 L=0.15 W={unit_w} nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Xrb3 rep_u4 rep_d rep_s4 rep_vdd sky130_fd_pr__pfet_01v8 L=0.15 W={unit_w} nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Xra3 rep_a4 rep_vcasp rep_c4 rep_vdd sky130_fd_pr__pfet_01v8 L=0.15 W={unit_w} nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Xrb4 rep_u5 rep_d rep_s5 rep_vdd sky130_fd_pr__pfet_01v8 L=0.15 W={unit_w} nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Xra4 rep_a5 rep_vcasp rep_c5 rep_vdd sky130_fd_pr__pfet_01v8 L=0.15 W={unit_w} nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Xrb5 rep_u6 rep_d rep_s6 rep_vdd sky130_fd_pr__pfet_01v8 L=0.15 W={unit_w} nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Xra5 rep_a6 rep_vcasp rep_c6 rep_vdd sky130_fd_pr__pfet_01v8 L=0.15 W={unit_w} nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Xrb6 rep_u7 rep_d rep_s7 rep_vdd sky130_fd_pr__pfet_01v8 L=0.15 W={unit_w} nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Xra6 rep_a7 rep_vcasp rep_c7 rep_vdd sky130_fd_pr__pfet_01v8 L=0.15 W={unit_w} nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Xrb7 rep_u8 rep_d rep_s8 rep_vdd sky130_fd_pr__pfet_01v8 L=0.15 W={unit_w} nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Xra7 rep_a8 rep_vcasp rep_c8 rep_vdd sky130_fd_pr__pfet_01v8 L=0.15 W={unit_w} nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vpin = v(supply)
set vpin = "$&vpin"

* top gain code
foreach bit 0 1 2 3 4 5 6
  alter vgain$bit dc = $vpin
end

foreach code 0 8 15
  let rest = $code
  foreach bit 0 1 2 3
    let level = (rest - 2 * floor(rest / 2)) * $vpin
    alter vtrim$bit dc = $&level
    let rest = floor(rest / 2)
  end
  op

  * the reference must be on, because a failed op leaves the cell off
  let iref = @m.xdut.xcore.xbias.xm3.msky130_fd_pr__nfet_01v8[id]
  let iin = @m.xdut.xcore.xvi.xm2.msky130_fd_pr__nfet_01v8[id]
  let vdd = v(xdut.xcore.xmirror.vdd__in_x0)
  let d = v(xdut.d)
  let a = v(xdut.a)

  * array units from the replicas
  let rd_id = @m.xrd.msky130_fd_pr__pfet_01v8[id]
  let rd_vth = @m.xrd.msky130_fd_pr__pfet_01v8[vth]
  let rd_vds = @m.xrd.msky130_fd_pr__pfet_01v8[vds]
  let rd_vdsat = @m.xrd.msky130_fd_pr__pfet_01v8[vdsat]
  let rc_vgs = @m.xrc.msky130_fd_pr__pfet_01v8[vgs]
  let rc_vth = @m.xrc.msky130_fd_pr__pfet_01v8[vth]
  let rc_vds = @m.xrc.msky130_fd_pr__pfet_01v8[vds]
  let rc_vdsat = @m.xrc.msky130_fd_pr__pfet_01v8[vdsat]
  let rb0_vds = @m.xrb0.msky130_fd_pr__pfet_01v8[vds]
  let rb0_vdsat = @m.xrb0.msky130_fd_pr__pfet_01v8[vdsat]
  let ra0_vds = @m.xra0.msky130_fd_pr__pfet_01v8[vds]
  let ra0_vdsat = @m.xra0.msky130_fd_pr__pfet_01v8[vdsat]
  let rb1_vds = @m.xrb1.msky130_fd_pr__pfet_01v8[vds]
  let rb1_vdsat = @m.xrb1.msky130_fd_pr__pfet_01v8[vdsat]
  let ra1_vds = @m.xra1.msky130_fd_pr__pfet_01v8[vds]
  let ra1_vdsat = @m.xra1.msky130_fd_pr__pfet_01v8[vdsat]
  let rb2_vds = @m.xrb2.msky130_fd_pr__pfet_01v8[vds]
  let rb2_vdsat = @m.xrb2.msky130_fd_pr__pfet_01v8[vdsat]
  let ra2_vds = @m.xra2.msky130_fd_pr__pfet_01v8[vds]
  let ra2_vdsat = @m.xra2.msky130_fd_pr__pfet_01v8[vdsat]
  let rb3_vds = @m.xrb3.msky130_fd_pr__pfet_01v8[vds]
  let rb3_vdsat = @m.xrb3.msky130_fd_pr__pfet_01v8[vdsat]
  let ra3_vds = @m.xra3.msky130_fd_pr__pfet_01v8[vds]
  let ra3_vdsat = @m.xra3.msky130_fd_pr__pfet_01v8[vdsat]
  let rb4_vds = @m.xrb4.msky130_fd_pr__pfet_01v8[vds]
  let rb4_vdsat = @m.xrb4.msky130_fd_pr__pfet_01v8[vdsat]
  let ra4_vds = @m.xra4.msky130_fd_pr__pfet_01v8[vds]
  let ra4_vdsat = @m.xra4.msky130_fd_pr__pfet_01v8[vdsat]
  let rb5_vds = @m.xrb5.msky130_fd_pr__pfet_01v8[vds]
  let rb5_vdsat = @m.xrb5.msky130_fd_pr__pfet_01v8[vdsat]
  let ra5_vds = @m.xra5.msky130_fd_pr__pfet_01v8[vds]
  let ra5_vdsat = @m.xra5.msky130_fd_pr__pfet_01v8[vdsat]
  let rb6_vds = @m.xrb6.msky130_fd_pr__pfet_01v8[vds]
  let rb6_vdsat = @m.xrb6.msky130_fd_pr__pfet_01v8[vdsat]
  let ra6_vds = @m.xra6.msky130_fd_pr__pfet_01v8[vds]
  let ra6_vdsat = @m.xra6.msky130_fd_pr__pfet_01v8[vdsat]
  let rb7_vds = @m.xrb7.msky130_fd_pr__pfet_01v8[vds]
  let rb7_vdsat = @m.xrb7.msky130_fd_pr__pfet_01v8[vdsat]
  let ra7_vds = @m.xra7.msky130_fd_pr__pfet_01v8[vds]
  let ra7_vdsat = @m.xra7.msky130_fd_pr__pfet_01v8[vdsat]

  * input stage
  let m1_vds = @m.xdut.xcore.xvi.xm1.msky130_fd_pr__nfet_01v8[vds]
  let m1_vdsat = @m.xdut.xcore.xvi.xm1.msky130_fd_pr__nfet_01v8[vdsat]
  let m2_vds = @m.xdut.xcore.xvi.xm2.msky130_fd_pr__nfet_01v8[vds]
  let m2_vdsat = @m.xdut.xcore.xvi.xm2.msky130_fd_pr__nfet_01v8[vdsat]

  * common gate
  let m4_vds = @m.xdut.xcore.xcg.xm4.msky130_fd_pr__nfet_01v8[vds]
  let m4_vdsat = @m.xdut.xcore.xcg.xm4.msky130_fd_pr__nfet_01v8[vdsat]
  let m5_vds = @m.xdut.xcore.xcg.xm5.msky130_fd_pr__nfet_01v8[vds]
  let m5_vdsat = @m.xdut.xcore.xcg.xm5.msky130_fd_pr__nfet_01v8[vdsat]
  let m6_vds = @m.xdut.xcore.xcg.xm6.msky130_fd_pr__pfet_01v8[vds]
  let m6_vdsat = @m.xdut.xcore.xcg.xm6.msky130_fd_pr__pfet_01v8[vdsat]

  * follower
  let m7_vds = @m.xdut.xcore.xsf.xm7.msky130_fd_pr__nfet_01v8_lvt[vds]
  let m7_vdsat = @m.xdut.xcore.xsf.xm7.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m8_vds = @m.xdut.xcore.xsf.xm8.msky130_fd_pr__nfet_01v8[vds]
  let m8_vdsat = @m.xdut.xcore.xsf.xm8.msky130_fd_pr__nfet_01v8[vdsat]

  * bias
  let bias_m2_vds = @m.xdut.xcore.xbias.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]
  let bias_m2_vdsat = @m.xdut.xcore.xbias.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let bias_m4_vds = @m.xdut.xcore.xbias.xm4.msky130_fd_pr__nfet_01v8[vds]
  let bias_m4_vdsat = @m.xdut.xcore.xbias.xm4.msky130_fd_pr__nfet_01v8[vdsat]
  let bias_m3_vds = @m.xdut.xcore.xbias.xm3.msky130_fd_pr__nfet_01v8[vds]
  let bias_m3_vdsat = @m.xdut.xcore.xbias.xm3.msky130_fd_pr__nfet_01v8[vdsat]
  let bias_mc3_vds = @m.xdut.xcore.xbias.xmc3.msky130_fd_pr__nfet_01v8[vds]
  let bias_mc3_vdsat = @m.xdut.xcore.xbias.xmc3.msky130_fd_pr__nfet_01v8[vdsat]
  let bias_mc4_vds = @m.xdut.xcore.xbias.xmc4.msky130_fd_pr__nfet_01v8[vds]
  let bias_mc4_vdsat = @m.xdut.xcore.xbias.xmc4.msky130_fd_pr__nfet_01v8[vdsat]
  let bias_mcvbn1_vds = @m.xdut.xcore.xbias.xmcvbn1.msky130_fd_pr__pfet_01v8_lvt[vds]
  let bias_mcvbn1_vdsat = @m.xdut.xcore.xbias.xmcvbn1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let bias_mkvbn1_vds = @m.xdut.xcore.xbias.xmkvbn1.msky130_fd_pr__nfet_01v8[vds]
  let bias_mkvbn1_vdsat = @m.xdut.xcore.xbias.xmkvbn1.msky130_fd_pr__nfet_01v8[vdsat]
  let bias_mrvbn1_vds = @m.xdut.xcore.xbias.xmrvbn1.msky130_fd_pr__nfet_01v8[vds]
  let bias_mrvbn1_vdsat = @m.xdut.xcore.xbias.xmrvbn1.msky130_fd_pr__nfet_01v8[vdsat]
  let bias_mcvcas_vds = @m.xdut.xcore.xbias.xmcvcas.msky130_fd_pr__pfet_01v8_lvt[vds]
  let bias_mcvcas_vdsat = @m.xdut.xcore.xbias.xmcvcas.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let bias_mcvbn4_vds = @m.xdut.xcore.xbias.xmcvbn4.msky130_fd_pr__pfet_01v8_lvt[vds]
  let bias_mcvbn4_vdsat = @m.xdut.xcore.xbias.xmcvbn4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let bias_mkvbn4_vds = @m.xdut.xcore.xbias.xmkvbn4.msky130_fd_pr__nfet_01v8[vds]
  let bias_mkvbn4_vdsat = @m.xdut.xcore.xbias.xmkvbn4.msky130_fd_pr__nfet_01v8[vdsat]
  let bias_mrvbn4_vds = @m.xdut.xcore.xbias.xmrvbn4.msky130_fd_pr__nfet_01v8[vds]
  let bias_mrvbn4_vdsat = @m.xdut.xcore.xbias.xmrvbn4.msky130_fd_pr__nfet_01v8[vdsat]
  let bias_mcgs_vds = @m.xdut.xcore.xbias.xmcgs.msky130_fd_pr__pfet_01v8_lvt[vds]
  let bias_mcgs_vdsat = @m.xdut.xcore.xbias.xmcgs.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let bias_mcvbn8_vds = @m.xdut.xcore.xbias.xmcvbn8.msky130_fd_pr__pfet_01v8_lvt[vds]
  let bias_mcvbn8_vdsat = @m.xdut.xcore.xbias.xmcvbn8.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let bias_mcsink_vds = @m.xdut.xcore.xbias.xmcsink.msky130_fd_pr__pfet_01v8_lvt[vds]
  let bias_mcsink_vdsat = @m.xdut.xcore.xbias.xmcsink.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let bias_mcvbp6_vds = @m.xdut.xcore.xbias.xmcvbp6.msky130_fd_pr__nfet_01v8_lvt[vds]
  let bias_mcvbp6_vdsat = @m.xdut.xcore.xbias.xmcvbp6.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let bias_mcvcasp_vds = @m.xdut.xcore.xbias.xmcvcasp.msky130_fd_pr__nfet_01v8_lvt[vds]
  let bias_mcvcasp_vdsat = @m.xdut.xcore.xbias.xmcvcasp.msky130_fd_pr__nfet_01v8_lvt[vdsat]

  * supply feed-forward
  let bias_mft_vds = @m.xdut.xcore.xbias.xmft.msky130_fd_pr__pfet_01v8_lvt[vds]
  let bias_mft_vdsat = @m.xdut.xcore.xbias.xmft.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let bias_mfa_vds = @m.xdut.xcore.xbias.xmfa.msky130_fd_pr__pfet_01v8_lvt[vds]
  let bias_mfa_vdsat = @m.xdut.xcore.xbias.xmfa.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let bias_mfb_vds = @m.xdut.xcore.xbias.xmfb.msky130_fd_pr__pfet_01v8_lvt[vds]
  let bias_mfb_vdsat = @m.xdut.xcore.xbias.xmfb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let bias_mfa2_vds = @m.xdut.xcore.xbias.xmfa2.msky130_fd_pr__pfet_01v8_lvt[vds]
  let bias_mfa2_vdsat = @m.xdut.xcore.xbias.xmfa2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let bias_mfm_vds = @m.xdut.xcore.xbias.xmfm.msky130_fd_pr__nfet_01v8[vds]
  let bias_mfm_vdsat = @m.xdut.xcore.xbias.xmfm.msky130_fd_pr__nfet_01v8[vdsat]

  wrdata headroom_{$code}.txt iref iin vdd d a rd_id rd_vth rd_vds rd_vdsat rc_vgs rc_vth rc_vds rc_vdsat rb0_vds rb0_vdsat ra0_vds ra0_vdsat rb1_vds rb1_vdsat ra1_vds ra1_vdsat rb2_vds rb2_vdsat ra2_vds ra2_vdsat rb3_vds rb3_vdsat ra3_vds ra3_vdsat rb4_vds rb4_vdsat ra4_vds ra4_vdsat rb5_vds rb5_vdsat ra5_vds ra5_vdsat rb6_vds rb6_vdsat ra6_vds ra6_vdsat rb7_vds rb7_vdsat ra7_vds ra7_vdsat m1_vds m1_vdsat m2_vds m2_vdsat m4_vds m4_vdsat m5_vds m5_vdsat m6_vds m6_vdsat m7_vds m7_vdsat m8_vds m8_vdsat bias_m2_vds bias_m2_vdsat bias_m4_vds bias_m4_vdsat bias_m3_vds bias_m3_vdsat bias_mc3_vds bias_mc3_vdsat bias_mc4_vds bias_mc4_vdsat bias_mcvbn1_vds bias_mcvbn1_vdsat bias_mkvbn1_vds bias_mkvbn1_vdsat bias_mrvbn1_vds bias_mrvbn1_vdsat bias_mcvcas_vds bias_mcvcas_vdsat bias_mcvbn4_vds bias_mcvbn4_vdsat bias_mkvbn4_vds bias_mkvbn4_vdsat bias_mrvbn4_vds bias_mrvbn4_vdsat bias_mcgs_vds bias_mcgs_vdsat bias_mcvbn8_vds bias_mcvbn8_vdsat bias_mcsink_vds bias_mcsink_vdsat bias_mcvbp6_vds bias_mcvbp6_vdsat bias_mcvcasp_vds bias_mcvcasp_vdsat bias_mft_vds bias_mft_vdsat bias_mfa_vds bias_mfa_vdsat bias_mfb_vds bias_mfb_vdsat bias_mfa2_vds bias_mfa2_vdsat bias_mfm_vds bias_mfm_vdsat
end
.endc
.end
