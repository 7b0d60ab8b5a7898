# ============================================================================
# corners.py                   Corner set and model headers
# ============================================================================

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIBRARY = "libs.tech/combined/sky130.lib.spice"


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    temp_c:  float
    vdd_v:   float


# ----------------------------------------------------------------------------
# Corner set from the limits file
# ----------------------------------------------------------------------------

def read_corners(limits_path):
    """Every [[corner]] of a limits file, in its own order."""
    path = Path(limits_path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise CornerError(f"corners: {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CornerError(f"corners: {path} cannot be read ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"corners: {path} is not valid TOML ({error})") from None

    corners = []
    for index, table in enumerate(data.get("corner", [])):
        try:
            corners.append(Corner(name=str(table["name"]), process=str(table["process"]),
                                  temp_c=float(table["temp"]), vdd_v=float(table["vdd"])))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"corners: {path}: corner {index + 1} lacks or garbles "
                              f"{error}") from None
    if not corners:
        raise CornerError(f"corners: {path} names no [[corner]]")
    return corners


def pick(corners, names):
    by_name = {corner.name: corner for corner in corners}
    unknown = [name for name in names if name not in by_name]
    if unknown:
        raise CornerError(f"corners: unknown corner {', '.join(unknown)} "
                          f"(known: {', '.join(by_name)})")
    return [by_name[name] for name in names]


# ----------------------------------------------------------------------------
# Model header of one corner
# ----------------------------------------------------------------------------

def library_path(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError(f"corners: PDK_ROOT is not set, so kit {kit} cannot be found")
    path = Path(root) / kit / LIBRARY
    if not path.is_file():
        raise CornerError(f"corners: {kit} is not a kit under {root} (no {LIBRARY})")
    return path


def library_section(kit, section):
    """The lines of one .lib section of the kit's combined library, with
    every include made absolute, as signoff places them in its runs."""
    path = library_path(kit)
    lines, inside, found = [], False, False
    for raw in path.read_text().splitlines():
        line = raw.strip()
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib" and words[1] == section:
            inside, found = True, True
            continue
        if inside and len(words) >= 1 and words[0].lower() == ".endl":
            break
        if not inside or not line or line.startswith("*"):
            continue
        if words[0].lower() == ".include":
            target = words[1].strip("'\"")
            line = f".include {(path.parent / target).resolve()}"
        lines.append(line)
    if not found:
        raise CornerError(f"corners: {path} has no section {section!r}")
    return lines


def model_header(kit, corner, seed=1):
    """Models, temperature and seed of one corner, loaded once per deck."""
    lines = [f"* models of corner {corner.name}: {corner.process}, {corner.temp_c:g} C"]
    lines += library_section(kit, corner.process)
    lines += [f".option seed={seed}", f".temp {corner.temp_c:g}", f".param vdd={corner.vdd_v:g}"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# MIM capacitance of the kit
# ----------------------------------------------------------------------------

def mim_constants(kit):
    """Area capacitance (F/um2) and edge growth (um) of cap_mim_m3_1 at
    nominal passives, read from the kit's parameter file."""
    path = library_path(kit).parent / "continuous/parameters_cap_nom.spice"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CornerError(f"corners: {path} does not exist") from None
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", text, re.M)
        if not match:
            raise CornerError(f"corners: {path} has no value of {name}")
        values[name] = float(match.group(1))
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6
