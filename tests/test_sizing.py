import json

import pytest

from simbiasarray.patterns import PatternError
from simbiasarray.sizing import SizingError, segment_length, size_reference, size_square, square_law
from simbiasarray.spec import SpecError, load_spec


# WORKED CASE

def test_square_law_worked_case():
    vov1, vov2, r_ohm = square_law(5e-6, 4, 200e-6, 5.0 / 2.0)
    assert vov1 == pytest.approx(0.1414, rel=1e-3)
    assert vov2 == pytest.approx(0.0707, rel=1e-3)
    assert r_ohm == pytest.approx(14.14e3, rel=1e-3)


def test_square_law_closed_form():
    current, k, ucox, ratio = 3e-6, 9, 150e-6, 10.0
    _, _, r_ohm = square_law(current, k, ucox, ratio)
    assert r_ohm == pytest.approx((2 / (ucox * ratio * current)) ** 0.5 * (1 - 1 / k**0.5), rel=1e-12)


def test_square_law_k_just_above_one_gives_small_resistor():
    _, _, r_ohm = square_law(5e-6, 1.0001, 200e-6, 2.5)
    assert 0 < r_ohm < 2.0


def test_sizing_of_the_spec(spec_path):
    sizing = size_square(load_spec(spec_path), "specs/ibias_5u.toml")
    assert sizing == {
        "design": "ref",
        "spec": "specs/ibias_5u.toml",
        "mode": "square",
        "kit": "sky130",
        "vdd": 3.3,
        "core": {
            "current_ua": 5.0,
            "k": 4,
            "ucox_ua_per_v2": 200.0,
            "vov1_v": 0.14142,
            "vov2_v": 0.07071,
            "r_ohm": 14142.1,
        },
        "units": {
            "nfet": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "w": 5.0, "l": 2.0},
            "pfet": {"model": "sky130_fd_pr__pfet_g5v0d10v5", "w": 5.0, "l": 4.0},
            "pnp": {"model": "sky130_fd_pr__pnp_05v5_W3p40L3p40"},
        },
        "counts": {"m1": 1, "m2": 4, "mp1": 2, "mp2": 2, "mp3": 2},
        "strings": {
            "rp": {
                "top": "S2",
                "bottom": "VSS",
                "pieces": [
                    {"model": "sky130_fd_pr__res_xhigh_po_0p35", "w": 0.35, "l": 0.62, "segment": "fixed"},
                ] * 4,
            },
        },
    }


# SEGMENT LENGTH

def test_segment_length_of_worked_case():
    assert segment_length(14142.1, 4, 0.35, 2000.0) == 0.62


def test_segment_length_snaps_to_grid():
    assert segment_length(2000.0 / 0.35 * 1.2374, 1, 0.35, 2000.0) == 1.235
    assert segment_length(2000.0 / 0.35 * 1.2376, 1, 0.35, 2000.0) == 1.24


def test_segment_at_minimum_passes():
    assert segment_length(2000.0 / 0.35 * 0.505, 1, 0.35, 2000.0) == 0.505


def test_segment_below_minimum_fails():
    with pytest.raises(SpecError, match="would be 0.5 um long .* under the 0.505 um minimum"):
        segment_length(2000.0 / 0.35 * 0.5, 1, 0.35, 2000.0)


def test_too_many_segments_fail(variant):
    spec = load_spec(variant(("rp", "units", "5")))
    with pytest.raises(SpecError, match="variant.toml: each of the 5 R_P segments would be 0.495 um long"):
        size_square(spec, "variant.toml")


@pytest.mark.parametrize("value", ["1.0001", "1.01"])
def test_k_just_above_one_cannot_be_built(variant, value):
    spec = load_spec(variant(("core", "k", value)))
    with pytest.raises(SpecError, match=rf"core.k = {value} must be a whole number"):
        size_square(spec, "variant.toml")


def test_fractional_k_fails(variant):
    spec = load_spec(variant(("core", "k", "2.5")))
    with pytest.raises(SpecError, match=r"variant.toml: core.k = 2.5 must be a whole number"):
        size_square(spec, "variant.toml")


def test_whole_float_k_passes(variant):
    sizing = size_square(load_spec(variant(("core", "k", "4.0"))), "variant.toml")
    assert sizing["counts"]["m2"] == 4


# SIZING FILE

def test_size_reference_writes_json(tmp_path, spec_path):
    folder = tmp_path / "build" / "ref"
    sizing = size_reference(spec_path, folder)
    text = (folder / "sizing.json").read_text()
    assert text.startswith('{\n  "design": "ref",\n')
    assert json.loads(text) == sizing
    assert [piece["l"] for piece in sizing["strings"]["rp"]["pieces"]] == [0.62] * 4


def test_spec_label_is_relative_to_working_folder(tmp_path, spec_path, monkeypatch):
    monkeypatch.chdir(spec_path.parents[1])
    sizing = size_reference(spec_path, tmp_path / "ref")
    assert sizing["spec"] == "specs/worked_case.toml"


def test_other_design_name_fails(tmp_path, variant):
    with pytest.raises(SpecError, match="design.name is 'sh', but this run sizes 'ref'; set design.name = 'ref' "
                                        "or size 'sh'"):
        size_reference(variant(("design", "name", '"sh"')), tmp_path / "ref")
    assert not (tmp_path / "ref").exists()


def test_production_refusal_names_the_spec(tmp_path, cases, monkeypatch):
    def refuse(*args):
        raise SizingError("R_C's trim unit: too short; raise trim.units entry 1 of 3 (0.01) to at least 0.0231")

    monkeypatch.setattr("simbiasarray.sizing.command.size_gmid", refuse)
    spec = cases / "refusals" / "trim_unit_first.toml"
    with pytest.raises(SpecError) as error:
        size_reference(spec, tmp_path / "ref")
    assert str(error.value) == (f"{spec}: R_C's trim unit: too short; raise trim.units entry 1 of 3 (0.01) to at "
                                "least 0.0231")
    assert not (tmp_path / "ref").exists()


def test_failed_sizing_keeps_earlier_file(tmp_path, spec_path, variant):
    folder = tmp_path / "ref"
    size_reference(spec_path, folder)
    before = (folder / "sizing.json").read_text()
    with pytest.raises(SpecError):
        size_reference(variant(("rp", "units", "5")), folder)
    assert (folder / "sizing.json").read_text() == before


# REFUSED COUNTS

@pytest.mark.parametrize(
    ("edit", "odd"),
    [
        (("core", "k", "3"), "m1=1, m2=3"),
        (("core", "k", "9"), "m1=1, m2=9"),
        (("pfet_unit", "units_per_device", "1"), "mp1=1, mp2=1, mp3=1"),
    ],
)
def test_two_odd_counts_are_refused_before_writing(tmp_path, variant, edit, odd):
    folder = tmp_path / "ref"
    with pytest.raises(PatternError) as refused:
        size_reference(variant(edit), folder)
    assert str(refused.value) == f"a common-centroid row can centre only one odd unit count, not {odd}"
    assert not folder.exists()


@pytest.mark.parametrize(
    ("edit", "counts"),
    [
        (("core", "k", "8"), {"m1": 1, "m2": 8}),
        (("core", "k", "16"), {"m1": 1, "m2": 16}),
        (("pfet_unit", "units_per_device", "4"), {"mp1": 4, "mp2": 4, "mp3": 4}),
    ],
)
def test_accepted_counts_are_written(tmp_path, variant, edit, counts):
    sizing = size_reference(variant(edit), tmp_path / "ref")
    assert counts.items() <= sizing["counts"].items()
    assert (tmp_path / "ref" / "sizing.json").is_file()
