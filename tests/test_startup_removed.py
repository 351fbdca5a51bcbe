import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "studies" / "startup_removed.py"
CASES = Path(__file__).resolve().parent / "cases" / "startup_removed"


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


# SIGNOFF'S VALUES AND LOGS

@pytest.fixture
def two_points(monkeypatch):
    monkeypatch.setattr(study, "CORNERS", ("tt", "ss"))
    monkeypatch.setattr(study, "RAMPS", ("1u",))
    monkeypatch.setattr(study, "TEMPS", (27,))


def sim_out(tmp_path, case):
    """The folder that signoff sim leaves, with the case's values file and each run's logs."""
    out = tmp_path / "sim"
    (out / "spec").mkdir(parents=True)
    for path in (CASES / case).iterdir():
        if path.name == "values.csv":
            (out / "spec" / "values.csv").write_text(path.read_text())
            continue
        point, kind, _ = path.name.rsplit(".", 2)
        folder = out / "spec" / "startup" / point
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{kind}.log").write_text(path.read_text())
    return out


def test_points_take_rows_from_values_and_iref_from_the_log(tmp_path, two_points):
    points = study.read_points(sim_out(tmp_path, "started"), tmp_path / "sim.log")
    assert points[("tt", "1u", 27)] == {"dc_ua": 5.03711, "settle_error_pct": 2.42168e-05, "iref_ua": 5.03711}
    assert points[("ss", "1u", 27)] == {"dc_ua": 5.02563, "settle_error_pct": 99.7612, "iref_ua": 0.0120062}


def test_point_names_follow_signoff():
    assert study.point_where("ff_rhigh", "100u", -40) == "ff_rhigh ramp=100u temp=-40.0"
    assert study.point_folder("ff_rhigh ramp=100u temp=-40.0") == "ff_rhigh_ramp_100u_temp_-40.0"


def test_a_voided_run_fails_though_its_log_holds_every_figure(tmp_path, two_points):
    out = sim_out(tmp_path, "voided")
    assert "iref_ua = 0.0120062" in (out / "spec" / "startup" / "ss_ramp_1u_temp_27.0" / "run.log").read_text()
    with pytest.raises(study.StudyError, match=r"1 of 2 runs gave no value \(ss ramp=1u temp=27.0\), so they "
                                               r"failed or a check voided them; .*sim.log gives each reason"):
        study.read_points(out, tmp_path / "sim.log")


def test_a_failed_run_fails(tmp_path, two_points):
    with pytest.raises(study.StudyError, match=r"1 of 2 runs gave no value \(ss ramp=1u temp=27.0\)"):
        study.read_points(sim_out(tmp_path, "failed"), tmp_path / "sim.log")


def test_missing_values_file_fails(tmp_path, two_points):
    with pytest.raises(study.StudyError, match="values file not found"):
        study.read_points(tmp_path, tmp_path / "sim.log")


def test_garbled_values_file_fails(tmp_path, two_points):
    with pytest.raises(study.StudyError, match=r"values.csv:5: value '99.76l2' is not a number"):
        study.read_points(sim_out(tmp_path, "garbled"), tmp_path / "sim.log")


def test_a_row_kept_twice_fails(tmp_path, two_points):
    out = sim_out(tmp_path, "started")
    values = out / "spec" / "values.csv"
    values.write_text(values.read_text() + "startup_dc,ss ramp=1u temp=27.0,5.02563,uA,schematic\n")
    with pytest.raises(study.StudyError, match="row startup_dc at ss ramp=1u temp=27.0 appears twice"):
        study.read_points(out, tmp_path / "sim.log")


def test_missing_run_log_fails(tmp_path, two_points):
    out = sim_out(tmp_path, "started")
    (out / "spec" / "startup" / "ss_ramp_1u_temp_27.0" / "run.log").unlink()
    with pytest.raises(study.StudyError, match="run log not found"):
        study.read_points(out, tmp_path / "sim.log")


def test_garbled_run_log_fails(tmp_path, two_points):
    out = sim_out(tmp_path, "started")
    log = out / "spec" / "startup" / "tt_ramp_1u_temp_27.0" / "run.log"
    log.write_text(log.read_text().replace("iref_ua = 5.03711", "iref_ua = nan"))
    with pytest.raises(study.StudyError, match="iref_ua"):
        study.read_points(out, tmp_path / "sim.log")


# SIGNOFF SIM

def fake_signoff(tmp_path, monkeypatch, code):
    tool = tmp_path / "bin" / "signoff"
    tool.parent.mkdir()
    tool.write_text(f"#!/bin/sh\necho \"$@\"\nexit {code}\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:/usr/bin:/bin")


@pytest.mark.parametrize("code", [0, 1])
def test_sim_exit_zero_or_one_goes_on_to_the_values(tmp_path, monkeypatch, code):
    fake_signoff(tmp_path, monkeypatch, code)
    out, log = study.simulate(tmp_path, 2)
    assert out == tmp_path / "sim" and log == tmp_path / "sim.log"
    assert f"--corner {','.join(study.CORNERS)} " in log.read_text()


def test_sim_exit_two_fails(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, 2)
    with pytest.raises(study.StudyError, match="exited 2; see .*sim.log"):
        study.simulate(tmp_path, 2)


def test_sim_without_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(study.StudyError, match="signoff is not on PATH"):
        study.simulate(tmp_path, 2)


def test_sim_clears_the_values_of_an_earlier_run(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, 1)
    stale = tmp_path / "sim" / "spec" / "values.csv"
    stale.parent.mkdir(parents=True)
    stale.write_text("row,where,value,unit,netlist\n")
    study.simulate(tmp_path, 2)
    assert not stale.exists()
