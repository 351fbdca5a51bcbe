import argparse
import importlib
import sys
from pathlib import Path

from simbiasarray.predict import job_count
from simbiasarray.spec import SpecError

NEGATIVE_VALUE_OPTIONS = ("--temps",)


class NotBuiltError(Exception):
    pass


# COMMANDS

def run_size(args: argparse.Namespace) -> int:
    if args.design == "sh":
        raise NotBuiltError("simbiasarray size sh: not built yet (the track-and-hold sizing is planned for this "
                            "first release, after check, mc, trim and views)")

    from simbiasarray.netlist import bench_parameters, write_schematics
    from simbiasarray.sizing import size_reference

    folder = args.out / args.design
    sizing = size_reference(args.spec, folder, design=args.design, tables=args.tables or args.out / "tables",
                            workers=args.workers)
    netlists = write_schematics(sizing, folder / "netlist")
    if sizing["mode"] == "gmid":
        bench_parameters(sizing, folder / "bench_parameters.spice")
    if sizing["mode"] == "square":
        core = sizing["core"]
        print(
            f"{args.design}: Vov1 {core['vov1_v']} V, Vov2 {core['vov2_v']} V, "
            f"R {core['r_ohm']} Ohm, R_P segment {sizing['strings']['rp']['pieces'][0]['l']} um"
        )
    else:
        print(production_summary(sizing))
    print(f"wrote {folder / 'sizing.json'} and {len(netlists)} netlists in {folder / 'netlist'}")
    return 0


def production_summary(sizing: dict) -> str:
    core, ctat, weights, trim = sizing["core"], sizing["ctat"], sizing["weights"], sizing["trim"]
    lines = [*sizing.get("report", [])]
    lines.append(
        f"core {core['current_ua']} uA per leg on R_P {core['r_p_ohm'] / 1e3:.2f} k, CTAT {ctat['current_ua']} uA "
        f"on R_C {ctat['r_c_ohm'] / 1e3:.1f} k, PTAT share {weights['ptat_share']}, "
        f"output units {sizing['counts']['out_ptat']} PTAT and {sizing['counts']['out_ctat']} CTAT "
        f"over {sizing['counts']['mp2']}"
    )
    lines.append(f"trim unit {trim['unit']} of R_C, centre {trim['centre']}, margin {trim['margin_pct']} %, "
                 f"code-0 current ss_rlow over ff_rhigh {trim['spread_ss_rlow_over_ff_rhigh']}")
    pnp = sizing["pnp"]
    for reading, title in (("combined", "combined models"), ("device", "per-device corner files")):
        entry = pnp[reading]
        lines.append(f"pnp Vbe at {pnp['current_ua']} uA and 27 C, {title}: spread {entry['spread_mv']} mV over "
                     f"{len(entry['vbe_mv'])} corners; code-0 IREF {entry['code_0_highest']} over "
                     f"{entry['code_0_lowest']} {entry['code_0_ratio']}")
    lines.append("corner     code  IREF uA  I(0) uA  I(15) uA  bracket %  step %  noise %")
    for name, entry in sizing["corners"].items():
        figures = entry["trim"]
        lines.append(f"{name:9s} {entry['code']:5d} {entry['iref_ua']:8.3f} {figures['iref_ua'][0]:8.3f} "
                     f"{figures['iref_ua'][15]:9.3f} {figures['bracket_pct']:10.2f} {figures['max_step_pct']:7.2f} "
                     f"{entry['noise_pct']:8.4f}")
    lines.append("span over -40, 27 and 125 C at tt, %: code, simulator, combined card, device card")
    for code, readings in sizing["spans"].items():
        lines.append(f"  {code:>4s} " + " ".join(f"{readings[r]['span_pct']:7.2f}" for r in ("simulator", "combined", "device")))
    lines.append("supply legs, uA: corner/reading/temp, PTAT, CTAT, bias, outputs, total")
    for key, legs in sizing["legs"].items():
        lines.append(f"  {key:24s} {legs['ptat_ua']:6.2f} {legs['ctat_ua']:6.2f} {legs['bias_ua']:6.2f} "
                     f"{legs['outputs_ua']:6.2f} {legs['total_ua']:6.2f}")
    matching = sizing["matching"]
    lines.append(f"mismatch sigma: IREF {matching['iref_sigma_pct']} %, output ratio {matching['ratio_sigma_pct']} %, "
                 f"ref_core IREF {sizing['predictions']['core_sigma_pct']} %")
    return "\n".join(lines)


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


def run_predict(args: argparse.Namespace) -> int:
    from simbiasarray.predict import run

    return run(args.build, jobs=args.jobs, reuse=args.reuse)


AFTER_LAYOUT = "planned once the whole block is laid out and holds every row after RC extraction"


def not_built_reason(args: argparse.Namespace) -> str:
    if args.command == "check":
        return (f"{AFTER_LAYOUT}; the same grid runs on the schematic today with signoff sim signoff/ref.toml "
                f"BENCH --schematic --corner {args.corners} --at temp={args.temps} --out DIR")
    if args.command == "mc":
        return (f"{AFTER_LAYOUT}; today signoff sim signoff/ref.toml match --schematic --samples {args.runs} "
                f"--seed {args.seed} --out DIR gives the output ratio sigmas, and simbiasarray predict ref "
                "holds 30 samples against the Pelgrom estimate")
    if args.command == "trim":
        return (f"{AFTER_LAYOUT}; today signoff sim signoff/ref.toml trim --schematic --out DIR prints the code "
                "nearest the target at each corner, and simbiasarray predict ref sets it beside the code that "
                "size predicted")
    return "LEF, Verilog-A and the datasheet follow sign-off"


def run_not_built(args: argparse.Namespace) -> int:
    raise NotBuiltError(f"simbiasarray {args.command}: not built yet ({not_built_reason(args)})")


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
    size.add_argument("--tables", type=Path, help="gm/ID and resistor tables, built when missing (default OUT/tables)")
    size.add_argument("--out", type=Path, default=Path("build"), help="build folder (default build)")
    size.add_argument("--workers", type=job_count, help="ngspice processes at once for the tables and the trim curves "
                      "(default every core)")
    size.set_defaults(handler=run_size)

    tile = commands.add_parser("tile", help="place the leaf cells into arrays and write the layout")
    tile.add_argument("design", choices=("ref",))
    tile.add_argument("--pattern", default="abba")
    tile.add_argument("--dummies", type=int, default=2, help="dummies at each end of an array")
    tile.add_argument("--out", type=Path, default=Path("build"), help="build folder (default build)")
    tile.set_defaults(handler=run_tile)

    predict = commands.add_parser("predict", help="compare the sizing's predictions with signoff sim")
    predict.add_argument("design", choices=("ref",))
    predict.add_argument("--build", type=Path, default=Path("build"), help="build folder (default build)")
    predict.add_argument("--jobs", type=job_count, default=2, help="signoff sim processes at once (default 2)")
    predict.add_argument("--reuse", action="store_true", help="judge the runs already in BUILD/predict")
    predict.set_defaults(handler=run_predict)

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
