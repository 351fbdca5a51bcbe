import numpy as np

from simbiasarray.sizing.devices import SizingError
from simbiasarray.sizing.resistors import BITS, build_strings, string_ohm

CODES = tuple(range(2**BITS))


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


# CODE SCAN
def loop_shares(corner, design, strings, curves, currents_nominal, code) -> tuple[float, float]:
    """Each loop's share of IREF at 27 C and one code, from its simulated curve."""
    r_p = string_ohm(corner, design, strings["rp"], code, 27, current=currents_nominal["p"])
    r_c = string_ohm(corner, design, strings["rc"], code, 27, current=currents_nominal["c"])
    return curves["p"](r_p), curves["c"](r_c)


def trim_currents(corner, design, strings, curves, currents_nominal) -> list:
    return [sum(loop_shares(corner, design, strings, curves, currents_nominal, code)) for code in CODES]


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
