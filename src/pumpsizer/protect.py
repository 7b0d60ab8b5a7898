# ============================================================================
# protect.py                   Pin junction sizing against overstress
# ============================================================================

import json
import math
import os
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from decimal import ROUND_CEILING, Decimal
from pathlib import Path

from . import admittance, corners, match, overstress
from .devices import DIODE
from .limiter import row_most
from .netlist import block_netlist, write_atomic

# Sides are drawn on the layout generators' grid
GRID_UM = Decimal("0.01")

# The ladder doubles the area at each rung, and the search between the last
# rung that fails and the first that holds stops at this ratio of sides.
RUNG = math.sqrt(2)
FINEST = 1.1

# signoff's own start file, so these runs read the decks as the benches do
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# The junction holds the first swings of a carrier's return and of power-on
# until the first attack, which came by 1.5 us at every corner. The release
# that follows is the switch's own case, so the power-on run stops at 2 us.
RUNS = (2, overstress.POWERON)
POWERON_S = 2e-6


class ProtectionError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Sides and netlists
# ----------------------------------------------------------------------------

def on_grid(side_um):
    """The side rounded up to the drawn grid."""
    value = Decimal(repr(float(side_um))).quantize(GRID_UM, rounding=ROUND_CEILING)
    return float(value)


def ladder(least_um, most_um):
    """Sides from least_um to most_um, each rung twice the area of the last."""
    sides, side = [], least_um
    while side < most_um:
        sides.append(on_grid(side))
        side *= RUNG
    sides.append(on_grid(most_um))
    return sorted(set(side for side in sides if side <= on_grid(most_um)))


def area_um2(side_um):
    return side_um * side_um


def without_junctions(text):
    """The block's netlist with its own pin junctions left out."""
    inside, found, dropping, out = False, False, False, []
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword.startswith("+") and dropping:
            continue
        dropping = False
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == "harvester"
            found |= inside
        elif keyword == ".ends":
            inside = False
        elif inside and DIODE in words:
            dropping = True
            continue
        out.append(line)
    if not found:
        raise ProtectionError("protect: the netlist holds no subcircuit harvester")
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------------------
# Stress figures of one run
# ----------------------------------------------------------------------------

@dataclass
class Stress:
    pair_v:   float
    pair:     str
    pin_v:    float
    pin:      str
    vl_v:     float
    stopped:  bool
    attack_s: float | None


def stress(run, pair_list):
    """Greatest MOS terminal pair and greatest pin against vss of one run."""
    names = {str(index): f"{first} {second}" for index, (first, second) in enumerate(pair_list)}
    pair_v, pair = overstress.greatest([run], names)
    try:
        pins = overstress.pin_pairs(pair_list)
    except overstress.OverstressError as error:
        raise ProtectionError(str(error).replace("overstress:", "protect:", 1)) from None
    pin_v, pin = overstress.greatest([run], {str(index): pin for index, pin in pins})
    return Stress(pair_v, pair, pin_v, pin, run.pair_v["vl"], run.stopped, run.attack_s)


@dataclass
class Failed:
    """A run that gave no figure, which no side may hold with."""
    message: str


def misses(stresses, pair_most_v, pin_most_v):
    """Why a side fails, from its runs: an empty list where it holds."""
    found = []
    for run, figure in stresses.items():
        name = "run2" if run == 2 else run
        if isinstance(figure, Failed):
            found.append(f"{name}: no figure, {figure.message}")
            continue
        if figure.stopped:
            found.append(f"{name}: VL passed {overstress.STOP_V} V")
            continue
        if run == overstress.POWERON and figure.attack_s is None:
            found.append(f"{name}: no attack within {POWERON_S * 1e6:g} us")
        if figure.pair_v > pair_most_v:
            found.append(f"{name}: pair {figure.pair} at {figure.pair_v:.4f} V, over "
                         f"{pair_most_v:.3f} V")
        if figure.pin_v > pin_most_v:
            found.append(f"{name}: {figure.pin} at {figure.pin_v:.4f} V against vss, over "
                         f"{pin_most_v:.3f} V")
    return found


def least_holding(results):
    """Least side with no miss, or None."""
    holding = [side for side, found in results.items() if not found]
    return min(holding) if holding else None


def check_cost(cost_db, most_db, side_um, corner):
    if cost_db > most_db:
        raise ProtectionError(f"protect: a side of {side_um:g} um ({area_um2(side_um):.4g} um2) "
                              f"costs {cost_db:.3f} dB of sensitivity at {corner}, over "
                              f"{most_db:g} dB, and no smaller side holds the pairs")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Drawer:
    """Layout and rc extraction of the block with a junction of any side,
    since the junction's contacts and taps add series resistance that the
    schematic lacks."""

    def __init__(self, sizing, root, folder):
        self.sizing = sizing
        self.root = Path(root).resolve()
        self.folder = Path(folder).resolve()
        self.lock = threading.Lock()
        self.drawn = {}

    def _command(self, command, cwd, env, log):
        result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True)
        Path(log).write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
            raise ProtectionError(f"protect: {command[0]} failed with exit {result.returncode}; "
                                  f"see {log}: {' / '.join(tail)}")

    def netlist(self, side):
        with self.lock:
            if side not in self.drawn:
                self.drawn[side] = self._draw(side)
            return self.drawn[side]

    def _draw(self, side):
        folder = self.folder / f"side_{side:g}"
        layout = folder / "layout"
        layout.mkdir(parents=True, exist_ok=True)
        # Magic reads a device cell of an earlier run from its folder in
        # place of generating it, and then stops, so a new run starts bare
        for cell in layout.glob("*.mag"):
            cell.unlink()
        sizing = json.loads(json.dumps(self.sizing))
        sizing["limiter"]["protection"] = {"model": DIODE, "side_um": side}
        write_atomic(folder / "sizing.json", json.dumps(sizing, indent=2) + "\n")
        write_atomic(folder / "harvester.spice", block_netlist(sizing, str(folder / "sizing.json")))

        gds = folder / "harvester.gds"
        env = dict(os.environ, PUMPSIZER_SIZING=str(folder / "sizing.json"),
                   PUMPSIZER_GDS=str(gds))
        rcfile = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/magic/sky130A.magicrc"
        self._command(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile),
                       str(self.root / "layout/harvester.tcl")], layout, env,
                      folder / "magic.log")
        self._command(["signoff", "extract", "signoff/harvester.toml", "harvester",
                       "-D", f"gds={gds}", "-D", f"schematic={folder / 'harvester.spice'}",
                       "--out", str(folder / "extract"), "--to", str(folder / "extracted")],
                      self.root, os.environ, folder / "extract.log")
        extracted = folder / "extracted" / "harvester.spice"
        if DIODE not in extracted.read_text():
            raise ProtectionError(f"protect: {extracted} holds no {DIODE}")
        return extracted


class Stressor:
    """Overstress run 2 and the power-on run at one corner, for any side."""

    def __init__(self, spec, netlist, root, folder, corner, jobs, report=None):
        self.netlist = netlist
        self.root = Path(root)
        self.folder = Path(folder)
        self.jobs = max(1, jobs)
        self.report = report or (lambda line: None)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = self.folder / "header.spice"
        self.header.write_text(corners.model_header(spec.kit, corner, spec.evaluations.seed))
        self.results = {}
        self.figures = {}

    def _run(self, side, run):
        name = "run2" if run == 2 else str(run)
        cells = self.netlist(side)
        pair_list = overstress.pairs(overstress.devices(cells.read_text()))
        folder = self.folder / f"side_{side:g}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        stop = POWERON_S if run == overstress.POWERON else overstress.run_length(run)
        deck = overstress.deck(self.header.resolve(), cells.resolve(), self.root, pair_list, run,
                               stop)
        try:
            output = overstress.simulate(deck, folder, name, self.report)
            figure = stress(overstress.read_run(output, len(pair_list),
                                                stop), pair_list)
        except overstress.OverstressError as error:
            self.report(f"side {side:g} um, {name}: no figure ({error})")
            return Failed(str(error))
        self.report(f"side {side:g} um, {name}: pair {figure.pair_v:.4f} V, "
                    f"pin {figure.pin_v:.4f} V{', stopped' if figure.stopped else ''}")
        return figure

    def evaluate(self, sides, pair_most_v, pin_most_v):
        jobs = [(side, run) for side in sides for run in RUNS]
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            done = list(pool.map(lambda job: self._run(*job), jobs))
        for (side, run), figure in zip(jobs, done):
            self.figures.setdefault(side, {})[run] = figure
        for side in sides:
            self.results[side] = misses(self.figures[side], pair_most_v, pin_most_v)
        return {side: self.results[side] for side in sides}


def search(stressor, sides, pair_most_v, pin_most_v, per_batch):
    """Least side of the ladder that holds, found rung by rung in batches,
    then narrowed between the last rung that fails and the first that holds."""
    for start in range(0, len(sides), per_batch):
        stressor.evaluate(sides[start:start + per_batch], pair_most_v, pin_most_v)
        if least_holding(stressor.results) is not None:
            break
    held = least_holding(stressor.results)
    if held is None:
        return None
    while True:
        failing = [side for side, found in stressor.results.items() if found and side < held]
        if not failing:
            return held
        low = max(failing)
        middle = on_grid(math.sqrt(low * held))
        if held / low <= FINEST or middle in (low, held):
            return held
        stressor.evaluate([middle], pair_most_v, pin_most_v)
        held = least_holding(stressor.results)


# ----------------------------------------------------------------------------
# Cost in sensitivity
# ----------------------------------------------------------------------------

def sensitivity_dbm(spec, netlist, corner, folder, amplitude_v):
    """Pav behind the match sized for the block's own input, the tool's
    prediction of the sensitivity at one corner."""
    measured = admittance.measure(spec, netlist, corner, folder, amplitude_v)
    params = match.MatchParams.from_spec(spec)
    found = match.best(measured.z_ohm, params)
    return 10 * math.log10(measured.p_in_w / 1e-3) - found.sigma_m_db, measured


def cost(spec, text, corner, folder, amplitude_v):
    """Predicted sensitivity of an extracted block without and with its own
    pin junctions."""
    folder = Path(folder)
    paths = {"without": folder / "without" / "harvester.spice",
             "with": folder / "with" / "harvester.spice"}
    write_atomic(paths["without"], without_junctions(text))
    write_atomic(paths["with"], text)
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = dict(zip(paths, pool.map(
            lambda name: sensitivity_dbm(spec, paths[name], corner, folder / name, amplitude_v),
            paths)))
    return found["without"], found["with"]


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def size(spec, sizing, root, folder, jobs, report=None):
    """The protection record: the least side that holds the stress corner on
    its own extracted layout, with its cost in sensitivity at the cost
    corner."""
    protection = spec.limiter.protection
    if protection is None:
        raise ProtectionError(f"protect: {spec.path} has no limiter.protection, so the pin "
                              f"protection has nothing to be sized from")
    report = report or (lambda line: None)
    known = corners.read_corners(spec.limits)
    stress_corner = corners.pick(known, [protection.stress])[0]
    cost_corner = corners.pick(known, [protection.cost_corner])[0]
    # both cases are held to the tighter of their two rows
    pair_most_v = min(row_most(spec, "overstress"), row_most(spec, "poweron")) - protection.margin_v
    pin_most_v = spec.limiter.clamp.gate_drain_v
    folder = Path(folder)

    drawer = Drawer(sizing, root, folder / "layouts")
    stressor = Stressor(spec, drawer.netlist, root, folder / stress_corner.name, stress_corner,
                        jobs, report)
    sides = ladder(protection.side_um_min, protection.side_um_max)
    report(f"ladder {', '.join(f'{side:g}' for side in sides)} um at {stress_corner.name}")
    chosen = search(stressor, sides, pair_most_v, pin_most_v, max(1, jobs // len(RUNS)))
    if chosen is None:
        largest = max(stressor.results)
        raise ProtectionError(f"protect: no side up to {largest:g} um holds at "
                              f"{stress_corner.name}: {'; '.join(stressor.results[largest])}")

    netlist = drawer.netlist(chosen)
    amplitude = sizing.get("match", {}).get("extracted", {}).get("amplitude_v", 0.6)
    (without, bare), (with_diode, measured) = cost(spec, netlist.read_text(), cost_corner,
                                                   folder / cost_corner.name, amplitude)
    omega = 2 * math.pi * spec.carrier.frequency_hz
    added_f = (measured.y_s.imag - bare.y_s.imag) / omega
    cost_db = with_diode - without
    report(f"side {chosen:g} um: {without:.3f} dBm without, {with_diode:.3f} dBm with at "
           f"{cost_corner.name}")
    check_cost(cost_db, protection.cost_db, chosen, cost_corner.name)

    figures = stressor.figures
    return {
        "model": protection.model,
        "side_um": chosen,
        "area_um2": round(area_um2(chosen), 6),
        "perim_um": round(4 * chosen, 4),
        "netlist": "layout and rc extraction of each side tried",
        "stress_corner": stress_corner.name,
        "pair_most_v": round(pair_most_v, 4),
        "pin_most_v": round(pin_most_v, 4),
        "tried": {f"{side:g}": {
            "holds": not stressor.results[side],
            "misses": stressor.results[side],
            **{("run2" if run == 2 else run): run_record(figure)
               for run, figure in figures[side].items()}}
            for side in sorted(figures)},
        "cost_corner": cost_corner.name,
        "pav_without_dbm": round(without, 4),
        "pav_with_dbm": round(with_diode, 4),
        "cost_db": round(cost_db, 4),
        "cost_most_db": protection.cost_db,
        "impedance_without_ohm": [round(bare.z_ohm.real, 2), round(bare.z_ohm.imag, 2)],
        "impedance_with_ohm": [round(measured.z_ohm.real, 2), round(measured.z_ohm.imag, 2)],
        "added_capacitance_f": float(f"{added_f:.4g}"),
    }


def run_record(figure):
    if isinstance(figure, Failed):
        return {"failed": figure.message}
    return {"pair_v": round(figure.pair_v, 4), "pair": figure.pair,
            "pin_v": round(figure.pin_v, 4), "pin": figure.pin,
            "vl_v": round(figure.vl_v, 4), "stopped": figure.stopped,
            "attack_us": None if figure.attack_s is None else round(figure.attack_s * 1e6, 4)}


def plot(record, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sides = sorted(record["tried"], key=float)
    areas = [area_um2(float(side)) for side in sides]
    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    for run, label in (("run2", "carrier's return"), (overstress.POWERON, "power-on")):
        for key, style in (("pair_v", "o-"), ("pin_v", "s--")):
            points = [(area, record["tried"][side][run][key]) for area, side in zip(areas, sides)
                      if key in record["tried"][side][run]]
            axes.plot(*zip(*points), style, label=f"{label}, {key.split('_')[0]}")
    axes.axhline(record["pair_most_v"], color="black", linewidth=0.8, label="pair limit")
    axes.axhline(record["pin_most_v"], color="grey", linewidth=0.8, label="pin limit")
    axes.axvline(record["area_um2"], color="green", linestyle=":", label="chosen")
    axes.set_xscale("log")
    axes.set_xlabel("junction area (um2)")
    axes.set_ylabel(f"greatest voltage at {record['stress_corner']} (V)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    path = folder / "protection.png"
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return path


def text_of(record):
    """Lines of the tried sides, for the terminal."""
    lines = [f"{'side um':>8} {'area um2':>9} {'run 2 pair':>11} {'pin':>7} "
             f"{'power-on pair':>14} {'pin':>7}  holds"]
    def shown(run, key, width):
        return f"{run[key]:{width}.4f}" if key in run else f"{'failed':>{width}}"

    for side, row in sorted(record["tried"].items(), key=lambda item: float(item[0])):
        run2, poweron = row["run2"], row[overstress.POWERON]
        lines.append(f"{float(side):8g} {area_um2(float(side)):9.4g} {shown(run2, 'pair_v', 11)} "
                     f"{shown(run2, 'pin_v', 7)} {shown(poweron, 'pair_v', 14)} "
                     f"{shown(poweron, 'pin_v', 7)}  {'yes' if row['holds'] else 'no'}")
    return lines

