bukas bias_loop
.include ../spice/coil.spice
.include ../spice/bukas.spice

* supply and pins, at dc for the loop gain and ramped from zero for the
* power-up that checks the operating point; top gain code
Vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
Rsupply supply vdd 0.1
Rgain0 supply gain0 1k
Rgain1 supply gain1 1k
Rgain2 supply gain2 1k
Rgain3 supply gain3 1k
Rgain4 supply gain4 1k
Rgain5 supply gain5 1k
Rgain6 supply gain6 1k
Vtrim0 trim0_drive 0 dc 0 pwl(0 0 1u 0)
Vtrim1 trim1_drive 0 dc 0 pwl(0 0 1u 0)
Vtrim2 trim2_drive 0 dc 0 pwl(0 0 1u 0)
Vtrim3 trim3_drive 0 dc 0 pwl(0 0 1u 0)
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1_drive trim1 1k
Rtrim2 trim2_drive trim2 1k
Rtrim3 trim3_drive trim3 1k

Rsource rfin 0 50
Cpadin rfin 0 100f
Rload rfout 0 50
Cpadout rfout 0 100f

* constant-gm loop broken on the bias gate line, between the diode (pbo)
* and every mirror that it drives (pbi), with a voltage and a current
* injection as on the sink line. The start-up pulls on pbo, so its own loop
* through nb is cut as well
Xdut rfin rfout gain0 gain1 gain2 gain3 gain4 gain5 gain6
+ trim0 trim1 trim2 trim3 sg sg pbo pbi d d a a vdd 0 bukas_core
Vbreak pbo pbi dc 0 ac 1
Iinject 0 pbo dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save supply pbo vdd vbreak#branch
op
let level = v(supply)
set level = "$&level"

foreach code 0 15
  if $code = 0
    set bit = 0
  else
    set bit = $level
  end
  alter @vtrim0[dc] = $bit
  alter @vtrim1[dc] = $bit
  alter @vtrim2[dc] = $bit
  alter @vtrim3[dc] = $bit
  alter @vtrim0[pwl] = [ 0 0 1e-6 $bit ]
  alter @vtrim1[pwl] = [ 0 0 1e-6 $bit ]
  alter @vtrim2[pwl] = [ 0 0 1e-6 $bit ]
  alter @vtrim3[pwl] = [ 0 0 1e-6 $bit ]

  * the ac runs take this operating point
  op
  let vsg = v(vdd) - v(pbo)
  wrdata bias_loop_op_{$code}.txt vsg

  alter @vbreak[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 20 1e3 10e9
  wrdata bias_loop_{$code}_v.txt v(pbo) i(vbreak)
  alter @vbreak[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 20 1e3 10e9
  wrdata bias_loop_{$code}_i.txt v(pbo) i(vbreak)

  * a dc solution of the core with no current is no check of its loop, so
  * the diode's vsg is compared with the one that the core powers up into
  tran 10n 5u
  let vsg = v(vdd) - v(pbo)
  wrdata bias_loop_tran_{$code}.txt vsg
end
.endc
.end
