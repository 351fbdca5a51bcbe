import threading
import tomllib
import time
from pathlib import Path

import pytest

from simbiasarray import crossings
from simbiasarray.crossings import (
    STARTUP_ROWS, STEADY_ROWS, Call, CrossingError, Figure, Point, calls, collect, judge, main, markdown,
    pending_lines, points, read_limits, read_values, reasons, run_calls,
)

REPOSITORY = Path(__file__).resolve().parents[1]
REF_LIMITS = (REPOSITORY / "signoff" / "ref.limits.toml", REPOSITORY / "signoff" / "ref.toml")
COLD = Point("ss_rhigh", -40.0, 2.7)
STEADY = Call(COLD, crossings.STEADY_BENCHES, tuple(STEADY_ROWS))
STARTUP = Call(COLD, ("startup",), tuple(STARTUP_ROWS), "1u")
FACTS = {"command": "python -m simbiasarray.crossings --only ss_rhigh", "commit": "abc1234", "date": "a date"}


@pytest.fixture
def folder(cases):
    return cases / "crossings"


@pytest.fixture
def limits():
    return read_limits(REF_LIMITS)


# POINTS

def test_points_are_the_crossings_and_the_locked_corners():
    found = points()
    assert len(found) == 27
    assert {(point.temp, point.vdd) for point in found if point.corner == "ss"} == {(-40, 2.7), (-40, 3.6)}
    assert [(point.temp, point.vdd) for point in found if point.corner == "ff"] == [(125, 2.7)]
    four = {(-40, 2.7), (-40, 3.6), (125, 2.7), (125, 3.6)}
    for corner in ("ss_rhigh", "ff_rlow", "sf_rlow", "fs_rhigh", "sf_rhigh", "fs_rlow"):
        assert {(point.temp, point.vdd) for point in found if point.corner == corner} == four
    assert len(set(found)) == len(found)


def test_only_keeps_the_named_corners():
    assert {point.corner for point in points(["sf_rhigh", "ff"])} == {"sf_rhigh", "ff"}
    assert len(points(["sf_rhigh", "ff"])) == 5


def test_only_refuses_a_corner_that_is_not_a_crossing():
    with pytest.raises(CrossingError, match="tt: not a crossing corner; use one of ss, ff, ss_rhigh"):
        points(["tt"])


def test_point_tags():
    assert COLD.tag == "ss_rhigh_2v7_m40c"
    assert Point("fs_rlow", 125.0, 3.6).tag == "fs_rlow_3v6_125c"
    assert COLD.words == "ss_rhigh, 2.7 V, -40 C"


def test_each_point_has_three_calls_of_their_own_folders():
    todo = calls(points())
    assert len(todo) == 3 * 27
    assert len({call.name for call in todo}) == len(todo)
    assert [call.ramp for call in todo if call.point == COLD] == [None, "1u", "1m"]


def test_call_arguments():
    folder = Path("build/crossings")
    assert STEADY.argv(folder) == [
        "signoff", "sim", "signoff/crossings.toml", "trim", "dc", "headroom", "--corner", "ss_rhigh", "--schematic",
        "-j", "1", "--out", "build/crossings/ss_rhigh_2v7_m40c_benches", "--at", "vdd=2.7", "--at", "temp=-40"]
    assert STARTUP.argv(folder)[3:4] == ["startup"]
    assert STARTUP.argv(folder)[-6:] == ["--at", "vdd=2.7", "--at", "temp=-40", "--at", "ramp=1u"]
    words = STARTUP.argv(folder)
    assert words[words.index("--out") + 1] == "build/crossings/ss_rhigh_2v7_m40c_startup_1u"


def test_calls_run_at_most_workers_at_once(tmp_path):
    lock, running, most = threading.Lock(), [0], [0]

    def runner(call, folder):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.02)
        with lock:
            running[0] -= 1
        return 0

    codes = run_calls(calls(points(["sf_rhigh"])), tmp_path, 2, runner)
    assert len(codes) == 12
    assert most[0] == 2


def test_configuration_holds_every_crossing_corner():
    configuration = tomllib.loads((REPOSITORY / "signoff" / "crossings.toml").read_text())
    assert configuration["include"] == ["signoff/ref.limits.toml", "signoff/ref.toml"]
    assert configuration["name"] != "ref"
    corners = configuration["corner"] + tomllib.loads(REF_LIMITS[0].read_text())["corner"]
    found = {corner["name"]: (corner["process"], corner.get("res", "nominal")) for corner in corners}
    for name, (process, passives, _) in crossings.CROSSINGS.items():
        assert found[name] == (process, passives)
        assert next(corner for corner in corners if corner["name"] == name).get("cap", "nominal") == passives


# LIMITS

def test_limits_of_the_ref_rows(limits):
    assert set(limits) == set(STEADY_ROWS) | set(STARTUP_ROWS)
    assert (limits["trim_range"].least, limits["trim_range"].most) == (3, None)
    assert (limits["trim_error"].least, limits["trim_error"].most) == (None, 3)
    assert (limits["ratio_out1"].least, limits["ratio_out1"].most) == (0.98, 1.02)
    assert limits["saturation"].figure == "headroom.least_margin_v"
    assert limits["startup_dc"].text == "4 to 6 uA"


def test_limits_need_every_row(folder):
    with pytest.raises(CrossingError, match="row trim_range is not in .*limits_trim_error_only.toml; change the rows"):
        read_limits((folder / "limits_trim_error_only.toml",))


def test_limits_need_the_row_on_its_bench(folder):
    with pytest.raises(CrossingError, match="row supply reads 'dc_card.idd_ua', not a figure of bench dc"):
        read_limits((folder / "limits_other_bench.toml",), {"supply": "dc"})


def test_limits_refuse_a_row_set_twice():
    with pytest.raises(CrossingError, match="row trim_error is set twice"):
        read_limits((REF_LIMITS[0], REF_LIMITS[0]))


def test_limits_need_a_readable_file(tmp_path):
    with pytest.raises(CrossingError, match="cannot read its"):
        read_limits((tmp_path / "absent.toml",))


@pytest.mark.parametrize(("row", "value", "status"), [
    ("trim_error", 3.001, "missed"), ("trim_error", 2.999, "met"), ("trim_error", 3.0, "met"),
    ("trim_range", 2.999, "missed"), ("trim_range", 3.001, "met"),
    ("trim_step", 6.001, "missed"), ("trim_step", 5.999, "met"),
    ("supply", 30.01, "missed"), ("supply", 29.99, "met"),
    ("ratio_out1", 0.9799, "missed"), ("ratio_out1", 0.9801, "met"), ("ratio_out1", 1.0201, "missed"), ("ratio_out1", 1.0199, "met"),
    ("ratio_out2", 0.9799, "missed"), ("ratio_out2", 1.0199, "met"),
    ("saturation", 0.0499, "missed"), ("saturation", 0.0501, "met"),
    ("startup_settle", 3.001, "missed"), ("startup_settle", 2.999, "met"),
    ("startup_off", 50.01, "missed"), ("startup_off", 49.99, "met"),
    ("startup_dc", 3.999, "missed"), ("startup_dc", 4.001, "met"), ("startup_dc", 6.001, "missed"), ("startup_dc", 5.999, "met"),
])
def test_a_figure_just_past_its_limit_is_missed(limits, row, value, status):
    assert Figure(row, COLD, None, limits[row], value).status == status


# VALUES

def test_values_of_the_benches_call(folder):
    values = read_values(folder / "benches.csv", STEADY)
    assert values["trim_range"] == [9.45]
    assert values["ratio_out2"] == [0.9993]
    assert values["saturation"] == [0.117821]
    assert values["untrimmed"] == [9.21009]


def test_values_of_a_startup_call(folder):
    assert read_values(folder / "startup_1u.csv", STARTUP) == {
        "startup_settle": [1.60329e-05], "startup_off": [2.00444e-13], "startup_dc": [4.98934]}


@pytest.mark.parametrize(("case", "call", "words"), [
    ("bad_number.csv", STEADY, "line 2: value '1.52.68' is not a number"),
    ("nan.csv", STEADY, "line 2: value 'nan' is not finite"),
    ("short_line.csv", STEADY, "line 2: 4 fields where 5 are expected"),
    ("old_header.csv", STEADY, "the first line must be row,where,value,unit,netlist"),
    ("empty.csv", STEADY, "the first line must be"),
    ("other_point.csv", STEADY, "row trim_error at 'ss_rhigh temp=125.0 vdd=2.7', where call ss_rhigh_2v7_m40c_benches ran only"),
    ("other_corner.csv", STEADY, "row trim_error at 'ff_rlow"),
    ("other_ramp.csv", STARTUP, "ran only at ss_rhigh, 2.7 V, -40 C, 1 us ramp"),
    ("benches.csv", STARTUP, "where call ss_rhigh_2v7_m40c_startup_1u ran only"),
    ("layout.csv", STEADY, "ran on the layout netlist"),
    ("bad_where.csv", STEADY, "is not 'CORNER NAME=VALUE ...'"),
    ("absent.csv", STEADY, "values file not found"),
])
def test_a_garbled_or_missing_values_file_fails(folder, case, call, words):
    with pytest.raises(CrossingError, match=words.replace(".", r"\.").replace("(", r"\(")):
        read_values(folder / case, call)


def test_the_worst_of_two_values_is_kept_in_either_order(folder, limits):
    values = read_values(folder / "two_values.csv", STEADY)
    assert values["supply"] == [20.4317, 31.2]
    for order in (1, -1):
        figures = judge(STEADY, {"supply": [20.4317, 31.2][::order], "trim_range": [9.45, 2.5][::order]}, limits, {})
        by_row = {figure.row: figure for figure in figures}
        assert by_row["supply"].value == 31.2
        assert by_row["trim_range"].value == 2.5


def test_a_missing_value_is_reported_with_signoff_reason(folder, limits):
    values = read_values(folder / "missing_trim.csv", STEADY)
    figures = judge(STEADY, values, limits, reasons(folder / "missing_trim_run.txt"))
    by_row = {figure.row: figure for figure in figures}
    for row in ("trim_error", "trim_range", "trim_step"):
        assert by_row[row].status == "no value"
        assert by_row[row].value is None
    assert "the post of bench trim exited 1" in by_row["trim_error"].reason
    assert by_row["trim_step"].reason == "no line in values.csv, and the log names no reason"
    assert by_row["supply"].status == "met"


def test_a_missing_call_log_fails(folder):
    with pytest.raises(CrossingError, match="the log of the signoff sim call is missing"):
        reasons(folder / "no_such_run.txt")


# REPORT

def missed_figures(limits):
    hot = Point("sf_rhigh", 125.0, 2.7)
    return [
        Figure("trim_range", hot, None, limits["trim_range"], 1.8),
        Figure("trim_error", hot, None, limits["trim_error"], 1.2),
        Figure("startup_settle", hot, "1m", limits["startup_settle"], 4.5),
        Figure("trim_range", Point("fs_rlow", -40.0, 3.6), None, limits["trim_range"], 2.9),
        Figure("trim_step", COLD, None, limits["trim_step"], None, "the post of bench trim exited 1"),
    ]


def test_pending_lines_for_each_point_that_misses(limits):
    assert pending_lines(missed_figures(limits)) == [
        "simbiasarray:crossing:sf_rhigh_2v7_125c   missed at sf_rhigh, 2.7 V, 125 C: trim_range 1.8 % (limit at least 3 %), "
        "startup_settle 4.5 % at the 1 ms ramp (limit at most 3 %)",
        "simbiasarray:crossing:fs_rlow_3v6_m40c    missed at fs_rlow, 3.6 V, -40 C: trim_range 2.9 % (limit at least 3 %)",
    ]


def test_no_pending_line_when_nothing_misses(limits):
    assert pending_lines([Figure("trim_range", COLD, None, limits["trim_range"], 9.45)]) == []


def test_table_marks_misses_and_missing_values(limits):
    text = markdown(missed_figures(limits), limits, FACTS)
    assert "| Command | `python -m simbiasarray.crossings --only ss_rhigh` |" in text
    assert "| Commit | abc1234 |" in text
    assert "| trim_range | trim.bracket_pct | at least 3 % |" in text
    assert "| ratio_out1 | dc.ratio_out1 | 0.98 to 1.02 |" in text
    assert "## sf_rhigh" in text
    assert "| Row | 125 C, 2.7 V |" in text
    assert "| trim_range | **1.8 missed** |" in text
    assert "| trim_error | 1.2 |" in text
    assert "| startup_settle, 1 ms ramp | **4.5 missed** |" in text
    assert "| trim_step | no value |" in text
    assert "- trim_step at ss_rhigh, 2.7 V, -40 C: the post of bench trim exited 1" in text
    assert "| sf_rhigh (locked) | sf | high |" in text
    assert "- 3 figures missed at 2 points." in text
    assert "- 1 figure gave no value." in text


# COMMAND

@pytest.fixture
def project(tmp_path, monkeypatch):
    netlist = tmp_path / "ref.spice"
    netlist.write_text("* ref\n")
    monkeypatch.setattr(crossings, "NETLIST", netlist)
    monkeypatch.setattr(crossings, "LIMIT_FILES", REF_LIMITS)
    return tmp_path


def fake_runner(values, code=0, skip=()):
    """Writes the values file that signoff sim would write for each call, with one number for each row."""

    def run(call, folder):
        out = folder / call.name / "spec"
        out.mkdir(parents=True, exist_ok=True)
        (folder / f"{call.name}.log").write_text("")
        if call.name in skip:
            return code
        place = f"{call.point.corner} " + (f"ramp={call.ramp} " if call.ramp else "") + f"temp={call.point.temp} vdd={call.point.vdd}"
        lines = ["row,where,value,unit,netlist"]
        lines += [f"{row},{place},{values(call, row)},,schematic" for row in call.rows if values(call, row) is not None]
        (out / "values.csv").write_text("\n".join(lines) + "\n")
        return code

    return run


GOOD = {"trim_error": 1.0, "trim_range": 9.0, "trim_step": 4.0, "supply": 20.0, "ratio_out1": 1.0, "ratio_out2": 1.0,
        "saturation": 0.3, "startup_settle": 0.01, "startup_off": 1e-6, "startup_dc": 5.0}


def test_command_writes_the_table_and_passes(project, capsys):
    doc = project / "crossings.md"
    code = main(["--only", "ss_rhigh", "--folder", str(project / "runs"), "--doc", str(doc)], fake_runner(lambda call, row: GOOD[row]))
    assert code == 0
    out = capsys.readouterr().out
    assert out == ""
    assert "| trim_range | 9 | 9 | 9 | 9 |" in doc.read_text()


def test_command_prints_pending_lines_for_misses(project, capsys):
    def values(call, row):
        return 1.8 if row == "trim_range" and call.point.vdd == 2.7 and call.point.temp == 125 else GOOD[row]

    code = main(["--only", "sf_rhigh", "--folder", str(project / "runs"), "--doc", str(project / "crossings.md")], fake_runner(values))
    assert code == 0
    assert capsys.readouterr().out.splitlines() == [
        "simbiasarray:crossing:sf_rhigh_2v7_125c   missed at sf_rhigh, 2.7 V, 125 C: trim_range 1.8 % (limit at least 3 %)"]


def test_command_fails_after_the_table_when_a_run_gives_no_value(project, capsys):
    def values(call, row):
        return None if row == "startup_dc" and call.ramp == "1m" and call.point.temp == -40 else GOOD[row]

    doc = project / "crossings.md"
    code = main(["--only", "ss", "--folder", str(project / "runs"), "--doc", str(doc)], fake_runner(values))
    assert code == 1
    assert "| startup_dc, 1 ms ramp | no value | no value |" in doc.read_text()
    assert "no value for startup_dc, 1 ms ramp at ss, 2.7 V, -40 C" in capsys.readouterr().err


def test_command_fails_without_a_values_file(project, capsys):
    doc = project / "crossings.md"
    code = main(["--only", "ff", "--folder", str(project / "runs"), "--doc", str(doc)],
                fake_runner(lambda call, row: GOOD[row], skip=("ff_2v7_125c_startup_1u",)))
    assert code == 2
    assert not doc.exists()
    assert "ff_2v7_125c_startup_1u/spec/values.csv: values file not found" in capsys.readouterr().err


def test_command_fails_when_signoff_cannot_run(project, capsys):
    code = main(["--only", "ff", "--folder", str(project / "runs"), "--doc", str(project / "crossings.md")],
                fake_runner(lambda call, row: GOOD[row], code=2))
    assert code == 2
    assert "signoff sim exited 2" in capsys.readouterr().err


def test_command_needs_the_tiled_netlist(project, monkeypatch, capsys):
    monkeypatch.setattr(crossings, "NETLIST", project / "absent.spice")
    assert main(["--only", "ff"], fake_runner(lambda call, row: GOOD[row])) == 2
    assert "run make tile first" in capsys.readouterr().err


def test_command_refuses_no_workers(project, capsys):
    assert main(["--workers", "0"], fake_runner(lambda call, row: GOOD[row])) == 2
    assert "--workers 0: give 1 or more" in capsys.readouterr().err


def test_collect_reads_every_call(folder, tmp_path, limits):
    runs = tmp_path / "runs"
    for call, case in ((STEADY, "benches.csv"), (STARTUP, "startup_1u.csv")):
        (runs / call.name / "spec").mkdir(parents=True)
        (runs / call.name / "spec" / "values.csv").write_text((folder / case).read_text())
        (runs / f"{call.name}.log").write_text("Not a sign-off.\n")
    figures = collect([STEADY, STARTUP], {STEADY: 0, STARTUP: 0}, runs, limits)
    assert [figure.status for figure in figures] == ["met"] * 10
