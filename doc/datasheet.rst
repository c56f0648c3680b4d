.. ==========================================================
.. datasheet.rst  Datasheet of the gm-C channel filter
.. ==========================================================

=====================================================
Alfet third-order elliptic gm-C channel filter
=====================================================

1. Description
==============

Alfet is a fully differential third-order elliptic low-pass filter for the
baseband of a duty-cycled low-power receiver on IHP SG13G2. The -3 dB cutoff is
10 MHz at code 31 and scales in 31 binary steps down to one thirty-first of that.
The filter holds -40 dB THD at 400 mVpp differential from -30 to 90 C on a 3.0 to
3.6 V supply, with every figure untrimmed.

The ladder is a doubly terminated LC prototype (0.5 dB ripple, 55 dB nominal
stopband attenuation) simulated by eight OTA units and four cap_cmim capacitors.
Two units in parallel drive node1 for 0 dB passband gain, t1 and t3 terminate
node1 and node3, and g1L, g3L, gL1 and gL3 form the gyrator that stands for the
floating inductor. nodeL is scaled down by an output-array ratio of 0.66 in g1L
and g3L and read back with 1.52 in gL1 and gL3, which keeps its peak swing near
that of node1.

Every OTA is an active-error feedforward transconductor (Szczepanski, Pankiewicz
and Koziel, "Programmable feedforward linearized CMOS OTA for fully differential
continuous-time filter design", section 3). G1 and G2 are identical NMOS pairs on
the input. G2 is loaded by the reference resistor Rref (rppd, 12.5 kohm per half
at typical), so that its differential output equals the input when gm R = 1. The
error pairs G3a and G3b turn the residue back into current and subtract it from
G1. The output stage is a 5-bit binary array of cascoded PMOS mirrors per output
with switched cascode gates, NMOS sinks switched with it, and a two-pair CMFB.
The transconductance of a unit is Gm = g (2 - g R) times the array ratio, which is
insensitive to an error of the master loop to first order.

The master loop holds the gm of every pair at 1/R. A replica pair sees a small
step across R2 of an rppd string, its output current is converted in R1, and
gm_amp drives the tail gate line ntail of every pair until V(R1) equals V(R2 + R3),
so that g = (R1 + R2 + R3)/(R1 R2) = 1/R.

2. Pins
=======

The top cell ``filter`` has the following ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
     - supply and ground
   * - inp, inn
     - input
     - vcm +- 100 mV
     - differential input, 400 mVpp differential full scale, from a source of
       500 ohm or less per leg
   * - outp, outn
     - output
     - vcm +- 100 mV
     - differential output, 0 dB passband gain; each output must be loaded by
       1 pF to vss within 10%, wiring included, because that load is part of C3
   * - vcm
     - output
     - vdd/2
     - common-mode reference for the driving stage, no DC load
   * - code4 to code0
     - input
     - 3.3 V CMOS, static
     - cutoff code 1 to 31, binary; code 0 powers the filter down as pd does
   * - pd
     - input
     - 3.3 V CMOS
     - high powers the filter down
