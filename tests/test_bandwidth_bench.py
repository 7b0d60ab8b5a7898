# ============================================================================
# test_bandwidth_bench.py      Least load current over the band
# ============================================================================

import re
import shutil

import pytest

import benchrun

CASES = benchrun.CASES
DECK  = "bandwidth.sp"

BAND_HZ = (902e6, 915e6, 928e6)
ABOVE_SENSITIVITY_DB = 1

SCRIPTS = ["bandwidth.sp", "search.ngs", "point.ngs", "harness.sp", "edges.sp", "source.sp",
           "limiter.sp", "limiter_sizes.sp", "detector.sp"]

# Band copies carry the capacitor of a series_l_shunt_c match across the
# board end, where it adds to the pads and moves the resonance. With 50 fF
# the peak lies at 915 MHz. One copy takes 5 fF less and peaks over the
# band, the other 5 fF more and peaks under it.
BAND_INDUCTOR_H = 62.5e-9
LOW_AT = {902e6: 45e-15, 928e6: 55e-15}

FOLDER = benchrun.ROOT / "build" / "bandwidth_bench"
PLACED = benchrun.bench_copy(FOLDER / "placed", SCRIPTS)
TILTED = {frequency: benchrun.bench_copy(FOLDER / f"low_at_{frequency / 1e6:.0f}", SCRIPTS,
                                         {"l_h": BAND_INDUCTOR_H, "c_f": capacitance},
                                         "series_l_shunt_c")
          for frequency, capacitance in LOW_AT.items()}

# Relative tolerance of the least IL
IL_TOLERANCE = 0.01

# Figures are printed to six significant digits
PRINTED = 1e-5

BAND_POINT = re.compile(r"^band point at (\S+) Hz, (\S+) dBm: IL (\S+) A after \d+ periods",
                        re.MULTILINE)


# ----------------------------------------------------------------------------
# Expected load current
# ----------------------------------------------------------------------------

def _band_steps(root):
    """Steps a period of the band points, which the deck sets after its
    search."""
    deck = (root / "benches" / DECK).read_text()
    found = re.search(r"^\s*let steps_per_period\s*=\s*(\d+)\s*$", deck, re.MULTILINE)
    assert found, "the bandwidth deck sets no steps a period for its band points"
    return int(found.group(1))


def _square_mean(folder, stand_in, root, pav_dbm, frequency, analysis):
    """Mean square differential pin voltage at one carrier. The transient
    runs with the band points' own step over periods 300 to 600."""
    period = 1 / frequency
    if analysis == "ac":
        steps = [f"ac lin 1 {frequency:.9g} {frequency:.9g}",
                 "let mean = mag(v(rfp) - v(rfn))^2/2"]
    else:
        step = period / _band_steps(root)
        steps = [f"tran {step:.9g} {600 * period:.9g} 0 {step:.9g}",
                 "let square = (v(rfp) - v(rfn))^2",
                 f"meas tran mean avg square from={300 * period:.9g} to={600 * period:.9g}"]
    control = [".control",
               f"alterparam pav_dbm = {pav_dbm}",
               f"alterparam f_carrier = {frequency:.9g}",
               "reset"] + steps + ['echo "square_mean = $&mean"', ".endc", ".end"]
    code, figures, errors, output = benchrun.run(folder, stand_in, DECK, root, control)
    assert code == 0 and not errors, output[-2000:]
    return benchrun.single(figures, "square_mean")


def _expected_il_a(folder, stand_in, root, pav_dbm, analysis):
    """Load current at each band frequency, the law of the stand-in less the
    detector budget."""
    slope = benchrun.parameter(stand_in, "law_k")
    offset = benchrun.parameter(stand_in, "law_c")
    budget = benchrun.budget_a(root)
    return {frequency: slope * (_square_mean(folder / f"{analysis}_{frequency / 1e6:.0f}",
                                             stand_in, root, pav_dbm, frequency, analysis)
                                - offset) - budget
            for frequency in BAND_HZ}


def _band_points(output):
    return {float(frequency): (float(pav), float(il))
            for frequency, pav, il in BAND_POINT.findall(output)}


def _assert_least(tmp_path, stand_in, root, low_at=None):
    code, figures, errors, output = benchrun.run(tmp_path, stand_in, DECK, root)
    assert code == 0 and not errors, output[-2000:]
    first = re.search(r"^point 1 at (\S+) dBm", output, re.MULTILINE)
    assert first and float(first.group(1)) == benchrun.parameter(root / "benches" / "predicted.sp",
                                                                 "pav_predicted")
    assert benchrun.single(figures, "converged") == 1
    assert benchrun.single(figures, "measured") == len(BAND_HZ)
    pav_dbm = benchrun.single(figures, "pav_dbm") + ABOVE_SENSITIVITY_DB
    il_min_a = 1e-6 * benchrun.single(figures, "il_min_ua")

    # Band points
    points = _band_points(output)
    assert sorted(points) == sorted(BAND_HZ), output[-2000:]
    assert all(abs(pav - pav_dbm) < 1e-4 for pav, _ in points.values()), points
    currents = {frequency: il for frequency, (_, il) in points.items()}
    assert il_min_a == pytest.approx(min(currents.values()), rel=PRINTED)
    if low_at is not None:
        assert min(currents, key=currents.get) == low_at, currents
        assert len({round(il, 9) for il in currents.values()}) == len(BAND_HZ), currents

    # Against the circuit at the band points' step, then against the AC analysis
    for analysis in ("tran", "ac"):
        expected = _expected_il_a(tmp_path / "reference", stand_in, root, pav_dbm, analysis)
        if low_at is not None:
            assert min(expected, key=expected.get) == low_at, (analysis, expected)
        least = min(expected.values())
        assert il_min_a == pytest.approx(least, rel=IL_TOLERANCE), \
            f"il_min_ua {1e6 * il_min_a:.6g} against {1e6 * least:.6g} from {analysis}"


# ----------------------------------------------------------------------------
# Least current
# ----------------------------------------------------------------------------

def test_least_current_of_a_square_law_block(tmp_path):
    _assert_least(tmp_path, CASES / "standin_law.sp", PLACED)


@pytest.mark.parametrize("low_at", sorted(LOW_AT), ids=["902", "928"])
def test_least_current_at_either_band_edge(tmp_path, low_at):
    _assert_least(tmp_path, CASES / "standin_law.sp", TILTED[low_at], low_at)


def _search(folder, root):
    code, figures, errors, output = benchrun.run(folder, CASES / "standin_law.sp", DECK, root)
    assert code == 0 and not errors, output[-2000:]
    starts = [float(pav) for pav in re.findall(r"^point \d+ at (\S+) dBm", output, re.MULTILINE)]
    return figures, starts


@pytest.mark.parametrize("offset_db", [-0.2, 0.2])
def test_search_starts_at_the_predicted_sensitivity(tmp_path, offset_db):
    # A prediction 0.2 dB to either side of the stand-in's sensitivity is the
    # first point, and the search takes fewer points than from -20 dBm, for
    # the same figure.
    far, far_starts = _search(tmp_path / "far", PLACED)
    assert far_starts[0] == -20
    predicted = round(benchrun.single(far, "pav_dbm") + offset_db, 3)
    root = tmp_path / "root"
    shutil.copytree(PLACED, root, symlinks=True)
    benchrun.write_prediction(root, predicted)

    near, near_starts = _search(tmp_path / "near", root)
    assert near_starts[0] == predicted, near_starts
    assert len(near_starts) < len(far_starts), (near_starts, far_starts)
    assert benchrun.single(near, "il_min_ua") == pytest.approx(benchrun.single(far, "il_min_ua"),
                                                              rel=0.02)


def test_target_never_reached_gives_no_least_current(tmp_path):
    code, figures, errors, output = benchrun.run(tmp_path, CASES / "standin_weak.sp", DECK,
                                                 PLACED)
    assert code == 0 and not errors, output[-2000:]
    assert benchrun.single(figures, "converged") == 0
    assert benchrun.single(figures, "measured") == 0
    assert "band point" not in output
    assert "il_min_ua" not in figures
    assert "pav_dbm" not in figures
