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
        study.least_margin(CASES / "headroom_garbled.txt", 0.0804452)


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
    assert study.least_margin(CASES / "headroom_fs_cold.txt", 0.0804452) == (0.0804452, "xmp3_1")


def test_least_margin_that_disagrees_with_the_kept_value_fails():
    with pytest.raises(study.StudyError, match=r"signoff kept saturation = 0.204816 V for this run, but the least "
                                               r"printed margin is 0.0804452 V \(xmp3_1\)"):
        study.least_margin(CASES / "headroom_fs_cold.txt", 0.204816)


# SIGNOFF'S VALUES

TRIM = next(run for run in study.RUNS if run.name == "trim")
SUPPLY = next(run for run in study.RUNS if run.name == "supply")


def case_rows():
    path = CASES / "study_config.toml"
    return study.spec_rows(study.read_config(path), path)


def judge(case, returncode, run=TRIM):
    return study.outcome(run, case_rows(), returncode, ["signoff", "sim"], Path("trim.log"), CASES / case)


def test_the_configuration_follows_its_include():
    assert [row.name for row in case_rows()] == ["saturation", "startup_dc", "trim_error", "trim_range",
                                                 "trim_step", "untrimmed"]


def test_a_missing_include_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('include = "signoff/nothing.limits.toml"\n')
    with pytest.raises(study.StudyError, match=r"signoff/nothing.limits.toml: cannot read the signoff configuration"):
        study.read_config(config)


@pytest.mark.parametrize("entry, problem", [('figure = "trim_pct"\nmax = 3', "where BENCH.NAME is expected"),
                                            ('figure = "trim.error_pct"', "needs a number as min, max or both"),
                                            ('figure = "trim.error_pct"\nmax = "3 %"', "needs a number")])
def test_a_row_without_figure_or_limit_fails(tmp_path, entry, problem):
    config = tmp_path / "config.toml"
    config.write_text(f'[[spec]]\nname = "trim_error"\n{entry}\n')
    with pytest.raises(study.StudyError, match=problem):
        study.spec_rows(study.read_config(config), config)


def test_rows_met_just_inside_their_limits_exit_zero():
    kept, missed = judge("values_trim_met.csv", 0)
    assert missed == []
    assert kept[("trim_range", "ff_rhigh temp=27.0 vdd=3.3")] == 3.01
    assert kept[("trim_step", "ss_rlow temp=27.0 vdd=3.3")] == 5.99


def test_a_bracket_just_under_its_minimum_explains_exit_one():
    _, missed = judge("values_trim_range_missed.csv", 1)
    assert missed == ["trim_range at ff_rhigh temp=27.0 vdd=3.3: 2.99, limit at least 3"]


def test_a_step_just_over_its_maximum_explains_exit_one():
    _, missed = judge("values_trim_step_missed.csv", 1)
    assert missed == ["trim_step at ss_rlow temp=27.0 vdd=3.3: 6.01, limit at most 6"]


def test_a_missed_stretch_row_is_listed_and_exits_zero():
    _, missed = judge("values_supply_untrimmed.csv", 0, SUPPLY)
    assert missed == ["untrimmed at ff_rhigh temp=125.0 vdd=3.3: 18.38, limit at most 15 (stretch)"]


def test_a_missing_value_fails_as_a_failed_or_voided_run():
    with pytest.raises(study.StudyError, match=r"no value of trim_error at ss temp=27.0 vdd=3.3, trim_range at ss "
                                               r"temp=27.0 vdd=3.3, trim_step at ss temp=27.0 vdd=3.3 \(3 of 21\), "
                                               r"so a run failed or a check voided it; trim.log gives the reason"):
        judge("values_trim_missing.csv", 1)


def test_a_garbled_values_file_fails():
    with pytest.raises(study.StudyError, match=r"values_trim_garbled.csv:20: 6 fields where 5 are expected"):
        judge("values_trim_garbled.csv", 0)


def test_a_missing_values_file_fails():
    with pytest.raises(study.StudyError, match=r"values file not found"):
        judge("values_none.csv", 0)


def test_a_row_kept_twice_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text((CASES / "values_trim_met.csv").read_text() + "trim_step,tt temp=27.0 vdd=3.3,4.483,%,schematic\n")
    with pytest.raises(study.StudyError, match=r"row trim_step at tt temp=27.0 vdd=3.3 appears twice"):
        study.outcome(TRIM, case_rows(), 0, ["signoff", "sim"], Path("trim.log"), values)


def test_exit_one_with_every_binding_row_met_fails():
    with pytest.raises(study.StudyError, match=r"exited 1, yet every binding row .* is within its limits"):
        judge("values_trim_met.csv", 1)


def test_exit_zero_with_a_row_outside_fails():
    with pytest.raises(study.StudyError, match=r"exited 0, yet trim_range = 2.99 at ff_rhigh temp=27.0 vdd=3.3 is "
                                               r"not at least 3"):
        judge("values_trim_range_missed.csv", 0)


def test_exit_two_fails_before_the_values_are_read():
    with pytest.raises(study.StudyError, match=r"exited 2; see trim.log"):
        judge("values_none.csv", 2)


def test_a_run_on_benches_without_rows_fails():
    run = study.Run("noise", ("noise_code",), ("tt",))
    with pytest.raises(study.StudyError, match=r"has no row on noise_code"):
        judge("values_trim_met.csv", 0, run)


def test_row_points_take_the_run_conditions_as_numbers():
    saturation, startup = (row for row in case_rows() if row.name in ("saturation", "startup_dc"))
    headroom = next(run for run in study.RUNS if run.name == "headroom")
    points = study.row_points(saturation, headroom)
    assert len(points) == 2 * len(study.CORNERS)
    assert points[:2] == ["tt temp=-40.0 vdd=2.7", "tt temp=125.0 vdd=2.7"]
    hot = study.Run("hot", ("startup",), ("ss",), (("temp", (125,)),))
    assert study.row_points(startup, hot) == ["ss ramp=1u temp=125.0", "ss ramp=1m temp=125.0"]


# SIGNOFF SIM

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


def test_values_are_found_at_the_run_conditions_as_numbers():
    kept = {("supply", "ff_rhigh temp=125.0 vdd=3.3"): 20.77}
    assert study.value_at(kept, "supply", "ff_rhigh", {"vdd": 3.3, "temp": 125}) == 20.77
