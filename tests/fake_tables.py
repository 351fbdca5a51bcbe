import math

from scipy.optimize import brentq

from simbiasarray.sizing.devices import Corner

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
TABLE_W = 5.0


class SquareLawTable:
    """Square-law MOS table with the MosTable interface, for solver tests with a closed form."""

    def __init__(self, ucox=200e-6, vth=0.7, body=0.0, lam=0.0, tc_vth=0.0, width=TABLE_W):
        self.ucox, self.vth0, self.body, self.lam, self.tc_vth, self.width = ucox, vth, body, lam, tc_vth, width

    def vth(self, l, temp, vgs, vds, vsb):
        return self.vth0 + self.body * (math.sqrt(0.7 + vsb) - math.sqrt(0.7)) + self.tc_vth * (temp - 27)

    def id(self, l, temp, vgs, vds, vsb):
        overdrive = vgs - self.vth(l, temp, vgs, vds, vsb)
        beta = self.ucox * self.width / l
        if overdrive <= 0:
            return 1e-15 * math.exp(overdrive / 0.05)
        if vds >= overdrive:
            return 0.5 * beta * overdrive**2 * (1 + self.lam * vds)
        return beta * (overdrive - vds / 2) * vds * (1 + self.lam * vds)

    def derivative(self, l, temp, vgs, vds, vsb, which):
        step = 1e-5
        args = [vgs, vds, vsb]
        up, down = list(args), list(args)
        up[which] += step
        down[which] -= step
        return (self.id(l, temp, *up) - self.id(l, temp, *down)) / (2 * step)

    def gm(self, l, temp, vgs, vds, vsb):
        return self.derivative(l, temp, vgs, vds, vsb, 0)

    def gds(self, l, temp, vgs, vds, vsb):
        return self.derivative(l, temp, vgs, vds, vsb, 1)

    def gmbs(self, l, temp, vgs, vds, vsb):
        return self.derivative(l, temp, vgs, vds, vsb, 2)

    def cgg(self, l, temp, vgs, vds, vsb):
        return 3e-15 * self.width * l

    def vgs_for_id(self, l, temp, current, vds, vsb):
        return brentq(lambda vgs: self.id(l, temp, vgs, vds, vsb) - current, -1.0, 3.3, xtol=1e-12)

    def noise(self, l, temp, current):
        vgs = self.vgs_for_id(l, temp, current, 1.0, 0.0)
        gm = self.gm(l, temp, vgs, 1.0, 0.0)
        return 4 * BOLTZMANN * (temp + 273.15) * 2 / 3 * gm, 0.0


class LinearResistors:
    """Resistor table with a head and a sheet per model, flat over temperature."""

    def __init__(self, sheets=None, head=200.0, tc=0.0):
        self.sheets = sheets or {"sky130_fd_pr__res_xhigh_po_0p35": 2000.0, "sky130_fd_pr__res_high_po_1p41": 325.0}
        self.head, self.tc = head, tc

    def ohm(self, model, length, temp):
        width = float(model.rsplit("_", 1)[1].replace("p", "."))
        return (self.head + self.sheets[model] * length / width) * (1 + self.tc * (temp - 27))

    def fit(self, model, temp):
        return self.ohm(model, 0.0, temp), self.ohm(model, 1.0, temp) - self.ohm(model, 0.0, temp)


class DiodePnp:
    """Ideal pnp whose Vbe falls by about 2 mV/K at a microampere."""

    def __init__(self, saturation=7e-18, gap=1.12):
        self.saturation, self.gap = saturation, gap

    def vbe(self, temp, emitter_current, reading="combined"):
        kelvin = temp + 273.15
        thermal = BOLTZMANN * kelvin / CHARGE
        scale = (kelvin / 300.15) ** 3 * math.exp(self.gap * CHARGE / BOLTZMANN * (1 / 300.15 - 1 / kelvin))
        return thermal * math.log(emitter_current / (self.saturation * scale))


def fake_corner(name="tt", nfet=None, pfet=None, resistors=None, pnp=None) -> Corner:
    return Corner(
        name=name,
        nfet=nfet or SquareLawTable(),
        pfet=pfet or SquareLawTable(ucox=60e-6, vth=0.9),
        resistors=resistors or LinearResistors(),
        pnp=pnp or DiodePnp(),
        table_w={"nfet": TABLE_W, "pfet": TABLE_W},
        cards={"combined": (-2.47e-3, 2.7e-6, 25.0), "device": (-1.47e-3, 2.7e-6, 27.0)},
    )
