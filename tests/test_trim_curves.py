import json

import numpy as np
import pytest

from simbiasarray.trim_curves import (NODESETS, POINTS, SimulatedCurve, SizingCurveError, block_lines, curve_deck,
                                      sweep_ohms)


@pytest.fixture
def sizing(cases):
    return json.loads((cases / "sizing_gmid.json").read_text())


def rows(loop="p", currents=None):
    ohms = sweep_ohms(50e3)
    currents = 1e-6 * 50e3 / ohms if currents is None else currents
    return [{"loop": loop, "ohm": f"{ohm:.6g}", "loop_a": current, "share_a": current} for ohm, current in zip(ohms, currents)]


# DECK

def test_block_lines_replace_each_string_by_one_resistor(sizing):
    lines = block_lines(sizing, 50e3, 600e3)
    names = [line.split()[0] for line in lines]
    assert not [name for name in names if name.startswith(("XRP_", "XRC_", "XSP_", "XSC_"))]
    assert lines[-2:] == ["RRP S2 VSS 50000", "RRC X VSS 600000"]
    assert sum(name.startswith("XCAS") for name in names) == 3


def test_block_lines_keep_the_base_emitter_loop(sizing):
    lines = [line.split() for line in block_lines(sizing, 50e3, 600e3)]
    pnp = sizing["units"]["pnp"]["model"]
    assert [fields for fields in lines if fields[0] == "XQ1"] == [["XQ1", "VSS", "VSS", "E", pnp]]
    assert {tuple(fields[1:5]) for fields in lines if fields[0].startswith("XM5_")} == {("Y", "Y", "E", "VSS")}
    nets = {net.lower() for fields in lines for net in fields[1:5]}
    assert set(NODESETS) <= nets


def test_curve_deck_sweeps_both_loops_at_27_c(sizing):
    deck, expected = curve_deck("tt", sizing, 3.3, 50e3, 600e3)
    assert len(expected) == 2 * POINTS
    assert "set temp=27" in deck and "reset" not in deck
    assert deck.count("\nop\n") == 2 * POINTS
    ohms = sorted(float(point["ohm"]) for point in expected if point["loop"] == "c")
    assert ohms[0] == pytest.approx(0.55 * 600e3, rel=1e-5) and ohms[-1] == pytest.approx(1.7 * 600e3, rel=1e-5)


def test_curve_deck_refuses_a_wrong_kit(sizing):
    with pytest.raises(Exception, match="nokit"):
        curve_deck("nokit", sizing, 3.3, 50e3, 600e3)


# CURVES

def test_curve_interpolates_between_points():
    curve = SimulatedCurve(rows(), "p", "case")
    assert curve(50e3) == pytest.approx(1e-6, rel=1e-4)
    assert curve(60e3) == pytest.approx(50e3 / 60e3 * 1e-6, rel=1e-3)


def test_curve_refuses_a_resistance_outside_the_sweep():
    curve = SimulatedCurve(rows(), "p", "case")
    with pytest.raises(SizingCurveError, match="outside the simulated range"):
        curve(0.5 * 50e3)
    with pytest.raises(SizingCurveError, match="outside the simulated range"):
        curve(1.75 * 50e3)


def test_curve_needs_every_point():
    with pytest.raises(SizingCurveError, match=f"{POINTS - 1} points"):
        SimulatedCurve(rows()[1:], "p", "case")
    with pytest.raises(SizingCurveError, match="0 points"):
        SimulatedCurve(rows(loop="c"), "p", "case")


@pytest.mark.parametrize("index", [0, POINTS - 2])
def test_curve_refuses_a_share_that_rises_with_resistance(index):
    currents = 1e-6 * 50e3 / sweep_ohms(50e3)
    currents[index + 1] = currents[index] * 1.001
    with pytest.raises(SizingCurveError, match="does not fall"):
        SimulatedCurve(rows(currents=currents), "p", "case")
