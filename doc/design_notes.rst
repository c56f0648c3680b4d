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
190 uA at tt instead of the 150 uA of the plan, and the supply budget still holds.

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
groups, every bench runs with ``rshunt=1e12`` (1 Tohm from every node to ground),
which is at least three orders of magnitude below the conductance of any node that
sets a figure (the output of one unit at code 1 is about 110 Mohm).

5. Operating point lost at low codes, and start-up stalled on the ramp
======================================================================

The DC operating point of the whole filter converged at code 31 and failed at
codes 1, 2 and 4, and the ``startup`` ramp stopped with 'timestep too small' near
vdd = 1.7 V. Both came from the code switches that pass pcas and ncas to the
cascode gates of the output groups. The pcas switch was a PMOS, whose gate drive is
only pcas itself (about vdd - 1.6 V), and the ncas switch an NMOS, whose drive is
vdd - ncas. Below a supply of about 2.4 V the output cascodes were starved while the
reference side (which takes pcas and ncas directly) was not, the sinks overpowered
the sources, every ladder node collapsed towards vss and the input stages pumped
their G2 current into vcm. That false state lies on the path that gmin and source
stepping follow, and the ramp crosses it. pcas now passes through an NMOS and ncas
through a PMOS, so each switch keeps its drive at any supply; every code then
converges at every corner. The PMOS on ncas is weak (about 280 kohm on), which is
harmless for a static gate but is listed for a re-check of the high-frequency
output resistance.

The ``startup`` bench still needs a 10 ns maximum step at fast_hot: with 100 ns
the ramp stops just after the bias core switches on near vdd = 0.84 V, while ntail
rises by 0.6 V within about 1 us. The bench runs with the 10 ns step.
