bukas recovery
.include ../spice/coil.spice
.include ../spice/bukas.spice
.include pins.spice

Rsource rfin 0 50
Cpadin rfin 0 100f
Rload rfout 0 50
Cpadout rfout 0 100f
Xdut rfin rfout gain0 gain1 gain2 gain3 gain4 gain5 gain6
+ trim0 trim1 trim2 trim3 vdd 0 bukas

* start with the servo railed, at the levels where ngspice's transient
* fallback left the servo bench at tt_hv without a start value (node b
* 0.2 V under the supply, the sink line at 0.41 V)
.ic v(xdut.xcore.b)={vdd-0.2} v(xdut.sg)=0.41

* 0.1 V supply step, down from 1.9 V and up from 1.7 and 1.8 V
.csparam supply_level={vdd}
.csparam stepped_level={vdd > 1.85 ? vdd-0.1 : vdd+0.1}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let high = supply_level
let step = stepped_level

* supply step at 2 us and back at 12 us, 100 ns edges
alter @vsupply[pwl] = [ 0 $&high 2e-6 $&high 2.1e-6 $&step 12e-6 $&step 12.1e-6 $&high ]

* code 0 to code 7 at 50 us and back at 70 us, all pins at once
foreach bit 0 1 2 3 4 5 6
  alter @vgain{$bit}[pwl] = [ 0 0 50e-6 0 50.001e-6 $&high 70e-6 $&high 70.001e-6 0 ]
end

save xdut.xcore.b xdut.xcore.vrs xdut.sg supply gain6
tran 50n 120u
wrdata recovery.txt v(xdut.xcore.b) v(xdut.xcore.vrs) v(xdut.sg) v(supply) v(gain6)
.endc
.end
