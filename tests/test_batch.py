# ============================================================================
# test_batch.py                Batch runs and corner headers
# ============================================================================

import dataclasses
import os
import re
from pathlib import Path

import pytest

from pumpsizer import batch, corners

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
LIMITS = ROOT / "signoff/harvester.limits.toml"


def diverge_sweep(drives):
    return batch.Sweep("diverge", (CASES / "batch_diverge.sp").read_text(),
                       "op\nlet level = v(a)\n", ["level"],
                       [{"drive": drive} for drive in drives], timeout_s=120)


@pytest.fixture(scope="module")
def tt_27():
    return corners.pick(corners.read_corners(LIMITS), ["tt_27"])


# ----------------------------------------------------------------------------
# Corner set and headers
# ----------------------------------------------------------------------------

def test_corners_of_the_limits_file_in_order():
    names = [corner.name for corner in corners.read_corners(LIMITS)]
    assert names[0] == "tt_27" and len(names) == 9


def test_unknown_corner_is_named():
    with pytest.raises(corners.CornerError, match="tt_99"):
        corners.pick(corners.read_corners(LIMITS), ["tt_27", "tt_99"])


@pytest.mark.parametrize("text, words", [
    (None, "does not exist"),
    ("[[corner]\nname = 1", "not valid TOML"),
    ("kind = 'analog'\n", "names no"),
    ("[[corner]]\nname = 'tt_27'\nprocess = 'tt'\n", "lacks or garbles"),
])
def test_bad_limits_file(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(corners.CornerError, match=words):
        corners.read_corners(path)


def test_header_holds_the_section_signoff_loads(tt_27):
    header = corners.model_header("sky130A", tt_27[0], seed=7)
    root = os.environ["PDK_ROOT"]
    assert f".include {root}/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice" in header
    assert f".include {root}/sky130A/libs.tech/combined/corners/tt.spice" in header
    assert ".temp 27" in header and ".option seed=7" in header
    assert "_ss" not in header and "/ff" not in header


def test_header_of_missing_section_or_kit():
    with pytest.raises(corners.CornerError, match="no section"):
        corners.model_header("sky130A", corners.Corner("xx_27", "xx", 27, 1.2))
    with pytest.raises(corners.CornerError, match="nokit"):
        corners.model_header("nokit", corners.Corner("tt_27", "tt", 27, 1.2))


# ----------------------------------------------------------------------------
# Reading a log
# ----------------------------------------------------------------------------

def test_log_gives_every_point():
    sweep = diverge_sweep([0.1, 0.2])
    log = f"{batch.MARK} 0 level 0.1\n{batch.MARK} 1 level 2.0e-1\n"
    assert batch.read_log(log, sweep, "tt_27") == [{"level": 0.1}, {"level": 0.2}]


@pytest.mark.parametrize("log, words", [
    (f"{batch.MARK} 0 level 0.1\n", "point 1 \\(drive=0.2\\) printed nothing"),
    (f"{batch.MARK} 0 level 0.1\n{batch.MARK} 1 level\n", "point 1 .* 'missing'"),
    (f"{batch.MARK} 0 level 0.1\n{batch.MARK} 1 level 0.2x\n", "point 1 .* '0.2x'"),
    (f"{batch.MARK} 0 level nan\n{batch.MARK} 1 level 0.2\n", "point 0 .* 'nan'"),
    ("", "point 0 \\(drive=0.1\\) printed nothing"),
])
def test_garbled_log_fails(log, words):
    with pytest.raises(batch.BatchError, match=f"tt_27, {words}"):
        batch.read_log(log, diverge_sweep([0.1, 0.2]), "tt_27")


@pytest.mark.parametrize("log, index, words", [
    (f"{batch.MARK} 1 level 0.2\n", 0, "point 0 \\(drive=0.1\\) printed nothing"),
    (f"{batch.MARK} 0 level 0.1\n{batch.MARK} 1 level 0.2x\n", 1, "point 1 .* '0.2x'"),
])
def test_failed_point_is_kept_where_failures_are_allowed(log, index, words):
    sweep = dataclasses.replace(diverge_sweep([0.1, 0.2]), allow_failed=True)
    results = batch.read_log(log, sweep, "tt_27")
    failed = results[index]
    assert isinstance(failed, batch.PointFailed)
    assert re.search(f"tt_27, {words}", failed.message), failed.message
    assert results[1 - index] == {"level": 0.2 if index == 0 else 0.1}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_batch_run_reads_each_point(tt_27, tmp_path):
    results = batch.run(diverge_sweep([0.1, 0.3, 0.2]), "sky130A", tt_27, tmp_path)
    assert [point["level"] for point in results["tt_27"]] == \
        [pytest.approx(0.1), pytest.approx(0.3), pytest.approx(0.2)]


@pytest.mark.parametrize("drives, index", [([0.1, 1.0], 1), ([1.0, 0.1], 0)])
def test_point_without_solution_is_reported(tt_27, tmp_path, drives, index):
    with pytest.raises(batch.BatchError, match=f"tt_27, point {index} \\(drive=1\\)"):
        batch.run(diverge_sweep(drives), "sky130A", tt_27, tmp_path)


def test_corners_run_in_their_own_folders(tmp_path):
    both = corners.pick(corners.read_corners(LIMITS), ["ss_m20", "ff_85"])
    results = batch.run(diverge_sweep([0.1]), "sky130A", both, tmp_path)
    assert set(results) == {"ss_m20", "ff_85"}
    assert (tmp_path / "ss_m20/batch.log").is_file() and (tmp_path / "ff_85/batch.log").is_file()
