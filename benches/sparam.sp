bukas sparam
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
  wrdata sparam_{$code}.txt s_1_1 s_2_1 s_2_2
end
.endc
.end
