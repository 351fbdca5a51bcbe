import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from simbiasarray.netlist import write_schematics
from simbiasarray.sizing import size_reference

REPOSITORY = Path(__file__).resolve().parents[1]
BENCHES = REPOSITORY / "benches"
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
SPICE_SCALE = {"meg": 1e6, "k": 1e3, "": 1.0}


def noise_line(deck: Path) -> str:
    lines = [line.strip() for line in deck.read_text().splitlines() if line.strip().lower().startswith("noise ")]
    assert len(lines) == 1, f"{deck} needs exactly one noise line"
    return lines[0]


def frequency(word: str) -> float:
    match = re.fullmatch(r"([\d.]+)(meg|k|)", word.lower())
    assert match, f"frequency {word} is not a plain number"
    return float(match[1]) * SPICE_SCALE[match[2]]


def integrated_noise(folder: Path, r_ohm: float, analysis: str) -> float:
    # The meter, the 1 ohm CCVS and the analysis are those of benches/core.sp
    deck = folder / "resistor.sp"
    deck.write_text(f"""Thermal noise of a plain resistor through a current meter
vdd vdd 0 dc 1 ac 1
r1 vdd iref {r_ohm}
vmeter iref 0 0
hsense sense 0 vmeter 1
.temp 27
.control
set num_threads=1
{analysis}
setplot noise2
echo "irms_a = $&onoise_total"
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, check=False, env=os.environ | {"OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Error" not in done.stdout + done.stderr, done.stdout + done.stderr
    [value] = re.findall(r"(?m)^irms_a = (\S+)$", done.stdout)
    return float(value)


# NOISE

def test_core_noise_band():
    words = noise_line(BENCHES / "core.sp").split()
    assert words[1:3] == ["v(sense)", "vdd"]
    assert (frequency(words[-2]), frequency(words[-1])) == (10.0, 1e6)


@pytest.mark.parametrize("r_ohm", [1e3, 1e5])
def test_integrated_noise_of_a_resistor(tmp_path, r_ohm):
    analysis = noise_line(BENCHES / "core.sp")
    low, high = (frequency(word) for word in analysis.split()[-2:])
    expected = math.sqrt(4 * BOLTZMANN * (27 + KELVIN) / r_ohm * (high - low))
    assert integrated_noise(tmp_path, r_ohm, analysis) == pytest.approx(expected, rel=0.01)


# OPERATING POINT

def test_core_op_probes_exist(tmp_path):
    sizing = size_reference(REPOSITORY / "specs" / "worked_case.toml", tmp_path)
    write_schematics(sizing, tmp_path / "netlist")
    instances = {}
    for cell in ("ref_core", "ref_pair", "ref_mirror"):
        for line in (tmp_path / "netlist" / f"{cell}.spice").read_text().splitlines():
            words = [word for word in line.split() if "=" not in word]
            if words and words[0][0] in "Xx":
                instances[(cell, words[0].lower())] = words[-1]
    probes = re.findall(r"@m\.xdut\.(\w+)\.(\w+)\.m(\w+)\[(\w+)\]", (BENCHES / "core_op.sp").read_text())
    assert {(block, device) for block, device, _, _ in probes} == {
        ("xpair", "xm1_1"), ("xpair", "xm2_1"), ("xmirror", "xmp2_1")}
    for block, device, model, _ in probes:
        cell = instances[("ref_core", block)]
        assert instances[(cell, device)] == model


# REF BENCHES

def load_generator():
    import importlib.util

    spec = importlib.util.spec_from_file_location("make_benches", BENCHES / "make_benches.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    return generator


def test_ref_benches_are_the_generator_output():
    generator = load_generator()
    for name, text in generator.benches().items():
        assert (BENCHES / name).read_text() == text, f"benches/{name} differs from benches/make_benches.py; rerun it"
    assert len(generator.TEMPS) >= 10 and min(generator.TEMPS) == -40 and max(generator.TEMPS) == 125


@pytest.mark.parametrize("name", ["trim.sp", "dc.sp", "tempco.sp", "headroom.sp", "noise.sp", "match.sp", "line.sp", "psrr.sp",
                                  "startup.sp"])
def test_ref_bench_searches_at_27_c_and_never_resets(name):
    text = (BENCHES / name).read_text()
    control = text[text.index(".control"):]
    assert "reset" not in control.split()
    search = control.index("set temp = 27")
    assert control.index("set run_temp") < search
    source = "vbit" if name in ("line.sp", "psrr.sp", "startup.sp") else "vt"
    assert f"alter {source}0 dc" in control and f"alter {source}3 dc" in control
    assert ".nodeset" in text and "v(xdut.gp)" in text and "v(xdut.x)" in text
    if name != "trim.sp":
        later = [control.find(line, search) for line in ("set temp = $run_temp", "set temp = $celsius")]
        assert max(later) > search


@pytest.mark.parametrize("name", ["line.sp", "psrr.sp"])
def test_supply_bench_trim_pins_follow_vdd(name):
    text = (BENCHES / name).read_text()
    control = text[text.index(".control"):]
    for bit in range(4):
        assert f"btrim{bit} trim{bit} 0 v = v(bit{bit}) * v(vdd)\n" in text
        assert f"vbit{bit} bit{bit} 0 0\n" in text
        assert f"vt{bit} trim{bit}" not in text
    assert "set high = 1\n" in control
    steps = re.findall(r"(?m)^alter vdd dc = (\S+)$", control)
    assert steps == (["2.7", "3.3", "3.6"] if name == "line.sp" else ["3.25", "3.35", "3.3", "3.25", "3.35"])
    assert control.index("set temp = $run_temp") < control.index("alter vdd dc")
    assert control.index("option reltol = 1e-5") < control.index("alter vdd dc")


@pytest.mark.parametrize("name", ["noise.sp", "noise_code.sp"])
def test_noise_decks_keep_the_power_of_each_device(name):
    text = (BENCHES / name).read_text()
    words = noise_line(BENCHES / name).split()
    assert words[1:4] == ["v(sense)", "vdd", "dec"]
    assert (frequency(words[5]), frequency(words[6]), words[7]) == (10.0, 1e6, "1")
    control = text[text.index(".control"):]
    assert control.index("set sqrnoise") < control.index("noise v(sense)") < control.index("print all")
    assert "hsense sense 0 vmeter 1" in text and "reset" not in control.split()


def test_code_deck_takes_its_code_and_stays_at_the_run_temperature():
    control = (BENCHES / "noise_code.sp").read_text().split(".control")[1]
    assert "let given = v(code_level)" in control and "alter vt3 dc" in control
    assert "set temp" not in control


def test_psrr_bench_holds_the_trim_pins_for_the_switch_share():
    control = (BENCHES / "psrr.sp").read_text().split(".control")[1]
    held = control[control.index("* TRIM PINS HELD AT 3.3 V"):]
    # 3.3 / 3.25 and 3.3 / 3.35, so that bit times VDD stays at 3.3 V
    assert re.findall(r"(?m)^set high = (\S+)$", held) == ["1.01538462", "0.985074627"]
    assert held.index("set high = 1.01538462") < held.index("alter vdd dc = 3.25") < held.index("set high = 0.985074627")
    assert "let switch_share_pct = (1 - held_ppm_v / {$plot_mid}.sensitivity_ppm_v) * 100" in held


def test_startup_bench_ramps_from_zero_with_trim_pins_on_vdd():
    text = (BENCHES / "startup.sp").read_text()
    control = text[text.index(".control"):]
    assert "vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})\n" in text
    for bit in range(4):
        assert f"btrim{bit} trim{bit} 0 v = v(bit{bit}) * v(vdd)\n" in text
    nodesets = re.search(r"(?m)^\.nodeset (.*)$", text).group(1).split()
    zeros = re.search(r"(?m)^\.ic (.*)$", text).group(1).split()
    assert zeros == [item.split("=")[0] + "=0" for item in nodesets]
    assert control.index("set temp = $run_temp") < control.index("option method=gear") < control.index("tran ")
    assert control.index("tran ") < control.index("write startup.raw") < control.index("let last")
    generator = load_generator()
    assert generator.RAMP_STEPS == 1000 and generator.LEAST_STEP == "10n"


def test_tempco_prints_each_figure_with_its_temperature():
    text = (BENCHES / "tempco.sp").read_text()
    for label in ("trimmed", "code0", "code15"):
        assert f'echo "temp_c_{label}_$index = $&temp_c"' in text
        assert f'echo "iref_ua_{label}_$index = $&value"' in text


# TEMPCO RUN

@pytest.fixture(scope="module")
def tempco_run(tmp_path_factory):
    if not (REPOSITORY / "build" / "ref" / "netlist" / "ref.spice").is_file():
        pytest.fail("build/ref/netlist/ref.spice is missing; run `make size` first")
    out = tmp_path_factory.mktemp("tempco")
    done = subprocess.run(["signoff", "sim", "signoff/ref.toml", "tempco", "--corner", "tt", "--schematic", "-j", "1",
                           "--out", str(out)], cwd=REPOSITORY, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          env=os.environ | {"OMP_NUM_THREADS": "1"}, check=False)
    assert done.returncode == 0, done.stdout + done.stderr
    log = (out / "spec" / "tempco" / "tt" / "run.log").read_text()
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log))
    return {name: float(value) for name, value in printed.items()}


def series(printed, name, label):
    count = len([key for key in printed if key.startswith(f"temp_c_{label}_")])
    return [printed[f"{name}_{label}_{index}"] for index in range(count)]


def test_tempco_runs_at_each_temperature_of_the_list(tempco_run):
    import importlib.util

    spec = importlib.util.spec_from_file_location("make_benches", BENCHES / "make_benches.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    for label in ("trimmed", "code0", "code15"):
        assert series(tempco_run, "temp_c", label) == pytest.approx(generator.TEMPS, abs=1e-6)


def test_tempco_diode_probe_moves_with_temperature(tempco_run):
    # M1 runs in weak inversion at about 1 uA, where its Vgs falls by 1 to 2 mV/K
    temps = series(tempco_run, "temp_c", "trimmed")
    volts = series(tempco_run, "vgn_v", "trimmed")
    slope = (volts[-1] - volts[0]) / (temps[-1] - temps[0]) * 1e3
    assert -3.5 < slope < -1.0, f"M1's gate moves {slope:.2f} mV/K over the tempco run"


def test_tempco_span_is_taken_over_the_printed_currents(tempco_run):
    currents = series(tempco_run, "iref_ua", "trimmed")
    at_27 = currents[series(tempco_run, "temp_c", "trimmed").index(27.0)]
    assert tempco_run["span_pct"] == pytest.approx((max(currents) - min(currents)) / at_27 * 100, rel=1e-4)


# SUPPLY RUNS

@pytest.fixture(scope="module")
def supply_runs(tmp_path_factory):
    if not (REPOSITORY / "build" / "ref" / "netlist" / "ref.spice").is_file():
        pytest.fail("build/ref/netlist/ref.spice is missing; run `make size` first")
    printed = {}
    for bench in ("line", "psrr"):
        out = tmp_path_factory.mktemp(bench)
        done = subprocess.run(["signoff", "sim", "signoff/ref.toml", bench, "--corner", "tt", "--schematic", "-j", "1",
                               "--out", str(out)], cwd=REPOSITORY, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, env=os.environ | {"OMP_NUM_THREADS": "1"}, check=False)
        assert done.returncode == 0, done.stdout + done.stderr
        log = (out / "spec" / bench / "tt" / "run.log").read_text()
        printed[bench] = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}
    return printed


def test_line_change_is_taken_over_the_printed_currents(supply_runs):
    line = supply_runs["line"]
    change = abs(line["iref_high_ua"] - line["iref_low_ua"]) / line["iref_mid_ua"] * 100
    assert line["change_pct"] == pytest.approx(change, rel=1e-4)


def test_psrr_is_taken_over_the_printed_currents(supply_runs):
    psrr = supply_runs["psrr"]
    sensitivity = (psrr["iref_plus_ua"] - psrr["iref_minus_ua"]) / 0.1 / psrr["iref_mid_ua"]
    assert psrr["sensitivity_ppm_v"] == pytest.approx(sensitivity * 1e6, rel=1e-4)
    assert psrr["dc_db"] == pytest.approx(-20 * math.log10(abs(sensitivity)), abs=0.01)


def test_psrr_difference_agrees_with_ac_at_1_hz(supply_runs):
    # The 50 mV step leaves 0.02 % of curvature in the difference, so 1 % catches a lost factor of 2 or a sign
    psrr = supply_runs["psrr"]
    assert psrr["sensitivity_ppm_v"] == pytest.approx(psrr["ac_sensitivity_ppm_v"], rel=0.01)


def test_benches_take_the_target_from_the_bench_parameters():
    for name, deck in load_generator().benches().items():
        if "SEARCH AT 27 C" not in deck:
            continue
        assert "vtarget target_level 0 {target_ua}" in deck, name
        assert "set target = \"$&target_probe\"" in deck, name
        assert not re.search(r"\b5(\.0)?\b\s*\*\s*100|/ 5(\.0)? \*|- 5(\.0)?\)", deck), name
