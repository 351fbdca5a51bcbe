import argparse
import dataclasses
import math
import re
from pathlib import Path

from simbiasarray.card import (
    NUMBER, CardError, Netlist, cell_statements, check_counts, check_point, circuit_counts, command, figures,
    nominal_resistances, read_netlist, replaced, simulate_bench, sized_count, titled_deck,
)
from simbiasarray.runner import RunError

DECKS = {"kit": Path("benches/noise.sp"), "code": Path("benches/noise_code.sp")}
SWITCH_MODEL = "sky130_fd_pr__nfet_g5v0d10v5"
TRIM_PIN = re.compile(r"trim(\d+)", re.I)
POWER = re.compile(rf"^(onoise_total\S*)\s*=\s*({NUMBER}|[-+]?nan|[-+]?inf)\s*$", re.M | re.I)
COPIES = {  # copy: on switches as resistors, res_xhigh_po as plain resistors
    "switch_resistor": (True, False),
    "xhigh_plain": (False, True),
    "counted": (True, True),
}
CURRENT_TOLERANCE_PCT = 1.0  # IREF of a copy against the kit run, so that each copy holds the same operating point


# NETLIST

@dataclasses.dataclass(frozen=True)
class Switch:
    rows: tuple[int, ...]
    name: str
    drain: str
    source: str
    bit: int

    def on(self, code: int) -> bool:
        return bool(code >> self.bit & 1)


def read_switches(netlist: Netlist, cell: str) -> list[Switch]:
    """The trim switches of the cell: each nfet_g5v0d10v5 instance whose gate is a TRIM pin."""
    found = []
    for rows, statement, current in cell_statements(netlist.lines):
        words = statement.split()
        if current == cell.lower() and words[0].lower().startswith("x"):
            positional = [word for word in re.sub(r"\s*=\s*", "=", statement).split()[1:] if "=" not in word]
            if len(positional) == 5 and positional[-1].lower() == SWITCH_MODEL and TRIM_PIN.fullmatch(positional[1]):
                drain, gate, source = positional[:3]
                found.append(Switch(rows, words[0], drain, source, int(TRIM_PIN.fullmatch(gate)[1])))
    if not found:
        raise CardError(f"{netlist.path}: .subckt {cell} has no {SWITCH_MODEL} with its gate on a TRIM pin; "
                        "regenerate the netlist with simbiasarray size")
    return found


def switch_swaps(switches: list[Switch], code: int, ohms: dict[str, float]) -> dict:
    return {each.rows: f"R{each.name} {each.drain} {each.source} {ohms[each.name]:.9g}"
            for each in switches if each.on(code)}


def xhigh_swaps(netlist: Netlist, ohms: dict) -> dict:
    return {each.rows: f"R{each.name} {each.nodes[0]} {each.nodes[1]} {ohms[each.geometry]:.9g}"
            for each in netlist.instances}


# DECKS

def noise_deck(deck: Path, header: Path, netlist: Path, note: str, code: int | None = None) -> str:
    return titled_deck(deck, header, netlist, note, () if code is None else (f".param noise_code={code}",))


# RESULTS

@dataclasses.dataclass(frozen=True)
class Run:
    log: Path
    code: int
    temp_c: float
    iref_ua: float
    total: float  # integrated output noise power in A^2
    parts: dict[str, float]  # device vector: its share of the power in A^2
    conductances: dict[str, float]

    @property
    def irms_pct(self) -> float:
        return math.sqrt(self.total) / (self.iref_ua * 1e-6) * 100

    def share_pct(self, vectors: list[str]) -> float:
        missing = [vector for vector in vectors if vector not in self.parts]
        if missing:
            raise RunError(f"{self.log}: no line '{missing[0]} = number' in the integrated noise plot")
        return sum(self.parts[vector] for vector in vectors) / self.total * 100


def read_run(text: str, log: Path, switches: list[str] = ()) -> Run:
    found = figures(text, ["code", "temp_c", "iref_ua", *(f"gds_{name}" for name in switches)], log)
    code = found["code"]
    if code != int(code) or not 0 <= code < 16:
        raise RunError(f"{log}: code = {code:g} is not a trim code from 0 to 15")
    if found["iref_ua"] <= 0:
        raise RunError(f"{log}: iref_ua = {found['iref_ua']:g}, so the reference did not start")
    powers = {}
    for vector, value in POWER.findall(text):
        if vector.lower() in powers:
            raise RunError(f"{log}: {vector} is printed twice; the deck must run one noise analysis")
        powers[vector.lower()] = float(value)
    if "onoise_total" not in powers:
        raise RunError(f"{log}: no line 'onoise_total = number'; the noise analysis did not run")
    if bad := [vector for vector, value in powers.items() if not math.isfinite(value)]:
        raise RunError(f"{log}: {bad[0]} = {powers[bad[0]]} is not a finite number")
    total = powers.pop("onoise_total")
    if total <= 0:
        raise RunError(f"{log}: the integrated output noise power is {total:g} A^2, which is not positive, "
                       "so the kit's negative switch noise outweighs the rest")
    conductances = {name: found[f"gds_{name}"] for name in switches}
    return Run(log, int(code), found["temp_c"], found["iref_ua"], total, powers, conductances)


def device_vector(name: str) -> str:
    return f"onoise_total.m.xdut.{name.lower()}.m{SWITCH_MODEL}"


def resistor_vector(name: str) -> str:
    return f"onoise_total_r.xdut.r{name.lower()}"


def on_resistances(run: Run, switches: list[Switch]) -> dict[str, float]:
    ohms = {}
    for each in switches:
        if each.on(run.code):
            gds = run.conductances[each.name.lower()]
            if gds <= 0:
                raise RunError(f"{run.log}: gds_{each.name.lower()} = {gds:g} S, so the on switch has no on-resistance")
            ohms[each.name] = 1 / gds
    return ohms


def check_copy(copy: Run, kit: Run, name: str) -> None:
    if copy.code != kit.code:
        raise RunError(f"{copy.log}: the {name} copy ran at code {copy.code}, and the kit run at code {kit.code}")
    if not math.isclose(copy.temp_c, kit.temp_c, abs_tol=0.01):
        raise RunError(f"{copy.log}: the {name} copy ran at {copy.temp_c:g} C, and the kit run at {kit.temp_c:g} C")
    moved = abs(copy.iref_ua - kit.iref_ua) / kit.iref_ua * 100
    if moved > CURRENT_TOLERANCE_PCT:
        raise RunError(f"{copy.log}: IREF of the {name} copy is {copy.iref_ua:g} uA against {kit.iref_ua:g} uA in the kit "
                       f"run, {moved:.2f} % apart where at most {CURRENT_TOLERANCE_PCT:g} % is allowed; the replaced "
                       "resistors do not hold the operating point")


# COMMAND

def run_noise(netlist_path: Path, header: Path, folder: Path, corner: str, sizing: Path, cell: str,
              temp: str | None = None, vdd: str | None = None, emit=print) -> dict[str, float]:
    run_temp = check_point(header, temp, vdd)
    netlist = read_netlist(netlist_path)
    check_counts(netlist, circuit_counts(netlist, cell), sized_count(sizing), sizing)
    switches = read_switches(netlist, cell)
    folder.mkdir(parents=True, exist_ok=True)

    # KIT NETLIST AS IS
    deck = noise_deck(DECKS["kit"], header, netlist_path.resolve(), "kit netlist")
    log = simulate_bench(deck, folder / "kit")
    kit = read_run(log, folder / "kit" / "run.log", [each.name.lower() for each in switches])
    if not math.isclose(kit.temp_c, run_temp, abs_tol=0.01):
        raise RunError(f"{kit.log}: the deck ran at {kit.temp_c:g} C, not at {run_temp:g} C")
    on = [each for each in switches if each.on(kit.code)]
    results = {
        "code": kit.code,
        "temp_c": kit.temp_c,
        "iref_ua": kit.iref_ua,
        "irms_pct": kit.irms_pct,
        "switch_share_pct": kit.share_pct([device_vector(each.name) for each in on]),
    }

    # COPIES WITH PLAIN RESISTORS
    switch_ohms = on_resistances(kit, switches)
    xhigh_ohms = nominal_resistances(netlist, header, corner, folder / "probe", run_temp)
    for name, (switch, xhigh) in COPIES.items():
        swaps = {**(switch_swaps(switches, kit.code, switch_ohms) if switch else {}),
                 **(xhigh_swaps(netlist, xhigh_ohms) if xhigh else {})}
        copy = folder / f"{netlist_path.stem}_{name}.spice"
        copy.write_text("\n".join(replaced(netlist.lines, swaps)[0]) + "\n")
        deck = noise_deck(DECKS["code"], header, copy, f"{name.replace('_', ' ')} copy", kit.code)
        log = simulate_bench(deck, folder / name)
        run = read_run(log, folder / name / "run.log")
        check_copy(run, kit, name)
        results[f"irms_{name}_pct"] = run.irms_pct
        if name == "switch_resistor":
            results["switch_resistor_share_pct"] = run.share_pct([resistor_vector(each.name) for each in on])
        if name == "xhigh_plain":
            results["xhigh_share_pct"] = run.share_pct([resistor_vector(each.name) for each in netlist.instances])
    for each in on:
        emit(f"switch_ohm_{each.name.lower()} = {switch_ohms[each.name]:.9g}")
    for figure, value in results.items():
        emit(f"{figure} = {value:.9g}")
    return results


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m simbiasarray.noise",
                                     description="Output current noise of ref on the kit netlist and with plain resistors")
    parser.add_argument("--sizing", type=Path, default=Path("build/ref/sizing.json"))  # counts the sized res_xhigh_po
    parser.add_argument("--cell", default="ref")  # the subcircuit that the bench instantiates
    args = parser.parse_args(argv)
    return command("noise", "noise", lambda *point: run_noise(*point[:4], args.sizing, args.cell, *point[4:],
                                                              emit=lambda line: print(line, flush=True)))


if __name__ == "__main__":
    raise SystemExit(main())
