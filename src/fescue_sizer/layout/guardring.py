import argparse
import fnmatch
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import files
from ..errors import FescueError, message

# sky130A GDS layers
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
PSDM = (94, 20)
NSDM = (93, 44)
LABELS = {LI1: ((67, 5),), MET1: ((68, 5), (68, 20))}
# Magic writes each subcell use's instance name as this GDS property
NAME_PROPERTY = 61

GUARDED = {"ffota": ("M1P_*", "M1N_*", "M7P_*", "M7N_*")}

# Magic cuts licon into 0.17 um squares 0.17 um apart and mcon into 0.17 um squares 0.19 um
# apart (squares-grid in the kit's tech file). One missing licon opens 0.51 um and one missing
# mcon 0.55 um, so the limit sits between the widest regular gap and a missing contact.
CONTACT_GAP = 0.40
# The contact strips stop 0.2 um short of the hole's corners and Magic centres the squares in each
# strip, so the first square sits at most 0.38 um from the corner. A missing end square puts it
# 0.54 um or more away.
END_GAP = 0.46
# A ring's band is looked for this far out from the edge of its hole.
BAND_REACH = 3.0
# A tap loop cut by up to twice this is reported as an open ring. A wider cut leaves no ring,
# and the devices inside show up as in no ring.
OPEN_REACH = 1.0
SIDES = ("bottom", "right", "top", "left")


@dataclass
class Ring:
    box: tuple
    kind: str
    nets: list
    devices: list = field(default_factory=list)
    faults: list = field(default_factory=list)

    @property
    def good(self):
        return not self.faults

    def line(self):
        x1, y1, x2, y2 = self.box
        net = f"net {' '.join(self.nets)}" if self.nets else "no net label"
        guards = f"guards {' '.join(self.devices)}" if self.devices else "guards no device"
        state = "closed" if self.good else "; ".join(self.faults)
        return f"ring ({x1:.3f}, {y1:.3f})-({x2:.3f}, {y2:.3f}) um: {self.kind}, {net}, {guards}: {state}"


@dataclass
class Miss:
    device: str
    pattern: str
    outside: int
    gates: int

    def line(self):
        if self.gates == 0:
            return f"{self.device} ({self.pattern}): no gate, poly over diffusion, in its cell"
        return f"{self.device} ({self.pattern}): {self.outside} of {self.gates} gates in no good guard ring"


@dataclass
class Report:
    gds: Path
    rings: list
    misses: list
    unmatched: list

    @property
    def passed(self):
        return not (self.unmatched or self.misses or any(not ring.good for ring in self.rings))

    def verdict(self):
        if self.passed:
            return "guard rings: PASS"
        reasons = [f"no instance named {pattern}" for pattern in self.unmatched]
        broken = sum(not ring.good for ring in self.rings)
        if broken:
            reasons.append(f"{broken} broken ring{'s' * (broken > 1)}")
        outside = [miss.device for miss in self.misses if miss.gates]
        if outside:
            reasons.append(f"{', '.join(outside)} outside every good ring")
        gateless = [miss.device for miss in self.misses if not miss.gates]
        if gateless:
            reasons.append(f"{', '.join(gateless)} without a gate")
        return f"guard rings: FAIL ({'; '.join(reasons)})"

    def lines(self):
        lines = [f"{self.gds}: {len(self.rings)} tap ring{'s' * (len(self.rings) != 1)}"]
        lines += [ring.line() for ring in self.rings]
        lines += [miss.line() for miss in self.misses]
        lines.append(self.verdict())
        return lines


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


# READING
def read(gds_path):
    path = Path(gds_path)
    layout = files.read_gds(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise FescueError(f"{path}: {len(tops)} top cells ({names}) where the check takes one")
    return layout, tops[0]


def flat(layout, top, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def texts(layout, top, layers):
    found = db.Texts()
    for layer in layers:
        index = layout.find_layer(db.LayerInfo(*layer))
        if index is not None:
            found += db.Texts(top.begin_shapes_rec(index))
    return found


def gates_of(layout, instance):
    indexes = [layout.find_layer(db.LayerInfo(*layer)) for layer in (POLY, DIFF)]
    if None in indexes:
        return []
    poly, diffusion = (db.Region(instance.cell.begin_shapes_rec(index)) for index in indexes)
    channel = poly & diffusion
    gates = []
    for transformation in instance.cell_inst.each_cplx_trans():
        gates += [db.Region(polygon) for polygon in channel.transformed(transformation).each()]
    return gates


def devices(layout, top, patterns):
    """Each guarded instance's pattern and gates by name, and the patterns that found none."""
    found = {}
    for instance in top.each_inst():
        name = instance.property(NAME_PROPERTY)
        if name is None:
            continue
        name = str(name)
        pattern = next((pattern for pattern in patterns if fnmatch.fnmatchcase(name, pattern)), None)
        if pattern is not None:
            gates = found.setdefault(name, (pattern, []))[1]
            gates += gates_of(layout, instance)
    unmatched = [pattern for pattern in patterns
                 if not any(owner == pattern for owner, _ in found.values())]
    return found, unmatched


# RING GEOMETRY
def hole_of(polygon, index):
    return db.Polygon(list(polygon.each_point_hole(index)))


def side_pieces(tap, hole_box, reach):
    """The tap along each side of a hole's box, out to reach."""
    left, bottom, right, top = hole_box.left, hole_box.bottom, hole_box.right, hole_box.top
    windows = {
        "bottom": (db.Box(left, bottom - reach, right, bottom), db.Box(left, bottom - 1, right, bottom)),
        "top": (db.Box(left, top, right, top + reach), db.Box(left, top, right, top + 1)),
        "left": (db.Box(left - reach, bottom, left, top), db.Box(left - 1, bottom, left, top)),
        "right": (db.Box(right, bottom, right + reach, top), db.Box(right, bottom, right + 1, top)),
    }
    return {side: (tap & db.Region(window)).interacting(db.Region(edge))
            for side, (window, edge) in windows.items()}


def encircled(layer, band, hole):
    """Whether the layer over the band closes a loop round the hole."""
    for polygon in (layer & band).merged().each():
        for index in range(polygon.holes()):
            if (hole - db.Region(hole_of(polygon, index))).is_empty():
                return True
    return False


def widest_gap(intervals):
    intervals = sorted(intervals)
    gap, where, reach = 0, None, intervals[0][1]
    for low, high in intervals[1:]:
        if low - reach > gap:
            gap, where = low - reach, (reach, low)
        reach = max(reach, high)
    return gap, where


def contact_faults(piece, side, name, contacts, hole_box, unit):
    found = contacts.overlapping(piece)
    if found.is_empty():
        return [f"no {name} on the {side} side"]
    horizontal = side in ("bottom", "top")
    intervals = [(box.left, box.right) if horizontal else (box.bottom, box.top)
                 for box in (polygon.bbox() for polygon in found.each())]
    start, end = (hole_box.left, hole_box.right) if horizontal else (hole_box.bottom, hole_box.top)
    first = min(low for low, _ in intervals)
    last = max(high for _, high in intervals)
    gaps = [(first - start, (start, first), END_GAP)]
    widest, where = widest_gap(intervals)
    if where:
        gaps.append((widest, where, CONTACT_GAP))
    gaps.append((end - last, (last, end), END_GAP))
    axis = "x" if horizontal else "y"
    faults = []
    for gap, (low, high), limit in gaps:
        if gap * unit > limit + 1e-9:
            faults.append(f"{name} gap {gap * unit:.3f} um on the {side} side at {axis} {low * unit:.3f} to "
                          f"{high * unit:.3f} um")
    return faults


def describe(box, band, layers, labels, unit):
    x1, y1, x2, y2 = (value * unit for value in (box.left, box.bottom, box.right, box.top))
    if (band - layers[PSDM]).is_empty():
        kind = "P+"
    elif (band - layers[NSDM]).is_empty():
        kind = "N+"
    else:
        kind = "no implant"
    nets = set()
    for layer in (MET1, LI1):
        wires = layers[layer].interacting(band)
        nets.update(text.string for text in labels[layer].interacting(wires).each())
    ring = Ring((x1, y1, x2, y2), kind, sorted(nets, key=natural))
    if kind == "no implant":
        ring.faults.append("neither psdm nor nsdm covers the whole tap")
    return ring


def closed_rings(layers, labels, unit):
    reach = round(BAND_REACH / unit)
    found = []
    tap = layers[TAP]
    for polygon in tap.each():
        outline = db.Region(polygon)
        for index in range(polygon.holes()):
            hole = hole_of(polygon, index)
            hole_box = hole.bbox()
            pieces = side_pieces(outline, hole_box, reach)
            box = hole_box
            for piece in pieces.values():
                box += piece.bbox()
            band = outline & db.Region(box)
            ring = describe(box, band, layers, labels, unit)
            hole_region = db.Region(hole)
            for layer, name in ((LI1, "li1"), (MET1, "met1")):
                if not encircled(layers[layer], band, hole_region):
                    ring.faults.append(f"{name} open")
            for side in SIDES:
                if pieces[side].is_empty():
                    ring.faults.append(f"no tap along the {side} side")
                    continue
                for layer, name in ((LICON, "licon"), (MCON, "mcon")):
                    ring.faults += contact_faults(pieces[side], side, name, layers[layer], hole_box, unit)
            found.append((ring, hole_region))
    return found


def open_rings(tap, layers, labels, unit):
    """Tap loops that a cut of up to twice OPEN_REACH leaves without a hole."""
    reach = round(OPEN_REACH / unit)
    found = []
    # Each tap polygon is closed on its own, so that the space between neighbouring rings never reads as a ring
    for polygon in tap.each():
        holes = db.Region([hole_of(polygon, index) for index in range(polygon.holes())])
        outline = db.Region(polygon)
        for closed in outline.sized(reach).sized(-reach).each():
            for index in range(closed.holes()):
                hole = db.Region(hole_of(closed, index))
                if not (hole & holes).is_empty():
                    continue
                box = closed.bbox()
                ring = describe(box, outline, layers, labels, unit)
                cuts = [cut.bbox() for cut in (db.Region(closed) - outline).interacting(hole.sized(1)).each()]
                for cut in cuts:
                    ring.faults.append(f"tap open at ({cut.left * unit:.3f}, {cut.bottom * unit:.3f})-"
                                       f"({cut.right * unit:.3f}, {cut.top * unit:.3f}) um")
                if not cuts:
                    ring.faults.append("tap open")
                found.append((ring, hole))
    return found


# THE CHECK
def rings(layout, top):
    """Each tap ring of the top cell with its hole, from the bottom up."""
    unit = layout.dbu
    layers = {layer: flat(layout, top, layer) for layer in (TAP, LICON, LI1, MCON, MET1, PSDM, NSDM)}
    labels = {layer: texts(layout, top, names) for layer, names in LABELS.items()}
    found = closed_rings(layers, labels, unit) + open_rings(layers[TAP], layers, labels, unit)
    found.sort(key=lambda item: (item[0].box[1], item[0].box[0]))
    return found


def check(gds_path, patterns=GUARDED["ffota"]):
    """Finds every tap ring of the GDS and the guarded devices outside every good one."""
    patterns = tuple(patterns)
    if not patterns:
        raise FescueError("no device name pattern to guard")
    layout, top = read(gds_path)
    guarded, unmatched = devices(layout, top, patterns)
    found = rings(layout, top)

    misses = []
    for name in sorted(guarded, key=natural):
        pattern, gates = guarded[name]
        for ring, hole in found:
            if any((gate - hole).is_empty() for gate in gates):
                ring.devices.append(name)
        good = [hole for ring, hole in found if ring.good]
        outside = sum(not any((gate - hole).is_empty() for hole in good) for gate in gates)
        if outside or not gates:
            misses.append(Miss(name, pattern, outside, len(gates)))
    return Report(Path(gds_path), [ring for ring, _ in found], misses, unmatched)


# THE COMMAND
def run(gds_path, patterns=GUARDED["ffota"]):
    report = check(gds_path, patterns)
    for line in report.lines():
        print(line)
    return 0 if report.passed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fescue_sizer.layout.guardring",
                                     description="Tap guard rings of a GDS and the devices they guard.")
    parser.add_argument("gds")
    parser.add_argument("--pattern", action="append",
                        help=f"instance names to guard, repeatable (default {' '.join(GUARDED['ffota'])})")
    arguments = parser.parse_args(argv)
    try:
        if arguments.pattern is not None and not all(pattern.strip() for pattern in arguments.pattern):
            raise FescueError("--pattern is an empty name")
        return run(arguments.gds, arguments.pattern or GUARDED["ffota"])
    except (FescueError, OSError) as error:
        print(message(error), file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
