# ============================================================================
# cli.py                       Command line of pumpsizer
# ============================================================================

import argparse
import sys

from .netlist import SizingError, write_block


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pumpsizer",
                                     description="Sizes the RF harvesting input of a sensor tag.")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write the block's schematic netlist")
    netlist.add_argument("sizing", help="sizing.json of the design")
    netlist.add_argument("-o", "--output", default="build/netlists/harvester.spice")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "netlist":
            sizing = write_block(arguments.sizing, arguments.output)
            print(f"pumpsizer: wrote {arguments.output} "
                  f"({sizing['rectifier']['stages']} stages)")
    except SizingError as error:
        print(f"pumpsizer: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
