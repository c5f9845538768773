bukas steps
.include ../spice/coil.spice
.include ../spice/bukas.spice
.include pins.spice
.include ports.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vpin = v(supply)
set vpin = "$&vpin"

foreach code 0 1 2 3 4 5 6 7
  foreach bit 0 1 2 3 4 5 6
    if $bit < $code
      alter vgain$bit dc = $vpin
    else
      alter vgain$bit dc = 0
    end
  end
  sp lin 1 2.44e9 2.44e9
  wrdata steps_{$code}.txt s_2_1
  op
  let offset = v(xdut.xcore.b) - v(xdut.xcore.vrs)
  let im5 = @m.xdut.xcore.xcg.xm5.msky130_fd_pr__nfet_01v8[id]
  wrdata steps_dc_{$code}.txt offset im5
end

* the array's signal currents at its ports, from the devices on either side
let gm5 = @m.xdut.xcore.xcg.xm5.msky130_fd_pr__nfet_01v8[gm]
let gmbs5 = @m.xdut.xcore.xcg.xm5.msky130_fd_pr__nfet_01v8[gmbs]
let gds5 = @m.xdut.xcore.xcg.xm5.msky130_fd_pr__nfet_01v8[gds]
let gm2 = @m.xdut.xcore.xvi.xm2.msky130_fd_pr__nfet_01v8[gm]
let gmbs2 = @m.xdut.xcore.xvi.xm2.msky130_fd_pr__nfet_01v8[gmbs]
let gds2 = @m.xdut.xcore.xvi.xm2.msky130_fd_pr__nfet_01v8[gds]
wrdata steps_devices.txt gm5 gmbs5 gds5 gm2 gmbs2 gds2
ac lin 1 2.44e9 2.44e9
wrdata steps_ports.txt v(xdut.a) v(xdut.xcore.b) v(xdut.d) v(xdut.xcore.xvi.x)
.endc
.end
