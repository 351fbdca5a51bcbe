#!/usr/bin/env python3
import argparse
import itertools
import re
import shutil
import subprocess
import sys
from pathlib import Path

from simbiasarray.predict import PredictInputError, read_printed, run_log, values_by_point

CONFIG = "signoff/ref.toml"
SOURCE = Path("build/ref")
OUT = Path("build/study/startup_removed")
REPORT = OUT / "startup_removed.md"
RAMPS = ("1u", "10u", "100u", "1m")
TEMPS = (-40, 27, 125)
CORNERS = ("tt", "ss", "ff", "sf", "fs", "ff_rhigh", "ss_rlow")
ZERO_UA = 0.05  # IREF under 1 % of 5 uA counts as staying at zero
STARTUP_DEVICES = ("XSUP_", "XSUC_")
ROWS = {"dc_ua": "startup_dc", "settle_error_pct": "startup_settle"}  # figure: the row whose value signoff keeps


class StudyError(RuntimeError):
    pass


# NETLIST WITHOUT START-UP DEVICES

def removed_copy(source: Path, folder: Path) -> int:
    netlist = source / "netlist" / "ref.spice"
    parameters = source / "bench_parameters.spice"
    for path in (netlist, parameters):
        if not path.is_file():
            raise StudyError(f"{path}: not found; run make size first")
    lines = netlist.read_text().splitlines()
    kept = [line for line in lines if not line.startswith(STARTUP_DEVICES)]
    dropped = len(lines) - len(kept)
    if dropped != len(STARTUP_DEVICES):
        raise StudyError(f"{netlist}: {dropped} start-up devices found, {len(STARTUP_DEVICES)} expected")
    (folder / "netlist").mkdir(parents=True, exist_ok=True)
    (folder / "netlist" / "ref.spice").write_text("\n".join(kept) + "\n")
    shutil.copy(parameters, folder / "bench_parameters.spice")
    return dropped


# RUN AND TABLE

def simulate(folder: Path, jobs: int) -> tuple[Path, Path]:
    out = folder / "sim"
    log = folder / "sim.log"
    # A values file left by an earlier run would stand in for the runs of this one
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, "startup", "--schematic", "-D", f"build={folder}",
               "--corner", ",".join(CORNERS),
               "--at", f"ramp={','.join(RAMPS)}", "--at", f"temp={','.join(str(temp) for temp in TEMPS)}",
               "-j", str(jobs), "--out", str(out)]
    try:
        with open(log, "w") as stream:
            done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, check=False)
    except FileNotFoundError:
        raise StudyError("signoff is not on PATH; the study runs the machine's signoff sim") from None
    # Exit 1 is the missed startup_settle row that the study expects; a failed run shows as a missing value
    if done.returncode not in (0, 1):
        raise StudyError(f"{' '.join(command)} exited {done.returncode}; see {log}")
    return out, log


def point_where(corner: str, ramp: str, temp: int) -> str:
    # signoff names a point by its corner and the --at values in the order of their names
    return f"{corner} ramp={ramp} temp={float(temp)}"


def point_folder(where: str) -> str:
    return re.sub(r"[^\w.+-]", "_", where)


def kept_values(out: Path) -> dict[tuple[str, str], float]:
    try:
        return values_by_point(out / "spec" / "values.csv")
    except PredictInputError as error:
        raise StudyError(str(error)) from None


def read_points(out: Path, log: Path) -> dict[tuple, dict[str, float]]:
    kept = kept_values(out)
    points, silent = {}, []
    for corner, ramp, temp in itertools.product(CORNERS, RAMPS, TEMPS):
        where = point_where(corner, ramp, temp)
        if any((row, where) not in kept for row in ROWS.values()):
            silent.append(where)
            continue
        figures = {figure: kept[(row, where)] for figure, row in ROWS.items()}
        try:
            figures |= read_printed(run_log(out, "startup", point_folder(where)), ("iref_ua",))
        except PredictInputError as error:
            raise StudyError(str(error)) from None
        points[(corner, ramp, temp)] = figures
    if silent:
        total = len(CORNERS) * len(RAMPS) * len(TEMPS)
        raise StudyError(f"{out / 'spec' / 'values.csv'}: {len(silent)} of {total} runs gave no value "
                         f"({', '.join(silent[:3])}{', ...' * (len(silent) > 3)}), so they failed or a check voided "
                         f"them; {log} gives each reason, and each run's folder under {out / 'spec' / 'startup'} "
                         "keeps its run.log and post.log. Mend the cause and run the study again")
    return points


def table(points: dict[tuple, dict[str, float]]) -> tuple[list[str], list[tuple]]:
    lines = ["| corner | temp C | " + " | ".join(f"IREF uA, {ramp}s ramp" for ramp in RAMPS) + " |",
             "|---|---|" + "---|" * len(RAMPS)]
    zero = []
    for corner in CORNERS:
        for temp in TEMPS:
            cells = []
            for ramp in RAMPS:
                iref = points[(corner, ramp, temp)]["iref_ua"]
                cells.append(f"{iref:.4g}")
                if abs(iref) < ZERO_UA:
                    zero.append((corner, ramp, temp))
            lines.append(f"| {corner} | {temp} | " + " | ".join(cells) + " |")
    return lines, zero


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="start-up bench on ref with its start-up devices removed")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    args = parser.parse_args(argv)
    try:
        removed_copy(SOURCE, OUT)
        lines, zero = table(read_points(*simulate(OUT, args.jobs)))
    except StudyError as error:
        print(f"startup_removed: {error}", file=sys.stderr)
        return 2
    text = [f"IREF after the start-up bench with {', '.join(name.rstrip('_') for name in STARTUP_DEVICES)} removed.", "",
            *lines, "", f"{len(zero)} of {len(CORNERS) * len(TEMPS) * len(RAMPS)} runs stay at zero (IREF under "
            f"{ZERO_UA} uA):", *[f"- {corner}, {ramp}s ramp, {temp} C" for corner, ramp, temp in zero]]
    REPORT.write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 0 if zero else 1


if __name__ == "__main__":
    sys.exit(main())
