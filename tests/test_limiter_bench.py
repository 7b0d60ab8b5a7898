# ============================================================================
# test_limiter_bench.py        Release clock, reset and drivers of the limiter
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/limiter_clock.sp"
CONTROLLER = ROOT / "build/rtl/limiter_controller.so"

TIME_LIMIT_S = 60
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.MULTILINE)

# The clock's switched capacitance, as pumpsizer wrote it for the benches
SIZES = ROOT / "benches/limiter_sizes.sp"
C_CLOCK_F = float(re.search(r"^\.param\s+c_clock\s*=\s*(\S+)", SIZES.read_text(),
                            re.MULTILINE).group(1))
VL_V = 1.2
VDRV_V = 0.7
OVER_FALLS_S = 200.1e-9
OVER_RISES_S = 100.1e-9

# Attack budget from the comparator's decision to the switch gates
ATTACK_MOST_S = 10e-9


def simulate(tmp_path, text):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (tmp_path / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=TIME_LIMIT_S,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    output = result.stdout + result.stderr
    errors = [line for line in output.splitlines() if "error" in line.lower()]
    return result.returncode, errors, output, {name: float(value)
                                               for name, value in FIGURE.findall(output)}


def run(tmp_path, **parameters):
    assert CONTROLLER.is_file(), f"{CONTROLLER} is missing; run make rtl"
    text = DECK.read_text().replace("$ROOT", str(ROOT))
    settings = [f"alterparam {name} = {value}" for name, value in parameters.items()]
    text = text.replace("* settings\n", "\n".join(settings + ["reset", ""]))
    code, errors, output, figures = simulate(tmp_path, text)
    assert code == 0, output[-2000:]
    assert not errors, output[-2000:]
    return figures


@pytest.mark.parametrize("frequency", [2.8e6, 4e6, 5.2e6])
def test_release_in_seven_edges_of_the_clock(tmp_path, frequency):
    figures = run(tmp_path, f_release=f"{frequency:g}")

    # one code down at each edge, each bit on its own segment
    trace = [round(figures[f"code_after_edge_{edge}"]) for edge in range(1, 8)]
    assert trace == [6, 5, 4, 3, 2, 1, 0]

    # seven edges, six periods apart, and code 0 at the seventh
    assert figures["t_edge7"] - figures["t_edge1"] == pytest.approx(6 / frequency, rel=0.005)
    assert 0 <= figures["t_released"] - figures["t_edge7"] < 5e-9
    assert figures["t_released"] - OVER_FALLS_S <= 7 / frequency + 5e-9
    assert figures["t_released"] - OVER_FALLS_S > 6 / frequency
    assert figures["clock_after"] < 0.5

    assert figures["t_attack"] - OVER_RISES_S < ATTACK_MOST_S


@pytest.mark.parametrize("frequency, drawn", [(4e6, 4e6), (2.8e6, 5.2e6)])
def test_clock_current_against_c_v_f(tmp_path, frequency, drawn):
    figures = run(tmp_path, f_release=f"{frequency:g}", f_drawn=f"{drawn:g}")

    # the VL source delivers C V f while the clock runs, and nothing at code 0.
    # C V f is the expression of the bench itself, so this holds the deck's
    # current to its own formula and not to a second calculation.
    assert -figures["i_running"] == pytest.approx(C_CLOCK_F * VL_V * drawn, rel=0.01)
    assert abs(figures["i_idle"]) < 1e-12


def test_gates_follow_vdrv(tmp_path):
    figures = run(tmp_path)
    assert figures["gate_high"] == pytest.approx(VDRV_V, abs=1e-3)
    assert abs(figures["gate_low"]) < 1e-3


def test_power_on_reset_holds_code_zero_until_one_volt(tmp_path):
    # VL ramps to 1.2 V over 2 us and crosses 1.0 V at 1.667 us, while over
    # is asserted from 100 ns to 3 us. The code must stay 0 until then.
    figures = run(tmp_path, vl_rise="2u", over_end="3u")
    crossing = 1.0 / VL_V * 2e-6
    assert figures["t_attack"] == pytest.approx(crossing, abs=20e-9)


# ngspice prints that d_cosim failed to load the library and runs on with
# the controller inert, so the bench still prints its figures. Listed as
# miss:controller-library until the benches fail on it.
@pytest.mark.xfail(strict=True, reason="miss:controller-library, ngspice runs on with the "
                                       "controller inert")
def test_controller_of_a_missing_library_fails(tmp_path):
    text = DECK.read_text().replace("$ROOT", str(ROOT))
    assert str(CONTROLLER) in text
    text = text.replace(str(CONTROLLER), str(tmp_path / "absent.so"))
    code, errors, output, figures = simulate(tmp_path, text)
    assert code != 0 or errors, output[-2000:]
    assert not figures, figures
