import math
from dataclasses import dataclass, field

import numpy as np

from simbiasarray.sizing.devices import Corner, Design, Fet

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
CHARGE = 1.602176634e-19
NOISE_BAND = (10.0, 1.0e6)


# SMALL-SIGNAL NOISE
@dataclass
class Network:
    """Small-signal nodal model; nodes not listed are AC ground (VSS, VDD and held outputs)."""
    nodes: list
    fets: list = field(default_factory=list)  # (name, d, g, s, b, small-signal dict, white, flicker)
    resistors: list = field(default_factory=list)  # (name, a, b, ohm, white current density)
    outputs: list = field(default_factory=list)  # names of fets whose drain current is the output

    def matrix(self, omega: float) -> np.ndarray:
        index = {node: k for k, node in enumerate(self.nodes)}
        y = np.zeros((len(self.nodes), len(self.nodes)), dtype=complex)

        def add(row, column, value):
            if row in index and column in index:
                y[index[row], index[column]] += value

        for _, d, g, s, b, ss, _, _ in self.fets:
            for node, sign in ((d, 1), (s, -1)):
                add(node, g, sign * ss["gm"])
                add(node, d, sign * ss["gds"])
                add(node, b, sign * ss["gmbs"])
                add(node, s, -sign * (ss["gm"] + ss["gds"] + ss["gmbs"]))
            admittance = 1j * omega * ss["cgg"]
            add(g, g, admittance)
            add(g, s, -admittance)
            add(s, s, admittance)
            add(s, g, -admittance)
        for _, a, b, ohm, _ in self.resistors:
            conductance = 1 / ohm
            add(a, a, conductance)
            add(b, b, conductance)
            add(a, b, -conductance)
            add(b, a, -conductance)
        return y

    def output_current(self, voltages: dict) -> complex:
        total = 0j
        for name, d, g, s, b, ss, _, _ in self.fets:
            if name in self.outputs:
                def v(node):
                    return voltages.get(node, 0.0)
                total += ss["gm"] * (v(g) - v(s)) + ss["gds"] * (v(d) - v(s)) + ss["gmbs"] * (v(b) - v(s))
        return total

    def integrated(self, temp, band=NOISE_BAND, points=241) -> float:
        """Output current noise in A rms over the band."""
        index = {node: k for k, node in enumerate(self.nodes)}
        frequencies = np.geomspace(band[0], band[1], points)
        sources = [(name, d, s, white, flicker) for name, d, g, s, b, ss, white, flicker in self.fets]
        sources += [(name, a, b, white, 0.0) for name, a, b, ohm, white in self.resistors]
        density = np.zeros(points)
        for k, frequency in enumerate(frequencies):
            y = self.matrix(2 * math.pi * frequency)
            for name, a, b, white, flicker in sources:
                rhs = np.zeros(len(self.nodes), dtype=complex)
                if a in index:
                    rhs[index[a]] -= 1.0
                if b in index:
                    rhs[index[b]] += 1.0
                solved = np.linalg.solve(y, rhs) if len(self.nodes) else rhs
                voltages = {node: solved[index[node]] for node in self.nodes}
                gain = self.output_current(voltages) + (1.0 if name in self.outputs else 0.0)
                density[k] += abs(gain) ** 2 * (white + flicker / frequency)
        return float(math.sqrt(np.trapezoid(density, frequencies)))


def fet_entry(name, fet: Fet, temp, d, g, s, b, vgs, vds, vsb):
    ss = fet.small_signal(temp, vgs, vds, vsb)
    white, flicker = fet.noise(temp, ss["id"])
    return (name, d, g, s, b, ss, white, flicker)


def string_noise(corner: Corner, pieces: list, temp) -> tuple[float, float]:
    """Total ohm and parallel current noise of a string; the simulator gives res_xhigh_po no thermal noise."""
    ohms = [(corner.resistors.ohm(model, length, temp), "xhigh" not in model) for model, length in pieces]
    total = sum(ohm for ohm, _ in ohms)
    noisy = sum(ohm for ohm, has_noise in ohms if has_noise)
    return total, 4 * BOLTZMANN * (temp + KELVIN) * noisy / total**2


def ptat_fets(corner: Corner, design: Design, temp, state: dict, vdd) -> list:
    m1 = design.fet(corner, "nfet", design.m1)
    m2 = design.fet(corner, "nfet", design.m1 * design.k)
    diode = design.fet(corner, "pfet", design.diode_units)
    vs = state["vs"]
    return [
        fet_entry("M1", m1, temp, "GN", "GN", "0", "0", state["vgs1"], state["vgs1"], 0.0),
        fet_entry("M2", m2, temp, "GP", "GN", "S2", "0", state["vgs1"] - vs, state["vds2"], vs),
        fet_entry("MP1", diode, temp, "GN", "GP", "0", "0", state["vsg"], vdd - state["vgs1"], 0.0),
        fet_entry("MP2", diode, temp, "GP", "GP", "0", "0", state["vsg"], state["vsg"], 0.0),
    ]


def core_network(corner: Corner, design: Design, temp, state: dict, pieces: list, vdd,
                 out_units: int, out_vsd: float) -> Network:
    copy = design.fet(corner, "pfet", out_units)
    network = Network(nodes=["GN", "GP", "S2"], outputs=["MP3"])
    network.fets = [
        *ptat_fets(corner, design, temp, state, vdd),
        fet_entry("MP3", copy, temp, "OUT", "GP", "0", "0", state["vsg"], out_vsd, 0.0),
    ]
    ohm, white = string_noise(corner, pieces, temp)
    network.resistors = [("RP", "S2", "0", ohm, white)]
    return network


def block_network(corner: Corner, design: Design, temp, ptat: dict, ctat: dict, rp_pieces: list,
                  rc_pieces: list) -> Network:
    """IREF leg of the block: both loops and the leg's PTAT and CTAT mirror devices."""
    vdd = design.vdd
    m5 = design.fet(corner, "nfet", design.m5)
    m6 = design.fet(corner, "nfet", design.m6)
    diode = design.fet(corner, "pfet", design.diode_units)
    out_ptat = design.fet(corner, "pfet", design.out_ptat)
    out_ctat = design.fet(corner, "pfet", design.out_ctat)
    vx, ve, vy = ctat["vx"], ctat["ve"], ctat["vy"]
    network = Network(nodes=["GN", "GP", "S2", "X", "E", "Y", "G3"], outputs=["OUTP", "OUTC"])
    network.fets = [
        *ptat_fets(corner, design, temp, ptat, vdd),
        fet_entry("M5", m5, temp, "Y", "Y", "E", "0", vy - ve, vy - ve, ve),
        fet_entry("M6", m6, temp, "G3", "Y", "X", "0", vy - vx, ctat["vds6"], vx),
        fet_entry("MP3", diode, temp, "Y", "G3", "0", "0", ctat["vsg"], vdd - vy, 0.0),
        fet_entry("MP4", diode, temp, "G3", "G3", "0", "0", ctat["vsg"], ctat["vsg"], 0.0),
        fet_entry("OUTP", out_ptat, temp, "OUT", "GP", "0", "0", ptat["vsg"], ptat["vsg"], 0.0),
        fet_entry("OUTC", out_ctat, temp, "OUT", "G3", "0", "0", ctat["vsg"], ctat["vsg"], 0.0),
    ]
    rp_ohm, rp_white = string_noise(corner, rp_pieces, temp)
    rc_ohm, rc_white = string_noise(corner, rc_pieces, temp)
    network.resistors = [("RP", "S2", "0", rp_ohm, rp_white), ("RC", "X", "0", rc_ohm, rc_white),
                         pnp_entry(temp, ctat["i5"])]
    return network


def pnp_entry(temp, emitter_current):
    # base and collector on VSS leave the emitter junction, Vt / I_E to ground, with shot noise 2 q I_E
    thermal = BOLTZMANN * (temp + KELVIN) / CHARGE
    return ("Q1", "E", "0", thermal / emitter_current, 2 * CHARGE * emitter_current)


# VSTAR
def vstar(fet: Fet, temp, vgs, vds, vsb) -> float:
    ss = fet.small_signal(temp, vgs, vds, vsb)
    return 2 * ss["id"] / ss["gm"]


def core_vstars(corner: Corner, design: Design, temp, state: dict) -> dict:
    m1 = design.fet(corner, "nfet", design.m1)
    m2 = design.fet(corner, "nfet", design.m1 * design.k)
    diode = design.fet(corner, "pfet", design.diode_units)
    return {
        "vstar_m1_v": round(vstar(m1, temp, state["vgs1"], state["vgs1"], 0.0), 4),
        "vstar_m2_v": round(vstar(m2, temp, state["vgs1"] - state["vs"], state["vds2"], state["vs"]), 4),
        "vstar_mp_v": round(vstar(diode, temp, state["vsg"], state["vsg"], 0.0), 4),
    }
