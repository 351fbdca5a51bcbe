import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "studies" / "startup_removed.py"


def load_study():
    spec = importlib.util.spec_from_file_location("startup_removed", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load_study()

NETLIST = """* generated
.subckt ref VDD VSS SUVSS IREF IOUT1 IOUT2 TRIM0 TRIM1 TRIM2 TRIM3
XPDP_1 SENSEP GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XSUP_1 GP SENSEP SUVSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
XSUC_1 GC SENSEC SUVSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
.ends ref
"""


def source(tmp_path, text=NETLIST):
    folder = tmp_path / "ref"
    (folder / "netlist").mkdir(parents=True)
    (folder / "netlist" / "ref.spice").write_text(text)
    (folder / "bench_parameters.spice").write_text(".param default_code = 9\n")
    return folder


# NETLIST COPY

def test_copy_drops_the_two_startup_devices(tmp_path):
    out = tmp_path / "out"
    assert study.removed_copy(source(tmp_path), out) == 2
    text = (out / "netlist" / "ref.spice").read_text()
    assert "XSU" not in text and "XPDP_1" in text and text.endswith(".ends ref\n")
    assert (out / "bench_parameters.spice").is_file()


def test_copy_without_startup_devices_fails(tmp_path):
    text = NETLIST.replace("XSUC_1", "* XSUC_1")
    with pytest.raises(study.StudyError, match="1 start-up devices found, 2 expected"):
        study.removed_copy(source(tmp_path, text), tmp_path / "out")


def test_copy_without_netlist_fails(tmp_path):
    with pytest.raises(study.StudyError, match="run make size first"):
        study.removed_copy(tmp_path / "nothing", tmp_path / "out")


# TABLE

def points(value_at):
    return {(corner, ramp, temp): {"iref_ua": value_at(corner, ramp, temp), "dc_ua": 5.0, "settle_error_pct": 0.0}
            for corner in study.CORNERS for ramp in study.RAMPS for temp in study.TEMPS}


def test_zero_just_under_the_bound():
    lines, zero = study.table(points(lambda corner, ramp, temp: 0.0499 if (corner, ramp) == ("ss", "1m") else 0.0501))
    assert zero == [("ss", "1m", temp) for temp in study.TEMPS]
    assert len(lines) == 2 + len(study.CORNERS) * len(study.TEMPS)


def test_started_runs_are_not_zero():
    _, zero = study.table(points(lambda corner, ramp, temp: 5.0))
    assert zero == []


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(study.StudyError, match="run log not found"):
        study.read_points(tmp_path)


def test_garbled_run_log_fails(tmp_path):
    for corner in study.CORNERS:
        for ramp in study.RAMPS:
            for temp in study.TEMPS:
                folder = tmp_path / "spec" / "startup" / f"{corner}_ramp_{ramp}_temp_{float(temp)}"
                folder.mkdir(parents=True)
                (folder / "run.log").write_text("iref_ua = 5.0\ndc_ua = 5.0\nsettle_error_pct = nan%\n")
    with pytest.raises(study.StudyError, match="settle_error_pct"):
        study.read_points(tmp_path)
