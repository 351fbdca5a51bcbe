import argparse
import sys
import tomllib
from pathlib import Path

from simbiasarray.predict import PredictInputError
from simbiasarray.predict import read_values as read_run_values


class ResultsError(Exception):
    pass


# INPUTS

LIMITS_FILE = Path("signoff/ref.limits.toml")


def read_corners(path: Path = LIMITS_FILE) -> list[str]:
    """The locked corners in the order the limits file gives them."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise ResultsError(f"{path}: cannot read its [[corner]] entries ({exc})") from None
    corners = [entry.get("name") for entry in data.get("corner", [])]
    if not corners or not all(isinstance(name, str) for name in corners):
        raise ResultsError(f"{path}: no [[corner]] entries with a name")
    return corners


def read_values(path: Path, corners: list[str] | None = None) -> list[dict]:
    """signoff's spec/values.csv, each line with the corner and the point of its place."""
    corners = read_corners() if corners is None else corners
    try:
        values = read_run_values(Path(path))
    except PredictInputError as exc:
        raise ResultsError(str(exc)) from None
    for number, entry in enumerate(values, start=2):
        corner, _, point = entry["where"].partition(" ")
        corner = corner.removesuffix(",")  # a sample row reads "tt, sigma of 30 samples"
        if corner not in corners:
            raise ResultsError(f"{path}, line {number}: {corner!r} is not a locked corner")
        entry["corner"], entry["point"] = corner, point
    return values


def read_limits(paths: list[Path]) -> dict:
    limits = {}
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as exc:
            raise ResultsError(f"{path}: cannot read its [[spec]] rows ({exc})") from None
        for row in data.get("spec", []):
            limits[row["name"]] = {key: row[key] for key in ("min", "max") if key in row}
    return limits


# REDUCTION

def margin(value: float, bounds: dict) -> float:
    """Distance inside the nearer bound, negative when outside."""
    sides = []
    if "min" in bounds:
        sides.append(value - bounds["min"])
    if "max" in bounds:
        sides.append(bounds["max"] - value)
    if not sides:
        raise ResultsError(f"a row with no min and no max: {bounds}")
    return min(sides)


def worst(entries: list[dict], bounds: dict) -> dict:
    return min(entries, key=lambda entry: margin(entry["value"], bounds))


def table(values: list[dict], limits: dict, rows: list[str], corners: list[str] | None = None) -> list[dict]:
    corners = read_corners() if corners is None else corners
    lines = []
    for row in rows:
        if row not in limits:
            raise ResultsError(f"row {row} has no limits in the configuration")
        entries = [entry for entry in values if entry["row"] == row]
        if not entries:
            raise ResultsError(f"row {row} has no value in the run")
        cells = {}
        for corner in corners:
            at_corner = [entry for entry in entries if entry["corner"] == corner]
            if at_corner:
                cells[corner] = worst(at_corner, limits[row])
        lines.append({"row": row, "bounds": limits[row], "unit": entries[0]["unit"], "cells": cells,
                      "worst": worst(entries, limits[row])})
    return lines


# REPORT

def bounds_text(bounds: dict, unit: str) -> str:
    parts = []
    if "min" in bounds:
        parts.append(f"at least {bounds['min']:g}")
    if "max" in bounds:
        parts.append(f"at most {bounds['max']:g}")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def markdown(lines: list[dict], corners: list[str] | None = None) -> str:
    corners = [corner for corner in (read_corners() if corners is None else corners)
               if any(corner in line["cells"] for line in lines)]
    out = ["| Row | Limit | " + " | ".join(corners) + " | Worst |", "|---|---|" + "---:|" * (len(corners) + 1)]
    for line in lines:
        cells = []
        for corner in corners:
            entry = line["cells"].get(corner)
            cells.append("" if entry is None else f"{entry['value']:.4g}" + (f" ({entry['point']})" if entry["point"] else ""))
        worst_entry = line["worst"]
        worst_text = f"{worst_entry['value']:.4g} at {worst_entry['where']}, margin {margin(worst_entry['value'], line['bounds']):.3g}"
        out.append(f"| {line['row']} | {bounds_text(line['bounds'], line['unit'])} | " + " | ".join(cells) + f" | {worst_text} |")
    return "\n".join(out) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m simbiasarray.results",
                                     description="table of each row's figure at every corner from a signoff run")
    parser.add_argument("values", type=Path, help="spec/values.csv of the run")
    parser.add_argument("--config", type=Path, nargs="+", default=[LIMITS_FILE, Path("signoff/ref.toml")],
                        help="the limits file first, whose [[corner]] entries give the corners, then the configuration")
    parser.add_argument("--rows", nargs="+", required=True)
    args = parser.parse_args(argv)
    try:
        corners = read_corners(args.config[0])
        lines = table(read_values(args.values, corners), read_limits(args.config), args.rows, corners)
    except ResultsError as exc:
        print(f"results: {exc}", file=sys.stderr)
        return 2
    sys.stdout.write(markdown(lines, corners))
    return 0


if __name__ == "__main__":
    sys.exit(main())
