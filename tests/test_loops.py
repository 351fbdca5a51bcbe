import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from simbiasarray.corners import model_lines
from simbiasarray.sizing import load_corners
from simbiasarray.sizing.devices import Design
from simbiasarray.sizing.loops import solve_ctat, solve_ptat

REPOSITORY = Path(__file__).resolve().parents[1]
TABLES = REPOSITORY / "build" / "tables"
SIZING = REPOSITORY / "build" / "ref" / "sizing.json"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"


@pytest.fixture(scope="module")
def built():
    # the solver's loops against ngspice on the same devices need the tables that make size builds
    assert (TABLES / "index.json").is_file() and SIZING.is_file(), "run make size first"
    sizing = json.loads(SIZING.read_text())
    index = json.loads((TABLES / "index.json").read_text())
    units, counts = sizing["units"], sizing["counts"]
    design = Design(
        vdd=sizing["vdd"], vdd_min=2.7, k=sizing["core"]["k"],
        nfet={"w": units["nfet"]["w"], "l": units["nfet"]["l"]}, pfet={"w": units["pfet"]["w"], "l": units["pfet"]["l"]},
        bias={"w_um": units["bias"]["w"], "l_um": units["bias"]["l"]},
        switch={"rc_w_um": units["switch"]["rc_w"], "rp_w_um": units["switch"]["rp_w"], "l_um": units["switch"]["l"]},
        m1=counts["m1"], m5=counts["m5"], m6=counts["m6"], diode_units=counts["mp2"],
    )
    return design, load_corners(TABLES, index)


def devices(prefix, count, nodes, model, unit):
    return [f"x{prefix}_{index} {nodes} {model} w={unit['w']} l={unit['l']}" for index in range(count)]


def simulate(tmp_path, name, lines, corner, temp, nodes=("x",)) -> dict:
    printed = [f"let v{node} = v({node})\necho \"v{node} = $&v{node}\"" for node in nodes]
    deck = "\n".join([f"{name} loop against the solver", model_lines(corner), *lines, ".control", "set num_threads=1",
                      f"set temp={temp}", "op", "let ic = i(vsense)", "echo \"ic = $&ic\"", *printed, ".endc", ".end"])
    (tmp_path / "deck.sp").write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"error", log, re.I), log[-2000:]
    found = {key: float(value) for key, value in re.findall(r"^(ic|v\w+) = (\S+)$", log, re.M)}
    assert sorted(found) == sorted(["ic", *(f"v{node}" for node in nodes)]), log[-2000:]
    return found


@pytest.mark.parametrize(("corner", "temp"), [("tt", 27), ("ss_rlow", 125), ("ff", -40)])
def test_ctat_loop_against_ngspice(tmp_path, built, corner, temp):
    design, corners = built
    r_ohm = 560e3
    predicted = solve_ctat(corners[corner], design, temp, r_ohm)
    lines = [
        f"vdd vdd 0 {design.vdd}",
        *devices("mp3", design.diode_units, "y g3 vdd vdd", PFET, design.pfet),
        *devices("mp4", design.diode_units, "g3 g3 vdd vdd", PFET, design.pfet),
        f"xq1 0 0 e {PNP}",
        *devices("m5", design.m5, "y y e 0", NFET, design.nfet),
        *devices("m6", design.m6, "g3 y xs 0", NFET, design.nfet),
        "vsense xs x 0",
        f"rc x 0 {r_ohm}",
        ".nodeset v(x)=0.65 v(e)=0.65 v(y)=1.6 v(g3)=2.0",
    ]
    simulated = simulate(tmp_path, "CTAT", lines, corner, temp, nodes=("x", "e", "y"))
    assert predicted["ic"] == pytest.approx(simulated["ic"], rel=0.03)
    assert predicted["vx"] == pytest.approx(simulated["vx"], rel=0.03)
    assert predicted["ve"] == pytest.approx(simulated["ve"], abs=0.005)
    assert predicted["vy"] == pytest.approx(simulated["vy"], abs=0.02)


@pytest.mark.parametrize(("corner", "temp"), [("tt", 27), ("ff", -40)])
def test_ptat_core_against_ngspice(tmp_path, built, corner, temp):
    design, corners = built
    r_ohm = 50e3
    predicted = solve_ptat(corners[corner], design, temp, r_ohm)
    lines = [
        f"vdd vdd 0 {design.vdd}",
        *devices("mp1", design.diode_units, "gn gp vdd vdd", PFET, design.pfet),
        *devices("mp2", design.diode_units, "gp gp vdd vdd", PFET, design.pfet),
        *devices("m1", design.m1, "gn gn 0 0", NFET, design.nfet),
        *devices("m2", design.m1 * design.k, "gp gn s2 0", NFET, design.nfet),
        "vsense s2 x 0",
        f"rp x 0 {r_ohm}",
        ".nodeset v(gn)=0.8 v(gp)=2.0 v(x)=0.05",
    ]
    simulated = simulate(tmp_path, "PTAT", lines, corner, temp)
    assert predicted["i2"] == pytest.approx(simulated["ic"], rel=0.03)
