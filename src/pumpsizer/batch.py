# ============================================================================
# batch.py                     Batch ngspice runs, one per corner
# ============================================================================

import math
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from .corners import model_header

MARK = "@pumpsizer"

# spicelib asks for the LTspice and KiCad modes, under which the kit's
# models fail to parse. The machine's own default (HSPICE) is what signoff runs.
NGspiceSimulator.set_compatibility_mode(None)


class BatchError(RuntimeError):
    pass


@dataclass
class Sweep:
    """One deck body swept over parameter points at every corner.

    circuit holds the netlist with a .param line for every swept name,
    analysis the control lines of one point, figures the names of the
    vectors that those lines leave (one number each). With allow_failed,
    a point that leaves no figure is returned as a PointFailed in place of
    its figures, and the other points are read as usual."""
    title:    str
    circuit:  str
    analysis: str
    figures:  list
    points:   list
    seed:     int = 1
    timeout_s: float = 3600.0
    allow_failed: bool = False


@dataclass
class PointFailed:
    """A point that left no figure, with the corner and parameters named."""
    message: str


# ----------------------------------------------------------------------------
# Deck of one corner
# ----------------------------------------------------------------------------

def _value(number):
    return format(float(number), ".9g")


def deck(sweep, kit, corner):
    lines = [f"* {sweep.title}, corner {corner.name} (written by pumpsizer)",
             model_header(kit, corner, sweep.seed), sweep.circuit.rstrip(), "",
             ".control", "set num_threads=1"]
    for index, point in enumerate(sweep.points):
        for name, value in point.items():
            lines.append(f"alterparam {name}={_value(value)}")
        lines.append("reset")
        lines.append(sweep.analysis.rstrip())
        lines.append(f"echo {MARK} point {index}")
        for name in sweep.figures:
            lines.append(f"echo {MARK} {index} {name} $&{name}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Reading a log
# ----------------------------------------------------------------------------

def _describe(point):
    return ", ".join(f"{name}={_value(value)}" for name, value in point.items()) or "no parameters"


def read_log(text, sweep, corner_name):
    """Figures of every point, or a BatchError that names the first point
    with a missing, garbled or infinite figure."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 3 or words[0] != MARK or words[1] == "point":
            continue
        index = int(words[1]) if words[1].isdigit() else -1
        found.setdefault(index, {})[words[2]] = words[3] if len(words) > 3 else ""

    results = []
    for index, point in enumerate(sweep.points):
        try:
            results.append(_point_figures(found.get(index), sweep, corner_name, index, point, text))
        except BatchError as error:
            if not sweep.allow_failed:
                raise
            results.append(PointFailed(str(error)))
    return results


def _point_figures(figures, sweep, corner_name, index, point, text):
    if figures is None:
        raise BatchError(f"batch: corner {corner_name}, point {index} ({_describe(point)}) "
                         f"printed nothing{_last_error(text)}")
    values = {}
    for name in sweep.figures:
        text_value = figures.get(name, "")
        try:
            number = float(text_value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise BatchError(f"batch: corner {corner_name}, point {index} ({_describe(point)}): "
                             f"figure {name} is {text_value or 'missing'!r}"
                             f"{_last_error(text)}")
        values[name] = number
    return values


def _last_error(text):
    errors = [line.strip() for line in text.splitlines()
              if re.search(r"error|abort|too small|singular", line, re.I) and MARK not in line]
    return f" (ngspice: {errors[-1]})" if errors else ""


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def run_corner(sweep, kit, corner, folder):
    folder = Path(folder) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "batch.sp"
    path.write_text(deck(sweep, kit, corner))
    try:
        code = NGspiceSimulator.run(path.resolve(), timeout=sweep.timeout_s, cwd=folder,
                                    stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    except subprocess.TimeoutExpired:
        raise BatchError(f"batch: corner {corner.name} ran past {sweep.timeout_s:g} s "
                         f"({len(sweep.points)} points, {folder})") from None
    log = path.with_suffix(".log")
    if not log.is_file():
        raise BatchError(f"batch: corner {corner.name} wrote no log (exit {code}, {folder})")
    return read_log(log.read_text(errors="replace"), sweep, corner.name)


def points_done(log):
    try:
        text = Path(log).read_text(errors="replace")
    except FileNotFoundError:
        return 0
    return text.count(f"{MARK} point ")


def run(sweep, kit, corners, folder, workers=None, on_points=None):
    """Every corner side by side, one ngspice process and one thread each.
    on_points, where given, hears how many more points have finished."""
    workers = workers or len(corners)
    logs = [Path(folder) / corner.name / "batch.log" for corner in corners]
    total = len(sweep.points) * len(corners)
    told = 0
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {corner.name: pool.submit(run_corner, sweep, kit, corner, folder)
                   for corner in corners}
        while on_points and not all(future.done() for future in futures.values()):
            time.sleep(0.5)
            done = min(sum(points_done(log) for log in logs), total)
            if done > told:
                on_points(done - told)
                told = done
        results = {name: future.result() for name, future in futures.items()}
    if on_points and told < total:
        on_points(total - told)
    return results


def time_against_single(sweep, kit, corner, folder):
    """Wall time of the sweep as one batch deck and as one process a point."""
    start = time.monotonic()
    batch = run_corner(sweep, kit, corner, Path(folder) / "batch")
    batch_s = time.monotonic() - start

    single = []
    start = time.monotonic()
    for index, point in enumerate(sweep.points):
        one = Sweep(sweep.title, sweep.circuit, sweep.analysis, sweep.figures, [point],
                    sweep.seed, sweep.timeout_s)
        single += run_corner(one, kit, corner, Path(folder) / f"single_{index:02d}")
    single_s = time.monotonic() - start
    return batch, single, batch_s, single_s
