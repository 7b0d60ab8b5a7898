# ============================================================================
# test_controller.py           Limiter release controller on Icarus
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
RTL    = ROOT / "rtl" / "limiter_controller.v"
BENCH  = ROOT / "benches" / "limiter_controller_tb.v"
FAULT  = ROOT / "tests" / "faults" / "ctrl_direction.patch"
SOURCE = "rtl/limiter_controller.v"
TB     = "benches/limiter_controller_tb.v"

TIME_LIMIT_S = 20

CASES = [
    "reset clears code",
    "attack without clock",
    "over held through clock",
    "release in seven edges",
    "hold at zero",
    "over during release",
    "stopped clock",
    "reset over attack",
    "reset falls with over high",
]
ALL_PASSED = "limiter_controller_tb: all cases passed"


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def run(command, folder):
    return subprocess.run(command, cwd=folder, capture_output=True, text=True,
                          timeout=TIME_LIMIT_S)


def copy_sources(folder):
    for path, name in ((RTL, SOURCE), (BENCH, TB)):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(path, folder / name)
    return folder


def run_bench(folder):
    built = run([tool("iverilog"), "-g2005", "-o", "limiter_controller_tb.vvp",
                 SOURCE, TB], folder)
    assert built.returncode == 0, built.stdout + built.stderr
    return run([tool("vvp"), "-n", "limiter_controller_tb.vvp"], folder)


# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------

def test_testbench_passes(tmp_path):
    result = run_bench(copy_sources(tmp_path))
    lines = result.stdout.splitlines()

    assert result.returncode == 0, result.stdout + result.stderr
    assert not [line for line in lines if line.startswith("FAIL:")]
    for name in CASES:
        assert f"PASS: {name}" in lines, name
    assert ALL_PASSED in lines


def test_ctrl_direction_fault_is_caught(tmp_path):
    folder = copy_sources(tmp_path)
    applied = run([tool("git"), "apply", str(FAULT)], folder)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    # A copy left unchanged would pass the testbench and hide a stale patch
    assert (folder / SOURCE).read_text() != RTL.read_text()

    result = run_bench(folder)
    failed = re.findall(r"^FAIL: ([^:]+):", result.stdout, re.MULTILINE)

    assert result.returncode != 0, result.stdout
    assert set(failed) <= set(CASES), failed
    assert failed, result.stdout
    assert ALL_PASSED not in result.stdout


# ----------------------------------------------------------------------------
# Lint
# ----------------------------------------------------------------------------

def test_verilator_lint(tmp_path):
    result = run([tool("verilator"), "--lint-only", "-Wall", str(RTL)], tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
