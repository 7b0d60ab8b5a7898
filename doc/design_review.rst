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
     - The attack sets code 7 at once through an asynchronous set, with no clock edge, and release steps down one code per edge of a release clock. The overstress stimulus adds a carrier gap and a return at +5 dBm, and the stretch row poweron switches +5 dBm on from 0 V. Case S1 below replaced the first fix, a clocked attack at 915 MHz / 16.
     - The Icarus testbench (section 7.1) and the overstress bench at every corner (section 10.2): the code was 0 at every carrier return, and the attack at the return held VL at or under 1.867 V in run 1. Overstress is missed at ss_m20 in run 2's switch-on, which no attack can reach (section 10.2). The stretch row poweron is missed at every corner, because the pins' common mode rises with VL at power-on (section 11.1, miss:poweron-pin-common-mode).
   * - R2
     - major
     - With VBE at a fixed 50 nA, one offset sign and a fixed VL_th window, no divider ratio fits once the bias current and the resistor temperature coefficient move.
     - The threshold window is derived from the rows and the dither and overshoot. VBE is computed at its real bias at every corner, the offset applied at both signs, and the tool stops with a clear error when no ratio fits.
     - tests/test_limiter.py: the ratio search in both orders and just past closing, a window with no ratio, thresholds just past each end, and a sizing run with 250 mV of dither that stops with the error. The committed ratio 0.421455 lies in 0.416309 to 0.426665 (section 9.2). The window ends still take the estimated dither and overshoot, and overstress and regulation are not run yet (rows pending).
   * - R3
     - major
     - A divider of about 24 Mohm with 0.24 pF at its midpoint lags by more than 1 us, longer than the counter's range, so VL peaks near 1.96 V on the ramp.
     - MIM capacitors across both divider arms in the ratio of the arms, the midpoint's own 0.113 pF counted in C2.
     - tests/test_detector_bench.py ramps VL at 0.13 and 1 V/us at every corner. Every decision lay within 6.6 mV of the tool's threshold (section 9.3).
   * - R4
     - major
     - A ramp that starts below every threshold never shows an inverted controller, so the planted fault ctrl_direction could not be caught.
     - A second overstress run starts from VL = 1.90 V at +5 dBm, above the whole threshold window.
     - A recorded run with the patched controller stopped in run 1 with VL at 2.2 V (section 10.2). The [[fault]] entry cannot count the catch while the row fails on the clean block, so it is pending.
   * - R5
     - major
     - An .ic on an inner pump node names a net that a layout fault removes, so the run is voided and no fault is caught.
     - Benches set initial conditions only on pins. Inner nodes start from the operating point.
     - benches/sensitivity.sp holds VL by a source and sets no .ic on an inner net. The catch itself waits for part:fault-pump-cap-open.
   * - R6
     - major
     - Per-bench budgets times the run count of one sign-off gave 97.6 core-minutes, past 60 minutes of CI on 2 cores.
     - Budgets set from the run counts, 69 core-minutes of simulation in all.
     - The timed rehearsal of .ci/run on 2 cores in section 3, with every bench and fault built so far: 59 min 33 s, 99.8 core-minutes of simulation. Sensitivity, bandwidth, overstress, poweron and startup runs are over their budgets there, and CI's margin is listed as miss:ci-budgets.
   * - R7
     - minor
     - The detector alone drew 119 nA at ff_85 in the leakage bench, against the 20 nA row and its own 100 nA budget.
     - The detector is enabled only with the carrier present, sized at its worst corner for 90 nA, and ileak_na is the current into the block's vl pin with the detector's current printed beside it.
     - tests/test_detector_bench.py holds the current at every corner to (VL - VBE) / Rb + VL / Rdiv within 5 % and to 100 nA, and to under 1 fA while disabled. The sensitivity bench prints detector_na and the leakage bench prints it beside ileak_na (section 9.4). Note that the kit's res_xhigh_po simulates with no temperature coefficient here, so the resistors are not lower at ff_85, and the hot corners draw the most through VBE alone.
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
     - tests/test_spec.py refuses in the spec file, before any run, an lvt width of 0.415 um (0.42 accepted), a pfet_01v8_lvt length of 0.345 um (0.35 accepted) and a size of 0.4225 um off the grid. tests/test_netlist.py does the same for sizing.json, and also refuses a size off the 10 nm grid on which Magic's generators draw (section 5.6).

2 Cases of the later reviews
============================

2.1 Cases of the second review
------------------------------

A second reading of the plan raised four cases against the first limiter, whose clock was divided from the carrier. Each held for the plan as written, and the limiter of the plan was redesigned for them. The attack now needs no clock, the release clock is an oscillator powered from VL that runs only while the code is not 0, and reset sets code 0. The table below gives each case, the fix in the revised limiter, and the run that shows the case or will cover the fix.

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
     - With the clock divided from the carrier across rfp and rfn, where the switch sits, a fall from +5 to -15 dBm at code 7 leaves too little amplitude to clock the divider. The code sticks at 7 and the block delivers only nA. Reset to code 7 set the same trap at start-up.
     - Asynchronous attack to code 7, release clock powered from VL and running while the code is not 0, reset to code 0.
     - The case was shown on the extracted block at tt_27 with parasitics "c", the post-layout hand match and the gates at vdrv (0.74 V). At -15 dBm the pins carry 122 mV peak and the block delivers 9 nA at VL = 1.2 V, and +5 dBm is clamped to 377 mV with 36 nA (a run of 2026-12-22). Overstress run 1 falls to -15 dBm at code 7 at every corner, and row regulation was met at every corner (section 10.2).
   * - S2
     - major
     - 5 fF switched at 1.2 V and 915 MHz draws 5.5 uA, and a 57 MHz controller more, against a 1 uA load at sensitivity. No bench counted it.
     - The release clock and controller draw nothing while idle and at most 2.5 uA while running, and every bench with the limiter draws that current from VL.
     - Held by hand calculation (5 fF x 1.2 V x 915 MHz = 5.5 uA). Every bench with the limiter now draws C V f from VL while the clock runs (section 7.2), the sensitivity bench runs with the limiter idle (section 7.4), and the run of section 7.3 draws the current of the fast end. The overstress bench will do the same at every corner.
   * - S3
     - major
     - Inside one deep n-well the stages' p-wells form one piece of p-type silicon, so the p-tap rings would short the low nodes of all stages together, while the planned deep n-well check still passed.
     - Each stage's nfet pair has a deep n-well tub of its own, with its own n-well ring and n-taps tied to VL. The deep n-well check must also fail where gates of different stages share one p-well.
     - Fixed in the layout. Extraction gives the nfet bodies as the separate nets vss, n1, n2, vdrv and n4, and LVS matches them (every ``signoff run signoff/harvester.toml`` since 2026-12-22, with parasitics "rc" too). The check itself is not built (part:dnw-check).
   * - S4
     - major
     - Release from code 7 took 7 x 16 x 17.5 ns = 1.96 us of a 2 us carrier gap, and the disabled comparator's output was undefined, so the worst carrier return (code 0 at +5 dBm) could go untested.
     - A disabled detector reads under the threshold, release takes at most 2.5 us at the slowest clock, the gap is 4 us, and overstress run 1 fails unless the code is 0 when the carrier returns.
     - A disabled detector reads under the threshold at every corner (tests/test_detector_bench.py), and overstress run 1 printed code_at_return = 0 at every corner (section 10.2).

2.2 Findings of the limiter review
----------------------------------

One reviewer read the requirements and the revised limiter, by reading and hand calculation only, and showed the four faults below. The plan was fixed for each. The same reading confirmed that release fits the 4 us gap, that the dither at the hot corner is about 67 mV against 80 mV, and that the threshold window leaves a divider ratio of 1.457:1 against the 1.440:1 needed with the bias shift.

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
     - The narrowest switch that keeps vdrv plus half the clamped amplitude under 1.90 V accepts 2.2 V of differential amplitude at 85 C and 1.48 V at the cold corners, while the rectifier needs only about 0.6 V to deliver 1.2 uA at 1.2 V. At code 7 VL keeps rising and overstress fails at every corner.
     - Clamp strength is a budget of its own. At code 7, +5 dBm and the weakest-switch corner the block delivers at most 0.1 uA into VL held at the lowest threshold, and the stress and off-capacitance budgets are checked after it, with a clear error on a conflict.
     - tests/test_limiter.py refuses the width of the old rule (0.42 um, 62 uA at ss_85). The tool sized 1.04 um units, which deliver at most 95.1 nA (ss_85) on the schematic, and the overstress bench found VL at or under 1.867 V after every attack of run 1 (section 10).
   * - L2
     - critical
     - With its bias cut, the VBE node of about 2 fF falls about 0.2 V within 1 us through the pnp junction, while the compensated divider is right at once. At enable the comparator sees about +0.18 V and sets code 7, after every gap and at a steady -15 dBm, and VL falls toward the power-on reset.
     - While disabled, the divider and bias paths are open and the VBE node is held on a MIM capacitor behind a switch with no DC path. The -15 dBm segment of overstress run 1 lasts 6 us.
     - tests/test_detector_bench.py at every corner: an enable after a 4 us gap with VL 20 mV under the falling decision gives no over, and one with VL 20 mV over the rising decision gives over 6.4 to 6.8 ns after the enable. Overstress run 1 is not built yet (row pending).
   * - L3
     - major
     - Overstress is worst with the offset at +10 mV and cold, regulation with -10 mV and hot. One offset a comparator needed two runs a corner, 121 core-minutes in all, past 60 minutes of CI on 2 cores.
     - The comparator decides a rise at +10 mV and a fall at -10 mV, so one run holds the worse sign for each row.
     - tests/test_detector_bench.py: both decision points at every corner and both ramps within 10 mV of (VBE +- 10 mV) / ratio, which the tool keeps per corner, and tests/test_limiter.py checks that value against its ratio and VBE within 0.1 mV.
   * - L4
     - major
     - Sensitivity runs with wire resistance took 18 to 36 s on 2 cores against 30 s, and pce repeats the same search, so the simulation of one sign-off passed its budget.
     - The budgets of the plan are first estimates that the timed rehearsal on 2 cores replaces. A search that runs over is made cheaper first, never by fewer corners, samples or rows.
     - The timed rehearsal of section 3, with parasitics "rc" and the settling rule of section 4. Sensitivity runs took 43.1 s on average against 30 s, and bandwidth runs 90.9 s against 60 s, so the finding stays open.

2.3 Findings of the bench and measurement reviews
-------------------------------------------------

A reviewer read every bench against the rows and ran short decks on the schematic chain, and a second one read the plan's changes for the measurement, by reading and hand calculation. Their findings on the search are kept below. M3 to M5 concern the sizing tool and are not covered by this table.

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
     - At 40 steps a period the trapezoidal rule places the match resonance 0.2 % low, and IL on the first block read 5 to 8 % off.
     - None in this release. The search stays at 40 steps, because 60 steps made its runs 23 % longer and CI on 2 cores would pass 60 minutes. The tool's chain runs stay at 40 steps too, and they hold no match to warp.
     - The step check of section 4.3 at tt_27: 40 steps read 0.024 dB pessimistic against 320, 60 steps 0.007 dB and 80 steps 0.005 to 0.008 dB. Listed as miss:search-step.
   * - T2
     - major
     - The pins are pulled off 0 V within the first microsecond and relax through the 10 Mohm ESD paths with a time constant near 53 us, which no point lasts.
     - The search starts the pins of every point after the first at the common mode that cancels the shift of its first point (benches/search.ngs). The circuit is unchanged.
     - tests/test_sensitivity_bench.py, a stand-in whose pins shift by 0.1 V either way and whose IL follows their common mode. The references of section 4.3, where the search lies within 0.053 dB at tt_27, ss_m20 and sample 25.
   * - T3
     - major
     - A point read at its first check sees only the fall from the operating point. At sample 9 such points read 20 % low, and the search gave -18.60 dBm against -18.95 dBm.
     - A point within a factor of 1.2 of the target is never read at its first check of 80 periods.
     - tests/test_sensitivity_bench.py, a surge that fits at 80 periods and is read there only far from the target. The runs of section 4.3. Points read at 160 periods still lie on the fall, which leaves 0.053 dB at tt_27 (miss:settling-mode-switch).
   * - T4
     - minor
     - IL over the target already at -35 dBm printed pav_dbm = 5.
     - The search prints the flag over_low_end and its IL but no Pav.
     - tests/test_sensitivity_bench.py, a stand-in that delivers 2 uA at every power, and the drift, ramp and surge stand-ins that end over the target.
   * - M1
     - major
     - The budget left the search no room for a finer step.
     - A finer step was tried and measured, and is not affordable yet. The first bracket now costs fewer points (a Newton step from -20 dBm and a widening by twice the secant's distance).
     - The rehearsal of section 3 and miss:ci-budgets.
   * - M2
     - major
     - A warm start cannot bring the common mode to its steady state within a search.
     - The pins' initial condition of T2, and references run once outside CI from the same kind of initial condition.
     - tests/cases/references.sh and the references of section 4.3.

3 Timed rehearsal of CI
=======================

.ci/run was run on a clean clone of commit 696c3eb, laid out as CI lays it (a copy of the shared folder beside the clone, an empty HOME, CI=true), pinned to two cores by ``taskset -c 0,1``. For its first 13 minutes a draw of mismatch samples ran on the other six cores, and nothing else ran after. It holds every bench and fault built so far: sensitivity with its 30 samples, pce, bandwidth, leakage, overstress, poweron and startup at their corners, and the faults n_formula, ctrl_direction and limiter_upsized. It exited 0 with SIGNOFF OPEN in 59 min 33 s (3573 s), 27 s inside the limit of 60 minutes. The unit tests took 226.6 s, the spec check 3016 s and the faults 276 s.

The run times of the benches are listed below against the budgets of architecture section 11. Each is the elapsed time that ngspice prints at the end of a run, with two runs on the two cores, so it bounds the processor time of the single-threaded run from above.

.. list-table::
   :header-rows: 1
   :widths: 22 8 12 22 10 14

   * - Bench
     - Runs
     - Mean (s)
     - Longest (s)
     - Budget (s)
     - Sum (s)
   * - sensitivity
     - 39
     - 43.1
     - 90.2 (sample 15)
     - 30
     - 1679
   * - pce
     - 9
     - 27.0
     - 40.4 (tt_85)
     - 45
     - 243
   * - bandwidth
     - 9
     - 90.9
     - 116.5 (ff_m20)
     - 60
     - 818
   * - leakage
     - 1
     - 0.4
     - 0.4
     - 10
     - 0.4
   * - overstress, runs 1 and 2
     - 9
     - 198.1 + 22.4
     - 221.3 + 30.0
     - 200
     - 1985
   * - poweron
     - 9
     - 41.5
     - 45.0 (ff_85)
     - 30
     - 374
   * - startup
     - 9
     - 99.1
     - 114.8 (ss_m20)
     - 90
     - 892

The 85 runs took 5990 s, 99.8 core-minutes, against the plan's 100. The fault ctrl_direction took 48 s for its nine overstress runs and limiter_upsized 259 s for its nine sensitivity searches, which it failed as it must.

Against the rehearsal of commit 0744f2b (54 min 35 s), the search's pce and bandwidth runs took 12.5 s longer each on average and the sensitivity runs 3.5 s longer, because a point near the target is no longer read at its first check (section 4.3). The overstress runs took 12 % longer, while their deck gained only one measurement since, so part of the difference is the machine's own speed. After the rehearsal, pce was let read points at its first check again and the band points were given 120 steps a period in place of 160 (commit 7f74b66). ``signoff sim signoff/harvester.toml pce bandwidth -j 2`` pinned to two cores then took 18.0 s for a pce run and 79.9 s for a bandwidth run on average, 180 core-seconds less than in the rehearsal, about 1.5 minutes of CI on 2 cores. That commit was not rehearsed on 2 cores, and CI's margin stays listed as miss:ci-budgets.

Five benches still run over their budgets. The sensitivity and bandwidth searches are the search's own cost. Overstress run 1 simulates the whole first stimulus of architecture section 4.2 at a step of at most 1/20 of a period. The poweron run lasts 2 us, twice the plan's, for the reason of section 11.1. The startup run simulates 6.7 to 8.2 us of carrier, which the row needs. The unit tests took 46.6 s over their budget of 3 minutes.

4 Settling rule of the sensitivity search
=========================================

4.1 Rule
--------

The search takes its first point at -20 dBm and its second a Newton step away on ln(IL / 1 uA) with a slope of 0.4 per dB, under the least that a chain shows below its sensitivity, so that the step passes the root (8 dB from a point under the floor of 10 nA). Where both points lie on one side, the third steps twice the secant's distance past the nearer, and the next one goes to -35 or +5 dBm. Every point starts from the operating point with RF off, and every point after the first starts the pins at the common mode that cancels the shift of the first point, measured over its last window. IL starts high and falls as the pump capacitors charge. The bench reads IL from the integral of i(Vvl) at carrier period edges, where a pulse source that drives nothing places a time point, so the ripple of i(Vvl) at the carrier cancels in every window. At each check the last 40 % of the point's run is cut into four windows of a tenth of it, with means m1 to m4, and the tail is taken as geometric. The limit of windows 1 to 3 is m3 - (m3 - m2)^2 / ((m3 - m2) - (m2 - m1)), and that of windows 2 to 4 follows alike. The settings of the rule are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Setting
     - Value
     - Reason
   * - checks
     - 80, 160, 320, 640, 1280 periods
     - A resume restarts ngspice's integration with tiny steps, and the match rings for about ten periods after it. Each check at least doubles the last, so its windows start 15 periods or more after that resume.
   * - end rules
     - from 640 periods
     - A point that has not settled by then is taken at its least window or by its side where a rule below fits. One that no rule decides runs on to 1280 periods, and only there stops the search unsettled.
   * - agreement of the two limits
     - 0.5 % of IL, never at the first check
     - The reported limit is the later one. At the first check the windows see only the fall from the operating point, whose limit lay 20 % under the steady state at sample 9.
   * - agreement away from the target
     - 5 %
     - Points more than a factor of 1.2 from 1 uA serve the search by their side and a rough slope.
   * - largest step ratio
     - 0.995
     - A ratio near 1 is a drift, whose limit is noise.
   * - step taken as none
     - 1e-5 of IL
     - Numerical noise on a settled current is not extrapolated.
   * - point that never fits and turns upward
     - from 640 periods, the last step rising and the four window means within 5 %
     - IL falls as the pump capacitors charge and rises again as the pin common mode relaxes. The point is taken at its least window mean, a value that IL has reached and leaves upward.
   * - point that never fits and creeps upward over the target
     - from 640 periods, the last step rising, every window mean at or over the target and the four within 0.5 %
     - The pin common mode still relaxes. The point is taken at its least window mean, which is a value that IL has reached and leaves upward, and it lies within the agreement of the rest.
   * - side of a point that never fits
     - both last windows under 0.1 uA, or over 10 uA, or more than a factor of 2 from 1 uA and within 5 % of each other, or under 1 uA and falling
     - Such a point may close the bracket but is never reported.

The old rule took two 20-period windows that agreed within 2 %, and it read the window means with meas avg. That command drops the part steps at the ends of a window, and with the carrier ripple on i(Vvl) of about 10 uA peak it moved a 10-period mean by up to 11 nA, about 1 % of the target, after the first 900 periods of a run. meas find keeps only about seven digits, too few for the fit, so the bench interpolates the integral itself.

The search tests in tests/test_sensitivity_bench.py cover the rule on stand-in blocks. A geometric surge is read at the first check, a surge of two time constants after one or two extensions, a set level 1.2 times the target at the first check and one just under it after an extension, the 3 us tail of 0.4 uA within the resolution of the known answer, a dip is taken at its least window when its windows spread by 4.55 % and left unsettled at 5.27 %, a dip whose windows still fall over the target at 640 periods is taken at 1280, and a drift, a ramp, a wander and a slide each end as a side or as an unsettled point.

The check at 1280 periods was added when the tool's sizing (section 5) left sample 12 at tt_27 without a figure. Its point at -18.59 dBm still fell over the target at 640 periods (window means 1.051, 1.046, 1.040 and 1.035 uA), so no end rule fitted it. With the check at 1280 its IL turned upward near 1.0 uA, and the sample gave a figure. The stand-ins of the drift and the wander were rescaled so that they still never settle in 1280 periods (a growth time of 400 ns in place of 200 ns, and a wander period of 210 ns in place of 130 ns).

The rule for a point that creeps upward over the target was added when the co-designed sizing (section 6) left sample 22 at tt_27 without a figure. Its point at -18.55 dBm held IL within 0.1 % of 1.197 uA from 320 periods on, but its window means first fell (1.1985 to 1.1960 uA at 640 periods) and then rose (1.1950 to 1.1962 uA at 1280 periods), which neither the fit nor another end rule accepts. A ramp stand-in of 1.3 uA is taken at its least window at 640 periods when its four windows lie 0.35 % apart, and left unsettled at 0.68 %.

4.2 Check against long runs
---------------------------

The rule was compared with runs of 2000 carrier periods made by tests/cases/long_run.sp in the run folders of the sign-off, each at one Pav of a search. The IL of the long run is the mean of its last 20 periods, and the error in dB is the difference in ln IL divided by the slope of ln IL against Pav between the two nearest points of the same search. The rule's figures come from ``signoff sim signoff/harvester.toml sensitivity`` (fixed samples) and from the draw ``signoff sim signoff/harvester.toml sensitivity --samples 30 --seed 20261222 --corner tt_27``, both at commit 90b9137 on 2026-12-23. The results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 14 14 14 12 12

   * - Point
     - Pav (dBm)
     - Rule (uA, periods)
     - Least IL of the long run (uA, period)
     - Long run at 2000 periods (uA)
     - Slope (1/dB)
     - Error (dB)
   * - sample 2, reported point
     - -17.1715
     - 1.0007, 80
     - 0.974, 640
     - 1.0264
     - 0.591
     - 0.043
   * - sample 2, slowest point
     - -14.8966
     - 2.604, 160
     - 2.682, 400
     - 2.976
     - 0.335
     - 0.400
   * - sample 612220004, reported and slowest point
     - -16.5787
     - 1.0011, 320
     - 1.014, 800
     - 1.1047
     - 0.482
     - 0.204
   * - sample 612220004, third point
     - -14.9427
     - 1.970, 160
     - 1.982, 520
     - 2.3406
     - 0.380
     - 0.454

Sample 2 is the worst of the 30 fixed samples and sample 612220004 the worst of the draw. The rule met 0.05 dB against the long run only at the reported point of sample 2. The long runs were replaced by the references of section 4.3, which the search now meets within 0.1 dB. In every long run IL falls to a least value after 400 to 800 periods and then rises for the rest of the run, still by about 0.5 % every 100 periods at 2000 periods. The rule's readings lie within 3 % of that least value, over it where the point settled at the first check and under it elsewhere. The rise is the common mode of the die pins, which the harness holds only by the two 10 Mohm ESD paths. Charging the pump capacitors pulls the pins to about -0.2 V within the first 100 periods, and from there they relax toward 0 V with a time constant of about 50 us (about 3 mV/us at tt_27). At -0.2 V the negative peaks of the pins turn the off switch (gates at 0 V) partly on. In the same run at tt_27 and -17.578 dBm, 1 Mohm ESD paths raised IL to 1.32 uA at 2000 periods and 100 Mohm paths lowered it to 0.91 uA (one-off runs on 2026-12-23, decks not kept).

A point that settles at the first check is read before the pump capacitors have charged, and one that settles later is read after, so two points of one search can differ by about 10 % in IL for the same drive. Sample 612220007 of the draw took 13 points and 60 s for this reason. A rule that also held the limit from one check to the next near the target was tried on the corners and the fixed samples only, and it left 6 of the 9 corners and 17 of the 30 fixed samples without a figure, because the rising common mode keeps the limits of successive checks apart (one-off run on 2026-12-23). It was not kept. Section 4.3 gives the rule that replaced it.

With the old rule and parasitics "rc" the draw above gave no figure for sample 612220004, and the fixed samples 29 and 30 gave none (``signoff run`` at commit d812291). With the rule above every sample of the draw and of the fixed set gives a figure, and the worst of the draw is -16.58 dBm at sample 612220004.

A source centred on ground holds the pins at 0 V, which is also where the floating source ends once the common mode has relaxed, and the chain then settles within a few thousand periods. tests/cases/long_run.sp run for 3000 periods with the line ``Rcentre src_c 0 1`` added to a copy of the harness gave 1.319 uA at tt_27 and -17.556 dBm, where the bench reports 1.0086 uA, and 2.217 uA at sample 612220004 and -16.5807 dBm, where it reports 1.0002 uA, each still falling by under 0.3 % every 100 periods. The sensitivity figures of the bench are therefore pessimistic against the block's steady state, by an amount that was not measured as a figure. The harness is unchanged in this release, and the common mode stands in the same row of signoff/pending.

4.3 Steady-state references and the search
------------------------------------------

The references of architecture section 4.1.1 were run outside CI on the extracted block of commit 0744f2b, whose sizes are those of today's block. Each run is the sensitivity bench with the search replaced by tests/cases/reference.ngs, at 320 steps a period, from a pin common-mode initial condition, until IL varied by at most 0.2 % and the common mode by at most 1 mV over five windows of 2 us. ``sh tests/cases/references.sh`` writes and runs all six. The reference figure is the Pav interpolated to 1 uA on ln IL between the two runs of a case. The search figures before the repair come from the CI run of commit ca7e8ca, and those after it from ``signoff sim signoff/harvester.toml sensitivity pce bandwidth -j 6`` with the benches of commit 696c3eb. The results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 16 14 14 14 14

   * - Case
     - Pav (dBm)
     - Settled IL (uA)
     - Common mode (mV)
     - Reference (dBm)
     - Search before (dBm)
     - Search after (dBm)
   * - tt_27
     - -19.0, -19.2
     - 1.0261, 0.8819
     - -3.4, -4.3
     - -19.034
     - -19.004
     - -18.981
   * - ss_m20
     - -18.1, -18.3
     - 1.0625, 0.9048
     - +0.2, -5.0
     - -18.176
     - -18.179
     - -18.184
   * - sample 25 at tt_27
     - -18.9, -19.1
     - 1.0658, 0.9183
     - -4.9, -5.9
     - -18.986
     - -18.762
     - -18.976

Every run settled at its first check, 12 us. The runs of the corners took about 28 minutes each, six at a time on six cores, and those of sample 25 took 1874 s and 1873 s. The search now lies 0.053 dB over the reference at tt_27, 0.008 dB under it at ss_m20 and 0.009 dB over it at sample 25, against 0.031, 0.003 and 0.223 dB before. The common mode settles within 6 mV of 0 V in every run, which confirms architecture section 4.1.1.

The pins' start of the references cancels the shift that a run from the operating point shows at about 1 us: +0.080 V at tt_27 and +0.050 V at ss_m20. At sample 25 the landing is not monotonic in the start, because the start changes which way each stage's cross-coupled pair rests at the operating point. Runs of 1.5 us at 320 steps and -18.9 dBm landed at -68 mV from +0.10 V, +26 mV from +0.11 V, -6 mV from +0.18 V and +98 mV from +0.184 V, so the references start at +0.182 V. Two runs at 80 steps from +0.164 V and +0.128 V landed 0.13 V apart, and their IL differed by 0.5 %, so the state changes IL far less than the common mode.

The repair changed the error in three ways. The start of the pins removed the common mode's relaxation from every point after the first, which costs 0.16 % of IL at tt_27 for 80 mV of shift. A point near the target is no longer read at its first check. At 40 steps the search's points at sample 9 read 20 % low there, and it gave -18.605 dBm against -18.948 dBm after the change. The search still reads points at 160 periods that lie on the fall from the operating point. At tt_27, -19.0 dBm and 80 steps a period, IL in windows of 40 periods fell to 1.003 uA at 200 periods and rose to 1.022 uA by 1800 periods with a time constant of about 265 periods, and a warm start from -19.2 dBm showed the same rise. This is the 0.053 dB at tt_27, listed as miss:settling-mode-switch.

The time step was checked at tt_27 and -19.0 dBm with the pins started at +0.080 V, reading IL over 2 to 3 us. One run gave 1.0089, 1.0238, 1.0252, 1.0267 and 1.0275 uA at 40, 80, 100, 160 and 320 steps a period, and a second one 1.02205, 1.0255, 1.02113 and 1.02745 uA at 60, 64, 80 and 320. With the slope of ln IL of the references (0.757 per dB), 40 steps reads 0.024 dB pessimistic, 60 steps 0.007 dB and 80 steps 0.005 to 0.008 dB. A run of the searches at 60 steps, before the rule of the first check, gave figures within 0.02 dB of those at 40 steps at tt_27, ss_m20 and sample 25. Its sensitivity runs took 71.8 s on average against 58.2 s for the search before the repair, each with eight runs at a time on eight cores. The sensitivity, pce and bandwidth runs would then take CI on 2 cores past 60 minutes, so the search stays at 40 steps and miss:search-step is listed.

The sensitivity at each corner before and after the repair is listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Before (dBm)
     - After (dBm)
     - Corner
     - Before, after (dBm)
   * - tt_27
     - -19.004
     - -18.981
     - ss_85
     - -18.960, -18.965
   * - tt_m20
     - -18.657
     - -18.657
     - ff_m20
     - -19.031, -19.020
   * - tt_85
     - -19.278
     - -19.256
     - ff_27
     - -19.343, -19.345
   * - ss_m20
     - -18.179
     - -18.184
     - ff_85
     - -19.463, -19.538
   * - ss_27
     - -18.569
     - -18.572
     -
     -

The worst fixed sample is now sample 27 at -18.879 dBm. It was sample 25 at -18.762 dBm before. A search now takes 6.05 points and 1672 periods on average, against 6.49 points and 1588 periods before.

A draw of 30 samples with a new seed, ``signoff sim signoff/harvester.toml sensitivity --samples 30 --seed 20261223 --corner tt_27 -j 6`` with the benches of commit 696c3eb, gave a figure for every sample, from -19.116 to -18.902 dBm (worst sample 612230009). One reported point, at sample 612230023 and -18.940 dBm, read 1.213 uA after 80 periods. A point more than a factor of 1.2 over the target may still be read at its first check, and this one closed a bracket of 0.038 dB whose lower end read 0.992 uA, so the figure holds but the printed IL does not (miss:settling-mode-switch).

5 Rectifier sizing by the tool
==============================

5.1 Flow
--------

``pumpsizer size designs/harvester915/spec.yaml`` (``make size``) sizes the rectifier in the steps of the Co-design dissertation, section 4.2. Every simulation is a batch deck a corner, which loads the models of its corner once and steps through its points with alterparam and reset. The load is IL plus the detector budget, 1.1 uA. The run of 2026-12-23 with the tool of commit 2d21158, on 8 cores, took 923 s of wall time and wrote the sizing.json that is committed. It gave the same sizes and figures as an earlier run with the tool of commit 179c693, which simulated the refined point at every corner in its checks (848 s).

1. Width ratio. The drain currents of nfet_01v8_lvt (L 0.15 um) and pfet_01v8_lvt (L 0.35 um) are compared per square at 0.2 V over each one's threshold, with 0.1 V across the channel. The ratio is 3.62 at tt_27, so Wp / Wn = 3.62 x 0.35 / 0.15 = 8.44.
2. Vt,p. The gate voltage at 100 nA a square and |Vds| = 0.1 V, on the pfet of the first trial (15.45 um).
3. Von. One stage with the first trial sizes is driven by a balanced sine from 0.1 V upward in steps of 25 mV (48 amplitudes). Von = alpha Vin - Vout is read from the swing of the stage node X and the mean output, and its asymptote is the first pair of neighbours past the knee that differ by 5 mV or less.
4. N = ceil(VL / (Vt,p - Von)) at tt_27 = ceil(1.2 / (0.3663 - 0.0948)) = ceil(4.42) = 5.
5. First pass. The chain of N stages with the limiter switch present and off is driven at its pins by a balanced sine that floats on the 10 Mohm ESD paths, with VL held at 1.2 V. The deck searches the amplitude that gives 1.1 uA within 1 %, and reads IL, the input power (mean of v i) and the input impedance (fundamentals) over carrier periods 250 to 300. Sigma_R = eta T is taken with the source terminated in the conjugate of each point's own input at tt_27, so that T measures how far a corner's input moves from the match that the nominal corner sets.
6. Refinement. Wn, the width ratio and Cp are searched in log space by three rounds of Latin hypercube points (18, 9 and 9 of the 36 evaluations of the spec file, seeds 1 to 3), each round in a box of half the last one's width around the best point so far. The score of a point is the least Sigma_R over the refined corners, the worst corner of the first pass and tt_27 at first. The refined point is then simulated at the corners that the pass left out, and a worst corner among them joins the set for a new pass, at most three passes.
7. Bode-Fano. The parallel Q of the input at tt_27 is compared with pi f0 / (B ln(1 / Gamma)) for 902 to 928 MHz with 1 dB of mismatch loss at the band edges (Gamma = 0.454), which is 139.8.

The device figures of the run are listed below at each corner.

.. list-table::
   :header-rows: 1
   :widths: 16 20 16 16

   * - Corner
     - Current ratio per square
     - Vt,p (V)
     - Von (V)
   * - tt_27
     - 3.618
     - 0.3663
     - 0.0948
   * - tt_m20
     - 3.974
     - 0.4574
     - 0.0814
   * - tt_85
     - 3.077
     - 0.2591
     - 0.1114
   * - ss_m20
     - 3.598
     - 0.5597
     - 0.0756
   * - ss_27
     - 3.325
     - 0.4683
     - 0.0887
   * - ss_85
     - 2.880
     - 0.3610
     - 0.1051
   * - ff_m20
     - 4.406
     - 0.3545
     - 0.0879
   * - ff_27
     - 3.928
     - 0.2637
     - 0.1013
   * - ff_85
     - 3.268
     - 0.1566
     - 0.1186

The first trial (Wn 1.83 um, Wp 15.45 um, Cp 0.69 pF) had its least Sigma_R, 2.7 %, at ff_85. The first pass refined at ff_85 and tt_27 reached 43.7 %, and its check found ss_m20 worst at 33.6 %. The second pass refined at ss_m20, ff_85 and tt_27, reached 34.3 % at ss_m20, and its check found ss_m20 worst again, so the run stopped there. The sizing is listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Quantity
     - Value
   * - stages N
     - 5
   * - nfet_01v8_lvt W / L
     - 2.9 / 0.15 um
   * - pfet_01v8_lvt W / L
     - 0.91 / 0.35 um
   * - width ratio Wp / Wn
     - 0.314
   * - pump capacitor
     - 14.59 um square, 0.435 pF
   * - Sigma_R, least of ss_m20, ff_85 and tt_27
     - 34.3 %
   * - efficiency at tt_27, ss_m20 and ff_85
     - 40.8, 36.9 and 41.4 %
   * - input Q at tt_27 against the Bode-Fano bound
     - 6.8 against 139.8

5.2 Width ratio
---------------

The mobility ratio sets only the first trial. At equal overdrive the pfet needs 8.44 times the nfet's width, but at these lengths its threshold (0.37 V at tt_27) lies about 0.22 V under the nfet's (0.59 V), so at the equal gate swing of a stage the pfet is the stronger device and a large one only adds capacitance and reverse current. Runs of the tool on 2026-12-23 showed it. With the ratio held at 8.44 and Wn and Cp refined, the best point had an efficiency of 14.8 % at tt_27, where the hand sizing (2 and 6 um, 1 pF) gave 22.9 % in the same deck. With the ratio searched down to 8.44 / 8 and then to 8.44 / 16, the search ended on the lower bound both times, at 27.1 % and 35.5 %. The ratio is therefore searched down to the least that the width bounds of the spec file allow (0.42 / 8 um). The refined ratio of 0.31 lies inside that range.

5.3 Checks of the figures
-------------------------

Each kind of figure of the flow is compared once with a deck written apart from the tool, run at tt_27 by the unit tests. The comparisons are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 40 20

   * - Figure
     - Second simulation or hand value
     - Tolerance
   * - Vt,p
     - tests/cases/vt_p.sp, source and body at 1.8 V and the gate swept downward (0.3663 V at 14.8 um)
     - 2 mV
   * - current ratio
     - tests/cases/mobility.sp, each device swept alone from its own rail (3.618)
     - 2 %
   * - Von
     - tests/cases/single_stage.sp, one stage at 0.8 V with a plain current load and an initial VL (0.0954 V)
     - 5 mV
   * - N
     - hand value, ceil(1.2 / (0.3663 - 0.0996)) = 5, and 6 for a headroom just under 0.24 V
     - exact
   * - input impedance
     - benches/input_impedance.sp on the schematic of the hand sizing at 0.595 V (745.5 - j4700.7 ohm)
     - 3 % (R), 1 % (X)
   * - Bode-Fano bound, MIM capacitance, reflection
     - hand values in tests/test_rectifier.py
     - 0.1, 1e-5 and exact

The planted fault n_formula (tests/faults/n_formula.patch) turns the headroom into Vt,p + Von. The sign-off applies it to a copy and runs the stage-count tests, which fail with "stage count N differs from the hand calculation".

5.4 Batch runs
--------------

``pumpsizer time-batch designs/harvester915/spec.yaml`` ran 20 Von points (0.6 to 1.075 V) at tt_27 once as one batch deck and once as 20 decks of one point, one after the other, on 2026-12-23. The batch took 13.4 s and the 20 single decks 20.0 s, a ratio of 1.49, and Von agreed to the printed digits. A deck of its own adds about 0.35 s a point for reading and setting up the models, far less than the 2.6 s a load that the plan assumed, so the saving is smaller than the plan expected.

5.5 Post-layout figures
-----------------------

The layout generators drew the new sizing, and DRC, LVS and extraction passed with an area of 8 831 um2 (15 423 um2 for the hand sizing). The board match was computed again by hand on the extracted block (doc/match_hand.rst, section 14). ``signoff run signoff/harvester.toml -j 6`` at commit c8f26ae, on 2026-12-23, ended SIGNOFF OPEN with the rows sensitivity and sensitivity_mc met. Its figures are listed below, next to those of the hand sizing in the rehearsal of section 3.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18

   * - Corner
     - Tool sizing (dBm)
     - Hand sizing (dBm)
   * - tt_27
     - -18.85
     - -17.56
   * - tt_m20
     - -18.43
     - -17.67
   * - tt_85
     - -19.26
     - -17.46
   * - ss_m20
     - -17.72
     - -17.36
   * - ss_27
     - -18.25
     - -17.58
   * - ss_85
     - -18.76
     - -17.54
   * - ff_m20
     - -18.97
     - -17.81
   * - ff_27
     - -19.35
     - -17.64
   * - ff_85
     - -19.73
     - -17.06
   * - worst of 30 samples at tt_27
     - -18.59 (sample 12)
     - -17.17 (sample 2)

The 39 runs took 1078 s in all by ngspice's elapsed time, six at a time on 8 cores, with a median of 19.7 s and a mean of 27.6 s. Sample 12 took 104 s, because two of its eight points ran on to 1280 periods (section 4.1).

.ci/run on a clean clone of commit 836b9a9, laid out as CI lays it and pinned to two cores by ``taskset -c 0,1`` on 2026-12-23, passed with SIGNOFF OPEN in 12 min 52 s of wall time. The unit tests (220) took 68 s and the spec check 665 s. The 39 sensitivity runs took 1308 s by ngspice's elapsed time, two at a time, a mean of 33.5 s against the plan's 30 s. Eleven runs passed 30 s and sample 12 took 132 s, against a mean of 22.5 s and twelve runs over 30 s for the hand sizing in section 3, so the bench stays over its budget per run.

A draw of 30 samples with a seed of its own, ``signoff sim signoff/harvester.toml sensitivity --samples 30 --seed 20261223 --corner tt_27`` at commit c8f26ae on 2026-12-23, gave a figure for every sample, from -18.96 to -18.65 dBm (sample 612230011). It is a score, not a gate.

5.6 Limits
----------

The tool's chain is the schematic. Extraction adds about 76 fF across the pins at tt_27 (97 fF against the schematic's 21 fF) and wiring on the pump capacitors, so the refined Cp of 0.435 pF is judged without the layout's share of alpha, and the match loss is not in Sigma_R at all. Both wait for the co-design and the re-match on the extracted block (part:input-impedance, part:match). The first pass alone gave a sizing (Wn 4.93 um, Wp 0.5 um, Cp 0.837 pF) that reached -16.78 dBm at ss_m20 after layout and a hand re-match, which is why the check at every corner was added. The drive floats on the ESD paths as in the harness, and a point is read over periods 250 to 300, so the common-mode drift of section 4.2 is in the tool's figures too. Sizes are put on a 10 nm grid, because Magic's device generators centre each device and draw a width of an odd count of 5 nm steps 5 nm wider (an LVS failure of the first refined point, Wp 0.495 um). A run of ``make size`` took 15.4 min on 8 cores, within the plan's 30 min.

6 Input impedance, match and co-design
======================================

6.1 Input impedance
-------------------

pumpsizer.waveform reads the settled transient of the pins over whole carrier periods. The fundamentals of v and i are the integrals of the piecewise-linear waveform against exp(-j w t), the impedance is V1 / I1, and the port power is taken both as the mean of v i and as 0.5 Re(V1 I1*). Note that the linear interpolant of a sine sampled at step h is smaller by sinc^2(f h), 0.2 % at 40 steps a period, which leaves the impedance as it is but lowers 0.5 Re(V1 I1*). The checks of the unit tests are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 40 20

   * - Figure
     - Second simulation or hand value
     - Result
   * - impedance of 760 ohm in parallel with 1.5 pF at 915 MHz, from a transient
     - ngspice AC analysis of the same network, 17.29 - j113.32 ohm, and the hand value
     - 17.22 - j113.10 ohm, -0.20 % in magnitude, 0.018 degrees
   * - impedance of 760 ohm in parallel with 20 nH
     - hand value, 17.01 + j112.41 ohm
     - 17.08 + j112.63 ohm, opposite sign of reactance
   * - power of 0.5 V into 1 kohm at 200 steps a period
     - hand value, 125 uW
     - 125.0000 uW (v i) and 124.979 uW (fundamental)
   * - block input at sensitivity (pumpsizer.admittance) on a stand-in of 32.85 kohm in parallel with 35.9 fF
     - hand value, 699.4 - j4742.0 ohm at A = 0.7071 V
     - 697.7 - j4732.3 ohm (0.20 %) at 0.7063 V

pumpsizer.admittance finds the amplitude at which a block delivers IL and the detector budget (1.1 uA) into VL held at 1.2 V, with the drive floating on the ESD paths as in the chain decks, and reads the impedance over periods 250 to 299 from the written waveform. It also checks that figure against the one that the deck works out itself, within 1 %. On the extracted block of the earlier sizing it read 58.41 - j1782.39 ohm at 0.6147 V, against 58.16 - j1783.56 ohm from benches/input_impedance.sp in the hand calculation of the match (Hand-computed L-match of harvester915, section 14).

6.2 Match
---------

pumpsizer.match builds the board match, the bond wires (2 nH, Q 20 at 900 MHz) and the pads (300 fF a pin) as a differential two-port with scikit-rf, with inductors at Q 30 and capacitors at Q 100, each loss a series resistance at the carrier. GA = |S21|^2 / (1 - |S22|^2), T = (1 - |Gamma_out|^2)(1 - |Gamma_L|^2) / |1 - Gamma_out Gamma_L|^2 with Gamma_out = S22, and Sigma_M = GA T (Batteryless RF transceiver dissertation, section 2.1.3). Five L-sections are searched by Nelder-Mead on the log of both values from nine starting points, within 0.1 to 100 nH and 10 fF to 100 pF. Chip inductors much over 100 nH resonate on their own capacitance below the carrier, so none is offered.

The tests reproduce Gamma = 0.613 - j0.652 for 760 ohm in parallel with 1.5 pF at 915 MHz within 0.002 (a load 2 % off misses it), Sigma_M = -2.45 dB from GA = -1.56 dB and T = -0.89 dB, and the lossless limit: with every Q at 1e5 the best match gives GA -0.0034 dB and T 0.0000 dB with Gamma_out within 3e-6 of conj(Gamma_L). GA, T and Sigma_M of every topology agree with a plain ABCD calculation within 1e-9, and the power that an ngspice AC analysis delivers into the load through the written include agrees with Sigma_M Pav within 1e-5.

The include benches/match.sp is written from sizing.json by ``pumpsizer size`` and ``pumpsizer rematch``, and a unit test checks that the committed include is the committed match.

6.3 Co-design
-------------

After the refinement of section 5, pumpsizer.codesign sizes the match on the input of the refined point at tt_27, then refines the rectifier again at the source impedance that the match, bond wires and pads present at the pins. Each round runs 9 Latin hypercube points in a box of 1/8 of the search range around the last point, at the corners of the last refinement pass, and scores every point evaluated so far at the new source. The rounds end when Gamma_out of the match moves by less than 0.01. The stage count is then stepped, first upward and then downward, each new count with its own rounds, while the worst Pav of the refined corners improves by 0.05 dB or more. The Pav that a point needs is its input power over the Sigma_M of the match into that point's own input, at each corner.

The run of ``make size`` with the tool of commit a379395 on 2026-12-23 took 22.0 min on 8 cores. Its rounds are listed below (schematic chain, worst of ss_m20, ff_85 and tt_27).

.. list-table::
   :header-rows: 1
   :widths: 6 10 10 10 22 12 12 12

   * - N
     - Wn (um)
     - Wp / Wn
     - Cp (pF)
     - Match (C across the port, L a leg)
     - Sigma_M (dB)
     - Gamma_out moved
     - Worst Pav (dBm)
   * - 5
     - 2.90
     - 0.314
     - 0.435
     - 10 fF, 85.9 nH
     - -4.52
     - first
     - -19.39
   * - 5
     - 2.80
     - 0.739
     - 0.991
     - 10 fF, 83.5 nH
     - -3.98
     - 0.0027
     - -19.67
   * - 6
     - 2.98
     - 0.652
     - 0.995
     - 10 fF, 81.2 nH
     - -3.73
     - 0.0020
     - -19.38
   * - 4
     - 2.83
     - 0.738
     - 1.148
     - 10 fF, 85.7 nH
     - -4.47
     - 0.0018
     - -19.93

Two rounds settled each stage count. Six stages were worse than five, and four better, so the tool took N = 4, one fewer than the formula of section 5.1. Fewer were not tried, because the limiter switch's gate drive is tapped after stage 3 and the chain must have an inner node there. An earlier run of the same flow without that bound went on to three stages, which it found better again, and failed at two, where a point of ff_85 gave no figure. The best match of the schematic chain puts its capacitor at the 10 fF bound, so it is a series inductor in each leg, with the pads as its shunt element. At Q 30 the match costs GA = -2.25 dB, about as much as its mismatch T = -2.22 dB.

6.4 Final match round on the extracted block
--------------------------------------------

``make rematch`` extracts the block with ``signoff extract`` and sizes the match again on its input at sensitivity at tt_27. On the layout of the co-designed sizing (commit 9fd2390) it read 40.49 - j1545.66 ohm at 0.6034 V and 1.106 uA. Extraction adds about 90 fF across the pins, the MIM bottom plates, the rf buses and the switch wiring, against the schematic chain's 1146 - j7787 ohm. The match of the schematic was detuned from it by abs(dB) / G_tot = 5.29, the failure of design review finding R9. The final match is 2.607 pF across the port and 57.52 nH a leg, with GA -2.40 dB, T -3.78 dB and Sigma_M -6.18 dB, and a detuning of 0.039, because the loss of the match moves its optimum off the conjugate.

``make match-check``, a part of ``make test``, extracts the block again, measures its input at sensitivity and fails when the committed match is detuned from it by 0.2 or more. Its unit tests put loads at 0.199 and 0.201 of both signs. Fault builds never run the match again, so a fault that adds capacitance at the pins still detunes the block.

6.5 PCE bench
-------------

benches/pce.sp runs the search of the sensitivity bench for IL = 5 uA (benches/search.ngs and benches/point.ngs, which both benches source). At every point the port voltage and the loop current of the source are put on an even grid of 40 steps a period, and the port power is taken over the whole periods of the point's last window as the mean of v i and as 0.5 Re(V1 I1*). PL is VL times the mean load current of the same window. pce_pct is the lower of the two results and pce_delta_pct = 100 abs(pce_vi - pce_fft) / pce_fft (design review finding R8). The bench also prints pce_available_pct = PL / Pav, pav_dbm and il_ua. Unlike the sensitivity search, pce reads a point near its target at the first check, because at 5 uA such a point is already near its steady state. Across the nine corners, searches with and without the rule of the first check gave pce within 0.12 points of per cent and Pav within 0.018 dB.

Sums over the simulator's own uneven steps read a reactive port badly. On a stand-in whose port carries 30 times more reactive than real power they gave 43.90 and 42.83 uW against 44.16 uW from an AC analysis, so the bench resamples first. The tests in tests/test_pce_bench.py check the R8 arithmetic in both orders (20 % against 21 % gives 4.76 and 5.00, both positive, with 20 % reported), a difference of 10.01 % that fails the row and 9.99 % that meets it, and the figures on two square-law stand-ins against the port power of an AC analysis at the reported Pav within 0.5 %. A stand-in with one diode across its pins returns DC and even harmonics to the source, and the bench then reads pce_vi 2.530 % over pce_fft 2.420 % and reports the lower.

6.6 Bandwidth bench
-------------------

benches/bandwidth.sp runs the sensitivity search at 915 MHz and then reads IL at 902, 915 and 928 MHz at that Pav + 1 dB, and prints the least as il_min_ua. The band points take 120 steps a period and the tight agreement of 0.5 %. At 40 steps the trapezoidal rule moves the match's resonance down, and on a stand-in whose response falls at 928 MHz the mean square pin voltage was 2.22 %, 0.59 % and 0.15 % under the AC value at 40, 80 and 160 steps a period. The tests in tests/test_bandwidth_bench.py compare il_min_ua with the AC analysis of the harness at each frequency within 1 %, on a stand-in whose least lies at 902 MHz and on one whose least lies at 928 MHz. At 80 steps a period il_min_ua of the second stand-in lay 1.35 % from the AC value, and at 120 steps the test passes.

6.7 Post-layout figures
-----------------------

``signoff run signoff/harvester.toml -j 8`` at commit 45d53e3, on 2026-12-23, ended SIGNOFF OPEN with every built row met. DRC, LVS and extraction passed, with an area of 13 005 um2 (8 831 um2 for the sizing of section 5, whose pump capacitors were 0.435 pF). The figures at each corner are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 18 16 18 18

   * - Corner
     - Sensitivity (dBm)
     - PCE (%)
     - pce_delta_pct
     - Bandwidth, least IL (uA)
   * - tt_27
     - -18.86
     - 22.36
     - 0.00018
     - 1.563
   * - tt_m20
     - -18.55
     - 21.18
     - 0.00019
     - 1.435
   * - tt_85
     - -19.16
     - 23.32
     - 0.00016
     - 1.331
   * - ss_m20
     - -18.06
     - 18.69
     - 0.00017
     - 1.454
   * - ss_27
     - -18.46
     - 20.15
     - 0.00017
     - 1.559
   * - ss_85
     - -18.85
     - 21.61
     - 0.00017
     - 1.376
   * - ff_m20
     - -18.90
     - 23.17
     - 0.00020
     - 1.549
   * - ff_27
     - -19.20
     - 24.04
     - 0.00019
     - 1.439
   * - ff_85
     - -19.34
     - 24.71
     - 0.00016
     - 1.286

The worst of the 30 fixed-seed samples at tt_27 was -18.56 dBm (sample 18). A draw of 30 samples with a seed of its own, ``signoff sim signoff/harvester.toml sensitivity --samples 30 --seed 20261224 --corner tt_27`` at the same commit, gave a figure for every sample, from -19.07 to -18.37 dBm (sample 612240015). It is a score, not a gate. The two port powers of the block differ by about 2e-6, because the series inductors and the capacitor across the port keep the harmonics of the rectifier from the source. The schematic chain had predicted a worst Pav of -19.93 dBm behind the schematic's own match (section 6.3). After layout the worst corner lies 1.9 dB higher, about the 1.7 dB by which the extracted input lowers Sigma_M (-6.18 against -4.47 dB). At tt_27 the co-designed block is no better than that of section 5 (-18.86 against -18.85 dBm), and at ss_m20 it is 0.34 dB better.

The processor time of each run, by ngspice's elapsed time with eight runs at a time on 8 cores, is listed below against the budgets of the plan (pumpsizer and the harvester915 block, section 4.3).

.. list-table::
   :header-rows: 1
   :widths: 18 10 16 16 16

   * - Bench
     - Runs
     - Mean (s)
     - Longest (s)
     - Budget a run (s)
   * - sensitivity
     - 39
     - 38.9
     - 120.4
     - 30
   * - pce
     - 9
     - 14.8
     - 17.8
     - 45
   * - bandwidth
     - 9
     - 61.4
     - 78.5
     - 60

The pce bench is well within its budget. The bandwidth bench is just over it, because its three band points take four times the search's steps, and the sensitivity bench is further over it than on the sizing of section 5 (a mean of 27.6 s), because more points of the co-designed block run on to 1280 periods. ``make match-check`` took 15 s, and gave abs(dB) / G_tot = 0.0394 on the committed layout.

.ci/run on a clean clone of commit 8093afd, laid out as CI lays it and pinned to two cores by ``taskset -c 0,1`` on 2026-12-23, passed with SIGNOFF OPEN in 20 min 2 s of wall time. The unit tests (374) took 108 s and the spec check 1047 s. Two runs at a time, the sensitivity runs took a mean of 36.3 s (18 of 39 over 30 s, the longest 121.2 s), the pce runs 12.2 s (the longest 15.8 s) and the bandwidth runs 61.0 s (6 of 9 over 60 s, the longest 81.1 s). The bandwidth bench therefore runs just over its budget even without other runs beside it.

7 Limiter controller
====================

7.1 Controller
--------------

rtl/limiter_controller.v holds a 3-bit code. While over is asserted the code is set to 7 through an asynchronous set, with no clock edge. While it is not, each rising edge of the release clock steps the code down by one, and the code holds at 0. Reset, the power-on reset of the benches, sets code 0 and wins over over. The set is gated by reset, so that a reset which lets go while over is still asserted sets code 7 at once. The first version waited for the next clock edge there, and the clock is stopped at code 0, so the switch would have stayed open. The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Port
     - Direction
     - Function
   * - over
     - input
     - detector decision, VL over the threshold
   * - clock
     - input
     - release clock, running only while active
   * - reset
     - input
     - power-on reset, active high
   * - code[2:0]
     - output
     - switch segments of 4, 2 and 1 units (sw2, sw1, sw0)
   * - active
     - output
     - code not 0, which gates the release clock

The Icarus testbench benches/limiter_controller_tb.v, run by tests/test_controller.py in ``make test``, checks nine cases and names the failing one: reset, code 7 in the time step of over with the clock stopped (design review R1), code 7 held through clock edges, release in exactly seven edges, hold at 0, over during release, no change with the clock stopped, reset against over, and reset falling with over high. tests/faults/ctrl_direction.patch inverts the direction (over sets 0, each edge steps up), and the test applies it to a copy and sees 32 checks fail. Its [[fault]] entry comes with the overstress bench. ``verilator --lint-only -Wall`` reports nothing.

7.2 Bench parts
---------------

benches/limiter.sp places the controller through d_cosim on the Verilator build that ``make rtl`` writes with ngspice's vlnggen script, and the bench parts around it. The parts are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - Part
     - Model
   * - power-on reset
     - reset asserted while VL is under 1.0 V
   * - release clock
     - digital oscillator at f_release (4 MHz, 2.8 and 5.2 MHz at the ends), gated by active and by the power-on reset, drawing C V f with C = 250 fF from VL at f_drawn while it runs
   * - gate drivers
     - one switch to vdrv and one to ground for each segment gate, 1 kohm on, so the gate charge comes from vdrv

An open driver must leak far under a picoampere, because vdrv is held only by the chain's own leakage. With 1 Gohm in the open switches the operating point put vdrv at 4 mV in place of 0.9 V, and at ss_m20 the chain then started only from -17.3 dBm. The open switches are therefore 1e15 ohm. Note that d_cosim takes a vector port most significant bit first, so the code leaves as code2, code1 and code0. The first version had them reversed, and the release ran through 7, 3, 5, 1, 6, 2, 4 and 0 on the segments.

tests/test_limiter_bench.py runs the parts on fixed supplies (tests/cases/limiter_clock.sp). The checks against hand values are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 34 20

   * - Figure
     - Hand value
     - Tolerance
   * - code after each of seven edges
     - 6, 5, 4, 3, 2, 1, 0
     - exact
   * - first to seventh edge at 2.8, 4 and 5.2 MHz
     - 6 / f
     - 0.5 %
   * - release from over falling to code 0
     - over 6 / f and at most 7 / f
     - 5 ns
   * - VL current while the clock runs, 4 MHz, and 2.8 MHz drawn as 5.2 MHz
     - C V f, 1.20 uA and 1.56 uA at 1.2 V
     - 1 %
   * - VL current at code 0
     - 0
     - 1 pA
   * - attack, over to code 7
     - at most 10 ns
     - 
   * - code under a VL ramp of 2 us with over high
     - 0 until VL passes 1.0 V at 1.667 us
     - 20 ns

7.3 Release after a fall of Pav (review case S1)
------------------------------------------------

``HARVESTER_NETLIST=build/extracted/harvester.spice ngspice -b benches/review_s1.sp`` is a recorded run, not a test. It drives the extracted block (layout of commit 9fd2390, benches of commit d8c1831) at tt_27 from the harness with the controller in d_cosim and the detector of section 9, 100 pF and 1 uA on VL from 1.2 V, and the clock at 2.8 MHz with its current drawn as at 5.2 MHz. Pav is +5 dBm for 1.5 us and then -15 dBm for 6 us. The run of 2026-12-23 took 163 s, and its code trace is listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 40 20

   * - Time (us)
     - Event
     - VL (V)
   * - 0.296
     - attack 1 at +5 dBm, code 7
     - 1.645
   * - 0.30 to 1.25
     - four clock edges with over still asserted, code 7
     - 1.649 to 1.618
   * - 1.5
     - Pav falls to -15 dBm at code 7
     - 
   * - 1.61 to 3.75
     - seven clock edges, code 6 down to 0
     - 1.607 to 1.540
   * - 3.75 to 5.955
     - code 0, clock stopped, VL rising
     - 1.540 least
   * - 5.955
     - attack 2 at -15 dBm, code 7
     - 1.638
   * - 6.25 to 7.32
     - four clock edges, code 6 down to 3, until the run ends at 7.5 us
     - 1.628 to 1.595

The code released from 7 to 0 in 2.25 us after Pav fell, within the 2.5 us of the slow clock. At -15 dBm the clamped pins carry less than the carrier sense's 150 mV, so the detector is disabled and reads under the threshold, and the code releases at once, as it does after attack 2. The least VL after the fall was 1.540 V, and the clock stayed stopped at code 0. The attacks came at VL 1.645 and 1.638 V, at the rising decision of 1.637 V at tt_27 (section 9.2).

7.4 Sensitivity with the limiter idle
-------------------------------------

The sensitivity bench places the limiter parts with VL at vdd, under every threshold of the detector, so the controller holds code 0 with its clock stopped and the segment gates are driven to 0 V. Before the detector, over was held low and the harness drew a 100 nA sink, and that bench gave the figures of the grounded gates in section 6.7 to the printed digits at every corner. Section 9.4 gives the figures with the detector.


8 Leakage bench
===============

benches/leakage.sp holds VL at vdd with RF off and reads the current into the block's vl pin through an ammeter, with the match and the package in place, the source ports terminated in 25 ohm each and the limiter idle. The figure is the mean over 100 to 200 ns of a transient from the operating point, and it is printed only when it agrees with the operating point within 1 %. The detector hangs on vl outside the ammeter, disabled with no carrier, and its own current is printed beside ileak_na as detector_na. tests/test_leakage_bench.py checks the figure on a stand-in of 12 and 60 Mohm from vl against 1.2 V / R within 0.1 %, with a stand-in detector whose 100 nA is printed beside it, refuses a current that moves 1.5 % after the operating point, and gives no figure for a missing or garbled stand-in.

``signoff sim signoff/harvester.toml leakage --samples 0`` on 2026-12-23, with the block of commit 9fd2390, read 121.8 nA at ff_85, so the stretch row leakage (at most 20 nA at ff_85) is missed. The same bench read 1.95 nA at tt_27 and 0.004 nA at ss_m20. The current is the subthreshold leakage of the lvt devices of the four stages, which grows by about two decades from tt_27 to ff_85. Each run took under 4 s.

9 Detector
==========

9.1 Circuit
-----------

The detector is bench level in this release (benches/detector.sp), and every bench with the limiter places it on vl and the die pins. A res_xhigh_po divider of VL with MIM capacitors across both arms is compared with the VBE of a pnp_05v5_W0p68L0p68 biased from VL through res_xhigh_po. The comparator decides a rise at +10 mV and a fall at -10 mV, each 5 ns after the crossing, and drives the controller's over input. The parts are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - Part
     - Model
   * - divider
     - res_xhigh_po 0.35 um wide, 4185.56 um over 3048.265 um, with MIM capacitors of 20.12 um and 22.38 um a side across the arms (0.822 and 1.015 pF)
   * - reference
     - pnp_05v5_W0p68L0p68 with base and collector grounded, biased through res_xhigh_po of 1285.385 um
   * - held reference
     - a unit buffer of VBE (the comparator's input stage) charges a MIM capacitor of 22.21 um a side (1.000 pF) through a switch that closes 200 ns after an enable and opens with the disable
   * - carrier sense
     - peak follower on abs(v(rfp) - v(rfn)) that decays with 100 ns, enabling the detector over 150 mV; it reads about 1.4 % under the peak of a sine
   * - enable switches
     - 1 kohm on and 1e15 ohm off, in series with the divider and the bias, so a disabled detector draws nothing
   * - comparator
     - set at +10 mV and reset at -10 mV of v(mid) - v(ref), 5 ns latch delay, gated by the enable so that a disabled detector reads under the threshold

The hold switch waits 200 ns after an enable, because VBE falls through the pnp during a gap, by 0.15 V at tt_27 and 0.17 V at ff_85 in 4 us (a run of the detector bench that also read VBE), and a hold capacitor joined at once would share that charge. Until then the comparator uses the reference held before the gap. A gap only lowers VL, so that reference lies high and errs toward no over. A bench that starts from VL at its value as a running tag holds ``.ic v(det_sense) = 1``, so that the detector is enabled at the operating point with its reference settled.

9.2 Sizing by the tool
----------------------

``pumpsizer limiter designs/harvester915/spec.yaml`` (``make limiter``, also part of ``make size``) writes the detector into sizing.json and benches/limiter_sizes.sp after the switch (section 10.1), and the detector's part takes under 2 s on 8 cores. It takes the threshold window from the rows, 1.2 V + 60 mV of dither + 20 mV = 1.28 V up to 1.95 V - 50 mV of overshoot - 20 mV = 1.88 V, with the dither and overshoot of the plan's estimates until the overstress bench measures them. One batch deck a corner, run three times, gives the steps below.

1. Equal trial lengths give each corner's resistance per um and VBE at VL = 1.2 V. The divider takes 25 % of 90 nA at the corner of the least resistance, and the bias length makes the heaviest corner draw 90 nA.
2. With those lengths, a DC sweep of VL gives VBE at both window ends at every corner. The least ratio is (VBE at 1.88 V + 10 mV) / 1.88 at the corner of the greatest VBE there, and the most is (VBE at 1.28 V - 10 mV) / 1.28 at the corner of the least. The tool stops with an error where the least exceeds the most.
3. The geometric middle of the two, corrected by the simulated ratio of the last run, sets the arms. A last sweep gives both decisions at every corner, which must lie in the window, and the current, which must lie within the 100 nA budget.
4. An AC probe gives the resistors' own capacitance at the midpoint, 113 fF. The capacitance at the midpoint is ten times that, and C1 R1 = C2 R2 with C2 counting it (25.36 and 25.36 us).

The ratio window is 0.416309 (set by ss_m20) to 0.426665 (set by ff_85), and the chosen ratio is 0.421455. The figures of every corner are listed below. The process corner moves VBE by under 0.5 mV, and the kit's res_xhigh_po simulates with no temperature coefficient, so the three temperatures set the spread.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 14 14

   * - Corner
     - VBE at 1.28 V (V)
     - VBE at 1.88 V (V)
     - Rising decision (V)
     - Falling decision (V)
     - Current at 1.2 V (nA)
   * - tt_27
     - 0.6681
     - 0.6861
     - 1.6373
     - 1.5865
     - 79.0
   * - tt_m20
     - 0.7554
     - 0.7723
     - 1.8548
     - 1.8049
     - 69.8
   * - tt_85
     - 0.5564
     - 0.5753
     - 1.3506
     - 1.2982
     - 90.8
   * - ss_m20
     - 0.7557
     - 0.7727
     - 1.8557
     - 1.8058
     - 69.8
   * - ss_27
     - 0.6683
     - 0.6863
     - 1.6381
     - 1.5872
     - 79.0
   * - ss_85
     - 0.5566
     - 0.5755
     - 1.3512
     - 1.2988
     - 90.8
   * - ff_m20
     - 0.7550
     - 0.7720
     - 1.8539
     - 1.8040
     - 69.8
   * - ff_27
     - 0.6678
     - 0.6858
     - 1.6366
     - 1.5857
     - 79.0
   * - ff_85
     - 0.5561
     - 0.5750
     - 1.3500
     - 1.2976
     - 90.8

9.3 Detector bench
------------------

benches/threshold.sp is run by tests/test_detector_bench.py at every corner with the kit's models, in ``make test``. VL ramps from 1.2 to 2.0 V and back at 0.13 and 1 V/us, and the decisions are read where over rises and falls. Then the carrier is removed for 4 us and returns with VL held 20 mV under the falling decision and 20 mV over the rising one. The carrier sense sees a constant differential level in these runs, and a short run on a 915 MHz carrier checks that 160 mV peak keeps it enabled and 140 mV does not. The test holds each decision within 10 mV of the tool's threshold, no over after the enable under the threshold, over within 10 ns of the enable over it, under 1 fA while disabled, and the current within 5 % of (VL - VBE) / Rb + VL / Rdiv, with Rb and Rdiv from the tool's DC run. A missing or garbled sizes include gives no figure. The figures of a run at commit 081d385 are listed below, about 7 s of ngspice a corner.

.. list-table::
   :header-rows: 1
   :widths: 12 13 13 13 13 13 13

   * - Corner
     - Rising, 0.13 V/us (V)
     - Rising, 1 V/us (V)
     - Falling, 0.13 V/us (V)
     - Falling, 1 V/us (V)
     - Enable to over (ns)
     - Current (nA)
   * - tt_27
     - 1.6384
     - 1.6428
     - 1.5856
     - 1.5812
     - 6.63
     - 79.00
   * - tt_m20
     - 1.8559
     - 1.8608
     - 1.8041
     - 1.7997
     - 6.79
     - 69.78
   * - tt_85
     - 1.3514
     - 1.3558
     - 1.2971
     - 1.2932
     - 6.42
     - 90.77
   * - ss_m20
     - 1.8569
     - 1.8613
     - 1.8051
     - 1.8002
     - 6.79
     - 69.75
   * - ss_27
     - 1.6389
     - 1.6433
     - 1.5866
     - 1.5822
     - 6.63
     - 78.97
   * - ss_85
     - 1.3519
     - 1.3563
     - 1.2981
     - 1.2937
     - 6.42
     - 90.75
   * - ff_m20
     - 1.8549
     - 1.8598
     - 1.8031
     - 1.7987
     - 6.79
     - 69.82
   * - ff_27
     - 1.6374
     - 1.6423
     - 1.5851
     - 1.5807
     - 6.63
     - 79.03
   * - ff_85
     - 1.3509
     - 1.3548
     - 1.2966
     - 1.2927
     - 6.42
     - 90.80

Every decision lies within 6.6 mV of the tool's threshold, and the faster ramp moves it by about the 5 ns of the comparator. The current agreed with (VL - VBE) / Rb + VL / Rdiv within 0.02 % at every corner.

9.4 Sign-off with the detector
------------------------------

``signoff run signoff/harvester.toml -j 8`` at commit d8c1831 (layout of commit 9fd2390) ended SIGNOFF OPEN with every built row met, in 5 min 23 s. The sensitivity, pce and bandwidth benches place the limiter idle with the detector enabled, and the sensitivity bench prints the detector's current over the last window of the reported point, with its least enable level, which was 1 in every run. The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 18 18

   * - Corner
     - Sensitivity (dBm)
     - detector_na
     - PCE (%)
     - Bandwidth IL min (uA)
   * - tt_27
     - -18.89
     - 79.0
     - 22.48
     - 1.557
   * - tt_m20
     - -18.58
     - 69.8
     - 21.23
     - 1.429
   * - tt_85
     - -19.17
     - 90.8
     - 23.35
     - 1.329
   * - ss_m20
     - -18.10
     - 69.7
     - 18.78
     - 1.439
   * - ss_27
     - -18.49
     - 79.0
     - 20.21
     - 1.543
   * - ss_85
     - -18.86
     - 90.7
     - 21.63
     - 1.374
   * - ff_m20
     - -18.94
     - 69.8
     - 23.28
     - 1.539
   * - ff_27
     - -19.23
     - 79.0
     - 24.11
     - 1.433
   * - ff_85
     - -19.35
     - 90.8
     - 24.74
     - 1.283

The worst of the 30 fixed-seed samples was -18.65 dBm (tt_27 sample 30), and their detector current lay from 78.8 to 79.2 nA. The leakage bench read ileak_na = 121.8 nA at ff_85 with detector_na = 2.4e-06 nA beside it, so the disabled detector adds nothing to the stretch row, which stays missed by the chain's own leakage. By ngspice's elapsed time, eight runs at a time on 8 cores, sensitivity runs took 39.9 s on average (72.2 s at most), pce runs 13.7 s, bandwidth runs 67.2 s (95.1 s at most) and the leakage run 1.6 s.

10 Switch sizing and overstress
===============================

10.1 Switch sizing by the tool
------------------------------

``pumpsizer limiter designs/harvester915/spec.yaml`` (``make limiter``) sizes the detector, the release clock and then the switch, in 2 minutes on 8 cores. The steps of the switch are listed below.

1. The committed match, bond wires and pads give the source at the die pins at +5 dBm, 2.1408 V open-circuit differential behind 314.57 + j1566.79 ohm. tests/test_limiter.py holds both figures within 1 % of an AC run of the harness with the pins open and shorted.
2. At every corner the block with its switch off is driven for 0.1 uA into VL = 1.28 V, the low end of the threshold window, which gives the pin amplitude that the clamp must hold and the block's input there. The conductance across the pins that holds that amplitude, over the on-resistance per um of nfet_01v8 at that corner's v(vdrv), gives the Thevenin estimate of the unit width.
3. Transients of 800 ns of the block at code 7 (gates at vdrv) from the harness at +5 dBm, with VL held at 1.28 V, over twelve widths from 0.6 to 2.5 times the estimate and four more between the last that failed and the first that held, give the least width at which no corner delivers over 0.1 uA (mean of the last 200 ns).
4. At that width and VL = 1.95 V the greatest v(vdrv) - v(rfp) or v(vdrv) - v(rfn) must stay within 1.90 V, else the next lower tap is tried.
5. The off capacitance of the seven units must stay within 10 % of the rectifier's input as the match sees it, on the extracted block, because the schematic lacks the plates and buses (22 fF there against about 104 fF extracted). The check runs where sizing.json holds an extracted admittance, and again in the final match round (``make rematch``) and in ``make match-check``.
6. The release clock is the least nominal frequency whose slow end (30 % under) releases seven codes within 2.5 us and keeps the dither (IL x 7 / f_slow + 7 x C x 1.95 V) / 100 pF within the 60 mV that the window assumes, and its fast end must draw at most 2.5 uA at 1.95 V.

The switch depends on the match, and the final match round on the switch. The first run, on the match sized for the 2 um switch, chose 1.05 um. The run on the final-round match of that layout chose 1.04 um, and the run after the final round of the 1.04 um layout chose 1.04 um again, which is committed with its layout and its final match (2.536 pF and 58.57 nH, detuning 0.0388). The estimate was 1.568 um at ss_85, at the tap after stage 3. The off capacitance is 3.24 fF against 104.4 fF of rectifier input. The release clock is 4 MHz (2.8 to 5.2 MHz), releasing in 2.5 us with a dither of 57.8 mV, and draws 2.434 uA at its fast end. The plan's 250 fF of switched capacitance would draw 2.535 uA there, over its own 2.5 uA budget, so the spec file gives the clock 240 fF, and a tool test shows the error for 250 fF. The figures of every corner at 1.04 um are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 16 18 18 18

   * - Corner
     - Estimate (um)
     - Delivered at 1.28 V (nA)
     - Clamped amplitude (V)
     - Gate to drain at 1.95 V (V)
   * - tt_27
     - 1.155
     - 15.2
     - 0.389
     - 1.575
   * - tt_m20
     - 1.009
     - 28.2
     - 0.373
     - 1.558
   * - tt_85
     - 1.355
     - 41.8
     - 0.419
     - 1.598
   * - ss_m20
     - 1.172
     - 31.1
     - 0.442
     - 1.571
   * - ss_27
     - 1.374
     - 26.2
     - 0.450
     - 1.591
   * - ss_85
     - 1.568
     - 95.1
     - 0.479
     - 1.618
   * - ff_m20
     - 0.840
     - 11.9
     - 0.317
     - 1.546
   * - ff_27
     - 0.989
     - -0.5
     - 0.340
     - 1.561
   * - ff_85
     - 1.158
     - -47.7
     - 0.371
     - 1.645

The width of the older rule, which kept only the gate-to-drain stress within 1.90 V, is the least the model allows, 0.42 um, with 1.88 V of stress at ss_85. tests/test_limiter.py shows that the clamp check refuses it, because the block then delivers 62 uA at ss_85.

10.2 Overstress bench
---------------------

The bench is a command (``python -m pumpsizer.overstress``, bench overstress of signoff/harvester.toml). It reads the extracted netlist, lists every MOS instance of the cell and every pair of distinct nets that one of them spans, and writes a deck of each run of architecture section 4.2 with the harness, the limiter, the detector, 100 pF and 1 uA on VL, the clock at its slow end drawing as at its fast end, and the controller starting from reset. The extracted block has 23 MOS devices (7 nfet_01v8, 8 nfet_01v8_lvt and 8 pfet_01v8_lvt), and every terminal of each is a net piece of its own with wire resistance, so the bench measures 23 x 6 = 138 pairs, the count made by hand from the netlist, and VL. Run 2 goes first, and a run stops when VL passes 2.2 V. A watch over every pair inside the deck cost four times the run, so the pairs are read from the saved nodes after it. The step is 1/40 of a carrier period where the carrier's error control asks for it and may grow to twice that, with no period edges (section 3). A run of 20 ns at 160 steps a period gave 1.971 V for the worst pair of run 2 at ss_m20, against 1.972 V in the rehearsal. tests/test_overstress.py checks the pair count of a small netlist against a hand count, the stimulus times, the greatest pair and least VL in both orders, the early stop, and that a code other than 0 at the carrier's return fails the run.

The rehearsal of CI at commit 0744f2b (section 3) gave the figures below. The least VL over the counted spans comes from the start of run 1, where VL begins at 1.2 V, and the column after it is the least VL from 1 us after the carrier returns to the end of the -15 dBm segment. The run times are ngspice's elapsed times, two runs at a time on two cores.

.. list-table::
   :header-rows: 1
   :widths: 10 10 18 12 14 10 16

   * - Corner
     - vmax_v (V)
     - Worst pair
     - vl_min_v (V)
     - Least VL after the return (V)
     - Code at the return
     - Run 1 + run 2 (s)
   * - tt_27
     - 1.904
     - X and Y of stage 4
     - 1.207
     - 1.521
     - 0
     - 171 + 20
   * - tt_m20
     - 1.920
     - X and Y of stage 4
     - 1.206
     - 1.726
     - 0
     - 171 + 20
   * - tt_85
     - 1.900
     - VL (its start in run 2)
     - 1.207
     - 1.244
     - 0
     - 183 + 21
   * - ss_m20
     - 1.972
     - X and Y of stage 4
     - 1.205
     - 1.728
     - 0
     - 193 + 20
   * - ss_27
     - 1.948
     - X and Y of stage 4
     - 1.206
     - 1.522
     - 0
     - 179 + 20
   * - ss_85
     - 1.910
     - X and Y of stage 4
     - 1.206
     - 1.271
     - 0
     - 175 + 22
   * - ff_m20
     - 1.900
     - VL (its start in run 2)
     - 1.207
     - 1.723
     - 0
     - 174 + 19
   * - ff_27
     - 1.900
     - VL (its start in run 2)
     - 1.207
     - 1.518
     - 0
     - 169 + 19
   * - ff_85
     - 1.900
     - VL (its start in run 2)
     - 1.207
     - 1.246
     - 0
     - 172 + 20

Regulation is met at every corner, and the code was 0 at every return (review case S4). VL stayed at or under 1.867 V in run 1. Overstress is missed at ss_m20 by 22 mV. The worst pair there is the top stage's pump nodes X and Y in the first 2.2 ns of run 2, where +5 dBm is switched on at VL = 1.90 V with the code at 0. The pins swing to 1.88 V differential before the carrier sense and the comparator's 5 ns delay allow an attack, which comes at 7.55 to 7.57 ns, so no switch width and no threshold mends it. X and Y of a stage also start apart: at the operating point each stage's cross-coupled pair rests latched, with X and Y one stage voltage (0.48 V at VL = 1.90 V) apart, and the first swings add to that offset until the pump capacitors take it up (a run of 30 ns at ss_m20 on the extracted block of commit 7388f81, run 2's deck with the pins and every stage node saved). The row stays in signoff/pending with its figure.

With the patched controller of the fault ctrl_direction, VL passed 2.2 V about 215 ns into run 2 at every corner, and the bench stopped there. signoff reports that the row fails without the fault too, so the entry cannot count a catch and stays pending.

10.3 Sign-off with the sized switch
-----------------------------------

The rehearsal of CI at commit 0744f2b (section 3) exited 0 with SIGNOFF OPEN, with the overstress row and the fault entry ctrl_direction open as above. The sensitivity rows were met at every corner: -19.00, -18.66, -19.28, -18.18, -18.57, -18.96, -19.03, -19.34 and -19.46 dBm at tt_27, tt_m20, tt_85, ss_m20, ss_27, ss_85, ff_m20, ff_27 and ff_85. The worst of the 30 fixed-seed samples was -18.76 dBm (sample 25). PCE lay from 18.99 % (ss_m20) to 25.41 % (ff_85), and bandwidth from 1.270 uA (ff_85) to 1.569 uA.

A draw of 30 mismatch samples with a new seed, ``signoff sim signoff/harvester.toml sensitivity --samples 30 --seed 20261225 --corner tt_27 -j 6`` at commit 401504d, gave a figure for every sample, from -19.16 to -18.77 dBm (worst sample 612250016), with the detector drawing 78.7 to 79.2 nA. One reported point read 1.229 uA against the 1 uA target, the mode switch of review finding T3.

11 Power-on, start-up and the switch fault
==========================================

11.1 Power-on bench
-------------------

The power-on bench is the overstress command with ``--poweron`` (bench poweron of signoff/harvester.toml). Every node starts at 0 V (``uic`` with no initial condition), +5 dBm is switched on at once, the power-on reset holds the controller at code 0 until VL reaches 1.0 V, and the bench measures the same 138 pairs and VL as the overstress bench, stopping when VL passes 2.2 V. It prints vmax_v, worst_pair and t_attack_us, the time at which code 7 is set. A run that shows no attack prints no figure, because its vmax_v would not be the worst. The plan gave the run 1 us, but VL rises at about 1.5 V/us there, not 5 V/us, and at ss_m20 a run of 1 us (commit 04ee97c) ended with VL at 1.50 V before any attack, with the pins already 1.996 V from ground. The run therefore lasts 2 us.

In the rehearsal of section 3, the attack came at 875 to 880 ns at 85 C, 1077 to 1092 ns at 27 C and 1231 to 1252 ns at -20 C, and at every corner VL then kept rising and passed 2.2 V, so the stretch row poweron is missed with vmax_v = 2.2 V on VL. The cause is the pins' common mode. The pins have no DC path but the 10 Mohm ESD paths, so their common mode follows the mean voltage of the pump nodes through the pump capacitors as VL rises. In a run of 3 us at ss_m20 (the poweron deck of commit 04ee97c with its stop at 3 us and the pins saved, run by ngspice alone) it reached 1.3 V at the attack, the pins swung from 0.45 to 2.19 V against ground, and the switch, whose gates swing from 0 V to v(vdrv) of about 1.6 V, was left with too little gate drive to clamp. The overstress runs start VL from an operating point with the pins at 0 V, so they never meet this. The finding is listed as miss:poweron-pin-common-mode. A fix needs a change to the block, for example a common-mode path for the pins or a switch from each pin to ground, and is not made here.

11.2 Start-up bench
-------------------

benches/startup.sp starts every node at 0 V with 100 pF and 1 uA on VL at -10 dBm, the controller from reset and the detector disabled until the carrier sense sees the carrier, and stops when VL passes 1.2 V. The step rule is that of the overstress bench. In the rehearsal of section 3, t_start_us was 7.295 at tt_27, 7.510 at tt_m20, 7.087 at tt_85, 8.152 at ss_m20, 7.848 at ss_27, 7.561 at ss_85, 7.023 at ff_m20, 6.857 at ff_27 and 6.718 at ff_85.

The time was compared once with a hand estimate (tests/cases/startup_estimate.sp, run on the extracted block of the layout at commit 04ee97c, whose netlist is unchanged since). With VL held at seven values from 0.05 to 1.2 V and the detector enabled, the block delivers 18.44 uA at 0.05 V falling to 17.33 uA at 1.2 V at -10 dBm and tt_27. The charge of 100 pF to 1.2 V against the 1 uA load then takes 7.07 us, 3.1 % under the bench's 7.295 us. The estimate leaves out the ring-up of the match and the first charge of the pump capacitors, so it should read a little under.

11.3 The fault limiter_upsized
------------------------------

tests/faults/limiter_upsized.patch draws the switch units ten times wider (10.4 um), and signoff rebuilds the netlist and layout of the copy (``make -o .venv/stamp netlist layout``, so the copy never rebuilds its Python environment). In the rehearsal of section 3 the sensitivity row failed at every corner, from -12.81 to -11.02 dBm (ss_m20), so the fault was caught. Its nine searches took 271 s on the two cores.
