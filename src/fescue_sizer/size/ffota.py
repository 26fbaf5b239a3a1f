import json
import math
import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

from .. import files, pdk, spec
from ..cells.ffota import (MIM_F_PER_UM2, MIM_GROWTH_UM, Circuit, Mim, Mos, Resistor, instance_names, mim_farad,
                           netlist, to_record)
from ..errors import FescueError

MIM_SMALLEST_UM = 2.0
RESISTOR = "sky130_fd_pr__res_xhigh_po"
MIM = "sky130_fd_pr__cap_mim_m3_1"
# Resistors that the sense network may use: xhigh_po, or high_po, whose model is a plain resistor
SENSE_RESISTORS = (RESISTOR, "sky130_fd_pr__res_high_po")
GRID_UM = 0.005


def snap(um):
    return round(um / GRID_UM) * GRID_UM


# CAPACITORS
def mim(name, top, bottom, farad, side):
    """Full square units of the given side, and one trimmed unit for the rest."""
    if farad <= 0:
        raise FescueError(f"{name} would be {farad * 1e12:.3g} pF; the sizing leaves no room for it")
    unit = mim_farad(side, side)
    whole = int(farad // unit)
    rest = farad - whole * unit
    parts = []
    if whole:
        parts.append(Mim(name, top, bottom, side, side, whole))
    trim = snap(rest / (MIM_F_PER_UM2 * (side + MIM_GROWTH_UM)) - MIM_GROWTH_UM)
    if trim >= MIM_SMALLEST_UM:
        parts.append(Mim(f"{name}T", top, bottom, side, trim, 1))
    if not parts:
        raise FescueError(f"{name} of {farad * 1e15:.0f} fF is under the smallest MIM unit")
    return parts


def mim_square(name, top, bottom, farad):
    """One square unit of the given capacitance."""
    side = snap(math.sqrt(max(farad, 0) / MIM_F_PER_UM2) - MIM_GROWTH_UM)
    if side < MIM_SMALLEST_UM:
        raise FescueError(f"{name} of {farad * 1e15:.1f} fF is under the smallest MIM unit")
    return Mim(name, top, bottom, side, side, 1)


# RESISTANCE OF A SEGMENT
@dataclass(frozen=True)
class Line:
    """R = intercept + slope * l of one segment of a resistor device and width, from ngspice at tt 27 C."""
    device: str
    width_um: float
    intercept: float
    slope: float

    def length(self, ohm):
        return (ohm - self.intercept) / self.slope


SHORT_UM, LONG_UM = 10.0, 40.0


def resistor_lines(device, widths, kit="sky130A"):
    """A line for each width, from one ngspice run of a short and a long segment of each."""
    from ..lut import resistors
    values = resistors.segments(device, [(width, length) for width in widths for length in (SHORT_UM, LONG_UM)],
                                "tt", kit)
    lines = {}
    for width in widths:
        short, long = values[(width, SHORT_UM)], values[(width, LONG_UM)]
        slope = (long - short) / (LONG_UM - SHORT_UM)
        if not slope > 0:
            raise FescueError(f"{device} {width:g} um: ngspice gives no resistance that grows with length")
        lines[width] = Line(device, width, short - slope * SHORT_UM, slope)
    return lines


def sense_resistor(table):
    device = spec.need(table, "size.sense_resistor", str)
    if device not in SENSE_RESISTORS:
        raise FescueError(f"spec key 'size.sense_resistor' must be one of {', '.join(SENSE_RESISTORS)}, not {device!r}")
    return device


@dataclass(frozen=True)
class Passives:
    """What the kit gives for the resistors and capacitors: lines of resistance, and their mismatch."""
    sense: Line
    rc: dict
    rc_spread: object
    mim_spread: object


def kit_passives(table, kit="sky130A"):
    from ..lut import resistors
    device = sense_resistor(table)
    width = spec.positive(table, "size.sense_w_um")
    return Passives(resistor_lines(device, [width], kit)[width],
                    resistor_lines(RESISTOR, resistors.widths(RESISTOR, kit), kit),
                    resistors.Spread(RESISTOR, kit), resistors.Spread(MIM, kit))


def resistor(name, plus, minus, ohm, width_um, longest_um, line):
    segments = max(1, math.ceil(line.length(ohm) / longest_um))
    while True:
        length = snap(line.length(ohm / segments))
        if length <= longest_um:
            break
        segments += 1
    if length < 2 * width_um:
        raise FescueError(f"{name} of {ohm / 1e3:.3g} kOhm needs segments of {length:g} um, too short to draw")
    return Resistor(name, line.device, plus, minus, width_um, length, segments,
                    segments * (line.intercept + line.slope * length))


# MATCHING OF THE TWO SIDES
def resistor_pair_sigma(part, spread):
    """Sigma of one side's resistance over the other's, from the kit's body and head mismatch."""
    size = {"w": part.w_um, "l": part.l_um}
    body, head = spread.value("rbody", 0, **size), spread.value("rhead", 0, **size)
    # Both heads of a segment take the one draw of its rhead
    segment = math.hypot(spread.relative("rbody", **size) * body, 2 * spread.relative("rhead", **size) * head)
    return math.sqrt(2 * part.segments) * segment / (part.segments * (body + 2 * head))


def mim_pair_sigma(parts, spread):
    """Sigma of one side's capacitance over the other's, each unit drawing its own mismatch."""
    total = variance = 0.0
    for part in parts:
        size = {"w": part.w_um, "l": part.l_um}
        unit = spread.value("carea", 0, **size)
        total += part.units * unit
        variance += part.units * (spread.relative("carea", **size) * unit) ** 2
    return math.sqrt(2 * variance) / total


def rc_pair_sigma(table):
    target = spec.positive(table, "size.rc_pair_sigma_pct") / 100
    if target >= 1:
        raise FescueError(f"spec key 'size.rc_pair_sigma_pct' must be under 100, not {target * 100:g}")
    return target


def matched(name, plus, minus, ohm, lines, longest_um, spread, target):
    """The resistor at the narrowest width whose two sides match within the target sigma."""
    tried = []
    for width in sorted(lines):
        try:
            part = resistor(name, plus, minus, ohm, width, longest_um, lines[width])
        except FescueError:
            tried.append(f"too short to draw at {width:g} um")
            continue
        sigma = resistor_pair_sigma(part, spread)
        if sigma <= target:
            return part
        tried.append(f"{sigma:.2%} at {width:g} um")
    raise FescueError(f"{name} of {ohm / 1e3:.3g} kOhm: no width of {RESISTOR} holds the two sides within "
                      f"{target:.2%} ({', '.join(tried) or 'no width'})")


# ROLES AND TABLES
def role(table, name):
    from ..lut.table import within_kit
    key = f"size.roles.{name}"
    return {
        "name": name,
        "device": spec.need(table, f"{key}.device", str),
        "l_um": spec.positive(table, f"{key}.l_um"),
        "vds_v": within_kit(f"spec key '{key}.vds_v'", "vds", spec.positive(table, f"{key}.vds_v")),
        "vsb_v": within_kit(f"spec key '{key}.vsb_v'", "vsb", spec.need(table, f"{key}.vsb_v")),
    }


def tables_for(devices, folder):
    from ..lut.table import load
    return {device: load(device, "tt", folder) for device in sorted(set(devices))}


def bin_of(device, l_um, finger_um, kit):
    from ..lut import sweep
    for lmin, lmax, wmin, wmax in sweep.bins(device, kit):
        if lmin <= l_um <= lmax and wmin <= finger_um <= wmax:
            return wmin, wmax
    raise FescueError(f"{device}: no model bin holds L = {l_um:g} um at the tables' finger of {finger_um:g} um")


def fingers(name, device, l_um, width_um, finger_um, kit):
    """Fingers near the tables' width, each inside the tables' bin."""
    wmin, wmax = bin_of(device, l_um, finger_um, kit)
    count = max(1, round(width_um / finger_um))
    finger = snap(width_um / count)
    if not wmin <= finger <= wmax:
        raise FescueError(f"{name}: W = {width_um:.3g} um gives fingers of {finger:g} um, outside the tables' "
                          f"bin of {wmin:g} to {wmax:g} um; change its gm/ID, L or current")
    return finger, count


def sized(name, kind, drain, gate, source, body, unit_a, units, gm_over_id, lookup, finger_um, kit):
    table = lookup[kind["device"]]
    id_w = float(table.look_up("id_w", gm_over_id, kind["l_um"], kind["vds_v"], kind["vsb_v"], 27.0)[0])
    width = unit_a / id_w
    finger, count = fingers(name, kind["device"], kind["l_um"], width, finger_um, kit)
    return Mos(name, kind["device"], drain, gate, source, body, kind["l_um"], finger, count, units,
               kind["name"], unit_a, gm_over_id, kind["vds_v"], kind["vsb_v"])


def startup(table, key):
    """A start-up device's model, W and L, which the spec gives rather than the tables."""
    where = f"size.startup.{key}"
    device = spec.need(table, f"{where}.device", str)
    from ..lut import sweep
    sweep.check(device, "tt")
    return device, snap(spec.positive(table, f"{where}.w_um")), spec.positive(table, f"{where}.l_um")


def drawn(size, name, drain, gate, source, body):
    device, width, length = size
    return Mos(name, device, drain, gate, source, body, length, width, 1, 1, "startup", 0.0, 0.0, 0.0, 0.0)


def currents(table, hand_data):
    unit = spec.positive(table, "size.unit_ua") * 1e-6
    design = hand_data["design"]
    gmc, gm1, gm2 = design["gmc"], design["gm1"], design["gm2"]
    branch_units = max(1, round(gmc / spec.positive(table, "current.gmc_gm_over_id") / unit))
    branch = branch_units * unit
    return {
        "unit": unit,
        "branch_units": branch_units,
        "branch": branch,
        "input": gm1 / spec.positive(table, "current.input_gm_over_id"),
        "gm1_over_id": spec.positive(table, "current.input_gm_over_id"),
        "gm2_over_id": gm2 / branch,
        # M7 keeps the spec's gm/ID; near weak inversion a small change in it moves W several times over
        "gmc_over_id": spec.positive(table, "current.gmc_gm_over_id"),
    }


def settings(table, hand_data):
    """The spec keys that the circuit is built from, each checked."""
    from ..lut.table import gm_id_within
    roles = {name: role(table, name) for name in spec.need(table, "size.roles", dict)}
    for needed in ("pair", "load", "gm2", "gmc", "ibias", "rail", "sink", "sense1", "sense2"):
        if needed not in roles:
            raise FescueError(f"spec key 'size.roles.{needed}' is missing")
    flow = currents(table, hand_data)
    unit = flow["unit"]
    ibias = spec.positive(table, "size.ibias_ua") * 1e-6
    if abs(ibias - unit) > 1e-12:
        raise FescueError("spec keys 'size.ibias_ua' and 'size.unit_ua' must be equal: every mirror copies IBIAS")
    tail_units = spec.whole(table, "size.tail_units")
    load_units = spec.whole(table, "size.load_units")
    cmfb2_units = spec.whole(table, "size.cmfb2_units")
    if abs(2 * flow["input"] - tail_units * unit) > 0.02 * tail_units * unit:
        raise FescueError(f"the tail of {tail_units} units gives {tail_units * unit * 1e6:g} uA, but the pair needs "
                          f"{2 * flow['input'] * 1e6:.0f} uA for Gm1 at its gm/ID")
    if abs(load_units * unit - tail_units * unit / 2) > 1e-12:
        raise FescueError("spec key 'size.load_units' must carry half the tail")
    if cmfb2_units * unit / 2 != unit:
        raise FescueError("spec key 'size.cmfb2_units' must be 2: each CMFB2 load is one unit of M7")
    return {
        "roles": roles, "flow": flow, "unit": unit,
        "finger": spec.positive(table, "size.finger_um"),
        "tail_units": tail_units, "load_units": load_units, "cmfb2_units": cmfb2_units,
        "cmfb1_units": spec.whole(table, "size.cmfb1_units"),
        "own": {kind: gm_id_within(f"spec key 'size.roles.{kind}.gm_over_id'",
                                   spec.positive(table, f"size.roles.{kind}.gm_over_id"))
                for kind in ("load", "ibias", "rail", "sink", "sense1", "sense2")},
        "pair_units": spec.whole(table, "size.roles.pair.units"),
        "startup": {key: startup(table, key) for key in ("sense", "pull")},
        "side": spec.positive(table, "size.mim_um"),
        "longest": spec.positive(table, "size.resistor_segment_um"),
        "sense": spec.positive(table, "size.sense_kohm") * 1e3,
        "diffusion": spec.positive(table, "size.diffusion_um"),
    }


def check(table, hand_data):
    """Every spec key that sizing reads, before its first ngspice run."""
    settings(table, hand_data)
    neutralisation(table)
    targets(table)
    rc_pair_sigma(table)
    sense_resistor(table)
    spec.positive(table, "size.sense_w_um")
    for key in ("load.load_pf", "load.route_pf"):
        spec.positive(table, key)


def circuit(table, hand_data, lookup, passives, kit="sky130A", branch_scale=1.0, cx=None, rc=None, cn=None):
    found = settings(table, hand_data)
    roles, flow, unit, finger = found["roles"], found["flow"], found["unit"], found["finger"]
    tail_units, load_units = found["tail_units"], found["load_units"]
    cmfb1_units, cmfb2_units = found["cmfb1_units"], found["cmfb2_units"]
    branch_units = flow["branch_units"]
    # M5 and M7 units carry branch_scale units of current at their own gm/ID, so that each stays at
    # the current density of its reference (M5R, and the CMFB2 loads) while the branch moves
    branch_unit = unit * branch_scale
    gmc_over_id = flow["gmc_over_id"]

    def part(name, kind, drain, gate, source, body, unit_a, units, gm_over_id):
        return sized(name, roles[kind], drain, gate, source, body, unit_a, units, gm_over_id, lookup, finger, kit)

    own = found["own"]
    sense1 = cmfb1_units * unit / 2
    pair_units = found["pair_units"]
    devices = [
        # BIAS
        part("MB", "ibias", "IBIAS", "IBIAS", "VSS", "VSS", unit, 1, own["ibias"]),
        part("MR", "ibias", "prail", "IBIAS", "VSS", "VSS", unit, 1, own["ibias"]),
        part("MPR", "rail", "prail", "prail", "VDD", "VDD", unit, 1, own["rail"]),
        part("MPS", "rail", "nsink", "prail", "VDD", "VDD", unit, 1, own["rail"]),
        part("MS", "sink", "nsink", "nsink", "VSS", "VSS", unit, 1, own["sink"]),
        # FIRST STAGE
        part("M0", "sink", "tail", "nsink", "VSS", "VSS", unit, tail_units, own["sink"]),
        part("M1P", "pair", "x1p", "INP", "tail", "VSS", flow["input"] / pair_units, pair_units, flow["gm1_over_id"]),
        part("M1N", "pair", "x1n", "INN", "tail", "VSS", flow["input"] / pair_units, pair_units, flow["gm1_over_id"]),
        part("M3P", "load", "x1p", "cmfb1", "VDD", "VDD", unit, load_units, own["load"]),
        part("M3N", "load", "x1n", "cmfb1", "VDD", "VDD", unit, load_units, own["load"]),
        # CMFB1: X1'S COMMON MODE AGAINST THE M5 REFERENCE
        part("MD", "load", "cmfb1", "cmfb1", "VDD", "VDD", unit, 1, own["load"]),
        part("MNR", "sink", "vref", "nsink", "VSS", "VSS", unit, 1, own["sink"]),
        part("M5R", "gm2", "vref", "vref", "VDD", "VDD", unit, 1, flow["gm2_over_id"]),
        part("MCA", "sink", "sense_a", "nsink", "VSS", "VSS", unit, cmfb1_units, own["sink"]),
        part("MCB", "sink", "sense_b", "nsink", "VSS", "VSS", unit, cmfb1_units, own["sink"]),
        part("MSA1", "sense1", "VDD", "x1p", "sense_a", "VSS", sense1, 1, own["sense1"]),
        part("MSA2", "sense1", "cmfb1", "vref", "sense_a", "VSS", sense1, 1, own["sense1"]),
        part("MSB1", "sense1", "VDD", "x1n", "sense_b", "VSS", sense1, 1, own["sense1"]),
        part("MSB2", "sense1", "cmfb1", "vref", "sense_b", "VSS", sense1, 1, own["sense1"]),
        # OUTPUT BRANCH
        part("M5P", "gm2", "OUTP", "x1p", "VDD", "VDD", branch_unit, branch_units, flow["gm2_over_id"]),
        part("M5N", "gm2", "OUTN", "x1n", "VDD", "VDD", branch_unit, branch_units, flow["gm2_over_id"]),
        part("M7P", "gmc", "OUTP", "gffp", "VSS", "VSS", branch_unit, branch_units, gmc_over_id),
        part("M7N", "gmc", "OUTN", "gffn", "VSS", "VSS", branch_unit, branch_units, gmc_over_id),
        # CMFB2: OUTPUT COMMON MODE ONTO VBFF, LOADED BY M7 UNITS
        part("MT2", "rail", "tail2", "prail", "VDD", "VDD", unit, cmfb2_units, own["rail"]),
        part("MQA", "sense2", "drive", "ocm", "tail2", "VDD", unit, 1, own["sense2"]),
        part("MQB", "sense2", "vbff", "VOCM", "tail2", "VDD", unit, 1, own["sense2"]),
        part("MDA", "gmc", "drive", "drive", "VSS", "VSS", unit, 1, gmc_over_id),
        part("MDB", "gmc", "vbff", "vbff", "VSS", "VSS", unit, 1, gmc_over_id),
        # START-UP: OUT OF THE DEAD STATE (OUTPUTS AT VSS, X1 AT VDD)
        part("MSK", "sink", "dead", "nsink", "VSS", "VSS", unit, 1, own["sink"]),
        drawn(found["startup"]["sense"], "MSS", "dead", "ocm", "VDD", "VDD"),
        drawn(found["startup"]["pull"], "MSUP", "x1p", "dead", "VSS", "VSS"),
        drawn(found["startup"]["pull"], "MSUN", "x1n", "dead", "VSS", "VSS"),
    ]
    side = found["side"]
    cc = hand_data["design"]["cc"]
    cx = hand_data["extra"]["cx"] if cx is None else cx
    rc = hand_data["design"]["rc"] if rc is None else rc
    if cn is None:
        m7 = next(part for part in devices if part.name == "M7P")
        cn = neutralisation(table) * predicted(m7, lookup).cgd
    capacitors = [*mim("CXP", "x1p", "VDD", cx, side), *mim("CXN", "x1n", "VDD", cx, side),
                  *mim("CCP", "gffp", "INN", cc, side), *mim("CCN", "gffn", "INP", cc, side),
                  mim_square("CZP", "gffp", "OUTN", cn), mim_square("CZN", "gffn", "OUTP", cn)]
    longest, sense = found["longest"], found["sense"]
    rcp = matched("RCP", "gffp", "vbff", rc, passives.rc, longest, passives.rc_spread, rc_pair_sigma(table))
    line = passives.sense
    resistors_ = [rcp, replace(rcp, name="RCN", plus="gffn"),
                  resistor("RSP", "OUTP", "ocm", sense, line.width_um, longest, line),
                  resistor("RSN", "OUTN", "ocm", sense, line.width_um, longest, line)]
    return Circuit(tuple(devices), tuple(capacitors), tuple(resistors_), found["diffusion"])


def neutralisation(table):
    fraction = spec.positive(table, "size.neutralisation")
    if fraction > 1:
        raise FescueError(f"spec key 'size.neutralisation' must be at most 1, not {fraction:g}: "
                          "more than M7's gate-drain capacitance turns its local feedback positive")
    return fraction


# SMALL-SIGNAL FIGURES
@dataclass(frozen=True)
class Point:
    """One device's small-signal figures, for all its units together."""
    id_a: float
    gm: float
    gds: float
    cgg: float
    cgd: float
    cdd: float


def predicted(device, lookup):
    table = lookup[device.device]
    vgs = table.vgs_for("gm_id", device.gm_over_id, device.l_um, device.vds_v, device.vsb_v, 27.0)
    width = device.w_um * device.units
    where = (device.l_um, vgs, device.vds_v, device.vsb_v, 27.0)
    return Point(device.unit_a * device.units, *(table.value(name, *where, w_um=width)
                                                for name in ("gm", "gds", "cgg", "cgd", "cdd")))


# The extracted wiring parts that figures takes in, each the worse of the two sides
WIRED = ("x1", "x1_miller", "gff", "gff_cc", "gff_cz", "gff_cgd", "out")


def series(first, second):
    return first * second / (first + second)


def figures(circuit_, points, table, wiring=None):
    """Ro1, Co1, RL, CL_eff, the feedforward divider and the pole and zero table from each device's figures,
    with the extracted wiring on x1, gff and the outputs where it is given."""
    wired = {part: 0.0 for part in WIRED}
    wired.update(wiring or {})
    load = spec.positive(table, "load.load_pf") * 1e-12
    route = spec.positive(table, "load.route_pf") * 1e-12
    sense = next(part for part in circuit_.resistors if part.name == "RSP").ohm
    # Wiring between gff and the opposite input lies beside Cc, wiring from gff to the opposite output
    # beside CZ, and wiring from gff to its own output beside M7's gate-drain capacitance
    cc = sum(part.farad for part in circuit_.capacitors if part.name.startswith("CCP")) + wired["gff_cc"]
    cx = sum(part.farad for part in circuit_.capacitors if part.name.startswith("CXP"))
    cn = sum(part.farad for part in circuit_.capacitors if part.name == "CZP") + wired["gff_cz"]
    rc = next(part for part in circuit_.resistors if part.name == "RCP").ohm
    m1, m3, m5, m7, sense1 = (points[name] for name in ("M1P", "M3P", "M5P", "M7P", "MSA1"))
    cgd7 = m7.cgd + wired["gff_cgd"]
    ro1 = 1 / (m1.gds + m3.gds)
    rl = 1 / (m5.gds + m7.gds + 1 / sense)
    # The Miller part of M5's gate-drain capacitance beyond what its Cgg already holds, and of the
    # wiring from x1 to its own output beyond what the wiring total holds
    parasitic = (m5.cgg + m1.cdd + m3.cdd + sense1.cgg + (m5.cgd + wired["x1_miller"]) * m5.gm * rl
                 + wired["x1"])
    co1 = parasitic + cx
    # Cc drives M7's gate against its Cgg and the neutraliser, so Gmc reaches the input through this
    # divider, and Rc sees Cc and that capacitance together
    gate = m7.cgg + cn + wired["gff"] - wired["gff_cc"] - wired["gff_cz"]
    divider = cc / (cc + gate)
    # CZ's far end, the opposite gff, moves against the output by the divider
    cl = load + route + m5.cdd + m7.cdd + m1.cgg + series(cc, m7.cgg) + cn * (1 + divider) + wired["out"]
    from ..hand import Design, table as pole_table
    design = Design(m1.gm, m5.gm, m7.gm * divider, ro1, co1, rl, cl, rc, cc + gate)
    a0 = m1.gm * ro1 * m5.gm * rl
    # With both cancellations the gain is A0 / (1 + s/wpo). Above fc, the part of M7's gate-drain
    # capacitance that CZ leaves feeds the output back into gff and loads it by that much more.
    feedback = m7.gm * rl * (cgd7 - cn) / (cc + gate)
    gain_10meg = a0 / abs(1 + 1j * 10e6 * 2 * math.pi * ro1 * co1) / (1 + feedback)
    return {
        "gm1_s": m1.gm, "gm2_s": m5.gm, "gmc_s": m7.gm, "ro1_ohm": ro1, "rl_ohm": rl,
        "co1_f": co1, "co1_parasitic_f": parasitic, "cx_f": cx, "cl_eff_f": cl, "cc_f": cc, "rc_ohm": rc,
        "cn_f": cn, "m7_cgd_f": cgd7, "gate_f": gate, "divider": divider,
        "wiring_f": {f"{part}_f": value for part, value in wired.items()},
        "a0_v_per_v": a0, "gate_drain_feedback": feedback, "gain_10meg_db": 20 * math.log10(gain_10meg),
        "poles_hz": {f"{name}_hz": value for name, value in pole_table(design).items()},
    }


# OPERATING POINT IN NGSPICE
PROBED = ("M1P", "M3P", "M5P", "M7P", "MSA1")
PARAMETERS = ("id", "gm", "gds", "cgg", "cgd", "cdd", "cgso", "cgdo", "cgbo", "capbd")


def probe(device, parameter):
    first = instance_names(device.name, device.units)[0].lower()
    return f"@m.xdut.x{first}.msky130_fd_pr__{device.device}[{parameter}]"


def deck(circuit_, library, bias_cell):
    lines = ["size ffota: operating point at tt 27 C with ffbias",
             f'.lib "{library}" tt',
             f".include {bias_cell}",
             ".include ffota.spice",
             "Vdd vdd 0 1.8",
             "Vdda vdda 0 1.8",
             "Vinp inp 0 0.9",
             "Vinn inn 0 0.9",
             "Vocm vocm 0 0.9",
             "Xbias vdd 0 ibias ffbias",
             "Xdut vdda 0 inp inn outp outn vocm ibias ffota",
             # From all nodes at 0 V Newton found the dead state (outputs at VDD, M7 off) with Rc in
             # four segments, so the outputs, ocm, vbff and gff start near the answer as in the benches
             ".nodeset v(outp)=0.9 v(outn)=0.9 v(xdut.ocm)=0.9 v(xdut.vbff)=0.65 v(xdut.gffp)=0.65 v(xdut.gffn)=0.65",
             ".control",
             "set num_threads=1",
             "op",
             "echo ibias_a = $&i(Vdd)",
             "echo outp_v = $&v(outp)",
             "echo x1p_v = $&v(xdut.x1p)"]
    for name in PROBED:
        device = circuit_.device(name)
        for parameter in PARAMETERS:
            lines.append(f"echo {name}.{parameter} = $&{probe(device, parameter)}")
    lines += ["echo closure done", ".endc", ".end", ""]
    return "\n".join(lines)


def read_points(text, circuit_):
    found = {}
    for line in text.splitlines():
        parts = line.split(" = ")
        if len(parts) == 2:
            try:
                found[parts[0].strip()] = float(parts[1])
            except ValueError:
                raise FescueError(f"ngspice printed '{line.strip()}', which is not a number") from None
    needed = ["ibias_a", "outp_v", "x1p_v"] + [f"{name}.{parameter}" for name in PROBED for parameter in PARAMETERS]
    missing = [name for name in needed if name not in found]
    if missing or "closure done" not in text:
        raise FescueError(f"the operating point printed no {', '.join(missing[:4]) or 'end line'}")
    if not all(math.isfinite(value) for value in found.values()):
        raise FescueError("the operating point printed a figure that is not finite")
    points = {}
    for name in PROBED:
        units = circuit_.device(name).units
        value = {parameter: abs(found[f"{name}.{parameter}"]) for parameter in PARAMETERS}
        # BSIM4 intrinsic capacitances, with overlap and junction parts added as in the device tables
        points[name] = Point(value["id"] * units, value["gm"] * units, value["gds"] * units,
                             (value["cgg"] + value["cgso"] + value["cgdo"] + value["cgbo"]) * units,
                             (value["cgd"] + value["cgdo"]) * units,
                             (value["cdd"] + value["cgdo"] + value["capbd"]) * units)
    return points, found


def ngspice(circuit_, kit="sky130A", bias_cell="cells/ffbias.spice", run_root="build/size/run"):
    if shutil.which("ngspice") is None:
        raise FescueError("ngspice is not on PATH")
    library = pdk.kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    bias = Path(bias_cell).resolve()
    if not bias.is_file():
        raise FescueError(f"{bias_cell}: no bias cell netlist; write it with 'fescue-sizer size ffbias'")
    Path(run_root).mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="ffota-", dir=run_root))
    spinit = library.parent / "spinit"
    if spinit.is_file():
        shutil.copyfile(spinit, folder / ".spiceinit")
    (folder / "ffota.spice").write_text(netlist(circuit_, "closure pass"))
    (folder / "op.sp").write_text(deck(circuit_, library, bias))
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env={**os.environ, "OMP_NUM_THREADS": "1"})
    text = result.stdout + result.stderr
    (folder / "op.log").write_text(text)
    if result.returncode != 0:
        raise FescueError(f"ngspice stopped with exit code {result.returncode} on the operating point; see {folder / 'op.log'}")
    points, found = read_points(text, circuit_)
    # A dead operating point carries no branch current and leaves the outputs near a rail
    if points["M7P"].id_a < 0.2 * circuit_.device("M7P").unit_a * circuit_.device("M7P").units or not 0.3 < found["outp_v"] < 1.5:
        raise FescueError(f"the operating point is dead (M7 carries {points['M7P'].id_a * 1e6:.1f} uA, OUTP at "
                          f"{found['outp_v']:.3f} V); see {folder / 'op.log'}")
    shutil.rmtree(folder, ignore_errors=True)
    return points


# CLOSURE LOOP (THE ARTICLE, SECTION 7.2, STEP 8)
TOLERANCE = 0.02


@dataclass(frozen=True)
class Pass:
    number: int
    figures: dict
    gmc_from_fu: float
    gmc_from_zero: float
    branch_scale: float


def targets(table):
    fu = spec.positive(table, "targets.fu_worst_mhz") * 1e6
    from ..hand import value
    derate = value(table, "targets.gmc_worst_over_typical")
    if not 0 < derate <= 1:
        raise FescueError(f"spec key 'targets.gmc_worst_over_typical' must be above 0 and at most 1, not {derate:g}")
    return fu, derate


def close(table, hand_data, lookup, passives, simulate, passes, kit="sky130A", report=print, wiring=None):
    """Sizes, simulates and resizes a fixed number of times; the last pass must have settled."""
    fu, derate = targets(table)
    fraction = neutralisation(table)
    branch_scale, cx, rc, cn = 1.0, None, None, None
    history = []
    for number in range(1, passes + 1):
        circuit_ = circuit(table, hand_data, lookup, passives, kit, branch_scale, cx, rc, cn)
        points = simulate(circuit_)
        now = figures(circuit_, points, table, wiring)
        wpl = 1 / (now["rl_ohm"] * now["cl_eff_f"])
        divider = now["divider"]
        gmc_from_fu = 2 * math.pi * fu * now["cl_eff_f"] / (derate * divider)
        gmc_from_zero = now["gm1_s"] * now["gm2_s"] / (now["co1_f"] * wpl * divider)
        step = Pass(number, now, gmc_from_fu, gmc_from_zero, branch_scale)
        report(describe(step, history[-1] if history else None))
        history.append(step)
        # The branch current moves Gmc onto fu, Cx puts wz2 on wpL for that Gmc, Rc keeps Rc Cc = Ro1 Co1
        # with the gate's capacitance beside Cc, and CZ follows M7's gate-drain capacitance
        branch_scale = next_scale(history)
        cx = now["gm1_s"] * now["gm2_s"] / (gmc_from_fu * divider * wpl) - now["co1_parasitic_f"]
        rc = now["ro1_ohm"] * (cx + now["co1_parasitic_f"]) / (now["cc_f"] + now["gate_f"])
        cn = fraction * now["m7_cgd_f"] - now["wiring_f"]["gff_cz_f"]
    settled(history)
    return circuit_, points, history


def next_scale(history):
    """The branch scale at which Gmc meets Gmc from fu, by the secant through the last two passes.

    Gmc from fu grows with the branch too (M7's drain and gate load the output, and its gate the
    Cc divider), so the plain ratio creeps up on the answer over many passes.
    """
    last = history[-1]
    plain = last.branch_scale * last.gmc_from_fu / last.figures["gmc_s"]
    if len(history) < 2:
        return plain
    before = history[-2]
    miss = [math.log(step.gmc_from_fu / step.figures["gmc_s"]) for step in (before, last)]
    run = math.log(last.branch_scale / before.branch_scale)
    if run == 0 or miss[1] == miss[0]:
        return plain
    step = -miss[1] * run / (miss[1] - miss[0])
    # A secant that points against the plain step, or far past it, is not trusted
    if step * miss[1] <= 0 or abs(step) > 3 * abs(miss[1]):
        return plain
    return last.branch_scale * math.exp(step)


def moved(now, before, key):
    return abs(now.figures["poles_hz"][key] / before.figures["poles_hz"][key] - 1)


def settled(history):
    last = history[-1]
    if len(history) > 1:
        before = history[-2]
        for key in ("fz2_hz", "fpL_hz"):
            if moved(last, before, key) > TOLERANCE:
                raise FescueError(f"the closure loop has not settled after {len(history)} passes: "
                                  f"{key[:-3]} moved {moved(last, before, key):.1%} in the last pass; no netlist written")
    mismatch = max(last.gmc_from_fu, last.gmc_from_zero) / min(last.gmc_from_fu, last.gmc_from_zero) - 1
    if mismatch > TOLERANCE:
        raise FescueError(f"after {len(history)} passes Gmc from the zero condition ({last.gmc_from_zero * 1e3:.2f} mS) "
                          f"and Gmc from fu ({last.gmc_from_fu * 1e3:.2f} mS) differ by {mismatch:.1%}; "
                          "no netlist written")


def describe(step, before):
    from ..hand import engineering
    now = step.figures
    lines = [f"pass {step.number}: Gm1 {engineering(now['gm1_s'], 'S')}, Gm2 {engineering(now['gm2_s'], 'S')}, "
             f"Gmc {engineering(now['gmc_s'], 'S')} (from fu {engineering(step.gmc_from_fu, 'S')}, "
             f"from the zero condition {engineering(step.gmc_from_zero, 'S')}), Ro1 {engineering(now['ro1_ohm'], 'Ohm')}, "
             f"Co1 {engineering(now['co1_f'], 'F')}, RL {engineering(now['rl_ohm'], 'Ohm')}, "
             f"CL_eff {engineering(now['cl_eff_f'], 'F')}, Cc divider {now['divider']:.3f}, "
             f"gain at 10 MHz {now['gain_10meg_db']:.1f} dB"]
    row = []
    for key, frequency in now["poles_hz"].items():
        change = f" ({frequency / before.figures['poles_hz'][key] - 1:+.1%})" if before else ""
        row.append(f"{key[:-3]} {engineering(frequency, 'Hz')}{change}")
    lines.append("  " + ", ".join(row))
    return "\n".join(lines)


def describe_wiring(bare, wired, path):
    """The last pass's pole and zero table without the extracted wiring and with it."""
    from ..hand import engineering
    added = ", ".join(f"{node} {engineering(value, 'F')}" for node, value in wired["wiring_f"].items())
    lines = [f"extracted wiring from {path}: {added.replace('_f ', ' ')}",
             f"  {'':<8} {'schematic':>12} {'extracted':>12}"]
    for key in ("co1_f", "cl_eff_f", "gate_f"):
        lines.append(f"  {key[:-2]:<8} {engineering(bare[key], 'F'):>12} {engineering(wired[key], 'F'):>12}")
    lines.append(f"  {'divider':<8} {bare['divider']:>12.3f} {wired['divider']:>12.3f}")
    for key, frequency in wired["poles_hz"].items():
        lines.append(f"  {key[:-3]:<8} {engineering(bare['poles_hz'][key], 'Hz'):>12} {engineering(frequency, 'Hz'):>12}")
    return "\n".join(lines)


def used_lines(circuit_, passives):
    rc = next(part for part in circuit_.resistors if part.name == "RCP")
    return [passives.rc[rc.w_um], passives.sense]


def describe_matching(found):
    rc = found["rc"]
    widths = ", ".join(f"{sigma:.2f} % at {width} um" if sigma is not None else f"too short at {width} um"
                       for width, sigma in rc["by_width_pct"].items())
    return (f"Rc: {rc['segments']} segments of {rc['w_um']:g} by {rc['l_um']:g} um a side, {rc['pair_sigma_pct']:.2f} % "
            f"between the sides against {found['target_pct']:g} % ({widths}); "
            f"Cc {found['cc_pair_sigma_pct']:.3f} %, CZ {found['cz_pair_sigma_pct']:.3f} %, "
            f"Cx {found['cx_pair_sigma_pct']:.3f} %")


# THE COMMAND
PASSES = 5
SOURCE = "src/fescue_sizer/size/ffota.py from spec/ffota.toml and build/hand/ffota.json"


def hand_figures(path):
    path = Path(path)
    if not path.is_file():
        raise FescueError(f"{path}: no hand figures; write them with 'fescue-sizer hand spec/ffota.toml'")
    try:
        data = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise FescueError(f"{path}: not JSON ({error})") from None
    needed = [("design", key) for key in ("gm1", "gm2", "gmc", "rc", "cc")] + [("extra", "cx")]
    for group, key in needed:
        number = data.get(group, {}).get(key) if isinstance(data.get(group), dict) else None
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number) or number <= 0:
            raise FescueError(f"{path}: {group}.{key} is {number!r}, not a positive number")
    return data


def worst_over_typical(device, lookup, folder):
    """gm of one M7 unit at its current, lowest over corners and temperatures, over tt 27 C."""
    from ..lut.table import load
    typical = predicted(device, lookup).gm
    unit_width = device.w_um
    readings = []
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        table = lookup[device.device] if corner == "tt" else load(device.device, corner, folder)
        for temp in (-40.0, 27.0, 125.0):
            vgs = table.vgs_for("id_w", device.unit_a / unit_width, device.l_um, device.vds_v, device.vsb_v, temp)
            gm = table.value("gm", device.l_um, vgs, device.vds_v, device.vsb_v, temp, w_um=unit_width * device.units)
            readings.append((gm / typical, f"{corner} {temp:g} C"))
    return min(readings, key=lambda reading: reading[0])


def matching(table, circuit_, passives):
    """Sigma between the two sides of each passive pair, and Rc's at every kit width."""
    rc = next(part for part in circuit_.resistors if part.name == "RCP")
    longest = spec.positive(table, "size.resistor_segment_um")
    by_width = {}
    for width, line in sorted(passives.rc.items()):
        try:
            part = resistor("RCP", rc.plus, rc.minus, rc.ohm, width, longest, line)
        except FescueError:
            by_width[f"{width:g}"] = None
            continue
        by_width[f"{width:g}"] = 100 * resistor_pair_sigma(part, passives.rc_spread)
    capacitors = {name: 100 * mim_pair_sigma([part for part in circuit_.capacitors if part.name in (name, f"{name}T")],
                                             passives.mim_spread) for name in ("CCP", "CZP", "CXP")}
    return {
        "target_pct": 100 * rc_pair_sigma(table),
        "rc": {"w_um": rc.w_um, "segments": rc.segments, "l_um": rc.l_um,
               "pair_sigma_pct": 100 * resistor_pair_sigma(rc, passives.rc_spread), "by_width_pct": by_width},
        "cc_pair_sigma_pct": capacitors["CCP"],
        "cz_pair_sigma_pct": capacitors["CZP"],
        "cx_pair_sigma_pct": capacitors["CXP"],
    }


def record(table, circuit_, points, history, lookup, folder, passives, wiring=None):
    parts = to_record(circuit_)
    for device in circuit_.devices:
        if device.role == "startup":
            continue
        point = predicted(device, lookup)
        entry = parts["devices"][device.name]
        entry["predicted"] = {"gm_ms": point.gm * 1e3, "gds_us": point.gds * 1e6, "cgg_ff": point.cgg * 1e15}
        if device.name in points:
            done = points[device.name]
            entry["simulated"] = {"id_ua": done.id_a * 1e6, "gm_ms": done.gm * 1e3, "gds_us": done.gds * 1e6,
                                  "cgg_ff": done.cgg * 1e15}
    predictions = {device.name: predicted(device, lookup) for device in circuit_.devices if device.role != "startup"}
    ratio, where = worst_over_typical(circuit_.device("M7P"), lookup, folder)
    last = history[-1]
    return {
        "generator": SOURCE,
        **parts,
        "resistor_lines": [{"device": line.device, "w_um": line.width_um, "intercept_ohm": line.intercept,
                            "ohm_per_um": line.slope} for line in used_lines(circuit_, passives)],
        "matching": matching(table, circuit_, passives),
        "predicted": figures(circuit_, predictions, table, wiring),
        "simulated": last.figures,
        "gmc_from_fu_ms": last.gmc_from_fu * 1e3,
        "gmc_from_zero_ms": last.gmc_from_zero * 1e3,
        "gmc_worst_over_typical": {"value": ratio, "at": where},
        "passes": [{"pass": step.number, "branch_scale": step.branch_scale, **step.figures} for step in history],
    }


def build(spec_path="spec/ffota.toml", hand_path="build/hand/ffota.json", tables="build/lut",
          out="cells/ffota.spice", record_path="build/size/ffota.json", kit="sky130A",
          simulate=None, passes=PASSES, report=print, wiring_path=None):
    table = spec.load(spec_path)
    from .. import wiring as extracted
    wiring = extracted.read(wiring_path) if wiring_path else None
    hand_data = hand_figures(hand_path)
    check(table, hand_data)
    roles = spec.need(table, "size.roles", dict)
    devices = []
    for name in roles:
        device = spec.need(table, f"size.roles.{name}.device", str)
        from ..lut import sweep
        sweep.check(device, "tt")
        devices.append(device)
    lookup = tables_for(devices, tables)
    passives = kit_passives(table, kit)
    simulate = simulate or (lambda circuit_: ngspice(circuit_, kit))
    circuit_, points, history = close(table, hand_data, lookup, passives, simulate, passes, kit, report, wiring)
    data = record(table, circuit_, points, history, lookup, tables, passives, wiring)
    if wiring:
        report(describe_wiring(figures(circuit_, points, table), history[-1].figures, wiring_path))
    report(describe_matching(data["matching"]))
    files.write_json(record_path, data)
    files.write_text(out, netlist(circuit_, SOURCE))
    return circuit_, data
