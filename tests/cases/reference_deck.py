# ============================================================================
# reference_deck.py            Steady-state reference deck from a bench run
# ============================================================================
# Writes a deck that runs tests/cases/reference.ngs on the circuit of a
# sensitivity run of signoff, outside CI:
#   signoff sim signoff/harvester.toml sensitivity --corner tt_27 --samples 0 \
#       --out build/refsim
#   python3 tests/cases/reference_deck.py build/refsim/spec/sensitivity/tt_27/run.sp \
#       --pav -19.0 --cm 0.076 -o build/reference/tt_27_a.sp
#   cd build/reference && SPICE_USERINIT_DIR=. stdbuf -oL ngspice -b tt_27_a.sp > tt_27_a.log
# --sample N turns the corner's run into fixed mismatch sample N. The
# .spiceinit of the signoff run is copied beside the deck, because without
# its ngbehavior=hsa the mismatch draw of a sample differs from signoff's.
# stdbuf keeps the log current, since ngspice holds its output until it exits.

import argparse
import re
import shutil
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().with_name("reference.ngs")


def reference_deck(bench_text, pav_dbm, cm_start_v, sample=None, folder=Path("."), steps=320):
    lines = [_absolute(line, folder) for line in bench_text.splitlines()]
    try:
        start = next(i for i, line in enumerate(lines) if line.strip().lower() == ".control")
        end = next(i for i, line in enumerate(lines) if line.strip().lower() == ".endc")
    except StopIteration:
        raise ValueError("reference_deck: the bench has no .control section") from None
    if not any(line.startswith("Vvl ") for line in lines):
        raise ValueError("reference_deck: the bench holds VL by no source Vvl")
    body = lines[:start] + lines[end + 1:]
    body = [line for line in body if line.strip().lower() != ".end"]

    # the bench's own start of the pins gives way to the reference's
    body = [line for line in body if not re.match(r"\.ic\s+v\(rf[pn]\)", line, re.IGNORECASE)]
    if sample is not None:
        body = [re.sub(r"^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", line) for line in body]
        body = [re.sub(r"^\.option seed=\d+", f".option seed={sample}", line) for line in body]
        if ".param MC_MM_SWITCH=1" not in body:
            raise ValueError("reference_deck: no mismatch switch in the bench's header")
    body += [
        "",
        "* pins from the common mode that cancels the first shift",
        f".ic v(rfp)={cm_start_v:g} v(rfn)={cm_start_v:g}",
        ".save i(Vvl) v(rfp) v(rfn)",
        "",
        ".control",
        "set num_threads=1",
        f"let pav = {pav_dbm:g}",
        f"let steps_per_period = {steps}",
        f"source {SCRIPT}",
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def _absolute(line, folder):
    """An include relative to the bench's folder, made absolute."""
    words = line.split(maxsplit=1)
    if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("/"):
        return f".include {(folder / words[1]).resolve()}"
    return line


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a steady-state reference deck")
    parser.add_argument("bench", type=Path, help="run.sp of a sensitivity run of signoff")
    parser.add_argument("--pav", type=float, required=True, help="available power, dBm")
    parser.add_argument("--cm", type=float, required=True, help="initial pin common mode, V")
    parser.add_argument("--sample", type=int, help="fixed mismatch sample")
    parser.add_argument("--steps", type=int, default=320, help="time steps a carrier period")
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        text = reference_deck(args.bench.read_text(), args.pav, args.cm, args.sample,
                              args.bench.parent, args.steps)
    except (OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    init = args.bench.resolve().parents[3] / "spice" / ".spiceinit"
    if not init.is_file():
        print(f"reference_deck: no {init} beside the signoff run", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    shutil.copy(init, args.output.parent / ".spiceinit")
    return 0


if __name__ == "__main__":
    sys.exit(main())
