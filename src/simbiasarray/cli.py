import argparse
import importlib
import sys
from pathlib import Path

from simbiasarray.spec import SpecError

NEGATIVE_VALUE_OPTIONS = ("--temps",)


class NotBuiltError(Exception):
    pass


# COMMANDS

def run_size(args: argparse.Namespace) -> int:
    if args.design == "sh":
        raise NotBuiltError("simbiasarray size sh: not built yet (the track-and-hold sizing comes in a later release)")
    if args.mode == "gmid":
        raise NotBuiltError("simbiasarray size --mode gmid: not built yet (gm/ID tables come with the production mode)")

    from simbiasarray.netlist import write_schematics
    from simbiasarray.sizing import size_reference

    folder = args.out / args.design
    sizing = size_reference(args.spec, folder, design=args.design)
    netlists = write_schematics(sizing, folder / "netlist")
    core = sizing["core"]
    print(
        f"{args.design}: Vov1 {core['vov1_v']} V, Vov2 {core['vov2_v']} V, "
        f"R {core['r_ohm']} Ohm, R_P segment {sizing['strings']['rp']['pieces'][0]['l']} um"
    )
    print(f"wrote {folder / 'sizing.json'} and {len(netlists)} netlists in {folder / 'netlist'}")
    return 0


def run_tile(args: argparse.Namespace) -> int:
    try:
        tile = importlib.import_module("simbiasarray.tile")
    except ModuleNotFoundError as exc:
        if exc.name != "simbiasarray.tile":
            raise
        raise NotBuiltError(
            "simbiasarray tile: the tiler module simbiasarray.tile is missing from this installation"
        ) from None
    result = tile.main(args)
    return 0 if result is None else int(result)


NOT_BUILT = {
    "check": "the PVT grid needs the full schematic and its benches",
    "mc": "Monte Carlo needs the full schematic and its benches",
    "trim": "the trim strings come with the full schematic",
    "views": "LEF, Verilog-A and the datasheet follow sign-off",
}


def run_not_built(args: argparse.Namespace) -> int:
    raise NotBuiltError(f"simbiasarray {args.command}: not built yet ({NOT_BUILT[args.command]})")


# PARSER

def build_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="simbiasarray",
        description="Size, tile and check the SKY130 thick-oxide bias generator.",
    )
    commands = parser.add_subparsers(dest="command", required=True, metavar="command")

    size = commands.add_parser("size", help="size a design from its spec and write its schematic netlists")
    size.add_argument("design", choices=("ref", "sh"))
    size.add_argument("spec", type=Path, help="spec TOML file")
    size.add_argument("--mode", choices=("square", "gmid"), default="square")
    size.add_argument("--out", type=Path, default=Path("build"), help="build folder (default build)")
    size.set_defaults(handler=run_size)

    tile = commands.add_parser("tile", help="place the leaf cells into arrays and write the layout")
    tile.add_argument("design", choices=("ref",))
    tile.add_argument("--pattern", default="abba")
    tile.add_argument("--dummies", type=int, default=2, help="dummies at each end of an array")
    tile.add_argument("--out", type=Path, default=Path("build"), help="build folder (default build)")
    tile.set_defaults(handler=run_tile)

    check = commands.add_parser("check", help="run the corner and temperature grid")
    check.add_argument("design", choices=("ref",))
    check.add_argument("--corners", default="tt,ss,ff,sf,fs")
    check.add_argument("--temps", default="-40,27,125")
    check.set_defaults(handler=run_not_built)

    mc = commands.add_parser("mc", help="run Monte Carlo and compare with the Pelgrom estimate")
    mc.add_argument("design", choices=("ref",))
    mc.add_argument("--runs", type=int, default=40)
    mc.add_argument("--seed", type=int, default=11)
    mc.set_defaults(handler=run_not_built)

    trim = commands.add_parser("trim", help="choose the trim code at each corner")
    trim.add_argument("design", choices=("ref",))
    trim.add_argument("--bits", type=int, default=4)
    trim.set_defaults(handler=run_not_built)

    views = commands.add_parser("views", help="write the LEF, Verilog-A model and datasheet")
    views.add_argument("design", choices=("ref",))
    views.set_defaults(handler=run_not_built)

    return parser


def join_negative_values(argv: list[str]) -> list[str]:
    # argparse reads a value such as -40,27,125 as an option, so we join it
    # to its flag before parsing.
    joined = []
    index = 0
    while index < len(argv):
        token = argv[index]
        if token in NEGATIVE_VALUE_OPTIONS and index + 1 < len(argv) and argv[index + 1].startswith("-"):
            joined.append(f"{token}={argv[index + 1]}")
            index += 2
        else:
            joined.append(token)
            index += 1
    return joined


# ENTRY POINT

def main(argv: list[str] | None = None) -> int:
    arguments = sys.argv[1:] if argv is None else list(argv)
    args = build_parser().parse_args(join_negative_values(arguments))
    try:
        return args.handler(args)
    except NotBuiltError as exc:
        print(exc, file=sys.stderr)
        return 2
    except SpecError as exc:
        print(f"simbiasarray: error: {exc}", file=sys.stderr)
        return 2
    except OSError as exc:
        where = f"{exc.filename}: " if exc.filename else ""
        print(f"simbiasarray: error: {where}{exc.strerror or exc}", file=sys.stderr)
        return 2
