bukas tran
.include ../spice/coil.spice
.include ../spice/bukas.spice
.param tsettle=25u dwell=300n
.param emf=6.3246m

* power-up, then the gain code steps from 7 down to 0, one pin a dwell
Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdd 0.1
Vgain6 gain6_drive 0 pwl(0 0 1u {vdd} {tsettle} {vdd} {tsettle+1n} 0)
Vgain5 gain5_drive 0 pwl(0 0 1u {vdd} {tsettle+dwell} {vdd} {tsettle+dwell+1n} 0)
Vgain4 gain4_drive 0 pwl(0 0 1u {vdd} {tsettle+2*dwell} {vdd} {tsettle+2*dwell+1n} 0)
Vgain3 gain3_drive 0 pwl(0 0 1u {vdd} {tsettle+3*dwell} {vdd} {tsettle+3*dwell+1n} 0)
Vgain2 gain2_drive 0 pwl(0 0 1u {vdd} {tsettle+4*dwell} {vdd} {tsettle+4*dwell+1n} 0)
Vgain1 gain1_drive 0 pwl(0 0 1u {vdd} {tsettle+5*dwell} {vdd} {tsettle+5*dwell+1n} 0)
Vgain0 gain0_drive 0 pwl(0 0 1u {vdd} {tsettle+6*dwell} {vdd} {tsettle+6*dwell+1n} 0)
Rgain0 gain0_drive gain0 1k
Rgain1 gain1_drive gain1 1k
Rgain2 gain2_drive gain2 1k
Rgain3 gain3_drive gain3 1k
Rgain4 gain4_drive gain4 1k
Rgain5 gain5_drive gain5 1k
Rgain6 gain6_drive gain6 1k

* mid trim code 8
Vhigh high_drive 0 pwl(0 0 1u {vdd})
Vlow low_drive 0 0
Rtrim0 low_drive trim0 1k
Rtrim1 low_drive trim1 1k
Rtrim2 low_drive trim2 1k
Rtrim3 high_drive trim3 1k

* -40 dBm available from 50 ohm, from one dwell before the first step
Vtone emf 0 sin(0 {emf} 2.44e9 {tsettle-dwell})
Rsource emf rfin 50
Cpadin rfin 0 100f
Rload rfout 0 50
Cpadout rfout 0 100f
Xdut rfin rfout gain0 gain1 gain2 gain3 gain4 gain5 gain6
+ trim0 trim1 trim2 trim3 vdd 0 bukas

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save emf rfout gain0 gain1 gain2 gain3 gain4 gain5 gain6 supply
option trtol=1
tran 1n 27.1u 24.65u
wrdata tran.txt v(emf) v(rfout) v(supply) v(gain0) v(gain1) v(gain2) v(gain3) v(gain4) v(gain5) v(gain6)
.endc
.end
