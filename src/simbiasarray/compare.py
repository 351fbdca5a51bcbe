import argparse
import re
import subprocess
import sys
from pathlib import Path

from .kit import kit_file, require_tool

CELLS = ["ref_pair", "ref_mirror", "ref_rp", "ref_pnp", "ref_core"]


class CompareError(RuntimeError):
    pass


def read_subcircuit(path: Path, cell: str) -> list:
    if not path.is_file():
        raise CompareError(f"{path}: netlist not found")
    lines, inside, seen = [], False, False
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, seen = True, True
        if inside:
            lines.append(line)
        if words[0].lower() == ".ends" and inside:
            inside = False
    if not seen:
        raise CompareError(f"{path}: no subcircuit {cell}")
    if inside:
        raise CompareError(f"{path}: subcircuit {cell} has no .ends")
    return lines


def drop_shorted(lines: list) -> tuple:
    """Remove kit devices whose pins all sit on one net, as the array's dummies do."""
    kept, dropped = [], 0
    for line in lines:
        words = line.split()
        if words[0][0] in "Xx" and len(words) > 2:
            nodes = [w for w in words[1:] if "=" not in w][:-1]
            if len(nodes) >= 2 and len(set(nodes)) == 1 and not any(n in CELLS for n in words):
                dropped += 1
                continue
        kept.append(line)
    return kept, dropped


def verdict(report: str) -> bool:
    if "Final result:" not in report:
        raise CompareError("netgen wrote no final result")
    final = report[report.rindex("Final result:"):].splitlines()[0]
    matched = bool(re.search(r"Circuits match uniquely|Netlists match", final))
    # netgen merges parallel units and then reports a wrong unit count only as a property error
    return matched and "do not match" not in report and "Property errors were found" not in report


def compare_cell(cell: str, layout_netlist: Path, schematic: Path, folder: Path, setup: Path, subcells: list) -> tuple:
    folder.mkdir(parents=True, exist_ok=True)
    layout_lines, dropped = drop_shorted(read_subcircuit(layout_netlist, cell))
    schematic_lines = read_subcircuit(schematic, cell)
    layout_copy = folder / f"{cell}.layout.spice"
    schematic_copy = folder / f"{cell}.schematic.spice"
    prefix_layout, prefix_schematic = [], []
    for sub in subcells:
        prefix_layout += drop_shorted(read_subcircuit(layout_netlist.parent / f"{sub}.spice", sub))[0]
        prefix_schematic += read_subcircuit(schematic.parent / f"{sub}.spice", sub)
    layout_copy.write_text("\n".join(prefix_layout + layout_lines) + "\n")
    schematic_copy.write_text("\n".join(prefix_schematic + schematic_lines) + "\n")
    report = folder / f"{cell}.out"
    if report.exists():
        report.unlink()
    result = subprocess.run(
        ["netgen", "-batch", "lvs", f"{layout_copy} {cell}", f"{schematic_copy} {cell}", str(setup), str(report)],
        capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    (folder / f"{cell}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CompareError(f"{cell}: netgen exited {result.returncode}; see {folder / (cell + '.log')}")
    if not report.is_file():
        raise CompareError(f"{cell}: netgen wrote no report")
    return verdict(report.read_text()), dropped


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m simbiasarray.compare",
                                     description="netgen between the tiler's array netlists and the schematic")
    parser.add_argument("--build", default="build/ref")
    parser.add_argument("--cells", default=",".join(CELLS))
    args = parser.parse_args(argv)
    build = Path(args.build)
    try:
        require_tool("netgen", CompareError)
        setup = kit_file("libs.tech/netgen/sky130A_setup.tcl", CompareError, "the netgen compare")
        failed = []
        for cell in args.cells.split(","):
            subcells = CELLS[:3] if cell == "ref_core" else []
            same, dropped = compare_cell(cell, build / "array" / f"{cell}.spice", build / "netlist" / f"{cell}.spice",
                                         build / "compare", setup, subcells)
            print(f"compare {cell}: {'match' if same else 'MISMATCH'} ({dropped} shorted dummies left out)")
            if not same:
                failed.append(cell)
    except CompareError as error:
        print(f"compare: error: {error}", file=sys.stderr)
        return 2
    if failed:
        print(f"compare: {len(failed)} cell(s) differ from the schematic: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
