import math
from pathlib import Path

import numpy as np

from simbiasarray.corners import model_lines
from simbiasarray.netlist import block_devices
from simbiasarray.runner import RunError, plausible, run_many

POINTS = 29
RANGE = (0.55, 1.7)  # of the nominal resistance
OUT_VOLTS = 1.0
PFET_HANDLE = "m.{device}.msky130_fd_pr__pfet_g5v0d10v5"
NODESETS = {"gp": 2.0, "gn": 0.9, "s2": 0.05, "gc": 2.0, "y": 1.6, "e": 0.65, "x": 0.65, "vc": 1.2, "vb": 2.2,
            "ciref": 2.3, "ciout1": 2.3, "ciout2": 2.3, "sensep": 0.05, "sensec": 0.05}
LOOPS = {"p": ("rrp", "s2", "xopiref_1", "out_ptat"), "c": ("rrc", "x", "xociref_1", "out_ctat")}


class SizingCurveError(RuntimeError):
    pass


# DECK

def sweep_ohms(nominal: float) -> np.ndarray:
    return np.geomspace(nominal * RANGE[0], nominal * RANGE[1], POINTS)


def block_lines(sizing: dict, r_p: float, r_c: float) -> list[str]:
    """The block with each string as one resistor and no trim switch."""
    bare = {**sizing, "strings": {name: {**string, "pieces": []} for name, string in sizing["strings"].items()}}
    devices = [line for line in block_devices(bare) if not line.startswith("*")]
    return [*devices, f"RRP S2 VSS {r_p:.6g}", f"RRC X VSS {r_c:.6g}"]


def curve_deck(corner: str, sizing: dict, vdd: float, r_p: float, r_c: float) -> tuple[str, list[dict]]:
    lines = [
        f"trim curves of ref at {corner}, 27 C: each loop's share of IREF against its resistance",
        model_lines(corner),
        f"vdd VDD 0 {vdd:g}",
        "vss VSS 0 0",
        "vsuvss SUVSS 0 0",
        *(f"vhold_{name} {name} 0 {OUT_VOLTS:g}" for name in ("IREF", "IOUT1", "IOUT2")),
        *block_lines(sizing, r_p, r_c),
        ".nodeset " + " ".join(f"v({node})={value}" for node, value in NODESETS.items()),
        ".control",
        "set temp=27",
    ]
    expected = []
    for loop, (resistor, top, device, count) in LOOPS.items():
        nominal = r_p if loop == "p" else r_c
        units = sizing["counts"][count]
        handle = PFET_HANDLE.format(device=device)
        for ohm in sweep_ohms(nominal):
            value = f"{ohm:.6g}"
            lines += [
                f"alter {resistor} {value}",
                "op",
                f"let loop_a = v({top}) / {value}",
                f"let share_a = {units} * abs(@{handle}[id])",
                f'echo "row loop={loop} ohm={value} loop_a=$&loop_a share_a=$&share_a"',
            ]
            expected.append({"loop": loop, "ohm": value})
        lines.append(f"alter {resistor} {nominal:.6g}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", expected


# CURVES

class SimulatedCurve:
    """One loop's share of IREF against its resistance, from ngspice at one corner and 27 C."""

    def __init__(self, rows: list[dict], loop: str, where: str):
        points = sorted((float(row["ohm"]), row["share_a"]) for row in rows if row["loop"] == loop)
        if len(points) != POINTS:
            raise SizingCurveError(f"{where}: {len(points)} points of the {loop} curve, expected {POINTS}")
        self.ohms = np.array([ohm for ohm, _ in points])
        self.currents = np.array([current for _, current in points])
        if np.any(np.diff(self.currents) >= 0):
            raise SizingCurveError(f"{where}: the {loop} loop's share of IREF does not fall as its resistance rises")

    def __call__(self, ohm: float) -> float:
        if not self.ohms[0] <= ohm <= self.ohms[-1]:
            raise SizingCurveError(f"trim search: {ohm:.0f} ohm is outside the simulated range "
                                   f"{self.ohms[0]:.0f} to {self.ohms[-1]:.0f} ohm")
        return float(np.exp(np.interp(math.log(ohm), np.log(self.ohms), np.log(self.currents))))


def simulated_curves(corners: list[str], sizing: dict, vdd: float, r_p: float, r_c: float, runs: Path,
                     workers: int) -> dict:
    jobs = {}
    for corner in corners:
        deck, expected = curve_deck(corner, sizing, vdd, r_p, r_c)
        jobs[corner] = (deck, Path(runs) / corner, expected)

    def finish(corner, rows):
        where = f"{Path(runs) / corner / 'run.log'}"
        # a loop that settled off its operating point carries milliamps or nothing
        plausible(rows, "loop_a", 1e-8, 2e-5, where)
        plausible(rows, "share_a", 1e-8, 2e-5, where)
        return {loop: SimulatedCurve(rows, loop, where) for loop in LOOPS}

    try:
        return run_many(jobs, workers, finish)
    except RunError as problem:
        raise SizingCurveError(f"trim curves: {problem}") from problem
