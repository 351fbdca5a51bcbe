from dataclasses import dataclass

from simbiasarray.spec import SpecError


class SizingError(SpecError):
    pass


# DEVICES
@dataclass(frozen=True)
class Fet:
    table: object
    table_w: float
    w: float
    l: float

    def scale(self) -> float:
        return self.w / self.table_w

    def id(self, temp, vgs, vds, vsb):
        return self.table.id(self.l, temp, vgs, vds, vsb) * self.scale()

    def vgs(self, temp, current, vds, vsb):
        return self.table.vgs_for_id(self.l, temp, current / self.scale(), vds, vsb)

    def small_signal(self, temp, vgs, vds, vsb) -> dict:
        scale = self.scale()
        return {
            "id": self.table.id(self.l, temp, vgs, vds, vsb) * scale,
            "gm": self.table.gm(self.l, temp, vgs, vds, vsb) * scale,
            "gds": self.table.gds(self.l, temp, vgs, vds, vsb) * scale,
            "gmbs": self.table.gmbs(self.l, temp, vgs, vds, vsb) * scale,
            "cgg": self.table.cgg(self.l, temp, vgs, vds, vsb) * scale,
        }

    def noise(self, temp, current) -> tuple[float, float]:
        white, flicker = self.table.noise(self.l, temp, current / self.scale())
        return white * self.scale(), flicker * self.scale()


def diode_vgs(fet: Fet, temp, current, offset=0.0) -> float:
    vgs = 1.0
    for _ in range(3):
        vgs = fet.vgs(temp, current, vgs, 0.0) + offset
    return vgs


@dataclass
class Corner:
    name: str
    nfet: object
    pfet: object
    resistors: object
    pnp: object
    table_w: dict
    cards: dict  # reading -> (tc1, tc2, tnom), simulator absent


# DESIGN
@dataclass
class Design:
    vdd: float
    vdd_min: float
    k: int
    nfet: dict
    pfet: dict
    bias: dict
    switch: dict
    m1: int = 2
    m5: int = 2
    m6: int = 2
    diode_units: int = 4  # PTAT diode MP2, CTAT diode MP4 and their mirrors
    out_ptat: int = 4
    out_ctat: int = 8

    def fet(self, corner: Corner, kind: str, units: float) -> Fet:
        unit = self.nfet if kind == "nfet" else self.pfet
        table = corner.nfet if kind == "nfet" else corner.pfet
        return Fet(table, corner.table_w[kind], units * unit["w"], unit["l"])
