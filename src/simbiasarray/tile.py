import json
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .kit import kit_file, require_tool
from .netlist import format_device
from .spec import SpecError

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
# implant and marker layers that the tiler spreads over a whole row of units
ROW_FILL = [(93, 44), (94, 20), (125, 20), (75, 20)]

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


class TileError(SpecError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def dbox(x0, y0, x1, y1):
    return db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


# LEAVES
@dataclass
class Leaf:
    name: str
    cell: db.Cell
    bbox: db.DBox
    diff: db.DBox
    terminals: dict


def run_magic(sizing, folder: Path, root: Path):
    folder = folder.resolve()
    rc = kit_file("libs.tech/magic/sky130A.magicrc", TileError, "the Magic leaf cells")
    require_tool("magic", TileError)
    folder.mkdir(parents=True, exist_ok=True)
    units = sizing["units"]
    script = folder / "leaves_run.tcl"
    script.write_text(
        f"source {root / 'magic/leaves.tcl'}\n"
        f"set out {folder}\n"
        f"leaf_nfet nfet_unit $out {units['nfet']['w']} {units['nfet']['l']}\n"
        f"leaf_pfet pfet_unit $out {units['pfet']['w']} {units['pfet']['l']}\n"
        f"leaf_resistor rp_unit $out {units['rp']['l']}\n"
        f"leaf_tap ptap_straight $out p {RING_PIECE} {RING_WIDTH}\n"
        f"leaf_tap ptap_corner $out p {RING_WIDTH} {RING_WIDTH}\n"
        f"leaf_tap ntap_straight $out n {RING_PIECE} {RING_WIDTH}\n"
        f"leaf_tap ntap_corner $out n {RING_WIDTH} {RING_WIDTH}\n"
        "quit -noprompt\n"
    )
    for stale in folder.glob("*.gds"):
        stale.unlink()
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
        cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    missing = [n for n in LEAF_NAMES if not (folder / f"{n}.gds").is_file()]
    if result.returncode != 0 or missing:
        raise TileError(f"Magic did not write the leaf cells {missing} (exit {result.returncode}); see {folder / 'magic.log'}")


LEAF_NAMES = ["nfet_unit", "pfet_unit", "rp_unit", "ptap_straight", "ptap_corner", "ntap_straight", "ntap_corner"]


def load_leaf(layout: db.Layout, path: Path) -> Leaf:
    source = db.Layout()
    source.read(str(path))
    top = source.top_cell()
    cell = layout.create_cell(path.stem)
    cell.copy_tree(top)
    bbox = cell.dbbox()
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["met1"]))).merged()
    boxes = [p.bbox().to_dtype(layout.dbu) for p in metal.each()]
    diff = db.Region(cell.begin_shapes_rec(layout.layer(65, 20))).bbox().to_dtype(layout.dbu)
    terminals = {}
    if path.stem.endswith("fet_unit"):
        if len(boxes) != 3:
            raise TileError(f"{path.name}: expected 3 metal1 terminals, found {len(boxes)}")
        gate = max(boxes, key=lambda b: b.top)
        rest = sorted((b for b in boxes if b is not gate), key=lambda b: b.left)
        terminals = {"s": rest[0], "d": rest[1], "g": gate}
    elif path.stem == "rp_unit":
        if len(boxes) != 2:
            raise TileError(f"{path.name}: expected 2 metal1 terminals, found {len(boxes)}")
        low, high = sorted(boxes, key=lambda b: b.bottom)
        terminals = {"bottom": low, "top": high}
    return Leaf(path.stem, cell, bbox, diff, terminals)


# ARRAY PATTERNS
def common_centroid(counts: dict) -> list:
    half = []
    remaining = {name: n // 2 for name, n in counts.items()}
    middle = [name for name, n in counts.items() if n % 2]
    if len(middle) > 1:
        odd = ", ".join(f"{name}={counts[name]}" for name in middle)
        raise TileError(f"a common-centroid row can centre only one odd unit count, not {odd}")
    while any(remaining.values()):
        for name in sorted(remaining, key=lambda k: (counts[k], k)):
            if remaining[name]:
                half.append(name)
                remaining[name] -= 1
    return half + middle + half[::-1]


def interleaved(counts: dict) -> list:
    remaining = dict(counts)
    order = []
    while any(remaining.values()):
        for name in remaining:
            if remaining[name]:
                order.append(name)
                remaining[name] -= 1
    return order


def arrange(counts: dict, pattern: str, dummies: int) -> list:
    if pattern == "abba":
        body = common_centroid(counts)
    elif pattern == "abab":
        body = interleaved(counts)
    else:
        raise TileError(f"unknown pattern '{pattern}' (abba or abab)")
    if dummies < 0:
        raise TileError("the dummy count cannot be negative")
    return ["dummy"] * dummies + body + ["dummy"] * dummies


# DRAWING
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


def build_array(layout, name, ports, leaf: Leaf, sequence, nets_of, supply, ring_straight, ring_corner,
                sides, models, well=False, marker=True):
    """Place a row of units, route every terminal to a metal2 track and draw the guard ring."""
    cell = layout.create_cell(name)
    draw = Drawer(layout, cell)
    array = Array(name, ports, cell)
    width = leaf.diff.width()
    pitch = snap(width + UNIT_SPACE) if leaf.name.endswith("fet_unit") else snap(leaf.bbox.width())
    origin = -leaf.diff.left
    placed = []
    for index, token in enumerate(sequence):
        x = snap(origin + index * pitch)
        draw.place(leaf.cell, x, 0)
        nets = nets_of(index, token)
        placed.append((x, token, nets))
    row_left = min(x + leaf.bbox.left for x, _, _ in placed)
    row_right = max(x + leaf.bbox.right for x, _, _ in placed)

    # ROW FILL
    for layer in ROW_FILL:
        region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
        if not region.is_empty():
            cell.shapes(layout.layer(*layer)).insert(region.bbox())

    # TRACKS
    bottom_nets, top_nets = [], []
    for _, _, nets in placed:
        for terminal, net in nets.items():
            target = top_nets if sides[terminal] == "top" else bottom_nets
            if net not in target:
                target.append(net)
    for net in ports:
        if net not in bottom_nets and net not in top_nets:
            bottom_nets.append(net)
    if supply in bottom_nets:
        bottom_nets.remove(supply)
    bottom_nets.insert(0, supply)
    low = leaf.bbox.bottom - 0.5
    high = leaf.bbox.top + 0.5
    bottom_y = {net: snap(low - TRACK_WIDTH / 2 - k * TRACK_PITCH) for k, net in enumerate(bottom_nets)}
    top_y = {net: snap(high + TRACK_WIDTH / 2 + k * TRACK_PITCH) for k, net in enumerate(top_nets)}

    for x, token, nets in placed:
        for terminal, net in nets.items():
            box = leaf.terminals[terminal].moved(db.DVector(x, 0))
            cx = snap(box.center().x)
            if sides[terminal] == "top":
                y = top_y[net]
                draw.box("met1", cx - VIA1_PAD / 2, box.top - 0.1, cx + VIA1_PAD / 2, y)
            else:
                y = bottom_y[net]
                draw.box("met1", box.left, y, box.right, box.bottom + 0.1)
                draw.box("met1", cx - VIA1_PAD / 2, y, cx + VIA1_PAD / 2, y + VIA1_PAD / 2)
            draw.via1(cx, y)

    # RING
    inner_bottom = min(bottom_y.values()) - TRACK_WIDTH / 2 - RING_GAP
    inner_top = (max(top_y.values()) + TRACK_WIDTH / 2 if top_y else leaf.bbox.top) + RING_GAP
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

    for index, (x, token, nets) in enumerate(placed):
        array.devices.append((index, token, nets))
    return array


# NETLISTS
def array_netlist(array: Array, sizing, kind: str, spec: str) -> str:
    lines = [f"* generated by simbiasarray tile from {spec}: every unit and dummy in placement order",
             f".subckt {array.name} {' '.join(array.ports)}"]
    for index, token, nets in array.devices:
        label = "D" if token == "dummy" else token.upper()
        name = f"X{label}_{index}"
        if kind in ("nfet", "pfet"):
            unit = sizing["units"][kind]
            lines.append(format_device(name, [nets["d"], nets["g"], nets["s"], nets["b"]], unit["model"],
                                       {"w": unit["w"], "l": unit["l"]}))
        else:
            unit = sizing["units"]["rp"]
            lines.append(format_device(name, [nets["bottom"], nets["top"], nets["b"]], unit["model"], {"l": unit["l"]}))
    lines.append(f".ends {array.name}")
    return "\n".join(lines) + "\n"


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


def string_nets(sequence):
    """Series string from S2 to VSS through the active segments, alternating ends; dummies shorted to VSS."""
    active = [i for i, t in enumerate(sequence) if t != "dummy"]
    nets = {}
    for i, t in enumerate(sequence):
        if t == "dummy":
            nets[i] = {"bottom": "VSS", "top": "VSS", "b": "VSS"}
    count = len(active)
    for k, i in enumerate(active):
        start = "S2" if k == 0 else f"RP{k}"
        end = "VSS" if k == count - 1 else f"RP{k + 1}"
        if k % 2 == 0:
            nets[i] = {"bottom": start, "top": end, "b": "VSS"}
        else:
            nets[i] = {"top": start, "bottom": end, "b": "VSS"}
    return nets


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
    leaves_dir = out / "leaves"
    run_magic(sizing, leaves_dir, root)
    layout = db.Layout()
    layout.dbu = 0.001
    leaves = {name: load_leaf(layout, leaves_dir / f"{name}.gds") for name in LEAF_NAMES}
    counts = sizing["counts"]

    pair_sequence = arrange({"m1": counts["m1"], "m2": counts["m2"]}, pattern, dummies)
    pair = build_array(layout, "ref_pair", ["GN", "GP", "S2", "VSS"], leaves["nfet_unit"], pair_sequence,
                       lambda i, t: routed(pair_nets(t)), "VSS", leaves["ptap_straight"], leaves["ptap_corner"],
                       NFET_SIDES, sizing)
    pair.devices = [(i, t, pair_nets(t)) for i, t, _ in pair.devices]

    mirror_sequence = arrange({"mp1": counts["mp1"], "mp2": counts["mp2"], "mp3": counts["mp3"]}, pattern, dummies)
    mirror = build_array(layout, "ref_mirror", ["GP", "GN", "IREF", "VDD"], leaves["pfet_unit"], mirror_sequence,
                         lambda i, t: routed(mirror_nets(t)), "VDD", leaves["ntap_straight"], leaves["ntap_corner"],
                         NFET_SIDES, sizing, well=True)
    mirror.devices = [(i, t, mirror_nets(t)) for i, t, _ in mirror.devices]

    rp_sequence = ["dummy"] * dummies + ["rp"] * counts["rp"] + ["dummy"] * dummies
    rp_nets = string_nets(rp_sequence)
    rp = build_array(layout, "ref_rp", ["S2", "VSS"], leaves["rp_unit"], rp_sequence,
                     lambda i, t: routed(rp_nets[i]), "VSS", leaves["ptap_straight"], leaves["ptap_corner"],
                     RES_SIDES, sizing)
    rp.devices = [(i, t, rp_nets[i]) for i, t, _ in rp.devices]

    arrays = {"ref_pair": pair, "ref_mirror": mirror, "ref_rp": rp}
    core = build_core(layout, arrays, ["ref_rp", "ref_pair", "ref_mirror"])

    design = out / "ref"
    (design / "array").mkdir(parents=True, exist_ok=True)
    for name, array in arrays.items():
        save = db.SaveLayoutOptions()
        save.add_cell(array.cell.cell_index())
        layout.write(str(design / f"{name}.gds"), save)
    save = db.SaveLayoutOptions()
    save.add_cell(core.cell_index())
    layout.write(str(design / "ref_core.gds"), save)

    kinds = {"ref_pair": "nfet", "ref_mirror": "pfet", "ref_rp": "rp"}
    for name, array in arrays.items():
        (design / "array" / f"{name}.spice").write_text(array_netlist(array, sizing, kinds[name], spec))
    core_lines = [f"* generated by simbiasarray tile from {spec}",
                  ".subckt ref_core VDD VSS IREF",
                  "Xpair GN GP S2 VSS ref_pair",
                  "Xmirror GP GN IREF VDD ref_mirror",
                  "Xrp S2 VSS ref_rp",
                  ".ends ref_core"]
    (design / "array" / "ref_core.spice").write_text("\n".join(core_lines) + "\n")
    return design


SIZING_KEYS = {
    "units": ["nfet", "pfet", "rp"],
    "counts": ["m1", "m2", "mp1", "mp2", "mp3", "rp"],
}
UNIT_KEYS = ["model", "w", "l"]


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
    return missing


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
    root = Path.cwd()
    if not (root / "magic/leaves.tcl").is_file():
        raise TileError("magic/leaves.tcl not found: run tile from the project's root")
    design = tile(sizing, out, root, args.pattern, args.dummies, sizing.get("spec", "?"))
    print(f"tile: wrote {design}")
    return 0
