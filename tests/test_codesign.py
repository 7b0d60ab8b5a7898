# ============================================================================
# test_codesign.py             Co-design rounds on a model chain
# ============================================================================

import cmath
import math
from pathlib import Path

import pytest

from pumpsizer import codesign, corners, match, rectifier
from pumpsizer.rectifier import FlowError
from pumpsizer.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "designs/harvester915/spec.yaml"
NAMES = ["ss_m20", "ff_85", "tt_27"]
CORNER_SCALE = {"tt_27": 1.0, "ss_m20": 0.85, "ff_85": 0.93}


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


@pytest.fixture(scope="module")
def params(spec):
    return match.MatchParams.from_spec(spec)


@pytest.fixture(autouse=True)
def one_topology(monkeypatch):
    # The harness's topology alone keeps each best match under a second.
    search = match.best
    monkeypatch.setattr(match, "best", lambda load, given: search(load, given, ("shunt_c_series_l",)))


class ModelFlow(rectifier.Flow):
    """A chain whose input and efficiency follow a closed form. The input
    capacitance grows with the widths and the stage count, and the
    efficiency peaks at Wn = 2.5 um and at best_stages."""

    def __init__(self, spec, corner_set, best_stages, stages):
        super().__init__(spec, corner_set, Path("unused"), 2e-15, 0.15)
        self.best_stages = best_stages
        self.stages = stages
        self.ratio = 0.5
        self.first_amplitude = 0.6
        self.record = {"passes": [{"corners": NAMES}]}
        self.asked = []
        self.lengths[self.start] = rectifier.Lengths(*self.start, ratio=0.5, stages=stages,
                                                     curve=([0.2, 0.4, 0.6], [0.1, 0.15, 0.2]))

    def leak(self, title, sizes, step):
        pass

    def point(self, name, wn, ratio, c_f):
        omega = 2 * math.pi * self.spec.carrier.frequency_hz
        resistance = 50e3 * math.sqrt(2.9 / wn) * 5 / self.stages
        capacitance = 30e-15 * wn * (1 + ratio) * self.stages / 5 + 0.05 * c_f
        efficiency = (CORNER_SCALE[name] * 0.45 * math.exp(-math.log(wn / 2.5) ** 2)
                      * math.exp(-((self.stages - self.best_stages) / 2) ** 2))
        z = 1 / (1 / resistance + 1j * omega * capacitance)
        return rectifier.ChainPoint(name, wn, ratio * wn, 15.0, self.first_amplitude, 1.1e-6,
                                    1.2 * 1.1e-6 / efficiency, z, efficiency)

    def chain(self, title, sizes, corner_set, step):
        self.asked.append((title, self.stages, [corner.name for corner in corner_set]))
        return {corner.name: [self.point(corner.name, *size[:3]) for size in sizes]
                for corner in corner_set}


def model(spec, best_stages, stages):
    corner_set = corners.pick(corners.read_corners(spec.limits), ["tt_27", "ss_m20", "ff_85"])
    return ModelFlow(spec, corner_set, best_stages, stages)


def started(flow, params):
    rounds = codesign.Codesign(flow, params)
    chosen = rounds.local(NAMES, (2.0, 0.4, 0.6e-12), "refine", 0)
    return rounds, chosen


# ----------------------------------------------------------------------------
# Sensitivity behind a match
# ----------------------------------------------------------------------------

def test_pav_against_hand_value(params):
    point = rectifier.ChainPoint("tt_27", 2.9, 0.91, 14.6, 0.6, 1.1e-6, 3.44e-6,
                                 complex(58.16, -1783.56), 0.38)
    board = match.figures("shunt_c_series_l", {"c_f": 2.44e-12, "l_h": 61.2e-9},
                          point.z_ohm, params)
    # 3.44 uW into the block through Sigma_M = 26.66 % needs 12.90 uW available
    assert board.sigma_m == pytest.approx(0.2666, abs=5e-4)
    assert codesign.pav_dbm(point, board, params) == pytest.approx(
        10 * math.log10(3.44e-6 / 0.2666 / 1e-3), abs=0.01)
    assert codesign.pav_dbm(point, board, params) == pytest.approx(-18.89, abs=0.01)


@pytest.mark.parametrize("order", [NAMES, list(reversed(NAMES))])
def test_worst_sensitivity_is_the_greatest_pav_in_both_orders(spec, params, order):
    flow = model(spec, 5, 5)
    by_corner = {name: flow.point(name, 2.9, 0.3, 0.5e-12) for name in order}
    board = match.best(by_corner["tt_27"].z_ohm, params)
    values = codesign.sensitivity(by_corner, board, params)
    assert len(set(values.values())) == 3
    name, value = codesign.worst_sensitivity(by_corner, board, params)
    assert name == "ss_m20"
    assert value == max(values.values())


def test_point_without_transmission_fails(spec, params, monkeypatch):
    flow = model(spec, 5, 5)
    point = flow.point("tt_27", 2.9, 0.3, 0.5e-12)
    board = match.best(point.z_ohm, params)
    monkeypatch.setattr(match, "figures", lambda *arguments: match.Match(
        board.topology, board.values, 0.0, 0.0, 0.0, 0j, complex(50)))
    with pytest.raises(FlowError, match="passes no power"):
        codesign.pav_dbm(point, board, params)


# ----------------------------------------------------------------------------
# Rounds
# ----------------------------------------------------------------------------

def test_rounds_end_when_the_output_reflection_settles(spec, params):
    flow = model(spec, 5, 5)
    rounds, chosen = started(flow, params)
    chosen, board = rounds.rounds(chosen, NAMES)
    record = rounds.record["rounds"]
    assert len(record) >= 2
    assert record[0]["moved"] is None
    assert record[-1]["moved"] < codesign.GAMMA_MOVE
    assert all(entry["moved"] >= codesign.GAMMA_MOVE for entry in record[1:-1])

    # the last rectifier was scored at the source of the last match but one,
    # and that match's output reflection is the last one's within 0.01
    gamma = complex(*record[-1]["gamma_out"])
    assert abs(board.gamma_out - gamma) < 1e-4
    assert flow.match_source is not None
    assert board.sigma_m_db == pytest.approx(record[-1]["sigma_m_db"], abs=1e-3)


def test_rounds_that_never_settle_fail(spec, params, monkeypatch):
    flow = model(spec, 5, 5)
    rounds, chosen = started(flow, params)
    found = match.best(chosen[2]["tt_27"].z_ohm, params)
    flips = iter(range(100))

    def swinging(load, given):
        sign = 1 if next(flips) % 2 else -1
        return match.Match(found.topology, found.values, found.ga, found.t, found.sigma_m,
                           found.gamma_out + 0.02 * sign, found.z_out)

    monkeypatch.setattr(match, "best", swinging)
    with pytest.raises(FlowError, match="still moved by 0.04"):
        rounds.rounds(chosen, NAMES)
    assert len(rounds.record["rounds"]) == codesign.ROUNDS_MOST


@pytest.mark.parametrize("move, rounds_run", [(0.0099, 2), (0.0101, 3)])
def test_rounds_settle_just_under_the_limit(spec, params, monkeypatch, move, rounds_run):
    # The second match moves its output reflection by move, and the third
    # lies on the second.
    flow = model(spec, 5, 5)
    rounds, chosen = started(flow, params)
    found = match.best(chosen[2]["tt_27"].z_ohm, params)
    offsets = iter([0.0] + [move] * 10)

    def stepped(load, given):
        return match.Match(found.topology, found.values, found.ga, found.t, found.sigma_m,
                           found.gamma_out + next(offsets), found.z_out)

    monkeypatch.setattr(match, "best", stepped)
    rounds.rounds(chosen, NAMES)
    record = rounds.record["rounds"]
    assert len(record) == rounds_run
    assert record[1]["moved"] == pytest.approx(move, abs=1e-4)


# ----------------------------------------------------------------------------
# Stage count
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("start, best, visited", [
    (5, 6, [5, 6, 7]),
    (7, 6, [7, 8, 6, 5]),
    (6, 6, [6, 7, 5]),
])
def test_stage_count_steps_while_sensitivity_improves(spec, params, start, best, visited):
    flow = model(spec, 6, start)
    rounds, chosen = started(flow, params)
    chosen, board = rounds.rounds(chosen, NAMES)
    chosen, board = rounds.step_stages(chosen, board, NAMES)
    assert [entry["stages"] for entry in rounds.record["stages"]] == visited
    assert flow.stages == best
    values = {entry["stages"]: entry["worst_pav_dbm"] for entry in rounds.record["stages"]}
    assert values[best] == min(values.values())
    assert flow.first_amplitude == flow.amplitude_for(flow.lengths[flow.start], best)
    assert all(point.efficiency > 0 for point in chosen[2].values())


@pytest.mark.parametrize("gain_db, best", [(0.049, 5), (0.051, 6)])
def test_stage_step_just_past_its_gain(spec, params, monkeypatch, gain_db, best):
    # One more stage gains gain_db, and every other count loses 1 dB.
    flow = model(spec, 5, 5)
    rounds, chosen = started(flow, params)
    chosen, board = rounds.rounds(chosen, NAMES)
    worst = {5: -19.0, 6: -19.0 - gain_db}

    def stepped(by_corner, chosen_match, given):
        return "ss_m20", worst.get(flow.stages, -18.0)

    monkeypatch.setattr(codesign, "worst_sensitivity", stepped)
    rounds.step_stages(chosen, board, NAMES)
    assert flow.stages == best
    assert [entry["stages"] for entry in rounds.record["stages"]][:2] == [5, 6]


def test_stage_count_stops_at_the_gate_drive_tap(spec, params):
    # The model peaks at 2 stages, but the switch's gate drive is tapped
    # after stage 3, so 4 is the fewest that the chain may have.
    assert spec.limiter.vdrv_stage == 3
    flow = model(spec, 2, 5)
    rounds, chosen = started(flow, params)
    chosen, board = rounds.rounds(chosen, NAMES)
    rounds.step_stages(chosen, board, NAMES)
    assert [entry["stages"] for entry in rounds.record["stages"]] == [5, 6, 4]
    assert rounds.record["fewest_stages"] == 4
    assert flow.stages == 4


def test_stage_count_under_the_gate_drive_tap_fails(spec, params):
    flow = model(spec, 5, 3)
    rounds, chosen = started(flow, params)
    chosen, board = rounds.rounds(chosen, NAMES)
    with pytest.raises(FlowError, match="no inner node for the switch's gate drive after stage 3"):
        rounds.step_stages(chosen, board, NAMES)


def test_check_covers_every_corner(spec, params):
    every = corners.pick(corners.read_corners(spec.limits), ["tt_27", "ss_m20", "ff_85"])
    flow = model(spec, 5, 5)
    flow.corners = every
    rounds, chosen = started(flow, params)
    chosen, board = rounds.rounds(chosen, ["ff_85", "tt_27"])
    everywhere, values = rounds.check(chosen, board, ["ff_85", "tt_27"])
    assert sorted(everywhere) == sorted(CORNER_SCALE)
    assert flow.asked[-1] == ("codesign_check", 5, ["ss_m20"])
    assert rounds.record["worst_corner"] == "ss_m20"
    assert values["ss_m20"] > values["ff_85"] > values["tt_27"]
