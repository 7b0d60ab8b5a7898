#!/usr/bin/env python3
# ============================================================================
# ic_warnings.py               Initial conditions lost in bench run logs
# ============================================================================
# usage: ic_warnings.py FOLDER...

import re
import sys
from pathlib import Path

# ngspice prints this and drops the condition where an .ic or .nodeset names
# a net that the netlist no longer has, which a layout fault can cause.
LOST = re.compile(r"\b(IC|NODESET) on non-existent node\b", re.IGNORECASE)


class ScanError(Exception):
    pass


def scan(folder):
    """Run logs under a folder and the lines in them that lost an initial
    condition, as (log count, [(path, line)])."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ScanError(f"{folder}: no such folder")
    logs = sorted(path for path in folder.rglob("run*.log") if path.is_file())
    if not logs:
        raise ScanError(f"{folder}: no run log")

    found = []
    for path in logs:
        try:
            text = path.read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError) as error:
            raise ScanError(f"{path}: unreadable: {error}") from None
        found.extend((path, line.strip()) for line in text.splitlines() if LOST.search(line))
    return len(logs), found


def main(argv=None):
    folders = sys.argv[1:] if argv is None else argv
    if not folders:
        print("usage: ic_warnings.py FOLDER...", file=sys.stderr)
        return 2

    status = 0
    for folder in folders:
        try:
            count, found = scan(folder)
        except ScanError as error:
            print(f"ic_warnings: FAIL, {error}")
            status = max(status, 2)
            continue
        for path, line in found:
            print(f"{path}: {line}")
        verdict = "FAIL" if found else "ok"
        print(f"ic_warnings: {verdict}, {folder}: {len(found)} lost initial conditions "
              f"in {count} run logs")
        if found:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
