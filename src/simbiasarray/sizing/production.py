from simbiasarray.sizing.devices import Design, SizingError
from simbiasarray.sizing.matching import block_sigmas, piece_width
from simbiasarray.sizing.noise import block_network, core_vstars, vstar
from simbiasarray.sizing.predictions import OUT_VOLTS, block_point, core_prediction, legs, reading_outputs
from simbiasarray.sizing.resistors import BITS, String
from simbiasarray.sizing.trim import check_trim, loop_shares, scan_trim
from simbiasarray.sizing.weights import choose_design, span

LEG_CORNERS = ("tt", "ff_rhigh", "ss_rlow")
PNP_READINGS = ("combined", "device")  # the kit's combined models, its per-device corner files
EMPTY_STRINGS = {"rp": {"top": "S2", "bottom": "VSS", "pieces": []}, "rc": {"top": "X", "bottom": "VSS", "pieces": []}}
PREDICTED = ("iref_ua", "idd_ua", "vstar_m1_v", "vstar_m2_v", "vstar_mp_v", "noise_pct")


# MAIN SIZING
def size_production(spec: dict, corners: dict, mismatch: dict, label: str, curves, pnps=None) -> tuple[dict, list]:
    """curves(sizing, vdd, r_p, r_c) gives each corner's simulated share of IREF of each loop at 27 C; pnps holds
    the pnp table of every corner whose Vbe is reported, the sized corners' by default."""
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

    readings = pnp_readings(corners, design, strings, solved, shares,
                            pnps or {name: corner.pnp for name, corner in corners.items()})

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
        m5, m6 = design.fet(corner, "nfet", design.m5), design.fet(corner, "nfet", design.m6)
        corner_table[name] = {
            "code": code,
            "iref_ua": figures[name]["iref_ua"][code],
            "core_ua": round(ptat["i2"] * 1e6, 4),
            "ctat_ua": round(ctat["ic"] * 1e6, 4),
            **core_vstars(corner, design, 27, ptat),
            "vstar_m5_v": round(vstar(m5, 27, ctat["vgs5"], ctat["vgs5"], ctat["ve"]), 4),
            "vstar_m6_v": round(vstar(m6, 27, ctat["vy"] - ctat["vx"], ctat["vds6"], ctat["vx"]), 4),
            "vx_v": round(ctat["vx"], 4),
            "ve_v": round(ctat["ve"], 4),
            "vy_v": round(ctat["vy"], 4),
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
        "pnp": readings,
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


def corner_spans(corners, design, strings, corner_name, code) -> dict:
    outputs = reading_outputs(corners, design, strings, code, corner_name)
    return {reading: round(span(values), 3) for reading, values in outputs.items()}


# PNP READINGS
def pnp_readings(corners, design, strings, solved, shares, pnps) -> dict:
    """Vbe at the loop's tt current under the combined models and the per-device corner files, and the code-0
    spread of IREF with the CTAT share scaled by each corner's Vbe ratio, since I_C follows Vbe over R_C."""
    current = solved["current_c"]
    vbe = {reading: {name: round(pnp.vbe(27, current, reading) * 1e3, 3) for name, pnp in pnps.items()}
           for reading in PNP_READINGS}
    nominal = {"p": solved["current_p"], "c": solved["current_c"]}
    code_0 = {reading: {} for reading in PNP_READINGS}
    for name, corner in corners.items():
        ptat, ctat = loop_shares(corner, design, strings, shares[name], nominal, 0)
        for reading in PNP_READINGS:
            code_0[reading][name] = ptat + ctat * vbe[reading][name] / vbe["combined"][name]
    table = {"current_ua": round(current * 1e6, 4)}
    for reading in PNP_READINGS:
        highest = max(code_0[reading], key=code_0[reading].get)
        lowest = min(code_0[reading], key=code_0[reading].get)
        table[reading] = {
            "vbe_mv": vbe[reading],
            "spread_mv": round(max(vbe[reading].values()) - min(vbe[reading].values()), 3),
            "code_0_ratio": round(code_0[reading][highest] / code_0[reading][lowest], 4),
            "code_0_highest": highest,
            "code_0_lowest": lowest,
        }
    return table


# SIZING TABLES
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
        "ctat_pulldown": device(spec, "nfet", spec["startup"]["ctat_pulldown_w_um"], spec["startup"]["ctat_pulldown_l_um"]),
        "pnp": {"model": spec["devices"]["pnp"]},
        "filter": {"model": spec["filter"]["model"], "w": float(spec["filter"]["w_um"]),
                   "l": float(spec["filter"]["l_um"])},
        "sense_cap": {"model": spec["filter"]["model"], "w": float(spec["startup"]["sense_cap_w_um"]),
                      "l": float(spec["startup"]["sense_cap_l_um"])},
    }


def count_table(spec: dict, design: Design) -> dict:
    return {
        "m1": design.m1, "m2": design.m1 * design.k, "pnp": 1, "m5": design.m5, "m6": design.m6,
        "mp1": design.diode_units, "mp2": design.diode_units, "mp3": design.diode_units,
        "mp4": design.diode_units, "out_ptat": design.out_ptat, "out_ctat": design.out_ctat,
        "bias_diode": spec["bias"]["diode_units"], "pullups": spec["startup"]["pullups"],
        "filter": spec["filter"]["units"], "filter_cascode": spec["filter"]["cascode_units"],
    }


def device(spec: dict, kind: str, width: float, length: float) -> dict:
    return {"model": spec["devices"][kind], "w": float(width), "l": float(length)}


def string_record(string: String) -> dict:
    return {
        "top": string.top,
        "bottom": string.bottom,
        "switch_w": string.switch_w,
        "pieces": [{"model": model, "w": piece_width(model), "l": length, "segment": segment}
                   for model, length, segment in string.pieces()],
    }
