import argparse
import collections
import dataclasses
import json
import math
import os
import re
import sys
from pathlib import Path

from simbiasarray.corners import KitError, combined_card_at, device_card
from simbiasarray.corners import card_factor as factor  # the name the tests know
from simbiasarray.runner import SPICE_INIT, RunError, run_ngspice
from simbiasarray.window import POINTS, require_inside

MODELS = {
    "sky130_fd_pr__res_xhigh_po": "generic",
    "sky130_fd_pr__res_xhigh_po_0p35": "0p35",
    "sky130_fd_pr__res_xhigh_po_0p69": "0p69",
    "sky130_fd_pr__res_xhigh_po_1p41": "1p41",
    "sky130_fd_pr__res_xhigh_po_2p85": "2p85",
    "sky130_fd_pr__res_xhigh_po_5p73": "5p73",
}
MODEL_WORD = re.compile(rf"(?<![\w.$])({'|'.join(MODELS)})(?![\w.$])", re.I)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"{NUMBER}[a-zA-Z]*")
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", re.M)
SHAPE = "'XNAME R0 R1 BODY MODEL l=<um>' (the generic model also needs w=<um>)"

BENCHES = {"tempco": Path("benches/tempco.sp"), "dc": Path("benches/dc.sp")}
FIGURES = {
    "tempco": ("span_pct", "span_code0_pct", "span_code15_pct", "code"),
    "dc": ("idd_ua", "iref_ua", "iout1_ua", "iout2_ua", "ratio_out1", "ratio_out2", "code", "temp_c"),
}
CARDS = ("combined", "device")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")  # the values of SIGNOFF_PROCESS
RESISTOR_FILES = {"typ": "nom", "high": "high", "low": "low"}  # SIGNOFF_RES: the kit's parameters_res file
UNITS = ("_pct", "_ua", "_na", "_c")  # kept last when a figure is renamed for the device card
PROBE_VOLTS = 0.05  # small enough to leave the body's voltage coefficient out
NOMINAL_C = 27
HOT_C = 125
RUN_INIT = [*SPICE_INIT, "set numdgt=10"]


class CardError(RuntimeError):
    pass


# NETLIST

@dataclasses.dataclass(frozen=True)
class Instance:
    rows: tuple[int, ...]  # first physical line, then its continuation lines
    name: str
    nodes: tuple[str, ...]
    model: str
    params: tuple[tuple[str, str], ...]
    cell: str

    @property
    def suffix(self) -> str:
        return MODELS[self.model]

    @property
    def dummy(self) -> bool:
        return self.nodes[0].lower() == self.nodes[1].lower()

    @property
    def geometry(self) -> tuple:
        return self.model, self.params


@dataclasses.dataclass
class Netlist:
    path: Path
    lines: list[str]
    instances: list[Instance]
    calls: dict[str, list[str]]  # cell: the subcircuits that it instantiates, once per instance


def statements(lines: list[str]) -> list[tuple[tuple[int, ...], str]]:
    # A '+' line continues the statement before it, across comment lines, as ngspice reads it
    found = []
    for index, line in enumerate(lines):
        text = re.sub(r"(\s\$\s|;).*$", "", line).strip()
        if text.startswith("+") and found:
            rows, before = found[-1]
            found[-1] = ((*rows, index), f"{before} {text[1:].strip()}")
        elif text and not text.startswith("*"):
            found.append(((index,), text))
    return found


def cell_statements(lines: list[str]):
    """Each statement with the subcircuit it stands in, '' outside any."""
    cell = ""
    for rows, statement in statements(lines):
        words = statement.split()
        first = words[0].lower()
        if first == ".subckt":
            cell = words[1].lower() if len(words) > 1 else ""
        elif first == ".ends":
            cell = ""
        else:
            yield rows, statement, cell


def garbled(path: Path, rows: tuple[int, ...], statement: str, problem: str) -> CardError:
    return CardError(f"{path}:{rows[0] + 1}: {statement!r} {problem}; write a res_xhigh_po instance as {SHAPE}")


def instance(path: Path, rows: tuple[int, ...], statement: str, cell: str) -> Instance:
    words = [word for word in re.sub(r"\s*=\s*", "=", statement).split() if word.lower() != "params:"]
    positional = [word for word in words[1:] if "=" not in word]
    if not positional or positional[-1].lower() not in MODELS:
        raise garbled(path, rows, statement, "names a res_xhigh_po but not as its model after the nodes")
    model, nodes = positional[-1].lower(), tuple(positional[:-1])
    if len(nodes) != 3:
        raise garbled(path, rows, statement, f"has {len(nodes)} nodes, and a res_xhigh_po takes three (r0 r1 sub)")
    pairs = [word.split("=", 1) for word in words[1:] if "=" in word]
    params = {key.lower(): value for key, value in pairs}
    if len(params) != len(pairs):
        raise garbled(path, rows, statement, "gives a parameter twice")
    needed = ("w", "l") if model == "sky130_fd_pr__res_xhigh_po" else ("l",)
    for key in needed:
        if key not in params:
            raise garbled(path, rows, statement, f"gives no {key}=")
    for key, value in params.items():
        if not VALUE.fullmatch(value):
            raise garbled(path, rows, statement, f"gives {key}={value}, which is not a number")
    return Instance(rows, words[0], nodes, model, tuple(sorted(params.items())), cell)


def read_netlist(path: Path) -> Netlist:
    path = Path(path)
    if not path.is_file():
        raise CardError(f"netlist {path} not found; signoff hands it over as $SIGNOFF_NETLIST")
    lines = path.read_text().splitlines()
    instances, calls = [], collections.defaultdict(list)
    for rows, statement, cell in cell_statements(lines):
        first = statement.split()[0].lower()
        if first.startswith("x") and MODEL_WORD.search(statement):
            instances.append(instance(path, rows, statement, cell))
        elif first.startswith("x"):
            positional = [word for word in re.sub(r"\s*=\s*", "=", statement).split() if "=" not in word]
            calls[cell].append(positional[-1].lower())
    return Netlist(path, lines, instances, dict(calls))


def line_count(lines: list[str]) -> int:
    """Model names of res_xhigh_po on element lines, counted apart from the statement parser."""
    return sum(len(MODEL_WORD.findall(line)) for line in lines if line.strip()[:1] not in ("*", "."))


# COUNTS

def circuit_counts(netlist: Netlist, cell: str) -> collections.Counter:
    defined = {words[1].lower() for words in (line.split() for line in netlist.lines)
               if len(words) > 1 and words[0].lower() == ".subckt"}
    if cell.lower() not in defined:
        raise CardError(f"{netlist.path} defines no .subckt {cell}; pass the cell of the bench with --cell")
    own = collections.defaultdict(list)
    for each in netlist.instances:
        own[each.cell].append(each)

    def count(name: str, path: tuple[str, ...]) -> collections.Counter:
        if name in path:
            raise CardError(f"{netlist.path}: subcircuit {name} instantiates itself through {' '.join(path)}")
        found = collections.Counter()
        for each in own[name]:
            found[each.suffix] += 1
            found["dummies"] += each.dummy
        for called in netlist.calls.get(name, []):
            if called in defined:
                found += count(called, (*path, name))
        return found

    return count(cell.lower(), ())


def sized_count(path: Path) -> int:
    path = Path(path)
    if not path.is_file():
        raise CardError(f"sizing {path} not found; run 'simbiasarray size ref specs/ibias_5u.toml' or pass --sizing")
    try:
        strings = json.loads(path.read_text())["strings"]
        pieces = [piece["model"] for name in ("rp", "rc") for piece in strings[name]["pieces"]]
    except (ValueError, KeyError, TypeError) as error:
        raise CardError(f"{path}: no strings.rp and strings.rc pieces with their model ({error!r}); rerun simbiasarray size") from None
    return sum(model.lower() in MODELS for model in pieces)


def check_counts(netlist: Netlist, counts: collections.Counter, sized: int, sizing: Path) -> None:
    independent = line_count(netlist.lines)
    if len(netlist.instances) != independent:
        raise CardError(f"{netlist.path}: {len(netlist.instances)} res_xhigh_po instance lines were read for replacing, "
                        f"and the file names the model {independent} times; fix the lines that the parser missed")
    replaced = sum(counts[suffix] for suffix in MODELS.values())
    if replaced - counts["dummies"] != sized:
        raise CardError(f"{netlist.path}: {replaced - counts['dummies']} res_xhigh_po instances that are no dummy, "
                        f"and {sizing} has {sized} in its strings; regenerate the netlist or the sizing")


def count_lines(counts: collections.Counter) -> list[str]:
    lines = [f"replaced = {sum(counts[suffix] for suffix in MODELS.values())}"]
    lines += [f"replaced_{suffix} = {counts[suffix]}" for suffix in MODELS.values()]
    return [*lines, f"dummies = {counts['dummies']}"]


# CARDS

def card_of(name: str, resistors: tuple[str, str]) -> tuple[float, float, float]:
    try:
        return combined_card_at(*resistors) if name == "combined" else device_card()
    except KitError as error:
        raise CardError(str(error)) from None


def model_name(name: str) -> str:
    return f"res_xhigh_{name}"


def model_card(name: str, card: tuple[float, float, float]) -> str:
    tc1, tc2, tnom = card
    return f".model {model_name(name)} r tc1={tc1:.9g} tc2={tc2:.9g} tnom={tnom:.9g}"


def device_name(name: str) -> str:
    unit = next((unit for unit in UNITS if name.endswith(unit)), "")
    return f"{name[:len(name) - len(unit)]}_device{unit}"


def card_line(each: Instance, ohms: float, name: str) -> str:
    return f"R{each.name} {each.nodes[0]} {each.nodes[1]} {ohms:.9g} {model_name(name)}"


def replaced(lines: list[str], swaps: dict[tuple[int, ...], str]) -> tuple[list[str], dict[int, int]]:
    """The lines with each statement, given by its rows, replaced by one line, and the new index of each first row."""
    first = {rows[0]: line for rows, line in swaps.items()}
    dropped = {row for rows in swaps for row in rows[1:]}
    kept, placed = [], {}
    for index, line in enumerate(lines):
        if index in first:
            placed[index] = len(kept)
            kept.append(first[index])
        elif index not in dropped:
            kept.append(line)
    return kept, placed


def substitute(netlist: Netlist, nominal: dict, name: str, card: tuple[float, float, float]) -> tuple[list[str], dict]:
    """The netlist's lines with each res_xhigh_po on the card, and the new line index of each instance."""
    swaps = {each.rows: card_line(each, nominal[each.geometry] / factor(card, NOMINAL_C), name) for each in netlist.instances}
    lines, placed = replaced(netlist.lines, swaps)
    return ([*lines, f"* res_xhigh_po on the {name} card", model_card(name, card)],
            {each: placed[each.rows[0]] for each in netlist.instances})


def statement_at(lines: list[str], index: int) -> str:
    rows = [lines[index]]
    for line in lines[index + 1:]:
        if not line.strip().startswith("+"):
            break
        rows.append(line.strip()[1:])
    return " ".join(part.strip() for part in rows)


# DECKS

def probe_deck(header: Path, netlist: Path, geometries: list[tuple], corner: str, temp: float = NOMINAL_C) -> str:
    # The netlist comes along for its options and parameters; none of its subcircuits is placed
    lines = [f"res_xhigh_po geometries at {temp:g} C, corner {corner}", f'.include "{header}"', f'.include "{netlist}"']
    for index, (model, params) in enumerate(geometries, start=1):
        values = " ".join(f"{key}={value}" for key, value in params)
        lines += [f"xgeometry{index} geometry{index} 0 0 {model} {values}", f"vgeometry{index} geometry{index} 0 dc {PROBE_VOLTS}"]
    lines += [".control", f"set temp = {temp:g}", "op"]
    for index in range(1, len(geometries) + 1):
        lines += [f"let ohm_{index} = {PROBE_VOLTS} / -i(vgeometry{index})", f"print ohm_{index}"]
    return "\n".join([*lines, ".endc", ".end", ""])


def ratio_deck(header: Path, copy: Path, statement: str) -> str:
    # The line keeps its name, value, model and parameters; only its terminals move to the probe's own nodes
    words = statement.split()
    terminals = 3 if words[0].lower().startswith("x") else 2
    line = " ".join([words[0], "ratio_a", *["0"] * (terminals - 1), *words[terminals + 1:]])
    return "\n".join([
        f"{HOT_C} C over {NOMINAL_C} C of one replaced res_xhigh_po line of {copy.name}",
        f'.include "{header}"',
        f'.include "{copy}"',
        line,
        f"vratio ratio_a 0 dc {PROBE_VOLTS}",
        ".control",
        f"set temp = {NOMINAL_C}",
        "op",
        f"let r_nominal = {PROBE_VOLTS} / -i(vratio)",
        "print r_nominal",
        f"set temp = {HOT_C}",
        "op",
        f"let r_hot = {PROBE_VOLTS} / -i(vratio)",
        "let ratio = r_hot / op1.r_nominal",
        "print r_hot ratio",
        ".endc",
        ".end",
        "",
    ])


def titled_deck(deck: Path, header: Path, netlist: Path, note: str, extra: tuple[str, ...] = ()) -> str:
    """A bench deck on the given netlist, its title line extended by the note."""
    if not deck.is_file():
        raise CardError(f"bench deck {deck} not found; run python3 benches/make_benches.py from the project's root")
    title, _, body = deck.read_text().partition("\n")
    return "\n".join([f"{title}, {note}", f'.include "{header}"', f'.include "{netlist}"', *extra, body])


def bench_deck(deck: Path, header: Path, copy: Path, name: str, bench: str) -> str:
    return titled_deck(deck, header, copy, f"res_xhigh_po on the {name} card ({bench}_card)")


# RUNS

def simulate(deck: str, folder: Path) -> str:
    _, log = run_ngspice(deck, folder, RUN_INIT)
    return log


def simulate_bench(deck: str, folder: Path) -> str:
    """A bench deck's run whose operating points, written to points.raw, all lie inside the DC window."""
    log = simulate(deck, folder)
    require_inside(Path(folder) / POINTS)
    return log


def figures(text: str, names: list[str], log: Path) -> dict[str, float]:
    found = collections.defaultdict(list)
    for name, value in FIGURE.findall(text):
        found[name.lower()].append(float(value))
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{log}: no line '{missing[0]} = number' ({len(missing)} of {len(names)} figures missing)")
    if twice := [name for name in names if len(found[name]) > 1]:
        values = ", ".join(f"{value:g}" for value in found[twice[0]])
        raise RunError(f"{log}: {twice[0]} is printed {len(found[twice[0]])} times ({values}); "
                       "the deck must print each figure once")
    if bad := [name for name in names if not math.isfinite(found[name][0])]:
        raise RunError(f"{log}: {bad[0]} = {found[bad[0]][0]} is not a finite number")
    return {name: found[name][0] for name in names}


def temperatures(text: str) -> list[float]:
    return [float(value) for value in re.findall(rf"Doing analysis at TEMP = ({NUMBER})", text)]


def nominal_resistances(netlist: Netlist, header: Path, corner: str, folder: Path, temp: float = NOMINAL_C) -> dict:
    geometries = sorted({each.geometry for each in netlist.instances})
    text = simulate(probe_deck(header, netlist.path.resolve(), geometries, corner, temp), folder)
    if temperatures(text) != [temp]:
        raise RunError(f"{folder / 'run.log'}: the probe ran at {temperatures(text)} C, not at {temp:g} C alone")
    found = figures(text, [f"ohm_{index}" for index in range(1, len(geometries) + 1)], folder / "run.log")
    ohms = dict(zip(geometries, found.values()))
    if bad := [geometry for geometry, value in ohms.items() if value <= 0]:
        raise RunError(f"{folder / 'run.log'}: {bad[0][0]} {bad[0][1]} measured {ohms[bad[0]]} Ohm")
    return ohms


def measured_ratio(header: Path, copy: Path, index: int, folder: Path) -> float:
    text = simulate(ratio_deck(header, copy, statement_at(copy.read_text().splitlines(), index)), folder)
    if temperatures(text) != [NOMINAL_C, HOT_C]:
        raise RunError(f"{folder / 'run.log'}: the ratio ran at {temperatures(text)} C, not {NOMINAL_C} then {HOT_C} C")
    return figures(text, ["ratio"], folder / "run.log")["ratio"]


# HEADER

def header_values(header: Path) -> tuple[float, float]:
    if not header.is_file():
        raise CardError(f"model header {header} not found; signoff hands it over as $SIGNOFF_HEADER")
    text = header.read_text()
    temps = re.findall(rf"(?im)^\.temp\s+({NUMBER})\s*$", text)
    supplies = re.findall(rf"(?im)^\.param\s+vdd\s*=\s*({NUMBER})\s*$", text)
    if len(temps) != 1 or len(supplies) != 1:
        raise CardError(f"{header}: expected one '.temp T' and one '.param vdd=V' line, found {len(temps)} and {len(supplies)}")
    return float(temps[0]), float(supplies[0])


def check_point(header: Path, temp: str | None, vdd: str | None) -> float:
    header_temp, header_vdd = header_values(header)
    for name, given, found in (("SIGNOFF_TEMP", temp, header_temp), ("SIGNOFF_VDD", vdd, header_vdd)):
        if given is not None and not math.isclose(float(given), found, abs_tol=1e-9):
            raise CardError(f"{header}: {name} is {given}, and the header sets {found:g}; the header must be this point's")
    return header_temp


# COMMAND

def run_card(bench: str, netlist_path: Path, header: Path, folder: Path, corner: str, sizing: Path, cell: str,
             resistors: tuple[str, str], temp: str | None = None, vdd: str | None = None, emit=print) -> dict[str, float]:
    run_temp = check_point(header, temp, vdd)
    netlist = read_netlist(netlist_path)
    counts = circuit_counts(netlist, cell)
    check_counts(netlist, counts, sized_count(sizing), sizing)
    for line in count_lines(counts):
        emit(line)
    folder.mkdir(parents=True, exist_ok=True)
    nominal = nominal_resistances(netlist, header, corner, folder / "probe")
    probed = next((each for each in netlist.instances if not each.dummy), None)
    if probed is None:
        raise CardError(f"{netlist.path}: every res_xhigh_po is a dummy, so no ratio can be measured")
    results = {}
    for name in CARDS:
        card = card_of(name, resistors)
        lines, placed = substitute(netlist, nominal, name, card)
        copy = folder / f"{netlist_path.stem}_{name}.spice"
        copy.write_text("\n".join(lines) + "\n")
        text = simulate_bench(bench_deck(BENCHES[bench], header, copy, name, bench), folder / f"{bench}_{name}")
        found = figures(text, list(FIGURES[bench]), folder / f"{bench}_{name}" / "run.log")
        if bench == "dc" and not math.isclose(found["temp_c"], run_temp, abs_tol=0.01):
            raise RunError(f"{folder / f'{bench}_{name}' / 'run.log'}: the deck ran at {found['temp_c']:g} C, not at {run_temp:g} C")
        results |= {figure if name == "combined" else device_name(figure): value for figure, value in found.items()}
        results[f"ratio_{name}"] = measured_ratio(header, copy, placed[probed], folder / f"ratio_{name}")
    for figure, value in results.items():
        emit(f"{figure} = {value:.9g}")
    return results


def required(environment: dict, name: str, bench: str) -> str:
    if not environment.get(name):
        raise CardError(f"{name} is not set; run this as a signoff bench (signoff sim signoff/ref.toml {bench}) or set it")
    return environment[name]


def chosen(environment: dict, name: str, values: tuple[str, ...], key: str, bench: str) -> str:
    given = environment.get(name, "")
    if given not in values:
        state = f"is {given!r}" if given else "is not set"
        raise CardError(f"{name} {state}, and it takes one of {', '.join(values)} (the corner's {key} key); "
                        f"run this as a signoff bench (signoff sim signoff/ref.toml {bench}) or set it")
    return given


def resistor_setting(environment: dict, bench: str) -> tuple[str, str]:
    """The kit's .lib section and parameters_res file of the corner that signoff runs."""
    process = chosen(environment, "SIGNOFF_PROCESS", PROCESSES, "process", bench)
    res = chosen(environment, "SIGNOFF_RES", tuple(RESISTOR_FILES), "res", bench)
    return process, RESISTOR_FILES[res]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m simbiasarray.card",
                                     description="Runs a ref bench with each res_xhigh_po on the combined and the device card")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--sizing", type=Path, default=Path("build/ref/sizing.json"))  # counts the sized res_xhigh_po
    parser.add_argument("--cell", default="ref")  # the subcircuit that the bench instantiates
    args = parser.parse_args(argv)
    bench = f"{args.bench}_card"
    return command("card", bench,
                   lambda *point: run_card(args.bench, *point[:4], args.sizing, args.cell,
                                           resistor_setting(os.environ, bench), *point[4:],
                                           emit=lambda line: print(line, flush=True)))


def command(label: str, bench: str, run) -> int:
    """Runs a command bench on what signoff hands over in the environment: 2 on bad input, 1 on a failed run."""
    environment = os.environ
    try:
        names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER")
        netlist, header, folder, corner = (required(environment, name, bench) for name in names)
        run(Path(netlist), Path(header).resolve(), Path(folder).resolve(), corner,
            environment.get("SIGNOFF_TEMP"), environment.get("SIGNOFF_VDD"))
    except CardError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 2
    except RunError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
