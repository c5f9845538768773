bukas restart
.include ../spice/coil.spice
.include ../spice/bukas.spice
.include pins.spice

Rsource rfin 0 50
Cpadin rfin 0 100f
Rload rfout 0 50
Cpadout rfout 0 100f
Xdut rfin rfout gain0 gain1 gain2 gain3 gain4 gain5 gain6
+ trim0 trim1 trim2 trim3 vdd 0 bukas

* start with the supply up, the core's diode node at the supply and its
* cascode line and mirrors off, a state that a supply glitch can leave and
* that a start-up sensing the diode node takes for a running core
.ic v(xdut.xcore.xbias.nb)={vdd} v(xdut.xcore.vcas)=0 v(xdut.pb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @m.xdut.xcore.xbias.xm3.msky130_fd_pr__nfet_01v8[id] xdut.xcore.xbias.nb xdut.xcore.vcas
tran 10n 20u uic
let iref = @m.xdut.xcore.xbias.xm3.msky130_fd_pr__nfet_01v8[id]
let nb = v(xdut.xcore.xbias.nb)
let vcas = v(xdut.xcore.vcas)
wrdata restart.txt iref nb vcas
.endc
.end
