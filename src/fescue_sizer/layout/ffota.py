import math
from dataclasses import dataclass, field

from ..cells import ffota as schematic
from ..errors import FescueError
from . import probe, rules
from .magic import Rect, Script, snap

KIT = "sky130_fd_pr__"
MIM_MODEL = KIT + "cap_mim_m3_1"
SUPPLIES = ("VDD", "VSS")
# Labelled so that their names survive extraction: cmloop cuts the first two, every bench sets a
# nodeset on the next four (design review, R4 and R23), and the margins bench passes over the
# start-up devices on dead, which is drawn only where the size record holds them
INNER = ("cmfb1", "vbff", "ocm", "gffp", "gffn", "dead")
# Nets of the two halves, p side left of the axis
PAIRS = (("x1p", "x1n"), ("gffp", "gffn"), ("INP", "INN"), ("OUTP", "OUTN"), ("sense_a", "sense_b"),
         ("drive", "vbff"))
# The capacitors from the axis outwards on each side
STACKS = (("CZP", "CZN"), ("CXP", "CXN"), ("CCP", "CCN"))
PLACED = ("M0", "M1N", "M1P", "M3N", "M3P", "M5N", "M5P", "M5R", "M7N", "M7P", "MB", "MCA", "MCB", "MD", "MDA",
          "MDB", "MNR", "MPR", "MPS", "MQA", "MQB", "MR", "MS", "MSA1", "MSA2", "MSB1", "MSB2", "MSK", "MSS",
          "MSUN", "MSUP", "MT2")
RESISTORS = ("RCP", "RCN", "RSP", "RSN")
# The start-up devices, drawn where the size record holds them
STARTUP = ("MSK", "MSS", "MSUN", "MSUP")


# PIECES
@dataclass
class Piece:
    """One call of the kit's generator: a transistor of one or more fingers, or a resistor segment."""
    name: str
    generator: str
    parameters: dict
    gate: str
    nets: list
    dummy: bool = False
    x: float = 0.0
    y: float = 0.0
    drawn: object = None

    @property
    def resistor(self):
        return "__res_" in self.generator

    def key(self):
        return probe.key(self.generator, self.parameters)

    def body(self):
        """Diffusion for a transistor, the cell's box for a resistor, in the cell's coordinates."""
        return self.drawn.box if self.resistor else self.drawn.extent("diffusion")

    def at(self, rect):
        return Rect(snap(rect.x1 + self.x), snap(rect.y1 + self.y), snap(rect.x2 + self.x), snap(rect.y2 + self.y))

    def stripes(self):
        """Terminal stripes on met1 left to right, or a resistor's two heads top first."""
        metal = self.drawn.layer("metal1")
        if self.resistor:
            heads = sorted(metal, key=lambda r: -r.y2)
            if len(heads) != 2:
                raise FescueError(f"{self.name}: the generator drew {len(heads)} resistor heads, not 2")
            return [self.at(rect) for rect in heads]
        body = self.body()
        tall = sorted((r for r in metal if r.y2 - r.y1 > 0.5 * (body.y2 - body.y1)), key=lambda r: r.x1)
        if len(tall) != len(self.nets):
            raise FescueError(f"{self.name}: the generator drew {len(tall)} terminal stripes for {len(self.nets)} terminals")
        return [self.at(rect) for rect in tall]

    def pads(self):
        metal = self.drawn.layer("metal1")
        body = self.body()
        return [self.at(r) for r in metal if r.y2 - r.y1 <= 0.5 * (body.y2 - body.y1)]

    def bar(self):
        pads = self.pads()
        if not pads:
            raise FescueError(f"{self.name}: the generator drew no gate pad")
        return Rect(min(p.x1 for p in pads), min(p.y1 for p in pads), max(p.x2 for p in pads), max(p.y2 for p in pads))


def generator(model):
    return model if model.startswith(KIT) else KIT + model


def transistor(name, model, finger, l, fingers, gate, source, drain, flip=False):
    nets = [source if column % 2 == 0 else drain for column in range(fingers + 1)]
    if flip:
        nets.reverse()
    parameters = {"w": snap(finger), "l": l, "nf": fingers, "guard": 0, "glc": 0, "grc": 0, "gtc": 0, "gbc": 0,
                  "topc": 1, "botc": 0}
    return Piece(name, generator(model), parameters, gate, nets)


def dummy(name, like, rail):
    """One finger like its neighbour with every terminal on the rail, so that LVS drops it as shorted."""
    if like.resistor:
        return Piece(name, like.generator, dict(like.parameters), rail, [rail, rail], dummy=True)
    parameters = dict(like.parameters, nf=1, topc=0, botc=1)
    return Piece(name, like.generator, parameters, rail, [rail, rail], dummy=True)


def pieces_of(device, flip=False):
    """A schematic unit as generator calls: one multi-finger call, or one call a finger where the
    generator would alternate the gate contacts."""
    pieces = []
    for name in schematic.instance_names(device.name, device.units):
        if device.l_um < rules.SPLIT_BELOW_L and device.fingers > 1:
            for finger in range(1, device.fingers + 1):
                pieces.append(transistor(f"{name}_{finger}", device.device, device.finger_um, device.l_um, 1,
                                         device.gate, device.source, device.drain, flip))
        else:
            pieces.append(transistor(name, device.device, device.finger_um, device.l_um, device.fingers,
                                     device.gate, device.source, device.drain, flip))
    return pieces


def segments_of(resistor):
    """Each segment with the net of its upper head first, alternating so that the chain folds."""
    nets = [resistor.plus] + [f"{resistor.name.lower()}_{index}" for index in range(1, resistor.segments)] \
        + [resistor.minus]
    model = f"{resistor.device}_{resistor.w_um:.2f}".replace(".", "p")
    pieces = []
    for index, name in enumerate(schematic.instance_names(resistor.name, resistor.segments)):
        ends = [nets[index], nets[index + 1]]
        if index % 2:
            ends.reverse()
        pieces.append(Piece(name, model, {"l": resistor.l_um, "guard": 0}, "", ends))
    return pieces


# ROWS
@dataclass
class Track:
    net: str
    span: tuple
    height: float
    y: float = 0.0


@dataclass
class Row:
    name: str
    pieces: list
    rail: str
    tracks: dict = field(default_factory=dict)
    top: float = 0.0

    def place_x(self, centre):
        widths = []
        for index, piece in enumerate(self.pieces):
            body = piece.body()
            gap = 0.0
            if index:
                before = self.pieces[index - 1]
                if piece.resistor:
                    gap = rules.RESISTOR_GAP if before.generator == piece.generator else rules.RESISTOR_GROUP_GAP
                elif before.generator != piece.generator:
                    gap = rules.MODEL_GAP
                else:
                    gap = rules.DEVICE_GAP
            widths.append((gap, body.x2 - body.x1))
        total = sum(gap + width for gap, width in widths)
        left = snap(centre - total / 2)
        for piece, (gap, width) in zip(self.pieces, widths):
            left = snap(left + gap)
            piece.x = snap(left - piece.body().x1)
            left = snap(left + width)

    def extent_x(self):
        return (min(piece.at(piece.body()).x1 for piece in self.pieces),
                max(piece.at(piece.body()).x2 for piece in self.pieces))

    def taps(self):
        """Where each terminal meets its track: (side, net, x) with x at the stripe, bar or head centre."""
        found = []
        for piece in self.pieces:
            stripes = piece.stripes()
            if piece.resistor:
                for side, stripe, net in zip(("above", "below"), stripes, piece.nets):
                    found.append((side, net, snap((stripe.x1 + stripe.x2) / 2)))
                continue
            for stripe, net in zip(stripes, piece.nets):
                found.append(("below", net, snap((stripe.x1 + stripe.x2) / 2)))
            if not piece.dummy:
                bar = piece.bar()
                found.append(("above", piece.gate, snap((bar.x1 + bar.x2) / 2)))
        return found

    def plan_tracks(self, reach):
        """Tracks for each net on each side, nets that do not overlap sharing a slot.

        reach maps a net to the x of each riser and ring side that its track must also touch."""
        spans = {}
        for side, net, x in self.taps():
            spans.setdefault((side, net), []).append(x)
        for (side, net), xs in spans.items():
            xs = xs + reach.get(net, [])
            span = (snap(min(xs) - rules.TRACK_END), snap(max(xs) + rules.TRACK_END))
            self.tracks[(side, net)] = Track(net, span, track_height(net))
        self.slots = {side: arrange([track for (where, _), track in self.tracks.items() if where == side])
                      for side in ("above", "below")}

    def place_y(self, upper):
        """Tracks above from the upper edge down, the pieces under them, then the tracks below;
        returns the lower edge of the lowest track."""
        for piece in self.pieces:
            piece.y = 0.0
        highest = max(rect.y2 for piece in self.pieces for rect in
                      (piece.stripes()[:1] if piece.resistor else [] if piece.dummy else [piece.bar()]))
        y = upper
        for slot in self.slots["above"]:
            height = max(track.height for track in slot)
            for track in slot:
                track.y = snap(y - height / 2)
            y -= height + rules.TRACK_SPACE
        shift = snap(y + rules.TRACK_SPACE - rules.GATE_GAP - highest)
        for piece in self.pieces:
            piece.y = shift
        lowest = min(rect.y1 for piece in self.pieces for rect in
                     [piece.at(piece.body())] + (piece.stripes()[1:] if piece.resistor else piece.pads()))
        y = lowest - rules.SOURCE_GAP
        for slot in self.slots["below"]:
            height = max(track.height for track in slot)
            for track in slot:
                track.y = snap(y - height / 2)
            y -= height + rules.TRACK_SPACE
        return snap(y + rules.TRACK_SPACE)


def apart(track, slot):
    return all(track.span[1] + rules.TRACK_SHARE < other.span[0] or other.span[1] + rules.TRACK_SHARE < track.span[0]
               for other in slot)


def arrange(tracks):
    """Slots for the tracks of one side, so that each p net and its n net have mirrored neighbours.

    A pair whose spans overlap takes two slots at equal depth from the two ends, the outermost pair
    first; a pair apart shares one slot; the other nets pack the middle."""
    mirror = {}
    for p, n in PAIRS:
        mirror[p], mirror[n] = n, p
    by_net = {track.net: track for track in tracks}
    outer, middle, done = [], [], set()
    for track in tracks:
        if track.net in done:
            continue
        other = by_net.get(mirror.get(track.net))
        if other is None:
            done.add(track.net)
            for slot in middle:
                if apart(track, slot):
                    slot.append(track)
                    break
            else:
                middle.append([track])
            continue
        p, n = (track, other) if any(track.net == pair[0] for pair in PAIRS) else (other, track)
        done |= {p.net, n.net}
        if apart(p, [n]):
            middle.insert(0, [p, n])
        else:
            outer.append((p, n))
    return [[p] for p, _ in outer] + middle + [[n] for _, n in reversed(outer)]


def track_height(net):
    return rules.SUPPLY_TRACK if net in SUPPLIES else rules.TRACK


@dataclass
class Group:
    name: str
    rows: list
    rail: str
    ring: Rect = None

    def place_x(self):
        for row in self.rows:
            row.place_x(0.0)
        band = rules.RING_BAND + rules.RING_CLEARANCE
        self.left = snap(min(row.extent_x()[0] for row in self.rows) - band)
        self.right = snap(max(row.extent_x()[1] for row in self.rows) + band)
        middle = rules.RING_BAND / 2
        self.sides = [snap(self.left + middle), snap(self.right - middle)]

    def place_y(self, top, ribs=False):
        """Rows from the top down, with a tap rib between rows if asked; returns the lowest point of
        the group, ring included."""
        band = rules.RING_BAND + rules.RING_CLEARANCE
        self.ribs = []
        y = top - band
        for index, row in enumerate(self.rows):
            y = row.place_y(y)
            if index == len(self.rows) - 1:
                break
            if ribs:
                middle = snap(y - rules.RIB_SPACE / 2)
                self.ribs.append(Rect(self.left, snap(middle - rules.RING_BAND / 2), self.right,
                                      snap(middle + rules.RING_BAND / 2)))
                y = snap(y - rules.RIB_SPACE)
            else:
                y = snap(y - rules.ROW_SPACE)
        lowest = snap(y - band)
        self.ring = Rect(self.left, lowest, self.right, snap(top))
        return lowest

    def farthest_from_tap(self):
        """The farthest that any point of a diffusion lies from the ring or a rib, on a 0.5 um grid;
        a resistor is poly over field and has none."""
        middle = rules.RING_BAND / 2
        lines_y = [self.ring.y1 + middle, self.ring.y2 - middle] + [(r.y1 + r.y2) / 2 for r in self.ribs]
        lines_x = self.sides
        worst = 0.0
        for row in self.rows:
            for piece in row.pieces:
                if piece.resistor:
                    continue
                body = piece.at(piece.body())
                steps_x = max(1, int((body.x2 - body.x1) / 0.5))
                steps_y = max(1, int((body.y2 - body.y1) / 0.5))
                for i in range(steps_x + 1):
                    x = body.x1 + (body.x2 - body.x1) * i / steps_x
                    for j in range(steps_y + 1):
                        y = body.y1 + (body.y2 - body.y1) * j / steps_y
                        near = min([abs(x - side) for side in lines_x] + [abs(y - line) for line in lines_y])
                        worst = max(worst, near)
        return worst

    def check_reach(self):
        farthest = self.farthest_from_tap()
        if farthest > rules.LATCHUP_REACH:
            raise FescueError(f"group {self.name} has diffusion {farthest:.1f} um from its nearest tap, "
                              f"past the latch-up reach of {rules.LATCHUP_REACH} um")


# THE FLOORPLAN
def mirrored(devices, left, right):
    return [piece for name in left for piece in pieces_of(devices[name])] + \
        [piece for name in right for piece in pieces_of(devices[name], flip=True)]


def with_dummies(name, pieces, rail):
    return [dummy(f"{name}_DL", pieces[0], rail)] + pieces + [dummy(f"{name}_DR", pieces[-1], rail)]


def interleaved(first, second):
    """Two equal sets of pieces in ABBA order, so that both share a centroid on the axis."""
    if len(first) != len(second):
        raise FescueError(f"{first[0].name} and {second[0].name} have {len(first)} and {len(second)} fingers")
    order = []
    for index, (a, b) in enumerate(zip(first, second)):
        order += [a, b] if index % 2 == 0 else [b, a]
    return order


def cross_quad(devices, p, n):
    """A B over B A: half of each side's units in each row, the halves swapped in the second row."""
    p_left, p_right = pieces_of(devices[p]), pieces_of(devices[p], flip=True)
    n_left, n_right = pieces_of(devices[n]), pieces_of(devices[n], flip=True)
    if len(p_left) % 2 or len(p_left) != len(n_left):
        raise FescueError(f"the cross-quad needs an even and equal number of {p} and {n} pieces")
    half = len(p_left) // 2
    return p_left[:half] + n_right[:half], n_left[half:] + p_right[half:]


def halves(devices, name):
    pieces = pieces_of(devices[name])
    middle = len(pieces) // 2
    return pieces[:middle], pieces[middle:]


def plan(circuit):
    devices = {device.name: device for device in circuit.devices}
    resistors = {resistor.name: resistor for resistor in circuit.resistors}
    missing = sorted((set(PLACED) - set(STARTUP) - set(devices)) | (set(RESISTORS) - set(resistors)))
    if missing:
        raise FescueError(f"the size record lacks {', '.join(missing)}, which the floorplan places")
    extra = sorted((set(devices) - set(PLACED)) | (set(resistors) - set(RESISTORS)))
    if extra:
        raise FescueError(f"the floorplan has no place for {', '.join(extra)}")

    output = mirrored(devices, ["M5P", "M5R"], ["M5N"])
    tail_left, tail_right = halves(devices, "MT2")
    load = tail_left + mirrored(devices, ["M3P", "MD"], ["M3N"]) + tail_right
    def optional(name, flip=False):
        return pieces_of(devices[name], flip) if name in devices else []

    control = mirrored(devices, ["MPR", "MQA"], ["MQB", "MPS"]) + optional("MSS")
    pair_a, pair_b = cross_quad(devices, "M1P", "M1N")
    feedforward = interleaved(pieces_of(devices["M7P"]), pieces_of(devices["M7N"], flip=True))
    m0_left, m0_right = halves(devices, "M0")
    sink = (pieces_of(devices["MCA"]) + m0_left + pieces_of(devices["MNR"]) + pieces_of(devices["MS"])
            + optional("MSK") + m0_right + pieces_of(devices["MCB"], flip=True))
    sense = mirrored(devices, ["MSA1", "MSA2"], ["MSB2", "MSB1"])
    mirror = (pieces_of(devices["MB"]) + pieces_of(devices["MR"]) + pieces_of(devices["MDA"])
              + optional("MSUP") + optional("MSUN", flip=True)
              + pieces_of(devices["MDB"], flip=True))
    rc = interleaved(segments_of(resistors["RCP"]), segments_of(resistors["RCN"]))
    sense_p = segments_of(resistors["RSP"])
    sense_n = list(reversed(segments_of(resistors["RSN"])))
    passives = (with_dummies("RSPD", sense_p, "VSS") + with_dummies("RCD", rc, "VSS")
                + with_dummies("RSND", sense_n, "VSS"))

    groups = [
        Group("output", [Row("output", with_dummies("DO", output, "VDD"), "VDD")], "VDD"),
        Group("load", [Row("load", with_dummies("DL", load, "VDD"), "VDD"),
                       Row("control", with_dummies("DC", control, "VDD"), "VDD")], "VDD"),
        Group("pair", [Row("pair_a", with_dummies("DA", pair_a, "VSS"), "VSS"),
                       Row("pair_b", with_dummies("DB", pair_b, "VSS"), "VSS")], "VSS"),
        Group("feedforward", [Row("feedforward", with_dummies("DF", feedforward, "VSS"), "VSS")], "VSS"),
        Group("bias", [Row("sink", with_dummies("DS", sink, "VSS"), "VSS"),
                       Row("sense", with_dummies("DN", sense, "VSS"), "VSS"),
                       Row("mirror", with_dummies("DM", mirror, "VSS"), "VSS")], "VSS"),
        Group("passives", [Row("passives", passives, "VSS")], "VSS"),
    ]
    return groups


# CAPACITOR STACKS
@dataclass
class Array:
    """One call of the MIM array generator: nx columns by ny rows of one unit."""
    name: str
    w: float
    l: float
    columns: int
    rows: int
    beside: bool = False
    x: float = 0.0
    y: float = 0.0
    drawn: object = None

    @property
    def parameters(self):
        return {"w": self.w, "l": self.l, "nx": self.columns, "ny": self.rows}

    @property
    def width(self):
        return self.drawn.box.x2 - self.drawn.box.x1

    def key(self):
        return probe.key(MIM_MODEL, self.parameters)

    def at(self, rect):
        return Rect(snap(rect.x1 + self.x), snap(rect.y1 + self.y), snap(rect.x2 + self.x), snap(rect.y2 + self.y))

    def plates(self):
        """Top plates on met4, each overlapping a capm square."""
        capm = self.drawn.layer("capm")
        return [self.at(rect) for rect in self.drawn.layer("metal4")
                if any(rect.x1 < c.x2 and c.x1 < rect.x2 and rect.y1 < c.y2 and c.y1 < rect.y2 for c in capm)]


@dataclass
class Stack:
    """The arrays of one capacitor and its trim, one above the other, and the short column of the
    rest beside them on the outer side, with their bar and risers."""
    top: str
    bottom: str
    arrays: list
    x: float = 0.0
    side: int = 1

    @property
    def main_width(self):
        return max(array.width for array in self.arrays if not array.beside)

    @property
    def width(self):
        return self.main_width + sum(rules.MIM_SPACE + array.width for array in self.arrays if array.beside)


def stack_of(parts):
    top, bottom = parts[0].top, parts[0].bottom
    arrays = []
    for part in parts:
        if (part.top, part.bottom) != (top, bottom):
            raise FescueError(f"{part.name} does not share the nets of {parts[0].name}")
        # The fewest columns of at most MIM_ROWS, as even as the units allow
        columns = math.ceil(part.units / rules.MIM_ROWS)
        rows = math.ceil(part.units / columns)
        full, rest = divmod(part.units, rows)
        arrays.append(Array(part.name, part.w_um, part.l_um, full, rows))
        if rest:
            arrays.append(Array(f"{part.name}R", part.w_um, part.l_um, 1, rest, beside=True))
    widths = {array.w for array in arrays}
    if len(widths) != 1:
        raise FescueError(f"the arrays of {parts[0].name} have units of {len(widths)} widths; the stack joins one")
    return Stack(top, bottom, arrays)


def stacks(circuit):
    capacitors = {}
    for part in circuit.capacitors:
        base = part.name[:-1] if part.name.endswith("T") and part.name[:-1] in {p.name for p in circuit.capacitors} \
            else part.name
        capacitors.setdefault(base, []).append(part)
    names = {name for pair in STACKS for name in pair}
    if set(capacitors) != names:
        raise FescueError(f"the floorplan places {', '.join(sorted(names))}, the size record holds "
                          f"{', '.join(sorted(capacitors))}")
    return [(stack_of(capacitors[left]), stack_of(capacitors[right])) for left, right in STACKS]


# PAINT
def via3(script, x, y):
    script.paint("metal3", Rect.around(x, y, rules.VIA3_METAL, rules.VIA3_METAL))
    script.paint("metal4", Rect.around(x, y, rules.VIA3_METAL, rules.VIA3_METAL))
    script.paint("via3", Rect.around(x, y, rules.VIA3, rules.VIA3))


def wire_row(script, row):
    """Each terminal down, and each gate and upper resistor head up, to its net's track."""
    half = rules.VERTICAL / 2
    pad = rules.VIA1_MET1[1] / 2
    for piece in row.pieces:
        stripes = piece.stripes()
        if piece.resistor:
            for side, stripe, net in zip(("above", "below"), stripes, piece.nets):
                track = row.tracks[(side, net)]
                x = snap((stripe.x1 + stripe.x2) / 2)
                if side == "above":
                    script.paint("metal1", Rect(x - half, stripe.y1, x + half, track.y + pad))
                else:
                    script.paint("metal1", Rect(x - half, track.y - pad, x + half, stripe.y2))
                script.via1(x, track.y)
            continue
        for stripe, net in zip(stripes, piece.nets):
            track = row.tracks[("below", net)]
            script.paint("metal1", Rect(stripe.x1, track.y - pad, stripe.x2, stripe.y1 + rules.STRIPE_OVERLAP))
            script.via1(snap((stripe.x1 + stripe.x2) / 2), track.y)
        bar = piece.bar()
        if piece.dummy:
            # Gate pad and both terminals joined in one sheet down to the rail, since the via pads
            # of two stripes 0.47 apart would stand 0.11 apart
            track = row.tracks[("below", piece.nets[0])]
            script.paint("metal1", Rect(stripes[0].x1 - rules.VIA1_MET1[0] / 2 + (stripes[0].x2 - stripes[0].x1) / 2,
                                        track.y - pad,
                                        stripes[-1].x2 + rules.VIA1_MET1[0] / 2 - (stripes[-1].x2 - stripes[-1].x1) / 2,
                                        stripes[0].y1 + rules.STRIPE_OVERLAP))
            continue
        script.paint("metal1", bar)
        track = row.tracks[("above", piece.gate)]
        x = snap((bar.x1 + bar.x2) / 2)
        script.paint("metal1", Rect(x - half, bar.y1, x + half, track.y + pad))
        script.via1(x, track.y)


def ring(script, outer, rail):
    diffusion, contact = ("psubdiff", "psubdiffcont") if rail == "VSS" else ("nsubdiff", "nsubdiffcont")
    band = rules.RING_BAND
    inner = Rect(outer.x1 + band, outer.y1 + band, outer.x2 - band, outer.y2 - band)
    middle = band / 2
    for rect in (Rect(outer.x1, outer.y1, outer.x2, inner.y1), Rect(outer.x1, inner.y2, outer.x2, outer.y2),
                 Rect(outer.x1, inner.y1, inner.x1, inner.y2), Rect(inner.x2, inner.y1, outer.x2, inner.y2)):
        script.paint(diffusion, rect)
    half = rules.RING_METAL / 2
    for layer in ("locali", "metal1"):
        for y in (outer.y1 + middle, outer.y2 - middle):
            script.paint(layer, Rect(outer.x1 + middle - half, y - half, outer.x2 - middle + half, y + half))
        for x in (outer.x1 + middle, outer.x2 - middle):
            script.paint(layer, Rect(x - half, outer.y1 + middle, x + half, outer.y2 - middle))
    half = rules.RING_CONTACT / 2
    inset = rules.RING_CONTACT_INSET
    for layer in (contact, "viali"):
        for y in (outer.y1 + middle, outer.y2 - middle):
            script.paint(layer, Rect(inner.x1 + inset, y - half, inner.x2 - inset, y + half))
        for x in (outer.x1 + middle, outer.x2 - middle):
            script.paint(layer, Rect(x - half, inner.y1 + inset, x + half, inner.y2 - inset))
    if rail == "VDD":
        grow = rules.NWELL_OVER_RING
        script.paint("nwell", Rect(outer.x1 - grow, outer.y1 - grow, outer.x2 + grow, outer.y2 + grow))


def tap_rib(script, rib, rail):
    """A tap band across a ring between two rows, joined to both sides."""
    diffusion, contact = ("psubdiff", "psubdiffcont") if rail == "VSS" else ("nsubdiff", "nsubdiffcont")
    band = rules.RING_BAND
    script.paint(diffusion, rib)
    middle = snap((rib.y1 + rib.y2) / 2)
    half = rules.RING_METAL / 2
    for layer in ("locali", "metal1"):
        script.paint(layer, Rect(rib.x1 + band / 2, middle - half, rib.x2 - band / 2, middle + half))
    half = rules.RING_CONTACT / 2
    inset = rules.RING_CONTACT_INSET
    for layer in (contact, "viali"):
        script.paint(layer, Rect(rib.x1 + band + inset, middle - half, rib.x2 - band - inset, middle + half))


def draw_stack(script, stack, bar_y):
    """The arrays, one met3 sheet under all of them for the bottom plate, and the top plates joined
    column by column up to a met4 bar above the stack."""
    half = rules.MIM_STUB / 2
    columns = {}
    for array in stack.arrays:
        script.place(array.name, MIM_MODEL, array.x, array.y, 0, array.parameters)
        for plate in array.plates():
            centre = snap((plate.x1 + plate.x2) / 2)
            columns.setdefault(centre, []).append(plate)
    boxes = [array.at(array.drawn.box) for array in stack.arrays]
    script.paint("metal3", Rect(min(b.x1 for b in boxes), min(b.y1 for b in boxes),
                                max(b.x2 for b in boxes), max(b.y2 for b in boxes)))
    for centre, plates in columns.items():
        if len(plates) > 1:
            script.paint("metal4", Rect(centre - half, min(p.y1 for p in plates), centre + half,
                                        max(p.y2 for p in plates)))
        script.paint("metal4", Rect(centre - half, max(p.y2 for p in plates), centre + half, bar_y))
    return sorted(columns)


# THE SCRIPT
def build_script(table, source, record="build/size/ffota.json", folder="build/layout/probe-ffota"):
    circuit = schematic.from_record(record)
    groups = plan(circuit)
    pairs = stacks(circuit)
    pieces = [piece for group in groups for row in group.rows for piece in row.pieces]
    arrays = [array for pair in pairs for stack in pair for array in stack.arrays]
    drawn = probe.measure([(piece.generator, piece.parameters) for piece in pieces]
                          + [(MIM_MODEL, array.parameters) for array in arrays], folder)
    for item in pieces + arrays:
        item.drawn = drawn[item.key()]
    script = Script("ffota", source)

    # PLACEMENT IN X
    for group in groups:
        group.place_x()
    rows = [row for group in groups for row in group.rows]
    rows_of = {}
    for row in rows:
        for _, net, _ in row.taps():
            rows_of.setdefault(net, set()).add(row.name)

    # RISERS
    riser_x = {}
    stack_nets = {net for pair in pairs for stack in pair for net in (stack.top, stack.bottom)}
    shared = sorted(net for net, names in rows_of.items()
                    if (len(names) > 1 or net in schematic.PORTS or net in INNER)
                    and net not in stack_nets and net != "VSS")
    paired = {net: index for index, pair in enumerate(PAIRS) for net in pair}
    channel = []
    for left, right in PAIRS:
        if left in shared and right in shared:
            channel.append((left, right))
    singles = [net for net in shared if net not in paired or not any(net in pair for pair in channel)]
    for index in range(0, len(singles), 2):
        channel.append(tuple(singles[index:index + 2]))
    pitch = rules.RISER + rules.RISER_SPACE
    first = rules.SUPPLY_RISER / 2 + rules.RISER_SPACE + rules.RISER / 2
    riser_x["VSS"] = [0.0]
    for index, pair in enumerate(channel):
        offset = snap(first + index * pitch)
        riser_x.setdefault(pair[0], []).append(-offset)
        if len(pair) > 1:
            riser_x.setdefault(pair[1], []).append(offset)
    channel_edge = first + len(channel) * pitch

    # Stacks hang under the output group beside the rows below it, outwards from the channel and
    # clear of every lower ring. Each has its top net's riser in a gutter on its inner side, clear of
    # every capm, and its bottom net's riser against the sheet's inner edge, since a via2 under a
    # capm breaks capm.8.
    lower = max(group.right for group in groups[1:])
    x = snap(max(channel_edge, lower + rules.RISER_SPACE + rules.RISER / 2))
    for left, right in pairs:
        width = max(left.width, right.width)
        bottom_width = rules.SUPPLY_RISER if left.bottom in SUPPLIES else rules.RISER
        inner = snap(x + rules.VIA2_MET3[0] / 2 + max(rules.CAPM_TO_METAL3, rules.RISER_SPACE + bottom_width))
        for stack, sign in ((left, -1), (right, 1)):
            stack.x = snap(sign * (inner + width / 2))
            stack.side = sign
            bottom = snap(stack.x - sign * (stack.width / 2 + bottom_width / 2))
            top = snap(sign * x)
            riser_x.setdefault(stack.bottom, []).append(bottom)
            riser_x.setdefault(stack.top, []).append(top)
            stack.bottom_riser, stack.top_riser = bottom, top
        x = snap(inner + width + rules.CAPM_TO_METAL3 + rules.VIA2_MET3[0] / 2)

    # TRACKS
    for group in groups:
        for row in group.rows:
            reach = {net: list(xs) for net, xs in riser_x.items()}
            reach.setdefault(group.rail, []).extend(group.sides)
            row.plan_tracks(reach)

    # PLACEMENT IN Y
    y = 0.0
    for group in groups:
        top = y
        y = group.place_y(top)
        if group.farthest_from_tap() > rules.LATCHUP_REACH:
            y = group.place_y(top, ribs=True)
            group.check_reach()
        y -= rules.GROUP_SPACE
    # The bar above the stacks, under the output group's ring, and each stack's arrays from its top
    # down, the generator's own met4 clear of the bar; the short column beside shares the top
    bar_y = snap(groups[0].ring.y1 - rules.BAND_SPACE - rules.MIM_BAR)
    for pair in pairs:
        for stack in pair:
            y = snap(bar_y - rules.MIM_BAR_SPACE)
            stack.top_y = y
            main = snap(stack.x - stack.side * (stack.width - stack.main_width) / 2)
            beside = main + stack.side * (stack.main_width / 2 + rules.MIM_SPACE)
            for array in stack.arrays:
                box = array.drawn.box
                if array.beside:
                    array.x = snap(beside + stack.side * array.width / 2 - (box.x1 + box.x2) / 2)
                    array.y = snap(stack.top_y - box.y2)
                    beside += stack.side * (array.width + rules.MIM_SPACE)
                    continue
                # Against the stack's inner edge, so that a narrower trim's column lines up with a
                # column above and its stub up to the bar runs along that column's own met4
                edge = main - stack.side * stack.main_width / 2
                array.x = snap(edge - (box.x1 if stack.side > 0 else box.x2))
                array.y = snap(y - box.y2)
                y = snap(y - (box.y2 - box.y1) - rules.MIM_SPACE)

    # DEVICES
    script.section("devices")
    for piece in pieces:
        script.place(piece.name, piece.generator, piece.x, piece.y, 0, piece.parameters)

    # GUARD RINGS
    script.section("guard rings")
    for group in groups:
        ring(script, group.ring, group.rail)
        for rib in group.ribs:
            tap_rib(script, rib, group.rail)

    # TERMINALS
    script.section("terminals")
    for row in rows:
        wire_row(script, row)

    # TRACKS
    script.section("tracks")
    spans = {}
    for group in groups:
        for row in group.rows:
            for (side, net), track in row.tracks.items():
                script.paint("metal2", Rect(track.span[0], track.y - track.height / 2, track.span[1],
                                            track.y + track.height / 2))
                for x in riser_x.get(net, []):
                    script.via2(x, track.y)
                    spans.setdefault((net, x), []).append(track.y)
                if net == group.rail:
                    # Upright, so that the met1 pad stays inside the ring's met1 band
                    for x in group.sides:
                        script.via1(x, track.y, upright=True)

    # CAPACITORS
    script.section("capacitors")
    ends = {}
    for pair in pairs:
        for stack in pair:
            columns = draw_stack(script, stack, bar_y)
            first, last = min(columns + [stack.top_riser]), max(columns + [stack.top_riser])
            half = rules.MIM_STUB / 2
            script.paint("metal4", Rect(first - half, bar_y, last + half, bar_y + rules.MIM_BAR))
            middle = snap(bar_y + rules.MIM_BAR / 2)
            via3(script, stack.top_riser, middle)
            ends[(stack.top, stack.top_riser)] = (snap(middle - rules.VIA3_METAL / 2), snap(middle + rules.VIA3_METAL / 2))
            reach = snap(stack.top_y - rules.MIM_RISER_REACH)
            ends[(stack.bottom, stack.bottom_riser)] = (reach, reach)

    # RISERS
    script.section("risers")
    labelled = set()
    for (net, x), ys in sorted(spans.items()):
        width = rules.SUPPLY_RISER if net in SUPPLIES else rules.RISER
        low, high = snap(min(ys) - rules.RISER_END), snap(max(ys) + rules.RISER_END)
        if (net, x) in ends:
            low, high = min(low, ends[(net, x)][0]), max(high, ends[(net, x)][1])
        rect = Rect(x - width / 2, low, x + width / 2, high)
        script.paint("metal3", rect)
        if net in labelled or not (net in schematic.PORTS or net in INNER):
            continue
        labelled.add(net)
        label = Rect(rect.x1, low, rect.x2, snap(low + rules.LABEL))
        if net in schematic.PORTS:
            script.label(net, "metal3", label, port=schematic.PORTS.index(net) + 1)
        else:
            script.label(net, "metal3", label)
    unlabelled = [net for net in schematic.PORTS + INNER
                  if net not in labelled and (net in schematic.PORTS or net in rows_of)]
    if unlabelled:
        raise FescueError(f"the floorplan gives {', '.join(unlabelled)} no riser to label")
    return script
