# ============================================================================
# benchrun.py                  Bench decks run on stand-in blocks
# ============================================================================

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from pumpsizer import match
from pumpsizer.spec import load_spec

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC  = ROOT / "designs" / "harvester915" / "spec.yaml"

RESOLUTION_DB = 0.05
TIME_LIMIT_S  = 50

# Settled points of the stand-ins read their laws to about 0.03 %, near
# 0.001 dB of Pav on a square law, so a reported Pav may sit this far under
# the exact root and no further.
MEASUREMENT_DB = 0.003

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
SCALE  = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# The stand-ins were placed against the board match of the hand sizing, while
# the harness's match follows every re-match of the block. The tests therefore
# run a copy of the bench whose match is the one they were placed on.
PLACED_MATCH    = {"l_h": 51.3e-9, "c_f": 2.65e-12}
PLACED_TOPOLOGY = "shunt_c_series_l"


# ----------------------------------------------------------------------------
# Copies of the bench
# ----------------------------------------------------------------------------

def write_match(root, values=PLACED_MATCH, topology=PLACED_TOPOLOGY):
    params = match.MatchParams.from_spec(load_spec(SPEC))
    board = match.figures(topology, values, complex(50), params)
    (root / "benches" / "match.sp").write_text(match.include_text(board, params))


# Bench parts that need the kit's models are replaced by stand-ins
STAND_INS = {"detector.sp": CASES / "detector_standin.sp"}


# The stand-ins' tests place their answers against a search that starts at
# -20 dBm, so their copies predict that sensitivity
STAND_IN_PREDICTION_DBM = -20


def write_prediction(root, pav_dbm=STAND_IN_PREDICTION_DBM):
    (root / "benches" / "predicted.sp").write_text(
        f".param pav_predicted = {pav_dbm}\n.csparam pav_predicted = {{pav_predicted}}\n")


def bench_copy(folder, scripts, values=PLACED_MATCH, topology=PLACED_TOPOLOGY):
    # each pytest-xdist worker imports the test modules, so each copies the
    # benches into a folder of its own
    worker = os.environ.get("PYTEST_XDIST_WORKER")
    if worker:
        folder = folder.with_name(f"{folder.name}_{worker}")
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "benches").mkdir(parents=True)
    for script in scripts:
        shutil.copy(STAND_INS.get(script, ROOT / "benches" / script), folder / "benches" / script)
    write_match(folder, values, topology)
    write_prediction(folder)

    # the controller's Verilator build, which make builds ahead of the tests
    (folder / "build").mkdir()
    (folder / "build" / "rtl").symlink_to(ROOT / "build" / "rtl", target_is_directory=True)
    return folder


# ----------------------------------------------------------------------------
# Parameters of the harness and the stand-ins
# ----------------------------------------------------------------------------

def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?",
                         text.strip().lower())
    assert found, f"not a plain SPICE number: {text}"
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def parameter(path, name):
    found = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", path.read_text(), re.MULTILINE)
    assert found, f"{path} has no .param {name}"
    return spice_number(found.group(1))


def with_parameters(template, destination, **values):
    text = template.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"^\.param\s+{name}\s*=\s*\S+", f".param {name} = {value}",
                              text, flags=re.MULTILINE)
        assert count == 1, f"{template.name} has no single .param {name}"
    destination.write_text(text)
    return destination


def harness(root):
    return root / "benches" / "harness.sp"


def budget_a(root):
    return parameter(root / "benches" / "detector.sp", "i_detector_budget")


# ----------------------------------------------------------------------------
# Running a deck on a stand-in block
# ----------------------------------------------------------------------------

def deck_with(stand_in, deck, root, control=None):
    """The bench deck with a stand-in block after its title line, as sign-off
    places the models and cells. With control, the .control section of the
    deck is replaced, which keeps the circuit exactly that of the bench."""
    lines = (root / "benches" / deck).read_text().splitlines()
    header = [".param vdd = 1.2", f".include {stand_in}"]
    body = lines[1:]
    if control is not None:
        start = next(index for index, line in enumerate(body)
                     if line.strip().lower() == ".control")
        body = body[:start] + control
    # signoff writes the project's root in place of $ROOT before ngspice reads
    # the deck, and so does this copy.
    text = "\n".join([lines[0]] + header + body) + "\n"
    return text.replace("$ROOT", str(root))


def run_text(folder, text, root=ROOT):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    deck = folder / "run.sp"
    deck.write_text(text)
    environment = dict(os.environ, ROOT=str(root), SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=TIME_LIMIT_S)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)

    figures = {}
    for line in output.splitlines():
        found = FIGURE.match(line)
        if found:
            figures.setdefault(found.group(1), []).append(float(found.group(2)))
    errors = [line for line in output.splitlines() if "error" in line.lower()]
    return result.returncode, figures, errors, output


def run(folder, stand_in, deck, root, control=None):
    return run_text(folder, deck_with(stand_in, deck, root, control), root)


def single(figures, name):
    values = figures.get(name, [])
    assert len(values) == 1, f"{name} printed {len(values)} times: {values}"
    return values[0]


# ----------------------------------------------------------------------------
# Known answer of the square-law stand-ins
# ----------------------------------------------------------------------------

def steps_per_period(root, which="fine"):
    """Steps a period of the search, coarse for the bracket or fine for the
    points after it, which give the answer."""
    script = (root / "benches" / "search.ngs").read_text()
    found = re.search(rf"^let {which}_steps\s*=\s*(\d+)\s*$", script, re.MULTILINE)
    assert found, f"the search sets no whole number of {which} steps a period"
    return int(found.group(1))


def gain(folder, stand_in, deck, root, analysis="tran", probe="v(rfp) - v(rfn)", which="fine"):
    """Mean square of probe, the differential pin voltage unless named, per
    watt of available power at the harness carrier. The transient runs with
    the step of the search's final points unless which names the coarse one,
    so it gives the answer of the circuit that the search simulates. The
    trapezoidal rule at that step raises the pin amplitude of a high-Q match
    by a fraction of a per cent, which the AC analysis does not."""
    folder.mkdir(parents=True, exist_ok=True)
    frequency = parameter(harness(root), "f_carrier")
    period = 1 / frequency
    if analysis == "ac":
        control = [
            ".control",
            f"ac lin 1 {frequency:.9g} {frequency:.9g}",
            f"let mean = mag({probe})^2/2",
            'echo "square_mean = $&mean"',
            ".endc",
            ".end",
        ]
    else:
        step = period / steps_per_period(root, which)
        control = [
            ".control",
            f"tran {step:.9g} {600 * period:.9g} 0 {step:.9g}",
            f"let square = ({probe})^2",
            f"meas tran mean avg square from={300 * period:.9g} to={600 * period:.9g}",
            'echo "square_mean = $&mean"',
            ".endc",
            ".end",
        ]
    code, figures, errors, output = run(folder, stand_in, deck, root, control)
    assert code == 0 and not errors, output[-2000:]
    square_mean = single(figures, "square_mean")
    pav_dbm = parameter(harness(root), "pav_dbm")
    return square_mean / (1e-3 * 10 ** (pav_dbm / 10))


def expected_pav_dbm(folder, stand_in, target_a, deck, root, analysis="tran", **taken):
    """Pav at which the load current reaches the target while the harness
    draws the detector budget. The mean of k*(v^2 - c) over whole periods is
    k*(mean v^2 - c), and mean v^2 is proportional to Pav in the linear
    harness. taken holds the probe and the step of gain()."""
    square_gain = gain(folder, stand_in, deck, root, analysis, **taken)
    slope = parameter(stand_in, "law_k")
    offset = parameter(stand_in, "law_c")
    square_mean = (target_a + budget_a(root)) / slope + offset
    return 10 * math.log10(square_mean / square_gain / 1e-3)


def placed(template, folder, answer_dbm, target_a, deck, root):
    """A copy of a square-law stand-in whose law_k puts the answer at
    answer_dbm."""
    slope = parameter(template, "law_k")
    probe = expected_pav_dbm(folder / "probe", template, target_a, deck, root)
    slope *= 10 ** ((probe - answer_dbm) / 10)
    stand_in = with_parameters(template, folder / template.name, law_k=f"{slope:.6g}")
    expected = expected_pav_dbm(folder / "reference", stand_in, target_a, deck, root)
    assert abs(expected - answer_dbm) < 0.01
    return stand_in, expected
