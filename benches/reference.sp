bukas reference
.include ../spice/coil.spice
.include ../spice/bukas.spice
.include pins.spice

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
save supply trim0 trim1 trim2 trim3 @m.xdut.xcore.xbias.xm3.msky130_fd_pr__nfet_01v8[id]
op
let vpin = v(supply)
set vpin = "$&vpin"

* top gain code
foreach bit 0 1 2 3 4 5 6
  alter vgain$bit dc = $vpin
end

* the trim pins are written with the current, so that the post can check
* that each code reached the cell
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let rest = $code
  foreach bit 0 1 2 3
    let level = (rest - 2 * floor(rest / 2)) * $vpin
    alter vtrim$bit dc = $&level
    let rest = floor(rest / 2)
  end
  op
  let iref = @m.xdut.xcore.xbias.xm3.msky130_fd_pr__nfet_01v8[id]
  let pin0 = v(trim0)
  let pin1 = v(trim1)
  let pin2 = v(trim2)
  let pin3 = v(trim3)
  let vsupply = v(supply)
  wrdata reference_{$code}.txt iref pin0 pin1 pin2 pin3 vsupply
end
.endc
.end
