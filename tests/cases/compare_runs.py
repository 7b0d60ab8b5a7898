# ============================================================================
# compare_runs.py              Printed figures of two sign-off runs
# ============================================================================
# Run outside CI on two finished runs of signoff, for example the default
# solver against KLU:
#   python3 tests/cases/compare_runs.py A/build/signoff/harvester B/build/signoff/harvester

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# Largest difference allowed, by the unit that ends the name: absolute for
# dB, volts, per cent and time, relative for currents and powers. Counts and
# flags must be equal, and meas results in seconds carry no unit in their
# names. Any other name is undecided, which fails the comparison.
ABSOLUTE = {"dbm": 0.001, "db": 0.001, "v": 1e-4, "pct": 0.01, "us": 0.001, "ns": 1.0}
RELATIVE = {"ua": 1e-4, "na": 1e-4, "uw": 1e-4, "a": 1e-4, "w": 1e-4}
EXACT    = {"settled", "bracketed", "converged", "points", "drifting", "over_low_end",
            "measured", "code_at_return", "detector_enabled"}
SECONDS  = {"t_start": 1e-9, "t_attack": 1e-9}


class CompareError(RuntimeError):
    pass


def figures(folder):
    """Every printed figure of a run, keyed by bench, corner or sample and
    name, from the log of each deck or command."""
    folder = Path(folder)
    logs = sorted(folder.glob("spec/*/*/run.log")) + sorted(folder.glob("spec/*/*/command.log"))
    if not logs:
        raise CompareError(f"{folder} holds no run logs")
    found = {}
    for log in logs:
        bench, case = log.parent.parent.name, log.parent.name
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                found.setdefault((bench, case, match.group(1)), []).append(float(match.group(2)))
    return found


def tolerance(name):
    """Allowed difference and whether it is relative, or None where the
    name's unit is not known."""
    if name in EXACT:
        return 0.0, False
    if name in SECONDS:
        return SECONDS[name], False
    unit = name.rsplit("_", 1)[-1] if "_" in name else ""
    if unit in ABSOLUTE:
        return ABSOLUTE[unit], False
    if unit in RELATIVE:
        return RELATIVE[unit], True
    return None


def compare(first, second):
    """Largest difference of each figure name with its case, and the list of
    names that pass their tolerance or are missing on one side."""
    missing = sorted(set(first) ^ set(second))
    largest = {}
    for key in sorted(set(first) & set(second)):
        bench, case, name = key
        if len(first[key]) != len(second[key]) or tolerance(name) is None:
            missing.append(key)
            continue
        allowed, relative = tolerance(name)
        for a, b in zip(first[key], second[key]):
            difference = abs(a - b)
            if relative:
                difference /= max(abs(a), abs(b), 1e-30)
            entry = (bench, name)
            if entry not in largest or difference > largest[entry][0]:
                largest[entry] = (difference, case, allowed, relative)
    over = [entry for entry, (difference, _, allowed, _) in largest.items() if difference > allowed]
    return largest, missing, over


def main(arguments):
    if len(arguments) != 2:
        print("usage: compare_runs.py RUN_A RUN_B", file=sys.stderr)
        return 2
    try:
        largest, missing, over = compare(figures(arguments[0]), figures(arguments[1]))
    except CompareError as error:
        print(f"compare_runs: {error}", file=sys.stderr)
        return 1
    print("| Bench | Figure | Largest difference | Where | Allowed |")
    print("|---|---|---|---|---|")
    for (bench, name), (difference, case, allowed, relative) in sorted(largest.items()):
        shown = f"{difference * 100:.4g} %" if relative else f"{difference:.4g}"
        bound = f"{allowed * 100:g} %" if relative else f"{allowed:g}"
        print(f"| {bench} | {name} | {shown} | {case} | {bound} |")
    for key in missing:
        print(f"missing on one side, or of no known unit: {key}")
    for bench, name in over:
        print(f"over its tolerance: {bench} {name}")
    return 1 if missing or over else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
