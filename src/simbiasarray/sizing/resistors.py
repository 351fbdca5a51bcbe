import math
from dataclasses import dataclass

from simbiasarray.corners import card_factor
from simbiasarray.sizing.devices import Corner, Design, Fet, SizingError

GRID_UM = 0.005  # manufacturing grid
PIECE_MIN_UM = 0.505  # shortest piece clean in Magic DRC (0.5 um fails poly.1a)
BITS = 4
READINGS = ("simulator", "combined", "device")
SWITCH_VDS = 0.05  # on-resistance probe, in the tables' lowest VDS


# RESISTOR READINGS
def card_ratio(card: tuple, temp) -> float:
    return card_factor(card, temp) / card_factor(card, 27)


def piece_ohm(corner: Corner, model: str, length: float, temp, reading: str) -> float:
    if reading == "simulator" or "xhigh" not in model:
        return corner.resistors.ohm(model, length, temp)
    return corner.resistors.ohm(model, length, 27) * card_ratio(corner.cards[reading], temp)


# STRINGS
@dataclass
class String:
    name: str
    fixed: list  # (model, length)
    bits: list  # bits[b] is a list of (model, length)
    switch_w: float  # bit 0
    top: str
    bottom: str = "VSS"

    def pieces(self) -> list:
        every = [(model, length, "fixed") for model, length in self.fixed]
        for bit in reversed(range(BITS)):
            every += [(model, length, f"bit{bit}") for model, length in self.bits[bit]]
        return every


class ShortPiece(SizingError):
    def __init__(self, message: str, count: int, minimum_ohm: float):
        super().__init__(message)
        self.count, self.minimum_ohm = count, minimum_ohm


def minimum_ohm(corner: Corner, model: str) -> float:
    intercept, slope = corner.resistors.fit(model, 27)
    return intercept + slope * PIECE_MIN_UM


def pieces_for(corner: Corner, model: str, ohm: float, longest: float) -> list:
    if ohm == 0:  # a kind with no share in the string
        return []
    intercept, slope = corner.resistors.fit(model, 27)
    count = 1
    while (ohm / count - intercept) / slope > longest:
        count += 1
    length = round(round((ohm / count - intercept) / slope / GRID_UM) * GRID_UM, 3)
    if length < PIECE_MIN_UM:
        message = (f"a {model} piece of {ohm / count:.0f} ohm needs l = {length:g} um, under the "
                   f"{PIECE_MIN_UM} um minimum that passes DRC")
        if count > 1:
            message += (f"; raise strings.longest_piece_um = {longest:g} to at least {2 * PIECE_MIN_UM:g} um, so "
                        "that the equal parts of a split piece stay above the minimum")
        raise ShortPiece(message, count, minimum_ohm(corner, model))
    return [(model, length)] * count


def switch_ron(corner: Corner, design: Design, width: float, temp, v_node, vdd=None) -> float:
    vdd = design.vdd if vdd is None else vdd
    fet = Fet(corner.nfet, corner.table_w["nfet"], width, design.switch["l_um"])
    return SWITCH_VDS / fet.id(temp, vdd - v_node, SWITCH_VDS, v_node)


def string_ohm(corner: Corner, design: Design, string: String, code: int, temp, reading="simulator",
               current=None, vdd=None) -> float:
    """Series string from its top to VSS; a set bit shorts its segment through its switch."""
    fixed = sum(piece_ohm(corner, model, length, temp, reading) for model, length in string.fixed)
    segments = [sum(piece_ohm(corner, model, length, temp, reading) for model, length in string.bits[bit])
                for bit in range(BITS)]
    total = fixed
    below = 0.0
    for bit in range(BITS):
        if code >> bit & 1:
            v_node = (current or 0.0) * below
            ohm = switch_ron(corner, design, string.switch_w / 2**bit, temp, v_node, vdd)
        else:
            ohm = segments[bit]
        total += ohm
        below += ohm
    return total


# DRAWN STRINGS
def units_entry(units: list, unit: float) -> str:
    return f"trim.units entry {units.index(unit) + 1} of {len(units)} ({unit:g})"


def unit_fix(ohm_at, minimum_ohm: float, entry: str) -> str | None:
    """How far the trim unit must move for a piece whose resistance is linear in it to reach the minimum."""
    low, slope = ohm_at(0.0), ohm_at(1.0) - ohm_at(0.0)
    if slope == 0:
        return None
    bound = (minimum_ohm - low) / slope
    if slope > 0:
        return f"raise {entry} to at least {math.ceil(bound * 1e4) / 1e4:g}"
    if bound <= 0:
        return None
    return f"lower {entry} to at most {math.floor(bound * 1e4) / 1e4:g}"


def build_strings(tt: Corner, design: Design, spec: dict, solved: dict, unit, centre) -> dict:
    r_p, r_c, alpha_p, alpha_c = solved["r_p"], solved["r_c"], solved["alpha_p"], solved["alpha_c"]
    devices, strings = spec["devices"], spec["strings"]
    ratio, longest = strings["high_ratio"], strings["longest_piece_um"]
    xhigh, high = devices["xhigh"], devices["high"]
    rc_switch, rp_switch = design.switch["rc_w_um"], design.switch["rp_w_um"]
    entry = units_entry(spec["trim"]["units"], unit)
    ron_c = switch_ron(tt, design, rc_switch, 27, 0.0)
    ron_p = switch_ron(tt, design, rp_switch, 27, 0.0)

    # each part of a string as a function of the trim unit, so that a refusal can say how far to move it
    def piece_c(u):
        return u * r_c + ron_c

    def fixed_c(u):
        return r_c - 15 * piece_c(u) + centre * (u * r_c)

    def unit_p(u):  # equal relative current steps in both loops
        return u * r_p * alpha_c / alpha_p

    def piece_p(u):
        return unit_p(u) + ron_p

    def fixed_high(u):
        return r_p * ratio / (1 + ratio) - (15 * piece_p(u) - centre * unit_p(u))

    def fixed_xhigh(u):
        # with no res_high_po share, R_P's trim segments stay res_high_po and its res_xhigh_po part makes room
        return r_p + fixed_high(u) if ratio == 0 else r_p / (1 + ratio)

    lower_ratio = f"lower strings.high_ratio = {ratio:g}" if ratio > 0 else None
    raise_ratio = f"raise strings.high_ratio = {ratio:g}"

    def draw(model, ohm_at, part, ratio_fix, other_fix=None):
        try:
            return pieces_for(tt, model, ohm_at(unit), longest)
        except ShortPiece as short:
            if short.count > 1:
                raise SizingError(f"{part}: {short}") from None
            fixes = [fix for fix in (unit_fix(ohm_at, short.minimum_ohm, entry), ratio_fix, other_fix) if fix]
            raise SizingError(f"{part}: {short}; {' or '.join(fixes)}") from None

    def check_room(string, room_at, share, what, needed, ratio_fix):
        if room_at(unit) > 0:
            return
        fixes = [fix for fix in (unit_fix(room_at, needed, entry), ratio_fix) if fix]
        raise SizingError(f"{string}'s trim segments take {share - room_at(unit):.0f} ohm, more than {what} of "
                          f"{share:.0f} ohm; {' or '.join(fixes)}")

    pair = (draw(xhigh, lambda u: piece_c(u) / (1 + ratio), "R_C's trim unit", lower_ratio)
            + draw(high, lambda u: piece_c(u) * ratio / (1 + ratio), "R_C's trim unit", raise_ratio))
    rc_needed = minimum_ohm(tt, xhigh) * (1 + ratio)
    if ratio > 0:
        rc_needed = max(rc_needed, minimum_ohm(tt, high) * (1 + ratio) / ratio)
    check_room("R_C", fixed_c, r_c, "the whole string", rc_needed, None)
    rc = String("rc", draw(xhigh, lambda u: fixed_c(u) / (1 + ratio), "R_C's untrimmed res_xhigh_po part", lower_ratio)
                + draw(high, lambda u: fixed_c(u) * ratio / (1 + ratio), "R_C's untrimmed res_high_po part",
                       raise_ratio),
                [pair * 2**bit for bit in range(BITS)], rc_switch, top="X")

    segment_p = draw(high, piece_p, "R_P's trim unit, res_high_po alone", None)
    if ratio > 0:
        check_room("R_P", fixed_high, r_p * ratio / (1 + ratio), "its res_high_po share", minimum_ohm(tt, high),
                   raise_ratio)
    else:
        check_room("R_P", fixed_xhigh, r_p, "the whole string", minimum_ohm(tt, xhigh), None)
    rp = String("rp", draw(xhigh, fixed_xhigh, "R_P's untrimmed res_xhigh_po part", lower_ratio,
                           "lower core.current_ua, which lengthens R_P")
                + draw(high, lambda u: fixed_high(u) if ratio > 0 else 0.0, "R_P's untrimmed res_high_po part",
                       raise_ratio),
                [segment_p * 2**bit for bit in range(BITS)], rp_switch, top="S2")
    return {"rp": rp, "rc": rc, "unit": unit, "centre": centre, "unit_c_ohm": unit * r_c, "unit_p_ohm": unit_p(unit)}
