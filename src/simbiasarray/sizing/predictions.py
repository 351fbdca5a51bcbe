import math

from simbiasarray.corners import TEMPS
from simbiasarray.sizing.devices import Corner, Design
from simbiasarray.sizing.loops import bias_current, leg_current, sensitivity, solve_ctat, solve_ptat
from simbiasarray.sizing.matching import offset_gain, string_sigma, vth_sigma
from simbiasarray.sizing.noise import core_network, core_vstars
from simbiasarray.sizing.resistors import READINGS, string_ohm

OUT_VOLTS = 1.0  # every output held by the benches


# TEMPERATURE SERIES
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


# BLOCK
def block_point(corners, design, strings, corner_name, code, temp, reading="simulator", vdd=None) -> dict:
    corner = corners[corner_name]
    vdd = design.vdd if vdd is None else vdd
    r_p = string_ohm(corner, design, strings["rp"], code, temp, reading, vdd=vdd)
    r_c = string_ohm(corner, design, strings["rc"], code, temp, reading, vdd=vdd)
    ptat = solve_ptat(corner, design, temp, r_p, vdd=vdd)
    ctat = solve_ctat(corner, design, temp, r_c, vdd=vdd)
    return {"ptat": ptat, "ctat": ctat, "iref": leg_current(design, ptat["i2"], ctat["ic"]),
            "bias": bias_current(corner, design, temp, ptat), "r_p": r_p, "r_c": r_c}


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


# REF_CORE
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
