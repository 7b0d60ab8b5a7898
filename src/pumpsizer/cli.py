# ============================================================================
# cli.py                       Command line of pumpsizer
# ============================================================================

import argparse
import sys
from pathlib import Path

from .batch import BatchError
from .corners import CornerError
from .netlist import SizingError, write_block
from .rectifier import FlowError
from .spec import SpecError, load_spec


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pumpsizer",
                                     description="Sizes the RF harvesting input of a sensor tag.")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write the block's schematic netlist")
    netlist.add_argument("sizing", help="sizing.json of the design")
    netlist.add_argument("-o", "--output", default="build/netlists/harvester.spice")

    size = commands.add_parser("size", help="size the rectifier from a spec file")
    size.add_argument("spec", help="spec.yaml of the design")
    size.add_argument("-o", "--output", help="sizing.json to write (default: beside the spec)")
    size.add_argument("--build", default="build/size", help="folder of the runs and plots")

    timing = commands.add_parser("time-batch",
                                 help="time a 20-point Von sweep as one batch and as one run a point")
    timing.add_argument("spec", help="spec.yaml of the design")
    timing.add_argument("--build", default="build/time_batch", help="folder of the runs")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "netlist":
            sizing = write_block(arguments.sizing, arguments.output)
            print(f"pumpsizer: wrote {arguments.output} "
                  f"({sizing['rectifier']['stages']} stages)")
        elif arguments.command == "size":
            return run_size(arguments)
        elif arguments.command == "time-batch":
            return run_timing(arguments)
    except (SizingError, SpecError, CornerError, BatchError, FlowError) as error:
        print(f"pumpsizer: error: {error}", file=sys.stderr)
        return 2
    return 0


def run_size(arguments):
    from . import sizing

    spec = load_spec(arguments.spec)
    output = Path(arguments.output) if arguments.output else Path(arguments.spec).with_name("sizing.json")
    result, flow = sizing.size(spec, arguments.spec, arguments.build)
    sizing.write(result, output)
    sizing.plot(flow, arguments.build)

    rectifier = result["rectifier"]
    record = result["flow"]
    nominal = flow.nominal.name
    print(f"pumpsizer: wrote {output} and the plots in {arguments.build}")
    print(f"  N = {rectifier['stages']}, Wn = {rectifier['nfet']['w_um']} um, "
          f"Wp = {rectifier['pfet']['w_um']} um, Cp = {record['pump_cap_f'] * 1e12:.3f} pF "
          f"(side {rectifier['pump_cap']['w_um']} um)")
    print(f"  width ratio {record['devices']['width_ratio']}, Vt,p {flow.vt_p[nominal]:.4f} V, "
          f"Von {flow.von_v[nominal]:.4f} V at {nominal}")
    print(f"  Sigma_R {record['refined']['sigma_r'] * 100:.2f} %, worst corner of the first pass "
          f"{record['first_pass']['worst_corner']}, Q {record['bode_fano']['q']} "
          f"against {record['bode_fano']['q_most']}, {record['seconds']} s")
    return 0


def run_timing(arguments):
    from . import batch, corners, rectifier

    spec = load_spec(arguments.spec)
    corner = corners.pick(corners.read_corners(spec.limits), [spec.corners[0]])[0]
    points = [{"vin": round(0.6 + 0.025 * index, 3), "wn": 2.0, "wp": 6.0, "side": 22.2}
              for index in range(20)]
    sweep = batch.Sweep("time_batch", rectifier.single_stage_deck(spec), rectifier.SINGLE_ANALYSIS,
                        rectifier.SINGLE_FIGURES, points, seed=spec.evaluations.seed)
    together, apart, batch_s, single_s = batch.time_against_single(sweep, spec.kit, corner,
                                                                   arguments.build)
    worst = max(abs(one["von"] - two["von"]) for one, two in zip(together, apart))
    print(f"pumpsizer: 20 Von points at {corner.name}: batch {batch_s:.1f} s, "
          f"one process a point {single_s:.1f} s, ratio {single_s / batch_s:.2f}; "
          f"Von agrees within {worst * 1e3:.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
