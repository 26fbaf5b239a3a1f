from dataclasses import dataclass, field

from ..cells import ffbias as schematic
from ..errors import FescueError
from . import rules
from .magic import Rect, Script, snap

TRACK_PITCH = rules.TRACK + rules.TRACK_SPACE
RISER_PITCH = rules.RISER + rules.RISER_SPACE


def kind_of(model):
    if "__nfet" in model:
        return "n"
    if "__pfet" in model:
        return "p"
    raise FescueError(f"no layout rule for device model {model}")


@dataclass
class Mos:
    name: str
    model: str
    w: float
    l: float
    drain: str
    gate: str
    source: str
    x: float = 0.0
    top: float = 0.0
    gate_side: str = "top"

    @property
    def kind(self):
        return kind_of(self.model)

    @property
    def half_width(self):
        return self.l / 2 + rules.DIFFUSION_END

    @property
    def bottom(self):
        return self.top - self.w

    def origin_y(self):
        shift = rules.SHIFT[self.kind]
        if self.gate_side == "top":
            return self.top - (self.w / 2 - shift)
        return self.top - (self.w / 2 + shift)

    def pad(self):
        near, far = rules.PAD[self.kind]
        left, right = self.x - self.l / 2 + rules.PAD_INSET, self.x + self.l / 2 - rules.PAD_INSET
        if self.gate_side == "top":
            return Rect(left, self.top + near, right, self.top + far)
        return Rect(left, self.bottom - far, right, self.bottom - near)

    def stripe_x(self, terminal):
        offset = self.l / 2 + (rules.STRIPE[0] + rules.STRIPE[1]) / 2
        return self.x - offset if terminal == "source" else self.x + offset

    def stripe(self, terminal, low=None, high=None):
        centre = self.stripe_x(terminal)
        half = (rules.STRIPE[1] - rules.STRIPE[0]) / 2
        return Rect(centre - half, self.bottom if low is None else low,
                    centre + half, self.top if high is None else high)

    def parameters(self):
        top = 1 if self.gate_side == "top" else 0
        return {"w": float(self.w), "l": float(self.l), "nf": 1, "guard": 0,
                "glc": 0, "grc": 0, "gtc": top, "gbc": 1 - top,
                "topc": top, "botc": 1 - top}


@dataclass
class Row:
    name: str
    devices: list
    nets: list
    rail: str = ""
    strip: str = ""
    upper: list = field(default_factory=list)
    top: float = 0.0

    def track_y(self, net):
        if net not in self.nets:
            raise FescueError(f"row {self.name} has no track for net {net}")
        return self.top - rules.FIRST_TRACK_DEPTH - TRACK_PITCH * self.nets.index(net)

    def lowest(self):
        return self.top - rules.FIRST_TRACK_DEPTH - TRACK_PITCH * (len(self.nets) - 1) - rules.TRACK / 2

    def pad_y(self):
        pads = [device.pad() for device in self.devices if device.gate_side == "top"]
        return (pads[0].y1 + pads[0].y2) / 2


def dummy(unit, name, rail):
    return Mos(name, unit.model, unit.w, unit.l, rail, rail, rail, gate_side="bottom")


def mos(device):
    return Mos(device.name, device.model, device.w, device.l, device.drain, device.gate, device.source)


def place_row(devices, start, gap):
    x = start
    for device in devices:
        x += device.half_width
        device.x = round(x, 3)
        x += device.half_width + gap
    return devices


def plan(table):
    parts = {part.name: part for part in schematic.devices(table)}
    pair = [mos(parts[name]) for name in sorted(parts) if parts[name].group == "pair"]
    first = [device for device in pair if device.name == "M1"][0]
    units = [device for device in pair if device is not first]
    half = len(units) // 2
    middle = units[:half] + [first] + units[half:]
    mirror = {name: mos(parts[name]) for name in parts if parts[name].group == "mirror"}
    outputs = sorted(name for name in mirror if name.startswith("M5"))
    if len(outputs) < 2:
        raise FescueError("the mirror layout needs at least two output units to place M3 and M4 between them")
    mirror_order = ([mirror[outputs[0]], mirror["M3"], mirror["M4"]]
                    + [mirror[name] for name in outputs[1:]])

    sense, pullup, inject = (mos(parts[name]) for name in ("MS1", "MS2", "MS3"))
    nmos = Row("nmos", [dummy(first, "DN1", "VSS")] + middle + [dummy(first, "DN2", "VSS"), sense, inject],
               nets=["nbias", "pbias", "VSS", "rtop", "kick"], rail="VSS", strip="nbias", upper=["kick"])
    startup = Row("startup", [pullup], nets=["kick", "VDD"], rail="VDD", upper=["nbias"])
    pmos = Row("pmos", [dummy(mirror["M3"], "DP1", "VDD")] + mirror_order + [dummy(mirror["M3"], "DP2", "VDD")],
               nets=["pbias", "nbias", "IBIAS", "VDD"], rail="VDD", strip="pbias")
    return nmos, startup, pmos, parts["R1"]


def build_script(table, generator):
    nmos, startup, pmos, resistor = plan(table)
    script = Script("ffbias", generator)
    inner = rules.RING_BAND + rules.RING_CLEARANCE

    # PLACEMENT IN X
    pair_count = len(nmos.devices) - 2
    place_row(nmos.devices[:pair_count], inner, rules.DEVICE_GAP)
    place_row(nmos.devices[pair_count:], nmos.devices[pair_count - 1].x
              + nmos.devices[pair_count - 1].half_width + rules.UNLIKE_GAP, rules.UNLIKE_GAP)
    resistor_half_length = resistor.l / 2 + rules.RESISTOR_HEAD[2]
    resistor_x = round(inner + rules.RESISTOR_HEAD_MARGIN + resistor_half_length, 2)
    right = ring_right(max(device.x + device.half_width for device in nmos.devices),
                       resistor_x + resistor_half_length)
    place_row(startup.devices, inner, rules.UNLIKE_GAP)
    pitch = max(device.half_width for device in pmos.devices) * 2 + rules.DEVICE_GAP
    span = pitch * len(pmos.devices) - rules.DEVICE_GAP
    place_row(pmos.devices, round((right - span) / 2, 2), rules.DEVICE_GAP)
    right = max(right, max(device.x + device.half_width for row in (startup, pmos)
                           for device in row.devices) + rules.RING_CLEARANCE + rules.RING_BAND)
    right = round(right, 2)

    # PLACEMENT IN Y
    resistor_y = rules.RING_BAND + rules.RESISTOR_CLEARANCE + rules.RESISTOR_HALF_WIDTH
    pair_unit = nmos.devices[1]
    nmos.top = round(resistor_y + rules.RESISTOR_HALF_WIDTH + rules.RESISTOR_TO_GATE + rules.PAD["n"][1]
                     + pair_unit.w, 2)
    for device in nmos.devices:
        device.top = nmos.top
    ptap_top = nmos.top + rules.PAD["n"][1] + rules.RING_CLEARANCE + rules.RING_BAND
    nwell_bottom = ptap_top + rules.P_RING_TO_NWELL
    ntap_bottom = nwell_bottom + rules.NWELL_OVER_RING
    startup.top = round(ntap_bottom + rules.RING_BAND + rules.RING_TO_TRACK + rules.TRACK / 2
                        + rules.FIRST_TRACK_DEPTH + TRACK_PITCH, 2)
    for device in startup.devices:
        device.top = startup.top
    mirror_unit = pmos.devices[1]
    pmos_bottom = startup.top + rules.PAD["p"][1] + rules.ROW_PAD_GAP + rules.PAD["p"][1]
    pmos.top = round(pmos_bottom + mirror_unit.w, 2)
    for device in pmos.devices:
        device.top = pmos.top
    ntap_top = pmos.top + rules.PAD["p"][1] + rules.RING_CLEARANCE + rules.RING_BAND

    rows = [nmos, startup, pmos]
    for row in rows:
        for device in row.devices:
            needed = row.top - row.lowest()
            if device.gate_side == "bottom" and device.w < needed:
                raise FescueError(f"dummy {device.name} is too narrow for the row's tracks")

    risers = ["rtop", "kick", "pbias", "nbias"]
    first_riser = right + rules.RING_CLEARANCE + rules.RISER / 2
    riser_x = {net: first_riser + RISER_PITCH * index for index, net in enumerate(risers)}
    port_x = riser_x[risers[-1]] + rules.PORT_PAST_RISER
    riser_span = {net: [] for net in risers}

    # DEVICES
    script.section("devices")
    for row in rows:
        for device in row.devices:
            script.place(device.name, device.model, device.x, device.origin_y(), 0, device.parameters())
    script.place(resistor.name, resistor.model, resistor_x, resistor_y, 90,
                 {"l": float(resistor.l), "guard": 0})

    # RINGS
    script.section("guard rings")
    ptap = Rect(0.0, 0.0, right, round(ptap_top, 3))
    ntap = Rect(0.0, round(ntap_bottom, 3), right, round(ntap_top, 3))
    ring(script, ptap, "psubdiff", "psubdiffcont")
    grow = rules.NWELL_OVER_RING
    script.paint("nwell", Rect(ntap.x1 - grow, ntap.y1 - grow, ntap.x2 + grow, ntap.y2 + grow))
    ring(script, ntap, "nsubdiff", "nsubdiffcont")
    middle = rules.RING_BAND / 2
    side = {"VSS": (ptap.x1 + middle, ptap.x2 - middle), "VDD": (ntap.x1 + middle, ntap.x2 - middle)}

    # ROWS
    via_half = rules.VIA1_MET1[1] / 2
    for row in rows:
        script.section(f"{row.name} row")
        tracks = {(net, "low"): [] for net in row.nets}
        tracks.update({(net, "upper"): [] for net in row.upper})
        if row.strip:
            strip_pads = [device.pad() for device in row.devices if device.gate == row.strip
                          and device.gate_side == "top"]
            left, right_edge = min(pad.x1 for pad in strip_pads), max(pad.x2 for pad in strip_pads)
            for device in row.devices:
                pad = device.pad()
                if device.gate_side == "top" and device.gate != row.strip and pad.x2 > left and pad.x1 < right_edge:
                    raise FescueError(f"{device.name} sits under the {row.strip} gate strip")
            script.paint("metal1", Rect(left, strip_pads[0].y1, right_edge, strip_pads[0].y2))
        for device in row.devices:
            for terminal in ("source", "drain"):
                net = getattr(device, terminal)
                y = row.track_y(net)
                if y + via_half > device.top + 1e-9:
                    raise FescueError(f"{device.name} {terminal} cannot reach the {net} track")
                low = min(device.bottom, y - via_half)
                high = device.top
                if terminal == "drain" and net == device.gate == row.strip:
                    high = device.pad().y2
                script.paint("metal1", device.stripe(terminal, low, high))
                x = device.stripe_x(terminal)
                script.via1(x, y)
                tracks[net, "low"].append(x)
            pad = device.pad()
            if device.gate_side == "bottom":
                script.paint("metal1", Rect(device.stripe("source").x1, pad.y1,
                                            device.stripe("drain").x2, device.bottom))
            elif device.gate != row.strip:
                if device.gate not in row.upper:
                    raise FescueError(f"{device.name} gate net {device.gate} has no track in row {row.name}")
                x = (pad.x1 + pad.x2) / 2
                script.via1(x, (pad.y1 + pad.y2) / 2)
                tracks[device.gate, "upper"].append(x)
        for (net, level), xs in tracks.items():
            if not xs:
                continue
            y = row.pad_y() if level == "upper" else row.track_y(net)
            ends = list(xs)
            if net in side:
                ends += list(side[net])
                for x in side[net]:
                    script.via1(x, y)
            if net in riser_x:
                ends.append(riser_x[net])
                script.via2(riser_x[net], y)
                riser_span[net].append(y)
            if net == "IBIAS":
                ends.append(port_x)
            script.paint("metal2", Rect(min(ends) - rules.TRACK_END, y - rules.TRACK / 2,
                                        max(ends) + rules.TRACK_END, y + rules.TRACK / 2))
            if net == "IBIAS":
                script.label("IBIAS", "metal2", Rect(port_x - rules.TRACK_END, y - rules.TRACK / 2,
                                                     port_x + rules.TRACK_END, y + rules.TRACK / 2), port=3)

    # RESISTOR
    script.section("resistor")
    pad_inner = resistor.l / 2 + rules.RESISTOR_HEAD[0]
    pad_outer = resistor.l / 2 + rules.RESISTOR_HEAD[1]
    pad_half = rules.RESISTOR_PAD_HALF_WIDTH
    minus_pad = Rect(resistor_x - pad_outer, resistor_y - pad_half, resistor_x - pad_inner, resistor_y + pad_half)
    plus_x = snap(resistor_x + (pad_inner + pad_outer) / 2)
    if resistor.minus != "VSS" or resistor.plus not in riser_x:
        raise FescueError("the resistor layout expects R1 between a riser net and VSS")
    script.paint("metal1", Rect(side["VSS"][0], minus_pad.y1,
                                minus_pad.x1 + rules.RESISTOR_PAD_OVERLAP, minus_pad.y2))
    script.via1(plus_x, resistor_y)
    script.paint("metal2", Rect(plus_x - rules.TRACK_END, resistor_y - rules.TRACK / 2,
                                riser_x[resistor.plus] + rules.TRACK_END, resistor_y + rules.TRACK / 2))
    script.via2(riser_x[resistor.plus], resistor_y)
    riser_span[resistor.plus].append(resistor_y)

    # RISERS
    script.section("risers")
    for net in risers:
        ys = riser_span[net]
        if len(ys) < 2:
            raise FescueError(f"riser {net} joins fewer than two tracks")
        rect = Rect(riser_x[net] - rules.RISER / 2, min(ys) - rules.RISER_END,
                    riser_x[net] + rules.RISER / 2, max(ys) + rules.RISER_END)
        script.paint("metal3", rect)
        script.label(net, "metal3", rect)

    # PORTS
    script.section("ports")
    length, height = rules.SUPPLY_LABEL
    start = rules.SUPPLY_LABEL_INSET
    script.label("VDD", "metal1", Rect(ntap.x1 + start, ntap.y2 - middle - height / 2,
                                       ntap.x1 + start + length, ntap.y2 - middle + height / 2), port=1)
    script.label("VSS", "metal1", Rect(ptap.x1 + start, middle - height / 2,
                                       ptap.x1 + start + length, middle + height / 2), port=2)
    return script


def ring_right(devices, resistor):
    """The rings' right edge: past the NMOS row's last device by the ring's clearance, and past R1's
    right head by the margin that its left head keeps."""
    return max(devices + rules.RING_CLEARANCE + rules.RING_BAND,
               resistor + rules.RESISTOR_HEAD_MARGIN + rules.RING_CLEARANCE + rules.RING_BAND)


def ring(script, outer, diffusion, contact):
    band = rules.RING_BAND
    inner = Rect(outer.x1 + band, outer.y1 + band, outer.x2 - band, outer.y2 - band)
    middle = band / 2
    sides = [
        Rect(outer.x1, outer.y1, outer.x2, inner.y1),
        Rect(outer.x1, inner.y2, outer.x2, outer.y2),
        Rect(outer.x1, inner.y1, inner.x1, inner.y2),
        Rect(inner.x2, inner.y1, outer.x2, inner.y2),
    ]
    for rect in sides:
        script.paint(diffusion, rect)
    # Metal bands run round the whole ring; contact strips stop short of the corners.
    width = rules.RING_METAL
    for layer in ("locali", "metal1"):
        for y in (outer.y1 + middle, outer.y2 - middle):
            script.paint(layer, Rect(outer.x1 + middle - width / 2, y - width / 2, outer.x2 - middle + width / 2, y + width / 2))
        for x in (outer.x1 + middle, outer.x2 - middle):
            script.paint(layer, Rect(x - width / 2, outer.y1 + middle, x + width / 2, outer.y2 - middle))
    half, inset = rules.RING_CONTACT / 2, rules.RING_CONTACT_INSET
    for layer in (contact, "viali"):
        for y in (outer.y1 + middle, outer.y2 - middle):
            script.paint(layer, Rect(inner.x1 + inset, y - half, inner.x2 - inset, y + half))
        for x in (outer.x1 + middle, outer.x2 - middle):
            script.paint(layer, Rect(x - half, inner.y1 + inset, x + half, inner.y2 - inset))
