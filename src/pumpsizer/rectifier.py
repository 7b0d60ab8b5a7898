# ============================================================================
# rectifier.py                 Stage count, widths and pump capacitance
# ============================================================================

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from decimal import ROUND_HALF_UP, Decimal

import numpy as np
from scipy.stats import qmc

from . import batch

# Sizes go on a 10 nm grid, twice the kit's. Magic's device generators
# centre each device, so a width of an odd count of 5 nm steps is drawn 5 nm
# wider and LVS then fails.
GRID_UM = Decimal("0.01")

# Device figures: constant-current threshold at 100 nA a square, |Vds| of
# 0.1 V, and the currents per square compared at 0.2 V of overdrive.
I_SQUARE_A  = 100e-9
VDS_V       = 0.1
OVERDRIVE_V = 0.2

# Von sweep: amplitude steps, asymptote tolerance, least fall of the knee
VON_START_V = 0.1
VON_STEP_V  = 0.025
VON_FLAT_V  = 0.005

# Refinement: the width ratio is searched from the mobility ratio down to
# the least that the width bounds allow. At equal overdrive the lvt pfet at
# 0.35 um needs 8.4 times the nfet's width, but its threshold lies 0.2 V under
# the nfet's at 0.15 um, so at the equal gate swing of a stage it is the
# stronger device, and a ratio that large wastes pfet capacitance.

# Most refinement passes; each check at every corner may add a corner
REFINE_PASSES = 3

# The drive's common mode floats on the ESD paths in a transient, and is
# tied to 0 V for the leakage operating point.
R_FLOAT_OHM = 1e12
R_TIE_OHM   = 1.0

# Chain search: relative tolerance on IL and the most transients a point
IL_TOLERANCE = 0.01
SEARCH_MOST  = 10

# Carrier periods of each transient and of its two windows. The chain
# search finds its amplitude at the coarse step and is read only at the fine
# one, as the benches' search is.
SINGLE_PERIODS = (400, 500, 600)
CHAIN_PERIODS  = (200, 250, 300)
STEPS_A_PERIOD = 40
FINE_STEPS     = 60


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Picking
# ----------------------------------------------------------------------------

def least(values):
    """Key of the least value of a mapping; the first key wins a tie."""
    if not values:
        raise FlowError("no values to pick from")
    return min(values, key=lambda key: values[key])


def greatest(values):
    if not values:
        raise FlowError("no values to pick from")
    return max(values, key=lambda key: values[key])


# ----------------------------------------------------------------------------
# Formulas of the flow
# ----------------------------------------------------------------------------

def best_within(entries, score, limit=None, most=math.inf):
    """Entry of the greatest score, among those whose limit figure is at
    most most where a limit is given; the first entry wins a tie."""
    allowed = [entry for entry in entries if limit is None or limit(entry) <= most]
    if not allowed:
        return None
    return max(allowed, key=score)


def least_leakage_within(entries, score, leakage, margin_db):
    """Entry of least leakage among those whose score lies within margin_db
    of the greatest score, the greater score winning a tie. Entries without
    a leakage figure are passed over, and where none has one the entry of
    the greatest score is returned."""
    if not entries:
        return None
    best = max(entries, key=score)
    near = [entry for entry in entries if leakage(entry) is not None
            and 10 * math.log10(score(best) / score(entry)) <= margin_db]
    if not near:
        return best
    return min(near, key=lambda entry: (leakage(entry), -score(entry)))


def stage_count(vl_v, vt_p_v, von_v):
    """Stages for VL when each stage gives Vt,p less Von."""
    headroom = vt_p_v - von_v
    if headroom <= 0:
        raise FlowError(f"Vt,p ({vt_p_v:.3f} V) is not above Von ({von_v:.3f} V), "
                        f"so no stage count reaches VL")
    return math.ceil(round(vl_v / headroom, 9))


def width_ratio(per_square_ratio, l_n_um, l_p_um):
    """Wp / Wn that gives both devices the same current at one overdrive."""
    return per_square_ratio * l_p_um / l_n_um


def on_grid(value_um, least_um=None):
    """Nearest size on the grid, not under least_um."""
    size = (Decimal(repr(float(value_um))) / GRID_UM).quantize(Decimal(1), ROUND_HALF_UP) * GRID_UM
    if least_um is not None:
        floor = Decimal(repr(float(least_um)))
        if size < floor:
            size = (floor / GRID_UM).to_integral_value(rounding="ROUND_CEILING") * GRID_UM
    return float(size)


def mim_side_um(c_f, area_f_um2, growth_um):
    """Side of a square cap_mim_m3_1 of capacitance c_f, on the grid."""
    return on_grid(math.sqrt(c_f / area_f_um2) - growth_um)


def mim_capacitance(side_um, area_f_um2, growth_um):
    return area_f_um2 * (side_um + growth_um) ** 2


def von_asymptote(amplitudes, vons, flat_v=VON_FLAT_V):
    """Von where the upward sweep flattens after its knee.

    Below threshold Von follows the amplitude, then falls at the knee as the
    stage starts to deliver. The asymptote is the first pair of neighbours
    past the knee that differ by at most flat_v; its mean is returned with
    the index of the first of the pair."""
    if len(amplitudes) != len(vons) or len(vons) < 3:
        raise FlowError("the Von sweep needs three or more points")
    knee = None
    for index in range(1, len(vons)):
        if vons[index] < vons[index - 1] - flat_v:
            knee = index
            break
    if knee is None:
        raise FlowError("the Von sweep never passes its knee; raise the amplitude range")
    for index in range(knee, len(vons) - 1):
        if abs(vons[index + 1] - vons[index]) <= flat_v:
            return (vons[index] + vons[index + 1]) / 2, index
    raise FlowError(f"Von does not settle within {flat_v * 1e3:g} mV between neighbours "
                    f"up to {amplitudes[-1]:.3f} V")


def reflection(z_load, z_source):
    """Power wave reflection of a load seen from a source."""
    return (z_load - z_source.conjugate()) / (z_load + z_source)


def transmission(z_load, z_source):
    return 1 - abs(reflection(z_load, z_source)) ** 2


def parallel_q(z):
    admittance = 1 / z
    return abs(admittance.imag) / admittance.real


def bode_fano_q(frequency_hz, band_low_hz, band_high_hz, loss_db):
    """Greatest load Q that a lossless match can hold to a constant
    reflection over the band, the reflection being that of loss_db."""
    gamma = math.sqrt(1 - 10 ** (-loss_db / 10))
    return math.pi * frequency_hz / ((band_high_hz - band_low_hz) * math.log(1 / gamma))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _pump(name, top, bottom, model):
    return f"X{name} {top} {bottom} {model} w={{side}} l={{side}}"


def _mos(name, drain, gate, source, body, model, width, length):
    return f"X{name} {drain} {gate} {source} {body} {model} w={{{width}}} l={{{length}}}"


def stage_subcircuit(spec):
    devices = spec.devices
    return "\n".join([
        ".subckt pump_stage rfp rfn low high",
        _pump("Cx", "x", "rfp", devices.pump_cap.model),
        _pump("Cy", "y", "rfn", devices.pump_cap.model),
        _mos("Mnx", "x", "y", "low", "low", devices.nfet.model, "wn", "ln_um"),
        _mos("Mny", "y", "x", "low", "low", devices.nfet.model, "wn", "ln_um"),
        _mos("Mpx", "x", "y", "high", "high", devices.pfet.model, "wp", "lp_um"),
        _mos("Mpy", "y", "x", "high", "high", devices.pfet.model, "wp", "lp_um"),
        ".ends pump_stage",
    ])


def device_deck(spec):
    nfet, pfet = spec.devices.nfet, spec.devices.pfet
    return f"""
.param wn=1 wp=1 ln_um={nfet.l_um} lp_um={pfet.l_um}
.param i_square={I_SQUARE_A} vds={VDS_V} overdrive={OVERDRIVE_V}
Vdn dn 0 {{vds}}
Vg  gn 0 0
Xn  dn gn 0 0 {nfet.model} w={{wn}} l={{ln_um}}
Vdp dp 0 {{-vds}}
Egp gp 0 gn 0 -1
Xp  dp gp 0 0 {pfet.model} w={{wp}} l={{lp_um}}

* constants for the control lines, read as node voltages
Itn 0 tn {{i_square*wn/ln_um}}
Rtn tn 0 1
Itp 0 tp {{i_square*wp/lp_um}}
Rtp tp 0 1
Iov 0 ov {{overdrive}}
Rov ov 0 1
Isq 0 sq {{(wn/ln_um)/(wp/lp_um)}}
Rsq sq 0 1
"""


DEVICE_ANALYSIS = """
dc Vg 0 1.5 0.001
let idn = abs(i(Vdn))
let idp = abs(i(Vdp))
let above_n = idn - v(tn)
let above_p = idp - v(tp)
meas dc vt_n find v(gn) when above_n=0
meas dc vt_p find v(gn) when above_p=0
let gate_n = vt_n + v(ov)[0]
let gate_p = vt_p + v(ov)[0]
meas dc id_n find idn at=$&gate_n
meas dc id_p find idp at=$&gate_p
let per_square_ratio = id_n / id_p / v(sq)[0]
"""

DEVICE_FIGURES = ["vt_n", "vt_p", "id_n", "id_p", "per_square_ratio"]


def _periods_control(periods):
    settle, middle, end = periods
    return (f"let period = 1/f_carrier\n"
            f"let t_step = period/{STEPS_A_PERIOD}\n"
            f"let t_first = {settle}*period\n"
            f"let t_middle = {middle}*period\n"
            f"let t_end = {end}*period\n")


def single_stage_deck(spec):
    """One stage driven by an ideal balanced sine, loaded by IL on a small
    capacitor. The load fades below 0 V so that the operating point with no
    carrier has a solution."""
    load = spec.output.il_a + spec.output.detector_budget_a
    return f"""
.param vin=0.5 wn=1 wp=1 side=20 ln_um={spec.devices.nfet.l_um} lp_um={spec.devices.pfet.l_um}
.param f_carrier={spec.carrier.frequency_hz} il={load}
.csparam f_carrier={{f_carrier}}
{stage_subcircuit(spec)}
Vp   rfp 0 dc 0 sin(0 {{vin/2}} {{f_carrier}})
Vn   0 rfn dc 0 sin(0 {{vin/2}} {{f_carrier}})
Xone rfp rfn 0 out pump_stage
Bload out 0 i = {{il}}*0.5*(1 + tanh(v(out)/5m))
Cout  out 0 2p
"""


SINGLE_ANALYSIS = _periods_control(SINGLE_PERIODS) + """
tran $&t_step $&t_end
meas tran vout_first avg v(out) from=$&t_first to=$&t_middle
meas tran vout avg v(out) from=$&t_middle to=$&t_end
meas tran x_top max v(xone.x) from=$&t_middle to=$&t_end
meas tran x_bottom min v(xone.x) from=$&t_middle to=$&t_end
let drive = x_top - x_bottom
let von = drive - vout
"""

SINGLE_FIGURES = ["vout_first", "vout", "drive", "von"]


def drive_lines(spec):
    """VL held, gates at 0 V, and a balanced sine on rfp and rfn that floats
    on the ESD paths as the harness source does. The amplitude vin is
    searched in the deck for the load current and the detector budget."""
    load = spec.output.il_a + spec.output.detector_budget_a
    return [
        f".param f_carrier={spec.carrier.frequency_hz} il_target={load} "
        f"vl={spec.output.vl_v} vin_first=0.6 r_tie={R_FLOAT_OHM}",
        ".csparam f_carrier={f_carrier}",
        ".csparam il_target={il_target}",
        ".csparam vl={vl}",
        ".csparam vin_first={vin_first}",
        "Rtie  cm 0 {r_tie}",
        "Vdrvp drv_p cm dc 0 sin(0 {vin/2} {f_carrier})",
        "Vdrvn drv_n cm dc 0 sin(0 {-vin/2} {f_carrier})",
        "Vinp  drv_p rfp 0",
        "Vinn  drv_n rfn 0",
        f"Resdp rfp 0 {spec.package.esd_resistance_ohm}",
        f"Resdn rfn 0 {spec.package.esd_resistance_ohm}",
        "Vvl   vl 0 {vl}",
        "Vgate gate 0 0",
    ]


def chain_deck(spec, stages):
    """The chain with the limiter switch present and off."""
    limiter = spec.limiter
    units = sum(limiter.segments)
    lines = [
        f".param vin=0.6 wn=1 wp=1 side=20 ln_um={spec.devices.nfet.l_um} "
        f"lp_um={spec.devices.pfet.l_um}",
        *drive_lines(spec),
        stage_subcircuit(spec),
    ]
    nodes = ["0"] + [f"n{index}" for index in range(1, stages)] + ["vl"]
    for index in range(stages):
        lines.append(f"Xstage{index + 1} rfp rfn {nodes[index]} {nodes[index + 1]} pump_stage")
    switch = limiter.switch
    for unit in range(units):
        lines.append(f"Xsw{unit} rfp gate rfn 0 {switch.model} w={switch.w_um} l={switch.l_um}")
    return "\n".join(lines) + "\n"


def chain_analysis(means=None, tolerance=IL_TOLERANCE):
    """The amplitude search of the chain, which settles where IL lies within
    tolerance of its target. means maps more figures to the vectors whose
    mean over the second window each one is."""
    means = means or {}
    extra = "".join(f" {vector}" for vector in means.values())
    lines = "".join(f"  let {name} = mean({vector}[middle,last])\n" for name, vector in means.items())
    return _periods_control(CHAIN_PERIODS) + f"""
let points = {STEPS_A_PERIOD}
let vin_now = vin_first
let vin_last = 0
let error_last = 0
let have_last = 0
let slope = 0
let tries = 0
let settled = 0
while tries < {SEARCH_MOST}
  alterparam vin = $&vin_now
  reset
  let t_step = period/points
  tran $&t_step $&t_end 0 $&t_step
  linearize v(rfp) v(rfn) i(Vinp) i(Vinn) i(Vvl){extra}
  let first = points*{CHAIN_PERIODS[0]}
  let middle = points*{CHAIN_PERIODS[1]}
  let last = points*{CHAIN_PERIODS[2]} - 1
  let il_first = mean(i(Vvl)[first,middle-1])
  let il = mean(i(Vvl)[middle,last])
{lines}  let vd = v(rfp)[middle,last] - v(rfn)[middle,last]
  let id = (i(Vinp)[middle,last] - i(Vinn)[middle,last])/2
  let phase = 2*pi*f_carrier*time[middle,last]
  let vc = 2*mean(vd*cos(phase))
  let vs = 2*mean(vd*sin(phase))
  let ic = 2*mean(id*cos(phase))
  let is = 2*mean(id*sin(phase))
  let magnitude = ic*ic + is*is
  let z_real = (vc*ic + vs*is)/magnitude
  let z_imag = (vc*is - vs*ic)/magnitude
  let p_in = mean(vd*id)
  let il_floor = 0.001*il_target
  if il < il_floor
    let il_used = il_floor
  else
    let il_used = il
  end
  let error_now = ln(il_used/il_target)
  let tries = tries + 1
  if abs(error_now) < {tolerance} and points = {FINE_STEPS}
    let settled = 1
    break
  end
  if abs(error_now) < {tolerance}
    if have_last = 1
      let slope = (error_now - error_last)/(vin_now - vin_last)
    end
    let points = {FINE_STEPS}
    let have_last = 0
  else
    if have_last = 0
      let vin_next = vin_now*1.05
      if error_now > 0
        let vin_next = vin_now/1.05
      end
      if slope > 0
        let vin_next = vin_now - error_now/slope
      end
    else
      let slope = (error_now - error_last)/(vin_now - vin_last)
      if slope > 0
        let vin_next = vin_now - error_now/slope
      else
        let vin_next = vin_now*1.05
      end
    end
    if vin_next > 1.3*vin_now
      let vin_next = 1.3*vin_now
    end
    if vin_next < 0.7*vin_now
      let vin_next = 0.7*vin_now
    end
    let vin_last = vin_now
    let error_last = error_now
    let have_last = 1
    let vin_now = vin_next
  end
  if tries < {SEARCH_MOST}
    destroy all
  end
end
let steps = points
let amplitude = vin_now
let efficiency = vl*il/p_in
"""


CHAIN_ANALYSIS = chain_analysis()

CHAIN_FIGURES = ["settled", "tries", "steps", "amplitude", "il", "il_first", "p_in",
                 "z_real", "z_imag", "efficiency"]

# Reverse leakage from VL with RF off, the pins tied to 0 V at DC
LEAKAGE_ANALYSIS = """
op
let leakage = -i(Vvl)
"""

LEAKAGE_FIGURES = ["leakage"]


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

@dataclass
class ChainPoint:
    corner:     str
    wn_um:      float
    wp_um:      float
    side_um:    float
    amplitude:  float
    il_a:       float
    p_in_w:     float
    z_ohm:      complex
    efficiency: float

    def sigma_r(self, z_source):
        return self.efficiency * transmission(self.z_ohm, z_source)


def read_chain(corner, point, figures):
    if figures["settled"] != 1:
        raise FlowError(f"corner {corner}, {batch._describe(point)}: IL did not reach its target "
                        f"within {SEARCH_MOST} transients (last {figures['il'] * 1e6:.3f} uA "
                        f"at {figures['amplitude']:.4f} V)")
    drift = abs(figures["il"] - figures["il_first"]) / figures["il"]
    if drift > 0.05:
        raise FlowError(f"corner {corner}, {batch._describe(point)}: IL moved by "
                        f"{drift * 100:.1f} % between its two windows")
    return ChainPoint(corner, point.get("wn"), point.get("wp"), point.get("side"),
                      figures["amplitude"],
                      figures["il"], figures["p_in"],
                      complex(figures["z_real"], figures["z_imag"]), figures["efficiency"])


def latin_points(count, lower, upper, seed):
    """count points spread over a box in log space, from a fixed seed. A
    dimension whose bounds are equal holds its value."""
    lower, upper = np.asarray(lower, dtype=float), np.asarray(upper, dtype=float)
    active = lower < upper
    points = np.tile(lower, (count, 1))
    if active.any():
        sampler = qmc.LatinHypercube(d=int(active.sum()), seed=seed)
        unit = sampler.random(count)
        points[:, active] = np.exp(qmc.scale(unit, np.log(lower[active]), np.log(upper[active])))
    return points


@dataclass
class Lengths:
    """Device figures at one pair of channel lengths, at the nominal corner."""
    ln_um:   float
    lp_um:   float
    vt_p:    float = math.nan
    ratio:   float = math.nan
    von:     float = math.nan
    stages:  int | None = None
    curve:   tuple = ((), ())
    failure: str = ""

    def summary(self):
        if self.failure:
            return {"ln_um": self.ln_um, "lp_um": self.lp_um, "failure": self.failure}
        return {"ln_um": self.ln_um, "lp_um": self.lp_um, "vt_p_v": round(self.vt_p, 4),
                "width_ratio": round(self.ratio, 4), "von_v": round(self.von, 4),
                "stages": self.stages}


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

class Flow:
    """The sizing steps of one spec, each leaving its figures in self.record."""

    def __init__(self, spec, corner_set, folder, area_f_um2, growth_um, progress=None,
                 report=None):
        self.spec = spec
        self.corners = corner_set
        self.nominal = corner_set[0]
        self.folder = folder
        self.area_f_um2 = area_f_um2
        self.growth_um = growth_um
        self.progress = progress or (lambda step, count: None)
        self.report = report or (lambda message: print(f"pumpsizer: {message}", file=sys.stderr))
        self.record = {}
        self.evaluated = []
        self.match_source = None
        self.lengths = {}
        self.leakage_a = {}
        self.coordinates = {}
        self.start = (spec.devices.nfet.l_um_min, spec.devices.pfet.l_um_min)
        self.at = self.start

    # sizes ------------------------------------------------------------------

    def pfet_width(self, wn_um, ratio=None):
        pfet = self.spec.devices.pfet
        width = (ratio or self.ratio) * wn_um
        return on_grid(min(max(width, pfet.w_um_min), pfet.w_um_max))

    def side(self, c_f):
        return mim_side_um(c_f, self.area_f_um2, self.growth_um)

    def trial(self):
        nfet, cap = self.spec.devices.nfet, self.spec.devices.pump_cap
        wn = on_grid(math.sqrt(nfet.w_um_min * nfet.w_um_max), nfet.w_um_min)
        return wn, math.sqrt(cap.c_f_min * cap.c_f_max)

    def _run(self, title, circuit, analysis, figures, points, corner_set, step,
             allow_failed=False):
        sweep = batch.Sweep(title, circuit, analysis, figures, points,
                            seed=self.spec.evaluations.seed, allow_failed=allow_failed)
        self.progress(step, 0)
        return batch.run(sweep, self.spec.kit, corner_set, self.folder / title,
                         on_points=lambda count: self.progress(step, count))

    # steps ------------------------------------------------------------------

    def devices(self):
        nfet, pfet = self.spec.devices.nfet, self.spec.devices.pfet
        wn, _ = self.trial()
        squares = self._run("devices", device_deck(self.spec), DEVICE_ANALYSIS, DEVICE_FIGURES,
                            [{"wn": wn, "wp": on_grid(wn * pfet.l_um / nfet.l_um)}],
                            self.corners, "width ratio")
        by_corner = {name: figures[0] for name, figures in squares.items()}
        self.ratio = width_ratio(by_corner[self.nominal.name]["per_square_ratio"],
                                 nfet.l_um, pfet.l_um)
        wp = self.pfet_width(wn)

        threshold = self._run("threshold", device_deck(self.spec), DEVICE_ANALYSIS,
                              DEVICE_FIGURES, [{"wn": wn, "wp": wp}], self.corners, "Vt,p")
        self.vt_p = {name: figures[0]["vt_p"] for name, figures in threshold.items()}
        self.record["devices"] = {
            "per_square_ratio": {name: round(figures["per_square_ratio"], 4)
                                 for name, figures in by_corner.items()},
            "width_ratio": round(self.ratio, 4),
            "vt_p_v": {name: round(value, 4) for name, value in self.vt_p.items()},
            "vt_p_at": {"w_um": wp, "l_um": pfet.l_um, "i_square_a": I_SQUARE_A, "vds_v": VDS_V},
            "overdrive_v": OVERDRIVE_V,
        }

    def von(self):
        wn, c_f = self.trial()
        amplitudes = [round(VON_START_V + VON_STEP_V * index, 6)
                      for index in range(self.spec.evaluations.von_points)]
        points = [{"vin": amplitude, "wn": wn, "wp": self.pfet_width(wn), "side": self.side(c_f)}
                  for amplitude in amplitudes]
        results = self._run("von", single_stage_deck(self.spec), SINGLE_ANALYSIS,
                            SINGLE_FIGURES, points, self.corners, "Von")
        self.von_curves = {name: (amplitudes, [figures["von"] for figures in values])
                           for name, values in results.items()}
        self.von_v, self.record["von"] = {}, {}
        for name, (swept, vons) in self.von_curves.items():
            try:
                value, index = von_asymptote(swept, vons)
            except FlowError as error:
                raise FlowError(f"corner {name}: {error}") from None
            self.von_v[name] = value
            self.record["von"][name] = {"von_v": round(value, 4), "at_vin_v": swept[index]}

        self.stages = stage_count(self.spec.output.vl_v, self.vt_p[self.nominal.name],
                                  self.von_v[self.nominal.name])
        devices = self.spec.devices
        if not devices.stages_min <= self.stages <= devices.stages_max:
            raise FlowError(f"N = {self.stages} from Vt,p and Von at {self.nominal.name} lies "
                            f"outside devices.stages [{devices.stages_min}, {devices.stages_max}]")
        self.lengths[self.start] = Lengths(*self.start, vt_p=self.vt_p[self.nominal.name],
                                           ratio=self.ratio, von=self.von_v[self.nominal.name],
                                           stages=self.stages,
                                           curve=self.von_curves[self.nominal.name])

    def measure_lengths(self, pairs, step):
        """Vt,p, the width ratio, Von and N at each new pair of channel
        lengths, at the nominal corner: one DC sweep and one stage sweep a
        pair. A pair whose figures fail is kept with its reason, and its
        points are scored infeasible."""
        new = sorted({pair for pair in pairs if pair not in self.lengths})
        if not new:
            return
        wn, c_f = self.trial()
        tag = len(self.lengths)
        points = [{"wn": wn, "wp": on_grid(wn * lp / ln), "ln_um": ln, "lp_um": lp}
                  for ln, lp in new]
        swept = self._run(f"lengths_{tag}", device_deck(self.spec), DEVICE_ANALYSIS,
                          DEVICE_FIGURES, points, [self.nominal], step,
                          allow_failed=True)[self.nominal.name]
        found = {}
        for (ln, lp), figures in zip(new, swept):
            entry = Lengths(ln, lp)
            if isinstance(figures, batch.PointFailed):
                entry.failure = f"device sweep: {figures.message}"
            else:
                entry.vt_p = figures["vt_p"]
                entry.ratio = width_ratio(figures["per_square_ratio"], ln, lp)
            found[(ln, lp)] = entry

        amplitudes = [round(VON_START_V + VON_STEP_V * index, 6)
                      for index in range(self.spec.evaluations.von_points)]
        swept = [pair for pair in new if not found[pair].failure]

        def sweep(pair):
            ln, lp = pair
            sizes = {"wn": wn, "wp": self.pfet_width(wn, found[pair].ratio),
                     "side": self.side(c_f), "ln_um": ln, "lp_um": lp}
            return self._run(f"von_{tag}_{ln:g}_{lp:g}", single_stage_deck(self.spec),
                             SINGLE_ANALYSIS, SINGLE_FIGURES,
                             [{"vin": amplitude, **sizes} for amplitude in amplitudes],
                             [self.nominal], step, allow_failed=True)[self.nominal.name]

        with ThreadPoolExecutor(max_workers=min(len(swept), os.cpu_count() or 1) or 1) as pool:
            curves = dict(zip(swept, pool.map(sweep, swept)))
        devices = self.spec.devices
        for pair, values in curves.items():
            entry = found[pair]
            failed = [value for value in values if isinstance(value, batch.PointFailed)]
            try:
                if failed:
                    raise FlowError(f"stage sweep: {failed[0].message}")
                vons = [value["von"] for value in values]
                entry.von, _ = von_asymptote(amplitudes, vons)
                entry.curve = (amplitudes, vons)
                entry.stages = stage_count(self.spec.output.vl_v, entry.vt_p, entry.von)
                if not devices.stages_min <= entry.stages <= devices.stages_max:
                    raise FlowError(f"N = {entry.stages} lies outside devices.stages "
                                    f"[{devices.stages_min}, {devices.stages_max}]")
            except FlowError as error:
                entry.failure = str(error)
                entry.stages = None
        for pair, entry in found.items():
            if entry.failure:
                self.report(f"lengths Ln {pair[0]:g} um, Lp {pair[1]:g} um give no stage "
                            f"count, so their points are scored infeasible: {entry.failure}")
        self.lengths.update(found)

    def amplitude_for(self, lengths, stages):
        """First amplitude of a chain search, where each of the stages
        gives VL / N on the single stage's curve at these lengths."""
        amplitudes, vons = lengths.curve
        per_stage = self.spec.output.vl_v / stages
        return float(np.interp(per_stage, np.array(amplitudes) - np.array(vons), amplitudes))

    def full(self, size):
        """(wn, ratio, c_f, ln, lp, stages) of a size, a triple taking the
        present lengths and stage count."""
        if len(size) == 3:
            return (*size, *self.at, self.stages)
        return tuple(size)

    def adopt(self, entry):
        """Take the lengths and stage count of a chosen point as the present
        ones, for the co-design rounds that follow."""
        _, _, _, ln, lp, stages = self.full(entry[0])
        self.at = (ln, lp)
        self.ratio = self.lengths[self.at].ratio
        self.stages = stages
        self.first_amplitude = self.amplitude_for(self.lengths[self.at], stages)

    def _point(self, size):
        wn, ratio, c_f, ln, lp, stages = size
        lengths = self.lengths.get((ln, lp))
        first = (self.amplitude_for(lengths, stages) if lengths is not None and lengths.curve[0]
                 else self.first_amplitude)
        return {"wn": on_grid(wn, self.spec.devices.nfet.w_um_min),
                "wp": self.pfet_width(wn, ratio), "side": self.side(c_f),
                "ln_um": ln, "lp_um": lp, "vin_first": first}

    def _groups(self, sizes):
        """Indices of the sizes by stage count; a size without one is left
        out."""
        groups = {}
        for index, size in enumerate(sizes):
            if size[5] is not None:
                groups.setdefault(size[5], []).append(index)
        return groups

    def chain(self, title, sizes, corner_set, step):
        """Chain figures of sizes at a set of corners, each size a triple
        (wn, ratio, c_f) at the present lengths and stage count or a
        (wn, ratio, c_f, ln, lp, stages). A point that gives no figure is
        reported and left as None, which sigma_r scores as infeasible."""
        sizes = [self.full(size) for size in sizes]
        groups = self._groups(sizes)
        results = {corner.name: [None] * len(sizes) for corner in corner_set}

        def run(stages):
            tag = title if len(groups) == 1 else f"{title}_n{stages}"
            points = [self._point(sizes[index]) for index in groups[stages]]
            return self._run(tag, chain_deck(self.spec, stages), CHAIN_ANALYSIS, CHAIN_FIGURES,
                             points, corner_set, step, allow_failed=True)

        with ThreadPoolExecutor(max_workers=len(groups) or 1) as pool:
            runs = dict(zip(groups, pool.map(run, groups)))
        for stages, by_corner in runs.items():
            for name, values in by_corner.items():
                for index, figures in zip(groups[stages], values):
                    results[name][index] = self._chain_point(
                        name, self._point(sizes[index]), figures, stages)
        for index, size in enumerate(sizes):
            if size[5] is None:
                self.record.setdefault("failed_points", []).append(
                    f"Ln {size[3]:g} um, Lp {size[4]:g} um: no stage count")
        return results

    def _chain_point(self, corner, point, figures, stages=None):
        try:
            if isinstance(figures, batch.PointFailed):
                raise FlowError(figures.message)
            return read_chain(corner, point, figures)
        except FlowError as error:
            message = f"{stages or self.stages} stages, {error}"
            self.record.setdefault("failed_points", []).append(message)
            self.report(f"point without a figure, scored infeasible: {message}")
            return None

    def leak(self, title, sizes, step):
        """Reverse leakage of each new size from VL with RF off, from a DC
        operating point at the leakage row's corner. A point whose
        operating point fails has no figure."""
        if self.spec.leakage is None:
            return
        todo = [size for size in dict.fromkeys(self.full(size) for size in sizes)
                if size not in self.leakage_a and size[5] is not None]
        if not todo:
            return
        corner = [corner for corner in self.corners if corner.name == self.spec.leakage.corner]
        if not corner:
            raise FlowError(f"the leakage corner {self.spec.leakage.corner} is not among the "
                            f"corners of the run")
        groups = self._groups(todo)

        def run(stages):
            tag = title if len(groups) == 1 else f"{title}_n{stages}"
            points = [{**self._point(todo[index]), "r_tie": R_TIE_OHM}
                      for index in groups[stages]]
            return self._run(tag, chain_deck(self.spec, stages), LEAKAGE_ANALYSIS,
                             LEAKAGE_FIGURES, points, corner, step,
                             allow_failed=True)[corner[0].name]

        with ThreadPoolExecutor(max_workers=len(groups) or 1) as pool:
            runs = dict(zip(groups, pool.map(run, groups)))
        for stages, values in runs.items():
            for index, figures in zip(groups[stages], values):
                failed = isinstance(figures, batch.PointFailed)
                self.leakage_a[todo[index]] = None if failed else figures["leakage"]
                if failed:
                    self.report(f"point without a leakage figure: {figures.message}")

    def first_pass(self):
        amplitudes, vons = self.von_curves[self.nominal.name]
        per_stage = self.spec.output.vl_v / self.stages
        self.first_amplitude = float(np.interp(per_stage, np.array(amplitudes) - np.array(vons),
                                               amplitudes))
        wn, c_f = self.trial()
        results = self.chain("first_pass", [(wn, self.ratio, c_f)], self.corners, "first pass")
        by_corner = {name: points[0] for name, points in results.items()}
        failed = [name for name, point in by_corner.items() if point is None]
        if failed:
            raise FlowError(f"first pass: the trial point gave no figure at {', '.join(failed)}, "
                            f"so no corner can be ranked")
        sigma = self.sigma_r(by_corner)
        self.worst = least(sigma)
        self.record["first_pass"] = {
            "wn_um": wn, "wp_um": self.pfet_width(wn), "c_f": c_f,
            "sigma_r": {name: round(value, 5) for name, value in sigma.items()},
            "worst_corner": self.worst,
        }
        self.record["termination"] = ("spec" if self.spec.source.termination else
                                      f"conjugate of each point's own input at {self.nominal.name}")

    def source_impedance(self, by_corner):
        if self.match_source is not None:
            return self.match_source
        termination = self.spec.source.termination
        if termination is None:
            return by_corner[self.nominal.name].z_ohm.conjugate()
        omega = 2 * math.pi * self.spec.carrier.frequency_hz
        admittance = 1 / termination.resistance_ohm + 1 / (1j * omega * termination.inductance_h)
        return 1 / admittance

    def sigma_r(self, by_corner):
        """Sigma_R of each corner, minus infinity where a point gave no
        figure, or at every corner where the source needs the missing
        nominal point."""
        if any(point is None for point in by_corner.values()):
            needs_nominal = self.match_source is None and self.spec.source.termination is None
            if needs_nominal and by_corner.get(self.nominal.name) is None:
                return {name: -math.inf for name in by_corner}
        z_source = self.source_impedance(by_corner)
        return {name: (-math.inf if point is None else point.sigma_r(z_source))
                for name, point in by_corner.items()}

    def feasible(self):
        """Evaluated points with a figure at every corner of their pass."""
        return [entry for entry in self.evaluated if entry[1] > -math.inf]

    def refine(self):
        """Refine at the worst corner and the nominal one, then check the
        refined point at every corner. A check whose worst corner was left out
        adds it, and the refinement runs again, at most REFINE_PASSES times."""
        names = [self.nominal.name]
        if self.worst != self.nominal.name:
            names.insert(0, self.worst)
        self.record["passes"] = []
        for number in range(1, REFINE_PASSES + 1):
            best = self.refine_at(names, number)
            others = [corner for corner in self.corners if corner.name not in names]
            check = (self.chain(f"check_{number}", [best[0]], others, f"check {number}")
                     if others else {})
            sigma = self.sigma_r({**best[2], **{name: points[0] for name, points in check.items()}})
            worst = least(sigma)
            self.record["passes"].append({
                "corners": list(names), "sigma_r": round(best[1], 5),
                "check": {name: round(value, 5) for name, value in sigma.items()},
                "worst_corner": worst,
            })
            if worst in names:
                break
            names.insert(0, worst)
        return best

    def refine_at(self, names, number):
        """Latin rounds over Wn, Wp / Wn, C and the two channel lengths.
        Wp / Wn is searched as a fraction of the width ratio at each point's
        own lengths, whose stage count it also takes."""
        nfet, pfet, cap = self.spec.devices.nfet, self.spec.devices.pfet, self.spec.devices.pump_cap
        start_ratio = self.lengths[self.start].ratio
        lower = np.array([nfet.w_um_min, min(pfet.w_um_min / nfet.w_um_max / start_ratio, 1.0),
                          cap.c_f_min, nfet.l_um_min, pfet.l_um_min])
        upper = np.array([nfet.w_um_max, 1.0, cap.c_f_max, nfet.l_um_max, pfet.l_um_max])
        corner_set = [corner for corner in self.corners if corner.name in names]

        count = self.spec.evaluations.refinement
        rounds = [count - 2 * (count // 4), count // 4, count // 4]
        low, high = np.log(lower), np.log(upper)
        self.evaluated = []
        best = None
        for index, size in enumerate(rounds):
            if size <= 0:
                continue
            drawn = latin_points(size, np.exp(low), np.exp(high),
                                 self.spec.evaluations.seed + index)
            pairs = [(on_grid(ln), on_grid(lp)) for _, _, _, ln, lp in drawn]
            label = f"refinement {number}.{index + 1}"
            self.measure_lengths(pairs, f"{label} lengths")
            sizes = []
            for (wn, fraction, c_f, _, _), pair in zip(drawn, pairs):
                lengths = self.lengths[pair]
                sizes.append((wn, fraction * lengths.ratio if lengths.stages else fraction,
                              c_f, *pair, lengths.stages))
                self.coordinates[sizes[-1]] = np.log([wn, fraction, c_f, *pair])
            results = self.chain(f"refine_{number}_{index + 1}", sizes, corner_set, label)
            for point, size in enumerate(sizes):
                by_corner = {name: results[name][point] for name in names}
                score = min(self.sigma_r(by_corner).values())
                self.evaluated.append((size, score, by_corner))
            self.leak(f"leakage_{number}_{index + 1}",
                      [size for size, score, _ in self.evaluated[-len(sizes):] if score > -math.inf],
                      f"{label} leakage")
            best = best_within(self.feasible(), lambda entry: entry[1])
            if best is None:
                raise FlowError(f"refinement {number}.{index + 1}: no point gave a figure at "
                                f"every corner of {', '.join(names)}")
            centre = self.coordinates[best[0]]
            half = (high - low) / 4
            low = np.maximum(centre - half, np.log(lower))
            high = np.minimum(centre + half, np.log(upper))
        return best

    def bode_fano(self):
        """The point of greatest Sigma_R within the Bode-Fano bound, or, with
        a leakage row, the one of least leakage within the margin of it. The
        chosen point's lengths and stage count become the present ones."""
        carrier = self.spec.carrier
        q_most = bode_fano_q(carrier.frequency_hz, carrier.band_low_hz, carrier.band_high_hz,
                             carrier.band_loss_db)
        def q_of(entry):
            return parallel_q(entry[2][self.nominal.name].z_ohm)

        feasible = self.feasible()
        if not feasible:
            raise FlowError("no evaluated point gave a figure at every corner of its pass")
        best = max(feasible, key=lambda entry: entry[1])
        chosen = best_within(feasible, lambda entry: entry[1], q_of, q_most)
        if chosen is None:
            raise FlowError(f"every evaluated point has an input Q over the Bode-Fano bound "
                            f"{q_most:.1f} for {carrier.band_low_hz / 1e6:g} to "
                            f"{carrier.band_high_hz / 1e6:g} MHz")
        self.record["bode_fano"] = {"q": round(q_of(chosen), 2), "q_most": round(q_most, 2),
                                    "lowered": chosen is not best}
        if self.spec.leakage is not None:
            allowed = [entry for entry in feasible if q_of(entry) <= q_most]
            strongest = chosen
            chosen = least_leakage_within(allowed, lambda entry: entry[1],
                                          lambda entry: self.leakage_a.get(entry[0]),
                                          self.spec.leakage.margin_db)
            self.record["leakage"] = self.leakage_record(allowed, chosen, strongest)
        self.adopt(chosen)
        return chosen

    def pav_dbm(self, score):
        """Available power that a Sigma_R needs into the source termination,
        the match's loss not counted."""
        output = self.spec.output
        return 10 * math.log10(output.vl_v * output.il_a / score / 1e-3)

    def leakage_record(self, allowed, chosen, strongest):
        leakage = self.spec.leakage
        def figure(entry):
            value = self.leakage_a.get(entry[0])
            return None if value is None else round(value * 1e9, 3)

        measured = [entry for entry in allowed if self.leakage_a.get(entry[0]) is not None]
        least_entry = min(measured, key=lambda entry: self.leakage_a[entry[0]], default=None)
        chosen_na = figure(chosen)
        study = []
        for cap_a in leakage.study_a:
            under = [entry for entry in measured if self.leakage_a[entry[0]] <= cap_a]
            top = max(under, key=lambda entry: entry[1], default=None)
            study.append({"cap_na": round(cap_a * 1e9, 3),
                          "points": len(under),
                          **({} if top is None else {
                              "leakage_na": figure(top),
                              "pav_dbm": round(self.pav_dbm(top[1]), 3),
                              "ln_um": top[0][3], "lp_um": top[0][4], "stages": top[0][5]})})
        return {
            "row": leakage.row, "corner": leakage.corner,
            "limit_na": round(leakage.limit_a * 1e9, 3), "margin_db": leakage.margin_db,
            "chosen_na": chosen_na,
            "strongest_na": figure(strongest),
            "least_na": figure(least_entry) if least_entry else None,
            "cost_db": round(10 * math.log10(strongest[1] / chosen[1]), 3),
            "met": chosen_na is not None and chosen_na <= leakage.limit_a * 1e9,
            "measured": len(measured),
            "study": study,
            "pav_basis": "Pav into the source termination at the pass's worst corner, "
                         "match loss not counted",
        }
