import argparse
import json
import sys
from pathlib import Path

PORTS = {
    "pair": ["GN", "GP", "S2", "VSS"],
    "mirror": ["GP", "GN", "IREF", "VDD"],
    "rp": ["S2", "VSS"],
    "core": ["VDD", "VSS", "IREF"],
    "pnp": ["C", "B", "E"],
    "block": ["VDD", "VSS", "SUVSS", "IREF", "IOUT1", "IOUT2", "TRIM0", "TRIM1", "TRIM2", "TRIM3"],
}
OUTPUTS = ("IREF", "IOUT1", "IOUT2")
LOOPS = {"P": ("GP", "GN", "pulldown"), "C": ("GC", "Y", "ctat_pulldown")}  # mirror gate, sensed node, pull-down
DIFFUSION_UM = 0.29  # source and drain length of one finger


# DEVICE LINES

def format_number(value: float) -> str:
    text = f"{value:.9g}"
    return "0" if text == "-0" else text


def format_device(name: str, nodes: list[str], model: str, params: dict[str, float]) -> str:
    values = [f"{key}={format_number(value)}" for key, value in params.items()]
    return " ".join([name, *nodes, model, *values])


def diffusion(width: float) -> dict[str, float]:
    # drain and source areas and perimeters as Magic extracts one finger of the kit's generator, so that the
    # schematic carries the junctions that clamp floating nodes during a ramp
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}


def transistors(prefix: str, count: int, nodes: list[str], unit: dict) -> list[str]:
    params = {"w": unit["w"], "l": unit["l"], **diffusion(unit["w"])}
    return [format_device(f"{prefix}_{index}", nodes, unit["model"], params) for index in range(1, count + 1)]


# CELLS

def pair_devices(sizing: dict) -> list[str]:
    nfet, counts = sizing["units"]["nfet"], sizing["counts"]
    return [
        *transistors("XM1", counts["m1"], ["GN", "GN", "VSS", "VSS"], nfet),
        *transistors("XM2", counts["m2"], ["GP", "GN", "S2", "VSS"], nfet),
    ]


def mirror_devices(sizing: dict) -> list[str]:
    pfet, counts = sizing["units"]["pfet"], sizing["counts"]
    return [
        *transistors("XMP1", counts["mp1"], ["GN", "GP", "VDD", "VDD"], pfet),
        *transistors("XMP2", counts["mp2"], ["GP", "GP", "VDD", "VDD"], pfet),
        *transistors("XMP3", counts["mp3"], ["IREF", "GP", "VDD", "VDD"], pfet),
    ]


def string_links(sizing: dict, name: str) -> list[tuple[str, str, dict]]:
    """Upper net, lower net and piece of each resistor of a string, in series order from its top net."""
    string = sizing["strings"][name]
    pieces = string["pieces"]
    nets = [string["top"], *(f"{name.upper()}{index}" for index in range(1, len(pieces))), string["bottom"]]
    return [(nets[index], nets[index + 1], piece) for index, piece in enumerate(pieces)]


def string_pieces(sizing: dict, name: str) -> list[str]:
    return [
        format_device(f"XR{name[1].upper()}_{index}", [upper, lower, "VSS"], piece["model"], {"l": piece["l"]})
        for index, (upper, lower, piece) in enumerate(string_links(sizing, name), start=1)
    ]


def rp_devices(sizing: dict) -> list[str]:
    return string_pieces(sizing, "rp")


def core_devices(sizing: dict) -> list[str]:
    design = sizing["design"]
    return [
        " ".join(["Xpair", *PORTS["pair"], f"{design}_pair"]),
        " ".join(["Xmirror", *PORTS["mirror"], f"{design}_mirror"]),
        " ".join(["Xrp", *PORTS["rp"], f"{design}_rp"]),
    ]


def pnp_devices(sizing: dict) -> list[str]:
    return [format_device("XQ1", PORTS["pnp"], sizing["units"]["pnp"]["model"], {})]


def string_devices(sizing: dict, name: str) -> list[str]:
    """The string's pieces, and across each trim segment its switch."""
    lines = string_pieces(sizing, name)
    bounds = {}
    for upper, lower, piece in string_links(sizing, name):
        if piece["segment"].startswith("bit"):
            bounds.setdefault(int(piece["segment"][3:]), [upper, lower])[1] = lower
    switch = sizing["units"]["switch"]
    for bit, (upper, lower) in sorted(bounds.items()):
        width = sizing["strings"][name]["switch_w"] / 2**bit
        lines.append(format_device(f"XS{name[1].upper()}_{bit}", [upper, f"TRIM{bit}", lower, "VSS"], switch["model"],
                                   {"w": width, "l": switch["l"]}))
    return lines


def block_devices(sizing: dict) -> list[str]:
    units, counts = sizing["units"], sizing["counts"]
    if counts["pnp"] != 1:
        raise ValueError(f"counts.pnp = {counts['pnp']!r}: the CTAT loop holds exactly one pnp")
    nfet, pfet = units["nfet"], units["pfet"]
    lines = [
        "* PTAT CORE",
        *pair_devices(sizing),
        *transistors("XMP1", counts["mp1"], ["GN", "GP", "VDD", "VDD"], pfet),
        *transistors("XMP2", counts["mp2"], ["GP", "GP", "VDD", "VDD"], pfet),
        *string_devices(sizing, "rp"),
        "* CTAT LOOP",
        format_device("XQ1", ["VSS", "VSS", "E"], units["pnp"]["model"], {}),
        *transistors("XM5", counts["m5"], ["Y", "Y", "E", "VSS"], nfet),
        *transistors("XM6", counts["m6"], ["GC", "Y", "X", "VSS"], nfet),
        *transistors("XMP3", counts["mp3"], ["Y", "GC", "VDD", "VDD"], pfet),
        *transistors("XMP4", counts["mp4"], ["GC", "GC", "VDD", "VDD"], pfet),
        *string_devices(sizing, "rc"),
        "* CASCODE BIAS",
        *transistors("XM7", 1, ["VC", "GN", "VSS", "VSS"], units["bias"]),
        *transistors("XMB1", counts["bias_diode"], ["VB", "VB", "VDD", "VDD"], pfet),
        *transistors("XMB2", 1, ["VC", "VC", "VB", "VB"], units["replica"]),
        "* OUTPUTS",
    ]
    for output in OUTPUTS:
        lines += [
            *transistors(f"XOP{output}", counts["out_ptat"], [f"C{output}", "GP", "VDD", "VDD"], pfet),
            *transistors(f"XOC{output}", counts["out_ctat"], [f"C{output}", "GC", "VDD", "VDD"], pfet),
            *transistors(f"XCAS{output}", 1, [output, "VC", f"C{output}", f"C{output}"], units["cascode"]),
        ]
    lines.append("* START-UP")
    for loop, (gate, sense, pulldown) in LOOPS.items():
        upper = "VDD"
        for index in range(1, counts["pullups"] + 1):
            lower = f"SENSE{loop}" if index == counts["pullups"] else f"PULL{loop}{index}"
            # each pull-up's body on its own source: with the stack's bodies on VDD the floating nodes between
            # the pull-ups swing to -3 V during a ramp in ngspice
            lines += transistors(f"XPU{loop}{index}", 1, [lower, sense, upper, upper], units["pullup"])
            upper = lower
        lines += transistors(f"XPD{loop}", 1, [f"SENSE{loop}", sense, "VSS", "VSS"], units[pulldown])
        lines += transistors(f"XSU{loop}", 1, [gate, f"SENSE{loop}", "SUVSS", "VSS"], units["startup"])
    lines.append("* FILTERS")
    cap = units["filter"]
    for loop, (gate, _, _) in LOOPS.items():
        lines += [format_device(f"XCF{loop}_{index}", [gate, "VDD"], cap["model"], {"w": cap["w"], "l": cap["l"]})
                  for index in range(1, counts["filter"] + 1)]
    # the cascode gate's cap keeps VC under VDD when the outputs' drains jump at start-up
    lines += [format_device(f"XCFV_{index}", ["VC", "VDD"], cap["model"], {"w": cap["w"], "l": cap["l"]})
              for index in range(1, counts["filter_cascode"] + 1)]
    # the sense node's own cap holds it within a few hundred millivolts of VDD when its gate steps
    sense = units["sense_cap"]
    for loop in LOOPS:
        lines.append(format_device(f"XCS{loop}_1", [f"SENSE{loop}", "VDD"], sense["model"], {"w": sense["w"], "l": sense["l"]}))
    return lines


BUILDERS = {
    "pair": pair_devices,
    "mirror": mirror_devices,
    "rp": rp_devices,
    "core": core_devices,
    "pnp": pnp_devices,
}


# FILES

def subcircuit(name: str, ports: list[str], devices: list[str], spec: str) -> str:
    lines = [
        f"* generated by simbiasarray size from {spec}",
        f".subckt {name} {' '.join(ports)}",
        *devices,
        f".ends {name}",
    ]
    return "\n".join(lines) + "\n"


def write_schematics(sizing: dict, folder: Path) -> list[Path]:
    cells = {
        f"{sizing['design']}_{part}": subcircuit(
            f"{sizing['design']}_{part}", PORTS[part], build(sizing), sizing["spec"]
        )
        for part, build in BUILDERS.items()
    }
    if sizing["mode"] == "gmid":
        cells[sizing["design"]] = subcircuit(sizing["design"], PORTS["block"], block_devices(sizing), sizing["spec"])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell, text in cells.items():
        path = folder / f"{cell}.spice"
        path.write_text(text)
        paths.append(path)
    return paths


SHEET_OHM = {"res_xhigh_po": 2000.0, "res_high_po": 320.0}  # rough sheets, enough to place a string's nodesets


def sheet_ohm(model: str) -> float:
    for kind, ohm in SHEET_OHM.items():
        if f"__{kind}_" in model:
            return ohm
    raise ValueError(f"string piece model {model} is neither res_xhigh_po nor res_high_po, so no nodeset is placed")


def string_nodesets(sizing: dict) -> list[str]:
    """A nodeset on every inner node of both strings, at its share of the string's top voltage at tt."""
    tt = sizing["corners"]["tt"]
    tops = {"rp": tt["core_ua"] * 1e-6 * sizing["core"]["r_p_ohm"], "rc": tt["vx_v"]}
    values = []
    for name, top in tops.items():
        links = string_links(sizing, name)
        ohms = [piece["l"] / piece["w"] * sheet_ohm(piece["model"])
                for _, _, piece in links]
        below = sum(ohms)
        for (_, lower, _), ohm in zip(links, ohms):
            below -= ohm
            if lower != sizing["strings"][name]["bottom"]:
                values.append(f"v(xdut.{lower.lower()})={format_number(round(top * below / sum(ohms), 4))}")
    return [".nodeset " + " ".join(values[start:start + 8]) for start in range(0, len(values), 8)]


def bench_parameters(sizing: dict, path: Path) -> Path:
    """Parameters that the ref benches read: the default trim code is the one sized for tt, the target the spec's,
    and a nodeset on every string node, because the solver can otherwise drive a string piece far outside its range."""
    path = Path(path)
    lines = [f"* generated by simbiasarray size from {sizing['spec']}",
             f".param default_code = {sizing['corners']['tt']['code']}",
             f".param target_ua = {sizing['trim']['target_ua']:g}",
             *string_nodesets(sizing)]
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="simbiasarray.netlist",
                                     description="rewrite the schematic netlists of a sized design from its sizing.json")
    parser.add_argument("build", type=Path, help="the design's build folder, which holds sizing.json")
    args = parser.parse_args(argv)
    path = args.build / "sizing.json"
    try:
        sizing = json.loads(path.read_text())
        paths = write_schematics(sizing, args.build / "netlist")
    except FileNotFoundError:
        print(f"{path}: not found; run simbiasarray size first", file=sys.stderr)
        return 2
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        print(f"{path}: not a sizing of simbiasarray size ({error!r}); run simbiasarray size again", file=sys.stderr)
        return 2
    for written in paths:
        print(f"wrote {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
