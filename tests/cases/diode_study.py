# ============================================================================
# diode_study.py               Pin diode decks from a signoff run
# ============================================================================
# Adds a pd2nw junction diode from each RF pin to vss, anode on the pin, to
# copies of the decks of a finished `signoff sim` folder, and reads the runs
# back, outside CI:
#   python3 tests/cases/diode_study.py decks build/base --areas 0,2,5,10 -o build/diode
#   python3 tests/cases/diode_study.py currents build/diode
#   python3 tests/cases/diode_study.py report build/diode
# The block itself is not changed. Every diode has a 0 V source of its own
# in series, which reads its current.

import argparse
import math
import re
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))
from pumpsizer import overstress  # noqa: E402

DIODE = "sky130_fd_pr__diode_pd2nw_05v5"
PINS  = ("rfp", "rfn")

# Decks taken from the signoff folder, as bench, corner and deck name
TRANSIENTS = [("poweron", "ss_m20", "poweron.sp"), ("poweron", "ff_85", "poweron.sp"),
              ("overstress", "ss_m20", "run2.sp"), ("overstress", "ff_85", "run2.sp")]
SEARCHES   = [("sensitivity", "ff_85", "run.sp"), ("pce", "ff_85", "run.sp")]

# Steps a period of the current runs, and their length and window in periods
CURRENT_STEPS   = 60
CURRENT_PERIODS = 1280
CURRENT_WINDOW  = 128


# ----------------------------------------------------------------------------
# Diodes
# ----------------------------------------------------------------------------

def perimeter(area):
    return 4 * math.sqrt(area)


def diode_lines(area):
    if area == 0:
        return []
    lines = ["", f"* pin diodes to vss, {area:g} um2 each, anode on the pin"]
    for pin in PINS:
        lines.append(f"Xdiode_{pin[-1]} {pin} diode_{pin[-1]} {DIODE} "
                     f"area={area:g} perim={perimeter(area):.4g}")
        lines.append(f"Vdiode_{pin[-1]} diode_{pin[-1]} 0 0")
    return lines + [""]


def add_diodes(text, area):
    lines = text.splitlines()
    places = [index for index, line in enumerate(lines) if line.startswith("Xdut ")]
    if len(places) != 1:
        raise ValueError("diode_study: the deck places the block other than once as Xdut")
    at = places[0] + 1
    return lines[:at] + diode_lines(area) + lines[at:]


def transient_deck(text, area):
    lines = add_diodes(text, area)
    at = next(index for index, line in enumerate(lines) if line.strip() == "rusage")
    probe = [".save v(rfp) v(rfn)"]
    control = next(index for index, line in enumerate(lines) if line.strip() == ".control")
    extra = []
    for pin in PINS:
        extra += [f"let {pin}_high = vecmax(v({pin}))",
                  f"let {pin}_low = vecmin(v({pin}))",
                  f'echo "@diode pin {pin} $&{pin}_high $&{pin}_low"']
    lines = lines[:control] + probe + lines[control:at] + extra + lines[at:]
    return "\n".join(lines) + "\n"


def search_deck(text, area):
    return "\n".join(add_diodes(text, area)) + "\n"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def folder_name(bench, corner, area):
    return Path(corner) / f"{bench}_a{area:g}"


def write_decks(base, areas, out):
    init = base / "spice" / ".spiceinit"
    if not init.is_file():
        raise ValueError(f"diode_study: no {init} in the signoff folder")
    jobs = {"transients": [], "searches": []}
    for kind, table in (("transients", TRANSIENTS), ("searches", SEARCHES)):
        for bench, corner, name in table:
            source = base / "spec" / bench / corner
            text = (source / name).read_text()
            for area in areas:
                folder = out / folder_name(bench, corner, area)
                folder.mkdir(parents=True, exist_ok=True)
                shutil.copy(init, folder / ".spiceinit")
                if kind == "searches":
                    # the search decks include cells.spice from their own folder
                    shutil.copy(source / "cells.spice", folder / "cells.spice")
                    (folder / name).write_text(search_deck(text, area))
                else:
                    (folder / name).write_text(transient_deck(text, area))
                jobs[kind].append(f"{folder} {name}")

    # longest runs first, so the slots stay busy to the end
    jobs["transients"].sort(key=lambda job: ("poweron" not in job, job))
    for kind, entries in jobs.items():
        (out / f"{kind}.txt").write_text("\n".join(entries) + "\n")
    (out / "areas.txt").write_text(" ".join(f"{area:g}" for area in areas) + "\n")


# ----------------------------------------------------------------------------
# Current runs
# ----------------------------------------------------------------------------

def search_result(log):
    text = log.read_text(errors="replace") if log.is_file() else ""
    values = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    start = re.findall(r"pins start at (\S+) V from point 2 on", text)
    return values, float(start[-1]) if start else 0.0


def current_deck(text, pav, cm_start):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.strip() == ".control")
    end = next(index for index, line in enumerate(lines) if line.strip() == ".endc")
    first = (CURRENT_PERIODS - CURRENT_WINDOW) * CURRENT_STEPS
    last = CURRENT_PERIODS * CURRENT_STEPS - 1
    control = [
        ".save i(Vvl) i(Vdiode_p) i(Vdiode_n) v(rfp) v(rfn)",
        "",
        ".control",
        f"alterparam pav_dbm = {pav:.6g}",
        f"alterparam cm_start = {cm_start:.6g}",
        "reset",
        f"let step = 1/({CURRENT_STEPS}*f_carrier)",
        f"let t_end = {CURRENT_PERIODS}/f_carrier",
        "tran $&step $&t_end 0 $&step",
        "linearize i(Vvl) i(Vdiode_p) i(Vdiode_n) v(rfp) v(rfn)",
        f"let diode_p = mean(i(Vdiode_p)[{first},{last}])",
        f"let diode_n = mean(i(Vdiode_n)[{first},{last}])",
        f"let load = mean(i(Vvl)[{first},{last}])",
        f"let common = mean(v(rfp)[{first},{last}] + v(rfn)[{first},{last}])/2",
        'echo "@diode current $&diode_p $&diode_n"',
        'echo "@diode load $&load"',
        'echo "@diode common $&common"',
        "rusage",
    ]
    return "\n".join(lines[:start] + control + lines[end:]) + "\n"


def write_currents(out):
    areas = [float(word) for word in (out / "areas.txt").read_text().split()]
    jobs = []
    for bench, corner, name in SEARCHES:
        for area in areas:
            if area == 0:
                continue
            folder = out / folder_name(bench, corner, area)
            values, cm_start = search_result(folder / "run.log")
            if "pav_dbm" not in values or values.get("converged") != "1":
                print(f"diode_study: {folder} gave no figure, so no current run",
                      file=sys.stderr)
                continue
            target = out / corner / f"{bench}_current_a{area:g}"
            target.mkdir(parents=True, exist_ok=True)
            shutil.copy(folder / ".spiceinit", target / ".spiceinit")
            shutil.copy(folder / "cells.spice", target / "cells.spice")
            text = (folder / name).read_text()
            (target / "current.sp").write_text(current_deck(text, float(values["pav_dbm"]),
                                                            cm_start))
            jobs.append(f"{target} current.sp")
    (out / "currents.txt").write_text("\n".join(jobs) + "\n")


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def elapsed(folder):
    wall = folder / "wall.txt"
    return wall.read_text().strip() if wall.is_file() else "-"


def transient_row(folder, name, run):
    log = folder / (Path(name).stem + ".log")
    if not log.is_file():
        return None, "not run"
    text = log.read_text(errors="replace")
    netlist = re.search(r"^\.include (\S+/cells\.spice)$", (folder / name).read_text(), re.M)
    found = overstress.devices(Path(netlist.group(1)).read_text())
    pair_list = overstress.pairs(found)
    try:
        result = overstress.read_run(text, len(pair_list), overstress.run_length(run))
        combined = overstress.combine([result], pair_list, found)
    except overstress.OverstressError as error:
        return None, str(error)

    # VL starts run 2 at 1.90 V, which can hide every MOS pair under it
    mos = {key: value for key, value in result.pair_v.items() if key != "vl"}
    worst = max(mos, key=mos.get)
    first, second = pair_list[int(worst)]
    pins = dict((words[0], (float(words[1]), float(words[2])))
                for words in (line.split()[2:] for line in text.splitlines()
                              if line.startswith("@diode pin ")))
    return {"vmax": combined.vmax_v, "pair": combined.worst_pair, "pins": pins,
            "mos": mos[worst], "mos_pair": f"{first} {second}",
            "attack": combined.attack_s, "stopped": combined.stopped}, None


def pin_text(pins, pin):
    if pin not in pins:
        return "-"
    high, low = pins[pin]
    return f"{high:+.3f}/{low:+.3f}"


def report(out):
    areas = [float(word) for word in (out / "areas.txt").read_text().split()]
    print("Transients (pins as greatest/least V against vss)")
    print(f"{'corner':8} {'run':8} {'area':>5} {'vmax':>8}  {'pair':40} {'rfp':>15} "
          f"{'rfn':>15} {'t_attack':>9} {'stop':>5} {'wall':>7}  {'mos':>8}  mos pair")
    for bench, corner, name in sorted(TRANSIENTS, key=lambda entry: (entry[1], entry[2])):
        run = overstress.POWERON if bench == "poweron" else 2
        for area in areas:
            folder = out / folder_name(bench, corner, area)
            row, error = transient_row(folder, name, run)
            label = Path(name).stem
            if row is None:
                print(f"{corner:8} {label:8} {area:5g} no figure ({error})  {elapsed(folder)}")
                continue
            attack = f"{row['attack'] * 1e6:.4g}us" if row["attack"] is not None else "-"
            print(f"{corner:8} {label:8} {area:5g} {row['vmax']:8.4f}  {row['pair']:40} "
                  f"{pin_text(row['pins'], 'rfp'):>15} {pin_text(row['pins'], 'rfn'):>15} "
                  f"{attack:>9} {'yes' if row['stopped'] else 'no':>5} {elapsed(folder):>7}  "
                  f"{row['mos']:8.4f}  {row['mos_pair']}")

    print()
    print("Searches at ff_85")
    for bench, corner, name in SEARCHES:
        for area in areas:
            folder = out / folder_name(bench, corner, area)
            values, cm_start = search_result(folder / "run.log")
            keys = ("pav_dbm", "il_ua", "pce_pct", "converged", "points", "drifting")
            shown = " ".join(f"{key}={values[key]}" for key in keys if key in values)
            print(f"{bench:12} {area:5g}  {shown or 'no figure'}  cm_start={cm_start:g}  "
                  f"wall {elapsed(folder)}")

    print()
    print("Diode currents over the last whole periods")
    for bench, corner, name in SEARCHES:
        for area in areas:
            folder = out / corner / f"{bench}_current_a{area:g}"
            log = folder / "current.log"
            if not log.is_file():
                continue
            text = log.read_text(errors="replace")
            marks = {words[1]: words[2:] for words in
                     (line.split() for line in text.splitlines() if line.startswith("@diode "))}
            if "current" not in marks:
                print(f"{bench:12} {area:5g}  no figure  wall {elapsed(folder)}")
                continue
            diode_p, diode_n = (float(value) for value in marks["current"])
            load = float(marks["load"][0])
            common = float(marks["common"][0])
            print(f"{bench:12} {area:5g}  rfp {diode_p * 1e9:9.2f} nA  rfn {diode_n * 1e9:9.2f} nA"
                  f"  IL {load * 1e6:7.4f} uA  pins cm {common:+.4f} V  wall {elapsed(folder)}")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Pin diode study on signoff decks")
    commands = parser.add_subparsers(dest="command", required=True)
    decks = commands.add_parser("decks", help="write the decks from a signoff sim folder")
    decks.add_argument("base", type=Path)
    decks.add_argument("--areas", default="0,2,5,10,20,40", help="diode areas in um2")
    decks.add_argument("-o", "--output", type=Path, required=True)
    currents = commands.add_parser("currents", help="write the current runs after the searches")
    currents.add_argument("output", type=Path)
    summary = commands.add_parser("report", help="print the figures of every run")
    summary.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        if args.command == "decks":
            areas = [float(word) for word in args.areas.split(",")]
            write_decks(args.base.resolve(), areas, args.output.resolve())
        elif args.command == "currents":
            write_currents(args.output.resolve())
        else:
            report(args.output.resolve())
    except (OSError, ValueError, StopIteration) as error:
        print(f"diode_study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
