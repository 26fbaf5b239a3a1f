import re
import sys
from dataclasses import dataclass

from .. import files, pdk, spec
from ..errors import FescueError, message

PORTS = ("VDD", "VSS", "IBIAS")
# A unit count past this is a typing slip, and would fill the memory before the netlist is written
MOST_UNITS = 64
KINDS = {"nfet": "an NMOS", "pfet": "a PMOS", "res": "a resistor"}


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    group: str

    def line(self):
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.body} "
                f"{self.model} w={self.w:g} l={self.l:g}")


@dataclass(frozen=True)
class Resistor:
    name: str
    model: str
    plus: str
    minus: str
    body: str
    l: float
    group: str = "resistor"

    def line(self):
        return f"X{self.name} {self.plus} {self.minus} {self.body} {self.model} l={self.l:g}"


def model(table, key, kind):
    name = spec.need(table, key, str)
    if not re.fullmatch(rf"sky130_fd_pr__{kind}_\w+", name):
        raise FescueError(f"spec key '{key}' must name {KINDS[kind]} device of the kit "
                          f"(sky130_fd_pr__{kind}_...), not {name!r}")
    return name


def units(table, key, least):
    count = spec.whole(table, key)
    if not least <= count <= MOST_UNITS:
        raise FescueError(f"spec key '{key}' must be from {least} to {MOST_UNITS}, not {count}")
    return count


# RANGES
# A transistor's W and L lie in a bin of its model, and a resistor is no shorter than the kit's
# Magic generator draws it. The bin edges are read in metres and scaled, so edges are compared
# within ROUNDING_UM.
ROUNDING_UM = 1e-6


def within(key, value, low, high, whose):
    if not low - ROUNDING_UM <= value <= high + ROUNDING_UM:
        raise FescueError(f"spec key '{key}' is {value:g} um, outside {low:g} to {high:g} um, {whose}")
    return value


def in_bins(key, model, w, l, kit):
    from ..lut import sweep
    bins = sweep.bins(model.removeprefix("sky130_fd_pr__"), kit)
    whose = f"the model bins of {model}"
    within(f"{key}.l_um", l, min(edges[0] for edges in bins), max(edges[1] for edges in bins), whose)
    within(f"{key}.w_um", w, min(edges[2] for edges in bins), max(edges[3] for edges in bins), whose)
    if not any(short - ROUNDING_UM <= l <= long + ROUNDING_UM and narrow - ROUNDING_UM <= w <= wide + ROUNDING_UM
               for short, long, narrow, wide in bins):
        raise FescueError(f"spec keys '{key}.w_um' and '{key}.l_um': W = {w:g} um at L = {l:g} um is in no "
                          f"model bin of {model}")


def shortest_resistor(model, kit):
    path = pdk.kit_root(kit) / "libs.tech" / "magic" / f"{kit}.tcl"
    if not path.is_file():
        raise FescueError(f"{path}: missing, so the shortest {model} that the kit draws is unknown")
    found = re.search(rf"proc sky130::{re.escape(model)}_defaults \{{\}} \{{\s*return \{{[^}}]*?\blmin\s+([0-9.]+)",
                      path.read_text())
    if found is None:
        raise FescueError(f"{path}: no lmin in the defaults of {model}, so the kit does not draw it")
    return float(found[1])


def devices(table, kit="sky130A"):
    pair_model = model(table, "pair.device", "nfet")
    pair_w = spec.positive(table, "pair.w_um")
    pair_l = spec.positive(table, "pair.l_um")
    ratio = units(table, "pair.ratio", 2)
    mirror_model = model(table, "mirror.device", "pfet")
    mirror_w = spec.positive(table, "mirror.w_um")
    mirror_l = spec.positive(table, "mirror.l_um")
    outputs = units(table, "mirror.output_units", 1)
    resistor_model = model(table, "resistor.device", "res")
    resistor_l = spec.positive(table, "resistor.l_um")

    # NETS
    # nbias: NMOS gates, pbias: PMOS gates, rtop: M2 sources and the resistor, kick: start-up gate
    parts = [Device("M1", pair_model, "nbias", "nbias", "VSS", "VSS", pair_w, pair_l, "pair")]
    for unit in range(1, ratio + 1):
        parts.append(Device(f"M2_{unit}", pair_model, "pbias", "nbias", "rtop", "VSS",
                            pair_w, pair_l, "pair"))
    parts.append(Resistor("R1", resistor_model, "rtop", "VSS", "VSS", resistor_l))
    parts.append(Device("M3", mirror_model, "nbias", "pbias", "VDD", "VDD",
                        mirror_w, mirror_l, "mirror"))
    parts.append(Device("M4", mirror_model, "pbias", "pbias", "VDD", "VDD",
                        mirror_w, mirror_l, "mirror"))
    for unit in range(1, outputs + 1):
        parts.append(Device(f"M5_{unit}", mirror_model, "IBIAS", "pbias", "VDD", "VDD",
                            mirror_w, mirror_l, "mirror"))
    startup = [
        ("MS1", "sense", "nfet", "kick", "nbias", "VSS", "VSS"),
        ("MS2", "pullup", "pfet", "kick", "nbias", "VDD", "VDD"),
        ("MS3", "inject", "nfet", "pbias", "kick", "nbias", "VSS"),
    ]
    sized = [("pair", pair_model, pair_w, pair_l), ("mirror", mirror_model, mirror_w, mirror_l)]
    for name, key, kind, drain, gate, source, body in startup:
        part = Device(name, model(table, f"startup.{key}.device", kind), drain, gate, source, body,
                      spec.positive(table, f"startup.{key}.w_um"), spec.positive(table, f"startup.{key}.l_um"),
                      "startup")
        parts.append(part)
        sized.append((f"startup.{key}", part.model, part.w, part.l))

    # MODEL BINS
    # Read once every key is, so that a key that is not a number is named first
    for key, device, w, l in sized:
        in_bins(key, device, w, l, kit)
    return parts


def netlist(table, kit="sky130A"):
    name = spec.need(table, "cell.name", str)
    if name != "ffbias":
        raise FescueError(f"spec key 'cell.name' must be ffbias for this generator, not {name!r}")
    ports = spec.names(table, "cell.ports")
    if sorted(ports) != sorted(PORTS) or len(ports) != len(PORTS):
        raise FescueError(f"spec key 'cell.ports' must hold {', '.join(PORTS)} once each, not {list(ports)}")
    ports = " ".join(ports)
    lines = [
        f"* {name}: written by fescue-sizer (src/fescue_sizer/cells/ffbias.py) from spec/ffbias.toml",
        f".subckt {name} {ports}",
    ]
    parts = devices(table, kit)
    # The layout leaves a short resistor to the kit's generator, which refuses it itself
    for part in parts:
        if isinstance(part, Resistor):
            shortest = shortest_resistor(part.model, kit)
            if part.l < shortest - ROUNDING_UM:
                raise FescueError(f"spec key 'resistor.l_um' is {part.l:g} um, under {shortest:g} um, the shortest "
                                  f"{part.model} that the kit's Magic generator draws")
    lines += [part.line() for part in parts]
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def write(spec_path, out_path, kit="sky130A"):
    return files.write_text(out_path, netlist(spec.load(spec_path), kit))


def main(argv):
    if len(argv) != 2:
        print("usage: python -m fescue_sizer.cells.ffbias SPEC OUT", file=sys.stderr)
        return 2
    try:
        for name, word in zip(("SPEC", "OUT"), argv):
            if not word.strip():
                raise FescueError(f"{name} is an empty name")
        print(f"wrote {write(argv[0], argv[1])}")
    except (FescueError, OSError) as error:
        print(message(error), file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
