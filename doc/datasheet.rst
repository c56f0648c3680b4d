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
stopband attenuation) simulated by eight OTA units and four cap_cmim capacitors,
with part of C1 and CL drawn as capacitors from each side to vss, which give the
common-mode loops of node1 and nodeL their capacitance.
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

The master loop holds the gm of every pair at 1/R. A replica pair sees a 75 mV
step across R2 of an rppd string, its output current is converted in R1, and
gm_amp drives the tail gate line ntail of every pair until V(R1) equals V(R2 + R3),
so that g = (R1 + R2 + R3)/(R1 R2) = 1/R.

The blocks and the ladder are shown below.

::

                 +------------------------------ filter ------------------------------+
    inp, inn --->| in_a, in_b --> node1 --g1L--> nodeL --gL3--> node3 --> outp, outn  |
    (2 x 500 R)  |                node1 <--gL1-- nodeL <--g3L-- node3                 |
                 |  t1 terminates node1, t3 terminates node3                          |
                 |  C1 on node1, CL on nodeL, C3 on node3, C2 from node1 to node3     |
                 |  bias: constant-gm reference, cascode levels, vcm buffer, start-up |
                 |  core: master replica (R1, R2, R3) and the input stage of in_a     |
                 |  gm_amp: replica error --> ntail, the tail gate line of every pair |
                 |  code_drv: code[4:0], pd --> switch levels and power-down          |
                 +--------------------------------------------------------------------+
    each OTA unit = ffgm_in (G1, G2 with Rref, G3a, G3b, Cc) --> ota_out (5-bit mirrors, CMFB)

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
       1 pF to vss within 5%, wiring included, because that load is part of C3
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

3. Operating conditions
=======================

The figures below hold over the following conditions, which are also the corners
of the sign-off. Every bench drives the inputs from a differential source of 500 ohm
per leg around vcm and loads each output with 1 pF to vss (0.95 and 1.05 pF in the
load rows), and the supply comes through 1 ohm. The input tone is 1 MHz and
400 mVpp differential, and the code is 31, unless a row says otherwise.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - rppd and cap_cmim
   * - tt
     - typical
     - 3.3 V
     - 27 C
     - typical
   * - slow_cold
     - slow
     - 3.0 V
     - -30 C
     - high (lowest cutoff)
   * - fast_hot
     - fast
     - 3.6 V
     - 90 C
     - low (highest cutoff)

4. Electrical characteristics
=============================

The table is generated from the last whole run of ``signoff run
signoff/filter.toml`` by ``make results``. The Source column says which netlist
gave each figure. In every run the core (the input stage of in_a, the master
replica and their rppd array, section 6) is drawn and extracted with its wiring
capacitances, and every other block is its schematic with junction areas and wire
estimates; the other seven input stages carry the core's extracted wiring as their
estimates. The rows ``model_thd_typ``, ``dr_model`` and ``model_cancellation`` come
from the model (section 8), whose decks simulate the same blocks. The rows from
``gain_typ`` on are the project's own checks of the design reviews
(``doc/design_review.rst``). Rows with samples are worst over 8 fixed mismatch
seeds at tt. The power-down current ``ipd`` includes about 0.08 uA drawn by the
simulator's 100 Gohm shunt on every node (design note 14), so the circuit's own
figure is lower. The table below is from the clean-clone CI run of the design of
this datasheet.

.. results: generated by doc/results.py from a signoff run; do not edit

.. list-table::
   :header-rows: 1

   * - Row
     - Kind
     - Limit
     - Unit
     - tt
     - slow_cold
     - fast_hot
     - Worst
     - Source
   * - thd
     - specification
     - at most -40
     - dB
     - -77.61
     - -72.16
     - -83.75
     - -72.16 (slow_cold)
     - schematic, core extracted
   * - thd_typ
     - specification
     - at most -40
     - dB
     - -77.61
     -  
     -  
     - -77.61 (tt)
     - schematic, core extracted
   * - stopband
     - specification
     - at least 45
     - dB
     - 52.4
     - 52.98
     - 52.02
     - 52.02 (fast_hot)
     - schematic, core extracted
   * - fc
     - specification
     - 8 to 12
     - MHz
     - 9.737
     - 8.168
     - 11.82
     - 11.82 (fast_hot)
     - schematic, core extracted
   * - fc_typ
     - specification
     - 8 to 12
     - MHz
     - 9.737
     -  
     -  
     - 9.737 (tt)
     - schematic, core extracted
   * - fc_ratio
     - specification
     - 28 to 34
     -  
     - 31.24
     - 31.11
     - 31.51
     - 31.51 (fast_hot)
     - schematic, core extracted
   * - wakeup
     - specification
     - at most 5
     - us
     - 0.4931
     - 0.645
     - 0.3983
     - 0.645 (slow_cold)
     - schematic, core extracted
   * - idd
     - specification
     - at most 4
     - mA
     - 2.929
     -  
     -  
     - 2.929 (tt)
     - schematic, core extracted
   * - ipd
     - specification
     - at most 1
     - uA
     -  
     -  
     - 0.1105
     - 0.1105 (fast_hot)
     - schematic, core extracted
   * - startup
     - specification
     - at least 1
     - uA
     - 24.64
     - 19.27
     - 33.36
     - 19.27 (slow_cold)
     - schematic, core extracted
   * - pm_cmfb
     - specification
     - at least 45
     - deg
     - 61.92
     - 66.44
     - 56.74
     - 56.74 (fast_hot)
     - schematic, core extracted
   * - pm_master
     - specification
     - at least 45
     - deg
     - 76.89
     - 75.89
     - 77.91
     - 75.89 (slow_cold)
     - schematic, core extracted
   * - model_thd_typ
     - stretch
     - at most -40
     - dB
     - -78.55
     -  
     -  
     - -78.55 (tt)
     - model, from block decks (schematic, core extracted)
   * - dr_model
     - stretch
     - at least 60
     - dB
     - 49.95
     - 50.94
     - 48.8
     - 48.8 (fast_hot)
     - model, from block decks (schematic, core extracted)
   * - thd_mismatch
     - stretch
     - at most -38
     - dB
     - -45.78
     -  
     -  
     - -45.78 (tt sample 2)
     - schematic, core extracted
   * - gain_typ
     - project
     - -0.5 to 0.5
     - dB
     - -0.06595
     -  
     -  
     - -0.06595 (tt)
     - schematic, core extracted
   * - swing_node1
     - project
     - at most 1.4
     -  
     - 1.356
     -  
     -  
     - 1.356 (tt)
     - schematic, core extracted
   * - swing_nodel
     - project
     - at most 1.4
     -  
     - 1.206
     -  
     -  
     - 1.206 (tt)
     - schematic, core extracted
   * - fc_load
     - project
     - 8 to 12
     - MHz
     - 9.76
     - 8.15
     - 11.85
     - 11.85 (fast_hot cload=0.95p)
     - schematic, core extracted
   * - fc_cross_slow
     - project
     - 8 to 12
     - MHz
     -  
     - 8.043
     -  
     - 8.043 (slow_cold cload=1.05p temp=90)
     - schematic, core extracted
   * - fc_cross_fast
     - project
     - 8 to 12
     - MHz
     -  
     -  
     - 11.95
     - 11.95 (fast_hot cload=0.95p temp=-30)
     - schematic, core extracted
   * - fc_mismatch
     - project
     - 8 to 12
     - MHz
     - 9.348
     -  
     -  
     - 9.348 (tt sample 1)
     - schematic, core extracted
   * - cm_offset_mismatch
     - project
     - -50 to 50
     - mV
     - 17.73
     -  
     -  
     - 17.73 (tt sample 3)
     - schematic, core extracted
   * - code_steps
     - project
     - at most 10
     - %
     - 0.765
     - 0.3773
     - 1.613
     - 1.613 (fast_hot)
     - schematic, core extracted
   * - thd_floor
     - project
     - at most -60
     - dB
     - -167.8
     -  
     -  
     - -167.8 (tt)
     - configured
   * - code_wake
     - project
     - at most 5
     - us
     - 0.4986
     - 0.6442
     - 0.4054
     - 0.6442 (slow_cold)
     - schematic, core extracted
   * - pm_cmfb_fast_cold
     - project
     - at least 45
     - deg
     -  
     -  
     - 61.34
     - 61.34 (fast_hot temp=-30)
     - schematic, core extracted
   * - wakeup_code1
     - project
     - at most 5
     - us
     - 0.966
     - 0.8938
     - 0.9807
     - 0.9807 (fast_hot code=1)
     - schematic, core extracted
   * - code_wake_code1
     - project
     - at most 5
     - us
     - 0.9668
     - 0.8946
     - 0.9813
     - 0.9813 (fast_hot code=1)
     - schematic, core extracted
   * - startup_code1
     - project
     - at least 1
     - uA
     - 24.64
     - 19.27
     - 33.35
     - 19.27 (slow_cold code=1)
     - schematic, core extracted
   * - startup_cm
     - project
     - at most 20
     - mV
     - 0.7421
     - 0.6452
     - 0.6323
     - 0.7421 (tt)
     - schematic, core extracted
   * - startup_cm_code1
     - project
     - at most 20
     - mV
     - 0.9821
     - 1.004
     - 1.109
     - 1.109 (fast_hot code=1)
     - schematic, core extracted
   * - unit_gm_rout
     - project
     - at least 200
     -  
     -  
     - 269.3
     -  
     - 269.3 (slow_cold)
     - schematic, core extracted
   * - unit_phase_typ
     - project
     - -1 to 1
     - deg
     - 0.6256
     -  
     -  
     - 0.6256 (tt)
     - schematic, core extracted
   * - unit_phase
     - project
     - -1.3 to 1.3
     - deg
     - 0.6256
     - 0.4783
     - 0.8612
     - 0.8612 (fast_hot)
     - schematic, core extracted
   * - model_cancellation
     - project
     - 0.95 to 1.05
     -  
     - 1.013
     - 1.013
     - 1.012
     - 1.013 (slow_cold)
     - model, from block decks (schematic, core extracted)

.. results end

The response at code 31 over the corners is shown below (``ac`` bench of the
same run, core extracted, drawn by ``doc/plots.py``).

.. image:: response.png

Cutoff at the crossings of the ranges
-------------------------------------

The lowest cutoff of the ranges falls at slow MOS, 3.0 V and passives high moved
to 90 C with 1.05 pF on each output (row ``fc_cross_slow``), the highest at fast
MOS, 3.6 V and passives low moved to -30 C with 0.95 pF (row ``fc_cross_fast``).
The ladder capacitors are scaled to the geometric centre of the two: ``ac`` runs
with the core extracted gave 8.043 MHz and 11.947 MHz, which leaves 0.54 and
0.44 percent of the 8 to 12 MHz window (design note 13). That margin holds only
with the output load within 5 percent of 1 pF and without mismatch; each 5 percent
of load moves the cutoff by about 0.25 percent. Mismatch moves the cutoff by up to
4 percent on a seed at tt (row ``fc_mismatch``), so on some seeds at the extreme
crossings the untrimmed cutoff falls outside the 8 to 12 MHz window.

Crossings of the ranges
-----------------------

``make crossings`` runs the shortest bench of each block once at each crossing of
the ranges that the locked corners leave out, with the core extracted; it is not
part of CI. The crossings are:

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply
     - Temperature
     - rppd and cap_cmim
   * - ss_cold_passives_low
     - slow
     - 3.0 V
     - -30 C
     - low
   * - ff_hot_low_supply
     - fast
     - 3.0 V
     - 90 C
     - low
   * - ss_hot_passives_high
     - slow
     - 3.0 V
     - 90 C
     - high
   * - ff_cold_passives_low
     - fast
     - 3.6 V
     - -30 C
     - low
   * - ff_hot_passives_high
     - fast
     - 3.6 V
     - 90 C
     - high

The table below is from one run of ``make crossings`` (``signoff sim
bench/crossings.toml ac tune unit cmfb master wake startup supply thd --corner``
with the five crossings, ``--samples 0 --out build/crossings``) on the design of
this datasheet, with the core extracted. Every row runs at every crossing, also the
rows that the specification holds at one corner only: ``idd`` (3.3 V, tt), ``ipd``
(90 C, fast) and the ``_typ`` rows, whose figures here are for information. Every
row is met at every crossing but ``idd`` at fast MOS, 90 C, 3.0 V and passives low,
4.001 mA against the 4 mA that the specification gives at tt: the master raises
every tail current as rppd falls, and the item stands in ``signoff/pending``. The
cutoff spans 8.04 to 11.95 MHz over the crossings and both ends of the load, the
least CMFB margin is 56.8 degrees and the least master margin 74.6 degrees. An
earlier run of the same target found the power-down operating point of the
``wake`` bench failing at two crossings, mended as design note 14 says; a cell
reading "no value" would be a run that gave no figure.

.. crossings: generated by doc/results.py from a signoff run; do not edit

.. list-table::
   :header-rows: 1

   * - Row
     - Kind
     - Limit
     - Unit
     - ss_cold_passives_low
     - ff_hot_low_supply
     - ss_hot_passives_high
     - ff_cold_passives_low
     - ff_hot_passives_high
     - Worst
     - Source
   * - thd
     - specification
     - at most -40
     - dB
     - -80.41
     - -86.73
     - -80.02
     - -77.03
     - -75.5
     - -75.5 (ff_hot_passives_high)
     - schematic, core extracted
   * - thd_typ
     - specification
     - at most -40
     - dB
     - -80.41
     - -86.73
     - -80.02
     - -77.03
     - -75.5
     - -75.5 (ff_hot_passives_high)
     - schematic, core extracted
   * - stopband
     - specification
     - at least 45
     - dB
     - 52.68
     - 52.01
     - 53.05
     - 52.3
     - 52.71
     - 52.01 (ff_hot_low_supply)
     - schematic, core extracted
   * - fc
     - specification
     - 8 to 12
     - MHz
     - 11.92
     - 11.79
     - 8.061
     - 11.92
     - 8.074
     - 11.92 (ss_cold_passives_low)
     - schematic, core extracted
   * - fc_typ
     - specification
     - 8 to 12
     - MHz
     - 11.92
     - 11.79
     - 8.061
     - 11.92
     - 8.074
     - 11.92 (ss_cold_passives_low)
     - schematic, core extracted
   * - fc_ratio
     - specification
     - 28 to 34
     -  
     - 31.24
     - 31.5
     - 31.25
     - 31.24
     - 31.28
     - 31.5 (ff_hot_low_supply)
     - schematic, core extracted
   * - wakeup
     - specification
     - at most 5
     - us
     - 0.4507
     - 0.4382
     - 0.66
     - 0.3678
     - 0.5464
     - 0.66 (ss_hot_passives_high)
     - schematic, core extracted
   * - idd
     - specification
     - at most 4
     - mA
     - 3.122
     - 4.001
     - 3.105
     - 2.902
     - 2.852
     - 4.001 (ff_hot_low_supply)
     - schematic, core extracted
   * - ipd
     - specification
     - at most 1
     - uA
     - 0.07367
     - 0.08942
     - 0.07639
     - 0.0902
     - 0.1105
     - 0.1105 (ff_hot_passives_high)
     - schematic, core extracted
   * - startup
     - specification
     - at least 1
     - uA
     - 27.08
     - 34.41
     - 26.95
     - 23.62
     - 23.49
     - 23.49 (ff_hot_passives_high)
     - schematic, core extracted
   * - pm_cmfb
     - specification
     - at least 45
     - deg
     - 61.47
     - 56.79
     - 62.56
     - 61.34
     - 62.54
     - 56.79 (ff_hot_low_supply)
     - schematic, core extracted
   * - pm_master
     - specification
     - at least 45
     - deg
     - 76.4
     - 78.65
     - 78.88
     - 74.59
     - 77.14
     - 74.59 (ff_cold_passives_low)
     - schematic, core extracted
   * - gain_typ
     - project
     - -0.5 to 0.5
     - dB
     - -0.07656
     - -0.08371
     - -0.08201
     - -0.06052
     - -0.05901
     - -0.08371 (ff_hot_low_supply)
     - schematic, core extracted
   * - swing_node1
     - project
     - at most 1.4
     -  
     - 1.363
     - 1.383
     - 1.346
     - 1.366
     - 1.353
     - 1.383 (ff_hot_low_supply)
     - schematic, core extracted
   * - swing_nodel
     - project
     - at most 1.4
     -  
     - 1.218
     - 1.236
     - 1.192
     - 1.22
     - 1.198
     - 1.236 (ff_hot_low_supply)
     - schematic, core extracted
   * - fc_load
     - project
     - 8 to 12
     - MHz
     - 11.95
     - 11.82
     - 8.043
     - 11.95
     - 8.057
     - 11.95 (ss_cold_passives_low cload=0.95p)
     - schematic, core extracted
   * - fc_cross_slow
     - project
     - 8 to 12
     - MHz
     - 11.82
     - 11.82
     - 8.043
     - 11.85
     - 8.057
     - 8.043 (ss_hot_passives_high cload=1.05p temp=90)
     - schematic, core extracted
   * - fc_cross_fast
     - project
     - 8 to 12
     - MHz
     - 11.95
     - 11.93
     - 8.15
     - 11.95
     - 8.146
     - 11.95 (ss_cold_passives_low cload=0.95p temp=-30)
     - schematic, core extracted
   * - code_steps
     - project
     - at most 10
     - %
     - 0.7573
     - 1.575
     - 0.7957
     - 0.7596
     - 0.8865
     - 1.575 (ff_hot_low_supply)
     - schematic, core extracted
   * - code_wake
     - project
     - at most 5
     - us
     - 0.461
     - 0.448
     - 0.6629
     - 0.3688
     - 0.5471
     - 0.6629 (ss_hot_passives_high)
     - schematic, core extracted
   * - pm_cmfb_fast_cold
     - project
     - at least 45
     - deg
     - 61.47
     - 61.51
     - 66.44
     - 61.34
     - 66.76
     - 61.34 (ff_cold_passives_low temp=-30)
     - schematic, core extracted
   * - wakeup_code1
     - project
     - at most 5
     - us
     - 0.7549
     - 0.9536
     - 1.066
     - 1.039
     - 1.232
     - 1.232 (ff_hot_passives_high code=1)
     - schematic, core extracted
   * - code_wake_code1
     - project
     - at most 5
     - us
     - 0.7542
     - 0.9542
     - 1.072
     - 1.04
     - 1.233
     - 1.233 (ff_hot_passives_high code=1)
     - schematic, core extracted
   * - startup_code1
     - project
     - at least 1
     - uA
     - 27.08
     - 34.4
     - 26.95
     - 23.62
     - 23.48
     - 23.48 (ff_hot_passives_high code=1)
     - schematic, core extracted
   * - startup_cm
     - project
     - at most 20
     - mV
     - 1.07
     - 1.388
     - 1.654
     - 0.1127
     - 0.2966
     - 1.654 (ss_hot_passives_high)
     - schematic, core extracted
   * - startup_cm_code1
     - project
     - at most 20
     - mV
     - 1.011
     - 1.336
     - 1.582
     - 1.638
     - 1.798
     - 1.798 (ff_hot_passives_high code=1)
     - schematic, core extracted
   * - unit_gm_rout
     - project
     - at least 200
     -  
     - 244.1
     - 223.2
     - 230.3
     - 306
     - 316.8
     - 223.2 (ff_hot_low_supply)
     - schematic, core extracted
   * - unit_phase_typ
     - project
     - -1 to 1
     - deg
     - 0.5385
     - 0.8607
     - 0.7818
     - 0.5273
     - 0.7996
     - 0.8607 (ff_hot_low_supply)
     - schematic, core extracted
   * - unit_phase
     - project
     - -1.3 to 1.3
     - deg
     - 0.5385
     - 0.8607
     - 0.7818
     - 0.5273
     - 0.7996
     - 0.8607 (ff_hot_low_supply)
     - schematic, core extracted

.. crossings end

Mismatch
--------

The rows ``fc_mismatch``, ``cm_offset_mismatch`` and ``thd_mismatch`` of the table
above run 8 fixed seeds at tt in every sign-off. ``make mismatch`` runs the ``thd``
bench (1 MHz, 400 mVpp differential, code 31) on 30 fixed seeds at tt with the core
extracted, outside CI, and ``doc/seeds.py`` writes the table below from that run,
failed seeds included. The table is from one run of ``make mismatch`` (``signoff
sim signoff/filter.toml thd --corner tt --samples 30 --out build/mismatch``) on the
design of this datasheet. HD2 is the larger on 26 of the 30 seeds and comes from
the offsets of the G1 and G2 pairs; HD3, at most -59.3 dB, comes from the master's
errors against its 75 mV step (design note 12).

.. mismatch: generated by doc/seeds.py from a signoff run; do not edit

30 seeds: 30 with a figure, 0 failed; worst -45.78 dB (seed 2), median -54.84 dB; 0 above -38 dB.

.. list-table::
   :header-rows: 1

   * - Seed
     - THD (dB)
     - HD2 (dB)
     - HD3 (dB)
   * - 1
     - -51.53
     - -52.32
     - -59.32
   * - 2
     - -45.78
     - -45.79
     - -73.81
   * - 3
     - -58.43
     - -59.60
     - -64.73
   * - 4
     - -56.31
     - -56.35
     - -76.24
   * - 5
     - -51.77
     - -52.02
     - -64.33
   * - 6
     - -50.31
     - -50.38
     - -68.16
   * - 7
     - -52.70
     - -52.74
     - -72.96
   * - 8
     - -62.10
     - -62.10
     - -89.82
   * - 9
     - -46.22
     - -46.29
     - -64.76
   * - 10
     - -48.40
     - -48.52
     - -64.16
   * - 11
     - -55.73
     - -55.80
     - -73.53
   * - 12
     - -56.75
     - -57.19
     - -66.97
   * - 13
     - -51.98
     - -52.07
     - -69.11
   * - 14
     - -60.74
     - -63.29
     - -64.26
   * - 15
     - -50.40
     - -50.66
     - -62.81
   * - 16
     - -50.30
     - -50.37
     - -68.43
   * - 17
     - -49.07
     - -49.10
     - -71.74
   * - 18
     - -61.20
     - -62.12
     - -68.38
   * - 19
     - -62.30
     - -62.69
     - -72.92
   * - 20
     - -55.34
     - -55.89
     - -64.58
   * - 21
     - -60.49
     - -63.93
     - -63.11
   * - 22
     - -54.56
     - -54.65
     - -71.82
   * - 23
     - -63.95
     - -67.08
     - -66.84
   * - 24
     - -55.11
     - -55.32
     - -68.28
   * - 25
     - -53.68
     - -53.87
     - -67.27
   * - 26
     - -55.94
     - -55.99
     - -75.32
   * - 27
     - -64.01
     - -80.22
     - -64.11
   * - 28
     - -49.89
     - -49.95
     - -68.89
   * - 29
     - -63.06
     - -66.41
     - -65.76
   * - 30
     - -51.27
     - -51.40
     - -66.67

.. mismatch end

Linearity and dynamic range on the model
----------------------------------------

The records below are too long for CI and come from the filter model (section 8)
at tt, built from its block decks in one run of ``signoff sim bench/records.toml
records --corner tt --out build/records -j 1`` on the design of this datasheet, and
their noise is the ``.noise`` estimate of section 8 at each code, without the noise
that the signal folds down or that mismatch adds.

.. records: generated by doc/records.py from a signoff run; do not edit

The THD, HD3 and HD5 of a 1 MHz tone at code 31 against its differential amplitude
are given below. At 1200 mVpp the units driven by the input see more than the 0.5 V
peak within which the stage's power series are fitted, so that row is an
extrapolation.

.. list-table::
   :header-rows: 1

   * - Amplitude (mVpp)
     - Output (mVpp)
     - Gain (dB)
     - THD (dB)
     - HD3 (dB)
     - HD5 (dB)
     - Status
   * - 100
     - 98.55
     - -0.13
     - -102.65
     - -102.65
     - -158.33
     - ok
   * - 200
     - 197.11
     - -0.13
     - -90.61
     - -90.61
     - -134.52
     - ok
   * - 400
     - 394.23
     - -0.13
     - -78.55
     - -78.55
     - -112.51
     - ok
   * - 600
     - 591.36
     - -0.13
     - -71.57
     - -71.58
     - -110.57
     - ok
   * - 800
     - 788.50
     - -0.13
     - -66.96
     - -67.07
     - -83.96
     - ok
   * - 1000
     - 985.52
     - -0.13
     - -61.34
     - -62.46
     - -68.22
     - ok
   * - 1200
     - 1182.51
     - -0.13
     - -55.07
     - -55.97
     - -63.26
     - ok

The THD of a 400 mVpp differential tone at code 31 against its frequency is given
below, with the cycles run from rest, of which the last one is analysed.

.. list-table::
   :header-rows: 1

   * - Frequency (kHz)
     - Cycles
     - Output (mVpp)
     - Gain (dB)
     - THD (dB)
     - HD3 (dB)
     - Status
   * - 100
     - 2
     - 397.00
     - -0.07
     - -125.78
     - -127.30
     - ok
   * - 300
     - 3
     - 396.76
     - -0.07
     - -99.49
     - -99.52
     - ok
   * - 1000
     - 6
     - 394.23
     - -0.13
     - -78.55
     - -78.55
     - ok
   * - 2000
     - 11
     - 387.34
     - -0.28
     - -67.08
     - -67.08
     - ok
   * - 3000
     - 16
     - 380.01
     - -0.45
     - -60.34
     - -60.34
     - ok

Two tones of 200 mVpp differential each at 0.9 and 1.1 MHz (400 mVpp peak) give the
third-order products below, relative to one tone at the output.

.. list-table::
   :header-rows: 1

   * - Line
     - Frequency (kHz)
     - Level (mVpp)
     - Level (dBc)
     - Status
   * - f1
     - 900
     - 197.4
     - 0.00
     - ok
   * - f2
     - 1100
     - 196.8
     - -0.02
     - ok
   * - 2f1-f2
     - 700
     - 0.0007705
     - -108.17
     - ok
   * - 2f2-f1
     - 1300
     - 0.003187
     - -95.84
     - ok

The dynamic range below is 400 mVpp differential (141 mV rms) over the output noise
integrated from 1 kHz to the code's own cutoff. All 31 codes run were built. The DR
ranges from 44.41 dB at code 1 to 50.56 dB at code 15, and every one falls below the
60 dB goal.

.. list-table::
   :header-rows: 1

   * - Code
     - Cutoff (MHz)
     - Noise (uV rms)
     - DR (dB)
     - Status
   * - 1
     - 0.3117
     - 851.0
     - 44.41
     - ok
   * - 2
     - 0.6236
     - 657.5
     - 46.65
     - ok
   * - 3
     - 0.9358
     - 572.0
     - 47.86
     - ok
   * - 4
     - 1.2477
     - 524.9
     - 48.61
     - ok
   * - 5
     - 1.5602
     - 492.9
     - 49.16
     - ok
   * - 6
     - 1.8726
     - 471.1
     - 49.55
     - ok
   * - 7
     - 2.1855
     - 455.2
     - 49.85
     - ok
   * - 8
     - 2.4972
     - 448.5
     - 49.98
     - ok
   * - 9
     - 2.8103
     - 439.4
     - 50.15
     - ok
   * - 10
     - 3.1232
     - 432.8
     - 50.29
     - ok
   * - 11
     - 3.4367
     - 427.7
     - 50.39
     - ok
   * - 12
     - 3.7491
     - 424.8
     - 50.45
     - ok
   * - 13
     - 4.0630
     - 422.1
     - 50.50
     - ok
   * - 14
     - 4.3763
     - 420.4
     - 50.54
     - ok
   * - 15
     - 4.6904
     - 419.3
     - 50.56
     - ok
   * - 16
     - 4.9997
     - 429.2
     - 50.36
     - ok
   * - 17
     - 5.3139
     - 428.6
     - 50.37
     - ok
   * - 18
     - 5.6274
     - 428.4
     - 50.37
     - ok
   * - 19
     - 5.9420
     - 428.7
     - 50.37
     - ok
   * - 20
     - 6.2547
     - 429.6
     - 50.35
     - ok
   * - 21
     - 6.5695
     - 430.4
     - 50.33
     - ok
   * - 22
     - 6.8834
     - 431.5
     - 50.31
     - ok
   * - 23
     - 7.1986
     - 432.8
     - 50.28
     - ok
   * - 24
     - 7.5097
     - 435.8
     - 50.22
     - ok
   * - 25
     - 7.8251
     - 437.4
     - 50.19
     - ok
   * - 26
     - 8.1393
     - 439.1
     - 50.16
     - ok
   * - 27
     - 8.4550
     - 441.0
     - 50.12
     - ok
   * - 28
     - 8.7679
     - 443.1
     - 50.08
     - ok
   * - 29
     - 9.0838
     - 445.2
     - 50.04
     - ok
   * - 30
     - 9.3984
     - 447.4
     - 50.00
     - ok
   * - 31
     - 9.7146
     - 449.6
     - 49.95
     - ok

.. records end

The plots below are drawn by ``doc/records.py`` from the same run. They show the
THD at 1 MHz against the amplitude with the -40 dB limit, the output noise density
at code 31, and the response at codes 1, 2, 4, 8, 16 and 31.

.. image:: thd_amplitude.png

.. image:: noise_density.png

.. image:: response_codes.png

5. Blocks
=========

The leaf cells are hand-written SPICE subcircuits in ``ip/``, with the reasons for
their sizes beside the devices. They are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - ffgm_in
     - G1 and G2 (6u/2u pairs, 25 uA tails), Rref of 12.5 kohm per half, error
       pairs G3a and G3b, G2 sources tracking the tail, Cc of 14.9 fF; its
       devices are ffgm_stage, which the core draws
   * - ota_out
     - 5-bit binary cascoded PMOS array per output (ratio 2k at code 31), switched
       NMOS sinks, two-pair CMFB whose currents are copies of the mirror inputs
       (four-finger tails and pairs), lead capacitor on the diode cascode
   * - gm_replica
     - replica pair on a string of R1, R2 and R3 rppd units, 3 uA string current
       for a 75 mV step across R2
   * - gm_amp
     - PMOS-input five-transistor amplifier with an 8u/4u NMOS mirror, driving
       ntail; ntail is the dominant pole
   * - core
     - drawn: ffgm_stage of in_a, gm_replica and their fourteen rppd units in one
       array (section 6)
   * - filter
     - the ladder: eight OTA units, C1, CL, C3 and C2 as anti-parallel cap_cmim
       halves, and common-mode capacitors from node1 and nodeL to vss
   * - bias
     - constant-gm reference on rppd with start-up, cascode levels, vcm divider and
       two-stage buffer
   * - code_drv
     - hv CMOS inverters and the code-0 detector

6. Drawn core
=============

The core is the input stage of in_a (ffgm_stage), the master replica (gm_replica)
and their rppd units, drawn by ``layout/core.tcl`` in Magic with the kit's device
generators (``make layout``; ``make picture`` draws the image below). The G1 and G2
pairs, the error pairs and the replica pair are interdigitated in common centroid
with their tails, and the two Rref units and the twelve R1 to R3 units share one
rppd array in common-centroid order, all drawn the same way up, with a dummy at
each end and a guard ring. ``signoff run signoff/core.toml`` checks it: DRC with
zero errors in the kit's deck, an LVS match, a capacitance-only extraction, and the
``stage`` bench, one OTA unit with the core's stage and its master, outputs held at
mid-supply, 1 MHz and 400 mVpp differential through 500 ohm legs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - Core area
     - 9522 um2
     -
     -
     - layout
   * - Extracted wiring capacitance
     - 533 fF
     -
     -
     - extracted layout
   * - Stage THD, extracted
     - -71.33 dB
     - -67.61 dB
     - -75.22 dB
     - extracted layout
   * - Stage THD, schematic
     - -74.49 dB
     - -70.87 dB
     - -77.97 dB
     - schematic

The figures are from ``signoff run signoff/core.toml`` and ``signoff sim
signoff/core.toml stage --schematic`` on the design of this datasheet. The stage
loses about 3 dB to the wiring of the Rref nodes (design note 9).

.. image:: core_layout.png

7. Power-down and wake-up
=========================

With pd high, or with code 0, code_drv asserts the internal power-down. Every
current-source gate is then pulled to its rail, the vcm divider and the start-up
branch are opened, and every OTA output is pulled to vss. On release, the bias
starts within about 0.5 us, the master loop settles the tail current, and the CMFB
brings the outputs to vcm. The ``wake`` bench times both the release of pd and a
step from code 0, at code 31 and at code 1, and the ``startup`` bench ramps the
supply from 0 V at both codes and checks the master current and the output common
mode after the ramp.

8. Filter model
===============

The Python model in ``model/`` (numpy and scipy) runs as the ``model`` bench of
``signoff/filter.toml`` at every corner. It simulates its own block decks
(``model/decks/``) through the header and netlist that sign-off gives it, fits their
sweeps and builds the filter in state space from ``ip/filter.spice``. Nothing is
fitted to a THD figure. Its parts are listed below.

.. list-table::
   :header-rows: 1

   * - Module
     - Contents
   * - ``pair.py``
     - power series of a swept transfer, least squares in a scaled domain
   * - ``ffgm.py``
     - the feedforward stage from its pairs' series, with the Rref pole
   * - ``array.py``
     - the output array of each k, its transfer, output conductance and lag
   * - ``ladder.py``
     - capacitance matrix and units from the netlist, AC response, noise gains and
       the large-signal transient
   * - ``noise.py``
     - the unit's ``.noise`` by device group, output noise and dynamic range
   * - ``build.py``, ``__main__.py``
     - the decks at one corner and the figures of the bench

Each unit is modelled by the equations below, where v is its differential input, vR
the differential Rref voltage, i the stage's differential current, ip the current
into the positive output and vo the differential output voltage. Every order of each
series is kept (order 9 over +-0.5 V for the stage, 7 for the arrays).

::

    i        = G1(v) + G3(v - vR) + D(v)
    tau_R vR' = R G2(v) - vR
    tau_A ip' = A_k(i) - ip
    M v_node' = sum over units of s (ip + Y_k(vo))

The parameters come from the decks listed below, run at the corner of the bench.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck and method
   * - G1, G3
     - ``stage``: DC sweep of the schematic stage into an output array, with the
       master's ntail and the error pairs' input forced to zero (G1) or swept with
       the input at zero (G3)
   * - R G2, D
     - ``stage``: DC sweep with the Rref nodes free; D is the free stage less G1 and
       G3 along its own residue (design note 16)
   * - tau_R
     - ``unit``: phase of vR against the input at 1 MHz
   * - A_k, Y_k
     - ``array``: DC sweeps of arrays of k = 1, 0.66 and 1.52 driven by currents
       about the stage's quiescent current, outputs held at vcm
   * - tau_A, input and output capacitance
     - ``unit``: AC of units of each k, the lag set to the phase of the unit's Gm at
       10 MHz
   * - ladder capacitors
     - ``cap``: each cap_cmim size of ``ip/filter.spice`` at the corner, with the
       netlist's wire estimates and 1 pF on each output
   * - noise
     - ``noise``: ``.noise`` of one unit, by device group

The model's figures and those of the transistor benches of the same sign-off run
are compared below (clean-clone CI run of this design; the transistor benches have
the core extracted, the model's decks the schematic stage). The goal
``model_agreement_db`` bounds the THD difference at tt to 3 dB.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Model
     - Transistors
     - Difference
   * - THD at 1 MHz, 400 mVpp (dB)
     - tt
     - -78.55
     - -77.61
     - -0.94
   * - THD at 1 MHz, 400 mVpp (dB)
     - slow_cold
     - -67.86
     - -72.16
     - +4.30
   * - THD at 1 MHz, 400 mVpp (dB)
     - fast_hot
     - -84.85
     - -83.75
     - -1.10
   * - cutoff (MHz)
     - tt
     - 9.715
     - 9.737
     - -0.022
   * - cutoff (MHz)
     - slow_cold
     - 8.185
     - 8.168
     - +0.017
   * - cutoff (MHz)
     - fast_hot
     - 11.78
     - 11.82
     - -0.04

At tt the residue is set by the pole at the Rref nodes, in the model as on
transistors (design note 15). At slow_cold the model puts the cubic term of the
arrays of k = 0.66 and 1.52 ahead of the pole and reads 4.3 dB worse than the
transistors; the missing mechanism is not found (design note 16). The model's G3 gm
times the effective Rref over G1's gm is 1.0126 at tt, 1.0127 at slow_cold and
1.0123 at fast_hot (row ``model_cancellation``), the small-signal value that the
master's chord gm over its 75 mV step leaves.

The noise is a ``.noise`` estimate of one unit at code 31, carried through the
state-space ladder to the output and integrated from 1 kHz to the model's cutoff. At 1 MHz the
unit's input-referred density is 84.0 nV/rtHz at tt, shared as listed below, and
the output noise is 450 uV rms at tt, 401 uV at slow_cold and 514 uV at fast_hot. The
dynamic range at 400 mVpp is therefore 50.0, 50.9 and 48.8 dB, under the 60 dB of
the stretch row ``dr_model`` (design note 17).

.. list-table::
   :header-rows: 1

   * - Group at tt, 1 MHz
     - Density (nV/rtHz)
     - Share of power
   * - G1 pair
     - 20.5
     - 5.9 %
   * - G2 pair
     - 20.7
     - 6.1 %
   * - error pairs G3a and G3b
     - 28.9
     - 11.9 %
   * - Rref, both halves
     - 20.5
     - 5.9 %
   * - the rest, almost all output array
     - 70.3
     - 70.1 %

9. Known limitations
====================

Every open item is listed in ``signoff/pending``, which CI prints. The model agrees
with the ``thd`` bench within 1.1 dB at tt and fast_hot but reads 4.3 dB worse at
slow_cold, and its noise is a ``.noise`` estimate. The dynamic range on the model is
48.8 to 50.9 dB, under the 60 dB of the stretch row ``dr_model``, because the output
array gives 70 percent of a unit's noise. Only the core is drawn; the other blocks run
as schematics with wire estimates. The cutoff keeps about 0.5 percent of the window
at the extreme crossings only with the output load within 5 percent of 1 pF and
without mismatch. Mismatch moves it by up to 4 percent on a seed at tt (row
``fc_mismatch``), so on some seeds at those crossings the untrimmed cutoff falls
outside the 8 to 12 MHz window.
The supply current reaches 4.0 mA at the crossing of fast MOS, 90 C, 3.0 V and low
passives, where the specification gives no limit; the 4 mA limit holds at tt.
HD2 under mismatch, set by the offsets of the G1 and G2 pairs, leaves 7.8 dB to the
-38 dB of the mismatch row on 30 seeds.
The IP has no synthesised logic (the code is static and decoded by transistor
inverters), so it has no logic bench, flow or logic fault.
