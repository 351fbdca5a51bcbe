import argparse
import csv
import json
import math
import os
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from simbiasarray.corners import CORNERS as LOCKED_CORNERS

CORNERS = tuple(LOCKED_CORNERS)
LIMITS_PCT = {
    "iref_ua": 10.0,
    "idd_ua": 10.0,
    "vstar_m1_v": 20.0,
    "vstar_m2_v": 20.0,
    "vstar_mp_v": 20.0,
    "noise_pct": 20.0,
}
TRIM_LIMIT_PCT = 1.0
TRIM_FIGURES = ("iref_code0_ua", "iref_code15_ua", "iref_trimmed_ua")  # IREF at codes 0, 15 and the predicted code
CODES = 16
NOISE_FIGURE = "block_noise_pct"  # IREF noise of ref, trimmed, against corners.<corner>.noise_pct
NOISE_CORNER = "tt"
NOISE_TEMP = 27
# The kit run: the prediction, like the kit, gives res_xhigh_po no thermal noise and holds no trim switch
NOISE_PRINTED = "irms_pct"
SIGMA_FIGURE = "core_sigma_pct"
# A sigma of 30 samples has a standard error of about 13 %. At 35 % an exact prediction fails in about 2 % of
# seeds (sample sigma below 0.74 of the true one), and one off by a factor of 2 either way fails (50 % or 100 %).
SIGMA_LIMIT_PCT = 35.0
RATIOS = ("ratio_out1", "ratio_out2")  # printed by the match bench, IOUT1 and IOUT2 over IREF
RATIO_ROWS = ("ratio_sigma_out1", "ratio_sigma_out2")  # the rows of the config that judge their sigma
SAMPLES = 30
SAMPLE_CORNER = "tt"
CONFIG = "signoff/ref.toml"
JOBS = 2  # signoff sim processes at once
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SUPPLY_ROW = "core_supply"  # the row of the config that holds core.idd_ua
CTAT_BENCH = "ctat_op"
CTAT_LIMITS_PCT = {"ctat_ua": 10.0, "vx_v": 10.0, "vstar_m5_v": 20.0, "vstar_m6_v": 20.0}  # against corners.<corner>
CTAT_TEMP = 27
CODE_PARAMETER = "default_code"  # the ctat_op bench's trim code, set by --at
UNITS_PRINTED = "m6_units"  # the M6 units whose currents the ctat_op bench adds up
CTAT_KEPT = ("ve_v", "vy_v")  # printed by the ctat_op bench and kept in simulated.json, not compared
PRINTED = {
    "core": ("iref_ua", "noise_pct"),
    "core_op": ("vstar_m1_v", "vstar_m2_v", "vstar_mp_v"),
    "trim": tuple(f"iref_code_ua_{code}" for code in range(CODES)) + ("code",),
}


class PredictInputError(Exception):
    pass


# COMPARISON

@dataclass(frozen=True)
class Comparison:
    corner: str
    figure: str
    predicted: float
    simulated: float
    error_pct: float
    limit_pct: float
    codes: tuple[int, int] | None = None  # predicted and simulated trim code

    @property
    def passed(self) -> bool:
        return self.error_pct <= self.limit_pct


def finite(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PredictInputError(f"{where} = {value!r} is not a finite number")
    return float(value)


def figure_at(block: dict, keys: tuple, source: str, fix: str = "") -> float:
    fix = fix or (f"every corner {', '.join(CORNERS)} needs {', '.join(LIMITS_PCT)}, "
                  f"and {SIGMA_FIGURE} is needed once")
    value = block
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            path = ".".join(keys[: depth + 1])
            raise PredictInputError(f"{source}: {path} is missing; {fix}")
        value = value[key]
    return finite(value, f"{source}: {'.'.join(keys)}")


def relative_error_pct(predicted: float, simulated: float, where: str) -> float:
    if simulated == 0:
        raise PredictInputError(f"{where} is 0, so no error relative to it can be taken")
    return abs(predicted - simulated) / abs(simulated) * 100


def compare(predicted: dict, simulated: dict, predicted_source: str, simulated_source: str) -> list[Comparison]:
    comparisons = []
    for corner in CORNERS:
        for figure, limit in LIMITS_PCT.items():
            keys = ("core", corner, figure)
            guess = figure_at(predicted, keys, predicted_source)
            result = figure_at(simulated, keys, simulated_source)
            error = relative_error_pct(guess, result, f"{simulated_source}: {'.'.join(keys)}")
            comparisons.append(Comparison(corner, figure, guess, result, error, limit))
    guess = figure_at(predicted, (SIGMA_FIGURE,), predicted_source)
    result = figure_at(simulated, (SIGMA_FIGURE,), simulated_source)
    error = relative_error_pct(guess, result, f"{simulated_source}: {SIGMA_FIGURE}")
    comparisons.append(Comparison(SAMPLE_CORNER, SIGMA_FIGURE, guess, result, error, SIGMA_LIMIT_PCT))
    return comparisons


# RATIO COMPARISON

def ratio_figure(name: str) -> str:
    return f"{name}_sigma_pct"


def compare_ratios(sizing: dict, simulated: dict, predicted_source: str, simulated_source: str) -> list[Comparison]:
    guess = figure_at(sizing, ("matching", "ratio_sigma_pct"), predicted_source,
                      "the production mode of size writes the Pelgrom sigma of an output ratio, so run size again")
    comparisons = []
    for name in RATIOS:
        figure = ratio_figure(name)
        result = figure_at(simulated, (figure,), simulated_source,
                           f"the match bench's {SAMPLES} samples at {SAMPLE_CORNER} are needed")
        error = relative_error_pct(guess, result, f"{simulated_source}: {figure}")
        comparisons.append(Comparison(SAMPLE_CORNER, figure, guess, result, error, SIGMA_LIMIT_PCT))
    return comparisons


# TRIM COMPARISON

def trim_currents(values, where: str) -> list[float]:
    if not isinstance(values, list) or len(values) != CODES:
        raise PredictInputError(f"{where} must list IREF in uA at the {CODES} codes 0 to {CODES - 1}")
    return [finite(value, f"{where}[{code}]") for code, value in enumerate(values)]


def trim_code(value, where: str) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value not in range(CODES):
        raise PredictInputError(f"{where} = {value!r} is not a trim code from 0 to {CODES - 1}")
    return int(value)


def predicted_trim(corners, corner: str, source: str) -> tuple[list[float], int]:
    entry = corners.get(corner) if isinstance(corners, dict) else None
    if not isinstance(entry, dict) or not isinstance(entry.get("trim"), dict):
        raise PredictInputError(f"{source}: corners.{corner}.trim is missing; the production mode of size writes "
                                "the predicted trim of every corner, so run size again")
    where = f"{source}: corners.{corner}"
    currents = trim_currents(entry["trim"].get("iref_ua"), f"{where}.trim.iref_ua")
    return currents, trim_code(entry.get("code"), f"{where}.code")


def simulated_trim(simulated: dict, corner: str, source: str) -> tuple[list[float], int]:
    entry = simulated.get("trim", {}).get(corner)
    if not isinstance(entry, dict):
        raise PredictInputError(f"{source}: trim.{corner} is missing; every corner {', '.join(CORNERS)} needs "
                                "the trim bench's IREF at every code and its code")
    where = f"{source}: trim.{corner}"
    return trim_currents(entry.get("iref_ua"), f"{where}.iref_ua"), trim_code(entry.get("code"), f"{where}.code")


def compare_trim(corners, simulated: dict, predicted_source: str, simulated_source: str) -> list[Comparison]:
    comparisons = []
    for corner in CORNERS:
        guesses, code = predicted_trim(corners, corner, predicted_source)
        results, found = simulated_trim(simulated, corner, simulated_source)
        for figure, at in zip(TRIM_FIGURES, (0, CODES - 1, code)):
            error = relative_error_pct(guesses[at], results[at], f"{simulated_source}: trim.{corner}.iref_ua[{at}]")
            comparisons.append(Comparison(corner, figure, guesses[at], results[at], error, TRIM_LIMIT_PCT, (code, found)))
    return comparisons


# NOISE COMPARISON

def compare_noise(corners, simulated: dict, predicted_source: str, simulated_source: str) -> list[Comparison]:
    entry = corners.get(NOISE_CORNER) if isinstance(corners, dict) else None
    if not isinstance(entry, dict) or "noise_pct" not in entry:
        raise PredictInputError(f"{predicted_source}: corners.{NOISE_CORNER}.noise_pct is missing; the production mode "
                                "of size writes the predicted noise of every corner, so run size again")
    guess = finite(entry["noise_pct"], f"{predicted_source}: corners.{NOISE_CORNER}.noise_pct")
    result = figure_at(simulated, (NOISE_FIGURE,), simulated_source)
    error = relative_error_pct(guess, result, f"{simulated_source}: {NOISE_FIGURE}")
    return [Comparison(NOISE_CORNER, NOISE_FIGURE, guess, result, error, LIMITS_PCT["noise_pct"])]


# CTAT LOOP COMPARISON

def corner_entry(corners, corner: str, source: str) -> dict:
    entry = corners.get(corner) if isinstance(corners, dict) else None
    if not isinstance(entry, dict):
        raise PredictInputError(f"{source}: corners.{corner} is missing; the production mode of size writes every "
                                "corner, so run size again")
    return entry


def ctat_codes(corners, source: str) -> dict[str, int]:
    return {corner: trim_code(corner_entry(corners, corner, source).get("code"), f"{source}: corners.{corner}.code")
            for corner in CORNERS}


def follower_units(counts, source: str) -> int:
    units = counts.get("m6") if isinstance(counts, dict) else None
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise PredictInputError(f"{source}: counts.m6 = {units!r} is not a count of M6 units; run size again")
    return units


def predicted_ctat(corners, source: str) -> dict[str, dict[str, float]]:
    predicted = {}
    for corner in CORNERS:
        entry = corner_entry(corners, corner, source)
        predicted[corner] = {}
        for figure in CTAT_LIMITS_PCT:
            if figure not in entry:
                raise PredictInputError(f"{source}: corners.{corner}.{figure} is missing; the production mode of size "
                                        f"writes {', '.join(CTAT_LIMITS_PCT)} at every corner, so run size again")
            predicted[corner][figure] = finite(entry[figure], f"{source}: corners.{corner}.{figure}")
    return predicted


def compare_ctat(predicted: dict, simulated: dict, simulated_source: str) -> list[Comparison]:
    fix = f"every corner {', '.join(CORNERS)} needs the {CTAT_BENCH} bench's {', '.join(CTAT_LIMITS_PCT)}"
    comparisons = []
    for corner in CORNERS:
        for figure, limit in CTAT_LIMITS_PCT.items():
            keys = ("ctat", corner, figure)
            result = figure_at(simulated, keys, simulated_source, fix)
            error = relative_error_pct(predicted[corner][figure], result, f"{simulated_source}: {'.'.join(keys)}")
            comparisons.append(Comparison(corner, figure, predicted[corner][figure], result, error, limit))
    return comparisons


def worst_corners(comparisons: list[Comparison]) -> dict[str, Comparison]:
    worst = {}
    for comparison in comparisons:
        held = worst.get(comparison.figure)
        if held is None or comparison.error_pct > held.error_pct:
            worst[comparison.figure] = comparison
    return worst


# REPORT

def render(comparisons: list[Comparison], sources: tuple[str, str]) -> str:
    failed = [comparison for comparison in comparisons if not comparison.passed]
    trim = [comparison for comparison in comparisons if comparison.codes is not None]
    lines = [
        "# Prediction check of ref_core, and of the CTAT loop, trim, noise and output ratios of ref",
        "",
        f"We compare the predictions in {sources[0]} with `signoff sim` on the schematic in {sources[1]}. "
        "The error is relative to the simulated value.",
        "",
        "| Corner | Figure | Predicted | Simulated | Error (%) | Limit (%) | Verdict |",
        "|---|---|---:|---:|---:|---:|---|",
    ]
    for comparison in comparisons:
        if comparison.codes is not None:
            continue
        lines.append(
            f"| {comparison.corner} | {comparison.figure} | {comparison.predicted:.5g} | {comparison.simulated:.5g} "
            f"| {comparison.error_pct:.2f} | {comparison.limit_pct:g} | {verdict(comparison)} |"
        )
    if any(comparison.figure in CTAT_LIMITS_PCT for comparison in comparisons):
        lines += ["", f"{', '.join(CTAT_LIMITS_PCT)} are the {CTAT_BENCH} bench's operating point of the CTAT loop of "
                      f"ref at each corner's predicted code and {CTAT_TEMP} C, compared with corners.<corner>. ctat_ua "
                      "adds up the drain currents of the M6 units."]
    if any(comparison.figure == NOISE_FIGURE for comparison in comparisons):
        lines += ["", f"{NOISE_FIGURE} is the noise bench's {NOISE_PRINTED} on the kit netlist at {NOISE_CORNER} and "
                      f"{NOISE_TEMP} C, compared with corners.{NOISE_CORNER}.noise_pct."]
    if trim:
        lines += render_trim(trim)
    lines += [
        "",
        "| Figure | Worst corner | Error (%) | Limit (%) | Verdict |",
        "|---|---|---:|---:|---|",
    ]
    for figure, comparison in worst_corners(comparisons).items():
        lines.append(f"| {figure} | {comparison.corner} | {comparison.error_pct:.2f} | {comparison.limit_pct:g} "
                     f"| {verdict(comparison)} |")
    lines += [
        "",
        f"{len(comparisons) - len(failed)} of {len(comparisons)} comparisons are within their limits.",
    ]
    return "\n".join(lines) + "\n"


def render_trim(trim: list[Comparison]) -> list[str]:
    lines = [
        "",
        f"The trim bench's IREF at 27 C is compared in uA at code 0 (I(0), {TRIM_FIGURES[0]}), code 15 "
        f"(I(15), {TRIM_FIGURES[1]}) and the predicted code (I(code), {TRIM_FIGURES[2]}), each within "
        f"{TRIM_LIMIT_PCT:g} %. A simulated code other than the predicted one is reported and not failed, because "
        "two codes can lie within the trim_error row.",
        "",
        "| Corner | Predicted code | Simulated code | I(0) predicted | I(0) simulated | Error (%) | I(15) predicted "
        "| I(15) simulated | Error (%) | I(code) predicted | I(code) simulated | Error (%) | Verdict |",
        "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|",
    ]
    corners = {}
    for comparison in trim:
        corners.setdefault(comparison.corner, []).append(comparison)
    for corner, row in corners.items():
        code, found = row[0].codes
        cells = "".join(f" {one.predicted:.5g} | {one.simulated:.5g} | {one.error_pct:.2f} |" for one in row)
        passed = all(one.passed for one in row)
        lines.append(f"| {corner} | {code} | {found} |{cells} {'pass' if passed else 'FAIL'} |")
    moved = [corner for corner, row in corners.items() if row[0].codes[0] != row[0].codes[1]]
    lines += [
        "",
        f"The simulated code differs from the predicted one at {', '.join(moved)}." if moved
        else "The simulated code equals the predicted one at every corner.",
    ]
    return lines


def verdict(comparison: Comparison) -> str:
    return "pass" if comparison.passed else "FAIL"


# PREDICTIONS

def load_sizing(path: Path) -> dict:
    if not path.is_file():
        raise PredictInputError(f"{path}: sizing file not found; run `make tile` first")
    try:
        sizing = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise PredictInputError(f"{path}: not valid JSON ({exc}); run `make tile` again") from None
    if not isinstance(sizing, dict) or not isinstance(sizing.get("predictions"), dict):
        raise PredictInputError(f"{path}: no predictions block; the production mode of size writes it")
    return sizing


# SIMULATED VALUES

def read_values(path: Path) -> list[dict]:
    if not path.is_file():
        raise PredictInputError(f"{path}: values file not found; run signoff sim again")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != VALUES_HEADER:
        raise PredictInputError(f"{path}: the first line must be {','.join(VALUES_HEADER)}")
    records = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(VALUES_HEADER):
            raise PredictInputError(f"{path}:{number}: {len(row)} fields where {len(VALUES_HEADER)} are expected")
        record = dict(zip(VALUES_HEADER, row))
        try:
            record["value"] = float(record["value"])
        except ValueError:
            raise PredictInputError(f"{path}:{number}: value {record['value']!r} is not a number") from None
        finite(record["value"], f"{path}:{number}: value")
        records.append(record)
    return records


def values_by_point(path: Path) -> dict[tuple[str, str], float]:
    """Each value of a values file under its row and point; a row printed twice at one point is refused."""
    kept = {}
    for record in read_values(path):
        key = (record["row"], record["where"])
        if key in kept:
            raise PredictInputError(f"{path}: row {key[0]} at {key[1]} appears twice; run signoff sim again")
        kept[key] = record["value"]
    return kept


def row_value(records: list[dict], row: str, where: str, path: Path) -> float:
    found = [record for record in records if record["row"] == row and record["where"] == where]
    if len(found) != 1:
        raise PredictInputError(f"{path}: {len(found)} lines of row {row} at {where}, where exactly 1 is expected")
    if found[0]["netlist"] != "schematic":
        raise PredictInputError(f"{path}: row {row} at {where} ran on the {found[0]['netlist']} netlist; "
                                "the predictions are held on the schematic (--schematic)")
    return found[0]["value"]


def supply_at(records: list[dict], corner: str, path: Path) -> float:
    return row_value(records, SUPPLY_ROW, corner, path)


def read_printed(path: Path, names: tuple) -> dict[str, float]:
    if not path.is_file():
        raise PredictInputError(f"{path}: run log not found; run signoff sim again")
    printed = {}
    for line in path.read_text(errors="replace").splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in names:
            printed.setdefault(name.strip(), []).append(value.strip())
    figures = {}
    for name in names:
        values = printed.get(name, [])
        if len(values) != 1:
            raise PredictInputError(f"{path}: the bench printed {name} {len(values)} times, where exactly once is expected")
        try:
            figures[name] = finite(float(values[0]), f"{path}: {name}")
        except ValueError:
            raise PredictInputError(f"{path}: {name} = {values[0]!r} is not a number") from None
    return figures


def run_log(out: Path, bench: str, point: str) -> Path:
    return out / "spec" / bench / point / "run.log"


def read_corner(runs: Path, corner: str) -> dict[str, float]:
    core = runs / f"core_{corner}"
    values = core / "spec" / "values.csv"
    figures = {"idd_ua": supply_at(read_values(values), corner, values)}
    figures |= read_printed(run_log(core, "core", corner), PRINTED["core"])
    figures |= read_printed(run_log(runs / f"core_op_{corner}", "core_op", corner), PRINTED["core_op"])
    return figures


def read_trim(runs: Path, corner: str) -> dict:
    log = run_log(runs / f"trim_{corner}", "trim", corner)
    printed = read_printed(log, PRINTED["trim"])
    return {
        "iref_ua": [printed[f"iref_code_ua_{code}"] for code in range(CODES)],
        "code": trim_code(printed["code"], f"{log}: code"),
    }


def ctat_point(corner: str, code: int) -> str:
    return f"{corner}_{CODE_PARAMETER}_{float(code)}"


def read_ctat(runs: Path, corner: str, code: int, units: int) -> dict[str, float]:
    log = run_log(runs / f"{CTAT_BENCH}_{corner}", CTAT_BENCH, ctat_point(corner, code))
    printed = read_printed(log, ("code", "temp_c", UNITS_PRINTED, *CTAT_LIMITS_PCT, *CTAT_KEPT))
    if printed["code"] != code:
        raise PredictInputError(f"{log}: the {CTAT_BENCH} bench ran at code {printed['code']:g}, not at the predicted "
                                f"code {code}; run it with --at {CODE_PARAMETER}={code}")
    if abs(printed["temp_c"] - CTAT_TEMP) > 0.01:
        raise PredictInputError(f"{log}: the {CTAT_BENCH} bench ran at {printed['temp_c']:g} C, not at {CTAT_TEMP} C")
    if printed[UNITS_PRINTED] != units:
        raise PredictInputError(f"{log}: the {CTAT_BENCH} bench adds up {printed[UNITS_PRINTED]:g} units of M6 where "
                                f"the sizing has {units}; set M6_UNITS = {units} in benches/make_benches.py and run it")
    return {figure: printed[figure] for figure in (*CTAT_LIMITS_PCT, *CTAT_KEPT)}


def noise_point() -> str:
    return f"{NOISE_CORNER}_temp_{float(NOISE_TEMP)}"


def read_noise(runs: Path) -> float:
    log = runs / f"noise_{NOISE_CORNER}" / "spec" / "noise" / noise_point() / "command.log"
    printed = read_printed(log, (NOISE_PRINTED, "temp_c"))
    if printed["temp_c"] != NOISE_TEMP:
        raise PredictInputError(f"{log}: the noise bench ran at {printed['temp_c']:g} C, not at {NOISE_TEMP} C")
    return printed[NOISE_PRINTED]


def sample_logs(out: Path, bench: str) -> list[Path]:
    folder = out / "spec" / bench
    found = sorted(path.name for path in folder.glob(f"{SAMPLE_CORNER}_sample_*"))
    expected = sorted(f"{SAMPLE_CORNER}_sample_{sample}" for sample in range(1, SAMPLES + 1))
    if found != expected:
        raise PredictInputError(f"{folder}: {len(found)} sample runs where {SAMPLE_CORNER}_sample_1 to "
                                f"{SAMPLE_CORNER}_sample_{SAMPLES} are expected; run signoff sim again")
    return [run_log(out, bench, name) for name in expected]


def read_samples(out: Path) -> list[float]:
    values = out / "spec" / "values.csv"
    supply_at(read_values(values), SAMPLE_CORNER, values)
    return [read_printed(log, ("iref_ua",))["iref_ua"] for log in sample_logs(out, "core")]


def read_ratio_samples(out: Path) -> dict[str, list[float]]:
    values = out / "spec" / "values.csv"
    records = read_values(values)
    for row in RATIO_ROWS:
        row_value(records, row, f"{SAMPLE_CORNER}, sigma of {SAMPLES} samples", values)
    printed = [read_printed(log, RATIOS) for log in sample_logs(out, "match")]
    return {name: [sample[name] for sample in printed] for name in RATIOS}


def sigma_pct(samples: list[float]) -> float:
    mean = statistics.fmean(samples)
    if mean <= 0:
        raise PredictInputError(f"the mean IREF of the {len(samples)} samples is {mean:g} uA, so the core did not start")
    return statistics.stdev(samples) / mean * 100


def ratio_sigma_pct(samples: list[float]) -> float:
    return statistics.stdev(samples) * 100


def read_simulated(runs: Path, codes: dict[str, int], units: int) -> dict:
    ratios = read_ratio_samples(runs / "match")
    return {
        "core": {corner: read_corner(runs, corner) for corner in CORNERS},
        "ctat": {corner: read_ctat(runs, corner, codes[corner], units) for corner in CORNERS},
        "trim": {corner: read_trim(runs, corner) for corner in CORNERS},
        SIGMA_FIGURE: sigma_pct(read_samples(runs / "mc")),
        **{ratio_figure(name): ratio_sigma_pct(samples) for name, samples in ratios.items()},
        NOISE_FIGURE: read_noise(runs),
    }


# SIMULATION

def sim_command(config: str, bench: str, corner: str, out: Path, cores: int, samples: int = 0,
                temp: float | None = None, code: int | None = None) -> list[str]:
    command = ["signoff", "sim", config, bench, "--corner", corner, "--schematic", "-j", str(cores), "--out", str(out)]
    if samples:
        command += ["--samples", str(samples)]
    if temp is not None:
        command += ["--at", f"temp={temp}"]
    if code is not None:
        command += ["--at", f"{CODE_PARAMETER}={code}"]
    return command


def run_sim(command: list[str], log: Path) -> None:
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    with open(log, "w") as stream:
        try:
            done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  env=environment, check=False)
        except FileNotFoundError:
            raise PredictInputError("signoff is not on PATH; the prediction check needs the machine's signoff") from None
    if done.returncode != 0:
        raise PredictInputError(f"{' '.join(command)} exited {done.returncode}; see {log}")


def corner_calls(runs: Path, config: str) -> list[tuple[list[str], Path]]:
    return [
        (sim_command(config, bench, corner, runs / f"{bench}_{corner}", 1), runs / f"{bench}_{corner}.log")
        for corner in CORNERS
        for bench in PRINTED
    ]


def ctat_calls(runs: Path, config: str, codes: dict[str, int]) -> list[tuple[list[str], Path]]:
    return [
        (sim_command(config, CTAT_BENCH, corner, runs / f"{CTAT_BENCH}_{corner}", 1, code=codes[corner]),
         runs / f"{CTAT_BENCH}_{corner}.log")
        for corner in CORNERS
    ]


def noise_call(runs: Path, config: str) -> tuple[list[str], Path]:
    out = runs / f"noise_{NOISE_CORNER}"
    return sim_command(config, "noise", NOISE_CORNER, out, 1, temp=NOISE_TEMP), runs / f"noise_{NOISE_CORNER}.log"


def simulate(runs: Path, config: str, jobs: int, codes: dict[str, int]) -> None:
    runs.mkdir(parents=True, exist_ok=True)
    calls = [*corner_calls(runs, config), *ctat_calls(runs, config, codes), noise_call(runs, config)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outcomes = [pool.submit(run_sim, command, log) for command, log in calls]
    errors = [outcome.exception() for outcome in outcomes if outcome.exception()]
    if errors:
        raise errors[0]
    # The mismatch calls run after the pool, so that their own -j keeps to the same count of processes.
    run_sim(sim_command(config, "core", SAMPLE_CORNER, runs / "mc", jobs, SAMPLES), runs / "mc.log")
    run_sim(sim_command(config, "match", SAMPLE_CORNER, runs / "match", jobs, SAMPLES), runs / "match.log")


# ENTRY POINT

def job_count(text: str) -> int:
    count = int(text)
    if count < 1:
        raise argparse.ArgumentTypeError("must be at least 1")
    return count


def run(build: Path, config: str = CONFIG, jobs: int = JOBS, reuse: bool = False) -> int:
    sizing = build / "ref" / "sizing.json"
    runs = build / "predict"
    report = runs / "report.md"
    try:
        report.unlink(missing_ok=True)
        sized = load_sizing(sizing)
        # The CTAT figures, codes and units are read before any simulation, so that a stale sizing costs no runs.
        codes = ctat_codes(sized.get("corners"), str(sizing))
        units = follower_units(sized.get("counts"), str(sizing))
        ctat = predicted_ctat(sized.get("corners"), str(sizing))
        if not reuse:
            simulate(runs, config, jobs, codes)
        simulated = read_simulated(runs, codes, units)
        comparisons = compare(sized["predictions"], simulated, str(sizing), str(runs))
        comparisons += compare_ctat(ctat, simulated, str(runs))
        comparisons += compare_trim(sized.get("corners"), simulated, str(sizing), str(runs))
        comparisons += compare_ratios(sized, simulated, str(sizing), str(runs))
        comparisons += compare_noise(sized.get("corners"), simulated, str(sizing), str(runs))
    except PredictInputError as exc:
        print(f"predict: error: {exc}", file=sys.stderr)
        return 2
    (runs / "simulated.json").write_text(json.dumps(simulated, indent=2) + "\n")
    text = render(comparisons, (str(sizing), str(runs)))
    report.write_text(text)
    print(text, end="")
    return 0 if all(comparison.passed for comparison in comparisons) else 1


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m simbiasarray.predict",
                                     description="compare the sizing's predictions of ref_core, of the CTAT loop, of "
                                                 "the trim and of the output ratios with signoff sim")
    parser.add_argument("--build", type=Path, default=Path("build"), help="build folder (default build)")
    parser.add_argument("--config", default=CONFIG, help=f"signoff configuration (default {CONFIG})")
    parser.add_argument("--jobs", type=job_count, default=JOBS, help=f"signoff sim processes at once (default {JOBS})")
    parser.add_argument("--reuse", action="store_true", help="judge the runs already in BUILD/predict, simulate nothing")
    args = parser.parse_args(argv)
    return run(args.build, args.config, args.jobs, args.reuse)


if __name__ == "__main__":
    sys.exit(main())
