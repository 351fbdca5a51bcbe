import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import pytest

from simbiasarray.card import CardError, read_netlist, replaced
from simbiasarray.corners import model_lines
from simbiasarray.noise import (
    CURRENT_TOLERANCE_PCT, check_copy, device_vector, on_resistances, read_run, read_switches,
    resistor_vector, run_noise, switch_swaps,
)
from simbiasarray.runner import RunError

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "noise"
KIT_SWITCHES = ["xsp_0", "xsp_1", "xsp_3"]


def kit_run(name="run_kit.txt"):
    path = CASES / name
    return read_run(path.read_text(), path, KIT_SWITCHES)


def run_command(folder: Path, netlist: Path, header: Path, drop: str = ""):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(folder),
                    "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "3.3"}
    environment.pop(drop, None)
    environment["PYTHONPATH"] = os.pathsep.join([str(REPOSITORY / "src"), environment.get("PYTHONPATH", "")])
    return subprocess.run([sys.executable, "-m", "simbiasarray.noise", "--sizing", str(CASES / "sizing_one.json")],
                          cwd=REPOSITORY, capture_output=True, text=True, env=environment, check=False)


# SWITCHES

def test_switches_are_the_nfets_on_trim_pins():
    switches = read_switches(read_netlist(CASES / "string.spice"), "ref")
    assert len(switches) == 8
    by_name = {each.name: each for each in switches}
    assert (by_name["XSP_0"].drain, by_name["XSP_0"].source, by_name["XSP_0"].bit) == ("N7", "VSS", 0)
    assert by_name["XSC_3"].bit == 3
    assert sorted(each.name for each in switches if each.on(9)) == ["XSC_0", "XSC_3", "XSP_0", "XSP_3"]
    assert [each.name for each in switches if each.on(0)] == []


def test_netlist_without_switches_fails():
    with pytest.raises(CardError, match=r"no_switch\.spice: \.subckt ref has no sky130_fd_pr__nfet_g5v0d10v5 with its gate on a TRIM pin"):
        read_switches(read_netlist(CASES / "no_switch.spice"), "ref")


def test_switch_over_two_lines_is_replaced_whole():
    netlist = read_netlist(CASES / "continuation.spice")
    switches = read_switches(netlist, "ref")
    assert [each.name for each in switches] == ["XSP_0", "XSP_1"]
    lines, _ = replaced(netlist.lines, switch_swaps(switches, 1, {"XSP_0": 500.0}))
    assert "RXSP_0 A VSS 500" in lines
    assert "+ w=4 l=0.5" not in lines
    assert len(lines) == len(netlist.lines) - 1
    assert [line for line in lines if line.startswith("XSP_")] == [netlist.lines[5], netlist.lines[9]]


# RUN LOG

def test_kit_log_is_read():
    run = kit_run()
    assert (run.code, run.temp_c, run.iref_ua, run.total) == (9, 27, 5, 1e-18)
    assert run.irms_pct == pytest.approx(0.02)
    assert run.share_pct([device_vector("XSP_0"), device_vector("XSP_3")]) == pytest.approx(-0.5)
    assert run.share_pct([resistor_vector("XSP_0")]) == pytest.approx(0.4)
    assert run.conductances == {"xsp_0": 0.008, "xsp_1": 2.8e-11, "xsp_3": 0.001}


def test_missing_device_vector_fails():
    with pytest.raises(RunError, match=r"run_kit\.txt: no line 'onoise_total\.m\.xdut\.xsc_0\.msky130_fd_pr__nfet_g5v0d10v5 = number'"):
        kit_run().share_pct([device_vector("XSC_0")])


@pytest.mark.parametrize(("name", "message"), [
    ("run_no_total.txt", r"no line 'onoise_total = number'; the noise analysis did not run"),
    ("run_negative_total.txt", r"the integrated output noise power is -1e-20 A\^2, which is not positive"),
    ("run_nan.txt", r"onoise_total\.m\.xdut\.xsp_3\.msky130_fd_pr__nfet_g5v0d10v5 = nan is not a finite number"),
    ("run_half_code.txt", r"code = 9\.5 is not a trim code from 0 to 15"),
    ("run_no_conductance.txt", r"no line 'gds_xsp_3 = number'"),
    ("run_twice.txt", r"onoise_total is printed twice"),
])
def test_garbled_log_fails(name, message):
    with pytest.raises(RunError, match=rf"{name}: {message}"):
        kit_run(name)


def test_on_resistance_is_one_over_gds_of_the_on_switches_only():
    netlist = read_netlist(CASES / "string.spice")
    switches = [each for each in read_switches(netlist, "ref") if each.name in ("XSP_0", "XSP_1", "XSP_3")]
    assert on_resistances(kit_run(), switches) == {"XSP_0": pytest.approx(125.0), "XSP_3": pytest.approx(1000.0)}


def test_on_switch_without_conductance_fails():
    netlist = read_netlist(CASES / "string.spice")
    switches = [each for each in read_switches(netlist, "ref") if each.name == "XSP_3"]
    run = dataclasses.replace(kit_run(), conductances={"xsp_3": 0.0})
    with pytest.raises(RunError, match=r"gds_xsp_3 = 0 S, so the on switch has no on-resistance"):
        on_resistances(run, switches)


# COPIES AGAINST THE KIT RUN

@pytest.mark.parametrize(("offset", "passes"), [(0.01, False), (-0.01, True)])
@pytest.mark.parametrize("sign", [1, -1])
def test_copy_current_just_past_its_tolerance(offset, passes, sign):
    kit = kit_run()
    copy = dataclasses.replace(kit, iref_ua=kit.iref_ua * (1 + sign * (CURRENT_TOLERANCE_PCT + offset) / 100))
    if passes:
        check_copy(copy, kit, "counted")
    else:
        with pytest.raises(RunError, match=r"IREF of the counted copy is .* apart where at most 1 % is allowed"):
            check_copy(copy, kit, "counted")


@pytest.mark.parametrize(("change", "message"), [
    ({"code": 8}, "the xhigh_plain copy ran at code 8, and the kit run at code 9"),
    ({"temp_c": 125.0}, "the xhigh_plain copy ran at 125 C, and the kit run at 27 C"),
])
def test_copy_at_another_code_or_temperature_fails(change, message):
    kit = kit_run()
    with pytest.raises(RunError, match=message):
        check_copy(dataclasses.replace(kit, **change), kit, "xhigh_plain")


# NGSPICE ON THE KIT

@pytest.fixture(scope="module")
def string_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    header = folder / "header.spice"
    # The expanded include lines of a corner with its own passives load faster than the kit's .lib
    header.write_text(f"* ss_rlow\n{model_lines('ss_rlow')}\n.temp 27\n.param vdd=3.3\n.param target_ua=5\n")
    printed = []
    results = run_noise(CASES / "string.spice", header, folder / "run", "ss_rlow", CASES / "sizing_one.json", "ref",
                        "27", "3.3", emit=printed.append)
    return folder / "run", results, printed


def test_string_noise_figures(string_run):
    _, results, printed = string_run
    assert results["code"] == 1 and results["temp_c"] == 27
    assert results["switch_share_pct"] < 0 < results["switch_resistor_share_pct"]
    assert results["irms_xhigh_plain_pct"] > results["irms_pct"]
    assert 0 < results["xhigh_share_pct"] < 100
    assert results["irms_counted_pct"] > results["irms_switch_resistor_pct"]
    names = [line.split(" = ")[0] for line in printed]
    assert names == ["switch_ohm_xsc_0", "switch_ohm_xsp_0", "code", "temp_c", "iref_ua", "irms_pct", "switch_share_pct",
                     "irms_switch_resistor_pct", "switch_resistor_share_pct", "irms_xhigh_plain_pct", "xhigh_share_pct",
                     "irms_counted_pct"]


def test_counted_copy_holds_both_replacements(string_run):
    folder, _, _ = string_run
    lines = (folder / "string_counted.spice").read_text().splitlines()
    resistors = {line.split()[0] for line in lines if line.startswith("R")}
    assert resistors == {"RXR1", "RXSP_0", "RXSC_0"}
    assert not any("res_xhigh_po" in line for line in lines if line.startswith("X"))
    assert any(line.startswith("XSP_1 ") for line in lines)
    assert not any(line.startswith("RXR1") for line in (folder / "string_switch_resistor.spice").read_text().splitlines())


# COMMAND

def test_missing_netlist_variable_exits_with_a_message(tmp_path):
    done = run_command(tmp_path, CASES / "string.spice", CASES / "header_no_models.spice", drop="SIGNOFF_NETLIST")
    assert done.returncode == 2
    assert "noise: SIGNOFF_NETLIST is not set; run this as a signoff bench (signoff sim signoff/ref.toml noise)" in done.stderr


def test_failed_simulation_exits_non_zero(tmp_path):
    done = run_command(tmp_path, CASES / "string.spice", CASES / "header_no_models.spice")
    assert done.returncode == 1
    assert f"noise: {tmp_path / 'kit' / 'run.log'}: ngspice reported" in done.stderr


def test_each_noise_deck_passes_the_window(string_run):
    folder, _, _ = string_run
    for name in ("kit", "switch_resistor", "xhigh_plain", "counted"):
        assert "write points.raw" in (folder / name / "deck.sp").read_text(), name
        assert not (folder / name / "points.raw").exists(), f"{name}: points.raw was not judged"
