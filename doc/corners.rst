Corners, crossings and mismatch
===============================

The five corners of the specification pair slow transistors with the low
supply and high-resistance passives, and fast transistors with the high
supply and low-resistance passives. The ranges allow other pairings, and
these crossings are where the design is most likely to fail:

.. list-table::
   :header-rows: 1
   :widths: 18 12 10 10 14 36

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Passives
     - Why it is run
   * - ss_cold_hv
     - ss
     - 1.9 V
     - -40 C
     - high
     - slow and cold at the high supply
   * - ff_hot_lv
     - ff
     - 1.7 V
     - 105 C
     - low
     - lowest \|Vtp\| with the least supply, where the low-voltage cascode
       is tightest
   * - ss_cold_rlow
     - ss
     - 1.7 V
     - -40 C
     - low
     - slow transistors with low-resistance passives, cold
   * - ss_hot_rlow
     - ss
     - 1.7 V
     - 105 C
     - low
     - slow transistors with low-resistance passives, hot: the most
       reference current against the least headroom
   * - ff_cold_rhigh
     - ff
     - 1.9 V
     - -40 C
     - high
     - fast transistors with high-resistance passives, cold
   * - ff_hot_rhigh
     - ff
     - 1.9 V
     - 105 C
     - high
     - fast transistors with high-resistance passives, hot
   * - ff_hot_lv_rhigh
     - ff
     - 1.7 V
     - 105 C
     - high
     - fast and hot at the low supply with high-resistance passives, where
       the trim needs its top code

``make crossings`` runs the block benches ``steps``, ``startup``,
``supply``, ``servo`` and ``headroom`` and the production trim (``trim``)
at each crossing, one corner after another, and keeps going when a bench
fails.
The trim bench takes the top-step gain at all 16 trim codes, both at 27 C
and 1.8 V (where the code is chosen) and at the crossing itself, so the
gain drift is printed at trim codes 0, 8 and 15 and at the chosen code.
``startup`` and ``headroom`` run trim codes 0, 8 and 15. ``steps``,
``supply`` and ``servo`` run at the mid trim code 8. Every crossing is also
a corner of signoff/bukas.toml, so ``signoff run`` holds every row there.

First run, on the landed design
-------------------------------

``make crossings`` on the schematic view of the design as it stood before
the revision for the corners (commit "Steps reads the array from its
ports; trim prints drift at codes 0, 8 and 15; crossing and mismatch
targets"). Gains are the top step at the crossing's own temperature and
supply. Drift is the gain at the crossing minus the gain at 27 C and
1.8 V, at the same code, and the worst of codes 0, 8, 15 and the chosen
code is given.

.. list-table::
   :header-rows: 1
   :widths: 16 14 10 14 12 10 10 14

   * - Crossing
     - Gain at code 8
     - Code
     - Worst drift
     - Supply
     - Iref, code 0
     - Servo PM
     - Worst step
   * - ss_cold_hv
     - 9.61 dB
     - 8
     - +0.67 dB
     - 11.0 mA
     - 95 uA
     - 61 deg
     - 0.043 dB
   * - ff_hot_lv
     - 6.62 dB
     - 11
     - -2.58 dB
     - 19.7 mA
     - 196 uA
     - 84 deg
     - 0.067 dB
   * - ss_cold_rlow
     - 8.68 dB
     - none
     - not measured
     - 14.8 mA
     - 133 uA
     - 70 deg
     - 0.057 dB
   * - ss_hot_rlow
     - 6.53 dB
     - none
     - not measured
     - 20.6 mA
     - 193 uA
     - 86 deg
     - 0.049 dB
   * - ff_cold_rhigh
     - 9.59 dB
     - 10
     - +0.98 dB
     - 11.6 mA
     - 98 uA
     - 57 deg
     - 0.075 dB
   * - ff_hot_rhigh
     - 7.36 dB
     - 10
     - -1.37 dB
     - 14.2 mA
     - 135 uA
     - 73 deg
     - 0.123 dB

Every crossing missed a row, so every crossing is kept as a corner of
signoff/bukas.toml:

- At ss_cold_rlow and ss_hot_rlow the trim procedure refused the die,
  because at 27 C and 1.8 V the top-step gain fell from 8.972 dB at code 10
  to 8.962 dB at code 11. No code was chosen, so none of the trimmed rows
  has a figure there. At ss_hot_rlow the supply current was 20.6 mA.
- At ff_hot_lv the gain fell from one code to the next at the crossing
  (by 0.052 dB at worst), the chosen code 11 gave 6.74 dB, and the supply
  current was 19.7 mA.
- At the other three the gain at the frozen code drifted by +0.67 dB
  (ss_cold_hv), +0.98 dB (ff_cold_rhigh) and -1.37 dB (ff_hot_rhigh)
  against the +/- 0.3 dB of the gain_drift row, and gain_top_trimmed was
  missed.

The steps, start-up and servo rows held at every crossing.

After the revision for the corners and the layout
-------------------------------------------------

``make crossings`` on the design with the mirror array drawn, run with its
extraction (joined, bukas/extract.py) and every other cell schematic
(commit "Layout fault: a unit of branch 6 drawn in branch 7, caught by
LVS"). That run did not yet include ``headroom``, whose figures here come
from the ``signoff run`` of the same commit. Columns as above.

.. list-table::
   :header-rows: 1
   :widths: 16 12 8 14 12 10 10 10 12

   * - Crossing
     - Gain at code 8
     - Code
     - Worst drift
     - Supply
     - Iref, code 0
     - Servo PM
     - Worst step
     - Headroom
   * - ss_cold_hv
     - 8.11 dB
     - 12
     - +0.18 dB
     - 10.1 mA
     - 90 uA
     - 73 deg
     - 0.362 dB
     - +0.037 V
   * - ff_hot_lv
     - 8.47 dB
     - 7
     - -0.98 dB
     - not settled
     - 196 uA
     - 84 deg
     - 0.218 dB
     - +0.004 V
   * - ss_cold_rlow
     - 9.20 dB
     - 3
     - -0.76 dB
     - 14.2 mA
     - 129 uA
     - 78 deg
     - 0.247 dB
     - +0.032 V
   * - ss_hot_rlow
     - 9.46 dB
     - 3
     - -0.76 dB
     - 22.1 mA
     - 196 uA
     - 85 deg
     - 0.264 dB
     - +0.004 V
   * - ff_cold_rhigh
     - 7.55 dB
     - 14
     - +0.26 dB
     - 10.1 mA
     - 91 uA
     - 71 deg
     - 0.262 dB
     - +0.045 V
   * - ff_hot_rhigh
     - 7.32 dB
     - 14
     - -0.10 dB
     - 15.2 mA
     - 132 uA
     - 78 deg
     - 0.341 dB
     - +0.003 V

The trim now chooses a code at every crossing, and the gain rises with the
code everywhere. What still misses:

- The frozen-code drift at the three 1.7 V crossings (-0.98 dB at
  ff_hot_lv, -0.76 dB at ss_cold_rlow and ss_hot_rlow), with
  gain_top_trimmed at 8.30 dB (ff_hot_lv) and 8.25 dB (ss_cold_rlow).
- At ff_hot_lv the supply bench read 21.2 mA and then 22.0 mA at the end
  of its window, so the current had not settled and the bench gave no
  figure. The supply row is held at tt only, where it reads 14.4 mA.
- At ss_hot_rlow the supply current is 22.1 mA, reported here as the
  worst crossing; the 18 mA limit applies at tt.

The steps, start-up and servo figures hold at every crossing, and so does
the headroom budget, with only 3 to 4 mV to spare at the three hot
crossings.

Inside the ranges
-----------------

The corners pair the high supply with -40 C, where a cold fall of the gain at
fast transistors offsets part of the supply rise. The production trim was
therefore also run at 1.9 V across the temperature range
(``signoff sim signoff/bukas.toml trim --corner ff_cold,ff_cold_rhigh,ss_cold_hv --at temp=-40,-30,-20,-10,0,10,20,27,65,105``
and ``--corner tt --at vdd=1.9``, mirror_array extracted, other cells
schematic, commit "Open items from the review of the second set of
changes"). The table gives the top-step gain at the code chosen at 27 C and
1.8 V.

.. list-table::
   :header-rows: 1
   :widths: 22 10 11 11 11 11 11 13

   * - Transistors, passives, 1.9 V
     - Code
     - -40 C
     - -20 C
     - 0 C
     - 27 C
     - 65 C
     - 105 C
   * - ff, low resistance
     - 8
     - 9.29 dB
     - 9.60 dB
     - 9.82 dB
     - 9.66 dB
     - 9.47 dB
     - 9.27 dB
   * - ff, high resistance
     - 15
     - 9.32 dB
     - 9.62 dB
     - 9.82 dB
     - 9.61 dB
     - 9.39 dB
     - 9.12 dB
   * - ss, high resistance
     - 13
     - 9.45 dB
     - not run
     - 9.63 dB
     - 9.70 dB
     - 9.72 dB
     - 9.66 dB
   * - tt
     - 9
     - 9.33 dB
     - not run
     - 9.50 dB
     - 9.58 dB
     - not run
     - not run

The trimmed gain leaves the 8.5 to 9.5 dB window at 1.9 V over most of the
temperature range, at typical transistors too. Two of these points are
kept as corners of signoff/bukas.toml, ff_zero_hv (ff, 1.9 V, 0 C,
high-resistance passives) and tt_hv (tt, 1.9 V, 27 C).

The rise was split by block at tt, 27 C and trim code 9 with probe decks
that give each cell its own supply (same view). Raising one cell's supply by
0.1 V moves the gain by +0.22 dB for the mirror array with vcasp left where
it was, +0.38 dB for cg_stage with vbp6 left, -1.25 dB for bias_gm, and
less than 0.02 dB for sink_servo and sf_buffer. All together they give
+0.31 dB. With every cell at 1.9 V and one bias line held at its 1.8 V
level, the gain moves by -0.045 dB for vbn1 (which itself moves only
0.84 mV), -0.03 dB for vcas, -0.027 dB for vbn8, +0.05 dB for vcasp,
+0.07 dB for vcg, +0.23 dB for vbp6 and +0.026 dB for vrs. About +0.2 dB
for each 0.1 V would remain with ground-referenced lines held and
supply-referenced lines tracking exactly.

Production trim over mismatch
-----------------------------

The row gain_top_trimmed_mismatch of signoff/bukas.toml runs the whole
production trim on 30 fixed-seed mismatch samples at ff_hot_lv and
ss_cold_hv, where the nominal trimmed gain has least margin, and at
ff_cold_rhigh, which needs the top trim code. Each sample is one die: the
code is chosen on its own gains at 27 C and 1.8 V, and the corner is then
run on the same draw (``signoff sim signoff/bukas.toml trim --samples 30``,
commit "Corners inside the supply range and a trimmed-gain row over
mismatch samples", mirror_array extracted, other cells schematic).

.. list-table::
   :header-rows: 1
   :widths: 16 18 12 18 18 18

   * - Corner
     - Gain at code 8, 27 C, 1.8 V
     - Codes chosen
     - Drift at the chosen code
     - Trimmed gain
     - Samples outside 8.5 to 9.5 dB
   * - ff_hot_lv
     - 8.94 to 9.68 dB
     - 6 to 10
     - -1.29 to -0.82 dB
     - 8.35 to 8.65 dB
     - 12 of 30, all low
   * - ss_cold_hv
     - 7.27 to 8.83 dB
     - 10 to 15
     - -0.05 to +0.27 dB
     - 9.18 to 9.55 dB
     - 8 of 30, all high
   * - ff_cold_rhigh
     - 6.83 to 8.15 dB
     - 13 to 15
     - +0.09 to +0.40 dB
     - 8.70 to 9.60 dB
     - 6 of 30, all high
   * - tt (27 C, 1.8 V)
     - 8.42 to 9.63 dB
     - 6 to 12
     - 0
     - 9.23 to 9.43 dB
     - none

With the supply feed-forward of change CH15 (doc/design_review.rst) the
same row was run again in the ``signoff run`` of commit "Merge the supply
feed-forward in the bias" (same view).

.. list-table::
   :header-rows: 1
   :widths: 16 18 12 18 18 18

   * - Corner
     - Gain at code 8, 27 C, 1.8 V
     - Codes chosen
     - Drift at the chosen code
     - Trimmed gain
     - Samples outside 8.5 to 9.5 dB
   * - ff_hot_lv
     - 8.70 to 9.50 dB
     - 7 to 11
     - -1.20 to -0.73 dB
     - 8.45 to 8.78 dB
     - 2 of 30, both low
   * - ss_cold_hv
     - 6.81 to 8.53 dB
     - 11 to 15
     - -0.34 to +0.11 dB
     - 8.73 to 9.40 dB
     - none
   * - ff_cold_rhigh
     - 6.09 to 7.61 dB
     - 15 on every die
     - -0.28 to +0.22 dB
     - 7.98 to 9.47 dB
     - 9 of 30, all low

The feed-forward narrows the drift, but it lowers the gain at 27 C and
1.8 V at fast transistors with high-resistance passives, where every die
now needs the top code and a third of them cannot reach the window. The
trim's reach, not only the drift, now sets the yield there.

The same limit shows without mismatch at ff_hot_lv_rhigh, a crossing added
after the feed-forward: the trim stops at code 15 with 8.83 dB at 27 C and
1.8 V, and the trimmed gain at the crossing is 8.15 dB (8.34 dB before the
feed-forward). Every other row holds there (``signoff sim`` of every bench
at ff_hot_lv_rhigh, mirror_array extracted): step error 0.20 dB, noise
figure 8.93 dB, headroom margin +0.008 V, function 0.82 dB.

Two things push a die out. One trim step is 0.15 to 0.26 dB at 27 C and
1.8 V, so a die can land up to half a step from the target, and the frozen
code's drift itself spreads with mismatch (sigma 0.12 dB at ff_hot_lv and
0.09 dB at ff_cold_rhigh), on top of a nominal span of -0.97 to +0.25 dB
across the eleven corners. The span alone is wider than the 1 dB window
once the points inside the supply range are counted.

Trim reach at the production points
-----------------------------------

The production trim chooses its code at 27 C and 1.8 V, so whether a die
can be trimmed depends on its untrimmed gain there and on the range of the
4-bit ladder in bias_gm. ``make reach`` runs the bench ``reach``
(bukas/reach.py) of doc/reach.toml at the fifteen production points, every
process of the kit with low, nominal and high passives (res and cap
together), all at 27 C and 1.8 V. Each point takes the top-step gain at all
16 trim codes and, at trim code 8, the block terms of the model, whose
product is the top-step gain::

    |S21|(7, 8) = 2 |Yin(8)| |c(7, 8)| |Zt(8)|

The span is the gain at code 15 less that at code 0, and the reach leaves
out one step at each end (code 14 less code 1), since a die can land half a
step from the target. A point reaches the 9.33 dB target when the target
lies between its gains at codes 0 and 15. The tables are printed by ``make
reach`` into build/reach/tables.rst and are copied here unchanged, so a new
run replaces them whole. The figures below come from ``make reach`` on
commit 04841f2, with mirror_array extracted (capacitance only) and the
other cells schematic, nominal devices without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 10 9 9 10 10 14

   * - Point
     - Code 8
     - Code 0
     - Code 15
     - Span
     - Reach
     - Largest step
     - Smallest step
     - Reaches 9.33 dB
   * - tt_rlow
     - 9.74 dB
     - 8.16 dB
     - 11.02 dB
     - 2.86 dB
     - 2.48 dB
     - 0.207 dB
     - 0.173 dB
     - yes
   * - tt
     - 8.77 dB
     - 6.79 dB
     - 10.41 dB
     - 3.62 dB
     - 3.14 dB
     - 0.253 dB
     - 0.229 dB
     - yes
   * - tt_rhigh
     - 7.49 dB
     - 5.16 dB
     - 9.46 dB
     - 4.31 dB
     - 3.73 dB
     - 0.295 dB
     - 0.277 dB
     - yes
   * - ss_rlow
     - 9.85 dB
     - 8.31 dB
     - 11.03 dB
     - 2.72 dB
     - 2.36 dB
     - 0.202 dB
     - 0.157 dB
     - yes
   * - ss_nominal
     - 8.96 dB
     - 7.02 dB
     - 10.55 dB
     - 3.54 dB
     - 3.07 dB
     - 0.251 dB
     - 0.218 dB
     - yes
   * - ss_rhigh
     - 7.75 dB
     - 5.43 dB
     - 9.68 dB
     - 4.26 dB
     - 3.69 dB
     - 0.296 dB
     - 0.269 dB
     - yes
   * - ff_rlow
     - 9.12 dB
     - 7.52 dB
     - 10.45 dB
     - 2.93 dB
     - 2.54 dB
     - 0.207 dB
     - 0.184 dB
     - yes
   * - ff_nominal
     - 8.12 dB
     - 6.16 dB
     - 9.79 dB
     - 3.63 dB
     - 3.15 dB
     - 0.249 dB
     - 0.235 dB
     - yes
   * - ff_rhigh
     - 6.86 dB
     - 4.57 dB
     - 8.83 dB
     - 4.26 dB
     - 3.69 dB
     - 0.287 dB
     - 0.279 dB
     - no, 0.50 dB short
   * - sf_rlow
     - 9.25 dB
     - 7.48 dB
     - 10.67 dB
     - 3.18 dB
     - 2.76 dB
     - 0.231 dB
     - 0.191 dB
     - yes
   * - sf_nominal
     - 8.05 dB
     - 5.83 dB
     - 9.88 dB
     - 4.05 dB
     - 3.51 dB
     - 0.284 dB
     - 0.254 dB
     - yes
   * - sf_rhigh
     - 6.53 dB
     - 3.91 dB
     - 8.74 dB
     - 4.83 dB
     - 4.19 dB
     - 0.332 dB
     - 0.310 dB
     - no, 0.59 dB short
   * - fs_rlow
     - 10.12 dB
     - 8.68 dB
     - 11.28 dB
     - 2.59 dB
     - 2.25 dB
     - 0.187 dB
     - 0.156 dB
     - yes
   * - fs_nominal
     - 9.33 dB
     - 7.55 dB
     - 10.82 dB
     - 3.27 dB
     - 2.84 dB
     - 0.227 dB
     - 0.208 dB
     - yes
   * - fs_rhigh
     - 8.25 dB
     - 6.16 dB
     - 10.03 dB
     - 3.87 dB
     - 3.35 dB
     - 0.264 dB
     - 0.250 dB
     - yes

The terms at trim code 8 follow, Yin in dB of 1 S and Zt in dB of 1 ohm,
with each term's shift from tt. The shifts of Yin, c(7) and Zt add up to
the shift of the gain, because the terms' product matches the top-step gain
to within 0.0001 dB at every point.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 10 10 10 10 10 10

   * - Point
     - Yin (dB S)
     - c(7) (dB)
     - Zt (dB ohm)
     - I(8)
     - Yin shift
     - c shift
     - Zt shift
     - Gain shift
   * - tt_rlow
     - -27.61
     - -2.19
     - 33.52
     - 200.1 uA
     - +1.15
     - +0.53
     - -0.70
     - +0.98
   * - tt
     - -28.76
     - -2.72
     - 34.22
     - 156.8 uA
     - +0.00
     - +0.00
     - +0.00
     - +0.00
   * - tt_rhigh
     - -29.86
     - -3.33
     - 34.66
     - 129.9 uA
     - -1.10
     - -0.61
     - +0.44
     - -1.28
   * - ss_rlow
     - -27.47
     - -2.11
     - 33.40
     - 200.4 uA
     - +1.29
     - +0.61
     - -0.82
     - +1.08
   * - ss_nominal
     - -28.54
     - -2.61
     - 34.10
     - 156.7 uA
     - +0.21
     - +0.11
     - -0.12
     - +0.20
   * - ss_rhigh
     - -29.59
     - -3.20
     - 34.52
     - 129.6 uA
     - -0.83
     - -0.48
     - +0.30
     - -1.02
   * - ff_rlow
     - -28.10
     - -2.43
     - 33.62
     - 199.8 uA
     - +0.66
     - +0.29
     - -0.60
     - +0.35
   * - ff_nominal
     - -29.26
     - -2.97
     - 34.34
     - 156.9 uA
     - -0.51
     - -0.25
     - +0.11
     - -0.65
   * - ff_rhigh
     - -30.37
     - -3.58
     - 34.79
     - 130.2 uA
     - -1.61
     - -0.86
     - +0.56
     - -1.91
   * - sf_rlow
     - -27.87
     - -2.40
     - 33.51
     - 196.9 uA
     - +0.89
     - +0.32
     - -0.72
     - +0.49
   * - sf_nominal
     - -29.11
     - -3.05
     - 34.19
     - 154.4 uA
     - -0.35
     - -0.33
     - -0.03
     - -0.72
   * - sf_rhigh
     - -30.29
     - -3.82
     - 34.62
     - 127.9 uA
     - -1.53
     - -1.10
     - +0.40
     - -2.23
   * - fs_rlow
     - -27.39
     - -2.04
     - 33.53
     - 203.6 uA
     - +1.36
     - +0.68
     - -0.69
     - +1.35
   * - fs_nominal
     - -28.45
     - -2.49
     - 34.25
     - 159.5 uA
     - +0.30
     - +0.23
     - +0.03
     - +0.56
   * - fs_rhigh
     - -29.48
     - -3.00
     - 34.71
     - 132.1 uA
     - -0.72
     - -0.28
     - +0.48
     - -0.51

The last table splits the spread by block: between the highest and lowest
point, between the highest and lowest process at nominal passives, and from
low to high passives at each process.

.. list-table::
   :header-rows: 1
   :widths: 22 26 13 13 13 13

   * - Spread
     - Points
     - Gain
     - Yin
     - c(7)
     - Zt
   * - all points
     - fs_rlow less sf_rhigh
     - +3.59
     - +2.89
     - +1.78
     - -1.08
   * - process, nominal passives
     - fs_nominal less sf_nominal
     - +1.28
     - +0.66
     - +0.56
     - +0.06
   * - passives at tt
     - tt_rhigh less tt_rlow
     - -2.25
     - -2.25
     - -1.14
     - +1.14
   * - passives at ss
     - ss_rhigh less ss_rlow
     - -2.10
     - -2.12
     - -1.09
     - +1.12
   * - passives at ff
     - ff_rhigh less ff_rlow
     - -2.26
     - -2.27
     - -1.15
     - +1.16
   * - passives at sf
     - sf_rhigh less sf_rlow
     - -2.72
     - -2.42
     - -1.41
     - +1.11
   * - passives at fs
     - fs_rhigh less fs_rlow
     - -1.87
     - -2.08
     - -0.96
     - +1.17

The untrimmed gain at code 8 spreads 3.59 dB, from 6.53 dB (sf_rhigh) to
10.12 dB (fs_rlow). The passives carry most of it. From low to high
passives the gain falls by 1.87 dB (fs) to 2.72 dB (sf), with the reference
current, which falls from about 200 uA to about 130 uA. Yin falls by 2.1 to
2.4 dB and c(7) by 1.0 to 1.4 dB, while Zt rises by 1.1 to 1.2 dB with RB,
the poly load of the common-gate stage, and takes back about a third of the
loss. Over process at nominal passives the gain spreads 1.28 dB, from sf
(8.05 dB) to fs (9.33 dB), of which Yin carries 0.66 dB, c(7) 0.56 dB and
Zt 0.06 dB. The reference current moves by less than 4 percent with
process (154.4 to 159.5 uA at nominal passives).

The ladder cannot reach the target at ff_rhigh and sf_rhigh, where code 15
gives 8.83 dB and 8.74 dB, 0.50 dB and 0.59 dB short. At tt_rhigh code 15
is only 0.13 dB above the target. At the other end no point needs a code
below 0, since the highest gain at code 0 is 8.68 dB (fs_rlow), 0.65 dB
under the target. The span grows with the resistance, from 2.59 dB
(fs_rlow) to 4.83 dB (sf_rhigh), but the gain at code 15 still falls by
1.25 dB (fs) to 1.93 dB (sf) from low to high passives. The range therefore
falls short on the high-resistance side and has margin to spare on the
low-resistance side.

Mismatch
--------

``make mismatch`` runs ``steps`` at tt over 300 fixed-seed mismatch samples
(the seeds that signoff gives samples 1 to 300) and prints the mean, the
standard deviation and the worst of each sample's largest step error.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Run
     - Mean
     - Sigma
     - Mean + 3 sigma
     - Worst
   * - landed design, schematic, before the revision for the corners
     - 0.052 dB
     - 0.014 dB
     - 0.094 dB
     - 0.101 dB
   * - mirror_array extracted (joined), other cells schematic, after the
       revision (commit "Layout fault: a unit of branch 6 drawn in branch
       7, caught by LVS")
     - 0.302 dB
     - 0.052 dB
     - 0.456 dB
     - 0.457 dB
   * - mirror_array extracted (joined), cascode contacts at a fifth of
       the finger (commit "Cascode contacts cover a fifth of the finger, so
       a steered-away branch leaks less into node a")
     - 0.159 dB
     - 0.031 dB
     - 0.252 dB
     - 0.271 dB

Most of the step error on the drawn array is systematic. With the first
contacts the nominal run gave 0.294 dB at tt, and mismatch added a sigma of
0.052 dB to the largest step error. With the shorter cascode contacts the
nominal run gives 0.130 dB at tt and the sigma is 0.031 dB. The 3-sigma
figure stays under the 0.7 dB of the step_error_3sigma row.

The transient bench was also run over 16 fixed-seed mismatch samples at tt
(``signoff sim signoff/bukas.toml tran --corner tt --samples 16``, same
commit and view). The gain 100 ns after each code change stayed within
0.016 to 0.034 dB of its final value against the 0.1 dB of the
gain_settling row. The ladder error of the function row, which is held at
the nominal of each corner, ranged from 0.64 to 1.09 dB over the samples,
and two of the 16 samples exceeded 1.0 dB.
