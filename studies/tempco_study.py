#!/usr/bin/env python3
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from simbiasarray.predict import PredictInputError, values_by_point

REPOSITORY = Path(__file__).resolve().parents[1]
OUT = Path("build/study")
TABLES = Path("build/tables")
CONFIG = Path("signoff/ref.toml")
REPORT = OUT / "tempco_study.md"
CORNERS = ("tt", "ss", "ff", "sf", "fs", "ff_rhigh", "ss_rlow")
JOBS = 2  # sizings at once, and ngspice processes of each signoff sim
SIZE_WORKERS = 1  # ngspice processes of each sizing, so that two sizings run two at most
HEAD_UM = 2.0  # both heads of a resistor piece
SPACING_UM = 1.25  # between neighbouring pieces
READINGS = ("simulator", "combined", "device")


@dataclass(frozen=True)
class Design:
    name: str
    spec: str
    about: str


DESIGNS = (
    Design("production", "specs/ibias_5u.toml", "3:1 strings (production spec)"),
    Design("ratio_1p5", "studies/specs/ratio_1p5.toml", "1.5:1 strings"),
    Design("ratio_4", "studies/specs/ratio_4.toml", "4:1 strings, trim units from 0.0315"),
    Design("xhigh_alone", "studies/specs/xhigh_alone.toml", "res_xhigh_po alone, 0.3 uA core"),
)


@dataclass(frozen=True)
class Run:
    name: str
    benches: tuple
    corners: tuple
    at: tuple = ()  # (name, values) pairs given to --at


# Every run but span names its conditions, because --at wins over the rows' own.
RUNS = (
    Run("span", ("tempco", "tempco_card"), ("tt",)),
    Run("noise", ("headroom",), ("tt",), (("vdd", (3.3,)), ("temp", (27,)))),
    Run("trim", ("trim",), CORNERS, (("vdd", (3.3,)), ("temp", (27,)))),
    Run("headroom", ("headroom",), CORNERS, (("vdd", (2.7,)), ("temp", (-40, 125)))),
    Run("supply", ("dc", "dc_card"), ("ff_rhigh",), (("vdd", (3.3,)), ("temp", (125,)))),
)
CARD_BENCHES = ("tempco_card", "dc_card")

# bench, the row of the span at the tt code, the printed spans at codes 0 and 15, and the printed tt code
SPAN_FIGURES = {
    "simulator": ("tempco", "tempco", ("span_code0_pct", "span_code15_pct"), "code"),
    "combined": ("tempco_card", "tempco_card", ("span_code0_pct", "span_code15_pct"), "code"),
    "device": ("tempco_card", "tempco_device", ("span_code0_device_pct", "span_code15_device_pct"), "code_device"),
}
STUDY_ROWS = ("tempco", "tempco_card", "tempco_device", "supply", "supply_card", "saturation", "trim_step",
              "trim_range")

PRINTED_LINE = re.compile(r"(?P<name>\w+) = (?P<value>\S+)")
MARGIN_LINE = re.compile(r"margin_(?P<device>\w+)_v = (?P<value>\S+)")


class StudyError(Exception):
    pass


# PRINTED FIGURES
def number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise StudyError(f"{where} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise StudyError(f"{where} = {text!r} is not a finite number")
    return value


def log_lines(path: Path) -> list:
    if not path.is_file():
        points = path.parent.parent
        found = ", ".join(sorted(child.name for child in points.iterdir())) if points.is_dir() else "none"
        raise StudyError(f"{path}: run log not found; the runs of {points.name} are {found}")
    return [line.strip() for line in path.read_text(errors="replace").splitlines()]


def read_printed(path: Path, names: tuple) -> dict:
    found = {}
    for line in log_lines(path):
        match = PRINTED_LINE.fullmatch(line)
        if match and match["name"] in names:
            found.setdefault(match["name"], []).append(match["value"])
    figures = {}
    for name in names:
        values = found.get(name, [])
        if len(values) != 1:
            raise StudyError(f"{path}: {name} is printed {len(values)} times, where exactly once is expected")
        figures[name] = number(values[0], f"{path}: {name}")
    return figures


def read_margins(path: Path) -> dict:
    margins = {}
    for line in log_lines(path):
        match = MARGIN_LINE.fullmatch(line)
        if match:
            if match["device"] in margins:
                raise StudyError(f"{path}: margin_{match['device']}_v is printed twice")
            margins[match["device"]] = number(match["value"], f"{path}: margin_{match['device']}_v")
    if not margins:
        raise StudyError(f"{path}: no margin_DEVICE_v line; the headroom bench prints one for each key device")
    return margins


def at_temperature(path: Path, expected: float) -> None:
    printed = read_printed(path, ("temp_c",))["temp_c"]
    if abs(printed - expected) > 0.01:
        raise StudyError(f"{path}: the run printed temp_c = {printed:g}, where {expected:g} C was asked for")


# WORST OF
def greatest(values: dict) -> tuple:
    return max(values.items(), key=lambda item: item[1])


def least(values: dict) -> tuple:
    return min(values.items(), key=lambda item: item[1])


def least_margin(path: Path, kept: float) -> tuple:
    """The least saturation margin of one run, which signoff kept as the saturation row, and its device."""
    device, value = least(read_margins(path))
    if abs(value - kept) > 1e-6:
        raise StudyError(f"{path}: signoff kept saturation = {kept:g} V for this run, but the least printed margin is "
                         f"{value:g} V ({device})")
    return value, device


# SIGNOFF SIM
def point_name(corner: str, at: dict) -> str:
    # signoff names a run's folder after its corner and the changed values, in the order of their names
    return corner + "".join(f"_{name}_{float(value)}" for name, value in sorted(at.items()))


def run_points(run: Run) -> list:
    names = [name for name, _ in run.at]
    return [(corner, dict(zip(names, values)))
            for corner in run.corners for values in itertools.product(*(values for _, values in run.at))]


def run_log(out: Path, bench: str, corner: str, at: dict) -> Path:
    # signoff keeps the output of a command bench in command.log
    name = "command.log" if bench in CARD_BENCHES else "run.log"
    return out / "spec" / bench / point_name(corner, at) / name


def sim_command(run: Run, build: Path, out: Path) -> list:
    command = ["signoff", "sim", str(CONFIG), *run.benches, "--schematic", "-D", f"build={build}",
               "--corner", ",".join(run.corners), "-j", str(JOBS), "--out", str(out)]
    for name, values in run.at:
        command += ["--at", f"{name}={','.join(str(value) for value in values)}"]
    return command


def simulate(run: Run, build: Path, out: Path, rows: list) -> tuple:
    command = sim_command(run, build, out)
    log = REPOSITORY / out.parent / f"{run.name}.log"
    # A values file left by an earlier run would stand in for the runs of this one
    shutil.rmtree(REPOSITORY / out, ignore_errors=True)
    # the card benches import simbiasarray, so they must find this worktree's package
    environment = os.environ | {"PYTHONPATH": str(REPOSITORY / "src"), "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True, env=environment,
                              stdin=subprocess.DEVNULL, check=False)
    except FileNotFoundError:
        raise StudyError("signoff is not on PATH; the study runs the machine's signoff sim") from None
    log.write_text(done.stdout + done.stderr)
    kept, missed = outcome(run, rows, done.returncode, command, log, REPOSITORY / out / "spec" / "values.csv")
    return command, kept, missed


# SIGNOFF'S VALUES
@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    low: float | None
    high: float | None
    stretch: bool = False
    samples: bool = False
    at: tuple = ()  # the row's own (name, values) pairs

    def outside(self, value: float) -> bool:
        return self.low is not None and value < self.low or self.high is not None and value > self.high

    def limits(self) -> str:
        bounds = (("at least", self.low), ("at most", self.high))
        return " and ".join(f"{words} {bound:g}" for words, bound in bounds if bound is not None)


def read_config(path: Path, within: tuple = ()) -> dict:
    """The [[bench]] and [[spec]] tables of a signoff configuration and of the files that it includes."""
    try:
        with open(REPOSITORY / path, "rb") as stream:
            config = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: cannot read the signoff configuration ({error})") from None
    tables = {"bench": list(config.get("bench", [])), "spec": list(config.get("spec", []))}
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        if "$" in name or name in within:
            raise StudyError(f"{path}: include = {name!r}; the study reads a plain path that includes no file twice")
        more = read_config(Path(name), (*within, str(path)))
        tables = {key: tables[key] + more[key] for key in tables}
    return tables


def spec_rows(tables: dict, path: Path) -> list:
    rows = []
    for entry in tables["spec"]:
        name, figure = entry.get("name", ""), str(entry.get("figure", ""))
        bench, dot, _ = figure.partition(".")
        if not name or not dot:
            raise StudyError(f"{path}: the [[spec]] row {name!r} has figure {figure!r}, where BENCH.NAME is expected")
        limits = [entry.get(key) for key in ("min", "max")]
        if limits == [None, None] or any(limit is not None and not isinstance(limit, (int, float)) for limit in limits):
            raise StudyError(f"{path}: the [[spec]] row {name} needs a number as min, max or both")
        at = tuple((key.lower(), tuple(value) if isinstance(value, list) else (value,))
                   for key, value in entry.get("at", {}).items())
        rows.append(Row(name, bench, *limits, bool(entry.get("stretch")), bool(entry.get("samples")), at))
    return rows


def point_where(corner: str, at: dict) -> str:
    # signoff writes a point as its corner and each condition as name=value, in the order of their names
    return " ".join([corner, *(f"{name}={value}" for name, value in sorted(at.items()))])


def row_points(row: Row, run: Run) -> list:
    """Where signoff keeps the row's values in a run: --at wins over the row's own conditions, as numbers."""
    at = dict(row.at) | {name: tuple(float(value) for value in values) for name, values in run.at}
    names = sorted(at)
    return [point_where(corner, dict(zip(names, values)))
            for corner in run.corners for values in itertools.product(*(at[name] for name in names))]


def kept_values(path: Path) -> dict:
    try:
        return values_by_point(path)
    except PredictInputError as error:
        raise StudyError(str(error)) from None


def outcome(run: Run, rows: list, returncode: int, command: list, log: Path, values: Path) -> tuple:
    """The values of one signoff sim call and its rows outside their limits.

    A value missing at a point of the run means a failed or voided run, and an exit status that the values do not
    explain stops the study too."""
    shown = " ".join(command)
    if returncode not in (0, 1):
        raise StudyError(f"{shown} exited {returncode}; see {log}")
    expected = [(row, where) for row in rows if row.bench in run.benches and not row.samples
                for where in row_points(row, run)]
    if not expected:
        raise StudyError(f"{CONFIG} has no row on {', '.join(run.benches)}, so signoff keeps no value of run {run.name}")
    kept = kept_values(values)
    missing = [f"{row.name} at {where}" for row, where in expected if (row.name, where) not in kept]
    if missing:
        raise StudyError(f"{values}: no value of {', '.join(missing[:3])}{', ...' * (len(missing) > 3)} "
                         f"({len(missing)} of {len(expected)}), so a run failed or a check voided it; "
                         f"{log} gives the reason")
    outside = [(row, where, kept[(row.name, where)]) for row, where in expected if row.outside(kept[(row.name, where)])]
    binding = [(row, where, value) for row, where, value in outside if not row.stretch]
    if returncode == 1 and not binding:
        raise StudyError(f"{shown} exited 1, yet every binding row of {values} is within its limits in {CONFIG}; "
                         f"see {log}")
    if returncode == 0 and binding:
        row, where, value = binding[0]
        raise StudyError(f"{shown} exited 0, yet {row.name} = {value:g} at {where} is not {row.limits()} as "
                         f"{CONFIG} reads; see {log}")
    missed = [f"{row.name} at {where}: {value:g}, limit {row.limits()}" + " (stretch)" * row.stretch
              for row, where, value in outside]
    return kept, missed


# SIZING
def check_tables(design: Design) -> None:
    # size rebuilds tables that differ from its spec's grid with every core, so we stop instead
    from simbiasarray.sizing import tables_grid
    from simbiasarray.spec import load_spec

    index = REPOSITORY / TABLES / "index.json"
    if not index.is_file():
        raise StudyError(f"{index} not found; build the tables with make tables")
    grid = json.loads(index.read_text()).get("grid")
    if grid != tables_grid(load_spec(REPOSITORY / design.spec)):
        raise StudyError(f"{design.spec} needs tables other than those in {TABLES}; keep its devices and lengths "
                         "to those of specs/ibias_5u.toml or build its own tables first")


def size_command(design: Design) -> list:
    return ["python", "-m", "simbiasarray", "size", "ref", design.spec, "--tables", str(TABLES),
            "--out", str(OUT / design.name), "--workers", str(SIZE_WORKERS)]


def size(design: Design) -> Path:
    folder = REPOSITORY / OUT / design.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = [sys.executable, *size_command(design)[1:]]
    environment = os.environ | {"PYTHONPATH": str(REPOSITORY / "src"), "OMP_NUM_THREADS": "1"}
    log = folder / "size.log"
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=REPOSITORY, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=environment, check=False)
    if done.returncode != 0:
        raise StudyError(f"{' '.join(command)} exited {done.returncode}; see {log}")
    return OUT / design.name / "ref"


def load_sizing(path: Path) -> dict:
    try:
        sizing = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise StudyError(f"{path}: cannot read the sizing ({error})") from None
    if not isinstance(sizing, dict) or sizing.get("mode") != "gmid":
        raise StudyError(f"{path}: not a production sizing")
    return sizing


def string_area(string: dict, where: str) -> float:
    """Estimate: each piece with its heads, and spacing on its width."""
    pieces = string.get("pieces") if isinstance(string, dict) else None
    if not pieces:
        raise StudyError(f"{where}: no pieces")
    total = 0.0
    for index, piece in enumerate(pieces):
        length = number(str(piece.get("l")), f"{where}.pieces[{index}].l")
        width = number(str(piece.get("w")), f"{where}.pieces[{index}].w")
        total += (length + HEAD_UM) * (width + SPACING_UM)
    return total


# FIGURES OF ONE DESIGN
def value_at(kept: dict, row: str, corner: str, at: dict) -> float:
    return kept[(row, point_where(corner, {name: float(value) for name, value in at.items()}))]


def gather(design: Design, build: Path, rows: list) -> dict:
    runs = OUT / design.name / "runs"
    (REPOSITORY / runs).mkdir(parents=True, exist_ok=True)
    sizing = load_sizing(REPOSITORY / build / "sizing.json")
    figures = {"sizing": sizing, "commands": {"size": size_command(design)}, "missed": []}
    kept = {}
    for run in RUNS:
        command, kept[run.name], missed = simulate(run, build, runs / run.name, rows)
        figures["commands"][run.name] = command
        figures["missed"] += missed
    outs = {run.name: REPOSITORY / runs / run.name for run in RUNS}

    # Rows come from signoff's values, and the figures that no row names from the logs of the same runs
    span, supply = outs["span"], outs["supply"]
    figures["spans"], figures["codes"] = {}, {}
    for reading, (bench, row, (code0, code15), code) in SPAN_FIGURES.items():
        printed = read_printed(run_log(span, bench, "tt", {}), (code0, code15, code))
        figures["spans"][reading] = {"0": printed[code0], "tt": value_at(kept["span"], row, "tt", {}),
                                     "15": printed[code15]}
        figures["codes"][reading] = int(printed[code])
    nominal = {"vdd": 3.3, "temp": 27}
    noise = run_log(outs["noise"], "headroom", "tt", nominal)
    at_temperature(noise, 27)
    figures["noise_pct"] = read_printed(noise, ("noise_pct",))["noise_pct"]

    hot = {"vdd": 3.3, "temp": 125}
    for bench, row, name in (("dc", "supply", "idd_ua"), ("dc_card", "supply_card", "idd_card_ua")):
        at_temperature(run_log(supply, bench, "ff_rhigh", hot), 125)
        figures[name] = value_at(kept["supply"], row, "ff_rhigh", hot)

    margins = {}
    for corner, at in run_points(next(run for run in RUNS if run.name == "headroom")):
        path = run_log(outs["headroom"], "headroom", corner, at)
        at_temperature(path, at["temp"])
        margins[(corner, at["temp"])] = least_margin(path, value_at(kept["headroom"], "saturation", corner, at))
    figures["margin_tt"] = least({where: value for where, value in margins.items() if where[0] == "tt"})
    figures["margin_worst"] = least(margins)

    figures["step"] = greatest({corner: value_at(kept["trim"], "trim_step", corner, nominal) for corner in CORNERS})
    figures["bracket"] = least({corner: value_at(kept["trim"], "trim_range", corner, nominal) for corner in CORNERS})

    strings = sizing.get("strings", {})
    figures["area"] = {name: string_area(strings.get(name), f"{build}/sizing.json: strings.{name}")
                       for name in ("rp", "rc")}
    return figures


# REPORT
def margin_cell(pick: tuple, corner: bool) -> str:
    (where, temp), (value, device) = pick
    place = f"{where}, {temp:g} C" if corner else f"{temp:g} C"
    return f"{value:.3f} ({place}, {device})"


def render(results: dict, commit: str, seconds: float) -> str:
    names = list(results)
    lines = [
        "# Temperature study of the ref strings",
        "",
        f"Made by `make study` (studies/tempco_study.py) at commit {commit} in {seconds / 60:.1f} minutes.",
        "Every figure is a schematic simulation by `signoff sim` except the string area, which `size` gives.",
        "",
        "## Designs",
        "",
        "| Design | Spec | Strings | Core (uA per leg) | CTAT (uA) | R_P (kohm) | R_C (kohm) | PTAT share | "
        "Output units (PTAT, CTAT, diode) | Trim unit, centre | tt code |",
        "|---|---|---|---:|---:|---:|---:|---:|---|---|---:|",
    ]
    for design in DESIGNS:
        figures = results[design.name]
        sizing = figures["sizing"]
        counts, trim = sizing["counts"], sizing["trim"]
        lines.append(
            f"| {design.name} | {design.spec} | {design.about} | {sizing['core']['current_ua']:.3f} "
            f"| {sizing['ctat']['current_ua']:.3f} | {sizing['core']['r_p_ohm'] / 1e3:.2f} "
            f"| {sizing['ctat']['r_c_ohm'] / 1e3:.1f} | {sizing['weights']['drawn_share']:.3f} "
            f"| {counts['out_ptat']}, {counts['out_ctat']}, {counts['mp2']} | {trim['unit']}, {trim['centre']} "
            f"| {figures['codes']['simulator']} |")
    lines += [
        "",
        "## Runs",
        "",
        "Each design is sized into build/study/DESIGN/ref, and each run writes build/study/DESIGN/runs/RUN.",
        "",
        "| Run | Command for the production design |",
        "|---|---|",
    ]
    first = results[DESIGNS[0].name]["commands"]
    lines += [f"| {run} | `{' '.join(command)}` |" for run, command in first.items()]
    lines += [
        "",
        "## Span of IREF from -40 C to 125 C at tt",
        "",
        "Spans are in % of IREF at 27 C. The simulator reading comes from run span (tempco), the two cards "
        "from run span (tempco_card). The tt code, in brackets, is the code that each bench searched at 27 C.",
        "",
        "| Design | Reading | Code 0 | tt code | Code 15 |",
        "|---|---|---:|---:|---:|",
    ]
    for name in names:
        for reading in READINGS:
            spans = results[name]["spans"][reading]
            lines.append(f"| {name} | {reading} | {spans['0']:.2f} | {spans['tt']:.2f} "
                         f"({results[name]['codes'][reading]}) | {spans['15']:.2f} |")
    lines += [
        "",
        "The spans that `size` predicts over -40, 27 and 125 C from its tables, for comparison:",
        "",
        "| Design | Reading | Code 0 | tt code | Code 15 |",
        "|---|---|---:|---:|---:|",
    ]
    for name in names:
        predicted = results[name]["sizing"]["spans"]
        codes = sorted(predicted, key=int)
        for reading in READINGS:
            values = [predicted[code][reading]["span_pct"] for code in codes]
            lines.append(f"| {name} | {reading} | {values[0]:.2f} | {values[1]:.2f} | {values[-1]:.2f} |")
    lines += [
        "",
        "## Supply, noise, headroom, trim and area",
        "",
        "| Figure | Run | " + " | ".join(names) + " |",
        "|---|---|" + "---:|" * len(names),
    ]

    def row(label, run, values):
        lines.append(f"| {label} | {run} | " + " | ".join(values) + " |")

    row("Supply at ff_rhigh, 125 C, simulator (uA)", "supply (dc)",
        [f"{results[name]['idd_ua']:.2f}" for name in names])
    row("Supply at ff_rhigh, 125 C, combined card (uA)", "supply (dc_card)",
        [f"{results[name]['idd_card_ua']:.2f}" for name in names])
    row("Noise at tt, 27 C, 10 Hz to 1 MHz (% of IREF)", "noise (headroom)",
        [f"{results[name]['noise_pct']:.4f}" for name in names])
    row("Least saturation margin at tt, 2.7 V, -40 and 125 C (V)", "headroom",
        [margin_cell(results[name]["margin_tt"], False) for name in names])
    row("Least saturation margin over the corners, 2.7 V, -40 and 125 C (V)", "headroom",
        [margin_cell(results[name]["margin_worst"], True) for name in names])
    row("Largest trim step over the corners (% of 5 uA)", "trim",
        [f"{results[name]['step'][1]:.2f} ({results[name]['step'][0]})" for name in names])
    row("Least trim bracket over the corners (% of 5 uA)", "trim",
        [f"{results[name]['bracket'][1]:.2f} ({results[name]['bracket'][0]})" for name in names])
    row("R_P string area, estimate (um2)", "size", [f"{results[name]['area']['rp']:.0f}" for name in names])
    row("R_C string area, estimate (um2)", "size", [f"{results[name]['area']['rc']:.0f}" for name in names])
    row("Both strings, estimate (um2)", "size", [f"{sum(results[name]['area'].values()):.0f}" for name in names])
    lines += [
        "",
        f"The area estimate takes each piece as (l + {HEAD_UM:g} um of heads) times (w + {SPACING_UM:g} um of "
        "spacing), summed over both strings. It leaves out the trim switches, dummies and routing.",
        "",
        "## Rows outside their limits",
        "",
        f"Each row's values as signoff sim kept them in spec/values.csv, against the limits of {CONFIG}.",
        "",
    ]
    missed = [f"- {name}: {line}" for name in names for line in results[name]["missed"]]
    lines += missed or ["None."]
    return "\n".join(lines) + "\n"


# ENTRY POINT
def commit_label() -> str:
    def git(*args):
        return subprocess.run(["git", *args], cwd=REPOSITORY, capture_output=True, text=True, check=True).stdout

    try:
        head = git("rev-parse", "--short=12", "HEAD").strip()
        changed = git("status", "--porcelain").strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"cannot read the commit of {REPOSITORY} ({error})") from None
    return head + " with uncommitted changes" * bool(changed)


def main() -> int:
    started = time.monotonic()
    report = REPOSITORY / REPORT
    report.unlink(missing_ok=True)
    try:
        commit = commit_label()
        tables = read_config(CONFIG)
        available = {entry.get("name") for entry in tables["bench"]}
        needed = {bench for run in RUNS for bench in run.benches}
        if needed - available:
            raise StudyError(f"{CONFIG} lacks the bench {', '.join(sorted(needed - available))}")
        rows = spec_rows(tables, CONFIG)
        if absent := sorted(set(STUDY_ROWS) - {row.name for row in rows}):
            raise StudyError(f"{CONFIG} lacks the row {', '.join(absent)}, whose values the study reads")
        for design in DESIGNS:
            check_tables(design)
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            builds = dict(zip((design.name for design in DESIGNS), pool.map(size, DESIGNS)))
        results = {}
        for design in DESIGNS:
            print(f"tempco_study: simulating {design.name}", flush=True)
            results[design.name] = gather(design, builds[design.name], rows)
    except StudyError as error:
        print(f"tempco_study: error: {error}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - started
    report.write_text(render(results, commit, seconds))
    print(f"tempco_study: wrote {REPORT} in {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
