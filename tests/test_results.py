import pytest

from simbiasarray.results import ResultsError, main, margin, markdown, read_corners, read_limits, read_values, table, worst

LIMITS = {"trim_step": {"max": 6}, "trim_range": {"min": 3}, "supply": {"max": 30}, "ratio_out1": {"min": 0.98, "max": 1.02}}


@pytest.fixture
def values(cases):
    return read_values(cases / "results" / "values.csv")


def entry(value, where="tt"):
    return {"value": value, "where": where, "corner": where, "point": ""}


# MARGINS

@pytest.mark.parametrize(("value", "bounds", "expected"), [
    (5.9, {"max": 6}, 0.1), (6.1, {"max": 6}, -0.1), (3.1, {"min": 3}, 0.1), (2.9, {"min": 3}, -0.1),
    (1.015, {"min": 0.98, "max": 1.02}, 0.005), (0.979, {"min": 0.98, "max": 1.02}, -0.001),
])
def test_margin_is_inside_the_nearer_bound(value, bounds, expected):
    assert margin(value, bounds) == pytest.approx(expected)


def test_margin_needs_a_bound():
    with pytest.raises(ResultsError, match="no min and no max"):
        margin(1.0, {})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_least_margin_in_either_order(order):
    for bounds, low, high, expected in (({"max": 6}, 4.0, 5.5, 5.5), ({"min": 3}, 3.5, 20.0, 3.5)):
        entries = [entry(low), entry(high)][::order]
        assert worst(entries, bounds)["value"] == expected


# TABLE

def test_table_takes_each_corner_worst_over_its_points(values):
    [supply, ratio] = table(values, LIMITS, ["supply", "ratio_out1"])
    assert supply["cells"]["tt"]["value"] == 21.5 and supply["cells"]["tt"]["point"] == "temp=125"
    assert ratio["worst"]["value"] == 1.015


def test_table_keeps_the_corners_apart(values):
    [step, bracket] = table(values, LIMITS, ["trim_step", "trim_range"])
    assert step["worst"]["corner"] == "ss_rlow" and bracket["worst"]["corner"] == "ss_rlow"
    assert step["cells"]["tt"]["value"] == 4.48


def test_a_row_missing_from_the_run_fails(values):
    with pytest.raises(ResultsError, match="row tempco has no value"):
        table(values, {**LIMITS, "tempco": {"max": 20}}, ["tempco"])


def test_a_row_without_limits_fails(values):
    with pytest.raises(ResultsError, match="no limits"):
        table(values, {}, ["supply"])


# INPUTS

@pytest.mark.parametrize(("text", "message"), [
    ("", "first line"),
    ("row,where,value,unit\n", "first line"),
    ("row,where,value,unit,netlist\nsupply,tt,abc,uA,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\nsupply,tt,nan,uA,schematic\n", "not a finite number"),
    ("row,where,value,unit,netlist\nsupply,tt,1.0,uA\n", "4 fields"),
    ("row,where,value,unit,netlist\nsupply,nokit,1.0,uA,schematic\n", "not a locked corner"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ResultsError, match=message):
        read_values(path)


def test_sample_rows_name_their_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\nratio_sigma_out1,"tt, sigma of 30 samples",0.0037,,schematic\n')
    [entry] = read_values(path)
    assert (entry["corner"], entry["point"], entry["value"]) == ("tt", "sigma of 30 samples", 0.0037)


def test_missing_values_fail(tmp_path, capsys):
    assert main([str(tmp_path / "none.csv"), "--rows", "supply"]) == 2
    assert "values file not found" in capsys.readouterr().err


def test_limits_come_from_both_files(tmp_path):
    (tmp_path / "a.toml").write_text('[[spec]]\nname = "supply"\nfigure = "dc.idd_ua"\nmax = 30\n')
    (tmp_path / "b.toml").write_text('[[spec]]\nname = "saturation"\nfigure = "headroom.least_margin_v"\nmin = 0.05\n')
    assert read_limits([tmp_path / "a.toml", tmp_path / "b.toml"]) == {"supply": {"max": 30}, "saturation": {"min": 0.05}}


def test_main_prints_a_table(cases, capsys):
    assert main([str(cases / "results" / "values.csv"), "--rows", "trim_step", "supply"]) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[0].startswith("| Row | Limit | tt |")
    assert "5.42 at ss_rlow, margin 0.58" in out


# CORNERS

def test_corners_come_from_the_limits_file(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "fs_rlow"\n\n[[corner]]\nname = "tt"\n')
    corners = read_corners(limits)
    assert corners == ["fs_rlow", "tt"]
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nsupply,tt temp=27,20.0,uA,schematic\n"
                      "supply,fs_rlow temp=27,21.0,uA,schematic\n")
    lines = table(read_values(values, corners), {"supply": {"max": 30}}, ["supply"], corners)
    assert markdown(lines, corners).splitlines()[0] == "| Row | Limit | fs_rlow | tt | Worst |"


def test_a_corner_added_to_the_lock_is_read():
    assert {"sf_rhigh", "fs_rlow"} <= set(read_corners())


@pytest.mark.parametrize("text", ["", "[[corner]]\nprocess = \"tt\"\n", "[[corner\nname = \"tt\"\n"])
def test_limits_file_without_named_corners_fails(tmp_path, text):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(ResultsError):
        read_corners(limits)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(ResultsError, match="cannot read"):
        read_corners(tmp_path / "none.toml")
