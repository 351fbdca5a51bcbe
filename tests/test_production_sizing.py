import json
from pathlib import Path

import pytest

from simbiasarray.sizing.command import CORNER_NAMES
from simbiasarray.sizing.production import LEG_CORNERS
from simbiasarray.sizing.resistors import PIECE_MIN_UM
from simbiasarray.spec import load_spec

REPOSITORY = Path(__file__).resolve().parents[1]
SIZING = REPOSITORY / "build" / "ref" / "sizing.json"
SPEC = load_spec(REPOSITORY / "specs" / "ibias_5u.toml")


@pytest.fixture(scope="module")
def sizing() -> dict:
    # the production sizing needs the kit's tables, so .ci/run sizes before the tests
    assert SIZING.is_file(), f"{SIZING} not found: run make size first"
    found = json.loads(SIZING.read_text())
    assert found["mode"] == "gmid", f"{SIZING} is not a production sizing: run make size"
    return found


# SUPPLY

@pytest.mark.parametrize("reading", ["simulator", "combined"])
def test_supply_at_ff_rhigh_and_125_keeps_its_margin(sizing, reading):
    budget = SPEC["budget"]
    total = sizing["legs"][f"ff_rhigh/{reading}/125"]["total_ua"]
    assert total <= budget["supply_ua"] - budget["margin_ua"]


def test_legs_table_is_whole(sizing):
    keys = {f"{corner}/{reading}/{temp}" for corner in LEG_CORNERS for reading in ("simulator", "combined")
            for temp in (27, 125)}
    assert set(sizing["legs"]) == keys
    for legs in sizing["legs"].values():
        parts = legs["ptat_ua"] + legs["ctat_ua"] + legs["bias_ua"] + legs["outputs_ua"]
        assert legs["total_ua"] == pytest.approx(parts, abs=1e-3)
        assert legs["outputs_ua"] > 0.4 * legs["total_ua"]


# TRIM

@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_predicted_trim_meets_both_rows(sizing, corner):
    figures = sizing["corners"][corner]["trim"]
    assert figures["bracket_pct"] >= SPEC["trim"]["bracket_pct"]
    assert figures["max_step_pct"] <= SPEC["trim"]["step_pct"]


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_higher_code_gives_more_current(sizing, corner):
    currents = sizing["corners"][corner]["trim"]["iref_ua"]
    assert all(higher > lower for lower, higher in zip(currents, currents[1:]))


def test_trimmed_current_at_every_corner(sizing):
    for corner in CORNER_NAMES:
        assert sizing["corners"][corner]["trim"]["error_pct"] <= 3.0


# STRINGS

@pytest.mark.parametrize("name", ["rp", "rc"])
def test_every_piece_can_be_drawn(sizing, name):
    pieces = sizing["strings"][name]["pieces"]
    assert all(piece["l"] >= PIECE_MIN_UM for piece in pieces)
    assert all(piece["l"] <= SPEC["strings"]["longest_piece_um"] for piece in pieces)


def test_rp_trim_segments_are_high_po_alone(sizing):
    segments = [piece for piece in sizing["strings"]["rp"]["pieces"] if piece["segment"] != "fixed"]
    assert segments and all(piece["model"] == SPEC["devices"]["high"] for piece in segments)


def test_rc_trim_units_hold_both_kinds(sizing):
    unit = [piece["model"] for piece in sizing["strings"]["rc"]["pieces"] if piece["segment"] == "bit0"]
    assert sorted(set(unit)) == sorted({SPEC["devices"]["xhigh"], SPEC["devices"]["high"]})


@pytest.mark.parametrize("name", ["rp", "rc"])
def test_segments_are_binary(sizing, name):
    pieces = sizing["strings"][name]["pieces"]
    counts = [sum(piece["segment"] == f"bit{bit}" for piece in pieces) for bit in range(4)]
    assert counts == [counts[0] * 2**bit for bit in range(4)]


# MATCHING AND SPANS

def test_matching_meets_its_targets(sizing):
    assert sizing["matching"]["iref_sigma_pct"] <= SPEC["matching"]["iref_sigma_pct"]
    assert sizing["matching"]["ratio_sigma_pct"] <= SPEC["matching"]["ratio_sigma_pct"]


def test_spans_under_every_reading_meet_the_tempco_rows(sizing):
    for readings in sizing["spans"].values():
        assert set(readings) == {"simulator", "combined", "device"}
        assert all(reading["span_pct"] <= 20.0 for reading in readings.values())
