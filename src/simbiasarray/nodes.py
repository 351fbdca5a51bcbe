import argparse
import os
import sys
from pathlib import Path

import numpy as np

LOWEST_V = -0.5
HIGHEST_V = 4.0
PINS = ("vdd", "suvss", "iref", "iout1", "iout2", "trim0", "trim1", "trim2", "trim3")
DEVICE = "xdut."


class RawError(RuntimeError):
    pass


# RAW FILE

def header_value(lines: list[str], key: str, path: Path) -> str:
    for line in lines:
        if line.startswith(f"{key}:"):
            return line.split(":", 1)[1].strip()
    raise RawError(f"{path}: no '{key}:' line in the header; write the plot with ngspice's write command")


def count(text: str, key: str, path: Path) -> int:
    try:
        value = int(text)
    except ValueError:
        raise RawError(f"{path}: '{key}: {text}' is not a count") from None
    if value < 1:
        raise RawError(f"{path}: '{key}: {value}' holds nothing")
    return value


def read_plots(path: Path) -> list[tuple[list[str], np.ndarray]]:
    """Every real plot of a binary raw file, in the order written; appended plots follow one another."""
    if not path.is_file():
        raise RawError(f"{path}: raw file not found; the bench must write it with ngspice's write command")
    data = path.read_bytes()
    plots = []
    offset = 0
    while offset < len(data):
        marker = data.find(b"Binary:\n", offset)
        if marker < 0:
            raise RawError(f"{path}: no 'Binary:' section after byte {offset}; write it with filetype binary")
        lines = data[offset:marker].decode("ascii", "replace").splitlines()
        if "complex" in header_value(lines, "Flags", path):
            raise RawError(f"{path}: a complex plot; the node check reads real plots")
        variables = count(header_value(lines, "No. Variables", path), "No. Variables", path)
        points = count(header_value(lines, "No. Points", path), "No. Points", path)
        try:
            start = lines.index("Variables:") + 1
        except ValueError:
            raise RawError(f"{path}: no 'Variables:' list in the header") from None
        names = []
        for line in lines[start:start + variables]:
            fields = line.split()
            if len(fields) < 3:
                raise RawError(f"{path}: garbled variable line '{line}'")
            names.append(fields[1].lower())
        if len(names) != variables:
            raise RawError(f"{path}: {len(names)} variables listed, {variables} announced")
        begin = marker + len(b"Binary:\n")
        end = begin + 8 * variables * points
        if end > len(data):
            raise RawError(f"{path}: {len(data) - begin} bytes of values, {8 * variables * points} expected; "
                           "the run was cut short")
        values = np.frombuffer(data[begin:end], dtype="<f8").reshape(points, variables)
        if not np.all(np.isfinite(values)):
            raise RawError(f"{path}: a value is not finite")
        plots.append((names, values))
        offset = end
    if not plots:
        raise RawError(f"{path}: the raw file is empty")
    return plots


def read_raw(path: Path) -> tuple[list[str], np.ndarray]:
    plots = read_plots(path)
    if len(plots) != 1:
        raise RawError(f"{path}: {len(plots)} plots, one transient expected")
    return plots[0]


def signoff_dir() -> Path:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RawError("SIGNOFF_DIR is not set; run the check as a post of a signoff bench, or set it to the run's folder")
    return Path(folder)


# NODE RANGE

def circuit_nodes(names: list[str]) -> list[int]:
    wanted = {f"v({pin})" for pin in PINS}
    return [index for index, name in enumerate(names) if name.startswith(f"v({DEVICE}") or name in wanted]


def extremes(names: list[str], values: np.ndarray, path: Path) -> tuple[tuple[float, str], tuple[float, str]]:
    columns = circuit_nodes(names)
    if not columns:
        raise RawError(f"{path}: no node of the block under test (v({DEVICE}...)) in the plot")
    highest = max(columns, key=lambda index: values[:, index].max())
    lowest = min(columns, key=lambda index: values[:, index].min())
    return (float(values[:, highest].max()), names[highest]), (float(values[:, lowest].min()), names[lowest])


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="simbiasarray.nodes",
                                     description="print the highest and lowest node voltage of a transient and fail "
                                                 f"outside {LOWEST_V} V to {HIGHEST_V} V")
    parser.add_argument("raw", help="binary raw file, relative to $SIGNOFF_DIR")
    parser.add_argument("--remove", action="store_true", help="delete the raw file when every node is inside the range")
    args = parser.parse_args(argv)
    try:
        path = signoff_dir() / args.raw
        names, values = read_raw(path)
        (high, high_node), (low, low_node) = extremes(names, values, path)
    except RawError as error:
        print(f"node check: {error}", file=sys.stderr)
        return 2
    print(f"node_high_v = {high:.6g}")
    print(f"node_low_v = {low:.6g}")
    print(f"node check: highest {high_node} {high:.4g} V, lowest {low_node} {low:.4g} V")
    if high > HIGHEST_V or low < LOWEST_V:
        print(f"node check: a node left {LOWEST_V} V to {HIGHEST_V} V, so the run is not physical; {path} is kept",
              file=sys.stderr)
        return 1
    if args.remove:
        path.unlink()
    return 0


if __name__ == "__main__":
    sys.exit(main())
