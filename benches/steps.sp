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
  let offset = v(xdut.xcore.b) - v(xdut.xcore.vrb)
  let im5 = @m.xdut.xcore.xcg.xm5.msky130_fd_pr__nfet_01v8[id]
  let idiode = @m.xdut.xcore.xmirror.xmd.msky130_fd_pr__pfet_01v8[id]
  let ibranches = @m.xdut.xcore.xmirror.xmb0.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xmirror.xmb1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xmirror.xmb2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xmirror.xmb3.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xmirror.xmb4.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xmirror.xmb5.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xmirror.xmb6.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xmirror.xmb7.msky130_fd_pr__pfet_01v8[id]
  wrdata steps_dc_{$code}.txt offset im5 ibranches idiode
end
.endc
.end
