import math

import pytest

from simbiasarray.runner import RunError, canonical, plausible, run_deck, run_many

EXPECTED = [{"device": "nfet", "l": l, "temp": 27, "vgs": vgs} for l in (1.0, 2.0) for vgs in (0.0, 0.5)]

FAKE_NGSPICE = """#!/bin/sh
read -r star log code < deck.sp
cat "$RUNNER_CASES/$log"
exit "$code"
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch, cases):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(FAKE_NGSPICE)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    monkeypatch.setenv("RUNNER_CASES", str(cases / "runner"))

    def run(log: str, code: int = 0, folder_name: str = "run"):
        return run_deck(f"* {log} {code}\n.end\n", tmp_path / folder_name, EXPECTED)

    return run


# CANNED LOGS

def test_complete_log_passes(fake_ngspice, tmp_path):
    rows = fake_ngspice("complete.txt")
    assert len(rows) == 4
    assert rows[0] == {"device": "nfet", "l": 1.0, "temp": 27.0, "vgs": 0.0, "id": 1.2e-12, "gm": 3.1e-11}
    assert (tmp_path / "run" / "deck.sp").is_file()
    assert "row device=nfet" in (tmp_path / "run" / "run.log").read_text()
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


def test_missing_point_fails(fake_ngspice):
    with pytest.raises(RunError, match=r"run\.log: 1 of 4 points missing, the first device=nfet l=2.0 temp=27.0 vgs=0.0"):
        fake_ngspice("missing.txt")


def test_shifted_point_fails(fake_ngspice):
    with pytest.raises(RunError, match=r"run\.log: point printed twice: row device=nfet l=1 temp=27 vgs=0 id=6\.1E-13"):
        fake_ngspice("shifted.txt")


def test_unknown_point_fails(fake_ngspice):
    with pytest.raises(RunError, match=r"unknown point device=nfet l=4.0 temp=27.0 vgs=0.0"):
        fake_ngspice("unknown.txt")


def test_duplicated_point_fails(fake_ngspice):
    with pytest.raises(RunError, match="point printed twice: row device=nfet l=2 temp=27 vgs=0.5"):
        fake_ngspice("duplicated.txt")


def test_error_line_with_exit_zero_fails(fake_ngspice):
    with pytest.raises(RunError, match=r"run\.log: ngspice reported Error on line 12 or its substitute: \| could not find a valid modelname"):
        fake_ngspice("error.txt")


def test_checkvalid_line_fails(fake_ngspice):
    with pytest.raises(RunError, match="Warning from checkvalid: vector gate"):
        fake_ngspice("checkvalid.txt")


def test_nan_value_fails(fake_ngspice):
    with pytest.raises(RunError, match="id=nan is not a finite number"):
        fake_ngspice("nan.txt")


def test_infinite_value_fails(fake_ngspice):
    with pytest.raises(RunError, match="gm=-inf is not a finite number"):
        fake_ngspice("inf.txt")


def test_empty_value_fails(fake_ngspice):
    with pytest.raises(RunError, match="gm= is not a finite number"):
        fake_ngspice("empty_value.txt")


def test_nonzero_exit_fails(fake_ngspice):
    with pytest.raises(RunError, match=r"run\.log: ngspice exited with 1, last line: Note: Simulation executed"):
        fake_ngspice("complete.txt", code=1)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="ngspice is not on PATH"):
        run_deck("* nothing\n.end\n", tmp_path / "run", EXPECTED)


def test_expected_point_twice_fails(fake_ngspice, tmp_path):
    with pytest.raises(RunError, match="name some point twice"):
        run_deck("* complete.txt 0\n.end\n", tmp_path / "run", EXPECTED + EXPECTED[:1])


# RUN MANY

def test_run_many_names_the_failed_job(fake_ngspice, tmp_path):
    jobs = {
        "good": ("* complete.txt 0\n.end\n", tmp_path / "good", EXPECTED),
        "bad": ("* missing.txt 0\n.end\n", tmp_path / "bad", EXPECTED),
    }
    with pytest.raises(RunError, match="^bad: .*points missing"):
        run_many(jobs, workers=2)


def test_run_many_returns_every_job(fake_ngspice, tmp_path):
    jobs = {name: ("* complete.txt 0\n.end\n", tmp_path / name, EXPECTED) for name in ("one", "two", "three")}
    results = run_many(jobs, workers=2)
    assert sorted(results) == ["one", "three", "two"]
    assert all(len(rows) == 4 for rows in results.values())


def test_run_many_needs_a_worker(tmp_path):
    with pytest.raises(RunError, match="workers is 0"):
        run_many({}, workers=0)


# REAL NGSPICE

def test_real_ngspice_run(tmp_path):
    deck = "\n".join([
        "* divider",
        "vin top 0 1",
        "rupper top middle 1k",
        "rlower middle 0 3k",
        ".control",
        "set num_threads=1",
        "foreach ohms 1k 3k",
        "alter rlower $ohms",
        "op",
        "let out = v(middle)",
        'echo "row lower=$ohms out=$&out"',
        "end",
        ".endc",
        ".end",
    ]) + "\n"
    rows = run_deck(deck, tmp_path / "divider", [{"lower": "1k"}, {"lower": "3k"}])
    found = {row["lower"]: row["out"] for row in rows}
    assert found == {"1k": pytest.approx(0.5, rel=1e-5), "3k": pytest.approx(0.75, rel=1e-5)}


def test_real_ngspice_error_fails(tmp_path):
    deck = "* broken\nvin top 0 1\n.control\nop\nlet out = v(nowhere)\necho \"row out=$&out\"\n.endc\n.end\n"
    with pytest.raises(RunError, match=r"broken/run\.log: ngspice reported"):
        run_deck(deck, tmp_path / "broken", [{}])


# LABELS

def test_canonical_labels():
    assert canonical("0.5") == canonical(0.5) == 0.5
    assert canonical("1.38778E-17") == 0.0
    assert canonical("0.30000000000000004") == canonical("0.3")
    assert canonical("nfet") == "nfet"
    assert canonical("nan") == "nan"


# PLAUSIBILITY

ROWS = [{"device": "nfet", "id": 1e-6}, {"device": "nfet", "id": 2e-6}]


def test_plausible_inside():
    assert plausible(ROWS, "id", 1e-6, 2e-6) == ROWS


def test_plausible_just_above():
    with pytest.raises(RunError, match="id = 2e-06 outside 1e-06 to 1.999e-06"):
        plausible(ROWS, "id", 1e-6, 1.999e-6)


def test_plausible_just_below():
    with pytest.raises(RunError, match="id = 1e-06 outside 1.001e-06 to 2e-06"):
        plausible(ROWS, "id", 1.001e-6, 2e-6)


def test_plausible_either_order_of_rows():
    with pytest.raises(RunError, match="id = 2e-06"):
        plausible(list(reversed(ROWS)), "id", 0.0, 1.5e-6)
    with pytest.raises(RunError, match="id = 1e-06"):
        plausible(list(reversed(ROWS)), "id", 1.5e-6, 3e-6)


def test_plausible_missing_key():
    with pytest.raises(RunError, match="a row has no gm"):
        plausible(ROWS, "gm", 0.0, 1.0)


def test_plausible_nan_fails():
    with pytest.raises(RunError, match="outside"):
        plausible([{"id": math.nan}], "id", 0.0, 1.0)
