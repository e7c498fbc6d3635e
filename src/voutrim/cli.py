import argparse
import sys


def main(argv=None):
    parser = argparse.ArgumentParser(prog="voutrim")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="export cell netlists with xschem")
    netlist.add_argument("cells", nargs="+")

    layout = commands.add_parser("layout", help="write Magic Tcl and build .mag and GDS")
    layout.add_argument("cells", nargs="+")

    characterise = commands.add_parser("characterise", help="sweep nfet_01v8 and pfet_01v8 of the ota cell at every corner")
    from voutrim import characterise as characterisation
    characterisation.add_arguments(characterise)

    study = commands.add_parser("study", help="the drain-current spread and tanh studies")
    studies = study.add_subparsers(dest="study", required=True)
    from voutrim import spread, tanh
    spread.add_arguments(studies.add_parser("spread", help="ID spread of 24 nfet and 24 pfet against VGS"))
    tanh.add_arguments(studies.add_parser("tanh", help="large-signal transfer of the ota cell and its tanh fit"))
    from voutrim import startstudy
    startstudy.add_arguments(studies.add_parser(
        "refine-start", help="voutrim refine from the weak-inversion start against random starts"))

    size = commands.add_parser("size", help="hand sizing of the ota cell from a target table, written as a size table")
    from voutrim import size as sizing
    sizing.add_arguments(size)

    trim = commands.add_parser("trim", help="search the f0 and Q codes of every corner and setting into trim/codes.csv")
    from voutrim import trim as trimming
    trimming.add_arguments(trim)

    refine = commands.add_parser("refine", help="refine the ota cell's sizes with ngspice at every corner under Optuna")
    from voutrim import refine as refinement
    refinement.add_arguments(refine)

    fit_model = commands.add_parser("fit-model", help="fit the Verilog-A model's Cm and code gains to the extracted filter")
    from voutrim import vamodel
    vamodel.add_arguments(fit_model)

    datasheet = commands.add_parser("datasheet", help="doc/datasheet.rst and its Bode plot from a finished signoff run")
    from voutrim import datasheet as sheet
    sheet.add_arguments(datasheet)

    args = parser.parse_args(argv)
    if args.command == "size":
        return sizing.command(args)
    if args.command == "trim":
        return trimming.command(args)
    if args.command == "refine":
        return refinement.command(args)
    if args.command == "fit-model":
        return vamodel.command(args)
    if args.command == "datasheet":
        return sheet.command(args)
    if args.command == "characterise":
        return characterisation.command(args)
    if args.command == "study":
        return {"spread": spread, "tanh": tanh, "refine-start": startstudy}[args.study].command(args)
    if args.command == "netlist":
        from voutrim import netlist as module
    else:
        from voutrim import layout as module
    return module.main(args.cells)


if __name__ == "__main__":
    sys.exit(main())
