import math

from simbiasarray.sizing.devices import Corner, Design
from simbiasarray.sizing.loops import leg_current, sensitivity, solve_ctat, solve_ptat
from simbiasarray.sizing.resistors import string_ohm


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
