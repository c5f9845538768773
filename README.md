# Bukas

Bukas is a 2.44 GHz stepped-gain amplifier for the receive path of an
industrial wireless sensor chip, built as a hard macro on SKY130 (sky130A).
Its gain runs from +9 dB down to -12 dB in eight steps of 3 dB, set by the
static thermometer pins gain[6:0], and its input and output match stay put
at every code. A 4-bit production trim, trim[3:0], is set once at 27 C and 1.8 V
(target 9.33 dB, which centres the frozen code's drift in the 8.5 to 9.5 dB
window), and the trim procedure is Python code in this repository.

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
2,162 single-finger devices joined into 72 instances of the same units and
all of its parasitic capacitance, in place of the schematic. The other
cells are simulated from their xschem schematics with junction areas and
estimated wire loads. All figures below come from one
`signoff run signoff/bukas.toml` in that view, at tt (1.8 V, 27 C) unless a
corner is named. The eleven corners are the five of the specification and
six crossings of its ranges (doc/corners.rst). There is no model yet.

| Row | Limit | Figure | Run |
|---|---|---|---|
| top-step gain after trim | 8.5 to 9.5 dB | 8.98 dB at tt; missed at ss_cold (8.33), ff_hot_lv (8.31) and ss_cold_rlow (8.25) | trim, eleven corners |
| gain drift at the frozen code (a row of this project) | -0.3 to +0.3 dB | -0.98 dB worst (ff_hot_lv); missed at the five 1.7 V corners | trim, eleven corners |
| gain rises with the trim code (a row of this project) | above 0 dB | 0.068 dB a code at worst (ss_hot_rlow) | trim, eleven corners |
| 3 dB step error, untrimmed | 0.4 dB | 0.29 dB at tt; missed at ss_hot (0.44) | steps, eleven corners |
| 3-sigma step error, 30 mismatch samples | 0.7 dB | 0.44 dB | steps, tt mismatch |
| S11, 2.40 to 2.4835 GHz, all codes | -10 dB | -16.4 dB at tt, -13.0 dB worst (ss_hot_rlow) | trim, eleven corners |
| S22, same conditions | -10 dB | -15.4 dB at tt, -11.9 dB worst (ff_cold) | trim, eleven corners |
| noise figure, top step | 9 dB | 7.0 dB at tt, 8.7 dB worst (ff_hot_rhigh) | trim, eleven corners |
| supply current, top code, mid trim | 18 mA | 14.4 mA | supply, tt |
| Rollett K, 0.1 to 10 GHz | above 1 | 257 worst (ff_hot_lv) | trim, eleven corners |
| delta, 0.1 to 10 GHz | below 1 | 0.965 worst (ff_hot) | trim, eleven corners |
| bias start-up, trim codes 0, 8, 15 | 40 uA | 129 uA at tt, 86 uA worst (ss_cold) | startup, 1 us and 1 ms ramps |
| sink servo phase margin, codes 0 and 7 | 45 degrees | 78 degrees at tt, 71 worst (ff_cold_rhigh) | servo, eleven corners |
| headroom margin, trim codes 0, 8, 15 (a row of this project) | 0 V or more | +0.002 V worst (ff_hot) | headroom, eleven corners |
| gain settled 100 ns after a code change (a row of this project) | 0.1 dB | 0.018 dB at tt, 0.055 dB worst (ff_hot) | tran, eleven corners |
| function at typical, from power-up | 1.5 dB | 0.74 dB | tran, tt |
| function at every corner | 1.0 dB | 0.88 dB at tt; missed at ff_hot_rhigh (1.12) | tran, eleven corners |
| model agreement | 0.3 dB | no model yet | none |
| S11 spread across codes (stretch) | 0.5 dB | 0.006 dB | sparam, tt |
| output 1 dB compression (stretch) | -15 dBm | -13.9 dBm | p1db, tt |

The array alone, in its own configuration (signoff/mirror_array.toml, the
extracted layout driven by the input stage and loaded by the common-gate
stage and the sink servo), passes DRC and LVS and gives a step error of
0.29 dB at tt and 0.43 dB at ss_hot against 0.4 dB. Its area is 17,850 um2.

![mirror array layout](doc/mirror_array_layout.png)

The rows still open, with their figures, and the parts not built yet are
listed in signoff/pending, which CI prints. With the supply feed-forward the
frozen-code gain still moves 1.0 to 2.4 dB/V with the supply, down from 3.0
to 4.3 dB/V, and it falls at the cold end and, at ff, at the hot end, so the
drift row stays open (probe decks at tt, ss and ff, mirror_array extracted,
on the change that added the feed-forward). The drawn
array's wiring on the cascode nodes costs the small branches more than the
large ones, which sets the step error at the slow corners.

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
build. The project also needs Magic and netgen for the layout, and
KLayout's Python module ($PYTHON_EXE) for `make plot`, which redraws
doc/mirror_array_layout.png from the layout. Longer runs stay outside CI
and are recorded in doc/corners.rst: `make crossings` runs the block
benches and the trim at the six crossings, and `make mismatch` runs the
steps over 300 mismatch samples. `make block-vi_stage` and
`make block-bias_gm` run the block testbenches at one corner
(`CORNER=ss` and so on).

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols |
| layout/ | the Magic script that draws the mirror array, and the plot script |
| spice/ | the hand-written top level and the coil model |
| benches/ | ngspice testbenches, one per row group, and block testbenches |
| bukas/ | the trim procedure and the measurements that the benches print |
| tests/ | unit tests of the measurements and the trim procedure; tests/faults holds the planted layout faults |
| signoff/ | the sign-off configuration, the specification's limits and the open items |
| doc/ | the design review, the corner and mismatch record, the log of design failures and the layout plot |
