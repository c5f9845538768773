bukas startup
.include ../spice/coil.spice
.include ../spice/bukas.spice

* supply and the pins that follow it; the ramp and trim code are set below
Vlevel level 0 {vdd}
Rlevel level 0 1meg
Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdd 0.1
Vhigh high_drive 0 pwl(0 0 1u {vdd})
Rgain0 high_drive gain0 1k
Rgain1 high_drive gain1 1k
Rgain2 high_drive gain2 1k
Rgain3 high_drive gain3 1k
Rgain4 high_drive gain4 1k
Rgain5 high_drive gain5 1k
Rgain6 high_drive gain6 1k
Vtrim0 trim0_drive 0 pwl(0 0 1u 0)
Vtrim1 trim1_drive 0 pwl(0 0 1u 0)
Vtrim2 trim2_drive 0 pwl(0 0 1u 0)
Vtrim3 trim3_drive 0 pwl(0 0 1u 0)
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1_drive trim1 1k
Rtrim2 trim2_drive trim2 1k
Rtrim3 trim3_drive trim3 1k

Rsource rfin 0 50
Cpadin rfin 0 100f
Rload rfout 0 50
Cpadout rfout 0 100f
Xdut rfin rfout gain0 gain1 gain2 gain3 gain4 gain5 gain6
+ trim0 trim1 trim2 trim3 vdd 0 bukas

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let level = v(level)
set level = "$&level"
* reference (m3) and start-up device (ms3). ms3's current from pbo is its
* channel plus its drain junction, and the junction dominates once it is off
save @m.xdut.xcore.xbias.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xbias.xms3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xbias.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xcore.xbias.xms3.msky130_fd_pr__nfet_01v8[vth]
save xdut.xcore.xbias.su

* trim code 0, 1us ramp
alter @vsupply[pwl] = [ 0 0 1e-6 $level ]
alter @vhigh[pwl] = [ 0 0 1e-6 $level ]
alter @vtrim0[pwl] = [ 0 0 1e-6 0 ]
alter @vtrim1[pwl] = [ 0 0 1e-6 0 ]
alter @vtrim2[pwl] = [ 0 0 1e-6 0 ]
alter @vtrim3[pwl] = [ 0 0 1e-6 0 ]
tran 10n 10u
let iref = @m.xdut.xcore.xbias.xm3.msky130_fd_pr__nfet_01v8[id]
let istart = @m.xdut.xcore.xbias.xms3.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xcore.xbias.xms3.msky130_fd_pr__nfet_01v8[ibd]
let vgs = v(xdut.xcore.xbias.su)
let vth = @m.xdut.xcore.xbias.xms3.msky130_fd_pr__nfet_01v8[vth]
wrdata startup_0_1u.txt iref istart vgs vth

* trim code 8, 1us ramp
alter @vsupply[pwl] = [ 0 0 1e-6 $level ]
alter @vhigh[pwl] = [ 0 0 1e-6 $level ]
alter @vtrim0[pwl] = [ 0 0 1e-6 0 ]
alter @vtrim1[pwl] = [ 0 0 1e-6 0 ]
alter @vtrim2[pwl] = [ 0 0 1e-6 0 ]
alter @vtrim3[pwl] = [ 0 0 1e-6 $level ]
tran 10n 10u
let iref = @m.xdut.xcore.xbias.xm3.msky130_fd_pr__nfet_01v8[id]
let istart = @m.xdut.xcore.xbias.xms3.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xcore.xbias.xms3.msky130_fd_pr__nfet_01v8[ibd]
let vgs = v(xdut.xcore.xbias.su)
let vth = @m.xdut.xcore.xbias.xms3.msky130_fd_pr__nfet_01v8[vth]
wrdata startup_8_1u.txt iref istart vgs vth

* trim code 15, 1us ramp
alter @vsupply[pwl] = [ 0 0 1e-6 $level ]
alter @vhigh[pwl] = [ 0 0 1e-6 $level ]
alter @vtrim0[pwl] = [ 0 0 1e-6 $level ]
alter @vtrim1[pwl] = [ 0 0 1e-6 $level ]
alter @vtrim2[pwl] = [ 0 0 1e-6 $level ]
alter @vtrim3[pwl] = [ 0 0 1e-6 $level ]
tran 10n 10u
let iref = @m.xdut.xcore.xbias.xm3.msky130_fd_pr__nfet_01v8[id]
let istart = @m.xdut.xcore.xbias.xms3.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xcore.xbias.xms3.msky130_fd_pr__nfet_01v8[ibd]
let vgs = v(xdut.xcore.xbias.su)
let vth = @m.xdut.xcore.xbias.xms3.msky130_fd_pr__nfet_01v8[vth]
wrdata startup_15_1u.txt iref istart vgs vth

* trim code 0, 1ms ramp
alter @vsupply[pwl] = [ 0 0 1e-3 $level ]
alter @vhigh[pwl] = [ 0 0 1e-3 $level ]
alter @vtrim0[pwl] = [ 0 0 1e-3 0 ]
alter @vtrim1[pwl] = [ 0 0 1e-3 0 ]
alter @vtrim2[pwl] = [ 0 0 1e-3 0 ]
alter @vtrim3[pwl] = [ 0 0 1e-3 0 ]
tran 1u 1.1m
let iref = @m.xdut.xcore.xbias.xm3.msky130_fd_pr__nfet_01v8[id]
let istart = @m.xdut.xcore.xbias.xms3.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xcore.xbias.xms3.msky130_fd_pr__nfet_01v8[ibd]
let vgs = v(xdut.xcore.xbias.su)
let vth = @m.xdut.xcore.xbias.xms3.msky130_fd_pr__nfet_01v8[vth]
wrdata startup_0_1m.txt iref istart vgs vth

* trim code 8, 1ms ramp
alter @vsupply[pwl] = [ 0 0 1e-3 $level ]
alter @vhigh[pwl] = [ 0 0 1e-3 $level ]
alter @vtrim0[pwl] = [ 0 0 1e-3 0 ]
alter @vtrim1[pwl] = [ 0 0 1e-3 0 ]
alter @vtrim2[pwl] = [ 0 0 1e-3 0 ]
alter @vtrim3[pwl] = [ 0 0 1e-3 $level ]
tran 1u 1.1m
let iref = @m.xdut.xcore.xbias.xm3.msky130_fd_pr__nfet_01v8[id]
let istart = @m.xdut.xcore.xbias.xms3.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xcore.xbias.xms3.msky130_fd_pr__nfet_01v8[ibd]
let vgs = v(xdut.xcore.xbias.su)
let vth = @m.xdut.xcore.xbias.xms3.msky130_fd_pr__nfet_01v8[vth]
wrdata startup_8_1m.txt iref istart vgs vth

* trim code 15, 1ms ramp
alter @vsupply[pwl] = [ 0 0 1e-3 $level ]
alter @vhigh[pwl] = [ 0 0 1e-3 $level ]
alter @vtrim0[pwl] = [ 0 0 1e-3 $level ]
alter @vtrim1[pwl] = [ 0 0 1e-3 $level ]
alter @vtrim2[pwl] = [ 0 0 1e-3 $level ]
alter @vtrim3[pwl] = [ 0 0 1e-3 $level ]
tran 1u 1.1m
let iref = @m.xdut.xcore.xbias.xm3.msky130_fd_pr__nfet_01v8[id]
let istart = @m.xdut.xcore.xbias.xms3.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xcore.xbias.xms3.msky130_fd_pr__nfet_01v8[ibd]
let vgs = v(xdut.xcore.xbias.su)
let vth = @m.xdut.xcore.xbias.xms3.msky130_fd_pr__nfet_01v8[vth]
wrdata startup_15_1m.txt iref istart vgs vth
.endc
.end
