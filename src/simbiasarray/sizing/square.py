import math

from simbiasarray.spec import PNP, SpecError

GRID_UM = 0.005  # manufacturing grid
SEGMENT_MIN_UM = 0.505


# SQUARE LAW
def square_law(current_a: float, k: float, ucox_a_per_v2: float, w_over_l: float) -> tuple[float, float, float]:
    vov1 = math.sqrt(2 * current_a / (ucox_a_per_v2 * w_over_l))
    vov2 = vov1 / math.sqrt(k)
    return vov1, vov2, (vov1 - vov2) / current_a


def segment_length(r_ohm: float, units: int, w_um: float, rho_ohm_per_square: float) -> float:
    raw = r_ohm / units * w_um / rho_ohm_per_square
    length = round(round(raw / GRID_UM) * GRID_UM, 3)
    if length < SEGMENT_MIN_UM:
        raise SpecError(
            f"each of the {units} R_P segments would be {length:g} um long "
            f"for R = {r_ohm:.1f} Ohm, under the {SEGMENT_MIN_UM} um minimum, "
            "use fewer rp.units"
        )
    return length


def size_square(spec: dict, spec_label: str) -> dict:
    design, core, devices = spec["design"], spec["core"], spec["devices"]
    nfet, pfet, rp = spec["nfet_unit"], spec["pfet_unit"], spec["rp"]

    k = core["k"]
    if k != int(k):
        raise SpecError(
            f"{spec_label}: core.k = {k} must be a whole number, "
            "because M2 is built from k unit devices"
        )
    vov1, vov2, r_ohm = square_law(
        core["current_ua"] * 1e-6,
        k,
        core["ucox_ua_per_v2"] * 1e-6,
        nfet["w_um"] / nfet["l_um"],
    )
    try:
        rp_length = segment_length(r_ohm, rp["units"], rp["w_um"], rp["rho_ohm_per_square"])
    except SpecError as exc:
        raise SpecError(f"{spec_label}: {exc}") from None

    per_device = pfet["units_per_device"]
    return {
        "design": design["name"],
        "spec": spec_label,
        "mode": "square",
        "kit": design["kit"],
        "vdd": design["vdd"],
        "core": {
            "current_ua": core["current_ua"],
            "k": k,
            "ucox_ua_per_v2": core["ucox_ua_per_v2"],
            "vov1_v": round(vov1, 5),
            "vov2_v": round(vov2, 5),
            "r_ohm": round(r_ohm, 1),
        },
        "units": {
            "nfet": {"model": devices["nfet"], "w": float(nfet["w_um"]), "l": float(nfet["l_um"])},
            "pfet": {"model": devices["pfet"], "w": float(pfet["w_um"]), "l": float(pfet["l_um"])},
            "pnp": {"model": PNP},  # the leaf library's pnp, which the worked case does not place
        },
        "counts": {
            "m1": 1,
            "m2": int(k),
            "mp1": per_device,
            "mp2": per_device,
            "mp3": per_device,
        },
        "strings": {
            "rp": {
                "top": "S2",
                "bottom": "VSS",
                "pieces": [
                    {"model": devices["resistor"], "w": float(rp["w_um"]), "l": rp_length, "segment": "fixed"}
                    for _ in range(rp["units"])
                ],
            },
        },
    }
