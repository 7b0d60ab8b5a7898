# ============================================================================
# test_waveform.py             Windows, fundamentals and power of transients
# ============================================================================

import cmath
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from pumpsizer import waveform
from pumpsizer.waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

CARRIER_HZ = 915e6
VECTORS    = ["v(in)", "i(vsense)"]


def run_deck(name, folder):
    """Runs a deck of tests/cases in folder, one thread, HSPICE mode."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / name, folder / name)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        pytest.fail(f"ngspice exited {result.returncode} on {name}:\n{result.stdout[-2000:]}"
                    f"{result.stderr[-2000:]}")
    return folder


def output(folder, name, vectors=VECTORS):
    path = folder / name
    if not path.is_file():
        pytest.fail(f"ngspice wrote no {name} in {folder}")
    return waveform.read_table(path, vectors)


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    folder = run_deck("waveform_rc.sp", tmp_path_factory.mktemp("rc"))
    ac = output(folder, "waveform_rc_ac.txt", ["v_real", "v_imag", "i_real", "i_imag"])
    return output(folder, "waveform_rc_tran.txt"), ac


@pytest.fixture(scope="module")
def rl_run(tmp_path_factory):
    folder = run_deck("waveform_rl.sp", tmp_path_factory.mktemp("rl"))
    return output(folder, "waveform_rl_tran.txt")


@pytest.fixture(scope="module")
def resistor_run(tmp_path_factory):
    folder = run_deck("waveform_resistor.sp", tmp_path_factory.mktemp("resistor"))
    return output(folder, "waveform_resistor_tran.txt")


def impedance_of(table, first=5, periods=25):
    return waveform.impedance(table["time"], table["v(in)"], table["i(vsense)"],
                              CARRIER_HZ, first, periods)


def degrees(number):
    return math.degrees(cmath.phase(number))


# ----------------------------------------------------------------------------
# Reading wrdata output
# ----------------------------------------------------------------------------

def test_table_holds_time_and_every_vector(rc_run):
    table, _ = rc_run
    assert set(table) == {"time", "v(in)", "i(vsense)"}
    assert table["time"][0] == 0 and np.all(np.diff(table["time"]) > 0)
    assert table["time"][-1] >= 30 / CARRIER_HZ
    assert np.max(np.abs(table["v(in)"])) == pytest.approx(0.5, rel=1e-3)


def test_header_of_vector_names_is_skipped(resistor_run):
    assert resistor_run["time"][0] == 0 and len(resistor_run["v(in)"]) > 4000


@pytest.mark.parametrize("text, words", [
    (None, "no such file"),
    ("", "holds no data"),
    ("\n  \n", "holds no data"),
    (" 0.0  1.0  0.0 \n", "line 1: 3 columns, expected 4"),
    (" 0.0  1.0  0.0  2.0\n 1.0  1.0  1.5  2.0\n", "line 2: time columns disagree"),
    (" 0.0  nan  0.0  2.0\n", "line 1: holds NaN"),
    (" time  v(a)  time  i(vsense)\n 0.0  1.0  0.0  2.0\n", "neither data nor a header"),
])
def test_bad_table_fails(tmp_path, text, words):
    path = tmp_path / "run.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(WaveformError, match=words):
        waveform.read_table(path, VECTORS)


def test_garbled_table_fails():
    with pytest.raises(WaveformError, match="line 3: '1.71685O13e-03' is not a number"):
        waveform.read_table(CASES / "waveform_garbled.txt", VECTORS)


# ----------------------------------------------------------------------------
# Windows and means
# ----------------------------------------------------------------------------

def test_window_of_whole_periods():
    time = np.linspace(0, 10, 7)
    assert waveform.window(time, 0.5, 1, 3) == (2.0, 8.0)


@pytest.mark.parametrize("first, mean", [
    # period 2 s, knots (0, 0) (1.5, 3) (2.5, 1) (4, 1), 2 V at the cut at 2 s
    (0, (1.5 * 1.5 + 0.5 * 2.5) / 2),
    (1, (0.5 * 1.5 + 1.5 * 1.0) / 2),
])
def test_mean_of_hand_waveform(first, mean):
    time = np.array([0.0, 1.5, 2.5, 4.0])
    values = np.array([0.0, 3.0, 1.0, 1.0])
    assert waveform.mean(time, values, 0.5, first, 1) == pytest.approx(mean, rel=1e-12)


def test_fundamental_is_exact_for_the_linear_interpolant():
    # uneven steps, window ends inside steps
    generator = np.random.default_rng(7)
    time = np.cumsum(generator.uniform(0.2, 1.8, 120)) / 60
    values = generator.normal(0, 1, time.size)
    frequency, first, periods = 3.0, 1, 4
    start, stop = first / frequency, (first + periods) / frequency

    knots = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    omega = 2 * math.pi * frequency
    reference = 0
    for left, right in zip(knots[:-1], knots[1:]):
        real = quad(lambda t: np.interp(t, time, values) * math.cos(omega * t), left, right)[0]
        imag = quad(lambda t: np.interp(t, time, values) * math.sin(omega * t), left, right)[0]
        reference += complex(real, -imag)
    reference *= 2 / (stop - start)

    result = waveform.fundamental(time, values, frequency, first, periods)
    assert abs(result - reference) <= 1e-10 * abs(reference)


def test_fundamental_of_sampled_sine_shrinks_by_sinc_squared():
    time = np.arange(0, 5 * 40 + 1) / 40
    result = waveform.fundamental(time, np.cos(2 * math.pi * time), 1.0, 1, 3)
    assert result == pytest.approx(np.sinc(1 / 40) ** 2, rel=1e-12, abs=1e-12)


@pytest.mark.parametrize("values, phasor", [
    (lambda t: 0.7 * np.cos(2 * math.pi * t + 0.4), 0.7 * cmath.exp(0.4j)),
    (lambda t: np.sin(2 * math.pi * t), -1j),
    (lambda t: 0.3 + 2 * np.cos(2 * math.pi * t) + np.cos(6 * math.pi * t), 2),
])
def test_fundamental_scale_and_sign(values, phasor):
    time = np.linspace(0, 6, 6 * 1000 + 1)
    result = waveform.fundamental(time, values(time), 1.0, 1, 4)
    assert abs(result - phasor) <= 1e-5 * abs(phasor)


def test_short_time_fails():
    for time in ([], [0.0]):
        with pytest.raises(WaveformError, match="at least 2"):
            waveform.mean(time, time, 1.0, 0, 1)


TIME = np.linspace(0, 3, 31)
GOOD = np.cos(2 * math.pi * TIME)


@pytest.mark.parametrize("time, values, frequency, first, periods, words", [
    (TIME, np.where(TIME == 1.5, np.nan, GOOD), 1.0, 0, 2, "values holds NaN .* index 15"),
    (TIME, np.where(TIME == 1.5, np.inf, GOOD), 1.0, 0, 2, "values holds NaN or infinite"),
    (np.where(TIME == 1.5, np.nan, TIME), GOOD, 1.0, 0, 2, "time holds NaN"),
    (TIME[::-1], GOOD, 1.0, 0, 2, "time is not strictly increasing at index 1"),
    (np.concatenate((TIME[:5], TIME[4:-1])), GOOD, 1.0, 0, 2, "not strictly increasing at index 5"),
    (TIME, GOOD[:-1], 1.0, 0, 2, "values holds 30 points but time holds 31"),
    (TIME, GOOD, 0.0, 0, 2, "frequency must be positive"),
    (TIME, GOOD, -1.0, 0, 2, "frequency must be positive"),
    (TIME, GOOD, math.nan, 0, 2, "frequency must be positive"),
    (TIME, GOOD, 1.0, 1, 3, "periods 1 to 4 .* reaches past the data"),
    (TIME + 0.5, GOOD, 1.0, 0, 2, "reaches past the data"),
    (TIME[:8], GOOD[:8], 1.0, 0, 1, "reaches past the data"),
    (np.linspace(0, 3 - 1e-4, 31), GOOD, 1.0, 0, 3, "reaches past the data"),
    (TIME, GOOD, 1.0, 0, 0, "less than one whole period"),
    (TIME, GOOD, 1.0, 0, -2, "less than one whole period"),
    (TIME, GOOD, 1.0, 0, 1.5, "count of periods must be a positive integer"),
    (TIME, GOOD, 1.0, 0, True, "count of periods must be a positive integer"),
    (TIME, GOOD, 1.0, -1, 1, "first period must be an integer of 0 or more"),
])
def test_bad_input_fails(time, values, frequency, first, periods, words):
    for function in (waveform.mean, waveform.fundamental):
        with pytest.raises(WaveformError, match=words):
            function(time, values, frequency, first, periods)


def test_run_that_reads_back_short_of_a_period_edge_passes():
    time = np.linspace(0, 3 - 1e-8, 31)
    assert waveform.mean(time, np.ones(31), 1.0, 0, 3) == pytest.approx(1.0)


# ----------------------------------------------------------------------------
# Impedance and power
# ----------------------------------------------------------------------------

def test_rc_impedance_matches_ac_and_hand(rc_run):
    table, ac = rc_run
    transient = impedance_of(table)
    small_signal = complex(ac["v_real"][0], ac["v_imag"][0]) / complex(ac["i_real"][0], ac["i_imag"][0])
    hand = 1 / (1 / 760 + 2j * math.pi * CARRIER_HZ * 1.5e-12)

    assert abs(transient) == pytest.approx(abs(small_signal), rel=0.01)
    assert degrees(transient) == pytest.approx(degrees(small_signal), abs=0.5)
    assert abs(transient) == pytest.approx(abs(hand), rel=0.01)
    assert abs(transient - hand) <= 0.01 * abs(hand)


def test_inductive_and_capacitive_reactances_have_opposite_signs(rc_run, rl_run):
    capacitive = impedance_of(rc_run[0])
    inductive = impedance_of(rl_run)
    hand = 1 / (1 / 760 + 1 / (2j * math.pi * CARRIER_HZ * 20e-9))
    assert capacitive.imag < 0 < inductive.imag
    assert abs(inductive - hand) <= 0.01 * abs(hand)
    assert degrees(inductive) == pytest.approx(degrees(hand), abs=0.5)


def test_resistor_power_matches_hand(resistor_run):
    hand = 0.5 ** 2 / (2 * 1e3)
    arguments = (resistor_run["time"], resistor_run["v(in)"], resistor_run["i(vsense)"],
                 CARRIER_HZ, 2, 15)
    assert waveform.power_vi(*arguments) == pytest.approx(hand, rel=1e-3)
    assert waveform.power_fundamental(*arguments) == pytest.approx(hand, rel=1e-3)


def test_third_harmonic_power_is_left_out_of_the_fundamental():
    # 1 V at f and 0.6 V at 3 f across 50 ohm, on uneven steps
    generator = np.random.default_rng(3)
    time = np.cumsum(np.concatenate(([0.0], generator.uniform(0.5, 1.5, 8000)))) / 1000
    omega = 2 * math.pi
    voltage = np.sin(omega * time) + 0.6 * np.sin(3 * omega * time + 0.3)
    current = voltage / 50
    total = waveform.power_vi(time, voltage, current, 1.0, 1, 6)
    carrier = waveform.power_fundamental(time, voltage, current, 1.0, 1, 6)

    assert total == pytest.approx((1 + 0.36) / 100, rel=1e-3)
    assert carrier == pytest.approx(1 / 100, rel=1e-3)
    assert total - carrier == pytest.approx(0.36 / 100, rel=1e-3)


@pytest.mark.parametrize("current", [np.zeros_like(TIME), np.full_like(TIME, 2e-3)])
def test_current_without_fundamental_fails(current):
    with pytest.raises(WaveformError, match="current has no fundamental"):
        waveform.impedance(TIME, GOOD, current, 1.0, 0, 2)


def test_nan_current_fails():
    with pytest.raises(WaveformError, match="current holds NaN"):
        waveform.power_vi(TIME, GOOD, np.full_like(TIME, np.nan), 1.0, 0, 2)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def decay():
    # 1 - exp(-t / 4) plus a ripple that whole periods cancel
    time = np.linspace(0, 40, 40 * 400 + 1)
    values = 1 - np.exp(-time / 4) + 0.2 * np.sin(2 * math.pi * time)
    return time, values


def test_window_means_of_a_decay(decay):
    means = waveform.window_means(*decay, 1.0, 0, 1, 40)
    hand = [1 - 4 * (math.exp(-k / 4) - math.exp(-(k + 1) / 4)) for k in range(40)]
    assert means == pytest.approx(hand, abs=1e-6)
    assert waveform.window_means(*decay, 1.0, 2, 3, 4)[1] == \
        pytest.approx(waveform.mean(*decay, 1.0, 5, 3), rel=1e-12)


def test_window_means_past_the_data_fail(decay):
    with pytest.raises(WaveformError, match="periods 0 to 42 .* reaches past"):
        waveform.window_means(*decay, 1.0, 0, 2, 21)


@pytest.mark.parametrize("tolerance, index", [(1e-3, 27), (1e-2, 18)])
def test_decay_settles_at_hand_window(decay, tolerance, index):
    # |m_k - m_39| <= tolerance |m_39| from k = 27 (1e-3) and k = 18 (1e-2)
    means = waveform.window_means(*decay, 1.0, 0, 1, 40)
    assert waveform.settled_from(means, tolerance) == index


@pytest.mark.parametrize("means, index", [
    ([2.0, 1.2, 1.0095, 0.9905, 1.0, 1.0], 2),
    ([2.0, 1.2, 1.0105, 0.9905, 1.0, 1.0], 3),
    ([2.0, 1.2, 1.0095, 0.9895, 1.0, 1.0], 4),
    ([-2.0, -1.2, -1.0095, -0.9905, -1.0, -1.0], 2),
    ([1.0, 1.0, 1.0], 0),
])
def test_settled_from_at_the_tolerance_edge(means, index):
    assert waveform.settled_from(means, 0.01) == index


@pytest.mark.parametrize("means, tolerance, words", [
    ([2.0, 1.2, 1.0095, 1.0105, 1.0], 0.01, "not settled: window 3"),
    ([1.0, 1.0], 0.01, "not settled: 2 windows"),
    ([], 0.01, "not settled: 0 windows"),
    ([1.0, 1.0, 1.0], 0.0, "tolerance must be positive"),
    ([1.0, math.nan, 1.0], 0.01, "means holds NaN"),
])
def test_settled_from_fails(means, tolerance, words):
    with pytest.raises(WaveformError, match=words):
        waveform.settled_from(means, tolerance)
