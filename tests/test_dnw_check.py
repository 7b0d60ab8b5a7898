# ============================================================================
# test_dnw_check.py            Deep n-well check on small layouts
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "checks/dnw_check.py"
LAYOUTS = ROOT / "tests/cases/dnw_layouts.py"


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set; the check needs the Python that has klayout")
    return python


def run(*args, env=None):
    return subprocess.run([klayout_python(), *map(str, args)], capture_output=True,
                          text=True, timeout=120, env=env)


def check(path, *args, env=None):
    return run(CHECK, path, *args, env=env)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dnw_cases")
    result = run(LAYOUTS, folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def device_lines(output):
    return [line for line in output.splitlines() if line.startswith("nfet_01v8_lvt")]


# ----------------------------------------------------------------------------
# Passing layouts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["stage_closed", "stage_turned"])
def test_closed_rings_pass_with_one_line_per_device(cases, name):
    result = check(cases / f"{name}.gds")
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines()[-1] == \
        "dnw_check: PASS, 2 nfet_01v8_lvt gates in 1 deep n-well tub"
    lines = device_lines(result.stdout)
    assert len(lines) == 2
    for line in lines:
        # drawn as 1.00 um of diffusion under 0.15 um of poly
        assert re.search(r" 1\.00 +0\.15 +1 closed +low +ok$", line), line


# ----------------------------------------------------------------------------
# Each rule broken
# ----------------------------------------------------------------------------

BROKEN = [
    ("ptap_gap", 2, "no closed p-tap ring around the gate"),
    ("ptap_uncontacted", 2, "p-tap ring has no contact"),
    ("nwell_gap", 2, "no closed n-well ring around the deep n-well"),
    ("ntap_missing", 2, "n-well ring has no contacted n-tap"),
    ("gate_outside", 3, "not in deep n-well"),
    ("shared_pwell", 4, "p-well shared by the taps of nets low1, low2"),
    ("substrate_ring", 1, "p-tap ring is not in the gate's p-well"),
]


@pytest.mark.parametrize("name,devices,reason", BROKEN, ids=[case[0] for case in BROKEN])
def test_broken_rule_fails(cases, name, devices, reason):
    result = check(cases / f"{name}.gds")
    assert result.returncode == 1, result.stdout
    assert result.stdout.splitlines()[-1].startswith("dnw_check: FAIL")
    lines = device_lines(result.stdout)
    assert len(lines) == devices
    assert any(reason in line and "FAIL" in line for line in lines), result.stdout


def test_gap_fails_only_the_device_it_opens(cases):
    lines = device_lines(check(cases / "ptap_gap.gds").stdout)
    assert "FAIL" in lines[0] and lines[1].endswith(" ok")


@pytest.mark.parametrize("name", ["nested_inner_first", "nested_outer_first"])
def test_gate_takes_the_nearest_ring_in_either_drawing_order(cases, name):
    result = check(cases / f"{name}.gds")
    lines = device_lines(result.stdout)
    assert len(lines) == 1
    assert re.search(r" closed +inner +FAIL p-well shared by the taps of nets inner, outer$",
                     lines[0]), lines[0]


def test_no_lvt_nfet_fails(cases):
    result = check(cases / "no_lvt.gds")
    assert result.returncode == 1
    assert device_lines(result.stdout) == []
    assert "holds no nfet_01v8_lvt gate" in result.stdout.splitlines()[-1]


# ----------------------------------------------------------------------------
# Inputs that can't be read
# ----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    result = check(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stdout


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 20)
    result = check(garbled)
    assert result.returncode == 2
    assert "unreadable" in result.stdout


def test_two_top_cells_need_a_name(cases, tmp_path):
    script = (
        "import sys, klayout.db as db\n"
        "layout = db.Layout(); layout.read(sys.argv[1])\n"
        "layout.create_cell('stray')\n"
        "layout.write(sys.argv[2])\n")
    both = tmp_path / "both.gds"
    assert run("-c", script, cases / "stage_closed.gds", both).returncode == 0
    assert check(both).returncode == 2
    assert "top cells" in check(both).stdout
    assert check(both, "--top", "dnw_case").returncode == 0
    assert check(both, "--top", "nocell").returncode == 2


def test_garbled_layer_table_fails(cases, tmp_path):
    table = tmp_path / "garbled.lyp"
    table.write_text("<layer-properties><properties><name>dnwell")
    result = check(cases / "stage_closed.gds", "--lyp", table)
    assert result.returncode == 2
    assert "can't read the layer table" in result.stdout


def test_layer_table_without_a_layer_fails(cases, tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    text = kit.read_text()
    table = tmp_path / "short.lyp"
    table.write_text(text.replace("<name>lvtn.drawing", "<name>lvtn.other"))
    result = check(cases / "stage_closed.gds", "--lyp", table)
    assert result.returncode == 2
    assert "has no lvtn.drawing" in result.stdout


def test_unset_pdk_root_fails(cases):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = check(cases / "stage_closed.gds", env=env)
    assert result.returncode == 2
    assert "PDK_ROOT is not set" in result.stdout
