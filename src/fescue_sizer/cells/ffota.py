import json
import math
from dataclasses import dataclass
from pathlib import Path

from .. import files
from ..errors import FescueError

PORTS = ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VOCM", "IBIAS")
# cap_mim_m3_1 in the kit's combined models: sw_cap_mim_ca per um2 over each side grown by sw_cap_mim_dw
MIM_F_PER_UM2 = 2e-15
MIM_GROWTH_UM = 0.15


# PARTS
@dataclass(frozen=True)
class Mos:
    name: str
    device: str
    drain: str
    gate: str
    source: str
    body: str
    l_um: float
    finger_um: float
    fingers: int
    units: int
    role: str
    unit_a: float
    gm_over_id: float
    vds_v: float
    vsb_v: float

    @property
    def w_um(self):
        return self.finger_um * self.fingers

    def lines(self, diffusion):
        area = self.fingers * self.finger_um * diffusion
        perimeter = self.fingers * 2 * (self.finger_um + diffusion)
        values = (f"w={self.w_um:.4g} l={self.l_um:g} nf={self.fingers} ad={area:.4g} as={area:.4g} "
                  f"pd={perimeter:.4g} ps={perimeter:.4g}")
        return [f"X{name} {self.drain} {self.gate} {self.source} {self.body} sky130_fd_pr__{self.device} {values}"
                for name in instance_names(self.name, self.units)]


@dataclass(frozen=True)
class Mim:
    name: str
    top: str
    bottom: str
    w_um: float
    l_um: float
    units: int

    @property
    def farad(self):
        return self.units * mim_farad(self.w_um, self.l_um)

    def lines(self):
        return [f"X{name} {self.top} {self.bottom} sky130_fd_pr__cap_mim_m3_1 w={self.w_um:g} l={self.l_um:g}"
                for name in instance_names(self.name, self.units)]


@dataclass(frozen=True)
class Resistor:
    name: str
    device: str
    plus: str
    minus: str
    w_um: float
    l_um: float
    segments: int
    ohm: float

    def lines(self):
        nets = [self.plus] + [f"{self.name.lower()}_{index}" for index in range(1, self.segments)] + [self.minus]
        model = f"{self.device}_{self.w_um:.2f}".replace(".", "p")
        return [f"X{name} {nets[index]} {nets[index + 1]} VSS {model} l={self.l_um:g}"
                for index, name in enumerate(instance_names(self.name, self.segments))]


def instance_names(name, count):
    return [name] if count == 1 else [f"{name}_{index}" for index in range(1, count + 1)]


def mim_farad(w_um, l_um):
    return MIM_F_PER_UM2 * (w_um + MIM_GROWTH_UM) * (l_um + MIM_GROWTH_UM)


# THE CIRCUIT
@dataclass(frozen=True)
class Circuit:
    devices: tuple
    capacitors: tuple
    resistors: tuple
    diffusion_um: float

    def device(self, name):
        return next(part for part in self.devices if part.name == name)


# NETLIST
def netlist(circuit_, source):
    lines = [f"* ffota: written by fescue-sizer ({source}). Edit the generator or the spec, not this file.",
             f".subckt ffota {' '.join(PORTS)}"]
    for device in circuit_.devices:
        lines += device.lines(circuit_.diffusion_um)
    for capacitor in circuit_.capacitors:
        lines += capacitor.lines()
    for resistor_ in circuit_.resistors:
        lines += resistor_.lines()
    lines += [".ends ffota", ""]
    return "\n".join(lines)


# THE SIZE RECORD
GROUPS = ("devices", "capacitors", "resistors")


def to_record(circuit_):
    """The parts as build/size/ffota.json holds them, with the order in which the netlist writes them."""
    devices = {}
    for device in circuit_.devices:
        entry = {"device": device.device, "drain": device.drain, "gate": device.gate, "source": device.source,
                 "body": device.body, "w_um": device.w_um, "l_um": device.l_um, "finger_um": device.finger_um,
                 "fingers": device.fingers, "units": device.units, "role": device.role}
        if device.role != "startup":
            entry.update({"gm_over_id": device.gm_over_id, "id_ua": device.unit_a * device.units * 1e6,
                          "vds_v": device.vds_v, "vsb_v": device.vsb_v})
        devices[device.name] = entry
    return {
        "devices": devices,
        "capacitors": {part.name: {"w_um": part.w_um, "l_um": part.l_um, "units": part.units, "top": part.top,
                                   "bottom": part.bottom, "pf": part.farad * 1e12} for part in circuit_.capacitors},
        "resistors": {part.name: {"device": part.device, "plus": part.plus, "minus": part.minus, "w_um": part.w_um,
                                  "l_um": part.l_um, "segments": part.segments, "kohm": part.ohm / 1e3}
                      for part in circuit_.resistors},
        "diffusion_um": circuit_.diffusion_um,
        "netlist_order": {group: [part.name for part in getattr(circuit_, group)] for group in GROUPS},
    }


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


KINDS = {
    "name": (lambda value: isinstance(value, str) and value != "", "a name"),
    "count": (lambda value: isinstance(value, int) and not isinstance(value, bool) and value >= 1,
              "a whole number of at least 1"),
    "size": (lambda value: number(value) and value > 0, "a number above zero"),
    "figure": (number, "a number"),
    "table": (lambda value: isinstance(value, dict), "a table"),
    "list": (lambda value: isinstance(value, list), "a list"),
}


def shown(value):
    text = repr(value)
    return text if len(text) <= 40 else text[:37] + "..."


class Record:
    def __init__(self, path, data):
        self.path = path
        self.data = data

    def read(self, where, kind):
        """The value at the dotted key, which must be of the kind."""
        value, walked = self.data, []
        for key in where.split("."):
            if not isinstance(value, dict):
                raise FescueError(f"{self.path}: key '{'.'.join(walked)}' is {shown(value)}, not a table")
            walked.append(key)
            if key not in value:
                raise FescueError(f"{self.path}: key '{'.'.join(walked)}' is missing")
            value = value[key]
        test, wanted = KINDS[kind]
        if not test(value):
            raise FescueError(f"{self.path}: key '{where}' is {shown(value)}, not {wanted}")
        return value

    def part(self, group, name):
        return lambda key, kind: self.read(f"{group}.{name}.{key}", kind)

    def names(self, group):
        held = self.read(group, "table")
        where = f"netlist_order.{group}"
        listed = self.read(where, "list")
        if not all(isinstance(name, str) for name in listed) or sorted(listed) != sorted(held):
            raise FescueError(f"{self.path}: key '{where}' does not name each of the {len(held)} {group} once")
        return listed


def load(path):
    text = files.read_text(path, "JSON", missing="no size record; write it with 'fescue-sizer size ffota'")
    try:
        data = json.loads(text)
    except ValueError as error:
        raise FescueError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise FescueError(f"{path}: holds {type(data).__name__}, not a JSON object")
    return Record(path, data)


def device_of(record, name):
    read = record.part("devices", name)
    nets = [read(key, "name") for key in ("drain", "gate", "source", "body")]
    finger, fingers = read("finger_um", "size"), read("fingers", "count")
    if not math.isclose(read("w_um", "size"), finger * fingers, rel_tol=1e-9):
        raise FescueError(f"{record.path}: key 'devices.{name}.w_um' is not finger_um times fingers")
    role = read("role", "name")
    units = read("units", "count")
    # Start-up devices are drawn to the spec's W and L, so they carry no sizing figures
    if role == "startup":
        figures = (0.0, 0.0, 0.0, 0.0)
    else:
        figures = (read("id_ua", "size") * 1e-6 / units, read("gm_over_id", "size"), read("vds_v", "size"),
                   read("vsb_v", "figure"))
    return Mos(name, read("device", "name"), *nets, read("l_um", "size"), finger, fingers, units, role, *figures)


def capacitor_of(record, name):
    read = record.part("capacitors", name)
    return Mim(name, read("top", "name"), read("bottom", "name"), read("w_um", "size"), read("l_um", "size"),
               read("units", "count"))


def resistor_of(record, name):
    read = record.part("resistors", name)
    return Resistor(name, read("device", "name"), read("plus", "name"), read("minus", "name"), read("w_um", "size"),
                    read("l_um", "size"), read("segments", "count"), read("kohm", "size") * 1e3)


def from_record(path="build/size/ffota.json"):
    """The circuit that the size record holds, in the order that its netlist was written."""
    record = load(Path(path))
    return Circuit(tuple(device_of(record, name) for name in record.names("devices")),
                   tuple(capacitor_of(record, name) for name in record.names("capacitors")),
                   tuple(resistor_of(record, name) for name in record.names("resistors")),
                   record.read("diffusion_um", "size"))
