bukas servo
.include ../spice/coil.spice
.include ../spice/bukas.spice
.include pins.spice

* 50 ohm terminations behind the pad estimates
Rsource rfin 0 50
Cpadin rfin 0 100f
Rload rfout 0 50
Cpadout rfout 0 100f

* loop broken at the servo input, which is a gate, so the injection is exact
Xdut rfin rfout gain0 gain1 gain2 gain3 gain4 gain5 gain6
+ trim0 trim1 trim2 trim3 bf sense vdd 0 bukas_core
Vbreak bf sense dc 0 ac 1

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
  ac dec 20 10 100e6
  wrdata servo_{$code}.txt v(bf) v(sense)
end
.endc
.end
