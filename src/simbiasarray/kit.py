import os
import shutil
from pathlib import Path


def kit_file(relative: str, error: type[Exception], purpose: str) -> Path:
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise error(f"PDK_ROOT is not set; {purpose} needs the sky130A kit")
    path = Path(pdk) / "sky130A" / relative
    if not path.is_file():
        raise error(f"{purpose}: {path} not found")
    return path


def require_tool(name: str, error: type[Exception]) -> str:
    found = shutil.which(name)
    if found is None:
        raise error(f"{name} is not on PATH")
    return found
