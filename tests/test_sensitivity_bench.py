# ============================================================================
# test_sensitivity_bench.py    Search and settling logic of the sensitivity deck
# ============================================================================

import re
import shutil
import subprocess

import pytest

import benchrun

CASES = benchrun.CASES

TARGET_A = 1e-6
RESOLUTION_DB = benchrun.RESOLUTION_DB
MEASUREMENT_DB = benchrun.MEASUREMENT_DB
DECK = "sensitivity.sp"

POINT = re.compile(r"^point \d+ at (\S+) dBm: IL (\S+) A after (\d+) periods", re.MULTILINE)
STEPS = re.compile(r"^point \d+ at (\S+) dBm: .* periods at (\d+) steps", re.MULTILINE)
SIDE_ONLY = re.compile(r"still drifting at (\S+) dBm after \d+ periods, side only")

SCRIPTS = ["sensitivity.sp", "search.ngs", "point.ngs", "harness.sp", "edges.sp", "source.sp",
           "limiter.sp", "limiter_sizes.sp", "detector.sp"]
BENCH = benchrun.bench_copy(benchrun.ROOT / "build" / "sensitivity_bench", SCRIPTS)


# ----------------------------------------------------------------------------
# Harness, runs and known answers of this deck
# ----------------------------------------------------------------------------

_parameter = benchrun.parameter
_with_parameters = benchrun.with_parameters
_single = benchrun.single


def _harness(root=BENCH):
    return benchrun.harness(root)


def _budget_a(root=BENCH):
    return benchrun.budget_a(root)


def _run(tmp_path, stand_in, control=None, root=BENCH):
    return benchrun.run(tmp_path, stand_in, DECK, root, control)


def _gain(tmp_path, stand_in, root=BENCH, analysis="tran"):
    return benchrun.gain(tmp_path, stand_in, DECK, root, analysis)


def _expected_pav_dbm(tmp_path, stand_in, root=BENCH, analysis="tran"):
    return benchrun.expected_pav_dbm(tmp_path, stand_in, TARGET_A, DECK, root, analysis)


def _placed(template, tmp_path, answer_dbm):
    return benchrun.placed(template, tmp_path, answer_dbm, TARGET_A, DECK, BENCH)


def _law_with_root(tmp_path, root_dbm, threshold_dbm):
    """A copy of the square-law stand-in whose law_c puts its threshold at
    threshold_dbm and whose law_k puts the answer at root_dbm."""
    template = CASES / "standin_law.sp"
    gain = _gain(tmp_path / "gain", template)
    offset = gain * 1e-3 * 10 ** (threshold_dbm / 10)
    slope = (TARGET_A + _budget_a()) / (gain * 1e-3 * 10 ** (root_dbm / 10) - offset)
    stand_in = _with_parameters(template, tmp_path / "standin_law.sp",
                                law_k=f"{slope:.9g}", law_c=f"{offset:.9g}")
    expected = _expected_pav_dbm(tmp_path / "reference", stand_in)
    assert abs(expected - root_dbm) < 1e-4
    return stand_in, expected


# ----------------------------------------------------------------------------
# Figures of the search
# ----------------------------------------------------------------------------

def _points(output):
    return [(float(pav), float(il), int(periods)) for pav, il, periods in POINT.findall(output)]


def _assert_sensitivity(figures, expected):
    """Sensitivity is the least Pav at which the load current reaches the
    target, known to the resolution, so the figure lies at or over the root
    and within the resolution of it."""
    assert _single(figures, "converged") == 1
    pav_dbm = _single(figures, "pav_dbm")
    assert expected - MEASUREMENT_DB <= pav_dbm <= expected + RESOLUTION_DB, \
        f"search gave {pav_dbm}, expected {expected:.4f} dBm"
    assert _single(figures, "il_ua") >= 1.0


def _steps(output):
    return [(float(pav), int(steps)) for pav, steps in STEPS.findall(output)]


# ----------------------------------------------------------------------------
# Ordinary searches
# ----------------------------------------------------------------------------

def test_search_lands_on_known_answer(tmp_path):
    stand_in = CASES / "standin_law.sp"
    expected = _expected_pav_dbm(tmp_path / "reference", stand_in)
    exact = _expected_pav_dbm(tmp_path / "ac", stand_in, analysis="ac")

    code, figures, errors, output = _run(tmp_path, stand_in)
    assert code == 0 and not errors, output[-2000:]
    assert _single(figures, "settled") == 1
    assert _single(figures, "bracketed") == 1
    assert _single(figures, "points") <= 14
    _assert_sensitivity(figures, expected)
    assert abs(_single(figures, "pav_dbm") - exact) <= RESOLUTION_DB
    assert abs(_single(figures, "il_ua") - 1.0) <= 0.05

    # the bracket at the coarse step, every point after it at the fine one
    coarse = benchrun.steps_per_period(BENCH, "coarse")
    fine = benchrun.steps_per_period(BENCH, "fine")
    steps = _steps(output)
    assert steps[0][1] == coarse and steps[-1][1] == fine, steps
    assert [count for _, count in steps] == sorted([count for _, count in steps]), steps
    assert _single(figures, "pav_dbm") in [pav for pav, count in steps if count == fine], steps

    # the stand-in detector's own current, read over the reported point
    assert _single(figures, "detector_na") == pytest.approx(1e9 * _budget_a(), rel=1e-4)
    assert _single(figures, "detector_enabled") == 1


def test_detector_budget_is_drawn_from_the_load(tmp_path):
    # The block delivers a constant 2 uA, so the load current printed is what
    # is left after the detector budget.
    code, figures, errors, output = _run(tmp_path, CASES / "standin_strong.sp")
    assert code == 0 and not errors, output[-2000:]
    assert _budget_a() > 0
    assert abs(_single(figures, "il_ua") - (2.0 - 1e6 * _budget_a())) <= 1e-3


@pytest.mark.parametrize("offset_db", [-0.01, 0.01])
def test_root_beside_a_probed_point(tmp_path, offset_db):
    # The -20 dBm end is under the floor, so the third point is exactly
    # -16 dBm, and the root is put just under it or just over it.
    stand_in, expected = _law_with_root(tmp_path, -16 + offset_db, -19)

    code, figures, errors, output = _run(tmp_path, stand_in)
    assert code == 0 and not errors, output[-2000:]
    probed = [pav for pav, _, _ in _points(output)]
    assert probed[:3] == [-20, -12, -16]
    _assert_sensitivity(figures, expected)


@pytest.mark.parametrize("pull, shift", [("60u", -0.1), ("-60u", 0.1)])
def test_first_shift_sets_the_pin_start(tmp_path, pull, shift):
    # The stand-in's pins land 0.1 V off where they start, and its IL scales
    # by 1 + 3 times their common mode, so a search that kept the shift would
    # lie about 1.5 dB off the answer at zero common mode.
    stand_in = _with_parameters(CASES / "standin_shift.sp", tmp_path / "standin_shift.sp",
                                law_pull=pull)
    expected = _expected_pav_dbm(tmp_path / "reference", stand_in)

    code, figures, errors, output = _run(tmp_path, stand_in)
    assert code == 0 and not errors, output[-2000:]
    assert _single(figures, "cm_start_v") == pytest.approx(-shift, rel=0.03)
    _assert_sensitivity(figures, expected)


@pytest.mark.parametrize("answer_dbm, side", [(-26, -1), (-8, 1)])
def test_first_bracket_widens_on_either_side(tmp_path, answer_dbm, side):
    # The law's threshold is put 3 dB under the answer. At -26 dBm the step
    # from -20 dBm falls short of the answer, and at -8 dBm the step from a
    # point under the floor does, so the third point widens the bracket.
    stand_in, expected = _law_with_root(tmp_path, answer_dbm, answer_dbm - 3)

    code, figures, errors, output = _run(tmp_path, stand_in)
    assert code == 0 and not errors, output[-2000:]
    probed = [pav for pav, _, _ in _points(output)]
    assert probed[0] == -20, probed
    assert side*(probed[1] - answer_dbm) < 0 < side*(probed[2] - answer_dbm), probed
    assert _single(figures, "bracketed") == 1
    _assert_sensitivity(figures, expected)


def test_follows_the_harness_carrier(tmp_path):
    # The harness is moved to 868 MHz in a copy. The stand-in draws a large
    # current at the carrier, which only whole-period windows cancel.
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    for script in SCRIPTS + ["match.sp"]:
        shutil.copy(BENCH / "benches" / script, root / "benches")
    _with_parameters(_harness(), _harness(root), f_carrier="868meg")
    stand_in = CASES / "standin_carrier.sp"
    expected = _expected_pav_dbm(tmp_path / "reference", stand_in, root)

    code, figures, errors, output = _run(tmp_path, stand_in, root=root)
    assert code == 0 and not errors, output[-2000:]
    assert _single(figures, "settled") == 1
    _assert_sensitivity(figures, expected)


# ----------------------------------------------------------------------------
# Ends of the range and failed runs
# ----------------------------------------------------------------------------

def test_target_never_reached_prints_range_end(tmp_path):
    code, figures, errors, output = _run(tmp_path, CASES / "standin_weak.sp")
    assert code == 0 and not errors, output[-2000:]
    assert _single(figures, "settled") == 1
    assert _single(figures, "bracketed") == 0
    assert _single(figures, "pav_dbm") == 5
    assert _single(figures, "il_ua") < 1.0
    assert "stays under the target" in output


def test_current_without_power_prints_no_figure(tmp_path):
    # The block delivers the target at every power, which only a bench fault
    # can give, so the search prints its flag and no Pav rather than the top
    # of the range (review case T4).
    code, figures, errors, output = _run(tmp_path, CASES / "standin_strong.sp")
    assert code == 0 and not errors, output[-2000:]
    assert _single(figures, "bracketed") == 0
    assert _single(figures, "over_low_end") == 1
    assert "pav_dbm" not in figures
    assert "over the target already at -35" in output


def test_missing_stand_in_fails(tmp_path):
    code, figures, errors, output = _run(tmp_path, CASES / "standin_absent.sp")
    assert "pav_dbm" not in figures
    assert code != 0 or errors


def test_garbled_stand_in_fails(tmp_path):
    code, figures, errors, output = _run(tmp_path, CASES / "standin_garbled.sp")
    assert "pav_dbm" not in figures
    assert code != 0 or errors


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_unsettled_current_is_flagged(tmp_path):
    code, figures, errors, output = _run(tmp_path, CASES / "standin_drift.sp")
    assert _single(figures, "settled") == 0
    assert "pav_dbm" not in figures
    assert "il_ua" not in figures
    assert re.search(r"not settled at -20 dBm after \d+ periods", output)


@pytest.mark.parametrize("surge", [10, 80])
def test_geometric_surge_is_read_at_the_first_check_allowed(tmp_path, surge):
    # The surge fits at 80 periods, where only points more than a factor of
    # 1.2 from the target may be read. Those nearer wait for 160 (review
    # case T3).
    template = CASES / "standin_extend.sp"
    stand_in = _with_parameters(template, tmp_path / template.name, law_surge=surge)
    expected = _expected_pav_dbm(tmp_path / "reference", stand_in)

    code, figures, errors, output = _run(tmp_path, stand_in)
    assert code == 0 and not errors, output[-2000:]
    points = _points(output)
    near = [point for point in points if 1 / 1.2 <= point[1] / TARGET_A <= 1.2]
    far = [point for point in points if point not in near]
    assert near and far, points
    assert all(settled == 160 for _, _, settled in near), points
    assert all(settled == 80 for _, _, settled in far), points
    assert _single(figures, "drifting") == 0
    _assert_sensitivity(figures, expected)


@pytest.mark.parametrize("surge, periods", [(10, 160), (80, 320)])
def test_point_settling_after_extensions(tmp_path, surge, periods):
    template = CASES / "standin_extend.sp"
    stand_in = _with_parameters(template, tmp_path / template.name,
                                law_surge=surge, law_slow=0.3)
    expected = _expected_pav_dbm(tmp_path / "reference", stand_in)

    code, figures, errors, output = _run(tmp_path, stand_in)
    assert code == 0 and not errors, output[-2000:]
    # Points more than a factor of 1.2 from the target are read loosely, so
    # only those nearer show the full settling time.
    points = [point for point in _points(output) if 1 / 1.2 <= point[1] / TARGET_A <= 1.2]
    assert points and all(settled == periods for _, _, settled in points), points
    assert _single(figures, "drifting") == 0
    _assert_sensitivity(figures, expected)


@pytest.mark.parametrize("level, periods, loosely", [("1.465u", 80, True), ("1.455u", 160, True),
                                                     ("1.31u", 160, True), ("1.29u", 160, False)])
def test_point_away_from_target_is_read_loosely(tmp_path, level, periods, loosely):
    # A point is read at its first check only more than a factor of 1.5
    # from the target, and loosely only more than a factor of 1.2 from it.
    stand_in = _with_parameters(CASES / "standin_level.sp", tmp_path / "standin_level.sp",
                                law_level=level)

    code, figures, errors, output = _run(tmp_path, stand_in)
    assert code == 0 and not errors, output[-2000:]
    first = _points(output)[0]
    assert first[0] == -20 and first[2] == periods, first
    assert (first[1] > 1.5 * TARGET_A) == (periods == 80)
    line = re.search(r"^point 1 at .*$", output, re.MULTILINE).group(0)
    assert line.endswith("read loosely") == loosely, line
    assert _single(figures, "over_low_end") == 1 and "pav_dbm" not in figures


@pytest.mark.parametrize("slope, drifting", [("0.23u", [-20]), ("0.06u", [-20, -12])])
def test_drifting_point_far_below_only_brackets(tmp_path, slope, drifting):
    stand_in = _with_parameters(CASES / "standin_creep.sp", tmp_path / "standin_creep.sp",
                                law_k=slope)
    expected = _expected_pav_dbm(tmp_path / "reference", stand_in)
    exact = _expected_pav_dbm(tmp_path / "ac", stand_in, analysis="ac")

    code, figures, errors, output = _run(tmp_path, stand_in)
    assert code == 0 and not errors, output[-2000:]
    for pav_dbm in drifting:
        assert re.search(rf"still drifting at {pav_dbm} dBm after \d+ periods, side only", output)
    assert _single(figures, "drifting") == len(drifting)
    assert _single(figures, "settled") == 1
    assert _single(figures, "bracketed") == 1
    _assert_sensitivity(figures, expected)
    assert abs(_single(figures, "pav_dbm") - exact) <= RESOLUTION_DB
    assert abs(_single(figures, "il_ua") - 1.0) <= 0.05


def test_falling_point_under_target_only_brackets(tmp_path):
    # The answer is placed near -14 dBm, where the -20 dBm end of the
    # bracket is under the slide level.
    stand_in, expected = _placed(CASES / "standin_slide.sp", tmp_path, -14)
    exact = _expected_pav_dbm(tmp_path / "ac", stand_in, analysis="ac")

    code, figures, errors, output = _run(tmp_path, stand_in)
    assert code == 0 and not errors, output[-2000:]
    side_only = [float(pav) for pav in SIDE_ONLY.findall(output)]
    assert -20 in side_only and all(pav < expected for pav in side_only), side_only
    assert _single(figures, "drifting") == len(side_only)
    _assert_sensitivity(figures, expected)
    assert abs(_single(figures, "pav_dbm") - exact) <= RESOLUTION_DB


def test_geometric_fall_under_target_is_read(tmp_path):
    # The 300 ns decay of the -20 dBm end is a tail that the fit reads, so
    # the end is a settled point under the target, not a side.
    stand_in, expected = _placed(CASES / "standin_decay.sp", tmp_path, -14)

    code, figures, errors, output = _run(tmp_path, stand_in)
    assert code == 0 and not errors, output[-2000:]
    first = _points(output)[0]
    assert first[0] == -20 and 0 < first[1] < 0.5 * TARGET_A, first
    assert "still drifting" not in output
    assert _single(figures, "drifting") == 0
    _assert_sensitivity(figures, expected)


def test_rising_point_under_target_is_flagged(tmp_path):
    # A rising current between 0.1 and 1 uA may still cross the target, so
    # it neither brackets nor passes.
    stand_in, _ = _placed(CASES / "standin_climb.sp", tmp_path, -14)

    code, figures, errors, output = _run(tmp_path, stand_in)
    assert re.search(r"not settled at -20 dBm after \d+ periods", output)
    assert not _points(output)
    assert _single(figures, "settled") == 0
    assert "pav_dbm" not in figures
    assert "il_ua" not in figures


def test_current_wandering_near_target_is_flagged(tmp_path):
    code, figures, errors, output = _run(tmp_path, CASES / "standin_wander.sp")
    assert _single(figures, "settled") == 0
    assert "pav_dbm" not in figures
    assert re.search(r"not settled at -20 dBm after \d+ periods", output)


@pytest.mark.parametrize("level, time, side", [("3u", "900n", 640), ("3u", "600n", 2560),
                                               ("1.3u", "900n", 640), ("1.1u", "900n", None)])
def test_ramping_point_away_from_target_gives_side(tmp_path, level, time, side):
    # A point that never fits gives its side only more than a factor of 2
    # from the target, and only while its last windows move by under 5 %.
    # With 900 ns the last windows of a 1.3 uA ramp lie at 2.06 and 2.16 uA
    # of load current, and those of a 1.1 uA ramp at 1.73 and 1.81 uA. The
    # 600 ns ramp moves by 5.6 % at 640 periods and by 4.3 % at 2560.
    stand_in = _with_parameters(CASES / "standin_ramp.sp", tmp_path / "standin_ramp.sp",
                                law_level=level, law_time=time)

    code, figures, errors, output = _run(tmp_path, stand_in)
    if side:
        assert code == 0 and not errors, output[-2000:]
        assert re.search(rf"still drifting at -20 dBm after {side} periods, side only", output)
        assert "over the target already at -35" in output
        assert _single(figures, "over_low_end") == 1 and "pav_dbm" not in figures
    else:
        assert re.search(r"not settled at -20 dBm after 2560 periods", output)
        assert _single(figures, "settled") == 0
        assert "pav_dbm" not in figures


@pytest.mark.parametrize("bow, turned", [("0.6", True), ("0.7", False)])
def test_point_that_turns_upward_is_taken_at_least_window(tmp_path, bow, turned):
    # The answer is placed at -11.5 dBm, so -20 dBm lies far under the
    # target and -12 dBm is the first point near it, with about 0.88 uA.
    template = _with_parameters(CASES / "standin_dip.sp", tmp_path / "template.sp", law_bow=bow)
    stand_in, expected = _placed(template, tmp_path, -11.5)

    code, figures, errors, output = _run(tmp_path, stand_in)
    if turned:
        assert code == 0 and not errors, output[-2000:]
        assert "turned upward at -12 dBm after 640 periods, least window taken" in output
        # The least window lies 0.09 % of the block current over the vertex,
        # about 0.004 dB of Pav.
        assert expected - 0.01 <= _single(figures, "pav_dbm") <= expected + RESOLUTION_DB
        assert _single(figures, "il_ua") >= 1.0
    else:
        assert "not settled at -12 dBm after 2560 periods" in output
        assert _single(figures, "settled") == 0
        assert "pav_dbm" not in figures


def test_point_undecided_at_640_runs_on_to_the_last_check(tmp_path):
    # The answer is placed at -12.5 dBm, so -12 dBm lies just over the target.
    # With the vertex at 1049.2 ns its windows still fall at 640 periods, over
    # the target, where no end rule decides, and turn upward at 1280.
    template = _with_parameters(CASES / "standin_dip.sp", tmp_path / "template.sp",
                                law_bow="0.6", law_vertex="1049.2n")
    stand_in, expected = _placed(template, tmp_path, -12.5)

    code, figures, errors, output = _run(tmp_path, stand_in)
    assert code == 0 and not errors, output[-2000:]
    assert "turned upward at -12 dBm after 1280 periods, least window taken" in output
    assert "after 640 periods" not in output
    assert expected - 0.01 <= _single(figures, "pav_dbm") <= expected + RESOLUTION_DB
    assert _single(figures, "il_ua") >= 1.0


def test_rising_point_far_over_target_prints_no_figure(tmp_path):
    code, figures, errors, output = _run(tmp_path, CASES / "standin_surge.sp")
    assert code == 0 and not errors, output[-2000:]
    assert re.search(r"still drifting at -35 dBm after \d+ periods, side only", output)
    assert "over the target already at -35" in output
    assert _single(figures, "bracketed") == 0
    assert _single(figures, "over_low_end") == 1 and "pav_dbm" not in figures


def test_slow_tail_is_not_taken_for_current(tmp_path):
    # A 0.4 uA tail with a 3 us time constant changes a 20-period window by
    # only 0.3 % of 1 uA, so two windows agree while the figure would be
    # about 2 dB too good. The fit reads the square-law part alone.
    stand_in = CASES / "standin_tail.sp"
    expected = _expected_pav_dbm(tmp_path / "reference", stand_in)

    code, figures, errors, output = _run(tmp_path, stand_in)
    assert code == 0 and not errors, output[-2000:]
    _assert_sensitivity(figures, expected)
    last = re.findall(r"^point \d+ at \S+ dBm: IL (\S+) A after (\d+) periods at \d+ steps, last window (\S+) A",
                      output, re.MULTILINE)[-1]
    assert int(last[1]) > 80
    assert float(last[2]) - float(last[0]) > 0.3 * TARGET_A


# ----------------------------------------------------------------------------
# Coarse bracket, fine final points
# ----------------------------------------------------------------------------

def test_bracket_that_the_fine_step_moves_is_widened(tmp_path):
    # The tank of the stand-in puts its root 0.26 dB lower at the coarse
    # step than at the fine one. Placed with its coarse root at -19.66 dBm,
    # the first point lies under it and the least step of 0.5 dB closes the
    # bracket at -19.5 dBm, which holds the coarse root but not the fine one.
    template = CASES / "standin_resonator.sp"
    probe = "v(xdut.tank)"
    coarse_root = benchrun.expected_pav_dbm(tmp_path / "probe", template, TARGET_A, DECK, BENCH,
                                            probe=probe, which="coarse")
    slope = _parameter(template, "law_k") * 10 ** ((coarse_root + 19.66) / 10)
    stand_in = _with_parameters(template, tmp_path / "standin_resonator.sp",
                                law_k=f"{slope:.9g}")
    coarse = benchrun.expected_pav_dbm(tmp_path / "coarse", stand_in, TARGET_A, DECK, BENCH,
                                       probe=probe, which="coarse")
    expected = benchrun.expected_pav_dbm(tmp_path / "fine", stand_in, TARGET_A, DECK, BENCH,
                                         probe=probe, which="fine")
    assert coarse < -19.5 < expected - 2 * MEASUREMENT_DB

    code, figures, errors, output = _run(tmp_path, stand_in)
    assert code == 0 and not errors, output[-2000:]
    steps = _steps(output)
    assert steps[:2] == [(-20, 40), (-19.5, 40)], steps
    assert "the end at -19.5 dBm, measured again, lies on the other side of the target" in output
    assert all(count == 60 for _, count in steps[2:]), steps
    assert max(pav for pav, _ in steps) < expected + 1, steps
    _assert_sensitivity(figures, expected)


# ----------------------------------------------------------------------------
# Closing the bracket
# ----------------------------------------------------------------------------

def test_closed_bracket_reports_upper_end(tmp_path):
    # The bisection from -20 and -12 dBm closes on -16 and -15.96875 dBm
    # round the step at -15.98 dBm, and only the upper end reaches 1 uA.
    # Both ends lie a factor of 1.2 or more from the target, where a point
    # is read loosely at its first check, so each is read again with the
    # tight agreement before the upper one is reported.
    stand_in = CASES / "standin_step.sp"
    step_dbm = _parameter(stand_in, "step_dbm")

    code, figures, errors, output = _run(tmp_path, stand_in)
    assert code == 0 and not errors, output[-2000:]
    probed = sorted(pav for pav, _, _ in _points(output))
    upper = next(pav for pav in probed if pav > -16)
    assert -16 in probed and abs(upper + 15.96875) < 1e-4, probed
    assert abs(_single(figures, "pav_dbm") + 15.96875) < 1e-4
    for end in ("-15.9688", "-16"):
        readings = re.findall(rf"^point \d+ at {end} dBm: .*$", output, re.MULTILINE)
        assert len(readings) == 2, (end, readings)
        assert readings[0].endswith("read loosely") and not readings[1].endswith("read loosely")
    _assert_sensitivity(figures, step_dbm)
    assert abs(_single(figures, "il_ua") - (2.0 - 1e6 * _budget_a())) <= 1e-3


def test_drifting_point_beside_root_is_never_reported(tmp_path):
    # The stand-in steps at -12.04 dBm, and its points on both sides only
    # give their side. The bracket closes on points within the resolution of
    # the step, so it has nothing to report.
    code, figures, errors, output = _run(tmp_path, CASES / "standin_edge.sp")
    assert code == 0 and not errors, output[-2000:]
    side_only = [float(pav) for pav in SIDE_ONLY.findall(output)]
    under = max(pav for pav in side_only if pav < -12.04)
    closed = re.search(r"bracket closed on a drifting upper end at (\S+) dBm", output)
    assert closed, output[-2000:]
    over = float(closed.group(1))
    assert over in side_only
    assert -12.04 < over and over - under <= RESOLUTION_DB
    assert _single(figures, "settled") == 1
    assert _single(figures, "bracketed") == 1
    assert _single(figures, "converged") == 0
    assert "pav_dbm" not in figures
    assert "il_ua" not in figures


@pytest.mark.parametrize("time, rule, centre", [
    ("60u", "creeping upward over the target", 416), ("30u", None, None),
    ("-60u", "level within agreement", 608), ("-30u", None, None)])
def test_ramp_near_target_within_agreement_is_taken_at_a_window(tmp_path, time, rule, centre):
    # A 1.3 uA ramp fits no geometric tail. Its four windows at 640 periods
    # span 192 periods over law_time: 0.35 % of the last window for 60 us,
    # inside the 0.5 % agreement, and about 0.7 % for 30 us, outside it, where
    # the point runs on to 2560 periods. A rising ramp is taken at its least
    # window, centred 416 periods in, and a falling one at its last, centred
    # 608 periods in.
    level, ramp = 1.3e-6, benchrun.spice_number(time)
    stand_in = _with_parameters(CASES / "standin_ramp.sp", tmp_path / "standin_ramp.sp",
                                law_level="1.3u", law_time=time)
    code, figures, errors, output = _run(tmp_path, stand_in)
    assert code == 0 and not errors, output[-2000:]
    if rule:
        assert re.search(rf"{rule} at -20 dBm after 640 periods", output)
        pav, il, periods = _points(output)[0]
        period = 1 / _parameter(benchrun.harness(BENCH), "f_carrier")
        assert periods == 640
        assert il == pytest.approx(level * (1 + centre * period / ramp) - _budget_a(), rel=1e-4)
    else:
        assert "creeping upward" not in output and "level within agreement" not in output
        assert re.search(r"not settled at -20 dBm after 2560 periods", output)
        assert _single(figures, "settled") == 0


# ----------------------------------------------------------------------------
# A block of two states near its root
# ----------------------------------------------------------------------------

STATES_ROOT_DBM = -18.9


def _search_over_states(tmp_path, state_low):
    """The search of the bench over point_states.ngs in place of point.ngs."""
    folder = tmp_path / "benches"
    folder.mkdir()
    shutil.copy(BENCH / "benches" / "search.ngs", folder / "search.ngs")
    shutil.copy(CASES / "point_states.ngs", folder / "point.ngs")
    (tmp_path / "run.sp").write_text(f"""search over a block of two states
R1 a 0 1
.control
set bench = states
let target = {TARGET_A}
let root_dbm = {STATES_ROOT_DBM}
let state_low = {state_low}
setcs benches = "{folder}"
source $benches/search.ngs
echo "converged = $&converged"
echo "points = $&points"
echo "pav_dbm = $&report"
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    return result.stdout + result.stderr


@pytest.mark.parametrize("state_low", [0.72, 0.8])
def test_overturned_loose_reading_makes_later_points_tight(tmp_path, state_low):
    # Sample 7 read 0.81 uA loosely at a point that read 1.06 uA at the
    # tight agreement, and the search then ran out of points reading its
    # new ends loosely again
    output = _search_over_states(tmp_path, state_low)
    figures = dict(re.findall(r"^(converged|points|pav_dbm) = (\S+)$", output, re.MULTILINE))
    assert figures["converged"] == "1", output[-3000:]
    assert STATES_ROOT_DBM <= float(figures["pav_dbm"]) <= STATES_ROOT_DBM + RESOLUTION_DB
    before, overturn, after = output.partition("measured again, lies on the other side")
    assert overturn and "read loosely" in before and "read loosely" not in after


@pytest.mark.xfail(strict=True, reason="miss:settling-mode-switch: the secant from a loose "
                   "reading in the lower state reports a point 0.118 dB over the root")
def test_loose_neighbour_does_not_move_the_reported_point(tmp_path):
    output = _search_over_states(tmp_path, 0.76)
    reported = float(re.search(r"^pav_dbm = (\S+)$", output, re.MULTILINE).group(1))
    assert reported <= STATES_ROOT_DBM + RESOLUTION_DB
