# ============================================================================
# test_limiter.py              Detector sizing of the limiter
# ============================================================================

import json
import math
import os
import subprocess
from pathlib import Path

import pytest
import yaml

from pumpsizer import cli, corners, limiter
from pumpsizer.limiter import DetectorError, Window
from pumpsizer.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "designs/harvester915/spec.yaml"
SIZING = ROOT / "designs/harvester915/sizing.json"
LIMITS = ROOT / "signoff/harvester.limits.toml"
INCLUDE = ROOT / "benches/detector_sizes.sp"

WINDOW = Window(1.28, 1.88)
OFFSET_V = 0.01


def spec_with(tmp_path, **detector):
    data = yaml.safe_load(SPEC.read_text())
    data["limiter"]["detector"].update(detector)
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(data))
    return load_spec(path, root=ROOT)


# ----------------------------------------------------------------------------
# Threshold window from the rows
# ----------------------------------------------------------------------------

def test_window_from_the_rows():
    # 1.2 + 0.06 + 0.02 and min(1.95 - 0.05 - 0.02, 1.90)
    window = limiter.threshold_window(LIMITS, load_spec(SPEC).limiter.detector)
    assert (window.low_v, window.high_v) == pytest.approx((1.28, 1.88))


def test_window_under_the_ceiling(tmp_path):
    spec = spec_with(tmp_path, overshoot="10 mV")
    assert limiter.threshold_window(LIMITS, spec.limiter.detector).high_v == pytest.approx(1.90)


def test_empty_window_is_refused(tmp_path):
    spec = spec_with(tmp_path, dither="0.7 V")
    with pytest.raises(DetectorError, match="threshold window is empty"):
        limiter.threshold_window(LIMITS, spec.limiter.detector)


def test_limits_without_the_row_are_refused(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.read_text().replace('name   = "regulation"', 'name   = "regulate"'))
    with pytest.raises(DetectorError, match="no row regulation"):
        limiter.threshold_window(path, load_spec(SPEC).limiter.detector)


@pytest.mark.parametrize("text, reason", [(None, "does not exist"),
                                          ("[[spec]\nname = 1", "cannot be read")])
def test_missing_or_garbled_limits_fail(tmp_path, text, reason):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(DetectorError, match=reason):
        limiter.threshold_window(path, load_spec(SPEC).limiter.detector)


# ----------------------------------------------------------------------------
# Ratio window
# ----------------------------------------------------------------------------

COLD = {"low": 0.755, "high": 0.772}
HOT = {"low": 0.556, "high": 0.575}


def _ratio(order):
    corners_vbe = dict(order)
    return limiter.ratio_window({name: vbe["low"] for name, vbe in corners_vbe.items()},
                                {name: vbe["high"] for name, vbe in corners_vbe.items()},
                                WINDOW, OFFSET_V)


@pytest.mark.parametrize("order", [[("cold", COLD), ("hot", HOT)], [("hot", HOT), ("cold", COLD)]])
def test_ratio_window_in_both_orders(order):
    # The cold corner needs (0.772 + 0.01) / 1.88 and the hot one allows
    # (0.556 - 0.01) / 1.28, whichever comes first.
    found = _ratio(order)
    assert (found.least_corner, found.most_corner) == ("cold", "hot")
    assert found.least == pytest.approx(0.782 / 1.88)
    assert found.most == pytest.approx(0.546 / 1.28)
    assert found.least < found.middle < found.most


def test_ratio_window_tie_takes_the_first():
    found = _ratio([("first", COLD), ("second", COLD)])
    assert (found.least_corner, found.most_corner) == ("first", "first")


def test_no_ratio_fits():
    # VBE spread over temperature wider than the window allows
    hotter = {"low": 0.50, "high": 0.52}
    with pytest.raises(DetectorError, match="no divider ratio fits .* cut the dither"):
        _ratio([("cold", COLD), ("hot", hotter)])


@pytest.mark.parametrize("gap, fits", [(1e-6, True), (-1e-6, False)])
def test_ratio_window_just_past_closing(gap, fits):
    # the hot VBE at the low end at which the least and the most ratio meet
    closing = 1.28 * (0.782 / 1.88) + OFFSET_V
    hot = {"low": closing + gap, "high": 0.6}
    if fits:
        found = _ratio([("cold", COLD), ("hot", hot)])
        assert found.most - found.least == pytest.approx(gap / 1.28, rel=1e-3)
    else:
        with pytest.raises(DetectorError, match="no divider ratio fits"):
            _ratio([("cold", COLD), ("hot", hot)])


def test_ratio_window_needs_every_corner():
    with pytest.raises(DetectorError, match="every corner"):
        limiter.ratio_window({"a": 0.7}, {"b": 0.7}, WINDOW, OFFSET_V)


# ----------------------------------------------------------------------------
# Thresholds against the window
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
def test_thresholds_pick_the_extremes_in_both_orders(reverse):
    rising = {"cold": 1.85, "hot": 1.35}
    falling = {"cold": 1.80, "hot": 1.30}
    if reverse:
        rising, falling = dict(reversed(rising.items())), dict(reversed(falling.items()))
    assert limiter.check_thresholds(rising, falling, WINDOW) == ("cold", "hot")


@pytest.mark.parametrize("rising, fits", [(1.8799, True), (1.88, True), (1.8801, False)])
def test_rising_threshold_just_past_the_high_end(rising, fits):
    thresholds = ({"cold": rising, "hot": 1.35}, {"cold": 1.8, "hot": 1.30})
    if fits:
        limiter.check_thresholds(*thresholds, WINDOW)
    else:
        with pytest.raises(DetectorError, match="rising threshold at cold .* over the window"):
            limiter.check_thresholds(*thresholds, WINDOW)


@pytest.mark.parametrize("falling, fits", [(1.2801, True), (1.28, True), (1.2799, False)])
def test_falling_threshold_just_past_the_low_end(falling, fits):
    thresholds = ({"cold": 1.85, "hot": 1.35}, {"cold": 1.8, "hot": falling})
    if fits:
        limiter.check_thresholds(*thresholds, WINDOW)
    else:
        with pytest.raises(DetectorError, match="falling threshold at hot .* under the window"):
            limiter.check_thresholds(*thresholds, WINDOW)


def test_thresholds_need_every_corner():
    with pytest.raises(DetectorError, match="every corner"):
        limiter.check_thresholds({"a": 1.5}, {}, WINDOW)


# ----------------------------------------------------------------------------
# Lengths
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
def test_lengths_draw_the_current_at_the_heaviest_corner(reverse):
    ohm_per_um = {"cold": 7600.0, "hot": 7000.0}
    vbe = {"cold": 0.75, "hot": 0.55}
    if reverse:
        ohm_per_um, vbe = dict(reversed(ohm_per_um.items())), dict(reversed(vbe.items()))
    divider, bias = limiter.lengths(1.2, 90e-9, 0.25, ohm_per_um, vbe)

    # hand value: the divider takes 22.5 nA at the hot corner, 1.2 V / 22.5 nA / 7000
    assert divider == pytest.approx(1.2 / 22.5e-9 / 7000, abs=0.005)
    currents = {name: 1.2 / (ohm_per_um[name] * divider)
                + (1.2 - vbe[name]) / (ohm_per_um[name] * bias) for name in vbe}
    assert max(currents.values()) == pytest.approx(90e-9, rel=1e-5)
    assert max(currents, key=currents.get) == "hot"


def test_split_on_the_grid():
    top, bottom = limiter.split(7233.825, 0.421455)
    assert top + bottom == pytest.approx(7233.825)
    for length in (top, bottom):
        assert round(length / 0.005, 6) == round(length / 0.005)
    assert bottom / (top + bottom) == pytest.approx(0.421455, abs=1e-6)


# ----------------------------------------------------------------------------
# Committed sizing
# ----------------------------------------------------------------------------

def _record():
    return json.loads(SIZING.read_text())["limiter"]["detector"]


def test_committed_include_follows_sizing_json():
    assert INCLUDE.read_text() == limiter.include_text(_record())


def test_committed_thresholds_inside_the_window():
    record = _record()
    window = Window(*record["window_v"])
    rising = {name: figures["rising_v"] for name, figures in record["corners"].items()}
    falling = {name: figures["falling_v"] for name, figures in record["corners"].items()}
    limiter.check_thresholds(rising, falling, window)
    assert record["ratio"]["least"] < record["ratio"]["chosen"] < record["ratio"]["most"]


def test_committed_thresholds_against_ratio_and_vbe():
    # VL_th = (VBE at VL_th +- offset) / ratio, from the figures the tool kept
    record = _record()
    offset = record["comparator"]["offset_v"]
    for figures in record["corners"].values():
        assert (figures["vbe_rising_v"] + offset) / figures["ratio_rising"] \
            == pytest.approx(figures["rising_v"], abs=1e-4)
        assert (figures["vbe_falling_v"] - offset) / figures["ratio_falling"] \
            == pytest.approx(figures["falling_v"], abs=1e-4)


def test_committed_compensation():
    # C1 R1 = C2 R2, with C2 counting the resistors' capacitance at the midpoint
    capacitors = _record()["capacitors"]
    assert capacitors["time_constant_top_s"] == pytest.approx(
        capacitors["time_constant_bottom_s"], rel=0.01)


# ----------------------------------------------------------------------------
# Sizing runs
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def corner_set():
    return corners.pick(corners.read_corners(LIMITS), list(load_spec(SPEC).corners))


def test_sizing_reproduces_the_committed_detector(corner_set, tmp_path):
    found = limiter.size(load_spec(SPEC), corner_set, tmp_path)
    record = _record()
    assert found["resistor"] == record["resistor"]
    assert found["capacitors"]["top_side_um"] == record["capacitors"]["top_side_um"]
    assert found["ratio"] == record["ratio"]
    heaviest = found["corners"][found["heaviest"]]["current_a"]
    assert heaviest <= load_spec(SPEC).output.detector_budget_a


def test_sizing_with_no_ratio_stops(corner_set, tmp_path):
    # 1.2 + 0.25 + 0.02 = 1.47 V leaves a window of 1.28:1, under the
    # 1.39:1 that VBE spans over temperature
    spec = spec_with(tmp_path, dither="250 mV")
    with pytest.raises(DetectorError, match="no divider ratio fits the threshold window 1.470"):
        limiter.size(spec, corner_set, tmp_path / "runs")


def test_cli_reports_no_ratio(tmp_path, capsys):
    data = yaml.safe_load(SPEC.read_text())
    data["limiter"]["detector"]["dither"] = "250 mV"
    spec = tmp_path / "spec.yaml"
    spec.write_text(yaml.safe_dump(data))
    sizing = tmp_path / "sizing.json"
    sizing.write_text(SIZING.read_text())
    code = cli.main(["limiter", str(spec), "--sizing", str(sizing),
                     "--include", str(tmp_path / "sizes.sp"), "--build", str(tmp_path / "runs")])
    assert code == 2
    assert "no divider ratio fits" in capsys.readouterr().err
    assert sizing.read_text() == SIZING.read_text()
    assert not (tmp_path / "sizes.sp").exists()


# ----------------------------------------------------------------------------
# VBE against a second simulation and a hand value
# ----------------------------------------------------------------------------

PNP_DECK = """vbe of the pnp from a current source
{header}
Ibias 0 vbe {{ibias}}
Xpnp 0 0 vbe sky130_fd_pr__pnp_05v5_W0p68L0p68
.param ibias = {current}
.control
set num_threads=1
op
echo "vbe = $&v(vbe)"
alterparam ibias = {tenfold}
reset
op
echo "vbe_tenfold = $&v(vbe)"
.endc
.end
"""


def test_vbe_against_a_current_source_and_a_decade(corner_set, tmp_path):
    spec = load_spec(SPEC)
    nominal = corner_set[0]
    figures = limiter.run(spec, [nominal], tmp_path, None,
                          {"l_top": 1000, "l_bottom": 1000, "l_bias": 1000}, "trial")[nominal.name]
    current = figures["i_bias"]
    deck = tmp_path / "pnp.sp"
    deck.write_text(PNP_DECK.format(header=corners.model_header(spec.kit, nominal),
                                    current=f"{current:.9g}", tenfold=f"{10 * current:.9g}"))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line
                  and line.split(" = ")[0] in ("vbe", "vbe_tenfold"))
    assert set(values) == {"vbe", "vbe_tenfold"}, result.stdout[-2000:]

    # the same bias from a current source gives the same VBE
    assert float(values["vbe"]) == pytest.approx(figures["vbe_at_vl"], abs=0.5e-3)

    # a decade of current moves VBE by nf kT/q ln 10, 61.2 mV at 27 C (nf 1.028)
    decade = 1.028 * 1.380649e-23 * (273.15 + nominal.temp_c) / 1.602176634e-19 * math.log(10)
    assert float(values["vbe_tenfold"]) - float(values["vbe"]) == pytest.approx(decade, abs=2e-3)
