import shutil
from dataclasses import dataclass
from pathlib import Path

from .. import files
from ..errors import FescueError
from . import magic
from .magic import Rect

# GDS layers that the plans read
LAYERS = {"diffusion": (65, 20), "poly": (66, 20), "li": (67, 20), "metal1": (68, 20),
          "metal3": (70, 20), "via3": (70, 44), "metal4": (71, 20), "capm": (89, 44), "nwell": (64, 20)}


@dataclass(frozen=True)
class Drawn:
    """One generator call as the kit draws it, in the cell's own coordinates (origin at 0 0)."""
    box: Rect
    shapes: dict

    def layer(self, name):
        return self.shapes.get(name, [])

    def extent(self, name):
        rects = self.layer(name)
        if not rects:
            raise FescueError(f"the generator drew no {name}")
        return Rect(min(r.x1 for r in rects), min(r.y1 for r in rects),
                    max(r.x2 for r in rects), max(r.y2 for r in rects))


def key(generator, parameters):
    return (generator, tuple(sorted(parameters.items())))


def measure(calls, folder, kit="sky130A"):
    """Draws each distinct generator call once in Magic and reads its shapes back from the GDS.

    The plans place devices by what the kit draws rather than by offsets copied from one kit version.
    """
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    distinct = {}
    for generator, parameters in calls:
        distinct.setdefault(key(generator, parameters), (generator, parameters))
    script = magic.Script("probe", "src/fescue_sizer/layout/probe.py")
    names = {}
    for index, (found, (generator, parameters)) in enumerate(sorted(distinct.items(), key=lambda item: str(item[0]))):
        name = f"P{index}"
        names[name] = found
        script.place(name, generator, 0, 0, 0, parameters)
    (folder / "probe.tcl").write_text(script.finish("probe.gds"))
    magic.run((folder / "probe.tcl").resolve(), folder, kit)
    layout = files.read_gds(folder / "probe.gds")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise FescueError(f"{folder / 'probe.gds'}: the generator probe wrote {len(tops)} top cells")
    drawn = {}
    scale = layout.dbu
    for instance in tops[0].each_inst():
        name = instance.property(61)
        if name not in names:
            continue
        cell = instance.cell
        shapes = {}
        for layer_name, (number, datatype) in LAYERS.items():
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            rects = []
            # The array generators draw their units as subcells
            shapes_in = cell.begin_shapes_rec(index)
            while not shapes_in.at_end():
                box = shapes_in.shape().bbox().transformed(shapes_in.trans())
                shapes_in.next()
                if not box.empty() and box.width() > 0 and box.height() > 0:
                    rects.append(Rect(*(round(value * scale, 4) for value in (box.left, box.bottom, box.right, box.top))))
            shapes[layer_name] = sorted(rects, key=lambda r: (r.x1, r.y1))
        box = cell.bbox()
        drawn[names[name]] = Drawn(Rect(*(round(value * scale, 4) for value in (box.left, box.bottom, box.right, box.top))), shapes)
    missing = [name for name, found in names.items() if found not in drawn]
    if missing:
        raise FescueError(f"the generator probe lost {len(missing)} of its devices")
    return drawn
