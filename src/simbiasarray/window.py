import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from simbiasarray.nodes import DEVICE, RawError, circuit_nodes, extremes, read_plots, signoff_dir
from simbiasarray.runner import RunError

LOWEST_V = -0.1
ABOVE_SUPPLY_V = 0.1  # highest node is VDD plus this
SUPPLY_UA = 60.0
SUPPLY = ("i(vdd)", "vdd#branch")
RAIL = "v(vdd)"
CODE = "window_code"
TEMPERATURE = "v(temp_probe)"
POINTS = "points.raw"


@dataclass
class Point:
    index: int
    code: float | None
    celsius: float | None
    vdd: float
    supply_ua: float
    lowest: tuple[float, str]
    highest: tuple[float, str]

    def where(self, total: int) -> str:
        parts = [f"operating point {self.index + 1} of {total}"]
        if self.code is not None:
            parts.append(f"code {self.code:g}")
        if self.celsius is not None:
            parts.append(f"{self.celsius:g} C")
        parts.append(f"VDD {self.vdd:g} V")
        return ", ".join(parts)

    def faults(self) -> list[str]:
        found = []
        low, low_node = self.lowest
        high, high_node = self.highest
        if low < LOWEST_V:
            found.append(f"{node_name(low_node)} at {low:.4g} V, below {LOWEST_V:g} V")
        if high > self.vdd + ABOVE_SUPPLY_V:
            found.append(f"{node_name(high_node)} at {high:.4g} V, above VDD + {ABOVE_SUPPLY_V:g} V")
        if self.supply_ua > SUPPLY_UA:
            found.append(f"supply current {self.supply_ua:.4g} uA, over {SUPPLY_UA:g} uA")
        return found


def node_name(vector: str) -> str:
    return vector[2:-1] if vector.startswith("v(") and vector.endswith(")") else vector


# OPERATING POINTS

def column(names: list[str], wanted: tuple[str, ...], path: Path, index: int, required: bool = True) -> int | None:
    for name in wanted:
        if name in names:
            return names.index(name)
    if required:
        raise RawError(f"{path}: plot {index + 1} has no {' or '.join(wanted)}; write the whole operating point")
    return None


def point(index: int, names: list[str], values: np.ndarray, path: Path) -> Point:
    if values.shape[0] != 1:
        raise RawError(f"{path}: plot {index + 1} holds {values.shape[0]} points, an operating point holds one")
    row = values[0]
    if not any(names[at].startswith(f"v({DEVICE}") for at in circuit_nodes(names)):
        raise RawError(f"{path}: plot {index + 1} has no node of the block under test (v({DEVICE}...))")
    highest, lowest = extremes(names, values, path)
    code = column(names, (CODE,), path, index, required=False)
    celsius = column(names, (TEMPERATURE,), path, index, required=False)
    return Point(
        index=index,
        code=None if code is None else float(row[code]),
        celsius=None if celsius is None else float(row[celsius]),
        vdd=float(row[column(names, (RAIL,), path, index)]),
        supply_ua=-float(row[column(names, SUPPLY, path, index)]) * 1e6,
        lowest=lowest,
        highest=highest,
    )


def points(path: Path) -> list[Point]:
    return [point(index, names, values, path) for index, (names, values) in enumerate(read_plots(path))]


def judge(path: Path) -> tuple[list[Point], list[str]]:
    found = points(path)
    faults = [f"{entry.where(len(found))}: {fault}" for entry in found for fault in entry.faults()]
    return found, faults


def require_inside(path: Path) -> int:
    """For the command benches: the count of points when all are inside, which deletes the file, else a failed run."""
    try:
        found, faults = judge(path)
    except RawError as error:
        raise RunError(f"dc window: {error}") from None
    if faults:
        raise RunError(f"dc window: {faults[0]} ({len(faults)} outside in all); the run is void, {path} is kept")
    path.unlink()
    return len(found)


# ENTRY POINT

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="simbiasarray.window",
        description=f"void a run whose operating points leave the DC window: every node of the block within "
                    f"{LOWEST_V:g} V and VDD + {ABOVE_SUPPLY_V:g} V, supply current under {SUPPLY_UA:g} uA")
    parser.add_argument("raw", nargs="?", default=POINTS,
                        help=f"binary raw file of the operating points, relative to $SIGNOFF_DIR (default {POINTS})")
    parser.add_argument("--remove", action="store_true", help="delete the raw file when every point is inside")
    args = parser.parse_args(argv)
    try:
        path = signoff_dir() / args.raw
        found, faults = judge(path)
    except RawError as error:
        print(f"dc window: {error}", file=sys.stderr)
        return 2
    least = min(entry.lowest for entry in found)
    most = max(entry.highest[0] - entry.vdd for entry in found)
    supply = max(entry.supply_ua for entry in found)
    print(f"dc window: {len(found)} operating points, lowest node {least[0]:.4g} V ({node_name(least[1])}), "
          f"highest {most:+.4g} V from VDD, supply at most {supply:.4g} uA")
    if faults:
        for fault in faults:
            print(f"dc window: {fault}", file=sys.stderr)
        print(f"dc window: the run is void, because an operating point lies outside the window; {path} is kept",
              file=sys.stderr)
        return 1
    if args.remove:
        path.unlink()
    return 0


if __name__ == "__main__":
    sys.exit(main())
