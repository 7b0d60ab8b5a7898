=====================================
harvester915 design review findings
=====================================

1 Findings of the plan review
=============================

The plan of pumpsizer and harvester915 was read by reviewers who worked from the requirements and the plan alone, by reading and hand calculation. Their ten findings are kept in the table below, each with the fix now in the design and the test or run that covers it. Where that test belongs to a part that is not built yet, the part is named by its row in signoff/pending, and the finding stays open with it.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - critical
     - A controller that steps up one code per 140 ns clock from code 0 lets VL on 100 pF pass 1.95 V when +5 dBm returns after a carrier gap or at power-on. A 1 dB/us ramp never shows it.
     - Fast attack to code 7 and slow release by one code every 16th edge, clock at 915 MHz / 16. The overstress stimulus adds a carrier gap and a return at +5 dBm, and the stretch row poweron switches +5 dBm on from 0 V. The reset code is reopened by case S1 below.
     - Not built: part:controller, part:cosim, and the rows overstress and regulation stay pending.
   * - R2
     - major
     - With VBE at a fixed 50 nA, one offset sign and a fixed VL_th window, no divider ratio fits once the bias current and the resistor temperature coefficient move.
     - The threshold window is derived from the rows and the measured dither and overshoot. VBE is computed at its real bias at every corner, the offset applied at both signs, and the tool stops with a clear error when no ratio fits.
     - Not built: part:detector (unit tests of the ratio search, overstress and regulation at both offset signs).
   * - R3
     - major
     - A divider of about 24 Mohm with 0.24 pF at its midpoint lags by more than 1 us, longer than the counter's range, so VL peaks near 1.96 V on the ramp.
     - MIM capacitors across both divider arms in the ratio of the arms.
     - Not built: part:detector (a detector bench that ramps VL through the threshold at 0.13 and 1 V/us at every corner).
   * - R4
     - major
     - A ramp that starts below every threshold never shows an inverted controller, so the planted fault ctrl_direction could not be caught.
     - A second overstress run starts from VL = 1.80 V at +5 dBm.
     - Not built: part:fault-ctrl-direction and the row overstress.
   * - R5
     - major
     - An .ic on an inner pump node names a net that a layout fault removes, so the run is voided and no fault is caught.
     - Benches set initial conditions only on pins. Inner nodes start from the operating point.
     - benches/sensitivity.sp holds VL by a source and sets no .ic on an inner net. The catch itself waits for part:fault-pump-cap-open.
   * - R6
     - major
     - Per-bench budgets times the run count of one sign-off gave 97.6 core-minutes, past 60 minutes of CI on 2 cores.
     - Budgets set from the run counts, 69 core-minutes of simulation in all.
     - The timed rehearsal of .ci/run on 2 cores in section 3, for the benches built so far.
   * - R7
     - minor
     - The detector alone drew 119 nA at ff_85 in the leakage bench, against the 20 nA row and its own 100 nA budget.
     - The detector is enabled only with the carrier present, sized at its worst corner for 100 nA, and ileak_na is the current into the block's vl pin with the detector's current printed beside it.
     - Not built: part:detector and the leakage bench. Until the detector exists, the harness draws its 100 nA budget from VL in every bench.
   * - R8
     - minor
     - A signed PCE difference fails the agreement row only by being negative.
     - pce_delta_pct is the magnitude 100 abs(pce_vi - pce_fft) / pce_fft.
     - Not built: the pce bench (rows pce and pce_agreement pending).
   * - R9
     - critical
     - The match was sized on the schematic without the switch, while sign-off simulates the extracted block, whose MIM bottom plates, buses and switch detune a match with an input Q near 24 by several dB.
     - The limiter is sized before the last match round, which runs on the extracted netlist. A CI test fails when the committed match is detuned by abs(dB) / G_tot of 0.2 or more.
     - Shown on this block. The hand match sized on the schematic gave -5.6 dBm or no figure at all on the extracted netlist, and the hand match redone on the extracted block meets the row at every corner (doc/match_hand.rst, sections 7 to 11). The tool's re-match and the CI detuning test are not built yet (part:match, part:input-impedance), so the finding stays open.
   * - R10
     - not accepted as stated
     - Reading the binned model files suggested that most continuous widths and lengths have no model.
     - The kit's combined library has models for them. Kept: an lvt device under 0.42 um wide is refused, and every size lies on the 5 nm grid.
     - tests/test_netlist.py refuses an nfet_01v8_lvt 0.415 um wide and accepts 0.42 um, and refuses a size off the grid.

2 Cases of the second review
============================

A second reading of the plan raised four cases. Each held for the plan as written. The table below gives each case in short, the rule now in the design and the shortest run or calculation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Case
     - Action
     - Status
   * - S1
     - The controller clock is divided from the carrier across rfp and rfn, where the switch sits. At code 7 a fall from +5 to -15 dBm leaves too little amplitude to clock a divider, so the code sticks at 7 and VL decays below 1.2 V. Reset to code 7 sets the same trap at start-up.
     - A fall to -15 dBm at code 7, and start-up, must not leave the switch on with the carrier clock stopped. Resetting to code 0 and forcing the switch off while the clock stops is one way. The benches must stop the bench clock while the pin amplitude is below the divider's stated minimum.
     - Holds. On the extracted block at tt_27, with the post-layout hand match and the gates at vdrv (0.74 V), -15 dBm leaves 122 mV peak across the pins (61 mV a pin) and the block delivers 9 nA at VL = 1.2 V, and +5 dBm is clamped to 377 mV with 36 nA (``HARVESTER_NETLIST=build/extracted/harvester.spice ngspice -b benches/review_s1.sp``, 2026-12-22). The controller is not built yet. The rule stands in the row part:controller and the case in miss:review2-clock-lockup.
   * - S2
     - The carrier divider and the controller draw current from VL that no budget counts. 5 fF switched at 1.2 V and 915 MHz alone draws 5.5 uA, several times the 1 uA load at sensitivity.
     - A current budget for divider, controller and comparator must be set and loaded on VL in every bench, and the control scheme chosen to fit it.
     - Holds by hand calculation (5 fF x 1.2 V x 915 MHz = 5.5 uA). No simulation serves until the divider and controller exist. The rule stands in part:cosim and the case in miss:review2-control-current.
   * - S3
     - Inside one deep n-well the stages' p-wells form one piece of p-type silicon unless something separates them, so the p-tap rings would short the low nodes of all stages together. The plan's deep n-well check would still pass.
     - Each stage's p-well is enclosed by its own n-well ring tied to VL, so the stages' bodies are separate nets in extraction and LVS. The deep n-well check must also fail when gates of different stages share one p-well.
     - Fixed in the layout. Each stage's nfet pair has a deep n-well tub of its own, with its own n-well ring and n-taps tied to VL, so no two stages share p-type silicon. Extraction gives the nfet bodies as the separate nets vss, n1, n2, vdrv and n4, and LVS matches them (``signoff run signoff/harvester.toml``, 2026-12-22). The deep n-well check is not built yet, and the rule stands in part:dnw-check.
   * - S4
     - Release from code 7 takes 7 x 16 edges or 1.96 us, so the 2 us carrier gap need not bring the code to 0, and the disabled comparator's output during the gap is undefined. The worst carrier return can go untested.
     - The disabled comparator must read as below threshold, and the overstress run must fail unless the code is 0 when +5 dBm returns. A gap of 3 us is one way to reach it.
     - Holds by calculation. Release takes 7 x 16 x 17.5 ns = 1.96 us, and VL falls only 10 mV/us at 1 uA on 100 pF. The controller and detector are not built yet. The rule stands in part:detector and the case in miss:review2-gap-code.

3 Timed rehearsal of CI
=======================

.ci/run was run on a clean clone of commit 65f1e0e, laid out as CI lays it (a copy of the shared folder beside the clone, an empty HOME, CI=true), with the rehearsal's own process pinned to two cores by ``taskset -c 0,1``, on 2026-12-22. It passed with SIGNOFF OPEN in 3 min 1 s of wall time and 317 s of user time, of which the spec check took 147 s.

The sensitivity bench is the only bench built so far. Its runs in that sign-off are listed below against the budgets of the plan. The time of a run is the elapsed time that ngspice prints at its end, with two runs on the two cores, so it bounds the processor time of the single-threaded run from above. It includes the model load.

.. list-table::
   :header-rows: 1
   :widths: 30 12 20 20

   * - Runs
     - Count
     - Time of a run (s)
     - Budget of a run (s)
   * - sensitivity, nine corners
     - 9
     - 5.7 to 9.4
     - 20
   * - sensitivity, mismatch samples at tt_27
     - 30
     - 5.7 to 8.9 (mean 6.9)
     - 20

The 39 runs took 276 s of simulation in all, against 75 core-minutes for a whole sign-off once every bench and fault is built. The benches, faults and stretch rows that are not built yet were not rehearsed, so this run says nothing about their share of the budget.
