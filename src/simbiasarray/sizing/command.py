import json
import os
import time
from pathlib import Path

from simbiasarray.corners import CORNERS, LOCKED_CORNERS
from simbiasarray.patterns import check_rows
from simbiasarray.sizing.devices import Corner, SizingError
from simbiasarray.sizing.production import size_production
from simbiasarray.sizing.square import size_square
from simbiasarray.spec import GMID, HIGH_WIDTHS_UM, RESISTOR_WIDTHS_UM, SpecError, load_spec

CORNER_NAMES = tuple(CORNERS)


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
        "pnp_currents": [1e-7, 2e-7, 5e-7, 1e-6, 2e-6, 5e-6, 1e-5, 2e-5],
    }


def ensure_tables(grid: dict, folder: Path, workers: int | None) -> dict:
    from simbiasarray.tables import build_tables

    index_path = folder / "index.json"
    if index_path.is_file():
        try:
            index = json.loads(index_path.read_text())
        except json.JSONDecodeError:
            index = None
        if (index and index.get("grid") == grid and sorted(index.get("corners", [])) == sorted(CORNER_NAMES)
                and sorted(index.get("pnp", {}).get("corners", [])) == sorted(LOCKED_CORNERS)):
            return index
    workers = workers or len(os.sched_getaffinity(0))
    print(f"size: building the gm/ID and resistor tables in {folder} with {workers} ngspice processes")
    started = time.monotonic()
    build_tables(grid, folder, workers)
    index = json.loads(index_path.read_text())
    print(f"size: tables of {len(index['points'])} corners built in {time.monotonic() - started:.0f} s")
    return index


def load_corners(folder: Path, index: dict) -> dict:
    from simbiasarray.tables import MosTable, PnpTable, ResistorTable

    corners = {}
    for name in CORNER_NAMES:
        nfet, pfet = MosTable(folder, name, "nfet"), MosTable(folder, name, "pfet")
        corners[name] = Corner(
            name=name, nfet=nfet, pfet=pfet, resistors=ResistorTable(folder, name), pnp=PnpTable(folder, name),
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

    from simbiasarray.tables import PnpTable

    pnps = {name: PnpTable(tables, name) for name in LOCKED_CORNERS}
    sizing, report = size_production(spec, load_corners(tables, index), index["mismatch"], label, curves, pnps)
    sizing["tables"] = {"folder": tables.as_posix(), "points": index["points"]}
    sizing["report"] = report
    return sizing
