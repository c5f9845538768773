# Bukas

Bukas is a 2.44 GHz stepped-gain amplifier for the receive path of an
industrial wireless sensor chip, built as a hard macro on SKY130 (sky130A).
Its gain runs from +9 dB down to -12 dB in eight steps of 3 dB, set by the
static thermometer pins gain[6:0], and its input and output match stay put
at every code. A 4-bit production trim, trim[3:0], centres the top step on
+9 dB, and the trim procedure is Python code in this repository.

The steps come from device ratios. The input stage turns the RF voltage into
a current, a low-voltage cascode PMOS mirror array scales it in 3 dB steps,
and each mirror branch has an NMOS sink that takes its DC current when the
branch is steered to node a, so the common-gate node keeps its bias at every
code. M4 is copied from the same leg as M6, and the few percent by which M6
exceeds M4 is taken by an always-on residue sink on the same gate line. A
slow servo (sink_servo) trims that line so that node b sits on its
reference, and a code change needs no servo action beyond the sinks'
mismatch.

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

All figures below are from the schematic view (the leaf cells netlisted from
xschem with junction areas and estimated wire loads), run by
`signoff run signoff/bukas.toml` at tt (1.8 V, 27 C) unless a corner is
named. Nothing has been drawn or extracted yet, and there is no model.

| Row | Limit | Figure | Run |
|---|---|---|---|
| top-step gain after trim | 8.5 to 9.5 dB | 8.95 dB at code 6 (9.21 dB untrimmed) at tt; missed at ss_hot (7.96), ff_cold (9.79), ff_hot (7.64) | trim, all five corners |
| gain drift at the frozen code (a row of this project) | -0.3 to +0.3 dB | -1.39 dB worst (ff_hot), +0.76 dB at ff_cold | trim, all five corners |
| 3 dB step error, untrimmed | 0.4 dB | 0.040 dB at tt, 0.116 dB worst (ss_hot) | steps, all five corners |
| 3-sigma step error, 30 mismatch samples | 0.7 dB | 0.092 dB | steps, tt mismatch |
| S11, 2.40 to 2.4835 GHz, all codes | -10 dB | -17.1 dB at tt, -14.1 dB worst (ff_cold) | trim, all five corners |
| S22, same conditions | -10 dB | -20.6 dB at tt, -15.0 dB worst (ff_cold) | trim, all five corners |
| noise figure, top step | 9 dB | 5.91 dB at tt, 7.19 dB worst (ff_hot) | trim, all five corners |
| supply current, top code, mid trim | 18 mA | 14.6 mA | supply, tt |
| Rollett K, 0.1 to 10 GHz | above 1 | 291 worst (ff_cold) | trim, all five corners |
| delta, 0.1 to 10 GHz | below 1 | 0.957 worst (ff_cold) | trim, all five corners |
| bias start-up, trim codes 0, 8, 15 | 40 uA | 134 uA at tt, 89 uA worst (ss_cold) | startup, 1 us and 1 ms ramps |
| sink servo phase margin, codes 0 and 7 | 45 degrees | 71 degrees at tt, 63 worst (ss_cold) | servo, all five corners |
| function at typical, from power-up | 1.5 dB | 0.26 dB | tran, tt |
| function at every corner | 1.0 dB | 0.89 dB worst (ff_hot) | tran, all five corners |
| model agreement | 0.3 dB | no model yet | none |
| S11 spread across codes (stretch) | 0.5 dB | 0.002 dB | sparam, tt |
| output 1 dB compression (stretch) | -15 dBm | -13.6 dBm | p1db, tt |

The rows still open, with their figures, and the parts not built yet are
listed in signoff/pending, which CI prints. At a fixed trim code the top-step
gain falls from -40 C to 105 C by 0.8 dB at the slow corners and by 2.1 dB at
the fast ones, so a code frozen at 27 C and 1.8 V does not yet hold 9 dB at
ss_hot, ff_cold and ff_hot.

## Building and checking

Sign-off is done by `signoff`, a tool that this project needs and does not
carry (read `signoff help`). Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the pending list.

The project also needs ngspice 45, xschem, Python 3 and the sky130A kit under
`$PDK_ROOT`. On a fresh machine two commands do all the set-up and work:

    make typical    # netlists from xschem, then every bench at tt with its figures
    make check      # unit tests, then signoff run on the whole configuration

`.ci/run` installs what the project uses and calls `make check` on a clean
build. `make block-vi_stage` and `make block-bias_gm` run the block
testbenches at one corner (`CORNER=ss` and so on).

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols |
| spice/ | the hand-written top level and the coil model |
| benches/ | ngspice testbenches, one per row group, and block testbenches |
| bukas/ | the trim procedure and the measurements that the benches print |
| tests/ | unit tests of the measurements and the trim procedure |
| signoff/ | the sign-off configuration, the specification's limits and the open items |
| doc/ | the design review and the log of design failures |
