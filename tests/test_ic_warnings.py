# ============================================================================
# test_ic_warnings.py          Lost initial conditions in run logs
# ============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("ic_warnings", ROOT / "checks/ic_warnings.py")
ic_warnings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ic_warnings)

CLEAN = "Circuit: sensitivity\npav_dbm = -19.2\n"
# as ngspice 45 printed it for a deck with .ic v(nosuch)=1
LOST = "Warning : IC on non-existent node - nosuch, ignored\n"


def write(folder, name, text):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_clean_logs_pass(tmp_path):
    write(tmp_path, "tt_27/run.log", CLEAN)
    write(tmp_path, "ss_m20/run.log", CLEAN)
    assert ic_warnings.scan(tmp_path) == (2, [])
    assert ic_warnings.main([str(tmp_path)]) == 0


def test_one_lost_condition_fails(tmp_path):
    write(tmp_path, "tt_27/run.log", CLEAN)
    lost = write(tmp_path, "ss_m20/run2.log", CLEAN + LOST)
    count, found = ic_warnings.scan(tmp_path)
    assert count == 2
    assert found == [(lost, LOST.strip())]
    assert ic_warnings.main([str(tmp_path)]) == 1


def test_nodeset_counts_too(tmp_path):
    write(tmp_path, "run.log", "Warning : NODESET on non-existent node - x1, ignored\n")
    assert ic_warnings.main([str(tmp_path)]) == 1


def test_other_logs_are_not_read(tmp_path):
    write(tmp_path, "run.log", CLEAN)
    write(tmp_path, "build.log", LOST)
    assert ic_warnings.main([str(tmp_path)]) == 0


def test_a_later_folder_fails_after_a_clean_one(tmp_path):
    write(tmp_path / "clean", "run.log", CLEAN)
    write(tmp_path / "fault", "run.log", LOST)
    assert ic_warnings.main([str(tmp_path / "clean"), str(tmp_path / "fault")]) == 1
    assert ic_warnings.main([str(tmp_path / "fault"), str(tmp_path / "clean")]) == 1


@pytest.mark.parametrize("setup", ["missing", "empty", "garbled"])
def test_unreadable_input_fails(tmp_path, setup):
    folder = tmp_path / "runs"
    if setup in ("empty", "garbled"):
        folder.mkdir()
    if setup == "garbled":
        (folder / "run.log").write_bytes(b"\xff\xfe\x00garbled")
    with pytest.raises(ic_warnings.ScanError):
        ic_warnings.scan(folder)
    assert ic_warnings.main([str(folder)]) == 2


def test_command_line_without_folders_fails():
    result = subprocess.run([sys.executable, str(ROOT / "checks/ic_warnings.py")],
                            capture_output=True, text=True)
    assert result.returncode == 2
