# ============================================================================
# test_compare_runs.py         Comparison of two sign-off runs' figures
# ============================================================================

import sys

import pytest

import benchrun

sys.path.insert(0, str(benchrun.CASES))
import compare_runs  # noqa: E402


def _run(folder, logs):
    for (bench, case, log), lines in logs.items():
        path = folder / "spec" / bench / case / log
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\nStack = 0 bytes.\n")
    return folder


def _pair(tmp_path, first, second, bench="sensitivity", log="run.log"):
    a = _run(tmp_path / "a", {(bench, "tt_27", log): first})
    b = _run(tmp_path / "b", {(bench, "tt_27", log): second})
    return compare_runs.compare(compare_runs.figures(a), compare_runs.figures(b))


@pytest.mark.parametrize("name, value, other, passes", [
    ("pav_dbm", -18.9813, -18.9822, True),
    ("pav_dbm", -18.9813, -18.9824, False),
    ("vmax_v", 1.90445, 1.90454, True),
    ("vmax_v", 1.90445, 1.90456, False),
    ("pce_pct", 22.6486, 22.6585, True),
    ("pce_pct", 22.6486, 22.6587, False),
    ("t_start_us", 6.72, 6.7209, True),
    ("t_start_us", 6.72, 6.7211, False),
    ("il_ua", 1.0, 1.0000999, True),
    ("il_ua", 1.0, 1.0001001, False),
    ("points", 6, 6, True),
    ("points", 6, 7, False),
    ("t_start", 7.295e-6, 7.2959e-6, True),
    ("t_start", 7.295e-6, 7.2960001e-6, False),
])
def test_each_unit_just_inside_and_past_its_tolerance(tmp_path, name, value, other, passes):
    for first, second in ((value, other), (other, value)):
        folder = tmp_path / f"{first}_{second}"
        largest, missing, over = _pair(folder, [f"{name} = {first}"], [f"{name} = {second}"])
        assert not missing
        assert (not over) == passes, largest


def test_largest_difference_is_kept_in_both_orders(tmp_path):
    for index, (at_tt, at_ss) in enumerate(((0.0005, 0.0002), (0.0002, 0.0005))):
        a = _run(tmp_path / f"{index}a", {("sensitivity", "tt_27", "run.log"): ["pav_dbm = -19"],
                                          ("sensitivity", "ss_m20", "run.log"): ["pav_dbm = -18"]})
        b = _run(tmp_path / f"{index}b",
                 {("sensitivity", "tt_27", "run.log"): [f"pav_dbm = {-19 + at_tt}"],
                  ("sensitivity", "ss_m20", "run.log"): [f"pav_dbm = {-18 + at_ss}"]})
        largest, _, _ = compare_runs.compare(compare_runs.figures(a), compare_runs.figures(b))
        difference, case, _, _ = largest[("sensitivity", "pav_dbm")]
        assert difference == pytest.approx(0.0005, abs=1e-9)
        assert case == ("tt_27" if at_tt > at_ss else "ss_m20")


def test_command_logs_are_read(tmp_path):
    largest, missing, over = _pair(tmp_path, ["vmax_v = 1.9"], ["vmax_v = 1.9"],
                                   bench="overstress", log="command.log")
    assert ("overstress", "vmax_v") in largest and not missing and not over


def test_figure_missing_on_one_side_fails(tmp_path):
    largest, missing, over = _pair(tmp_path, ["pav_dbm = -19", "il_ua = 1.0"],
                                   ["pav_dbm = -19"])
    assert missing == [("sensitivity", "tt_27", "il_ua")]


def test_garbled_figure_counts_as_missing(tmp_path):
    largest, missing, over = _pair(tmp_path, ["pav_dbm = -19"], ["pav_dbm = -1x9"])
    assert missing == [("sensitivity", "tt_27", "pav_dbm")]


def test_figure_of_no_known_unit_is_undecided(tmp_path):
    largest, missing, over = _pair(tmp_path, ["gain = 3"], ["gain = 3"])
    assert missing == [("sensitivity", "tt_27", "gain")]


def test_folder_without_logs_fails(tmp_path):
    with pytest.raises(compare_runs.CompareError):
        compare_runs.figures(tmp_path)
    assert compare_runs.main([str(tmp_path), str(tmp_path)]) == 1
