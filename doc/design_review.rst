.. ==========================================================
.. design_review.rst  Review findings and the runs that cover them
.. ==========================================================

=============================
Design review of the filter
=============================

1. Findings of the first review
===============================

The plan was reviewed before design work against the specification alone. Each
finding below is a case that failed on the plan as first written, with its fix and
the run that now covers it. A bench named here is a deck in ``bench/`` run by
``signoff run signoff/filter.toml``, and a row is a row of that configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 34 10 26 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - Six OTA units cannot simulate the floating inductor, so nodeL integrates
       without feedback and the DC gain is far from 0 dB.
     - blocking
     - Eight units: two input units in parallel, two terminations and four gyrator
       units.
     - ``ac`` bench, row ``gain_typ`` (0 dB within 0.5 dB at tt) and row ``fc_typ``.
   * - R2
     - The cutoff budget left out rppd tc2 and the 1 pF output load, and at the
       crossings of the ranges no centre fits every case.
     - blocking at the crossings
     - C3 is drawn with the load taken out, and the cutoff is centred between the
       two extreme crossings (case T2).
     - ``ac`` at slow_cold and fast_hot (row ``fc``), rows ``fc_cross_slow`` and
       ``fc_cross_fast``, and the crossings table of the datasheet.
   * - R3
     - An output resistance of only a few times 1/Gm lowers the cutoff by several
       percent at slow_cold.
     - risk
     - Gm times rout of at least 200 per output at code 31.
     - ``unit`` bench, row ``unit_gm_rout`` at slow_cold.
   * - R4
     - OTA excess phase was missing from the cutoff and ratio budgets; each degree
       at 10 MHz moves the cutoff and the code ratio by about 2%.
     - risk
     - Cc in the input stage cancels the stage's own lead, and the unit's phase
       at 10 MHz is held within 1 degree.
     - ``unit`` bench, rows ``unit_phase_typ`` and ``unit_phase``; ``tune`` bench
       (row ``fc_ratio``).
   * - R5
     - Breaking one OTA's CMFB while the others on the node stay closed hides the
       real loop, and node1 and nodeL carry only parasitic CM capacitance.
     - blocking
     - The CM sense of every OTA on a node is broken at once, at node1, nodeL and
       node3, and the least margin is printed.
     - ``cmfb`` bench, row ``pm_cmfb`` at every corner.
   * - R6
     - A model built from one ideal pair sees near-perfect cancellation, and the
       transient's numerical floor lies near the circuit's own THD.
     - risk to the model agreement
     - The THD bench's floor is shown on a linear rppd and cap_cmim deck with the
       same source, step and tolerances.
     - ``floor`` bench, row ``thd_floor`` (at most -60 dB); the model's sweeps and
       goal ``model_agreement_db`` (case M2 below, ``make rref``).
   * - R7
     - The capacitor range and node swings of the plan were wrong; nodeL peaks at
       1.82 times the input with equal units.
     - risk
     - Capacitor table corrected, and nodeL scaled by the output-array ratios 0.66
       and 1.52.
     - ``ac`` bench, rows ``swing_node1`` and ``swing_nodel`` at tt, and
       ``stopband`` at every corner.
   * - R8
     - The dynamic range at 4 mA falls short of the 60 dB stretch row.
     - minor
     - None: the stretch row is recorded as it falls.
     - Stretch row ``dr_model`` on the model's ``dr_db`` at every corner (case M4).
   * - R9
     - At code 0 every output leg is off and the filter nodes have no DC drive,
       while current still flows.
     - minor
     - Code 0 asserts the internal power-down, as pd does.
     - ``wake`` bench, second run from code 0 to code 31, row ``code_wake``.

2. Findings of the second review
================================

A second reading of the plan found two more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 34 10 26 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - S1
     - Codes 2 to 30 were never simulated. With the 16-unit group driven from
       bit 3, code 8 turns on 24 units and code 16 none, yet the cutoff at code 31
       and the ratio to code 1 do not change.
     - blocking
     - The ``tune`` bench also runs codes 2, 4, 8 and 16 and prints the worst
       deviation of the cutoff per code step from its code-31 value.
     - Row ``code_steps`` (at most 10%); planted fault F1 must fail it.
   * - S2
     - The cutoff depends on the 1 pF output load, which the port table did not
       state. With 2 pF or 0.2 pF per output the cutoff leaves 8 to 12 MHz at a
       locked corner.
     - risk
     - The load is stated in the port table and the datasheet as 1 pF per output,
       including wiring, first within 10% and within 5% since case T2.
     - Row ``fc_load``: ``ac`` at 0.95 pF and 1.05 pF per output, every corner.

3. Changes to the plan since the reviews
========================================

Two block changes moved numbers of the plan, and each was checked against the
cases that it touches.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Change
     - Case checked
     - Test or run that covers it
   * - Output array ratio 2.0 at code 31 instead of 1.0 (design note 1), so ota_out
       draws about 190 uA instead of 150 uA.
     - Supply current at tt against 4 mA; Gm times rout, which is unchanged because
       the unit current and Gm both double.
     - ``supply`` bench (row ``idd``); ``unit`` bench (row ``unit_gm_rout``).
   * - NMOS sink groups switched in their source legs, cascode gates on ncas
       (design note 5).
     - CMFB margin at node1 and wake-up at slow_cold, where the weak pass device
       had failed; sink ratio at codes 1 to 16.
     - ``cmfb`` and ``wake`` benches at every corner; ``tune`` bench (rows
       ``fc_ratio`` and ``code_steps``).

4. Findings of the third review
===============================

The first transistor cut was reviewed as a whole: every netlist and bench, the
waveforms of the ``thd`` and ``wake`` runs at tt, a clean-clone CI run and one run at
the crossings of the ranges. Each case below is now a row of
``signoff/filter.toml`` or a recorded run.

.. list-table::
   :header-rows: 1
   :widths: 5 34 10 26 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - T1
     - The ``cmfb`` bench broke the sense lines with 1 kH and 1 F, so the node1
       loop curve was numerical noise: it crossed unity 8 to 13 times and read
       43.3 degrees at fast_hot moved to -30 C.
     - blocking
     - Voltage and current probes in each sense line, combined as double
       injection, on two frequency grids (design note 10); the ``master`` bench
       is broken the same way.
     - ``bench/loop.py`` fails on a grid disagreement over 0.5 degree or a second
       crossing (``tests/test_loop.py``); rows ``pm_cmfb``, ``pm_master`` and
       ``pm_cmfb_fast_cold``.
   * - T2
     - The extreme crossings of the ranges use up the 8 to 12 MHz window but for
       about 0.1 percent, and a 1.1 pF load took the cutoff under 8 MHz.
     - blocking at the crossings
     - Load tolerance narrowed to 5 percent in the port table; every ladder
       capacitor scaled so that both extremes keep about 0.5 percent (design
       note 13).
     - Rows ``fc_cross_slow`` and ``fc_cross_fast`` (``ac`` at both ends of the
       load) and ``fc_load`` at every corner.
   * - T3
     - The operating point at codes 1 to 4 failed Newton, and wake and start-up
       were only run at code 31.
     - blocking
     - The vcm buffer's sink now takes the G2 source currents, which had left
       the ladder a second DC state at low codes (design note 6).
     - Rows ``wakeup_code1``, ``code_wake_code1``, ``startup_code1``,
       ``startup_cm`` and ``startup_cm_code1`` at every corner.
   * - T4
     - The thd rows ran balanced, where HD2 is a numerical zero; mismatch seeds
       gave -59 to -45 dB with HD2 as large as HD3, and the cause was a guess.
     - risk
     - HD2 and HD3 printed apart; the devices that set them found by runs
       (design note 12); the master's step doubled and its amplifier mirror
       enlarged. The output common mode under mismatch, found at up to 57 mV,
       was brought within about 20 mV (design note 11).
     - Rows ``thd_mismatch`` (stretch), ``fc_mismatch`` and
       ``cm_offset_mismatch`` on 8 fixed seeds; ``make study``; ``make mismatch``
       (30 seeds, table in the datasheet).
   * - T5
     - No block had been run at the crossings of the ranges that the locked
       corners leave out.
     - risk
     - ``make crossings`` runs the shortest bench of each block at five crossings,
       with the core extracted.
     - The crossings table of the datasheet, which names its run.
   * - T6
     - No part of the filter was drawn, so extraction was an estimate.
     - risk
     - The core (one input stage, the master replica and their rppd array) is
       drawn by ``layout/core.tcl`` and extracted in every filter run; the other
       input stages carry its extracted wiring (design notes 7 to 9).
     - ``signoff run signoff/core.toml`` (DRC, LVS, ``stage`` bench, fault F3);
       every row of ``signoff/filter.toml``.
   * - T7
     - The datasheet gave the crossings' cutoff margin without its mismatch
       condition.
     - minor
     - Sections 4 and 9 state that mismatch takes some seeds outside the window.
     - Row ``fc_mismatch``.

Results of the crossings and mismatch runs
------------------------------------------

``make crossings`` (five crossings, core extracted, table in the datasheet) meets
every row at every crossing but ``idd`` at fast MOS, 90 C, 3.0 V and passives low,
4.001 mA, where the specification gives its limit at tt only; it is listed in
``signoff/pending``. Its first two runs found the power-down operating point of the
``wake`` bench failing at two crossings (design note 14). ``make mismatch`` (30 seeds
of the ``thd`` bench at tt, core extracted) gives -45.78 dB at worst and -54.84 dB at
the median, no seed failed and none above -38 dB; HD2 is the larger on 26 seeds. The
8-seed rows in every sign-off give 9.35 to 9.83 MHz of cutoff and -7.8 to +17.7 mV of
output common mode against vcm.

5. Findings of the review of the model
======================================

The Python model, its decks and its agreement with the ``thd`` bench were reviewed
against the transistor runs of ``make mechanisms`` (design note 15), DC sweeps of one
unit of each k at tt and slow_cold, and the model's runs at the three corners. Each
case below is covered by a row, a goal, a test or a recorded run.

.. list-table::
   :header-rows: 1
   :widths: 5 34 10 26 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - M1
     - The stage deck held ia and ib still, and the stage's static cubic came out
       at -74 dB at 280 mV, where the unit with its drains on the array gives
       -104 dB. A two-dimensional fit for the error pairs' common mode doubled the
       cubic again. The first agreement at tt (0.3 dB) was a coincidence.
     - blocking
     - The stage is swept into the array's diodes; D(v) from the free stage
       replaces the grid fit (design note 16).
     - Goal ``model_agreement_db``; the model's corners against the ``thd`` rows
       (datasheet section 8).
   * - M2
     - A model of one pair's sweep sees perfect cancellation (first review, R6).
     - risk
     - Every pair is swept at its own bias and drain voltage in the stage, and
       vR comes from G2 into its own Rref with the loads across it.
     - ``make rref``: the model against the ``thd`` bench with every undrawn Rref
       scaled by 0.98 and 1.02 (results below).
   * - M3
     - The Rref time constant was read from the phase of vR against its 100 kHz
       value, 10 percent short. The pole sets the residue at tt (design note 15),
       so the error was 0.9 dB.
     - major
     - The phase is taken against the input.
     - Goal ``model_agreement_db``.
   * - M4
     - Three pair noises plus 4kTR give half the unit's noise density; the output
       array gives 70 percent of the noise power.
     - major (stretch row)
     - The model takes the ``.noise`` total by group, the array's share scaled by
       1/k (design note 17).
     - ``tests/test_noise.py``; stretch row ``dr_model`` printed at every corner.
   * - M5
     - The arrays of k = 0.66 and 1.52 have a cubic term (-76.2 and -81.3 dB at
       280 mV at slow_cold) that the k = 1 array does not, and the model reads
       4.3 dB worse than the transistors at slow_cold.
     - minor (the goal is at tt)
     - The model takes each k from its own sweep. The remaining gap is listed in
       the datasheet as a limitation of the model.
     - The model bench at slow_cold against row ``thd``.
   * - M6
     - Error pairs sized unlike G1 and G2 (a slip in one netlist line) leave the
       cubic term uncancelled, and no row on transistors at every corner would
       catch a change of 29 dB that still meets -40 dB.
     - risk
     - The model's sweeps print the cancellation G3 gm times Reff over G1 gm.
     - Row ``model_cancellation`` (0.95 to 1.05); fault F2 fails it (0.62).
   * - M7
     - The model's solver and fits could add a floor of their own.
     - risk
     - None needed.
     - ``tests/test_model.py``: a linear ladder gives -252 dB, and known
       polynomials come back from the fits and the cancellation.

Results of the model's runs
---------------------------

``make rref`` ran the ``thd`` bench and the model at tt in copies of the project
whose undrawn stages have Rref drawn 2 percent shorter and longer, every stage from
its schematic. The model follows the transistors as listed below.

.. list-table::
   :header-rows: 1

   * - Rref length scale
     - ``thd`` bench (dB)
     - Model (dB)
     - Model less bench (dB)
   * - 0.98
     - -74.48
     - -73.58
     - +0.90
   * - 1.00
     - -77.84
     - -78.55
     - -0.71
   * - 1.02
     - -71.76
     - -72.81
     - -1.05

The records of ``make records`` on the model at tt follow the transistor runs of
``make mechanisms``: -102.7, -90.6, -78.6, -67.0 and -55.1 dB at 100, 200, 400, 800
and 1200 mVpp against -101.5, -89.6, -77.6, -66.3 and -56.3 dB, and -99.5, -67.1 and
-60.3 dB at 300 kHz, 2 MHz and 3 MHz against -99.8, -65.2 and -58.4 dB. At 100 kHz
the model gives -125.8 dB where the transistors give -92.9 dB, more than their
-99.8 dB at 300 kHz. The model has no term that grows towards low frequency, and
the cause on transistors was not run down. The 1000 and 1200 mVpp points
lie beyond the +-0.5 V over which the stage's series are fitted.
