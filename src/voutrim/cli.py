import argparse
import sys


def main(argv=None):
    parser = argparse.ArgumentParser(prog="voutrim")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="export cell netlists with xschem")
    netlist.add_argument("cells", nargs="+")

    layout = commands.add_parser("layout", help="write Magic Tcl and build .mag and GDS")
    layout.add_argument("cells", nargs="+")

    args = parser.parse_args(argv)
    if args.command == "netlist":
        from voutrim import netlist as module
    else:
        from voutrim import layout as module
    return module.main(args.cells)


if __name__ == "__main__":
    sys.exit(main())
