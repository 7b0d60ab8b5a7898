# ============================================================================
# test_sensitivity_bench.py    Search and settling logic of the sensitivity deck
# ============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sensitivity.sp"
CASES = ROOT / "tests" / "cases"

TARGET_A = 1e-6
RESOLUTION_DB = 0.05
TIME_LIMIT_S = 50

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


# ----------------------------------------------------------------------------
# Running the deck on a stand-in block
# ----------------------------------------------------------------------------

def _deck_with(stand_in, control=None):
    """The bench deck with a stand-in block after its title line, as sign-off
    places the models and cells. With control, the .control section of the
    deck is replaced, which keeps the circuit exactly that of the bench."""
    lines = DECK.read_text().splitlines()
    header = [".param vdd = 1.2", f".include {stand_in}"]
    body = lines[1:]
    if control is not None:
        start = next(index for index, line in enumerate(body)
                     if line.strip().lower() == ".control")
        body = body[:start] + control
    return "\n".join([lines[0]] + header + body) + "\n"


def _run(tmp_path, stand_in, control=None):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    deck = tmp_path / "run.sp"
    deck.write_text(_deck_with(stand_in, control))
    environment = dict(os.environ, ROOT=str(ROOT), SPICE_USERINIT_DIR=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=TIME_LIMIT_S)
    output = result.stdout + result.stderr
    (tmp_path / "run.log").write_text(output)

    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    errors = [line for line in output.splitlines() if "error" in line.lower()]
    return result.returncode, figures, errors, output


def _single(figures, name):
    values = figures.get(name, [])
    assert len(values) == 1, f"{name} printed {len(values)} times: {values}"
    return values[0]


# ----------------------------------------------------------------------------
# Known answer of the square-law stand-in
# ----------------------------------------------------------------------------

def _stand_in_parameter(path, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", path.read_text(), re.MULTILINE)
    assert match, f"{path.name} has no .param {name}"
    return float(match.group(1).replace("u", "e-6"))


def _expected_pav_dbm(tmp_path, stand_in):
    """Pav for IL = 1 uA from an AC analysis of the same circuit. The mean of
    k*(v^2 - c) over whole periods is k*(A^2/2 - c), and A^2 is proportional
    to Pav in the linear harness."""
    control = [
        ".control",
        "ac lin 1 915meg 915meg",
        "let amplitude = mag(v(rfp) - v(rfn))",
        'echo "amplitude = $&amplitude"',
        ".endc",
        ".end",
    ]
    code, figures, errors, output = _run(tmp_path, stand_in, control)
    assert code == 0 and not errors, output[-2000:]
    amplitude = _single(figures, "amplitude")

    harness = (ROOT / "benches" / "harness.sp").read_text()
    pav_dbm = float(re.search(r"^\.param\s+pav_dbm\s*=\s*(\S+)", harness, re.MULTILINE).group(1))
    gain = amplitude**2 / (1e-3 * 10 ** (pav_dbm / 10))

    slope = _stand_in_parameter(stand_in, "law_k")
    offset = _stand_in_parameter(stand_in, "law_c")
    amplitude_squared = 2 * (TARGET_A / slope + offset)
    return 10 * math.log10(amplitude_squared / gain / 1e-3)


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

def test_search_lands_on_known_answer(tmp_path):
    stand_in = CASES / "standin_law.sp"
    linear = tmp_path / "ac"
    linear.mkdir()
    expected = _expected_pav_dbm(linear, stand_in)

    code, figures, errors, output = _run(tmp_path, stand_in)
    assert code == 0 and not errors, output[-2000:]
    assert _single(figures, "settled") == 1
    assert _single(figures, "bracketed") == 1
    assert _single(figures, "converged") == 1
    assert _single(figures, "points") <= 14
    assert abs(_single(figures, "pav_dbm") - expected) <= RESOLUTION_DB, \
        f"search gave {figures['pav_dbm']}, expected {expected:.3f} dBm"
    assert abs(_single(figures, "il_ua") - 1.0) <= 0.05


def test_target_never_reached_prints_range_end(tmp_path):
    code, figures, errors, output = _run(tmp_path, CASES / "standin_weak.sp")
    assert code == 0 and not errors, output[-2000:]
    assert _single(figures, "settled") == 1
    assert _single(figures, "bracketed") == 0
    assert _single(figures, "pav_dbm") == 5
    assert _single(figures, "il_ua") < 1.0
    assert "stays under the target" in output


def test_current_without_power_fails_the_row(tmp_path):
    code, figures, errors, output = _run(tmp_path, CASES / "standin_strong.sp")
    assert code == 0 and not errors, output[-2000:]
    assert _single(figures, "bracketed") == 0
    assert _single(figures, "pav_dbm") > -16
    assert "over the target already at -35" in output


def test_unsettled_current_is_flagged(tmp_path):
    code, figures, errors, output = _run(tmp_path, CASES / "standin_drift.sp")
    assert _single(figures, "settled") == 0
    assert "pav_dbm" not in figures
    assert "il_ua" not in figures
    assert re.search(r"not settled at -20 dBm after \d+ periods", output)


def test_missing_stand_in_fails(tmp_path):
    code, figures, errors, output = _run(tmp_path, CASES / "standin_absent.sp")
    assert "pav_dbm" not in figures
    assert code != 0 or errors


def test_garbled_stand_in_fails(tmp_path):
    code, figures, errors, output = _run(tmp_path, CASES / "standin_garbled.sp")
    assert "pav_dbm" not in figures
    assert code != 0 or errors


@pytest.mark.parametrize("slope, drifting", [("0.23u", [-20]), ("0.06u", [-20, -12])])
def test_drifting_point_far_below_only_brackets(tmp_path, slope, drifting):
    text = (CASES / "standin_creep.sp").read_text()
    stand_in = tmp_path / "standin_creep.sp"
    stand_in.write_text(re.sub(r"^\.param law_k = \S+", f".param law_k = {slope}", text,
                               flags=re.MULTILINE))
    linear = tmp_path / "ac"
    linear.mkdir()
    expected = _expected_pav_dbm(linear, stand_in)

    code, figures, errors, output = _run(tmp_path, stand_in)
    assert code == 0 and not errors, output[-2000:]
    for pav_dbm in drifting:
        assert re.search(rf"still drifting at {pav_dbm} dBm after \d+ periods, side only", output)
    assert _single(figures, "drifting") == len(drifting)
    assert _single(figures, "settled") == 1
    assert _single(figures, "bracketed") == 1
    assert _single(figures, "converged") == 1
    assert abs(_single(figures, "pav_dbm") - expected) <= RESOLUTION_DB, \
        f"search gave {figures['pav_dbm']}, expected {expected:.3f} dBm"
    assert abs(_single(figures, "il_ua") - 1.0) <= 0.05


def test_falling_point_under_target_only_brackets(tmp_path):
    # The slope is set from the harness gain so that the answer lies near
    # -14 dBm, where the -20 dBm end of the bracket is under the surge level.
    template = CASES / "standin_decay.sp"
    probe = tmp_path / "probe"
    probe.mkdir()
    slope = _stand_in_parameter(template, "law_k")
    slope *= 10 ** ((_expected_pav_dbm(probe, template) + 14) / 10)
    stand_in = tmp_path / "standin_decay.sp"
    stand_in.write_text(re.sub(r"^\.param law_k = \S+", f".param law_k = {slope:.6g}",
                               template.read_text(), flags=re.MULTILINE))
    linear = tmp_path / "ac"
    linear.mkdir()
    expected = _expected_pav_dbm(linear, stand_in)
    assert abs(expected + 14) < 0.01

    code, figures, errors, output = _run(tmp_path, stand_in)
    assert code == 0 and not errors, output[-2000:]
    assert re.search(r"still drifting at -20 dBm after \d+ periods, side only", output)
    assert _single(figures, "drifting") == 1
    assert _single(figures, "converged") == 1
    assert abs(_single(figures, "pav_dbm") - expected) <= RESOLUTION_DB, \
        f"search gave {figures['pav_dbm']}, expected {expected:.3f} dBm"


def test_current_wandering_near_target_is_flagged(tmp_path):
    code, figures, errors, output = _run(tmp_path, CASES / "standin_wander.sp")
    assert _single(figures, "settled") == 0
    assert "pav_dbm" not in figures
    assert re.search(r"not settled at -20 dBm after \d+ periods", output)


def test_rising_point_far_over_target_fails_the_row(tmp_path):
    code, figures, errors, output = _run(tmp_path, CASES / "standin_surge.sp")
    assert code == 0 and not errors, output[-2000:]
    assert re.search(r"still drifting at -35 dBm after \d+ periods, side only", output)
    assert "over the target already at -35" in output
    assert _single(figures, "bracketed") == 0
    assert _single(figures, "pav_dbm") == 5
