import re
import sys
from pathlib import Path

import pytest

from bench_case import run_case
from simbiasarray import window

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "false_point"
sys.path.insert(0, str(ROOT / "benches"))
import make_benches  # noqa: E402


def run_trim(tmp_path: Path, deck: str) -> tuple[str, Path]:
    return run_case(tmp_path, deck, CASES / "sf_rhigh_2v7_header.spice", CASES / "ref_schematic.spice",
                    CASES / "bench_parameters.spice")


def code_current(log: str, code: int) -> float:
    return float(re.search(rf"^iref_code_ua_{code} = (\S+)", log, re.M)[1])


# SF_RHIGH AT 2.7 V, CODE 7

def test_code_7_is_solved_again_to_its_true_point(tmp_path):
    log, points = run_trim(tmp_path, make_benches.benches()["trim.sp"])
    assert "the operating point at code 7 left the window, solved again" in log
    assert 4.0 < code_current(log, 7) < 4.2
    assert code_current(log, 6) < code_current(log, 7) < code_current(log, 8)
    found, faults = window.judge(points)
    assert len(found) == 17 and not faults


def test_code_7_without_the_second_solve_voids_the_run(tmp_path):
    # the string nodesets alone do not keep the solver off the point where a res_xhigh_po body turns negative
    deck = make_benches.benches()["trim.sp"].replace("  option noopiter\n", "")
    log, points = run_trim(tmp_path, deck)
    assert code_current(log, 7) > 30
    _, faults = window.judge(points)
    assert faults and all("code 7" in fault for fault in faults)
    assert any(re.search(r"xdut\.xrp_1\.\S+ at -\d+\.\d+ V, below -0\.1 V", fault) for fault in faults), faults
    assert any(re.search(r"xdut\.xrp_1\.\S+ at \d{3}\.\d V, above VDD", fault) for fault in faults), faults
    assert any(re.search(r"supply current 2\d\d\.\d uA, over 60 uA", fault) for fault in faults), faults


def test_a_case_whose_deck_names_a_missing_node_fails(tmp_path):
    deck = make_benches.benches()["trim.sp"].replace("foreach window_node gp", "foreach window_node nowhere gp")
    with pytest.raises(AssertionError, match="nowhere"):
        run_trim(tmp_path, deck)
