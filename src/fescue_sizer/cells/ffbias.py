import sys
from dataclasses import dataclass

from .. import files, spec
from ..errors import FescueError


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


def devices(table):
    pair_model = spec.need(table, "pair.device", str)
    pair_w = spec.positive(table, "pair.w_um")
    pair_l = spec.positive(table, "pair.l_um")
    ratio = spec.whole(table, "pair.ratio")
    if ratio < 2:
        raise FescueError(f"spec key 'pair.ratio' must be at least 2, not {ratio}")
    mirror_model = spec.need(table, "mirror.device", str)
    mirror_w = spec.positive(table, "mirror.w_um")
    mirror_l = spec.positive(table, "mirror.l_um")
    outputs = spec.whole(table, "mirror.output_units")
    resistor_model = spec.need(table, "resistor.device", str)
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
        ("MS1", "sense", "kick", "nbias", "VSS", "VSS"),
        ("MS2", "pullup", "kick", "nbias", "VDD", "VDD"),
        ("MS3", "inject", "pbias", "kick", "nbias", "VSS"),
    ]
    for name, key, drain, gate, source, body in startup:
        parts.append(Device(name, spec.need(table, f"startup.{key}.device", str),
                            drain, gate, source, body,
                            spec.positive(table, f"startup.{key}.w_um"),
                            spec.positive(table, f"startup.{key}.l_um"), "startup"))
    return parts


def netlist(table):
    name = spec.need(table, "cell.name", str)
    ports = " ".join(spec.need(table, "cell.ports", list))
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
    except FescueError as error:
        print(f"fescue-sizer: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
