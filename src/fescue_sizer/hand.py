import math
from dataclasses import asdict, dataclass

from . import files, spec
from .errors import FescueError

TOLERANCE = 0.02
RC_DEVICE = "sky130_fd_pr__res_xhigh_po"
TWO_PI = 2 * math.pi


@dataclass(frozen=True)
class Design:
    gm1: float
    gm2: float
    gmc: float
    ro1: float
    co1: float
    rl: float
    cl: float
    rc: float
    cc: float


@dataclass(frozen=True)
class Figures:
    design: Design
    gmc_from_fu: float
    gmc_from_zero: float
    a0: float
    poles: dict
    extra: dict


# THE ARTICLE'S EQUATIONS
def pole(r, c):
    return 1 / (r * c)


def zero2(gm1, gm2, gmc, co1):
    return gm1 * gm2 / (gmc * co1)


def gmc_for_zero(gm1, gm2, co1, wpl):
    """Gmc that puts wz2 = Gm1 Gm2 / (Gmc Co1) on wpL."""
    return gm1 * gm2 / (co1 * wpl)


def numerator_zeros(d):
    """Both roots of the numerator, without assuming Rc Cc = Ro1 Co1 (the article, section 3.1)."""
    a = d.rc * d.cc * d.gmc * d.co1 / (d.gm1 * d.gm2)
    b = d.gmc * d.rc * d.cc / (d.gm1 * d.gm2 * d.ro1) + d.rc * d.cc
    disc = b * b - 4 * a
    if disc < 0:
        raise FescueError("the numerator has complex zeros: Rc Cc is far from Ro1 Co1")
    root = math.sqrt(disc)
    # Roots in rad/s as positive numbers, -s at each zero
    return sorted(((b - root) / (2 * a), (b + root) / (2 * a)))


def table(d):
    wz_low, wz_high = numerator_zeros(d)
    return {
        "fpo": pole(d.ro1, d.co1) / TWO_PI,
        "fpL": pole(d.rl, d.cl) / TWO_PI,
        "fc": pole(d.rc, d.cc) / TWO_PI,
        "fz1": wz_low / TWO_PI,
        "fz2": wz_high / TWO_PI,
        "fu": d.gmc / (TWO_PI * d.cl),
    }


def check(gmc_from_fu, gmc_from_zero):
    if gmc_from_fu <= 0 or gmc_from_zero <= 0:
        raise FescueError("Gmc must be above zero")
    if max(gmc_from_zero, gmc_from_fu) / min(gmc_from_zero, gmc_from_fu) - 1 > TOLERANCE:
        raise FescueError(
            f"Gmc mismatch: {gmc_from_zero * 1e3:.1f} mS from the zero condition against "
            f"{gmc_from_fu * 1e3:.1f} mS from fu, more than {TOLERANCE:.0%} apart")


# THE ARTICLE'S CASE (SECTION 5)
def example():
    gm1, gm2, co1, cl = 6.25e-3, 21e-3, 0.5e-12, 1e-12
    fpo, fpl, a0 = 100e6, 666e6, 100
    ro1 = 1 / (TWO_PI * fpo * co1)
    rl = 1 / (TWO_PI * fpl * cl)
    gmc_from_fu = TWO_PI * a0 * fpo * cl
    gmc_from_zero = gmc_for_zero(gm1, gm2, co1, pole(rl, cl))
    # The article takes Rc = 3.2 kOhm and Cc = 0.5 pF, so Rc Cc = Ro1 Co1 as rounded.
    design = Design(gm1, gm2, gmc_from_fu, ro1, co1, rl, cl, rc=3.2e3, cc=0.5e-12)
    check(gmc_from_fu, gmc_from_zero)
    return Figures(design, gmc_from_fu, gmc_from_zero, gm1 * gm2 * ro1 * rl, table(design), {})


# THE PROJECT'S TARGETS
def value(table_data, key):
    """A number, or a table whose 'value' is the number and whose 'source' says where it came from."""
    if isinstance(spec.need(table_data, key, object), dict):
        return spec.need(table_data, f"{key}.value")
    return spec.need(table_data, key)


def source(table_data, key):
    found = spec.need(table_data, key, object)
    return spec.need(table_data, f"{key}.source", str) if isinstance(found, dict) else "spec/ffota.toml"


def positive(table_data, key):
    number = value(table_data, key)
    if number <= 0:
        raise FescueError(f"spec key '{key}' must be above zero, not {number:g}")
    return number


def worst(readings):
    """The largest reading and where it was seen, from (value, where) pairs."""
    if not readings:
        raise FescueError("no readings to take the worst of")
    return max(readings, key=lambda reading: reading[0])


def input_cgg(table_data, tables):
    """Cgg of the opposite input device at its drain current, the largest over corners and temperatures."""
    from .lut import sweep
    from .lut.table import KIT, gm_id_within, load, within_kit

    device = spec.need(table_data, "load.input_cgg.device", str)
    corners = spec.names(table_data, "load.input_cgg.corners")
    for index, corner in enumerate(corners):
        if not corner.strip():
            raise FescueError(f"spec key 'load.input_cgg.corners[{index}]' is an empty name")
        sweep.check(device, corner)
    temps = spec.numbers(table_data, "load.input_cgg.temps_c")
    points = [(f"spec key 'load.input_cgg.temps_c[{index}]'", "temp", temp) for index, temp in enumerate(temps)]
    length = positive(table_data, "load.input_cgg.l_um")
    vds = positive(table_data, "load.input_cgg.vds_v")
    vsb = value(table_data, "load.input_cgg.vsb_v")
    points += [("spec key 'load.input_cgg.l_um'", "l", length), ("spec key 'load.input_cgg.vds_v'", "vds", vds),
               ("spec key 'load.input_cgg.vsb_v'", "vsb", vsb)]
    for key, axis, number in points:
        if axis in KIT:
            within_kit(key, axis, number)
    gm_id = gm_id_within("spec key 'current.input_gm_over_id'", positive(table_data, "current.input_gm_over_id"))
    current = positive(table_data, "targets.gm1_ms") * 1e-3 / gm_id

    # WIDTH FROM GM/ID AT TT 27 C
    typical = load(device, "tt", tables)
    for key, axis, number in points:
        typical.covers(key, axis, number)
    id_w = typical.id_w(gm_id, length, vds, vsb, 27.0)
    width = current / id_w

    # CGG AT THE SAME CURRENT EVERYWHERE
    readings = []
    for corner in corners:
        data = typical if corner == "tt" else load(device, corner, tables)
        for key, axis, number in points:
            data.covers(key, axis, number)
        for temp in temps:
            vgs = data.vgs_for("id_w", current / width, length, vds, vsb, temp)
            cgg = data.value("cgg", length, vgs, vds, vsb, temp, w_um=width)
            readings.append((cgg, f"{corner} {temp:g} C"))
    cgg, where = worst(readings)
    return cgg, {"device": device, "w_um": width, "l_um": length, "id_ua": current * 1e6,
                 "gm_over_id": gm_id, "worst_at": where, "cgg_pf": cgg * 1e12}


def design(table_data, tables="build/lut"):
    from .lut.table import gm_id_within

    # CL_EFF
    parts = ("load.load_pf", "load.output_pf", "load.cc_branch_pf", "load.route_pf")
    cgg, input_device = input_cgg(table_data, tables)
    cl = sum(positive(table_data, key) for key in parts) * 1e-12 + cgg

    # TARGETS
    a0 = 10 ** (positive(table_data, "targets.a0_db") / 20)
    fu_worst = positive(table_data, "targets.fu_worst_mhz") * 1e6
    derate = positive(table_data, "targets.gmc_worst_over_typical")
    if derate > 1:
        raise FescueError(f"spec key 'targets.gmc_worst_over_typical' must be at most 1, not {derate:g}")
    rl = positive(table_data, "targets.rl_kohm") * 1e3
    gm1 = positive(table_data, "targets.gm1_ms") * 1e-3
    gm2 = positive(table_data, "targets.gm2_ms") * 1e-3
    cc = positive(table_data, "targets.cc_pf") * 1e-12
    step = positive(table_data, "targets.cx_step_pf") * 1e-12
    parasitic = positive(table_data, "targets.co1_parasitic_pf") * 1e-12

    # GMC FROM FU
    gmc_worst = TWO_PI * fu_worst * cl
    gmc = gmc_worst / derate
    wpl = pole(rl, cl)
    wpo = gmc * rl * wpl / a0
    if wpo >= wpl:
        raise FescueError(f"the targets put fpL ({wpl / TWO_PI / 1e6:.3g} MHz) at or under fpo "
                          f"({wpo / TWO_PI / 1e6:.3g} MHz): lower 'targets.a0_db' or 'targets.rl_kohm'")

    # CO1 FROM THE ZERO CONDITION, DRAWN AS PARASITIC PLUS CX
    co1_needed = gm1 * gm2 / (gmc * wpl)
    cx = round((co1_needed - parasitic) / step) * step
    if cx < 0:
        raise FescueError(f"Cx would be {cx * 1e12:.3g} pF, below zero: 'targets.co1_parasitic_pf' "
                          f"({parasitic * 1e12:g} pF) exceeds the {co1_needed * 1e12:.3g} pF that the zero condition needs")
    co1 = parasitic + cx
    ro1 = 1 / (wpo * co1)
    rc = ro1 * co1 / cc
    gmc_from_zero = gmc_for_zero(gm1, gm2, co1, wpl)
    check(gmc, gmc_from_zero)
    d = Design(gm1, gm2, gmc, ro1, co1, rl, cl, rc, cc)

    # SUPPLY CURRENT
    input_side = gm1 / positive(table_data, "current.input_gm_over_id")
    gmc_gm_id = gm_id_within("spec key 'current.gmc_gm_over_id'", positive(table_data, "current.gmc_gm_over_id"))
    output_side = gmc / gmc_gm_id
    current = 2 * (input_side + output_side) + (positive(table_data, "current.cmfb_ma")
                                                + positive(table_data, "current.bias_ma")) * 1e-3
    ratio = positive(table_data, "current.ibias_worst_over_typical")

    # RC CC OVER TEMPERATURE, THE KIT'S DECLARED COEFFICIENT
    from .lut import resistors
    device = spec.need(table_data, "rc_temperature.device", str)
    if device != RC_DEVICE:
        raise FescueError(f"spec key 'rc_temperature.device' must be {RC_DEVICE}, the specification's Rc, not {device!r}")
    declared = resistors.declared(device)
    tnom = declared.tnom
    scale = {temp: declared.factor(temp) for temp in (-40, 125)}
    extra = {
        "sources": {key: {"value": value(table_data, key), "source": source(table_data, key)}
                    for key in ("targets.gmc_worst_over_typical", "targets.co1_parasitic_pf")},
        "cl_eff": cl, "input_device": input_device, "cx": cx, "gmc_worst": gmc_worst,
        "supply_typical": current, "supply_worst": current * ratio, "ibias_ratio": ratio,
        "rccc_over_ro1co1": {str(temp): factor for temp, factor in scale.items()}, "tnom_c": tnom,
        "rc_tc": {"tc1_per_k": declared.tc1, "tc2_per_k2": declared.tc2, "source": f"{declared.path}:{declared.line}"},
    }
    return Figures(d, gmc, gmc_from_zero, gm1 * gm2 * ro1 * rl, table(d), extra)


# REPORT
def engineering(number, unit):
    for factor, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")):
        if abs(number) >= factor:
            return f"{number / factor:.3g} {prefix}{unit}"
    return f"{number:.3g} {unit}"


def report(figures):
    d = figures.design
    lines = [
        "| Figure | Value |",
        "|---|---|",
        f"| Gm1 | {engineering(d.gm1, 'S')} |",
        f"| Gm2 | {engineering(d.gm2, 'S')} |",
        f"| Gmc from fu | {engineering(figures.gmc_from_fu, 'S')} |",
        f"| Gmc from the zero condition | {engineering(figures.gmc_from_zero, 'S')} |",
        f"| Ro1 | {engineering(d.ro1, 'Ohm')} |",
        f"| Co1 | {engineering(d.co1, 'F')} |",
    ]
    if "cx" in figures.extra:
        lines.append(f"| Cx | {engineering(figures.extra['cx'], 'F') if figures.extra['cx'] else '0 F'} |")
    lines += [
        f"| RL | {engineering(d.rl, 'Ohm')} |",
        f"| CL | {engineering(d.cl, 'F')} |",
        f"| Rc | {engineering(d.rc, 'Ohm')} |",
        f"| Cc | {engineering(d.cc, 'F')} |",
        f"| A0 | {figures.a0:.1f} V/V ({20 * math.log10(figures.a0):.1f} dB) |",
        "",
        "| Pole or zero | Frequency |",
        "|---|---|",
    ]
    lines += [f"| {name} | {engineering(frequency, 'Hz')} |" for name, frequency in figures.poles.items()]
    extra = figures.extra
    if extra:
        lines += [
            "",
            f"Input device Cgg: {extra['input_device']['device']} W = {extra['input_device']['w_um']:.1f} um, "
            f"L = {extra['input_device']['l_um']:g} um at {extra['input_device']['id_ua']:.0f} uA, largest "
            f"{extra['input_device']['cgg_pf'] * 1e3:.0f} fF at {extra['input_device']['worst_at']} (device tables).",
            f"Supply current {extra['supply_typical'] * 1e3:.2f} mA at the typical IBIAS, "
            f"{extra['supply_worst'] * 1e3:.2f} mA at the worst (IBIAS ratio {extra['ibias_ratio']:g}).",
            f"Rc Cc with the kit's declared coefficient of res_xhigh_po (tc1 {extra['rc_tc']['tc1_per_k']:.3g} /K, "
            f"tc2 {extra['rc_tc']['tc2_per_k2']:.3g} /K2): {d.rc * d.cc * 1e9:.0f} ns at {extra['tnom_c']:g} C, "
            f"{d.rc * d.cc * extra['rccc_over_ro1co1']['-40'] * 1e9:.0f} ns ({extra['rccc_over_ro1co1']['-40']:.3f} Ro1 Co1) at -40 C, "
            f"{d.rc * d.cc * extra['rccc_over_ro1co1']['125'] * 1e9:.0f} ns ({extra['rccc_over_ro1co1']['125']:.3f} Ro1 Co1) at 125 C. "
            "ngspice holds Rc flat.",
        ]
        lines += [f"{key} = {entry['value']:g} from {entry['source']}." for key, entry in extra["sources"].items()]
    return "\n".join(lines)


def data(figures):
    return {"design": asdict(figures.design), "gmc_from_fu": figures.gmc_from_fu,
            "gmc_from_zero": figures.gmc_from_zero, "a0": figures.a0,
            "poles_hz": figures.poles, "extra": figures.extra}


def finite(figures):
    bad = files.not_finite(data(figures))
    if bad:
        raise FescueError(f"the hand figures are not finite: {', '.join(bad)}")
    return figures


def write_json(figures, path):
    return files.write_json(path, data(figures))


def run(spec_path=None, example_case=False, out="build/hand/ffota.json", tables="build/lut"):
    if example_case:
        figures = finite(example())
        print(report(figures))
        return figures
    figures = finite(design(spec.load(spec_path), tables))
    print(report(figures))
    write_json(figures, out)
    print(f"wrote {out}")
    return figures
