Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw
only the specification and the plan. Each finding below was worked as a
concrete failing case. The table gives the fix that the design carries and
the testbench or run that covers it. Findings from a second reading of the
plan follow in their own table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - One PMOS unit into one NMOS diode biased all 191 sink units open
       loop. The sink error is common to every selected sink, so 0.3 to
       0.6 mA of residue came out of M5 at the top code and M5's current,
       gm and the division at node a moved with the code.
     - serious
     - A slow servo compares node b with vrb and drives the shared sink
       gate line, with its unity-gain frequency under 1 MHz at every code.
     - ``steps`` prints V(b) - vrb and I(M5) at every code;
       step_error_3sigma over 30 samples; ``servo`` at codes 0 and 7 at
       every corner.
   * - DR2
     - With the steering switch gates at vss, branch and diode drains sat
       at different voltages, and DIBL moved the copy ratio from -5 dB to
       +1.3 dB across the corners.
     - fatal
     - Low-voltage cascode mirror. An on switch has its gate at vcasp, and
       the diode leg holds an always-on copy of the switch with the mirror
       gate taken from its drain.
     - ``steps`` prints the top-code copy ratio at every corner;
       gain_top_trimmed at every corner.
   * - DR3
     - The gain chain left out the coil losses, the switch-node and node b
       poles, the loss of Lo and the follower's body effect, and came to
       6.8 to 7.6 dB at typical.
     - serious
     - Ls 0.7 nH, Lg at most 6 nH, RB about 130 ohm, every loss budgeted,
       and the follower a low-threshold NMOS with its body on its source.
     - ``trim`` prints the gain before trim at every corner; ``sparam``.
   * - DR4
     - gm follows 1/R while the ladder is linear in R, and RB in another
       material than the bias resistor moved the untrimmed gain by -1.8
       to +2.0 dB.
     - serious
     - RB is res_high_po like the bias resistor, so their spread cancels
       to R to the power -0.2, and the ladder spans -20 to +27 percent of
       gm.
     - ``trim`` at all five corners prints the gain before and after trim
       and the code.
   * - DR5
     - At 100 uA for code 8 the reference fell to 30 to 36 uA at code 0
       at ss_cold, under the 40 uA of bias_startup, on a working cell.
     - serious
     - The reference is 160 uA at code 8.
     - ``startup`` at every corner, trim codes 0, 8 and 15, 1 us and 1 ms
       ramps.
   * - DR6
     - A source resistor with temp= gives the noise of 317 K in ngspice 45,
       so a 9.34 dB noise figure read 9.00 dB.
     - serious
     - Noiseless source and load (noisy=0), F = 1 + inoise^2 / (4 k 290 Rs).
     - The matched 6.02 dB pad reads 6.13 dB at 27 C and 6.91 dB at 105 C
       through the trim procedure's own noise code (unit tests), and the
       noise-factor arithmetic has its own known answers.
   * - DR7
     - At -15 dBm output M5 swung about 1 mA peak on a 1 mA bias.
     - minor
     - The common-gate stage runs at 2.5 mA.
     - ``p1db`` at typical.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - A trim search repeated at each corner picks a new code at each
       temperature, so a part trimmed once in production can drift out of
       8.5 to 9.5 dB with every row still met.
     - serious
     - The trim procedure searches once at 27 C and 1.8 V on the corner's
       own process and mismatch sample, freezes the code, and measures
       every trimmed figure at the corner's temperature and supply with
       that code. It prints the drift.
     - ``trim`` prints trim_code, production_gain_after_db,
       gain_after_db and gain_drift_db at every corner.
   * - SR2
     - No bench runs the amplifier with the extracted mirror array, so a
       layout coupling into node a would leave every schematic row met.
     - serious
     - A configuration of kind analog for mirror_array, in which steps,
       trim and supply run the whole amplifier with the extracted array,
       holding all seven figures of the specification and the mismatch run.
     - Not built yet: the array has no layout. Listed as open under
       extracted_array_configuration.
   * - SR3
     - A model with no trim input returns the same gain at all 16 codes,
       so the model cannot hold the trim search.
     - serious
     - The model takes trim[3:0], with block parameters taken at several
       trim codes, and the trim procedure runs on it at every corner and
       is compared with the code and gain that the transistors give.
     - Not built yet: there is no model. Listed as open under
       verilog_a_model and model_trim_search.

Changes after the plan
----------------------

Bringing the amplifier up at the typical corner changed the plan in the
places below. Each change is given with the case that led to it and the
risk that it brings; the design failures log tells each failure in full.
The corners have been run once on these changes, and the cases of the
first review have not yet been worked through again at the worst corner.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Change and the case it answers
     - Severity
     - Risk that it brings
     - Covered by
   * - CH1
     - RB is 83 ohm, not about 130 ohm. At 130 ohm the chain gave 12.3 dB
       at tt, 3.3 dB over the top step.
     - serious
     - Node b has less swing for the same output, so op1db moves. The
       noise of RB referred to the input rises.
     - ``steps`` and ``trim`` (gain before trim), ``p1db``, ``trim``
       (noise figure).
   * - CH2
     - The servo takes its reference from vrs, a twin of the vrb divider
       that carries no load. The residue through RB had pulled vrb, and
       with it node b, up to 1.65 V.
     - serious
     - The two dividers mismatch, so node b sits a few millivolts off the
       vrb line; the servo still holds it to vrs.
     - ``steps`` prints V(b) - vrb at every code and its spread over 30
       mismatch samples.
   * - CH3
     - Every sink gate stays on the servo line and each sink is switched
       in its source. Gate-switched sinks coupled into node a through Cgd
       and compressed the top steps by 0.26 dB.
     - serious
     - The source switches add their on-resistance under each sink, which
       the servo absorbs.
     - ``steps`` (step_error, step_error_3sigma), ``servo`` at codes 0
       and 7.
   * - CH4
     - The trim ladder spans -15 to +18 percent of the reference gm, not
       -20 to +27 percent. Above about +20 percent the top-step gain fell
       as the code rose at ff, because M6 and the mirror units leave
       saturation, and the trim procedure rightly refused the curve.
     - serious
     - A die whose untrimmed gain lies more than about 0.9 dB from 9 dB
       cannot be trimmed to it.
     - ``trim`` at every corner prints the code and the gain before and
       after trim.
   * - CH5
     - The servo OTA runs at 3 uA with 110 kohm in each source of its
       pair, so that the sinks reach their level within 20 us of power-up
       while the unity-gain frequency stays under 1 MHz.
     - minor
     - The source resistors add offset through their mismatch.
     - ``servo`` at codes 0 and 7; ``tran`` from power-up.

Review of the first build
-------------------------

The first build met every row at tt on the schematic. It was then run at
its five corners and at crossings of the specification's ranges, and its
netlists and benches were read (RB1 to RB6). The plan's revision for those
findings was read by one more reviewer, who saw only the specification and
the revised plan and worked its cases by hand (RV1 to RV5).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RB1
     - At 1.7 V and 105 C with slow transistors and low-resistance passives
       the top-step gain was 7.04 dB at trim codes 0 and 4, 4.93 dB at 12
       and 2.89 dB at 15, and the supply current 24.8 mA at code 15. The
       mirror diode needed 1.2 V of Vsg, node d sat at 0.50 V and M2 kept
       0.12 V of Vds.
     - fatal
     - Headroom budgeted at the worst crossings, at the trim code that
       draws the most current there.
     - ``make crossings`` at trim codes 0, 8 and 15; ``headroom`` and its
       row at every corner; ss_hot_rlow kept as a corner.
   * - RB2
     - With the code frozen at 27 C and 1.8 V, gain_top_trimmed read
       7.96 dB at ss_hot, 9.79 dB at ff_cold and 7.64 dB at ff_hot, and the
       gain drifted by -1.05, +0.76 and -1.39 dB.
     - serious
     - The copy loss at ff_hot removed, and the remaining slope cancelled
       by design.
     - ``trim`` at every corner, rows gain_top_trimmed and gain_drift.
   * - RB3
     - RB was res_high_po of W 9 um and L 1 um, about 45 ohm of body and
       38 ohm of contact head. The head has no temperature coefficient and
       no corner spread in the kit's model, so only half of RB tracked the
       bias resistor.
     - serious
     - RB drawn from the bias resistor's own unit, body-dominated.
     - ``trim`` at the resistor-skewed crossings, with the gain before
       trim printed at each.
   * - RB4
     - M6 minus M4 was 0.05 mA at tt and 0.43 mA at ff_hot. The sink line
       moved 0.16 V between codes 7 and 0, code 0 read 0.78 dB low after
       the 300 ns dwell, and the function row stood at 0.896 dB against
       1.0 dB.
     - serious
     - M4 copied from M6's leg, with a designed residue taken by one
       always-on residue sink.
     - ``tran`` at every corner with the gain error 100 ns after each edge
       as a row; ``servo`` at codes 0 and 7.
   * - RB5
     - ``steps`` read devices inside mirror_array by name, which the
       extraction renumbers.
     - serious
     - ``steps`` reads I(M5), V(b) minus vrs and the signal currents at
       the array's ports, from the devices on either side of it.
     - ``steps`` on the extracted array in CI.
   * - RB6
     - Every schematic was a grid of devices with a label on each pin, so
       a signal path could be followed only by matching names.
     - minor
     - Signal paths drawn with wires; labels kept for bias lines, the gain
       bus and the supplies.
     - Reading the redrawn schematics.
   * - RV1
     - A one-unit replica biasing the switched sinks would carry its own
       mismatch into every selected sink, about 0.45 mA at code 7 against
       a residue of 0.05 mA. In about half the samples the residue sink
       would cut off and the servo rail.
     - serious
     - No replica. The residue is designed at 3 to 5 percent of the
       mirror's current and taken by an always-on sink on the servo's own
       line.
     - ``steps`` over 30 and 300 mismatch samples, V(b) minus vrs at every
       code; ``tran`` at every corner.
   * - RV2
     - A PTAT share of the reference lowers the gm coefficient and has the
       wrong sign (-0.55 dB at 105 C at a 0.3 share), and RB wholly in
       res_generic_po adds about +376 ppm/K of gain, which leaves about
       -0.16 dB at 105 C.
     - serious
     - Neither is used alone. The revision names a reference gm that
       follows the signal devices and a resistor-ratio coefficient.
     - ``trim`` at every corner and crossing at trim codes 0, 8 and 15.
   * - RV3
     - At fast transistors, 105 C, 1.7 V, low-resistance passives and trim
       code 15, \|Vtp\| is lowest and the current highest, so the diode
       leg's unit and cascode cannot both keep 50 mV.
     - serious
     - That crossing and the condition that \|Vtp\| exceed the cascode's
       overdrive by 0.1 V are in the headroom budget; the steering
       cascodes widen with the units.
     - ``headroom`` at ff_hot_lv, kept as a corner.
   * - RV4
     - Widening the mirror units by 25 to 33 percent at L 0.15 um moves
       the mirror pole from about 5 to 3.5 GHz and costs 0.6 to 1.0 dB.
     - serious
     - Units and cascodes widen together at the constant-gm law, and RB
       recovers the loss.
     - ``trim`` at every corner prints the gain before trim and the code.
   * - RV5
     - Four trim switches each a tenth of their section made 5.9 percent
       of the bias resistor at code 15, with an on-resistance rising 3000
       to 4000 ppm/K, so code 15 would drift 0.14 dB more than code 0 at
       105 C.
     - minor
     - Each switch under 2 percent of its section at slow, 105 C and
       1.7 V.
     - ``trim`` prints the drift at trim codes 0 and 15 at every corner.

Recorded runs of the first build
--------------------------------

The runs that covered the serious findings of the first review, from one
``signoff run`` of the schematic view at the five corners, before the
revision for the corners and the layout. Figures are rounded.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - Result
   * - ``steps`` at tt
     - V(b) - vrb is 0.19 to 0.20 mV at every code, I(M5) is 2.264 mA at
       every code within 1 uA, the top-code copy ratio is 1.015, and the
       worst step is 0.040 dB from 3 dB. Over 30 mismatch samples V(b) - vrb
       stays within -0.85 to +1.09 mV.
   * - ``steps`` at ss_cold and ff_hot
     - worst step 0.074 dB and 0.096 dB; top step 8.76 dB and 7.43 dB
       untrimmed.
   * - ``trim`` at tt
     - 9.21 dB before trim at code 8; code 6 gives 8.95 dB.
   * - ``startup`` at tt
     - 134, 163 and 202 uA at trim codes 0, 8 and 15, the same to 0.01 uA
       after the 1 us and the 1 ms ramps; 89 uA at code 0 at ss_cold.
   * - ``servo`` at tt
     - phase margin 89 degrees at code 0 (unity gain 0.10 MHz) and 71
       degrees at code 7 (0.94 MHz).
   * - matched 6 dB pad
     - the trim procedure's noise code reads the pad at 6.13 dB at 27 C
       and 6.91 dB at 105 C, the noise figure of a 290 K reference taken
       at the run temperature (unit tests).

Changes after the revision
--------------------------

The revision for the corners and the layout was built, and the build
departed from it in the places below. The changes were then read by one
more reviewer, who saw only the specification, the plan and these changes
and worked the cases by hand (RC1 to RC5 below). CH15 has not been
reviewed yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Change and the case it answers
     - Severity
     - Risk that it brings
     - Covered by
   * - CH6
     - Branches 1 and 2 of the drawn array share one band at the centre and
       are not mirrored, the diode is split on either side of them and
       branch 0 is mirrored beside the diode. Spread across the array, a
       small branch's cascode node carried two to three times the wiring
       of branch 7 per unit, and the first steps came out short.
     - serious
     - The small branches' centroids sit off the array's centre.
     - ``array`` at every corner; ``steps`` and the 30-sample mismatch
       row on the extracted array.
   * - CH7
     - A start-up boost in sink_servo pulls the sink line up while the
       OTA's pair is starved after power-up. Without it the line took 27
       to 40 us to come up.
     - minor
     - A boost that fires in operation would latch the loop.
     - ``tran`` and ``supply`` from power-up at every corner; ``servo``.
   * - CH8
     - vcg is set by a share of the supply plus a copy of the reference,
       so node a stays within 0.55 to 0.75 V.
     - minor
     - vcg follows the supply.
     - ``headroom`` at every corner, node a's window.
   * - CH9
     - RB is eight units of the bias resistor's unit (100 ohm), sized on
       the extracted array to recover the 1.6 dB that the drawn array's
       wiring takes from the top step.
     - serious
     - Node b's pole and the output swing move with RB.
     - ``trim`` (gain before trim), ``p1db``.
   * - CH10
     - Every row of the amplifier runs on Magic's extraction of the array
       with its parallel unit devices joined into one instance each (m
       and mult set to the count, every capacitor kept). At tt the joined
       and the unjoined netlist give the same top-step gain and step
       errors to the printed digits, and the joined one runs about 16
       times faster.
     - minor
     - Figures not compared between the two netlists may differ.
     - ``steps`` at tt on both netlists (recorded below).
   * - CH11
     - Every finger of the array's cascode rows has diffusion contacts
       over a fifth of its width, at the middle, with x leaving upwards and
       a downwards, because full-length contacts faced each other across
       the gate with 0.2 fF and a branch steered to vss leaked into node a.
     - serious
     - The diffusion between a contact and the finger's ends, roughly
       0.1 kohm, is not in Magic's extraction.
     - ``steps``, ``array`` and ``tran`` at every corner, 300 mismatch
       samples at tt.
   * - CH12
     - The production trim targets 9.33 dB at 27 C and 1.8 V instead of
       9.0 dB, which centres the frozen code's drift (-0.77 to +0.11 dB at
       the chosen code over the eleven corners) in the 8.5 to 9.5 dB
       window.
     - serious
     - The target was chosen from the trim runs at the eleven corners,
       and the margin at ff_hot_lv is 0.04 dB.
     - ``trim`` at every corner, row gain_top_trimmed; tests of the trim
       procedure.
   * - CH13
     - The bias core's gate line is brought out of bias_gm as pbo (the
       diode side) and pb (M2 and the distribution mirrors), joined at the
       top level like sgo and sgi, so that a testbench can break the loop.
     - minor
     - The product is unchanged; a device added on the diode node must
       sit on pbo.
     - ``bias_loop`` at every corner, trim codes 0 and 15.
   * - CH14
     - The supply testbench runs for 50 us instead of 20 us, because the
       sink line comes up on the start-up boost in 18 us at ff_hot_lv.
     - minor
     - A shorter power-up would need a stronger boost, which review case
       CH7 warns could act in operation.
     - ``supply`` at every corner (recorded below).
   * - CH15
     - A supply feed-forward in bias_gm. A PMOS pair (MFA and MFA2 against
       MFB, L 1 um, bodies on their common source) on a 30 uA copy of the
       reference compares 0.42 of the supply (RFA1, RFA2) with vbn8. MFA
       feeds the vbn1 copy beside MCvbn1, so vbn1 and M1's current fall as
       the supply rises. MFA2's share is mirrored by MFN and MFM out of the
       vcasp diode, so vcasp rises with the supply and the mirror's diode
       keeps the margins of its unit and its cascode. The MFA side carries
       two thirds of the tail, which caps what it can add at low supply and
       slow devices. MCvbn1 and MCvcasp are narrower by the currents that
       the pair adds. The case: with the code frozen at 27 C and 1.8 V the
       top-step gain rose about 3 dB/V, and gain_top_trimmed read 9.58 dB
       at tt_hv and 9.82 dB at ff_zero_hv.
     - serious
     - The pair compares the supply with a diode voltage, so a process or
       trim shift of vbn8 acts like a change of supply. At ff with
       high-resistance passives the gain at 27 C and 1.8 V falls about
       0.37 dB and the trim stops at code 15. M1 runs at less current at
       fast transistors and 1.9 V, where the noise figure rises. Supply
       ripple reaches vbn1 through the pair, filtered by Cvbn1. The new
       devices add their mismatch to vbn1 and vcasp.
     - ``trim`` and ``headroom`` at every corner, with MFT, MFA, MFA2, MFB
       and MFM in the headroom list; ``steps``, ``startup``, ``bias_loop``
       and ``tran`` at every corner; ``supply`` and ``servo`` (recorded below).
       Not yet run over mismatch samples.

Review of the changes after the revision
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - RC1
     - By hand, M6 at 375/0.5 um leaves saturation at 1.7 V, 105 C, slow
       transistors, low-resistance passives and trim code 15 (overdrive
       about 0.47 V against 0.42 V of Vsd), and the gain stops rising
       with the code.
     - serious
     - None needed on the runs: at ss_hot_rlow the headroom row reads
       +0.004 V with M6 included and the gain rises by 0.068 dB a code at
       worst. The margin is thin.
     - ``headroom`` and ``trim`` (gain_rise) at ss_hot_rlow, kept as a
       corner.
   * - RC2
     - The bias core at L 2 um holds a long device's gm constant, not the
       short signal devices', so the revision's means of cancelling the
       temperature slope is gone, and about -0.82 dB of slope remains.
     - serious
     - Open after three attempts. The third measured the supply and
       temperature terms apart: an ideal bias would still leave -0.67 dB
       at ss_cold and -0.86 dB at ff_hot_lv, and at ff the gain falls at
       both ends of the temperature range. The row needs a regulated
       signal rail and a curvature-corrected gain law.
     - ``trim`` at every corner and crossing; row gain_drift (listed as
       open, out of reach).
   * - RC3
     - Trim switches at 2 percent of their sections add about 3 pF at the
       core's resistor node at code 15, and the core's positive-feedback
       loop could ring. The start-up bench samples the current only at 1
       us and 1 ms.
     - serious
     - A loop-gain testbench breaks the core at its gate line. The DC
       loop gain is 0.41 to 0.56, largest at the lowest frequency at every
       corner and both codes, so the switches' capacitance causes no
       peaking. Code 15 costs 0.7 to 1 dB of margin against code 0.
     - ``bias_loop`` at every corner, trim codes 0 and 15, row bias_loop
       (gain margin 3 dB or more, 5.0 dB at worst at ss_hot_rlow).
   * - RC4
     - The residue of 3.3 to 4.8 percent is 6.3 to 9.2 units against the
       8-unit residue sink, and with the M6C copy's mismatch the gain 100
       ns after the 0 to 7 edge could come within 0.1 dB of its final
       value only narrowly.
     - minor
     - The settling row holds at every corner at nominal (0.055 dB at
       worst), and over 16 mismatch samples at tt the error is 0.016 to
       0.034 dB. The residue was not retuned.
     - ``tran`` at every corner, row gain_settling; ``tran`` over 16
       mismatch samples at tt (doc/corners.rst).
   * - RC5
     - The joined netlist was compared with Magic's own only in the
       top-step gain and the step errors at tt. Mismatch draws come in a
       different sequence, and noise, S11, S22 and K were not compared.
     - minor
     - The mismatch row's figure is from the joined netlist, and says so.
     - ``steps`` at tt on both netlists.

Review of the second set of changes
-----------------------------------

A reviewer who saw only the specification, the plan and the list of changes
CH11 to CH14 reported these findings. R2-5 is mended, R2-4 is mended in
part, and the others are open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R2-1
     - With the nearest-code rule, the drift span (0.77 + 0.11 dB) plus one
       trim step (0.18 to 0.35 dB) exceeds the 1 dB window, so a die whose
       untrimmed gain sits half a step off the corner die's reads 8.39 to
       8.47 dB at ff_hot_lv or 9.53 to 9.61 dB at ff_cold_rhigh.
     - serious
     - Not mended. The trim now runs on 30 mismatch samples at ff_hot_lv,
       ss_cold_hv and ff_cold_rhigh (row gain_top_trimmed_mismatch). 12, 8
       and 6 of the 30 dies fall outside the window, at 8.35 dB lowest and
       9.60 dB highest, because the drift also spreads with mismatch. The
       row stands in signoff/pending with these figures.
     - ``trim`` over 30 mismatch samples at three corners
       (doc/corners.rst, "Production trim over mismatch").
   * - R2-2
     - The largest rise was taken at -40 C and 1.9 V, where a cold fall at
       ff offsets part of the supply rise; 27 C and 1.9 V may rise more.
     - serious
     - Confirmed. At 1.9 V the trimmed gain peaks near 0 C at ff
       (9.82 dB) and reads 9.58 dB at tt and 27 C. Both points are now
       corners of signoff/bukas.toml (ff_zero_hv, tt_hv), where
       gain_top_trimmed is missed and stands in signoff/pending. The
       rise was split by cell and by bias line (doc/corners.rst, "Inside
       the ranges").
     - ``trim`` at 1.9 V from -40 to 105 C at ff and ss, and at tt;
       ``trim`` at ff_zero_hv and tt_hv.
   * - R2-3
     - The target used the chosen code's fall (-0.77 dB), while code 15
       falls -0.97 dB at ff_hot_lv, a code that mismatch can make a die
       choose.
     - serious
     - Not mended. Over mismatch samples the chosen code at ff_hot_lv runs
       from 6 to 10 and the drift from -1.29 to -0.82 dB, so the
       worst nominal drift is not the worst a die can see.
     - ``trim`` (gain_drift at codes 0, 8, 15), and the row
       gain_top_trimmed_mismatch.
   * - R2-4
     - The cascode contacts leave about 0.38 kohm (0.53 kohm high) per
       terminal outside the extraction, not 0.1 kohm: two cuts at
       585 ohm each plus spreading. This costs about 0.03 dB per code and
       6 to 17 mV of the diode cascode's margin.
     - serious
     - Magic's extraction with resistance, joined by bukas/extract.py,
       shows a larger fault than the contacts: on the landed layout the
       step error was 0.72 dB at tt and the headroom margin -0.148 V at
       ss_hot_rlow, mostly from the vdd feed. The vdd edge straps are now
       4 um wide, the diode's cascode has full contacts and its x0 and in
       nets three straps per band. With resistance the step error is 0.35
       to 0.47 dB and the headroom margin -0.074 V at ss_hot_rlow, so both
       rows still miss on it, and the rows run on the capacitance-only
       extraction (see Design failures, "Wire resistance in the drawn
       array").
     - ``make wires``: ``steps`` and ``headroom`` at tt, ss_hot,
       ss_hot_rlow and ff_hot_lv, ``array`` at tt and ss_hot, on the
       extraction with resistance.
   * - R2-5
     - The start-up's drain sits on pb, so its own loop does not cross the
       break, and a start-up that never turns off would still pass
       ``bias_loop``.
     - minor
     - MS3's drain is on pbo, the diode side of the break, so the loop
       through nb, MS2, su and MS3 crosses it. The product is unchanged,
       because pb and pbo are one net at the top level. A start-up held on
       still passes ``bias_loop``, because it adds negative feedback to the
       core (MS3's gate tied to vdd in an edited copy, tt: 11.6 dB with the
       drain on pbo, 8.5 dB on pb, against 6.0 dB). What it does is move
       the reference, so its current is bounded by the row startup_current
       at 0.1 percent of the reference. A current from pbo into nb comes
       back 9.0 to 9.8 times larger as a change of the reference (tt, trim
       codes 0 to 15, edited copy with a 0.13 uA source), so the bound
       keeps the reference within about 1 percent. The held-on start-up
       passes 3.9 percent and misses the row.
     - ``startup`` at the eleven corners, trim codes 0, 8 and 15: MS3 passes
       3.3e-6 percent of the reference at worst (ff_hot_rhigh), its drain
       junction, with its gate 1.41 V or more below threshold.
       ``bias_loop`` at the eleven corners: 5.0 dB at worst (ss_hot_rlow),
       the same as before the change. ``steps`` at tt and ff_hot_lv: step
       error 0.13 and 0.12 dB. All from ``signoff sim`` on this change,
       mirror_array extracted.

Review of the supply feed-forward
---------------------------------

A reviewer who saw only the specification, the plan and change CH15 worked
it through with decks of their own on the extracted array and reported these
findings. The figures are the reviewer's, from a reconstruction of the
circuit before the change set beside the circuit after it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R3-1
     - The pair compares the supply with vbn8, an NMOS gate voltage, which
       is 38 mV lower at ff with high-resistance passives than at tt, so
       MFA gives back less current there (7.4 against 11.2 uA). The gain
       at 27 C and 1.8 V falls 0.37 dB at ff with high-resistance
       passives, the trim stops at code 15 (8.84 dB), and the frozen code
       reads 8.57 dB at ff, 105 C, 1.9 V. At the kit's sf corner with
       high-resistance passives, -40 C, 1.9 V it reads 8.38 dB.
     - serious
     - Not mended. MCvbn1 at 128.4 um, which restores the copy of 63.7 uA
       at tt, gave 9.55 dB at tt_hv and -3.9 mV of headroom at ss_hot_rlow
       (``trim`` and ``headroom`` at thirteen corners), so it was not kept.
       The crossing ff_hot_lv_rhigh (ff, 1.7 V, 105 C, high-resistance
       passives) is now a corner, and gain_top_trimmed misses there with
       8.15 dB (8.34 dB before the change). sf is not among the corners.
     - ``trim`` at fourteen corners; row gain_top_trimmed in
       signoff/pending.
   * - R3-2
     - At 1.9 V the change removes the supply rise that had hidden a fall
       with temperature: at ff with high-resistance passives, 105 C, code
       0 the drift is -0.38 dB (-0.06 dB before).
     - serious
     - Open, with the row gain_drift.
     - ``trim`` at ff_hot_rhigh and ff_cold_rhigh (codes 0, 8, 15).
   * - R3-3
     - M1 runs about 9 percent lower, and the noise figure at ff with
       high-resistance passives and 105 C reads 9.01 dB at 1.7 V on the
       reviewer's bench, against 9 dB.
     - serious
     - The project's bench gives 8.93 dB at ff_hot_lv_rhigh (8.80 dB
       before the change) and 8.86 dB at ff_hot_rhigh, both met, with
       little margin.
     - ``trim`` (nf_top) at ff_hot_lv_rhigh and ff_hot_rhigh.
   * - R3-4
     - The drift budget is still open at 1.7 V: -0.46 dB at tt, -40 C,
       code 15 and -0.88 dB at ff_hot_lv, code 15.
     - minor
     - Open, with the row gain_drift.
     - ``trim`` at every corner.
   * - R3-5
     - vbn8 rises with the reference, so MFA's share grows with the trim
       code and the trim step grows from 0.25 to 0.29 dB at ff with
       high-resistance passives. The steps stay monotonic.
     - minor
     - No change. The model must take M1's current from the bias bench at
       each code.
     - row gain_rise.

Recorded runs of the revision
-----------------------------

From one ``signoff run`` of signoff/bukas.toml with mirror_array extracted
(joined) and every other cell schematic, at the thirteen corners (commit
"Merge the supply feed-forward in the bias"), ``servo`` at the thirteen
corners on the commit after it, and one ``signoff run`` of
signoff/mirror_array.toml on the extracted array at the five corners of the
specification (commit "Merge the wire-resistance extraction and the widened
array supply"). Figures are rounded.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - Result
   * - ``trim``
     - Trimmed top step 9.25 dB at tt, 8.56 dB (ff_hot_rhigh) to 9.35 dB
       (tt_hv) over the thirteen corners. Frozen-code drift from -0.88 dB
       (ff_hot_lv) to +0.40 dB (ff_zero_hv). Over 30 mismatch dies at each
       of ff_hot_lv, ss_cold_hv and ff_cold_rhigh the trimmed gain runs
       from 7.98 to 9.47 dB, with 11 of the 90 dies outside the window.
       The gain rises with the trim code by 0.064 dB a code at worst
       (ss_hot_rlow).
   * - ``headroom``
     - Smallest margin +0.004 V (ss_hot_rlow), met at every corner; mirror
       budget +0.009 V at ss_hot_rlow and +0.015 V at ff_cold_rhigh.
   * - ``steps``
     - Step error 0.16 dB at tt, 0.24 dB at ss_hot; mean plus 3 sigma over
       30 mismatch samples 0.29 dB.
   * - ``tran``
     - Gain 100 ns after each code change within 0.052 dB of its final
       value at every corner. Ladder error 0.71 dB at tt, 0.92 dB at
       ff_hot_rhigh.
   * - ``servo`` and ``bias_loop``
     - Servo phase margin 72 degrees at worst (ff_cold_rhigh). Bias loop
       gain margin 5.0 dB at worst (ss_hot_rlow).
   * - ``startup``
     - Reference 86 uA at worst (ss_cold); start-up current once running
       3.3e-6 percent of the reference at worst (ff_hot_rhigh).
   * - ``array``
     - 0.14 dB at tt, 0.22 dB at ss_hot (extracted array, its own
       configuration); both layout faults caught, DRC and LVS clean.

Recorded runs of the supply feed-forward
----------------------------------------

From ``signoff sim signoff/bukas.toml BENCH --corner CORNER --samples 0``
on change CH15, mirror_array extracted (joined), every other cell
schematic. The figures before the change come from the same commands on
its parent. Figures are rounded.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - Result
   * - ``trim``, thirteen corners
     - gain_top_trimmed 8.58 dB (ff_hot_rhigh) to 9.35 dB (tt_hv), before
       8.54 dB (ff_hot_lv) to 9.82 dB (ff_zero_hv). gain_drift -0.88 dB at
       worst (ff_hot_lv, trim code 15), before -0.97 dB. gain_rise
       0.064 dB a code at worst (ss_hot_rlow), before 0.066 dB. nf_top
       8.85 dB at worst (ff_hot_rhigh), before 8.51 dB. S11 -12.8 dB and
       S22 -11.5 dB at worst, K 283 or more, delta 0.965 or less.
   * - ``headroom``, thirteen corners
     - Smallest margin +0.0036 V (ss_hot_rlow), before +0.0023 V
       (ff_hot). mirror_budget_hot +0.0086 V at ss_hot_rlow, before
       +0.0123 V. mirror_budget_cold +0.0146 V at ff_cold_rhigh, before
       +0.0045 V.
   * - ``steps``, thirteen corners
     - Step error 0.14 dB at tt, 0.22 dB at worst (ss_hot).
   * - ``startup``, thirteen corners
     - Reference 129 uA at tt, 86 uA at worst (ss_cold, trim code 0);
       start-up current 3.3e-6 percent of the reference at most.
   * - ``bias_loop``, thirteen corners
     - Gain margin 6.0 dB at tt, 5.0 dB at worst (ss_hot_rlow).
   * - ``tran``, thirteen corners
     - function_typical 0.35 dB at tt. function 0.63 dB at tt, 0.83 dB at
       worst (ff_hot_rhigh). Gain 100 ns after a code change within
       0.020 dB of its final value at tt, 0.053 dB at worst (ff_hot_lv).
   * - ``supply`` at tt, ff_hot_lv and ss_hot_rlow
     - 14.0 mA, 21.9 mA and 22.2 mA.
   * - ``servo`` at tt
     - Phase margin 78 degrees.
   * - Probe deck at 27 C, frozen code, 1.7, 1.8 and 1.9 V
     - From 1.7 to 1.8 V and from 1.8 to 1.9 V the top-step gain rises
       0.16 and 0.10 dB at tt (code 9),
       before 0.34 and 0.30 dB; 0.19 and 0.10 dB at ss (code 13), before
       0.35 and 0.32 dB; 0.24 and 0.17 dB at ff with high-resistance
       passives (code 15), before 0.43 and 0.39 dB. From 27 C to -40 C and
       to 105 C at 1.8 V the gain moves within 0.05 dB of its change before.

Review of the second build
--------------------------

The second build was read as netlists, layout script and benches, run on a
clean clone through CI, and run at production points (27 C, 1.8 V) over
every process (tt, ss, ff, sf, fs) and passive corner with the mirror array
extracted (RS1 to RS5). The plan's revision for them, "Revision for the
model, the trim reach and the datasheet", was read by one more reviewer who
saw only the specification and the plan (RW1 to RW5). The model, its bench,
the circuit faults and the railed-state bench are built. The trim reach
(RS1 to RS3, RW3, RW4) is built as given under "Changes for the trim
reach" below; the drift of the frozen code is not closed, and its rows stand
in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - RS1
     - At 27 C and 1.8 V, sf with high-resistance passives gives 3.91,
       6.54 and 8.75 dB at trim codes 0, 8 and 15, so the trim stops at
       code 15, 0.58 dB under its target. At fs with low-resistance
       passives code 0 already gives 8.69 dB.
     - serious
     - The bias core at the signal devices' length and a recentred,
       re-weighted ladder. Every one of the fifteen production points
       reaches the 9.20 dB target, with at least 0.33 dB between the target
       and codes 1 and 14 (fs_rlow, sf_rhigh; ``make reach`` on commit
       7085e05).
     - ``make reach`` (doc/corners.rst, "Trim reach at the production
       points"); gain_top_trimmed, met at twelve corners, 0.04 dB under at
       ff_hot_lv_rhigh and 0.001 dB over at ff_zero_hv in the sign-off run
       on commit 0f857b3 (met at thirteen on commit f97c566), in
       signoff/pending with the drift.
   * - RS2
     - The resistor corner alone moves the top-step gain at tt by about
       2.0 dB, as R to the power -0.85, where R to the power -0.2 was
       expected.
     - serious
     - The decomposition by block (``make reach``) showed the passive
       spread carried by Yin and c(7) through the reference and taken back
       in part by Zt. With the core at L = 0.15 um the passives move the
       gain by 0.73 to 1.27 dB (was 1.87 to 2.72 dB), about R to the power
       -0.35 at tt.
     - ``model`` prints the trim codes chosen at the production point of
       each corner.
   * - RS3
     - On Magic's extraction with wire resistance the step error is
       0.47 dB at ss_hot and the headroom margin -0.074 V at ss_hot_rlow.
     - serious
     - Mended. A steering cascode's a contact covers a fifth of
       the finger at its lower end and its x contact the rest but 0.3 um,
       so the two no longer face each other (the contacts of CH11 sat at
       the middle); the dump cascodes have full contacts; the units' vdd
       and the diode's x0 contacts have metal1 along them; the unit rows'
       vdd tracks are 1.6 um wide, a metal5 bar joins the vdd edge straps
       and holds the vdd port, and the in link is 2 um wide. With
       resistance (``make wires`` on commit "Mirror array wiring for wire
       resistance: steering contacts apart, full dump contacts, wide
       unit-row vdd tracks, vdd bar on metal5, wide in link") the step
       error is 0.24 to 0.32 dB and the array's own 0.27 and 0.31 dB, all
       met, and the headroom margin is +0.009 V or more at tt, ss_hot and
       ff_hot_lv but -0.031 V at ss_hot_rlow, with a mirror budget of
       -0.018 V there. Magic's own terminal resistance at the units'
       38 uA exceeds the 3.6 mV that the capacitance-only extraction
       leaves, and a wider cascode or unit takes the margin from the diode
       cascode at ff_hot_lv, so the rest needs a vcasp that falls about
       30 mV at ss_hot_rlow and not at ff_hot_lv (see Design failures,
       "Wire resistance in the drawn array, second attempt"). On the bias
       of the trim reach before TR6 the headroom margin at ss_hot_rlow is -0.016 V and the mirror
       budget there +0.011 V, and Magic's extraction with resistance
       proved not repeatable: four extractions of one GDS gave a step
       error at ss_hot of 0.30, 0.45, 0.31 and 0.30 dB (doc/corners.rst,
       "Wire resistance"). vcasp now comes from a high-Vt diode whose vsg
       follows the units from ff to ss (TR6): ``make wires`` gives a step
       error of 0.24 to 0.30 dB, the array's own 0.26 and 0.29 dB, and a
       headroom margin of +0.0029 V or more at its four corners, and two
       more kinds of netlist from further extractions of the same GDS gave
       0.30 dB at ss_hot, 0.24 and 0.27 dB at ss_hot_rlow and the same
       headroom.
       The rows run on the capacitance-only extraction, which gave the
       same netlist on each of three runs; the extraction with resistance
       is not repeatable, which stands in signoff/pending with a tool:
       reason (cascode_contact_resistance).
     - ``make wires``; ``steps`` and ``headroom`` on the
       capacitance-only extraction at the same corners.
   * - RS4
     - The servo bench at tt_hv, started without a value for node b,
       showed node b at 1.70 V against 1.35 V of vrs with the sink line at
       0.41 V. That was ngspice's 10 us transient operating point stopped
       while the integrator still slewed, not a dc solution: the same
       fallback run for 50 us ends 3 mV under vrs.
     - serious
     - The servo bench starts its dc solution with the sink line at 1 V and
       converges without the fallback at all fourteen corners. The recovery
       bench starts the whole amplifier railed (node b 0.2 V under the
       supply, the sink line at 0.41 V), steps the supply and the gain code,
       and node b ends within 5.3 mV of vrs at every corner; sink_servo is
       unchanged, as no second stable state was found.
     - ``recovery`` and servo_recovery (10 mV max) at every corner; the
       fault servo_inputs_swapped (330.97 mV at tt) is caught by that row.
   * - RS5
     - gain_drift was listed as out of reach with the plan's remedy for the
       slope (a bias core at the signal devices' length) untried.
     - minor
     - The core at the signal devices' length was built and run (design
       failures log, "Frozen-code drift after the bias change", with three
       further attempts). The drift stays -0.91 dB at ff_hot_lv, where the
       signal path loses gain with the supply at 105 C, so the row stays a
       plain miss with its best figure.
     - signoff/pending.
   * - RW1
     - A model with c(k) fixed over trim reads about 0.9 dB low at trim
       code 0 and 0.65 dB high at code 15, because the mirror's poles
       follow the bias, and it chooses code 15 where the transistors
       choose 13.
     - serious
     - c(k, t) is taken at every gain code at trim codes 0, 8 and 15, like
       Yin and Zt, and each term follows I(t) as a power law with one
       exponent each side of code 8. The comparison runs at trim codes 0,
       4, 8, 12, 15 and both chosen codes.
     - ``model`` at every corner: the largest error is at trim code 4 or
       12, where the power law interpolates (0.099 and 0.086 dB at tt).
   * - RW2
     - A Zt driven into node a beside the array's output capacitance
       counts the split at node a twice, so the model reads about 0.9 dB
       low.
     - serious
     - Each term is a ratio at one cut of the loaded amplifier, read by a
       0 V source at the array's input and at the common-gate stage's
       input (bukas_core brings both nodes out in pairs). At tt, gain code
       7, trim code 8 the terms' product matches the amplifier's |S21|
       within 2e-9 dB. The model's own error comes from Yin and Zt taken at
       the top code (0.04 dB at gain code 0) and from the power law over
       trim.
     - ``model`` prints term_product_error_db at every corner (within
       3e-8 dB at all fourteen, ``signoff sim`` of ``model``).
   * - RW3
     - With series sections the steps in dB grow as the resistance falls,
       so fifteen steps of at most 0.30 dB cover about 3.3 dB after one at
       each end, under the 3.6 dB spread.
     - serious
     - The ladder was re-weighted from the measured steps: sections of 600,
       300, 150 and 75 ohm on a 2.6 kohm fixed part, with the untrimmed
       spread down to 2.03 dB. The largest step is 0.286 dB at the fifteen
       points (``make reach`` on commit 7085e05), and the smallest step at
       a point lies within 15 percent of its largest.
     - trim_step (0.30 dB max) at every corner; ``make reach``.
   * - RW4
     - A bias core at M1's density adds about 0.47 dB of top-step gain per
       sigma of its own offset.
     - serious
     - M3 and M4 are 80 and 380 um at L = 0.15 um, with M3 at about a
       sixth of M1's density (2.1 against 12.8 uA/um at tt). Over 30 samples of bias_gm alone the reference
       spreads 1.32 % per sigma, against 1.49 % for the old core, and the
       drift spreads 0.03 to 0.16 dB per sigma at the five mismatch
       corners, as before the change.
     - gain_top_trimmed_mismatch at five corners (doc/corners.rst,
       "Trimmed gain over mismatch").
   * - RW5
     - The model bench could not compare the chosen codes from the runs it
       listed, because the transistors' choice needs the top step at all
       16 trim codes.
     - minor
     - The bench runs the top step on the transistors at all 16 codes at
       the production point and searches them with the trim procedure's
       own choose_code, as it does for the model.
     - ``model``: the two codes are equal at twelve corners and one apart
       at tt and tt_hv (row model_trim_code).

Review of the bias change
-------------------------

The bias change of the trim reach (the core at the signal devices'
length with cascodes, at lower density for matching) was written up as a
proposal and read, before it was built, by one more reviewer who saw only
the specification and that proposal. The reviewer's figures are hand
estimates (EKV, 3.4 mV um of threshold mismatch per device for nfet_01v8);
the runs that answer each finding are named below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - BC1
     - With the core cascodes biased from vcas and the start-up sensing
       nb, a core whose nb is high while vcas is low looks started. A
       transient from that state stayed under 10 nA of reference at tt and
       at ss, -40 C, 1.7 V (hand decks on bias_gm).
     - fatal
     - MS2 senses vcas, which is low whenever the mirrors are off. From the
       same state the core reaches its reference at every corner.
     - ``restart`` and bias_restart (40 uA min) at every corner, 114 uA
       lowest (ss_cold); the fault startup_senses_diode leaves the core off
       at ten of the fourteen corners and is caught by that row.
   * - BC2
     - Current left in MS3, which now sinks from pbo, reaches the reference
       about six times over.
     - serious
     - MS2 is 4 um wide at L = 0.5 um and senses vcas, about 0.4 V above
       nb. MS3 passes under 0.02 nA at ff, 105 C, 1.9 V (operating points
       of bias_gm at 1.7, 1.8 and 1.9 V at tt, ss and ff, -40 and 105 C).
     - startup_current (0.1 % max) at every corner: 1.1e-5 % largest.
   * - BC3
     - The cascode of M3 on vcas leaves saturation at fast, hot corners.
     - serious
     - Confirmed: 37 mV short at ff_hot, code 15. M3's cascode has its own
       line vcc (a 24 um copy into a diode at the cascode's density over
       27 kohm), which puts M3's drain near 0.25 V at tt. M4's cascode stays
       on vcas.
     - ``headroom`` now takes M3, M4 and both cascodes at codes 0, 8 and
       15: at least 71 mV beyond the 50 mV margin at every corner.
   * - BC4
     - The core's offset adds 0.12 to 0.27 dB of gain per sigma to the
       reach and returns with temperature into the drift.
     - serious
     - The reference spread over 30 fixed-seed mismatch samples (bias_gm
       alone, tt, 27 C, code 8) is 1.32 % per sigma, against 1.49 % for the
       old core, about 0.12 dB of top-step gain. M3 and M4 were not
       doubled.
     - gain_top_trimmed_mismatch over 30 samples at five corners, with the
       untrimmed and drift spreads recorded in doc/corners.rst.
   * - BC5
     - A core well under M1's density (M3 at a third of it in the
       proposal) behaves close to a PTAT-over-R source and does not track
       M1 over temperature.
     - serious
     - Partly confirmed. The density was swept (M3 at 8, 16, 32, 48, 64
       and 80 um): denser cores drift less at cold and more at hot, and no
       density closes the drift at ff. 80 um was kept for its smaller
       untrimmed spread and its area.
     - The design failures log, "Frozen-code drift after the bias change".
   * - BC6
     - One resistor-ratio coefficient cannot close the frozen-code drift,
       because the drift at ff is curved and depends on process.
     - serious
     - Confirmed. No resistor of the kit has a lower temperature
       coefficient than res_high_po, and the drift that remains is set by
       the supply at hot corners, so no coefficient was added. gain_drift
       stays in signoff/pending.
     - gain_drift at every corner.
   * - BC7
     - The ladder's steps grow towards code 15, and the switches' share of
       the resistance grows.
     - serious
     - The ladder was re-weighted from measured steps (sections of 600,
       300, 150 and 75 ohm on a 2.6 kohm fixed part), so that the steps at
       one point differ by under 10 percent.
     - trim_step (0.30 dB max) at every corner and the reach record.
   * - BC8
     - The stability of the cascoded core's loops is not shown.
     - minor
     - The loop gain of the core is taken by the existing bench at codes 0
       and 15.
     - bias_loop (3 dB min) at every corner: 10.4 dB lowest.
   * - BC9
     - The supply sensitivity is improved only in part.
     - minor
     - The reference now moves about 1 % per 0.1 V. The gain's supply
       sensitivity at ff, 105 C lies in the signal path, not the reference.
     - The design failures log, "Frozen-code drift after the bias change".
   * - BC10
     - Re-centring the ladder moves the supply current at the mid code.
     - minor
     - The supply current at tt, top code, code 8 is 14.82 mA (was
       13.99 mA), and the noise figure at the top step 6.9 dB at tt.
     - supply_current (18 mA max) and nf_top.

Changes for the trim reach
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Change and the case it answers
     - Severity
     - Risk that it brings
     - Covered by
   * - TR1
     - The core pair M3 and M4 at L = 0.15 um (80 and 380 um, 5 um fingers
       as M1), cascoded, with the fixed degeneration shortened to 2.6 kohm
       so that the reference is 167 uA at tt, code 8 (RS1, RS2).
     - serious
     - The short devices make the reference follow the supply and the
       drain voltages (BC3, BC9), and the start-up had to change (TR3).
     - ``make reach``; bias_loop, bias_startup and headroom at every
       corner.
   * - TR2
     - Ladder sections of 600, 300, 150 and 75 ohm, weighted from the
       measured steps, and the production target at 9.20 dB, the middle of
       the frozen code's drift at the corners (RW3).
     - serious
     - The recentred ladder raises the reference at code 0 at high
       resistance, which leaves the mirror diode's budget at ff_cold_rhigh
       2.6 mV (was 14.6 mV).
     - trim_step, mirror_budget_cold.
   * - TR3
     - MS3 sinks from pbo to ground, and MS2 (4 um, L = 0.5 um) senses
       vcas (BC1, BC2).
     - fatal
     - A sense on a line that the reference makes must see it low whenever
       the core is off.
     - ``restart`` (bias_restart) and the fault startup_senses_diode.
   * - TR4
     - M3's cascode on a line of its own, vcc, with M3's drain near 0.25 V
       at tt (BC3).
     - serious
     - A higher vcc narrows the drift but takes the cascode out of
       saturation at ff_hot; 27 kohm is the balance.
     - headroom with the core devices at every corner.
   * - TR5
     - Node b and vrb at 0.66 of the supply in place of 0.72, for M6's room
       at 1.7 V, 105 C.
     - minor
     - Less room for M5 and the follower's sink M8: at least 0.31 V and
       45 mV beyond the 50 mV saturation margin at the fourteen corners
       (M8 had 106 mV).
     - headroom; servo_recovery.
   * - TR6
     - MRvcasp, the diode that sets vcasp, a high-Vt pfet of L = 1 um and
       W = 26.2 um in place of a pfet_01v8 of L = 1.5 um and W = 30 um:
       its vsg rises from ff to ss as the short units' does, with a long
       device's slope over temperature and current (RS3).
     - serious
     - The least headroom margin on the capacitance-only extraction falls
       from +7.3 mV (ff_hot_lv) to +3.4 mV (ff_hot_lv_rhigh, the diode's
       cascode at code 0); mirror_budget_cold rises from +2.6 to +4.0 mV.
       A third transistor flavour enters the bias cell. The trimmed gain
       at ff_zero_hv, 9.50 dB and met before, reads 9.501 dB, just over
       the window (sign-off run on commit 0f857b3).
     - headroom at every corner; ``make wires``.
