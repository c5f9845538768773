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
step from the target. A point reaches the production target (TARGET_DB in
bukas/trim.py, 9.20 dB) when the target lies between its gains at codes 0
and 15. The tables are printed by ``make reach`` into
build/reach/tables.rst and are copied here unchanged, so a new run replaces
them whole. The figures below come from ``make reach`` on the final design of the
trim reach, with vcasp from the high-Vt diode (commit 7085e05), with
mirror_array extracted
(capacitance only) and the other cells schematic, nominal devices without
mismatch.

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
     - Reaches 9.2 dB
   * - tt_rlow
     - 9.67 dB
     - 8.26 dB
     - 10.86 dB
     - 2.60 dB
     - 2.25 dB
     - 0.184 dB
     - 0.157 dB
     - yes
   * - tt
     - 9.32 dB
     - 7.61 dB
     - 10.78 dB
     - 3.17 dB
     - 2.75 dB
     - 0.220 dB
     - 0.199 dB
     - yes
   * - tt_rhigh
     - 8.70 dB
     - 6.69 dB
     - 10.41 dB
     - 3.72 dB
     - 3.22 dB
     - 0.255 dB
     - 0.237 dB
     - yes
   * - ss_rlow
     - 9.48 dB
     - 8.03 dB
     - 10.67 dB
     - 2.64 dB
     - 2.28 dB
     - 0.189 dB
     - 0.159 dB
     - yes
   * - ss_nominal
     - 9.16 dB
     - 7.39 dB
     - 10.63 dB
     - 3.24 dB
     - 2.80 dB
     - 0.227 dB
     - 0.203 dB
     - yes
   * - ss_rhigh
     - 8.55 dB
     - 6.48 dB
     - 10.29 dB
     - 3.81 dB
     - 3.30 dB
     - 0.265 dB
     - 0.243 dB
     - yes
   * - ff_rlow
     - 9.40 dB
     - 8.10 dB
     - 10.52 dB
     - 2.42 dB
     - 2.09 dB
     - 0.167 dB
     - 0.146 dB
     - yes
   * - ff_nominal
     - 9.08 dB
     - 7.51 dB
     - 10.44 dB
     - 2.93 dB
     - 2.54 dB
     - 0.200 dB
     - 0.184 dB
     - yes
   * - ff_rhigh
     - 8.50 dB
     - 6.67 dB
     - 10.10 dB
     - 3.43 dB
     - 2.97 dB
     - 0.231 dB
     - 0.218 dB
     - yes
   * - sf_rlow
     - 9.23 dB
     - 7.66 dB
     - 10.54 dB
     - 2.88 dB
     - 2.49 dB
     - 0.204 dB
     - 0.174 dB
     - yes
   * - sf_nominal
     - 8.73 dB
     - 6.82 dB
     - 10.35 dB
     - 3.53 dB
     - 3.05 dB
     - 0.246 dB
     - 0.221 dB
     - yes
   * - sf_rhigh
     - 7.96 dB
     - 5.72 dB
     - 9.87 dB
     - 4.15 dB
     - 3.59 dB
     - 0.286 dB
     - 0.265 dB
     - yes
   * - fs_rlow
     - 9.99 dB
     - 8.70 dB
     - 11.07 dB
     - 2.37 dB
     - 2.05 dB
     - 0.167 dB
     - 0.143 dB
     - yes
   * - fs_nominal
     - 9.76 dB
     - 8.21 dB
     - 11.09 dB
     - 2.88 dB
     - 2.49 dB
     - 0.199 dB
     - 0.180 dB
     - yes
   * - fs_rhigh
     - 9.26 dB
     - 7.46 dB
     - 10.82 dB
     - 3.36 dB
     - 2.91 dB
     - 0.229 dB
     - 0.214 dB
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
     - -27.68
     - -2.20
     - 33.54
     - 197.1 uA
     - +0.80
     - +0.36
     - -0.81
     - +0.35
   * - tt
     - -28.49
     - -2.56
     - 34.35
     - 167.1 uA
     - +0.00
     - +0.00
     - +0.00
     - +0.00
   * - tt_rhigh
     - -29.29
     - -2.95
     - 34.91
     - 146.0 uA
     - -0.80
     - -0.39
     - +0.56
     - -0.62
   * - ss_rlow
     - -27.72
     - -2.16
     - 33.35
     - 187.8 uA
     - +0.76
     - +0.40
     - -1.00
     - +0.16
   * - ss_nominal
     - -28.48
     - -2.53
     - 34.14
     - 159.5 uA
     - +0.01
     - +0.04
     - -0.21
     - -0.16
   * - ss_rhigh
     - -29.24
     - -2.92
     - 34.69
     - 139.6 uA
     - -0.75
     - -0.36
     - +0.34
     - -0.78
   * - ff_rlow
     - -27.95
     - -2.38
     - 33.71
     - 208.0 uA
     - +0.53
     - +0.18
     - -0.64
     - +0.08
   * - ff_nominal
     - -28.76
     - -2.73
     - 34.55
     - 175.9 uA
     - -0.28
     - -0.17
     - +0.20
     - -0.24
   * - ff_rhigh
     - -29.56
     - -3.09
     - 35.13
     - 153.6 uA
     - -1.07
     - -0.53
     - +0.78
     - -0.82
   * - sf_rlow
     - -27.92
     - -2.41
     - 33.54
     - 195.8 uA
     - +0.57
     - +0.15
     - -0.81
     - -0.09
   * - sf_nominal
     - -28.78
     - -2.85
     - 34.34
     - 165.9 uA
     - -0.30
     - -0.29
     - -0.00
     - -0.59
   * - sf_rhigh
     - -29.64
     - -3.32
     - 34.90
     - 145.0 uA
     - -1.15
     - -0.76
     - +0.55
     - -1.36
   * - fs_rlow
     - -27.49
     - -2.06
     - 33.53
     - 198.6 uA
     - +0.99
     - +0.50
     - -0.82
     - +0.67
   * - fs_nominal
     - -28.24
     - -2.37
     - 34.35
     - 168.4 uA
     - +0.25
     - +0.19
     - +0.00
     - +0.44
   * - fs_rhigh
     - -28.98
     - -2.70
     - 34.92
     - 147.2 uA
     - -0.50
     - -0.13
     - +0.57
     - -0.06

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
     - +2.03
     - +2.14
     - +1.26
     - -1.38
   * - process, nominal passives
     - fs_nominal less sf_nominal
     - +1.03
     - +0.54
     - +0.48
     - +0.00
   * - passives at tt
     - tt_rhigh less tt_rlow
     - -0.98
     - -1.61
     - -0.75
     - +1.38
   * - passives at ss
     - ss_rhigh less ss_rlow
     - -0.94
     - -1.51
     - -0.76
     - +1.34
   * - passives at ff
     - ff_rhigh less ff_rlow
     - -0.90
     - -1.61
     - -0.72
     - +1.42
   * - passives at sf
     - sf_rhigh less sf_rlow
     - -1.27
     - -1.72
     - -0.91
     - +1.36
   * - passives at fs
     - fs_rhigh less fs_rlow
     - -0.73
     - -1.49
     - -0.63
     - +1.40

The untrimmed gain at code 8 spreads 2.03 dB, from 7.96 dB (sf_rhigh) to
9.99 dB (fs_rlow). From low to high passives it falls by 0.73 dB (fs) to
1.27 dB (sf). The reference still falls with the resistance (197 to 146 uA
at tt), and Yin and c(7) with it, but Zt, which holds RB, now takes back
most of that loss. Over process at nominal passives the gain spreads
1.03 dB, from sf to fs, carried by Yin and c(7), so by the PMOS mirror and
the input stage rather than by the reference.

Every point reaches the target. The least room is at fs_rlow, where code 1
lies 0.33 dB under the target, and at sf_rhigh, where code 14 lies 0.40 dB
above it. No step exceeds 0.286 dB (sf_rhigh), and the steps at one point
lie within 15 percent of the largest, so the ladder is close to even in dB. The
untrimmed gain's spread over mismatch (the trim over 30 fixed-seed samples,
below) is 0.21 to 0.44 dB per sigma, so three sigma is not covered at the
two end points; the sign-off corners with mismatch used codes 4 to 14.

Before the bias change (``make reach`` on commit 04841f2, the same views)
the gain at code 8 spread 3.59 dB, from 6.53 dB (sf_rhigh) to 10.12 dB
(fs_rlow), the passives moved it by 1.87 to 2.72 dB with the reference
falling from about 200 to 130 uA, and the ladder fell 0.50 dB (ff_rhigh) and
0.59 dB (sf_rhigh) short of the target of that design, 9.33 dB.

Trimmed gain over mismatch
--------------------------

The trim was run on 30 fixed-seed mismatch samples at five corners
(``signoff sim signoff/bukas.toml trim --samples 30`` on commit f435d7c at ff_hot_lv,
ss_cold_hv, ff_cold_rhigh, ff_hot_lv_rhigh and ff_zero_hv, mirror_array
extracted). Each sample is trimmed on its own at 27 C and 1.8 V and then
read at the corner.

.. list-table::
   :header-rows: 1
   :widths: 20 16 10 18 18 12

   * - Corner
     - Trimmed gain
     - Outside
     - Untrimmed sigma (27 C, code 8)
     - Drift sigma and range
     - Codes
   * - ff_hot_lv
     - 8.39 to 8.59 dB
     - 23 of 30
     - 0.21 dB
     - 0.040 dB, -1.00 to -0.82 dB
     - 4 to 10
   * - ss_cold_hv
     - 9.02 to 9.33 dB
     - 0
     - 0.44 dB
     - 0.155 dB, -0.31 to +0.18 dB
     - 8 to 14
   * - ff_cold_rhigh
     - 8.83 to 9.25 dB
     - 0
     - 0.34 dB
     - 0.124 dB, -0.54 to -0.07 dB
     - 9 to 14
   * - ff_hot_lv_rhigh
     - 8.39 to 8.64 dB
     - 13 of 30
     - 0.34 dB
     - 0.037 dB, -0.83 to -0.67 dB
     - 9 to 14
   * - ff_zero_hv
     - 9.38 to 9.67 dB
     - 20 of 30
     - 0.34 dB
     - 0.031 dB, +0.27 to +0.39 dB
     - 9 to 14

The sign-off run on commit f97c566, with the array's new wiring, gives 60
of 150 outside (25, 0, 0, 17 and 18 at the five corners in the order of the
table). The sign-off run on commit 0f857b3, with vcasp from the high-Vt
diode, gives 60 of 150 as well (22, 0, 0, 23 and 15). The drift is the
largest of the frozen code's and of codes 0, 8 and 15.
Every sample finds its code inside the ladder, so the misses come from the
drift, which spans about 1 dB between the same die at ff, 1.9 V, 0 C and
at ff, 1.7 V, 105 C. That is the whole window, before half a trim step and
the mismatch are added. The core's own share of the
mismatch is small: the reference over 30 samples of bias_gm alone (tt,
27 C, code 8) spreads 1.32 % per sigma, against 1.49 % for the old core.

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

Wire resistance
---------------

``make wires`` runs the steps and headroom benches at tt, ss_hot,
ss_hot_rlow and ff_hot_lv, and the array's own bench at tt and ss_hot, on
Magic's extraction of mirror_array with wire resistance, joined as for the
rows. The same GDS (commit f97c566) was extracted four times in a row in a
clean clone, and the four netlists differ. The third holds 2560 wire
resistors and the others 2556, and the first, second and fourth hold the
same resistor and capacitor values but connect some of them at other
nodes. The bias and the other cells were the same in every run.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Extraction
     - Step error, tt
     - ss_hot
     - ss_hot_rlow
     - ff_hot_lv
     - Array's own, ss_hot
     - Headroom, ss_hot_rlow
   * - 1
     - 0.260 dB
     - 0.302 dB
     - 0.247 dB
     - 0.287 dB
     - 0.293 dB
     - -0.016 V
   * - 2
     - 0.369 dB
     - 0.452 dB
     - 0.385 dB
     - 0.352 dB
     - 0.444 dB
     - -0.016 V
   * - 3
     - 0.274 dB
     - 0.311 dB
     - 0.277 dB
     - 0.278 dB
     - 0.302 dB
     - -0.016 V
   * - 4
     - 0.260 dB
     - 0.302 dB
     - 0.247 dB
     - 0.287 dB
     - not run
     - -0.016 V

The headroom and the mirror budget (+0.011 V at ss_hot_rlow, trim code 15)
do not move between extractions, while the step error does, so the spread
sits in the couplings of node a. The headroom margin at ss_hot_rlow misses
on every extraction, limited by the mirror diode unit at trim code 15. The
capacitance-only extraction, on which the rows run, gave the same netlist
in CI and in two more extractions in a clean clone.

With vcasp from the high-Vt diode (commit 7085e05, "Mirror cascode bias
from a high-Vt diode at L = 1 um, which follows the mirror units over
process"; the layout script unchanged since commit 9289323), ``make wires``
gave the figures below. The GDS was then extracted with resistance six more
times in the same working tree. These six netlists are of two kinds, three
alike in each (2560 and 2556 wire resistors), and the netlist of ``make
wires`` (2556) differs from both. Steps and headroom were run at ss_hot and
ss_hot_rlow on one netlist of each of the other two kinds
(``signoff sim signoff/bukas.toml steps headroom --corner
ss_hot,ss_hot_rlow --samples 0 -D own=...``).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Extraction
     - Step error, tt
     - ss_hot
     - ss_hot_rlow
     - ff_hot_lv
     - Array's own, ss_hot
     - Headroom, ss_hot_rlow
   * - ``make wires``
     - 0.259 dB
     - 0.295 dB
     - 0.243 dB
     - 0.288 dB
     - 0.286 dB
     - +0.0029 V
   * - second kind
     - not run
     - 0.304 dB
     - 0.274 dB
     - not run
     - not run
     - +0.0029 V
   * - third kind
     - not run
     - 0.296 dB
     - 0.244 dB
     - not run
     - not run
     - +0.0029 V

The headroom margin in ``make wires`` is +0.080 V at tt, +0.034 V at
ss_hot, +0.0029 V at ss_hot_rlow (the mirror diode unit at trim code 15)
and +0.0086 V at ff_hot_lv (the diode's cascode at code 0), the mirror
budget +0.014 V at ss_hot_rlow and +0.151 V at ff_hot_lv, and the array's
own step error 0.260 dB at tt. The step error and the headroom meet their
limits on every netlist of these runs. One of the four earlier extractions
gave 0.45 dB at ss_hot on the earlier bias; those netlists were not kept,
so whether that kind is among the three is not known, and Magic's
extraction with resistance stays unrepeatable. ``make wires`` exits 1,
because ``signoff sim`` also prints mirror_budget_hot at tt, a corner that
the row does not take, where it reads -0.0003 V (+0.0047 V on the
capacitance-only extraction).

