import numpy as np

from simbiasarray.corners import TEMPS
from simbiasarray.sizing.devices import Design, SizingError
from simbiasarray.sizing.loops import loop_resistors
from simbiasarray.sizing.matching import block_sigmas
from simbiasarray.sizing.predictions import reading_series
from simbiasarray.sizing.resistors import READINGS, build_strings
from simbiasarray.spec import LENGTH_MAX_UM

SQUARE_CHOICES = (1, 2, 3, 4)  # M1 units tried
MIRROR_CHOICES = (2, 4, 6, 8, 10, 12)  # diode units tried, even for the common-centroid rows
SHARE_TOLERANCE = 0.01  # drawn PTAT share against the centred one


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


# UNIT COUNTS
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
