import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench_case import run_case
from simbiasarray import window
from simbiasarray.runner import RunError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "window"
sys.path.insert(0, str(ROOT / "benches"))
import make_benches  # noqa: E402

NAMES = ["v(vdd)", "v(xdut.gp)", "v(xdut.s2)", "v(iref)", "v(temp_probe)", "v(target_level)", "i(vdd)", "window_code"]


def plot(names, row, points=1):
    header = [
        "Title: dc window case",
        "Date: none",
        "Plotname: Operating Point",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
        *[f"\t{index}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}" for index, name in enumerate(names)],
        "Binary:",
    ]
    body = np.asarray([row] * points, dtype="<f8").tobytes()
    return ("\n".join(header) + "\n").encode() + body


def point(vdd=3.3, gp=2.0, s2=0.05, supply_ua=20.0, code=6, celsius=27.0):
    return [vdd, gp, s2, 1.0, celsius, 5.0, -supply_ua * 1e-6, code]


def write(path, rows, names=NAMES):
    path.write_bytes(b"".join(plot(names, row) for row in rows))
    return path


def run(tmp_path, monkeypatch, rows, names=NAMES, arguments=()):
    write(tmp_path / window.POINTS, rows, names)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return window.main(list(arguments))


# LIMITS

@pytest.mark.parametrize("gp, expected", [(-0.0999, 0), (-0.1001, 1)])
def test_lowest_node(tmp_path, monkeypatch, capsys, gp, expected):
    assert run(tmp_path, monkeypatch, [point(gp=gp)]) == expected
    if expected:
        assert "xdut.gp at -0.1001 V, below -0.1 V" in capsys.readouterr().err


@pytest.mark.parametrize("vdd, gp, expected", [(3.3, 3.3999, 0), (3.3, 3.4001, 1), (2.7, 2.8001, 1), (3.6, 3.6999, 0)])
def test_highest_node_follows_the_supply(tmp_path, monkeypatch, capsys, vdd, gp, expected):
    assert run(tmp_path, monkeypatch, [point(vdd=vdd, gp=gp)]) == expected
    if expected:
        assert "above VDD + 0.1 V" in capsys.readouterr().err


@pytest.mark.parametrize("supply_ua, expected", [(59.99, 0), (60.01, 1)])
def test_supply_current(tmp_path, monkeypatch, capsys, supply_ua, expected):
    assert run(tmp_path, monkeypatch, [point(supply_ua=supply_ua)]) == expected
    if expected:
        assert "supply current 60.01 uA, over 60 uA" in capsys.readouterr().err


def test_bench_nodes_are_not_judged(tmp_path, monkeypatch):
    # the temperature probe reads 125 V at 125 C and the target source 5 V, both outside the block
    assert run(tmp_path, monkeypatch, [point(celsius=125.0)]) == 0


def test_the_fault_names_the_point_code_and_temperature(tmp_path, monkeypatch, capsys):
    rows = [point(code=5), point(code=6, gp=-0.689, s2=-0.77, supply_ua=170.7), point(code=7)]
    assert run(tmp_path, monkeypatch, rows) == 1
    err = capsys.readouterr().err
    assert "operating point 2 of 3, code 6, 27 C, VDD 3.3 V: xdut.s2 at -0.77 V, below -0.1 V" in err
    assert "operating point 2 of 3, code 6, 27 C, VDD 3.3 V: supply current 170.7 uA, over 60 uA" in err
    assert "code 5" not in err and "code 7" not in err
    assert "the run is void" in err


@pytest.mark.parametrize("order", [(-0.3, -0.2), (-0.2, -0.3)])
def test_lowest_of_two_nodes_in_both_orders(tmp_path, monkeypatch, capsys, order):
    gp, s2 = order
    assert run(tmp_path, monkeypatch, [point(gp=gp, s2=s2)]) == 1
    err = capsys.readouterr().err
    lowest = "xdut.gp" if gp < s2 else "xdut.s2"
    assert f"{lowest} at -0.3 V" in err


@pytest.mark.parametrize("order", [(-0.05, -0.08), (-0.08, -0.05)])
def test_summary_takes_the_least_over_points_in_both_orders(tmp_path, monkeypatch, capsys, order):
    rows = [point(s2=order[0]), point(s2=order[1])]
    assert run(tmp_path, monkeypatch, rows) == 0
    assert "2 operating points, lowest node -0.08 V (xdut.s2)" in capsys.readouterr().out


@pytest.mark.parametrize("gp, kept", [(2.0, False), (-0.2, True)])
def test_remove_only_when_inside(tmp_path, monkeypatch, gp, kept):
    run(tmp_path, monkeypatch, [point(gp=gp)], arguments=["--remove"])
    assert (tmp_path / window.POINTS).exists() == kept


def test_require_inside_counts_and_removes(tmp_path):
    path = write(tmp_path / window.POINTS, [point(), point(code=7)])
    assert window.require_inside(path) == 2
    assert not path.exists()


def test_require_inside_fails_a_point_outside(tmp_path):
    path = write(tmp_path / window.POINTS, [point(supply_ua=61.0)])
    with pytest.raises(RunError, match="supply current 61 uA, over 60 uA"):
        window.require_inside(path)
    assert path.exists()


@pytest.mark.parametrize("order", [(3.45, 3.42), (3.42, 3.45)])
def test_highest_of_two_nodes_in_both_orders(tmp_path, monkeypatch, capsys, order):
    gp, s2 = order
    assert run(tmp_path, monkeypatch, [point(gp=gp, s2=s2)]) == 1
    highest = "xdut.gp" if gp > s2 else "xdut.s2"
    assert f"{highest} at 3.45 V, above VDD + 0.1 V" in capsys.readouterr().err


@pytest.mark.parametrize("order", [((3.35, 21.0), (3.32, 25.0)), ((3.32, 25.0), (3.35, 21.0))])
def test_summary_takes_the_greatest_over_points_in_both_orders(tmp_path, monkeypatch, capsys, order):
    rows = [point(gp=gp, supply_ua=supply) for gp, supply in order]
    assert run(tmp_path, monkeypatch, rows) == 0
    assert "highest +0.05 V from VDD, supply at most 25 uA" in capsys.readouterr().out


def test_supply_under_its_branch_name(tmp_path, monkeypatch, capsys):
    names = [name if name != "i(vdd)" else "vdd#branch" for name in NAMES]
    assert run(tmp_path, monkeypatch, [point(supply_ua=60.01)], names=names) == 1
    assert "supply current 60.01 uA" in capsys.readouterr().err


# BAD INPUT

def test_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert window.main([]) == 2
    assert "raw file not found" in capsys.readouterr().err


def test_missing_folder_variable(tmp_path, monkeypatch, capsys):
    write(tmp_path / window.POINTS, [point()])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    assert window.main([]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_cut_short(tmp_path, monkeypatch, capsys):
    path = write(tmp_path / window.POINTS, [point(), point()])
    path.write_bytes(path.read_bytes()[:-8])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert window.main([]) == 2
    assert "cut short" in capsys.readouterr().err


def test_garbled_header(tmp_path, monkeypatch, capsys):
    (tmp_path / window.POINTS).write_bytes(b"Title: x\nNo. Variables: two\nBinary:\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert window.main([]) == 2
    assert "dc window:" in capsys.readouterr().err


@pytest.mark.parametrize("drop", ["v(vdd)", "i(vdd)"])
def test_missing_supply_vectors(tmp_path, monkeypatch, capsys, drop):
    names = [name for name in NAMES if name != drop]
    row = [value for name, value in zip(NAMES, point()) if name != drop]
    assert run(tmp_path, monkeypatch, [row], names=names) == 2
    assert f"has no {drop}" in capsys.readouterr().err


def test_no_node_of_the_block(tmp_path, monkeypatch, capsys):
    names = ["v(vdd)", "v(temp_probe)", "i(vdd)"]
    assert run(tmp_path, monkeypatch, [[3.3, 27.0, -2e-5]], names=names) == 2
    assert "no node of the block" in capsys.readouterr().err


def test_a_transient_is_no_operating_point(tmp_path, monkeypatch, capsys):
    (tmp_path / window.POINTS).write_bytes(plot(NAMES, point(), points=3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert window.main([]) == 2
    assert "holds 3 points" in capsys.readouterr().err


def test_require_inside_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(RunError, match="raw file not found"):
        window.require_inside(tmp_path / window.POINTS)
    (tmp_path / window.POINTS).write_bytes(b"Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: one\nBinary:\n")
    with pytest.raises(RunError, match="is not a count"):
        window.require_inside(tmp_path / window.POINTS)


# BENCHES

OPERATING = re.compile(r"^\s*\.?(op|dc|tf|sens|pz|disto)\b", re.IGNORECASE)


def assert_every_op_checked(name, deck):
    head, control = deck.split(".control\n", 1)
    assert not any(OPERATING.match(line) for line in head.splitlines()), f"{name}: an analysis outside .control"
    lines = control.splitlines()
    ops = [index for index, line in enumerate(lines) if OPERATING.match(line)]
    assert ops, name
    for index in ops:
        assert lines[index].strip() == "op", f"{name}: '{lines[index]}' is no bare op"
        assert lines[index - 1].strip() in ("option noopiter=0", "option noopiter"), f"{name}: an op without the window"
    assert control.count("write points.raw") == control.count("option noopiter=0"), name


def test_every_op_of_every_bench_is_checked():
    for name, deck in make_benches.benches().items():
        assert_every_op_checked(name, deck)


def test_hand_written_core_benches_carry_the_window():
    for name in ("core.sp", "core_op.sp"):
        text = (ROOT / "benches" / name).read_text()
        assert_every_op_checked(name, text)
        assert text.split(".control\n", 1)[1].startswith(make_benches.WINDOW_START.format(code="")), name


@pytest.mark.parametrize("line", ["op ; again", "OP", "op  * note", "dc vdd 0 3.3 0.1", "tf v(out) vdd", "sens v(out)"])
def test_the_transform_refuses_an_operating_point_it_cannot_check(line):
    with pytest.raises(ValueError, match="DC window"):
        make_benches.checked(f"title\nv1 a 0 1\n.control\n{line}\n.endc\n.end\n")


def test_the_transform_refuses_an_op_card_in_the_netlist():
    with pytest.raises(ValueError, match="outside the control block"):
        make_benches.checked("title\nv1 a 0 1\n.op\n.control\nop\n.endc\n.end\n")


def test_every_deck_bench_runs_the_window_post():
    import tomllib

    config = tomllib.loads((ROOT / "signoff" / "ref.toml").read_text())
    window_post = "build/venv/bin/python -m simbiasarray.window --remove"
    for bench in config["bench"]:
        if "deck" in bench:
            steps = [step.strip() for step in bench.get("post", "").split("&&")]
            assert window_post in steps, bench["name"]
            assert "||" not in bench["post"] and ";" not in bench["post"], bench["name"]


# THE WINDOW INSIDE NGSPICE

def window_deck(gp: float, load_ohm: float = 1e6, vdd: float = 3.3) -> str:
    block = (f"title\nvdd vdd 0 {vdd}\nxdut vdd 0 blk\n.subckt blk vdd vss\nrload vdd gp {load_ohm:g}\n"
             f"vgp gp vss {gp:g}\n" + "".join(f"v{node} {node} vss 0.5\n" for node in make_benches.NODESETS
                                               if node != "gp") + ".ends\n.control\nop\n.endc\n.end\n")
    return make_benches.checked(block)


def run_window_deck(tmp_path, deck):
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert done.returncode == 0, done.stdout[-1500:]
    return done.stdout


@pytest.mark.parametrize("gp, load_ohm, solved_again", [
    (-0.0999, 1e6, False), (-0.1001, 1e6, True),
    (3.3999, 1e6, False), (3.4001, 1e6, True),
])
def test_the_deck_solves_again_just_past_each_bound(tmp_path, gp, load_ohm, solved_again):
    log = run_window_deck(tmp_path, window_deck(gp, load_ohm))
    assert ("left the window, solved again" in log) == solved_again


@pytest.mark.parametrize("supply_ua, solved_again", [(59.9, False), (60.1, True)])
def test_the_deck_solves_again_over_the_supply_bound(tmp_path, supply_ua, solved_again):
    load_ohm = (3.3 - 0.5) / (supply_ua * 1e-6)
    log = run_window_deck(tmp_path, window_deck(0.5, load_ohm))
    assert ("left the window, solved again" in log) == solved_again
    found, faults = window.judge(tmp_path / window.POINTS)
    assert len(found) == 1 and bool(faults) == solved_again


# THE SS_RHIGH CROSSING

def crossing_run(tmp_path, deck: str) -> tuple[str, Path]:
    # the captured schematic holds the threshold-referenced loop, which has no node E
    deck = deck.replace(" v(xdut.e)=0.65", "").replace("foreach window_node gp gn s2 gc y e x", "foreach window_node gp gn s2 gc y x")
    return run_case(tmp_path, deck, CASES / "ss_rhigh_2v7_header.spice", CASES / "ref_schematic.spice")


def code_current(log: str, code: int) -> float:
    return float(re.search(rf"^iref_code_ua_{code} = (\S+)", log, re.M)[1])


def test_ss_rhigh_code_6_is_solved_again(tmp_path):
    log, points = crossing_run(tmp_path, make_benches.benches()["trim.sp"])
    assert "the operating point at code 6 left the window, solved again" in log
    assert 4.0 < code_current(log, 6) < 4.2
    assert float(re.search(r"^max_step_pct = (\S+)", log, re.M)[1]) < 6
    found, faults = window.judge(points)
    assert len(found) == 17 and not faults


def test_ss_rhigh_without_the_second_solve_voids_the_run(tmp_path):
    # the same Newton solve again lands on the same false point, which the post must catch
    deck = make_benches.benches()["trim.sp"].replace("  option noopiter\n", "")
    log, points = crossing_run(tmp_path, deck)
    assert code_current(log, 6) > 30
    _, faults = window.judge(points)
    assert faults and all("code 6" in fault for fault in faults)
    assert any(re.search(r"xdut\.\S+ at -\d+\.\d+ V, below -0\.1 V", fault) for fault in faults), faults
    assert any("supply current 170.7 uA" in fault for fault in faults), faults
