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

Recorded runs
-------------

The runs that cover the serious findings, from one ``signoff run`` of the
schematic view at the five corners. Figures are rounded.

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
