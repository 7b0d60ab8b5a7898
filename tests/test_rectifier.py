# ============================================================================
# test_rectifier.py            Flow formulas and their simulations
# ============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from pumpsizer import batch, corners, rectifier
from pumpsizer.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
SPEC = ROOT / "designs/harvester915/spec.yaml"


# ----------------------------------------------------------------------------
# Stage count
# ----------------------------------------------------------------------------

def test_stage_count_matches_hand_value():
    # 1.2 / (0.3663 - 0.0996) = 4.50, so five stages
    assert rectifier.stage_count(1.2, 0.3663, 0.0996) == 5, \
        "stage count N differs from the hand calculation"


@pytest.mark.parametrize("vt_p, von, stages", [
    (0.34, 0.10, 5),        # 1.2 / 0.24 is exactly 5
    (0.3399, 0.10, 6),      # just past it
    (0.50, 0.20, 4),
])
def test_stage_count_at_whole_ratios(vt_p, von, stages):
    assert rectifier.stage_count(1.2, vt_p, von) == stages, \
        "stage count N differs from the hand calculation"


@pytest.mark.parametrize("von", [0.3663, 0.4])
def test_stage_count_refuses_no_headroom(von):
    with pytest.raises(rectifier.FlowError, match="not above Von"):
        rectifier.stage_count(1.2, 0.3663, von)


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

def test_width_ratio_scales_by_lengths():
    assert rectifier.width_ratio(3.45, 0.15, 0.35) == pytest.approx(8.05)


@pytest.mark.parametrize("value, least, size", [
    (1.8312, None, 1.83), (1.835, None, 1.84), (0.41, 0.42, 0.42), (0.4226, 0.42, 0.42), (0.41, 0.425, 0.43),
    (0.495, None, 0.50), (0.4949, None, 0.49),
])
def test_on_grid(value, least, size):
    assert rectifier.on_grid(value, least) == pytest.approx(size)


def test_mim_side_against_hand_value():
    # 2 fF/um2 on (22.2 + 0.15)^2 um2 is 0.99905 pF
    assert rectifier.mim_capacitance(22.2, 2e-15, 0.15) == pytest.approx(0.99905e-12, rel=1e-5)
    assert rectifier.mim_side_um(0.99905e-12, 2e-15, 0.15) == pytest.approx(22.2)


def test_kit_mim_constants():
    area, growth = corners.mim_constants("sky130A")
    assert (area, growth) == (pytest.approx(2e-15, rel=1e-6, abs=0), pytest.approx(0.15))


# ----------------------------------------------------------------------------
# Picking a worst or best
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, low, high", [
    ({"tt_27": 0.21, "ss_m20": 0.18}, "ss_m20", "tt_27"),
    ({"ss_m20": 0.18, "tt_27": 0.21}, "ss_m20", "tt_27"),
    ({"ff_85": 0.30, "tt_27": 0.10, "ss_27": 0.20}, "tt_27", "ff_85"),
    ({"tt_27": 0.10, "ss_27": 0.20, "ff_85": 0.30}, "tt_27", "ff_85"),
])
def test_least_and_greatest_in_both_orders(values, low, high):
    assert rectifier.least(values) == low
    assert rectifier.greatest(values) == high


@pytest.mark.parametrize("values, first", [
    ({"tt_27": 0.18, "ss_m20": 0.18, "ff_85": 0.30}, "tt_27"),
    ({"ss_m20": 0.18, "tt_27": 0.18, "ff_85": 0.30}, "ss_m20"),
])
def test_least_takes_the_first_of_a_tie(values, first):
    assert rectifier.least(values) == first


@pytest.mark.parametrize("values, first", [
    ({"tt_27": 0.30, "ss_m20": 0.30, "ff_85": 0.18}, "tt_27"),
    ({"ss_m20": 0.30, "tt_27": 0.30, "ff_85": 0.18}, "ss_m20"),
])
def test_greatest_takes_the_first_of_a_tie(values, first):
    assert rectifier.greatest(values) == first


@pytest.mark.parametrize("raw, width", [(0.41, 0.42), (0.43, 0.43), (23.76, 23.76), (24.24, 24.0)])
def test_pfet_width_just_past_each_bound(nominal, raw, width):
    # Wn = 2 um and a pfet range of 0.42 to 24 um: a ratio that puts Wp
    # under its least or over its greatest width is held at the bound, and
    # one a grid step or 1 % inside is kept.
    spec, corner = nominal
    ratio = raw / 2.0
    flow = rectifier.Flow(spec, corner, Path("unused"), 2e-15, 0.15)
    assert (spec.devices.pfet.w_um_min, spec.devices.pfet.w_um_max) == (0.42, 24.0)
    assert flow.pfet_width(2.0, ratio) == pytest.approx(width, abs=1e-9)


def test_picking_from_nothing_fails():
    with pytest.raises(rectifier.FlowError):
        rectifier.least({})
    with pytest.raises(rectifier.FlowError):
        rectifier.greatest({})


# ----------------------------------------------------------------------------
# Von asymptote
# ----------------------------------------------------------------------------

AMPLITUDES = [0.60, 0.65, 0.70, 0.75, 0.80, 0.85]


def test_von_asymptote_after_knee():
    vons = [0.45, 0.30, 0.13, 0.100, 0.098, 0.107]
    value, index = rectifier.von_asymptote(AMPLITUDES, vons)
    assert index == 3 and value == pytest.approx(0.099)


def test_von_asymptote_just_past_tolerance():
    # neighbours 5.1 mV apart are not flat, 4.9 mV apart are
    vons = [0.45, 0.30, 0.13, 0.100, 0.0951, 0.1100]
    with pytest.raises(rectifier.FlowError, match="does not settle"):
        rectifier.von_asymptote(AMPLITUDES, [0.45, 0.30, 0.13, 0.100, 0.1051, 0.1102])
    assert rectifier.von_asymptote(AMPLITUDES, vons)[1] == 3


def test_von_asymptote_needs_a_knee():
    with pytest.raises(rectifier.FlowError, match="knee"):
        rectifier.von_asymptote(AMPLITUDES, [0.60, 0.65, 0.70, 0.75, 0.80, 0.85])


def test_von_asymptote_refuses_short_or_unequal_input():
    with pytest.raises(rectifier.FlowError):
        rectifier.von_asymptote([0.6, 0.7], [0.3, 0.1])
    with pytest.raises(rectifier.FlowError):
        rectifier.von_asymptote(AMPLITUDES, [0.3, 0.1])


# ----------------------------------------------------------------------------
# Transmission and Bode-Fano
# ----------------------------------------------------------------------------

def test_conjugate_source_transmits_all():
    load = complex(737.2, -4702.1)
    assert rectifier.transmission(load, load.conjugate()) == pytest.approx(1)


def test_reflection_against_hand_value():
    # 100 ohm load on a 50 ohm source: (100 - 50) / 150
    assert rectifier.reflection(100, 50) == pytest.approx(1 / 3)
    assert rectifier.transmission(100, 50) == pytest.approx(8 / 9)


def test_parallel_q_against_hand_value():
    # 32.85 kohm in parallel with 35.93 fF at 915 MHz
    omega = 2 * math.pi * 915e6
    admittance = 1 / 32.85e3 + 1j * omega * 35.93e-15
    assert rectifier.parallel_q(1 / admittance) == pytest.approx(omega * 35.93e-15 * 32.85e3)


def test_bode_fano_against_hand_value():
    # 1 dB of mismatch loss is |Gamma| = 0.4535, ln(1/0.4535) = 0.7907
    # pi 915 / (26 0.7907) = 139.8
    assert rectifier.bode_fano_q(915e6, 902e6, 928e6, 1.0) == pytest.approx(139.8, abs=0.1)


# ----------------------------------------------------------------------------
# Simulated figures against decks written apart
# ----------------------------------------------------------------------------

def _ngspice(deck, name):
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            timeout=300, cwd=deck.parent)
    match = re.search(rf"^{name} = (\S+)", result.stdout, re.M)
    assert match, f"{deck.name} printed no {name}"
    return float(match.group(1))


@pytest.fixture(scope="module")
def nominal():
    spec = load_spec(SPEC)
    corner = corners.pick(corners.read_corners(spec.limits), ["tt_27"])
    return spec, corner


def test_vt_p_against_deck_written_apart(nominal, tmp_path):
    spec, corner = nominal
    sweep = batch.Sweep("vt_p", rectifier.device_deck(spec), rectifier.DEVICE_ANALYSIS,
                        rectifier.DEVICE_FIGURES, [{"wn": 1.83, "wp": 14.8}])
    tool = batch.run(sweep, spec.kit, corner, tmp_path)["tt_27"][0]["vt_p"]
    apart = _ngspice(CASES / "vt_p.sp", "vt_p")
    assert tool == pytest.approx(apart, abs=0.002), "Vt,p differs from the deck written apart"


def test_von_against_deck_written_apart(nominal, tmp_path):
    spec, corner = nominal
    sweep = batch.Sweep("von", rectifier.single_stage_deck(spec), rectifier.SINGLE_ANALYSIS,
                        rectifier.SINGLE_FIGURES,
                        [{"vin": 0.8, "wn": 1.83, "wp": 14.8, "side": 18.45}])
    tool = batch.run(sweep, spec.kit, corner, tmp_path)["tt_27"][0]["von"]
    apart = _ngspice(CASES / "single_stage.sp", "von")
    assert tool == pytest.approx(apart, abs=0.005), "Von differs from the deck written apart"


def test_width_ratio_against_deck_written_apart(nominal, tmp_path):
    spec, corner = nominal
    sweep = batch.Sweep("ratio", rectifier.device_deck(spec), rectifier.DEVICE_ANALYSIS,
                        rectifier.DEVICE_FIGURES, [{"wn": 1.83, "wp": 4.27}])
    tool = batch.run(sweep, spec.kit, corner, tmp_path)["tt_27"][0]["per_square_ratio"]
    apart = _ngspice(CASES / "mobility.sp", "ratio")
    assert tool == pytest.approx(apart, rel=0.02), "current ratio differs from the deck written apart"


def _tank_current(spec, corner, folder, amplitude_v, steps):
    """Mean IL of the tank stand-in over the chain's second window at one
    amplitude and step."""
    analysis = (rectifier._periods_control(rectifier.CHAIN_PERIODS)
                + f"let t_step = period/{steps}\n"
                + "tran $&t_step $&t_end 0 $&t_step\n"
                + "meas tran il avg i(Vvl) from=$&t_middle to=$&t_end\n")
    circuit = "\n".join([".param vin=0.6", *rectifier.drive_lines(spec),
                         (CASES / "chain_tank.sp").read_text()])
    sweep = batch.Sweep("tank", circuit, analysis, ["il"], [{"vin": amplitude_v}])
    return batch.run(sweep, spec.kit, corner, folder)["tt_27"][0]["il"]


def test_chain_search_is_read_at_the_fine_step(nominal, tmp_path):
    # The search settles within 1 % at the coarse step first, and the same
    # amplitude then lies 6 % over the target at the fine one.
    spec, corner = nominal
    circuit = "\n".join([".param vin=0.6", *rectifier.drive_lines(spec),
                         (CASES / "chain_tank.sp").read_text()])
    sweep = batch.Sweep("chain", circuit, rectifier.CHAIN_ANALYSIS, rectifier.CHAIN_FIGURES,
                        [{"vin_first": 0.5}])
    figures = batch.run(sweep, spec.kit, corner, tmp_path / "search")["tt_27"][0]
    target = spec.output.il_a + spec.output.detector_budget_a
    assert figures["settled"] == 1 and figures["steps"] == rectifier.FINE_STEPS
    assert figures["il"] == pytest.approx(target, rel=rectifier.IL_TOLERANCE)

    amplitude = figures["amplitude"]
    fine = _tank_current(spec, corner, tmp_path / "fine", amplitude, rectifier.FINE_STEPS)
    coarse = _tank_current(spec, corner, tmp_path / "coarse", amplitude, rectifier.STEPS_A_PERIOD)
    assert fine == pytest.approx(target, rel=rectifier.IL_TOLERANCE)
    assert coarse > target * (1 + 3 * rectifier.IL_TOLERANCE)


def _tank_search(spec, corner, folder, case, vin_first, analysis=rectifier.CHAIN_ANALYSIS):
    circuit = "\n".join([".param vin=0.6", *rectifier.drive_lines(spec),
                         (CASES / case).read_text()])
    sweep = batch.Sweep("chain", circuit, analysis, rectifier.CHAIN_FIGURES,
                        [{"vin_first": vin_first}])
    return batch.run(sweep, spec.kit, corner, folder)["tt_27"][0]


@pytest.mark.parametrize("vin_first", [0.5, 1.2])
def test_chain_search_where_the_fine_step_reads_higher(nominal, tmp_path, vin_first):
    # Under the carrier the tank reads about 7 % higher at the fine step.
    # The search once took its first fine step along a slope from a coarse
    # point, so from 1.2 V it stepped away and ran out of transients.
    spec, corner = nominal
    figures = _tank_search(spec, corner, tmp_path, "chain_tank_low.sp", vin_first)
    target = spec.output.il_a + spec.output.detector_budget_a
    assert figures["settled"] == 1 and figures["steps"] == rectifier.FINE_STEPS
    assert figures["il"] == pytest.approx(target, rel=rectifier.IL_TOLERANCE)


def test_unsettled_chain_search_keeps_its_last_figures(nominal, tmp_path):
    # With one transient the search cannot settle, and the point must still
    # print its figures so that the flow names it
    spec, corner = nominal
    analysis = rectifier.CHAIN_ANALYSIS.replace(f"while tries < {rectifier.SEARCH_MOST}",
                                                "while tries < 1").replace(
        f"if tries < {rectifier.SEARCH_MOST}", "if tries < 1")
    figures = _tank_search(spec, corner, tmp_path, "chain_tank_low.sp", 1.2, analysis)
    assert figures["settled"] == 0 and figures["tries"] == 1
    with pytest.raises(rectifier.FlowError, match="IL did not reach its target"):
        rectifier.read_chain("tt_27", {"wn": 2.0}, figures)


# ----------------------------------------------------------------------------
# Picking the refined point
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("entries", [
    [("a", 0.20, 5.0), ("b", 0.25, 9.0), ("c", 0.22, 7.0)],
    [("c", 0.22, 7.0), ("b", 0.25, 9.0), ("a", 0.20, 5.0)],
])
def test_best_within_in_both_orders(entries):
    def score(entry):
        return entry[1]

    def q_of(entry):
        return entry[2]

    assert rectifier.best_within(entries, score)[0] == "b"
    assert rectifier.best_within(entries, score, q_of, 9.0)[0] == "b"
    assert rectifier.best_within(entries, score, q_of, 8.99)[0] == "c"
    assert rectifier.best_within(entries, score, q_of, 4.99) is None


# ----------------------------------------------------------------------------
# Reading a chain point
# ----------------------------------------------------------------------------

CHAIN = {"settled": 1, "tries": 3, "amplitude": 0.5945, "il": 1.1e-6, "il_first": 1.1e-6,
         "p_in": 5.75e-6, "z_real": 737.2, "z_imag": -4702.1, "efficiency": 0.2296}
POINT = {"wn": 2.0, "wp": 6.0, "side": 22.2}


def test_chain_point_reads_its_figures():
    point = rectifier.read_chain("tt_27", POINT, CHAIN)
    assert point.z_ohm == complex(737.2, -4702.1)
    assert point.sigma_r(point.z_ohm.conjugate()) == pytest.approx(0.2296)


def test_chain_point_that_missed_its_target_is_named():
    with pytest.raises(rectifier.FlowError, match="corner ss_m20, wn=2, wp=6, side=22.2: IL did not"):
        rectifier.read_chain("ss_m20", POINT, {**CHAIN, "settled": 0})


@pytest.mark.parametrize("first, fails", [(1.1e-6 * 1.049, False), (1.1e-6 * 1.051, True),
                                          (1.1e-6 * 0.951, False), (1.1e-6 * 0.949, True)])
def test_chain_point_that_drifts_is_refused(first, fails):
    figures = {**CHAIN, "il_first": first}
    if fails:
        with pytest.raises(rectifier.FlowError, match="moved by"):
            rectifier.read_chain("tt_27", POINT, figures)
    else:
        rectifier.read_chain("tt_27", POINT, figures)


def test_chain_impedance_against_the_input_impedance_deck(nominal, tmp_path):
    # benches/input_impedance.sp on the schematic of the hand sizing (N 5,
    # 2/0.15 and 6/0.35 um, 22.2 um MIM) at tt_27 read 745.5 - j4700.7 ohm at
    # 0.595 V, where the block gave 1.107 uA, a run made before the tool
    # sized the block
    spec, corner = nominal
    sweep = batch.Sweep("chain", rectifier.chain_deck(spec, 5), rectifier.CHAIN_ANALYSIS,
                        rectifier.CHAIN_FIGURES,
                        [{"wn": 2.0, "wp": 6.0, "side": 22.2, "vin_first": 0.595}])
    figures = batch.run(sweep, spec.kit, corner, tmp_path)["tt_27"][0]
    point = rectifier.read_chain("tt_27", sweep.points[0], figures)
    assert point.amplitude == pytest.approx(0.595, abs=0.002)
    assert point.z_ohm.real == pytest.approx(745.5, rel=0.03)
    assert point.z_ohm.imag == pytest.approx(-4700.7, rel=0.01)
    assert point.efficiency == pytest.approx(1.2 * point.il_a / point.p_in_w)


# ----------------------------------------------------------------------------
# Points without a figure
# ----------------------------------------------------------------------------

CURVE = ([0.2, 0.4, 0.6], [0.1, 0.15, 0.2])


class FailingFlow(rectifier.Flow):
    """A flow whose chain runs give set figures, failed points included,
    and whose every pair of lengths gives 5 stages."""

    def __init__(self, spec, corner_set, figures):
        super().__init__(spec, corner_set, Path("unused"), 2e-15, 0.15,
                         report=lambda message: self.reports.append(message))
        self.figures = figures
        self.reports = []
        self.stages = 5
        self.ratio = 0.5
        self.first_amplitude = 0.6
        self.measure_lengths([self.start], "lengths")

    def measure_lengths(self, pairs, step):
        for pair in pairs:
            self.lengths.setdefault(pair, rectifier.Lengths(*pair, vt_p=0.4, ratio=0.5, von=0.1,
                                                            stages=5, curve=CURVE))

    def leak(self, title, sizes, step):
        pass

    def _run(self, title, circuit, analysis, figures, points, corner_set, step,
             allow_failed=False):
        assert allow_failed
        return {corner.name: [self.figures(corner.name, index) for index in range(len(points))]
                for corner in corner_set}


def _failed(name, index):
    return batch.PointFailed(f"batch: corner {name}, point {index} (wn=2) printed nothing")


@pytest.mark.parametrize("place", [0, -1])
def test_point_without_a_figure_is_scored_infeasible(nominal, place):
    spec, corner = nominal
    count = 4
    failed = range(count)[place]

    def figures(name, index):
        if index == failed:
            return _failed(name, index)
        return {**CHAIN, "efficiency": 0.2 + 0.01 * index}

    flow = FailingFlow(spec, corner, figures)
    results = flow.chain("refine", [(2.0, 0.3, 0.5e-12)] * count, corner, "refinement")
    points = results["tt_27"]
    assert points[failed] is None
    assert all(point is not None for index, point in enumerate(points) if index != failed)
    assert flow.sigma_r({"tt_27": points[failed]}) == {"tt_27": -math.inf}
    assert len(flow.reports) == 1 and f"corner tt_27, point {failed} (wn=2)" in flow.reports[0]
    assert flow.record["failed_points"] == [flow.reports[0].split(": ", 1)[1]]


def test_unsettled_point_is_scored_infeasible(nominal):
    spec, corner = nominal
    flow = FailingFlow(spec, corner, lambda name, index: {**CHAIN, "settled": index})
    points = flow.chain("refine", [(2.0, 0.3, 0.5e-12)] * 2, corner, "refinement")["tt_27"]
    assert points[0] is None and points[1] is not None
    assert "IL did not reach its target" in flow.reports[0]


@pytest.mark.parametrize("place", [0, -1])
def test_refinement_goes_on_past_a_point_without_a_figure(nominal, place):
    spec, corner = nominal
    count = spec.evaluations.refinement - 2 * (spec.evaluations.refinement // 4)

    def figures(name, index):
        if index == range(count)[place]:
            return _failed(name, index)
        return {**CHAIN, "efficiency": 0.2 + 0.001 * index}

    flow = FailingFlow(spec, corner, figures)
    best = flow.refine_at(["tt_27"], 1)
    assert best[1] > -math.inf
    assert len(flow.feasible()) == len(flow.evaluated) - len(flow.reports)
    assert flow.reports


def test_pass_without_any_figure_fails(nominal):
    spec, corner = nominal
    flow = FailingFlow(spec, corner, _failed)
    with pytest.raises(rectifier.FlowError, match="no point gave a figure at every corner"):
        flow.refine_at(["tt_27"], 1)


def test_first_pass_without_a_figure_fails(nominal):
    spec, corner = nominal
    flow = FailingFlow(spec, corner, _failed)
    flow.von_curves = {"tt_27": ([0.2, 0.4, 0.6], [0.1, 0.15, 0.2])}
    with pytest.raises(rectifier.FlowError, match="first pass: the trial point gave no figure"):
        flow.first_pass()


# ----------------------------------------------------------------------------
# Refinement passes
# ----------------------------------------------------------------------------

class PassFlow(rectifier.Flow):
    """A flow whose chain and refinement give set efficiencies, all inputs
    equal, so Sigma_R is the efficiency itself."""

    def __init__(self, spec, corner_set, efficiencies):
        super().__init__(spec, corner_set, Path("unused"), 2e-15, 0.15)
        self.efficiencies = efficiencies
        self.asked = []

    def point(self, name):
        return rectifier.ChainPoint(name, 2.0, 0.6, 20.0, 0.6, 1.1e-6, 3e-6,
                                    complex(1000, -8000), self.efficiencies[name])

    def refine_at(self, names, number):
        self.asked.append(list(names))
        return (2.0, 0.3, 0.5e-12), 0.0, {name: self.point(name) for name in names}

    def chain(self, title, sizes, corner_set, step):
        return {corner.name: [self.point(corner.name)] for corner in corner_set}


@pytest.mark.parametrize("efficiencies, passes, worst", [
    ({"tt_27": 0.40, "ss_m20": 0.30, "ff_85": 0.35}, [["ff_85", "tt_27"], ["ss_m20", "ff_85", "tt_27"]],
     "ss_m20"),
    ({"ss_m20": 0.30, "ff_85": 0.35, "tt_27": 0.40}, [["ff_85", "tt_27"], ["ss_m20", "ff_85", "tt_27"]],
     "ss_m20"),
    ({"tt_27": 0.40, "ss_m20": 0.36, "ff_85": 0.35}, [["ff_85", "tt_27"]], "ff_85"),
    ({"tt_27": 0.30, "ss_m20": 0.36, "ff_85": 0.35}, [["ff_85", "tt_27"]], "tt_27"),
])
def test_refinement_adds_a_worse_corner_that_was_left_out(nominal, efficiencies, passes, worst):
    spec, _ = nominal
    corner_set = corners.pick(corners.read_corners(spec.limits), ["tt_27", "ss_m20", "ff_85"])
    flow = PassFlow(spec, corner_set, efficiencies)
    flow.worst = "ff_85"
    flow.refine()
    assert flow.asked == passes
    assert flow.record["passes"][-1]["worst_corner"] == worst


# ----------------------------------------------------------------------------
# Channel lengths and leakage
# ----------------------------------------------------------------------------

def _entry(name, score, leakage_na):
    return (name, score, leakage_na)


def _choose(entries, margin_db):
    return rectifier.least_leakage_within(
        entries, lambda entry: entry[1],
        lambda entry: None if entry[2] is None else entry[2] * 1e-9, margin_db)


# Sigma_R 0.40 against 0.38 is 0.2228 dB of worst sensitivity
GAP_DB = 10 * math.log10(0.40 / 0.38)


@pytest.mark.parametrize("order", [1, -1])
def test_leaky_point_beats_a_tight_one_outside_the_margin(order):
    entries = [_entry("leaky", 0.40, 120.0), _entry("tight", 0.38, 15.0)][::order]
    assert _choose(entries, GAP_DB - 1e-6)[0] == "leaky"


@pytest.mark.parametrize("order", [1, -1])
def test_tight_point_inside_the_margin_beats_a_leaky_one(order):
    entries = [_entry("leaky", 0.40, 120.0), _entry("tight", 0.38, 15.0)][::order]
    assert _choose(entries, GAP_DB + 1e-6)[0] == "tight"


@pytest.mark.parametrize("order", [1, -1])
def test_margin_just_past_each_points_difference(order):
    entries = [_entry("best", 0.40, 120.0), _entry("middle", 0.39, 60.0),
               _entry("tight", 0.38, 15.0)][::order]
    middle_db = 10 * math.log10(0.40 / 0.39)
    assert _choose(entries, middle_db - 1e-6)[0] == "best"
    assert _choose(entries, middle_db + 1e-6)[0] == "middle"
    assert _choose(entries, GAP_DB + 1e-6)[0] == "tight"


@pytest.mark.parametrize("order", [1, -1])
def test_equal_leakage_takes_the_greater_score(order):
    entries = [_entry("weaker", 0.39, 15.0), _entry("stronger", 0.40, 15.0)][::order]
    assert _choose(entries, 1.0)[0] == "stronger"


def test_points_without_leakage_are_passed_over():
    entries = [_entry("best", 0.40, None), _entry("tight", 0.39, 30.0)]
    assert _choose(entries, 1.0)[0] == "tight"
    assert _choose([_entry("best", 0.40, None)], 1.0)[0] == "best"
    assert _choose([], 1.0) is None


def test_latin_points_hold_a_fixed_dimension():
    points = rectifier.latin_points(6, [0.42, 0.15, 1e-13], [8.0, 0.15, 1e-12], 1)
    assert points.shape == (6, 3)
    assert (points[:, 1] == 0.15).all()
    assert points[:, 0].min() >= 0.42 and points[:, 0].max() <= 8.0


def test_stage_count_follows_the_pfet_length(tmp_path):
    """Vt,p rises from 0.366 V at Lp = 0.35 um to 0.486 V at 1 um at tt_27,
    so N = ceil(1.2 / (Vt,p - Von)) falls from 5 to 3."""
    spec = load_spec(SPEC)
    corner_set = corners.pick(corners.read_corners(spec.limits), ["tt_27"])
    area, growth = corners.mim_constants(spec.kit)
    flow = rectifier.Flow(spec, corner_set, tmp_path, area, growth)
    flow.measure_lengths([(0.15, 0.35), (0.15, 1.0)], "lengths")
    short, long = flow.lengths[(0.15, 0.35)], flow.lengths[(0.15, 1.0)]
    assert not short.failure and not long.failure
    assert long.vt_p > short.vt_p + 0.1
    for lengths in (short, long):
        assert lengths.stages == rectifier.stage_count(spec.output.vl_v, lengths.vt_p, lengths.von)
    assert (short.stages, long.stages) == (5, 3)


def test_chain_leakage_against_the_leakage_bench(tmp_path):
    """The chain of the sizing of 5895698 at ff_85. `signoff sim
    signoff/harvester.toml leakage --schematic --corner ff_85` on the same
    sizing printed ileak_na = 121.89."""
    spec = load_spec(SPEC)
    corner_set = corners.pick(corners.read_corners(spec.limits), ["tt_27", "ff_85"])
    area, growth = corners.mim_constants(spec.kit)
    flow = rectifier.Flow(spec, corner_set, tmp_path, area, growth)
    flow.first_amplitude = 0.6
    size = (2.83, 2.09 / 2.83, rectifier.mim_capacitance(23.81, area, growth), 0.15, 0.35, 4)
    flow.leak("leakage", [size], "leakage")
    assert flow.leakage_a[size] == pytest.approx(121.89e-9, rel=0.05, abs=0)


def _leaky_flow(tmp_path):
    spec = load_spec(SPEC)
    corner_set = corners.pick(corners.read_corners(spec.limits), ["tt_27", "ff_85"])
    flow = rectifier.Flow(spec, corner_set, tmp_path, 2e-15, 0.15)
    entries = []
    for index, (score, leakage_na, ln) in enumerate([(0.40, 119.0, 0.15), (0.39, 38.0, 0.3),
                                                     (0.36, 14.0, 0.6), (0.30, 9.0, 1.0)]):
        size = (2.0, 0.5, 1e-12, ln, 0.35, 4)
        flow.lengths[(ln, 0.35)] = rectifier.Lengths(ln, 0.35, vt_p=0.37, ratio=8.0, von=0.1,
                                                     stages=4, curve=CURVE)
        flow.leakage_a[size] = leakage_na * 1e-9
        entries.append((size, score, {}))
    return flow, entries


@pytest.mark.parametrize("order", [1, -1])
def test_leakage_study_takes_the_best_point_under_each_cap(tmp_path, order):
    flow, entries = _leaky_flow(tmp_path)
    entries = entries[::order]
    chosen = _choose_flow(flow, entries)
    record = flow.leakage_record(entries, chosen, max(entries, key=lambda entry: entry[1]))
    assert [row["leakage_na"] for row in record["study"]] == [119.0, 38.0, 14.0]
    assert [row["ln_um"] for row in record["study"]] == [0.15, 0.3, 0.6]
    # 1.2 V times 1 uA through Sigma_R 0.39 needs 3.077 uW, -25.119 dBm
    assert record["study"][1]["pav_dbm"] == pytest.approx(-25.119, abs=0.001)
    # 0.36 lies 0.458 dB under 0.40, inside the 0.5 dB margin, and 0.30 outside it
    assert (record["chosen_na"], record["least_na"], record["strongest_na"]) == (14.0, 9.0, 119.0)
    assert record["cost_db"] == pytest.approx(10 * math.log10(0.40 / 0.36), abs=0.001)
    assert record["met"] is True

    # with no margin the strongest point is kept, and the row stays missed
    strongest = max(entries, key=lambda entry: entry[1])
    alone = rectifier.least_leakage_within(entries, lambda entry: entry[1],
                                           lambda entry: flow.leakage_a.get(entry[0]), 0.0)
    record = flow.leakage_record(entries, alone, strongest)
    assert (record["chosen_na"], record["cost_db"], record["met"]) == (119.0, 0.0, False)


def _choose_flow(flow, entries):
    return rectifier.least_leakage_within(entries, lambda entry: entry[1],
                                          lambda entry: flow.leakage_a.get(entry[0]),
                                          flow.spec.leakage.margin_db)


def test_final_lengths_and_leakage_plot(tmp_path):
    from pumpsizer import sizing

    flow, entries = _leaky_flow(tmp_path)
    chosen = _choose_flow(flow, entries)
    flow.record["leakage"] = flow.leakage_record(entries, chosen, entries[0])
    flow.refined = (entries, chosen)
    sizing.final_lengths(flow, chosen)
    assert flow.record["lengths"]["ln_um"] == 0.6 and flow.record["lengths"]["tried"] == 4
    assert flow.record["leakage"]["final_na"] == 14.0
    matplotlib = pytest.importorskip("matplotlib")
    matplotlib.use("Agg")
    from matplotlib import pyplot
    sizing.plot_leakage(flow, tmp_path, pyplot)
    assert (tmp_path / "leakage.png").stat().st_size > 1000
