import re
from pathlib import Path

from .kit import kit_file
from .spec import PNP

CORNERS = {
    "tt": ("tt", "nom"),
    "ss": ("ss", "nom"),
    "ff": ("ff", "nom"),
    "sf": ("sf", "nom"),
    "fs": ("fs", "nom"),
    "ff_rhigh": ("ff", "high"),
    "ss_rlow": ("ss", "low"),
}
LOCKED_CORNERS = {**CORNERS, "sf_rhigh": ("sf", "high"), "fs_rlow": ("fs", "low")}
TEMPS = (-40, 27, 125)
PASSIVES = ("nom", "high", "low")  # the kit's parameters_res_<passives>.spice files

COMBINED = "libs.tech/combined"
LIBRARY = f"{COMBINED}/sky130.lib.spice"
RESISTORS = f"{COMBINED}/continuous/models_resistors.spice"
GLOBALS = f"{COMBINED}/continuous/models_global.spice"
TRANSISTORS = f"{COMBINED}/continuous/models_fet.spice"
DEVICE_CARD = "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po__base.model.spice"
PNP_MODEL = f"libs.ref/sky130_fd_pr/spice/{PNP}.model.spice"
PNP_PARAMETERS = ("dkispp5x", "dkbfpp5x", "dknfpp5x", "dkisepp5x")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SHEETS = {"xhigh": "sw_sky130_fd_pr__res_xhigh_po_rs", "high": "sw_sky130_fd_pr__res_high_po_rs"}
# key: (kit parameter, subcircuits that must apply it, the area under its square root there)
MISMATCH = {
    "vth_nfet_v_um": ("sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5", ("sky130_fd_pr__nfet_g5v0d10v5",), "l*w*mult"),
    "vth_pfet_v_um": ("sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5", ("sky130_fd_pr__pfet_g5v0d10v5",), "l*w*mult"),
    "body_xhigh_um": ("sw_mm_sky130_fd_pr__res_xhigh_po", ("sky130_fd_pr__res_xhigh_po",), "w*l*mult"),
    "body_high_um": ("sw_mm_sky130_fd_pr__res_high_po", ("sky130_fd_pr__res_high_po",), "w*l*mult"),
    "head_um": ("sw_mm_sky130_fd_pr__res_generic_po_head", ("sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__res_high_po"), "w*mult"),
}
MODEL_FILES = {
    TRANSISTORS: ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"),
    RESISTORS: ("sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__res_high_po"),
}


class KitError(RuntimeError):
    pass


# KIT TEXT

def read_kit(relative: str) -> tuple[Path, str]:
    path = kit_file(relative, KitError, "the corner reading")
    return path, path.read_text()


def number(text: str, path: Path, expected: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise KitError(f"{path}: {text!r} is not a number in the line {expected}") from None


def known(corner: str) -> tuple[str, str]:
    if corner not in LOCKED_CORNERS:
        raise KitError(f"unknown corner {corner!r}, use one of {', '.join(LOCKED_CORNERS)}")
    return LOCKED_CORNERS[corner]


def section(corner: str) -> tuple[Path, list[str]]:
    return process_section(known(corner)[0])


def process_section(process: str) -> tuple[Path, list[str]]:
    path, text = read_kit(LIBRARY)
    found = re.search(rf"^\.lib {re.escape(process)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if found is None:
        raise KitError(f"{path}: no section '.lib {process}' ending in '.endl'")
    return path, [line.strip() for line in found[1].splitlines() if line.startswith(".")]


def subcircuit(text: str, name: str, path: Path) -> str:
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\s+{name}\b", text, re.S | re.M | re.I)
    if found is None:
        raise KitError(f"{path}: no subcircuit {name} ('.subckt {name} ...' to '.ends {name}')")
    return found[0]


# MODEL LINES

def model_lines(corner: str) -> str:
    library, cards = section(corner)
    process, passives = known(corner)
    if passives == "nom":
        return f".lib {library} {process}"
    swaps = {
        "continuous/parameters_res_nom.spice": f"continuous/parameters_res_{passives}.spice",
        "continuous/parameters_cap_nom.spice": f"continuous/parameters_cap_{passives}.spice",
        "rescap/res_typical__cap_typical.spice": f"rescap/res_{passives}__cap_{passives}.spice",
        "rescap/res_typical__cap_typical__lin.spice": f"rescap/res_{passives}__cap_{passives}__lin.spice",
    }
    lines, swapped = [], set()
    for card in cards:
        words = card.split()
        if words[0] == ".param":
            lines.append(card)
        elif words[0] == ".include" and len(words) == 2:
            relative = words[1].strip("\"'")
            if relative in swaps:
                swapped.add(relative)
                relative = swaps[relative]
            lines.append(f".include {kit_file(f'{COMBINED}/{relative}', KitError, f'the {corner} corner')}")
        else:
            raise KitError(f"{library}: '.lib {process}' holds {card!r}, which the {corner} models cannot take over")
    missing = sorted(set(swaps) - swapped)
    if missing:
        raise KitError(f"{library}: '.lib {process}' does not include {', '.join(missing)}, so the {passives} passives cannot replace them")
    return "\n".join(lines)


# RESISTOR READINGS

def corner_factor(corner: str) -> float:
    return process_factor(known(corner)[0])


def process_factor(process: str) -> float:
    library, cards = process_section(process)
    expected = ".param corner_factor=<number>"
    for card in cards:
        found = re.fullmatch(r"\.param\s+corner_factor\s*=\s*(\S+)", card)
        if found:
            return number(found[1], library, expected)
    raise KitError(f"{library}: '.lib {process}' has no line {expected}")


def sheet_resistance(corner: str, kind: str) -> float:
    return sheet_resistance_at(*known(corner), kind)


def sheet_resistance_at(process: str, passives: str, kind: str) -> float:
    """The sheet resistance of the kit's parameters_res_<passives> file at the corner_factor of .lib <process>."""
    if kind not in SHEETS:
        raise KitError(f"unknown resistor kind {kind!r}, use one of {', '.join(SHEETS)}")
    if passives not in PASSIVES:
        raise KitError(f"unknown resistor file {passives!r}, use one of {', '.join(PASSIVES)}")
    path, text = read_kit(f"{COMBINED}/continuous/parameters_res_{passives}.spice")
    expected = f".param {SHEETS[kind]} = {{<base>+corner_factor*<step>}}"
    found = re.search(rf"^\.param\s+{SHEETS[kind]}\s*=\s*\{{\s*(\S+?)\s*\+\s*corner_factor\s*\*\s*(\S+?)\s*\}}", text, re.M)
    if found is None:
        raise KitError(f"{path}: no line {expected}")
    base, step = (number(value, path, expected) for value in found.groups())
    return base + process_factor(process) * step


def card_factor(card: tuple[float, float, float], celsius: float) -> float:
    """A card's resistance at celsius over its value at tnom."""
    tc1, tc2, tnom = card
    return 1 + tc1 * (celsius - tnom) + tc2 * (celsius - tnom) ** 2


def combined_card(corner: str) -> tuple[float, float, float]:
    return combined_card_at(*known(corner))


def combined_card_at(process: str, passives: str) -> tuple[float, float, float]:
    path, text = read_kit(RESISTORS)
    body = subcircuit(text, "sky130_fd_pr__res_xhigh_po", path)
    expected = f".model resbody r tc1 = {{<a>-<b>*{SHEETS['xhigh']}}} tc2 = <number> tnom = <number>"
    found = re.search(
        rf"^\.model\s+resbody\s+r\s+tc1\s*=\s*\{{\s*({NUMBER})\s*([-+])\s*({NUMBER})\s*\*\s*{SHEETS['xhigh']}\s*\}}"
        rf"\s+tc2\s*=\s*(\S+)\s+tnom\s*=\s*(\S+)",
        body, re.M)
    if found is None:
        raise KitError(f"{path}: no line {expected} in sky130_fd_pr__res_xhigh_po")
    offset, sign, slope, tc2, tnom = found.groups()
    slope = number(slope, path, expected) * (-1 if sign == "-" else 1)
    tc1 = number(offset, path, expected) + slope * sheet_resistance_at(process, passives, "xhigh")
    return tc1, number(tc2, path, expected), number(tnom, path, expected)


def device_card() -> tuple[float, float, float]:
    path, text = read_kit(DEVICE_CARD)
    elements = re.sub(r"\n\+", " ", text).splitlines()
    expected = "rbody ra r2 r = {...} + tc1 = <number> + tc2 = <number>"
    body = next((line for line in elements if line.split()[:1] == ["rbody"]), None)
    if body is None:
        raise KitError(f"{path}: no element line {expected}")
    values = dict(re.findall(r"\b(tc[12])\s*=\s*(\S+)", body))
    if sorted(values) != ["tc1", "tc2"]:
        raise KitError(f"{path}: the rbody element has no tc1 and tc2, expected {expected}")
    # The card sets no tnom, so ngspice refers the instance's tc1 and tc2 to its default nominal 27 C.
    return number(values["tc1"], path, expected), number(values["tc2"], path, expected), 27.0


# PNP READINGS

def device_corner_file(process: str) -> str:
    return f"libs.tech/ngspice/corners/{process}/nonfet.spice"


def pnp_parameters(corner: str) -> dict[str, float]:
    """The pnp parameters of the kit's per-device corner file of the corner's process."""
    path, text = read_kit(device_corner_file(known(corner)[0]))
    # Inline comments follow a semicolon or a dollar sign, and whole-line comments start with a star
    statements = [line.split(";")[0].split("$")[0] for line in text.splitlines() if not line.lstrip().startswith("*")]
    found = {}
    for name in PNP_PARAMETERS:
        expected = f"+ {name}=<number>"
        values = [value for line in statements for value in re.findall(rf"(?<![\w.]){name}\s*=\s*(\S+)", line)]
        if not values:
            raise KitError(f"{path}: no parameter {name}, expected a line {expected}")
        if len(values) > 1:
            raise KitError(f"{path}: {name} is set {len(values)} times, expected one line {expected}")
        found[name] = number(values[0], path, expected)
    return found


# MISMATCH

def applied(body: str, parameter: str, area: str) -> bool:
    pattern = rf"{parameter}\s*\*\s*mismatch_factor\s*\*\s*MC_MM_SWITCH\s*\*\s*AGAUSS\(0,1\.0,1\)\s*/\s*sqrt\({re.escape(area)}\)"
    return re.search(pattern, body) is not None


def mismatch() -> dict:
    path, text = read_kit(GLOBALS)
    constants = {}
    for key, (parameter, _, _) in MISMATCH.items():
        expected = f"+ {parameter} = <number>"
        found = re.search(rf"^\+\s*{parameter}\s*=\s*(\S+)", text, re.M)
        if found is None:
            raise KitError(f"{path}: no line {expected}")
        constants[key] = number(found[1], path, expected)
    bodies = {}
    for relative, names in MODEL_FILES.items():
        model_path, model_text = read_kit(relative)
        bodies.update({name: (model_path, subcircuit(model_text, name, model_path)) for name in names})
    for parameter, devices, area in MISMATCH.values():
        for device in devices:
            model_path, body = bodies[device]
            if not applied(body, parameter, area):
                raise KitError(f"{model_path}: {device} does not apply {parameter} as *AGAUSS(0,1.0,1)/sqrt({area})")
    return constants
