import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from simbiasarray.corners import CORNERS, TEMPS, card_factor
from simbiasarray.spec import LENGTH_MAX_UM, SpecError

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
GRID_UM = 0.005  # manufacturing grid
PIECE_MIN_UM = 0.505  # shortest piece clean in Magic DRC (0.5 um fails poly.1a)
BITS = 4
CODES = tuple(range(2**BITS))
READINGS = ("simulator", "combined", "device")
CORNER_NAMES = tuple(CORNERS)
LEG_CORNERS = ("tt", "ff_rhigh", "ss_rlow")
SWITCH_VDS = 0.05  # on-resistance probe, in the tables' lowest VDS
NOISE_BAND = (10.0, 1.0e6)
OUT_VOLTS = 1.0  # every output held by the benches
VSB_MAX = 1.45  # under the tables' highest source-body voltage, 1.5 V
SQUARE_CHOICES = (1, 2, 3, 4)  # M1 units tried
MIRROR_CHOICES = (2, 4, 6, 8, 10, 12)  # diode units tried, even for the common-centroid rows
SHARE_TOLERANCE = 0.01  # drawn PTAT share against the centred one


class SizingError(SpecError):
    pass


# DEVICES
@dataclass(frozen=True)
class Fet:
    table: object
    table_w: float
    w: float
    l: float

    def scale(self) -> float:
        return self.w / self.table_w

    def id(self, temp, vgs, vds, vsb):
        return self.table.id(self.l, temp, vgs, vds, vsb) * self.scale()

    def vgs(self, temp, current, vds, vsb):
        return self.table.vgs_for_id(self.l, temp, current / self.scale(), vds, vsb)

    def small_signal(self, temp, vgs, vds, vsb) -> dict:
        scale = self.scale()
        return {
            "id": self.table.id(self.l, temp, vgs, vds, vsb) * scale,
            "gm": self.table.gm(self.l, temp, vgs, vds, vsb) * scale,
            "gds": self.table.gds(self.l, temp, vgs, vds, vsb) * scale,
            "gmbs": self.table.gmbs(self.l, temp, vgs, vds, vsb) * scale,
            "cgg": self.table.cgg(self.l, temp, vgs, vds, vsb) * scale,
        }

    def noise(self, temp, current) -> tuple[float, float]:
        white, flicker = self.table.noise(self.l, temp, current / self.scale())
        return white * self.scale(), flicker * self.scale()


def diode_vgs(fet: Fet, temp, current, offset=0.0) -> float:
    vgs = 1.0
    for _ in range(3):
        vgs = fet.vgs(temp, current, vgs, 0.0) + offset
    return vgs


@dataclass
class Corner:
    name: str
    nfet: object
    pfet: object
    resistors: object
    table_w: dict
    cards: dict  # reading -> (tc1, tc2, tnom), simulator absent


# DESIGN
@dataclass
class Design:
    vdd: float
    vdd_min: float
    k: int
    nfet: dict
    pfet: dict
    bias: dict
    switch: dict
    m1: int = 2
    m5: int = 1
    m6: int = 2
    diode_units: int = 4  # PTAT diode MP2, CTAT diode MP4 and their mirrors
    out_ptat: int = 4
    out_ctat: int = 8

    def fet(self, corner: Corner, kind: str, units: float) -> Fet:
        unit = self.nfet if kind == "nfet" else self.pfet
        table = corner.nfet if kind == "nfet" else corner.pfet
        return Fet(table, corner.table_w[kind], units * unit["w"], unit["l"])


# PTAT CORE
def solve_ptat(corner: Corner, design: Design, temp, r_ohm, vdd=None, offsets=None) -> dict:
    """Beta-multiplier at one resistance: M1 diode, K-times M2 over R_P, 1:1 pfet mirror."""
    vdd = design.vdd if vdd is None else vdd
    offsets = offsets or {}
    m1 = design.fet(corner, "nfet", design.m1)
    m2 = design.fet(corner, "nfet", design.m1 * design.k)
    mirror = design.fet(corner, "pfet", design.diode_units)

    def state(i2):
        vsg = diode_vgs(mirror, temp, i2, offset=offsets.get("mp2", 0.0))
        vgs1 = 1.0
        for _ in range(3):
            i1 = mirror.id(temp, vsg - offsets.get("mp1", 0.0), vdd - vgs1, 0.0)
            vgs1 = m1.vgs(temp, i1, vgs1, 0.0) + offsets.get("m1", 0.0)
        vs = i2 * r_ohm
        vds2 = vdd - vsg - vs
        id2 = m2.id(temp, vgs1 - vs - offsets.get("m2", 0.0), vds2, vs)
        return id2 - i2, {"i1": i1, "i2": i2, "vgs1": vgs1, "vsg": vsg, "vs": vs, "vds2": vds2}

    high = min(50e-6, VSB_MAX / r_ohm)
    return root(state, 1e-9, high, f"PTAT core at {corner.name}, {temp} C, R_P {r_ohm:.0f} ohm")


# CTAT LOOP
def solve_ctat(corner: Corner, design: Design, temp, r_ohm, vdd=None, offsets=None) -> dict:
    """Threshold-referenced loop: M5's Vgs across R_C through follower M6, over a 1:1 pfet mirror."""
    vdd = design.vdd if vdd is None else vdd
    offsets = offsets or {}
    m5 = design.fet(corner, "nfet", design.m5)
    m6 = design.fet(corner, "nfet", design.m6)
    mirror = design.fet(corner, "pfet", design.diode_units)

    def state(ic):
        vx = ic * r_ohm
        vsg = diode_vgs(mirror, temp, ic, offset=offsets.get("mp4", 0.0))
        vgs6 = 1.0
        for _ in range(3):
            vgs6 = m6.vgs(temp, ic, max(vdd - vsg - vx, 0.05), vx) + offsets.get("m6", 0.0)
        vy = vx + vgs6
        i5 = mirror.id(temp, vsg - offsets.get("mp3", 0.0), vdd - vy, 0.0)
        drawn = m5.id(temp, vx - offsets.get("m5", 0.0), vy, 0.0)
        return drawn - i5, {"ic": ic, "i5": i5, "vx": vx, "vy": vy, "vsg": vsg}

    high = min(50e-6, VSB_MAX / r_ohm)
    return root(state, 1e-9, high, f"CTAT loop at {corner.name}, {temp} C, R_C {r_ohm:.0f} ohm")


def root(state, low, high, what) -> dict:
    """The loop's operating point: the highest current at which the residual changes sign."""
    def residual(log_current):
        return state(math.exp(log_current))[0] / math.exp(log_current)

    previous = None
    problems = []
    for log_current in np.linspace(math.log(high), math.log(low), 37):
        try:
            value = residual(log_current)
        except (ValueError, RuntimeError) as error:
            problems.append(str(error))
            previous = None
            continue
        if previous is not None and previous[1] * value <= 0:
            solution = brentq(residual, log_current, previous[0], xtol=1e-10)
            return state(math.exp(solution))[1]
        previous = (log_current, value)
    detail = f" ({problems[-1]})" if problems else ""
    raise SizingError(f"{what}: no operating point between {low:.3g} A and {high:.3g} A{detail}")


def sensitivity(solve, corner, design, temp, r_ohm, key) -> float:
    """d ln I / d ln R of a loop at one point."""
    up = solve(corner, design, temp, r_ohm * 1.01)[key]
    down = solve(corner, design, temp, r_ohm / 1.01)[key]
    return -math.log(up / down) / math.log(1.01**2)


def resistance_for(solve, corner, design, temp, current, key, low, high, what) -> float:
    def error(log_ohm):
        return math.log(solve(corner, design, temp, math.exp(log_ohm))[key] / current)

    # a loop has no point in the search window at the extremes, so we step along and skip those
    grid = np.linspace(math.log(high), math.log(low), 41)
    previous = None
    for log_ohm in grid:
        try:
            value = error(log_ohm)
        except SizingError:
            previous = None
            continue
        if previous is not None and previous[1] * value <= 0:
            return math.exp(brentq(error, log_ohm, previous[0], xtol=1e-9))
        previous = (log_ohm, value)
    raise SizingError(f"{what}: {current * 1e6:.3g} uA is not reached between {low:.0f} and {high:.0f} ohm")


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


# OUTPUTS
def leg_current(design: Design, i2: float, ic: float) -> float:
    # The cascode bias holds each output mirror at its diode's Vsd, so the copy follows the unit ratio.
    return (design.out_ptat * i2 + design.out_ctat * ic) / design.diode_units


def bias_current(corner: Corner, design: Design, temp, ctat: dict) -> float:
    fet = Fet(corner.nfet, corner.table_w["nfet"], design.bias["w_um"], design.bias["l_um"])
    return fet.id(temp, ctat["vx"], 1.0, 0.0)


# WEIGHTS
def span(series: dict) -> float:
    values = list(series.values())
    return (max(values) - min(values)) / series[27] * 100


def centred_share(ptat: dict, ctat: dict) -> tuple[float, dict]:
    """PTAT share of the output at 27 C that makes the worst span over the readings least."""
    best = None
    for share in np.linspace(0.0, 1.0, 1001):
        spans = {}
        for reading in READINGS:
            series = {t: share * ptat[reading][t] / ptat[reading][27] + (1 - share) * ctat[reading][t] / ctat[reading][27]
                      for t in TEMPS}
            spans[reading] = span(series)
        worst = max(spans.values())
        if best is None or worst < best[0] - 1e-12:
            best = (worst, float(share), spans)
    return best[1], best[2]


# TRIM
def trim_figures(currents: list, target: float) -> dict:
    steps = [abs(b - a) for a, b in zip(currents, currents[1:])]
    below = (target - currents[0]) / target * 100
    above = (currents[-1] - target) / target * 100
    best = min(range(len(currents)), key=lambda code: abs(currents[code] - target))
    return {
        "iref_ua": [round(value * 1e6, 4) for value in currents],
        "below_pct": round(below, 3),
        "above_pct": round(above, 3),
        "bracket_pct": round(min(below, above), 3),
        "max_step_pct": round(max(steps) / target * 100, 3),
        "step_pair": int(np.argmax(steps)),
        "code": best,
        "error_pct": round(abs(currents[best] - target) / target * 100, 3),
    }


def trim_margin(figures: dict, bracket_pct: float, step_pct: float) -> float:
    return min(figures["bracket_pct"] - bracket_pct, step_pct - figures["max_step_pct"])


def check_trim(figures: dict, trim: dict) -> None:
    """Refuse a design whose predicted codes miss trim_range or trim_step at any corner."""
    misses = [f"{name}: bracket {f['bracket_pct']} %, largest step {f['max_step_pct']} %"
              for name, f in figures.items() if trim_margin(f, trim["bracket_pct"], trim["step_pct"]) < 0]
    if misses:
        raise SizingError(
            f"the predicted trim misses trim.bracket_pct = {trim['bracket_pct']} % or trim.step_pct = "
            f"{trim['step_pct']} % at its best unit and centre ({'; '.join(misses)}); {trim_fix(figures, trim)}"
        )


def trim_fix(figures: dict, trim: dict) -> str:
    """The direction of the scan's lists that the misses ask for: a larger unit widens the range and the steps,
    and a higher centre moves both ends of the codes down."""
    low = any(f["below_pct"] < trim["bracket_pct"] for f in figures.values())
    high = any(f["above_pct"] < trim["bracket_pct"] for f in figures.values())
    step = any(f["max_step_pct"] > trim["step_pct"] for f in figures.values())
    units, centres = trim["units"], trim["centres"]
    if step and (low or high):
        return ("the range wants larger trim.units entries and the steps smaller ones, so no unit meets both: the "
                "code-0 current's spread over the corners (printed by size) is wider than 15 equal steps can span")
    if step:
        return f"add trim.units entries below {min(units):g}, which make the steps smaller"
    if low and high:
        return f"add trim.units entries above {max(units):g}, which widen the range"
    if low:
        return (f"add trim.units entries above {max(units):g} or trim.centres entries above {max(centres):g}, "
                "which take code 0 further below the target")
    return (f"add trim.units entries above {max(units):g} or trim.centres entries below {min(centres):g}, "
            "which take code 15 further above the target")


# SMALL-SIGNAL NOISE
@dataclass
class Network:
    """Small-signal nodal model; nodes not listed are AC ground (VSS, VDD and held outputs)."""
    nodes: list
    fets: list = field(default_factory=list)  # (name, d, g, s, b, small-signal dict, white, flicker)
    resistors: list = field(default_factory=list)  # (name, a, b, ohm, white current density)
    outputs: list = field(default_factory=list)  # names of fets whose drain current is the output

    def matrix(self, omega: float) -> np.ndarray:
        index = {node: k for k, node in enumerate(self.nodes)}
        y = np.zeros((len(self.nodes), len(self.nodes)), dtype=complex)

        def add(row, column, value):
            if row in index and column in index:
                y[index[row], index[column]] += value

        for _, d, g, s, b, ss, _, _ in self.fets:
            for node, sign in ((d, 1), (s, -1)):
                add(node, g, sign * ss["gm"])
                add(node, d, sign * ss["gds"])
                add(node, b, sign * ss["gmbs"])
                add(node, s, -sign * (ss["gm"] + ss["gds"] + ss["gmbs"]))
            admittance = 1j * omega * ss["cgg"]
            add(g, g, admittance)
            add(g, s, -admittance)
            add(s, s, admittance)
            add(s, g, -admittance)
        for _, a, b, ohm, _ in self.resistors:
            conductance = 1 / ohm
            add(a, a, conductance)
            add(b, b, conductance)
            add(a, b, -conductance)
            add(b, a, -conductance)
        return y

    def output_current(self, voltages: dict) -> complex:
        total = 0j
        for name, d, g, s, b, ss, _, _ in self.fets:
            if name in self.outputs:
                def v(node):
                    return voltages.get(node, 0.0)
                total += ss["gm"] * (v(g) - v(s)) + ss["gds"] * (v(d) - v(s)) + ss["gmbs"] * (v(b) - v(s))
        return total

    def integrated(self, temp, band=NOISE_BAND, points=241) -> float:
        """Output current noise in A rms over the band."""
        index = {node: k for k, node in enumerate(self.nodes)}
        frequencies = np.geomspace(band[0], band[1], points)
        sources = [(name, d, s, white, flicker) for name, d, g, s, b, ss, white, flicker in self.fets]
        sources += [(name, a, b, white, 0.0) for name, a, b, ohm, white in self.resistors]
        density = np.zeros(points)
        for k, frequency in enumerate(frequencies):
            y = self.matrix(2 * math.pi * frequency)
            for name, a, b, white, flicker in sources:
                rhs = np.zeros(len(self.nodes), dtype=complex)
                if a in index:
                    rhs[index[a]] -= 1.0
                if b in index:
                    rhs[index[b]] += 1.0
                solved = np.linalg.solve(y, rhs) if len(self.nodes) else rhs
                voltages = {node: solved[index[node]] for node in self.nodes}
                gain = self.output_current(voltages) + (1.0 if name in self.outputs else 0.0)
                density[k] += abs(gain) ** 2 * (white + flicker / frequency)
        return float(math.sqrt(np.trapezoid(density, frequencies)))


def fet_entry(name, fet: Fet, temp, d, g, s, b, vgs, vds, vsb):
    ss = fet.small_signal(temp, vgs, vds, vsb)
    white, flicker = fet.noise(temp, ss["id"])
    return (name, d, g, s, b, ss, white, flicker)


def string_noise(corner: Corner, pieces: list, temp) -> tuple[float, float]:
    """Total ohm and parallel current noise of a string; the simulator gives res_xhigh_po no thermal noise."""
    ohms = [(corner.resistors.ohm(model, length, temp), "xhigh" not in model) for model, length in pieces]
    total = sum(ohm for ohm, _ in ohms)
    noisy = sum(ohm for ohm, has_noise in ohms if has_noise)
    return total, 4 * BOLTZMANN * (temp + KELVIN) * noisy / total**2


def ptat_fets(corner: Corner, design: Design, temp, state: dict, vdd) -> list:
    m1 = design.fet(corner, "nfet", design.m1)
    m2 = design.fet(corner, "nfet", design.m1 * design.k)
    diode = design.fet(corner, "pfet", design.diode_units)
    vs = state["vs"]
    return [
        fet_entry("M1", m1, temp, "GN", "GN", "0", "0", state["vgs1"], state["vgs1"], 0.0),
        fet_entry("M2", m2, temp, "GP", "GN", "S2", "0", state["vgs1"] - vs, state["vds2"], vs),
        fet_entry("MP1", diode, temp, "GN", "GP", "0", "0", state["vsg"], vdd - state["vgs1"], 0.0),
        fet_entry("MP2", diode, temp, "GP", "GP", "0", "0", state["vsg"], state["vsg"], 0.0),
    ]


def core_network(corner: Corner, design: Design, temp, state: dict, pieces: list, vdd,
                 out_units: int, out_vsd: float) -> Network:
    copy = design.fet(corner, "pfet", out_units)
    network = Network(nodes=["GN", "GP", "S2"], outputs=["MP3"])
    network.fets = [
        *ptat_fets(corner, design, temp, state, vdd),
        fet_entry("MP3", copy, temp, "OUT", "GP", "0", "0", state["vsg"], out_vsd, 0.0),
    ]
    ohm, white = string_noise(corner, pieces, temp)
    network.resistors = [("RP", "S2", "0", ohm, white)]
    return network


def block_network(corner: Corner, design: Design, temp, ptat: dict, ctat: dict, rp_pieces: list,
                  rc_pieces: list) -> Network:
    """IREF leg of the block: both loops and the leg's PTAT and CTAT mirror devices."""
    vdd = design.vdd
    m5 = design.fet(corner, "nfet", design.m5)
    m6 = design.fet(corner, "nfet", design.m6)
    diode = design.fet(corner, "pfet", design.diode_units)
    out_ptat = design.fet(corner, "pfet", design.out_ptat)
    out_ctat = design.fet(corner, "pfet", design.out_ctat)
    vx, vy = ctat["vx"], ctat["vy"]
    network = Network(nodes=["GN", "GP", "S2", "X", "Y", "G3"], outputs=["OUTP", "OUTC"])
    network.fets = [
        *ptat_fets(corner, design, temp, ptat, vdd),
        fet_entry("M5", m5, temp, "Y", "X", "0", "0", vx, vy, 0.0),
        fet_entry("M6", m6, temp, "G3", "Y", "X", "0", vy - vx, max(vdd - ctat["vsg"] - vx, 0.05), vx),
        fet_entry("MP3", diode, temp, "Y", "G3", "0", "0", ctat["vsg"], vdd - vy, 0.0),
        fet_entry("MP4", diode, temp, "G3", "G3", "0", "0", ctat["vsg"], ctat["vsg"], 0.0),
        fet_entry("OUTP", out_ptat, temp, "OUT", "GP", "0", "0", ptat["vsg"], ptat["vsg"], 0.0),
        fet_entry("OUTC", out_ctat, temp, "OUT", "G3", "0", "0", ctat["vsg"], ctat["vsg"], 0.0),
    ]
    rp_ohm, rp_white = string_noise(corner, rp_pieces, temp)
    rc_ohm, rc_white = string_noise(corner, rc_pieces, temp)
    network.resistors = [("RP", "S2", "0", rp_ohm, rp_white), ("RC", "X", "0", rc_ohm, rc_white)]
    return network


def vstar(fet: Fet, temp, vgs, vds, vsb) -> float:
    ss = fet.small_signal(temp, vgs, vds, vsb)
    return 2 * ss["id"] / ss["gm"]


def core_vstars(corner: Corner, design: Design, temp, state: dict) -> dict:
    m1 = design.fet(corner, "nfet", design.m1)
    m2 = design.fet(corner, "nfet", design.m1 * design.k)
    diode = design.fet(corner, "pfet", design.diode_units)
    return {
        "vstar_m1_v": round(vstar(m1, temp, state["vgs1"], state["vgs1"], 0.0), 4),
        "vstar_m2_v": round(vstar(m2, temp, state["vgs1"] - state["vs"], state["vds2"], state["vs"]), 4),
        "vstar_mp_v": round(vstar(diode, temp, state["vsg"], state["vsg"], 0.0), 4),
    }


# MATCHING
def vth_sigma(mismatch: dict, kind: str, units: float, unit: dict) -> float:
    return mismatch[f"vth_{kind}_v_um"] / math.sqrt(units * unit["w"] * unit["l"])


def string_sigma(corner: Corner, mismatch: dict, pieces: list) -> float:
    """Relative sigma of a string's resistance from body and head mismatch of every piece."""
    variance, total = 0.0, 0.0
    for model, length in pieces:
        width = piece_width(model)
        ohm = corner.resistors.ohm(model, length, 27)
        head = max(corner.resistors.fit(model, 27)[0], 0.0)
        body_constant = mismatch["body_xhigh_um"] if "xhigh" in model else mismatch["body_high_um"]
        variance += ((ohm - head) * body_constant / math.sqrt(width * length)) ** 2
        variance += (head * mismatch["head_um"] / math.sqrt(width)) ** 2
        total += ohm
    return math.sqrt(variance) / total


def piece_width(model: str) -> float:
    return float(model.rsplit("_", 1)[1].replace("p", "."))


def offset_gain(function, key, step=1e-3) -> float:
    return (function({key: step}) - function({})) / step


# MAIN SIZING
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


def trim_currents(corner, design, strings, curves, currents_nominal) -> list:
    currents = []
    for code in CODES:
        r_p = string_ohm(corner, design, strings["rp"], code, 27, current=currents_nominal["p"])
        r_c = string_ohm(corner, design, strings["rc"], code, 27, current=currents_nominal["c"])
        currents.append(curves["p"](r_p) + curves["c"](r_c))
    return currents


def reading_series(corners, design, strings, code, readings=READINGS, corner_name="tt") -> dict:
    corner = corners[corner_name]
    ptat, ctat = {}, {}
    for reading in readings:
        ptat[reading], ctat[reading] = {}, {}
        for temp in TEMPS:
            r_p = string_ohm(corner, design, strings["rp"], code, temp, reading)
            r_c = string_ohm(corner, design, strings["rc"], code, temp, reading)
            ptat[reading][temp] = solve_ptat(corner, design, temp, r_p)["i2"]
            ctat[reading][temp] = solve_ctat(corner, design, temp, r_c)["ic"]
    return {"ptat": ptat, "ctat": ctat}


def reading_outputs(corners, design, strings, code, corner_name="tt") -> dict:
    """IREF against temperature under each reading."""
    series = reading_series(corners, design, strings, code, corner_name=corner_name)
    return {reading: {t: leg_current(design, series["ptat"][reading][t], series["ctat"][reading][t]) for t in TEMPS}
            for reading in READINGS}


def corner_spans(corners, design, strings, corner_name, code) -> dict:
    outputs = reading_outputs(corners, design, strings, code, corner_name)
    return {reading: round(span(values), 3) for reading, values in outputs.items()}


def block_sigmas(corner: Corner, design: Design, mismatch: dict, strings: dict, code: int) -> dict:
    r_p = string_ohm(corner, design, strings["rp"], code, 27)
    r_c = string_ohm(corner, design, strings["rc"], code, 27)
    ptat = solve_ptat(corner, design, 27, r_p)
    ctat = solve_ctat(corner, design, 27, r_c)
    share_p = design.out_ptat / design.diode_units
    share_c = design.out_ctat / design.diode_units
    iref = leg_current(design, ptat["i2"], ctat["ic"])

    terms = {}
    for key, units, kind in (("m1", design.m1, "nfet"), ("m2", design.m1 * design.k, "nfet"),
                             ("mp1", design.diode_units, "pfet"), ("mp2", design.diode_units, "pfet")):
        gain = offset_gain(lambda offsets: solve_ptat(corner, design, 27, r_p, offsets=offsets)["i2"], key)
        terms[key] = share_p * gain * vth_sigma(mismatch, kind, units, design.nfet if kind == "nfet" else design.pfet)
    for key, units, kind in (("m5", design.m5, "nfet"), ("m6", design.m6, "nfet"),
                             ("mp3", design.diode_units, "pfet"), ("mp4", design.diode_units, "pfet")):
        gain = offset_gain(lambda offsets: solve_ctat(corner, design, 27, r_c, offsets=offsets)["ic"], key)
        terms[key] = share_c * gain * vth_sigma(mismatch, kind, units, design.nfet if kind == "nfet" else design.pfet)
    rp_pieces = [(model, length) for model, length, _ in strings["rp"].pieces()]
    rc_pieces = [(model, length) for model, length, _ in strings["rc"].pieces()]
    alpha_p = sensitivity(solve_ptat, corner, design, 27, r_p, "i2")
    alpha_c = sensitivity(solve_ctat, corner, design, 27, r_c, "ic")
    terms["rp"] = share_p * ptat["i2"] * alpha_p * string_sigma(corner, mismatch, rp_pieces)
    terms["rc"] = share_c * ctat["ic"] * alpha_c * string_sigma(corner, mismatch, rc_pieces)

    out_p = design.fet(corner, "pfet", design.out_ptat).small_signal(27, ptat["vsg"], ptat["vsg"], 0.0)
    out_c = design.fet(corner, "pfet", design.out_ctat).small_signal(27, ctat["vsg"], ctat["vsg"], 0.0)
    leg_p = out_p["gm"] * vth_sigma(mismatch, "pfet", design.out_ptat, design.pfet)
    leg_c = out_c["gm"] * vth_sigma(mismatch, "pfet", design.out_ctat, design.pfet)
    terms["out_ptat"], terms["out_ctat"] = leg_p, leg_c
    iref_sigma = math.sqrt(sum(value**2 for value in terms.values())) / iref * 100
    # an output and IREF share the loops, so only the two legs' own devices differ
    ratio_sigma = math.sqrt(2 * (leg_p**2 + leg_c**2)) / iref * 100
    return {
        "iref_sigma_pct": round(iref_sigma, 4),
        "ratio_sigma_pct": round(ratio_sigma, 4),
        "terms_pct": {key: round(abs(value) / iref * 100, 4) for key, value in terms.items()},
    }


def core_prediction(corner: Corner, design: Design, mismatch: dict, strings: dict, temp=27, sigma=False) -> dict:
    """ref_core as drawn: the PTAT core on the whole R_P string (code 0) and its copy MP3 into 1.0 V."""
    vdd = design.vdd
    rp_pieces = [(model, length) for model, length, _ in strings["rp"].pieces()]
    r_p = string_ohm(corner, design, strings["rp"], 0, temp)
    copy = design.fet(corner, "pfet", design.diode_units)

    def iref(offsets):
        state = solve_ptat(corner, design, temp, r_p, offsets=offsets)
        return copy.id(temp, state["vsg"] - offsets.get("mp3", 0.0), vdd - OUT_VOLTS, 0.0)

    state = solve_ptat(corner, design, temp, r_p)
    current = copy.id(temp, state["vsg"], vdd - OUT_VOLTS, 0.0)
    network = core_network(corner, design, temp, state, rp_pieces, vdd, design.diode_units, vdd - OUT_VOLTS)
    noise = network.integrated(temp)
    result = {
        "iref_ua": round(current * 1e6, 4),
        "idd_ua": round((state["i1"] + state["i2"] + current) * 1e6, 4),
        **core_vstars(corner, design, temp, state),
        "noise_pct": round(noise / current * 100, 5),
        "r_p_ohm": round(r_p, 1),
    }
    if sigma:
        terms = {}
        for key, units, kind in (("m1", design.m1, "nfet"), ("m2", design.m1 * design.k, "nfet"),
                                 ("mp1", design.diode_units, "pfet"), ("mp2", design.diode_units, "pfet"),
                                 ("mp3", design.diode_units, "pfet")):
            unit = design.nfet if kind == "nfet" else design.pfet
            terms[key] = offset_gain(iref, key) * vth_sigma(mismatch, kind, units, unit)
        alpha = sensitivity(solve_ptat, corner, design, temp, r_p, "i2")
        terms["rp"] = current * alpha * string_sigma(corner, mismatch, rp_pieces)
        result["sigma_pct"] = round(math.sqrt(sum(value**2 for value in terms.values())) / current * 100, 4)
        result["sigma_terms_pct"] = {key: round(abs(value) / current * 100, 4) for key, value in terms.items()}
    return result


def block_point(corners, design, strings, corner_name, code, temp, reading="simulator", vdd=None) -> dict:
    corner = corners[corner_name]
    vdd = design.vdd if vdd is None else vdd
    r_p = string_ohm(corner, design, strings["rp"], code, temp, reading, vdd=vdd)
    r_c = string_ohm(corner, design, strings["rc"], code, temp, reading, vdd=vdd)
    ptat = solve_ptat(corner, design, temp, r_p, vdd=vdd)
    ctat = solve_ctat(corner, design, temp, r_c, vdd=vdd)
    return {"ptat": ptat, "ctat": ctat, "iref": leg_current(design, ptat["i2"], ctat["ic"]),
            "bias": bias_current(corner, design, temp, ctat), "r_p": r_p, "r_c": r_c}


def legs(point: dict) -> dict:
    ptat, ctat = point["ptat"], point["ctat"]
    table = {
        "ptat_ua": (ptat["i1"] + ptat["i2"]) * 1e6,
        "ctat_ua": (ctat["ic"] + ctat["i5"]) * 1e6,
        "bias_ua": point["bias"] * 1e6,
        "outputs_ua": 3 * point["iref"] * 1e6,
    }
    table["total_ua"] = sum(table.values())
    return {key: round(value, 4) for key, value in table.items()}


def loop_resistors(corners, design, spec, current_p, current_c) -> dict:
    tt = corners["tt"]
    r_p = resistance_for(solve_ptat, tt, design, 27, current_p, "i2", 2e3, 2e6, "R_P")
    r_c = resistance_for(solve_ctat, tt, design, 27, current_c, "ic", 2e4, 2e7, "R_C")
    return {
        "r_p": r_p, "r_c": r_c, "current_p": current_p, "current_c": current_c,
        "alpha_p": sensitivity(solve_ptat, tt, design, 27, r_p, "i2"),
        "alpha_c": sensitivity(solve_ctat, tt, design, 27, r_c, "ic"),
    }


def choose_design(corners, base: Design, spec: dict, mismatch: dict, report: list):
    """Least unit counts whose weights land near the centred share and whose sigmas meet the targets."""
    tt = corners["tt"]
    target = spec["design"]["iref_ua"] * 1e-6
    trim, limits = spec["trim"], spec["matching"]
    tried, met_share = [], []
    for units in MIRROR_CHOICES:
        for m1 in SQUARE_CHOICES:
            design = Design(**{**base.__dict__, "m1": m1, "diode_units": units})
            solved = loop_resistors(corners, design, spec, spec["core"]["current_ua"] * 1e-6, spec["ctat"]["current_ua"] * 1e-6)
            strings = build_strings(tt, design, spec, solved, trim["units"][0], trim["centres"][0])
            series = reading_series(corners, design, strings, round(trim["centres"][0]))
            share, spans = centred_share(series["ptat"], series["ctat"])
            i2, ic = series["ptat"]["simulator"][27], series["ctat"]["simulator"][27]
            design.out_ptat = max(1, round(share * target / i2 * units))
            design.out_ctat = max(1, round((1 - share) * target / ic * units))
            ptat_part, ctat_part = design.out_ptat * i2, design.out_ctat * ic
            drawn_share = ptat_part / (ptat_part + ctat_part)
            if abs(drawn_share - share) > SHARE_TOLERANCE:
                tried.append(f"{units} diode units, M1 {m1}: share {drawn_share:.3f} against {share:.3f}")
                continue
            # both loops scale together, so the drawn weights give the target at the centre code
            scale = target * units / (ptat_part + ctat_part)
            solved = loop_resistors(corners, design, spec, solved["current_p"] * scale, solved["current_c"] * scale)
            strings = build_strings(tt, design, spec, solved, trim["units"][0], trim["centres"][0])
            sigmas = block_sigmas(tt, design, mismatch, strings, round(trim["centres"][0]))
            tried.append(f"{units} diode units, M1 {m1}: IREF {sigmas['iref_sigma_pct']:.2f} %, "
                         f"ratio {sigmas['ratio_sigma_pct']:.3f} %")
            met_share.append((units, m1, sigmas["iref_sigma_pct"], sigmas["ratio_sigma_pct"]))
            if sigmas["iref_sigma_pct"] <= limits["iref_sigma_pct"] and sigmas["ratio_sigma_pct"] <= limits["ratio_sigma_pct"]:
                report.append(f"units: {units} diode units and M1 of {m1} units, PTAT share {drawn_share:.3f} "
                              f"(centred {share:.3f}), loops scaled by {scale:.4f}, sigma of IREF "
                              f"{sigmas['iref_sigma_pct']:.2f} %, of an output ratio {sigmas['ratio_sigma_pct']:.3f} %")
                solved.update({"share": share, "drawn_share": drawn_share, "spans_fit": spans, "scale": scale})
                return design, solved
    raise SizingError(f"{matching_refusal(met_share, limits)} (counts tried: {'; '.join(tried)})")


def matching_refusal(met_share: list, limits: dict) -> str:
    """What holds the unit counts back, from (diode units, M1 units, IREF sigma %, ratio sigma %) of each count
    whose drawn share landed near the centred one."""
    counts = (f"{MIRROR_CHOICES[0]} to {MIRROR_CHOICES[-1]} diode units and M1 of {SQUARE_CHOICES[0]} to "
              f"{SQUARE_CHOICES[-1]} units")
    if not met_share:
        return (f"no unit count from {counts} draws the centred PTAT share within {SHARE_TOLERANCE}, because "
                "whole output units cannot weight the two loops' currents finely enough; move core.current_ua or "
                "ctat.current_ua, which sets how many units each output needs")
    iref_limit, ratio_limit = limits["iref_sigma_pct"], limits["ratio_sigma_pct"]
    least_iref = min(met_share, key=lambda entry: (entry[2], entry[0], entry[1]))
    least_ratio = min(met_share, key=lambda entry: (entry[3], entry[0], entry[1]))
    held = []
    if least_ratio[3] > ratio_limit:
        spread = max(entry[3] for entry in met_share)
        held.append(f"the least output ratio sigma over {counts} is {least_ratio[3]:g} % ({least_ratio[0]} diode "
                    f"units, M1 {least_ratio[1]}), over matching.ratio_sigma_pct = {ratio_limit:g} %. It stays "
                    f"between {least_ratio[3]:g} % and {spread:g} % whatever the count, because the output "
                    "current is fixed and the ratio sigma is then set by the pfet unit's area, so ask for "
                    f"matching.ratio_sigma_pct of at least {least_ratio[3]:g} % or a larger pfet_unit (w_um times "
                    f"l_um, whose length stops at {LENGTH_MAX_UM} um)")
    if least_iref[2] > iref_limit:
        held.append(f"the least IREF sigma over {counts} is {least_iref[2]:g} % ({least_iref[0]} diode units, "
                    f"M1 {least_iref[1]}), over matching.iref_sigma_pct = {iref_limit:g} %, so ask for "
                    f"matching.iref_sigma_pct of at least {least_iref[2]:g} % or a larger nfet_unit or pfet_unit")
    if held:
        return "no unit count meets matching: " + ". Also, ".join(held)
    nearest = min(met_share, key=lambda entry: (max(entry[2] / iref_limit, entry[3] / ratio_limit), entry[0], entry[1]))
    return (f"no unit count meets matching.iref_sigma_pct = {iref_limit:g} % and matching.ratio_sigma_pct = "
            f"{ratio_limit:g} % at once, though each is met by some count; the nearest is {nearest[0]} diode units, "
            f"M1 {nearest[1]} (IREF {nearest[2]:g} %, ratio {nearest[3]:g} %), so loosen either limit to that "
            "count's figure or use a larger nfet_unit or pfet_unit")


def scan_trim(corners, design, spec, solved, curves, report):
    """Unit and centre code of the trim with the largest worst margin, on each loop's simulated share of IREF."""
    trim = spec["trim"]
    target = spec["design"]["iref_ua"] * 1e-6
    nominal = {"p": solved["current_p"], "c": solved["current_c"]}
    best = None
    report.append("trim scan, worst over the corners at 27 C: unit, centre, bracket %, step %, margin %")
    for unit in trim["units"]:
        for centre in trim["centres"]:
            strings = build_strings(corners["tt"], design, spec, solved, unit, centre)
            figures = {name: trim_figures(trim_currents(corners[name], design, strings, curves[name], nominal), target)
                       for name in corners}
            margin = min(trim_margin(f, trim["bracket_pct"], trim["step_pct"]) for f in figures.values())
            bracket = min(f["bracket_pct"] for f in figures.values())
            step = max(f["max_step_pct"] for f in figures.values())
            report.append(f"  {unit:.4f} {centre:5.2f} {bracket:7.2f} {step:6.2f} {margin:6.2f}")
            if best is None or margin > best[0]:
                best = (margin, strings, figures)
    return best


def size_production(spec: dict, corners: dict, mismatch: dict, label: str, curves) -> tuple[dict, list]:
    """curves(sizing, vdd, r_p, r_c) gives each corner's simulated share of IREF of each loop at 27 C."""
    design_spec = spec["design"]
    target = design_spec["iref_ua"] * 1e-6
    base = Design(
        vdd=design_spec["vdd"], vdd_min=design_spec["vdd_min"], k=int(spec["core"]["k"]),
        nfet={"w": spec["nfet_unit"]["w_um"], "l": spec["nfet_unit"]["l_um"]},
        pfet={"w": spec["pfet_unit"]["w_um"], "l": spec["pfet_unit"]["l_um"]},
        bias=spec["bias"], switch=spec["switch"],
    )
    report = []
    design, solved = choose_design(corners, base, spec, mismatch, report)
    units, counts = unit_table(spec, design), count_table(spec, design)
    shares = curves({"units": units, "counts": counts, "strings": EMPTY_STRINGS}, design.vdd, solved["r_p"], solved["r_c"])
    report.append("trim curves: each loop's share of IREF simulated in ngspice at every corner, 27 C, "
                  "with its string as one resistor")
    margin, strings, figures = scan_trim(corners, design, spec, solved, shares, report)
    check_trim(figures, spec["trim"])
    spread = figures["ss_rlow"]["iref_ua"][0] / figures["ff_rhigh"]["iref_ua"][0]

    # SPANS AT tt
    tt_code = figures["tt"]["code"]
    spans = {}
    for code in sorted({0, tt_code, 15}):
        spans[str(code)] = {reading: {"span_pct": round(span(values), 3),
                                      "iref_ua": {str(t): round(v * 1e6, 4) for t, v in values.items()}}
                            for reading, values in reading_outputs(corners, design, strings, code).items()}

    # SUPPLY LEGS
    budget = spec["budget"]
    leg_table = {}
    for name in LEG_CORNERS:
        for reading in ("simulator", "combined"):
            for temp in (27, 125):
                point = block_point(corners, design, strings, name, figures[name]["code"], temp, reading)
                leg_table[f"{name}/{reading}/{temp}"] = legs(point)
    for reading in ("simulator", "combined"):
        total = leg_table[f"ff_rhigh/{reading}/125"]["total_ua"]
        if total > budget["supply_ua"] - budget["margin_ua"]:
            raise SizingError(f"supply at ff_rhigh, 125 C, {reading} reading is {total:.2f} uA, over "
                              f"budget.supply_ua - budget.margin_ua = {budget['supply_ua'] - budget['margin_ua']} uA, "
                              f"of which the three outputs take {3 * design_spec['iref_ua']:g} uA; lower "
                              "core.current_ua or ctat.current_ua, narrow bias.w_um, or raise budget.supply_ua")

    # PREDICTIONS
    corner_table = {}
    for name, corner in corners.items():
        code = figures[name]["code"]
        point = block_point(corners, design, strings, name, code, 27)
        ptat, ctat = point["ptat"], point["ctat"]
        network = block_network(corner, design, 27, ptat, ctat,
                                [(m, l) for m, l, _ in strings["rp"].pieces()],
                                [(m, l) for m, l, _ in strings["rc"].pieces()])
        m5 = design.fet(corner, "nfet", design.m5)
        corner_table[name] = {
            "code": code,
            "iref_ua": figures[name]["iref_ua"][code],
            "core_ua": round(ptat["i2"] * 1e6, 4),
            "ctat_ua": round(ctat["ic"] * 1e6, 4),
            **core_vstars(corner, design, 27, ptat),
            "vstar_m5_v": round(vstar(m5, 27, ctat["vx"], ctat["vy"], 0.0), 4),
            "noise_pct": round(network.integrated(27) / point["iref"] * 100, 5),
            "span_pct": corner_spans(corners, design, strings, name, code),
            "trim": figures[name],
        }
    core = {name: core_prediction(corner, design, mismatch, strings, sigma=(name == "tt")) for name, corner in corners.items()}
    sigmas = block_sigmas(corners["tt"], design, mismatch, strings, tt_code)

    # HEADROOM
    headroom = {}
    for temp in (-40, 125):
        point = block_point(corners, design, strings, "tt", tt_code, temp, vdd=design.vdd_min)
        ptat, ctat = point["ptat"], point["ctat"]
        m2 = design.fet(corners["tt"], "nfet", design.m1 * design.k)
        diode = design.fet(corners["tt"], "pfet", design.diode_units)
        mirror = max(vstar(diode, temp, ptat["vsg"], ptat["vsg"], 0.0), vstar(diode, temp, ctat["vsg"], ctat["vsg"], 0.0))
        headroom[str(temp)] = {
            "m2_vds_v": round(ptat["vds2"], 3),
            "m2_vstar_v": round(vstar(m2, temp, ptat["vgs1"] - ptat["vs"], ptat["vds2"], ptat["vs"]), 3),
            "mirror_vstar_v": round(mirror, 3),
            "cascode_budget_v": round(design.vdd_min - OUT_VOLTS - mirror, 3),
        }

    sizing = {
        "design": design_spec["name"],
        "spec": label,
        "mode": "gmid",
        "kit": design_spec["kit"],
        "vdd": design.vdd,
        "units": units,
        "counts": counts,
        "core": {
            "k": design.k,
            "current_ua": round(solved["current_p"] * 1e6, 4),
            "r_p_ohm": round(solved["r_p"], 1),
            "alpha_p": round(solved["alpha_p"], 4),
        },
        "ctat": {
            "current_ua": round(solved["current_c"] * 1e6, 4),
            "r_c_ohm": round(solved["r_c"], 1),
            "alpha_c": round(solved["alpha_c"], 4),
        },
        "weights": {
            "ptat_share": round(solved["share"], 4),
            "drawn_share": round(solved["drawn_share"], 4),
            "loop_scale": round(solved["scale"], 4),
            "ptat": round(design.out_ptat / design.diode_units, 4),
            "ctat": round(design.out_ctat / design.diode_units, 4),
        },
        "strings": {name: string_record(string) for name, string in (("rp", strings["rp"]), ("rc", strings["rc"]))},
        "trim": {
            "bits": BITS,
            "target_ua": design_spec["iref_ua"],
            "unit": strings["unit"],
            "centre": strings["centre"],
            "unit_p_ohm": round(strings["unit_p_ohm"], 1),
            "unit_c_ohm": round(strings["unit_c_ohm"], 1),
            "margin_pct": round(margin, 3),
            "spread_ss_rlow_over_ff_rhigh": round(spread, 4),
            "sense": "a set bit shorts its segment, so a higher code gives more current",
        },
        "corners": corner_table,
        "spans": spans,
        "legs": leg_table,
        "matching": sigmas,
        "headroom": headroom,
        "predictions": {
            "core": {name: {key: value for key, value in entry.items() if key in PREDICTED} for name, entry in core.items()},
            "core_sigma_pct": core["tt"]["sigma_pct"],
            "core_sigma_terms_pct": core["tt"]["sigma_terms_pct"],
        },
    }
    return sizing, report


EMPTY_STRINGS = {"rp": {"top": "S2", "bottom": "VSS", "pieces": []}, "rc": {"top": "X", "bottom": "VSS", "pieces": []}}


def unit_table(spec: dict, design: Design) -> dict:
    return {
        "nfet": {"model": spec["devices"]["nfet"], "w": float(design.nfet["w"]), "l": float(design.nfet["l"])},
        "pfet": {"model": spec["devices"]["pfet"], "w": float(design.pfet["w"]), "l": float(design.pfet["l"])},
        "bias": {"model": spec["devices"]["nfet"], "w": float(design.bias["w_um"]), "l": float(design.bias["l_um"])},
        "switch": {"model": spec["devices"]["nfet"], "l": float(design.switch["l_um"]),
                   "rp_w": float(design.switch["rp_w_um"]), "rc_w": float(design.switch["rc_w_um"])},
        "cascode": device(spec, "pfet", spec["cascode"]["w_um"], spec["cascode"]["l_um"]),
        "replica": device(spec, "pfet", spec["bias"]["replica_w_um"], spec["bias"]["replica_l_um"]),
        "startup": device(spec, "nfet", spec["startup"]["w_um"], spec["startup"]["l_um"]),
        "pullup": device(spec, "pfet", spec["startup"]["pullup_w_um"], spec["startup"]["pullup_l_um"]),
        "pulldown": device(spec, "nfet", spec["startup"]["pulldown_w_um"], spec["startup"]["pulldown_l_um"]),
        "filter": {"model": spec["filter"]["model"], "w": float(spec["filter"]["w_um"]),
                   "l": float(spec["filter"]["l_um"])},
        "sense_cap": {"model": spec["filter"]["model"], "w": float(spec["startup"]["sense_cap_w_um"]),
                      "l": float(spec["startup"]["sense_cap_l_um"])},
    }


def count_table(spec: dict, design: Design) -> dict:
    return {
        "m1": design.m1, "m2": design.m1 * design.k, "m5": design.m5, "m6": design.m6,
        "mp1": design.diode_units, "mp2": design.diode_units, "mp3": design.diode_units,
        "mp4": design.diode_units, "out_ptat": design.out_ptat, "out_ctat": design.out_ctat,
        "bias_diode": spec["bias"]["diode_units"], "pullups": spec["startup"]["pullups"],
        "filter": spec["filter"]["units"], "filter_cascode": spec["filter"]["cascode_units"],
    }


def device(spec: dict, kind: str, width: float, length: float) -> dict:
    return {"model": spec["devices"][kind], "w": float(width), "l": float(length)}


PREDICTED = ("iref_ua", "idd_ua", "vstar_m1_v", "vstar_m2_v", "vstar_mp_v", "noise_pct")


def string_record(string: String) -> dict:
    return {
        "top": string.top,
        "bottom": string.bottom,
        "switch_w": string.switch_w,
        "pieces": [{"model": model, "w": piece_width(model), "l": length, "segment": segment}
                   for model, length, segment in string.pieces()],
    }
