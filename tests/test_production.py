import math

import pytest
from fake_tables import LinearResistors, SquareLawTable, fake_corner

from simbiasarray.production import (
    BITS,
    Design,
    Network,
    SizingError,
    String,
    build_strings,
    card_ratio,
    check_trim,
    centred_share,
    pieces_for,
    resistance_for,
    solve_ctat,
    solve_ptat,
    span,
    string_ohm,
    switch_ron,
    trim_figures,
    trim_margin,
)

XHIGH = "sky130_fd_pr__res_xhigh_po_0p35"
HIGH = "sky130_fd_pr__res_high_po_1p41"


def design(**changes) -> Design:
    values = {
        "vdd": 3.3, "vdd_min": 2.7, "k": 4,
        "nfet": {"w": 5.0, "l": 2.0}, "pfet": {"w": 5.0, "l": 20.0},
        "bias": {"w_um": 2.5, "l_um": 2.0}, "switch": {"rc_w_um": 4.0, "rp_w_um": 16.0, "l_um": 0.5},
        "m1": 1, "diode_units": 4,
    }
    values.update(changes)
    return Design(**values)


# PTAT CORE

def test_square_law_core_gives_the_worked_case():
    corner = fake_corner(nfet=SquareLawTable(ucox=200e-6, vth=0.7))
    r_ohm = resistance_for(solve_ptat, corner, design(), 27, 5e-6, "i2", 2e3, 2e6, "R_P")
    assert r_ohm == pytest.approx(14142.1, rel=1e-4)


def test_body_effect_lowers_the_resistor():
    flat = fake_corner(nfet=SquareLawTable(ucox=200e-6, vth=0.7))
    body = fake_corner(nfet=SquareLawTable(ucox=200e-6, vth=0.7, body=0.4))
    r_flat = resistance_for(solve_ptat, flat, design(), 27, 5e-6, "i2", 2e3, 2e6, "R_P")
    r_body = resistance_for(solve_ptat, body, design(), 27, 5e-6, "i2", 2e3, 2e6, "R_P")
    assert r_body < 0.95 * r_flat


def test_core_current_falls_with_resistance():
    corner = fake_corner(nfet=SquareLawTable(ucox=200e-6, vth=0.7))
    low = solve_ptat(corner, design(), 27, 12000.0)["i2"]
    high = solve_ptat(corner, design(), 27, 16000.0)["i2"]
    assert low > high
    assert low / high == pytest.approx((16000.0 / 12000.0) ** 2, rel=1e-3)


def test_core_without_a_point_fails():
    corner = fake_corner(nfet=SquareLawTable(ucox=200e-6, vth=0.7))
    with pytest.raises(SizingError, match="PTAT core at tt, 27 C, R_P 10 ohm: no operating point"):
        solve_ptat(corner, design(), 27, 10.0)


# CTAT LOOP

def test_ctat_loop_puts_vgs_of_m5_across_the_resistor():
    nfet = SquareLawTable(ucox=200e-6, vth=0.7)
    corner = fake_corner(nfet=nfet)
    state = solve_ctat(corner, design(), 27, 600e3)
    vgs5 = 0.7 + math.sqrt(2 * state["i5"] / (200e-6 * 5.0 / 2.0))
    assert state["vx"] == pytest.approx(vgs5, abs=1e-6)
    assert state["i5"] == pytest.approx(state["ic"], rel=1e-6)


# RESISTOR READINGS

def test_combined_card_ratio_at_125():
    assert card_ratio((-1.47e-3 - 5e-7 * 2000, 2.7e-6, 25.0), 125) == pytest.approx(0.7839, abs=2e-4)


def test_device_card_ratio_at_125():
    assert card_ratio((-1.47e-3, 2.7e-6, 27.0), 125) == pytest.approx(0.8819, abs=2e-4)


def test_card_ratio_sense():
    assert card_ratio((-2.47e-3, 2.7e-6, 25.0), -40) > 1 > card_ratio((-2.47e-3, 2.7e-6, 25.0), 125)
    assert card_ratio((0.514e-3, 1.22e-6, 30.0), 125) > 1


# STRINGS

def unit_string():
    return String("rc", [(XHIGH, 5.0)], [[(HIGH, 2.0)] * 2**bit for bit in range(BITS)], 4.0, top="X")


def test_a_set_bit_shorts_its_segment():
    corner = fake_corner()
    resistances = [string_ohm(corner, design(), unit_string(), code, 27) for code in range(16)]
    assert all(higher < lower for lower, higher in zip(resistances, resistances[1:]))
    piece = corner.resistors.ohm(HIGH, 2.0, 27)
    ron = switch_ron(corner, design(), 4.0, 27, 0.0)
    assert resistances[0] - resistances[15] == pytest.approx(15 * (piece - ron), rel=1e-9)


def test_piece_under_the_minimum_fails():
    corner = fake_corner(resistors=LinearResistors(head=0.0))
    with pytest.raises(SizingError, match="under the 0.505 um minimum"):
        pieces_for(corner, XHIGH, 2000 / 0.35 * 0.5, 20.0)
    assert pieces_for(corner, XHIGH, 2000 / 0.35 * 0.505, 20.0) == [(XHIGH, 0.505)]


def test_long_pieces_split_under_the_longest():
    corner = fake_corner(resistors=LinearResistors(head=0.0))
    pieces = pieces_for(corner, HIGH, 325 / 1.41 * 50.0, 20.0)
    assert pieces == [(HIGH, pytest.approx(50.0 / 3, abs=0.005))] * 3


def test_a_kind_with_no_share_draws_no_piece():
    assert pieces_for(fake_corner(), HIGH, 0.0, 20.0) == []


def strings_at(ratio):
    spec = {"devices": {"xhigh": XHIGH, "high": HIGH}, "strings": {"high_ratio": ratio, "longest_piece_um": 20.0}}
    solved = {"r_p": 50e3, "r_c": 600e3, "alpha_p": 1.0, "alpha_c": 1.0}
    return build_strings(fake_corner(), design(), spec, solved, 0.028, 9.0)


@pytest.mark.parametrize("ratio", [0.0, 3.0])
def test_strings_are_nominal_at_the_centre_code(ratio):
    strings = strings_at(ratio)
    corner = fake_corner()
    assert string_ohm(corner, design(), strings["rp"], 9, 27) == pytest.approx(50e3, rel=1e-3)
    assert string_ohm(corner, design(), strings["rc"], 9, 27) == pytest.approx(600e3, rel=1e-3)


def test_no_high_ratio_leaves_res_high_po_to_the_rp_segments():
    strings = strings_at(0.0)
    rp, rc = strings["rp"].pieces(), strings["rc"].pieces()
    assert {model for model, _, _ in rc} == {XHIGH}
    assert {model for model, _, segment in rp if segment == "fixed"} == {XHIGH}
    assert {model for model, _, segment in rp if segment != "fixed"} == {HIGH}


def test_a_high_ratio_puts_both_kinds_in_each_string():
    strings = strings_at(3.0)
    for name in ("rp", "rc"):
        fixed = {model for model, _, segment in strings[name].pieces() if segment == "fixed"}
        assert fixed == {XHIGH, HIGH}


# TRIM

def currents(values):
    return [value * 1e-6 for value in values]


def test_trim_figures_of_an_even_trim():
    figures = trim_figures(currents([4.7 + 0.05 * code for code in range(16)]), 5e-6)
    assert figures["below_pct"] == pytest.approx(6.0)
    assert figures["above_pct"] == pytest.approx(9.0)
    assert figures["bracket_pct"] == pytest.approx(6.0)
    assert figures["max_step_pct"] == pytest.approx(1.0)
    assert figures["code"] == 6


@pytest.mark.parametrize("order", [1, -1])
def test_largest_step_is_found_in_both_orders(order):
    values = [4.0 + 0.1 * code for code in range(16)]
    values[9] += 0.2
    figures = trim_figures(currents(values[::order]), 5e-6)
    assert figures["max_step_pct"] == pytest.approx(6.0)


@pytest.mark.parametrize(("low", "high", "margin"), [(4.845, 5.16, 0.1), (4.855, 5.16, -0.1), (4.84, 5.145, -0.1)])
def test_trim_margin_just_past_the_bracket(low, high, margin):
    values = [low + (high - low) * code / 15 for code in range(16)]
    assert trim_margin(trim_figures(currents(values), 5e-6), 3.0, 6.0) == pytest.approx(margin, abs=1e-6)


def test_trim_margin_just_past_the_step():
    values = [4.5 + 0.0 * code for code in range(16)]
    values[8:] = [4.5 + 0.301 + 0.05 * (code - 8) for code in range(8, 16)]
    figures = trim_figures(currents(values), 5e-6)
    assert figures["max_step_pct"] == pytest.approx(6.02)
    assert trim_margin(figures, -100.0, 6.0) == pytest.approx(-0.02)


LIMITS = {"bracket_pct": 3.0, "step_pct": 6.0}


def test_trim_meeting_both_rows_passes():
    good = trim_figures(currents([4.8 - 0.0005 + 0.029 * code for code in range(16)]), 5e-6)
    check_trim({"tt": good, "ff_rhigh": good}, LIMITS)


@pytest.mark.parametrize("order", [1, -1])
def test_one_corner_missing_the_bracket_is_refused_in_both_orders(order):
    good = trim_figures(currents([4.5 + 0.07 * code for code in range(16)]), 5e-6)
    high = trim_figures(currents([4.86 + 0.1 * code for code in range(16)]), 5e-6)
    figures = dict(list({"tt": good, "ss_rlow": high}.items())[::order])
    with pytest.raises(SizingError, match=r"ss_rlow: bracket 2.8 %") as error:
        check_trim(figures, LIMITS)
    assert "tt:" not in str(error.value)


def test_a_step_just_past_the_row_is_refused():
    values = [4.5 + 0.05 * code for code in range(16)]
    values[15] = values[14] + 0.3005
    with pytest.raises(SizingError, match=r"largest step 6.01 %"):
        check_trim({"ff": trim_figures(currents(values), 5e-6)}, LIMITS)


# WEIGHTS

def test_span_of_a_series():
    assert span({-40: 0.9, 27: 1.0, 125: 1.1}) == pytest.approx(20.0)


def test_centred_share_balances_the_readings():
    ptat = {reading: {-40: 0.8, 27: 1.0, 125: 1.3} for reading in ("simulator", "combined", "device")}
    ctat = {
        "simulator": {-40: 1.2, 27: 1.0, 125: 0.7},
        "combined": {-40: 1.1, 27: 1.0, 125: 0.85},
        "device": {-40: 1.15, 27: 1.0, 125: 0.8},
    }
    share, spans = centred_share(ptat, ctat)
    assert 0 < share < 1
    assert max(spans.values()) == pytest.approx(max(spans["simulator"], spans["combined"]), rel=1e-6)
    assert spans["simulator"] == pytest.approx(spans["combined"], abs=0.2)


# NOISE

def test_mirror_noise_by_hand():
    # a 1:1 mirror passes its diode's noise and adds the copy's own: twice one device's density
    ss = {"id": 1e-6, "gm": 1e-5, "gds": 0.0, "gmbs": 0.0, "cgg": 0.0}
    network = Network(nodes=["G"], outputs=["COPY"])
    network.fets = [("DIODE", "G", "G", "0", "0", ss, 1e-24, 0.0), ("COPY", "OUT", "G", "0", "0", ss, 1e-24, 0.0)]
    expected = math.sqrt(2 * 1e-24 * (1e6 - 10))
    assert network.integrated(27) == pytest.approx(expected, rel=1e-3)


def test_flicker_integrates_as_a_logarithm():
    ss = {"id": 1e-6, "gm": 1e-5, "gds": 0.0, "gmbs": 0.0, "cgg": 0.0}
    network = Network(nodes=[], outputs=["COPY"])
    network.fets = [("COPY", "OUT", "G", "0", "0", ss, 0.0, 1e-20)]
    assert network.integrated(27) == pytest.approx(math.sqrt(1e-20 * math.log(1e5)), rel=2e-3)
