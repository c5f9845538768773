# Bukas

Bukas is a 2.44 GHz stepped-gain amplifier for the receive path of an
industrial wireless sensor chip, built as a hard macro on SKY130 (sky130A).
Its gain runs from +9 dB down to -12 dB in eight steps of 3 dB, set by the
static thermometer pins gain[6:0], and its input and output match stay put
at every code. A 4-bit production trim, trim[3:0], is set once at 27 C and 1.8 V
(target 9.33 dB, which centres the frozen code's drift in the 8.5 to 9.5 dB
window), and the trim procedure is Python code in this repository. The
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
of the trimmed gain with the supply.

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
with an empty HOME (`.ci/run`, commit "Datasheet plots: the model's trimmed
gain against temperature at every process, and make datasheet"), in that
view, at tt (1.8 V, 27 C) unless a corner is named. Its fourteen corners
are the five of the specification, seven crossings of its ranges and two
points inside them at 1.9 V (doc/corners.rst). The model's figures come
from the Verilog-A model against the same transistors. The run took
26 minutes on 8 cores, and the datasheet (doc/datasheet.rst) gives the
same figures with their least and greatest values.

| Row | Limit | Figure | Run |
|---|---|---|---|
| top-step gain after trim | 8.5 to 9.5 dB | 9.25 dB at tt; 8.56 (ff_hot_rhigh) to 9.35 dB (tt_hv) over thirteen corners; missed at ff_hot_lv_rhigh (8.15 dB), where the trim runs out at code 15 | trim, fourteen corners |
| the same, each of 30 mismatch dies trimmed on its own (a row of this project) | 8.5 to 9.5 dB | 7.98 to 9.47 dB; 9 of 30 dies low at ff_cold_rhigh, where the trim runs out of range, and 2 at ff_hot_lv | trim, 30 samples at three corners |
| gain drift at the frozen code (a row of this project) | -0.3 to +0.3 dB | -0.88 dB (ff_hot_lv) to +0.40 dB (ff_zero_hv); missed at seven corners | trim, fourteen corners |
| gain rises with the trim code (a row of this project) | above 0 dB | 0.064 dB a code at worst (ss_hot_rlow) | trim, fourteen corners |
| 3 dB step error, untrimmed | 0.4 dB | 0.16 dB at tt, 0.24 dB worst (ss_hot) | steps, fourteen corners |
| 3-sigma step error, 30 mismatch samples | 0.7 dB | 0.29 dB | steps, tt mismatch |
| S11, 2.40 to 2.4835 GHz, all codes | -10 dB | -16.3 dB at tt, -12.8 dB worst (ss_hot_rlow) | trim, fourteen corners |
| S22, same conditions | -10 dB | -14.8 dB at tt, -11.5 dB worst (ff_cold) | trim, fourteen corners |
| noise figure, top step | 9 dB | 6.9 dB at tt, 8.9 dB worst (ff_hot_lv_rhigh) | trim, fourteen corners |
| supply current, top code, mid trim | 18 mA | 14.0 mA | supply, tt |
| Rollett K, 0.1 to 10 GHz | above 1 | 283 worst (ff_hot_lv) | trim, fourteen corners |
| delta, 0.1 to 10 GHz | below 1 | 0.965 worst (ff_hot) | trim, fourteen corners |
| bias start-up, trim codes 0, 8, 15 | 40 uA | 129 uA at tt, 86 uA worst (ss_cold) | startup, 1 us and 1 ms ramps |
| start-up current once running (a row of this project) | 0.1 % of the reference | 3.3e-6 % worst (ff_hot_rhigh) | startup, fourteen corners |
| reference rises with every trim code (a row of this project) | above 0 % | 2.28 % a code at tt, 2.11 % worst (ff_cold_rhigh) | reference, fourteen corners |
| bias loop gain margin (a row of this project) | 3 dB | 6.0 dB at tt, 5.0 dB worst (ss_hot_rlow) | bias_loop, fourteen corners |
| sink servo phase margin, codes 0 and 7 | 45 degrees | 78 degrees at tt, 72 worst (ff_cold_rhigh) | servo, fourteen corners |
| servo offset after a railed start, a supply step and a code change (a row of this project) | 10 mV | 2.0 mV at tt, 5.3 mV worst (ss_hot_rlow) | recovery, fourteen corners |
| headroom margin, trim codes 0, 8, 15 (a row of this project) | 0 V or more | +0.068 V at tt, +0.004 V worst (ss_hot_rlow) | headroom, fourteen corners |
| mirror diode budget (rows of this project) | 0 V or more | +0.009 V (ss_hot_rlow, code 15), +0.015 V (ff_cold_rhigh, code 0) | headroom |
| gain settled 100 ns after a code change (a row of this project) | 0.1 dB | 0.020 dB at tt, 0.052 dB worst (ff_hot_lv) | tran, fourteen corners |
| function at typical, from power-up | 1.5 dB | 0.36 dB | tran, tt |
| function at every corner | 1.0 dB | 0.71 dB at tt, 0.92 dB worst (ff_hot_rhigh) | tran, fourteen corners |
| model agreement, every gain code at trim codes 0, 4, 8, 12, 15 and the chosen codes | 0.3 dB | 0.099 dB at tt, 0.133 dB worst (ss_hot_rlow), model against transistors | model, fourteen corners |
| model's trim code against the transistors' (a row of this project) | 1 code | equal at twelve corners, one code apart at tt and tt_hv | model, fourteen corners |
| S11 spread across codes (stretch) | 0.5 dB | 0.006 dB | sparam, tt |
| output 1 dB compression (stretch) | -15 dBm | -14.2 dBm | p1db, tt |

Two planted circuit faults are caught in that run, each by a row of a
short bench at every corner: the trim switches of sections 1 and 2
exchanged in bias_gm, which makes the reference fall between two trim
codes (reference_rise, and the model's I(t) with it), and the sink servo's
two inputs exchanged in the top level, which turns its feedback positive
(servo_recovery). Their patches are in tests/faults.

The array alone, in its own configuration (signoff/mirror_array.toml, the
extracted layout driven by the input stage and loaded by the common-gate
stage and the sink servo), passes DRC and LVS, and both of its planted
layout faults are caught (`signoff run signoff/mirror_array.toml`, SIGNOFF
PASS in the same `make check`). Its step error is 0.15 dB at tt and 0.23 dB
at worst (ss_hot) against 0.4 dB on the capacitance-only extraction, and
its area is 19,052 um2.

Wire resistance is not yet in the view that the rows run on. Magic's
extraction with resistance, joined the same way, gives a step error of
0.27 dB at tt and 0.32 dB at worst (ss_hot), within the limit, but a
headroom margin of -0.031 V and a mirror budget of -0.018 V at ss_hot_rlow
(`make wires`), so those rows miss on it there. The miss is listed in
signoff/pending and described in doc/failures.md.

![mirror array layout](doc/mirror_array_layout.png)

The rows still open, with their figures, and the parts not built yet are
listed in signoff/pending, which CI prints. A supply feed-forward in the
bias (bias_gm) trims the input stage's current and the mirror's cascode
bias as the supply moves, so the frozen code's gain now moves 1.0 to
2.4 dB/V with the supply, down from 3.0 to 4.3 dB/V (probe decks at tt, ss
and ff, 27 C, mirror_array extracted). It still falls at the cold end and,
at ff, at the hot end, so the drift row stays open, and the drift spreads
with mismatch, which moves some trimmed dies out of the window.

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
| tests/ | unit tests of the measurements, the trim procedure, the model and the datasheet script; tests/faults holds the planted faults, two in the layout and two in the circuits |
| signoff/ | the sign-off configuration, the specification's limits and the open items |
| doc/ | the datasheet with its plots, the design review, the corner and mismatch record, the log of design failures and the layout plot |
