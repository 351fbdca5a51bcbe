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

TEXT = "text"
NUMBER = "number"
COUNT = "count"

SCHEMA = {
    "design": {"name": TEXT, "kit": TEXT, "vdd": NUMBER, "iref_ua": NUMBER},
    "core": {"current_ua": NUMBER, "k": NUMBER, "ucox_ua_per_v2": NUMBER},
    "devices": {"nfet": TEXT, "pfet": TEXT, "resistor": TEXT},
    "nfet_unit": {"w_um": NUMBER, "l_um": NUMBER},
    "pfet_unit": {"w_um": NUMBER, "l_um": NUMBER, "units_per_device": COUNT},
    "rp": {"units": COUNT, "w_um": NUMBER, "rho_ohm_per_square": NUMBER},
}

POSITIVE = (
    ("design", "vdd"),
    ("design", "iref_ua"),
    ("core", "current_ua"),
    ("core", "ucox_ua_per_v2"),
    ("nfet_unit", "w_um"),
    ("pfet_unit", "w_um"),
    ("rp", "w_um"),
    ("rp", "rho_ohm_per_square"),
)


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
    check_layout(path, data)
    check_values(path, data)
    return data


# STRUCTURE AND TYPES

def check_layout(path: Path, data: dict) -> None:
    for section in data:
        if section not in SCHEMA:
            raise SpecError(f"{path}: unknown section or key '{section}'")
    for section, keys in SCHEMA.items():
        if section not in data:
            raise SpecError(f"{path}: missing section [{section}]")
        table = data[section]
        if not isinstance(table, dict):
            raise SpecError(f"{path}: {section} must be a table, not a single value")
        for key in table:
            if key not in keys:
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

def check_values(path: Path, data: dict) -> None:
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
    resistor = devices["resistor"]
    if resistor not in RESISTOR_WIDTHS_UM:
        raise SpecError(
            f"{path}: devices.resistor = {resistor!r} is not one of the kit's "
            f"res_xhigh_po subcircuits ({', '.join(RESISTOR_WIDTHS_UM)})"
        )

    for section, key in POSITIVE:
        if data[section][key] <= 0:
            raise SpecError(
                f"{path}: {section}.{key} must be greater than 0 (got {data[section][key]})"
            )

    if data["core"]["k"] <= 1:
        raise SpecError(f"{path}: core.k must be greater than 1 (got {data['core']['k']})")

    for section in ("nfet_unit", "pfet_unit"):
        length = data[section]["l_um"]
        if not LENGTH_MIN_UM <= length <= LENGTH_MAX_UM:
            raise SpecError(
                f"{path}: {section}.l_um = {length} is outside the thick-oxide "
                f"model range of {LENGTH_MIN_UM} to {LENGTH_MAX_UM} um"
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
