import re
import sys
from dataclasses import dataclass

from .. import files, spec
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


def devices(table):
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
    for name, key, kind, drain, gate, source, body in startup:
        parts.append(Device(name, model(table, f"startup.{key}.device", kind),
                            drain, gate, source, body,
                            spec.positive(table, f"startup.{key}.w_um"),
                            spec.positive(table, f"startup.{key}.l_um"), "startup"))
    return parts


def netlist(table):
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
    lines += [part.line() for part in devices(table)]
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def write(spec_path, out_path):
    return files.write_text(out_path, netlist(spec.load(spec_path)))


def main(argv):
    if len(argv) != 2:
        print("usage: python -m fescue_sizer.cells.ffbias SPEC OUT", file=sys.stderr)
        return 2
    try:
        print(f"wrote {write(argv[0], argv[1])}")
    except (FescueError, OSError) as error:
        print(message(error), file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
