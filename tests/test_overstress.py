# ============================================================================
# test_overstress.py           Pairs, deck and verdict of the overstress bench
# ============================================================================

from pathlib import Path

import pytest

from pumpsizer import overstress
from pumpsizer.overstress import OverstressError

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "tests/cases/overstress_block.spice"

HEAD = ".subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2\n"
NFET = "sky130_fd_pr__nfet_01v8 w=1.04 l=0.15"

# Switch of the rc extraction, its terminals on nodes of the port nets
RC_BLOCK = (HEAD + f"X1 rfn__label1xt6 sw2__label7xt0 rfp__label0xt7 vss__label4xt7 {NFET}\n"
            f"X2 rfn__label1xt8 sw0__label5xt0 rfp__label0xt8 vss__label4xt8 {NFET}\n"
            "Rw0 sw2 sw2__label7xn0 5.313\n.ends harvester\n")


# ----------------------------------------------------------------------------
# Pairs
# ----------------------------------------------------------------------------

def test_pairs_against_hand_count():
    found = overstress.devices(BLOCK.read_text())
    assert [device.name for device in found] == ["X0", "X1", "X2"]
    assert found[1].terminals == ("a", "b", "vl", "vl")
    pairs = overstress.pairs(found)
    assert len(pairs) == 11
    assert ("vl", "vl") not in pairs and ("a", "b") in pairs


def test_probe_names():
    assert overstress.voltage("vss") == "0"
    assert overstress.voltage("rfp") == "v(rfp)"
    assert overstress.voltage("xstage1_x") == "v(xdut.xstage1_x)"
    assert overstress.difference(("a", "vss")) == "abs(v(xdut.a))"
    assert overstress.difference(("rfn", "rfp")) == "abs(v(rfn) - v(rfp))"


def test_pin_and_gate_pairs_of_the_block():
    found = overstress.devices(BLOCK.read_text())
    pairs = overstress.pairs(found)
    assert [(pairs[index], pin) for index, pin in overstress.pin_pairs(pairs)] == [
        (("rfn", "vss"), "rfn"), (("rfp", "vss"), "rfp")]
    assert [(pairs[index], name) for index, name in overstress.gate_pairs(found, pairs)] == [
        (("rfn", "sw0"), "sw0 rfn"), (("rfp", "sw0"), "sw0 rfp")]


def test_pin_and_gate_pairs_on_extracted_nodes():
    found = overstress.devices(RC_BLOCK)
    pairs = overstress.pairs(found)
    pins = [pin for _, pin in overstress.pin_pairs(pairs)]
    assert sorted(pins) == ["rfn", "rfn", "rfp", "rfp"]
    gates = [name for _, name in overstress.gate_pairs(found, pairs)]
    assert sorted(gates) == ["sw0 rfn", "sw0 rfp", "sw2 rfn", "sw2 rfp"]
    assert overstress.port_net("vss__label4xt7") == "vss"
    assert overstress.port_net("xstage1_x") == "xstage1_x"


@pytest.mark.parametrize("text, reason", [
    ("", "no subcircuit harvester"),
    (".subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2\nC1 rfp 0 1f\n.ends\n", "no MOS device"),
    (".subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2\nX0 a b sky130_fd_pr__nfet_01v8 w=1\n"
     ".ends\n", "cannot read the terminals"),
])
def test_bad_netlists_are_refused(text, reason):
    with pytest.raises(OverstressError, match=reason):
        overstress.devices(text)


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def test_run1_times_against_hand_values():
    # -16 to +5 dBm at 6 dB/us takes 3.5 us, then 2 us, a 4 us gap, 2 us
    # and 6 us at -15 dBm
    times = overstress.run1_times()
    assert times == pytest.approx({"ramp_end": 3.5e-6, "gap_start": 5.5e-6, "gap_end": 9.5e-6,
                                   "fall": 11.5e-6, "end": 17.5e-6})
    # -15 dBm is passed 1/6 us into the ramp, and 1 us after the return is
    # left out
    spans = [value for span in overstress.counted_windows() for value in span]
    assert spans == pytest.approx([1e-6 / 6, 5.5e-6, 10.5e-6, 17.5e-6])


def test_deck_saves_every_pair_net():
    pairs = overstress.pairs(overstress.devices(BLOCK.read_text()))
    text = overstress.deck("header.sp", "block.spice", ROOT, pairs, 1)
    save = next(line for line in text.splitlines() if line.startswith(".save "))
    for net in ("v(xdut.a)", "v(xdut.b)", "v(rfp)", "v(rfn)", "v(sw0)", "v(vl)"):
        assert net in save.split()
    assert f"stop when v(vl) > {overstress.STOP_V}" in text
    assert ".ic v(vl)=1.2" in text
    # the span after the return is read only when the run reached its end
    assert "if t_last gt 1.74999825e-05" in text
    assert ".ic v(vl)=1.9" in overstress.deck("header.sp", "block.spice", ROOT, pairs, 2)


def test_poweron_deck_starts_every_node_at_zero():
    pairs = overstress.pairs(overstress.devices(BLOCK.read_text()))
    text = overstress.deck("header.sp", "block.spice", ROOT, pairs, overstress.POWERON)
    assert text.startswith("power-on run of the harvester")
    assert not any(line.startswith(".ic") for line in text.splitlines())
    assert "tran $&step 6e-06 0 $&longest uic" in text
    assert "Vpower pdbm    0 pwl(0 5 6e-06 5)" in text
    assert "vl_least" not in text and "code_at_return" not in text
    assert "meas tran t_attack when v(code2)=0.5 rise=1" in text


def test_release_runs_against_hand_values():
    # +5 dBm from 60 ns to 2.5 us, a gap to 5.5 us and +5 dBm to 7.5 us, and
    # 1 us after the return is left out
    assert overstress.run_length(3) == overstress.run_length(4) == pytest.approx(7.5e-6)
    power, present = overstress.run_power(3)
    assert power == [(0, 5), (pytest.approx(7.5e-6), 5)]
    assert [time for time, level in present if level == 1][:2] == pytest.approx(
        [61e-9, 2.5e-6])
    spans = [value for span in overstress.counted_windows(4) for value in span]
    assert spans == pytest.approx([60e-9, 2.5e-6, 6.5e-6, 7.5e-6])


@pytest.mark.parametrize("run, rise, fall, clock", [
    (1, 1, -1, "{f_slow}"), (2, 1, 1, "{f_slow}"), (3, 1, 1, None), (4, -1, -1, None),
    (overstress.POWERON, 1, 1, "{f_slow}")])
def test_offsets_and_clock_of_each_run(run, rise, fall, clock):
    pairs = overstress.pairs(overstress.devices(BLOCK.read_text()))
    lines = overstress.deck("header.sp", "block.spice", ROOT, pairs, run).splitlines()
    assert f".param det_rise_offset = {{{rise}*det_offset}}" in lines
    assert f".param det_fall_offset = {{{fall}*det_offset}}" in lines
    # the offsets come after the detector, whose own values they replace
    detector = lines.index(f".include {ROOT / 'benches/detector.sp'}")
    assert lines.index(f".param det_rise_offset = {{{rise}*det_offset}}") > detector
    slow = [line for line in lines if line.startswith(".param f_release")]
    assert slow == ([f".param f_release = {clock}"] if clock else [])
    assert ".param f_drawn   = {f_fast}" in lines


def test_release_deck_starts_under_the_cold_threshold():
    pairs = overstress.pairs(overstress.devices(BLOCK.read_text()))
    text = overstress.deck("header.sp", "block.spice", ROOT, pairs, 3)
    assert ".ic v(vl)=1.75" in text
    assert "meas tran code_return find code at=5.5e-06" in text
    assert "if t_last gt 7.4999925e-06" in text


def test_unknown_run_is_refused():
    with pytest.raises(OverstressError, match="no run 5"):
        overstress.run_length(5)


# ----------------------------------------------------------------------------
# Reading and combining runs
# ----------------------------------------------------------------------------

def _output(pair_values, vl, t_last=17.5e-6, least=(1.3, 1.25), code=0, past_stop=None):
    if past_stop is None:
        past_stop = int(vl > overstress.STOP_V)
    lines = [f"@overstress t_last {t_last}"]
    lines += [f"@overstress pair {index} {value}" for index, value in enumerate(pair_values)]
    lines.append(f"@overstress pair vl {vl}")
    lines.append(f"@overstress past_stop {past_stop}")
    lines += [f"@overstress vl_least {index} {value}" for index, value in enumerate(least)]
    if code is not None:
        lines.append(f"@overstress code_at_return {code}")
    return "\n".join(lines) + "\n"


FOUND = overstress.devices(BLOCK.read_text())
PAIRS = overstress.pairs(FOUND)


def _figures(named=None, rest=1.0):
    """Figures of every pair of the block, by pair name ("rfp vss")."""
    names = [f"{first} {second}" for first, second in PAIRS]
    named = named or {}
    assert set(named) <= set(names)
    return [named.get(name, rest) for name in names]


def _read(named, vl, stop_s=17.5e-6, **options):
    return overstress.read_run(_output(_figures(named), vl, **options), len(PAIRS), stop_s)


@pytest.mark.parametrize("named, worst", [({"a b": 1.7, "a vl": 1.2}, "a b"),
                                          ({"a b": 1.2, "a vl": 1.7}, "a vl")])
def test_greatest_pair_in_both_orders(named, worst):
    result = overstress.combine([_read(named, 1.6)], PAIRS, FOUND)
    assert (result.vmax_v, result.worst_pair) == (1.7, worst)


@pytest.mark.parametrize("first, second", [((1.30, 1.25), (1.22,)), ((1.22, 1.30), (1.25,))])
def test_least_vl_in_both_orders(first, second):
    runs = [_read({}, 1.5, least=first),
            _read({}, 1.95, stop_s=2e-6, t_last=2e-6, least=second, code=None)]
    result = overstress.combine(runs, PAIRS, FOUND)
    assert result.vl_min_v == 1.22
    assert (result.vmax_v, result.worst_pair) == (1.95, "vl 0")


def test_code_is_read_from_run1_in_either_place():
    run1 = _read({}, 1.5, code=3)
    run2 = _read({}, 1.95, stop_s=2e-6, t_last=2e-6, least=(1.9,), code=None)
    for runs in ([run1, run2], [run2, run1]):
        assert overstress.combine(runs, PAIRS, FOUND).code_at_return == 3


@pytest.mark.parametrize("codes", [(0, 2), (2, 0)])
def test_greatest_code_at_a_return_in_both_orders(codes):
    runs = [_read({}, 1.5, code=code) for code in codes]
    result = overstress.combine(runs, PAIRS, FOUND)
    assert result.code_at_return == 2
    assert overstress.verdict(result)[1] == 1


# Run 2 first, then run 1, as the bench runs them
@pytest.mark.parametrize("run2, run1, fields, greatest", [
    ({"rfp vss": 1.55, "rfn vss": 1.20}, {"rfp vss": 1.30, "rfn vss": 1.45},
     ("pin_vss_v", "pin_vss"), (1.55, "rfp")),
    ({"rfp vss": 1.20, "rfn vss": 1.30}, {"rfp vss": 1.45, "rfn vss": 1.55},
     ("pin_vss_v", "pin_vss"), (1.55, "rfn")),
    ({"rfp sw0": 1.62, "rfn sw0": 1.10}, {"rfp sw0": 1.40, "rfn sw0": 1.58},
     ("gate_source_v", "gate_source_pair"), (1.62, "sw0 rfp")),
    ({"rfp sw0": 1.10, "rfn sw0": 1.40}, {"rfp sw0": 1.58, "rfn sw0": 1.62},
     ("gate_source_v", "gate_source_pair"), (1.62, "sw0 rfn")),
])
def test_greatest_pin_and_gate_stress_in_both_orders(run2, run1, fields, greatest):
    runs = [_read(run2, 1.6, stop_s=2e-6, t_last=2e-6, code=None), _read(run1, 1.5)]
    result = overstress.combine(runs, PAIRS, FOUND)
    assert tuple(getattr(result, field) for field in fields) == greatest


def test_gate_to_body_is_no_gate_stress():
    result = overstress.combine([_read({"sw0 vss": 1.8}, 1.5)], PAIRS, FOUND)
    assert (result.vmax_v, result.worst_pair) == (1.8, "sw0 vss")
    assert result.gate_source_v == 1.0


BLOCKS_THAT_CANNOT_BE_READ = [
    # switch body on a net of its own, so no pin meets vss
    (HEAD + f"X0 rfp sw0 rfn sub {NFET}\n.ends harvester\n",
     "no MOS device joins rfp or rfn to vss"),
    (HEAD + f"X0 rfp sw0 rfn sub {NFET}\nX1 a b rfp vss {NFET}\n.ends harvester\n",
     "no MOS device joins rfn to vss"),
    # pins on vss through devices whose gates are no switch gate
    (HEAD + f"X0 rfp a vss vss {NFET}\nX1 rfn a vss vss {NFET}\n.ends harvester\n",
     "no MOS device has its gate on sw0, sw1, sw2"),
]


@pytest.mark.parametrize("text, reason", BLOCKS_THAT_CANNOT_BE_READ)
def test_block_without_pin_or_switch_pairs_fails(text, reason):
    found = overstress.devices(text)
    pairs = overstress.pairs(found)
    run = overstress.read_run(_output([1.0] * len(pairs), 1.5), len(pairs), 17.5e-6)
    with pytest.raises(OverstressError, match=reason):
        overstress.combine([run], pairs, found)


@pytest.mark.parametrize("text, reason", BLOCKS_THAT_CANNOT_BE_READ)
def test_bench_refuses_such_a_block_before_any_run(text, reason, tmp_path, monkeypatch,
                                                   capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert overstress.main([]) == 1
    assert reason in capsys.readouterr().err
    assert not list(tmp_path.glob("*.sp"))


def test_run_that_stopped_early_on_vl():
    run = _read({"a vl": 2.0}, 2.21, t_last=3e-6, least=(1.3,), code=None)
    assert run.stopped
    result = overstress.combine([run], PAIRS, FOUND)
    lines, code = overstress.verdict(result)
    assert code == 0 and "vmax_v = 2.21" in lines
    assert "pin_vss_v = 1" in lines and "gate_source_v = 1" in lines


@pytest.mark.parametrize("past_stop, stops", [(1, True), (0, False)])
def test_stop_is_decided_by_ngspice_not_the_echo(past_stop, stops):
    # The echo rounds VL to 2.2 either side of the stop
    text = _output([1.0, 2.0], 2.2, t_last=2.18e-7, least=(), code=None, past_stop=past_stop)
    if stops:
        assert overstress.read_run(text, 2, 2e-6).stopped
    else:
        with pytest.raises(OverstressError, match="with VL under 2.2 V"):
            overstress.read_run(text, 2, 2e-6)


def test_deck_decides_the_stop_itself():
    pairs = overstress.pairs(overstress.devices(BLOCK.read_text()))
    text = overstress.deck("header.sp", "block.spice", ROOT, pairs, 2)
    assert f"if vl_v gt {overstress.STOP_V}" in text
    assert 'echo "@overstress past_stop $&past_stop"' in text


def test_run_that_ended_early_without_cause_fails():
    with pytest.raises(OverstressError, match="ended at 3e-06 s"):
        overstress.read_run(_output([1.0, 1.0], 1.5, t_last=3e-6), 2, 17.5e-6)


@pytest.mark.parametrize("code, exit_code", [(0, 0), (1, 1), (7, 1)])
def test_code_at_the_return_decides(code, exit_code):
    run = _read({}, 1.5, code=code)
    lines, result_code = overstress.verdict(overstress.combine([run], PAIRS, FOUND))
    assert result_code == exit_code
    if exit_code:
        assert any(f"the code was {code}, not 0" in line for line in lines)


def test_overstress_prints_every_figure():
    runs = [_read({"rfn vss": 1.42, "rfp sw0": 1.64}, 1.95, stop_s=2e-6, t_last=2e-6,
                  least=(1.9,), code=None),
            _read({"a b": 1.7}, 1.5, least=(1.3, 1.21))]
    lines, code = overstress.verdict(overstress.combine(runs, PAIRS, FOUND))
    assert code == 0 and lines == ["vmax_v = 1.95", "worst_pair: vl 0",
                                   "pin_vss_v = 1.42", "pin_vss: rfn",
                                   "gate_source_v = 1.64", "gate_source_pair: sw0 rfp",
                                   "vl_min_v = 1.21", "code_at_return = 0"]


@pytest.mark.parametrize("pin_v, noted", [(1.90, False), (1.93, True)])
def test_pin_over_its_budget_is_noted_and_fails_nothing(pin_v, noted):
    run = _read({"rfp vss": pin_v}, 1.5)
    lines, code = overstress.verdict(overstress.combine([run], PAIRS, FOUND))
    assert code == 0 and f"pin_vss_v = {pin_v:g}" in lines
    notes = [line for line in lines if line.startswith("overstress:")]
    if noted:
        assert notes == ["overstress: rfp reached 1.93 V against vss, over its budget of "
                         "1.90 V"]
    else:
        assert notes == []


def test_poweron_prints_the_attack():
    text = _output(_figures({"a vl": 1.8, "rfp vss": 1.2, "rfn sw0": 1.6}), 1.5, t_last=2e-6,
                   least=(), code=None)
    run = overstress.read_run(text + "@overstress attack 1.25e-06\n", len(PAIRS), 2e-6)
    lines, code = overstress.verdict(overstress.combine([run], PAIRS, FOUND), poweron=True)
    assert code == 0 and lines == ["vmax_v = 1.8", "worst_pair: a vl",
                                   "pin_vss_v = 1.2", "pin_vss: rfp",
                                   "gate_source_v = 1.6", "gate_source_pair: sw0 rfn",
                                   "t_attack_us = 1.25"]


def test_poweron_without_an_attack_fails():
    run = _read({"a vl": 1.8}, 1.5, stop_s=2e-6, t_last=2e-6, least=(), code=None)
    lines, code = overstress.verdict(overstress.combine([run], PAIRS, FOUND), poweron=True)
    assert code == 1 and "no attack within 6 us" in lines[0]
    assert not any(line.startswith(("vmax_v", "pin_vss_v", "gate_source_v")) for line in lines)


def test_poweron_stopped_on_vl_needs_no_attack():
    run = _read({"a vl": 1.8, "rfn vss": 1.96, "rfp sw0": 1.95}, 2.21, stop_s=2e-6,
                t_last=1.6e-6, least=(), code=None)
    lines, code = overstress.verdict(overstress.combine([run], PAIRS, FOUND), poweron=True)
    assert code == 0 and lines == ["vmax_v = 2.21", "worst_pair: vl 0",
                                   "pin_vss_v = 1.96", "pin_vss: rfn",
                                   "gate_source_v = 1.95", "gate_source_pair: sw0 rfp",
                                   "overstress: rfn reached 1.96 V against vss, over its "
                                   "budget of 1.90 V"]


def test_missing_code_fails():
    run = _read({}, 1.5, code=None)
    lines, code = overstress.verdict(overstress.combine([run], PAIRS, FOUND))
    assert code == 1 and "no code was read" in lines[-1]


@pytest.mark.parametrize("text, reason", [
    ("", "printed no figure"),
    ("@overstress t_last 1e-5\n@overstress past_stop 0\n@overstress pair 0 1.0\n"
     "@overstress pair vl 1.2\n", "no figure for pairs 1"),
    ("\n".join(line for line in _output([1.0, 1.0], 1.2).splitlines()
               if "past_stop" not in line), "printed no past_stop"),
    (_output([1.0, "nan?"], 1.2), "not a number"),
    (_output([1.0, 1.0], 1.2) + "@overstress mystery 3\n", "unreadable line"),
])
def test_garbled_output_is_refused(text, reason):
    with pytest.raises(OverstressError, match=reason):
        overstress.read_run(text, 2, 17.5e-6)


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert overstress.main([]) == 2
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# A run whose step stalls
# ----------------------------------------------------------------------------

STALLED = ("doAnalyses: TRAN:  Timestep too small; time = 1.94724e-06, timestep = 5.12295e-23: "
           "trouble with node \"xdut.vss__label4xt8\"\nError: incomplete or empty netlist\n")


def _fake_ngspice(outputs, decks):
    def run(deck_text, folder, name):
        decks.append((name, deck_text))
        text = outputs.pop(0)
        errors = [line for line in text.splitlines() if "Error" in line]
        stalls = [line for line in text.splitlines() if overstress.STALL in line]
        return text, 1 if errors else 0, errors, stalls
    return run


def test_stalled_run_is_run_again_at_the_fixed_step(tmp_path, monkeypatch):
    pairs = overstress.pairs(overstress.devices(BLOCK.read_text()))
    text = overstress.deck("header.sp", "block.spice", ROOT, pairs, 3)
    decks, notes = [], []
    monkeypatch.setattr(overstress, "_ngspice", _fake_ngspice([STALLED, "@overstress ok\n"],
                                                               decks))
    assert overstress.simulate(text, tmp_path, "run3", notes.append) == "@overstress ok\n"
    assert [name for name, _ in decks] == ["run3", "run3_fixed"]
    assert "let longest = step" in decks[1][1] and "let longest = 1.5*step" not in decks[1][1]
    assert ".option vntol=1e-05\n.control\n" in decks[1][1] and "vntol" not in decks[0][1]
    assert notes == ["overstress: in run3 the step stalled at 1947 ns on xdut.vss__label4xt8; "
                     "run again at a fixed step of 1/40 period and a vntol of 10 uV"]


def test_run_that_stalls_twice_names_the_stall(tmp_path, monkeypatch):
    pairs = overstress.pairs(overstress.devices(BLOCK.read_text()))
    text = overstress.deck("header.sp", "block.spice", ROOT, pairs, 3)
    monkeypatch.setattr(overstress, "_ngspice", _fake_ngspice([STALLED, STALLED], []))
    with pytest.raises(OverstressError, match="run3 failed .*Timestep too small"):
        overstress.simulate(text, tmp_path, "run3")


def test_other_errors_are_not_run_again(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(overstress, "_ngspice",
                        _fake_ngspice(["Error: unknown model foo\n"], decks))
    with pytest.raises(OverstressError, match="unknown model foo"):
        overstress.simulate("let longest = 1.5*step\n", tmp_path, "run1")
    assert len(decks) == 1


# ----------------------------------------------------------------------------
# Runs at a fixed step across the release clock's spread
# ----------------------------------------------------------------------------

def _bench_environment(monkeypatch, tmp_path, corner):
    for name, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", str(BLOCK)),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", corner)):
        monkeypatch.setenv(name, value)


@pytest.mark.parametrize("clock, line", [
    ("slow", ".param f_release = {f_slow}"), ("fast", ".param f_release = {f_fast}"),
    ("nominal", None)])
def test_clock_of_a_run_can_be_named(clock, line):
    pairs = overstress.pairs(overstress.devices(BLOCK.read_text()))
    for run in (3, overstress.POWERON):
        lines = overstress.deck("header.sp", "block.spice", ROOT, pairs, run,
                                clock=clock).splitlines()
        named = [text for text in lines if text.startswith(".param f_release")]
        assert named == ([line] if line else [])


def test_unknown_clock_is_refused():
    with pytest.raises(OverstressError, match="no release clock 'medium'"):
        overstress.clock_lines(3, "medium")


def test_fixed_step_replaces_the_growing_one():
    pairs = overstress.pairs(overstress.devices(BLOCK.read_text()))
    text = overstress.deck("header.sp", "block.spice", ROOT, pairs, overstress.POWERON,
                           step_s=10e-12)
    assert "tran 1e-11 6e-06 0 1e-11 uic" in text
    assert "$&longest" not in text.split("let longest")[1]
    assert text.count(".option vntol=1e-05\n") == 1
    assert text.index(".option vntol") < text.index(".control")
    growing = overstress.deck("header.sp", "block.spice", ROOT, pairs, overstress.POWERON)
    assert "vntol" not in growing
    text = overstress.deck("header.sp", "block.spice", ROOT, pairs, 3, step_s=11e-12)
    assert "tran 1.1e-11 7.5e-06 0 1.1e-11\n" in text


@pytest.mark.parametrize("poweron, converged, names", [
    (False, False, ["run2", "run1", "run3", "run4"]),
    (False, True, ["run2", "run1", "run4", "run3_nominal", "run3_fast"]),
    (True, False, ["poweron"]),
    (True, True, ["poweron", "poweron_nominal", "poweron_fast"])])
def test_cases_of_the_bench(poweron, converged, names):
    found = overstress.cases(poweron, converged)
    assert [case.name for case in found] == names
    fixed = [case for case in found if case.fixed]
    assert [case.clock for case in fixed] == (["nominal", "fast"] if converged else [])


def _fixed_deck(step):
    return f"tran {step:g}\n"


def test_stalled_fixed_step_moves_to_the_next_step(tmp_path, monkeypatch):
    decks, notes = [], []
    monkeypatch.setattr(overstress, "_ngspice",
                        _fake_ngspice([STALLED, STALLED, "@overstress ok\n"], decks))
    output, step = overstress.simulate_fixed(_fixed_deck, tmp_path, "run3_fast", notes.append)
    assert output == "@overstress ok\n" and step == pytest.approx(9e-12)
    assert [name for name, _ in decks] == ["run3_fast", "run3_fast_11ps", "run3_fast_9ps"]
    assert [text for _, text in decks] == ["tran 1e-11\n", "tran 1.1e-11\n", "tran 9e-12\n"]
    assert len(notes) == 2 and "run again at a fixed step of 11 ps" in notes[0]
    assert not any("Timestep" in note or "rror" in note for note in notes)


def test_fixed_step_that_stalls_at_every_step_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(overstress, "_ngspice", _fake_ngspice([STALLED] * 3, []))
    with pytest.raises(OverstressError, match="run3_fast_9ps failed .*Timestep too small"):
        overstress.simulate_fixed(_fixed_deck, tmp_path, "run3_fast")


def test_fixed_step_error_is_not_run_again(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(overstress, "_ngspice",
                        _fake_ngspice(["Error: unknown model foo\n"], decks))
    with pytest.raises(OverstressError, match="unknown model foo"):
        overstress.simulate_fixed(_fixed_deck, tmp_path, "poweron_fast")
    assert len(decks) == 1


def test_converged_corner_must_be_a_corner_of_the_limits(tmp_path, monkeypatch, capsys):
    _bench_environment(monkeypatch, tmp_path, "ss_m20")
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(overstress, "_ngspice", lambda *args: pytest.fail("ran a deck"))
    assert overstress.main(["--converged", "ss_m2O"]) == 1
    assert "--converged names ss_m2O" in capsys.readouterr().err
    assert overstress.main(["--converged", "ss_m20",
                            "--limits", str(tmp_path / "none.toml")]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_converged_corner_needs_the_corner(tmp_path, monkeypatch, capsys):
    for name, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", str(BLOCK)),
                        ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert overstress.main(["--converged", "ss_m20"]) == 2
    assert "SIGNOFF_CORNER is not set" in capsys.readouterr().err


@pytest.mark.parametrize("values", [(1.90, 1.93, 1.96), (1.96, 1.93, 1.90)])
def test_poweron_at_a_converged_corner_takes_the_greatest_run(values, tmp_path, monkeypatch,
                                                              capsys):
    _bench_environment(monkeypatch, tmp_path, "ss_m20")
    monkeypatch.chdir(ROOT)
    outputs = [_output(_figures({"rfn sw0": value}), 1.5, t_last=6e-6, least=(), code=None)
               + "@overstress attack 1.4e-06\n" for value in values]
    decks = []
    monkeypatch.setattr(overstress, "_ngspice", _fake_ngspice(outputs, decks))
    assert overstress.main(["--poweron", "--converged", "ss_m20"]) == 0
    assert [name for name, _ in decks] == ["poweron", "poweron_nominal", "poweron_fast"]
    assert "tran 1e-11 6e-06 0 1e-11 uic" in decks[2][1]
    assert ".param f_release = {f_fast}" in decks[2][1]
    printed = capsys.readouterr().out
    assert "vmax_v = 1.96\n" in printed and "gate_source_pair: sw0 rfn" in printed
    assert "poweron_fast at 10 ps took" in printed


def test_poweron_at_another_corner_runs_once(tmp_path, monkeypatch, capsys):
    _bench_environment(monkeypatch, tmp_path, "ss_27")
    monkeypatch.chdir(ROOT)
    output = (_output(_figures({"rfn sw0": 1.8}), 1.5, t_last=6e-6, least=(), code=None)
              + "@overstress attack 1.4e-06\n")
    decks = []
    monkeypatch.setattr(overstress, "_ngspice", _fake_ngspice([output], decks))
    assert overstress.main(["--poweron", "--converged", "ss_m20"]) == 0
    assert [name for name, _ in decks] == ["poweron"]


@pytest.mark.parametrize("line, words", [
    (STALLED.splitlines()[0], "the step stalled at 1947 ns on xdut.vss__label4xt8"),
    ("doAnalyses: TRAN:  Timestep too small", "the step stalled")])
def test_stall_in_the_bench_own_words(line, words):
    assert overstress.stall_words(line) == words
