import argparse
import json
import math
import os
import shlex
import shutil
import sys
import time
from pathlib import Path

import numpy as np

from .corners import (
    CORNERS, LIBRARY, LOCKED_CORNERS, PNP, PNP_MODEL, TEMPS,
    KitError, combined_card, device_card, mismatch, model_lines, pnp_parameters,
)
from .kit import kit_file
from .runner import RunError, canonical, plausible, run_many

DEVICES = ("nfet", "pfet")
QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "cgg", "cgs")
SCALED = ("id", "gm", "gds", "gmbs", "cgg", "cgs")
BOLTZMANN = 1.380649e-23
CHECK_OHM = 10e3  # plain resistor of the noise density check
CHECK_TOLERANCE = 0.01
CURRENT_LIMIT_A = 0.01  # a single table device carries a few milliamps at most
LENGTH_TOLERANCE = 1e-9
CURRENT_TOLERANCE = 1e-9  # relative
PNP_READINGS = ("combined", "device")
PNP_VBE = (0.3, 1.0)  # V, the plausible base-emitter voltages of the table
OPTIONAL = ("pnp_currents",)  # a grid without them takes those of default_grid()
CAPACITANCE_ONLY = (  # kit parameters that the per-device pnp model uses in its junction capacitances alone
    "sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult",
    "sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult",
    "sky130_fd_pr__pfet_01v8__ajunction_mult",
    "sky130_fd_pr__pfet_01v8__pjunction_mult",
)


class GridError(ValueError):
    pass


class TableError(RuntimeError):
    pass


# GRID

def default_grid() -> dict:
    return {
        "nfet": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "w": 5.0, "lengths": [0.5, 1.0, 2.0, 4.0]},
        "pfet": {"model": "sky130_fd_pr__pfet_g5v0d10v5", "w": 5.0, "lengths": [1.0, 4.0, 8.0]},
        "vgs": [0.0, 3.3, 0.02],  # 0.01 V steps took 6.5 min on 2 workers, so every second one is kept
        "vds": [0.05, 0.2, 0.5, 1.0, 2.0],
        "vsb": [0.0, 0.25, 0.5, 1.0],
        "noise_vgs": [0.5, 2.0, 0.1],
        "noise_vds": 1.0,
        "noise_frequencies": [10.0, 1.0e6],
        "resistors": {"sky130_fd_pr__res_xhigh_po_0p35": 0.35, "sky130_fd_pr__res_high_po_1p41": 1.41},
        "resistor_lengths": [0.5, 1.0, 2.0, 5.0, 10.0, 20.0],
        "resistor_volts": 0.1,
        "pnp_currents": [1e-7, 2e-7, 5e-7, 1e-6, 2e-6, 5e-6, 1e-5, 2e-5],  # A into the emitter
    }


def positive(key: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise GridError(f"grid {key} is {value!r}, give a positive number")
    return float(value)


def values(found, key: str, allow_zero: bool = False) -> list[float]:
    if not isinstance(found, list) or not found:
        raise GridError(f"grid {key} is {found!r}, give a list of numbers")
    numbers = []
    for value in found:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 or (value == 0 and not allow_zero):
            raise GridError(f"grid {key} holds {value!r}, give {'non-negative' if allow_zero else 'positive'} numbers")
        numbers.append(float(value))
    if len({canonical(value) for value in numbers}) != len(numbers):
        raise GridError(f"grid {key} names a value twice, give each once")
    return numbers


def sweep(grid: dict, key: str) -> np.ndarray:
    found = grid.get(key)
    if not isinstance(found, list) or len(found) != 3 or not all(isinstance(value, (int, float)) for value in found):
        raise GridError(f"grid {key} is {found!r}, give [start, stop, step] in volts")
    start, stop, step = map(float, found)
    if start < 0 or stop <= start or step <= 0:
        raise GridError(f"grid {key} is {found!r}, give 0 <= start < stop and a positive step")
    count = (stop - start) / step
    if abs(count - round(count)) > 1e-6:
        raise GridError(f"grid {key}: ({stop:g} - {start:g}) / {step:g} is not a whole number of steps, change the step")
    return np.round(start + step * np.arange(round(count) + 1), 9)


def check_grid(grid: dict) -> dict:
    if not isinstance(grid, dict):
        raise GridError("the grid must be a JSON object with the keys of default_grid()")
    missing = sorted(set(default_grid()) - set(grid) - set(OPTIONAL))
    if missing:
        raise GridError(f"grid has no {', '.join(missing)}, add them as in default_grid()")
    for device in DEVICES:
        entry = grid[device]
        if not isinstance(entry, dict) or not isinstance(entry.get("model"), str) or not entry["model"]:
            raise GridError(f"grid {device} needs a model name, a width w and lengths")
        positive(f"{device}.w", entry.get("w"))
        values(entry.get("lengths"), f"{device}.lengths")
    for key in ("vds", "resistor_lengths"):
        values(grid[key], key)
    values(grid["vsb"], "vsb", allow_zero=True)
    sweep(grid, "vgs")
    sweep(grid, "noise_vgs")
    positive("noise_vds", grid["noise_vds"])
    positive("resistor_volts", grid["resistor_volts"])
    frequencies = values(grid["noise_frequencies"], "noise_frequencies")
    if len(frequencies) != 2:
        raise GridError(f"grid noise_frequencies is {grid['noise_frequencies']!r}, give two frequencies in Hz")
    resistors = grid["resistors"]
    if not isinstance(resistors, dict) or not resistors:
        raise GridError("grid resistors must map each kit resistor name to its width in um")
    for model, width in resistors.items():
        positive(f"resistors.{model}", width)
    pnp_currents(grid)
    return grid


def pnp_currents(grid: dict) -> list[float]:
    currents = values(grid.get("pnp_currents", default_grid()["pnp_currents"]), "pnp_currents")
    if len(currents) < 2 or any(high <= low for low, high in zip(currents, currents[1:])):
        raise GridError(f"grid pnp_currents is {currents!r}, give at least two rising emitter currents in A")
    if currents[-1] > CURRENT_LIMIT_A:
        raise GridError(f"grid pnp_currents reaches {currents[-1]:g} A, give currents up to {CURRENT_LIMIT_A:g} A")
    return currents


# DECK

def device_handle(device: str, index: int, model: str) -> str:
    return f"@m.x{device[0]}{index}.m{model}"


def table_deck(grid: dict, corner: str) -> tuple[str, list[dict]]:
    vgs = sweep(grid, "vgs")
    noise_vgs = sweep(grid, "noise_vgs")
    low, high = grid["noise_frequencies"]
    volts = grid["resistor_volts"]
    devices = [(device, index, length) for device in DEVICES for index, length in enumerate(grid[device]["lengths"])]
    resistors = [(model, length) for model in grid["resistors"] for length in grid["resistor_lengths"]]

    lines = [
        f"* gm/ID, noise and resistor tables at {corner}",
        model_lines(corner),
        "vgate gate 0 dc 0 ac 1",
        f"vdrain drain 0 dc {grid['vds'][0]:g}",
        f"vbody 0 body dc {grid['vsb'][0]:g}",
        "egate pgate 0 gate 0 -1",
        "edrain pdrain 0 drain 0 -1",
        "ebody pbody 0 body 0 -1",
    ]
    # TABLE DEVICES
    for device, index, length in devices:
        name = f"{device[0]}{index}"
        drain, gate, body = ("drain", "gate", "body") if device == "nfet" else ("pdrain", "pgate", "pbody")
        lines += [
            f"v{name} {drain} d{name} 0",
            f"x{name} d{name} {gate} 0 {body} {grid[device]['model']} w={grid[device]['w']:g} l={length:g}",
            f"h{name} o{name} 0 v{name} 1",
        ]
    for index, (model, length) in enumerate(resistors):
        lines += [f"vr{index} r{index} 0 {volts:g}", f"xr{index} r{index} 0 0 {model} l={length:g}"]
    lines += ["vcheck check 0 0", f"rcheck check 0 {CHECK_OHM:g}", "hcheck ocheck 0 vcheck 1"]

    # CONTROL
    saved = ["v(gate)"] + [f"{device_handle(device, index, grid[device]['model'])}[{quantity}]"
                           for device, index, _ in devices for quantity in QUANTITIES]
    lines += [".control", "set num_threads=1", f"foreach celsius {' '.join(f'{temp:g}' for temp in TEMPS)}", "set temp = $celsius"]
    lines += [f"foreach vds {' '.join(f'{value:g}' for value in grid['vds'])}", "alter vdrain dc = $vds"]
    lines += [f"foreach vsb {' '.join(f'{value:g}' for value in grid['vsb'])}", "alter vbody dc = $vsb"]
    lines += [f"save {' '.join(saved)}", f"dc vgate {vgs[0]:g} {vgs[-1]:g} {grid['vgs'][2]:g}"]
    # echo prints whole vectors only, so each value of a point is first let into a scalar of its own
    lines += ["let count = length(v(gate))", "let k = 0", "while k < count", "let point = v(gate)[k]"]
    for device, index, length in devices:
        handle = device_handle(device, index, grid[device]["model"])
        lines += [f"let v_{quantity} = {handle}[{quantity}][k]" for quantity in QUANTITIES]
        printed = " ".join(f"{quantity}=$&v_{quantity}" for quantity in QUANTITIES)
        lines.append(f'echo "row kind=mos device={device} l={length:g} temp=$celsius vds=$vds vsb=$vsb vgs=$&point {printed}"')
    lines += ["let k = k + 1", "end", "destroy all", "delete all", "end", "end"]

    # NOISE
    lines += [f"alter vdrain dc = {grid['noise_vds']:g}", "alter vbody dc = 0"]
    lines += [f"foreach bias {' '.join(f'{value:g}' for value in noise_vgs)}", "alter vgate dc = $bias", "op"]
    for device, index, _ in devices:
        lines += [f"let current = abs(v{device[0]}{index}#branch)", f'set id_{device[0]}{index} = "$&current"']
    for device, index, length in devices:
        lines += [
            f"noise v(o{device[0]}{index}) vgate lin 2 {low:g} {high:g}",
            "setplot previous",
            "let density = onoise_spectrum",
            "let sid_low = density[0] * density[0]",
            "let sid_high = density[1] * density[1]",
            f'echo "row kind=noise device={device} l={length:g} temp=$celsius vgs=$bias id=$id_{device[0]}{index} '
            'sid_low=$&sid_low sid_high=$&sid_high"',
        ]
    lines += ["destroy all", "end"]

    # RESISTORS AND NOISE CHECK
    lines.append("op")
    for index, (model, length) in enumerate(resistors):
        lines += [f"let ohm = {volts:g} / abs(vr{index}#branch)",
                  f'echo "row kind=res model={model} l={length:g} temp=$celsius ohm=$&ohm"']
    lines += [
        f"noise v(ocheck) vgate lin 2 {low:g} {high:g}",
        "setplot previous",
        "let density = onoise_spectrum",
        "let sid = density[0] * density[0]",
        'echo "row kind=check temp=$celsius sid=$&sid"',
        "destroy all",
        "end",
        ".endc",
        ".end",
    ]

    expected = [{"kind": "mos", "device": device, "l": length, "temp": temp, "vds": vds, "vsb": vsb, "vgs": point}
                for device, _, length in devices for temp in TEMPS for vds in grid["vds"] for vsb in grid["vsb"] for point in vgs]
    expected += [{"kind": "noise", "device": device, "l": length, "temp": temp, "vgs": point}
                 for device, _, length in devices for temp in TEMPS for point in noise_vgs]
    expected += [{"kind": "res", "model": model, "l": length, "temp": temp} for model, length in resistors for temp in TEMPS]
    expected += [{"kind": "check", "temp": temp} for temp in TEMPS]
    return "\n".join(lines) + "\n", expected


def pnp_deck(grid: dict, corner: str, reading: str) -> tuple[str, list[dict]]:
    currents = pnp_currents(grid)
    lines = [f"* pnp base-emitter voltage table at {corner}, {reading} models"]
    if reading == "combined":
        lines.append(model_lines(corner))
    elif reading == "device":
        parameters = pnp_parameters(corner)
        lines += [
            ".param " + " ".join(f"{name}={value!r}" for name, value in parameters.items()),
            "* set to 1 because they scale only junction capacitances, which an operating point does not use",
            ".param " + " ".join(f"{name}=1" for name in CAPACITANCE_ONLY),
            f".include {kit_file(PNP_MODEL, KitError, f'the device reading of the pnp at {corner}')}",
        ]
    else:
        raise GridError(f"unknown pnp reading {reading!r}, use one of {', '.join(PNP_READINGS)}")
    lines += [
        "iemitter 0 emitter dc 1u",
        f"xpnp 0 0 emitter {PNP}",
        ".control",
        "set num_threads=1",
        f"foreach celsius {' '.join(f'{temp:g}' for temp in TEMPS)}",
        "set temp = $celsius",
        f"foreach current {' '.join(f'{current:g}' for current in currents)}",
        "alter iemitter dc = $current",
        "op",
        "let vbe = v(emitter)",
        f'echo "row kind=pnp reading={reading} temp=$celsius current=$current vbe=$&vbe"',
        "destroy all",
        "end",
        "end",
        ".endc",
        ".end",
    ]
    expected = [{"kind": "pnp", "reading": reading, "temp": temp, "current": current} for temp in TEMPS for current in currents]
    return "\n".join(lines) + "\n", expected


# CHECKS

def check_noise_density(rows: list[dict], where: str) -> None:
    # ngspice reports noise as a density in V/sqrt(Hz), so a plain resistor's squared output must be 4kT/R
    for row in rows:
        expected = 4 * BOLTZMANN * (row["temp"] + 273.15) / CHECK_OHM
        if abs(row["sid"] / expected - 1) > CHECK_TOLERANCE:
            raise RunError(f"{where}: the squared noise output of a {CHECK_OHM:g} ohm resistor at {row['temp']:g} C is "
                           f"{row['sid']:.4g} A^2/Hz, 4kT/R is {expected:.4g}")


def pnp_curve(currents: list[float], rows: list[dict], where: str) -> np.ndarray:
    """Vbe against temperature and emitter current from one run's rows, refused unless every point is plausible."""
    plausible(rows, "vbe", *PNP_VBE, where=where)
    temps, at = positions(TEMPS), positions(currents)
    curve = np.full((len(TEMPS), len(currents)), np.nan)
    for row in rows:
        curve[temps[row["temp"]], at[row["current"]]] = row["vbe"]
    if np.isnan(curve).any():
        raise RunError(f"{where}: the pnp table has points that no row filled")
    for index, current in enumerate(currents):
        if not np.all(np.diff(curve[:, index]) < 0):
            readings = ", ".join(f"{vbe:.6g} V at {temp:g} C" for temp, vbe in zip(TEMPS, curve[:, index]))
            raise RunError(f"{where}: Vbe does not fall with temperature at {current:g} A ({readings})")
    return curve


# ARRAYS

def positions(axis) -> dict:
    return {canonical(value): index for index, value in enumerate(axis)}


def mos_arrays(grid: dict, rows: list[dict]) -> dict:
    vgs = sweep(grid, "vgs")
    noise_vgs = sweep(grid, "noise_vgs")
    low, high = grid["noise_frequencies"]
    temps, vds, vsb = positions(TEMPS), positions(grid["vds"]), positions(grid["vsb"])
    sweep_at, noise_at = positions(vgs), positions(noise_vgs)
    arrays = {"temps": np.array(TEMPS, dtype=float), "vds": np.array(grid["vds"]), "vsb": np.array(grid["vsb"]),
              "vgs": vgs, "noise_vgs": noise_vgs, "noise_vds": np.array(grid["noise_vds"]),
              "noise_frequencies": np.array([low, high])}
    lengths = {}
    for device in DEVICES:
        lengths[device] = positions(grid[device]["lengths"])
        arrays[f"{device}_lengths"] = np.array(grid[device]["lengths"])
        arrays[f"{device}_w"] = np.array(grid[device]["w"])
        shape = (len(lengths[device]), len(TEMPS), len(vds), len(vsb), len(vgs))
        for quantity in QUANTITIES:
            arrays[f"{device}_{quantity}"] = np.full(shape, np.nan)
        noise_shape = (len(lengths[device]), len(TEMPS), len(noise_vgs))
        arrays[f"{device}_noise_id"] = np.full(noise_shape, np.nan)
        arrays[f"{device}_sid"] = np.full(noise_shape + (2,), np.nan)
    for row in rows:
        if row["kind"] == "mos":
            device = row["device"]
            place = (lengths[device][row["l"]], temps[row["temp"]], vds[row["vds"]], vsb[row["vsb"]], sweep_at[row["vgs"]])
            for quantity in QUANTITIES:
                arrays[f"{device}_{quantity}"][place] = abs(row[quantity])
        elif row["kind"] == "noise":
            device = row["device"]
            place = (lengths[device][row["l"]], temps[row["temp"]], noise_at[row["vgs"]])
            arrays[f"{device}_noise_id"][place] = row["id"]
            arrays[f"{device}_sid"][place] = (row["sid_low"], row["sid_high"])
    for device in DEVICES:
        sid = arrays[f"{device}_sid"]
        flicker = (sid[..., 0] - sid[..., 1]) / (1 / low - 1 / high)
        arrays[f"{device}_flicker_1hz"] = flicker
        arrays[f"{device}_white"] = sid[..., 1] - flicker / high
    empty = [name for name, array in arrays.items() if np.isnan(array).any()]
    if empty:
        raise RunError(f"table arrays {', '.join(empty)} have points that no row filled")
    return arrays


def resistor_arrays(grid: dict, rows: list[dict]) -> dict:
    temps, lengths = positions(TEMPS), positions(grid["resistor_lengths"])
    arrays = {"temps": np.array(TEMPS, dtype=float), "resistor_lengths": np.array(grid["resistor_lengths"]),
              "models": np.array(list(grid["resistors"])), "widths": np.array(list(grid["resistors"].values()), dtype=float),
              "resistor_volts": np.array(grid["resistor_volts"])}
    for model in grid["resistors"]:
        arrays[f"{model}_ohm"] = np.full((len(lengths), len(TEMPS)), np.nan)
    for row in rows:
        if row["kind"] == "res":
            arrays[f"{row['model']}_ohm"][lengths[row["l"]], temps[row["temp"]]] = row["ohm"]
    if any(np.isnan(arrays[f"{model}_ohm"]).any() for model in grid["resistors"]):
        raise RunError("resistor table has points that no row filled")
    return arrays


# BUILD

def build_tables(grid: dict, folder: Path, workers: int, corners: tuple[str, ...] = tuple(CORNERS),
                 command: str | None = None, pnp_corners: tuple[str, ...] = tuple(LOCKED_CORNERS)) -> Path:
    check_grid(grid)
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown or not (corners or pnp_corners):
        raise GridError(f"corners {list(corners)!r}: give some of {', '.join(CORNERS)}")
    unknown = [corner for corner in pnp_corners if corner not in LOCKED_CORNERS]
    if unknown:
        raise GridError(f"pnp corners {list(pnp_corners)!r}: give some of {', '.join(LOCKED_CORNERS)}")
    currents = pnp_currents(grid)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [*folder.glob("mos_*.npz"), *folder.glob("res_*.npz"), *folder.glob("pnp_*.npz"), folder / "index.json"]:
        stale.unlink(missing_ok=True)
    jobs, pnp_jobs = {}, {}
    for corner in corners:
        run_folder = folder / "runs" / corner
        if run_folder.exists():
            shutil.rmtree(run_folder)
        deck, expected = table_deck(grid, corner)
        jobs[corner] = (deck, run_folder, expected)
    for corner in pnp_corners:
        for reading in PNP_READINGS:
            run_folder = folder / "runs" / "pnp" / corner / reading
            if run_folder.exists():
                shutil.rmtree(run_folder)
            deck, expected = pnp_deck(grid, corner, reading)
            pnp_jobs[f"pnp {corner} {reading}"] = (corner, reading)
            jobs[f"pnp {corner} {reading}"] = (deck, run_folder, expected)

    def finish(name: str, rows: list[dict]):
        if name in pnp_jobs:
            log = str(folder / "runs" / "pnp" / "/".join(pnp_jobs[name]) / "run.log")
            return pnp_curve(currents, rows, log), len(rows)
        corner = name
        log = str(folder / "runs" / corner / "run.log")
        kinds = {kind: [row for row in rows if row["kind"] == kind] for kind in ("mos", "noise", "res", "check")}
        plausible(kinds["mos"], "id", 0.0, CURRENT_LIMIT_A, where=log)
        plausible(kinds["noise"], "id", 0.0, CURRENT_LIMIT_A, where=log)
        plausible(kinds["res"], "ohm", 1.0, 1e9, where=log)
        check_noise_density(kinds["check"], log)
        np.savez(folder / f"mos_{corner}.npz", **mos_arrays(grid, rows))
        np.savez(folder / f"res_{corner}.npz", **resistor_arrays(grid, rows))
        return len(rows)

    results = run_many(jobs, workers, finish)
    points = {corner: results[corner] for corner in corners}
    for corner in pnp_corners:
        curves = {reading: results[f"pnp {corner} {reading}"][0] for reading in PNP_READINGS}
        np.savez(folder / f"pnp_{corner}.npz", temps=np.array(TEMPS, dtype=float), currents=np.array(currents), **curves)
    files = {corner: {"mos": f"mos_{corner}.npz", "res": f"res_{corner}.npz", "run": f"runs/{corner}"} for corner in corners}
    index = {
        "grid": grid,
        "corners": list(corners),
        "temps": list(TEMPS),
        "files": files,
        "points": {corner: points[corner] for corner in corners},
        "kit": str(kit_file(LIBRARY, KitError, "the table build")),
        "cards": {"combined": {corner: list(combined_card(corner)) for corner in corners}, "device": list(device_card())},
        "mismatch": mismatch(),
        "pnp": {
            "model": PNP,
            "corners": list(pnp_corners),
            "readings": list(PNP_READINGS),
            "temps": list(TEMPS),
            "currents": currents,
            "files": {corner: f"pnp_{corner}.npz" for corner in pnp_corners},
            "runs": {corner: {reading: f"runs/pnp/{corner}/{reading}" for reading in PNP_READINGS} for corner in pnp_corners},
            "points": {corner: sum(results[f"pnp {corner} {reading}"][1] for reading in PNP_READINGS) for corner in pnp_corners},
            "device_parameters": {corner: pnp_parameters(corner) for corner in pnp_corners},
        },
        "command": command or shlex.join([sys.executable, *sys.argv]),
    }
    path = folder / "index.json"
    path.write_text(json.dumps(index, indent=2) + "\n")
    return path


# LOADERS

def exact(axis: np.ndarray, value: float, name: str, axes_text: str, where: str) -> int:
    found = np.flatnonzero(np.abs(axis - value) <= LENGTH_TOLERANCE * max(1.0, abs(value)))
    if found.size != 1:
        raise TableError(f"{where}: no {name} {value:g} in the table, which holds {axes_text}")
    return int(found[0])


def inside(axis: np.ndarray, value: float, name: str, where: str) -> None:
    if not axis[0] - 1e-12 <= value <= axis[-1] + 1e-12:
        raise TableError(f"{where}: {name} = {value:g} is outside the table's {axis[0]:g} to {axis[-1]:g}")


def crossing(axis: np.ndarray, curve: np.ndarray, target: float, what: str, where: str) -> float:
    if not curve.min() <= target <= curve.max():
        raise TableError(f"{where}: {what} is outside the table's range {math.exp(curve.min()):.4g} to {math.exp(curve.max()):.4g}")
    offset = curve - target
    steps = np.flatnonzero(offset[:-1] * offset[1:] <= 0)
    rising = all(curve[step + 1] > curve[step] for step in steps)
    if not rising or steps.size > 2 or np.any(np.diff(steps) != 1):
        raise TableError(f"{where}: {what} is reached more than once, the table is not monotonic there")
    step = steps[0]
    fraction = (target - curve[step]) / (curve[step + 1] - curve[step])
    return float(axis[step] + fraction * (axis[step + 1] - axis[step]))


RATIOS = ("gm", "gds", "gmbs")  # interpolated over id


def bracket(axis: np.ndarray, value: float) -> tuple[int, float]:
    index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def load_table(path: Path) -> dict:
    if not path.is_file():
        raise TableError(f"{path} not found, build the tables with make tables")
    with np.load(path) as data:
        return {name: data[name] for name in data.files}


class MosTable:
    def __init__(self, folder: Path, corner: str, device: str):
        path = Path(folder) / f"mos_{corner}.npz"
        if device not in DEVICES:
            raise TableError(f"unknown device {device!r}, use one of {', '.join(DEVICES)}")
        self.arrays = load_table(path)
        self.where = f"{path} {device}"
        self.device = device
        self.lengths = self.arrays[f"{device}_lengths"]
        self.temps = self.arrays["temps"]
        self.width = float(self.arrays[f"{device}_w"])
        self.axes = (self.arrays["vds"], self.arrays["vsb"], self.arrays["vgs"])
        self.surfaces = {}

    def curve(self, quantity: str, length: int, temperature: int, vds: float, vsb: float) -> np.ndarray:
        """The quantity against vgs, linear in vds and vsb, as a trilinear interpolation would give.

        id is interpolated in its logarithm and the conductances as their ratio to id, because both
        change by decades over a step of vsb in weak inversion while those forms stay smooth."""
        key = (quantity, length, temperature)
        if key not in self.surfaces:
            table = self.arrays[f"{self.device}_{quantity}"][length, temperature]
            if quantity == "id":
                table = np.log(table)
            elif quantity in RATIOS:
                table = table / self.arrays[f"{self.device}_id"][length, temperature]
            self.surfaces[key] = table
        table = self.surfaces[key]
        vds_axis, vsb_axis, _ = self.axes
        i, fi = bracket(vds_axis, vds)
        j, fj = bracket(vsb_axis, vsb)
        return ((1 - fi) * (1 - fj) * table[i, j] + fi * (1 - fj) * table[i + 1, j]
                + (1 - fi) * fj * table[i, j + 1] + fi * fj * table[i + 1, j + 1])

    def place(self, l: float, temp: float) -> tuple[int, int]:
        axes_text = (f"lengths {', '.join(f'{value:g}' for value in self.lengths)} um and temps "
                     f"{', '.join(f'{value:g}' for value in self.temps)} C")
        return (exact(self.lengths, l, "length", axes_text, self.where), exact(self.temps, temp, "temp", axes_text, self.where))

    def scale(self, w: float | None) -> float:
        return 1.0 if w is None else w / self.width

    def value(self, quantity: str, l, temp, vgs, vds, vsb, w=None) -> float:
        length, temperature = self.place(l, temp)
        for axis, value, name in zip(self.axes, (vds, vsb, vgs), ("vds", "vsb", "vgs")):
            inside(axis, value, name, self.where)
        found = float(np.interp(vgs, self.axes[2], self.curve(quantity, length, temperature, vds, vsb)))
        if quantity == "id":
            found = math.exp(found)
        elif quantity in RATIOS:
            found *= math.exp(float(np.interp(vgs, self.axes[2], self.curve("id", length, temperature, vds, vsb))))
        return found * self.scale(w) if quantity in SCALED else found

    def id(self, l, temp, vgs, vds, vsb, w=None):
        return self.value("id", l, temp, vgs, vds, vsb, w)

    def gm(self, l, temp, vgs, vds, vsb, w=None):
        return self.value("gm", l, temp, vgs, vds, vsb, w)

    def gds(self, l, temp, vgs, vds, vsb, w=None):
        return self.value("gds", l, temp, vgs, vds, vsb, w)

    def gmbs(self, l, temp, vgs, vds, vsb, w=None):
        return self.value("gmbs", l, temp, vgs, vds, vsb, w)

    def vth(self, l, temp, vgs, vds, vsb, w=None):
        return self.value("vth", l, temp, vgs, vds, vsb, w)

    def cgg(self, l, temp, vgs, vds, vsb, w=None):
        return self.value("cgg", l, temp, vgs, vds, vsb, w)

    def cgs(self, l, temp, vgs, vds, vsb, w=None):
        return self.value("cgs", l, temp, vgs, vds, vsb, w)

    def vgs_for_id(self, l, temp, current, vds, vsb, w=None) -> float:
        length, temperature = self.place(l, temp)
        vds_axis, vsb_axis, vgs_axis = self.axes
        inside(vds_axis, vds, "vds", self.where)
        inside(vsb_axis, vsb, "vsb", self.where)
        if not current > 0:
            raise TableError(f"{self.where}: current {current!r} A must be positive")
        curve = self.curve("id", length, temperature, vds, vsb)
        target = math.log(current / self.scale(w))
        return crossing(vgs_axis, curve, target, f"id = {current:.4g} A at vds {vds:g} V, vsb {vsb:g} V", self.where)

    def noise(self, l, temp, current, w=None) -> tuple[float, float]:
        length, temperature = self.place(l, temp)
        if not current > 0:
            raise TableError(f"{self.where}: current {current!r} A must be positive")
        currents = np.log(self.arrays[f"{self.device}_noise_id"][length, temperature])
        target = math.log(current / self.scale(w))
        if not np.all(np.diff(currents) > 0):
            raise TableError(f"{self.where}: the noise table's drain current does not rise with vgs")
        if not currents[0] <= target <= currents[-1]:
            raise TableError(f"{self.where}: id = {current:.4g} A is outside the noise table's "
                             f"{math.exp(currents[0]) * self.scale(w):.4g} to {math.exp(currents[-1]) * self.scale(w):.4g} A")
        white = np.interp(target, currents, self.arrays[f"{self.device}_white"][length, temperature])
        flicker = np.interp(target, currents, self.arrays[f"{self.device}_flicker_1hz"][length, temperature])
        return float(white * self.scale(w)), float(flicker * self.scale(w))


class ResistorTable:
    def __init__(self, folder: Path, corner: str):
        path = Path(folder) / f"res_{corner}.npz"
        self.arrays = load_table(path)
        self.where = str(path)
        self.models = [str(model) for model in self.arrays["models"]]
        self.lengths = self.arrays["resistor_lengths"]
        self.temps = self.arrays["temps"]

    def column(self, model: str, temp: float) -> np.ndarray:
        if model not in self.models:
            raise TableError(f"{self.where}: no resistor {model}, the table holds {', '.join(self.models)}")
        axes_text = f"temps {', '.join(f'{value:g}' for value in self.temps)} C"
        return self.arrays[f"{model}_ohm"][:, exact(self.temps, temp, "temp", axes_text, self.where)]

    def ohm(self, model: str, l: float, temp: float) -> float:
        ohms = self.column(model, temp)
        inside(self.lengths, l, "length", self.where)
        return float(np.interp(l, self.lengths, ohms))

    def fit(self, model: str, temp: float) -> tuple[float, float]:
        slope, intercept = np.polyfit(self.lengths, self.column(model, temp), 1)
        return float(intercept), float(slope)

    def length_for(self, model: str, ohm: float, temp: float) -> float:
        ohms = self.column(model, temp)
        if not np.all(np.diff(ohms) > 0):
            raise TableError(f"{self.where}: {model} does not rise with length at {temp:g} C")
        if not ohms[0] <= ohm <= ohms[-1]:
            raise TableError(f"{self.where}: {ohm:.6g} ohm of {model} is outside the table's {ohms[0]:.6g} to {ohms[-1]:.6g}")
        return float(np.interp(ohm, ohms, self.lengths))


class PnpTable:
    def __init__(self, folder: Path, corner: str):
        path = Path(folder) / f"pnp_{corner}.npz"
        arrays = load_table(path)
        self.where = str(path)
        missing = [name for name in ("temps", "currents", *PNP_READINGS) if name not in arrays]
        if missing:
            raise TableError(f"{path} has no {', '.join(missing)}, build the tables again with make tables")
        self.temps, self.currents = arrays["temps"], arrays["currents"]
        self.curves = {reading: arrays[reading] for reading in PNP_READINGS}
        shape = (len(self.temps), len(self.currents))
        if any(curve.shape != shape for curve in self.curves.values()):
            raise TableError(f"{path}: the Vbe arrays are not {shape[0]} temps by {shape[1]} currents, build the tables again")

    def vbe(self, temp: float, emitter_current: float, reading: str = "combined") -> float:
        """Vbe in V, linear in temperature and in the logarithm of the emitter current."""
        if reading not in self.curves:
            raise TableError(f"unknown pnp reading {reading!r}, use one of {', '.join(PNP_READINGS)}")
        inside(self.temps, temp, "temp", self.where)
        low, high = self.currents[0], self.currents[-1]
        if not low * (1 - CURRENT_TOLERANCE) <= emitter_current <= high * (1 + CURRENT_TOLERANCE):
            raise TableError(f"{self.where}: emitter current {emitter_current!r} A is outside the table's {low:g} to {high:g} A")
        i, fi = bracket(self.temps, temp)
        j, fj = bracket(np.log(self.currents), math.log(emitter_current))
        curve = self.curves[reading]
        return float((1 - fi) * (1 - fj) * curve[i, j] + fi * (1 - fj) * curve[i + 1, j]
                     + (1 - fi) * fj * curve[i, j + 1] + fi * fj * curve[i + 1, j + 1])


# COMMAND

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m simbiasarray.tables", description="Build the gm/ID, resistor and pnp tables from the kit")
    parser.add_argument("--grid", type=Path, help="grid as JSON (default: default_grid())")
    parser.add_argument("--out", type=Path, default=Path("build/tables"), help="folder of the tables")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)), help="ngspice processes at once")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated corners of the MOS and resistor tables, empty for none")
    parser.add_argument("--pnp-corners", default=",".join(LOCKED_CORNERS), help="comma-separated corners of the pnp tables, empty for none")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        if args.grid is None:
            grid = default_grid()
        elif not args.grid.is_file():
            raise GridError(f"{args.grid} not found, give a grid file written by size or leave out --grid")
        else:
            try:
                grid = json.loads(args.grid.read_text())
            except json.JSONDecodeError as problem:
                raise GridError(f"{args.grid}: not JSON ({problem})") from None
        command = shlex.join(["python", "-m", "simbiasarray.tables", *(sys.argv[1:] if argv is None else argv)])
        index = build_tables(grid, args.out, args.workers, corners=listed(args.corners), command=command,
                             pnp_corners=listed(args.pnp_corners))
    except (GridError, KitError, RunError) as problem:
        print(f"tables: {problem}", file=sys.stderr)
        return 1
    written = json.loads(index.read_text())
    points, pnp_points = written["points"], written.get("pnp", {}).get("points", {})
    print(f"wrote {index} and the tables of {len(points)} corners in {time.monotonic() - started:.1f} s")
    for corner, count in points.items():
        print(f"  {corner}: {count} points")
    for corner, count in pnp_points.items():
        print(f"  pnp {corner}: {count} points")
    return 0


def listed(text: str) -> tuple[str, ...]:
    return tuple(text.split(",")) if text else ()


if __name__ == "__main__":
    sys.exit(main())
