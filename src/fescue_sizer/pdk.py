import os
from pathlib import Path

from .errors import FescueError

SUPPORTED = ("sky130A",)


def kit_root(kit="sky130A"):
    if kit not in SUPPORTED:
        raise FescueError(f"unknown kit '{kit}': the tool supports {', '.join(SUPPORTED)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FescueError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    path = Path(root) / kit
    if not path.is_dir():
        raise FescueError(f"kit {kit} not found under PDK_ROOT={root}")
    return path


def magic_rc(kit="sky130A"):
    rc = kit_root(kit) / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not rc.is_file():
        raise FescueError(f"Magic rc file missing: {rc}")
    return rc
