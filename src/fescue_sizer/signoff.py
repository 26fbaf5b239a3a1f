import shutil
import subprocess
from pathlib import Path

from . import pdk, spec
from .errors import FescueError

BUILDERS = {"ffbias": "layout"}
SIGNED = ("ffbias", "ffota")


def run(cell, kit="sky130A"):
    if cell not in SIGNED:
        raise FescueError(f"unknown cell '{cell}': signoff configurations exist for {', '.join(SIGNED)}")
    pdk.kit_root(kit)
    config = Path("signoff") / f"{cell}.toml"
    if not config.is_file():
        raise FescueError(f"{config}: no such signoff configuration (run from the project's root)")
    if shutil.which("signoff") is None:
        raise FescueError("the 'signoff' command is not on PATH")
    if cell in BUILDERS:
        pdk.magic_rc(kit)
        spec.load(Path("spec") / f"{cell}.toml")
        from . import layout
        layout.build(spec_path=f"spec/{cell}.toml", tcl_path=f"layout/{cell}.tcl",
                     gds_path=f"build/gds/{cell}.gds", kit=kit)
    # The verdict is signoff's own last line and exit code, passed on unchanged.
    return subprocess.run(["signoff", "run", str(config)]).returncode
