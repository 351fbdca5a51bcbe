import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from simbiasarray import card
from simbiasarray.card import (
    CardError, card_of, check_counts, check_point, circuit_counts, count_lines, factor, figures, line_count, model_name,
    ratio_deck, read_netlist, resistor_setting, sized_count, statement_at, substitute,
)
from simbiasarray.corners import combined_card, device_card, model_lines, sheet_resistance, sheet_resistance_at
from simbiasarray.runner import RunError

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "card"
PATCH = REPOSITORY / "tests" / "faults" / "skip_card_swap.patch"
ONE_KILOHM = 1000.0


def nominal_of(netlist, ohms=ONE_KILOHM):
    return {each.geometry: ohms for each in netlist.instances}


def ratio(card_values):
    return factor(card_values, 125) / factor(card_values, 27)


def check_ratio(card_values, expected):
    assert ratio(card_values) == pytest.approx(expected, abs=0.002)


def run_command(*args, environment=None):
    environment = {key: value for key, value in (environment or os.environ).items()}
    environment["PYTHONPATH"] = os.pathsep.join([str(REPOSITORY / "src"), environment.get("PYTHONPATH", "")])
    return subprocess.run([sys.executable, "-m", "simbiasarray.card", *map(str, args)], cwd=REPOSITORY,
                          capture_output=True, text=True, env=environment, check=False)


def signoff_environment(tmp_path, netlist, header="header_tt.spice"):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return environment | {"SIGNOFF_NETLIST": str(CASES / netlist), "SIGNOFF_HEADER": str(CASES / header),
                          "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_RES": "typ",
                          "SIGNOFF_CAP": "typ", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "3.3"}


def corner_environment(process, res):
    return {"SIGNOFF_PROCESS": process, "SIGNOFF_RES": res}


# SUBSTITUTION

def test_each_model_name_is_replaced_and_counted_under_its_name():
    netlist = read_netlist(CASES / "six_models.spice")
    counts = circuit_counts(netlist, "ref")
    assert count_lines(counts) == [
        "replaced = 6", "replaced_generic = 1", "replaced_0p35 = 1", "replaced_0p69 = 1", "replaced_1p41 = 1",
        "replaced_2p85 = 1", "replaced_5p73 = 1", "dummies = 0",
    ]
    lines, placed = substitute(netlist, nominal_of(netlist), "combined", combined_card("tt"))
    assert line_count(lines) == 0
    for name, nodes in (("XR1", "IREF N1"), ("XR2", "N1 N2"), ("XR3", "N2 N3"), ("XR4", "N3 N4"), ("XR5", "N4 N5"), ("XR6", "N5 VSS")):
        assert [line for line in lines if line.startswith(f"R{name} ")] == [f"R{name} {nodes} 1004.95362 res_xhigh_combined"]
    assert sorted(lines[index].split()[0] for index in placed.values()) == ["RXR1", "RXR2", "RXR3", "RXR4", "RXR5", "RXR6"]


def test_nothing_else_changes():
    netlist = read_netlist(CASES / "six_models.spice")
    lines, _ = substitute(netlist, nominal_of(netlist), "device", device_card())
    rows = {row for each in netlist.instances for row in each.rows}
    kept = [line for index, line in enumerate(netlist.lines) if index not in rows]
    assert [line for line in lines if not line.startswith("RXR")][:len(kept)] == kept
    assert lines[-2:] == ["* res_xhigh_po on the device card", ".model res_xhigh_device r tc1=-0.00147 tc2=2.7e-06 tnom=27"]


def test_card_value_is_the_nominal_over_its_factor_at_27():
    netlist = read_netlist(CASES / "tiny.spice")
    lines, placed = substitute(netlist, nominal_of(netlist), "combined", combined_card("tt"))
    ohms = float(lines[placed[netlist.instances[0]]].split()[3])
    assert ohms * (1 - 2.47e-3 * 2 + 2.7e-6 * 4) == pytest.approx(ONE_KILOHM, rel=1e-8)
    lines, placed = substitute(netlist, nominal_of(netlist), "device", device_card())
    assert float(lines[placed[netlist.instances[0]]].split()[3]) == pytest.approx(ONE_KILOHM, rel=1e-12)


def test_continuation_lines_are_joined_and_replaced_whole():
    netlist = read_netlist(CASES / "continuation.spice")
    assert [(each.name, each.nodes, each.model, each.params) for each in netlist.instances] == [
        ("XR1", ("IREF", "N1", "VSS"), "sky130_fd_pr__res_xhigh_po_0p35", (("l", "1.73"),)),
        ("XR2", ("N1", "VSS", "VSS"), "sky130_fd_pr__res_xhigh_po", (("l", "3.5"), ("w", "0.69"))),
    ]
    lines, placed = substitute(netlist, nominal_of(netlist), "combined", combined_card("tt"))
    assert lines[:7] == [
        "* instances written over continuation lines, with a comment inside one",
        ".subckt ref VDD VSS IREF",
        "RXR1 IREF N1 1004.95362 res_xhigh_combined",
        "* the length follows",
        "RXR2 N1 VSS 1004.95362 res_xhigh_combined",
        "XM1_1 IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5",
        "+ w=5 l=2",
    ]
    assert statement_at(netlist.lines, 2) == "XR1 IREF N1 VSS sky130_fd_pr__res_xhigh_po_0p35"
    assert statement_at(lines, placed[netlist.instances[1]]) == "RXR2 N1 VSS 1004.95362 res_xhigh_combined"


def test_dummy_is_replaced_and_counted_apart(tmp_path):
    netlist = read_netlist(CASES / "dummy.spice")
    counts = circuit_counts(netlist, "ref")
    assert (counts["0p35"], counts["dummies"]) == (2, 1)
    check_counts(netlist, counts, sized_count(CASES / "sizing_one.json"), CASES / "sizing_one.json")
    lines, _ = substitute(netlist, nominal_of(netlist), "combined", combined_card("tt"))
    assert "RXR2 vss VSS 1004.95362 res_xhigh_combined" in lines


def test_hierarchy_counts_each_placement():
    netlist = read_netlist(CASES / "hierarchy.spice")
    assert len(netlist.instances) == line_count(netlist.lines) == 2
    assert circuit_counts(netlist, "ref")["0p35"] == 4


def test_missing_cell_fails():
    with pytest.raises(CardError, match=r"six_models\.spice defines no \.subckt ref_top; pass the cell"):
        circuit_counts(read_netlist(CASES / "six_models.spice"), "ref_top")


# GARBLED LINES

def test_too_few_nodes_fails_naming_the_line():
    with pytest.raises(CardError, match=r"garbled_nodes\.spice:4: 'XR2 N1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1\.73' has 2 nodes"):
        read_netlist(CASES / "garbled_nodes.spice")


def test_no_length_fails_naming_the_line():
    with pytest.raises(CardError, match=r"garbled_length\.spice:4: 'XR2 N1 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 mult=1' gives no l="):
        read_netlist(CASES / "garbled_length.spice")


def test_generic_without_width_fails_naming_the_line():
    with pytest.raises(CardError, match=r"garbled_width\.spice:3: .* gives no w="):
        read_netlist(CASES / "garbled_width.spice")


def test_model_name_outside_an_instance_fails_the_independent_count():
    netlist = read_netlist(CASES / "stray.spice")
    with pytest.raises(CardError, match=r"stray\.spice: 1 res_xhigh_po instance lines were read for replacing, and the file names the model 2 times"):
        check_counts(netlist, circuit_counts(netlist, "ref"), 1, CASES / "sizing_one.json")


# COUNT AGAINST THE SIZING

def test_no_instance_fails_against_the_sizing():
    netlist = read_netlist(CASES / "none.spice")
    with pytest.raises(CardError, match=r"none\.spice: 0 res_xhigh_po instances that are no dummy, and .*sizing_six\.json has 6"):
        check_counts(netlist, circuit_counts(netlist, "ref"), sized_count(CASES / "sizing_six.json"), CASES / "sizing_six.json")


@pytest.mark.parametrize("sizing, sized", [("sizing_five.json", 5), ("sizing_seven.json", 7)])
def test_count_off_by_one_fails(sizing, sized):
    netlist = read_netlist(CASES / "six_models.spice")
    assert sized_count(CASES / sizing) == sized
    with pytest.raises(CardError, match=rf"6 res_xhigh_po instances that are no dummy, and .*{sizing} has {sized}"):
        check_counts(netlist, circuit_counts(netlist, "ref"), sized, CASES / sizing)


def test_count_equal_to_the_sizing_passes():
    netlist = read_netlist(CASES / "six_models.spice")
    check_counts(netlist, circuit_counts(netlist, "ref"), sized_count(CASES / "sizing_six.json"), CASES / "sizing_six.json")


def test_sizing_without_strings_fails():
    with pytest.raises(CardError, match=r"sizing_no_strings\.json: no strings\.rp and strings\.rc pieces"):
        sized_count(CASES / "sizing_no_strings.json")


# CARD FACTORS

def test_combined_ratio_at_tt():
    check_ratio(combined_card("tt"), 0.784)


def test_device_ratio():
    check_ratio(device_card(), 0.882)


def test_swapped_tc1_sign_fails_the_ratio_check():
    tc1, tc2, tnom = combined_card("tt")
    with pytest.raises(AssertionError):
        check_ratio((-tc1, tc2, tnom), 0.784)


@pytest.mark.parametrize("order", [("ff_rhigh", "ss_rlow"), ("ss_rlow", "ff_rhigh")])
def test_higher_sheet_resistance_gives_the_lower_ratio(order):
    lower = min(order, key=lambda corner: ratio(combined_card(corner)))
    assert lower == "ff_rhigh"
    check_ratio(combined_card("ff_rhigh"), 0.769)
    check_ratio(combined_card("ss_rlow"), 0.799)


def test_device_names_keep_the_unit_last():
    assert [card.device_name(name) for name in ("span_pct", "span_code0_pct", "idd_ua", "temp_c", "code", "ratio_out1")] == [
        "span_device_pct", "span_code0_device_pct", "idd_device_ua", "temp_device_c", "code_device", "ratio_out1_device"]


# RATIO DECK

def test_ratio_deck_moves_only_the_terminals(tmp_path):
    resistor = ratio_deck(tmp_path / "header.spice", tmp_path / "copy.spice", "RXR1 IREF N1 1004.94 res_xhigh_combined")
    assert "\nRXR1 ratio_a 0 1004.94 res_xhigh_combined\n" in resistor
    kit = ratio_deck(tmp_path / "header.spice", tmp_path / "copy.spice", "XR1 IREF N1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.73")
    assert "\nXR1 ratio_a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=1.73\n" in kit


# HEADER AND ENVIRONMENT

def test_header_temperature_must_be_the_points():
    assert check_point(CASES / "header_tt.spice", "27", "3.3") == 27
    with pytest.raises(CardError, match=r"header_tt\.spice: SIGNOFF_TEMP is 125, and the header sets 27"):
        check_point(CASES / "header_tt.spice", "125", "3.3")
    with pytest.raises(CardError, match=r"header_tt\.spice: SIGNOFF_VDD is 3\.0, and the header sets 3\.3"):
        check_point(CASES / "header_tt.spice", "27", "3.0")


def test_header_without_temperature_fails():
    with pytest.raises(CardError, match=r"header_no_temp\.spice: expected one '\.temp T' and one '\.param vdd=V' line, found 0 and 1"):
        check_point(CASES / "header_no_temp.spice", None, None)


@pytest.mark.parametrize("bench", ["dc", "tempco"])
def test_missing_netlist_variable_names_the_bench(tmp_path, bench):
    environment = signoff_environment(tmp_path, "six_models.spice")
    del environment["SIGNOFF_NETLIST"]
    done = run_command(bench, "--sizing", CASES / "sizing_six.json", environment=environment)
    assert done.returncode == 2
    assert (f"card: SIGNOFF_NETLIST is not set; run this as a signoff bench "
            f"(signoff sim signoff/ref.toml {bench}_card) or set it") in done.stderr
    assert done.stdout == ""


def test_missing_netlist_file_exits_with_a_message(tmp_path):
    done = run_command("dc", "--sizing", CASES / "sizing_six.json", environment=signoff_environment(tmp_path, "absent.spice"))
    assert done.returncode == 2
    assert "absent.spice not found; signoff hands it over as $SIGNOFF_NETLIST" in done.stderr


def test_missing_sizing_exits_with_a_message(tmp_path):
    done = run_command("tempco", "--sizing", tmp_path / "sizing.json", environment=signoff_environment(tmp_path, "six_models.spice"))
    assert done.returncode == 2
    assert f"card: sizing {tmp_path / 'sizing.json'} not found; run 'simbiasarray size ref specs/ibias_5u.toml' or pass --sizing" in done.stderr


def test_count_mismatch_exits_before_any_simulation(tmp_path):
    done = run_command("dc", "--sizing", CASES / "sizing_five.json", environment=signoff_environment(tmp_path, "six_models.spice"))
    assert done.returncode == 2
    assert "six_models.spice: 6 res_xhigh_po instances that are no dummy" in done.stderr
    assert not (tmp_path / "probe").exists()


# RESISTOR SETTING

def test_unknown_resistor_setting_exits_before_any_figure(tmp_path):
    environment = signoff_environment(tmp_path, "six_models.spice") | {"SIGNOFF_RES": "medium"}
    done = run_command("dc", "--sizing", CASES / "sizing_six.json", environment=environment)
    assert done.returncode == 2
    assert ("card: SIGNOFF_RES is 'medium', and it takes one of typ, high, low (the corner's res key); "
            "run this as a signoff bench (signoff sim signoff/ref.toml dc_card) or set it") in done.stderr
    assert done.stdout == ""
    assert not (tmp_path / "probe").exists()


def test_missing_resistor_setting_exits_before_any_figure(tmp_path):
    environment = signoff_environment(tmp_path, "six_models.spice")
    del environment["SIGNOFF_RES"]
    done = run_command("tempco", "--sizing", CASES / "sizing_six.json", environment=environment)
    assert done.returncode == 2
    assert "card: SIGNOFF_RES is not set, and it takes one of typ, high, low (the corner's res key)" in done.stderr
    assert "signoff sim signoff/ref.toml tempco_card" in done.stderr
    assert done.stdout == ""


def test_missing_process_exits_before_any_figure(tmp_path):
    environment = signoff_environment(tmp_path, "six_models.spice")
    del environment["SIGNOFF_PROCESS"]
    done = run_command("dc", "--sizing", CASES / "sizing_six.json", environment=environment)
    assert done.returncode == 2
    assert "card: SIGNOFF_PROCESS is not set, and it takes one of tt, ss, ff, sf, fs (the corner's process key)" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("process, res, corner", [("sf", "high", "ff_rhigh"), ("fs", "low", "ss_rlow"), ("tt", "typ", "tt")])
def test_environment_gives_the_rs_of_the_table_path(process, res, corner):
    # corner_factor is 1 in every .lib section of the kit, so the process does not move rs
    resistors = resistor_setting(corner_environment(process, res), "dc_card")
    assert sheet_resistance_at(*resistors, "xhigh") == sheet_resistance(corner, "xhigh")
    assert card_of("combined", resistors) == combined_card(corner)


def test_rs_by_hand_at_the_new_corners():
    # parameters_res_high.spice: .param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*300.0}
    # sky130.lib.spice, .lib sf: .param corner_factor=1, so rs = 2000 + 300 = 2300
    sf_rhigh = resistor_setting(corner_environment("sf", "high"), "dc_card")
    assert sheet_resistance_at(*sf_rhigh, "xhigh") == pytest.approx(2300.0, rel=1e-12)
    # parameters_res_low.spice: .param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*-300.0}
    # sky130.lib.spice, .lib fs: .param corner_factor=1, so rs = 2000 - 300 = 1700
    fs_rlow = resistor_setting(corner_environment("fs", "low"), "dc_card")
    assert sheet_resistance_at(*fs_rlow, "xhigh") == pytest.approx(1700.0, rel=1e-12)
    # models_resistors.spice: .model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
    assert card_of("combined", sf_rhigh) == pytest.approx((-1.47e-3 - 5e-7 * 2300, 2.7e-6, 25.0), rel=1e-12)
    assert card_of("combined", fs_rlow) == pytest.approx((-1.47e-3 - 5e-7 * 1700, 2.7e-6, 25.0), rel=1e-12)


def test_typ_reads_the_nominal_file():
    assert resistor_setting(corner_environment("tt", "typ"), "tempco_card") == ("tt", "nom")


# FIGURES IN A RUN LOG

def read_log(name):
    log = CASES / name
    return figures(log.read_text(), ["temp_c", "iref_ua", "idd_ua"], log)


def test_figures_printed_once_are_read():
    assert read_log("once.txt") == {"temp_c": 27.0, "iref_ua": 5.05, "idd_ua": 21.4622}


@pytest.mark.parametrize("name, values", [("twice_rising.txt", "4.95, 5.05"), ("twice_falling.txt", "5.05, 4.95")])
def test_figure_printed_twice_fails_in_either_order(name, values):
    with pytest.raises(RunError, match=rf"{re.escape(name)}: iref_ua is printed 2 times \({values}\); the deck must print each figure once"):
        read_log(name)


def test_figure_printed_twice_with_one_value_fails():
    with pytest.raises(RunError, match=r"twice_equal\.txt: iref_ua is printed 2 times \(5\.05, 5\.05\)"):
        read_log("twice_equal.txt")


# NGSPICE ON THE KIT

def kit_header(folder: Path) -> Path:
    header = folder / "header.spice"
    header.write_text(f"* tt\n{model_lines('tt')}\n.temp 27\n.param vdd=3.3\n")
    return header


def measure_tiny(module, folder: Path) -> tuple[list[str], float]:
    header = kit_header(folder)
    netlist = module.read_netlist(CASES / "tiny.spice")
    nominal = module.nominal_resistances(netlist, header, "tt", folder / "probe")
    lines, placed = module.substitute(netlist, nominal, "combined", combined_card("tt"))
    copy = folder / "tiny_combined.spice"
    copy.write_text("\n".join(lines) + "\n")
    return lines, module.measured_ratio(header, copy, placed[netlist.instances[0]], folder / "ratio")


def test_measured_ratio_of_one_replaced_line(tmp_path):
    lines, measured = measure_tiny(card, tmp_path)
    assert "RXR1 A B" in "\n".join(lines)
    assert measured == pytest.approx(0.784, abs=0.005)
    assert f".model {model_name('combined')} r tc1=-0.00247 tc2=2.7e-06 tnom=25" in lines


def test_skipped_swap_leaves_the_kit_ratio(tmp_path):
    source = tmp_path / "src" / "simbiasarray"
    source.mkdir(parents=True)
    shutil.copy(REPOSITORY / "src" / "simbiasarray" / "card.py", source / "card.py")
    subprocess.run(["patch", "-p1", "--batch", "-i", str(PATCH)], cwd=tmp_path, check=True, capture_output=True)
    spec = importlib.util.spec_from_file_location("card_skipped_swap", source / "card.py")
    patched = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(patched)
    lines, measured = measure_tiny(patched, tmp_path)
    assert "XR1 A B B sky130_fd_pr__res_xhigh_po_0p35 l=10" in lines
    assert not 0.774 <= measured <= 0.794


# DC WINDOW

WINDOW_DECK = """window case
vdd vdd 0 3.3
xdut vdd 0 blk
.subckt blk vdd vss
rload vdd gp 1meg
vgp gp vss {gp}
.ends
.control
set appendwrite
op
write points.raw
.endc
.end
"""


@pytest.mark.parametrize("gp, inside", [(0.2, True), (-0.2, False)])
def test_bench_decks_pass_the_window(tmp_path, gp, inside):
    if inside:
        card.simulate_bench(WINDOW_DECK.format(gp=gp), tmp_path)
        assert not (tmp_path / "points.raw").exists()
    else:
        with pytest.raises(RunError, match="xdut.gp at -0.2 V, below -0.1 V"):
            card.simulate_bench(WINDOW_DECK.format(gp=gp), tmp_path)


def test_a_bench_deck_that_writes_no_points_fails(tmp_path):
    with pytest.raises(RunError, match="raw file not found"):
        card.simulate_bench(WINDOW_DECK.format(gp=0.2).replace("write points.raw\n", ""), tmp_path)
