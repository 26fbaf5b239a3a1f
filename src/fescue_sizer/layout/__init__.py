import shutil
from pathlib import Path

from .. import pdk, spec
from ..errors import FescueError
from . import ffbias, magic

GENERATORS = {"ffbias": ffbias}


def build(spec_path, tcl_path, gds_path, kit="sky130A"):
    pdk.kit_root(kit)
    table = spec.load(spec_path)
    cell = spec.need(table, "cell.name", str)
    if cell not in GENERATORS:
        raise FescueError(f"no layout generator for cell '{cell}'")
    tcl_path, gds_path = Path(tcl_path), Path(gds_path)
    folder = Path("build") / "layout" / cell
    # Magic would read the last run's cells back in, so each run starts empty.
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    partial = gds_path.with_suffix(".gds.part")
    partial.unlink(missing_ok=True)
    script = GENERATORS[cell].build_script(table, f"src/fescue_sizer/layout/{cell}.py from {spec_path}")
    text = script.finish(str(partial.resolve()))
    tcl_path.parent.mkdir(parents=True, exist_ok=True)
    tcl_path.write_text(text)
    magic.run(tcl_path.resolve(), folder, kit)
    if not partial.is_file() or partial.stat().st_size == 0:
        raise FescueError(f"magic wrote no GDS for {cell} (see {folder / 'magic.out'})")
    partial.replace(gds_path)
    return gds_path
