# ============================================================================
# test_admittance.py           Block input at sensitivity and the R9 check
# ============================================================================

import json
import math
import shutil
from pathlib import Path

import pytest

from pumpsizer import admittance, corners, match, sizing
from pumpsizer.admittance import Measured
from pumpsizer.rectifier import FlowError
from pumpsizer.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "designs/harvester915/spec.yaml"
CASES = ROOT / "tests/cases"

# standin_law.sp: 32.85 kohm in parallel with 35.9 fF, and IL = 11 uA (v^2 - 0.15)
STANDIN_R = 32.85e3
STANDIN_C = 35.9e-15


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


@pytest.fixture(scope="module")
def nominal(spec):
    return corners.pick(corners.read_corners(spec.limits), ["tt_27"])[0]


@pytest.fixture(scope="module")
def params(spec):
    return match.MatchParams.from_spec(spec)


# ----------------------------------------------------------------------------
# Measurement on a stand-in of known input
# ----------------------------------------------------------------------------

def test_stand_in_input_against_hand_value(spec, nominal, tmp_path):
    measured = admittance.measure(spec, CASES / "standin_law.sp", nominal, tmp_path, 0.6)

    # IL plus the detector budget is 1.1 uA where A^2/2 - 0.15 = 0.1, so A = 0.7071 V
    assert measured.il_a == pytest.approx(1.1e-6, rel=0.01)
    assert measured.amplitude_v == pytest.approx(math.sqrt(0.5), rel=0.005)
    omega = 2 * math.pi * spec.carrier.frequency_hz
    expected = 1 / (1 / STANDIN_R + 1j * omega * STANDIN_C)
    assert abs(measured.z_ohm - expected) / abs(expected) < 0.01
    assert measured.y_s.real == pytest.approx(1 / STANDIN_R, rel=0.01)
    assert measured.y_s.imag == pytest.approx(omega * STANDIN_C, rel=0.01)
    assert measured.p_in_w == pytest.approx(0.5 / (2 * STANDIN_R), rel=0.01)


@pytest.mark.parametrize("figure, factor, passes", [
    ("z", 1.0099, True), ("z", 1.0101, False), ("il", 0.9901, True), ("il", 0.9899, False),
])
def test_waveform_and_deck_just_inside_and_past_their_agreement(spec, nominal, tmp_path,
                                                                monkeypatch, figure, factor,
                                                                passes):
    # The written waveform is made to read the deck's own figure times
    # factor, 0.99 % or 1.01 % away from it.
    read = {}
    reading = admittance.rectifier.read_chain

    def recorded(*arguments):
        read["point"] = reading(*arguments)
        return read["point"]

    monkeypatch.setattr(admittance.rectifier, "read_chain", recorded)
    if figure == "z":
        monkeypatch.setattr(admittance.waveform, "impedance",
                            lambda *arguments: read["point"].z_ohm * factor)
    else:
        monkeypatch.setattr(admittance.waveform, "mean",
                            lambda *arguments: read["point"].il_a * factor)
    if passes:
        admittance.measure(spec, CASES / "standin_law.sp", nominal, tmp_path, 0.6)
    else:
        with pytest.raises(FlowError, match="the written waveform gives"):
            admittance.measure(spec, CASES / "standin_law.sp", nominal, tmp_path, 0.6)


def test_missing_netlist_fails(spec, nominal, tmp_path):
    with pytest.raises(FlowError, match="does not exist"):
        admittance.measure(spec, tmp_path / "absent.spice", nominal, tmp_path, 0.6)


def test_garbled_netlist_fails(spec, nominal, tmp_path):
    with pytest.raises(Exception) as caught:
        admittance.measure(spec, CASES / "standin_garbled.sp", nominal, tmp_path, 0.6)
    assert caught.type.__name__ in ("BatchError", "FlowError")


# ----------------------------------------------------------------------------
# Detuning of the committed match (design review finding R9)
# ----------------------------------------------------------------------------

def detuned_load(committed, params, ratio):
    """A load whose susceptance misses the source side's by ratio G_tot."""
    s = match.network(committed.topology, committed.values, params).s[0]
    gamma_out = complex(s[1, 1])
    y_source = (1 - gamma_out) / (params.source_ohm * (1 + gamma_out))
    conductance = 1 / 50e3
    total = y_source.real + conductance
    return complex(conductance, -y_source.imag + ratio * total)


def committed_sizing(tmp_path, params):
    record = json.loads((ROOT / "designs/harvester915/sizing.json").read_text())
    board = match.figures("shunt_c_series_l", {"c_f": 2.2e-12, "l_h": 61e-9},
                          complex(58.4, -1782.4), params)
    record["match"] = sizing.match_record(board, params, complex(58.4, -1782.4), "a test")
    record["match"]["extracted"] = {"amplitude_v": 0.6}
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(record))
    return path, board


@pytest.mark.parametrize("ratio, fails", [(0.199, False), (-0.199, False),
                                          (0.201, True), (-0.201, True)])
def test_check_match_just_past_the_limit(spec, params, tmp_path, monkeypatch, ratio, fails):
    path, board = committed_sizing(tmp_path, params)
    load_y = detuned_load(board, params, ratio)
    monkeypatch.setattr(admittance, "measure", lambda *arguments: Measured(
        "tt_27", 0.6, 1.1e-6, 1 / load_y, 3e-6))
    if fails:
        with pytest.raises(match.MatchError, match=r"0\.201"):
            sizing.check_match(spec, path, "unused", tmp_path)
    else:
        value, _ = sizing.check_match(spec, path, "unused", tmp_path)
        assert value == pytest.approx(0.199, abs=1e-6)


def test_check_match_without_a_committed_match_fails(spec, tmp_path, monkeypatch):
    record = json.loads((ROOT / "designs/harvester915/sizing.json").read_text())
    record.pop("match", None)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(record))
    monkeypatch.setattr(admittance, "measure", lambda *arguments: Measured(
        "tt_27", 0.6, 1.1e-6, complex(58, -1780), 3e-6))
    with pytest.raises(match.MatchError, match="holds no match"):
        sizing.check_match(spec, path, "unused", tmp_path)


@pytest.mark.parametrize("text, message", [(None, "does not exist"),
                                           ("{ not json", "not valid JSON")])
def test_check_match_on_a_bad_sizing_fails(spec, tmp_path, text, message):
    path = tmp_path / "sizing.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(match.MatchError, match=message):
        sizing.check_match(spec, path, "unused", tmp_path)


def test_committed_include_is_the_committed_match(spec, params):
    record = json.loads((ROOT / "designs/harvester915/sizing.json").read_text())
    committed = sizing.stored_match(record, params)
    assert (ROOT / "benches/match.sp").read_text() == match.include_text(committed, params)


def test_committed_prediction_is_that_of_the_committed_match():
    record = json.loads((ROOT / "designs/harvester915/sizing.json").read_text())
    assert (ROOT / "benches/predicted.sp").read_text() == sizing.prediction_text(record)


def test_prediction_against_hand_value():
    # 3.0088 uW is -25.216 dBm, and a match of Sigma_M -6.183 dB needs
    # -19.033 dBm available for it
    record = {"match": {"sigma_m_db": -6.183, "extracted": {"p_in_w": 3.0087877596e-6}}}
    assert sizing.predicted_pav_dbm(record) == pytest.approx(-19.033, abs=5e-4)


@pytest.mark.parametrize("record, message", [
    ({}, "no match on the extracted block"),
    ({"match": {"sigma_m_db": -6.183}}, "no match on the extracted block"),
    ({"match": {"sigma_m_db": -6.183, "extracted": {"p_in_w": 0.0}}}, "not positive"),
])
def test_prediction_without_extracted_input_fails(record, message):
    with pytest.raises(match.MatchError, match=message):
        sizing.predicted_pav_dbm(record)
