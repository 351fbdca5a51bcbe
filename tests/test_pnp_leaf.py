import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from simbiasarray.kit import kit_file
from simbiasarray.netlist import pnp_devices, write_schematics
from simbiasarray.spec import PNP as PNP_MODEL
from simbiasarray.tile import BASE_WELL_SPACE, TileError, bad_values, missing_keys

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases"
FIXED_CELL = "libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp/sky130_fd_pr__pnp_05v5_W3p40L3p40.gds"
LIBRARY = "libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
# the library holds this device under the rf_ name
LIBRARY_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
CONTACT = (66, 44)
DIFF, TAP, NWELL, MET1, MET1_LABEL, MET1_PIN = (65, 20), (65, 44), (64, 20), (68, 20), (68, 5), (68, 16)
ORIENTATIONS = [db.Trans(rotation, mirror, 0, 0) for mirror in (False, True) for rotation in range(4)]


def kit_path(relative):
    return kit_file(relative, TileError, "the kit-copy check")


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def kit_cell(path, name):
    layout = read_gds(path)
    cell = layout.cell(name)
    if cell is None:
        raise AssertionError(f"{path} holds no cell {name}: point the check at the kit's file of this device")
    return layout, cell


def flat(layout, cell):
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index))
        if not region.is_empty():
            regions[(info.layer, info.datatype)] = region.merged()
    return regions


def boxes(region):
    return {(box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in region.each())}


# KIT-COPY CHECK

def holds(ours, theirs):
    if CONTACT not in ours:
        return False
    our_contacts = boxes(ours[CONTACT])
    for orientation in ORIENTATIONS:
        turned = {key: region.transformed(orientation) for key, region in theirs.items()}
        contacts = sorted(boxes(turned[CONTACT]))
        x, y = contacts[0][:2]
        # every contact of ours that could be the kit's first gives one offset to try
        for left, bottom, _, _ in our_contacts:
            dx, dy = left - x, bottom - y
            if any((x0 + dx, y0 + dy, x1 + dx, y1 + dy) not in our_contacts for x0, y0, x1, y1 in contacts):
                continue
            shift = db.Trans(dx, dy)
            if all(key in ours and (region.transformed(shift) - ours[key]).is_empty()
                   for key, region in turned.items()):
                return True
    return False


def holds_kit_cell(layout, kit_layout, kit):
    """Our cells that hold every shape of the kit's cell on every layer, however it is moved, turned or flipped."""
    if kit_layout.dbu != layout.dbu:
        raise AssertionError(f"database units differ: ours {layout.dbu}, the kit's {kit_layout.dbu}")
    theirs = flat(kit_layout, kit)
    if CONTACT not in theirs:
        raise AssertionError(f"the kit's cell {kit.name} has no contacts on {CONTACT} to anchor the comparison")
    return [cell.name for cell in layout.each_cell() if holds(flat(layout, cell), theirs)]


def kit_names():
    names = {cell.name for cell in read_gds(kit_path(FIXED_CELL)).each_cell()}
    return names | {cell.name for cell in read_gds(kit_path(LIBRARY)).each_cell()}


def kit_copies(path):
    layout = read_gds(path)
    named = sorted({cell.name for cell in layout.each_cell()} & kit_names())
    drawn = []
    for kit_source, name in [(FIXED_CELL, "sky130_fd_pr__pnp_05v5_W3p40L3p40"), (LIBRARY, LIBRARY_CELL)]:
        kit_layout, kit = kit_cell(kit_path(kit_source), name)
        drawn += [f"{cell} holds {name}" for cell in holds_kit_cell(layout, kit_layout, kit)]
    return named, drawn


# BUILD

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("pnp")
    (out / "ref").mkdir()
    sizing = json.loads((CASES / "sizing_gmid.json").read_text())
    shutil.copy(CASES / "sizing_gmid.json", out / "ref" / "sizing.json")
    write_schematics(sizing, out / "ref" / "netlist")
    tiled = subprocess.run(
        [sys.executable, "-m", "simbiasarray", "tile", "ref", "--pattern", "abba", "--dummies", "2", "--out", out],
        cwd=REPOSITORY, capture_output=True, text=True, stdin=subprocess.DEVNULL, check=False,
    )
    assert tiled.returncode == 0, tiled.stderr
    return out / "ref"


def test_leaf_is_its_own_cell(built):
    layout = read_gds(built / "ref_pnp.gds")
    assert [cell.name for cell in layout.each_cell()] == ["ref_pnp"]


# NO KIT CELL

def test_no_cell_has_a_kit_name(built):
    named, _ = kit_copies(built / "ref_pnp.gds")
    assert named == []


def test_no_cell_holds_the_kit_pnp(built):
    named, drawn = kit_copies(built / "ref_pnp.gds")
    assert drawn == []
    # the leaf is drawn at the kit's geometry, so the outline of every diffusion equals the kit's and
    # only the contacts and the metal tell the two apart
    layout = read_gds(built / "ref_pnp.gds")
    ours = flat(layout, layout.top_cell())
    theirs = flat(*kit_cell(kit_path(FIXED_CELL), "sky130_fd_pr__pnp_05v5_W3p40L3p40"))
    assert (ours[DIFF] ^ theirs[DIFF]).is_empty()
    assert not (ours[MET1] ^ theirs[MET1]).is_empty()
    assert not (theirs[CONTACT] - ours[CONTACT]).is_empty()


def plant(path, source, name, top_name, transform=None, extra=True):
    """Write a GDS whose top cell holds the kit's cell, renamed, with some metal of ours beside it."""
    kit_layout, kit = kit_cell(kit_path(source), name)
    layout = db.Layout()
    layout.dbu = kit_layout.dbu
    top = layout.create_cell(top_name)
    if transform is None:
        top.copy_tree(kit)
    else:
        child = layout.create_cell("pnp_unit")
        child.copy_tree(kit)
        top.insert(db.CellInstArray(child.cell_index(), transform))
    if extra:
        top.shapes(layout.layer(*MET1)).insert(db.Box(-2000, -2000, 9000, -1500))
    layout.write(str(path))
    return path


@pytest.mark.parametrize(
    ("source", "name", "transform"),
    [
        (FIXED_CELL, "sky130_fd_pr__pnp_05v5_W3p40L3p40", None),
        (FIXED_CELL, "sky130_fd_pr__pnp_05v5_W3p40L3p40", db.Trans(1, False, 12345, -700)),
        (FIXED_CELL, "sky130_fd_pr__pnp_05v5_W3p40L3p40", db.Trans(2, True, -5, 35)),
        (LIBRARY, LIBRARY_CELL, None),
        (LIBRARY, LIBRARY_CELL, db.Trans(3, False, 400, 400)),
    ],
)
def test_planted_kit_cell_is_caught(tmp_path, source, name, transform):
    planted = plant(tmp_path / "ref_pnp.gds", source, name, "ref_pnp", transform)
    named, drawn = kit_copies(planted)
    assert named == []
    assert drawn, f"a copy of {name} went unseen"


def test_planted_kit_name_is_caught(built, tmp_path):
    layout = read_gds(built / "ref_pnp.gds")
    layout.top_cell().name = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
    layout.write(str(tmp_path / "renamed.gds"))
    named, drawn = kit_copies(tmp_path / "renamed.gds")
    assert named == ["sky130_fd_pr__pnp_05v5_W3p40L3p40"]
    assert drawn == []


def test_one_contact_missing_is_no_copy(tmp_path):
    kit_layout, kit = kit_cell(kit_path(FIXED_CELL), "sky130_fd_pr__pnp_05v5_W3p40L3p40")
    layout = db.Layout()
    layout.dbu = kit_layout.dbu
    top = layout.create_cell("ref_pnp")
    top.copy_tree(kit)
    contacts = top.shapes(layout.layer(*CONTACT))
    contacts.erase(next(iter(contacts.each())))
    assert holds_kit_cell(layout, kit_layout, kit) == []
    assert holds_kit_cell(kit_layout, layout, top) == ["sky130_fd_pr__pnp_05v5_W3p40L3p40"]


@pytest.mark.parametrize("case", ["missing", "garbled"])
def test_unreadable_layout_fails(cases, tmp_path, case):
    path = tmp_path / "absent.gds" if case == "missing" else cases / "pnp" / "garbled_layout.txt"
    with pytest.raises(RuntimeError):
        kit_copies(path)


def test_kit_file_without_the_cell_fails(built):
    with pytest.raises(AssertionError, match="holds no cell sky130_fd_pr__pnp_05v5_W3p40L3p40"):
        kit_cell(built / "ref_pnp.gds", "sky130_fd_pr__pnp_05v5_W3p40L3p40")


def test_missing_kit_fails(built, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TileError, match="sky130_fd_pr__pnp_05v5_W3p40L3p40.gds not found"):
        kit_copies(built / "ref_pnp.gds")


# DRAWN SIZES

def single_box(region):
    assert region.count() == 1
    polygon = next(region.each())
    assert polygon.is_box()
    return polygon.bbox()


def ring(region):
    polygon = next(region.each())
    assert polygon.holes() == 1
    hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
    return polygon.bbox(), hole


def test_drawn_sizes(built):
    layout = read_gds(built / "ref_pnp.gds")
    shapes = flat(layout, layout.top_cell())
    for key, region in shapes.items():
        assert region.grid_check(5, 5).is_empty(), f"layer {key} is off the 5 nm grid"
    emitter = single_box(shapes[DIFF])
    assert (emitter.width(), emitter.height()) == (3400, 3400)
    base = single_box(shapes[NWELL])
    assert (base.width(), base.height()) == (5170, 5170)
    assert (db.Region(emitter) - shapes[NWELL]).is_empty()
    taps = sorted(shapes[TAP].each(), key=lambda polygon: polygon.bbox().width(), reverse=True)
    assert len(taps) == 2
    (collector_outer, collector_inner), (base_outer, base_inner) = (ring(db.Region(tap)) for tap in taps)
    assert (collector_outer.width(), collector_inner.width()) == (6440, 5430)
    assert (base_outer.width(), base_inner.width()) == (4810, 4090)
    # the base tap sits inside the well, the collector tap outside it
    assert (db.Region(taps[1]) - shapes[NWELL]).is_empty()
    assert (db.Region(taps[0]) & shapes[NWELL]).is_empty()
    assert collector_inner.left < base.left and base.right < collector_inner.right


def test_ports_on_their_own_metal(built):
    layout = read_gds(built / "ref_pnp.gds")
    top = layout.top_cell()
    metal = db.Region(top.shapes(layout.layer(*MET1))).merged()
    pieces = sorted(metal.each(), key=lambda polygon: polygon.bbox().width(), reverse=True)
    assert len(pieces) == 3
    texts = {shape.text.string: shape.text.trans.disp for shape in top.shapes(layout.layer(*MET1_LABEL)).each()
             if shape.is_text()}
    assert sorted(texts) == ["B", "C", "E"]
    pins = db.Region(top.shapes(layout.layer(*MET1_PIN)))
    for index, name in enumerate("CBE"):
        point = texts[name]
        hits = [number for number, piece in enumerate(pieces) if piece.inside(point)]
        assert hits == [index], f"label {name} is not on its own metal"
        assert pins.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1


def test_base_well_space_is_the_kits_rule():
    tech = kit_path("libs.tech/magic/sky130A.tech").read_text()
    found = re.findall(r"cifspacing mvnwell lvnwell (\d+) touching_illegal", tech)
    assert len(found) == 1, "Magic's tech no longer states nwell.8 in one line: read the rule again"
    assert BASE_WELL_SPACE == int(found[0]) / 1000


# NETLISTS

def device_lines(path):
    return [line.split() for line in path.read_text().splitlines() if line.startswith(("X", "x"))]


def test_array_netlist_holds_one_pnp(built):
    assert device_lines(built / "array" / "ref_pnp.spice") == [["XQ_0", "C", "B", "E", PNP_MODEL]]


def test_schematic_holds_one_pnp(built):
    assert device_lines(built / "netlist" / "ref_pnp.spice") == [["XQ1", "C", "B", "E", PNP_MODEL]]


def test_schematic_takes_the_sizings_model():
    sizing = {"units": {"pnp": {"model": "sky130_fd_pr__pnp_05v5_W0p68L0p68"}}}
    assert pnp_devices(sizing) == ["XQ1 C B E sky130_fd_pr__pnp_05v5_W0p68L0p68"]


@pytest.mark.parametrize("units", [{}, {"pnp": {}}])
def test_schematic_without_the_pnp_unit_fails(units):
    with pytest.raises(KeyError):
        pnp_devices({"units": units})


def test_compare_matches(built):
    result = subprocess.run(
        [sys.executable, "-m", "simbiasarray.compare", "--build", built, "--cells", "ref_pnp"],
        cwd=REPOSITORY, capture_output=True, text=True, stdin=subprocess.DEVNULL, check=False,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    assert "compare ref_pnp: match" in result.stdout


def test_compare_sees_collector_and_emitter_swapped(built, tmp_path):
    copy = tmp_path / "ref"
    shutil.copytree(built, copy, ignore=shutil.ignore_patterns("compare"))
    array = copy / "array" / "ref_pnp.spice"
    array.write_text(array.read_text().replace("XQ_0 C B E", "XQ_0 E B C"))
    result = subprocess.run(
        [sys.executable, "-m", "simbiasarray.compare", "--build", copy, "--cells", "ref_pnp"],
        cwd=REPOSITORY, capture_output=True, text=True, stdin=subprocess.DEVNULL, check=False,
    )
    assert result.returncode == 1
    assert "compare ref_pnp: MISMATCH" in result.stdout


# SIZING

def gmid_pnp(value):
    sizing = json.loads((CASES / "sizing_gmid.json").read_text())
    sizing["units"]["pnp"] = value
    return sizing


def test_sizing_pnp_model_is_checked():
    assert bad_values(gmid_pnp({"model": PNP_MODEL})) == []
    bad = bad_values(gmid_pnp({"model": "sky130_fd_pr__pnp_05v5_W0p68L0p68"}))
    assert bad == [f"units.pnp.model = 'sky130_fd_pr__pnp_05v5_W0p68L0p68' is not {PNP_MODEL}, "
                   "the only pnp that the leaf draws"]


@pytest.mark.parametrize("value", [{}, "sky130_fd_pr__pnp_05v5_W3p40L3p40", None])
def test_garbled_pnp_unit_is_named(value):
    assert missing_keys(gmid_pnp(value)) == ["units.pnp.model"]


# EXTRACTION

def magic(script, folder):
    rc = kit_path("libs.tech/magic/sky130A.magicrc")
    (folder / "run.tcl").write_text(script + "quit -noprompt\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "run.tcl"],
                            cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL, check=False)
    assert result.returncode == 0, result.stdout + result.stderr


def extracted_devices(path):
    return [line.split() for line in path.read_text().splitlines() if line.startswith(("X", "x", "Q", "q"))]


def test_magic_extracts_the_kits_model(built, tmp_path):
    shutil.copy(built / "ref_pnp.gds", tmp_path)
    magic("gds read ref_pnp.gds\nload ref_pnp\nextract all\next2spice lvs\next2spice\n", tmp_path)
    assert extracted_devices(tmp_path / "ref_pnp.spice") == [["X0", "C", "B", "E", PNP_MODEL]]


def test_emitter_just_off_size_is_another_device(tmp_path):
    # Magic names the device by the emitter's area, 11.55 to 11.57 um2, so 5 nm more or less on each
    # side must lose the name
    leaves = REPOSITORY / "magic" / "leaves.tcl"
    magic(f"source {leaves}\n"
          f"set pnp_emitter 1.645\nleaf_pnp wide {tmp_path}\n"
          f"set pnp_emitter 1.655\nleaf_pnp narrow {tmp_path}\n"
          f"set pnp_emitter 1.65\nleaf_pnp exact {tmp_path}\n"
          "foreach cell {wide narrow exact} { load $cell\n extract all\n ext2spice lvs\n ext2spice }\n", tmp_path)
    models = {name: [fields[4] for fields in extracted_devices(tmp_path / f"{name}.spice")]
              for name in ("wide", "narrow", "exact")}
    assert models["exact"] == [PNP_MODEL]
    assert len(models["wide"]) == len(models["narrow"]) == 1
    assert PNP_MODEL not in models["wide"] + models["narrow"]
