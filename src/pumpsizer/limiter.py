# ============================================================================
# limiter.py                   Detector divider, reference bias and caps
# ============================================================================

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import batch, corners, rectifier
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


def threshold_window(limits_path, detector):
    """VL_th must lie over the regulation row by the dither and a guard, and
    under the overstress row by the overshoot and a guard, and under the
    ceiling where the second overstress run starts."""
    path = Path(limits_path)
    try:
        rows = tomllib.loads(path.read_text(encoding="utf-8")).get("spec", [])
    except FileNotFoundError:
        raise DetectorError(f"limiter: {path} does not exist") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DetectorError(f"limiter: {path} cannot be read ({error})") from None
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

def size(spec, corner_set, folder, progress=None):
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
    """The detector's sizes as parameters of benches/detector.sp."""
    resistor, capacitors = record["resistor"], record["capacitors"]
    comparator = record["comparator"]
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
    ]
    width = max(len(name) for name, _ in rows)
    lines = ["* " + "=" * 76,
             "* detector_sizes.sp            Sizes of the bench-level detector",
             "* " + "=" * 76,
             HEADER,
             f"* ratio {record['ratio']['chosen']} in {record['ratio']['least']} to "
             f"{record['ratio']['most']}, window {record['window_v'][0]} to "
             f"{record['window_v'][1]} V",
             f"* resistor {resistor['model']}, reference {record['reference']}, "
             f"capacitors {capacitors['model']}"]
    lines += [f".param {name.ljust(width)} = {value:.10g}" for name, value in rows]
    return "\n".join(lines) + "\n"


def write_include(record, path):
    write_atomic(path, include_text(record))
