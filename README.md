# Bukas

Bukas is a 2.44 GHz stepped-gain amplifier for the receive path of an
industrial wireless sensor chip, built as a hard macro on SKY130 (sky130A).
Its gain runs from +9 dB down to -12 dB in eight steps of 3 dB, set by the
static thermometer pins gain[6:0], and its input and output match stay put
at every code. A 4-bit production trim, trim[3:0], is set once at 27 C and 1.8 V
(target 9.20 dB, near the middle of the frozen code's drift in the 8.5 to
9.5 dB window), and the trim procedure is Python code in this repository. The
macro's reference manual is the datasheet, doc/datasheet.rst, and
model/bukas.va is its behavioural model in Verilog-A.

The steps come from device ratios. The input stage turns the RF voltage into
a current, a low-voltage cascode PMOS mirror array scales it in 3 dB steps,
and each mirror branch has an NMOS sink that takes its DC current when the
branch is steered to node a, so the common-gate node keeps its bias at every
code. M4 is copied from the same leg as M6, and the few percent by which M6
exceeds M4 is taken by an always-on residue sink on the same gate line. A
slow servo (sink_servo) trims that line so that node b sits on its
reference, and a code change needs no servo action beyond the sinks'
mismatch. A supply feed-forward in bias_gm lowers the input stage's bias and
lifts the mirror's cascode bias as the supply rises, which halves the rise
of the trimmed gain with the supply. The bias core is a constant-gm cell
whose pair runs at the input device's length (L = 0.15 um), cascoded, so
that its gm follows the devices that set the gain and the passive corner
moves the untrimmed gain by about 1 dB rather than 2.2 dB; its 4-bit ladder
is weighted for even steps of under 0.3 dB of top-step gain.

```
rfin -Cin-Lg-+                         gain[6:0]
             |                            |
        vi_stage --d--> mirror_array --a--> cg_stage --b--> sf_buffer --out-- C1-Lo-C2-Cout -- rfout
        (M1, M2)        (191-unit LV cascode  (M4, M5,   |   (M7, M8)
             |           mirror, 8 branches,   M6, RB)   |
             Ls          8 sinks, residue sink)          |
             |                  ^ sg                     |
            vss             sink_servo <-- b, vrs -------+

                        bias_gm: constant gm, start-up, trim[3:0] --> every bias line
```

| Pin | Direction | Function |
|---|---|---|
| rfin | input | RF input, 50 ohm, AC-coupled on chip |
| rfout | output | RF output, 50 ohm, AC-coupled on chip |
| gain[6:0] | input, static | thermometer code; k ones give 9 - 3(7 - k) dB |
| trim[3:0] | input, static | bias trim, binary; higher codes give more gain; 8 is untrimmed |
| vdd | supply | 1.7 to 1.9 V |
| vss | ground | |

## Results

The mirror array is drawn (layout/mirror_array.tcl) and every row of the
amplifier is run with its extraction: Magic's netlist of the array, with its
single-finger devices joined into instances of the same units and all of its
parasitic capacitance, in place of the schematic. The other cells are
simulated from their xschem schematics with junction areas and estimated
wire loads. All figures below come from one `make check` on a clean clone
with an empty HOME (`.ci/run`, commit 0f857b3, "Records of the high-Vt
vcasp diode: make wires on seven extractions, the reach record and
datasheet plots on the final design, the wire-resistance item as a tool:
row"), in that view, at tt (1.8 V, 27 C) unless a
corner is named. Its fourteen corners are the five of the specification,
seven crossings of its ranges and two points inside them at 1.9 V
(doc/corners.rst). The model's figures come from the Verilog-A model against
the same transistors. The run took 31 minutes on 8 cores, and the datasheet
(doc/datasheet.rst) gives the same figures with their least and greatest
values.

| Row | Limit | Figure | Run |
|---|---|---|---|
| top-step gain after trim | 8.5 to 9.5 dB | 9.12 dB at tt; 8.51 (ff_hot_lv) to 9.35 dB (ss_cold_hv) over twelve corners; missed at ff_hot_lv_rhigh (8.46 dB) and ff_zero_hv (9.501 dB), where the same frozen code's gain falls 0.77 dB and rises 0.33 dB | trim, fourteen corners |
| the same, each of 30 mismatch dies trimmed on its own (a row of this project) | 8.5 to 9.5 dB | 8.35 to 9.66 dB; 60 of 150 dies outside, at ff_hot_lv, ff_hot_lv_rhigh and ff_zero_hv, none at ss_cold_hv and ff_cold_rhigh | trim, 30 samples at five corners |
| gain drift at the frozen code (a row of this project) | -0.3 to +0.3 dB | -0.91 dB (ff_hot_lv) to +0.33 dB (ff_zero_hv); missed at seven corners | trim, fourteen corners |
| gain rises with the trim code (a row of this project) | above 0 dB | 0.118 dB a code at worst (ss_hot_rlow) | trim, fourteen corners |
| largest trim step (a row of this project) | 0.30 dB | 0.22 dB at tt, 0.27 dB worst (ss_cold_hv) | trim, fourteen corners |
| 3 dB step error, untrimmed | 0.4 dB | 0.13 dB at tt, 0.18 dB worst (ff_hot_rhigh) | steps, fourteen corners |
| 3-sigma step error, 30 mismatch samples | 0.7 dB | 0.22 dB | steps, tt mismatch |
| S11, 2.40 to 2.4835 GHz, all codes | -10 dB | -16.3 dB at tt, -12.9 dB worst (ss_hot_rlow) | trim, fourteen corners |
| S22, same conditions | -10 dB | -15.1 dB at tt, -11.6 dB worst (ff_cold) | trim, fourteen corners |
| noise figure, top step | 9 dB | 7.0 dB at tt, 8.8 dB worst (ff_hot_lv_rhigh) | trim, fourteen corners |
| supply current, top code, mid trim | 18 mA | 14.8 mA | supply, tt |
| Rollett K, 0.1 to 10 GHz | above 1 | 242 worst (ff_hot) | trim, fourteen corners |
| delta, 0.1 to 10 GHz | below 1 | 0.965 worst (ff_cold) | trim, fourteen corners |
| bias start-up, trim codes 0, 8, 15 | 40 uA | 140 uA at tt, 95 uA worst (ss_cold) | startup, 1 us and 1 ms ramps |
| start-up current once running (a row of this project) | 0.1 % of the reference | 1.1e-5 % worst (ff_hot_rhigh) | startup, fourteen corners |
| bias restart from a high diode node with the cascodes off (a row of this project) | 40 uA | 167 uA at tt, 114 uA worst (ss_cold) | restart, fourteen corners |
| reference rises with every trim code (a row of this project) | above 0 % | 2.11 % a code at tt, 1.99 % worst (ff_hot_rhigh) | reference, fourteen corners |
| bias loop gain margin (a row of this project) | 3 dB | 10.9 dB at tt, 10.4 dB worst (ss_cold_rlow) | bias_loop, fourteen corners |
| sink servo phase margin, codes 0 and 7 | 45 degrees | 78 degrees at tt, 72 worst (ff_cold_rhigh) | servo, fourteen corners |
| servo offset after a railed start, a supply step and a code change (a row of this project) | 10 mV | 0.09 mV at tt, 6.0 mV worst (ss_hot_rlow) | recovery, fourteen corners |
| headroom margin, trim codes 0, 8, 15 (a row of this project) | 0 V or more | +0.081 V at tt, +0.003 V worst (ff_hot_lv_rhigh) | headroom, fourteen corners |
| mirror diode budget (rows of this project) | 0 V or more | +0.036 V (ss_hot_rlow, code 15), +0.004 V (ff_cold_rhigh, code 0) | headroom |
| gain settled 100 ns after a one-step code change (a row of this project) | 0.1 dB | 0.021 dB at tt, 0.054 dB worst (ss_hot) | tran, fourteen corners |
| function at typical, from power-up | 1.5 dB | 0.84 dB | tran, tt |
| function at every corner | 1.0 dB | 0.64 dB at tt, 0.79 dB worst (ff_hot_rhigh) | tran, fourteen corners |
| model agreement, every gain code at trim codes 0, 4, 8, 12, 15 and the chosen codes | 0.3 dB | 0.083 dB at tt, 0.105 dB worst (ss_hot), model against transistors | model, fourteen corners |
| model's trim code against the transistors' (a row of this project) | 1 code | equal at all fourteen corners | model, fourteen corners |
| S11 spread across codes (stretch) | 0.5 dB | 0.005 dB | sparam, tt |
| output 1 dB compression (stretch) | -15 dBm | -12.6 dBm | p1db, tt |

Three planted circuit faults are caught in that run, each by a row of a
short bench at every corner: the trim switches of sections 1 and 2
exchanged in bias_gm, which makes the reference fall between two trim
codes (reference_rise, and the model's I(t) with it), the sink servo's two
inputs exchanged in the top level, which turns its feedback positive
(servo_recovery), and the start-up's sense device on the core's diode node
instead of its cascode line, which leaves a core with its cascodes off
stuck (bias_restart). Their patches are in tests/faults.

The array alone, in its own configuration (signoff/mirror_array.toml, the
extracted layout driven by the input stage and loaded by the common-gate
stage and the sink servo), passes DRC and LVS, and both of its planted
layout faults are caught (`signoff run signoff/mirror_array.toml`, SIGNOFF
PASS in the same `make check`). Its area is 20,024 um2.

Wire resistance is not in the view that the rows run on. On Magic's
extraction with resistance, joined the same way (`make wires` on commit
7085e05), the step error is 0.24 to 0.30 dB at tt, ss_hot, ss_hot_rlow and
ff_hot_lv, the array's own 0.26 and 0.29 dB, and the headroom margin
+0.003 V at ss_hot_rlow and more at the other three. That extraction is not
repeatable: the same GDS extracted again gives a different netlist, and
on the earlier bias one of four extractions read 0.45 dB at ss_hot; seven
extractions of the final design gave three kinds of netlist, and one of
each kind, run at the corners named in doc/corners.rst, meets both limits.
doc/corners.rst records the spread, and the item stands in signoff/pending
with a tool: reason (cascode_contact_resistance).

![mirror array layout](doc/mirror_array_layout.png)

The reach of the trim is recorded at the fifteen production points (every
process of the kit with low, nominal and high passives at 27 C and 1.8 V,
`make reach`, doc/corners.rst): every point reaches the target, with an
untrimmed spread of 2.03 dB where it was 3.59 dB. The rows still open,
with their figures, and the parts not built yet are listed in
signoff/pending, which CI prints. What keeps the trimmed gain out of the
window at some corners is the frozen code's drift: at ff and 105 C the gain
falls 0.4 to 0.5 dB from 1.9 to 1.7 V in the signal path, and at ff it is
lower at both ends of the temperature range than at 27 C
(doc/failures.md).

## Building and checking

Sign-off is done by `signoff`, a tool that this project needs and does not
carry (read `signoff help`). Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the pending list.

The project also needs ngspice 45, xschem, Python 3 and the sky130A kit under
`$PDK_ROOT`. On a fresh machine two commands do all the set-up and work:

    make typical    # netlists, layout and extraction, then every bench at tt
    make check      # unit tests, then signoff run on both configurations

`.ci/run` installs what the project uses and calls `make check` on a clean
build. `make model` compiles the Verilog-A model with OpenVAF into
build/model/bukas.osdi, and every sign-off run does so first. `make
datasheet` runs the benches that the datasheet plots (the trim bench at the
five corners of the specification, the compression bench at tt and the
model bench at every process of the kit over temperature, from
doc/datasheet.toml) and redraws its PNG files in doc/, installing
matplotlib from PyPI if it is missing; it stays outside CI and takes about
8 minutes on 3 cores. The project also needs Magic and netgen for the layout, and
KLayout's Python module ($PYTHON_EXE) for `make plot`, which redraws
doc/mirror_array_layout.png from the layout. Longer runs stay outside CI
and are recorded in doc/corners.rst: `make crossings` runs the block
benches and the trim at the seven crossings, and `make mismatch` runs the
steps over 300 mismatch samples. `make wires` runs the steps and
headroom benches at tt, ss_hot, ss_hot_rlow and ff_hot_lv, and the array
bench at tt and ss_hot, on the extraction with wire resistance.
`make reach` takes the top-step gain at every trim code and the model's
block terms at trim code 8 at the fifteen production points (every process
with low, nominal and high passives at 27 C and 1.8 V, doc/reach.toml) and
prints the tables of the trim's reach in doc/corners.rst, in about 5
minutes on 2 cores.
`make block-vi_stage` and
`make block-bias_gm` run the block testbenches at one corner
(`CORNER=ss` and so on).

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols |
| layout/ | the Magic script that draws the mirror array, and the plot script |
| spice/ | the hand-written top level and the coil model |
| benches/ | ngspice testbenches, one per row group, and block testbenches |
| bukas/ | the trim procedure, the model bench, the measurements that the benches print and the datasheet's plot script |
| model/ | the Verilog-A model of the amplifier |
| tests/ | unit tests of the measurements, the trim procedure, the model and the datasheet script; tests/faults holds the planted faults, two in the layout and three in the circuits |
| signoff/ | the sign-off configuration, the specification's limits and the open items |
| doc/ | the datasheet with its plots, the design review, the corner and mismatch record, the log of design failures and the layout plot |
