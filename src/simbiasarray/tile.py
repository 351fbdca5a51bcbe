import json
import math
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .kit import kit_file, require_tool
from .netlist import PORTS, format_device, format_number, string_links
from .patterns import arrange, row_counts
from .spec import PNP, SpecError

GRID = 0.005
LAYERS = {
    "nwell": (64, 20),
    "hvi": (75, 20),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "met2_label": (69, 5),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
}
# implant and marker layers that the tiler spreads over each run of neighbouring units that carry them
ROW_FILL = [(93, 44), (94, 20), (125, 20), (75, 20), (86, 20), (79, 20)]
# Neighbouring resistor pieces are spaced for poly.9 (poly resistor to poly) and npc.2, because the
# 1.41 um res_high_po leaf leaves only 0.2 um of its rpm marker beside the poly.
RESISTOR_SPACE = {(66, 20): 0.48, (95, 20): 0.27}

TRACK_WIDTH = 0.32
TRACK_PITCH = 0.7
VIA1 = 0.15
VIA1_PAD = 0.32
VIA2 = 0.2
VIA2_PAD = 0.4
MET3_WIDTH = 0.4
RING_WIDTH = 0.5
RING_PIECE = 1.0
RING_GAP = 0.6
UNIT_SPACE = 0.5
BUS_PITCH = 1.0
CELL_GAP = 3.0
# The pnp's base is a low-voltage n-well on VSS, and the block places it beside the VDD wells of the
# thick-oxide pfets, which nwell.8 keeps 2.0 um from any low-voltage well (nwell.2a merges wells under
# 1.27 um). The tiler must hold this space itself, because Magic's full rules leave a pnp's base out of
# nwell.8 and the KLayout deck has no nwell.8.
BASE_WELL_SPACE = 2.0

RESISTOR_WIDTHS_UM = {  # the kit's fixed-width resistor subcircuits that a string may use
    "sky130_fd_pr__res_xhigh_po_0p35": 0.35,
    "sky130_fd_pr__res_xhigh_po_0p69": 0.69,
    "sky130_fd_pr__res_xhigh_po_1p41": 1.41,
    "sky130_fd_pr__res_xhigh_po_2p85": 2.85,
    "sky130_fd_pr__res_xhigh_po_5p73": 5.73,
    "sky130_fd_pr__res_high_po_0p35": 0.35,
    "sky130_fd_pr__res_high_po_0p69": 0.69,
    "sky130_fd_pr__res_high_po_1p41": 1.41,
    "sky130_fd_pr__res_high_po_2p85": 2.85,
    "sky130_fd_pr__res_high_po_5p73": 5.73,
}
# The kit's generators accept 0.5 um, but Magic's full rules flag that piece under P+ poly.1a,
# so the shortest piece tiled is one grid step longer.
RESISTOR_LENGTH_MIN_UM = 0.505
SEGMENTS = ["fixed", "bit0", "bit1", "bit2", "bit3"]


class TileError(SpecError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_up(value):
    return round(math.ceil(round(value / GRID, 6)) * GRID, 3)


def dbox(x0, y0, x1, y1):
    return db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


# LEAVES
FIXED_LEAVES = {
    "nfet_unit": "fet",
    "pfet_unit": "fet",
    "ptap_straight": "tap",
    "ptap_corner": "tap",
    "ntap_straight": "tap",
    "ntap_corner": "tap",
    "pnp_unit": "pnp",
}


@dataclass
class Leaf:
    name: str
    kind: str
    cell: db.Cell
    bbox: db.DBox
    diff: db.DBox
    terminals: dict
    layers: dict  # extent of each fill and spacing layer, None where the leaf has none


def resistor_leaf(piece: dict) -> str:
    model = piece["model"].removeprefix("sky130_fd_pr__")
    return f"{model}_l{format_number(piece['l']).replace('.', 'p')}"


def resistor_leaves(sizing) -> dict:
    leaves = {}
    for _, _, piece in string_links(sizing, "rp"):
        leaves.setdefault(resistor_leaf(piece), piece)
    return leaves


def run_magic(sizing, folder: Path, root: Path) -> dict:
    folder = folder.resolve()
    rc = kit_file("libs.tech/magic/sky130A.magicrc", TileError, "the Magic leaf cells")
    require_tool("magic", TileError)
    folder.mkdir(parents=True, exist_ok=True)
    units = sizing["units"]
    resistors = resistor_leaves(sizing)
    script = folder / "leaves_run.tcl"
    script.write_text(
        f"source {root / 'magic/leaves.tcl'}\n"
        f"set out {folder}\n"
        f"leaf_nfet nfet_unit $out {units['nfet']['w']} {units['nfet']['l']}\n"
        f"leaf_pfet pfet_unit $out {units['pfet']['w']} {units['pfet']['l']}\n"
        + "".join(f"leaf_resistor {name} $out {piece['model']} {piece['l']}\n" for name, piece in resistors.items())
        + f"leaf_tap ptap_straight $out p {RING_PIECE} {RING_WIDTH}\n"
        f"leaf_tap ptap_corner $out p {RING_WIDTH} {RING_WIDTH}\n"
        f"leaf_tap ntap_straight $out n {RING_PIECE} {RING_WIDTH}\n"
        f"leaf_tap ntap_corner $out n {RING_WIDTH} {RING_WIDTH}\n"
        "leaf_pnp pnp_unit $out\n"
        "quit -noprompt\n"
    )
    for stale in folder.glob("*.gds"):
        stale.unlink()
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
        cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    kinds = {**FIXED_LEAVES, **{name: "resistor" for name in resistors}}
    missing = [name for name in kinds if not (folder / f"{name}.gds").is_file()]
    if result.returncode != 0 or missing:
        raise TileError(f"Magic did not write the leaf cells {missing} (exit {result.returncode}); see {folder / 'magic.log'}")
    return kinds


def layer_box(layout: db.Layout, cell: db.Cell, layer) -> db.DBox:
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).bbox().to_dtype(layout.dbu)


def load_leaf(layout: db.Layout, path: Path, kind: str) -> Leaf:
    source = db.Layout()
    source.read(str(path))
    top = source.top_cell()
    cell = layout.create_cell(path.stem)
    cell.copy_tree(top)
    bbox = cell.dbbox()
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["met1"]))).merged()
    boxes = [p.bbox().to_dtype(layout.dbu) for p in metal.each()]
    diff = layer_box(layout, cell, (65, 20))
    terminals = {}
    if kind == "fet":
        if len(boxes) != 3:
            raise TileError(f"{path.name}: expected 3 metal1 terminals, found {len(boxes)}")
        gate = max(boxes, key=lambda b: b.top)
        rest = sorted((b for b in boxes if b is not gate), key=lambda b: b.left)
        terminals = {"s": rest[0], "d": rest[1], "g": gate}
    elif kind == "resistor":
        if len(boxes) != 2:
            raise TileError(f"{path.name}: expected 2 metal1 terminals, found {len(boxes)}")
        low, high = sorted(boxes, key=lambda b: b.bottom)
        terminals = {"bottom": low, "top": high}
    elif kind == "pnp":
        if len(boxes) != 3:
            raise TileError(f"{path.name}: expected 3 metal1 terminals, found {len(boxes)}")
        # the collector ring holds the base ring, which holds the emitter
        collector, base, emitter = sorted(boxes, key=lambda b: b.width(), reverse=True)
        terminals = {"c": collector, "b": base, "e": emitter}
    layers = {}
    for layer in [*ROW_FILL, *RESISTOR_SPACE]:
        extent = layer_box(layout, cell, layer)
        layers[layer] = None if extent.empty() else extent
    return Leaf(path.stem, kind, cell, bbox, diff, terminals, layers)


# DRAWING
@dataclass
class Unit:
    token: str
    leaf: Leaf
    nets: dict  # terminal to net, with the body under "b"
    model: str
    params: dict


@dataclass
class Array:
    name: str
    ports: list
    cell: db.Cell = None
    devices: list = field(default_factory=list)
    port_x: float = 0.0
    port_y: dict = field(default_factory=dict)


class Drawer:
    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*LAYERS[layer] if isinstance(layer, str) else layer)).insert(dbox(x0, y0, x1, y1))

    def via1(self, x, y):
        self.box("via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
        self.box("met1", x - VIA1_PAD / 2, y - VIA1_PAD / 2, x + VIA1_PAD / 2, y + VIA1_PAD / 2)
        self.box("met2", x - VIA1_PAD / 2, y - VIA1_PAD / 2, x + VIA1_PAD / 2, y + VIA1_PAD / 2)

    def via2(self, x, y):
        self.box("via2", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)
        self.box("met2", x - VIA2_PAD / 2, y - VIA2_PAD / 2, x + VIA2_PAD / 2, y + VIA2_PAD / 2)
        self.box("met3", x - VIA2_PAD / 2, y - VIA2_PAD / 2, x + VIA2_PAD / 2, y + VIA2_PAD / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def place(self, child: db.Cell, x, y, rotation=0):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rotation, False, db.DVector(snap(x), snap(y)))))


def draw_ring(draw: Drawer, straight: Leaf, corner: Leaf, x0, y0, x1, y1):
    """Closed ring whose inner edge is the box (x0, y0, x1, y1); the sides must be whole pieces."""
    w = RING_WIDTH
    nx = round((x1 - x0) / RING_PIECE)
    ny = round((y1 - y0) / RING_PIECE)
    for x, y in [(x0 - w, y0 - w), (x1, y0 - w), (x0 - w, y1), (x1, y1)]:
        draw.place(corner.cell, x, y)
    for i in range(nx):
        draw.place(straight.cell, x0 + i * RING_PIECE, y0 - w)
        draw.place(straight.cell, x0 + i * RING_PIECE, y1)
    for j in range(ny):
        # a quarter turn puts the piece's length along y and its width at negative x
        draw.place(straight.cell, x0, y0 + j * RING_PIECE, rotation=1)
        draw.place(straight.cell, x1 + w, y0 + j * RING_PIECE, rotation=1)


def resistor_gap(left: Leaf, right: Leaf) -> float:
    gap = 0.0
    for layer, space in RESISTOR_SPACE.items():
        if left.layers[layer] is None or right.layers[layer] is None:
            continue
        margin = (left.bbox.right - left.layers[layer].right) + (right.layers[layer].left - right.bbox.left)
        gap = max(gap, space - margin)
    return snap_up(gap)


def unit_origins(units) -> list:
    """Transistors sit on the diffusion pitch, resistors side by side; every unit's box shares the row's bottom."""
    bottom = min(unit.leaf.bbox.bottom for unit in units)
    first = units[0].leaf
    if first.kind == "fet":
        pitch = snap(first.diff.width() + UNIT_SPACE)
        xs = [snap(-first.diff.left + index * pitch) for index in range(len(units))]
    else:
        xs = [0.0]
        for previous, unit in zip(units, units[1:]):
            edge = xs[-1] + previous.leaf.bbox.right + resistor_gap(previous.leaf, unit.leaf)
            xs.append(snap(edge - unit.leaf.bbox.left))
    return [(x, snap(bottom - unit.leaf.bbox.bottom)) for x, unit in zip(xs, units)]


def fill_runs(draw: Drawer, placed):
    for layer in ROW_FILL:
        runs, joined = [], False
        for x, y, unit in placed:
            extent = unit.leaf.layers[layer]
            if extent is None:
                joined = False
                continue
            extent = extent.moved(db.DVector(x, y))
            if joined:
                runs[-1] = runs[-1] + extent
            else:
                runs.append(extent)
            joined = True
        for run in runs:
            draw.box(layer, run.left, run.bottom, run.right, run.top)


def build_array(layout, name, ports, units, supply, ring_straight, ring_corner, sides, well=False, marker=True):
    """Place a row of units, route every terminal to a metal2 track and draw the guard ring."""
    cell = layout.create_cell(name)
    draw = Drawer(layout, cell)
    array = Array(name, ports, cell)
    placed = []
    for (x, y), unit in zip(unit_origins(units), units):
        draw.place(unit.leaf.cell, x, y)
        placed.append((x, y, unit))
    row_left = min(x + unit.leaf.bbox.left for x, _, unit in placed)
    row_right = max(x + unit.leaf.bbox.right for x, _, unit in placed)
    row_bottom = min(y + unit.leaf.bbox.bottom for _, y, unit in placed)
    row_top = max(y + unit.leaf.bbox.top for _, y, unit in placed)

    # ROW FILL
    fill_runs(draw, placed)

    # TRACKS
    bottom_nets, top_nets = [], []
    for _, _, unit in placed:
        for terminal, net in routed(unit.nets).items():
            target = top_nets if sides[terminal] == "top" else bottom_nets
            if net not in target:
                target.append(net)
    for net in ports:
        if net not in bottom_nets and net not in top_nets:
            bottom_nets.append(net)
    if supply in bottom_nets:
        bottom_nets.remove(supply)
    bottom_nets.insert(0, supply)
    low = row_bottom - 0.5
    high = row_top + 0.5
    bottom_y = {net: snap(low - TRACK_WIDTH / 2 - k * TRACK_PITCH) for k, net in enumerate(bottom_nets)}
    top_y = {net: snap(high + TRACK_WIDTH / 2 + k * TRACK_PITCH) for k, net in enumerate(top_nets)}

    for x, y, unit in placed:
        for terminal, net in routed(unit.nets).items():
            box = unit.leaf.terminals[terminal].moved(db.DVector(x, y))
            cx = snap(box.center().x)
            if sides[terminal] == "top":
                track = top_y[net]
                draw.box("met1", cx - VIA1_PAD / 2, box.top - 0.1, cx + VIA1_PAD / 2, track)
            else:
                track = bottom_y[net]
                draw.box("met1", box.left, track, box.right, box.bottom + 0.1)
                draw.box("met1", cx - VIA1_PAD / 2, track, cx + VIA1_PAD / 2, track + VIA1_PAD / 2)
            draw.via1(cx, track)

    # RING
    inner_bottom = min(bottom_y.values()) - TRACK_WIDTH / 2 - RING_GAP
    inner_top = (max(top_y.values()) + TRACK_WIDTH / 2 if top_y else row_top) + RING_GAP
    inner_left = row_left - RING_GAP
    inner_right = row_right + RING_GAP
    span_x = RING_PIECE * -(-round((inner_right - inner_left) * 1000) // round(RING_PIECE * 1000))
    span_y = RING_PIECE * -(-round((inner_top - inner_bottom) * 1000) // round(RING_PIECE * 1000))
    inner_left = snap((inner_left + inner_right - span_x) / 2)
    inner_bottom = snap((inner_bottom + inner_top - span_y) / 2)
    inner_right = snap(inner_left + span_x)
    inner_top = snap(inner_bottom + span_y)
    draw_ring(draw, ring_straight, ring_corner, inner_left, inner_bottom, inner_right, inner_top)
    outer = dbox(inner_left - RING_WIDTH, inner_bottom - RING_WIDTH, inner_right + RING_WIDTH, inner_top + RING_WIDTH)

    # PORTS
    both = [net for net in top_nets if net in bottom_y]
    port_x = snap(outer.left - 1.0 - BUS_PITCH * len(both))
    track_right = snap(row_right)
    for net, y in list(bottom_y.items()) + list(top_y.items()):
        draw.box("met2", port_x, y - TRACK_WIDTH / 2, track_right, y + TRACK_WIDTH / 2)
    ring_x = snap(inner_left - RING_WIDTH / 2)
    draw.via1(ring_x, bottom_y[supply])
    for k, net in enumerate(both):
        x = snap(outer.left - 1.0 - BUS_PITCH * k)
        draw.via1(x, top_y[net])
        draw.via1(x, bottom_y[net])
        draw.box("met1", x - VIA1_PAD / 2, bottom_y[net], x + VIA1_PAD / 2, top_y[net])
    for net in ports:
        y = bottom_y.get(net, top_y.get(net))
        array.port_y[net] = y
        draw.label("met2_label", net, port_x + 0.2, y)
    array.port_x = port_x

    # WELL AND MARKER
    if well:
        draw.box("nwell", outer.left - 0.5, outer.bottom - 0.5, outer.right + 0.5, outer.top + 0.5)
    if marker:
        grow = 0.5 if well else 0.2
        draw.box("hvi", outer.left - grow, outer.bottom - grow, outer.right + grow, outer.top + grow)

    array.devices = list(enumerate(units))
    return array


# NETLISTS
PINS = {"fet": ["d", "g", "s", "b"], "resistor": ["bottom", "top", "b"], "pnp": ["c", "b", "e"]}


def array_netlist(array: Array, spec: str) -> str:
    lines = [f"* generated by simbiasarray tile from {spec}: every unit and dummy in placement order",
             f".subckt {array.name} {' '.join(array.ports)}"]
    for index, unit in array.devices:
        label = "D" if unit.token == "dummy" else unit.token.upper()
        nodes = [unit.nets[pin] for pin in PINS[unit.leaf.kind]]
        lines.append(format_device(f"X{label}_{index}", nodes, unit.model, unit.params))
    lines.append(f".ends {array.name}")
    return "\n".join(lines) + "\n"


def write_gds(layout: db.Layout, cell: db.Cell, path: Path):
    # klayout stamps the library and every cell with the time of writing unless told not to
    save = db.SaveLayoutOptions()
    save.format = "GDS2"
    save.gds2_write_timestamps = False
    save.add_cell(cell.cell_index())
    layout.write(str(path), save)


# CELLS
NFET_SIDES = {"s": "bottom", "d": "bottom", "g": "top", "b": "none"}
RES_SIDES = {"bottom": "bottom", "top": "top", "b": "none"}


def routed(nets):
    return {k: v for k, v in nets.items() if k != "b"}


def pair_nets(token):
    if token == "dummy":
        return {"d": "VSS", "g": "VSS", "s": "VSS", "b": "VSS"}
    if token == "m1":
        return {"d": "GN", "g": "GN", "s": "VSS", "b": "VSS"}
    return {"d": "GP", "g": "GN", "s": "S2", "b": "VSS"}


def mirror_nets(token):
    drains = {"mp1": "GN", "mp2": "GP", "mp3": "IREF"}
    if token == "dummy":
        return {"d": "VDD", "g": "VDD", "s": "VDD", "b": "VDD"}
    return {"d": drains[token], "g": "GP", "s": "VDD", "b": "VDD"}


def string_nets(links, dummies):
    """Pieces in series order with alternate ends up, so that each link is one track; dummies shorted to VSS."""
    pieces = []
    for index, (upper, lower, _) in enumerate(links):
        if index % 2 == 0:
            pieces.append({"bottom": upper, "top": lower, "b": "VSS"})
        else:
            pieces.append({"top": upper, "bottom": lower, "b": "VSS"})
    dummy = {"bottom": "VSS", "top": "VSS", "b": "VSS"}
    return [dict(dummy) for _ in range(dummies)] + pieces + [dict(dummy) for _ in range(dummies)]


def transistor_units(sequence, leaf, nets_of, unit):
    params = {"w": unit["w"], "l": unit["l"]}
    return [Unit(token, leaf, nets_of(token), unit["model"], params) for token in sequence]


def string_units(sizing, leaves, dummies):
    """Every piece of R_P in series order, with dummies of the end piece's own leaf at each end."""
    links = string_links(sizing, "rp")
    pieces = [piece for _, _, piece in links]
    row = [pieces[0]] * dummies + pieces + [pieces[-1]] * dummies
    tokens = ["dummy"] * dummies + ["rp"] * len(pieces) + ["dummy"] * dummies
    return [
        Unit(token, leaves[resistor_leaf(piece)], nets, piece["model"], {"l": piece["l"]})
        for token, piece, nets in zip(tokens, row, string_nets(links, dummies))
    ]


def pnp_model(sizing) -> str:
    return sizing["units"]["pnp"]["model"]


def build_pnp(layout, leaf: Leaf, model: str) -> Array:
    """The pnp leaf as a cell of its own, flat, so that its port labels are in its top cell."""
    cell = layout.create_cell("ref_pnp")
    cell.copy_shapes(leaf.cell)
    ports = PORTS["pnp"]
    unit = Unit("q", leaf, dict(zip(PINS["pnp"], ports)), model, {})
    return Array("ref_pnp", ports, cell, [(0, unit)])


def build_core(layout, arrays, order):
    cell = layout.create_cell("ref_core")
    draw = Drawer(layout, cell)
    nets = ["VDD", "VSS", "IREF", "GN", "GP", "S2"]
    y = 0.0
    offsets = {}
    for name in order:
        array = arrays[name]
        box = array.cell.dbbox()
        dy = snap(y - box.bottom)
        dx = snap(-array.port_x)
        draw.place(array.cell, dx, dy)
        offsets[name] = (dx, dy)
        y = dy + box.top + CELL_GAP
    bus_x = {net: snap(-1.5 - BUS_PITCH * k) for k, net in enumerate(nets)}
    reach = {net: [] for net in nets}
    for name in order:
        array = arrays[name]
        dx, dy = offsets[name]
        for net, py in array.port_y.items():
            x_port = array.port_x + dx
            yy = snap(py + dy)
            draw.box("met2", bus_x[net], yy - TRACK_WIDTH / 2, x_port + 0.4, yy + TRACK_WIDTH / 2)
            draw.via2(bus_x[net], yy)
            reach[net].append(yy)
    top = max(max(v) for v in reach.values() if v)
    bottom = min(min(v) for v in reach.values() if v)
    for net, ys in reach.items():
        if not ys:
            continue
        x = bus_x[net]
        lo, hi = min(ys), max(ys)
        if net in ("VDD", "VSS", "IREF"):
            lo, hi = min(lo, bottom), max(hi, top)
        draw.box("met3", x - MET3_WIDTH / 2, lo - VIA2_PAD / 2, x + MET3_WIDTH / 2, hi + VIA2_PAD / 2)
        if net in ("VDD", "VSS", "IREF"):
            draw.label("met3_label", net, x, (lo + hi) / 2)
            draw.box("met3_pin", x - MET3_WIDTH / 2, lo - VIA2_PAD / 2, x + MET3_WIDTH / 2, hi + VIA2_PAD / 2)
    return cell


def tile(sizing: dict, out: Path, root: Path, pattern: str, dummies: int, spec: str):
    # ROWS
    counts = sizing["counts"]
    pair_sequence = arrange(row_counts(counts, "ref_pair"), pattern, dummies)
    mirror_sequence = arrange(row_counts(counts, "ref_mirror"), pattern, dummies)

    # LEAVES
    leaves_dir = out / "leaves"
    kinds = run_magic(sizing, leaves_dir, root)
    layout = db.Layout()
    layout.dbu = 0.001
    leaves = {name: load_leaf(layout, leaves_dir / f"{name}.gds", kind) for name, kind in kinds.items()}

    # ARRAYS
    units = sizing["units"]
    pair = build_array(layout, "ref_pair", ["GN", "GP", "S2", "VSS"],
                       transistor_units(pair_sequence, leaves["nfet_unit"], pair_nets, units["nfet"]),
                       "VSS", leaves["ptap_straight"], leaves["ptap_corner"], NFET_SIDES)
    mirror = build_array(layout, "ref_mirror", ["GP", "GN", "IREF", "VDD"],
                         transistor_units(mirror_sequence, leaves["pfet_unit"], mirror_nets, units["pfet"]),
                         "VDD", leaves["ntap_straight"], leaves["ntap_corner"], NFET_SIDES, well=True)
    rp = build_array(layout, "ref_rp", ["S2", "VSS"], string_units(sizing, leaves, dummies),
                     "VSS", leaves["ptap_straight"], leaves["ptap_corner"], RES_SIDES)
    arrays = {"ref_pair": pair, "ref_mirror": mirror, "ref_rp": rp}
    core = build_core(layout, arrays, ["ref_rp", "ref_pair", "ref_mirror"])
    pnp = build_pnp(layout, leaves["pnp_unit"], pnp_model(sizing))

    # FILES
    design = out / "ref"
    (design / "array").mkdir(parents=True, exist_ok=True)
    for name, array in arrays.items():
        write_gds(layout, array.cell, design / f"{name}.gds")
    write_gds(layout, core, design / "ref_core.gds")
    write_gds(layout, pnp.cell, design / "ref_pnp.gds")
    for name, array in {**arrays, "ref_pnp": pnp}.items():
        (design / "array" / f"{name}.spice").write_text(array_netlist(array, spec))
    core_lines = [f"* generated by simbiasarray tile from {spec}",
                  ".subckt ref_core VDD VSS IREF",
                  "Xpair GN GP S2 VSS ref_pair",
                  "Xmirror GP GN IREF VDD ref_mirror",
                  "Xrp S2 VSS ref_rp",
                  ".ends ref_core"]
    (design / "array" / "ref_core.spice").write_text("\n".join(core_lines) + "\n")
    return design


# SIZING FILE
SIZING_KEYS = {
    "units": ["nfet", "pfet"],
    "counts": ["m1", "m2", "mp1", "mp2", "mp3"],
    "strings": ["rp"],
}
UNIT_KEYS = ["model", "w", "l"]
STRING_KEYS = ["top", "bottom", "pieces"]
PIECE_KEYS = ["model", "w", "l", "segment"]
STRING_ENDS = {"top": "S2", "bottom": "VSS"}  # ports of ref_rp


def missing_keys(sizing) -> list:
    if not isinstance(sizing, dict):
        return ["everything"]
    missing = []
    for section, keys in SIZING_KEYS.items():
        found = sizing.get(section)
        if not isinstance(found, dict):
            missing.append(section)
            continue
        missing += [f"{section}.{key}" for key in keys if key not in found]
    units = sizing.get("units")
    if isinstance(units, dict):
        for kind in SIZING_KEYS["units"]:
            if isinstance(units.get(kind), dict):
                missing += [f"units.{kind}.{key}" for key in UNIT_KEYS if key not in units[kind]]
        if not (isinstance(units.get("pnp"), dict) and "model" in units["pnp"]):
            missing.append("units.pnp.model")
    strings = sizing.get("strings")
    if isinstance(strings, dict) and "rp" in strings and not isinstance(strings["rp"], dict):
        missing.append("strings.rp as a table")
    elif isinstance(strings, dict) and "rp" in strings:
        string = strings["rp"]
        missing += [f"strings.rp.{key}" for key in STRING_KEYS if key not in string]
        pieces = string.get("pieces")
        if "pieces" in string and (not isinstance(pieces, list) or not pieces):
            missing.append("strings.rp.pieces as a list of at least one piece")
        elif isinstance(pieces, list):
            for index, piece in enumerate(pieces):
                if not isinstance(piece, dict):
                    missing.append(f"strings.rp.pieces[{index}]")
                    continue
                missing += [f"strings.rp.pieces[{index}].{key}" for key in PIECE_KEYS if key not in piece]
    return missing


def is_number(value) -> bool:
    return isinstance(value, int | float) and not isinstance(value, bool) and math.isfinite(value)


def bad_values(sizing) -> list:
    bad = []
    for name in SIZING_KEYS["counts"]:
        count = sizing["counts"][name]
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            bad.append(f"counts.{name} = {count!r} is not a whole number of at least 1")
    string = sizing["strings"]["rp"]
    for end, net in STRING_ENDS.items():
        if string[end] != net:
            bad.append(f"strings.rp.{end} = {string[end]!r} is not {net!r}, the ref_rp port at that end")
    for index, piece in enumerate(string["pieces"]):
        key = f"strings.rp.pieces[{index}]"
        width = RESISTOR_WIDTHS_UM.get(piece["model"])
        if width is None:
            bad.append(f"{key}.model = {piece['model']!r} is not one of the kit's fixed-width "
                       "res_xhigh_po or res_high_po subcircuits")
        elif not is_number(piece["w"]) or not math.isclose(piece["w"], width, rel_tol=1e-9):
            bad.append(f"{key}.w = {piece['w']!r} is not the {width} um width of {piece['model']}")
        if not is_number(piece["l"]) or piece["l"] < RESISTOR_LENGTH_MIN_UM:
            bad.append(f"{key}.l = {piece['l']!r} is not a length of at least {RESISTOR_LENGTH_MIN_UM} um, "
                       "the shortest piece that passes Magic's P+ poly.1a")
        if piece["segment"] not in SEGMENTS:
            bad.append(f"{key}.segment = {piece['segment']!r} is not one of {', '.join(SEGMENTS)}")
    if pnp_model(sizing) != PNP:
        bad.append(f"units.pnp.model = {pnp_model(sizing)!r} is not {PNP}, the only pnp that the leaf draws")
    return bad


def main(args):
    out = Path(args.out)
    sizing_path = out / "ref" / "sizing.json"
    if args.design != "ref":
        raise TileError(f"tile {args.design}: not built yet (the switch's layout comes in the next release)")
    if not sizing_path.is_file():
        raise TileError(f"{sizing_path} not found: run 'simbiasarray size ref SPEC' first")
    try:
        sizing = json.loads(sizing_path.read_text())
    except json.JSONDecodeError as error:
        raise TileError(f"{sizing_path} is not valid JSON: {error}") from None
    missing = missing_keys(sizing)
    if missing:
        raise TileError(f"{sizing_path} lacks {', '.join(missing)}: run 'simbiasarray size ref SPEC' again")
    bad = bad_values(sizing)
    if bad:
        raise TileError(f"{sizing_path}: {'; '.join(bad)}: run 'simbiasarray size ref SPEC' again")
    root = Path.cwd()
    if not (root / "magic/leaves.tcl").is_file():
        raise TileError("magic/leaves.tcl not found: run tile from the project's root")
    design = tile(sizing, out, root, args.pattern, args.dummies, sizing.get("spec", "?"))
    print(f"tile: wrote {design}")
    return 0
