# pumpsizer

pumpsizer sizes the RF energy-harvesting input of SKY130 sensor tags: a cross-coupled differential-drive (CCDD) rectifier, its finite-Q L-match and an RF shunt-switch limiter. A team writes a YAML specification, and the tool writes sizing.json, which the netlist and the Magic layout generators read. Its first block, harvester915, is a 915 MHz rectifier with a limiter switch across its differential input, specified in designs/harvester915/spec.yaml.

The main job is the sizing run below. It shows its progress point by point and writes designs/harvester915/sizing.json and the board match and limiter sizes that the benches include (benches/match.sp and benches/limiter_sizes.sp), with plots of its Von sweep, refinement, leakage and co-design rounds in build/size/. The refinement searches both channel lengths within the spec's ranges. At each pair of lengths it tried, it takes Vt,p, the width ratio, Von and N again at the nominal corner, and it reads the chain's leakage with RF off from an operating point at the leakage row's corner. Among the points within the spec's margin of the best worst-corner sensitivity (leakage.margin), it keeps the one of least leakage. On harvester915 the rectifier's part took 32 minutes on 8 cores beside a 4-core sign-off.

```
make size
```

The limiter's switch, clock and detector are sized next, then the pin protection. `make protect` runs overstress run 2 and the first 2 us of the power-on run at the slow cold corner on the extracted block, with a junction of each side of a ladder in place of the block's own, and takes the least side whose MOS pairs stay 20 mV under the overstress row and whose pins stay within the gate-to-drain budget of spec.yaml (1.87 V) against vss. It refuses a side that costs more than 0.3 dB of predicted sensitivity at the fast hot corner, and plots the tried sides in build/protect/protection.png. The layout is then drawn with the junctions, and the match is sized once more on the extracted block, which rewrites the match in both files and writes benches/predicted.sp, the sensitivity that the final round predicts, where the bandwidth search starts.

```
make limiter
make protect
make rematch
```

## 1 Status

The rectifier sizes and the board match in designs/harvester915/sizing.json are written by `pumpsizer size` and `pumpsizer rematch`. A chain point of the sizing run that gives no figure is printed with its corner and parameters and scored as infeasible, and the run stops only where a pass has no point with a figure. The limiter is sized (switch unit width, gate drive tap, release clock and detector) by `pumpsizer limiter`. The unit width is the least that holds the clamp strength at code 7 and keeps an on segment within the gate-to-drain budget of spec.yaml both with every segment on and with the smallest alone, where the pins swing widest as the release passes the low codes at +5 dBm. These runs hold VL steady and read sw0's gate at ss_m20 about 0.1 V under the peak of the overstress bench, so the budget is 1.87 V and not the plan's 1.90 V. The limiter controller (rtl/limiter_controller.v) has an Icarus testbench and runs in the benches through d_cosim on a Verilator build, with the release clock, power-on reset and gate drivers of benches/limiter.sp. Each gate driver pulls its gate to vdrv or to 0 V through about 1 kohm, and an open driver must leak far under 1 pA from vdrv, because vdrv is held only by the chain's own leakage with the carrier off. The detector is bench level in this release (benches/detector.sp). The bench sizes of the limiter are in benches/limiter_sizes.sp, which pumpsizer writes. The sensitivity, pce and bandwidth benches place the limiter idle, and the detector draws its own current from VL. The detector's threshold window still takes the plan's estimates of dither and overshoot. The overstress bench is a command (`python -m pumpsizer.overstress`) over every MOS terminal pair of the extracted block, and with `--poweron` it is the power-on bench. Beside runs 1 and 2 of the stimulus, runs 3 and 4 hold +5 dBm from VL = 1.75 V until the release reaches low codes, with a carrier gap and its return, at the release clock's nominal frequency, the comparator's offset at +10 mV at both decisions in run 3 and at -10 mV in run 4. The power-on run lasts 6 us, past the release that follows the first attack, with the offset at +10 mV at both decisions. At ss_m20 run 3 runs at a fixed step of 10 ps in place of the growing one, and the power-on run once more at that step, each with the release clock at its nominal frequency and at the fast end of its spread, because the step of 1/40 period read sw0's gate stress there 20 mV or more low. These runs take a vntol of 10 uV, past which the vss tap nodes of the extracted block jitter, and a run whose step still stalls is run again at 11 ps and then at 9 ps. A run at the growing step that stalls is run again at the fixed step of 1/40 period with the same vntol. Both also print the greatest voltage of either RF pin against vss (pin_vss_v) and of a switch gate against its drain or source (gate_source_v). These hold no row, and a pin over its budget of 1.90 V is only noted on stderr. benches/startup.sp times VL from 0 to 1.2 V at -10 dBm. A pd2nw junction of 0.45 um a side from each pin to vss, sized by `pumpsizer protect`, holds the pairs at a carrier's return and at power-on (doc/design_review.rst, section 10). The committed sizing predates the length search of `make size`. The sizing that the search chose leaks 7.7 nA at ff_85 but misses the overstress row, so it is not committed (doc/design_review.rst, section 11). CI took 65 min 8 s on 2 cores, 5 min 8 s over its limit of 60 minutes (doc/design_review.rst, section 8.5).

The sign-off extracts the block with wire resistance (parasitics "rc") and simulates on ngspice's default solver, because KLU moved the search's figures (doc/design_review.rst, section 8.1). The figures of the latest run, with the commit that made them, are in doc/design_review.rst, section 9. The sensitivity search reads IL from a geometric fit of its tail (benches/point.ngs). Every point after the first starts the pins at the common mode that cancels the first point's shift, and no point within a factor of 1.5 of the target is read at its first check. A point runs for at most 2560 periods, and one that no other rule takes is read at its last window where its four windows agree within 0.5 %, because the pin junctions make IL peak and sag slowly. The bracket is found at 40 steps a period and every point after it runs at 60, which moves the figure by 0.007 dB against 320 steps (section 8.3). Against steady-state references run outside CI (tests/cases/references.sh) the figure lies within 0.032 dB at tt_27, ss_m20 and sample 25. Every item that is not met or not built is listed in signoff/pending, which CI prints.

## 2 Tools

The project needs the tools in the table below. They come with the chip machine image, except the Python packages, which `make` installs into .venv at the versions pinned in constraints.txt. `make constraints` moves the pins to the newest versions that PyPI serves. A full sign-off and the unit tests must pass on the new pins before constraints.txt is committed.

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and every specification row over corners and mismatch |
| Magic 8.3 with the sky130A PDK under PDK_ROOT | layout generators, extraction |
| netgen, KLayout | LVS and DRC, called by `signoff` |
| the Python that PYTHON_EXE names, with the klayout module | the deep n-well check (checks/dnw_check.py) |
| ngspice 45 | benches |
| Python 3.11, pytest, pytest-xdist | the tool and its unit tests, run on every core |
| Icarus Verilog, Verilator | the controller's testbench, and its build for ngspice's d_cosim |
| numpy, scipy, scikit-rf, PyYAML, spicelib, matplotlib, tqdm | the sizing run: arrays, Latin hypercube points and the match search, the match networks, the spec reader, batch ngspice runs, plots, the progress bar |

Only a run of `signoff run signoff/harvester.toml` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is on the pending list.

## 3 Commands

The test command builds every netlist and layout from source, runs the unit tests and the deep n-well check, checks the committed match against the freshly extracted block, runs the whole sign-off, and then reads its bench logs for initial conditions that ngspice dropped.

```
make test
```

The targets below build single views.

| Target | Output |
|---|---|
| `make size` | designs/harvester915/sizing.json, benches/match.sp and benches/limiter_sizes.sp from spec.yaml, and build/size/*.png |
| `make rematch` | the match in sizing.json and benches/match.sp, sized again on the extracted block, and benches/predicted.sp |
| `make limiter` | the limiter in sizing.json and benches/limiter_sizes.sp |
| `make protect` | the pin junctions in sizing.json, sized on the extracted block, and build/protect/protection.png |
| `make match-check` | fails when the committed match is detuned from the extracted block by abs(dB) / G_tot of 0.2 or more |
| `pumpsizer time-batch designs/harvester915/spec.yaml` | wall time of 20 Von points as one batch deck and as one deck a point |
| `make netlist` | build/netlists/harvester.spice, the schematic from sizing.json |
| `make rtl` | build/rtl/limiter_controller.so, the controller for d_cosim |
| `make layout` | build/gds/harvester.gds and build/layout/*.mag |
| `make unit` | unit tests of the tool |
| `make dnw-check` | build/dnw_check/report.txt, a line for each nfet_01v8_lvt gate and each deep n-well tub of the GDS; fails on any gate outside an isolated p-well of its own stage |
| `make signoff` | `signoff run signoff/harvester.toml` |
| `make ic-check` | fails where a bench run of the last sign-off, or of its pump capacitor fault, lost an initial condition on a net that the netlist does not have |

## 4 Repository

| Path | Contents |
|---|---|
| src/pumpsizer/ | the tool |
| designs/harvester915/ | spec.yaml of the block and the sizing.json generated from it |
| layout/ | Magic Tcl generators |
| checks/ | the deep n-well check in KLayout Python, and the scan of the sign-off's logs for lost initial conditions |
| rtl/ | the limiter controller in Verilog |
| benches/ | ngspice decks and the shared harness |
| signoff/ | harvester.toml, the copy of the locked limits, the pending list |
| tests/ | unit tests, with tests/cases/ for inputs the project writes and tests/fixtures/ for files from elsewhere |
| doc/ | design review table, hand calculation of the match |

The locked files come from the project's shared lock and are copied with `rsync -rl --exclude pending ../shared/lock/ .`. They are never edited here.
