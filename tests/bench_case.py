import os
import shutil
import subprocess
from pathlib import Path

import pytest

from simbiasarray import window


def run_case(tmp_path: Path, deck: str, header: Path, schematic: Path, parameters: Path | None = None) -> tuple[str, Path]:
    """One bench deck on a captured schematic and corner header, under the ngspice options that signoff sets."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(schematic, tmp_path / "cells.spice")
    includes = ".include cells.spice"
    if parameters is not None:
        shutil.copy(parameters, tmp_path / "bench_parameters.spice")
        includes = f".include bench_parameters.spice\n{includes}"
    title, body = deck.split("\n", 1)
    (tmp_path / "run.sp").write_text(f"{title}\n{header.read_text().replace('$PDK_ROOT', pdk)}\n{includes}\n{body}")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, env=environment)
    assert done.returncode == 0, done.stdout[-2000:]
    errors = [line for line in done.stderr.splitlines() if line.startswith("Error")]
    assert not errors, errors[:3]
    return done.stdout, tmp_path / window.POINTS
