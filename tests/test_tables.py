import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from simbiasarray.corners import TEMPS, model_lines
from simbiasarray.runner import RunError, run_deck
from simbiasarray.tables import (
    BOLTZMANN, CHECK_OHM, GridError, MosTable, ResistorTable, TableError,
    build_tables, check_grid, check_noise_density, default_grid, main, table_deck,
)

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
XHIGH = "sky130_fd_pr__res_xhigh_po_0p35"


def small_grid() -> dict:
    grid = default_grid()
    grid["nfet"]["lengths"] = [2.0]
    grid["pfet"]["lengths"] = [4.0]
    grid["vgs"] = [0.0, 3.3, 0.02]
    grid["vds"] = [0.5, 1.0, 2.0]
    grid["vsb"] = [0.0, 0.5]
    grid["noise_vgs"] = [0.8, 2.0, 0.4]
    grid["resistor_lengths"] = [0.5, 20.0]
    return grid


# GRID

def test_default_grid_passes():
    assert check_grid(default_grid())["nfet"]["model"] == NFET


def test_grid_key_missing():
    grid = default_grid()
    del grid["vsb"]
    with pytest.raises(GridError, match=r"grid has no vsb, add them as in default_grid\(\)"):
        check_grid(grid)


def test_grid_step_not_whole():
    grid = default_grid()
    grid["vgs"] = [0.0, 3.3, 0.04]
    with pytest.raises(GridError, match="grid vgs: .* is not a whole number of steps, change the step"):
        check_grid(grid)


def test_grid_negative_length():
    grid = default_grid()
    grid["pfet"]["lengths"] = [1.0, -4.0]
    with pytest.raises(GridError, match="grid pfet.lengths holds -4.0, give positive numbers"):
        check_grid(grid)


def test_grid_repeated_value():
    grid = default_grid()
    grid["vds"] = [0.5, 1.0, 0.5]
    with pytest.raises(GridError, match="grid vds names a value twice"):
        check_grid(grid)


def test_grid_zero_width():
    grid = default_grid()
    grid["nfet"]["w"] = 0
    with pytest.raises(GridError, match="grid nfet.w is 0, give a positive number"):
        check_grid(grid)


def test_grid_body_bias_zero_and_negative():
    grid = default_grid()
    grid["vsb"] = [0.0, 0.5]
    check_grid(grid)
    grid["vsb"] = [-0.01, 0.5]
    with pytest.raises(GridError, match="grid vsb holds -0.01, give non-negative numbers"):
        check_grid(grid)


def test_grid_unknown_corner(tmp_path):
    with pytest.raises(GridError, match="corners \\['tt', 'hh'\\]: give some of tt, ss"):
        build_tables(default_grid(), tmp_path, workers=1, corners=("tt", "hh"))


def test_main_prints_time_and_points(tmp_path, monkeypatch, capsys):
    grid_path = tmp_path / "grid.json"
    grid_path.write_text(json.dumps(small_grid()))
    calls = {}

    def fake_build(grid, folder, workers, corners, command, pnp_corners):
        calls.update(grid=grid, workers=workers, corners=corners, command=command, pnp_corners=pnp_corners)
        index = Path(folder) / "index.json"
        index.parent.mkdir(parents=True)
        index.write_text(json.dumps({"points": {"tt": 6009, "ss": 6009}}))
        return index

    monkeypatch.setattr("simbiasarray.tables.build_tables", fake_build)
    assert main(["--grid", str(grid_path), "--out", str(tmp_path / "tables"), "--workers", "2", "--corners", "tt,ss"]) == 0
    printed = capsys.readouterr().out
    assert re.search(r"and the tables of 2 corners in \d+\.\d s", printed)
    assert "  tt: 6009 points" in printed and "  ss: 6009 points" in printed
    assert calls["grid"] == small_grid() and calls["workers"] == 2 and calls["corners"] == ("tt", "ss")
    assert calls["pnp_corners"] == ("tt", "ss", "ff", "sf", "fs", "ff_rhigh", "ss_rlow", "sf_rhigh", "fs_rlow")
    assert calls["command"].startswith("python -m simbiasarray.tables --grid ")


def test_grid_out_of_bin_length_is_not_refused():
    grid = default_grid()
    grid["nfet"]["lengths"] = [2.0, 25.0]
    assert check_grid(grid) is grid


def test_deck_sets_temperature_and_never_resets():
    deck, expected = table_deck(small_grid(), "tt")
    assert "set temp = $celsius" in deck
    assert "reset" not in deck
    assert "set num_threads=1" in deck
    mos = 2 * len(TEMPS) * 3 * 2 * 166
    assert len(expected) == mos + 2 * len(TEMPS) * 4 + 2 * 2 * len(TEMPS) + len(TEMPS)


def test_main_grid_file_missing(tmp_path, capsys):
    assert main(["--grid", str(tmp_path / "grid.json"), "--out", str(tmp_path / "tables")]) == 1
    assert "grid.json not found" in capsys.readouterr().err


def test_main_grid_file_garbled(tmp_path, capsys):
    path = tmp_path / "grid.json"
    path.write_text("{nfet: ")
    assert main(["--grid", str(path), "--out", str(tmp_path / "tables")]) == 1
    assert "grid.json: not JSON" in capsys.readouterr().err


# NOISE DENSITY CHECK

def check_rows(factor: float) -> list[dict]:
    return [{"temp": float(temp), "sid": factor * 4 * BOLTZMANN * (temp + 273.15) / CHECK_OHM} for temp in TEMPS]


def test_noise_density_check_passes():
    check_noise_density(check_rows(1.0), "log")
    check_noise_density(check_rows(1.0099), "log")
    check_noise_density(check_rows(0.9901), "log")


@pytest.mark.parametrize("factor", [1.0101, 0.9899])
def test_noise_density_check_just_past(factor):
    with pytest.raises(RunError, match="squared noise output of a 10000 ohm resistor"):
        check_noise_density(check_rows(factor), "log")


def test_noise_density_check_refuses_a_square_root():
    rows = [{"temp": 27.0, "sid": math.sqrt(4 * BOLTZMANN * 300.15 / CHECK_OHM)}]
    with pytest.raises(RunError, match="4kT/R is"):
        check_noise_density(rows, "log")


def test_ngspice_noise_is_a_density(tmp_path):
    deck = "\n".join([
        "* resistor noise",
        "vin in 0 dc 0 ac 1",
        "rload in 0 1k",
        "vmeter meter 0 0",
        "rnoisy meter 0 20k",
        "hout out 0 vmeter 1",
        ".control",
        "set num_threads=1",
        "set temp = 125",
        "noise v(out) vin lin 2 10 1e6",
        "setplot previous",
        "let density = onoise_spectrum",
        "let first = density[0]",
        'echo "row kind=density value=$&first"',
        ".endc",
        ".end",
    ]) + "\n"
    rows = run_deck(deck, tmp_path / "noise", [{"kind": "density"}])
    assert rows[0]["value"] ** 2 == pytest.approx(4 * BOLTZMANN * 398.15 / 20e3, rel=1e-3)


# SYNTHETIC TABLES

VGS = np.round(np.arange(0.0, 2.01, 0.5), 9)
VDS = np.array([0.5, 1.0])
VSB = np.array([0.0, 0.5])
LENGTHS = np.array([1.0, 2.0])


def write_synthetic(folder, corner="tt"):
    shape = (len(LENGTHS), len(TEMPS), len(VDS), len(VSB), len(VGS))
    length, temp, vds, vsb, vgs = np.meshgrid(LENGTHS, np.array(TEMPS, float), VDS, VSB, VGS, indexing="ij")
    arrays = {"temps": np.array(TEMPS, float), "vds": VDS, "vsb": VSB, "vgs": VGS,
              "noise_vgs": np.array([0.5, 1.0, 1.5]), "noise_vds": np.array(1.0), "noise_frequencies": np.array([10.0, 1e6])}
    for device, scale in [("nfet", 1.0), ("pfet", 0.25)]:
        arrays[f"{device}_lengths"] = LENGTHS
        arrays[f"{device}_w"] = np.array(5.0)
        arrays[f"{device}_id"] = scale * 1e-9 * np.exp(8 * vgs) * (1 + 0.1 * vds) / length * (1 - 0.2 * vsb)
        arrays[f"{device}_gm"] = 1e-6 * (1 + vgs + vds + vsb)
        for quantity in ("gds", "gmbs", "cgg", "cgs"):
            arrays[f"{device}_{quantity}"] = np.full(shape, 2e-9)
        arrays[f"{device}_vth"] = 0.8 + 0.1 * vsb + 0.0 * vgs
        arrays[f"{device}_noise_id"] = np.tile([1e-7, 1e-6, 1e-5], (len(LENGTHS), len(TEMPS), 1))
        arrays[f"{device}_white"] = np.tile([1e-24, 2e-24, 3e-24], (len(LENGTHS), len(TEMPS), 1))
        arrays[f"{device}_flicker_1hz"] = np.tile([1e-20, 2e-20, 3e-20], (len(LENGTHS), len(TEMPS), 1))
    np.savez(folder / f"mos_{corner}.npz", **arrays)
    ohms = np.array([[1000.0 + 500.0 * l + t for t in TEMPS] for l in (1.0, 2.0, 4.0)])
    np.savez(folder / f"res_{corner}.npz", temps=np.array(TEMPS, float), resistor_lengths=np.array([1.0, 2.0, 4.0]),
             models=np.array([XHIGH]), widths=np.array([0.35]), resistor_volts=np.array(0.1), **{f"{XHIGH}_ohm": ohms})
    return folder


@pytest.fixture
def synthetic(tmp_path):
    return write_synthetic(tmp_path)


def test_id_at_a_table_point(synthetic):
    table = MosTable(synthetic, "tt", "nfet")
    assert table.id(2.0, 27, 1.0, 1.0, 0.5) == pytest.approx(1e-9 * math.exp(8) * 1.1 / 2 * 0.9)


def test_id_interpolates_in_log(synthetic):
    table = MosTable(synthetic, "tt", "nfet")
    low, high = table.id(1.0, 27, 1.0, 0.5, 0.0), table.id(1.0, 27, 1.5, 0.5, 0.0)
    assert table.id(1.0, 27, 1.25, 0.5, 0.0) == pytest.approx(math.sqrt(low * high))


def test_gm_at_a_table_point(synthetic):
    table = MosTable(synthetic, "tt", "nfet")
    assert table.gm(1.0, -40, 0.5, 1.0, 0.5) == pytest.approx(1e-6 * (1 + 0.5 + 1.0 + 0.5))


def test_gm_follows_id_across_a_body_step(tmp_path):
    # weak inversion: a step of vsb moves id and gm by a decade, and gm/id stays 1/(n kT/q)
    folder = write_synthetic(tmp_path)
    path = folder / "mos_tt.npz"
    with np.load(path) as data:
        arrays = {name: data[name] for name in data.files}
    length, temp, vds, vsb, vgs = np.meshgrid(LENGTHS, np.array(TEMPS, float), VDS, VSB, VGS, indexing="ij")
    slope = 1 / (1.5 * 0.02585)
    arrays["nfet_id"] = 1e-9 * np.exp(slope * (vgs - 0.8 - 0.2 * vsb))
    arrays["nfet_gm"] = slope * arrays["nfet_id"]
    np.savez(path, **arrays)
    table = MosTable(folder, "tt", "nfet")
    vsb_mid = (VSB[0] + VSB[1]) / 2
    current = table.id(1.0, 27, 1.0, 1.0, vsb_mid)
    assert table.gm(1.0, 27, 1.0, 1.0, vsb_mid) == pytest.approx(slope * current, rel=1e-9)
    assert current == pytest.approx(1e-9 * math.exp(slope * (1.0 - 0.8 - 0.2 * vsb_mid)), rel=1e-9)


def test_width_scales_currents_not_threshold(synthetic):
    table = MosTable(synthetic, "tt", "nfet")
    assert table.id(1.0, 27, 1.0, 1.0, 0.0, w=10.0) == pytest.approx(2 * table.id(1.0, 27, 1.0, 1.0, 0.0))
    assert table.gm(1.0, 27, 1.0, 1.0, 0.0, w=2.5) == pytest.approx(0.5 * table.gm(1.0, 27, 1.0, 1.0, 0.0))
    assert table.cgg(1.0, 27, 1.0, 1.0, 0.0, w=10.0) == pytest.approx(4e-9)
    assert table.vth(1.0, 27, 1.0, 1.0, 0.5, w=10.0) == pytest.approx(0.85)


def test_devices_are_separate(synthetic):
    nfet, pfet = MosTable(synthetic, "tt", "nfet"), MosTable(synthetic, "tt", "pfet")
    assert pfet.id(1.0, 27, 1.0, 1.0, 0.0) == pytest.approx(0.25 * nfet.id(1.0, 27, 1.0, 1.0, 0.0))


def test_length_not_in_table(synthetic):
    with pytest.raises(TableError, match=r"no length 1.5 in the table, which holds lengths 1, 2 um and temps -40, 27, 125 C"):
        MosTable(synthetic, "tt", "nfet").id(1.5, 27, 1.0, 1.0, 0.0)


def test_temp_not_in_table(synthetic):
    with pytest.raises(TableError, match=r"no temp 85 in the table, which holds lengths 1, 2 um and temps -40, 27, 125 C"):
        MosTable(synthetic, "tt", "nfet").gm(1.0, 85, 1.0, 1.0, 0.0)


@pytest.mark.parametrize("vgs, vds, vsb, name", [(2.01, 1.0, 0.0, "vgs"), (1.0, 0.49, 0.0, "vds"), (1.0, 1.0, 0.51, "vsb")])
def test_bias_outside_table(synthetic, vgs, vds, vsb, name):
    with pytest.raises(TableError, match=f"{name} = .* is outside the table's"):
        MosTable(synthetic, "tt", "nfet").id(1.0, 27, vgs, vds, vsb)


def test_vgs_for_id(synthetic):
    table = MosTable(synthetic, "tt", "nfet")
    current = table.id(1.0, 27, 1.3, 0.75, 0.25)
    assert table.vgs_for_id(1.0, 27, current, 0.75, 0.25) == pytest.approx(1.3)
    assert table.vgs_for_id(1.0, 27, 2 * current, 0.75, 0.25, w=10.0) == pytest.approx(1.3)


@pytest.mark.parametrize("factor", [0.999, 1.001])
def test_vgs_for_id_just_outside(synthetic, factor):
    table = MosTable(synthetic, "tt", "nfet")
    edge = table.id(1.0, 27, 0.0 if factor < 1 else 2.0, 1.0, 0.0)
    with pytest.raises(TableError, match="is outside the table's range"):
        table.vgs_for_id(1.0, 27, edge * factor, 1.0, 0.0)


def test_vgs_for_id_not_monotonic(tmp_path):
    folder = write_synthetic(tmp_path)
    with np.load(folder / "mos_tt.npz") as data:
        arrays = {name: data[name] for name in data.files}
    arrays["nfet_id"][..., 0] = arrays["nfet_id"][..., 2]
    np.savez(folder / "mos_tt.npz", **arrays)
    table = MosTable(folder, "tt", "nfet")
    current = 0.5 * (table.id(1.0, 27, 0.5, 1.0, 0.0) + table.id(1.0, 27, 1.0, 1.0, 0.0))
    with pytest.raises(TableError, match="reached more than once"):
        table.vgs_for_id(1.0, 27, current, 1.0, 0.0)


def test_noise_interpolates_in_log_current(synthetic):
    table = MosTable(synthetic, "tt", "nfet")
    assert table.noise(1.0, 27, 1e-6) == pytest.approx((2e-24, 2e-20))
    assert table.noise(1.0, 27, math.sqrt(1e-6 * 1e-5)) == pytest.approx((2.5e-24, 2.5e-20))
    assert table.noise(1.0, 27, 2e-6, w=10.0) == pytest.approx((4e-24, 4e-20))


@pytest.mark.parametrize("current", [0.99e-7, 1.01e-5])
def test_noise_just_outside(synthetic, current):
    with pytest.raises(TableError, match="outside the noise table's"):
        MosTable(synthetic, "tt", "nfet").noise(1.0, 27, current)


def test_mos_table_missing(tmp_path):
    with pytest.raises(TableError, match="mos_ss.npz not found, build the tables with make tables"):
        MosTable(tmp_path, "ss", "nfet")


def test_mos_table_unknown_device(synthetic):
    with pytest.raises(TableError, match="unknown device 'nmos'"):
        MosTable(synthetic, "tt", "nmos")


def test_resistor_table(synthetic):
    table = ResistorTable(synthetic, "tt")
    assert table.models == [XHIGH]
    assert list(table.lengths) == [1.0, 2.0, 4.0]
    assert table.ohm(XHIGH, 3.0, 27) == pytest.approx(1000 + 1500 + 27)
    assert table.fit(XHIGH, 125) == pytest.approx((1125.0, 500.0))
    assert table.length_for(XHIGH, 2527.0, 27) == pytest.approx(3.0)


@pytest.mark.parametrize("length", [0.99, 4.01])
def test_resistor_length_just_outside(synthetic, length):
    with pytest.raises(TableError, match="length = .* is outside the table's 1 to 4"):
        ResistorTable(synthetic, "tt").ohm(XHIGH, length, 27)


@pytest.mark.parametrize("ohm", [1526.9, 3027.1])
def test_resistor_ohm_just_outside(synthetic, ohm):
    with pytest.raises(TableError, match="ohm of .* is outside the table's 1527 to 3027"):
        ResistorTable(synthetic, "tt").length_for(XHIGH, ohm, 27)


def test_resistor_unknown_model_and_temp(synthetic):
    table = ResistorTable(synthetic, "tt")
    with pytest.raises(TableError, match="no resistor sky130_fd_pr__res_high_po_1p41, the table holds sky130_fd_pr__res_xhigh_po_0p35"):
        table.ohm("sky130_fd_pr__res_high_po_1p41", 2.0, 27)
    with pytest.raises(TableError, match="no temp 0 in the table, which holds temps -40, 27, 125 C"):
        table.ohm(XHIGH, 2.0, 0)


# NGSPICE BUILD

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    build_tables(small_grid(), folder, workers=2, corners=("tt",), pnp_corners=())
    return folder


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    # The same devices in a deck of their own, at the same corner: the nfet and pfet at one point, the
    # pfet in its own polarity (source at 3.3 V, body 0.5 V above it), a resistor, and a diode at 1 uA
    lines = [
        "* direct runs beside the tables",
        model_lines("tt"),
        "vng ng 0 1.2", "vnd nd 0 1.0", "vnb 0 nb 0.5", "vnmeter nd ndm 0", f"xn ndm ng 0 nb {NFET} w=5 l=2",
        "vps ps 0 3.3", "vpg pg 0 2.1", "vpd pd 0 2.3", "vpb pb 0 3.8", "vpmeter pdm pd 0", f"xp pdm pg ps pb {PFET} w=5 l=4",
        "vr r 0 0.1", f"xr r 0 0 {XHIGH} l=20",
        "ibias 0 d dc 1u", f"xdiode d d 0 0 {NFET} w=5 l=2",
        ".control", "set num_threads=1",
    ]
    for temp in TEMPS:
        lines += [f"set temp = {temp}", "op", "let nfet = i(vnmeter)", "let pfet = i(vpmeter)", "let ohm = 0.1 / abs(i(vr))",
                  "let diode = v(d)", f'echo "row temp={temp} nfet=$&nfet pfet=$&pfet ohm=$&ohm diode=$&diode"']
    lines += [".endc", ".end"]
    rows = run_deck("\n".join(lines) + "\n", tmp_path_factory.mktemp("direct"), [{"temp": temp} for temp in TEMPS])
    return {row["temp"]: row for row in rows}


def test_index_records_the_build(built):
    index = json.loads((built / "index.json").read_text())
    assert index["corners"] == ["tt"]
    assert index["files"]["tt"] == {"mos": "mos_tt.npz", "res": "res_tt.npz", "run": "runs/tt"}
    assert index["cards"]["combined"]["tt"] == pytest.approx([-2.47e-3, 2.7e-6, 25.0])
    assert index["cards"]["device"] == pytest.approx([-1.47e-3, 2.7e-6, 27.0])
    assert index["mismatch"]["vth_nfet_v_um"] == pytest.approx(8.2e-3)
    assert index["kit"].endswith("libs.tech/combined/sky130.lib.spice")
    with np.load(built / "mos_tt.npz") as data:
        assert data["nfet_id"].shape == (1, 3, 3, 2, 166)
        assert data["pfet_white"].shape == (1, 3, 4)
        assert data["nfet_sid"].shape == (1, 3, 4, 2)


def diode_vgs(table: MosTable, temp: float) -> float:
    # A diode has vds = vgs, so the lookup is repeated until they agree
    vgs = 1.0
    for _ in range(20):
        vgs = table.vgs_for_id(2.0, temp, 1e-6, vgs, 0.0)
    return vgs


def test_diode_moves_with_temperature(built, direct):
    table = MosTable(built, "tt", "nfet")
    from_table = {temp: diode_vgs(table, temp) for temp in (-40, 125)}
    from_direct = {temp: direct[temp]["diode"] for temp in (-40, 125)}
    for reading in (from_table, from_direct):
        slope = (reading[125] - reading[-40]) / 165
        assert -3.5e-3 < slope < -1e-3
    assert from_table[-40] == pytest.approx(from_direct[-40], abs=3e-3)
    assert from_table[125] == pytest.approx(from_direct[125], abs=3e-3)


def test_nfet_current_matches_a_direct_run(built, direct):
    table = MosTable(built, "tt", "nfet")
    assert table.id(2.0, 27, 1.2, 1.0, 0.5) == pytest.approx(direct[27]["nfet"], rel=0.02)
    assert table.id(2.0, 27, 1.2, 1.0, 0.5, w=10.0) == pytest.approx(2 * direct[27]["nfet"], rel=0.02)
    assert table.id(2.0, 125, 1.2, 1.0, 0.5) == pytest.approx(direct[125]["nfet"], rel=0.02)


def test_pfet_current_matches_a_direct_run(built, direct):
    pfet = MosTable(built, "tt", "pfet").id(4.0, 27, 1.2, 1.0, 0.5)
    assert pfet > 0
    assert pfet == pytest.approx(abs(direct[27]["pfet"]), rel=0.02)
    nfet = MosTable(built, "tt", "nfet").id(2.0, 27, 1.2, 1.0, 0.5)
    assert not 0.8 < pfet / nfet < 1.25


def test_resistor_matches_a_direct_run(built, direct):
    table = ResistorTable(built, "tt")
    for temp in TEMPS:
        assert table.ohm(XHIGH, 20.0, temp) == pytest.approx(direct[temp]["ohm"], rel=0.02)
    assert table.ohm(XHIGH, 20.0, 125) == pytest.approx(table.ohm(XHIGH, 20.0, -40), rel=0.005)


def test_noise_table_is_filled(built):
    table = MosTable(built, "tt", "nfet")
    white, flicker = table.noise(2.0, 27, 1e-6)
    assert 0 < white < 1e-22
    assert flicker > 0


def test_out_of_bin_length_fails(tmp_path):
    grid = small_grid()
    grid["nfet"]["lengths"] = [2.0, 25.0]
    with pytest.raises(RunError, match=r"^tt: .*runs/tt/run\.log: ngspice reported .*could not find a valid modelname"):
        build_tables(grid, tmp_path, workers=1, corners=("tt",))
    assert not (tmp_path / "mos_tt.npz").exists()
    assert not (tmp_path / "index.json").exists()
