# ============================================================================
# test_leakage_bench.py        Current into the vl pin with RF off
# ============================================================================

import pytest

import benchrun

CASES = benchrun.CASES
DECK  = "leakage.sp"

SCRIPTS = ["leakage.sp", "harness.sp", "limiter.sp", "limiter_sizes.sp", "detector.sp"]
BENCH = benchrun.bench_copy(benchrun.ROOT / "build" / "leakage_bench", SCRIPTS)

VL_V = 1.2


def run(tmp_path, **values):
    stand_in = benchrun.with_parameters(CASES / "standin_leak.sp", tmp_path / "standin_leak.sp",
                                        **values)
    return benchrun.run(tmp_path, stand_in, DECK, BENCH)


@pytest.mark.parametrize("resistance", [12e6, 60e6])
def test_leak_against_hand_value(tmp_path, resistance):
    # The stand-in detector draws its budget from vl outside the ammeter, so
    # only the block's own current is read, and the detector's beside it.
    code, figures, errors, output = run(tmp_path, law_r=f"{resistance:g}")
    assert code == 0 and not errors, output[-2000:]
    assert benchrun.single(figures, "ileak_na") == pytest.approx(1e9 * VL_V / resistance,
                                                                 rel=1e-3)
    assert benchrun.single(figures, "detector_na") == pytest.approx(
        1e9 * benchrun.budget_a(BENCH), rel=1e-6)


@pytest.mark.parametrize("ramp, settled", [(1e-3, True), (1e-2, False), (6.6e-3, True),
                                            (6.7333e-3, False)])
def test_current_that_moves_after_the_operating_point_gives_no_figure(tmp_path, ramp, settled):
    # A ramp of 1e-3 A/s adds 0.15 nA by the middle of the window, under 1 %
    # of 100 nA, and one of 1e-2 A/s adds 1.5 nA, over it. 6.6e-3 and
    # 6.7333e-3 A/s add 0.99 and 1.01 %. The figure is the mean of the
    # window.
    code, figures, errors, output = run(tmp_path, law_ramp=f"{ramp:g}")
    assert code == 0 and not errors, output[-2000:]
    if settled:
        expected = 100 + 1e9 * ramp * 150e-9
        assert benchrun.single(figures, "ileak_na") == pytest.approx(expected, rel=1e-4)
    else:
        assert "ileak_na" not in figures
        assert "left the operating point" in output


def test_missing_stand_in_gives_no_figure(tmp_path):
    code, figures, errors, output = benchrun.run(tmp_path, CASES / "standin_absent.sp", DECK,
                                                 BENCH)
    assert "ileak_na" not in figures
    assert code != 0 or errors


def test_garbled_stand_in_gives_no_figure(tmp_path):
    code, figures, errors, output = benchrun.run(tmp_path, CASES / "standin_garbled.sp", DECK,
                                                 BENCH)
    assert "ileak_na" not in figures
    assert code != 0 or errors
