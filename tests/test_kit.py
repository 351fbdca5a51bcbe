import pytest

from simbiasarray.kit import kit_file, require_tool


class Missing(RuntimeError):
    pass


def test_kit_file_found(monkeypatch, tmp_path):
    target = tmp_path / "sky130A/libs.tech/netgen/setup.tcl"
    target.parent.mkdir(parents=True)
    target.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit_file("libs.tech/netgen/setup.tcl", Missing, "compare") == target


def test_kit_file_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(Missing, match="PDK_ROOT is not set; compare needs"):
        kit_file("libs.tech/netgen/setup.tcl", Missing, "compare")


def test_kit_file_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(Missing, match="setup.tcl not found"):
        kit_file("libs.tech/netgen/setup.tcl", Missing, "compare")


def test_kit_file_wrong_kit(monkeypatch, tmp_path):
    target = tmp_path / "nokit/libs.tech/netgen/setup.tcl"
    target.parent.mkdir(parents=True)
    target.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(Missing, match="not found"):
        kit_file("libs.tech/netgen/setup.tcl", Missing, "compare")


def test_kit_file_is_folder(monkeypatch, tmp_path):
    (tmp_path / "sky130A/libs.tech/netgen/setup.tcl").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(Missing, match="not found"):
        kit_file("libs.tech/netgen/setup.tcl", Missing, "compare")


def test_require_tool(monkeypatch, tmp_path):
    tool = tmp_path / "netgen"
    tool.write_text("#!/bin/sh\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path))
    assert require_tool("netgen", Missing) == str(tool)


def test_require_tool_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(Missing, match="magic is not on PATH"):
        require_tool("magic", Missing)
