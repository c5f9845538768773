bukas supply
.include ../spice/coil.spice
.include ../spice/bukas.spice

* power-up with every pin following the supply: top gain code, mid trim code
Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdd 0.1
Vhigh high_drive 0 pwl(0 0 1u {vdd})
Vlow low_drive 0 0
Rgain0 high_drive gain0 1k
Rgain1 high_drive gain1 1k
Rgain2 high_drive gain2 1k
Rgain3 high_drive gain3 1k
Rgain4 high_drive gain4 1k
Rgain5 high_drive gain5 1k
Rgain6 high_drive gain6 1k
Rtrim0 low_drive trim0 1k
Rtrim1 low_drive trim1 1k
Rtrim2 low_drive trim2 1k
Rtrim3 high_drive trim3 1k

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
* the sink line comes up on the servo's start-up boost at under 1 ua into
* its 12.8 pf, about 20 us at fast, hot and 1.7 v, so the window is 50 us
tran 10n 50u
let idd = -i(vsupply)
wrdata supply.txt idd
.endc
.end
