mirror array steps into the common-gate stage
.include ../spice/coil.spice
.include ../build/netlist/vi_stage.spice
.include ../build/netlist/cg_stage.spice
.include ../build/netlist/bias_gm.spice
.include ../build/netlist/sink_servo.spice
.include pins.spice

* input stage behind the amplifier's own input match
Vrf rfin 0 dc 0 ac 1
Rrf rfin rfsource 50
Cpad rfsource 0 100f
XCin rfsource nin sky130_fd_pr__cap_mim_m3_1 W=80 L=80 MF=1
XLg nin g coil l=6n
XLs s 0 coil l=0.7n
Xvi g s in vbn1 vcas 0 vi_stage

Xarray in a sg vcasp gain0 gain1 gain2 gain3 gain4 gain5 gain6 vdd 0 mirror_array
XCD vcasp vdd sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1

* the signal current is read where it enters the common-gate stage
Vload a acg 0
Xcg acg b vcg vbp6 vrb vdd 0 cg_stage

Xbias trim0 trim1 trim2 trim3 vbn1 vcas vcasp vbn4 vcg vbp6 vrb vbn8 vdd 0 vrs pb pb bias_gm

Xservo b vrs vbn4 sg vdd 0 sink_servo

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
  op
  let offset = v(b) - v(vrs)
  let iload = i(Vload)
  let isupply = i(Vsupply)
  wrdata array_dc_{$code}.txt offset iload isupply
  ac lin 1 2.44e9 2.44e9
  let isignal = i(Vload)
  wrdata array_{$code}.txt isignal
end
.endc
.end
