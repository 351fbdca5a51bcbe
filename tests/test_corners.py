import os
import shutil
from pathlib import Path

import pytest

from simbiasarray.corners import (
    COMBINED, CORNERS, DEVICE_CARD, GLOBALS, LIBRARY, RESISTORS, TEMPS, TRANSISTORS,
    KitError, combined_card, device_card, mismatch, model_lines, sheet_resistance,
)

KIT_FILES = [
    LIBRARY,
    f"{COMBINED}/continuous/parameters_res_nom.spice",
    f"{COMBINED}/continuous/parameters_res_high.spice",
    f"{COMBINED}/continuous/parameters_res_low.spice",
    RESISTORS,
    GLOBALS,
    TRANSISTORS,
    DEVICE_CARD,
]


@pytest.fixture
def kit_tree(tmp_path, monkeypatch):
    # A copy of the kit's readings as links to the real files, so one test can replace one file
    real = Path(os.environ["PDK_ROOT"]) / "sky130A"
    for relative in KIT_FILES:
        target = tmp_path / "sky130A" / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        target.symlink_to(real / relative)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    def replace(relative: str, source: Path | str) -> Path:
        target = tmp_path / "sky130A" / relative
        target.unlink()
        if isinstance(source, Path):
            shutil.copyfile(source, target)
        else:
            target.write_text(source)
        return target

    return replace


# CORNERS

def test_corner_table():
    assert CORNERS["ff_rhigh"] == ("ff", "high")
    assert CORNERS["ss_rlow"] == ("ss", "low")
    assert len(CORNERS) == 7
    assert TEMPS == (-40, 27, 125)


def test_model_lines_nominal():
    text = model_lines("tt")
    assert text.startswith(".lib ") and text.endswith("libs.tech/combined/sky130.lib.spice tt")


def test_model_lines_high_passives():
    text = model_lines("ff_rhigh")
    assert ".param corner_factor=1" in text
    assert "continuous/parameters_fet_ff.spice" in text
    assert "continuous/parameters_res_high.spice" in text and "parameters_res_nom" not in text
    assert "rescap/res_high__cap_high__lin.spice" in text and "res_typical" not in text


def test_model_lines_low_passives():
    text = model_lines("ss_rlow")
    assert "continuous/parameters_fet_ss.spice" in text
    assert "continuous/parameters_cap_low.spice" in text
    assert "rescap/res_low__cap_low.spice" in text


def test_model_lines_unknown_corner():
    with pytest.raises(KitError, match="unknown corner 'hh', use one of tt, ss"):
        model_lines("hh")


def test_model_lines_wrong_kit(monkeypatch, tmp_path):
    (tmp_path / "nokit" / COMBINED).mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="sky130.lib.spice not found"):
        model_lines("tt")


# SHEET RESISTANCE

@pytest.mark.parametrize("corner, xhigh, high", [("tt", 2000.0, 325.0), ("ff_rhigh", 2300.0, 370.0), ("ss_rlow", 1700.0, 277.0)])
def test_sheet_resistance(corner, xhigh, high):
    assert sheet_resistance(corner, "xhigh") == pytest.approx(xhigh)
    assert sheet_resistance(corner, "high") == pytest.approx(high)


def test_corner_factor_is_read(kit_tree):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / LIBRARY
    text = library.read_text()
    kit_tree(LIBRARY, text.replace(".lib ff\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1",
                                   ".lib ff\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=0.5", 1))
    assert sheet_resistance("ff_rhigh", "xhigh") == pytest.approx(2150.0)
    assert sheet_resistance("ss_rlow", "xhigh") == pytest.approx(1700.0)


def test_corner_factor_missing(kit_tree):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / LIBRARY
    kit_tree(LIBRARY, library.read_text().replace(".param corner_factor=1", ""))
    with pytest.raises(KitError, match=r"sky130.lib.spice: '.lib ss' has no line .param corner_factor=<number>"):
        sheet_resistance("ss_rlow", "xhigh")


def test_sheet_resistance_unknown_kind():
    with pytest.raises(KitError, match="unknown resistor kind 'generic', use one of xhigh, high"):
        sheet_resistance("tt", "generic")


def test_sheet_resistance_garbled(kit_tree, cases):
    kit_tree(f"{COMBINED}/continuous/parameters_res_nom.spice", cases / "kit" / "parameters_res_garbled.spice")
    with pytest.raises(KitError, match=r"parameters_res_nom.spice: 'O.0' is not a number in the line .param sw_sky130_fd_pr__res_xhigh_po_rs"):
        sheet_resistance("tt", "xhigh")
    assert sheet_resistance("tt", "high") == pytest.approx(325.0)


def test_sheet_resistance_line_missing(kit_tree, cases):
    kit_tree(f"{COMBINED}/continuous/parameters_res_low.spice", cases / "kit" / "parameters_res_without_xhigh.spice")
    with pytest.raises(KitError, match=r"parameters_res_low.spice: no line .param sw_sky130_fd_pr__res_xhigh_po_rs = "):
        sheet_resistance("ss_rlow", "xhigh")


def test_sheet_resistance_file_missing(kit_tree, tmp_path):
    (tmp_path / "sky130A" / COMBINED / "continuous/parameters_res_high.spice").unlink()
    with pytest.raises(KitError, match="parameters_res_high.spice not found"):
        sheet_resistance("ff_rhigh", "xhigh")


def test_sheet_resistance_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        sheet_resistance("tt", "xhigh")


# CARDS

def test_combined_card_nominal():
    tc1, tc2, tnom = combined_card("tt")
    assert tc1 == pytest.approx(-2.47e-3)
    assert tc2 == pytest.approx(2.7e-6)
    assert tnom == 25.0


def test_combined_card_high_is_more_negative_than_low():
    assert combined_card("ff_rhigh")[0] == pytest.approx(-2.62e-3)
    assert combined_card("ss_rlow")[0] == pytest.approx(-2.32e-3)
    assert combined_card("ff_rhigh")[0] < combined_card("tt")[0] < combined_card("ss_rlow")[0]


def test_combined_card_follows_the_files_not_the_names(kit_tree):
    # With the high and low sheet files swapped, the corner named high must read the low value
    root = Path(os.environ["PDK_ROOT"]) / "sky130A"
    high = f"{COMBINED}/continuous/parameters_res_high.spice"
    low = f"{COMBINED}/continuous/parameters_res_low.spice"
    high_text, low_text = (root / high).read_text(), (root / low).read_text()
    kit_tree(high, low_text)
    kit_tree(low, high_text)
    assert combined_card("ff_rhigh")[0] == pytest.approx(-2.32e-3)
    assert combined_card("ss_rlow")[0] == pytest.approx(-2.62e-3)
    assert combined_card("ss_rlow")[0] < combined_card("ff_rhigh")[0]


def test_combined_card_garbled(kit_tree, cases):
    kit_tree(RESISTORS, cases / "kit" / "models_resistors_garbled.spice")
    with pytest.raises(KitError, match=r"models_resistors.spice: no line .model resbody r tc1 = .* in sky130_fd_pr__res_xhigh_po"):
        combined_card("tt")


def test_combined_card_without_subcircuit(kit_tree):
    kit_tree(RESISTORS, "* no resistors here\n")
    with pytest.raises(KitError, match="models_resistors.spice: no subcircuit sky130_fd_pr__res_xhigh_po"):
        combined_card("tt")


def test_device_card():
    assert device_card() == pytest.approx((-1.47e-3, 2.7e-6, 27.0))


def test_device_card_garbled(kit_tree, cases):
    kit_tree(DEVICE_CARD, cases / "kit" / "device_card_garbled.spice")
    with pytest.raises(KitError, match=r"res_xhigh_po__base.model.spice: the rbody element has no tc1 and tc2"):
        device_card()


def test_device_card_missing(kit_tree, tmp_path):
    (tmp_path / "sky130A" / DEVICE_CARD).unlink()
    with pytest.raises(KitError, match="sky130_fd_pr__res_xhigh_po__base.model.spice not found"):
        device_card()


# MISMATCH

def test_mismatch():
    assert mismatch() == pytest.approx({
        "vth_nfet_v_um": 8.2e-3,
        "vth_pfet_v_um": 1.2e-2,
        "body_xhigh_um": 4.64e-2,
        "body_high_um": 2.06e-2,
        "head_um": 6.3e-2,
    })


def test_mismatch_garbled(kit_tree, cases):
    kit_tree(GLOBALS, cases / "kit" / "models_global_garbled.spice")
    with pytest.raises(KitError, match=r"models_global.spice: '8.2e-O3' is not a number in the line \+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5"):
        mismatch()


def test_mismatch_not_applied(kit_tree, cases):
    kit_tree(TRANSISTORS, cases / "kit" / "models_fet_without_mismatch.spice")
    with pytest.raises(KitError, match=r"sky130_fd_pr__nfet_g5v0d10v5 does not apply sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 as \*AGAUSS\(0,1.0,1\)/sqrt\(l\*w\*mult\)"):
        mismatch()


def test_mismatch_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set; the corner reading needs the sky130A kit"):
        mismatch()
