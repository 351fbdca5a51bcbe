#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

TEMPS = [-40, -10, 27, 60, 90, 125]
REFERENCE_TEMP = 27
OUTPUT_UA = 5.0
OUTPUTS = 3
TEMPCO_LIMIT_PCT = 20.0
RUNS = Path(__file__).resolve().parent.parent / "build" / "studies"

# CIRCUIT
# The PTAT core and the threshold-referenced loop share one deck. A 0 V source
# sits above each resistor so that its current and voltage can be read directly.
CIRCUIT = """vdd vdd 0 3.3
xp1 n1 n1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
xm1 n2 n2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xm2a n1 n2 ns 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xm2b n1 n2 ns 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xm2c n1 n2 ns 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xm2d n1 n2 ns 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
vsp ns np 0
{ptat_resistor}
xp3 y3 g3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
xp4 g3 g3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
xm5 y3 xx 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xm6 g3 y3 xx 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
vsc xx nc 0
{ctat_resistor}
.nodeset v(n1)=2.3 v(n2)=0.9 v(y3)=1.5 v(xx)=0.9 v(g3)=2.3"""

KIT_RESISTORS = {
    "ptat_resistor": "xrp np 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.41",
    "ctat_resistor": "xrc nc 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=80",
}

VECTORS = {"ptat_a": "i(vsp)", "ctat_a": "i(vsc)", "ptat_v": "v(np)", "ctat_v": "v(nc)"}


class StudyError(Exception):
    pass


# KIT
def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    library = combined / "sky130.lib.spice"
    models = combined / "continuous" / "models_resistors.spice"
    for path in (library, models):
        if not path.is_file():
            raise StudyError(f"{path} not found")
    return library, models


def card_coefficients(models):
    text = models.read_text()
    block = re.search(r"^\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?^\.ends", text, re.M | re.S)
    if not block:
        raise StudyError(f"no sky130_fd_pr__res_xhigh_po subcircuit in {models}")
    card = re.search(r"^\.model\s+resbody\s+r\s+(.*)$", block.group(0), re.M)
    if not card:
        raise StudyError(f"no resbody model card in {models}")
    fields = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", card.group(1)))
    missing = {"tc1", "tc2", "tnom"} - fields.keys()
    if missing:
        raise StudyError(f"resbody card in {models} lacks {', '.join(sorted(missing))}")
    return fields


# NGSPICE
def run(name, library, body, extra_control=""):
    folder = RUNS / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    probes = " ".join(VECTORS.values())
    deck = (f"card tc study, {name}\n.lib {library} tt\n{body}\n.control\n"
            f"foreach t {' '.join(map(str, TEMPS))}\n set temp=$t\n op\n"
            f" echo point $t $curplot\n print {probes}\nend\n{extra_control}.endc\n.end\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if errors:
        raise StudyError(f"{folder / 'run.log'}: {errors[0].strip()}")
    if result.returncode != 0:
        raise StudyError(f"ngspice exited {result.returncode} in {folder}")
    return parse_points(log, folder), log


def parse_points(log, folder):
    points = {}
    plots = set()
    analysis_temp = None
    current = None
    for line in log.splitlines():
        doing = re.match(r"Doing analysis at TEMP = (\S+)", line)
        if doing:
            analysis_temp = float(doing.group(1))
            continue
        point = re.match(r"point (\S+) (\S+)$", line)
        if point:
            temp = int(point.group(1))
            if analysis_temp is None or abs(analysis_temp - temp) > 1e-6:
                raise StudyError(f"{folder}: point {temp} C was simulated at {analysis_temp} C")
            if point.group(2) in plots:
                raise StudyError(f"{folder}: point {temp} C repeats plot {point.group(2)}, its op failed")
            plots.add(point.group(2))
            current = points.setdefault(temp, {})
            analysis_temp = None
            continue
        value = re.match(r"(\S+) = (\S+)$", line.strip())
        if value and current is not None:
            for key, vector in VECTORS.items():
                if value.group(1) == vector:
                    current[key] = float(value.group(2))
    for temp in TEMPS:
        found = points.get(temp, {})
        missing = [key for key in VECTORS if key not in found]
        if missing:
            raise StudyError(f"{folder}: point {temp} C lacks {', '.join(missing)}")
        if found["ptat_a"] <= 0 or found["ctat_a"] <= 0:
            raise StudyError(f"{folder}: point {temp} C has a loop that carries no current")
    return {key: np.array([points[t][key] for t in TEMPS]) for key in VECTORS}


def showmod_value(log, name):
    found = re.findall(rf"^\s*{name}\s+(\S+)\s*$", log, re.M)
    if not found:
        raise StudyError(f"showmod printed no {name} for the plain resistor")
    return float(found[-1])


# STUDY
def main():
    library, models = kit_paths()
    card = card_coefficients(models)
    kit, _ = run("card_tc_sum_kit", library, CIRCUIT.format(**KIT_RESISTORS))

    # Each plain resistor is scaled by the card's factor at 27 C so that it
    # matches the kit resistor there and only the temperature slope differs.
    reference = TEMPS.index(REFERENCE_TEMP)
    r_ptat = kit["ptat_v"][reference] / kit["ptat_a"][reference]
    r_ctat = kit["ctat_v"][reference] / kit["ctat_a"][reference]
    tnom = card["tnom"].strip("{}")
    scale = f"(1+card_tc1*({REFERENCE_TEMP}-{tnom})+card_tc2*({REFERENCE_TEMP}-{tnom})**2)"
    plain = {
        "ptat_resistor": f"rrp np 0 cardbody r={{{r_ptat:.6g}/{scale}}}",
        "ctat_resistor": f"rrc nc 0 cardbody r={{{r_ctat:.6g}/{scale}}}",
    }
    card_lines = (f".param card_tc1 = {card['tc1']}\n.param card_tc2 = {card['tc2']}\n"
                  f".model cardbody r tc1={{card_tc1}} tc2={{card_tc2}} tnom={tnom}")
    plain_body = CIRCUIT.format(**plain) + "\n" + card_lines
    tc, log = run("card_tc_sum_card", library, plain_body, "showmod rrp\n")
    tc1 = showmod_value(log, "tc1")
    tc2 = showmod_value(log, "tc2")

    ptat, ctat = kit["ptat_a"], kit["ctat_a"]
    weights, *_ = np.linalg.lstsq(np.vstack([ptat, ctat]).T, np.full(len(TEMPS), OUTPUT_UA * 1e-6), rcond=None)
    cases = {}
    for name, data in (("kit", kit), ("card", tc)):
        total = weights[0] * data["ptat_a"] + weights[1] * data["ctat_a"]
        resistance = data["ptat_v"] / data["ptat_a"]
        cases[name] = {"data": data, "sum": total, "r_ptat": resistance,
                       "span": (total.max() - total.min()) / total[reference] * 100}

    print(f"card resbody  tc1 {tc1:.6g} /K  tc2 {tc2:.6g} /K2  tnom {tnom} C")
    print(f"27 C resistors  R_P {r_ptat:.1f} ohm  R_C {r_ctat:.1f} ohm")
    print(f"weights  PTAT {weights[0]:.4f}  CTAT {weights[1]:.4f}  (fitted on kit)")
    print()
    print(f"{'temp C':>6}  {'kit PTAT':>9} {'kit CTAT':>9} {'kit sum':>9}"
          f"  {'card PTAT':>9} {'card CTAT':>9} {'card sum':>9}  uA")
    for index, temp in enumerate(TEMPS):
        row = []
        for name in ("kit", "card"):
            case = cases[name]
            row.append(f"{case['data']['ptat_a'][index] * 1e6:9.4f} {case['data']['ctat_a'][index] * 1e6:9.4f}"
                       f" {case['sum'][index] * 1e6:9.4f}")
        print(f"{temp:6d}  {row[0]}  {row[1]}")
    print()
    for name in ("kit", "card"):
        verdict = "over" if cases[name]["span"] > TEMPCO_LIMIT_PCT else "within"
        print(f"{name:4} sum span -40 to 125 C  {cases[name]['span']:.2f} % of 27 C ({verdict} {TEMPCO_LIMIT_PCT:g} %)")
    for temp in (TEMPS[0], TEMPS[-1]):
        index = TEMPS.index(temp)
        for name in ("kit", "card"):
            case = cases[name]
            ratios = [case["data"]["ptat_a"], case["data"]["ctat_a"], case["sum"], case["r_ptat"]]
            ptat_r, ctat_r, sum_r, res_r = (values[index] / values[reference] for values in ratios)
            print(f"{name:4} {temp:4d} C over 27 C  PTAT {ptat_r:.4f}  CTAT {ctat_r:.4f}  sum {sum_r:.4f}  R_P {res_r:.4f}")
    print()
    index = TEMPS.index(TEMPS[-1])
    for name in ("kit", "card"):
        case = cases[name]
        per_output = OUTPUT_UA * case["sum"][index] / case["sum"][reference]
        print(f"{name:4} outputs at {TEMPS[-1]} C  {OUTPUTS} x {per_output:.3f} = {OUTPUTS * per_output:.2f} uA"
              f"  ({OUTPUTS} x {OUTPUT_UA:g} uA at 27 C)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        sys.exit(f"card_tc_sum: {error}")
