bias_gm block testbench
.include models.spice
.include ../../netlist/bias_gm.spice

.param vsup=1.8
.csparam vsup={vsup}
.temp 27

* supply and trim pins, ramped together
Vsup supply 0 pwl(0 0 1u {vsup})
Rsup supply vdd 1
Vtrim0 t0 0 pwl(0 0 1u 0)
Vtrim1 t1 0 pwl(0 0 1u 0)
Vtrim2 t2 0 pwl(0 0 1u 0)
Vtrim3 t3 0 pwl(0 0 1u {vsup})
Rtrim0 t0 trim0 1k
Rtrim1 t1 trim1 1k
Rtrim2 t2 trim2 1k
Rtrim3 t3 trim3 1k

X1 trim0 trim1 trim2 trim3 vbn1 vcas vcasp vbn4 vcg vbp6 vrb vbn8 vdd 0 vrs pb pb bias_gm

* consumers scaled down at full density, finger widths as in the replicas
Vam2 vdd d2 0
XM2 d2 vcas d1 0 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0.00725 nrs=0.00725
XM1 d1 vbn1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0.00725 nrs=0.00725

Vam5 vdd d5 0
XM5 d5 vcg a 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 nrd=0.0242 nrs=0.0242
XM4 a vbn4 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 nrd=0.0242 nrs=0.0242

Vam6 vdd s6 0
XM6 0 vbp6 s6 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=30 nf=6 ad=5.075 as=5.8 pd=37.48 ps=42.84 nrd=0.00967 nrs=0.00967

Vam8 vdd d8 0
XM8 d8 vbn8 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.0181 nrs=0.0181

* cascode switch gates and the servo input on vrb, gate load only
XMSW vdd vcasp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
XMSV 0 vrb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

.control
set num_threads=1
save @m.x1.xm3.msky130_fd_pr__nfet_01v8[id] @m.x1.xm3.msky130_fd_pr__nfet_01v8[gm]
save @m.xm1.msky130_fd_pr__nfet_01v8[gm]
save i(vsup) i(vam2) i(vam5) i(vam6) i(vam8)
save vdd vbn1 vcas vcasp vbn4 vcg vbp6 vrb vbn8 d1 a

* results live in shell variables, because every tran opens a new plot
set iref_min = 1e9

* trim law and short ramp, code 8 first for the ratios
foreach code 8 0 1 2 3 4 5 6 7 9 10 11 12 13 14 15
  let code = $code
  let tramp = 1u
  let v0 = vsup*(code - 2*floor(code/2))
  let v1 = vsup*(floor(code/2) - 2*floor(code/4))
  let v2 = vsup*(floor(code/4) - 2*floor(code/8))
  let v3 = vsup*floor(code/8)
  alter @vsup[pwl] = [ 0 0 $&tramp $&vsup ]
  alter @vtrim0[pwl] = [ 0 0 $&tramp $&v0 ]
  alter @vtrim1[pwl] = [ 0 0 $&tramp $&v1 ]
  alter @vtrim2[pwl] = [ 0 0 $&tramp $&v2 ]
  alter @vtrim3[pwl] = [ 0 0 $&tramp $&v3 ]
  tran 10n 10u
  let last = length(time) - 1
  let iref = @m.x1.xm3.msky130_fd_pr__nfet_01v8[id][last] * 1e6
  let gm3 = @m.x1.xm3.msky130_fd_pr__nfet_01v8[gm][last]
  let gm1 = @m.xm1.msky130_fd_pr__nfet_01v8[gm][last]
  if code = 8
    set gm3_mid = "$&gm3"
    set gm1_mid = "$&gm1"
    let consumers = i(vam2)[last] + i(vam5)[last] + i(vam6)[last] + i(vam8)[last]
    let ibias = (-i(vsup)[last] - consumers) * 1e3
    echo "ibias_ma = $&ibias"
    foreach line vbn1 vcas vcasp vbn4 vcg vbp6 vrb vbn8
      let value = v($line)[last]
      echo "$line = $&value"
    end
    let vcas_over_vbn1 = v(vcas)[last] - v(vbn1)[last]
    let vcasp_below_vdd = v(vdd)[last] - v(vcasp)[last]
    let m1_vds = v(d1)[last]
    let node_a = v(a)[last]
    echo "vcas_over_vbn1 = $&vcas_over_vbn1"
    echo "vcasp_below_vdd = $&vcasp_below_vdd"
    echo "m1_vds = $&m1_vds"
    echo "node_a = $&node_a"

    * scale each stand-in current to its full-size consumer
    let im1_ma = i(vam2)[last] * 1e3 * 200/40
    let im5_ma = i(vam5)[last] * 1e3 * 100/12
    let im6_ma = i(vam6)[last] * 1e3 * 150/15
    let im8_ma = i(vam8)[last] * 1e3 * 160/16
    echo "im1_ma = $&im1_ma"
    echo "im5_ma = $&im5_ma"
    echo "im6_ma = $&im6_ma"
    echo "im8_ma = $&im8_ma"
  end
  let gm3_ratio = gm3 / $gm3_mid
  let gm1_ratio = gm1 / $gm1_mid
  echo "trim_iref_ua_code$code = $&iref"
  echo "trim_gm3_ratio_code$code = $&gm3_ratio"
  echo "trim_gm1_ratio_code$code = $&gm1_ratio"
  if (code = 0) | (code = 8) | (code = 15)
    echo "iref_ua_1us_code$code = $&iref"
    if iref < $iref_min
      set iref_min = "$&iref"
    end
  end
end

* slow ramp
foreach code 0 8 15
  let code = $code
  let tramp = 1m
  let v0 = vsup*(code - 2*floor(code/2))
  let v1 = vsup*(floor(code/2) - 2*floor(code/4))
  let v2 = vsup*(floor(code/4) - 2*floor(code/8))
  let v3 = vsup*floor(code/8)
  alter @vsup[pwl] = [ 0 0 $&tramp $&vsup ]
  alter @vtrim0[pwl] = [ 0 0 $&tramp $&v0 ]
  alter @vtrim1[pwl] = [ 0 0 $&tramp $&v1 ]
  alter @vtrim2[pwl] = [ 0 0 $&tramp $&v2 ]
  alter @vtrim3[pwl] = [ 0 0 $&tramp $&v3 ]
  tran 1u 1.02m
  let last = length(time) - 1
  let iref = @m.x1.xm3.msky130_fd_pr__nfet_01v8[id][last] * 1e6
  echo "iref_ua_1ms_code$code = $&iref"
  if iref < $iref_min
    set iref_min = "$&iref"
  end
end
echo "iref_min_ua = $iref_min"
.endc

.end
