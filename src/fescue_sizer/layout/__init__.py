import shutil
from pathlib import Path

from .. import files, pdk, spec
from ..errors import FescueError
from . import ffbias, ffota, magic

GENERATORS = {"ffbias": ffbias, "ffota": ffota}


def script(table, spec_path):
    cell = spec.need(table, "cell.name", str)
    if cell not in GENERATORS:
        raise FescueError(f"no layout generator for cell '{cell}'")
    generator = GENERATORS[cell].build_script(table, f"src/fescue_sizer/layout/{cell}.py from {spec_path}")
    return cell, generator.finish(f"{cell}.gds")


def build(spec_path, tcl_path, gds_path, kit="sky130A"):
    pdk.kit_root(kit)
    cell, text = script(spec.load(spec_path), spec_path)
    tcl_path, gds_path = Path(tcl_path), Path(gds_path)
    # Magic would read the last run's cells back in, so each run starts empty.
    folder = Path("build") / "layout" / cell
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    work_tcl = folder / f"{cell}.tcl"
    work_tcl.write_text(text)
    magic.run(work_tcl.resolve(), folder, kit)
    work_gds = folder / f"{cell}.gds"
    if not work_gds.is_file() or work_gds.stat().st_size == 0:
        raise FescueError(f"magic wrote no GDS for {cell} (see {folder / 'magic.out'})")
    # OUTPUTS
    files.write_text(tcl_path, text)
    files.replace(gds_path, lambda temporary: shutil.copyfile(work_gds, temporary))
    return gds_path
