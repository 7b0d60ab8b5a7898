============================
harvester915 design review
============================

Each finding against harvester915 and pumpsizer is a row below, with its failing case, severity, fix and the test or run that covers it, true for the design at the commit that last changed this file. A finding whose cover is not built names its row of signoff/pending.

1 Plan review
=============

Reviewers who worked from the requirements and the plan alone, by reading and hand calculation, raised the findings below.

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
     - A controller that steps up one code per 140 ns clock from code 0 lets VL on 100 pF pass 1.95 V when +5 dBm returns after a carrier gap or at power-on.
     - The attack sets code 7 at once through an asynchronous set, and release steps down one code per edge of a release clock. The overstress stimulus has a carrier gap and a return at +5 dBm, and the row poweron switches +5 dBm on from 0 V.
     - The Icarus testbench and overstress run 1 at every corner, where the code was 0 at each return. Run 2 and power-on are held by the pin junctions (cases X1 and X2), and both rows are met at every corner (section 9).
   * - R2
     - major
     - With VBE at a fixed 50 nA, one offset sign and a fixed window, no divider ratio fits once the bias current and the resistor temperature coefficient move.
     - The window comes from the rows, the dither and the overshoot. VBE is taken at its real bias at every corner with the offset at both signs, and the tool stops with a clear error when no ratio fits.
     - tests/test_limiter.py: the ratio search in both orders and just past closing, a window with no ratio, and thresholds just past each end. The committed ratio 0.421455 lies in 0.416309 to 0.426665.
   * - R3
     - major
     - A divider of about 24 Mohm with 0.24 pF at its midpoint lags by over 1 us, so VL peaks near 1.96 V on the ramp.
     - MIM capacitors across both arms in the ratio of the arms, the midpoint's own capacitance counted.
     - tests/test_detector_bench.py ramps VL at 0.13 and 1 V/us at every corner, and every decision lay within 10 mV of the tool's threshold.
   * - R4
     - major
     - A ramp that starts under every threshold never shows an inverted controller, so the fault ctrl_direction could not be caught.
     - Overstress run 2 starts from VL = 1.90 V at +5 dBm, above the whole threshold window.
     - The fault ctrl_direction fails spec:overstress in the sign-off of section 9, where the clean block meets it.
   * - R5
     - major
     - An .ic on an inner pump node names a net that a layout fault removes, so the run is voided and no fault is caught.
     - Benches set initial conditions on pins only, and inner nodes start from the operating point.
     - Every bench deck sets .ic on pins and benches' own nodes only. In the sign-off of b0a5a92 the fault pump_cap_open_sensitivity ran its nine sensitivity runs on the block whose stage 1 lacks Cx, and its logs hold no lost initial condition. ``make ic-check`` reads every bench log of the sign-off and of that fault after each sign-off. The catch rests on runs without a figure (case X10, miss:pump-cap-open-catch).
   * - R6
     - major
     - Per-bench budgets times the runs of one sign-off passed 60 minutes of CI on 2 cores.
     - Budgets are set from the run counts, and each bench is made cheaper before any corner, sample or row is cut.
     - The timed rehearsal of section 8.5: 65 min 8 s on 2 cores, 5 min 8 s over the limit (miss:ci-budgets).
   * - R7
     - minor
     - The detector alone drew 119 nA at ff_85 in the leakage bench, against the 20 nA row and its own 100 nA budget.
     - The detector is enabled only with the carrier present and sized for 90 nA at its worst corner. ileak_na is the current into the block's vl pin, with the detector's current printed beside it.
     - tests/test_detector_bench.py holds the current to (VL - VBE) / Rb + VL / Rdiv within 5 % and to 100 nA at every corner, and to under 1 fA while disabled. The leakage row itself is missed by the chain (section 9).
   * - R8
     - minor
     - A signed PCE difference fails the agreement row only by being negative.
     - pce_delta_pct is the magnitude 100 abs(pce_vi - pce_fft) / pce_fft.
     - tests/test_pce_bench.py, both orders and a case just past 10 %, and row pce_agreement at every corner (section 9).
   * - R9
     - critical
     - The match was sized on the schematic without the switch, while sign-off simulates the extracted block, whose plates, buses and switch detune it by several dB.
     - The limiter is sized before the last match round, which runs on the extracted block, and CI fails when the committed match is detuned by abs(dB) / G_tot of 0.2 or more.
     - ``make match-check`` in CI, 0.0341 at commit 65e21a1, and the hand check of the committed match in doc/match_hand.rst, which tests/test_match.py compares with.
   * - R10
     - not accepted as stated
     - Reading the binned model files suggested that most continuous widths and lengths have no model.
     - The combined library has them. An lvt device under 0.42 um wide is refused, and every size lies on the 5 nm grid.
     - tests/test_spec.py and tests/test_netlist.py refuse a width of 0.415 um (0.42 accepted), a pfet_01v8_lvt length of 0.345 um (0.35 accepted) and a size off the grid.

2 Second review
===============

A second reading of the plan raised four cases against the first limiter, whose clock was divided from the carrier.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - critical
     - A clock divided from the carrier stops when the closed switch shorts the carrier, so a fall from +5 to -15 dBm at code 7 leaves the switch closed for good.
     - Asynchronous attack, a release clock powered from VL that runs while the code is not 0, and reset to code 0.
     - Overstress run 1 falls to -15 dBm at code 7 at every corner, and row regulation holds there (section 9).
   * - S2
     - major
     - 5 fF switched at 1.2 V and 915 MHz draws 5.5 uA against a 1 uA load, and no bench counted it.
     - The release clock and controller draw nothing while idle and C V f while running, and every bench with the limiter draws it from VL.
     - tests/test_limiter.py checks the clock's C V f current, and the sensitivity bench runs with the limiter idle.
   * - S3
     - major
     - Inside one deep n-well the stages' p-wells form one piece of p-type silicon, which the p-tap rings would short together.
     - Each stage's nfet pair has a deep n-well tub of its own, with its own n-well ring tied to VL.
     - checks/dnw_check.py (``make dnw-check``, part of ``make test``) reads the GDS with the kit's KLayout layer table. On the block it finds the 8 nfet_01v8_lvt gates in 4 deep n-well tubs, each gate in a closed p-tap ring and each tub in a closed n-well ring with n-taps on vl, and the p-taps of each p-well on one net. tests/test_dnw_check.py fails it on two stages' pairs in one p-well, on a p-tap or n-well ring with a gap of one grid step, and on a gate outside deep n-well. The fault dnw_ring_removed fails it. Extraction gives the nfet bodies as separate nets, and LVS matches them in every sign-off.
   * - S4
     - major
     - Release from code 7 took 1.96 us of a 2 us carrier gap, and a disabled comparator's output was undefined.
     - A disabled detector reads under the threshold, release takes at most 2.5 us at the slowest clock, the gap is 4 us, and run 1 fails unless the code is 0 at the return.
     - tests/test_detector_bench.py, and code_at_return = 0 at every corner (section 9).

3 Limiter review
================

One reviewer read the revised limiter by reading and hand calculation, and confirmed that release fits the 4 us gap, that the dither at the hot corner is about 67 mV against 80 mV and that the threshold window leaves a ratio of 1.457:1 against 1.440:1.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - critical
     - The narrowest switch that keeps the gate-to-drain budget accepts 1.5 to 2.2 V of differential amplitude, while 0.6 V delivers 1.2 uA, so VL keeps rising at code 7.
     - Clamp strength is a budget of its own, at most 0.1 uA into VL held at the lowest threshold at +5 dBm at the weakest corner, with the stress and off-capacitance budgets checked after it.
     - tests/test_limiter.py refuses the old rule's width. The tool sized 2.85 um units (case X12), and the clamp figures in sizing.json were taken on the schematic block with the pin junctions, behind the match of the round before. On the block as built, the clamp delivers within the 0.1 uA budget at ss_85 and ss_m20 (section 9).
   * - L2
     - critical
     - An unheld VBE node falls about 0.2 V within 1 us, so the comparator reports over at every enable and sets code 7.
     - While disabled the divider and bias paths are open and the VBE node is held on a MIM capacitor with no DC path, and run 1 holds -15 dBm for 6 us.
     - tests/test_detector_bench.py: no over after a 4 us gap under the falling decision at every corner, and regulation in run 1 (section 9).
   * - L3
     - major
     - One comparator offset needed two overstress runs a corner, 121 core-minutes in all.
     - Run 1 decides a rise at +10 mV and a fall at -10 mV, the worse sign for the attack and for regulation. That pair acts as a hysteresis that the comparator lacks, so the release at +5 dBm is held at +10 mV at both decisions in runs 2 and 3 and at power-on, and at -10 mV in run 4.
     - tests/test_detector_bench.py, both decisions at every corner within 10 mV of (VBE +- 10 mV) / ratio. tests/test_overstress.py, the offsets of each run.
   * - L4
     - major
     - Sensitivity runs with wire resistance took 18 to 36 s on 2 cores against 30 s.
     - The rehearsal on 2 cores replaces the budgets' estimates, and a search over budget is made cheaper first.
     - Section 8.5: sensitivity runs took 57.2 s on average on 2 cores against 30 s (miss:ci-budgets).

4 Bench review
==============

A reviewer read every bench against the rows and ran short decks, and the developers' long runs added errors of the same figure.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - moderate
     - At 40 steps a period the trapezoidal rule places the match resonance 0.2 % low, which moved the figure 0.022 to 0.024 dB at tt_27.
     - The bracket is found at 40 steps and every point after it runs at 60. A bracket end from 40 steps is measured again at 60, and the chain search of the tool follows the same rule.
     - The step check of section 8.3, 0.0073 dB at 60 steps. tests/test_sensitivity_bench.py and tests/test_rectifier.py, tank stand-ins whose root the coarse step moves.
   * - T2
     - major
     - The pins are pulled off 0 V in the first microsecond and relax through the ESD paths with a time constant near 53 us, which no point lasts.
     - Every point after the first starts the pins at the common mode that cancels the first point's shift.
     - tests/test_sensitivity_bench.py, a stand-in whose pins shift by 0.1 V either way. The references of tests/cases/references.sh: the search lies within 0.032 dB of them at tt_27, ss_m20 and sample 25 (section 9).
   * - T3
     - major
     - Points of one search are read in different states, before and after the pump capacitors charge, about 10 % apart in IL.
     - No point within a factor of 1.5 of the target is read at its first check, and a bracket end read at the loose agreement is read again at the tight one.
     - tests/test_sensitivity_bench.py, set levels on both sides of 1.5 and 1.2 times the target and a step whose ends are read again. Points still part by state, 0.819 and 1.075 uA 0.04 dB apart at sample 2 (miss:settling-mode-switch).
   * - T4
     - minor
     - IL over the target already at -35 dBm printed pav_dbm = 5.
     - The search prints the flag over_low_end and its IL but no Pav.
     - tests/test_sensitivity_bench.py, a stand-in that delivers 2 uA at every power.

5 Measurement, leakage and co-design review
===========================================

One reviewer read the changed plan for the measurement, the leakage and the layout-aware co-design by reading and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - major
     - The budget left the search no room for a finer step.
     - The finer step is paid by a sawtooth for the period edges, a bandwidth search started at the predicted sensitivity and unit tests on every core.
     - Section 8: the step check holds at 60 steps, and the 2-core rehearsal took 65 min 8 s (miss:ci-budgets).
   * - M2
     - major
     - A warm start cannot bring the pins' common mode to its steady state within a search.
     - The pins' initial condition of T2, and references run once outside CI.
     - tests/cases/references.sh.
   * - M3
     - major
     - An rc extraction per candidate would take ``make size`` past its budget, and a capacitance-only model leaves out up to 0.4 dB.
     - A parasitic model with the series resistance of the rf buses and plates, fitted to rc extractions.
     - Not built. The committed sizing was co-designed on the schematic chain.
   * - M4
     - major
     - A point that leaks over the stretch row scored as infeasible, so a stretch row could cost a binding one.
     - The refinement keeps Sigma_R and takes the least leakage among points within a margin of the best sensitivity.
     - tests/test_rectifier.py: a leaky point of better sensitivity beats a tight one outside the margin and a tight one inside the margin beats a leaky one, each in both orders, with margins just past each point's difference, and the study of caps on set points. The run of section 11 chose a chain of 7.7 nA, but that sizing misses overstress, so the block keeps its 121.8 nA chain (miss:length-search-overstress).
   * - M5
     - minor
     - N was set from Vt,p at the first lengths, and the length search came after the parasitic model.
     - Vt,p and Von are extracted again at each length, and the length search comes first.
     - tests/test_rectifier.py runs the DC and stage sweeps at Lp = 0.35 and 1 um at tt_27, where Vt,p rises from 0.366 to 0.486 V and N falls from 5 to 3. The committed block still has the lengths 0.15 and 0.35 um of the sizing of 5895698 (section 11).

6 Protection and cost review
============================

One reviewer read the plan's answer to the power-on and carrier-return cases and its cost figures by reading and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - major
     - A fifth off the bench runs still left the rehearsal over 45 minutes, before the pump-capacitor faults, the protection and a finer step.
     - The first protection adds no MOS device, the fine step is paid only after the bracket, and the bandwidth search stops repeating the sensitivity search.
     - Section 8. KLU, the fifth, could not be taken (case X3), and the rehearsal took 65 min 8 s on 2 cores (miss:ci-budgets).
   * - P2
     - major
     - The top-stage pair at a carrier's return is VL / 4 plus a coupled swing, so no threshold holds it under 1.93 V without breaking regulation.
     - The threshold's high end keeps only the VL overshoot, and the pair is held by the pin protection.
     - Run 2 of the overstress bench at every corner with a pd2nw junction of 0.45 um a side on each pin, sized by ``pumpsizer protect`` (section 10). The greatest pair is listed in section 9.
   * - P3
     - minor
     - A stack of two junctions or diode-connected nfets needs 1.2 to 1.5 V and cannot act at a carrier's return.
     - The first candidate is a single junction from each pin to vss.
     - The junction is in the netlist, the layout and LVS, and overstress and poweron are met at every corner (sections 9 and 10). tests/test_protect.py holds its current at 0.5 V to the kit's saturation current within 2 %.
   * - P4
     - minor
     - An off switch device's gate-to-drain is its pin against vss, held to 1.90 V in one row and 1.93 V in another.
     - Each pin against vss is held to 1.90 V.
     - The overstress and poweron benches print each pin's greatest voltage against vss (pin_vss_v) and the switch's gate stress (gate_source_v), and note a pin over 1.90 V without failing a row. ``pumpsizer protect`` refuses a side whose pins pass 1.90 V at the stress corner. tests/test_overstress.py and tests/test_protect.py take unequal pins in both orders.
   * - P5
     - minor
     - A grounded pair at twice the width has 1.2 to 1.25 times the on-resistance, and the off-capacitance probe counted twice the capacitance across the pins.
     - The grounded pair is the third candidate at about 2.5 times the width, and a unit's off capacitance is half of one device's drain capacitance.
     - The probe drives an off unit's drain and source in antiphase. tests/test_limiter.py holds it at tt_27 to 0.2423 fF/um by hand from the kit's nfet_01v8 parameters (measured 0.2374 fF/um) and to about half the single-ended figure. The grounded pair was not needed.

7 Cases of the sign-off runs
============================

The runs of the sign-off showed the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - X1
     - critical
     - Run 2 switches +5 dBm on at VL = 1.90 V with the code at 0, and within 2.2 ns stage 4's pump nodes reach 1.966 V apart at ss_m20 (1.972 V at the old step of case X4), before any attack.
     - A pd2nw junction of 0.45 um a side from each pin to vss, sized by ``pumpsizer protect`` on its own extracted layout (section 10).
     - Run 2 at every corner, at most 1.9290 V at ss_m20 (section 9).
   * - X2
     - critical
     - At power-on the pins' common mode follows the pump nodes to 1.3 V at ss_m20, the switch loses its gate drive, and VL passes 2.2 V at every corner.
     - The same junction holds the pins within 1.121 V of vss at power-on.
     - Poweron at every corner, at most 1.9004 V at ss_m20 (section 9).
   * - X3
     - major
     - A point whose pins start off 0 V takes its first operating point latched with the default solver and at the symmetric point with KLU, so KLU moved sensitivity by up to 0.17 dB.
     - KLU is not set.
     - The solver comparison of section 8.1 (miss:op-latch-state).
   * - X4
     - moderate
     - Overstress, poweron and startup let the step grow to twice 1/40 of a period, which read run 2's greatest pair 6.8 mV low and the start-up 64 ns late at tt_27.
     - The step may grow to 1.5 times 1/40.
     - The counters of section 8.2, 0.2 mV from a fixed step.
   * - X5
     - moderate
     - At sample 1 a point read 1.214 uA at its first check settled to 0.956 uA, and the search reported it.
     - The rule of T3.
     - tests/test_sensitivity_bench.py, a step whose loose ends are read again. Sample 1 gave -19.071 dBm in place of -19.136 dBm.
   * - X6
     - moderate
     - A deck whose d_cosim controller names a missing library runs on with the controller inert, because ngspice only prints that the library failed to load, so a bench at code 0 still prints its figures.
     - None yet. The build of the controller comes ahead of the sign-off in make test.
     - tests/test_limiter_bench.py holds the case as an expected failure (miss:controller-library).
   * - X7
     - major
     - Ideal junctions at the ports of the extracted block chose a side of 0.45 um, whose drawn contacts and taps add about 2.4 kohm, so the sign-off read run 2 at 1.9421 V at ss_m20 where the tool had read 1.9047 V.
     - ``pumpsizer protect`` draws and extracts every side it tries.
     - tests/test_protect.py draws and extracts one side, and the ladder of section 10.1.
   * - X8
     - major
     - With the junctions IL rises to a broad peak over hundreds of periods and then sags, so no tail fits, and the sign-off gave no sensitivity at ss_85 and at 7 of 30 samples.
     - Points run to 2560 periods, and a point that no other rule takes is read at its last window where its windows agree within 0.5 %.
     - tests/test_sensitivity_bench.py, falling ramps just inside and outside the agreement, and every corner and sample of section 9.
   * - X9
     - moderate
     - At ss_m20 sw0's gate stands over rfn past the 1.90 V gate-to-drain budget, though under the rows, as the release passes code 1 in run 3 and after power-on's first attack. The figure moves by several millivolts with the step and with small changes of the deck.
     - The units of case X12 bring it to 1.9059 V at most (section 9). The limiter's stress runs, which hold VL steady, read 1.8694 V at that width and do not bound it.
     - Poweron and overstress at every corner print gate_source_v (miss:poweron-gate-stress).
   * - X10
     - major
     - Without stage 1's Cx the chain settles over tens of microseconds, far past the 2560 periods (2.8 us) of a point. The search gave no figure at 7 of 9 corners, and signoff counted the fault pump_cap_open_sensitivity as caught by those runs. The two corners with a figure met the row (-17.197 dBm at tt_85, -16.726 dBm at ss_85). Runs of 40000 periods (43.7 us) from the search's start at tt_27 read IL at 1.34 uA at -16 dBm and 0.205 uA at -18 dBm over the last 1000 periods, both still rising slowly, so the faulty block meets the row there once settled. At ss_m20 IL was 0.23 uA at -16 dBm and 1.21 uA at -14 dBm, still rising.
     - None yet. The catch should come from a figure, which needs a search that follows slow settling, or a fault that the row can reach.
     - The sign-off of b0a5a92 and the long runs of section 9.1 (miss:pump-cap-open-catch).
   * - X11
     - major
     - With both decisions at +10 mV, release at +5 dBm reached code 2 at ss_m20, and sw1's gate stood 1.987 V over rfn.
     - The limiter's stress runs also take sw0 alone, and the unit width comes from case X12.
     - Runs 3, 4, power-on (section 9).
   * - X12
     - major
     - At ss_m20 a fixed step of 10 or 11 ps read sw0's gate 1.954 V over rfn in run 3.
     - Units 2.85 um wide from a 1.87 V gate-to-drain budget.
     - Run 3 and power-on at 10 ps (section 9).

8 Cost of the sign-off
======================

8.1 Solver
----------

A full sign-off was run with each solver on two clean clones of commit 0a2241f, side by side with four cores each (``signoff run signoff/harvester.toml -j 4``), once as committed and once with ``[spice] options = "klu"``. ``python3 tests/cases/compare_runs.py A/build/signoff/harvester B/build/signoff/harvester`` compared every printed figure of every bench at every corner and sample. The bench runs took 6786 s with the default solver and 5482 s with KLU by ngspice's elapsed times, 19 % less. The figures did not agree, so KLU is not set. The table below lists each figure whose largest difference was not zero.

.. list-table::
   :header-rows: 1
   :widths: 16 22 18 24 20

   * - Bench
     - Figure
     - Largest difference
     - Where
     - Allowed
   * - sensitivity
     - pav_dbm
     - 0.174 dB
     - sample 10
     - 0.001 dB
   * - sensitivity
     - il_ua
     - 18.8 %
     - sample 1
     - 0.01 %
   * - sensitivity
     - points
     - 3
     - sample 18
     - 0
   * - sensitivity
     - cm_start_v
     - 61.7 mV
     - sample 21
     - 0.1 mV
   * - pce
     - pav_dbm
     - 0.134 dB
     - ss_27
     - 0.001 dB
   * - pce
     - pce_pct, pce_vi_pct, pce_fft_pct
     - 0.312
     - ss_85
     - 0.01
   * - pce
     - pce_available_pct
     - 0.30
     - ss_85
     - 0.01
   * - pce
     - il_ua, pin_fft_uw
     - 4.08 %, 2.72 %
     - ss_27
     - 0.01 %
   * - pce
     - pce_delta_pct
     - 4.0e-6
     - ss_27
     - 0.01
   * - bandwidth
     - pav_dbm
     - 0.135 dB
     - ss_27
     - 0.001 dB
   * - bandwidth
     - il_min_ua
     - 2.77 %
     - ss_27
     - 0.01 %
   * - overstress
     - vl_min_v
     - 0.5 mV
     - ss_27
     - 0.1 mV
   * - overstress
     - vmax_v
     - 0.03 mV
     - ss_m20
     - 0.1 mV
   * - poweron
     - vmax_v
     - 0.05 mV
     - ss_27
     - 0.1 mV
   * - poweron
     - t_attack_us
     - 0.09 ns
     - ff_m20
     - 1 ns
   * - startup
     - t_start_us
     - 0.02 ns
     - ss_27
     - 1 ns

Leakage, the detector's current and every count and flag but points agreed exactly. The searches part at their second point, the first that starts its pins at cm_start. At ss_27 with the pins at 0.0656 V, the operating point that the transient takes from that initial condition left every stage latched with the default solver (X of stage 1 at 8.7 mV, Y at 0.300 V) and at the symmetric point with KLU (both at 0.2154 V), while a plain operating point was the same with both to 2 uV (decks in a scratch folder, not kept). The points then read 3.377 and 3.607 uA at -16.28 dBm, and the figures 0.135 dB apart. The search's figure thus depends on which of the block's DC states the solver happens to find, by up to 0.17 dB, which is listed as miss:op-latch-state.

8.2 Counters at tt_27
---------------------

ngspice's counters (``rusage all``) were read for one run of every bench at tt_27, the leakage bench at ff_85, where its only run lies. The searches printed them after every point through a copy of benches/point.ngs, and the table gives their sums. Before is the bench of commit 0a2241f and after the bench of commit 65e21a1, both with the default solver. The runs shared the machine with other runs, so the times are rough, while the counts are exact.

.. list-table::
   :header-rows: 1
   :widths: 20 10 14 14 14 14 14

   * - Run
     - Points
     - Accepted
     - Rejected
     - Newton iterations
     - Load (s)
     - Factor (s)
   * - sensitivity, before
     - 6
     - 46 067
     - 5
     - 134 376
     - 13.2
     - 9.8
   * - sensitivity, after
     - 6
     - 50 886
     - 6
     - 150 056
     - 11.1
     - 8.7
   * - pce, before
     - 6
     - 33 533
     - 5
     - 99 117
     - 9.3
     - 6.8
   * - pce, after
     - 6
     - 34 159
     - 2
     - 101 387
     - 8.1
     - 6.1
   * - bandwidth, before
     - 6 + 3
     - 109 703
     - 8
     - 317 130
     - 36.4
     - 26.4
   * - bandwidth, after
     - 3 + 3
     - 83 213
     - 6
     - 243 157
     - 17.8
     - 14.0
   * - leakage (ff_85)
     - 1
     - 208
     - 0
     - 414
     - 0.1
     - 0.0
   * - overstress run 1, step up to 2 and 1.5 times 1/40
     - 1
     - 341 311, 428 462
     - 46 734, 1653
     - 1 077 899, 1 175 480
     - 104.1, 109.2
     - 54.1, 54.6
   * - overstress run 2, the same
     - 1
     - 39 097, 48 912
     - 6226, 52
     - 130 428, 144 947
     - 18.1, 20.8
     - 9.1, 10.7
   * - poweron, the same
     - 1
     - 41 823, 45 164
     - 15 185, 9267
     - 242 260, 232 693
     - 30.0, 28.3
     - 15.7, 14.7
   * - startup, the same
     - 1
     - 153 645, 181 864
     - 30 431, 10 348
     - 592 970, 605 755
     - 54.4, 50.9
     - 40.1, 38.9

Two kinds of needless work were found and mended. The period edges of benches/edges.sp came from a pulse with four corners a period, and ngspice takes about three short steps after every corner, so a point at 40 steps a period took 52 time points a period. A sawtooth with one corner a period on the period edge costs 3, and a corner between grid points had also moved the port power of a reactive stand-in by 0.6 % at 60 steps. The overstress, poweron and startup runs let the step grow to twice 1/40 of a period, and 12 to 27 % of their time points were rejected. At 1.5 times the rejected share fell to 0.1 to 17 %. The same change moved the greatest pair of run 2 from 1.9045 to 1.9111 V, 0.2 mV under a fixed step of 1/40 (1.9112 V), the greatest pair of run 1 by 4.3 mV and the start-up time by -64 ns, so the old step read both rows on the optimistic side. The solver tolerances were not changed.

8.3 Step of the search
----------------------

The step was checked at tt_27 and -19.0 dBm with the pins started at +0.080 V, reading IL over 2.2 to 3.3 us from the integral of i(Vvl), on the sensitivity deck of the sign-off with the sawtooth edges (decks in a scratch folder, not kept). The slope of ln IL of the references (0.757 per dB) converts the current into dB.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Solver
     - 40 steps
     - 60 steps
     - 320 steps
     - 60 against 320
   * - default
     - 1.00775 uA
     - 1.01871 uA
     - 1.02439 uA
     - 0.0073 dB
   * - KLU
     - 1.00883 uA
     - 1.02003 uA
     - 1.02578 uA
     - 0.0074 dB

60 steps a period meets the 0.01 dB, and 40 steps reads 0.022 dB pessimistic. The search finds its bracket at 40 steps, and every point after the bracket closes runs at 60. A closed bracket is reported only when both its ends ran at 60 steps, so an end from 40 steps is measured again, and where it then lands on the other side of the target the bracket widens from it by twice the secant's distance, at least the resolution, doubling on each miss. tests/test_sensitivity_bench.py holds this on a stand-in whose tank puts its root 0.26 dB lower at 40 steps than at 60, and checks the step of every point of an ordinary search. The tool's chain runs follow the same rule (tests/test_rectifier.py, a tank stand-in that the chain search reads within 1 % at 60 steps where 40 steps reads it 3 % or more over). The committed sizing was made at 40 steps and is not sized again here.

8.4 Bandwidth
-------------

The bandwidth search no longer starts at -20 dBm. It starts at the sensitivity that the final match round predicts, -19.033 dBm, the extracted block's input power at its target at tt_27 through Sigma_M, which ``pumpsizer rematch`` writes into benches/predicted.sp, and it widens as the sensitivity search does where the prediction misses. Against the same bench started at -20 dBm (``signoff sim signoff/harvester.toml bandwidth --corner tt_27,ss_m20,ff_85`` at commit 65e21a1 with that one line removed), il_min_ua was 1.5326 against 1.5249 uA at tt_27 (3 search points against 6) and 1.2409 against 1.2430 uA at ff_85, within 0.01 uA. At ss_m20 it was 1.4040 against 1.4315 uA, because the two searches reported points 0.028 dB apart (-18.183 dBm at 1.0002 uA and -18.155 dBm at 1.0220 uA), both within the resolution of 0.05 dB. That is 0.0275 uA, over the 0.01 uA, and it is listed as miss:bandwidth-start. A band figure within 0.01 uA needs a search resolution near 0.01 dB.

8.5 Timed rehearsal
-------------------

.ci/run was run on a clean clone of commit 65e21a1, laid out as CI lays it (a copy of the shared folder beside the clone, an empty HOME, CI=true), pinned to two cores by ``taskset -c 0,1``, while runs of this section used the other six. It exited 0 with SIGNOFF OPEN in 65 min 8 s (3908 s), 5 min 8 s over the limit of 60 minutes, against 59 min 33 s at commit 696c3eb. The unit tests (588) took 149.4 s against 226.6 s, the spec check 3349 s against 3016 s and the faults 349 s against 276 s. The run times of the benches are listed below, each the elapsed time that ngspice prints, two runs at a time.

.. list-table::
   :header-rows: 1
   :widths: 20 8 18 18 18 18

   * - Bench
     - Runs
     - Mean, 696c3eb (s)
     - Longest, 696c3eb (s)
     - Mean, 65e21a1 (s)
     - Longest, 65e21a1 (s)
   * - sensitivity
     - 39
     - 43.1
     - 90.2
     - 57.2
     - 111.0 (sample 15)
   * - pce
     - 9
     - 27.0
     - 40.4
     - 15.7
     - 22.9 (tt_m20)
   * - bandwidth
     - 9
     - 90.9
     - 116.5
     - 77.6
     - 98.3 (ss_85)
   * - leakage
     - 1
     - 0.4
     - 0.4
     - 0.6
     - 0.6
   * - overstress, runs 1 and 2
     - 9
     - 198.1 + 22.4
     - 221.3 + 30.0
     - 210.8 + 24.5
     - 218.0 + 29.0
   * - poweron
     - 9
     - 41.5
     - 45.0
     - 39.5
     - 44.5 (ss_27)
   * - startup
     - 9
     - 99.1
     - 114.8
     - 117.7
     - 129.7 (tt_m20)

The 85 runs took 6604 s against 5990 s. The fine step and the rule that reads no point near the target at its first check cost the sensitivity runs 553 s in all, which the sawtooth edges, the bandwidth start and pce did not win back, and overstress and startup ran 7 and 19 % longer, partly on the machine's own speed. The working budget of 45 minutes is out of reach on these figures and the CI limit of 60 minutes is passed by 5 minutes, so miss:ci-budgets stays. 60 minutes needs about 600 core-seconds less and 45 minutes about 2400. KLU alone would give about 1250 (section 8.1) once case X3 is mended, and the rest needs a search whose points settle near the target in fewer periods, which case T3 holds back.

9 Current figures
=================

The sign-off of the design of commit fef9772 (``signoff run signoff/harvester.toml -j 8`` on 8 cores) met every binding row, the spec check taking 1687 s. The faults check caught 5 of 6 in 1670 s. limiter_upsized could not be extracted, because its 28.5 um units brought the switch's vss bar onto the rfn junction's anode, so signoff counted it as not caught. The floorplan of ed7143e mends that and leaves the committed layout unchanged. The figures at each corner are listed below. The datasheet, generated from the sign-off, will take their place.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 12 12 12 12 12

   * - Corner
     - Sensitivity (dBm)
     - PCE (%)
     - Overstress (V)
     - Regulation (V)
     - Poweron (V)
     - Bandwidth (uA)
     - Start-up (us)
   * - tt_27
     - -18.840
     - 22.27
     - 1.9000
     - 1.2066
     - 1.7175
     - 1.5235
     - 7.313
   * - tt_m20
     - -18.512
     - 21.05
     - 1.9000
     - 1.2061
     - 1.8628
     - 1.4246
     - 7.495
   * - tt_85
     - -19.144
     - 23.36
     - 1.9000
     - 1.2068
     - 1.5064
     - 1.3222
     - 7.158
   * - ss_m20
     - -18.033
     - 18.62
     - 1.9290
     - 1.2048
     - 1.9004
     - 1.4824
     - 8.180
   * - ss_27
     - -18.427
     - 20.02
     - 1.9000
     - 1.2055
     - 1.7176
     - 1.5460
     - 7.926
   * - ss_85
     - -18.812
     - 21.46
     - 1.9000
     - 1.2061
     - 1.5351
     - 1.3463
     - 7.694
   * - ff_m20
     - -18.908
     - 23.25
     - 1.9000
     - 1.2071
     - 1.8623
     - 1.4999
     - 6.975
   * - ff_27
     - -19.289
     - 24.28
     - 1.9000
     - 1.2074
     - 1.6554
     - 1.4888
     - 6.831
   * - ff_85
     - -19.504
     - 25.24
     - 1.9000
     - 1.2071
     - 1.4813
     - 1.3199
     - 6.743

Overstress is VL's 1.90 V at the start of run 2 except at ss_m20, where stage 4's X and Y reach 1.9290 V apart in run 2. There sw0's gate stands 1.8999 V over rfn in run 3 at the step of 1/40 period, 1.9059 V at the fixed step of 10 ps with the release clock at 4 MHz and 1.8922 V at 5.2 MHz, and run 4 reads 1.8873 V. The bench has since left out run 3 at the growing step at ss_m20. At power-on the greatest pair is sw0's gate over rfn at ss_m20, 1.9004 V, and 1.8941 and 1.8933 V at 10 ps at 4 and 5.2 MHz, so the row is met by 49.6 mV or more. The power-on run at ff_m20 stalled at 1.405 us and ran through at the fixed step of 1/40 period. Each pin stayed within 1.194 V of vss in the overstress runs and 1.121 V at power-on (both at ss_m20). The first attack at power-on came between 1.111 us (ff_85) and 1.488 us (ss_m20). The worst of the 30 fixed-seed samples at tt_27 was -18.735 dBm (sample 15), against at most -15 dBm, and the best -19.215 dBm (sample 6). The area is 13249 um2 against 40 000 um2. The chain leaks 121.8 nA at ff_85 against the stretch row's 20 nA, missed.

The bench runs of that sign-off took 288 s on average for run 1, 33 s for run 2, 117 s for run 3, 106 s for run 4 and 113 s for the power-on run, by ngspice's elapsed times. The four runs at 10 ps at ss_m20 took 340 to 369 s each, 1389 s in all, and the overstress bench at ss_m20 took about 21 minutes.

Outside CI, scratch decks of ``pumpsizer.overstress.deck`` at ss_m20 on the same extraction, with the vntol of 10 uV, read run 3 at 4 MHz at 1.9090 V at 5 ps, 3.2 mV over 10 ps (miss:fixed-step-halving), and the power-on run at 1.8948 V, 0.7 mV over 10 ps. The project's clamp deck (``pumpsizer.limiter.clamp_deck`` through harness.sp, edges.sp and source.sp, every gate at vdrv, VL held at 1.28 V, +5 dBm) on the block as signoff extracts it delivered 9.3 nA at ss_85 and 17.3 nA at ss_m20 over 0.6 to 0.8 us, and -12.5 and 4.1 nA over 4.8 to 5 us, within the 0.1 uA budget. These decks were written in a scratch folder and are not kept.

9.1 Sign-off of b0a5a92
-----------------------

``signoff run signoff/harvester.toml -j 4`` at b0a5a92 ended SIGNOFF PASS, with the same design as 4a4cab0 and the faults dnw_ring_removed, pump_cap_open_lvs and pump_cap_open_sensitivity added. The spec check took 2653 s and the faults 1296 s on 4 cores. The deep n-well check caught dnw_ring_removed with 'no closed n-well ring around the deep n-well' at tub 2, and LVS caught pump_cap_open_lvs with 7 cap_mim_m3_1 in the layout against 8 in the schematic. The sensitivity runs of pump_cap_open_sensitivity took 1275 s of ngspice time, about 11 minutes added to CI on 2 cores. The two other faults add a layout build and a few seconds each.

The long runs of case X10 were ngspice decks made from that fault's tt_27 and ss_m20 runs (faulty block, pins started at the search's common mode), with a 40000-period transient at 60 steps a period and IL averaged over windows of 1000 periods. They were run once outside CI and are not committed.

10 Pin protection
=================

The block carries a pd2nw junction from each pin to vss, its anode on the pin and its n-well and substrate rings on vss, 0.45 um a side (0.2025 um2). It sits under each rf bus beside the switch, with its anode stacked up to the bus. ``pumpsizer protect`` chose it, and the junction is in the schematic, the layout and LVS.

10.1 Sizing
-----------

``pumpsizer protect designs/harvester915/spec.yaml --build build/protect -j 4`` (``make protect``) was run with the code of the commit that last changed this section, on the block with 2.85 um switch units and the match that ``make rematch`` sized for them with the 0.45 um junction. It draws the block with a junction of each side of a ladder, extracts it with wire resistance through signoff, and runs overstress run 2 and the first 2 us of the power-on run at ss_m20 on it. A side holds where every MOS pair stays under 1.93 V, 20 mV under the overstress row, and each pin within 1.87 V of vss, the gate-to-drain budget of spec.yaml. The tool tries the sides two at a time from the least, and the table below lists the sides tried.

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 14 16 14 16

   * - Side (um)
     - Area (um2)
     - Run 2 pair (V)
     - Run 2 pin (V)
     - Power-on pair (V)
     - Power-on pin (V)
     - Holds
   * - 0.45
     - 0.2025
     - 1.9290
     - 1.1795
     - 1.6711
     - 1.1200
     - yes
   * - 0.64
     - 0.4096
     - 1.9163
     - 1.1378
     - 1.6546
     - 1.0944
     - yes

At ff_85 the tool's predicted sensitivity was -19.4213 dBm without and -19.4163 dBm with the chosen junction, each behind a match sized for its own input, a cost of 0.005 dB against the spec's most of 0.3 dB. The junctions add 0.15 fF across the pins there. The greatest pair at 0.45 um holds the margin by 1.0 mV, so a layout change near the junction can move the choice. A first run behind the match of 5b4ba52 also chose 0.45 um, with run 2's pair at 1.9209 V.

10.2 Drawn against ideal junctions
----------------------------------

A first version of the tool placed ideal junctions at the ports of the extracted block. With 0.45 um it read run 2 at 1.9047 V and the pins at 1.0668 V at ss_m20, and chose that side. The sign-off of that layout (commit fe24eb8, with the off-capacitance record of 20b6eca) read 1.9421 V and 1.1918 V. Its extraction puts about 1.9 kohm between the rfp bus and the anode, through the one licon of a 0.45 um junction (585 ohm each in the kit's Magic technology) and the local interconnect, and about 470 ohm on the cathode side, so every side is now drawn and extracted before it is run.

10.3 Bench-level study
----------------------

Before the junction was drawn, it was tried at bench level on the sign-off's decks of commit b008a8e, outside CI, with an ideal connection to each pin and to vss. The steps of tests/cases/diode_study.sh, which writes the decks with tests/cases/diode_study.py, were run one by one, and its first step was stopped once the decks were written. The script has not been run whole. The block itself was not changed and the match was not redone. The runs shared the machine with a CI run, so their times are rough. The table below gives overstress run 2 and the power-on run at each diode area, with the greatest MOS terminal pair (VL starts run 2 at 1.90 V and is left out there) and the greatest voltage of either pin against vss.

.. list-table::
   :header-rows: 1
   :widths: 10 10 16 14 16 14 10 10

   * - Corner
     - Area (um2)
     - Run 2 pair (V)
     - Run 2 pins (V)
     - Power-on pair (V)
     - Power-on pins (V)
     - Attack (us)
     - Power-on (s)
   * - ss_m20
     - 0
     - 1.9663
     - 1.323
     - 2.20, stopped
     - 2.190
     - 1.250
     - 42
   * - ss_m20
     - 2
     - 1.8866
     - 1.035
     - 1.8731
     - 1.025
     - 1.454
     - 64
   * - ss_m20
     - 5
     - 1.8798
     - 1.027
     - 1.8637 (VL)
     - 1.012
     - 1.475
     - 167
   * - ss_m20
     - 10
     - 1.8733
     - 1.014
     - 1.8861
     - 1.001
     - 1.502
     - 287
   * - ss_m20
     - 20
     - 2.0429 (sw2 to vss)
     - 1.004
     - 1.8844
     - 0.990
     - 1.522
     - 479
   * - ss_m20
     - 40
     - 1.8573
     - 0.987
     - 1.8752
     - 0.976
     - 1.576
     - 643
   * - ff_85
     - 0
     - 1.8454
     - 1.181
     - 2.20, stopped
     - 1.896
     - 0.873
     - 47
   * - ff_85
     - 2
     - 1.7118
     - 0.809
     - 1.5314
     - 0.789
     - 1.097
     - 55
   * - ff_85
     - 10
     - 1.7001
     - 0.777
     - 1.4736
     - 0.758
     - 1.139
     - 184
   * - ff_85
     - 40
     - 1.6907
     - 0.747
     - 1.5464
     - 0.729
     - 1.197
     - 497

Any diode holds power-on under the 2.2 V stop at both corners and every pin within 1.04 V of vss. At 2 um2 run 2's greatest pair at ss_m20 is 1.8866 V and power-on's 1.8731 V, both under the 1.93 V, 20 mV under the row, that the protection must hold (pumpsizer and the harvester915 block, section 3.5). At 20 um2 run 2 at ss_m20 read 2.0429 V from sw2 to vss, because v(vdrv) climbed to the end of the 2 us run at the full code, and a rerun at a fixed step of 1/40 read 2.0607 V. Why only that area does so was not looked into. The power-on run grows from 42 s to 64 s at 2 um2 and to 643 s at 40 um2.

At ff_85 the sensitivity search gave -19.5919 dBm without a diode, -19.5131 dBm at 2 um2 and -19.2921 dBm at 10 um2, and no figure at 5, 20 and 40 um2, where IL did not settle within 1280 periods. pce gave 25.745 % without and 25.761 % at 2 um2 and no figure at larger areas. In 1280-period runs at the reported Pav, each diode passed 0.27 to 0.39 nA at sensitivity and 1.85 to 1.92 nA at the pce point at 2 um2, and 0.60 to 0.61 nA at sensitivity at 10 um2. These junctions had no series resistance, which made them far stronger than a drawn one of the same area (section 10.2). The 20 um2 case was not looked into further.

10.4 Settling of the search
---------------------------

The junctions pull the pins' common mode down over hundreds of carrier periods, so IL rises to a broad peak and then sags with the relaxation through the ESD paths. The sign-off of commit fe24eb8 gave no sensitivity at ss_85 and at 7 of the 30 samples, and a search with 2560-period points but no other change gave none at tt_m20 and 5 samples. Runs of 4000 periods at -19.06 dBm of that sign-off's deck of sample 10 (0.45 um junctions), with and without its junctions, outside CI, gave the figures below (windows of 40 periods).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Periods
     - IL with (uA)
     - Common mode with (V)
     - IL without (uA)
     - Common mode without (V)
   * - 240 to 280
     - 0.8854
     - -0.0199
     - 0.9542
     - -0.0161
   * - 960 to 1000
     - 0.9744
     - -0.0491
     - 0.9669
     - -0.0242
   * - 1440 to 1480
     - 0.9796
     - -0.0505
     - 0.9664
     - -0.0245
   * - 3960 to 4000
     - 0.9741
     - -0.0478
     - 0.9597
     - -0.0234

The points therefore run on to 2560 periods, and a point that no other rule takes is read at its last window where its four windows lie within the agreement of 0.5 % (benches/point.ngs). With both, every corner and sample gave a figure in ``signoff sim signoff/harvester.toml sensitivity --samples 30 -j 8`` with the benches of commit 4a4cab0 on the block of commit 5895698, 11 of the 39 searches used the new rule, and the worst sample was -18.911 dBm. A search at sample 4 still reported a point read at 160 periods, IL 1.083 uA at -19.057 dBm, beside points of 0.912 uA at -19.095 dBm, which is case T3 (miss:settling-mode-switch).

11 Channel lengths and leakage
==============================

``pumpsizer size`` now searches Ln and Lp within the spec's ranges (0.15 to 1 um and 0.35 to 1 um). At each new pair of lengths it takes Vt,p and the width ratio from one DC sweep and Von from one stage sweep at tt_27, which give N. The chain's leakage with RF off comes from an operating point at ff_85 with the pins tied to 0 V. For the chain of the sizing of 5895698 that figure is 121.894 nA, and ``signoff sim signoff/harvester.toml leakage --schematic --corner ff_85`` on the same sizing printed 121.89 nA (tests/test_rectifier.py holds it within 5 %).

11.1 The sizing run
-------------------

``make size`` with the code of the commit that added this section took 1939 s for the rectifier on 8 cores, beside a 4-core sign-off, and tried 45 pairs of lengths. The table below compares its sizing with the committed one. Both were put through ``make rematch`` and ``signoff sim signoff/harvester.toml sensitivity leakage overstress -j 6`` on their extracted blocks, the new one with the 0.64 um junction kept. Those runs used a copy of commit 4192136 whose sizing.json, benches/match.sp and benches/limiter_sizes.sp the run rewrote, and none of their files is committed.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - Committed sizing (5895698)
     - Length search
   * - Ln, Lp (um)
     - 0.15, 0.35
     - 0.42, 0.39
   * - Wn, Wp (um), Cp (pF), N
     - 2.83, 2.09, 1.14, 4
     - 0.46, 0.71, 0.46, 5
   * - Leakage at ff_85, extracted (nA)
     - 121.833
     - 7.704
   * - Sensitivity over 9 corners (dBm)
     - -19.567 to -18.166 (ss_m20)
     - -19.300 to -17.680 (ss_m20)
   * - Worst of 30 fixed samples at tt_27 (dBm)
     - -18.911 (sample 8)
     - -18.546 (sample 23)
   * - Overstress, greatest pair (V)
     - 1.9293 (ss_m20), met
     - 2.2221 (ss_m20), 2.1776 (ss_27), 1.9668 (tt_m20), missed

The length search buys the leakage row at 0.514 dB of worst-corner sensitivity, and the row's margin falls from 2.17 to 1.68 dB. It also loses the binding overstress row. The refinement gave up 0.46 dB of Sigma_R for leakage within its 0.5 dB margin, and the co-design's stage step from 4 to 5 stages brought the leakage from 22.9 to 7.7 nA. ``make protect`` on the new chain found no junction side up to 6.3 um that holds run 2 at ss_m20 (stage 5's pump nodes 2.0677 V apart at 0.45 um and 2.0246 V at 6.3 um, against 1.930 V), so the overstress miss lies in the chain and its limiter, not in the junction. Three power-on runs of that ladder (0.91, 1.28 and 1.81 um) stopped on 'Timestep too small' at a junction's vss tap, which the tool reported as 'incomplete or empty netlist' (miss:protect-error-text). The committed block therefore keeps the sizing of 5895698, and a ``make size`` on the committed spec gives the sizing above, not the committed one (miss:length-search-overstress).

11.2 Leakage caps
-----------------

The study of the run's last refinement pass is listed below. It gives, for each cap, the point of best Sigma_R over ss_m20, ff_85 and tt_27 whose leakage lies under the cap, with its sensitivity into the source termination, the match loss not counted. Every point of that pass leaked 25 nA or less, so the 120 and 40 nA caps bind nothing, and no point lay under 15 nA. The study therefore does not yet show the trade-off that a team would pick from (miss:leakage-study).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Cap (nA)
     - Points under it
     - Leakage (nA)
     - Pav into the termination (dBm)
     - Ln, Lp (um), N
   * - 120
     - 18
     - 24.965
     - -22.258
     - 0.42, 0.39, 4
   * - 40
     - 18
     - 24.965
     - -22.258
     - 0.42, 0.39, 4
   * - 15
     - 0
     - none
     - none
     - none

