bukas p1db
.include ../spice/coil.spice
.include ../spice/bukas.spice
.include pins.spice
.param slot=12n first=-30 stepdb=2 levels=18

* tone from 50 ohm whose available power rises by stepdb every slot, from the
* settled operating point; the amplitude jumps at slot edges only
Btone emf 0 v = sqrt(8*50*1e-3) * pow(10, ({first} + {stepdb}*floor(time/{slot}))/20) * sin(2*3.14159265358979*2.44e9*time)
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
op
let vpin = v(supply)
set vpin = "$&vpin"
foreach bit 0 1 2 3 4 5 6
  alter vgain$bit dc = $vpin
end
save emf rfout
tran 2p 216n
wrdata p1db.txt v(emf) v(rfout)
let slot = 12e-9
wrdata slot.txt slot
.endc
.end
