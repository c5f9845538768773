* bukas: 2.44 GHz stepped-gain amplifier, top level
* needs the leaf cells, the kit models and coil.spice

* core with four lines brought out in pairs, so that a testbench can break a
* loop or read a current there: the sink line as the servo's output (sgo)
* and the array's sink gate (sgi), the bias gate line as the constant-gm
* diode with the start-up's drain (pbo) and the mirrors that it drives
* (pbi), node d as the input stage's drain (d) and the array's input
* (darray), and node a as the array's output (a) and the common-gate
* stage's input (acg). The product joins each pair in bukas below
.subckt bukas_core rfin rfout gain0 gain1 gain2 gain3 gain4 gain5 gain6
+ trim0 trim1 trim2 trim3 sgo sgi pbo pbi d darray a acg vdd vss

* input match
* cin: 12.8 pf, a dc block with under 6 ohm of reactance at 2.44 ghz
XCin rfin nin sky130_fd_pr__cap_mim_m3_1 w=80 l=80
* lg: tunes out the gate capacitance of m1
XLg nin g coil l=6n
* ls: sets the real part of the input, about 50 ohm at m1's ft
XLs s vss coil l=0.7n

* signal path
Xvi g s d vbn1 vcas vss vi_stage
Xmirror darray a sgi vcasp gain0 gain1 gain2 gain3 gain4 gain5 gain6 vdd vss
+ mirror_array
* cd: 2 pf of vcasp decoupling beside the array
XCD vcasp vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32
Xcg acg b vcg vbp6 vrb vdd vss cg_stage
* servo reference from vrs, the unloaded twin of the vrb divider
Xservo b vrs vbn4 sgo vdd vss sink_servo
Xsf b out vbn8 vdd vss sf_buffer

* output pi match and dc block, from the follower's output resistance to 50 ohm
* c1: 0.2 pf, with the follower's own source capacitance
XC1 out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XLo out pi coil l=1.5n
* c2: 0.65 pf on the 50 ohm side
XC2 pi vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
* cout: 7.2 pf, a dc block with under 10 ohm of reactance
XCout pi rfout sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* bias
Xbias trim0 trim1 trim2 trim3 vbn1 vcas vcasp vbn4 vcg vbp6 vrb vbn8 vdd vss vrs
+ pbo pbi bias_gm
.ends bukas_core

.subckt bukas rfin rfout gain0 gain1 gain2 gain3 gain4 gain5 gain6
+ trim0 trim1 trim2 trim3 vdd vss
Xcore rfin rfout gain0 gain1 gain2 gain3 gain4 gain5 gain6
+ trim0 trim1 trim2 trim3 sg sg pb pb d d a a vdd vss bukas_core
.ends bukas
