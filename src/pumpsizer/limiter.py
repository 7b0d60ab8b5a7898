# ============================================================================
# limiter.py                   Switch, release clock and detector sizing
# ============================================================================

import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import admittance, batch, corners, match, netlist, rectifier
from .devices import RULES
from .netlist import write_atomic

# Length of every resistor in the first run, which reads each corner's
# resistance per um and VBE
TRIAL_UM = 1000.0

# DC sweep of VL for the thresholds, beyond the window at both ends
SWEEP_MARGIN_V = 0.15
SWEEP_STEP_V   = 0.001

# Frequency of the AC probe of the divider midpoint
PROBE_HZ = 10e3

# Resistor lengths go on the kit's 5 nm grid
LENGTH_GRID_UM = 0.005


class DetectorError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Threshold window
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Window:
    low_v:  float
    high_v: float


def _row_bound(rows, name, bound, path):
    for row in rows:
        if row.get("name") == name:
            if bound not in row:
                raise DetectorError(f"limiter: row {name} of {path} has no {bound}")
            return float(row[bound])
    raise DetectorError(f"limiter: {path} has no row {name}")


def _limit_rows(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text(encoding="utf-8")).get("spec", [])
    except FileNotFoundError:
        raise DetectorError(f"limiter: {path} does not exist") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DetectorError(f"limiter: {path} cannot be read ({error})") from None


def threshold_window(limits_path, detector):
    """VL_th must lie over the regulation row by the dither and a guard, and
    under the overstress row by the overshoot and a guard, and under the
    ceiling where the second overstress run starts."""
    path = Path(limits_path)
    rows = _limit_rows(path)
    regulation = _row_bound(rows, "regulation", "min", path)
    overstress = _row_bound(rows, "overstress", "max", path)
    low = regulation + detector.dither_v + detector.guard_v
    high = min(overstress - detector.overshoot_v - detector.guard_v, detector.ceiling_v)
    if low >= high:
        raise DetectorError(f"limiter: the threshold window is empty: its low end "
                            f"{low:.3f} V (regulation {regulation:g} V + dither + guard) "
                            f"is not under its high end {high:.3f} V")
    return Window(low, high)


# ----------------------------------------------------------------------------
# Divider ratio
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class RatioWindow:
    least:        float
    most:         float
    least_corner: str
    most_corner:  str

    @property
    def middle(self):
        return math.sqrt(self.least * self.most)


def ratio_window(vbe_at_low, vbe_at_high, window, offset_v):
    """Divider ratios that put every corner's thresholds inside the window,
    from VBE at the window's ends. The rising decision is made at +offset, so
    the ratio must lift k VL over VBE + offset by the high end at the corner
    of the greatest VBE there, and the falling one at -offset, so k VL must
    stay over VBE - offset down to the low end at the corner of the least."""
    if not vbe_at_low or set(vbe_at_low) != set(vbe_at_high):
        raise DetectorError("limiter: VBE at both window ends is needed at every corner")
    needed = {name: (vbe + offset_v) / window.high_v for name, vbe in vbe_at_high.items()}
    allowed = {name: (vbe - offset_v) / window.low_v for name, vbe in vbe_at_low.items()}
    least_corner = rectifier.greatest(needed)
    most_corner = rectifier.least(allowed)
    found = RatioWindow(needed[least_corner], allowed[most_corner], least_corner, most_corner)
    if found.least > found.most:
        raise DetectorError(
            f"limiter: no divider ratio fits the threshold window {window.low_v:.3f} to "
            f"{window.high_v:.3f} V: the rising decision at {least_corner} needs a ratio of "
            f"at least {found.least:.5f} (VBE {vbe_at_high[least_corner]:.4f} V at "
            f"{window.high_v:.3f} V) and the falling one at {most_corner} allows at most "
            f"{found.most:.5f} (VBE {vbe_at_low[most_corner]:.4f} V at {window.low_v:.3f} V); "
            f"cut the dither or the overshoot")
    return found


# ----------------------------------------------------------------------------
# Thresholds against the window
# ----------------------------------------------------------------------------

def check_thresholds(rising_v, falling_v, window):
    """The greatest rising threshold and the least falling one, each with its
    corner, once both lie inside the window."""
    if not rising_v or set(rising_v) != set(falling_v):
        raise DetectorError("limiter: both thresholds are needed at every corner")
    top = rectifier.greatest(rising_v)
    bottom = rectifier.least(falling_v)
    if rising_v[top] > window.high_v:
        raise DetectorError(f"limiter: the rising threshold at {top} is {rising_v[top]:.4f} V, "
                            f"over the window's high end {window.high_v:.4f} V")
    if falling_v[bottom] < window.low_v:
        raise DetectorError(f"limiter: the falling threshold at {bottom} is "
                            f"{falling_v[bottom]:.4f} V, under the window's low end "
                            f"{window.low_v:.4f} V")
    return top, bottom


# ----------------------------------------------------------------------------
# Lengths
# ----------------------------------------------------------------------------

def on_length_grid(value_um):
    return round(round(value_um / LENGTH_GRID_UM) * LENGTH_GRID_UM, 3)


def lengths(vl_v, current_a, share, ohm_per_um, vbe_v):
    """Divider and bias lengths for which the corner of the greatest current
    draws current_a at VL, the divider taking share of it at the corner of
    the least resistance."""
    lowest = rectifier.least(ohm_per_um)
    divider_um = vl_v / (share * current_a * ohm_per_um[lowest])
    bias_um = max((vl_v - vbe_v[name])
                  / (ohm_per_um[name] * (current_a - vl_v / (ohm_per_um[name] * divider_um)))
                  for name in ohm_per_um)
    return on_length_grid(divider_um), on_length_grid(bias_um)


def split(divider_um, ratio):
    """Top and bottom arm of a divider of the given ratio, bottom over total."""
    bottom = on_length_grid(divider_um * ratio)
    return on_length_grid(divider_um - bottom), bottom


# ----------------------------------------------------------------------------
# Batch deck
# ----------------------------------------------------------------------------

def deck(detector):
    """The divider and the biased pnp from a held VL, and a copy of the
    divider with its top grounded, whose midpoint an AC current probes."""
    model, width = detector.resistor, detector.resistor_w_um
    return f"""
.param l_top=1000 l_bottom=1000 l_bias=1000 vl_level=1.2
Vvl    vl     0      {{vl_level}}
Vdiv   vl     top    0
Xtop   top    mid    0 {model} w={width} l={{l_top}}
Xbot   mid    0      0 {model} w={width} l={{l_bottom}}
Vbias  vl     bias   0
Xbias  bias   vbe    0 {model} w={width} l={{l_bias}}
Xpnp   0      0      vbe {detector.reference}
Xtopc  0      midc   0 {model} w={width} l={{l_top}}
Xbotc  midc   0      0 {model} w={width} l={{l_bottom}}
Iprobe 0      midc   dc 0 ac 1
"""


def _keep(names):
    """Copies of vectors of the current plot into the constants, which the
    later analyses and the batch's echo lines still see."""
    lines = ["set latest = $curplot", "setplot const"]
    lines += [f"let {name} = {{$latest}}.{name}" for name in names]
    return "\n".join(lines) + "\n"


OP_FIGURES = ["i_divider", "i_bias", "i_total", "vbe_at_vl", "ratio_at_vl", "r_top", "r_bottom",
              "r_bias"]
SWEEP_FIGURES = ["vl_rise", "vl_fall", "vbe_rise", "vbe_fall", "ratio_rise", "ratio_fall",
                 "vbe_low", "vbe_high"]
FIGURES = OP_FIGURES + SWEEP_FIGURES + ["c_mid"]


def operating_point():
    return f"""
op
let i_divider = i(Vdiv)
let i_bias = i(Vbias)
let i_total = i_divider + i_bias
let vbe_at_vl = v(vbe)
let ratio_at_vl = v(mid)/v(vl)
let r_top = (v(vl) - v(mid))/i_divider
let r_bottom = v(mid)/i_divider
let r_bias = (v(vl) - v(vbe))/i_bias
{_keep(OP_FIGURES)}"""


def analysis(window, offset_v):
    """The operating point at VL, the thresholds from a DC sweep of VL, and
    the midpoint capacitance."""
    low = window.low_v - SWEEP_MARGIN_V
    high = window.high_v + SWEEP_MARGIN_V
    return operating_point() + f"""
dc Vvl {low:.4f} {high:.4f} {SWEEP_STEP_V}
let diff = v(mid) - v(vbe)
let ratio = v(mid)/v(vl)
meas dc vl_rise when diff={offset_v:.6g} rise=1
meas dc vl_fall when diff={-offset_v:.6g} rise=1
meas dc vbe_rise find v(vbe) at=vl_rise
meas dc vbe_fall find v(vbe) at=vl_fall
meas dc ratio_rise find ratio at=vl_rise
meas dc ratio_fall find ratio at=vl_fall
meas dc vbe_low find v(vbe) at={window.low_v:.6g}
meas dc vbe_high find v(vbe) at={window.high_v:.6g}
{_keep(SWEEP_FIGURES)}
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let c_mid = imag(1/v(midc))/(2*pi*{PROBE_HZ:g})
{_keep(["c_mid"])}
"""



def run(spec, corner_set, folder, window, point, name, progress=None):
    """One point at every corner. Without a window only the operating point
    at VL is run."""
    detector = spec.limiter.detector
    if window is None:
        control, figures = operating_point(), OP_FIGURES
    else:
        control, figures = analysis(window, detector.offset_v), FIGURES
    sweep = batch.Sweep(f"detector {name}", deck(detector), control,
                        figures, [dict(point, vl_level=spec.output.vl_v)],
                        seed=spec.evaluations.seed)
    results = batch.run(sweep, spec.kit, corner_set, Path(folder) / name,
                        on_points=progress)
    return {corner: figures[0] for corner, figures in results.items()}


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def size_detector(spec, corner_set, folder, progress=None):
    """Lengths of the divider and bias resistors, the divider ratio and the
    compensation and hold capacitors, with the figures of every corner."""
    detector = spec.limiter.detector
    vl = spec.output.vl_v
    window = threshold_window(spec.limits, detector)

    # resistance per um and VBE at every corner from equal trial lengths
    trial = run(spec, corner_set, folder, None,
                {"l_top": TRIAL_UM, "l_bottom": TRIAL_UM, "l_bias": TRIAL_UM}, "trial", progress)
    ohm_per_um = {name: figures["r_bias"] / TRIAL_UM for name, figures in trial.items()}
    vbe = {name: figures["vbe_at_vl"] for name, figures in trial.items()}
    divider_um, bias_um = lengths(vl, detector.current_a, detector.divider_share, ohm_per_um, vbe)

    # VBE at both window ends with the bias that the block keeps
    first_ratio = sum(vbe.values()) / len(vbe) / ((window.low_v + window.high_v) / 2)
    top_um, bottom_um = split(divider_um, first_ratio)
    biased = run(spec, corner_set, folder, window,
                 {"l_top": top_um, "l_bottom": bottom_um, "l_bias": bias_um}, "biased", progress)
    span = ratio_window({name: figures["vbe_low"] for name, figures in biased.items()},
                        {name: figures["vbe_high"] for name, figures in biased.items()},
                        window, detector.offset_v)

    # the arms, corrected by how far the simulated ratio lay from the drawn one
    drawn = bottom_um / (top_um + bottom_um)
    simulated = sum(figures["ratio_at_vl"] for figures in biased.values()) / len(biased)
    top_um, bottom_um = split(divider_um, span.middle * drawn / simulated)
    final = run(spec, corner_set, folder, window,
                {"l_top": top_um, "l_bottom": bottom_um, "l_bias": bias_um}, "final", progress)

    rising = {name: figures["vl_rise"] for name, figures in final.items()}
    falling = {name: figures["vl_fall"] for name, figures in final.items()}
    highest, lowest = check_thresholds(rising, falling, window)
    currents = {name: figures["i_total"] for name, figures in final.items()}
    heaviest = rectifier.greatest(currents)
    if currents[heaviest] > spec.output.detector_budget_a:
        raise DetectorError(f"limiter: the detector draws {currents[heaviest] * 1e9:.1f} nA at "
                            f"{heaviest}, over the budget of "
                            f"{spec.output.detector_budget_a * 1e9:g} nA")

    # C1 R1 = C2 R2, where C2 counts the resistors' own capacitance at the midpoint
    nominal = final[corner_set[0].name]
    area, growth = corners.mim_constants(spec.kit)
    c_mid = nominal["c_mid"]
    bottom_total = detector.compensation * c_mid
    c_top_side = rectifier.mim_side_um(bottom_total * nominal["r_bottom"] / nominal["r_top"],
                                       area, growth)
    c_bottom_side = rectifier.mim_side_um(bottom_total - c_mid, area, growth)
    hold_side = rectifier.mim_side_um(detector.hold_f, area, growth)
    c_top = rectifier.mim_capacitance(c_top_side, area, growth)
    c_bottom = rectifier.mim_capacitance(c_bottom_side, area, growth)

    return {
        "resistor": {"model": detector.resistor, "w_um": detector.resistor_w_um,
                     "top_l_um": top_um, "bottom_l_um": bottom_um, "bias_l_um": bias_um},
        "reference": detector.reference,
        "capacitors": {"model": detector.capacitor, "top_side_um": c_top_side,
                       "bottom_side_um": c_bottom_side, "hold_side_um": hold_side,
                       "top_f": c_top, "bottom_f": c_bottom,
                       "hold_f": rectifier.mim_capacitance(hold_side, area, growth),
                       "midpoint_parasitic_f": c_mid,
                       "time_constant_top_s": c_top * nominal["r_top"],
                       "time_constant_bottom_s": (c_bottom + c_mid) * nominal["r_bottom"]},
        "comparator": {"offset_v": detector.offset_v, "delay_s": detector.delay_s,
                       "carrier_sense_v": detector.sense_v,
                       "track_delay_s": detector.track_delay_s},
        "window_v": [round(window.low_v, 4), round(window.high_v, 4)],
        "ratio": {"least": round(span.least, 6), "most": round(span.most, 6),
                  "least_set_by": span.least_corner, "most_set_by": span.most_corner,
                  "chosen": round(span.middle, 6)},
        "highest_rising": highest,
        "lowest_falling": lowest,
        "heaviest": heaviest,
        "corners": {name: {"vbe_at_vl_v": round(figures["vbe_at_vl"], 5),
                           "vbe_low_v": round(figures["vbe_low"], 5),
                           "vbe_high_v": round(figures["vbe_high"], 5),
                           "rising_v": round(figures["vl_rise"], 5),
                           "falling_v": round(figures["vl_fall"], 5),
                           "vbe_rising_v": round(figures["vbe_rise"], 5),
                           "vbe_falling_v": round(figures["vbe_fall"], 5),
                           "ratio_rising": round(figures["ratio_rise"], 6),
                           "ratio_falling": round(figures["ratio_fall"], 6),
                           "current_a": figures["i_total"],
                           "divider_ohm": figures["r_top"] + figures["r_bottom"],
                           "bias_ohm": figures["r_bias"]}
                    for name, figures in final.items()},
    }


# ----------------------------------------------------------------------------
# Bench include
# ----------------------------------------------------------------------------

HEADER = "* Generated by pumpsizer from sizing.json, must not be edited"


def include_text(record):
    """The limiter's bench sizes: the detector's parts and the release clock."""
    detector, clock = record["detector"], record["clock"]
    resistor, capacitors = detector["resistor"], detector["capacitors"]
    comparator = detector["comparator"]
    rows = [
        ("det_w",           resistor["w_um"]),
        ("det_l_top",       resistor["top_l_um"]),
        ("det_l_bottom",    resistor["bottom_l_um"]),
        ("det_l_bias",      resistor["bias_l_um"]),
        ("det_c_top",       capacitors["top_side_um"]),
        ("det_c_bottom",    capacitors["bottom_side_um"]),
        ("det_c_hold",      capacitors["hold_side_um"]),
        ("det_offset",      comparator["offset_v"]),
        ("det_delay",       comparator["delay_s"]),
        ("det_sense",       comparator["carrier_sense_v"]),
        ("det_track_delay", comparator["track_delay_s"]),
        ("f_release",       clock["frequency_hz"]),
        ("f_slow",          clock["slow_hz"]),
        ("f_fast",          clock["fast_hz"]),
        ("c_clock",         clock["capacitance_f"]),
    ]
    width = max(len(name) for name, _ in rows)
    lines = ["* " + "=" * 76,
             "* limiter_sizes.sp             Bench sizes of the limiter",
             "* " + "=" * 76,
             HEADER,
             f"* detector ratio {detector['ratio']['chosen']} in {detector['ratio']['least']} to "
             f"{detector['ratio']['most']}, window {detector['window_v'][0]} to "
             f"{detector['window_v'][1]} V",
             f"* resistor {resistor['model']}, reference {detector['reference']}, "
             f"capacitors {capacitors['model']}",
             f"* release clock {clock['frequency_hz'] / 1e6:g} MHz, "
             f"{clock['slow_hz'] / 1e6:g} to {clock['fast_hz'] / 1e6:g} MHz"]
    lines += [f".param {name.ljust(width)} = {value:.10g}" for name, value in rows]
    return "\n".join(lines) + "\n"


def write_include(record, path):
    write_atomic(path, include_text(record))


# ----------------------------------------------------------------------------
# Switch: Thevenin estimate
# ----------------------------------------------------------------------------

def thevenin(topology, values, params, power_dbm):
    """Open-circuit differential amplitude and impedance at the die pins of a
    balanced source of power_dbm behind the board match, the bond wires and
    the pads."""
    abcd = match.network(topology, values, params).a[0]
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    source = params.source_ohm
    amplitude = math.sqrt(8 * source * 1e-3 * 10 ** (power_dbm / 10))
    return complex(amplitude / (a + source * c)), complex((b + source * d) / (a + source * c))


def conductance_needed(v_th, z_th, y_load, amplitude_v):
    """Least shunt conductance across the pins that holds their amplitude at
    amplitude_v, with y_load already there."""
    if amplitude_v <= 0:
        raise DetectorError(f"limiter: the pin amplitude to hold must be above 0 V, "
                            f"got {amplitude_v}")
    needed = abs(v_th) / amplitude_v
    start = 1 + z_th * y_load
    if abs(start) >= needed:
        return 0.0
    cross = (start * z_th.conjugate()).real
    square = abs(z_th) ** 2
    return (-cross + math.sqrt(cross ** 2 - square * (abs(start) ** 2 - needed ** 2))) / square


# ----------------------------------------------------------------------------
# Switch: picking from simulated widths
# ----------------------------------------------------------------------------

def least_within(widths_um, figures, most):
    """Least width whose greatest figure over the corners is at most most,
    with that figure and its corner, or None. figures maps each width to the
    figure of every corner, a delivered current or a stress."""
    for width in sorted(widths_um):
        by_corner = figures[width]
        worst = rectifier.greatest(by_corner)
        if by_corner[worst] <= most:
            return width, by_corner[worst], worst
    return None


def check_clamp(width_um, delivered_a, most_a):
    worst = rectifier.greatest(delivered_a)
    if delivered_a[worst] > most_a:
        raise DetectorError(f"limiter: a switch of unit width {width_um} um lets the block "
                            f"deliver {delivered_a[worst] * 1e9:.1f} nA at {worst}, over the "
                            f"clamp strength of {most_a * 1e9:g} nA")
    return worst


def check_stress(gate_drain_v, most_v):
    worst = rectifier.greatest(gate_drain_v)
    if gate_drain_v[worst] > most_v:
        raise DetectorError(f"limiter: an on segment sees {gate_drain_v[worst]:.3f} V from "
                            f"gate to drain at {worst}, over the budget of {most_v:g} V")
    return worst


def check_off_capacitance(off_f, rectifier_f, share):
    if off_f > share * rectifier_f:
        raise DetectorError(f"limiter: the switch's off capacitance {off_f * 1e15:.2f} fF is "
                            f"over {share * 100:g} % of the rectifier's input "
                            f"{rectifier_f * 1e15:.2f} fF")


# ----------------------------------------------------------------------------
# Release clock
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class ClockChoice:
    frequency_hz: float
    slow_hz:      float
    fast_hz:      float
    release_s:    float
    current_a:    float
    dither_v:     float


def release_clock(clock, il_a, vl_top_v, dither_v):
    """Least nominal frequency whose slow end releases the seven codes within
    the release budget and keeps the dither within dither_v, with its fast
    end's current at vl_top_v checked against the clock's budget."""
    codes = 7
    slow_for_release = codes / clock.release_s
    own = codes * clock.capacitance_f * vl_top_v
    room = dither_v * clock.load_f - own
    if room <= 0:
        raise DetectorError(f"limiter: the clock's own charge of {own * 1e12:.2f} pC over "
                            f"seven codes leaves no room in {dither_v * 1e3:g} mV of dither "
                            f"on {clock.load_f * 1e12:g} pF")
    slow = max(slow_for_release, il_a * codes / room)
    nominal = slow / (1 - clock.spread)
    fast = nominal * (1 + clock.spread)
    current = clock.capacitance_f * vl_top_v * fast
    if current > clock.current_a:
        raise DetectorError(f"limiter: the release clock needs {nominal / 1e6:.3f} MHz, and "
                            f"at its fast end of {fast / 1e6:.3f} MHz it draws "
                            f"{current * 1e6:.3f} uA at {vl_top_v:g} V, over the budget of "
                            f"{clock.current_a * 1e6:g} uA")
    return ClockChoice(nominal, slow, fast, codes / slow, current,
                       (il_a * codes / slow + own) / clock.load_f)


# ----------------------------------------------------------------------------
# Switch: decks
# ----------------------------------------------------------------------------

# Gate voltages of the on-resistance probe
PROBE_GATES_V = [round(0.3 + 0.05 * step, 2) for step in range(31)]

# Transient of the clamp runs, and the window whose mean IL is judged
CLAMP_STOP_S   = 800e-9
CLAMP_WINDOW_S = (600e-9, 800e-9)

# At the clamp current the chain sits at its knee, where IL moves 4 % for
# 0.2 % of amplitude and one window's reading wanders by a few per cent, so
# the estimate's chain settles within 5 %. The clamp runs confirm the width.
ESTIMATE_TOLERANCE = 0.05

# Widths of the first clamp runs, as factors of the estimate, and how many
# more are run between the last that failed and the first that held
WIDTH_FACTORS = (0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.25, 1.4, 1.6, 1.8, 2.0, 2.5)
REFINE_WIDTHS = 4


def probe_deck(spec):
    """One switch unit on, for its resistance per um, and one off between
    pins driven in antiphase, for its capacitance per um across the pins.
    The off unit has its gate and body at 0 V, as in the block."""
    switch = spec.limiter.switch
    return f"""
.param vgs=1
Vgate  gate  0 {{vgs}}
Vdrain drain 0 0.01
Xon    drain gate 0 0 {switch.model} w=1 l={switch.l_um}
Vrfp   rfp   0 dc 0 ac 1
Vrfn   rfn   0 dc 0 ac -1
Xoff   rfp   0 rfn 0 {switch.model} w=1 l={switch.l_um}
"""


def probe_analysis(spec):
    """On-resistance per um at the gate voltage vgs, and the off unit's
    capacitance across the pins per um, about half of one device's drain
    capacitance."""
    frequency = spec.carrier.frequency_hz

    # The differential-mode current, the mean of both pins, is taken over
    # the 2 V between them. ngspice charges the drain's field sidewall at
    # PD - W even where that is negative (the kit's default PD is 0), so the
    # drain pin alone reads about 0.04 fF/um under the source pin.
    return f"""
op
let r_on_um = -0.01/i(Vdrain)
{_keep(["r_on_um"])}
ac lin 1 {frequency:g} {frequency:g}
let c_off_um = imag(i(Vrfn) - i(Vrfp))/(2*2)/(2*pi*{frequency:g})
{_keep(["c_off_um"])}
"""


def clamp_deck(spec, netlist_text, root, code=None):
    """The block driven through the harness with VL held at vl_held, the
    gates of the segments that code sets at vdrv and the others at 0 V.
    Without a code every segment is on."""
    benches = Path(root) / "benches"
    segments = len(spec.limiter.segments)
    code = 2 ** segments - 1 if code is None else code
    gates = " ".join("vdrv" if code >> bit & 1 else "0" for bit in range(segments))
    return "\n".join([
        ".param w_switch=1 vl_held=1.2",
        f".include {benches.resolve() / 'harness.sp'}",
        f".include {benches.resolve() / 'edges.sp'}",
        f".include {benches.resolve() / 'source.sp'}",
        netlist_text,
        f"Xdut rfp rfn vl 0 vdrv {gates} harvester",
        "Vvl  vl 0 {vl_held}",
    ]) + "\n"


def clamp_analysis():
    late = CLAMP_WINDOW_S
    return f"""
let t_step = 1/(40*f_carrier)
tran $&t_step {CLAMP_STOP_S:g} 0 $&t_step
meas tran il_late avg i(Vvl) from={late[0]:g} to={late[1]:g}
let gate_p = v(vdrv) - v(rfp)
let gate_n = v(vdrv) - v(rfn)
let pins = v(rfp) - v(rfn)
meas tran stress_p max gate_p from={late[0]:g} to={late[1]:g}
meas tran stress_n max gate_n from={late[0]:g} to={late[1]:g}
meas tran amplitude max pins from={late[0]:g} to={late[1]:g}
meas tran vdrv_v avg v(vdrv) from={late[0]:g} to={late[1]:g}
{_keep(["il_late", "stress_p", "stress_n", "amplitude", "vdrv_v"])}
"""


CLAMP_FIGURES = ["il_late", "stress_p", "stress_n", "amplitude", "vdrv_v"]


def switch_netlist(sizing, tap, width_param=True):
    """The block's netlist at a gate drive tap, with the switch's unit width
    left as the parameter w_switch."""
    changed = json.loads(json.dumps(sizing))
    changed["vdrv_stage"] = tap
    text = netlist.block_netlist(changed)
    if width_param:
        text = re.sub(r"^(XMsw\S+ .*?) w=\S+", r"\1 w={w_switch}", text, flags=re.M)
    return text


# ----------------------------------------------------------------------------
# Switch: sizing
# ----------------------------------------------------------------------------

def _chain(spec, netlist_path, corner_set, folder, name, il_a, vl_v, vin_v):
    """Amplitude at which the block with its switch off delivers il_a into
    vl_v, with its input impedance and v(vdrv) there."""
    analysis = rectifier.chain_analysis({"vdrv_v": "v(vdrv)"}, ESTIMATE_TOLERANCE)
    sweep = batch.Sweep(f"switch {name}", admittance.block_deck(spec, netlist_path), analysis,
                        rectifier.CHAIN_FIGURES + ["vdrv_v"],
                        [{"il_target": il_a, "vl": vl_v, "vin_first": vin_v}],
                        seed=spec.evaluations.seed)
    results = batch.run(sweep, spec.kit, corner_set, Path(folder) / name)
    points = {}
    for corner, figures in results.items():
        point = rectifier.read_chain(corner, sweep.points[0], figures[0])
        points[corner] = (point, figures[0]["vdrv_v"])
    return points


def _stress_runs(spec, text, corner_set, folder, name, widths):
    """Greatest gate-to-drain stress of an on segment at every width and
    corner, with VL at the overstress limit, over the stress codes."""
    stress = {width: {} for width in widths}
    for code in stress_codes(spec.limiter.segments):
        runs = _clamp_runs(spec, text, corner_set, folder, f"{name}{code}", widths,
                           overstress_limit(spec), code)
        for width in widths:
            for corner, figures in runs[width].items():
                value = max(figures["stress_p"], figures["stress_n"])
                stress[width][corner] = max(stress[width].get(corner, value), value)
    return stress


def between(low_um, high_um, least_um, tried):
    """Widths on the grid between the last that failed and the first that
    held, leaving out those already tried."""
    return sorted({rectifier.on_grid(low_um + (high_um - low_um) * step / (REFINE_WIDTHS + 1),
                                     least_um) for step in range(1, REFINE_WIDTHS + 1)}
                  - set(tried))


def stress_codes(segments):
    """Codes of the stress runs: every segment on, and the smallest alone.
    The smallest alone lets the pins swing widest, and at +5 dBm the release
    passes it while vdrv is near its peak."""
    smallest = min(range(len(segments)), key=lambda index: segments[index])
    return (2 ** len(segments) - 1, 1 << smallest)


def _interpolate(xs, ys, x):
    if not xs[0] <= x <= xs[-1]:
        raise DetectorError(f"limiter: gate voltage {x:.3f} V lies outside the probed "
                            f"{xs[0]} to {xs[-1]} V")
    return float(np.interp(x, xs, ys))


def _clamp_runs(spec, text, corner_set, folder, name, widths, vl_v, code=None):
    deck = clamp_deck(spec, text, spec_root(spec), code)
    points = [{"w_switch": width, "vl_held": vl_v, "pav_dbm": spec.limiter.clamp.power_dbm}
              for width in widths]
    sweep = batch.Sweep(f"clamp {name}", deck, clamp_analysis(), CLAMP_FIGURES, points,
                        seed=spec.evaluations.seed)
    results = batch.run(sweep, spec.kit, corner_set, Path(folder) / name)
    return {width: {corner: figures[index] for corner, figures in results.items()}
            for index, width in enumerate(widths)}


def spec_root(spec):
    """The project whose harness the clamp runs use: the nearest above the
    spec file, else the current folder."""
    for folder in [*Path(spec.path).resolve().parents, Path.cwd()]:
        if (folder / "benches" / "harness.sp").is_file():
            return folder
    raise DetectorError(f"limiter: no benches/harness.sp above {spec.path} or in "
                        f"{Path.cwd()}")


def size_switch(spec, sizing, corner_set, folder, window, report=None):
    """Least unit width of the switch that holds the block to the clamp
    current at code 7 and keeps an on segment within the gate-to-drain
    budget at every stress code, at the highest gate drive tap where the
    span holds such a width, with the off-capacitance checked after."""
    folder = Path(folder)
    clamp = spec.limiter.clamp
    switch = spec.limiter.switch
    units = sum(spec.limiter.segments)
    least_um = float(RULES[switch.model][0])
    stages = sizing["rectifier"]["stages"]
    params = match.MatchParams.from_spec(spec)
    stored = sizing.get("match")
    if not stored:
        raise DetectorError("limiter: sizing.json holds no match, so no source impedance "
                            "at the pins; run pumpsizer size")
    v_th, z_th = thevenin(stored["topology"], stored["values"], params, clamp.power_dbm)

    probe = batch.run(batch.Sweep("switch probe", probe_deck(spec), probe_analysis(spec),
                                  ["r_on_um", "c_off_um"],
                                  [{"vgs": gate} for gate in PROBE_GATES_V],
                                  seed=spec.evaluations.seed),
                      spec.kit, corner_set, folder / "probe")
    resistance = {corner: [figures["r_on_um"] for figures in rows]
                  for corner, rows in probe.items()}
    c_off_um = probe[corner_set[0].name][0]["c_off_um"]

    for tap in range(stages - 1, 0, -1):
        path = folder / f"tap{tap}" / "harvester.spice"
        write_atomic(path, switch_netlist(sizing, tap, width_param=False))

        # Thevenin estimate at every corner from the chain at the clamp current
        chain = _chain(spec, path, corner_set, folder / f"tap{tap}", "chain", clamp.current_a,
                       window.low_v, 0.5)
        estimates = {}
        for corner, (point, vdrv) in chain.items():
            needed = conductance_needed(v_th, z_th, 1 / point.z_ohm, point.amplitude)
            estimates[corner] = needed * _interpolate(PROBE_GATES_V, resistance[corner], vdrv) / units
        estimated_corner = rectifier.greatest(estimates)
        estimate = max(estimates[estimated_corner], least_um)
        if report:
            report(f"tap {tap}: estimate {estimate:.3f} um at {estimated_corner}")

        # confirming runs, first over a wide span, then between the last two
        text = switch_netlist(sizing, tap)
        widths = sorted({rectifier.on_grid(estimate * factor, least_um) for factor in WIDTH_FACTORS})
        runs = _clamp_runs(spec, text, corner_set, folder / f"tap{tap}", "span", widths,
                           window.low_v)
        delivered = {width: {corner: figures["il_late"] for corner, figures in rows.items()}
                     for width, rows in runs.items()}
        found = least_within(widths, delivered, clamp.current_a)
        if found is None:
            raise DetectorError(f"limiter: no unit width up to {widths[-1]} um at tap {tap} "
                                f"holds the block to {clamp.current_a * 1e9:g} nA")
        above = [width for width in widths if width < found[0]]
        if above:
            more = between(above[-1], found[0], least_um, widths)
            if more:
                runs.update(_clamp_runs(spec, text, corner_set, folder / f"tap{tap}", "refine",
                                        more, window.low_v))
                delivered.update({width: {corner: figures["il_late"]
                                          for corner, figures in runs[width].items()}
                                  for width in more})
        clamp_um = least_within(sorted(delivered), delivered, clamp.current_a)[0]

        # Gate to drain of an on segment, over the span's widths from the
        # clamp's up, then between the last two
        upward = [width for width in sorted(delivered) if width >= clamp_um]
        stress = _stress_runs(spec, text, corner_set, folder / f"tap{tap}", "stress", upward)
        found = least_within(upward, stress, clamp.gate_drain_v)
        if found is None:
            widest = upward[-1]
            error = DetectorError(
                f"limiter: no unit width from {clamp_um} to {widest} um at tap {tap} keeps an "
                f"on segment within {clamp.gate_drain_v:g} V from gate to drain "
                f"({max(stress[widest].values()):.3f} V at {widest} um, "
                f"{rectifier.greatest(stress[widest])})")
            if tap == 1:
                raise error
            if report:
                report(f"tap {tap}: {error}")
            continue
        below = [width for width in upward if width < found[0]]
        if below:
            more = between(below[-1], found[0], least_um, upward)
            if more:
                stress.update(_stress_runs(spec, text, corner_set, folder / f"tap{tap}",
                                           "stress_refine", more))
            found = least_within(sorted(stress), stress, clamp.gate_drain_v)
        break

    # the clamp again at the width that both budgets give
    width = found[0]
    stressed = check_stress(stress[width], clamp.gate_drain_v)
    if width not in runs:
        runs.update(_clamp_runs(spec, text, corner_set, folder / f"tap{tap}", "built",
                                [width], window.low_v))
        delivered[width] = {corner: figures["il_late"] for corner, figures in runs[width].items()}
    worst_corner = check_clamp(width, delivered[width], clamp.current_a)
    worst_a = delivered[width][worst_corner]

    record = {
        "tap": tap,
        "w_um": width,
        "thevenin": {"amplitude_v": round(abs(v_th), 4),
                     "z_ohm": [round(z_th.real, 2), round(z_th.imag, 2)]},
        "estimate_um": round(estimate, 3),
        "estimate_corner": estimated_corner,
        "estimates_um": {corner: round(value, 3) for corner, value in estimates.items()},
        "vl_held_v": round(window.low_v, 4),
        "clamp_w_um": clamp_um,
        "delivered_a": {f"{width_um:g}": rows for width_um, rows in sorted(delivered.items())},
        "worst_delivered_a": worst_a,
        "worst_corner": worst_corner,
        "stress_codes": list(stress_codes(spec.limiter.segments)),
        "gate_drain_v": {f"{width_um:g}": {corner: round(value, 4)
                                           for corner, value in rows.items()}
                         for width_um, rows in sorted(stress.items())},
        "worst_stress_corner": stressed,
        "off_capacitance_f_um": c_off_um,
        "clamped_amplitude_v": {corner: round(figures["amplitude"], 4)
                                for corner, figures in runs[width].items()},
    }

    # The off capacitance is held to the rectifier's input as the match sees
    # it, on the extracted block, because the schematic lacks the plates and
    # buses. Before the first layout the final match round checks it.
    measured = stored.get("extracted", {}).get("y_s")
    if measured:
        off_capacitance(spec, record, sizing["limiter"]["switch"]["w_um"], complex(*measured))
    return record


def off_capacitance(spec, record, built_w_um, y_s):
    """Checks the sized switch's off capacitance against the rectifier's input
    from y_s, the admittance of an extracted block whose switch units are
    built_w_um wide, and keeps both figures in record."""
    units = sum(spec.limiter.segments)
    per_um = record["off_capacitance_f_um"]
    input_f = y_s.imag / (2 * math.pi * spec.carrier.frequency_hz)
    rectifier_f = input_f - units * built_w_um * per_um
    off_f = units * record["w_um"] * per_um
    check_off_capacitance(off_f, rectifier_f, spec.limiter.clamp.off_capacitance)
    record["off_capacitance_f"] = off_f
    record["rectifier_input_f"] = rectifier_f


def row_most(spec, name):
    """Upper bound of a row of the spec's limits file."""
    return _row_bound(_limit_rows(spec.limits), name, "max", spec.limits)


def overstress_limit(spec):
    return row_most(spec, "overstress")


def clock_record(choice, clock):
    return {"frequency_hz": round(choice.frequency_hz), "slow_hz": round(choice.slow_hz),
            "fast_hz": round(choice.fast_hz), "capacitance_f": clock.capacitance_f,
            "release_s": choice.release_s, "current_a": choice.current_a,
            "dither_v": round(choice.dither_v, 5)}
