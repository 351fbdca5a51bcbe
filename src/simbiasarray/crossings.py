import argparse
import csv
import math
import os
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

CONFIG = Path("signoff/crossings.toml")
LIMIT_FILES = (Path("signoff/ref.limits.toml"), Path("signoff/ref.toml"))
NETLIST = Path("build/ref/netlist/ref.spice")
FOLDER = Path("build/crossings")
DOC = Path("doc/crossings.md")
WORKERS = 2
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
PENDING_PREFIX = "simbiasarray:crossing"

FOUR_POINTS = [(temp, vdd) for temp in (-40.0, 125.0) for vdd in (2.7, 3.6)]
# corner: (process, resistors and capacitors, [(temp, vdd)])
CROSSINGS = {
    "ss": ("ss", "nominal", [(-40.0, 2.7), (-40.0, 3.6)]),
    "ff": ("ff", "nominal", [(125.0, 2.7)]),
    "ss_rhigh": ("ss", "high", FOUR_POINTS),
    "ff_rlow": ("ff", "low", FOUR_POINTS),
    "sf_rlow": ("sf", "low", FOUR_POINTS),
    "fs_rhigh": ("fs", "high", FOUR_POINTS),
    "sf_rhigh": ("sf", "high", FOUR_POINTS),
    "fs_rlow": ("fs", "low", FOUR_POINTS),
}
LOCKED = ("sf_rhigh", "fs_rlow")

STEADY_BENCHES = ("trim", "dc", "headroom")
# row: bench that prints its figure
STEADY_ROWS = {
    "trim_error": "trim",
    "trim_range": "trim",
    "trim_step": "trim",
    "supply": "dc",
    "ratio_out1": "dc",
    "ratio_out2": "dc",
    "saturation": "headroom",
}
STARTUP_ROWS = {"startup_settle": "startup", "startup_off": "startup", "startup_dc": "startup"}
RAMPS = {"1u": "1 us", "1m": "1 ms"}


class CrossingError(Exception):
    pass


# POINTS AND CALLS

@dataclass(frozen=True)
class Point:
    corner: str
    temp: float
    vdd: float

    @property
    def tag(self) -> str:
        volts = f"{self.vdd:g}".replace(".", "v")
        celsius = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.corner}_{volts}_{celsius}c"

    @property
    def words(self) -> str:
        return f"{self.corner}, {self.vdd:g} V, {self.temp:g} C"


@dataclass(frozen=True)
class Call:
    point: Point
    benches: tuple[str, ...]
    rows: tuple[str, ...]
    ramp: str | None = None

    @property
    def name(self) -> str:
        return f"{self.point.tag}_" + (f"startup_{self.ramp}" if self.ramp else "benches")

    def argv(self, folder: Path) -> list[str]:
        at = [f"vdd={self.point.vdd:g}", f"temp={self.point.temp:g}"] + ([f"ramp={self.ramp}"] if self.ramp else [])
        return ["signoff", "sim", str(CONFIG), *self.benches, "--corner", self.point.corner, "--schematic",
                "-j", "1", "--out", str(folder / self.name), *(word for pair in at for word in ("--at", pair))]


def points(only: list[str] | None = None) -> list[Point]:
    chosen = only or list(CROSSINGS)
    if unknown := [corner for corner in chosen if corner not in CROSSINGS]:
        raise CrossingError(f"--only {', '.join(unknown)}: not a crossing corner; use one of {', '.join(CROSSINGS)}")
    return [Point(corner, temp, vdd) for corner in CROSSINGS if corner in chosen for temp, vdd in CROSSINGS[corner][2]]


def calls(chosen: list[Point]) -> list[Call]:
    found = []
    for point in chosen:
        found.append(Call(point, STEADY_BENCHES, tuple(STEADY_ROWS)))
        found += [Call(point, ("startup",), tuple(STARTUP_ROWS), ramp) for ramp in RAMPS]
    return found


# LIMITS

@dataclass(frozen=True)
class Limit:
    figure: str
    unit: str
    least: float | None
    most: float | None

    def margin(self, value: float) -> float:
        sides = [value - self.least] if self.least is not None else []
        sides += [self.most - value] if self.most is not None else []
        return min(sides)

    @property
    def text(self) -> str:
        unit = f" {self.unit}" if self.unit else ""
        if self.least is not None and self.most is not None:
            return f"{self.least:g} to {self.most:g}{unit}"
        if self.least is not None:
            return f"at least {self.least:g}{unit}"
        return f"at most {self.most:g}{unit}"


def read_limits(paths: tuple[Path, ...] = LIMIT_FILES, wanted: dict | None = None) -> dict[str, Limit]:
    wanted = wanted or STEADY_ROWS | STARTUP_ROWS
    rows = {}
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as exc:
            raise CrossingError(f"{path}: cannot read its [[spec]] rows ({exc})") from None
        for row in data.get("spec", []):
            if row.get("name") in rows:
                raise CrossingError(f"{path}: row {row['name']} is set twice in {', '.join(map(str, paths))}")
            rows[row.get("name")] = row
    limits = {}
    for name, bench in wanted.items():
        row = rows.get(name)
        if row is None:
            raise CrossingError(f"row {name} is not in {' or '.join(map(str, paths))}; "
                                "change the rows of simbiasarray.crossings to the configuration's")
        if not str(row.get("figure", "")).startswith(f"{bench}."):
            raise CrossingError(f"row {name} reads {row.get('figure')!r}, not a figure of bench {bench}; "
                                "change the rows of simbiasarray.crossings to the configuration's")
        if "min" not in row and "max" not in row:
            raise CrossingError(f"row {name} has no min and no max in {', '.join(map(str, paths))}")
        limits[name] = Limit(row["figure"], row.get("unit", ""), row.get("min"), row.get("max"))
    return limits


# VALUES

def read_where(text: str) -> tuple[str, dict[str, str]]:
    corner, *conditions = text.split(" ")
    if not corner or any(word.count("=") != 1 or word.startswith("=") for word in conditions):
        raise ValueError(f"place {text!r} is not 'CORNER NAME=VALUE ...'")
    return corner, dict(word.split("=") for word in conditions)


def same_place(call: Call, corner: str, conditions: dict[str, str]) -> bool:
    expected = {"temp": call.point.temp, "vdd": call.point.vdd}
    if corner != call.point.corner or set(conditions) != set(expected) | ({"ramp"} if call.ramp else set()):
        return False
    if call.ramp and conditions["ramp"] != call.ramp:
        return False
    try:
        return all(math.isclose(float(conditions[name]), value) for name, value in expected.items())
    except ValueError:
        return False


def read_values(path: Path, call: Call) -> dict[str, list[float]]:
    """Every value of each row in one call's spec/values.csv, all at the call's point."""
    if not path.is_file():
        raise CrossingError(f"{path}: values file not found; signoff sim wrote none for {call.name}, see its log")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise CrossingError(f"{path}: the first line must be {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path}, line {number}"
        if len(line) != len(VALUES_HEADER):
            raise CrossingError(f"{where}: {len(line)} fields where {len(VALUES_HEADER)} are expected")
        row, place, text, _, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise CrossingError(f"{where}: value {text!r} is not a number") from None
        try:
            corner, conditions = read_where(place)
        except ValueError as exc:
            raise CrossingError(f"{where}: {exc}") from None
        if not math.isfinite(value):
            raise CrossingError(f"{where}: value {text!r} is not finite")
        if netlist != "schematic":
            raise CrossingError(f"{where}: row {row} ran on the {netlist} netlist; the crossings run the schematic")
        if not same_place(call, corner, conditions):
            raise CrossingError(f"{where}: row {row} at {place!r}, where call {call.name} ran only at {call.point.words}"
                                + (f", {RAMPS[call.ramp]} ramp" if call.ramp else ""))
        values.setdefault(row, []).append(value)
    return values


def reasons(log: Path) -> dict[str, str]:
    """signoff's words for each row that it could not measure."""
    if not log.is_file():
        raise CrossingError(f"{log}: the log of the signoff sim call is missing; run make crossings again")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        head, _, reason = line.partition(", not measured: ")
        if reason and head.startswith("row "):
            found[head.removeprefix("row ")] = reason.strip().replace(f"{Path.cwd()}/", "")
    return found


# JUDGEMENT

@dataclass(frozen=True)
class Figure:
    row: str
    point: Point
    ramp: str | None
    limit: Limit
    value: float | None
    reason: str = ""

    @property
    def status(self) -> str:
        if self.value is None:
            return "no value"
        return "met" if self.limit.margin(self.value) >= 0 else "missed"

    @property
    def label(self) -> str:
        return self.row + (f", {RAMPS[self.ramp]} ramp" if self.ramp else "")

    @property
    def miss_text(self) -> str:
        unit = f" {self.limit.unit}" if self.limit.unit else ""
        ramp = f" at the {RAMPS[self.ramp]} ramp" if self.ramp else ""
        return f"{self.row} {self.value:.4g}{unit}{ramp} (limit {self.limit.text})"


def judge(call: Call, values: dict[str, list[float]], limits: dict[str, Limit], why: dict[str, str]) -> list[Figure]:
    figures = []
    for row in call.rows:
        found = values.get(row, [])
        if found:
            worst = min(found, key=limits[row].margin)
            figures.append(Figure(row, call.point, call.ramp, limits[row], worst))
        else:
            reason = why.get(row, "no line in values.csv, and the log names no reason")
            figures.append(Figure(row, call.point, call.ramp, limits[row], None, reason))
    return figures


def pending_lines(figures: list[Figure]) -> list[str]:
    missed = {}
    for figure in figures:
        if figure.status == "missed":
            missed.setdefault(figure.point, []).append(figure)
    keys = {point: f"{PENDING_PREFIX}:{point.tag}" for point in missed}
    width = max(map(len, keys.values()), default=0)
    return [f"{keys[point]:<{width}}   missed at {point.words}: " + ", ".join(figure.miss_text for figure in misses)
            for point, misses in missed.items()]


# RUN

def simulate(call: Call, folder: Path) -> int:
    out = folder / call.name
    (out / "spec" / "values.csv").unlink(missing_ok=True)  # signoff keeps the folder when it cannot read its configuration
    log = folder / f"{call.name}.log"
    try:
        result = subprocess.run(call.argv(folder), capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                env=os.environ | {"OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise CrossingError("signoff is not on PATH; the crossings run through signoff sim") from None
    log.write_text(f"$ {shlex.join(call.argv(folder))}\n{result.stdout}{result.stderr}")
    return result.returncode


def run_calls(todo: list[Call], folder: Path, workers: int, runner=simulate) -> dict[Call, int]:
    folder.mkdir(parents=True, exist_ok=True)
    codes = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        started = {pool.submit(runner, call, folder): call for call in todo}
        for done, future in enumerate(as_completed(started), start=1):
            call = started[future]
            codes[call] = future.result()
            print(f"crossings: {done} of {len(todo)}, {call.name}, signoff exit {codes[call]}", file=sys.stderr)
    return codes


def collect(todo: list[Call], codes: dict[Call, int], folder: Path, limits: dict[str, Limit]) -> list[Figure]:
    figures, errors = [], []
    for call in todo:
        log = folder / f"{call.name}.log"
        if codes[call] not in (0, 1):
            errors.append(f"{call.name}: signoff sim exited {codes[call]}; see {log}")
            continue
        try:
            values = read_values(folder / call.name / "spec" / "values.csv", call)
        except CrossingError as exc:
            errors.append(str(exc))
            continue
        figures += judge(call, values, limits, reasons(log))
    if errors:
        raise CrossingError("\n".join(errors))
    return figures


# REPORT

def run_facts(argv: list[str]) -> dict[str, str]:
    def git(*words):
        try:
            result = subprocess.run(["git", *words], capture_output=True, text=True, check=False)
        except FileNotFoundError:
            return None
        return result.stdout.strip() if result.returncode == 0 else None

    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no")
    if commit is None:
        commit_text = "none (git could not read the checkout)"
    else:
        commit_text = commit + (", with uncommitted changes" if changed else "")
    return {"command": shlex.join(["python", "-m", "simbiasarray.crossings", *argv]), "commit": commit_text,
            "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}


def counted(number: int, noun: str) -> str:
    return f"{number} {noun}" + "s" * (number != 1)


def cell(figure: Figure | None) -> str:
    if figure is None:
        return ""
    if figure.value is None:
        return "no value"
    text = f"{figure.value:.4g}"
    return f"**{text} missed**" if figure.status == "missed" else text


def corner_table(corner: str, figures: list[Figure]) -> list[str]:
    chosen = [figure for figure in figures if figure.point.corner == corner]
    columns = list(dict.fromkeys(figure.point for figure in chosen))
    labels = list(dict.fromkeys(figure.label for figure in chosen))
    by_place = {(figure.label, figure.point): figure for figure in chosen}
    lines = ["| Row | " + " | ".join(f"{point.temp:g} C, {point.vdd:g} V" for point in columns) + " |",
             "|---|" + "---:|" * len(columns)]
    lines += [f"| {label} | " + " | ".join(cell(by_place.get((label, point))) for point in columns) + " |" for label in labels]
    return lines


def markdown(figures: list[Figure], limits: dict[str, Limit], facts: dict[str, str]) -> str:
    corners = list(dict.fromkeys(figure.point.corner for figure in figures))
    point_count = len({figure.point for figure in figures})
    missed = [figure for figure in figures if figure.status == "missed"]
    empty = [figure for figure in figures if figure.status == "no value"]
    out = [
        "# Crossing runs of ref",
        "",
        "We run the schematic of ref at the crossings of process, resistor corner, temperature and supply that the "
        "specification's ranges allow, with the locked corners sf_rhigh and fs_rlow beside them. "
        "At each point the trim, dc and headroom benches run in one `signoff sim` call, and the start-up bench runs "
        "at the 1 us and the 1 ms ramps in a call each, so that a voided run hides no other figure. "
        "The configuration is signoff/crossings.toml, which adds the crossing corners to the ref configuration. "
        "These runs are no sign-off and stay out of CI.",
        "",
        "| Run | |",
        "|---|---|",
        f"| Command | `{facts['command']}` |",
        f"| Commit | {facts['commit']} |",
        f"| Date | {facts['date']} |",
        f"| Points | {point_count} |",
        "",
        "## Rows",
        "",
        "Each limit is that of the row in the locked limits file or the ref configuration. "
        "A figure outside its limit is marked missed, and a run that gave none reads no value.",
        "",
        "| Row | Figure | Limit |",
        "|---|---|---|",
    ]
    out += [f"| {row} | {limit.figure} | {limit.text} |" for row, limit in limits.items()]
    out += ["", "## Summary", ""]
    if missed:
        out.append(f"- {counted(len(missed), 'figure')} missed at {counted(len({figure.point for figure in missed}), 'point')}.")
    else:
        out.append("- No figure missed its limit.")
    if empty:
        out.append(f"- {counted(len(empty), 'figure')} gave no value. The runs are listed under Runs without a value.")
    else:
        out.append("- Every run gave its figures.")
    out += ["", "| Corner | Process | Resistors and capacitors |", "|---|---|---|"]
    out += [f"| {corner}{' (locked)' * (corner in LOCKED)} | {CROSSINGS[corner][0]} | {CROSSINGS[corner][1]} |"
            for corner in corners]
    for corner in corners:
        out += ["", f"## {corner}", ""] + corner_table(corner, figures)
    if empty:
        out += ["", "## Runs without a value", ""]
        out += [f"- {figure.label} at {figure.point.words}: {figure.reason}" for figure in empty]
    return "\n".join(out) + "\n"


def main(argv: list[str] | None = None, runner=simulate) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m simbiasarray.crossings",
                                     description="trim, dc, headroom and start-up benches of ref at the crossing corners")
    parser.add_argument("--only", action="append", help="these corners, with commas between them")
    parser.add_argument("--workers", type=int, default=WORKERS, help="signoff sim calls at once, one core each")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="a folder of each call's own --out folder and log")
    parser.add_argument("--doc", type=Path, default=DOC)
    args = parser.parse_args(argv)
    try:
        if args.workers < 1:
            raise CrossingError(f"--workers {args.workers}: give 1 or more")
        if not NETLIST.is_file():
            raise CrossingError(f"{NETLIST} not found; run make tile first")
        chosen = points([name for words in args.only for name in words.split(",")] if args.only else None)
        limits = read_limits(LIMIT_FILES)
        facts = run_facts(argv)
        todo = calls(chosen)
        codes = run_calls(todo, args.folder, args.workers, runner)
        figures = collect(todo, codes, args.folder, limits)
    except CrossingError as exc:
        print(f"crossings: error: {exc}", file=sys.stderr)
        return 2
    args.doc.parent.mkdir(parents=True, exist_ok=True)
    args.doc.write_text(markdown(figures, limits, facts))
    print(f"crossings: wrote {args.doc}", file=sys.stderr)
    for line in pending_lines(figures):
        print(line)
    empty = [figure for figure in figures if figure.status == "no value"]
    for figure in empty:
        print(f"crossings: no value for {figure.label} at {figure.point.words}: {figure.reason}", file=sys.stderr)
    return 1 if empty else 0


if __name__ == "__main__":
    sys.exit(main())
