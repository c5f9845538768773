Bukas stepped-gain amplifier
============================

Bukas is a 2.44 GHz amplifier for the receive path of an industrial
wireless sensor chip, delivered as a hard macro for SKY130 (sky130A). Its
gain is set by seven static pins from +9 dB down to -12 dB in eight steps
of 3 dB, and its input and output match do not move with the gain code.
A 4-bit trim of the bias current, set once on the tester at 27 C and
1.8 V, brings the top-step gain of each die to its target.

The steps come from device ratios. An inductively degenerated cascode
stage turns the RF voltage into a current, and a low-voltage cascode PMOS
mirror array of 191 units scales it into eight binary-weighted branches.
A branch that is switched on steers its current into the common-gate
node. A branch that is switched off is not turned off. Its current is
steered into an NMOS sink of the same weight, so the common-gate stage,
the output buffer and the match see the same bias at every code. A
residue sink on the same gate line takes the few percent by which the
common-gate stage's bias exceeds the array's, and a slow servo trims that
line so that the common-gate output sits on its reference. A source
follower drives the output through a pi match.

Block diagram
-------------

::

    rfin -Cin-Lg-+                         gain[6:0]
                 |                            |
            vi_stage --d--> mirror_array --a--> cg_stage --b--> sf_buffer --out-- C1-Lo-C2-Cout -- rfout
            (M1, M2)        (191-unit LV cascode  (M4, M5,   |   (M7, M8)
                 |           mirror, 8 branches,   M6, RB)   |
                 Ls          8 sinks, residue sink)          |
                 |                  ^ sg                     |
                vss             sink_servo <-- b, vrs -------+

                            bias_gm: constant gm, start-up, trim[3:0] --> every bias line

The coils Lg, Ls and Lo are placed outside the drawn core and are modelled
as lumped inductors with a Q of 10 (spice/coil.spice). The capacitors are
the kit's MIM capacitors, and every resistor is the kit's res_high_po.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Pin
     - Direction
     - Function
   * - rfin
     - input
     - RF input, 50 ohm, AC-coupled on chip
   * - rfout
     - output
     - RF output, 50 ohm, AC-coupled on chip
   * - gain[6:0]
     - input, static
     - thermometer code; k pins high give 9 - 3 (7 - k) dB
   * - trim[3:0]
     - input, static
     - binary trim of the reference current; a higher code gives more
       gain, and code 8 is the untrimmed value
   * - vdd
     - supply
     - 1.7 to 1.9 V
   * - vss
     - ground
     -

The gain and trim pins are CMOS levels referred to vdd and vss and must
be held static between code changes. After a change of one step (one gain
pin) the gain settles to within 0.1 dB of its final value in 100 ns; the
transient bench runs the seven one-step changes from code 7 down to code 0.
A change from code 7 (all seven pins high) to code 0 (all low) in one edge
at ss_hot (ss, 1.7 V, 105 C, high-resistance passives) fails this: from
100 ns after the edge on, the gain is not within 0.1 dB of its final
value. Changes of more than one step are not characterised.

.. list-table:: Gain codes
   :header-rows: 1
   :widths: 30 35 35

   * - gain[6:0]
     - Pins high
     - Gain
   * - 1111111
     - 7
     - +9 dB
   * - 0111111
     - 6
     - +6 dB
   * - 0011111
     - 5
     - +3 dB
   * - 0001111
     - 4
     - 0 dB
   * - 0000111
     - 3
     - -3 dB
   * - 0000011
     - 2
     - -6 dB
   * - 0000001
     - 1
     - -9 dB
   * - 0000000
     - 0
     - -12 dB

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - supply vdd
     - 1.7 V
     - 1.8 V
     - 1.9 V
   * - junction temperature
     - -40 C
     - 27 C
     - 105 C
   * - band
     - 2.40 GHz
     - 2.44 GHz
     - 2.4835 GHz
   * - source and load impedance
     -
     - 50 ohm
     -

Electrical characteristics
--------------------------

The table gives the least, typical (tt, 1.8 V, 27 C) and greatest value
of each row of the sign-off over the corners where the row is run, with
the corner of each end. Every corner pairs a process with a supply, a
temperature and a passive corner (doc/corners.rst lists them). The mirror
array is simulated from its extracted layout (Magic, capacitance only) and
the other cells from their schematics with junction areas and estimated
wire loads. The gain figures are taken at the trim code that the
production trim froze at 27 C and 1.8 V.

The figures come from one sign-off run, ``make check`` on a clean clone
(commit 0f857b3, "Records of the high-Vt vcasp diode: make wires on seven
extractions, the reach record and datasheet plots on the final design, the
wire-resistance item as a tool: row"),
and the table was printed from that
run's spec/values.csv by ``python3 -m bukas.datasheet table``. The Figure
column names the bench and the figure that it prints. Rows outside the
specification's own list are the project's rows, and the three trim rows
that miss (gain after trim at ff_hot_lv_rhigh and ff_zero_hv, the mismatch dies and the
drift) are open items.

.. list-table::
   :header-rows: 1
   :widths: 24 15 8 15 6 11 13 8

   * - Characteristic
     - Minimum
     - Typical
     - Maximum
     - Unit
     - Limit
     - Figure
     - Corners
   * - top-step gain after trim
     - 8.46 (ff_hot_lv_rhigh)
     - 9.12
     - 9.50 (ff_zero_hv)
     - dB
     - 8.5 min, 9.5 max
     - trim.gain_after_db
     - 14
   * - 3 dB step error, untrimmed
     - 0.108 (ss_cold_rlow)
     - 0.132
     - 0.178 (ff_hot_rhigh)
     - dB
     - 0.4 max
     - steps.step_error_max_db
     - 14
   * - 3-sigma step error, 30 mismatch samples
     -
     - 0.223
     -
     - dB
     - 0.7 max
     - steps.step_error_max_db
     - tt, 3sigma of 30 samples
   * - S11, 2.40 to 2.4835 GHz, all codes
     - -19.38 (ss_cold)
     - -16.28
     - -12.92 (ss_hot_rlow)
     - dB
     - -10 max
     - trim.s11_max_db
     - 14
   * - S22, 2.40 to 2.4835 GHz, all codes
     - -17.92 (ss_hot)
     - -15.08
     - -11.58 (ff_cold)
     - dB
     - -10 max
     - trim.s22_max_db
     - 14
   * - noise figure, top step
     - 5.76 (ss_cold_rlow)
     - 6.97
     - 8.81 (ff_hot_lv_rhigh)
     - dB
     - 9 max
     - trim.nf_top_db
     - 14
   * - supply current, top code, trim code 8
     -
     - 14.83
     -
     - mA
     - 18 max
     - supply.idd_ma
     - tt
   * - Rollett K, 0.1 to 10 GHz
     - 242 (ff_hot)
     - 340
     - 483 (ss_cold_hv)
     -
     - 1 min
     - trim.k_min
     - 14
   * - \|delta\|, 0.1 to 10 GHz
     - 0.939 (ss_hot)
     - 0.953
     - 0.965 (ff_cold)
     -
     - 1 max
     - trim.delta_max
     - 14
   * - reference current after power-up
     - 94.93 (ss_cold)
     - 140
     - 212 (ff_hot)
     - uA
     - 40 min
     - startup.iref_ua
     - 14
   * - sink servo phase margin
     - 71.96 (ff_cold_rhigh)
     - 77.56
     - 83.61 (ss_hot_rlow)
     - deg
     - 45 min
     - servo.phase_margin_deg
     - 14
   * - gain ladder error from power-up, untrimmed
     -
     - 0.843
     -
     - dB
     - 1.5 max
     - tran.gain_error_max_db
     - tt
   * - step ladder error from power-up
     - 0.516 (ss_cold_rlow)
     - 0.642
     - 0.792 (ff_hot_rhigh)
     - dB
     - 1 max
     - tran.ladder_error_max_db
     - 14
   * - model against transistors, every gain code
     - 0.0555 (ff_cold)
     - 0.083
     - 0.105 (ss_hot)
     - dB
     - 0.3 max
     - model.gain_error_max_db
     - 14
   * - S11 spread across gain codes
     -
     - 0.00533
     -
     - dB
     - 0.5 max
     - sparam.s11_spread_db
     - tt
   * - output 1 dB compression, top step
     -
     - -12.62
     -
     - dBm
     - -15 min
     - p1db.op1db_dbm
     - tt
   * - gain drift at the frozen trim code
     - -0.907 (ff_hot_lv)
     - 0.00
     - 0.334 (ff_zero_hv)
     - dB
     - -0.3 min, 0.3 max
     - trim.gain_drift_db
     - 14
   * - the same, 30 mismatch dies at each of three corners, each trimmed
     - 8.35 (ff_hot_lv sample 19)
     -
     - 9.66 (ff_zero_hv sample 18)
     - dB
     - 8.5 min, 9.5 max
     - trim.gain_after_db
     - 150 samples
   * - smallest gain rise per trim code
     - 0.118 (ss_hot_rlow)
     - 0.199
     - 0.241 (ss_cold_hv)
     - dB
     - 0 min
     - trim.gain_rise_min_db
     - 14
   * - trim step
     - 0.167 (ff_hot_lv)
     - 0.22
     - 0.272 (ss_cold_hv)
     - dB
     - 0.3 max
     - trim.trim_step_max_db
     - 14
   * - mirror headroom margin, trim codes 0, 8, 15
     - 0.00343 (ff_hot_lv_rhigh)
     - 0.0805
     - 0.0805 (tt)
     - V
     - 0 min
     - headroom.headroom_margin_min_v
     - 14
   * - mirror diode budget, hot crossings
     - 0.0359 (ss_hot_rlow)
     -
     - 0.176 (ff_hot_lv)
     - V
     - 0 min
     - headroom.mirror_budget_code15_v
     - 2
   * - mirror diode budget, fast cold crossing
     - 0.00404 (ff_cold_rhigh)
     -
     -
     - V
     - 0 min
     - headroom.mirror_budget_code0_v
     - ff_cold_rhigh
   * - bias loop gain margin
     - 10.39 (ss_cold_rlow)
     - 10.93
     - 12.61 (ff_zero_hv)
     - dB
     - 3 min
     - bias_loop.gain_margin_db
     - 14
   * - start-up current once running
     - 6.97e-07 (ss_cold_rlow)
     - 9.21e-07
     - 1.1e-05 (ff_hot_rhigh)
     - %
     - 0.1 max
     - startup.startup_current_max_pct
     - 14
   * - bias restart
     - 114 (ss_cold)
     - 167
     - 252 (ff_hot)
     - uA
     - 40 min
     - restart.restart_iref_ua
     - 14
   * - gain error 100 ns after a one-step code change
     - 0.0155 (ff_cold)
     - 0.0213
     - 0.0542 (ss_hot)
     - dB
     - 0.1 max
     - tran.settle_error_max_db
     - 14
   * - model's trim code against the transistors'
     - 0.00 (tt)
     - 0.00
     - 0.00 (tt)
     -
     - 1 max
     - model.trim_code_delta
     - 14
   * - smallest reference rise per trim code
     - 1.99 (ff_hot_rhigh)
     - 2.11
     - 2.16 (ss_cold_rlow)
     - %
     - 0 min
     - reference.iref_rise_min_pct
     - 14
   * - servo offset after a railed start
     - 0.085 (tt)
     - 0.085
     - 6.00 (ss_hot_rlow)
     - mV
     - 10 max
     - recovery.offset_end_mv
     - 14

Production trim
---------------

The trim is searched once for each die, at 27 C and 1.8 V, and the code
is then frozen. The procedure is bukas/trim.py:

1. Measure the top-step \|S21\| at 2.44 GHz at each of the 16 trim codes.
2. Check that the gain rises with every code. A measurement that is
   missing or does not rise fails the die.
3. Choose the code whose gain is nearest 9.20 dB, the lower code on a tie.

The frozen code's gain falls by up to 0.9 dB between 27 C, 1.8 V and the
hot corners at 1.7 V and rises by up to 0.3 dB at ff, 0 C, 1.9 V, and 9.20
dB sits near the middle of that span in the 8.5 to 9.5 dB window. At tt
the trim raises the reference current from 140 uA at code 0 through 167 uA
at code 8 to 202 uA at code 15 (``reference``), and no code raises the
top-step gain by more than 0.27 dB at any corner (trim_step). Each code
adds at least 2.11 % of reference at tt and 1.99 % at worst
(ff_hot_rhigh), from the sign-off run named above (reference_rise). Every
process of the kit with low, nominal and high passives reaches the target
at 27 C and 1.8 V (``make reach``, doc/corners.rst).

The same search runs on the behavioural model, and the two codes agree to
within one code at every corner (model_trim_code).

Behavioural model
-----------------

model/bukas.va is a Verilog-A model of the amplifier at 2.44 GHz with the
macro's pins. It writes the gain as the product of three terms taken at
cuts of the amplifier,

    \|S21\|(k, t) = 2 \|Yin(t)\| \|c(k, t)\| \|Zt(t)\|,

where Yin is the current into the array per volt of source EMF, c(k, t)
the array's current ratio at gain code k and Zt the output voltage into
50 ohm per ampere into the common-gate stage. Each term is measured at
trim codes 0, 8 and 15, c at every gain code, and between those codes it
follows a power law of the reference current I(t), with one exponent on
each side of code 8. I(t) itself is read at all 16 codes. The ports are a fitted resistor and capacitor, and the
pins are read against half the supply. The parameters come from the block
benches of the model bench at each corner, so a set of parameters holds
for one corner only. ``make model`` compiles the model with OpenVAF into
build/model/bukas.osdi, and ngspice loads it with ``pre_osdi``.

In the sign-off run named above, the model's gain is within 0.056 dB
(ff_cold) to 0.105 dB (ss_hot) of the transistors' at every gain code at
trim codes 0, 4, 8, 12, 15 and the chosen codes, and within 0.083 dB at
tt, against 0.3 dB (model_agreement). The trim search chooses
the same code on both at all fourteen corners (model_trim_code). At 1.8 V over -40
to 105 C at every process of the kit with nominal passives, the errors
are 0.067 to 0.095 dB (``signoff sim doc/datasheet.toml model``, run by
``make datasheet`` on commit 7085e05). The model bench takes about 30 s a corner on one
core.

Typical performance
-------------------

The curves below are drawn by ``make datasheet``, which runs the benches
that they come from and then bukas/datasheet.py. Each deck of that script
runs on the netlists of the trim bench's run at tt and must reproduce a
figure of that bench to within 0.01 dB. Unless a caption says otherwise,
the view is the mirror array's extraction with the other cells from their
schematics, and the point is tt at 27 C and 1.8 V.

.. figure:: datasheet_gain.png

   \|S21\| of every gain code from 1 to 4 GHz at trim code 8 (decks of
   ``make datasheet`` at tt, mirror array extracted, other cells
   schematic). The top step reads 9.32 dB at 2.44 GHz before
   the trim.

.. figure:: datasheet_match.png

   S11 and S22 of all eight gain codes from 2.0 to 3.0 GHz at trim code 8,
   with the band shaded (decks of ``make datasheet`` at tt, mirror array
   extracted, other cells schematic). The eight curves
   of each panel lie on one another.

.. figure:: datasheet_trim.png

   Top-step \|S21\| at 2.44 GHz against the trim code at the five corners
   of the specification, each at its own temperature and supply, with the
   code frozen at 27 C and 1.8 V circled and the 8.5 to 9.5 dB window
   shaded (``signoff sim signoff/bukas.toml trim`` at tt, ss_cold, ss_hot,
   ff_cold and ff_hot, run by ``make datasheet``, mirror array extracted,
   other cells schematic).

.. figure:: datasheet_temperature.png

   Trimmed top-step \|S21\| against temperature at 1.8 V for each process
   of the kit with nominal passives, from the behavioural model. Each line
   is the model with its terms taken by the block benches at that
   temperature, at the code that the trim search froze on the model at
   27 C. The crosses are the transistors at the code that the same search
   froze on them, the same code at every process (``signoff sim doc/datasheet.toml
   model`` at tt, ss_nominal, ff_nominal, sf_nominal and fs_nominal, run by
   ``make datasheet``). The lines are the model's view. Its terms and the
   crosses come from the mirror array extracted and the other cells
   schematic.

.. figure:: datasheet_noise.png

   Noise figure of the top step at 2.44 GHz against the trim code, from
   .noise (decks of ``make datasheet`` at tt, mirror array extracted,
   other cells schematic). The trimmed code at tt is 7.

.. figure:: datasheet_compression.png

   Output power into 50 ohm against available input power at the top step
   and trim code 8, from a transient tone stepped by 2 dB every 12 ns
   (``signoff sim signoff/bukas.toml p1db`` at tt, run by ``make
   datasheet``, mirror array extracted, other cells schematic).
   The output compresses by 1 dB at -12.6 dBm of output power, about
   -21 dBm of available input power. Past about -16 dBm of
   input the output falls instead of saturating. In the same deck with
   the inner nodes saved, the mean of the common-gate node a rises with
   the drive (0.66 V at -30 dBm, 0.94 V at -10 dBm of input), and node b
   reaches the supply (1.79 V) by -6 dBm, so the common-gate stage
   leaves its operating range. How long the amplifier takes to recover
   after such a blocker has not been run.

.. figure:: mirror_array_layout.png

   Drawn layout of the mirror array and its sinks, common-centroid with
   dummies (layout/mirror_array.tcl, plotted from its GDS by ``make
   plot``).

Open items
----------

The rows that are not yet met are listed, with their best figures, in
signoff/pending, which CI prints. The top-step gain cannot be trimmed
into the window at every corner and die (gain_top_trimmed at the
crossing ff_hot_lv_rhigh and gain_top_trimmed_mismatch), the frozen
code's gain drifts by more than 0.3 dB at some corners (gain_drift), and
on the extraction with wire resistance the headroom of the mirror array
and its diode's budget miss their limits at the slow, hot, low-supply
corner with low-resistance passives (cascode_contact_resistance).
