#!/usr/bin/env python3
import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from simbiasarray.predict import PredictInputError, read_printed, run_log

CONFIG = "signoff/ref.toml"
SOURCE = Path("build/ref")
OUT = Path("build/study/startup_removed")
REPORT = OUT / "startup_removed.md"
RAMPS = ("1u", "10u", "100u", "1m")
TEMPS = (-40, 27, 125)
CORNERS = ("tt", "ss", "ff", "sf", "fs", "ff_rhigh", "ss_rlow")
ZERO_UA = 0.05  # IREF under 1 % of 5 uA counts as staying at zero
STARTUP_DEVICES = ("XSUP_", "XSUC_")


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

def simulate(folder: Path, jobs: int) -> Path:
    out = folder / "sim"
    command = ["signoff", "sim", CONFIG, "startup", "--schematic", "-D", f"build={folder}",
               "--at", f"ramp={','.join(RAMPS)}", "--at", f"temp={','.join(str(temp) for temp in TEMPS)}",
               "-j", str(jobs), "--out", str(out)]
    with open(folder / "sim.log", "w") as log:
        subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, check=False)
    return out


def read_points(out: Path) -> dict[tuple, dict[str, float]]:
    points = {}
    for corner in CORNERS:
        for ramp in RAMPS:
            for temp in TEMPS:
                log = run_log(out, "startup", f"{corner}_ramp_{ramp}_temp_{float(temp)}")
                try:
                    points[(corner, ramp, temp)] = read_printed(log, ("iref_ua", "dc_ua", "settle_error_pct"))
                except PredictInputError as error:
                    raise StudyError(str(error)) from None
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
        lines, zero = table(read_points(simulate(OUT, args.jobs)))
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
