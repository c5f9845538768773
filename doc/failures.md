# Design failures

Each entry is a failure met while the amplifier was brought up at the typical
corner, with its cause and the fix that the schematics now carry. Figures come
from the schematic at tt, unless a corner is named, as it stood when the
failure was found. They were read from `signoff sim` runs of the bench named
in the entry or from operating-point and AC decks run by hand on the same
netlists; those runs are not kept.

## Sink servo starved

The servo's NMOS input pair sat in triode and node b ran far from vrb. The
diode loads were pfet_01v8 devices needing about 1.18 V of Vsg, which left the
pair no drain headroom under a 1.34 V common mode. The loads are now
pfet_01v8_lvt at L = 2 um and the tail current was cut.

## vrb dragged by the common-gate resistor

With the servo reference taken from the vrb line, the residual current through
RB pulled the vrb divider (about 5.7 kohm Thevenin), vrb moved to 1.65 V and M6 went into triode.
The servo now compares node b with vrs, an unloaded twin of the vrb divider
with its own MIM decoupling, so the reference does not depend on the current
through RB.

## Sinks unable to trim

M4 carried more current than M6 supplied, so node a needed current from the
sinks in the wrong direction and the servo railed. M4 is now 2.2 mA against
2.5 mA from M6, and the sinks always have current to absorb.

## Mirror units in triode

vcasp sat at 0.58 V and left the mirror units about 0.2 V of Vsd. The copy
ratio moved with the code and the gain was about 4 dB low. The vcasp reference
device was narrowed (W = 2 um) so that vcasp is about 0.31 V and the units see
about 0.42 V.

## Top steps compressed by the sink gates

With gate-switched sinks, each switched gate coupled into node a through its
Cgd and the load at node a changed with the code. The top steps came out
0.26 dB short. Every sink gate now sits on the servo line at all times and the
sink is switched in its source (MW1 to MW7, with an always-on MW0 for branch 0),
so the load on node a is the same at every code. The step error at tt fell to
0.04 dB.

## Gain 3 dB above the plan

With RB at about 130 ohm as planned, the chain gave 12.3 dB at tt (input Gm
36.7 mS, copy and division 0.85, node b 111 ohm, follower 0.52, pi network 1.15).
RB was cut to 83 ohm (res_high_po, W = 9 um, L = 1 um), which brings the top
step to 9.05 dB at mid trim.

## Negative mobility in a narrow finger

XMSN3 at W = 1.96 um per finger stopped the run with "u0 not positive" where
the model check was on. The switch is now W = 6 um in three fingers.

## Gain falling at the top trim codes

At trim codes 13 to 15 the top-step gain fell as the code rose (9.63 dB at code
13, 9.24 dB at code 15), and the trim procedure stopped, as it must. M6 was in
triode (Vsd 0.44 V against Vdsat 0.50 V at code 15) and M2 had 20 mV of margin.
M6 is now twice as wide at the same current, and the cascode bias resistor
RCAS was shortened so that M1 keeps about 0.3 V and M2 the rest. The gain now
rises from 7.30 dB at code 0 to 10.15 dB at code 15.

## Servo too slow at power-up

With a 0.5 uA tail the servo output slewed at 0.026 V/us, so the sinks took
about 40 us to reach their level after power-up and the transient bench saw
almost no gain in its first codes. The pair now runs at 3 uA with 110 kohm of
res_high_po in each source, which keeps the unity-gain frequency under 1 MHz
at code 7, and the loop settles within 20 us of the supply ramp.

## Transient gain 0.8 dB low

The transient bench at the default truncation-error tolerance took about 7
points per carrier cycle, and the matching networks were detuned by the
integration, so the top code read 8.24 dB against 9.06 dB from the
S-parameter run. With trtol = 1 the run takes 18 points per cycle and reads
8.94 dB.

## Trim refused at slow transistors with low-resistance passives

At ss with res and cap low, the production search at 27 C and 1.8 V found
the top-step gain falling from 8.972 dB at trim code 10 to 8.962 dB at code
11, so the trim procedure refused the die and no trimmed row had a figure
at ss_cold_rlow or ss_hot_rlow (``make crossings``, schematic). At 105 C
and 1.7 V the supply current was 20.6 mA at code 8. Low resistance raises
the constant-gm current as 1/R^2 while slow devices need more Vgs for it,
so the mirror diode and the input cascode run out of headroom.

## Gain falling with the trim code at fast transistors and low supply

At ff_hot_lv (ff, 1.7 V, 105 C, passives low) the top-step gain fell by
0.052 dB from one trim code to the next, the code chosen at 27 C gave
6.74 dB, and the supply current was 19.7 mA (``make crossings``,
schematic). The top-step gain had drifted by -2.58 dB from 27 C and 1.8 V
at code 15, most of it in the mirror's copy.

## Drift at the frozen code at the crossings

At ss_cold_hv, ff_cold_rhigh and ff_hot_rhigh the frozen code's gain moved
by +0.67, +0.98 and -1.37 dB (``make crossings``, schematic), against
+/- 0.3 dB. The gain's temperature slope is about -1 dB over -40 to 105 C
at tt and twice that at ff, and RB's contact head does not follow the bias
resistor over the resistor corners.

## Mirror diode starved at the slow hot crossing

At ss_hot_rlow and trim code 15 the mirror diode needed 1.154 V of Vsg, MD
sat 0.107 V short of its saturation margin and M2 0.069 V short
(``headroom``, schematic). The 1.05 um unit ran at 1.8 times its tt current
there. The units are now 3 um wide, in the diode, the branches and both
steering cascodes, and vcasp comes from a long, wide diode.

## Input Gm falling with temperature

From 27 C to 105 C at ff the input Gm fell by 0.77 dB, because M1's current
rose 5 percent while the reference rose 19 percent (AC probe deck and
``trim``, schematic). The bias copy MRvbn1 was 4 um wide and sat in another
width bin of the model than M1's 5 um fingers. Drawn as one 5 um finger, it
tracks M1, and the Gm slope from 27 C to 105 C fell from -0.59 to -0.11 dB
at tt and from -1.21 to -0.73 dB at ff.

## Diode cascode in triode after the units widened

With the wider units, MC (the diode leg's always-on cascode) was 0.118 V
short of its margin at ff_hot_lv and trim code 15 (``headroom``,
schematic), because vcasp came from a short, narrow diode that did not
follow |Vtp|. vcasp now comes from a pfet diode of L 1.5 um and W 30 um
with a 21 um sink, which follows the units at both hot crossings.

## Common-gate bias copy in triode, node a out of its window

At ss_hot_rlow the vcg copy was 0.179 V short of saturation with vcg at
1.54 V, and node a sat at 0.365 V at ss_cold code 0 and 0.749 V at ff_hot
(``headroom``, schematic). vcg is now set by a share of the supply through
RTcg plus a copy of the reference, so node a stays within 0.55 to 0.75 V.

## Trim switches a large share of their sections

At ss_hot and trim code 15 the switches were 15 to 17 percent of their
sections (``headroom``, schematic), so each code would drift on its own
with the switches' temperature coefficient. They are eight times wider
(80 to 640 um, 1.7 percent of each section), and the sections were scaled
by 0.85 to keep the trim range.

## Reference current moving with the supply

From 1.7 V to 1.9 V at ss_cold the reference rose 7.8 percent through the
channel-length modulation of the core at L 1 um (``startup`` and probe
decks, schematic). At L 2 um it rises 4.1 percent.

## Follower current source in triode

M8 was 0.019 V short of its margin at ss_hot_rlow and trim code 15
(``headroom``, schematic). It is now 400 um wide.

## Residue off with a plain copy of M6

With M6C, a copy of M6, driving M4's diode directly, M6 minus M4 came out at
3.8 to 5.0 percent of the mirror's current, 4.96 percent at ff_hot_lv
(operating-point decks, schematic). M6C drained about 0.4 V deeper than M6,
M4D sat at its own Vgs rather than at node a's level, and both errors moved
with the supply. A cascode MCN at vcg, of M5's current density, now sets
M4D's drain at node a's level, and the residue is 3.3 to 4.7 percent at
every corner.

## Servo unity gain over 1 MHz at the cold corners

With the residue sink on the line the servo's unity gain at code 7 rose to
1.74 MHz at ff_cold and 1.14 to 1.38 MHz at the cold crossings (``servo``,
schematic), because the sinks' gm rises at cold. The output mirror is now a
quarter copy (ML3, ML4) and CI 12.8 pF, which gives 0.82 MHz at most.

## Slow servo at power-up

After the slower servo, code 7 read -50 dB in the transient at ss_cold
(``tran``, schematic): the sink line slewed up from 0 V at 0.035 V/us and
took 27 us at ss_cold and 40 us at ss_hot, and ``supply`` read an unsettled
current. A start-up boost (MBQ, MBN, MBO) pulls the line up while the input
pair is starved after power-up and is off in operation. The servo now
settles 4 to 15 us after the supply ramp.

## Integrator referred to vbn4

Tying CI to vbn4 instead of vss, tried as the power-up fix, raised the sink
line's impedance at 2.44 GHz from about 4 to 40 ohm, and the sinks fed node
a's signal back, so the top step lost 0.11 dB at ff_cold (``steps``,
schematic). CI is on vss again, with the start-up boost.

## Settling after the 7 to 6 code change

When MW7 opened, MK7 released its gate charge into the sink line (+7.5 mV),
M5 gained 0.12 mA and node b fell 85 mV until the servo recovered, so the
gain 100 ns after the edge was 0.083 dB off at ff_hot (``tran``,
schematic). The sink unit is now 0.735/0.42 um, half the gate area at the
same W/L, and the error is 0.060 to 0.067 dB.

## Servo offset

V(b) - vrs was +10 to +18 mV at every corner (operating-point decks and
``steps``, schematic), because ML3 and ML4, and MN2 and MN1, sat at unequal
drain voltages. vrb followed node b through RB (2.4 uA), so V(b) - vrb read
only 0.2 mV and hid it. ML3 is now 8 percent wider, and the offset is -3.6 to
+3.8 mV. ``steps`` now prints V(b) - vrs.

## First drawn array, 1.31 dB of step error

The first drawn array gave a step error of 1.31 dB at tt (``array``,
extracted). The a and in tracks ran side by side through the cascode rows
(53 fF between them), each x node coupled 0.45 fF per unit into a, so
branches steered to vss leaked into node a, and every x net carried 40 to
50 fF of straps and links whatever its size (8 fF per unit for branch 1
against 3.5 fF for branch 7). Tracks a and in are now local to their own
bands, vdd runs between a and the x wiring, and branches 1 and 2 sit whole
at the centre.

## Cascode contacts leaking into node a

With metal over both contacts along each cascode finger the x-to-a coupling
was still 0.2 fF per unit, and at code 0 the 174 steered-away units leaked
into a 17-unit signal: 0.44 dB at tt and 0.60 to 0.64 dB at ss
(``array``, extracted). The contacts are now on local interconnect only, a
leaves each cascode finger downwards and x upwards (0.12 fF per unit), and
branch 0 sits beside the diode.

## Node a open after a via split

LVS found node a open: a stub's via1 overlapped a strap's via2 and split it
below its minimum size, so no cut was written. The straps now sit on column
boundaries, and the gain straps keep clear of the selector gates.

## Latch-up spacing

Removing the well taps from every cascode row broke the kit's latch-up rule
LU.3 in Magic's DRC. One tap row is kept among them.

## Gain lost to the drawn array

On the extracted array the top-step gain at tt fell from 9.15 to 7.55 dB
before trim and the trim chose code 15 (``trim``, extracted), because the
wiring on in (about 283 fF), a (about 273 fF) and the x nodes, and the
single-finger units' own diffusion, lower the mirror's poles. RB went from
ten to eight units of the bias resistor's unit (80 to 100 ohm), which gives
8.94 dB at code 8 at tt.

## Step error on the drawn array at the slow corners

On the extracted array the step error was 0.436 dB at ss_hot against 0.4 dB,
array_step_error 0.429 dB at ss_hot, and the function row 1.12 dB at
ff_hot_rhigh (``signoff run``, mirror_array extracted). Code 0 came out
0.8 dB high at tt. With the capacitors between node a and the x nodes taken
out of the extraction, the step error at tt fell from 0.294 to 0.12 dB
(``steps``, edited copy of the joined netlist), so the steered-away branches
were still leaking into a. Of the 0.25 fF per unit between x and a, 0.2 fF
was the cascode finger's own contacts, full-length strips of local
interconnect facing each other across the gate. The cascodes' contacts now
cover a fifth of the finger at its middle, with x leaving upwards and a
downwards, and the coupling is 0.12 fF per unit. The step error is 0.13 dB
at tt and 0.21 dB at ss_hot, array_step_error 0.20 dB at ss_hot and the
function row 0.82 dB at ff_hot_rhigh (``steps``, ``array`` and ``tran``,
extracted).

## Layout fault that built nothing

The planted fault branch1_mirrored stopped the layout script with "no room
for a strap of gain6", because branch 1's straps, moved to the outer bands,
left no free column for a gain strap in the sink band below. A band whose
straps find no room now takes one more column, and so does its mirror
image. The nominal array is unchanged (its extraction is identical), and the
fault builds and is caught by array_step_error (0.54 dB at ss_hot, the first
step short).

## Drift at the frozen code, third attempt

The third attempt at gain_drift was an analysis of every term inside the
architecture, with probe decks on the extracted array and ``trim`` at the
eleven corners (mirror_array extracted, commit "Cascode contacts cover a
fifth of the finger, so a steered-away branch leaks less into node a"). The
worst drift is still -0.97 dB at ff_hot_lv (trim code 15) and -0.85 dB at
ss_cold (code 0). The supply and temperature terms were measured apart:

- From 1.8 to 1.7 V at 27 C the gain falls 0.31 to 0.53 dB. With every bias
  line held ideal (vbn1, vbn4, vbn8, vbp6, vcas) the fall shrinks only from
  0.38 to 0.20 dB at ss, so at most about 0.18 dB of it is in the
  reference. The rest rides on nodes that follow vdd by design (d, a, b,
  out and the x nodes). Holding node b at a fixed level makes it worse
  (-0.38 against -0.32 dB), because M6 then loses its margin.
- At 1.8 V the gain falls at -40 C in every pairing of transistors and
  passives (-0.20 to -0.43 dB) and at 105 C only at ff (-0.35 to -0.54 dB).
  At ff with low-resistance passives it falls at both ends (-0.42 dB cold,
  -0.39 dB hot), which no monotonic bias law can cancel. A reference gm
  that follows M1's density would gain about 0.33 dB at ff_cold and lose
  about 0.2 dB at 105 C.
- With a perfectly supply-independent reference and vcas the drift would
  still be about -0.67 dB at ss_cold and -0.86 dB at ff_hot_lv. With the
  supply term removed altogether, temperature alone would break +/- 0.3 dB
  at seven corners.

Nothing was built. Meeting the row needs a regulated supply for the signal
path and a curvature-corrected gain law, or the copy ratio recovered at hot
in the array, each a change to the architecture. The row stays open with its
best figure.

## Trimmed gain out of its window at a frozen code

With the production target at 9.0 dB, the trimmed top-step gain was 8.16 dB
at ss_cold, 8.20 dB at ff_hot_lv, 8.32 dB at ss_cold_rlow and 8.49 dB at
ss_hot (``trim``, eleven corners, mirror_array extracted). The frozen code's
gain moves from -0.77 dB (ff_hot_lv) to +0.11 dB (ff_cold_rhigh) between
27 C, 1.8 V and the corners, a span that fits the 1 dB window only if it is
centred. The target is now 9.33 dB, and the trimmed gain is 8.54 to 9.45 dB
over the eleven corners (``trim``, same view). The margin is 0.04 dB at
ff_hot_lv.

## Supply current not settled at ff_hot_lv

At ff_hot_lv the supply testbench read 21.2 mA and then 22.0 mA over the
last 4 us of its 20 us window, so it gave no figure (``make crossings``,
mirror_array extracted). The sink line comes up on the servo's start-up boost
at about 0.06 V/us (0.8 uA into the 12.8 pF integrator) and needs about
18 us there, and M6 is out of saturation until it arrives. The final state
is correct (22.06 mA, node b 3 mV from vrs). The window is now 50 us, and
the current settles within 1 percent after 4.2 us at tt and 18.2 us at
ff_hot_lv (``supply``, same view).

## Start-up outside the loop's break

The start-up's drain (MS3) sat on pb, the mirror side of the break in
``bias_loop``, so the start-up's own loop through nb, MS2 and su never
crossed the break, and nothing bounded what MS3 passes once the core runs.
With MS3's gate tied to vdd in an edited copy of the netlist, the reference
rose from 129 to 194 uA at trim code 0 and ``bias_loop`` still passed with
8.5 dB, because a start-up held on adds negative feedback to the core
(``startup`` and ``bias_loop``, tt, mirror_array extracted). MS3's drain is
now on pbo, and ``startup`` prints MS3's current as a share of the
reference, which the row startup_current holds to 0.1 percent. The held-on
start-up passes 3.9 percent there and misses it. Once MS3 is off its
channel current ([id]) is about 1e-19 percent of the reference, and its
drain junction ([ibd], about 1.2 pA at tt) carries the rest, so the bench
reads both.

## Trimmed gain out of its window at 1.9 V and over mismatch

With the target at 9.33 dB the trimmed gain met its window at the eleven
corners, but those pair 1.9 V with -40 C, where fast transistors lose gain
in the cold. At 1.9 V the trimmed gain reads 9.82 dB at ff and 0 C and
9.58 dB at tt and 27 C (``trim`` with ``--at temp`` and ``--at vdd``,
mirror_array extracted). The frozen code's gain rises about 0.31 dB for
0.1 V of supply at tt, and no target fits the whole span in the 1 dB
window. Run on 30 mismatch dies per corner, the trim also leaves 12 dies
low at ff_hot_lv and 8 high at ss_cold_hv, because the drift spreads with
mismatch and a die can land half a step off the target. Both points at
1.9 V are now corners, and both misses stand in signoff/pending with their
figures. The cure is a smaller supply slope of the gain, which the next
attempt takes on.

## Wire resistance in the drawn array

The rows had run on Magic's capacitance-only extraction of mirror_array.
With wire resistance in (Magic's resistance extraction of the same layout,
joined by bukas/extract.py, `make wires` on the layout before this change)
the step error rose from 0.13 to 0.72 dB at tt and from 0.21 to 0.86 dB at
ss_hot (``steps``), the array's own from 0.13 to 0.72 dB at tt (``array``),
and the headroom margin fell to -0.148 V at ss_hot_rlow, where the mirror
units had left saturation (``headroom``). Magic's own netlist with
resistance, run whole with the KLU solver, gave 0.722 dB on ``array`` at tt against 0.717 dB on
the joined one, so the joining is not the cause.

The contacts of the steering cascodes were the smaller part. Keeping the
resistance of one group of nets at a time (``array`` at tt) gave 0.74 dB for
vdd alone, 0.28 dB for the x nets, a and vss, and 0.14 dB for the gate nets.
vdd reached the units through 0.34 um metal3 straps at the array's edges,
so the units' sources sat about 50 mV under the port at 6 mA, and the
diode's x0 and in nets carried its 3 mA through one strap each per band. Both
drops come straight off the units' drain-source margin.

The vdd edge straps are now 4 um wide (drop about 20 mV), the diode's
cascode has full-length contacts, and each diode band has three straps of
x0 and in. Contacts over three fifths of the steering cascodes' fingers
were tried and dropped: the headroom margin gained 6 mV at ss_hot, but the
step error rose to 0.59 dB at tt and 0.75 dB at ss_hot through the x to a
coupling. A bar joining the two vdd straps under the array took off only
0.3 mV and was dropped.

On the layout of this change, with resistance, the step error is 0.36 dB at
tt, 0.47 dB at ss_hot, 0.36 dB at ss_hot_rlow and 0.35 dB at ff_hot_lv, the
array's own 0.35 dB at tt and 0.46 dB at ss_hot, and the headroom margin
+0.050 V at tt, -0.005 V at ss_hot, -0.074 V at ss_hot_rlow and +0.021 V at
ff_hot_lv (`make wires`). At ss_hot the step error is 0.36 dB with vdd's
resistance removed and 0.40 dB with that of the x nets, a, vss and in
removed, so neither part alone closes it. At ss_hot_rlow the capacitance-only
margin is 3.6 mV, less than the drop in a unit's own contacts, so the
headroom row needs more drain-source budget in the mirror, not wiring. The
rows still run on the capacitance-only extraction and the miss stands in
signoff/pending.

## Headroom replicas held at the ports

On the extraction with resistance the headroom bench refused every corner,
because its replica unit carried 1.60 to 1.80 times the diode's unit current
(``headroom``, `make wires` on the layout before this change). The replicas
were held at the vdd port and at one named piece of each x net, which can
lie tens of millivolts from a unit's own terminals. bukas/extract.py now
names every joined terminal after its net, gate and far channel net (for
example vdd__in_x0 for the diode units' sources), and each replica reads
its own device's terminals. On the capacitance-only extraction these names
are probe wires to the one net, and the bench gives the figures it gave
before (headroom margin 3.6 mV at ss_hot_rlow on both). The replicas' gates
stay at the port of in. Held at their own gate pieces they carried 0.95 to
0.97 of the diode's unit current on this change's layout and 0.90 to 0.92 on
the one before, against 1.02 with the gates at the port, because the in net
carries the diode's current past its gates.

## Trimmed gain rising with the supply, third attempt

With the code frozen at 27 C and 1.8 V, the trimmed top-step gain read
9.58 dB at tt_hv and 9.82 dB at ff_zero_hv against 9.5 dB (``trim``,
mirror_array extracted, before the supply feed-forward). At the frozen code
the gain rose 0.30 to 0.34 dB per 0.1 V at tt, 0.32 to 0.35 dB at ss and 0.39
to 0.43 dB at ff with high-resistance passives (probe deck at 27 C, 1.7 to
1.9 V, same view). Current probes between the input stage and the array,
between the array and the common-gate stage and in M5's drain split the
0.30 dB of tt from 1.8 to 1.9 V into the input Gm (+0.11 dB), the array's
transfer from node d to node a (+0.11 dB), the division at node a
(+0.02 dB), node b (+0.02 dB) and the follower (+0.05 dB).

Two mechanisms add up. Every current rises with the supply. The reference
rises 1.5 percent per 0.1 V through the channel-length modulation of the
core. M1 rises 1.9 percent, because node d follows the supply and M1's
drain, under M2 at L 0.15 um, rises 8 mV with it. M5 rises 3.3 percent,
because MCvbp6 adds its own modulation, and M8 rises 2.3 percent, because
its drain follows node b as well. The node levels add the rest. The array's
transfer rises by about 1 dB/V with vdd minus V(a), which grows 41 mV per
0.1 V, and node b gains through M6's output conductance as vdd minus V(b)
grows. With the ground-referenced lines held and the supply-referenced lines
held to the supply, 0.12 dB per 0.1 V was still left.

Four designs were tried before the one that landed:

- A differential pair lowering the vbn1 copy as the supply rises cut the
  slope by about 0.25 dB per 0.1 V at every process and gave a trimmed gain
  of 8.62 to 9.35 dB over the thirteen corners. It moved M1's current by -13
  to +10 percent at the crossings, where the low-voltage cascode mirror has a
  few millivolts, and ``headroom`` read -0.0065 V at ff_hot and -0.050 V at
  ff_hot_rhigh (the diode's cascode, at low current), -0.011 V at
  ss_hot_rlow (the diode unit, at high current) and mirror_budget_hot
  -0.008 V.
- The pair's other half fed straight into vcasp had no headroom at fast
  transistors and 1.9 V, where vcasp sits too close to the supply for a
  PMOS to feed it (-0.088 V at ff_hot_rhigh).
- Raising the vbn1 copy's drain with the supply (MKvbn1's gate on a divider
  between vdd and vcas) and a sink fed by a resistor from the supply each
  moved the gain at 1.8 V by 0.3 to 0.9 dB between -40 and 105 C at tt. The
  first took the copy off M1's drain voltage, and the second drew a current
  with another temperature coefficient than the reference's.
- The same pair acting on vbn8, the follower's current, needed about twice
  the relative change of current and cost 0.09 to 0.28 dB at ff and 105 C.

The feed-forward that landed is review case CH15. Its pair keeps two thirds
of the tail on the side that feeds the vbn1 copy, which caps the rise of M1's
current at low supply and slow devices, and a share of that side is taken
from the vcasp diode so that vcasp rises with the supply and the mirror keeps
both margins. At the frozen code the gain now rises 0.10 to 0.16 dB per
0.1 V at tt, 0.10 to 0.19 dB at ss and 0.17 to 0.24 dB at ff, and its change
from 27 C to -40 C and 105 C at 1.8 V moved by 0.05 dB at most (probe deck,
this change). Over the thirteen corners the trimmed gain is 8.58 dB
(ff_hot_rhigh) to 9.35 dB (tt_hv), so gain_top_trimmed is met, and
gain_drift is -0.88 dB at worst (ff_hot_lv, trim code 15). The slope is
halved, not removed. The noise figure at ff_hot_rhigh rose from 8.51 to
8.85 dB, because M1 runs at less current there, and at ff with
high-resistance passives the trim reaches only 8.85 dB at code 15 against
its 9.33 dB target. ``headroom``, ``steps``, ``startup``, ``bias_loop`` and
``tran`` stay met at the thirteen corners. The mismatch rows were not run on
this change.

## Servo bench on a railed operating point

With the supply feed-forward in, ``servo`` gave no figure at tt_hv: the dc
solution failed gmin and source stepping, and the transient fallback
settled with the servo's output at 0.41 V and node b at 1.70 V against
1.35 V of vrs, so the loop gain was below unity at 10 Hz (``signoff run``
of the merge of the feed-forward, mirror_array extracted). ``tran`` powers
the amplifier up at the same corner and meets its rows, so that state is
not where the power-up lands. The bench now starts the dc solution with b
at 0.712 of the supply, the level of vrs, and reads a phase margin of
77.5 degrees at tt_hv (``servo`` at tt_hv, tt, ss_cold, ff_zero_hv and
ff_hot_lv, same view). Whether the railed state can hold in the circuit
was not run.

## Railed servo state from an unfinished operating point

The railed state of the previous entry was not a dc solution. From the sink
line at 0 V the solver fails gmin and source stepping on the servo bench,
and ngspice's transient operating point, which runs for 10 us by default,
stopped while the integrator was still slewing. At that point ML3 drove
0.70 uA into the sink line and MN2 took 0.20 uA out of it, and the same
fallback run for 50 us ended with node b 3 mV under vrs (operating-point
decks at tt_hv, mirror_array extracted). The servo bench now starts the dc
solution with the sink line at 1 V in place of node b at vrs. Its operating
point converges without the fallback at all fourteen corners, and the phase
margin is unchanged (78.0 degrees at tt, 71.7 degrees at ff_cold_rhigh,
``servo`` at every corner, same view).

The recovery bench starts the whole amplifier at those levels (node b 0.2 V
under the supply, the sink line at 0.41 V), then steps the supply by 0.1 V
and back and the gain code from 0 to 7 and back. Node b comes within 10 mV
of vrs 5.7 to 40.5 us after the start and ends within 5.3 mV of it at every
corner, the largest at ss_hot_rlow (``recovery`` at every corner, same
view). Decks started with the sink line at 0 V (tt_hv and ss_hot_rlow) and
at the other rail, with the sink line at the supply and node b at 0.6 V (tt
and ss_hot_rlow), returned within 50 us as well. The servo has no second
stable state in these runs, so sink_servo is unchanged.

## Trim out of reach at fast, hot, low-supply corners with high-resistance passives

The crossings had paired fast transistors at 1.7 V and 105 C with
low-resistance passives only. With high-resistance passives there
(ff_hot_lv_rhigh) the production trim needs more than its top code: code 15
gives 8.83 dB at 27 C and 1.8 V against the 9.33 dB target, and the frozen
code then falls 0.68 dB, so the trimmed gain is 8.15 dB (``trim`` with
``--at vdd=1.7`` at ff_hot_rhigh, mirror_array extracted). Before the supply
feed-forward it was 8.34 dB at the same code, with a larger fall
(-0.96 dB) but more reach (9.21 dB at code 15). A wider vbn1 copy (MCvbn1
128.4 um in place of 120 um) gives the reach back, but raised the trimmed
gain at tt_hv to 9.55 dB and left -3.9 mV of headroom at ss_hot_rlow
(``trim`` and ``headroom`` at thirteen corners), so it was not kept. The
crossing is now a corner, and the miss stands in signoff/pending.

## Model bench off by 0.13 dB outside sign-off

Run by hand on the models and netlist of a ``signoff sim`` run at tt, the
model bench read the transistors' top step 0.13 dB high at trim code 8
(8.90 against 8.77 dB) and the two chosen codes moved apart. The kit's
models need ngspice's HSPICE compatibility mode (ngbehavior=hsa), which
signoff's start-up file sets and a bare ngspice does not. The bench is run
through ``signoff sim`` or ``signoff run``, whose start-up file every deck
of the bench reads, and a hand run takes that file (SPICE_USERINIT_DIR).

## Model low by 0.1 dB between the measured trim codes

The first model, with each term a power law on the reference current
between trim codes 0, 8 and 15, read up to 0.10 dB low at trim code 4 and
0.09 dB low at codes 11 and 12 at tt, against 0.04 dB at the measured codes
(``model`` at tt, mirror_array extracted). Between those codes the gain
does not follow the reference exactly as a power law, and which block
departs from it was not isolated. At tt the model then chose
trim code 11 where the transistors chose 10, both about 0.1 dB from the
target. The error stays within 0.14 dB at the fourteen corners, under the
0.3 dB of model_agreement, and the chosen codes within one code (``signoff
sim`` of ``model`` at every corner), so the law of the plan was kept.

## Core cascodes on a supply-referenced line

The first bias core at the signal devices' length had its NMOS cascodes on
vcg, the resistor line from the supply that biases M5. The core's current
then moved 2.4 percent for 0.1 V of supply at ff, 105 C (operating points
of bias_gm alone), against 1.2 percent for the old core at L = 2 um. With
the cascode gates following the supply, the drains of M3 and M4 followed it
too, and at L = 0.15 um their thresholds moved with the drain voltage. The
cascodes were moved to vcas, which the reference itself makes, and later to
a line of their own (below). With vcas the coefficient was 0.9 percent per
0.1 V.

## Core that would not start on a fast ramp

With the core cascodes on vcas, the core stayed off after the 1 us supply
ramp of the bias block bench at tt (reference 66 pA) and started only on
the 1 ms ramp. The start-up device MS3 pushed its current from pbo into nb,
but nb has no path to ground while the cascodes are off, and vcas comes
from the reference. MS3 now sinks its current from pbo to ground, which
turns on the PMOS mirrors and with them vcas.

## Start-up device left on at fast, cold corners

After that change, the reference at ff, -40 C, 1.9 V with nominal passives
was 183 uA against 135 uA at 1.7 V, and the top-step gain jumped by 2 dB.
The sense device MS2 (W = 1 um, L = 1 um, gate on nb) did not pull su under
the threshold of MS3 (su at 0.81 V), so MS3 kept drawing current from pbo,
which the core multiplies. MS2 was made 4 um wide at L = 0.5 um, which
holds su near 10 mV there.

## Core stuck with its diode node high

The review of the bias change (case BC1 in the design review) found that a
core whose diode node nb is high while vcas is low looks started to a sense
device on nb. A transient from nb at the supply and vcas and the mirrors
off stayed at a reference under 10 nA at tt and at ss, -40 C, 1.7 V (hand
decks on bias_gm). MS2 now senses vcas, which is low whenever the mirrors
are off, and the restart bench (row bias_restart) starts the amplifier in
that state at every corner. The fault startup_senses_diode puts the sense
back on nb and leaves the core off at ten of the fourteen corners.

## Core cascode out of saturation at fast, hot corners

With both core cascodes on vcas, the cascode of M3 was 37 mV short of its
saturation margin at ff_hot, trim code 15 (headroom bench with the core
devices added). vcas is set for the input stage's cascode and sits high
against nb at fast, hot corners. A 10 um cascode in place of the 80 um one
left it 5 mV short and raised the reference by 7 percent. M3's cascode now
has a line of its own, vcc, made by a 24 um PMOS copy into a diode at the
cascode's density over RCC. At 22 kohm M3's drain sat low and the frozen
code's gain at ff_zero_hv rose to 9.67 dB; at 36 kohm the cascode was
24 mV short again at ff_hot. At 27 kohm every core device has at least
71 mV beyond its saturation margin at the fourteen corners.

## Frozen-code drift after the bias change

The trim-reach revision expected the drift of the frozen code's gain to
follow from the reference's law. With the core at the signal devices'
length, the drift over the fourteen corners at trim code 8 (hand decks on
the amplifier, mirror array schematic) was -0.82 to +0.39 dB at 32 um of
M3, -0.77 to +0.36 dB at 48 um and -0.73 to +0.33 dB at 80 um, against
-0.66 to +0.38 dB for the old core. The spread of the untrimmed gain fell
from 3.6 to 2.3 dB, so the core was kept for the reach, but it does not
close the drift. These further attempts were run:

- A stronger supply feed-forward (MFT at twice and three times 72 um)
  raised the supply current at tt by 1.1 and 2.2 mA and left the gain's
  supply slope at tt within 0.03 dB of before. Not kept.
- A reference with a negative supply coefficient (134 kohm from the supply
  into the degeneration node, R1 shortened to hold the current) moved the
  reference by -1.55 percent per 0.1 V, but the gain at ff, 105 C still lost
  0.40 dB from 1.9 to 1.7 V, and the drift range grew to -1.61 to +0.57 dB
  because the temperature law steepened. Not kept.
- Node b at 0.66 of the supply in place of 0.72 gives M6 more room and
  narrowed the range to -0.64 to +0.23 dB. Kept.
- vrb and vrs made as the supply less a copy of the reference through a
  resistor, so that M6's source-drain voltage no longer follows the supply,
  put node b 0.78 V under the supply at ff, 105 C against 0.56 V at tt,
  which the follower's sink cannot take. Not kept.

The cause that remains is in the signal path. At ff, 105 C the gain falls
0.4 to 0.5 dB from 1.9 to 1.7 V, against 0.17 dB at tt, 27 C. M6's current
falls 5 percent with its source-drain voltage, M5's gm follows it, and the
model's terms c(7) and Zt fall 0.17 and 0.24 dB (model bench, ff_hot_lv
against ff_hot). The frozen code's gain at ff is also lower at both ends of
the temperature range than at 27 C, which no linear coefficient removes.
gain_drift stands in signoff/pending with its best figure.

## Mirror diode budget after the recentred ladder

The recentred ladder raises the reference at trim code 0, which the
mirror_budget_cold row takes at ff_cold_rhigh: 111 uA against 91 uA before,
with the reference at 171 uA at tt, code 8. The budget there fell from
+14.6 mV to -0.8 mV. The fixed part of the degeneration was lengthened so
that the reference at tt, code 8 is 167 uA (106 uA at ff_cold_rhigh, code
0), which leaves +2.6 mV.

## Wire resistance in the drawn array, second attempt

On Magic's extraction with resistance (`make wires` on commit "Datasheet of
the macro, README figures from the sign-off run with the model, and the
datasheet and circuit-fault items closed") the step error was 0.37 dB at
tt, 0.48 dB at ss_hot, 0.37 dB at ss_hot_rlow and 0.36 dB at ff_hot_lv, the
array's own 0.37 and 0.47 dB at tt and ss_hot, and the headroom margin
-0.009 V at ss_hot and -0.081 V at ss_hot_rlow, with a mirror budget of
-0.071 V there. An operating point of that netlist at ss_hot_rlow, trim code
15 and 38 uA a unit, showed the units' sources 38 to 48 mV under the vdd
port, about 20 mV of it in the edge strap between the port at its top and
the unit rows at its foot and in each unit row's 0.32 um vdd track, and a
further 29 to 37 mV between a unit's drain and its cascode's source. The
in net lost 47 mV between the diode's cascodes and its port, through a
0.4 um metal4 link with a single cut at the edge strap. Magic gives a finger
terminal about 0.3 kohm where its current runs the finger in local
interconnect and about 0.49 kohm for a steering cascode's short contact.

The x wiring ran from 2.1 fF a unit (branch 7) to 4.6 fF (branch 3).
Editing the joined netlist so that every x node carried the smallest wiring
per unit took the array's step error at ss_hot from 0.47 to 0.34 dB, and
removing the x-to-a capacitors took it to 0.35 dB (``array`` at ss_hot on
edited copies). In the layout, extra x
straps on the three largest branches, which move their wiring per unit
towards that of the small ones, raised it from 0.34 to 0.36 dB, because each
strap crosses the a tracks of the steering rows, and were dropped. Metal1
along the x contacts of every unit and cascode took 13 mV off the headroom
miss but added about 1 fF of x wiring a unit and raised the step error from
0.43 to 0.48 dB at ss_hot, and was dropped too. With that metal, a full x
contact beside an a contact at the middle of the finger, whose local
interconnect runs down to the a stub, doubled the x-to-a coupling (0.24
against 0.12 fF a unit) and gave 0.68 dB.

The steering cascode's a contact now covers a fifth of the finger at its
lower end, where a leaves, and its x contact runs from 0.3 um above that to
the top, so that the two contacts face each other nowhere (x to a 0.07 to
0.12 fF a unit, against 0.12 to 0.16 fF before). The a side's current now
runs up to four fifths of the finger in the diffusion before its contact,
about 0.5 kohm that Magic does not extract; it sits in series with the
cascode's drain, whose margin is about 0.3 V. The dump cascodes face
vss, not a, and have full contacts. The units' vdd contacts and the diode's
x0 contacts have cuts to metal1 along their whole length. Each unit row's
vdd track is 1.6 um wide with arrays of cuts at the edge straps, and the
two vdd edge straps are joined at the foot of the array, under the x
straps, by an 8 um metal5 bar that holds the vdd port at its middle. The in
edge straps are 1.2 um wide and the in link 2 um, with an array of cuts at
each edge strap. The last unit row has a well tap, because the taller rows
put the first steering row beyond the latch-up distance.

With resistance (`make wires` on commit "Mirror array wiring for wire
resistance: steering contacts apart, full dump contacts, wide unit-row vdd
tracks, vdd bar on metal5, wide in link") the step error is 0.27 dB at tt,
0.32 dB at ss_hot, 0.24 dB at ss_hot_rlow and 0.29 dB at ff_hot_lv, the
array's own 0.27 dB at tt and 0.31 dB at ss_hot, and the headroom margin
+0.068 V at tt, +0.016 V at ss_hot, -0.031 V at ss_hot_rlow and +0.009 V
at ff_hot_lv, with a mirror budget of -0.018 V at ss_hot_rlow. On the
capacitance-only extraction of the same layout the step error is 0.14,
0.19, 0.10 and 0.13 dB at those corners (0.16, 0.24, 0.13 and 0.12 dB
before), the headroom is unchanged (+3.6 mV at ss_hot_rlow), and the
untrimmed top-step gain moves by -0.05 to +0.01 dB (``steps``). The x
wiring still runs from 2.3 fF a unit (branch 7) to 5.1 fF (branch 3); the
step error meets its limit with that spread.

The headroom at ss_hot_rlow cannot be closed by wiring. Magic puts about
0.2 kohm in each full finger terminal even with metal along it, 7.6 mV at
38 uA, and a unit's current crosses three such terminals, while the
capacitance-only extraction leaves 3.6 mV. The diode unit and its cascode
set the margin, and every change inside the array that lowers x0 trades the
diode unit's margin at ss_hot_rlow for the cascode's at ff_hot_lv, which is
+7.1 mV on the capacitance-only extraction. The devices' own margins at the
headroom bench's operating points (trim code 15, the extraction with
resistance of this layout, joined; these read a few millivolts above the
bench's replicas) were:

| Change | Diode unit, ss_hot_rlow | Diode cascode, ff_hot_lv | Node d - 0.75 V, ss_hot_rlow |
|---|---|---|---|
| none | -0.026 V | +0.016 V | -0.018 V |
| cascodes 1.5 times wider | +0.018 V | +0.001 V | -0.011 V |
| units 1.33 times wider | +0.008 V | -0.022 V | +0.026 V |
| vcasp 30 mV lower | -0.002 V | -0.010 V | -0.014 V |

On the capacitance-only extraction the 1.5 times wider cascodes take the
diode cascode's own margin at ff_hot_lv from +0.015 to 0.000 V and 1.2 times
wider ones to +0.005 V, a loss larger than the bench's +7.1 mV there.
What closes the row is a vcasp from the bias cell that is about 30 mV
lower at ss_hot_rlow, trim code 15, without falling at ff_hot_lv, and the
mirror budget at ss_hot_rlow also needs a smaller diode Vsg (wider units)
with it. The rows still run on the capacitance-only extraction, and the
miss stands in signoff/pending.

## Mirror cascode bias that did not follow the units over process

With wire resistance (`make wires`, the bias of the trim reach) the
headroom margin at ss_hot_rlow was -0.016 V, set by the mirror diode unit
at trim code 15, while the capacitance-only extraction left +0.018 V there
and +0.007 V to the diode's cascode at ff_hot_lv. The wiring takes 31 mV of
the unit's drain-source voltage at that corner: 13 mV more vdd drop to the
unit's source and 18 mV more drop between the unit's drain and its
cascode's source than on the capacitance-only extraction.
vcasp came from MRvcasp, a pfet_01v8 diode of L = 1.5 um: from ff_hot_lv to
ss_hot_rlow at code 15 its vsg rose 8 mV, while the units' rose 143 mV, so
the unit's margin fell at slow, hot corners and the cascode's at fast, hot
ones. What the two margins leave for the unit's source voltage less vcasp at
each corner and code (headroom runs, this design) is a window of 1.218 to 1.292 V at ff_hot_lv,
code 15, and at least 1.307 V at ss_hot_rlow, code 15, with resistance; the
old diode gave 1.283 and 1.291 V.

Other diodes were run in the headroom bench (hand runs of its deck with
MRvcasp edited, all fourteen corners on the capacitance-only extraction and
the four corners of `make wires` with resistance). The least headroom
margin on each extraction and the mirror_budget_cold row were:

| MRvcasp | Capacitance only | With resistance | mirror_budget_cold |
|---|---|---|---|
| pfet_01v8, L 1.5 um, W 30 um (before) | +7.3 mV (ff_hot_lv) | -15.6 mV (ss_hot_rlow) | +2.6 mV |
| pfet_01v8, L 0.15 um, W 2 um | -114 mV (ss_hot) | -149 mV (ss_hot_rlow) | -50 mV |
| pfet_01v8, L 0.25 um, W 2.5 um | +12.5 mV (ff_hot_lv) | +14.0 mV (ff_hot_lv) | -8.5 mV |
| pfet_01v8, L 0.3 um, W 3 um | -18.4 mV (ff_hot_lv) | -17.0 mV (ff_hot_lv) | -2.7 mV |
| pfet_01v8, L 0.4 um, W 4.8 um | -6.2 mV (ff_hot_lv) | -4.8 mV (ff_hot_lv) | +0.5 mV |
| pfet_01v8_hvt, L 1 um, W 26.2 um | +3.4 mV (ff_hot_lv_rhigh) | +2.9 mV (ss_hot_rlow) | +4.0 mV |

A short diode follows the units over process, but its vsg also rises
faster with the current, which is 3.2 times higher at ff_hot_lv, code 15
than at ff_cold_rhigh, code 0: vcasp then sits high at fast, cold corners,
where the units' smaller drain-source voltage raises the diode's vsg past
the 0.95 V of the mirror budget. On a deck that sets candidate diodes on the currents that MRvcasp carries
in the headroom runs (not kept in the project), a diode whose gate is tied
through a resistor divider multiplied its slope over temperature too and
left no room for vcasp's sink at ss_cold, and a resistor or a pfet in
triode in series with the long diode, or a short diode beside it, did no
better than the long diode alone. The high-Vt
pfet at L = 1 um moves 50 mV from ff to ss at 105 C where the pfet_01v8 of
L = 1.5 um moves 27 mV (a deck of single diodes at 20 uA and W = 10 um, not kept), with
the slope over temperature and current of a long device. MRvcasp is now
that device. The margins are small at every corner where they bind, and
the figures of `make wires` on it are in doc/corners.rst, "Wire
resistance". In the sign-off run on it (commit 0f857b3) the trimmed gain at
ff_zero_hv reads 9.501 dB, where it read 9.50 dB and met before, so gain_top_trimmed now
misses there too, by 0.001 dB, beside ff_hot_lv_rhigh (8.46 dB); the drift
that sets both is unchanged.

## Extraction with wire resistance not repeatable

``make wires`` on the merged design read a step error of 0.45 dB at
ss_hot, where the same layout had read 0.32 dB on another extraction.
The GDS files were the same in every shape and label, and the netlists
differed: Magic's extraction with resistance gives a different netlist from
one run to the next (four runs of one GDS gave 0.30, 0.45, 0.31 and
0.30 dB at ss_hot). No fix was found in the project. The spread is recorded
in doc/corners.rst, the figures of ``make wires`` are given as a range, and
the rows stay on the capacitance-only extraction, which gave the same
netlist on each of three runs.

