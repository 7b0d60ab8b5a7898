# ============================================================================
# test_match.py                Finite-Q L-match and its figures
# ============================================================================

import dataclasses
import json
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pumpsizer import match
from pumpsizer.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "designs/harvester915/spec.yaml"

# An earlier extracted block of the tool's sizing at tt_27 and 1.1 uA, with
# the match computed for it by hand, kept as a case of known figures
BLOCK_Z = complex(58.16, -1783.56)
HAND = {"l_h": 61.2e-9, "c_f": 2.44e-12}

# The committed match and its load, and the figures of its hand check
# (Hand-computed L-match of harvester915, section 3)
COMMITTED = {"l_h": 56.5e-9, "c_f": 2.682e-12}
COMMITTED_Z = complex(37.75, -1482.32)
COMMITTED_HAND = {"ga": 0.57429, "t": 0.41739, "sigma_m": 0.23970,
                  "z_out": complex(275.5483, 1443.2088)}

NGSPICE_TIMEOUT_S = 60


@pytest.fixture(scope="module")
def params():
    return match.MatchParams.from_spec(load_spec(SPEC))


@pytest.fixture(scope="module")
def optima(params):
    return {topology: match.optimum(topology, BLOCK_Z, params) for topology in match.ALL}


def high_q(params, q):
    return dataclasses.replace(params, inductor_q=q, capacitor_q=q, bond_q=q)


# ----------------------------------------------------------------------------
# Plain ABCD reference
# ----------------------------------------------------------------------------

def element_abcd(part, place, value, params, omega=None):
    # losses stay at their carrier values when omega is another frequency
    carrier = params.omega
    omega = carrier if omega is None else omega
    value = np.asarray(value, dtype=float)
    if part == "l":
        z = carrier * value / params.inductor_q + 1j * omega * value
    else:
        z = 1 / (carrier * value * params.capacitor_q) - 1j / (omega * value)
    ones, zeros = np.ones_like(z), np.zeros_like(z)
    if place == "series":
        return np.array([[ones, 2 * z], [zeros, ones]])
    return np.array([[ones, zeros], [1 / z, ones]])


def package_abcd(params, omega=None):
    omega = params.omega if omega is None else omega
    bond_r = 2 * math.pi * params.bond_at_hz * params.bond_l_h / params.bond_q
    bond = np.array([[1, 2 * (bond_r + 1j * omega * params.bond_l_h)], [0, 1]])
    return bond @ np.array([[1, 0], [1j * omega * params.pad_c_f / 2, 1]])


def chain_abcd(topology, values, params, omega=None):
    """ABCD of the match and package, over any grid that the values share."""
    product = None
    for key, part, place in match.TOPOLOGIES[topology]:
        matrix = element_abcd(part, place, values[key], params, omega)
        product = matrix if product is None else np.einsum("ij...,jk...->ik...", product, matrix)
    return np.einsum("ij...,jk->ik...", product, package_abcd(params, omega))


def transducer_gain(abcd, load_z, z0):
    (a, b), (c, d) = abcd
    return 4 * z0 * load_z.real / abs(a * load_z + b + c * z0 * load_z + d * z0) ** 2


def abcd_figures(topology, values, load_z, params):
    abcd = chain_abcd(topology, values, params)
    (a, b), (c, d) = abcd
    z0 = params.source_ohm
    total = a + b / z0 + c * z0 + d
    s21 = 2 / total
    s22 = (-a + b / z0 - c * z0 + d) / total
    gamma_load = (load_z - z0) / (load_z + z0)
    ga = abs(s21) ** 2 / (1 - abs(s22) ** 2)
    t = (1 - abs(s22) ** 2) * (1 - abs(gamma_load) ** 2) / abs(1 - s22 * gamma_load) ** 2
    return {"ga": ga, "t": t, "transducer": transducer_gain(abcd, load_z, z0),
            "z_out": (d * z0 + b) / (c * z0 + a)}


def grid_best_db(topology, load_z, params, points=400):
    """Greatest transducer gain of one topology over a log grid of its two
    values."""
    elements = match.TOPOLOGIES[topology]
    axes = [np.geomspace(*(match.L_BOUNDS_H if part == "l" else match.C_BOUNDS_F), points)
            for _, part, _ in elements]
    grids = np.meshgrid(*axes, indexing="ij")
    values = {key: grid for (key, _, _), grid in zip(elements, grids)}
    gain = transducer_gain(chain_abcd(topology, values, params), load_z, params.source_ohm)
    return 10 * math.log10(gain.max())


# ----------------------------------------------------------------------------
# Reflection and Sigma_M arithmetic
# ----------------------------------------------------------------------------

def parallel_rc(resistance, capacitance, frequency_hz):
    return 1 / (1 / resistance + 2j * math.pi * frequency_hz * capacitance)


def test_reflection_against_hand_value():
    gamma = match.reflection(parallel_rc(760, 1.5e-12, 915e6), 50)
    assert abs(gamma - complex(0.613, -0.652)) < 0.002


@pytest.mark.parametrize("resistance", [760 * 1.02, 760 * 0.98])
def test_reflection_of_a_load_two_percent_off_misses(resistance):
    gamma = match.reflection(parallel_rc(resistance, 1.5e-12, 915e6), 50)
    assert abs(gamma - complex(0.613, -0.652)) > 0.002


def test_sigma_m_adds_in_decibels():
    def sigma_db(ga_db, t_db):
        return match.db(match.sigma_m(10 ** (ga_db / 10), 10 ** (t_db / 10)))

    assert sigma_db(-1.56, -0.89) == pytest.approx(-2.45, abs=0.005)
    assert sigma_db(-1.56, -0.88) != pytest.approx(-2.45, abs=0.005)


def test_network_figures_add_in_decibels(params):
    figures = match.figures("shunt_c_series_l", HAND, BLOCK_Z, params)
    assert figures.sigma_m_db == pytest.approx(figures.ga_db + figures.t_db, abs=1e-9)
    assert figures.sigma_m == pytest.approx(figures.ga * figures.t, rel=1e-12)


# ----------------------------------------------------------------------------
# skrf figures against the plain ABCD chain
# ----------------------------------------------------------------------------

VALUES = {
    "shunt_c_series_l": {"c_f": 2.44e-12, "l_h": 61.2e-9},
    "series_l_shunt_c": {"l_h": 56.7e-9, "c_f": 50e-15},
    "series_c_shunt_l": {"c_f": 0.416e-12, "l_h": 65.5e-9},
    "shunt_l_series_c": {"l_h": 218e-9, "c_f": 100e-12},
    "series_l_shunt_l": {"l_series_h": 72.7e-9, "l_shunt_h": 622e-9},
}


@pytest.mark.parametrize("topology", match.ALL)
def test_skrf_figures_against_abcd(params, topology):
    figures = match.figures(topology, VALUES[topology], BLOCK_Z, params)
    reference = abcd_figures(topology, VALUES[topology], BLOCK_Z, params)
    assert figures.ga == pytest.approx(reference["ga"], rel=1e-9)
    assert figures.t == pytest.approx(reference["t"], rel=1e-9)
    assert figures.sigma_m == pytest.approx(reference["transducer"], rel=1e-9)
    assert figures.z_out == pytest.approx(reference["z_out"], rel=1e-9)


def test_skrf_figures_without_package_against_abcd(params):
    bare = dataclasses.replace(params, bond_l_h=0.0, pad_c_f=0.0)
    figures = match.figures("shunt_c_series_l", HAND, BLOCK_Z, bare)
    reference = abcd_figures("shunt_c_series_l", HAND, BLOCK_Z, bare)
    assert figures.sigma_m == pytest.approx(reference["transducer"], rel=1e-9)
    assert figures.sigma_m != pytest.approx(
        match.figures("shunt_c_series_l", HAND, BLOCK_Z, params).sigma_m, rel=0.01)


def test_network_over_the_band_against_abcd(params):
    band = match.network("shunt_c_series_l", HAND, params, [902e6, 915e6, 928e6])
    carrier = match.network("shunt_c_series_l", HAND, params)
    assert band.s[1] == pytest.approx(carrier.s[0], rel=1e-12)
    (a, b), (c, d) = chain_abcd("shunt_c_series_l", HAND, params, 2 * math.pi * 902e6)
    z0 = params.source_ohm
    s21 = 2 / (a + b / z0 + c * z0 + d)
    assert band.s[0, 1, 0] == pytest.approx(s21, rel=1e-9)
    assert band.s[0, 1, 0] != pytest.approx(carrier.s[0, 1, 0], rel=0.01)


# ----------------------------------------------------------------------------
# High-Q limit
# ----------------------------------------------------------------------------

def test_high_q_match_is_lossless_and_conjugate(params):
    best = match.best(BLOCK_Z, high_q(params, 1e5))
    gamma_load = match.reflection(BLOCK_Z, params.source_ohm)
    assert best.ga_db == pytest.approx(0, abs=0.01)
    assert best.t_db == pytest.approx(0, abs=0.01)
    assert best.sigma_m_db == pytest.approx(best.t_db, abs=0.01)
    assert abs(best.gamma_out - gamma_load.conjugate()) < 1e-3


def test_high_q_limit_just_past_its_tolerance(params):
    best = match.best(BLOCK_Z, high_q(params, 3e4))
    assert best.ga_db < -0.01
    assert best.t_db == pytest.approx(0, abs=0.01)


def test_spec_q_keeps_sigma_m_under_t(optima):
    for figures in optima.values():
        assert figures.sigma_m_db < figures.t_db - 0.1


# ----------------------------------------------------------------------------
# Best match of the extracted block
# ----------------------------------------------------------------------------

def test_committed_match_against_its_hand_check(params):
    figures = match.figures("shunt_c_series_l", COMMITTED, COMMITTED_Z, params)
    for name in ("ga", "t", "sigma_m"):
        assert getattr(figures, name) == pytest.approx(COMMITTED_HAND[name], rel=2e-4), name
    assert figures.z_out == pytest.approx(COMMITTED_HAND["z_out"], rel=1e-5)


def test_committed_match_is_the_one_checked_by_hand():
    record = json.loads((ROOT / "designs/harvester915/sizing.json").read_text())["match"]
    assert record["topology"] == "shunt_c_series_l"
    assert record["values"] == COMMITTED
    assert complex(*record["load_ohm"]) == COMMITTED_Z


def test_optimum_of_harness_topology_against_hand_values(params, optima):
    optimum = optima["shunt_c_series_l"]
    hand = match.figures("shunt_c_series_l", HAND, BLOCK_Z, params)
    # the hand calculation passes 26.65 % to the block
    assert hand.sigma_m == pytest.approx(0.2665, abs=0.001)
    assert 0 <= optimum.sigma_m_db - hand.sigma_m_db < 0.05
    # C is not compared, because 10 % of it moves Sigma_M by under 0.01 dB here
    assert optimum.values["l_h"] == pytest.approx(HAND["l_h"], rel=0.01)


def test_hand_inductor_two_percent_off_loses_more(params, optima):
    off = match.figures("shunt_c_series_l", {**HAND, "l_h": HAND["l_h"] * 1.02}, BLOCK_Z, params)
    assert optima["shunt_c_series_l"].sigma_m_db - off.sigma_m_db > 0.05


@pytest.mark.parametrize("topology", match.ALL)
def test_optimum_is_not_beaten_on_a_grid(params, optima, topology):
    assert optima[topology].sigma_m_db >= grid_best_db(topology, BLOCK_Z, params) - 0.001


def test_best_of_all_topologies(params, optima):
    best = match.best(BLOCK_Z, params)
    greatest = max(optima.values(), key=lambda figures: figures.sigma_m)
    assert best.topology == greatest.topology
    assert best.sigma_m == pytest.approx(greatest.sigma_m, rel=1e-6)
    assert best.sigma_m >= optima["shunt_c_series_l"].sigma_m


def stub(topology, sigma):
    return match.Match(topology=topology, values={}, ga=sigma, t=1.0, sigma_m=sigma,
                       gamma_out=0j, z_out=complex(50))


@pytest.mark.parametrize("topologies", [("shunt_c_series_l", "series_l_shunt_l"),
                                        ("series_l_shunt_l", "shunt_c_series_l")])
@pytest.mark.parametrize("sigmas", [{"shunt_c_series_l": 0.30, "series_l_shunt_l": 0.25},
                                    {"shunt_c_series_l": 0.25, "series_l_shunt_l": 0.30}])
def test_best_picks_greatest_in_both_orders(monkeypatch, params, topologies, sigmas):
    monkeypatch.setattr(match, "optimum",
                        lambda topology, load_z, given: stub(topology, sigmas[topology]))
    picked = match.best(BLOCK_Z, params, topologies)
    assert picked.topology == max(sigmas, key=sigmas.get)
    assert picked.sigma_m == 0.30


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_greatest_takes_the_first_of_a_tie(order):
    tied = {name: match.Match("shunt_c_series_l", {"name": name}, 0.5, 0.5, 0.25, 0j, complex(50))
            for name in order}
    lower = match.Match("shunt_c_series_l", {"name": "c"}, 0.4, 0.5, 0.2, 0j, complex(50))
    picked = match.greatest([lower] + [tied[name] for name in order])
    assert picked.values["name"] == order[0]


def test_greatest_of_nothing_fails():
    with pytest.raises(match.MatchError):
        match.greatest([])


# ----------------------------------------------------------------------------
# Detuning at the die pins
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def hand_match(params):
    return match.figures("shunt_c_series_l", HAND, BLOCK_Z, params)


def detuned_load(hand_match, ratio):
    # Equal conductance on both sides, so G_tot = 2 Re(Y_s) and dB = ratio G_tot
    y_source = 1 / hand_match.z_out
    return y_source.conjugate() + 2j * ratio * y_source.real


def test_conjugate_load_is_not_detuned(params, hand_match):
    load = detuned_load(hand_match, 0.0)
    assert match.detuning(load, hand_match, params) == pytest.approx(0, abs=1e-9)
    assert match.check_detuning(load, hand_match, params) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("ratio", [0.199, -0.199])
def test_detuning_under_limit_passes(params, hand_match, ratio):
    load = detuned_load(hand_match, ratio)
    assert match.check_detuning(load, hand_match, params) == pytest.approx(abs(ratio), rel=1e-6)


@pytest.mark.parametrize("ratio", [0.201, -0.201])
def test_detuning_past_limit_fails(params, hand_match, ratio):
    with pytest.raises(match.MatchError, match=r"\|dB\| / G_tot = 0\.2010"):
        match.check_detuning(detuned_load(hand_match, ratio), hand_match, params)


def test_extracted_block_on_harness_match_meets_limit(params, hand_match):
    assert match.check_detuning(1 / BLOCK_Z, hand_match, params) < match.DETUNE_LIMIT


def test_schematic_match_on_extracted_block_fails(params):
    # Finding R9 on the hand sizing, with its schematic block, the match
    # computed for it by hand and its extracted block, as measured before the
    # tool sized the block
    schematic = complex(698.4, -4738.7)
    extracted = complex(44.99, -1194.10)
    sized = match.figures("series_l_shunt_c", {"l_h": 70.6e-9, "c_f": 23.4e-15}, schematic,
                          params)
    assert match.check_detuning(1 / schematic, sized, params) < match.DETUNE_LIMIT
    with pytest.raises(match.MatchError, match="detuned at the die pins"):
        match.check_detuning(1 / extracted, sized, params)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("load", [complex(-58.16, -1783.56), complex(0, -1783.56),
                                  complex(math.nan, -1783.56), complex(58.16, math.nan)])
def test_bad_load_is_refused(params, load):
    with pytest.raises(match.MatchError, match="load impedance"):
        match.best(load, params)
    with pytest.raises(match.MatchError, match="load impedance"):
        match.figures("shunt_c_series_l", HAND, load, params)


def test_unknown_topology_is_refused(params):
    with pytest.raises(match.MatchError, match="unknown match topology 'pi_match'"):
        match.best(BLOCK_Z, params, ["shunt_c_series_l", "pi_match"])
    with pytest.raises(match.MatchError, match="unknown match topology"):
        match.network("pi_match", HAND, params)


@pytest.mark.parametrize("values", [{"l_h": 61.2e-9}, {"l_h": math.nan, "c_f": 2.44e-12},
                                    {"l_h": -61.2e-9, "c_f": 2.44e-12}])
def test_bad_values_are_refused(params, values):
    with pytest.raises(match.MatchError, match="shunt_c_series_l"):
        match.figures("shunt_c_series_l", values, BLOCK_Z, params)


def test_zero_frequency_is_refused(params):
    with pytest.raises(match.MatchError, match="frequency_hz must be above 0"):
        dataclasses.replace(params, frequency_hz=0.0)
    with pytest.raises(match.MatchError, match="frequency must be above 0"):
        match.network("shunt_c_series_l", HAND, params, 0.0)


def test_bad_detuning_load_is_refused(params, hand_match):
    with pytest.raises(match.MatchError, match="load admittance"):
        match.detuning(complex(math.nan, 0), hand_match, params)


# ----------------------------------------------------------------------------
# Include text
# ----------------------------------------------------------------------------

# Element names and nodes of the board match that the harness has always had
HARNESS_LINES = [
    ["Cmat",  "port_p", "cmat"],
    ["Rmat",  "cmat",   "port_n"],
    ["Lmatp", "port_p", "lmat_p"],
    ["Rmatp", "lmat_p", "brd_p"],
    ["Lmatn", "port_n", "lmat_n"],
    ["Rmatn", "lmat_n", "brd_n"],
]


def elements(text):
    return [line for line in text.splitlines() if line.strip() and not line.startswith("*")]


def test_include_text_of_harness_topology(params, hand_match):
    text = match.include_text(hand_match, params)
    assert any(re.fullmatch(r"\* .*generated by pumpsizer from sizing\.json.*must not be edited",
                            line, re.I) for line in text.splitlines())
    lines = elements(text)
    assert [line.split()[:3] for line in lines] == HARNESS_LINES
    omega = 2 * math.pi * 915e6
    numbers = {line.split()[0]: float(line.split()[3]) for line in lines}
    assert numbers["Cmat"] == pytest.approx(2.44e-12, rel=1e-6, abs=0)
    assert numbers["Lmatp"] == numbers["Lmatn"] == pytest.approx(61.2e-9, rel=1e-6, abs=0)
    assert numbers["Rmat"] == pytest.approx(1 / (omega * 2.44e-12 * 100), rel=1e-5)
    assert numbers["Rmatp"] == numbers["Rmatn"] == pytest.approx(omega * 61.2e-9 / 30, rel=1e-5)


@pytest.mark.parametrize("topology", match.ALL)
def test_include_text_has_numbers_and_own_nodes(params, topology):
    figures = match.figures(topology, VALUES[topology], BLOCK_Z, params)
    text = match.include_text(figures, params)
    assert match.HEADER in text.splitlines()
    lines = elements(text)
    assert all("m=" not in line.lower() for line in lines)
    rows = [line.split() for line in lines]
    assert len(rows) == 6 and len({row[0] for row in rows}) == 6
    assert all(len(row) == 4 and float(row[3]) > 0 for row in rows)
    nodes = [node for row in rows for node in row[1:3]]
    assert {"port_p", "port_n", "brd_p", "brd_n"} <= set(nodes)
    inner = set(nodes) - {"port_p", "port_n", "brd_p", "brd_n"}
    assert all(nodes.count(node) == 2 for node in inner)


# ----------------------------------------------------------------------------
# Sigma_M against an ngspice AC analysis
# ----------------------------------------------------------------------------

def ac_deck(text, params, load_z, pad_c_f):
    load_y = 1 / load_z
    resistance = 1 / load_y.real
    capacitance = load_y.imag / params.omega
    bond_r = 2 * math.pi * params.bond_at_hz * params.bond_l_h / params.bond_q
    # The centre of the balanced source is grounded, which the symmetric
    # circuit allows, and 1 Gohm paths give the pins an operating point.
    return f"""* board match, bond wires and pads into the block as R parallel C
Vsrcp  src_p  0      dc 0 ac 0.5
Vsrcn  0      src_n  dc 0 ac 0.5
Rsrcp  src_p  port_p {params.source_ohm / 2!r}
Rsrcn  src_n  port_n {params.source_ohm / 2!r}
.include match.inc
Lbondp brd_p  bond_p {params.bond_l_h!r}
Rbondp bond_p rfp    {bond_r!r}
Lbondn brd_n  bond_n {params.bond_l_h!r}
Rbondn bond_n rfn    {bond_r!r}
Cpadp  rfp    0      {pad_c_f!r}
Cpadn  rfn    0      {pad_c_f!r}
Rdcp   rfp    0      1e9
Rdcn   rfn    0      1e9
Rload  rfp    rfn    {resistance!r}
Cload  rfp    rfn    {capacitance!r}

.control
ac lin 1 {params.frequency_hz!r} {params.frequency_hz!r}
let vd = v(rfp) - v(rfn)
let p_load = 0.5*mag(vd)*mag(vd)/{resistance!r}
print p_load
.endc
.end
"""


def ngspice_load_power(tmp_path, text, deck):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (tmp_path / "match.inc").write_text(text)
    (tmp_path / "deck.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=NGSPICE_TIMEOUT_S)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not [line for line in output.splitlines() if "error" in line.lower()], output
    found = re.search(r"^p_load\s*=\s*(\S+)", result.stdout, re.M)
    assert found, output
    return float(found.group(1))


def available_w(params):
    # 1 V of differential amplitude behind the source resistance
    return 1.0 / (8 * params.source_ohm)


@pytest.mark.parametrize("topology", match.ALL)
def test_sigma_m_against_ngspice(tmp_path, params, optima, topology):
    figures = optima[topology]
    text = match.include_text(figures, params)
    power = ngspice_load_power(tmp_path, text, ac_deck(text, params, BLOCK_Z, params.pad_c_f))
    assert power / available_w(params) == pytest.approx(figures.sigma_m, rel=0.01)


def test_ngspice_with_pads_off_by_five_femtofarads_differs(tmp_path, params, optima):
    figures = optima["shunt_c_series_l"]
    text = match.include_text(figures, params)
    deck = ac_deck(text, params, BLOCK_Z, params.pad_c_f + 5e-15)
    power = ngspice_load_power(tmp_path, text, deck)
    assert power / available_w(params) != pytest.approx(figures.sigma_m, rel=0.01)
