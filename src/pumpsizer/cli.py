# ============================================================================
# cli.py                       Command line of pumpsizer
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

from .batch import BatchError
from .corners import CornerError
from .netlist import SizingError, write_block
from .limiter import DetectorError
from .match import MatchError
from .protect import ProtectionError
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
    size.add_argument("--match", default="benches/match.sp",
                      help="include of the board match that the harness reads")
    size.add_argument("--limiter", default="benches/limiter_sizes.sp",
                      help="include of the limiter's bench sizes that limiter.sp reads")

    final = commands.add_parser("rematch",
                                help="size the match again on the extracted block")
    final.add_argument("spec", help="spec.yaml of the design")
    final.add_argument("--sizing", help="sizing.json (default: beside the spec)")
    final.add_argument("--netlist", default="build/extracted/harvester.spice")
    final.add_argument("--match", default="benches/match.sp")
    final.add_argument("--predicted", default="benches/predicted.sp",
                       help="include with the predicted sensitivity, where the bandwidth "
                            "search starts")
    final.add_argument("--build", default="build/rematch", help="folder of the run")

    detector = commands.add_parser("limiter",
                                   help="size the limiter's switch, clock and detector into "
                                        "sizing.json")
    detector.add_argument("spec", help="spec.yaml of the design")
    detector.add_argument("--sizing", help="sizing.json (default: beside the spec)")
    detector.add_argument("--include", default="benches/limiter_sizes.sp",
                          help="include of the limiter's bench sizes that limiter.sp reads")
    detector.add_argument("--build", default="build/limiter", help="folder of the runs")

    protect = commands.add_parser("protect",
                                  help="size the pin junctions against overstress into "
                                       "sizing.json")
    protect.add_argument("spec", help="spec.yaml of the design")
    protect.add_argument("--sizing", help="sizing.json (default: beside the spec)")
    protect.add_argument("--build", default="build/protect", help="folder of the runs and plot")
    protect.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1,
                         help="ngspice runs at once")

    check = commands.add_parser("check-match",
                                help="fail when the committed match is detuned from the "
                                     "extracted block")
    check.add_argument("spec", help="spec.yaml of the design")
    check.add_argument("--sizing", help="sizing.json (default: beside the spec)")
    check.add_argument("--netlist", default="build/extracted/harvester.spice")
    check.add_argument("--build", default="build/check_match", help="folder of the run")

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
        elif arguments.command == "rematch":
            return run_rematch(arguments)
        elif arguments.command == "limiter":
            return run_limiter(arguments)
        elif arguments.command == "protect":
            return run_protect(arguments)
        elif arguments.command == "check-match":
            return run_check(arguments)
        elif arguments.command == "time-batch":
            return run_timing(arguments)
    except (SizingError, SpecError, CornerError, BatchError, FlowError, MatchError,
            DetectorError, ProtectionError) as error:
        print(f"pumpsizer: error: {error}", file=sys.stderr)
        return 2
    return 0


def run_size(arguments):
    from . import match, sizing

    spec = load_spec(arguments.spec)
    output = Path(arguments.output) if arguments.output else Path(arguments.spec).with_name("sizing.json")
    result, flow = sizing.size(spec, arguments.spec, arguments.build)
    sizing.write(result, output)
    sizing.write_match(result, match.MatchParams.from_spec(spec), arguments.match)
    sizing.write_limiter(result, arguments.limiter)
    sizing.plot(flow, arguments.build, result["flow"]["codesign"])

    rectifier = result["rectifier"]
    record = result["flow"]
    nominal = flow.nominal.name
    print(f"pumpsizer: wrote {output}, {arguments.match}, {arguments.limiter} and the plots "
          f"in {arguments.build}")
    print(f"  N = {rectifier['stages']}, Wn = {rectifier['nfet']['w_um']} um, "
          f"Wp = {rectifier['pfet']['w_um']} um, Cp = {record['pump_cap_f'] * 1e12:.3f} pF "
          f"(side {rectifier['pump_cap']['w_um']} um)")
    print(f"  width ratio {record['devices']['width_ratio']}, Vt,p {flow.vt_p[nominal]:.4f} V, "
          f"Von {flow.von_v[nominal]:.4f} V at {nominal}")
    print(f"  Sigma_R {record['refined']['sigma_r'] * 100:.2f} %, worst corner of the first pass "
          f"{record['first_pass']['worst_corner']}, Q {record['bode_fano']['q']} "
          f"against {record['bode_fano']['q_most']}, {record['seconds']} s")
    lengths = record["lengths"]
    print(f"  Ln {rectifier['nfet']['l_um']} um, Lp {rectifier['pfet']['l_um']} um of "
          f"{lengths['tried']} pairs tried: Vt,p {lengths.get('vt_p_v')} V, Von "
          f"{lengths.get('von_v')} V, N {lengths.get('stages')} by the formula")
    if "leakage" in record:
        leakage = record["leakage"]
        verdict = "met" if leakage["met"] else "missed, the least within the margin"
        print(f"  leakage {leakage['final_na']} nA at {leakage['corner']} against "
              f"{leakage['limit_na']} nA ({verdict}); least reached {leakage['least_na']} nA, "
              f"{leakage['cost_db']} dB given up for it in the refinement")
    print(f"  {_match_line(result['match'])} after {len(record['codesign']['rounds'])} rounds; "
          f"worst Pav {max(corner['pav_dbm'] for corner in record['refined']['corners'].values()):.2f} dBm "
          f"at {record['codesign']['worst_corner']}")
    print(f"  {_detector_line(result['limiter']['detector'])}")
    return 0


def _detector_line(record):
    corners = record["corners"]
    high, low = record["highest_rising"], record["lowest_falling"]
    return (f"detector ratio {record['ratio']['chosen']} in {record['ratio']['least']} to "
            f"{record['ratio']['most']}: rising {corners[high]['rising_v']} V at {high}, "
            f"falling {corners[low]['falling_v']} V at {low}, in {record['window_v'][0]} to "
            f"{record['window_v'][1]} V; at most "
            f"{corners[record['heaviest']]['current_a'] * 1e9:.1f} nA at {record['heaviest']}")


def _switch_line(result):
    clamp, clock = result["limiter"]["clamp"], result["limiter"]["clock"]
    stress = clamp["gate_drain_v"][f"{clamp['w_um']:g}"][clamp["worst_stress_corner"]]
    return (f"switch unit {clamp['w_um']} um (clamp alone {clamp['clamp_w_um']} um, estimate "
            f"{clamp['estimate_um']} um), gates from the tap after stage {clamp['tap']}: "
            f"{clamp['worst_delivered_a'] * 1e9:.1f} nA at {clamp['worst_corner']}, gate to "
            f"drain {stress} V at {clamp['worst_stress_corner']}; release clock "
            f"{clock['frequency_hz'] / 1e6:.3f} MHz")


def run_limiter(arguments):
    from . import sizing

    spec = load_spec(arguments.spec)
    path = _sizing_path(arguments)
    result = sizing.size_limiter(spec, arguments.spec, path, arguments.build)
    sizing.write(result, path)
    sizing.write_limiter(result, arguments.include)
    print(f"pumpsizer: wrote {path} and {arguments.include}")
    print(f"  {_switch_line(result)}")
    print(f"  {_detector_line(result['limiter']['detector'])}")
    return 0


def _match_line(board):
    values = ", ".join(f"{key} {value:.4g}" for key, value in board["values"].items())
    return (f"match {board['topology']} ({values}): GA {board['ga_db']} dB, "
            f"T {board['t_db']} dB, Sigma_M {board['sigma_m_db']} dB")


def _sizing_path(arguments):
    return Path(arguments.sizing) if arguments.sizing else Path(arguments.spec).with_name("sizing.json")


def run_rematch(arguments):
    from . import match, sizing

    spec = load_spec(arguments.spec)
    path = _sizing_path(arguments)
    result, measured = sizing.rematch(spec, arguments.spec, path, arguments.netlist,
                                      arguments.build)
    sizing.write(result, path)
    sizing.write_match(result, match.MatchParams.from_spec(spec), arguments.match)
    sizing.write_prediction(result, arguments.predicted)
    board = result["match"]
    print(f"pumpsizer: wrote {path}, {arguments.match} and {arguments.predicted}")
    print(f"  predicted sensitivity at {measured.corner}: "
          f"{sizing.predicted_pav_dbm(result):.3f} dBm")
    print(f"  extracted block at {measured.corner}: {measured.amplitude_v:.4f} V, "
          f"IL {measured.il_a * 1e6:.3f} uA, Z {measured.z_ohm.real:.2f} "
          f"{measured.z_ohm.imag:+.2f}j ohm")
    print(f"  {_match_line(board)}; detuning {board['extracted']['detuning_before']} "
          f"before, {board['extracted']['detuning']} after")
    return 0


def run_protect(arguments):
    from . import limiter, protect, sizing

    spec = load_spec(arguments.spec)
    path = _sizing_path(arguments)
    result = sizing.read(path)
    root = limiter.spec_root(spec)
    record = protect.size(spec, result, root, arguments.build, arguments.jobs,
                          report=lambda line: print(f"  {line}", flush=True))
    result["limiter"]["protection"] = record
    result["about"] = sizing.about(arguments.spec)
    sizing.write(result, path)
    plotted = protect.plot(record, arguments.build)
    print(f"pumpsizer: wrote {path} and {plotted}")
    for line in protect.text_of(record):
        print(f"  {line}")
    print(f"  side {record['side_um']:g} um ({record['area_um2']:.4g} um2) on each pin; "
          f"sensitivity {record['pav_without_dbm']:.3f} dBm without and "
          f"{record['pav_with_dbm']:.3f} dBm with at {record['cost_corner']}, "
          f"cost {record['cost_db']:.3f} dB")
    return 0


def run_check(arguments):
    from . import match, sizing

    spec = load_spec(arguments.spec)
    try:
        value, measured = sizing.check_match(spec, _sizing_path(arguments), arguments.netlist,
                                             arguments.build)
    except (match.MatchError, DetectorError) as error:
        print(f"pumpsizer: check-match FAILED: {error}", file=sys.stderr)
        return 1
    print(f"pumpsizer: check-match passed: |dB| / G_tot = {value:.4f} (limit "
          f"{match.DETUNE_LIMIT}) for the extracted block at {measured.corner}, "
          f"{measured.amplitude_v:.4f} V, IL {measured.il_a * 1e6:.3f} uA")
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
