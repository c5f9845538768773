bukas servo
.include ../spice/coil.spice
.include ../spice/bukas.spice
.include pins.spice

* 50 ohm terminations behind the pad estimates
Rsource rfin 0 50
Cpadin rfin 0 100f
Rload rfout 0 50
Cpadout rfout 0 100f

* loop broken on the sink line, between the servo's output and the array's
* sink gate. Both sides are high impedance, so one injection alone is not
* exact: the loop gain comes from a voltage and a current injection together.
Xdut rfin rfout gain0 gain1 gain2 gain3 gain4 gain5 gain6
+ trim0 trim1 trim2 trim3 sgo sgi pb pb d d a a vdd 0 bukas_core
Vbreak sgo sgi dc 0 ac 1
Iinject 0 sgo dc 0 ac 0

* the dc solution starts with the sink line at 1 V, about where the sinks
* carry their current at every corner. From 0 V the solver fails gmin and
* source stepping, and ngspice's transient fallback stops after 10 us with
* the integrator still slewing (b at 1.70 V at tt_hv), which is no dc solution
.nodeset v(sgo)=1.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vpin = v(supply)
set vpin = "$&vpin"

foreach code 0 7
  foreach bit 0 1 2 3 4 5 6
    if $bit < $code
      alter vgain$bit dc = $vpin
    else
      alter vgain$bit dc = 0
    end
  end
  alter @vbreak[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 20 10 100e6
  wrdata servo_{$code}_v.txt v(sgo) i(vbreak)
  alter @vbreak[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 20 10 100e6
  wrdata servo_{$code}_i.txt v(sgo) i(vbreak)
end
.endc
.end
