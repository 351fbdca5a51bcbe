import json
import math
import os
import time
from pathlib import Path

from simbiasarray.patterns import check_rows
from simbiasarray.production import CORNER_NAMES, Corner, SizingError, size_production
from simbiasarray.spec import GMID, HIGH_WIDTHS_UM, RESISTOR_WIDTHS_UM, SpecError, load_spec

GRID_UM = 0.005  # manufacturing grid
SEGMENT_MIN_UM = 0.505


# SQUARE LAW

def square_law(current_a: float, k: float, ucox_a_per_v2: float, w_over_l: float) -> tuple[float, float, float]:
    vov1 = math.sqrt(2 * current_a / (ucox_a_per_v2 * w_over_l))
    vov2 = vov1 / math.sqrt(k)
    return vov1, vov2, (vov1 - vov2) / current_a


def segment_length(r_ohm: float, units: int, w_um: float, rho_ohm_per_square: float) -> float:
    raw = r_ohm / units * w_um / rho_ohm_per_square
    length = round(round(raw / GRID_UM) * GRID_UM, 3)
    if length < SEGMENT_MIN_UM:
        raise SpecError(
            f"each of the {units} R_P segments would be {length:g} um long "
            f"for R = {r_ohm:.1f} Ohm, under the {SEGMENT_MIN_UM} um minimum, "
            "use fewer rp.units"
        )
    return length


def size_square(spec: dict, spec_label: str) -> dict:
    design, core, devices = spec["design"], spec["core"], spec["devices"]
    nfet, pfet, rp = spec["nfet_unit"], spec["pfet_unit"], spec["rp"]

    k = core["k"]
    if k != int(k):
        raise SpecError(
            f"{spec_label}: core.k = {k} must be a whole number, "
            "because M2 is built from k unit devices"
        )
    vov1, vov2, r_ohm = square_law(
        core["current_ua"] * 1e-6,
        k,
        core["ucox_ua_per_v2"] * 1e-6,
        nfet["w_um"] / nfet["l_um"],
    )
    try:
        rp_length = segment_length(r_ohm, rp["units"], rp["w_um"], rp["rho_ohm_per_square"])
    except SpecError as exc:
        raise SpecError(f"{spec_label}: {exc}") from None

    per_device = pfet["units_per_device"]
    return {
        "design": design["name"],
        "spec": spec_label,
        "mode": "square",
        "kit": design["kit"],
        "vdd": design["vdd"],
        "core": {
            "current_ua": core["current_ua"],
            "k": k,
            "ucox_ua_per_v2": core["ucox_ua_per_v2"],
            "vov1_v": round(vov1, 5),
            "vov2_v": round(vov2, 5),
            "r_ohm": round(r_ohm, 1),
        },
        "units": {
            "nfet": {"model": devices["nfet"], "w": float(nfet["w_um"]), "l": float(nfet["l_um"])},
            "pfet": {"model": devices["pfet"], "w": float(pfet["w_um"]), "l": float(pfet["l_um"])},
        },
        "counts": {
            "m1": 1,
            "m2": int(k),
            "mp1": per_device,
            "mp2": per_device,
            "mp3": per_device,
        },
        "strings": {
            "rp": {
                "top": "S2",
                "bottom": "VSS",
                "pieces": [
                    {"model": devices["resistor"], "w": float(rp["w_um"]), "l": rp_length, "segment": "fixed"}
                    for _ in range(rp["units"])
                ],
            },
        },
    }


# SIZING FILE

def spec_label(path: Path) -> str:
    try:
        return Path(path).resolve().relative_to(Path.cwd().resolve()).as_posix()
    except ValueError:
        return Path(path).as_posix()


def write_sizing(sizing: dict, folder: Path) -> Path:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sizing.json"
    path.write_text(json.dumps(sizing, indent=2) + "\n")
    return path


def size_reference(spec_path: Path, folder: Path, design: str = "ref", tables: Path | None = None,
                   workers: int | None = None) -> dict:
    spec = load_spec(spec_path)
    if spec["design"]["name"] != design:
        raise SpecError(
            f"{spec_path}: design.name is {spec['design']['name']!r}, "
            f"but this run sizes {design!r}; set design.name = {design!r} or size {spec['design']['name']!r}"
        )
    if spec["design"].get("mode") == GMID:
        try:
            sizing = size_gmid(spec, spec_label(spec_path), Path(tables or "build/tables"), workers, Path(folder))
        except SizingError as exc:
            raise SizingError(f"{spec_path}: {exc}") from None
    else:
        sizing = size_square(spec, spec_label(spec_path))
    check_rows(sizing["counts"])
    write_sizing(sizing, folder)
    return sizing


# PRODUCTION MODE

def tables_grid(spec: dict) -> dict:
    devices = spec["devices"]
    nfet_lengths = sorted({spec["nfet_unit"]["l_um"], spec["bias"]["l_um"], spec["switch"]["l_um"]})
    return {
        "nfet": {"model": devices["nfet"], "w": spec["nfet_unit"]["w_um"], "lengths": nfet_lengths},
        "pfet": {"model": devices["pfet"], "w": spec["pfet_unit"]["w_um"], "lengths": [spec["pfet_unit"]["l_um"]]},
        "vgs": [0.0, 3.3, 0.02],
        "vds": [0.05, 0.5, 1.0, 1.5, 2.0, 3.0],
        "vsb": [0.0, 0.25, 0.5, 1.0, 1.5],
        "noise_vgs": [0.3, 2.5, 0.05],
        "noise_vds": 1.0,
        "noise_frequencies": [10.0, 1.0e6],
        "resistors": {devices["xhigh"]: RESISTOR_WIDTHS_UM[devices["xhigh"]], devices["high"]: HIGH_WIDTHS_UM[devices["high"]]},
        "resistor_lengths": [0.5, 1.0, 2.0, 5.0, 10.0, 20.0],
        "resistor_volts": 0.1,
    }


def ensure_tables(grid: dict, folder: Path, workers: int | None) -> dict:
    from simbiasarray.tables import build_tables

    index_path = folder / "index.json"
    if index_path.is_file():
        try:
            index = json.loads(index_path.read_text())
        except json.JSONDecodeError:
            index = None
        if index and index.get("grid") == grid and sorted(index.get("corners", [])) == sorted(CORNER_NAMES):
            return index
    workers = workers or len(os.sched_getaffinity(0))
    print(f"size: building the gm/ID and resistor tables in {folder} with {workers} ngspice processes")
    started = time.monotonic()
    build_tables(grid, folder, workers)
    index = json.loads(index_path.read_text())
    print(f"size: tables of {len(index['points'])} corners built in {time.monotonic() - started:.0f} s")
    return index


def load_corners(folder: Path, index: dict) -> dict:
    from simbiasarray.tables import MosTable, ResistorTable

    corners = {}
    for name in CORNER_NAMES:
        nfet, pfet = MosTable(folder, name, "nfet"), MosTable(folder, name, "pfet")
        corners[name] = Corner(
            name=name, nfet=nfet, pfet=pfet, resistors=ResistorTable(folder, name),
            table_w={"nfet": nfet.width, "pfet": pfet.width},
            cards={"combined": tuple(index["cards"]["combined"][name]), "device": tuple(index["cards"]["device"])},
        )
    return corners


def size_gmid(spec: dict, label: str, tables: Path, workers: int | None, folder: Path) -> dict:
    from simbiasarray.trim_curves import simulated_curves

    index = ensure_tables(tables_grid(spec), tables, workers)
    processes = workers or len(os.sched_getaffinity(0))

    def curves(partial, vdd, r_p, r_c):
        return simulated_curves(CORNER_NAMES, partial, vdd, r_p, r_c, folder / "trim_curves", processes)

    sizing, report = size_production(spec, load_corners(tables, index), index["mismatch"], label, curves)
    sizing["tables"] = {"folder": tables.as_posix(), "points": index["points"]}
    sizing["report"] = report
    return sizing
