import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from simbiasarray.compare import CompareError, drop_shorted, read_subcircuit, verdict

REPOSITORY = Path(__file__).resolve().parents[1]
SPEC = REPOSITORY / "specs" / "worked_case.toml"


def run(arguments, cwd, env=None):
    return subprocess.run(
        [sys.executable, *map(str, arguments)],
        cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL, check=False, env=env,
    )


def compare(build, *options, env=None):
    return run(["-m", "simbiasarray.compare", "--build", build, *options], build.parent, env)


@pytest.fixture(scope="module")
def tiled(tmp_path_factory):
    out = tmp_path_factory.mktemp("compare")
    sized = run(["-m", "simbiasarray", "size", "ref", SPEC, "--out", out], REPOSITORY)
    assert sized.returncode == 0, sized.stderr
    tiled = run(["-m", "simbiasarray", "tile", "ref", "--pattern", "abba", "--dummies", "2", "--out", out], REPOSITORY)
    assert tiled.returncode == 0, tiled.stderr
    return out / "ref"


@pytest.fixture
def build(tiled, tmp_path):
    copy = tmp_path / "ref"
    shutil.copytree(tiled, copy, ignore=shutil.ignore_patterns("compare"))
    return copy


def edit(path, drop=None, old=None, new=None):
    lines = path.read_text().splitlines()
    if drop is not None:
        kept = [line for line in lines if not line.startswith(drop + " ")]
        assert len(kept) == len(lines) - 1, f"no line {drop} in {path}"
        lines = kept
    if old is not None:
        assert old in lines
        lines = [new if line == old else line for line in lines]
    path.write_text("\n".join(lines) + "\n")


# NETGEN RUNS

def test_matching_netlists_pass(build):
    result = compare(build)
    assert result.returncode == 0, result.stdout + result.stderr
    for cell in ("ref_pair", "ref_mirror", "ref_rp", "ref_core"):
        assert f"compare {cell}: match" in result.stdout
        assert (build / "compare" / f"{cell}.out").is_file()


def test_missing_m2_unit_fails(build):
    edit(build / "array" / "ref_pair.spice", drop="XM2_3")
    result = compare(build, "--cells", "ref_pair")
    assert result.returncode == 1
    assert "ref_pair" in result.stderr


def test_missing_mirror_unit_fails(build):
    edit(build / "array" / "ref_mirror.spice", drop="XMP3_4")
    result = compare(build, "--cells", "ref_mirror")
    assert result.returncode == 1
    assert "ref_mirror" in result.stderr


@pytest.mark.parametrize("segment", ["XRP_2", "XRP_3", "XRP_5"])
def test_missing_rp_segment_fails(build, segment):
    edit(build / "array" / "ref_rp.spice", drop=segment)
    result = compare(build, "--cells", "ref_rp")
    assert result.returncode == 1
    assert "ref_rp" in result.stderr


def test_missing_netlist_fails(build):
    (build / "array" / "ref_rp.spice").unlink()
    result = compare(build)
    assert result.returncode == 2
    assert "ref_rp.spice: netlist not found" in result.stderr
    assert "Traceback" not in result.stderr


def test_missing_subcircuit_fails(build):
    edit(build / "array" / "ref_pair.spice", old=".subckt ref_pair GN GP S2 VSS", new=".subckt ref_pairs GN GP S2 VSS")
    result = compare(build, "--cells", "ref_pair")
    assert result.returncode == 2
    assert "no subcircuit ref_pair" in result.stderr


def test_unterminated_subcircuit_fails(build):
    edit(build / "netlist" / "ref_rp.spice", old=".ends ref_rp", new="")
    result = compare(build, "--cells", "ref_rp")
    assert result.returncode == 2
    assert "subcircuit ref_rp has no .ends" in result.stderr


def test_without_netgen_fails(build, tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = compare(build, env={**os.environ, "PATH": str(empty)})
    assert result.returncode == 2
    assert "netgen is not on PATH" in result.stderr


def test_without_pdk_fails(build):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = compare(build, env=env)
    assert result.returncode == 2
    assert "PDK_ROOT is not set" in result.stderr


# REPORT AND NETLIST PARSING

def test_report_without_final_result_raises():
    with pytest.raises(CompareError, match="no final result"):
        verdict("Netlists match uniquely.\nCell pin lists are equivalent.\n")


@pytest.mark.parametrize(
    ("report", "same"),
    [
        ("Final result: Circuits match uniquely.\n.\n", True),
        ("Final result: Netlists do not match.\n", False),
        ("Final result: Top level cell failed pin matching.\n", False),
        ("Final result: Netlists do not match.\nFinal result: Circuits match uniquely.\n", False),
    ],
)
def test_verdict_fails_on_any_mismatch(report, same):
    # a subcell that netgen flattens after a mismatch is still a fault of the array
    assert verdict(report) is same


def test_property_errors_fail_the_verdict():
    assert verdict("Final result: Circuits match uniquely.\nProperty errors were found.\n") is False


def test_drop_shorted():
    lines = [
        ".subckt ref_pair GN GP S2 VSS",
        "XD_0 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2",
        "XM1_4 GN GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2",
        "XD_7 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.62",
        "XRP_2 S2 RP1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.62",
        ".ends ref_pair",
    ]
    kept, dropped = drop_shorted(lines)
    assert dropped == 2
    assert kept == [lines[0], lines[2], lines[4], lines[5]]


def test_read_subcircuit_takes_only_its_cell(tmp_path):
    path = tmp_path / "two.spice"
    path.write_text(
        "* two cells\n"
        ".subckt other A B\nXR A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=1\n.ends other\n"
        ".subckt ref_rp S2 VSS\nXRP_1 S2 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=1\n.ends ref_rp\n"
    )
    assert read_subcircuit(path, "ref_rp") == [
        ".subckt ref_rp S2 VSS",
        "XRP_1 S2 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=1",
        ".ends ref_rp",
    ]
