import math
import re
from pathlib import Path

import pytest
from fake_tables import DiodePnp, LinearResistors, SquareLawTable, fake_corner

from simbiasarray.sizing.devices import Design, SizingError
from simbiasarray.sizing.loops import bias_current, resistance_for, solve_ctat, solve_ptat
from simbiasarray.sizing.noise import Network, pnp_entry
from simbiasarray.sizing.resistors import BITS, String, build_strings, card_ratio, pieces_for, string_ohm, switch_ron
from simbiasarray.sizing.trim import check_trim, trim_figures, trim_margin
from simbiasarray.sizing.weights import centred_share, matching_refusal, span
from simbiasarray.spec import load_spec

XHIGH = "sky130_fd_pr__res_xhigh_po_0p35"
HIGH = "sky130_fd_pr__res_high_po_1p41"
REFUSALS = Path(__file__).resolve().parent / "cases" / "refusals"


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

def test_ctat_loop_puts_vbe_of_q1_across_the_resistor():
    corner = fake_corner(nfet=SquareLawTable(ucox=200e-6, vth=0.7))
    state = solve_ctat(corner, design(), 27, 600e3)
    # M5 and M6 are two 5/2 units each, at the same current, so their Vgs cancel between Y and X
    vgs5 = 0.7 + math.sqrt(2 * state["i5"] / (200e-6 * 2 * 5.0 / 2.0))
    assert state["i5"] == pytest.approx(state["ic"], rel=1e-6)
    assert state["ve"] == pytest.approx(DiodePnp().vbe(27, state["i5"]), abs=1e-9)
    assert state["vgs5"] == pytest.approx(vgs5, abs=1e-6)
    assert state["vy"] == pytest.approx(state["ve"] + vgs5, abs=1e-6)
    assert state["vx"] == pytest.approx(state["ve"], abs=1e-6)
    assert state["ic"] == pytest.approx(state["vx"] / 600e3, rel=1e-9)
    assert 0.5 < state["vx"] < 0.8


@pytest.mark.parametrize("order", [1, -1])
def test_ctat_loop_follows_the_pnp_it_is_given(order):
    pnps = [DiodePnp(saturation=7e-18), DiodePnp(saturation=7e-17)][::order]
    states = [solve_ctat(fake_corner(pnp=pnp), design(), 27, 600e3) for pnp in pnps]
    for pnp, state in zip(pnps, states):
        assert state["vx"] == pytest.approx(pnp.vbe(27, state["ic"]), abs=1e-6)
    # ten times the saturation current lowers Vbe by Vt ln 10, less the log of the smaller current R_C draws
    low, high = sorted(state["vx"] for state in states)
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    assert high - low == pytest.approx(thermal * math.log(10 * high / low), abs=1e-6)
    assert high - low > 0.055


class ReadingPnp(DiodePnp):
    def vbe(self, temp, emitter_current, reading="combined"):
        return super().vbe(temp, emitter_current) + {"combined": 0.0, "device": 0.05}[reading]


def test_ctat_loop_reads_the_pnp_reading_it_is_asked_for():
    corner = fake_corner(pnp=ReadingPnp())
    combined = solve_ctat(corner, design(), 27, 600e3)
    device = solve_ctat(corner, design(), 27, 600e3, reading="device")
    assert device["vx"] - combined["vx"] == pytest.approx(0.05, abs=2e-3)
    with pytest.raises(KeyError):
        solve_ctat(corner, design(), 27, 600e3, reading="simulator")


def test_ctat_current_falls_with_temperature():
    corner = fake_corner(nfet=SquareLawTable(ucox=200e-6, vth=0.7))
    currents = [solve_ctat(corner, design(), temp, 600e3)["ic"] for temp in (-40, 27, 125)]
    assert currents[0] > currents[1] > currents[2]


def test_q1_offset_moves_x_by_its_value():
    corner = fake_corner(nfet=SquareLawTable(ucox=200e-6, vth=0.7))
    plain = solve_ctat(corner, design(), 27, 600e3)
    shifted = solve_ctat(corner, design(), 27, 600e3, offsets={"q1": 0.01})
    expected = DiodePnp().vbe(27, shifted["i5"]) + 0.01
    assert shifted["vx"] == pytest.approx(expected, abs=1e-6)
    assert shifted["ic"] > plain["ic"]


class OutsidePnp:
    def vbe(self, temp, emitter_current, reading="combined"):
        raise RuntimeError(f"emitter current {emitter_current!r} A is outside the table's 1e-07 to 2e-05 A")


def test_ctat_loop_outside_the_pnp_table_fails():
    with pytest.raises(SizingError, match=r"CTAT loop at tt, 27 C, R_C 600000 ohm: no operating point .*outside the "
                                          r"table's 1e-07 to 2e-05 A"):
        solve_ctat(fake_corner(pnp=OutsidePnp()), design(), 27, 600e3)


@pytest.mark.parametrize("vgs1", [0.9, 1.1])
def test_cascode_bias_leg_follows_the_ptat_gate(vgs1):
    corner = fake_corner(nfet=SquareLawTable(ucox=200e-6, vth=0.7))
    # M7 is one 2.5/2 device on GN
    expected = 0.5 * 200e-6 * 2.5 / 2.0 * (vgs1 - 0.7) ** 2
    assert bias_current(corner, design(), 27, {"vgs1": vgs1}) == pytest.approx(expected, rel=1e-6)
    with pytest.raises(KeyError):
        bias_current(corner, design(), 27, {"vx": vgs1})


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


SOLVED = {"r_p": 50e3, "r_c": 600e3, "alpha_p": 1.0, "alpha_c": 1.0}


def strings_at(ratio):
    spec = {"devices": {"xhigh": XHIGH, "high": HIGH}, "strings": {"high_ratio": ratio, "longest_piece_um": 20.0},
            "trim": {"units": [0.028]}}
    return build_strings(fake_corner(), design(), spec, SOLVED, 0.028, 9.0)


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


# STRING REFUSALS

def refused_strings(name: str, entry: int = 0, unit: float | None = None) -> str:
    spec = load_spec(REFUSALS / name)
    unit = spec["trim"]["units"][entry] if unit is None else unit
    with pytest.raises(SizingError) as error:
        build_strings(fake_corner(), design(), spec, SOLVED, unit, spec["trim"]["centres"][0])
    return str(error.value)


def refusal_at(name: str, unit: float) -> str:
    spec = load_spec(REFUSALS / name)
    spec["trim"]["units"] = [unit]
    try:
        build_strings(fake_corner(), design(), spec, SOLVED, unit, spec["trim"]["centres"][0])
    except SizingError as error:
        return str(error)
    return ""


def bound_in(message: str, direction: str) -> float:
    return float(re.search(rf"to {direction} (\S+)", message).group(1))


@pytest.mark.parametrize(("name", "entry", "named"), [
    ("trim_unit_first.toml", 0, "trim.units entry 1 of 3 (0.01)"),
    ("trim_unit_last.toml", 2, "trim.units entry 3 of 3 (0.01)"),
])
def test_short_trim_unit_names_its_entry_and_the_least_unit(name, entry, named):
    message = refused_strings(name, entry)
    assert message.startswith("R_C's trim unit: a sky130_fd_pr__res_xhigh_po_0p35 piece of ")
    assert "under the 0.505 um minimum that passes DRC" in message
    assert f"raise {named} to at least " in message
    assert message.endswith(" or lower strings.high_ratio = 3")
    least = bound_in(message, "at least")
    assert refusal_at(name, least) == ""
    assert refusal_at(name, round(least - 0.0005, 4)).startswith("R_C's trim unit: ")


def test_trim_unit_past_the_whole_string_is_refused():
    message = refused_strings("trim_unit_whole_string.toml")
    assert message.startswith("R_C's trim segments take ")
    assert "more than the whole string of 600000 ohm" in message
    assert "lower trim.units entry 1 of 1 (0.2) to at most " in message
    most = bound_in(message, "at most")
    # R_P's segments are next, so the bound only clears R_C
    assert refusal_at("trim_unit_whole_string.toml", most).startswith("R_P's trim segments take ")
    past = refusal_at("trim_unit_whole_string.toml", round(most + 0.0005, 4))
    assert past.startswith("R_C's ") and past.endswith(f"to at most {most:g} or lower strings.high_ratio = 3")


def test_rp_segments_past_the_high_share_are_refused():
    message = refused_strings("rp_high_share.toml")
    assert message.startswith("R_P's trim segments take ")
    assert "more than its res_high_po share of 8333 ohm" in message
    assert "lower trim.units entry 1 of 7 (0.027) to at most " in message
    assert message.endswith(" or raise strings.high_ratio = 0.2")
    most = bound_in(message, "at most")
    assert refusal_at("rp_high_share.toml", most) == ""
    past = refusal_at("rp_high_share.toml", round(most + 0.0005, 4))
    assert past.startswith("R_P's ") and past.endswith(f"to at most {most:g} or raise strings.high_ratio = 0.2")


def test_split_pieces_under_the_minimum_ask_for_longer_pieces():
    message = refused_strings("longest_piece.toml")
    assert "under the 0.505 um minimum" in message
    assert message.endswith("raise strings.longest_piece_um = 0.6 to at least 1.01 um, so that the equal parts of "
                            "a split piece stay above the minimum")


def test_short_rp_xhigh_part_asks_for_a_lower_ratio_or_current():
    spec = {"devices": {"xhigh": XHIGH, "high": HIGH}, "strings": {"high_ratio": 20.0, "longest_piece_um": 20.0},
            "trim": {"units": [0.028]}}
    solved = {**SOLVED, "r_c": 6e6}
    with pytest.raises(SizingError) as error:
        build_strings(fake_corner(), design(), spec, solved, 0.028, 9.0)
    message = str(error.value)
    assert message.startswith("R_P's untrimmed res_xhigh_po part: a sky130_fd_pr__res_xhigh_po_0p35 piece of 2381 ohm")
    assert message.endswith("; lower strings.high_ratio = 20 or lower core.current_ua, which lengthens R_P")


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


LIMITS = {"bracket_pct": 3.0, "step_pct": 6.0, "units": [0.029, 0.027, 0.028], "centres": [9.0, 8.5, 9.5]}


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
    with pytest.raises(SizingError, match=r"largest step 6.01 %") as error:
        check_trim({"ff": trim_figures(currents(values), 5e-6)}, LIMITS)
    assert str(error.value).endswith("; add trim.units entries below 0.027, which make the steps smaller")


@pytest.mark.parametrize(("low", "high", "fix"), [
    (4.86, 5.5, "add trim.units entries above 0.029 or trim.centres entries above 9.5, which take code 0 "
                "further below the target"),
    (4.5, 5.14, "add trim.units entries above 0.029 or trim.centres entries below 8.5, which take code 15 "
                "further above the target"),
    (4.86, 5.14, "add trim.units entries above 0.029, which widen the range"),
])
def test_a_bracket_miss_names_the_direction_of_each_list(low, high, fix):
    values = [low + (high - low) * code / 15 for code in range(16)]
    with pytest.raises(SizingError) as error:
        check_trim({"tt": trim_figures(currents(values), 5e-6)}, LIMITS)
    assert str(error.value).endswith(f"; {fix}")


@pytest.mark.parametrize("order", [1, -1])
def test_a_bracket_and_a_step_miss_name_the_spread(order):
    narrow = trim_figures(currents([4.86 + 0.02 * code for code in range(16)]), 5e-6)
    steep = [4.5 + 0.05 * code for code in range(16)]
    steep[15] = steep[14] + 0.31
    figures = dict(list({"ss_rlow": narrow, "ff_rhigh": trim_figures(currents(steep), 5e-6)}.items())[::order])
    with pytest.raises(SizingError) as error:
        check_trim(figures, LIMITS)
    assert str(error.value).endswith("so no unit meets both: the code-0 current's spread over the corners "
                                     "(printed by size) is wider than 15 equal steps can span")


# MATCHING REFUSALS

# diode units, M1 units, IREF sigma % and output ratio sigma % of each count that drew the centred share, as
# printed by size ref tests/cases/refusals/ratio_sigma.toml --tables build/tables on 7f02381 with these refusals
MEASURED = [
    (2, 2, 1.06, 0.295), (2, 3, 0.92, 0.295), (2, 4, 0.84, 0.295), (4, 1, 1.37, 0.303), (4, 2, 1.05, 0.303),
    (6, 2, 1.05, 0.303), (6, 3, 0.90, 0.303), (8, 1, 1.32, 0.298), (8, 3, 0.93, 0.298), (8, 4, 0.86, 0.298),
    (10, 1, 1.33, 0.292), (10, 2, 1.05, 0.293), (10, 3, 0.92, 0.292), (10, 4, 0.85, 0.292),
    (12, 1, 1.32, 0.287), (12, 2, 1.05, 0.286), (12, 3, 0.91, 0.287), (12, 4, 0.84, 0.287),
]


@pytest.mark.parametrize("order", [1, -1])
def test_ratio_sigma_out_of_reach_names_its_least_and_the_unit_area(order):
    message = matching_refusal(MEASURED[::order], load_spec(REFUSALS / "ratio_sigma.toml")["matching"])
    assert message.startswith("no unit count meets matching: the least output ratio sigma over 2 to 12 diode "
                              "units and M1 of 1 to 4 units is 0.286 % (12 diode units, M1 2), over "
                              "matching.ratio_sigma_pct = 0.25 %.")
    assert "between 0.286 % and 0.303 % whatever the count" in message
    assert "set by the pfet unit's area" in message
    assert message.endswith("ask for matching.ratio_sigma_pct of at least 0.286 % or a larger pfet_unit (w_um "
                            "times l_um, whose length stops at 20.2 um)")
    assert "iref_sigma_pct" not in message


@pytest.mark.parametrize("order", [1, -1])
def test_iref_sigma_out_of_reach_names_its_least(order):
    message = matching_refusal(MEASURED[::order], load_spec(REFUSALS / "iref_sigma.toml")["matching"])
    assert message == ("no unit count meets matching: the least IREF sigma over 2 to 12 diode units and M1 of 1 to "
                       "4 units is 0.84 % (2 diode units, M1 4), over matching.iref_sigma_pct = 0.5 %, so ask for "
                       "matching.iref_sigma_pct of at least 0.84 % or a larger nfet_unit or pfet_unit")


def test_both_sigmas_out_of_reach_are_both_named():
    message = matching_refusal(MEASURED, {"iref_sigma_pct": 0.5, "ratio_sigma_pct": 0.25})
    assert "matching.ratio_sigma_pct of at least 0.286 %" in message
    assert ". Also, the least IREF sigma" in message


@pytest.mark.parametrize(("limits", "start"), [
    ({"iref_sigma_pct": 0.84, "ratio_sigma_pct": 0.286}, "no unit count meets matching.iref_sigma_pct = 0.84 % and "
                                                         "matching.ratio_sigma_pct = 0.286 % at once"),
    ({"iref_sigma_pct": 0.8399, "ratio_sigma_pct": 0.5}, "no unit count meets matching: the least IREF sigma"),
    ({"iref_sigma_pct": 2.0, "ratio_sigma_pct": 0.2859}, "no unit count meets matching: the least output ratio"),
])
def test_a_least_figure_just_past_its_limit_is_named(limits, start):
    assert matching_refusal(MEASURED, limits).startswith(start)


def test_limits_met_by_different_counts_name_the_nearest():
    entries = [(2, 1, 0.5, 0.40), (4, 1, 1.5, 0.20), (6, 1, 0.9, 0.26)]
    for order in (1, -1):
        message = matching_refusal(entries[::order], {"iref_sigma_pct": 1.0, "ratio_sigma_pct": 0.25})
        assert message.startswith("no unit count meets matching.iref_sigma_pct = 1 % and matching.ratio_sigma_pct "
                                  "= 0.25 % at once, though each is met by some count; the nearest is 6 diode "
                                  "units, M1 1 (IREF 0.9 %, ratio 0.26 %)")


def test_no_count_near_the_share_asks_for_other_loop_currents():
    message = matching_refusal([], {"iref_sigma_pct": 2.0, "ratio_sigma_pct": 0.5})
    assert "draws the centred PTAT share within 0.01" in message
    assert message.endswith("move core.current_ua or ctat.current_ua, which sets how many units each output needs")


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


def test_pnp_emitter_noise_by_hand():
    # Vt / I_E from E to ground with shot noise 2 q I_E
    name, node, ground, ohm, white = pnp_entry(27, 1.2e-6)
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    assert (name, node, ground) == ("Q1", "E", "0")
    assert ohm == pytest.approx(thermal / 1.2e-6, rel=1e-9)
    assert white == pytest.approx(2 * 1.602176634e-19 * 1.2e-6, rel=1e-9)


# PNP READINGS

class FixedPnp:
    def __init__(self, combined, device):
        self.values = {"combined": combined, "device": device}

    def vbe(self, temp, emitter_current, reading="combined"):
        return self.values[reading]


def readings_of(monkeypatch, ctat_parts, pnps):
    from simbiasarray.sizing import production, trim

    monkeypatch.setattr(trim, "string_ohm", lambda *args, **kwargs: 1.0)
    shares = {name: {"p": lambda ohm: 2e-6, "c": (lambda part: lambda ohm: part)(part)}
              for name, part in ctat_parts.items()}
    solved = {"current_p": 1.2e-6, "current_c": 1.2e-6}
    strings = {"rp": None, "rc": None}
    return production.pnp_readings({name: None for name in ctat_parts}, None, strings, solved, shares, pnps)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_pnp_readings_take_the_spread_and_the_ratio_in_both_orders(monkeypatch, order):
    parts = {"low": 2e-6, "high": 4e-6}
    pnps = {"low": FixedPnp(0.680, 0.690), "high": FixedPnp(0.686, 0.682)}
    table = readings_of(monkeypatch, {name: parts[name] for name in order}, {name: pnps[name] for name in order})
    assert table["combined"]["spread_mv"] == pytest.approx(6.0)
    assert table["device"]["spread_mv"] == pytest.approx(8.0)
    assert table["combined"]["code_0_highest"] == "high" and table["combined"]["code_0_lowest"] == "low"
    assert table["combined"]["code_0_ratio"] == pytest.approx(6 / 4, abs=1e-4)
    # the device reading scales each corner's CTAT part by its Vbe ratio
    expected = (2 + 4 * 0.682 / 0.686) / (2 + 2 * 0.690 / 0.680)
    assert table["device"]["code_0_ratio"] == pytest.approx(expected, abs=1e-4)


def test_pnp_readings_report_corners_without_a_sized_trim(monkeypatch):
    pnps = {"tt": FixedPnp(0.686, 0.686), "sf_rhigh": FixedPnp(0.684, 0.684)}
    table = readings_of(monkeypatch, {"tt": 3e-6}, pnps)
    assert set(table["combined"]["vbe_mv"]) == {"tt", "sf_rhigh"}
    assert table["combined"]["code_0_ratio"] == 1.0


def test_pnp_readings_fail_on_a_corner_without_a_table(monkeypatch):
    with pytest.raises(KeyError):
        readings_of(monkeypatch, {"tt": 3e-6, "ss": 3e-6}, {"tt": FixedPnp(0.686, 0.686)})
