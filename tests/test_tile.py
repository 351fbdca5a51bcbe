import json
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from simbiasarray.netlist import format_number, string_links, write_schematics
from simbiasarray.tile import (ROW_FILL, Leaf, Unit, bad_values, fill_runs, load_leaf, missing_keys, resistor_gap,
                               resistor_leaf, string_nets)

REPOSITORY = Path(__file__).resolve().parents[1]
SPEC = REPOSITORY / "specs" / "worked_case.toml"
CASES = REPOSITORY / "tests" / "cases"
ARRAYS = ["ref_pair", "ref_mirror", "ref_rp"]
LEAVES = {"ref_pair": "nfet_unit", "ref_mirror": "pfet_unit", "ref_rp": "res_"}
DEVICES = {"ref_pair": ["m1", "m2"], "ref_mirror": ["mp1", "mp2", "mp3"]}
DUMMIES = 2
TWO_ODD = "simbiasarray: error: a common-centroid row can centre only one odd unit count, not m1=1, m2=3\n"


def simbiasarray(*arguments, cwd=REPOSITORY):
    return subprocess.run(
        [sys.executable, "-m", "simbiasarray", *map(str, arguments)],
        cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL, check=False,
    )


def string_sizing(pieces):
    return {"strings": {"rp": {"top": "S2", "bottom": "VSS", "pieces": pieces}}}


XHIGH = {"model": "sky130_fd_pr__res_xhigh_po_0p35", "w": 0.35, "l": 1.705, "segment": "fixed"}
HIGH = {"model": "sky130_fd_pr__res_high_po_1p41", "w": 1.41, "l": 4.785, "segment": "bit0"}


# R_P STRING

@pytest.mark.parametrize("active", [1, 4, 5])
def test_string_runs_from_s2_to_vss(active):
    links = string_links(string_sizing([XHIGH] + [HIGH] * (active - 1)), "rp")
    nets = string_nets(links, DUMMIES)
    assert len(nets) == active + 2 * DUMMIES
    tokens = ["dummy"] * DUMMIES + ["rp"] * active + ["dummy"] * DUMMIES
    segments = [(nets[i]["bottom"], nets[i]["top"]) for i, token in enumerate(tokens) if token == "rp"]
    assert [set(segment) for segment in segments] == [{upper, lower} for upper, lower, _ in links]
    for i, token in enumerate(tokens):
        assert nets[i]["b"] == "VSS"
        if token == "dummy":
            assert (nets[i]["bottom"], nets[i]["top"]) == ("VSS", "VSS")

    # walk the string
    node, unused, visited = "S2", list(segments), ["S2"]
    while node != "VSS":
        touching = [segment for segment in unused if node in segment]
        assert len(touching) == 1, f"{node} touches {touching}"
        segment = touching[0]
        unused.remove(segment)
        node = segment[1] if segment[0] == node else segment[0]
        assert node not in visited
        visited.append(node)
    assert unused == []
    assert len(visited) == active + 1


class Recorder:
    def __init__(self):
        self.boxes = []

    def box(self, layer, x0, y0, x1, y1):
        self.boxes.append((layer, (x0, y0, x1, y1)))


def marker_leaf(name, marker, height):
    layers = {layer: None for layer in ROW_FILL}
    layers[marker] = db.DBox(-0.5, 0, 0.5, height)
    return Leaf(name, "resistor", None, db.DBox(-0.5, 0, 0.5, height), db.DBox(), {}, layers)


@pytest.mark.parametrize("order", [["x", "h", "h", "x"], ["h", "x", "x", "h"]])
def test_fill_runs_break_at_the_other_kind(order):
    leaves = {"x": marker_leaf("x", (79, 20), 2.0), "h": marker_leaf("h", (86, 20), 5.0)}
    placed = [(1.0 * index, 0.0, Unit("rp", leaves[kind], {}, "", {})) for index, kind in enumerate(order)]
    draw = Recorder()
    fill_runs(draw, placed)
    runs = {}
    for layer, box in draw.boxes:
        runs.setdefault(layer, []).append(box)
    inner = order[1]
    outer = order[0]
    heights = {"x": 2.0, "h": 5.0}
    layer_of = {"x": (79, 20), "h": (86, 20)}
    assert runs[layer_of[inner]] == [(0.5, 0.0, 2.5, heights[inner])]
    assert runs[layer_of[outer]] == [(-0.5, 0.0, 0.5, heights[outer]), (2.5, 0.0, 3.5, heights[outer])]
    assert set(runs) == {(79, 20), (86, 20)}


# INTEGRATION

def test_links_share_one_track_each():
    nets = string_nets(string_links(string_sizing([XHIGH, HIGH, HIGH, HIGH]), "rp"), 0)
    assert [(n["bottom"], n["top"]) for n in nets] == [("S2", "RP1"), ("RP2", "RP1"), ("RP2", "RP3"), ("VSS", "RP3")]


@pytest.mark.parametrize(("piece", "name"), [(XHIGH, "res_xhigh_po_0p35_l1p705"), (HIGH, "res_high_po_1p41_l4p785"),
                                             ({**HIGH, "l": 18.46, "segment": "fixed"}, "res_high_po_1p41_l18p46"),
                                             ({**HIGH, "l": 5.0}, "res_high_po_1p41_l5")])
def test_leaf_names_follow_model_and_length(piece, name):
    assert resistor_leaf(piece) == name
    assert resistor_leaf({**piece, "segment": "bit3"}) == name


# INTEGRATION

def tile_into(out, pattern="abba"):
    tiled = simbiasarray("tile", "ref", "--pattern", pattern, "--dummies", DUMMIES, "--out", out)
    assert tiled.returncode == 0, tiled.stderr
    return out / "ref"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("tile")
    sized = simbiasarray("size", "ref", SPEC, "--out", out)
    assert sized.returncode == 0, sized.stderr
    return tile_into(out)


@pytest.fixture(scope="module")
def built_gmid(tmp_path_factory):
    out = tmp_path_factory.mktemp("gmid")
    sizing = json.loads((CASES / "sizing_gmid.json").read_text())
    (out / "ref").mkdir()
    shutil.copy(CASES / "sizing_gmid.json", out / "ref" / "sizing.json")
    write_schematics(sizing, out / "ref" / "netlist")
    return tile_into(out)


@pytest.fixture(params=["square", "gmid"])
def each_build(request):
    return request.getfixturevalue("built" if request.param == "square" else "built_gmid")


def read_layout(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def device_lines(path):
    lines = path.read_text().splitlines()
    return [line for line in lines if line[:1] in "Xx"]


@pytest.mark.parametrize("cell", ARRAYS + ["ref_core"])
def test_layout_has_its_top_cell(each_build, cell):
    path = each_build / f"{cell}.gds"
    assert path.is_file()
    layout = read_layout(path)
    assert [top.name for top in layout.top_cells()] == [cell]


def test_core_places_the_three_arrays(built):
    layout = read_layout(built / "ref_core.gds")
    placed = Counter(layout.cell(instance.cell_index).name for instance in layout.top_cell().each_inst())
    assert placed == Counter(ARRAYS)


def test_core_labels_on_metal3(built):
    layout = read_layout(built / "ref_core.gds")
    top = layout.top_cell()
    labels = {shape.text.string: shape.text for shape in top.shapes(layout.layer(70, 5)).each() if shape.is_text()}
    assert {"VDD", "VSS", "IREF"} <= set(labels)
    metal3 = db.Region(top.shapes(layout.layer(70, 20)))
    for name in ("VDD", "VSS", "IREF"):
        point = labels[name].trans.disp
        assert metal3.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).count() == 1


@pytest.mark.parametrize("cell", ARRAYS)
def test_netlist_lists_units_and_dummies(each_build, cell):
    sizing = json.loads((each_build / "sizing.json").read_text())
    names = Counter(line.split()[0].rsplit("_", 1)[0] for line in device_lines(each_build / "array" / f"{cell}.spice"))
    if cell == "ref_rp":
        expected = Counter({"XRP": len(sizing["strings"]["rp"]["pieces"])})
    else:
        expected = Counter({f"X{device.upper()}": sizing["counts"][device] for device in DEVICES[cell]})
    expected["XD"] = 2 * DUMMIES
    assert names == expected


@pytest.mark.parametrize("cell", ARRAYS)
def test_leaf_instances_match_netlist(each_build, cell):
    layout = read_layout(each_build / f"{cell}.gds")
    names = [layout.cell(instance.cell_index).name for instance in layout.top_cell().each_inst()]
    leaves = sum(1 for name in names if name.startswith(LEAVES[cell]))
    assert leaves == len(device_lines(each_build / "array" / f"{cell}.spice"))


@pytest.mark.parametrize(("cell", "device"), [("ref_pair", (65, 20)), ("ref_rp", (66, 20))])
def test_ring_is_closed(each_build, cell, device):
    layout = read_layout(each_build / f"{cell}.gds")
    top = layout.top_cell()
    top.flatten(-1, True)
    tap = db.Region(top.shapes(layout.layer(65, 44))).merged()
    assert tap.count() == 1
    ring = next(tap.each())
    assert ring.holes() == 1
    inside = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    devices = db.Region(top.shapes(layout.layer(*device)))
    assert not devices.is_empty()
    assert (devices - inside).is_empty()


# R_P OF TWO KINDS

def placed_leaves(path):
    layout = read_layout(path)
    instances = [
        (layout.cell(instance.cell_index).name, instance.dbbox())
        for instance in layout.top_cell().each_inst()
        if layout.cell(instance.cell_index).name.startswith("res_")
    ]
    return layout, sorted(instances, key=lambda item: item[1].left)


def test_string_lists_every_piece_in_series_order(built_gmid):
    sizing = json.loads((built_gmid / "sizing.json").read_text())
    links = string_links(sizing, "rp")
    first, last = links[0][2], links[-1][2]
    expected = (
        [("XD", {"VSS"}, first) for _ in range(DUMMIES)]
        + [("XRP", {upper, lower}, piece) for upper, lower, piece in links]
        + [("XD", {"VSS"}, last) for _ in range(DUMMIES)]
    )
    lines = [line.split() for line in device_lines(built_gmid / "array" / "ref_rp.spice")]
    assert len(lines) == len(expected) == 25
    for index, (fields, (label, nets, piece)) in enumerate(zip(lines, expected)):
        assert fields[0] == f"{label}_{index}"
        assert set(fields[1:3]) == nets
        assert fields[3:] == ["VSS", piece["model"], f"l={format_number(piece['l'])}"]
    schematic = [line.split() for line in device_lines(built_gmid / "netlist" / "ref_rp.spice")]
    assert [fields[1:] for fields in schematic] == [
        [upper, lower, "VSS", piece["model"], f"l={format_number(piece['l'])}"] for upper, lower, piece in links
    ]


def test_one_leaf_per_model_and_length(built_gmid):
    drawn = sorted(path.stem for path in (built_gmid.parent / "leaves").glob("res_*.gds"))
    assert drawn == ["res_high_po_1p41_l19p625", "res_high_po_1p41_l4p37", "res_xhigh_po_0p35_l1p51"]


def test_pieces_share_the_bottom_and_keep_their_space(built_gmid):
    sizing = json.loads((built_gmid / "sizing.json").read_text())
    pieces = [piece for _, _, piece in string_links(sizing, "rp")]
    row = [pieces[0]] * DUMMIES + pieces + [pieces[-1]] * DUMMIES
    layout, placed = placed_leaves(built_gmid / "ref_rp.gds")
    assert [name for name, _ in placed] == [resistor_leaf(piece) for piece in row]
    assert len({round(box.bottom, 3) for _, box in placed}) == 1
    assert len({round(box.top, 3) for _, box in placed}) == 3
    for (_, left), (_, right) in zip(placed, placed[1:]):
        assert right.left >= left.right - 1e-6
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(66, 20))).merged()
    assert poly.count() == len(row)
    assert poly.space_check(480).is_empty()


def test_marker_of_each_kind_covers_only_its_own_pieces(built_gmid):
    layout, placed = placed_leaves(built_gmid / "ref_rp.gds")
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(66, 20))).merged()
    for marker, kind in [((86, 20), "res_high_po"), ((79, 20), "res_xhigh_po")]:
        region = db.Region(top.begin_shapes_rec(layout.layer(*marker))).merged()
        own = [box for name, box in placed if name.startswith(kind)]
        assert region.count() == 1
        assert poly.interacting(region).count() == len(own)


def test_gmid_compare_matches(built_gmid):
    result = subprocess.run(
        [sys.executable, "-m", "simbiasarray.compare", "--build", built_gmid],
        cwd=REPOSITORY, capture_output=True, text=True, stdin=subprocess.DEVNULL, check=False,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    for cell in ARRAYS + ["ref_pnp", "ref_core"]:
        assert f"compare {cell}: match" in result.stdout


def test_gmid_units(built_gmid):
    pair = [line.split() for line in device_lines(built_gmid / "array" / "ref_pair.spice")]
    mirror = [line.split() for line in device_lines(built_gmid / "array" / "ref_mirror.spice")]
    assert Counter(fields[0].rsplit("_", 1)[0] for fields in pair) == Counter({"XM1": 2, "XM2": 8, "XD": 4})
    assert all(fields[6:] == ["w=5", "l=20"] for fields in mirror)
    assert len(mirror) == 6 + 2 * DUMMIES


def test_resistor_gap_in_both_orders(built_gmid):
    layout = db.Layout()
    leaves = {name: load_leaf(layout, built_gmid.parent / "leaves" / f"{name}.gds", "resistor")
              for name in ["res_xhigh_po_0p35_l1p51", "res_high_po_1p41_l4p37"]}
    xhigh, high = leaves["res_xhigh_po_0p35_l1p51"], leaves["res_high_po_1p41_l4p37"]
    assert resistor_gap(xhigh, xhigh) == 0
    assert resistor_gap(xhigh, high) == resistor_gap(high, xhigh) == 0
    assert resistor_gap(high, high) == pytest.approx(0.08)


# REPEATED BUILDS

def stamps(path):
    """Dates of the library and of every cell, from the BGNLIB and BGNSTR records of a GDS file."""
    data = path.read_bytes()
    found, offset = [], 0
    while offset < len(data):
        length = int.from_bytes(data[offset:offset + 2], "big")
        if length < 4:
            raise AssertionError(f"{path.name}: bad GDS record at byte {offset}")
        if data[offset + 2:offset + 4] in (b"\x01\x02", b"\x05\x02"):
            found.append(data[offset + 4:offset + length])
        offset += length
    return found


@pytest.mark.parametrize("cell", ARRAYS + ["ref_core"])
def test_gds_carries_no_date(built, cell):
    dates = stamps(built / f"{cell}.gds")
    assert len(dates) > 1
    assert all(date == bytes(24) for date in dates)


def test_two_builds_give_the_same_bytes(built, tmp_path):
    place_sizing(tmp_path, (built / "sizing.json").read_text())
    again = tile_into(tmp_path)
    for cell in ARRAYS + ["ref_core"]:
        assert (again / f"{cell}.gds").read_bytes() == (built / f"{cell}.gds").read_bytes(), cell


# REFUSED COUNTS

def test_tile_refuses_two_odd_counts_before_drawing(built, tmp_path):
    sizing = json.loads((built / "sizing.json").read_text())
    sizing["counts"]["m2"] = 3
    place_sizing(tmp_path, json.dumps(sizing))
    result = simbiasarray("tile", "ref", "--pattern", "abba", "--out", tmp_path)
    assert result.returncode == 2
    assert result.stderr == TWO_ODD
    assert not (tmp_path / "leaves").exists()


def test_size_and_tile_refuse_with_one_message(built, variant, tmp_path):
    sized = simbiasarray("size", "ref", variant(("core", "k", "3")), "--out", tmp_path / "sized")
    sizing = json.loads((built / "sizing.json").read_text())
    sizing["counts"]["m2"] = 3
    place_sizing(tmp_path, json.dumps(sizing))
    tiled = simbiasarray("tile", "ref", "--out", tmp_path)
    assert sized.returncode == tiled.returncode == 2
    assert sized.stderr == tiled.stderr == TWO_ODD
    assert not (tmp_path / "sized").exists()


def test_accepted_count_still_tiles(variant, tmp_path):
    sized = simbiasarray("size", "ref", variant(("core", "k", "8")), "--out", tmp_path)
    assert sized.returncode == 0, sized.stderr
    design = tile_into(tmp_path)
    names = Counter(line.split()[0].rsplit("_", 1)[0] for line in device_lines(design / "array" / "ref_pair.spice"))
    assert names == Counter({"XM1": 1, "XM2": 8, "XD": 2 * DUMMIES})


# INPUT ERRORS

def assert_clean_failure(result, *fragments):
    assert result.returncode == 2
    assert "Traceback" not in result.stderr
    for fragment in fragments:
        assert fragment in result.stderr


def test_missing_sizing_fails_cleanly(tmp_path):
    result = simbiasarray("tile", "ref", "--out", tmp_path)
    assert_clean_failure(result, "simbiasarray: error:", "sizing.json not found")
    assert list(tmp_path.iterdir()) == []


def place_sizing(folder, text):
    sizing = folder / "ref" / "sizing.json"
    sizing.parent.mkdir()
    sizing.write_text(text)
    return sizing


def test_garbled_sizing_fails_cleanly(tmp_path):
    sizing = place_sizing(tmp_path, '{"design": "ref", "counts": {')
    result = simbiasarray("tile", "ref", "--out", tmp_path)
    assert_clean_failure(result, "simbiasarray: error:", "sizing.json is not valid JSON")
    assert sizing.read_text() == '{"design": "ref", "counts": {'
    assert list(tmp_path.iterdir()) == [sizing.parent]


def test_incomplete_sizing_fails_cleanly(tmp_path):
    place_sizing(tmp_path, '{"design": "ref"}')
    result = simbiasarray("tile", "ref", "--out", tmp_path)
    assert_clean_failure(result, "simbiasarray: error:", "sizing.json")


def test_missing_unit_keys_are_named(built):
    sizing = json.loads((built / "sizing.json").read_text())
    assert missing_keys(sizing) == []
    del sizing["units"]["pfet"]["l"]
    del sizing["counts"]["mp3"]
    assert missing_keys(sizing) == ["counts.mp3", "units.pfet.l"]
    sizing["units"] = []
    assert "units" in missing_keys(sizing)
    assert missing_keys([]) == ["everything"]


def test_design_sh_fails_cleanly(tmp_path):
    result = simbiasarray("tile", "sh", "--out", tmp_path)
    assert_clean_failure(result, "invalid choice: 'sh'")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize(
    ("options", "fragment"),
    [(["--pattern", "zigzag"], "unknown pattern 'zigzag'"), (["--dummies", "-1"], "negative")],
)
def test_bad_options_fail_cleanly(built, tmp_path, options, fragment):
    place_sizing(tmp_path, (built / "sizing.json").read_text())
    result = simbiasarray("tile", "ref", *options, "--out", tmp_path)
    assert_clean_failure(result, "simbiasarray: error:", fragment)
    assert not (tmp_path / "ref" / "ref_core.gds").exists()


def test_tile_outside_the_project_fails_cleanly(built, tmp_path):
    place_sizing(tmp_path, (built / "sizing.json").read_text())
    result = simbiasarray("tile", "ref", "--out", tmp_path, cwd=tmp_path)
    assert_clean_failure(result, "simbiasarray: error:", "magic/leaves.tcl not found")


def test_missing_string_keys_are_named():
    sizing = json.loads((CASES / "sizing_gmid.json").read_text())
    assert missing_keys(sizing) == []
    del sizing["strings"]["rp"]["pieces"][3]["segment"]
    del sizing["strings"]["rp"]["top"]
    assert missing_keys(sizing) == ["strings.rp.top", "strings.rp.pieces[3].segment"]
    sizing["strings"]["rp"]["pieces"] = []
    assert "strings.rp.pieces as a list of at least one piece" in missing_keys(sizing)
    sizing["strings"]["rp"] = [XHIGH]
    assert missing_keys(sizing) == ["strings.rp as a table"]
    del sizing["strings"]
    assert missing_keys(sizing) == ["strings"]


def test_old_unit_keys_are_not_needed(built):
    sizing = json.loads((built / "sizing.json").read_text())
    assert "rp" not in sizing["units"] and "rp" not in sizing["counts"]
    assert missing_keys(sizing) == [] and bad_values(sizing) == []


def gmid_with(change):
    sizing = json.loads((CASES / "sizing_gmid.json").read_text())
    change(sizing)
    return bad_values(sizing)


def set_piece(index, key, value):
    return lambda sizing: sizing["strings"]["rp"]["pieces"][index].update({key: value})


@pytest.mark.parametrize(
    ("change", "fragment"),
    [
        (set_piece(0, "l", 0.5), "strings.rp.pieces[0].l = 0.5 is not a length of at least 0.505 um"),
        (set_piece(9, "l", 0.495), "strings.rp.pieces[9].l = 0.495 is not a length of at least 0.505 um"),
        (set_piece(20, "l", "long"), "strings.rp.pieces[20].l = 'long' is not a length"),
        (set_piece(1, "w", 1.40), "strings.rp.pieces[1].w = 1.4 is not the 1.41 um width of sky130_fd_pr__res_high_po_1p41"),
        (set_piece(0, "w", 1.41), "strings.rp.pieces[0].w = 1.41 is not the 0.35 um width"),
        (set_piece(2, "model", "sky130_fd_pr__res_generic_po"), "strings.rp.pieces[2].model = 'sky130_fd_pr__res_generic_po'"),
        (set_piece(2, "model", "nokit_res_high_po_1p41"), "is not one of the kit's fixed-width"),
        (set_piece(7, "segment", "bit4"), "strings.rp.pieces[7].segment = 'bit4' is not one of fixed, bit0"),
        (lambda sizing: sizing["strings"]["rp"].update(top="S1"), "strings.rp.top = 'S1' is not 'S2'"),
        (lambda sizing: sizing["strings"]["rp"].update(bottom="GND"), "strings.rp.bottom = 'GND' is not 'VSS'"),
        (lambda sizing: sizing["counts"].update(m2=0), "counts.m2 = 0 is not a whole number of at least 1"),
        (lambda sizing: sizing["counts"].update(mp1=2.5), "counts.mp1 = 2.5 is not a whole number"),
    ],
)
def test_bad_string_values_are_named(change, fragment):
    bad = gmid_with(change)
    assert len(bad) == 1
    assert fragment in bad[0]


@pytest.mark.parametrize("change", [set_piece(0, "l", 0.505), set_piece(1, "w", 1.41), set_piece(5, "segment", "bit3")])
def test_values_at_the_limit_pass(change):
    assert gmid_with(change) == []


def test_bad_model_fails_before_drawing(tmp_path):
    sizing = json.loads((CASES / "sizing_gmid.json").read_text())
    sizing["strings"]["rp"]["pieces"][4]["model"] = "sky130_fd_pr__res_high_po"
    place_sizing(tmp_path, json.dumps(sizing))
    result = simbiasarray("tile", "ref", "--out", tmp_path)
    assert_clean_failure(result, "simbiasarray: error:", "strings.rp.pieces[4].model", "run 'simbiasarray size ref SPEC' again")
    assert not (tmp_path / "leaves").exists()
