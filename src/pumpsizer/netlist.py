# ============================================================================
# netlist.py                   Schematic netlist of the harvester block
# ============================================================================

import json
import os
import tempfile
from decimal import Decimal
from pathlib import Path

from .devices import DIODE, SizeError, check_size

PINS = ("rfp", "rfn", "vl", "vss", "vdrv", "sw0", "sw1", "sw2")

# Magic's device generators centre each device, so a size of an odd count of
# 5 nm steps is drawn 5 nm larger and LVS fails on it.
DRAWN_GRID_UM = Decimal("0.01")


class SizingError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Reading sizing.json
# ----------------------------------------------------------------------------

def _field(data, path):
    node = data
    for key in path.split("."):
        if not isinstance(node, dict) or key not in node:
            raise SizingError(f"sizing: field {path} is missing")
        node = node[key]
    return node


def _device(data, path):
    device = _field(data, path)
    for key in ("model", "w_um", "l_um"):
        _field(data, f"{path}.{key}")
    try:
        check_size(path, device["model"], device["w_um"], device["l_um"])
    except SizeError as error:
        raise SizingError(f"sizing: {error}") from None
    for key in ("w_um", "l_um"):
        if Decimal(repr(float(device[key]))) % DRAWN_GRID_UM != 0:
            raise SizingError(f"sizing: {path}.{key}: {device[key]} um is off the "
                              f"{DRAWN_GRID_UM} um grid of the layout generators, which "
                              f"would draw it 5 nm larger")
    return device


def _whole(path, value, least, most):
    if isinstance(value, bool) or not isinstance(value, int) or value < least or value > most:
        raise SizingError(f"sizing: {path} must be a whole number from {least} to {most}, "
                          f"got {value!r}")
    return value


def load_sizing(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizingError(f"sizing: {path} does not exist") from None
    except OSError as error:
        raise SizingError(f"sizing: {path} cannot be read ({error.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizingError(f"sizing: {path} is not valid JSON "
                          f"(line {error.lineno}, column {error.colno}: {error.msg})") from None
    if not isinstance(data, dict):
        raise SizingError(f"sizing: {path} must hold a JSON object")

    for path_name in ("rectifier.nfet", "rectifier.pfet", "rectifier.pump_cap",
                      "limiter.switch"):
        _device(data, path_name)
    expected = {
        "rectifier.nfet":     "sky130_fd_pr__nfet_01v8_lvt",
        "rectifier.pfet":     "sky130_fd_pr__pfet_01v8_lvt",
        "rectifier.pump_cap": "sky130_fd_pr__cap_mim_m3_1",
    }
    for path_name, model in expected.items():
        if _field(data, path_name)["model"] != model:
            raise SizingError(f"sizing: {path_name}.model must be {model}")
    if _field(data, "limiter.switch")["model"] != "sky130_fd_pr__nfet_01v8":
        raise SizingError("sizing: limiter.switch.model must be sky130_fd_pr__nfet_01v8")
    if "protection" in data.get("limiter", {}):
        protection_side(data)

    stages = _whole("rectifier.stages", _field(data, "rectifier.stages"), 2, 20)
    _whole("vdrv_stage", _field(data, "vdrv_stage"), 1, stages - 1)
    segments = _field(data, "limiter.segments")
    if not isinstance(segments, list) or len(segments) != 3:
        raise SizingError(f"sizing: limiter.segments must list the unit count of each of "
                          f"sw0, sw1 and sw2, got {segments!r}")
    for index, units in enumerate(segments):
        _whole(f"limiter.segments[{index}]", units, 1, 64)
    return data


def protection_side(data):
    """Side in um of the square pin diode that sizing.json holds."""
    path = "limiter.protection"
    if _field(data, f"{path}.model") != DIODE:
        raise SizingError(f"sizing: {path}.model must be {DIODE}")
    side = _field(data, f"{path}.side_um")
    try:
        check_size(path, DIODE, side, side)
    except SizeError as error:
        raise SizingError(f"sizing: {error}".replace(".w_um", ".side_um")) from None
    if Decimal(repr(float(side))) % DRAWN_GRID_UM != 0:
        raise SizingError(f"sizing: {path}.side_um: {side} um is off the {DRAWN_GRID_UM} um "
                          f"grid of the layout generators, which would draw it 5 nm larger")
    return float(side)


def diode_size(side_um):
    """Area in um2 and perimeter in um of a square junction, as Magic
    extracts them."""
    side = Decimal(repr(float(side_um)))
    return format((side * side).normalize(), "f"), format((4 * side).normalize(), "f")


def diode_line(name, pin, side_um):
    area, perimeter = diode_size(side_um)
    return f"X{name} {pin} vss {DIODE} area={area} perim={perimeter}"


# ----------------------------------------------------------------------------
# Writing the block
# ----------------------------------------------------------------------------

def _size(device):
    def exact(value):
        return format(Decimal(repr(float(value))).normalize(), "f")
    return f"w={exact(device['w_um'])} l={exact(device['l_um'])}"


def _mos(name, drain, gate, source, body, device):
    return f"X{name} {drain} {gate} {source} {body} {device['model']} {_size(device)}"


def _cap(name, top, bottom, device):
    return f"X{name} {top} {bottom} {device['model']} {_size(device)}"


def stage_nodes(sizing):
    """Low and high node of each stage, vss at the bottom and vl at the top."""
    stages = sizing["rectifier"]["stages"]
    tap = sizing["vdrv_stage"]
    names = ["vss"] + [f"n{index}" for index in range(1, stages)] + ["vl"]
    names[tap] = "vdrv"
    return [(names[index], names[index + 1]) for index in range(stages)]


def block_netlist(sizing, source="designs/harvester915/sizing.json"):
    rectifier = sizing["rectifier"]
    nfet, pfet, cap = rectifier["nfet"], rectifier["pfet"], rectifier["pump_cap"]
    switch = sizing["limiter"]["switch"]
    lines = [
        "* harvester.spice: CCDD rectifier, limiter switch and pin diodes (generated by",
        f"* pumpsizer netlist from {source}; do not edit)",
        "",
        "* ---------------------------------------------------------------------",
        "* One stage: pump capacitors, cross-coupled nfet and pfet pairs",
        "* ---------------------------------------------------------------------",
        ".subckt ccdd_stage rfp rfn low high",
        _cap("Cx", "x", "rfp", cap),
        _cap("Cy", "y", "rfn", cap),
        _mos("Mnx", "x", "y", "low", "low", nfet),
        _mos("Mny", "y", "x", "low", "low", nfet),
        _mos("Mpx", "x", "y", "high", "high", pfet),
        _mos("Mpy", "y", "x", "high", "high", pfet),
        ".ends ccdd_stage",
        "",
        "* ---------------------------------------------------------------------",
        "* Block",
        "* ---------------------------------------------------------------------",
        f".subckt harvester {' '.join(PINS)}",
    ]
    for index, (low, high) in enumerate(stage_nodes(sizing), start=1):
        lines.append(f"Xstage{index} rfp rfn {low} {high} ccdd_stage")

    lines.append("")
    lines.append("* limiter switch, one unit instance per weight")
    for segment, units in enumerate(sizing["limiter"]["segments"]):
        for unit in range(units):
            lines.append(_mos(f"Msw{segment}_{unit}", "rfp", f"sw{segment}", "rfn", "vss", switch))
    if "protection" in sizing["limiter"]:
        side = sizing["limiter"]["protection"]["side_um"]
        lines.append("")
        lines.append("* pin protection, anode on each pin and n-well on vss")
        lines += [diode_line(f"D{pin}", pin, side) for pin in ("rfp", "rfn")]
    lines.append(".ends harvester")
    return "\n".join(lines) + "\n"


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(temporary, path)


def write_block(sizing_path, output_path):
    sizing = load_sizing(sizing_path)
    write_atomic(output_path, block_netlist(sizing, source=str(sizing_path)))
    return sizing
