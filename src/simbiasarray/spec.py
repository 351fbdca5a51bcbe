import math
import re
import tomllib
from pathlib import Path

KIT = "sky130"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
RESISTOR_WIDTHS_UM = {  # fixed body width of each res_xhigh_po subcircuit
    "sky130_fd_pr__res_xhigh_po_0p35": 0.35,
    "sky130_fd_pr__res_xhigh_po_0p69": 0.69,
    "sky130_fd_pr__res_xhigh_po_1p41": 1.41,
    "sky130_fd_pr__res_xhigh_po_2p85": 2.85,
    "sky130_fd_pr__res_xhigh_po_5p73": 5.73,
}
LENGTH_MIN_UM = 0.5  # thick-oxide model bins
LENGTH_MAX_UM = 20.2

HIGH_WIDTHS_UM = {  # fixed body width of each res_high_po subcircuit
    "sky130_fd_pr__res_high_po_0p35": 0.35,
    "sky130_fd_pr__res_high_po_0p69": 0.69,
    "sky130_fd_pr__res_high_po_1p41": 1.41,
    "sky130_fd_pr__res_high_po_2p85": 2.85,
    "sky130_fd_pr__res_high_po_5p73": 5.73,
}
WIDTH_MIN_UM = 0.42  # thick-oxide model bins
MIM = "sky130_fd_pr__cap_mim_m3_1"
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

TEXT = "text"
NUMBER = "number"
COUNT = "count"
NUMBERS = "numbers"

SQUARE = "square"
GMID = "gmid"
MODES = (SQUARE, GMID)

SCHEMAS = {
    SQUARE: {
        "design": {"name": TEXT, "kit": TEXT, "vdd": NUMBER, "iref_ua": NUMBER},
        "core": {"current_ua": NUMBER, "k": NUMBER, "ucox_ua_per_v2": NUMBER},
        "devices": {"nfet": TEXT, "pfet": TEXT, "resistor": TEXT},
        "nfet_unit": {"w_um": NUMBER, "l_um": NUMBER},
        "pfet_unit": {"w_um": NUMBER, "l_um": NUMBER, "units_per_device": COUNT},
        "rp": {"units": COUNT, "w_um": NUMBER, "rho_ohm_per_square": NUMBER},
    },
    GMID: {
        "design": {"name": TEXT, "kit": TEXT, "vdd": NUMBER, "vdd_min": NUMBER, "iref_ua": NUMBER},
        "core": {"current_ua": NUMBER, "k": NUMBER},
        "ctat": {"current_ua": NUMBER},
        "devices": {"nfet": TEXT, "pfet": TEXT, "xhigh": TEXT, "high": TEXT, "pnp": TEXT},
        "nfet_unit": {"w_um": NUMBER, "l_um": NUMBER},
        "pfet_unit": {"w_um": NUMBER, "l_um": NUMBER},
        "bias": {"w_um": NUMBER, "l_um": NUMBER, "diode_units": COUNT, "replica_w_um": NUMBER, "replica_l_um": NUMBER},
        "cascode": {"w_um": NUMBER, "l_um": NUMBER},
        "startup": {"w_um": NUMBER, "l_um": NUMBER, "pullup_w_um": NUMBER, "pullup_l_um": NUMBER, "pullups": COUNT,
                    "pulldown_w_um": NUMBER, "pulldown_l_um": NUMBER, "ctat_pulldown_w_um": NUMBER,
                    "ctat_pulldown_l_um": NUMBER, "sense_cap_w_um": NUMBER, "sense_cap_l_um": NUMBER},
        "filter": {"model": TEXT, "w_um": NUMBER, "l_um": NUMBER, "units": COUNT, "cascode_units": COUNT},
        "switch": {"rc_w_um": NUMBER, "rp_w_um": NUMBER, "l_um": NUMBER},
        "strings": {"high_ratio": NUMBER, "longest_piece_um": NUMBER},
        "trim": {"units": NUMBERS, "centres": NUMBERS, "bracket_pct": NUMBER, "step_pct": NUMBER},
        "budget": {"supply_ua": NUMBER, "margin_ua": NUMBER},
        "matching": {"iref_sigma_pct": NUMBER, "ratio_sigma_pct": NUMBER},
    },
}
OPTIONAL = {("design", "mode")}

POSITIVE = {
    SQUARE: (
        ("design", "vdd"),
        ("design", "iref_ua"),
        ("core", "current_ua"),
        ("core", "ucox_ua_per_v2"),
        ("nfet_unit", "w_um"),
        ("pfet_unit", "w_um"),
        ("rp", "w_um"),
        ("rp", "rho_ohm_per_square"),
    ),
    GMID: (
        ("design", "vdd"),
        ("design", "vdd_min"),
        ("design", "iref_ua"),
        ("core", "current_ua"),
        ("ctat", "current_ua"),
        ("nfet_unit", "w_um"),
        ("pfet_unit", "w_um"),
        ("bias", "w_um"),
        ("bias", "diode_units"),
        ("bias", "replica_w_um"),
        ("cascode", "w_um"),
        ("startup", "w_um"),
        ("startup", "pullup_w_um"),
        ("startup", "pullups"),
        ("startup", "pulldown_w_um"),
        ("startup", "ctat_pulldown_w_um"),
        ("startup", "sense_cap_w_um"),
        ("startup", "sense_cap_l_um"),
        ("filter", "w_um"),
        ("filter", "l_um"),
        ("switch", "rc_w_um"),
        ("switch", "rp_w_um"),
        ("strings", "longest_piece_um"),
        ("trim", "bracket_pct"),
        ("trim", "step_pct"),
        ("budget", "supply_ua"),
        ("budget", "margin_ua"),
        ("matching", "iref_sigma_pct"),
        ("matching", "ratio_sigma_pct"),
    ),
}


class SpecError(ValueError):
    pass


# LOADING

def load_spec(path: Path) -> dict:
    path = Path(path)
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise SpecError(f"{path}: spec file not found") from None
    except OSError as exc:
        raise SpecError(f"{path}: cannot read spec file ({exc.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise SpecError(f"{path}: not a valid TOML file ({exc})") from None
    mode = spec_mode(path, data)
    check_layout(path, data, SCHEMAS[mode])
    if mode == SQUARE:
        check_values(path, data)
    else:
        check_production(path, data)
    return data


def spec_mode(path: Path, data: dict) -> str:
    design = data.get("design")
    mode = design.get("mode", SQUARE) if isinstance(design, dict) else SQUARE
    if mode not in MODES:
        raise SpecError(f"{path}: design.mode = {mode!r} is not one of {', '.join(MODES)}")
    return mode


# STRUCTURE AND TYPES

def check_layout(path: Path, data: dict, schema: dict) -> None:
    for section in data:
        if section not in schema:
            raise SpecError(f"{path}: unknown section or key '{section}'")
    for section, keys in schema.items():
        if section not in data:
            raise SpecError(f"{path}: missing section [{section}]")
        table = data[section]
        if not isinstance(table, dict):
            raise SpecError(f"{path}: {section} must be a table, not a single value")
        for key in table:
            if key not in keys and (section, key) not in OPTIONAL:
                raise SpecError(f"{path}: unknown key {section}.{key}")
        for key, kind in keys.items():
            if key not in table:
                raise SpecError(f"{path}: missing key {section}.{key}")
            check_type(path, f"{section}.{key}", table[key], kind)


def check_type(path: Path, name: str, value, kind: str) -> None:
    # TOML booleans arrive as Python bool, which is a subclass of int
    if kind == TEXT:
        valid = isinstance(value, str)
        wanted = "a string"
    elif kind == NUMBERS:
        valid = isinstance(value, list) and len(value) > 0 and all(
            isinstance(item, int | float) and not isinstance(item, bool) and math.isfinite(item) for item in value
        )
        wanted = "a non-empty list of finite numbers"
    elif kind == COUNT:
        valid = isinstance(value, int) and not isinstance(value, bool)
        wanted = "a whole number"
    else:
        valid = isinstance(value, int | float) and not isinstance(value, bool)
        valid = valid and math.isfinite(value)
        wanted = "a finite number"
    if not valid:
        raise SpecError(f"{path}: {name} must be {wanted} (got {value!r})")


# VALUES

def check_common(path: Path, data: dict, mode: str) -> None:
    design = data["design"]
    if not re.fullmatch(r"[a-z][a-z0-9_]*", design["name"]):
        raise SpecError(
            f"{path}: design.name = {design['name']!r} must be lower-case letters, "
            "digits and underscores, starting with a letter"
        )
    if design["kit"] != KIT:
        raise SpecError(
            f"{path}: design.kit = {design['kit']!r} is not supported, "
            f"simbiasarray sizes for the {KIT!r} kit only"
        )

    devices = data["devices"]
    for key, model in (("nfet", NFET), ("pfet", PFET)):
        if devices[key] != model:
            raise SpecError(
                f"{path}: devices.{key} = {devices[key]!r} is not the kit's "
                f"thick-oxide {key}, use {model!r}"
            )
    for section, key in POSITIVE[mode]:
        if data[section][key] <= 0:
            raise SpecError(
                f"{path}: {section}.{key} must be greater than 0 (got {data[section][key]})"
            )
    if data["core"]["k"] <= 1:
        raise SpecError(f"{path}: core.k must be greater than 1 (got {data['core']['k']})")
    check_lengths(path, data, ("nfet_unit", "pfet_unit"))


def check_lengths(path: Path, data: dict, sections: tuple) -> None:
    for section in sections:
        check_length(path, f"{section}.l_um", data[section]["l_um"])


def check_length(path: Path, name: str, length: float) -> None:
    if not LENGTH_MIN_UM <= length <= LENGTH_MAX_UM:
        raise SpecError(
            f"{path}: {name} = {length} is outside the thick-oxide "
            f"model range of {LENGTH_MIN_UM} to {LENGTH_MAX_UM} um"
        )


def check_values(path: Path, data: dict) -> None:
    check_common(path, data, SQUARE)
    devices = data["devices"]
    resistor = devices["resistor"]
    if resistor not in RESISTOR_WIDTHS_UM:
        raise SpecError(
            f"{path}: devices.resistor = {resistor!r} is not one of the kit's "
            f"res_xhigh_po subcircuits ({', '.join(RESISTOR_WIDTHS_UM)})"
        )

    for section, key in (("pfet_unit", "units_per_device"), ("rp", "units")):
        if data[section][key] < 1:
            raise SpecError(
                f"{path}: {section}.{key} must be at least 1 (got {data[section][key]})"
            )

    # The xhigh_po subcircuits fix their own width, so a different rp.w_um
    # would size the segments for a resistor that is never drawn.
    width = RESISTOR_WIDTHS_UM[resistor]
    if not math.isclose(data["rp"]["w_um"], width, rel_tol=1e-9):
        raise SpecError(
            f"{path}: rp.w_um = {data['rp']['w_um']} does not match the "
            f"{width} um width of {resistor}"
        )


def check_production(path: Path, data: dict) -> None:
    check_common(path, data, GMID)
    devices = data["devices"]
    if devices["xhigh"] not in RESISTOR_WIDTHS_UM:
        raise SpecError(
            f"{path}: devices.xhigh = {devices['xhigh']!r} is not one of the kit's "
            f"res_xhigh_po subcircuits ({', '.join(RESISTOR_WIDTHS_UM)})"
        )
    if devices["high"] not in HIGH_WIDTHS_UM:
        raise SpecError(
            f"{path}: devices.high = {devices['high']!r} is not one of the kit's "
            f"res_high_po subcircuits ({', '.join(HIGH_WIDTHS_UM)})"
        )
    if data["design"]["vdd_min"] > data["design"]["vdd"]:
        raise SpecError(f"{path}: design.vdd_min must not exceed design.vdd")
    check_lengths(path, data, ("bias", "switch", "cascode", "startup"))
    check_length(path, "bias.replica_l_um", data["bias"]["replica_l_um"])
    if devices["pnp"] != PNP:
        raise SpecError(f"{path}: devices.pnp = {devices['pnp']!r} is not {PNP!r}, the kit's vertical pnp whose "
                        "layout the tool draws")
    for key in ("pullup_l_um", "pulldown_l_um", "ctat_pulldown_l_um"):
        check_length(path, f"startup.{key}", data["startup"][key])
    if data["filter"]["model"] != MIM:
        raise SpecError(f"{path}: filter.model = {data['filter']['model']!r} is not the kit's {MIM!r}")
    for key in ("units", "cascode_units"):
        if data["filter"][key] < 0:
            raise SpecError(f"{path}: filter.{key} must not be negative (got {data['filter'][key]})")
    # each higher bit's switch is half as wide, so bit 3 takes an eighth
    for key in ("rc_w_um", "rp_w_um"):
        if data["switch"][key] / 8 < WIDTH_MIN_UM:
            raise SpecError(
                f"{path}: switch.{key} = {data['switch'][key]} gives a bit-3 switch under "
                f"the {WIDTH_MIN_UM} um minimum width, use at least {8 * WIDTH_MIN_UM:g}"
            )
    if data["core"]["k"] != int(data["core"]["k"]):
        raise SpecError(f"{path}: core.k = {data['core']['k']} must be a whole number of unit devices")
    if data["strings"]["high_ratio"] < 0:
        raise SpecError(
            f"{path}: strings.high_ratio = {data['strings']['high_ratio']} must not be negative; "
            "0 draws each string of res_xhigh_po alone apart from R_P's trim segments"
        )
    for key in ("units", "centres"):
        values = data["trim"][key]
        if any(value <= 0 for value in values):
            raise SpecError(f"{path}: every trim.{key} value must be greater than 0")
    if any(value >= 15 for value in data["trim"]["centres"]):
        raise SpecError(f"{path}: trim.centres must lie between codes 0 and 15")
