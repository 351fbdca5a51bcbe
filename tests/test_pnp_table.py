import json
import math
import os
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from simbiasarray.corners import (
    COMBINED, CORNERS, GLOBALS, LOCKED_CORNERS, PNP, PNP_MODEL, TEMPS,
    KitError, device_corner_file, model_lines, pnp_parameters, process_factor,
)
from simbiasarray.runner import RunError, run_deck
from simbiasarray.tables import (
    CAPACITANCE_ONLY, GridError, PnpTable, TableError, build_tables, check_grid, default_grid, pnp_curve, pnp_deck,
)

REPOSITORY = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CURRENTS = default_grid()["pnp_currents"]
BJT_MODELS = f"{COMBINED}/continuous/models_bjt.spice"


def thermal_voltage(celsius: float) -> float:
    return BOLTZMANN * (celsius + 273.15) / CHARGE


@pytest.fixture
def kit_tree(tmp_path, monkeypatch):
    # Links to the real kit files the pnp readings use and to the combined models, so one test can replace or remove one
    real = Path(os.environ["PDK_ROOT"]) / "sky130A"
    for relative in [PNP_MODEL, *(device_corner_file(process) for process in ("tt", "ss", "ff", "sf", "fs"))]:
        target = tmp_path / "sky130A" / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        target.symlink_to(real / relative)
    (tmp_path / "sky130A" / COMBINED).symlink_to(real / COMBINED, target_is_directory=True)

    def replace(relative: str, source: Path) -> None:
        target = tmp_path / "sky130A" / relative
        assert target.is_symlink(), f"{relative} is no link of its own, so replacing it would change the kit"
        target.unlink()
        shutil.copyfile(source, target)

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return replace


# CORNERS

def test_locked_corners_are_those_of_the_limits_file():
    limits = tomllib.loads((REPOSITORY / "signoff" / "ref.limits.toml").read_text())
    assert {corner["name"]: (corner["process"], corner.get("res", "nom")) for corner in limits["corner"]} == LOCKED_CORNERS
    assert list(LOCKED_CORNERS)[:7] == list(CORNERS)
    assert len(CORNERS) == 7


def test_model_lines_of_the_added_corners():
    high = model_lines("sf_rhigh")
    assert "continuous/parameters_fet_sf.spice" in high and "continuous/parameters_res_high.spice" in high
    assert "rescap/res_high__cap_high.spice" in high and "parameters_res_nom" not in high
    low = model_lines("fs_rlow")
    assert "continuous/parameters_fet_fs.spice" in low and "continuous/parameters_cap_low.spice" in low


def test_unknown_corner_lists_all_nine():
    with pytest.raises(KitError, match="unknown corner 'sf_rlow', use one of tt, ss, .*, sf_rhigh, fs_rlow"):
        pnp_parameters("sf_rlow")


# DEVICE PARAMETERS

def test_pnp_parameters_follow_the_process():
    assert pnp_parameters("ss_rlow") == pytest.approx(
        {"dkispp5x": 0.78658, "dkbfpp5x": 0.46158, "dknfpp5x": 1.0009, "dkisepp5x": 0.745})
    assert pnp_parameters("ff")["dkispp5x"] == pytest.approx(1.2104)
    assert pnp_parameters("sf_rhigh") == pnp_parameters("tt")


def test_pnp_parameters_garbled(kit_tree, cases):
    kit_tree(device_corner_file("ss"), cases / "kit" / "nonfet_garbled.spice")
    with pytest.raises(KitError, match=r"ss/nonfet.spice: '7.8658e-O1' is not a number in the line \+ dkispp5x=<number>"):
        pnp_parameters("ss")
    assert pnp_parameters("tt")["dkispp5x"] == pytest.approx(1.0046)


def test_pnp_parameter_missing(kit_tree, cases):
    kit_tree(device_corner_file("ss"), cases / "kit" / "nonfet_without_dkbfpp5x.spice")
    with pytest.raises(KitError, match=r"ss/nonfet.spice: no parameter dkbfpp5x, expected a line \+ dkbfpp5x=<number>"):
        pnp_parameters("ss_rlow")


def test_pnp_parameter_twice(kit_tree, cases):
    kit_tree(device_corner_file("ff"), cases / "kit" / "nonfet_dkispp5x_twice.spice")
    with pytest.raises(KitError, match=r"ff/nonfet.spice: dkispp5x is set 2 times"):
        pnp_parameters("ff_rhigh")


def test_pnp_corner_file_missing(kit_tree, tmp_path):
    (tmp_path / "sky130A" / device_corner_file("fs")).unlink()
    with pytest.raises(KitError, match="corners/fs/nonfet.spice not found"):
        pnp_parameters("fs_rlow")


def test_device_deck_model_file_missing(kit_tree, tmp_path):
    (tmp_path / "sky130A" / PNP_MODEL).unlink()
    with pytest.raises(KitError, match=f"the device reading of the pnp at tt: .*{PNP}.model.spice not found"):
        pnp_deck(default_grid(), "tt", "device")


def test_device_deck_reads_the_parameters():
    deck, expected = pnp_deck(default_grid(), "ss", "device")
    assert ".param dkispp5x=0.78658 dkbfpp5x=0.46158 dknfpp5x=1.0009 dkisepp5x=0.745" in deck
    assert all(f"{name}=1" in deck for name in CAPACITANCE_ONLY)
    assert ".lib" not in deck and "set num_threads=1" in deck
    assert len(expected) == len(TEMPS) * len(CURRENTS)
    assert {row["reading"] for row in expected} == {"device"}


def test_unknown_reading():
    with pytest.raises(GridError, match="unknown pnp reading 'card', use one of combined, device"):
        pnp_deck(default_grid(), "tt", "card")


# GRID

def test_grid_without_pnp_currents_takes_the_default():
    grid = default_grid()
    del grid["pnp_currents"]
    check_grid(grid)
    deck, _ = pnp_deck(grid, "tt", "combined")
    assert "foreach current 1e-07 2e-07 5e-07 1e-06 2e-06 5e-06 1e-05 2e-05" in deck


@pytest.mark.parametrize("currents, message", [
    ([1e-6, 1e-7, 1e-5], "give at least two rising emitter currents"),
    ([1e-6], "give at least two rising emitter currents"),
    ([0.0, 1e-6], "holds 0.0, give positive numbers"),
    ([1e-6, 1e-6], "names a value twice"),
    ([1e-6, 0.0101], "reaches 0.0101 A, give currents up to 0.01 A"),
    ("1e-6", "give a list of numbers"),
])
def test_grid_pnp_currents_refused(currents, message):
    grid = default_grid()
    grid["pnp_currents"] = currents
    with pytest.raises(GridError, match=f"grid pnp_currents .*{message}"):
        check_grid(grid)


def test_grid_pnp_currents_at_the_limit():
    grid = default_grid()
    grid["pnp_currents"] = [1e-6, 0.01]
    check_grid(grid)


def test_unknown_pnp_corner(tmp_path):
    with pytest.raises(GridError, match=r"pnp corners \['tt', 'sf_rlow'\]: give some of tt, ss"):
        build_tables(default_grid(), tmp_path, workers=1, corners=(), pnp_corners=("tt", "sf_rlow"))


def test_no_corners_at_all(tmp_path):
    with pytest.raises(GridError, match=r"corners \[\]: give some of"):
        build_tables(default_grid(), tmp_path, workers=1, corners=(), pnp_corners=())


# ROW CHECKS

def synthetic_vbe(temp: float, current: float) -> float:
    return 0.68 - 1.9e-3 * (temp - 27) + thermal_voltage(temp) * math.log(current / 1e-6)


def synthetic_rows(reading: str = "combined") -> list[dict]:
    return [{"kind": "pnp", "reading": reading, "temp": float(temp), "current": current, "vbe": synthetic_vbe(temp, current)}
            for temp in TEMPS for current in CURRENTS]


def test_synthetic_rows_pass():
    curve = pnp_curve(CURRENTS, synthetic_rows(), "log")
    assert curve.shape == (len(TEMPS), len(CURRENTS))
    assert curve[1, 3] == pytest.approx(0.68)


@pytest.mark.parametrize("place, vbe", [(0, 1.0), (-1, 0.3)])
def test_vbe_at_the_limits_passes(place, vbe):
    rows = synthetic_rows()
    rows[place]["vbe"] = vbe
    assert vbe in pnp_curve(CURRENTS, rows, "log")


@pytest.mark.parametrize("place, vbe", [(0, 1.0001), (-1, 0.2999)])
def test_vbe_just_outside_fails(place, vbe):
    rows = synthetic_rows()
    rows[place]["vbe"] = vbe
    with pytest.raises(RunError, match=f"log: vbe = {vbe:g} outside 0.3 to 1 in the row"):
        pnp_curve(CURRENTS, rows, "log")


@pytest.mark.parametrize("first, second", [(0, 1), (1, 2)])
@pytest.mark.parametrize("order", ["rising", "equal"])
def test_vbe_that_does_not_fall_with_temperature_fails(first, second, order):
    rows = synthetic_rows()
    at = {(row["temp"], row["current"]): row for row in rows}
    low, high = at[(float(TEMPS[first]), 1e-6)], at[(float(TEMPS[second]), 1e-6)]
    if order == "rising":
        low["vbe"], high["vbe"] = high["vbe"], low["vbe"]
    else:
        high["vbe"] = low["vbe"]
    with pytest.raises(RunError, match=r"log: Vbe does not fall with temperature at 1e-06 A \("):
        pnp_curve(CURRENTS, rows, "log")


def test_missing_row_fails():
    with pytest.raises(RunError, match="log: the pnp table has points that no row filled"):
        pnp_curve(CURRENTS, synthetic_rows()[1:], "log")


# BUILD WITH A STAND-IN SIMULATOR

def stand_in(monkeypatch, alter=lambda line: line):
    """Replaces ngspice by rows of synthetic_vbe, each printed line passed through alter."""
    def run(deck, folder, init=None):
        reading = re.search(r"reading=(\w+)", deck)[1]
        currents = re.search(r"^foreach current (.*)$", deck, re.M)[1].split()
        lines = [f"row kind=pnp reading={reading} temp={temp} current={current} vbe={synthetic_vbe(temp, float(current)):.6f}"
                 for temp in TEMPS for current in currents]
        printed = [alter(line) for line in lines]
        stdout = "\n".join(line for line in printed if line is not None) + "\n"
        return stdout, stdout

    monkeypatch.setattr("simbiasarray.runner.run_ngspice", run)


def test_build_writes_the_pnp_table(tmp_path, monkeypatch):
    stand_in(monkeypatch)
    index = json.loads(build_tables(default_grid(), tmp_path, workers=2, corners=(), pnp_corners=("tt", "fs_rlow")).read_text())
    assert index["pnp"]["corners"] == ["tt", "fs_rlow"]
    assert index["pnp"]["files"] == {"tt": "pnp_tt.npz", "fs_rlow": "pnp_fs_rlow.npz"}
    assert index["pnp"]["points"] == {"tt": 48, "fs_rlow": 48}
    assert index["pnp"]["currents"] == CURRENTS and index["pnp"]["model"] == PNP
    assert index["pnp"]["device_parameters"]["fs_rlow"]["dkispp5x"] == pytest.approx(1.0046)
    assert PnpTable(tmp_path, "fs_rlow").vbe(27, 1e-6, "device") == pytest.approx(0.68)


def build_fails(tmp_path, monkeypatch, alter, message):
    stand_in(monkeypatch, alter)
    with pytest.raises(RunError, match=message):
        build_tables(default_grid(), tmp_path, workers=1, corners=(), pnp_corners=("tt",))
    assert not (tmp_path / "pnp_tt.npz").exists()
    assert not (tmp_path / "index.json").exists()


def test_build_garbled_row_fails(tmp_path, monkeypatch):
    def garble(line):
        return re.sub(r"vbe=0\.(\d)", r"vbe=0.O\1", line) if "temp=27 current=1e-06" in line else line
    build_fails(tmp_path, monkeypatch, garble, r"run.log: vbe=0.O\d+ is not a finite number")


def test_build_missing_row_fails(tmp_path, monkeypatch):
    def drop(line):
        return None if "reading=device temp=125 current=2e-05" in line else line
    build_fails(tmp_path, monkeypatch, drop, "1 of 24 points missing, the first current=2e-05 kind=pnp reading=device temp=125")


def test_build_vbe_out_of_range_fails(tmp_path, monkeypatch):
    def lift(line):
        return re.sub(r"vbe=\S+", "vbe=1.02", line) if "temp=-40 current=2e-05" in line else line
    build_fails(tmp_path, monkeypatch, lift, r"pnp/tt/\w+/run.log: vbe = 1.02 outside 0.3 to 1")


def test_build_without_the_kit_file_fails(kit_tree, tmp_path):
    (tmp_path / "sky130A" / device_corner_file("tt")).unlink()
    with pytest.raises(KitError, match="corners/tt/nonfet.spice not found"):
        build_tables(default_grid(), tmp_path / "tables", workers=1, corners=(), pnp_corners=("tt",))


# TABLE

@pytest.fixture
def synthetic(tmp_path):
    curve = np.array([[synthetic_vbe(temp, current) for current in CURRENTS] for temp in TEMPS])
    np.savez(tmp_path / "pnp_tt.npz", temps=np.array(TEMPS, float), currents=np.array(CURRENTS),
             combined=curve, device=curve + 0.005)
    return tmp_path


def test_vbe_at_a_table_point(synthetic):
    table = PnpTable(synthetic, "tt")
    assert table.vbe(125, 2e-6) == pytest.approx(synthetic_vbe(125, 2e-6))
    assert table.vbe(-40, 1e-7, reading="device") == pytest.approx(synthetic_vbe(-40, 1e-7) + 0.005)


def test_vbe_interpolates_in_log_current_and_linear_temperature(synthetic):
    table = PnpTable(synthetic, "tt")
    assert table.vbe(27, math.sqrt(1e-6 * 2e-6)) == pytest.approx((synthetic_vbe(27, 1e-6) + synthetic_vbe(27, 2e-6)) / 2)
    assert table.vbe(76, 1e-6) == pytest.approx((synthetic_vbe(27, 1e-6) + synthetic_vbe(125, 1e-6)) / 2)


@pytest.mark.parametrize("temp, current, message", [
    (-40.01, 1e-6, r"temp = -40.01 is outside the table's -40 to 125"),
    (125.01, 1e-6, r"temp = 125.01 is outside the table's -40 to 125"),
    (27, 0.9999e-7, r"emitter current 9.999e-08 A is outside the table's 1e-07 to 2e-05 A"),
    (27, 2.0001e-5, r"emitter current 2.0001e-05 A is outside the table's 1e-07 to 2e-05 A"),
    (27, 0.0, r"emitter current 0.0 A is outside"),
])
def test_point_just_outside_is_refused(synthetic, temp, current, message):
    with pytest.raises(TableError, match=message):
        PnpTable(synthetic, "tt").vbe(temp, current)


def test_unknown_table_reading(synthetic):
    with pytest.raises(TableError, match="unknown pnp reading 'card', use one of combined, device"):
        PnpTable(synthetic, "tt").vbe(27, 1e-6, reading="card")


def test_table_missing(tmp_path):
    with pytest.raises(TableError, match="pnp_ss.npz not found, build the tables with make tables"):
        PnpTable(tmp_path, "ss")


def test_table_without_a_reading(tmp_path):
    np.savez(tmp_path / "pnp_tt.npz", temps=np.array(TEMPS, float), currents=np.array(CURRENTS),
             combined=np.zeros((len(TEMPS), len(CURRENTS))))
    with pytest.raises(TableError, match="pnp_tt.npz has no device, build the tables again"):
        PnpTable(tmp_path, "tt")


def test_table_of_the_wrong_shape(tmp_path):
    curve = np.zeros((len(TEMPS), len(CURRENTS) - 1))
    np.savez(tmp_path / "pnp_tt.npz", temps=np.array(TEMPS, float), currents=np.array(CURRENTS), combined=curve, device=curve)
    with pytest.raises(TableError, match="the Vbe arrays are not 3 temps by 8 currents"):
        PnpTable(tmp_path, "tt")


# NGSPICE AND HAND CHECKS

def kit_number(text: str, pattern: str, where: str) -> float:
    found = re.findall(pattern, text, re.M)
    assert len(found) == 1, f"{where}: expected one match of {pattern}, found {len(found)}"
    return float(found[0])


def combined_pnp(corner: str = "tt") -> dict:
    """The combined model's pnp at a nominal-passive corner, read from the kit's files."""
    root = Path(os.environ["PDK_ROOT"]) / "sky130A"
    process = LOCKED_CORNERS[corner][0]
    assert LOCKED_CORNERS[corner][1] == "nom", "the hand check reads parameters_res_nom"
    text = (root / BJT_MODELS).read_text()
    body = re.search(rf"^\.subckt\s+{PNP}\b.*?^\.ends\s+{PNP}\b", text, re.S | re.M)[0]
    value = r"([-+]?[\d.]+(?:e[-+]?\d+)?)"
    card = {name: kit_number(body, rf"(?<!\w){name}\s*=\s*{value}(?![\w.*])", BJT_MODELS)
            for name in ("dkispp5x", "dkbfpp5x", "dknfpp5x", "tref", "var", "ikf", "nkf", "eg", "xtb", "tnf1", "tnf2")}
    card["xti"] = kit_number(body, rf"\bxti\s*=\s*'{value}\*\(\s*1\+mm_is\)'", BJT_MODELS)
    card["is_unit"] = kit_number(body, rf"\bis\s*=\s*'{value}\*dkispp5x\s*/\s*sw_func_rdp\*\(1\+mm_is\)'", BJT_MODELS)
    card["bf_unit"] = kit_number(body, rf"\bbf\s*=\s*'{value}\*dkbfpp5x\*sw_nw_rs_mult\*\*", BJT_MODELS)
    card["bf_power"] = kit_number(body, rf"\bbf\s*=\s*'[^']*sw_nw_rs_mult\*\*{value}\*\(1\+mm_bf\)'", BJT_MODELS)
    card["nf_unit"] = kit_number(body, rf"\bnf\s*=\s*'{value}\*dknfpp5x'", BJT_MODELS)
    factor = process_factor(process)
    rdp_text = (root / COMBINED / "continuous/parameters_res_nom.spice").read_text()
    rdp_base = kit_number(rdp_text, rf"^\.param\s+sw_rdp\s*=\s*\{{{value}\+corner_factor", "parameters_res_nom")
    rdp_step = kit_number(rdp_text, rf"^\.param\s+sw_rdp\s*=\s*\{{[^+]+\+corner_factor\*{value}\}}", "parameters_res_nom")
    divisor = kit_number((root / GLOBALS).read_text(), rf"sw_func_rdp\s*=\s*\{{sw_rdp/{value}\}}", GLOBALS)
    card["sw_func_rdp"] = (rdp_base + factor * rdp_step) / divisor
    fet_text = (root / COMBINED / f"continuous/parameters_fet_{process}.spice").read_text()
    nw_base = kit_number(fet_text, rf"^\.param\s+sw_nw_rs_mult\s*=\s*\{{{value}\+corner_factor", "parameters_fet")
    nw_step = kit_number(fet_text, rf"^\.param\s+sw_nw_rs_mult\s*=\s*\{{[^+]+\+corner_factor\*{value}\}}", "parameters_fet")
    card["sw_nw_rs_mult"] = nw_base + factor * nw_step
    card["is"] = card["is_unit"] * card["dkispp5x"] / card["sw_func_rdp"]
    card["bf"] = card["bf_unit"] * card["dkbfpp5x"] * card["sw_nw_rs_mult"] ** card["bf_power"]
    card["nf"] = card["nf_unit"] * card["dknfpp5x"]
    return card


def gummel_poon_vbe(card: dict, emitter_current: float, celsius: float) -> float:
    """Vbe with base and collector at 0 V, with the card's tref scaling of is, bf and nf and its base charge qb."""
    kelvin, reference = celsius + 273.15, card["tref"] + 273.15
    vt = thermal_voltage(celsius)
    ratio = kelvin / reference
    saturation = card["is"] * math.exp((ratio - 1) * card["eg"] / vt + card["xti"] * math.log(ratio))
    beta = card["bf"] * ratio ** card["xtb"]
    delta = kelvin - reference
    slope = card["nf"] * (1 + card["tnf1"] * delta + card["tnf2"] * delta ** 2) * vt
    collector = emitter_current * beta / (1 + beta)
    vbe = slope * math.log(collector / saturation)
    for _ in range(50):
        forward = 1 / (1 - vbe / card["var"])  # vbe/var is the reverse Early term, 16 % at 0.68 V
        drive = saturation * math.exp(vbe / slope) / card["ikf"]
        base_charge = forward * (1 + (1 + 4 * drive) ** card["nkf"]) / 2
        vbe = slope * math.log(collector * base_charge / saturation)
    return vbe


@pytest.fixture(scope="module")
def pnp_built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pnp")
    build_tables(default_grid(), folder, workers=2, corners=(), pnp_corners=("tt",))
    return folder


@pytest.fixture(scope="module")
def device_curves(tmp_path_factory):
    curves = {}
    for corner in ("ss", "ff"):
        deck, expected = pnp_deck(default_grid(), corner, "device")
        rows = run_deck(deck, tmp_path_factory.mktemp(f"device_{corner}"), expected)
        curves[corner] = pnp_curve(CURRENTS, rows, corner)
    return curves


def test_built_table_is_plausible(pnp_built):
    table = PnpTable(pnp_built, "tt")
    for current in CURRENTS:
        readings = [table.vbe(temp, current) for temp in TEMPS]
        assert readings == sorted(readings, reverse=True)
    index = json.loads((pnp_built / "index.json").read_text())
    assert index["pnp"]["points"] == {"tt": 2 * len(TEMPS) * len(CURRENTS)}
    assert index["pnp"]["runs"]["tt"] == {"combined": "runs/pnp/tt/combined", "device": "runs/pnp/tt/device"}


def test_readings_agree_at_tt(pnp_built):
    # At tt the per-device file and the combined models give the pnp the same parameters
    table = PnpTable(pnp_built, "tt")
    for temp in TEMPS:
        assert table.vbe(temp, 1.3e-6, "device") == pytest.approx(table.vbe(temp, 1.3e-6, "combined"), abs=1e-5)


@pytest.mark.xfail(strict=True, reason="nf*Vt*ln(I_C/I_S) with the card's is at face value reads 663.0 mV against 679.6 mV: "
                                      "the card's is holds at tref = 30 C and its var = 4.3 V adds 4.5 mV of base charge")
def test_combined_vbe_by_hand_at_face_value(pnp_built):
    card = combined_pnp()
    collector = 1e-6 * card["bf"] / (1 + card["bf"])
    estimate = card["nf"] * thermal_voltage(27) * math.log(collector / card["is"])
    assert PnpTable(pnp_built, "tt").vbe(27, 1e-6) == pytest.approx(estimate, abs=3e-3)


def test_combined_vbe_by_hand(pnp_built):
    card = combined_pnp()
    assert card["is"] == pytest.approx(7.119e-18 * 1.0046)
    assert PnpTable(pnp_built, "tt").vbe(27, 1e-6) == pytest.approx(gummel_poon_vbe(card, 1e-6, 27), abs=3e-3)


def device_shift(curves: dict, pnp_built: Path, corner: str) -> float:
    place = (TEMPS.index(27), CURRENTS.index(1e-6))
    return curves[corner][place] - PnpTable(pnp_built, "tt").vbe(27, 1e-6, "device")


@pytest.mark.parametrize("corner", [
    pytest.param("ss", marks=pytest.mark.xfail(strict=True, reason="reads +4.2 mV against +6.3 mV: ss also cuts beta "
                                                                   "from 18.7 to 7.7, which takes 1.8 mV off Vbe")),
    "ff",
])
def test_device_shift_follows_the_saturation_current(device_curves, pnp_built, corner):
    expected = thermal_voltage(27) * math.log(pnp_parameters("tt")["dkispp5x"] / pnp_parameters(corner)["dkispp5x"])
    assert device_shift(device_curves, pnp_built, corner) == pytest.approx(expected, abs=1.5e-3)


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_device_shift_follows_saturation_current_and_beta(device_curves, pnp_built, corner):
    tt, moved = pnp_parameters("tt"), pnp_parameters(corner)
    model = (Path(os.environ["PDK_ROOT"]) / "sky130A" / PNP_MODEL).read_text()
    bf = kit_number(model, r"\bbf\s*=\s*'([\d.]+)\*dkbfpp5x\+", PNP_MODEL)

    def alpha(parameters):
        return bf * parameters["dkbfpp5x"] / (1 + bf * parameters["dkbfpp5x"])

    expected = thermal_voltage(27) * math.log(tt["dkispp5x"] / moved["dkispp5x"] * alpha(moved) / alpha(tt))
    assert device_shift(device_curves, pnp_built, corner) == pytest.approx(expected, abs=1.5e-3)
