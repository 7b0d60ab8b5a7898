# ============================================================================
# test_pce_bench.py            PCE figures and search of the pce deck
# ============================================================================

import tomllib

import pytest

import benchrun

CASES = benchrun.CASES
DECK  = "pce.sp"

TARGET_A = 5e-6
VL_V     = 1.2

SCRIPTS = ["pce.sp", "search.ngs", "point.ngs", "pce_figures.ngs", "harness.sp", "edges.sp",
           "source.sp", "limiter.sp", "limiter_sizes.sp", "detector.sp"]

# The placed match leaves the port of standin_law far from 50 ohm, with
# about 30 times more reactive than real power. The matched copy carries
# the L-match that pumpsizer's optimum gives for the stand-in's input
# (32.85 kohm || 35.9 fF), T -1.3 dB, whose shunt capacitor sits at the
# lower bound of the search.
MATCHED_MATCH = {"l_h": 79.0e-9, "c_f": 10e-15}

PLACED  = benchrun.bench_copy(benchrun.ROOT / "build" / "pce_bench" / "placed", SCRIPTS)
MATCHED = benchrun.bench_copy(benchrun.ROOT / "build" / "pce_bench" / "matched", SCRIPTS,
                              MATCHED_MATCH)

# Relative tolerance of the PCE figures against the AC analysis
PCE_TOLERANCE = 0.005

# Largest pce_delta_pct of a linear input
LINEAR_DELTA_PCT = 0.2

# Figures are printed to six significant digits
PRINTED = 2e-3


def _agreement_limit_pct():
    limits = tomllib.loads((benchrun.ROOT / "signoff" / "harvester.limits.toml").read_text())
    row = next(spec for spec in limits["spec"] if spec["name"] == "pce_agreement")
    return row["max"]


# ----------------------------------------------------------------------------
# PCE arithmetic
# ----------------------------------------------------------------------------

def _figures_of(tmp_path, pce_vi_pct, pce_fft_pct):
    p_load = 1e-6
    lines = [
        "pce figures of pce_figures.ngs",
        "Vone one 0 1",
        "Rone one 0 1",
        ".control",
        "op",
        f"let p_load = {p_load:.12g}",
        f"let p_vi   = {p_load / (pce_vi_pct / 100):.12g}",
        f"let p_fft  = {p_load / (pce_fft_pct / 100):.12g}",
        f"let p_av   = {10 * p_load:.12g}",
        f"source {benchrun.ROOT / 'benches' / 'pce_figures.ngs'}",
    ]
    for name in ("pce_pct", "pce_vi_pct", "pce_fft_pct", "pce_delta_pct", "pce_available_pct"):
        lines.append(f'echo "{name} = $&{name}"')
    lines += [".endc", ".end"]
    code, figures, errors, output = benchrun.run_text(tmp_path, "\n".join(lines) + "\n")
    assert code == 0 and not errors, output[-2000:]
    return {name: benchrun.single(figures, name) for name in figures}


@pytest.mark.parametrize("pce_vi_pct, pce_fft_pct", [(20, 21), (21, 20)])
def test_delta_is_a_magnitude_in_either_order(tmp_path, pce_vi_pct, pce_fft_pct):
    figures = _figures_of(tmp_path, pce_vi_pct, pce_fft_pct)
    assert figures["pce_vi_pct"] == pytest.approx(pce_vi_pct, abs=PRINTED)
    assert figures["pce_fft_pct"] == pytest.approx(pce_fft_pct, abs=PRINTED)
    assert figures["pce_pct"] == pytest.approx(20, abs=PRINTED)
    assert figures["pce_available_pct"] == pytest.approx(10, abs=PRINTED)

    # The row divides by pce_fft, so the two orders give 100/21 and 100/20 %.
    # Both carry the same difference of 1 % of PCE, and neither is negative.
    delta = figures["pce_delta_pct"]
    assert delta > 0
    assert delta * pce_fft_pct / 100 == pytest.approx(1, abs=PRINTED)
    assert delta == pytest.approx(100 * abs(pce_vi_pct - pce_fft_pct) / pce_fft_pct, abs=PRINTED)


@pytest.mark.parametrize("ratio, passes", [(1.1001, False), (1.0999, True)])
def test_delta_beside_the_agreement_limit(tmp_path, ratio, passes):
    figures = _figures_of(tmp_path, 20 * ratio, 20)
    delta = figures["pce_delta_pct"]
    assert delta == pytest.approx(100 * (ratio - 1), abs=PRINTED)
    assert (delta <= _agreement_limit_pct()) == passes, delta
    assert figures["pce_pct"] == pytest.approx(20, abs=PRINTED)


# ----------------------------------------------------------------------------
# Known answer of a linear input
# ----------------------------------------------------------------------------

def _port_power_w(folder, stand_in, root, pav_dbm):
    """Power into the port, match included, from an AC analysis at the
    harness carrier."""
    frequency = benchrun.parameter(benchrun.harness(root), "f_carrier")
    control = [
        ".control",
        f"alterparam pav_dbm = {pav_dbm}",
        "reset",
        f"ac lin 1 {frequency:.9g} {frequency:.9g}",
        "let power = 0.5*real((v(port_p) - v(port_n))*conj(-i(Vsrcp)))",
        'echo "port_power = $&power"',
        ".endc",
        ".end",
    ]
    code, figures, errors, output = benchrun.run(folder, stand_in, DECK, root, control)
    assert code == 0 and not errors, output[-2000:]
    return benchrun.single(figures, "port_power")


@pytest.mark.parametrize("root", [PLACED, MATCHED], ids=["placed", "matched"])
def test_pce_of_a_square_law_block(tmp_path, root):
    # law_c is set to 0, because with the stand-in's 0.15 V2 the pins never
    # reach it near -14 dBm.
    (tmp_path / "law").mkdir()
    template = benchrun.with_parameters(CASES / "standin_law.sp",
                                        tmp_path / "law" / "standin_law.sp", law_c=0)
    stand_in, expected = benchrun.placed(template, tmp_path, -14, TARGET_A, DECK, root)

    code, figures, errors, output = benchrun.run(tmp_path, stand_in, DECK, root)
    assert code == 0 and not errors, output[-2000:]
    assert benchrun.single(figures, "converged") == 1
    pav_dbm = benchrun.single(figures, "pav_dbm")
    assert expected - benchrun.MEASUREMENT_DB <= pav_dbm <= expected + benchrun.RESOLUTION_DB, \
        f"search gave {pav_dbm}, expected {expected:.4f} dBm"
    il_a = 1e-6 * benchrun.single(figures, "il_ua")
    assert il_a >= TARGET_A

    # Available power
    available_w = 1e-3 * 10 ** (pav_dbm / 10)
    assert benchrun.single(figures, "pce_available_pct") == \
        pytest.approx(100 * VL_V * il_a / available_w, rel=PCE_TOLERANCE)

    # Port power against the AC analysis
    pce_port = 100 * VL_V * il_a / _port_power_w(tmp_path / "ac", stand_in, root, pav_dbm)
    pce_vi = benchrun.single(figures, "pce_vi_pct")
    pce_fft = benchrun.single(figures, "pce_fft_pct")
    delta = benchrun.single(figures, "pce_delta_pct")
    assert benchrun.single(figures, "pce_pct") == min(pce_vi, pce_fft)
    misses = [f"{name} {value} against {pce_port:.6g} from AC"
              for name, value in (("pce_vi_pct", pce_vi), ("pce_fft_pct", pce_fft))
              if abs(value / pce_port - 1) > PCE_TOLERANCE]
    if delta >= LINEAR_DELTA_PCT:
        misses.append(f"pce_delta_pct {delta} on a linear input")
    assert not misses, "; ".join(misses)


# ----------------------------------------------------------------------------
# Nonlinear input
# ----------------------------------------------------------------------------

def test_harmonics_leaving_the_port_lower_the_vi_power(tmp_path):
    # On the placed match a linear input already shows 2.4 % between the two
    # port powers, more than the harmonics move them, so the matched copy
    # is used.
    code, figures, errors, output = benchrun.run(tmp_path, CASES / "standin_rectify.sp",
                                                 DECK, MATCHED)
    assert code == 0 and not errors, output[-2000:]
    assert benchrun.single(figures, "converged") == 1
    pce_vi = benchrun.single(figures, "pce_vi_pct")
    pce_fft = benchrun.single(figures, "pce_fft_pct")
    assert pce_vi > pce_fft
    assert benchrun.single(figures, "pce_pct") == pce_fft

    # the row as the sign-off reads the printed figure
    assert benchrun.single(figures, "pce_delta_pct") <= _agreement_limit_pct()


# ----------------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["standin_absent.sp", "standin_garbled.sp"])
def test_broken_stand_in_gives_no_pce(tmp_path, name):
    code, figures, errors, output = benchrun.run(tmp_path, CASES / name, DECK, PLACED)
    assert "pce_pct" not in figures
    assert code != 0 or errors


def test_target_never_reached_gives_no_pce(tmp_path):
    code, figures, errors, output = benchrun.run(tmp_path, CASES / "standin_weak.sp", DECK,
                                                 PLACED)
    assert code == 0 and not errors, output[-2000:]
    assert benchrun.single(figures, "settled") == 1
    assert benchrun.single(figures, "converged") == 0
    assert "stays under the target" in output
    assert "pce_pct" not in figures
    assert "pav_dbm" not in figures
