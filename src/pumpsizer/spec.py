# ============================================================================
# spec.py                      YAML specification of a harvester block
# ============================================================================

import re
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import yaml

from .corners import CornerError, library_path, read_corners
from .devices import DIODE, REFERENCES, RESISTOR_WIDTHS_UM, RULES, SizeError, check_size

class SpecError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Specification object
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Output:
    vl_v:              float
    il_a:              float
    detector_budget_a: float


@dataclass(frozen=True)
class Carrier:
    frequency_hz: float
    band_low_hz:  float
    band_high_hz: float
    band_loss_db: float


@dataclass(frozen=True)
class Termination:
    resistance_ohm: float
    inductance_h:   float


@dataclass(frozen=True)
class Source:
    impedance_ohm: float
    termination:   Termination | None


@dataclass(frozen=True)
class BondWire:
    inductance_h: float
    q:            float
    at_hz:        float


@dataclass(frozen=True)
class Package:
    pad_capacitance_f:  float
    bond_wire:          BondWire
    esd_resistance_ohm: float


@dataclass(frozen=True)
class Match:
    inductor_q:  float
    capacitor_q: float


@dataclass(frozen=True)
class Transistor:
    model:    str
    l_um_min: float
    l_um_max: float
    w_um_min: float
    w_um_max: float

    @property
    def l_um(self):
        """The shortest length, where the flow starts."""
        return self.l_um_min


@dataclass(frozen=True)
class PumpCap:
    model:   str
    c_f_min: float
    c_f_max: float


@dataclass(frozen=True)
class Devices:
    nfet:       Transistor
    pfet:       Transistor
    pump_cap:   PumpCap
    stages_min: int
    stages_max: int


@dataclass(frozen=True)
class Switch:
    model: str
    w_um:  float
    l_um:  float


@dataclass(frozen=True)
class Detector:
    resistor:      str
    resistor_w_um: float
    reference:     str
    capacitor:     str
    current_a:     float
    divider_share: float
    offset_v:      float
    delay_s:       float
    sense_v:       float
    dither_v:      float
    overshoot_v:   float
    guard_v:       float
    ceiling_v:     float
    compensation:  float
    hold_f:        float
    track_delay_s: float


@dataclass(frozen=True)
class Clamp:
    current_a:       float
    power_dbm:       float
    gate_drain_v:    float
    off_capacitance: float


@dataclass(frozen=True)
class Clock:
    capacitance_f: float
    spread:        float
    release_s:     float
    current_a:     float
    load_f:        float


@dataclass(frozen=True)
class Protection:
    model:        str
    side_um_min:  float
    side_um_max:  float
    margin_v:     float
    stress:       str
    cost_db:      float
    cost_corner:  str


@dataclass(frozen=True)
class Limiter:
    switch:     Switch
    segments:   tuple[int, int, int]
    vdrv_stage: int
    detector:   Detector
    clamp:      Clamp
    clock:      Clock
    protection: Protection | None = None


@dataclass(frozen=True)
class Evaluations:
    von_points: int
    refinement: int
    seed:       int


@dataclass(frozen=True)
class Leakage:
    row:       str
    corner:    str
    limit_a:   float
    margin_db: float
    study_a:   tuple[float, ...] = ()


@dataclass(frozen=True)
class Spec:
    path:        Path
    block:       str
    kit:         str
    kit_dir:     Path
    limits:      Path
    output:      Output
    carrier:     Carrier
    corners:     tuple[str, ...]
    source:      Source
    package:     Package
    match:       Match
    devices:     Devices
    limiter:     Limiter
    evaluations: Evaluations
    leakage:     Leakage | None = None


# ----------------------------------------------------------------------------
# Quantities with units
# ----------------------------------------------------------------------------

PREFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "": 0, "k": 3, "M": 6, "G": 9}

QUANTITY = re.compile(r"""
    \s*(?P<number>[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*
    (?:(?P<prefix>[fpnumkMG]?)(?P<unit>V|A|Hz|ohm|F|H|m|s)|(?P<decibel>dBm|dB))\s*
    """, re.VERBOSE)


def _fail(path, message):
    raise SpecError(f"spec: {path}: {message}")


def parse_quantity(text, path, unit):
    """Value of a string such as '915 MHz' in SI units, as a Decimal."""
    shown = "um" if unit == "m" else unit
    if isinstance(text, (int, float)):
        _fail(path, f"expected a quantity in {shown}, got the bare number {text!r}")
    if not isinstance(text, str):
        _fail(path, f"expected a quantity in {shown}, got {text!r}")
    found = QUANTITY.fullmatch(text)
    if not found:
        _fail(path, f"expected a quantity in {shown} (number, prefix, unit), got {text!r}")
    if (found["decibel"] or found["unit"]) != unit:
        _fail(path, f"expected a quantity in {shown}, got {text!r}")
    return Decimal(found["number"]).scaleb(PREFIXES[found["prefix"] or ""])


def _quantity(value, path, unit, inclusive=False):
    amount = parse_quantity(value, path, unit)
    if amount < 0 or (amount == 0 and not inclusive):
        bound = "at or above" if inclusive else "above"
        _fail(path, f"must be {bound} 0 {unit}, got {value}")
    return float(amount)


def _length_um(value, path):
    return float(parse_quantity(value, path, "m").scaleb(6))


def _number(value, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        _fail(path, f"expected a plain number, got {value!r}")
    if not value > 0:
        _fail(path, f"must be above 0, got {value}")
    return float(value)


def _whole(value, path, least, most=None):
    if isinstance(value, bool) or not isinstance(value, int):
        _fail(path, f"expected a whole number, got {value!r}")
    if value < least or (most is not None and value > most):
        span = f"from {least} to {most}" if most is not None else f"{least} or more"
        _fail(path, f"must be {span}, got {value}")
    return value


def _pair(value, path):
    if not isinstance(value, list) or len(value) != 2:
        _fail(path, f"expected a list of a low and a high bound, got {value!r}")
    return value


# ----------------------------------------------------------------------------
# Structure
# ----------------------------------------------------------------------------

def _fields(node, path, required, optional=()):
    where = f"{path}." if path else ""
    if not isinstance(node, dict):
        _fail(path, f"expected a mapping of {', '.join(required + optional)}, got {node!r}")
    for key in node:
        if key not in required + optional:
            raise SpecError(f"spec: {where}{key}: unknown field "
                            f"(expected {', '.join(required + optional)})")
    for key in required:
        if key not in node:
            raise SpecError(f"spec: {where}{key}: field is missing")
    return node


class _Loader(yaml.SafeLoader):
    pass


def _mapping_once(loader, node, deep=False):
    # PyYAML keeps the last of two equal keys without a word, which would
    # hide a pasted field, so a repeated key is refused here.
    seen = set()
    for key_node, _ in node.value:
        key = loader.construct_object(key_node, deep=deep)
        try:
            repeated = key in seen
            seen.add(key)
        except TypeError:
            continue
        if repeated:
            raise yaml.constructor.ConstructorError(
                "while reading a mapping", node.start_mark,
                f"found the field {key!r} twice", key_node.start_mark)
    return loader.construct_mapping(node, deep=deep)


_Loader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _mapping_once)


def _read(path):
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise SpecError(f"spec: {path} does not exist") from None
    except UnicodeDecodeError:
        raise SpecError(f"spec: {path} is not UTF-8 text") from None
    except OSError as error:
        raise SpecError(f"spec: {path} cannot be read ({error.strerror})") from None
    try:
        data = yaml.load(text, Loader=_Loader)
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        place = f"line {mark.line + 1}, column {mark.column + 1}: " if mark else ""
        problem = getattr(error, "problem", None) or str(error)
        raise SpecError(f"spec: {path} is not valid YAML ({place}{problem})") from None
    if not isinstance(data, dict):
        raise SpecError(f"spec: {path} must hold a mapping at the top level, "
                        f"got {type(data).__name__}")
    return data


# ----------------------------------------------------------------------------
# Kit, limits and corners
# ----------------------------------------------------------------------------

def _kit_dir(kit):
    if not isinstance(kit, str) or not re.fullmatch(r"[A-Za-z0-9_.-]+", kit) or kit in (".", ".."):
        _fail("kit", f"expected the name of a kit folder under PDK_ROOT, got {kit!r}")
    try:
        return library_path(kit).parents[2]
    except CornerError as error:
        _fail("kit", str(error).removeprefix("corners: "))


def _corner_names(limits):
    try:
        return [corner.name for corner in read_corners(limits)]
    except CornerError as error:
        _fail("limits", str(error).removeprefix("corners: "))


def _corners(value, known, limits):
    if not isinstance(value, list) or not value:
        _fail("corners", f"expected a list of corner names, got {value!r}")
    for index, name in enumerate(value):
        if name not in known:
            _fail(f"corners[{index}]", f"{name!r} is not a corner of {limits} "
                                       f"(known: {', '.join(known)})")
        if name in value[:index]:
            _fail(f"corners[{index}]", f"{name} is listed twice")
    return tuple(value)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

KINDS = {"nfet": "an nfet", "pfet": "a pfet", "cap": "a capacitor"}


def _model(value, path, kind):
    known = sorted(model for model in RULES if f"__{kind}_" in model)
    if value not in known:
        _fail(path, f"expected {KINDS[kind]} model of the kit ({', '.join(known)}), "
                    f"got {value!r}")
    return value


def _size(value, path, model, side):
    """One width or length in um, against the device's least size and the grid."""
    size = _length_um(value, path)
    w_least, l_least = (float(least) for least in RULES[model])
    try:
        if side == "w":
            check_size(path, model, size, l_least)
        else:
            check_size(path, model, w_least, size)
    except SizeError as error:
        reason = str(error).split(": ", 1)[1]
        _fail(path, reason.replace(f" {size} um", f" {value}", 1))
    return size


def _sizes(value, path, model, side):
    """Low and high bound of a width or length range."""
    low, high = _pair(value, path)
    least = _size(low, f"{path}[0]", model, side)
    most = _size(high, f"{path}[1]", model, side)
    if least > most:
        _fail(path, f"low bound {low} is above high bound {high}")
    return least, most


def _transistor(node, path, kind):
    _fields(node, path, ("model", "l", "w"))
    model = _model(node["model"], f"{path}.model", kind)

    # one length holds it, a range lets the refinement search it
    if isinstance(node["l"], list):
        l_min, l_max = _sizes(node["l"], f"{path}.l", model, "l")
    else:
        l_min = l_max = _size(node["l"], f"{path}.l", model, "l")
    w_min, w_max = _sizes(node["w"], f"{path}.w", model, "w")
    return Transistor(model=model, l_um_min=l_min, l_um_max=l_max, w_um_min=w_min,
                      w_um_max=w_max)


def _pump_cap(node, path):
    _fields(node, path, ("model", "c"))
    model = _model(node["model"], f"{path}.model", "cap")
    low, high = _pair(node["c"], f"{path}.c")
    c_min = _quantity(low, f"{path}.c[0]", "F")
    c_max = _quantity(high, f"{path}.c[1]", "F")
    if c_min > c_max:
        _fail(f"{path}.c", f"low bound {low} is above high bound {high}")
    return PumpCap(model=model, c_f_min=c_min, c_f_max=c_max)


def _devices(node):
    _fields(node, "devices", ("nfet", "pfet", "pump_cap", "stages"))
    low, high = _pair(node["stages"], "devices.stages")
    stages_min = _whole(low, "devices.stages[0]", 1)
    stages_max = _whole(high, "devices.stages[1]", 1)
    if stages_min > stages_max:
        _fail("devices.stages", f"low bound {low} is above high bound {high}")
    return Devices(nfet=_transistor(node["nfet"], "devices.nfet", "nfet"),
                   pfet=_transistor(node["pfet"], "devices.pfet", "pfet"),
                   pump_cap=_pump_cap(node["pump_cap"], "devices.pump_cap"),
                   stages_min=stages_min, stages_max=stages_max)


DETECTOR_FIELDS = ("resistor", "reference", "capacitor", "current", "divider_share", "offset",
                   "delay", "carrier_sense", "dither", "overshoot", "guard", "ceiling",
                   "compensation", "hold", "track_delay")


def _fraction(value, path):
    share = _number(value, path)
    if share >= 1:
        _fail(path, f"must be under 1, got {value}")
    return share


def _detector(node, budget_a):
    path = "limiter.detector"
    _fields(node, path, DETECTOR_FIELDS)
    resistor = _fields(node["resistor"], f"{path}.resistor", ("model", "w"))
    model = resistor["model"]
    if model not in RESISTOR_WIDTHS_UM:
        _fail(f"{path}.resistor.model", f"expected a resistor model of the kit "
                                        f"({', '.join(sorted(RESISTOR_WIDTHS_UM))}), got {model!r}")
    width = _length_um(resistor["w"], f"{path}.resistor.w")
    widths = RESISTOR_WIDTHS_UM[model]
    if width not in widths:
        _fail(f"{path}.resistor.w", f"{model} comes in the widths "
                                    f"{', '.join(f'{known:g} um' for known in widths)}, "
                                    f"got {resistor['w']}")
    if node["reference"] not in REFERENCES:
        _fail(f"{path}.reference", f"expected a pnp model of the kit "
                                   f"({', '.join(REFERENCES)}), got {node['reference']!r}")
    current = _quantity(node["current"], f"{path}.current", "A")
    if current > budget_a:
        _fail(f"{path}.current", f"{node['current']} is over output.detector_budget "
                                 f"({budget_a * 1e9:g} nA)")
    compensation = _number(node["compensation"], f"{path}.compensation")
    if compensation < 1:
        _fail(f"{path}.compensation", f"must be 1 or more, got {compensation:g}")
    return Detector(
        resistor=model, resistor_w_um=width, reference=node["reference"],
        capacitor=_model(node["capacitor"], f"{path}.capacitor", "cap"),
        current_a=current,
        divider_share=_fraction(node["divider_share"], f"{path}.divider_share"),
        offset_v=_quantity(node["offset"], f"{path}.offset", "V"),
        delay_s=_quantity(node["delay"], f"{path}.delay", "s"),
        sense_v=_quantity(node["carrier_sense"], f"{path}.carrier_sense", "V"),
        dither_v=_quantity(node["dither"], f"{path}.dither", "V", inclusive=True),
        overshoot_v=_quantity(node["overshoot"], f"{path}.overshoot", "V", inclusive=True),
        guard_v=_quantity(node["guard"], f"{path}.guard", "V", inclusive=True),
        ceiling_v=_quantity(node["ceiling"], f"{path}.ceiling", "V"),
        compensation=compensation,
        hold_f=_quantity(node["hold"], f"{path}.hold", "F"),
        track_delay_s=_quantity(node["track_delay"], f"{path}.track_delay", "s"))


def _clamp(node):
    path = "limiter.clamp"
    _fields(node, path, ("current", "power", "gate_drain", "off_capacitance"))
    return Clamp(current_a=_quantity(node["current"], f"{path}.current", "A"),
                 power_dbm=float(parse_quantity(node["power"], f"{path}.power", "dBm")),
                 gate_drain_v=_quantity(node["gate_drain"], f"{path}.gate_drain", "V"),
                 off_capacitance=_fraction(node["off_capacitance"], f"{path}.off_capacitance"))


def _clock(node):
    path = "limiter.clock"
    _fields(node, path, ("capacitance", "spread", "release", "current", "load"))
    return Clock(capacitance_f=_quantity(node["capacitance"], f"{path}.capacitance", "F"),
                 spread=_fraction(node["spread"], f"{path}.spread"),
                 release_s=_quantity(node["release"], f"{path}.release", "s"),
                 current_a=_quantity(node["current"], f"{path}.current", "A"),
                 load_f=_quantity(node["load"], f"{path}.load", "F"))


PROTECTION_FIELDS = ("model", "side", "margin", "stress", "cost", "cost_corner")


def _protection(node, corners):
    path = "limiter.protection"
    _fields(node, path, PROTECTION_FIELDS)
    model = node["model"]
    if model != DIODE:
        _fail(f"{path}.model", f"expected the kit's junction {DIODE}, got {model!r}")
    low, high = _pair(node["side"], f"{path}.side")
    side_min = _size(low, f"{path}.side[0]", model, "w")
    side_max = _size(high, f"{path}.side[1]", model, "w")
    if side_min > side_max:
        _fail(f"{path}.side", f"low bound {low} is above high bound {high}")
    for field in ("stress", "cost_corner"):
        if node[field] not in corners:
            _fail(f"{path}.{field}", f"expected one of the corners ({', '.join(corners)}), "
                                     f"got {node[field]!r}")
    cost = parse_quantity(node["cost"], f"{path}.cost", "dB")
    if cost <= 0:
        _fail(f"{path}.cost", f"must be above 0 dB, got {node['cost']}")
    return Protection(model=model, side_um_min=side_min, side_um_max=side_max,
                      margin_v=_quantity(node["margin"], f"{path}.margin", "V", inclusive=True),
                      stress=node["stress"], cost_db=float(cost),
                      cost_corner=node["cost_corner"])


def _limiter(node, stages_max, budget_a, corners):
    _fields(node, "limiter", ("switch", "segments", "vdrv_stage", "detector", "clamp", "clock"),
            ("protection",))
    switch = _fields(node["switch"], "limiter.switch", ("model", "w", "l"))
    model = _model(switch["model"], "limiter.switch.model", "nfet")
    segments = node["segments"]
    if not isinstance(segments, list) or len(segments) != 3:
        _fail("limiter.segments", f"expected the unit counts of sw0, sw1 and sw2, "
                                  f"got {segments!r}")
    for index, units in enumerate(segments):
        _whole(units, f"limiter.segments[{index}]", 1)
    return Limiter(switch=Switch(model=model,
                                 w_um=_size(switch["w"], "limiter.switch.w", model, "w"),
                                 l_um=_size(switch["l"], "limiter.switch.l", model, "l")),
                   segments=tuple(segments),
                   vdrv_stage=_whole(node["vdrv_stage"], "limiter.vdrv_stage", 1, stages_max - 1),
                   detector=_detector(node["detector"], budget_a),
                   clamp=_clamp(node["clamp"]),
                   clock=_clock(node["clock"]),
                   protection=(_protection(node["protection"], corners)
                               if "protection" in node else None))


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------

def _block(value):
    if not isinstance(value, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", value):
        _fail("block", f"expected a cell name of letters, digits and _, got {value!r}")
    return value


def _output(node):
    _fields(node, "output", ("vl", "il", "detector_budget"))
    return Output(vl_v=_quantity(node["vl"], "output.vl", "V"),
                  il_a=_quantity(node["il"], "output.il", "A"),
                  detector_budget_a=_quantity(node["detector_budget"], "output.detector_budget",
                                              "A"))


def _carrier(node):
    _fields(node, "carrier", ("frequency", "band", "band_loss"))
    frequency = _quantity(node["frequency"], "carrier.frequency", "Hz")
    low, high = _pair(node["band"], "carrier.band")
    band_low = _quantity(low, "carrier.band[0]", "Hz")
    band_high = _quantity(high, "carrier.band[1]", "Hz")
    if not band_low < frequency < band_high:
        _fail("carrier.band", f"{node['frequency']} must lie inside the band, "
                              f"got {low} to {high}")
    return Carrier(frequency_hz=frequency, band_low_hz=band_low, band_high_hz=band_high,
                   band_loss_db=_quantity(node["band_loss"], "carrier.band_loss", "dB"))


def _source(node):
    _fields(node, "source", ("impedance",), ("termination",))
    termination = None
    if "termination" in node:
        parallel = _fields(node["termination"], "source.termination",
                           ("resistance", "inductance"))
        termination = Termination(
            resistance_ohm=_quantity(parallel["resistance"], "source.termination.resistance",
                                     "ohm"),
            inductance_h=_quantity(parallel["inductance"], "source.termination.inductance",
                                   "H"))
    return Source(impedance_ohm=_quantity(node["impedance"], "source.impedance", "ohm"),
                  termination=termination)


def _package(node):
    _fields(node, "package", ("pad_capacitance", "bond_wire", "esd_resistance"))
    wire = _fields(node["bond_wire"], "package.bond_wire", ("inductance", "q", "at"))
    return Package(
        pad_capacitance_f=_quantity(node["pad_capacitance"], "package.pad_capacitance", "F"),
        bond_wire=BondWire(inductance_h=_quantity(wire["inductance"],
                                                  "package.bond_wire.inductance", "H"),
                           q=_number(wire["q"], "package.bond_wire.q"),
                           at_hz=_quantity(wire["at"], "package.bond_wire.at", "Hz")),
        esd_resistance_ohm=_quantity(node["esd_resistance"], "package.esd_resistance", "ohm"))


def _match(node):
    # Match elements default to Q = 30 and 100 when the file leaves them out.
    node = _fields(node, "match", (), ("inductor_q", "capacitor_q"))
    return Match(inductor_q=_number(node.get("inductor_q", 30), "match.inductor_q"),
                 capacitor_q=_number(node.get("capacitor_q", 100), "match.capacitor_q"))


def _evaluations(node):
    _fields(node, "evaluations", ("von_points", "refinement", "seed"))
    return Evaluations(von_points=_whole(node["von_points"], "evaluations.von_points", 1),
                       refinement=_whole(node["refinement"], "evaluations.refinement", 1),
                       seed=_whole(node["seed"], "evaluations.seed", 0))


def _leakage(node, limits, corners):
    _fields(node, "leakage", ("row", "margin"), ("study",))
    row = node["row"]
    try:
        rows = tomllib.loads(limits.read_text(encoding="utf-8")).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        _fail("leakage.row", f"cannot read the rows of {limits} ({error})")
    found = [entry for entry in rows if isinstance(entry, dict) and entry.get("name") == row]
    if len(found) != 1:
        _fail("leakage.row", f"{limits} holds no row named {row!r}")
    entry = found[0]
    if entry.get("unit") != "nA" or not isinstance(entry.get("max"), (int, float)):
        _fail("leakage.row", f"row {row} needs a max in nA")
    named = entry.get("corners", [])
    if len(named) != 1 or named[0] not in corners:
        _fail("leakage.row", f"row {row} must name one corner of the spec's corners, "
                             f"got {named!r}")
    margin = float(parse_quantity(node["margin"], "leakage.margin", "dB"))
    if margin < 0:
        _fail("leakage.margin", f"must be at or above 0 dB, got {node['margin']}")
    caps = node.get("study", [])
    if not isinstance(caps, list):
        _fail("leakage.study", f"expected a list of leakage caps, got {caps!r}")
    study = tuple(_quantity(cap, f"leakage.study[{index}]", "A")
                  for index, cap in enumerate(caps))
    return Leakage(row=row, corner=named[0], limit_a=entry["max"] * 1e-9, margin_db=margin,
                   study_a=study)


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

SECTIONS = ("block", "kit", "limits", "output", "carrier", "corners", "source", "package",
            "devices", "limiter", "evaluations")


def _project_root(path):
    for folder in path.resolve().parents:
        if (folder / "pyproject.toml").is_file():
            return folder
    return Path.cwd()


def load_spec(path, root=None):
    """Read and check a specification file. The limits path inside it is
    taken from root, by default the nearest folder above the file that
    holds pyproject.toml, else the current folder."""
    path = Path(path)
    data = _fields(_read(path), "", SECTIONS, ("match", "leakage"))
    root = Path(root) if root is not None else _project_root(path)

    block = _block(data["block"])
    if not isinstance(data["limits"], str) or not data["limits"]:
        _fail("limits", f"expected a path to a limits file, got {data['limits']!r}")
    limits = root / data["limits"]
    corners = _corners(data["corners"], _corner_names(limits), data["limits"])
    devices = _devices(data["devices"])
    output = _output(data["output"])

    return Spec(path=path, block=block, kit=data["kit"], kit_dir=_kit_dir(data["kit"]),
                limits=limits,
                output=output,
                carrier=_carrier(data["carrier"]),
                corners=corners,
                source=_source(data["source"]),
                package=_package(data["package"]),
                match=_match(data.get("match", {})),
                devices=devices,
                limiter=_limiter(data["limiter"], devices.stages_max, output.detector_budget_a,
                                 corners),
                evaluations=_evaluations(data["evaluations"]),
                leakage=(_leakage(data["leakage"], limits, corners)
                         if "leakage" in data else None))
