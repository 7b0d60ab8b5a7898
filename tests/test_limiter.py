# ============================================================================
# test_limiter.py              Detector sizing of the limiter
# ============================================================================

import dataclasses
import json
import math
import os
import shutil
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
INCLUDE = ROOT / "benches/limiter_sizes.sp"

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
    assert INCLUDE.read_text() == limiter.include_text(json.loads(SIZING.read_text())["limiter"])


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
    found = limiter.size_detector(load_spec(SPEC), corner_set, tmp_path)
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
        limiter.size_detector(spec, corner_set, tmp_path / "runs")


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


# ----------------------------------------------------------------------------
# Switch: Thevenin source at the pins
# ----------------------------------------------------------------------------

THEVENIN_DECK = """thevenin source at the die pins
.include {root}/benches/harness.sp
.include {root}/benches/source.sp
.control
set num_threads=1
alterparam pav_dbm = 5
reset
ac lin 1 915meg 915meg
let open_re = real(v(rfp) - v(rfn))
let open_im = imag(v(rfp) - v(rfn))
echo "open_re = $&open_re"
echo "open_im = $&open_im"
destroy all
.endc
.end
"""

SHORT_LINE = "Vshort rfp rfn 0\n"


def test_thevenin_against_the_harness_in_ngspice(tmp_path):
    # The open-circuit voltage at the pins from the harness's own source,
    # match, bond wires and pads (ESD paths of 10 Mohm included), against
    # the scikit-rf network of the committed match. The harness's AC
    # sources give each leg half the source amplitude, as the sine does.
    spec = load_spec(SPEC)
    record = json.loads(SIZING.read_text())["match"]
    v_th, z_th = limiter.thevenin(record["topology"], record["values"],
                                  limiter.match.MatchParams.from_spec(spec), 5)
    text = THEVENIN_DECK.format(root=ROOT)
    shorted = text.replace(".control", SHORT_LINE + ".control").replace(
        "let open_re = real(v(rfp) - v(rfn))", "let open_re = real(i(Vshort))").replace(
        "let open_im = imag(v(rfp) - v(rfn))", "let open_im = imag(i(Vshort))")
    found = []
    for name, deck_text in (("open", text), ("short", shorted)):
        deck = tmp_path / f"{name}.sp"
        deck.write_text(deck_text)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                                capture_output=True, text=True, timeout=60)
        values = dict(line.split(" = ") for line in result.stdout.splitlines()
                      if line.startswith(("open_re = ", "open_im = ")))
        found.append(complex(float(values["open_re"]), float(values["open_im"])))
    open_v, short_a = found
    assert abs(v_th - open_v) <= 0.01 * abs(open_v)
    assert abs(z_th - open_v / short_a) <= 0.01 * abs(z_th)


@pytest.mark.parametrize("needed, expected", [(4.0, 3 / 100), (0.5, 0.0), (1.0, 0.0)])
def test_conductance_against_hand_values(needed, expected):
    # a 100 ohm source and no load: 1 + 100 G = V / A
    assert limiter.conductance_needed(1.0, 100, 0, 1 / needed) == pytest.approx(expected)


def test_conductance_holds_the_amplitude():
    v_th, z_th, y_load = 2.07 - 0.3j, 294 + 1503j, 2e-5 + 6.5e-4j
    conductance = limiter.conductance_needed(v_th, z_th, y_load, 0.45)
    assert abs(v_th / (1 + z_th * (y_load + conductance))) == pytest.approx(0.45, rel=1e-9)


def test_conductance_of_no_amplitude_is_refused():
    with pytest.raises(DetectorError, match="above 0 V"):
        limiter.conductance_needed(1.0, 100, 0, 0)


# ----------------------------------------------------------------------------
# Switch: picking and budgets
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("current, held", [(99.99e-9, True), (100e-9, True), (100.01e-9, False)])
def test_clamp_just_past_its_current(current, held):
    delivered = {1.0: {"ss_85": current, "tt_27": 10e-9}, 1.2: {"ss_85": 20e-9, "tt_27": 5e-9}}
    found = limiter.least_within([1.2, 1.0], delivered, 100e-9)
    assert found[0] == (1.0 if held else 1.2)


@pytest.mark.parametrize("reverse", [False, True])
def test_clamp_judges_the_worst_corner_in_both_orders(reverse):
    rows = [("ss_85", 150e-9), ("ff_85", -50e-9)]
    delivered = {1.0: dict(reversed(rows) if reverse else rows)}
    assert limiter.least_within([1.0], delivered, 100e-9) is None
    with pytest.raises(DetectorError, match="150.0 nA at ss_85"):
        limiter.check_clamp(1.0, delivered[1.0], 100e-9)


@pytest.mark.parametrize("stress, fits", [(1.8999, True), (1.90, True), (1.9001, False)])
def test_stress_just_past_its_budget(stress, fits):
    values = {"ff_85": stress, "ss_m20": 1.5}
    if fits:
        assert limiter.check_stress(values, 1.90) == "ff_85"
    else:
        with pytest.raises(DetectorError, match="gate to drain at ff_85"):
            limiter.check_stress(values, 1.90)


@pytest.mark.parametrize("off, fits", [(9.999e-15, True), (10e-15, True), (10.001e-15, False)])
def test_off_capacitance_just_past_its_share(off, fits):
    if fits:
        limiter.check_off_capacitance(off, 100e-15, 0.1)
    else:
        with pytest.raises(DetectorError, match="off capacitance"):
            limiter.check_off_capacitance(off, 100e-15, 0.1)


def test_off_capacitance_from_the_extracted_input():
    # 112 fF at the pins with seven units of 2 um at 0.3 fF/um built in leaves
    # 107.8 fF of rectifier, and seven units of 1 um add 2.1 fF to it
    spec = load_spec(SPEC)
    omega = 2 * math.pi * spec.carrier.frequency_hz
    record = {"w_um": 1.0, "off_capacitance_f_um": 0.3e-15}
    limiter.off_capacitance(spec, record, 2.0, complex(1e-5, omega * 112e-15))
    assert record["rectifier_input_f"] == pytest.approx(107.8e-15, rel=1e-6, abs=0)
    assert record["off_capacitance_f"] == pytest.approx(2.1e-15, rel=1e-6, abs=0)
    record["w_um"] = 6.0
    with pytest.raises(DetectorError, match="off capacitance 12.60 fF"):
        limiter.off_capacitance(spec, record, 2.0, complex(1e-5, omega * 112e-15))


# ----------------------------------------------------------------------------
# Switch: off capacitance against the kit's parameters
# ----------------------------------------------------------------------------

# Capacitance parameters of sky130_fd_pr__nfet_01v8 at tt, alike in every bin
# of the kit's libs.tech/combined/continuous/models_fet.spice, which the tt
# section of the combined library loads. Its factors sw_func_tox_lv_ratio and
# sw_func_nsd_pw_cj are 1 at tt (parameters_fet_tt.spice, models_global.spice).
CGDO_F_M  = 2.449068e-10    # cgdo, gate-drain overlap
CF_F_M    = 1.4067e-12      # cf, fringe, which BSIM4 adds to the overlap
CJ_F_M2   = 1.35e-3         # cjs = sw_nsd_pw_cj, junction per area
CJSW_F_M  = 3.67354204e-11  # cjsws, field sidewall per length
CJSWG_F_M = 2.38232788e-10  # cjswgs, gate-edge sidewall per length

# The subcircuit gives ad = 0 and pd = 0 by default, and with permod = 1 the
# field sidewall is pd - W, clamped at 0. dwc = 0 keeps the capacitive width
# at W. tcjswg is 0, so 27 C against tnom = 30 C moves no term that remains.
WIDTH_M       = 1e-6
DRAIN_AREA_M2 = 0.0
FIELD_EDGE_M  = 0.0

# 0.4845 fF for one device's drain, 0.2423 fF across the pins of a unit
HAND_DRAIN_F_UM = (CJ_F_M2 * DRAIN_AREA_M2 + CJSW_F_M * FIELD_EDGE_M
                   + (CJSWG_F_M + CGDO_F_M + CF_F_M) * WIDTH_M)
HAND_OFF_F_UM   = HAND_DRAIN_F_UM / 2

OFF_TOLERANCE = 0.2
OFF_FOLDER    = ROOT / "build" / "limiter_off_capacitance"


def test_off_capacitance_against_the_kit():
    # the probe deck with one more device whose drain alone is driven
    spec = load_spec(SPEC)
    switch = spec.limiter.switch
    frequency = spec.carrier.frequency_hz
    circuit = limiter.probe_deck(spec) + (
        "Vsingle single 0 dc 0 ac 1\n"
        f"Xsingle single 0 0 0 {switch.model} w=1 l={switch.l_um}\n")
    analysis = limiter.probe_analysis(spec) + (
        f"ac lin 1 {frequency:g} {frequency:g}\n"
        f"let c_drain_um = -imag(i(Vsingle))/(2*pi*{frequency:g})\n"
        + limiter._keep(["c_drain_um"]))
    sweep = limiter.batch.Sweep("off capacitance", circuit, analysis,
                                ["c_off_um", "c_drain_um"], [{}], seed=spec.evaluations.seed)

    shutil.rmtree(OFF_FOLDER, ignore_errors=True)
    nominal = corners.pick(corners.read_corners(LIMITS), ["tt_27"])
    figures = limiter.batch.run(sweep, spec.kit, nominal, OFF_FOLDER)["tt_27"][0]

    # abs=0 because approx's default absolute tolerance of 1e-12 passes any
    # figure in femtofarads
    assert figures["c_off_um"] == pytest.approx(HAND_OFF_F_UM, rel=OFF_TOLERANCE, abs=0)
    assert 1.6 <= figures["c_drain_um"] / figures["c_off_um"] <= 2.4


# ----------------------------------------------------------------------------
# Release clock
# ----------------------------------------------------------------------------

def limiter_spec_clock():
    return load_spec(SPEC).limiter.clock


def _clock(**changes):
    return dataclasses.replace(limiter_spec_clock(), **changes)


def test_release_clock_against_hand_values():
    # seven codes in 2.5 us at the slow end: 2.8 MHz, so 4 MHz and 5.2 MHz;
    # 240 fF x 1.95 V x 5.2 MHz = 2.4336 uA, and the dither is
    # (1 uA x 2.5 us + 7 x 240 fF x 1.95 V) / 100 pF = 57.76 mV
    choice = limiter.release_clock(limiter_spec_clock(), 1e-6, 1.95, 0.06)
    assert choice.frequency_hz == pytest.approx(4e6)
    assert (choice.slow_hz, choice.fast_hz) == pytest.approx((2.8e6, 5.2e6))
    assert choice.current_a == pytest.approx(2.4336e-6)
    assert choice.dither_v == pytest.approx(0.05776)


def test_release_clock_of_the_plan_breaks_its_current_budget():
    # 250 fF x 1.95 V x 5.2 MHz = 2.535 uA, over 2.5 uA
    with pytest.raises(DetectorError, match="2.535 uA at 1.95 V, over the budget of 2.5 uA"):
        limiter.release_clock(_clock(capacitance_f=250e-15), 1e-6, 1.95, 0.06)


def test_release_clock_raised_by_the_dither():
    # 40 mV leaves 4 pC - 3.276 pC = 0.724 pC for IL, so 7 x 1 uA / 0.724 pC at
    # the slow end, which the current budget then refuses
    with pytest.raises(DetectorError, match="over the budget"):
        limiter.release_clock(limiter_spec_clock(), 1e-6, 1.95, 0.04)
    choice = limiter.release_clock(_clock(current_a=20e-6), 1e-6, 1.95, 0.04)
    assert choice.slow_hz == pytest.approx(7e-6 / (0.04 * 100e-12 - 7 * 240e-15 * 1.95))
    assert choice.dither_v == pytest.approx(0.04)


def test_release_clock_with_no_room_for_dither():
    with pytest.raises(DetectorError, match="leaves no room"):
        limiter.release_clock(limiter_spec_clock(), 1e-6, 1.95, 0.03)


# ----------------------------------------------------------------------------
# Switch: the rule of stress alone
# ----------------------------------------------------------------------------

# The least width of the model is the first the older rule tries
STRESS_ONLY_WIDTHS = [0.42]


def test_width_of_the_stress_only_rule_is_refused(tmp_path):
    # The older rule took the narrowest switch whose on segment keeps vdrv
    # plus half the clamped amplitude within 1.90 V, with VL at 1.95 V. At
    # the hot corners, where the switch is weakest and vdrv highest, the
    # block then still delivers far over 0.1 uA into the lowest threshold
    # (62 uA at ss_85 when the test was written, with 1.88 V of stress).
    spec = load_spec(SPEC)
    sizing = json.loads(SIZING.read_text())
    corner_set = corners.pick(corners.read_corners(LIMITS), ["ss_85", "ff_85"])
    text = limiter.switch_netlist(sizing, sizing["vdrv_stage"])
    stressed = limiter._clamp_runs(spec, text, corner_set, tmp_path, "stress",
                                   STRESS_ONLY_WIDTHS, 1.95)
    old_rule = next(width for width in STRESS_ONLY_WIDTHS
                    if all(max(figures["stress_p"], figures["stress_n"]) <= 1.90
                           for figures in stressed[width].values()))
    clamped = limiter._clamp_runs(spec, text, corner_set, tmp_path, "clamp", [old_rule], 1.28)
    delivered = {corner: figures["il_late"] for corner, figures in clamped[old_rule].items()}
    with pytest.raises(DetectorError, match="over the clamp strength"):
        limiter.check_clamp(old_rule, delivered, spec.limiter.clamp.current_a)


@pytest.mark.parametrize("stress, least", [(1.8999, 1.92), (1.90, 1.92), (1.9001, 1.97)])
@pytest.mark.parametrize("reverse", [False, True])
def test_width_of_the_stress_just_past_its_budget(stress, least, reverse):
    # the wider unit keeps its segment further within the budget
    rows = [("ss_85", stress), ("tt_m20", 1.7)]
    figures = {1.92: dict(reversed(rows) if reverse else rows),
               1.97: {"ss_85": 1.85, "tt_m20": 1.6}}
    widths = [1.97, 1.92] if reverse else [1.92, 1.97]
    assert limiter.least_within(widths, figures, 1.90)[0] == least


def test_refining_widths_lie_between_and_leave_out_those_tried():
    # the stress search of the committed sizing refined from 2.54 to 2.85 um
    assert limiter.between(2.54, 2.85, 0.42, [2.54, 2.85]) == [2.6, 2.66, 2.73, 2.79]
    assert limiter.between(2.54, 2.85, 0.42, [2.54, 2.66, 2.85]) == [2.6, 2.73, 2.79]


@pytest.mark.parametrize("segments, codes", [([1, 2, 4], (7, 1)), ([4, 1, 2], (7, 2)),
                                             ([2, 4, 1], (7, 4))])
def test_stress_codes_take_the_smallest_segment_alone(segments, codes):
    assert limiter.stress_codes(segments) == codes


@pytest.mark.parametrize("code, gates", [(None, "vdrv vdrv vdrv"), (7, "vdrv vdrv vdrv"),
                                         (1, "vdrv 0 0"), (6, "0 vdrv vdrv")])
def test_clamp_deck_drives_the_gates_of_its_code(code, gates, tmp_path):
    spec = load_spec(SPEC)
    deck = limiter.clamp_deck(spec, "", tmp_path, code)
    assert f"Xdut rfp rfn vl 0 vdrv {gates} harvester" in deck.splitlines()


# Unit width and tap of the sizing of 5895698, which the overstress case of
# the release at +5 dBm failed at ss_m20
OLD_TAP, OLD_WIDTH_UM = 3, 1.04


def test_old_tap_fails_the_stress_with_the_smallest_segment_alone(tmp_path):
    # At ss_27 with VL at 1.95 V the old switch held its gate within the
    # budget of the lower pin at code 7 (1.592 V when the test was written)
    # but not with sw0 alone (1.946 V)
    spec = load_spec(SPEC)
    sizing = json.loads(SIZING.read_text())
    corner_set = corners.pick(corners.read_corners(LIMITS), ["ss_27"])
    text = limiter.switch_netlist(sizing, OLD_TAP)
    stress = {}
    for code in limiter.stress_codes(spec.limiter.segments):
        figures = limiter._clamp_runs(spec, text, corner_set, tmp_path, f"stress{code}",
                                      [OLD_WIDTH_UM], 1.95, code)[OLD_WIDTH_UM]["ss_27"]
        stress[code] = max(figures["stress_p"], figures["stress_n"])
    assert stress[7] < spec.limiter.clamp.gate_drain_v < stress[1]
    with pytest.raises(DetectorError, match="ss_27"):
        limiter.check_stress({"ss_27": stress[1]}, spec.limiter.clamp.gate_drain_v)


def test_estimate_chain_settles_at_the_clamp_current(tmp_path):
    # At ss_m20 the chain with its pin junctions read 97.9 and
    # 102.2 nA 0.17 % of amplitude apart, and a search held to 1 % gave no
    # figure within its ten transients
    spec = load_spec(SPEC)
    sizing = json.loads(SIZING.read_text())
    corner_set = corners.pick(corners.read_corners(LIMITS), ["ss_m20"])
    path = tmp_path / "harvester.spice"
    path.write_text(limiter.switch_netlist(sizing, OLD_TAP, width_param=False))
    point, vdrv = limiter._chain(spec, path, corner_set, tmp_path, "chain",
                                 spec.limiter.clamp.current_a, 1.28, 0.5)["ss_m20"]
    assert point.il_a == pytest.approx(spec.limiter.clamp.current_a,
                                       rel=limiter.ESTIMATE_TOLERANCE)
    assert 0.5 < vdrv < 1.28


def test_switch_sizing_needs_the_match(tmp_path):
    sizing = json.loads(SIZING.read_text())
    del sizing["match"]
    spec = load_spec(SPEC)
    with pytest.raises(DetectorError, match="holds no match"):
        limiter.size_switch(spec, sizing, [], tmp_path,
                            limiter.threshold_window(LIMITS, spec.limiter.detector))


def test_garbled_clamp_run_names_its_point(tmp_path):
    # a clamp deck whose harness is missing prints no figure
    spec = load_spec(SPEC)
    sizing = json.loads(SIZING.read_text())
    nominal = corners.pick(corners.read_corners(LIMITS), ["tt_27"])
    deck = limiter.clamp_deck(spec, limiter.switch_netlist(sizing, 3), tmp_path)
    sweep = limiter.batch.Sweep("clamp", deck, limiter.clamp_analysis(), limiter.CLAMP_FIGURES,
                                [{"w_switch": 1.0, "vl_held": 1.28, "pav_dbm": 5}])
    with pytest.raises(limiter.batch.BatchError, match="point 0"):
        limiter.batch.run(sweep, spec.kit, nominal, tmp_path / "runs")
