# ============================================================================
# test_detector_bench.py       Detector bench at every corner
# ============================================================================

import json
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from pumpsizer import corners
from pumpsizer.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "designs/harvester915/spec.yaml"
SIZING = ROOT / "designs/harvester915/sizing.json"
DECK = "threshold.sp"
SCRIPTS = ["threshold.sp", "detector.sp", "limiter_sizes.sp"]

TIME_LIMIT_S = 120
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.MULTILINE)

# Each decision point must lie this close to the hand value from the ratio
# and VBE (design review L3), at both ramps (R3)
DECISION_V = 0.010

# From the enable to over, with VL over the threshold (design review L2)
ENABLE_MOST_NS = 10

# Detector current against (VL - VBE) / Rb + VL / Rdiv (design review R7)
CURRENT_AGREEMENT = 0.05


def bench_copy(folder):
    (folder / "benches").mkdir(parents=True, exist_ok=True)
    for script in SCRIPTS:
        shutil.copy(ROOT / "benches" / script, folder / "benches")
    return folder


def run(folder, corner, root):
    """The bench with the models, temperature and vdd of one corner after its
    title line, as signoff places them."""
    folder.mkdir(parents=True, exist_ok=True)
    spec = load_spec(SPEC)
    lines = (root / "benches" / DECK).read_text().splitlines()
    text = "\n".join([lines[0], corners.model_header(spec.kit, corner)] + lines[1:]) + "\n"
    (folder / "run.sp").write_text(text.replace("$ROOT", str(root)))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=TIME_LIMIT_S,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    errors = [line for line in output.splitlines() if "error" in line.lower()]
    return result.returncode, {name: float(value) for name, value in FIGURE.findall(output)}, \
        errors, output


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    folder = tmp_path_factory.mktemp("detector_bench")
    root = bench_copy(folder / "root")
    corner_set = corners.pick(corners.read_corners(load_spec(SPEC).limits),
                              list(load_spec(SPEC).corners))
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        futures = {corner.name: pool.submit(run, folder / corner.name, corner, root)
                   for corner in corner_set}
        return {name: future.result() for name, future in futures.items()}


@pytest.fixture(scope="module")
def record():
    return json.loads(SIZING.read_text())["limiter"]["detector"]


CORNERS = list(load_spec(SPEC).corners)


def figures_of(benches, corner):
    code, figures, errors, output = benches[corner]
    assert code == 0 and not errors, output[-2000:]
    return figures


# ----------------------------------------------------------------------------
# Decision points on the ramps
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_decision_points_against_hand_values(benches, record, corner):
    figures = figures_of(benches, corner)
    hand = record["corners"][corner]
    for ramp in ("slow", "fast"):
        assert abs(figures[f"rising_{ramp}_v"] - hand["rising_v"]) <= DECISION_V
        assert abs(figures[f"falling_{ramp}_v"] - hand["falling_v"]) <= DECISION_V

    # the rising decision comes after the crossing, so later on a faster ramp
    assert figures["rising_fast_v"] > figures["rising_slow_v"]
    assert figures["falling_fast_v"] < figures["falling_slow_v"]


# ----------------------------------------------------------------------------
# Enable after a gap
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_enable_under_the_threshold_gives_no_over(benches, corner):
    figures = figures_of(benches, corner)
    assert figures["over_before_under"] == 0
    assert figures["over_after_under"] == 0


@pytest.mark.parametrize("corner", CORNERS)
def test_enable_over_the_threshold_gives_over_at_once(benches, corner):
    figures = figures_of(benches, corner)
    assert figures["over_before_above"] == 1
    assert figures["over_after_above"] == 1
    assert 0 < figures["enable_to_over_ns"] <= ENABLE_MOST_NS


@pytest.mark.parametrize("corner", CORNERS)
def test_disabled_detector_draws_nothing(benches, corner):
    figures = figures_of(benches, corner)
    assert abs(figures["detector_gap_na_under"]) < 1e-3
    assert abs(figures["detector_gap_na_above"]) < 1e-3


@pytest.mark.parametrize("corner", CORNERS)
def test_carrier_sense_at_its_threshold(benches, corner):
    figures = figures_of(benches, corner)
    assert figures["sense_on_160mv"] == 1
    assert figures["sense_on_140mv"] == 0


# ----------------------------------------------------------------------------
# Current
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_current_within_the_budget_and_against_hand_value(benches, record, corner):
    figures = figures_of(benches, corner)
    spec = load_spec(SPEC)
    vl = spec.output.vl_v
    resistances = record["corners"][corner]
    hand_na = 1e9 * ((vl - figures["vbe_v"]) / resistances["bias_ohm"]
                     + vl / resistances["divider_ohm"])
    assert figures["detector_na"] == pytest.approx(hand_na, rel=CURRENT_AGREEMENT)
    assert figures["detector_na"] <= 1e9 * spec.output.detector_budget_a


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sizes", [None, ".param det_w = \n.param det_l_top = 4x\n"])
def test_missing_or_garbled_sizes_fail(tmp_path, sizes):
    root = bench_copy(tmp_path / "root")
    target = root / "benches" / "limiter_sizes.sp"
    if sizes is None:
        target.unlink()
    else:
        target.write_text(sizes)
    nominal = corners.pick(corners.read_corners(load_spec(SPEC).limits), ["tt_27"])[0]
    code, figures, errors, output = run(tmp_path / "run", nominal, root)
    assert code != 0 or errors
    assert "rising_slow_v" not in figures
