import subprocess

import numpy as np
import pytest

from simbiasarray import nodes


def write_raw(path, names, rows, points=None, flags="real", cut=0):
    values = np.asarray(rows, dtype="<f8")
    header = [
        "Title: node check case",
        "Date: none",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points if points is not None else len(rows)}",
        "Variables:",
        *[f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)],
        "Binary:",
    ]
    body = values.tobytes()
    path.write_bytes(("\n".join(header) + "\n").encode() + body[:len(body) - cut])
    return path


def run(tmp_path, monkeypatch, names, rows, capsys):
    write_raw(tmp_path / "startup.raw", names, rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = nodes.main(["startup.raw"])
    return code, capsys.readouterr()


NAMES = ["time", "v(xdut.gp)", "v(xdut.pullc2)", "v(temp_probe)", "i(vmeter)"]


# LIMITS

@pytest.mark.parametrize("high, low, expected", [
    (3.999, -0.499, 0),
    (4.001, 0.0, 1),
    (3.3, -0.501, 1),
])
def test_limits(tmp_path, monkeypatch, capsys, high, low, expected):
    rows = [[0.0, 0.0, 0.0, 125.0, -1.0], [1e-6, high, low, 125.0, 9.0]]
    code, printed = run(tmp_path, monkeypatch, NAMES, rows, capsys)
    assert code == expected
    assert f"node_high_v = {max(high, 0.0):.6g}" in printed.out
    assert f"node_low_v = {min(low, 0.0):.6g}" in printed.out


def test_bench_nodes_are_not_judged(tmp_path, monkeypatch, capsys):
    rows = [[0.0, 0.1, 0.2, 125.0, -7.0]]
    code, printed = run(tmp_path, monkeypatch, NAMES, rows, capsys)
    assert code == 0
    assert "node_high_v = 0.2" in printed.out


@pytest.mark.parametrize("order", [(3.7, 3.2), (3.2, 3.7)])
def test_highest_and_lowest_in_both_orders(tmp_path, monkeypatch, capsys, order):
    first, second = order
    rows = [[0.0, first, second, 27.0, 0.0], [1e-6, -first / 10, -second / 10, 27.0, 0.0]]
    code, printed = run(tmp_path, monkeypatch, NAMES, rows, capsys)
    assert code == 0
    assert "node_high_v = 3.7" in printed.out
    assert "node_low_v = -0.37" in printed.out
    expected = "v(xdut.gp)" if first > second else "v(xdut.pullc2)"
    assert f"highest {expected}" in printed.out


@pytest.mark.parametrize("high, kept", [(3.999, False), (4.001, True)])
def test_remove_only_inside_the_range(tmp_path, monkeypatch, capsys, high, kept):
    write_raw(tmp_path / "startup.raw", NAMES, [[0.0, high, 0.0, 27.0, 0.0]])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert nodes.main(["startup.raw", "--remove"]) == (1 if kept else 0)
    assert (tmp_path / "startup.raw").exists() == kept


# BAD INPUT

def test_missing_folder_variable(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "startup.raw", NAMES, [[0.0, 1.0, 1.0, 27.0, 0.0]])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    assert nodes.main(["startup.raw"]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_two_plots_are_no_transient(tmp_path, monkeypatch, capsys):
    path = write_raw(tmp_path / "startup.raw", NAMES, [[0.0, 1.0, 1.0, 27.0, 0.0]])
    path.write_bytes(path.read_bytes() * 2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert nodes.main(["startup.raw"]) == 2
    assert "2 plots, one transient expected" in capsys.readouterr().err


def test_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert nodes.main(["startup.raw"]) == 2
    assert "raw file not found" in capsys.readouterr().err


def test_cut_short(tmp_path):
    path = write_raw(tmp_path / "cut.raw", NAMES, [[0.0] * 5, [1.0] * 5], cut=8)
    with pytest.raises(nodes.RawError, match="cut short"):
        nodes.read_raw(path)


def test_more_points_announced(tmp_path):
    path = write_raw(tmp_path / "short.raw", NAMES, [[0.0] * 5], points=3)
    with pytest.raises(nodes.RawError, match="cut short"):
        nodes.read_raw(path)


def test_ascii_file(tmp_path):
    path = tmp_path / "ascii.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 1\nValues:\n0 0 0\n")
    with pytest.raises(nodes.RawError, match="Binary"):
        nodes.read_raw(path)


def test_garbled_count(tmp_path):
    path = write_raw(tmp_path / "garbled.raw", NAMES, [[0.0] * 5])
    path.write_bytes(path.read_bytes().replace(b"No. Variables: 5", b"No. Variables: five"))
    with pytest.raises(nodes.RawError, match="not a count"):
        nodes.read_raw(path)


def test_not_finite(tmp_path):
    path = write_raw(tmp_path / "nan.raw", NAMES, [[0.0, float("nan"), 0.0, 0.0, 0.0]])
    with pytest.raises(nodes.RawError, match="not finite"):
        nodes.read_raw(path)


def test_no_block_node(tmp_path):
    path = write_raw(tmp_path / "bench.raw", ["time", "v(temp_probe)"], [[0.0, 27.0]])
    names, values = nodes.read_raw(path)
    with pytest.raises(nodes.RawError, match="no node of the block"):
        nodes.extremes(names, values, path)


def test_complex_plot(tmp_path):
    path = write_raw(tmp_path / "ac.raw", NAMES, [[0.0] * 5], flags="complex")
    with pytest.raises(nodes.RawError, match="complex"):
        nodes.read_raw(path)


# NGSPICE FILE AGAINST A HAND VALUE

def test_reads_ngspice_raw(tmp_path, monkeypatch, capsys):
    # a 1 V step into R = 1k, C = 1n: after 2 us the capacitor holds 1 - exp(-2) = 0.8647 V
    deck = tmp_path / "rc.sp"
    deck.write_text("rc step\nvin in 0 pwl(0 0 1n 1)\nxdut in 0 cell\n.subckt cell a b\nr1 a mid 1k\nc1 mid b 1n\n"
                    ".ends cell\n.control\nset num_threads=1\ntran 1n 2u 0 1n\nwrite startup.raw\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    names, values = nodes.read_raw(tmp_path / "startup.raw")
    column = names.index("v(xdut.mid)")
    assert values[-1, column] == pytest.approx(1 - np.exp(-2.0), abs=2e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert nodes.main(["startup.raw"]) == 0
    assert "highest v(xdut.mid)" in capsys.readouterr().out
