import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
SPEC = REPOSITORY / "specs" / "worked_case.toml"
PRODUCTION = REPOSITORY / "specs" / "ibias_5u.toml"
CASES = Path(__file__).resolve().parent / "cases"


def edit_spec(text: str, section: str, key: str, value: str | None) -> str:
    # Replace, add (value given, key absent) or remove (value None) one key
    lines = []
    current = None
    done = False
    for line in text.splitlines():
        stripped = line.split("#", 1)[0].strip()
        if stripped.startswith("["):
            if current == section and not done and value is not None:
                lines.append(f"{key} = {value}")
                done = True
            current = stripped.strip("[]")
        elif current == section and stripped.split("=")[0].strip() == key:
            done = True
            if value is not None:
                lines.append(f"{key} = {value}")
            continue
        lines.append(line)
    if current == section and not done and value is not None:
        lines.append(f"{key} = {value}")
        done = True
    assert done, f"no [{section}] {key} in the spec"
    return "\n".join(lines) + "\n"


@pytest.fixture
def spec_path() -> Path:
    return SPEC


def spec_variant(folder: Path, base: Path, default_name: str):
    def make(*edits: tuple[str, str, str | None], name: str = default_name) -> Path:
        text = base.read_text()
        for section, key, value in edits:
            text = edit_spec(text, section, key, value)
        path = folder / name
        path.write_text(text)
        return path

    return make


@pytest.fixture
def variant(tmp_path):
    return spec_variant(tmp_path, SPEC, "variant.toml")


@pytest.fixture
def production(tmp_path):
    return spec_variant(tmp_path, PRODUCTION, "production.toml")


@pytest.fixture
def cases() -> Path:
    return CASES


@pytest.fixture
def run_cli(tmp_path):
    def run(*args, cwd: Path = tmp_path) -> subprocess.CompletedProcess:
        return subprocess.run(
            [sys.executable, "-m", "simbiasarray", *map(str, args)],
            cwd=cwd,
            capture_output=True,
            text=True,
            check=False,
        )

    return run
