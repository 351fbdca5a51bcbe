import json
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from simbiasarray.tile import TileError, arrange, common_centroid, missing_keys, string_nets

REPOSITORY = Path(__file__).resolve().parents[1]
SPEC = REPOSITORY / "specs" / "ibias_5u.toml"
ARRAYS = ["ref_pair", "ref_mirror", "ref_rp"]
LEAVES = {"ref_pair": "nfet_unit", "ref_mirror": "pfet_unit", "ref_rp": "rp_unit"}
DEVICES = {"ref_pair": ["m1", "m2"], "ref_mirror": ["mp1", "mp2", "mp3"], "ref_rp": ["rp"]}
DUMMIES = 2


def simbiasarray(*arguments, cwd=REPOSITORY):
    return subprocess.run(
        [sys.executable, "-m", "simbiasarray", *map(str, arguments)],
        cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL, check=False,
    )


def centroid(order, name):
    places = [index for index, token in enumerate(order) if token == name]
    return sum(places) / len(places)


def assert_centred(order, counts):
    assert order == order[::-1]
    assert Counter(order) == Counter(counts)
    centre = (len(order) - 1) / 2
    for name in counts:
        assert centroid(order, name) == pytest.approx(centre)


# PATTERNS

def test_single_unit_sits_at_the_centre():
    order = common_centroid({"m1": 1, "m2": 4})
    assert_centred(order, {"m1": 1, "m2": 4})
    assert order[len(order) // 2] == "m1"


@pytest.mark.parametrize("counts", [{"a": 2, "b": 8}, {"a": 2, "b": 2, "c": 2}])
def test_even_counts_share_the_centre(counts):
    assert_centred(common_centroid(counts), counts)


def test_unequal_counts_in_both_orders():
    forward = common_centroid({"a": 1, "b": 4})
    backward = common_centroid({"b": 4, "a": 1})
    assert_centred(forward, {"a": 1, "b": 4})
    assert_centred(backward, {"a": 1, "b": 4})
    assert Counter(forward) == Counter(backward)


@pytest.mark.parametrize("counts", [{"m1": 1, "m2": 3}, {"m2": 3, "m1": 1}])
def test_two_odd_counts_are_refused(counts):
    with pytest.raises(TileError, match="only one odd unit count"):
        arrange(counts, "abba", 0)


@pytest.mark.parametrize("dummies", [0, 1, 2, 3])
@pytest.mark.parametrize("pattern", ["abba", "abab"])
def test_dummies_at_each_end(pattern, dummies):
    counts = {"m1": 1, "m2": 4}
    order = arrange(counts, pattern, dummies)
    assert len(order) == 5 + 2 * dummies
    assert order[:dummies] == ["dummy"] * dummies
    assert order[len(order) - dummies:] == ["dummy"] * dummies
    body = order[dummies:len(order) - dummies]
    assert "dummy" not in body
    assert Counter(body) == Counter(counts)


def test_unknown_pattern_raises():
    with pytest.raises(TileError, match="unknown pattern 'zigzag'"):
        arrange({"m1": 1, "m2": 4}, "zigzag", 2)


def test_negative_dummy_count_raises():
    with pytest.raises(TileError, match="negative"):
        arrange({"m1": 1, "m2": 4}, "abba", -1)


# R_P STRING

@pytest.mark.parametrize("active", [4, 5])
def test_string_runs_from_s2_to_vss(active):
    sequence = ["dummy"] * DUMMIES + ["rp"] * active + ["dummy"] * DUMMIES
    nets = string_nets(sequence)
    assert sorted(nets) == list(range(len(sequence)))
    segments = [(nets[i]["bottom"], nets[i]["top"]) for i, token in enumerate(sequence) if token == "rp"]
    for i, token in enumerate(sequence):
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


# INTEGRATION

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("tile")
    sized = simbiasarray("size", "ref", SPEC, "--out", out)
    assert sized.returncode == 0, sized.stderr
    tiled = simbiasarray("tile", "ref", "--pattern", "abba", "--dummies", DUMMIES, "--out", out)
    assert tiled.returncode == 0, tiled.stderr
    return out / "ref"


def read_layout(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def device_lines(path):
    lines = path.read_text().splitlines()
    return [line for line in lines if line[:1] in "Xx"]


@pytest.mark.parametrize("cell", ARRAYS + ["ref_core"])
def test_layout_has_its_top_cell(built, cell):
    path = built / f"{cell}.gds"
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
def test_netlist_lists_units_and_dummies(built, cell):
    counts = json.loads((built / "sizing.json").read_text())["counts"]
    names = Counter(line.split()[0].rsplit("_", 1)[0] for line in device_lines(built / "array" / f"{cell}.spice"))
    expected = Counter({f"X{device.upper()}": counts[device] for device in DEVICES[cell]})
    expected["XD"] = 2 * DUMMIES
    assert names == expected


@pytest.mark.parametrize("cell", ARRAYS)
def test_leaf_instances_match_netlist(built, cell):
    layout = read_layout(built / f"{cell}.gds")
    leaves = sum(1 for instance in layout.top_cell().each_inst() if layout.cell(instance.cell_index).name == LEAVES[cell])
    assert leaves == len(device_lines(built / "array" / f"{cell}.spice"))


def test_pair_ring_is_closed(built):
    layout = read_layout(built / "ref_pair.gds")
    top = layout.top_cell()
    top.flatten(-1, True)
    tap = db.Region(top.shapes(layout.layer(65, 44))).merged()
    assert tap.count() == 1
    ring = next(tap.each())
    assert ring.holes() == 1
    inside = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    diffusion = db.Region(top.shapes(layout.layer(65, 20)))
    assert not diffusion.is_empty()
    assert (diffusion - inside).is_empty()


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
