import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "studies" / "tempco_study.py"
CASES = Path(__file__).resolve().parent / "cases" / "tempco_study"


def load_study():
    spec = importlib.util.spec_from_file_location("tempco_study", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load_study()


# PRINTED FIGURES

def test_printed_figures_are_read():
    figures = study.read_printed(CASES / "headroom_fs_cold.txt", ("least_margin_v", "noise_pct", "temp_c"))
    assert figures == {"least_margin_v": 0.0804452, "noise_pct": 0.0178078, "temp_c": -40.0}


def test_a_missing_figure_fails():
    with pytest.raises(study.StudyError, match=r"trim_no_step.txt: max_step_pct is printed 0 times"):
        study.read_printed(CASES / "trim_no_step.txt", ("bracket_pct", "max_step_pct"))


def test_a_figure_printed_twice_fails():
    with pytest.raises(study.StudyError, match=r"max_step_pct is printed 2 times"):
        study.read_printed(CASES / "trim_step_twice.txt", ("max_step_pct",))


def test_a_nan_figure_fails():
    with pytest.raises(study.StudyError, match=r"trim_step_nan.txt: max_step_pct = 'nan' is not a finite number"):
        study.read_printed(CASES / "trim_step_nan.txt", ("max_step_pct",))


def test_a_garbled_margin_fails():
    with pytest.raises(study.StudyError, match=r"margin_xm5_1_v = '2.234O2' is not a number"):
        study.least_margin(CASES / "headroom_garbled.txt")


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(study.StudyError, match=r"run log not found; the runs of .* are none"):
        study.read_printed(tmp_path / "headroom" / "tt" / "run.log", ("idd_ua",))


def test_a_missing_log_names_the_runs_there(tmp_path):
    other = tmp_path / "headroom" / "tt_temp_-40_vdd_2.7"
    other.mkdir(parents=True)
    (other / "run.log").write_text("least_margin_v = 0.19\n")
    wanted = study.run_log(tmp_path, "headroom", "tt", {"vdd": 2.7, "temp": -40}).parent.name
    with pytest.raises(study.StudyError, match=r"the runs of headroom are tt_temp_-40_vdd_2.7"):
        study.read_printed(tmp_path / "headroom" / wanted / "run.log", ("least_margin_v",))


def test_a_log_without_margins_fails():
    with pytest.raises(study.StudyError, match=r"no margin_DEVICE_v line"):
        study.read_margins(CASES / "trim_no_step.txt")


def test_the_run_temperature_is_checked():
    study.at_temperature(CASES / "headroom_fs_cold.txt", -40)
    with pytest.raises(study.StudyError, match=r"temp_c = -40, where 125 C was asked for"):
        study.at_temperature(CASES / "headroom_fs_cold.txt", 125)


# WORST OF

@pytest.mark.parametrize("order", [1, -1])
def test_greatest_and_least_in_both_orders(order):
    values = dict(list({"ss_rlow": 5.27, "ff_rhigh": 3.70}.items())[::order])
    assert study.greatest(values) == ("ss_rlow", 5.27)
    assert study.least(values) == ("ff_rhigh", 3.70)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_over_points_in_both_orders(order):
    margins = dict(list({("tt", -40): (0.190, "xm6_1"), ("fs", -40): (0.080, "xmp3_1")}.items())[::order])
    assert study.least(margins) == (("fs", -40), (0.080, "xmp3_1"))


def test_least_margin_names_its_device():
    assert study.least_margin(CASES / "headroom_fs_cold.txt") == (0.0804452, "xmp3_1")


def test_least_margin_that_disagrees_with_the_margins_fails():
    with pytest.raises(study.StudyError, match=r"least_margin_v = 0.204816 V, but the least printed margin"):
        study.least_margin(CASES / "headroom_least_disagrees.txt")


# SIGNOFF SIM

def judge(case, returncode):
    text = (CASES / case).read_text()
    return study.judge_sim(["signoff", "sim"], returncode, text, Path("trim.log"), ("trim",))


def test_a_missed_row_explains_exit_one():
    missed = judge("sim_trim_missed.txt", 1)
    assert [line.split(",")[0] for line in missed] == ["row trim_range"]


def test_all_rows_met_exit_zero():
    assert judge("sim_trim_met.txt", 0) == []


def test_a_failed_run_fails_whatever_the_exit():
    for returncode in (0, 1):
        with pytest.raises(study.StudyError, match=r"trim ss: ngspice: Error on line 41"):
            judge("sim_trim_failed.txt", returncode)


def test_a_row_not_measured_fails():
    with pytest.raises(study.StudyError, match=r"row trim_step, not measured"):
        judge("sim_trim_not_measured.txt", 1)


def test_exit_one_with_no_missed_row_fails():
    with pytest.raises(study.StudyError, match=r"exited 1 with no missed row"):
        judge("sim_trim_met.txt", 1)


def test_exit_two_fails_even_with_a_missed_row():
    with pytest.raises(study.StudyError, match=r"exited 2"):
        judge("sim_trim_missed.txt", 2)


def test_point_folders_follow_signoff():
    assert study.point_name("tt", {}) == "tt"
    assert study.point_name("ff_rhigh", {"temp": 125}) == "ff_rhigh_temp_125.0"
    assert study.point_name("fs", {"vdd": 2.7, "temp": -40}) == "fs_temp_-40.0_vdd_2.7"


def test_headroom_points_cover_every_corner_and_temperature():
    run = next(run for run in study.RUNS if run.name == "headroom")
    points = study.run_points(run)
    assert len(points) == 2 * len(study.CORNERS)
    assert ("ss_rlow", {"vdd": 2.7, "temp": 125}) in points


# AREA

def test_string_area_counts_heads_and_spacing():
    string = {"pieces": [{"l": 10.0, "w": 0.35}, {"l": 20.0, "w": 1.41}]}
    assert study.string_area(string, "rc") == pytest.approx(12.0 * 1.6 + 22.0 * 2.66)


def test_a_garbled_piece_fails():
    with pytest.raises(study.StudyError, match=r"rc.pieces\[1\].l = 'None' is not a number"):
        study.string_area({"pieces": [{"l": 10.0, "w": 0.35}, {"w": 1.41}]}, "rc")


def test_card_benches_read_their_command_log():
    assert study.run_log(Path("span"), "tempco_card", "tt", {}) == Path("span/spec/tempco_card/tt/command.log")
    assert study.run_log(Path("span"), "tempco", "tt", {}) == Path("span/spec/tempco/tt/run.log")
