import math

import numpy as np
from scipy.optimize import brentq

from simbiasarray.sizing.devices import Corner, Design, Fet, SizingError, diode_vgs

VSB_MAX = 1.45  # under the tables' highest source-body voltage, 1.5 V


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
def solve_ctat(corner: Corner, design: Design, temp, r_ohm, vdd=None, offsets=None, reading="combined") -> dict:
    """Base-emitter-referenced loop: Vbe of Q1 plus M5's Vgs on Y, follower M6 drops it to X over R_C."""
    vdd = design.vdd if vdd is None else vdd
    offsets = offsets or {}
    m5 = design.fet(corner, "nfet", design.m5)
    m6 = design.fet(corner, "nfet", design.m6)
    mirror = design.fet(corner, "pfet", design.diode_units)

    def state(ic):
        vx = ic * r_ohm
        vsg = diode_vgs(mirror, temp, ic, offset=offsets.get("mp4", 0.0))
        i5 = ic
        for _ in range(3):
            ve = corner.pnp.vbe(temp, i5, reading) + offsets.get("q1", 0.0)
            vgs5 = 1.0
            for _ in range(3):
                vgs5 = m5.vgs(temp, i5, vgs5, ve) + offsets.get("m5", 0.0)
            vy = ve + vgs5
            i5 = mirror.id(temp, vsg - offsets.get("mp3", 0.0), vdd - vy, 0.0)
        vds6 = max(vdd - vsg - vx, 0.05)
        drawn = m6.id(temp, vy - vx - offsets.get("m6", 0.0), vds6, vx)
        return drawn - ic, {"ic": ic, "i5": i5, "vx": vx, "ve": ve, "vy": vy, "vgs5": vgs5, "vsg": vsg, "vds6": vds6}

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


# RESISTANCES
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


def loop_resistors(corners, design, spec, current_p, current_c) -> dict:
    tt = corners["tt"]
    r_p = resistance_for(solve_ptat, tt, design, 27, current_p, "i2", 2e3, 2e6, "R_P")
    r_c = resistance_for(solve_ctat, tt, design, 27, current_c, "ic", 2e4, 2e7, "R_C")
    return {
        "r_p": r_p, "r_c": r_c, "current_p": current_p, "current_c": current_c,
        "alpha_p": sensitivity(solve_ptat, tt, design, 27, r_p, "i2"),
        "alpha_c": sensitivity(solve_ctat, tt, design, 27, r_c, "ic"),
    }


# OUTPUTS
def leg_current(design: Design, i2: float, ic: float) -> float:
    # The cascode bias holds each output mirror at its diode's Vsd, so the copy follows the unit ratio.
    return (design.out_ptat * i2 + design.out_ctat * ic) / design.diode_units


def bias_current(corner: Corner, design: Design, temp, ptat: dict) -> float:
    fet = Fet(corner.nfet, corner.table_w["nfet"], design.bias["w_um"], design.bias["l_um"])
    return fet.id(temp, ptat["vgs1"], 1.0, 0.0)
