.. ==========================================================
.. design_notes.rst  Design failures met, with cause and fix
.. ==========================================================

==============
Design notes
==============

Each note below is a failure met while the first transistor cut of the filter was
built, with its cause and the fix. Figures are from the schematic at tt unless a
note says otherwise.

1. OTA transconductance at half its value
=========================================

The first whole-filter ``ac`` run gave a cutoff of 4.55 MHz, and the ``unit``
bench gave Gm = 40.3 uS instead of 80 uS. The output array mirrored ia into outp
and ib into outn with a total ratio of 1.0 at code 31. A single-ended mirror of one
side carries only half of the differential current ia - ib, so the differential
output current was g/2 times the input. The array now has a total ratio of 2.0 at
code 31 (two fingers per unit, and the sinks and the CMFB fixed part doubled with
them, so that the CMFB balance and loop gain are unchanged). ota_out then draws
190 uA at tt (a bench of the cell alone, outside the project) instead of 150 uA, and
the ``supply`` bench still gives 2.56 mA for the whole filter at tt.

2. Master loop gain read near 0 dB
==================================

The master loop broken at the amplifier's feedback input alone read a loop gain of
about 0 dB. The replica's reference node also carries the pair's current (the
string and the pair share R1), so it moves with the tail line and closes a second
path around the amplifier. The ``master`` bench breaks both amplifier inputs, drives
the feedback input and holds the reference input at AC ground.

3. Output resistance read as 2 kohm
===================================

The ``unit`` bench first gave an output resistance of 2 kohm at code 31. Its CM
sense inputs were tied to the outputs through 1 kH only, which resonates with the
sense gate capacitance near 110 kHz, right where the resistance was read. The sense
inputs are now also held at AC ground by 1 F, so the CMFB takes no part in the AC
figures, and the bench reads 5.8 Mohm.

4. Operating point lost in power-down
=====================================

The ``wake`` bench starts in power-down, and its operating point failed with
gmin and source stepping. In power-down the nodes between a switched-off mirror
device and its switched-off cascode (srcp, srcn, ia_cas, ib_cas of every output
group) have no DC path at all. Two changes were made. The outputs of every OTA are
pulled to vss by a small NMOS switch while powered down, so the filter nodes have a
defined state and wake-up always starts from it. For the inner nodes of the output
groups, every bench runs with ``rshunt`` (from every node to ground), first 1 Tohm
and now 100 Gohm (note 14), which is about three orders of magnitude below the
conductance of any node that sets a figure (the output of one unit at code 1 is
about 110 Mohm).

5. Output arrays starved on a supply ramp
=========================================

The ``startup`` ramp stopped with 'timestep too small' near vdd = 1.7 V, and the
DC operating point failed at codes 1, 2 and 4. The code switches passed pcas to the
PMOS cascode gates through a PMOS, whose gate drive is only pcas itself (about
vdd - 1.6 V), and ncas to the NMOS cascode gates through an NMOS, whose drive is
vdd - ncas. Below a supply of about 2.4 V the output cascodes were starved while the
reference side (which takes pcas and ncas directly) was not, the sinks overpowered
the sources, every ladder node collapsed towards vss and the input stages pumped
their G2 current into vcm. pcas now passes through an NMOS, whose drive does not
fall with the supply.

A PMOS pass device on ncas was tried next. At 1 um it is about 280 kohm on, and
the NMOS cascode gates then follow their sources at high frequency: the CMFB
margin at node1 fell to 15.5 degrees and wake-up rose to 5.8 us at slow_cold. The
NMOS sink groups are now switched in their source legs by NMOS switches driven from
the code lines, with every NMOS cascode gate tied to ncas. Each switch is a quarter
of the width of the sinks that it carries, and the CMFB diode has an equal switch
(on while the filter runs), so that every leg drops the same few mV and the sink
ratio holds. The CMFB margin at node1 is then 62.9 degrees and wake-up 0.88 us at
slow_cold.

6. Operating point at low codes
===============================

At codes 1 to 4 the DC operating point of the whole filter failed Newton, gmin
stepping and source stepping, and the ``startup`` ramp at code 1 stopped on
'timestep too small' at tt and slow_cold. The filter had a second DC state. While
a ladder node sits below vcm, the G2 pairs of the stages that read it are cut off,
and their PMOS drain sources push up to about 190 uA through Rref into vcm, which
the vcm buffer could sink only 30 uA of. vcm then rose to about 3 V, the master
amplifier left its input range, and the ladder nodes held at vss held themselves
there, because the CMFB trims the sinks by only about 14%. A DC sweep of the switch
lines jumps into that state (outputs at 2 mV, vcm at 3.01 V), and forcing vcm lets
Newton converge at code 1. At code 31 the ladder comes up fast enough to escape it,
which is why every earlier run at code 31 worked.

The vcm buffer sink and its output device are now sized for 240 uA, more than the
G2 sources of every stage together. The supply current at tt rose from 2.56 mA to
2.78 mA. A plain operating point now converges at codes 1 to 4 at tt, slow_cold and
fast_hot, except at code 4 at slow_cold, where Newton's path from all-zero still
passes through the region in which vcm is pulled high and a nodeset of vcm alone
is enough. The ``tune`` bench therefore keeps ``optran 1 1 1 5n 10u 0`` as its
fallback, so that such a point is taken as the state after a 10 us transient. Wake-up
and the start-up ramp now run at code 1 as well as code 31 at every corner. Wake-up at
code 1 takes 3.4 to 3.9 us, set by one output unit slewing the ladder common mode up
from vss.

7. Drawn core: rppd without its EXTBlock
========================================

The first LVS of the drawn core reported every rppd without an EXTBlock
(111/0). Magic writes the rppd body on PolyRes (128/0) and only the contact
heads on GatPoly, and Magic writes no EXTBlock at all, so the first added
shape, over the GatPoly heads alone, missed the body. ``layout/extblock.py`` now
sizes the union of the GatPoly and PolyRes shapes that touch PolyRes by 0.18 um
and merges it across the array, and the GDS target runs it after Magic.

8. Drawn core: metal area and latch-up spacing
==============================================

DRC of the first drawn core gave M2.d and M3.d (metal area under 0.144 um2) on
the 0.3 um landing pads of the guard-ring via stacks and on the short metal3
tracks of pbias, pdn, nbias and pdp, which each have one tap. The pads are now
0.4 um, and every port track runs out to the side of the ring and is at least
0.6 um long. LU.b (N+ more than 20 um from a p-tap) was reported in the middle
of the three NMOS rows that share one ring, so p-tap strips now run between
the rows.

9. Drawn core: wiring on the Rref nodes
=======================================

The first floorplan put the rppd array beside the transistor rows. It passed
DRC and LVS, but ra and rb carried 42 fF and 39 fF of wiring, with 14.5 fF
between them, against the 3 fF estimate of the schematic. The stage THD at tt
fell from -73.0 dB (schematic) to -67.5 dB, and the unit's excess phase at 10 MHz
went from +0.94 to -0.67 degree, because the pole at the Rref nodes set by that
capacitance makes the error pairs lead. The array now sits above the rows, with
the ra and rb spines under their own stripes and empty tracks on both sides, and
G2 and the error pairs fed from Rref are placed innermost in their rows. ra and
rb then carry about 20 fF each with 1.8 fF between them, and the stage THD is
-70.6 dB at tt. Removing only those two wiring capacitances from the extracted
netlist gives back -73.1 dB, so they account for the whole loss. The undrawn
input stages of the other seven units now carry the wiring of the same nets in
the drawn core as their estimates (20 fF on ra and rb), which moved the cutoff at
tt from 9.71 MHz to 9.62 MHz.

10. Common-mode loop gain read off numerical noise
=================================================

The ``cmfb`` bench broke each sense line with 1 kH and injected through 1 F. At
100 MHz the capacitor's admittance is about 6e8 S against micro-siemens in the
circuit, so the AC solve kept only a digit or two near unity gain. The node1 curve
crossed unity 29 times at tt and read 65.1 degrees, and at fast_hot moved to -30 C it
read 43.3 degrees. Each sense line is now driven through a 0 V source with a current
source into the sense side, and ``bench/loop.py`` combines the voltage and current
injection ratios as Middlebrook's double injection ("Measurement of loop gain in
feedback systems", Middlebrook). Each loop is swept on two grids, 40 and 43 points per
decade, and the post script fails when the margins differ by more than 0.5 degree or
the gain crosses unity more than once. The margins are now 60.4 degrees at node1 at
tt and 60.0 degrees at fast_hot moved to -30 C, with the two grids within 0.01 degree.
The ``master`` bench had read smoothly, but its inductor loaded the replica at low
frequency, so it is broken the same way where the amplifier output meets the tail
line, which carries every path of the loop.

11. Output common mode under mismatch
=====================================

The ``ac`` bench prints the output common mode against vcm at the operating point
(``cm_offset_mv``). Balanced, it was -5.0 mV at tt; on the 8 fixed seeds of the row
``cm_offset_mismatch`` (core extracted) it ran from -6.1 to +56.6 mV against the
row's 50 mV. ``make study`` reruns the schematic ``ac`` deck of a tt mismatch sample
on seeds 1 to 12 with mismatch left on in one group of devices at a time
(``bench/mismatch_groups.py``, ``mm_ok=0`` on every other kit device). On the
design before the fix the spreads (one sigma) were 45.9 mV with every device
drawn, 40.2 mV from the CMFB diode alone (xcd, its cascode and its switch),
14.9 mV from the fixed part, 13.6 mV from the sink arrays, 12.2 mV from the
sense-side mirror (xcl, xcm), 9.1 mV from the source arrays, 4.4 mV from the CMFB
pairs, and nothing from the tails, the input stages or the rest of the filter.

Cause: each unit's CMFB is a diode-loaded pair with a finite transconductance G_cm
from the output common mode to the sink current, and a current error eps I between
the fixed part and the sources, or between the diode and the sinks, moves the common
mode by eps I / G_cm. The CM loop crosses unity at G_cm / C_cm, so at a given
crossing the offset is eps I / (2 pi f_u C_cm). Doubling G_cm alone (tails, pairs and
the sense-side mirror twice as wide) left the loop at fast_hot moved to -30 C with
32.7 degrees instead of 60.0 (attempt 1). An integrating CMFB would remove the finite
gain, but two to four units share each ladder node, and integrators with different
offsets on one node drive each other to the rails.

Fix: G_cm four times as large (tails of four fingers, pairs of four 1.2u/1u fingers,
a 16-finger sense-side mirror), with common-mode capacitance where the loops had
only parasitics: 1.3 pF from each side of node1 to vss and 0.5 pF from each side
of nodeL, taken out of C1 and CL so that the ladder keeps its values (attempt 2). The margins
are now 61.9, 66.4 and 56.7 degrees at tt, slow_cold and fast_hot and 61.7 degrees
at fast_hot moved to -30 C (``cmfb`` runs with the core extracted), the balanced
offset is +0.7 mV, and the 8 seeds (core extracted, before the cutoff was
re-centred) give +3.5 to +18.9 mV. The tails add about 40 uA of supply current, and
the ladder's MIM area grows from about 3,800 to 5,500 um2.

12. THD under mismatch
======================

On the 8 fixed seeds of ``thd_mismatch`` (core extracted) the filter gave -59.0 to
-44.4 dB, where the balanced schematic gives -77 dB with a numerically zero HD2.
``bench/thd.py`` now prints HD2 and HD3 apart: HD2 was the larger on every seed
(-60.5 to -44.5 dB), HD3 ran from -67.4 to -59.2 dB. ``make study`` reran the thd
deck on seeds 1 to 8 with mismatch in one group at a time (schematic). HD2 came from
the G1 and G2 pairs (worst -48.7 dB, mean -58.6 dB), then the output arrays (-63.6
dB); the error pairs and the rest of the stage stayed under -81 dB. HD3 came from the
master (worst -54.9 dB, mean -61.5 dB), then the stage's tails, sources and Rref
(-64.9 dB). Within the master (seeds 1 to 6) the replica pair gave -56.6 dB, the
gm_amp mirror -63.5 dB and the replica's drain sources -66.3 dB; the string and the
rest of gm_amp stayed under -74 dB.

Cause: a unit's output current is f1(v) + f3(v - R f2(v)) for pair curves f1 (G1), f2
(G2) and f3 (the error pairs). An offset Vos gives a pair an even term b = 3 a3 Vos
beside its cubic a3, and the second-order residue is (b1 - b2) v^2, which nothing in
the loop cancels. The cubic residue is (1 - g R) a3 v^3, so every offset in the master,
as a share of the replica's step across R2, sets HD3.

Fix: the master's errors were reduced against its step. The string carries 3 uA, so
the step is 75 mV instead of 37.5 mV (square-law chord error about 0.8 percent
instead of 0.2), and the gm_amp mirror is 8u/4u instead of 2u/1u (the same W/L, a
quarter of the Vt mismatch). The master's phase margin is now 75.9 to 77.9 degrees.
On 8 seeds (core extracted; four new capacitors change the order of the draws, so
seeds are not the same draws as before) the filter gives -62.1 to -45.8 dB, with HD3
from -89.8 to -59.3 dB (median -70.6 dB against -62.3 dB before) and HD2 still the
larger, up to -45.8 dB.

Not changed: the G1 and G2 pairs. Four times their area halves the offsets and lowers
HD2 by 6 dB, but the replica and error pairs must stay identical to G2, since a
difference d in gm between G2 and G3 leaves a cubic residue d a3. The error pairs'
gates are the Rref nodes, and 36 um2 more gate on each at about 4.6 fF/um2 adds about
110 fF there, five times the 20 fF of wiring that cost 2.4 dB of stage THD at tt
(note 9). The stretch row ``thd_mismatch`` (-38 dB) holds with 7.8 dB to spare, and
``make mismatch`` records 30 seeds in the datasheet.

13. Cutoff at the extreme crossings
===================================

With the extracted wiring on the undrawn input stages (note 9), CI gave 7.94 MHz at
slow_cold moved to 90 C with 1.05 pF on each output (row ``fc_cross_slow``, under the
8 MHz limit) and 11.82 MHz at fast_hot moved to -30 C with 0.95 pF. Their ratio,
1.488, is within the window's 1.5, so a centred cutoff keeps about 0.4 percent at
each end, and the cutoff had been left 1.4 percent low. After the changes of notes
11 and 12 every ladder capacitor (C1, CL, C3, C2 and the common-mode capacitors) was
scaled by the same factor, 0.983 in area, towards the geometric centre of the two
extremes. They now give 8.043 MHz and 11.947 MHz (``ac`` runs with the core
extracted), 0.54 and 0.44 percent inside the window. The remaining spread is almost
all the passives' (rppd and MIM from one extreme to the other); the unit's excess
phase at 10 MHz moves from 0.48 to 0.86 degree over the locked corners.

14. Power-down operating point at fast MOS and -30 C
====================================================

``make crossings`` found the ``wake`` bench's operating point in power-down failing
at fast MOS, 3.6 V, -30 C and passives low (crossing ff_cold_passives_low), at code 31
and at code 1: gmin and source stepping failed and every node came out NaN. The
locked corners pass, and the same deck converges with the circuit unchanged once
``rshunt`` is 100 Gohm instead of 1 Tohm. Cause: in power-down the inner nodes of the
output groups (note 4) are held only by junction leakage, which at fast MOS and
-30 C is so small that 1 Tohm left them too weakly defined for Newton. The circuit
is not changed, since those nodes carry no current and start from any level on
wake-up; the simulator option is now 100 Gohm in both configurations, still about
900 times the highest node resistance that sets a figure. The crossing's ``wake``
runs now give a figure (crossings table). The one figure that the option moves is
the power-down current: the shunts draw their own current from every node at up to
3.6 V, and on the same circuit ``ipd`` at fast_hot is 0.034 uA with 1 Tohm and
0.11 uA with 100 Gohm (``supply`` runs), so about 0.08 uA of it is shunt current.
The figure is therefore an overestimate, still a ninth of the 1 uA limit.

The second ``make crossings`` run, at 100 Gohm, then failed the ``wake`` bench's second
run (the step from code 0 to code 1) at slow MOS, 3.0 V, 90 C and passives high,
although a plain operating point of the same state converges at 10 Gohm to 1 Tohm.
The second run had started Newton from the end of the first, a fully powered
state; the bench now resets the circuit before it alters the sources, so that
each run solves its own power-down state afresh (1.07 us at that crossing).

15. What sets the THD residue
=============================

The ``thd`` figure at tt, -77.6 dB with the core extracted, is almost all third
harmonic. The benches of ``bench/mechanisms.toml`` (``make mechanisms``) took it
apart at tt without mismatch. Through the filter HD3 rises by 12 dB per doubling of
the tone from 100 to 800 mVpp (-101.6, -89.6, -77.6 and -66.3 dB), so the residue
is a cubic term. At 400 mVpp it rises as the square of frequency from 300 kHz to
3 MHz (-100.0, -77.6, -65.2 and -58.4 dB) and stays at -92.9 dB at 100 kHz, where
only the static part is left.

One unit with its outputs held, driven with 280 mV peak differential at 1 MHz,
gives HD3 = -65.6 dB with the extracted core and -68.8 dB with its schematic,
against -98.4 dB at 20 kHz. With ia and ib held in place of the output array the
stage alone gives -65.6 dB, and removing or doubling Cc moves HD3 by 0.1 dB.

The residue is set by the pole at the Rref nodes. Each node carries 55.5 fF
against 12.46 kohm (230 MHz), and vR lags the input by 0.24 degree at 1 MHz. Its
third harmonic lags three times as far, so a share 3 omega R C of the pair's cubic
term is not cancelled. On a filter built of seven undrawn stages the residue is
linear in that capacitance. Half of it gives -83.0 dB and a quarter -87.8 dB
against -77.6 dB, and the line extrapolates to about -99 dB without it. The unit's
residue rises as f, and the ladder adds the second factor of f that the filter
shows, since the share of each unit's third harmonic that reaches the output grows
with frequency below the cutoff.

The cancellation error does not set the figure at tt. The small-signal gm R is
1.0126, but with the master's chord gm the static HD3 is least at an Rref scale of
1.0001. A 1 percent error in Rref gives -70 dB at 20 kHz in the unit and -75.9 dB
through the filter, which is the sensitivity behind note 12. The output array moves
the unit's HD3 by 0.2 dB at tt.

At 1 MHz node1 and node3 swing 0.97 and 0.99 times the input and nodeL 0.67 times.
in_a, in_b, t1, g1l, g3l and t3 therefore see about the input, and gl1 and gl3 two
thirds of it.

The model (note 16) carries the two mechanisms that move the tt figure by more than
1 dB, the cubic term with every order kept and the Rref pole as a state of each
unit. With the pole removed the model gives -110.9 dB at tt, and with every output
array made linear -78.5 dB against -78.6 dB.

16. Model: the stage's residue and the Rref pole
================================================

The first cut of the model gave -77.4 dB at tt, within 0.3 dB of the ``thd`` bench,
but for the wrong reason. Its stage deck held ia and ib at their operating point so
that the holding sources would read the stage's current, and a two-dimensional
power series fitted on a grid of forced residues stood for the error pairs' common
mode. With that series the stage's static cubic came out 2.2 times the free
stage's, and at slow_cold the model read -65.5 dB against -72.2 dB on transistors.

Three faults were found and mended, one at a time, against DC sweeps and runs of the
same circuit.

* The grid series was dropped. The stage is now G1(v) + G3(v - vR) + D(v), where G1
  and G3 come from sweeps with the error pairs' input forced and the Rref nodes at
  vcm, and D(v) is what the stage with free Rref nodes adds along its own residue.
  D is the Rref common mode, which moves with G2's tail as v squared, times the
  unequal gm of the two error pairs at common modes of +v/2 and -v/2. It is 5 to 8
  percent of the static cubic and moves the filter figure by under 0.1 dB.
* With its drains held, the stage's current has a cubic term of -74 dB at 280 mV.
  A DC sweep of the same unit with ia and ib free on the array's diodes gives
  -104 dB at its outputs, so the G1 and G3 drain swing removes that term again.
  The stage deck now sweeps into the array and reads the stage's current in two
  0 V sources between the drains and the array.
* The Rref time constant was taken from the phase of vR against its value at
  100 kHz, which removed a tenth of the phase (264.6 MHz instead of 238 MHz). It
  is now taken from the phase against the input at 1 MHz.

The model then gives -78.6 dB at tt against -77.6 dB on transistors with the core
extracted (-77.8 dB with every stage from its schematic, as the model's decks have
it). It follows the transistors at fast_hot (-84.9 dB against -83.8 dB). At
slow_cold it gives -67.9 dB against -72.2 dB. There the model puts the output arrays
of k = 0.66 and 1.52 ahead of the pole (-73.6 dB with every array linear). Their
cubic term is real: a DC sweep of a unit of each k with the stage driving the array
gives -76.2 and -81.3 dB at 280 mV and slow_cold, within 0.3 dB of the array deck's
transfer applied to the stage's current. The mechanism that makes the filter at
slow_cold 4.3 dB better than the model is not found. The array's transfer is taken
with its outputs held at vcm. Its sweep repeated with the outputs held 0.15 and
0.3 V apart at slow_cold leaves the cubic term within 0.2 percent and adds a term
in i squared times vo, about 10 dB under the array's own cubic at the nodes'
swings, so the output swing is not the cause. The model is differential only, so
the common mode that the arrays' even terms drive at twice the tone, and the CMFB's
answer to it, are not in it; that candidate was not run.

17. Noise of one unit and the dynamic range
===========================================

The plan took the unit's input-referred noise as three pair noises plus 4kTR,
which gives 40.9 nV/rtHz at tt. ``.noise`` of one unit at code 31 (the model's
``noise`` deck) gives 84.0 nV/rtHz at 1 MHz. G3 is two full pairs that each see
half the input, so the stage follows four pair noises plus 4kTR (45.7 nV/rtHz
against 45.9 nV/rtHz of the stage's groups), and the stage is only 30 percent of
the unit's noise power. The output array gives the rest: the mirror diodes 25
percent, the NMOS sinks 30 percent and the output PMOS 12 percent. The model uses
the ``.noise`` total by group, with the array's share scaled by 1/k for the units
of k = 0.66 and 1.52. Carried through the ladder and integrated to the cutoff, the
output noise is 450 uV rms at tt and the dynamic range 49.9 dB, against the 60 dB
of the stretch row ``dr_model``. The design review's estimate of 57.6 dB (R8)
counted the pairs alone. The stretch row is printed as it falls. Meeting it would
need the array's noise, more than the pairs', to fall by about 10 dB, and no change
was tried.
