# pumpsizer

pumpsizer sizes the RF energy-harvesting input of SKY130 sensor tags: a cross-coupled differential-drive (CCDD) rectifier, its finite-Q L-match and an RF shunt-switch limiter. A team writes a YAML specification, and the tool writes sizing.json, which the netlist and the Magic layout generators read. Its first block, harvester915, is a 915 MHz rectifier with a limiter switch across its differential input, specified in designs/harvester915/spec.yaml.

The main job is the sizing run below. It took 15 minutes on 8 cores for harvester915, shows its progress point by point, and writes designs/harvester915/sizing.json with the plots of its Von sweep and refinement in build/size/.

```
make size
```

## 1 Status

The rectifier sizes in designs/harvester915/sizing.json are written by `pumpsizer size`, and the board match in benches/harness.sp was computed by hand on the extracted block (doc/match_hand.rst). The match, co-design and limiter sizing of the tool are not built yet, so the limiter switch keeps the starting sizes that the spec file gives. The limiter detector is not built yet either, and the harness draws its 100 nA budget from VL in its place.

The sign-off extracts the block with wire resistance (parasitics "rc"). In the run of 2026-12-23 at commit c8f26ae (doc/design_review.rst, section 5.5) the block passed DRC, LVS and extraction with an area of 8 831 um2, and met the rows sensitivity (worst -17.72 dBm, at ss_m20) and sensitivity_mc (worst -18.59 dBm, sample 12) on the extracted netlist. The sensitivity search reads IL from a geometric fit of its tail (doc/design_review.rst, section 4). Its figures are pessimistic against the block's steady state, because the common mode of the die pins relaxes through the harness's ESD paths over tens of microseconds, which no point of the search lasts. Every item that is not met or not built is listed in signoff/pending, which CI prints.

## 2 Tools

The project needs the tools in the table below. They come with the chip machine image, except the Python packages, which `make` installs into .venv.

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and every specification row over corners and mismatch |
| Magic 8.3 with the sky130A PDK under PDK_ROOT | layout generators, extraction |
| netgen, KLayout | LVS and DRC, called by `signoff` |
| ngspice 45 | benches |
| Python 3.11, pytest | the tool and its unit tests |
| numpy, scipy, PyYAML, spicelib, matplotlib, tqdm | the sizing run: arrays, Latin hypercube points, the spec reader, batch ngspice runs, plots, the progress bar |

Only a run of `signoff run signoff/harvester.toml` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is on the pending list.

## 3 Commands

The test command builds every netlist and layout from source, runs the unit tests and then the whole sign-off.

```
make test
```

The targets below build single views.

| Target | Output |
|---|---|
| `make size` | designs/harvester915/sizing.json from spec.yaml, and build/size/*.png |
| `pumpsizer time-batch designs/harvester915/spec.yaml` | wall time of 20 Von points as one batch deck and as one deck a point |
| `make netlist` | build/netlists/harvester.spice, the schematic from sizing.json |
| `make layout` | build/gds/harvester.gds and build/layout/*.mag |
| `make unit` | unit tests of the tool |
| `make signoff` | `signoff run signoff/harvester.toml` |

## 4 Repository

| Path | Contents |
|---|---|
| src/pumpsizer/ | the tool |
| designs/harvester915/ | spec.yaml of the block and the sizing.json generated from it |
| layout/ | Magic Tcl generators |
| benches/ | ngspice decks and the shared harness |
| signoff/ | harvester.toml, the copy of the locked limits, the pending list |
| tests/ | unit tests, with tests/cases/ for inputs the project writes and tests/fixtures/ for files from elsewhere |
| doc/ | design review table, hand calculation of the match |

The locked files come from the project's shared lock and are copied with `rsync -rl --exclude pending ../shared/lock/ .`. They are never edited here.
