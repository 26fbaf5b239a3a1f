import functools
import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fescue_sizer import cli, spec
from fescue_sizer.benches import margins
from fescue_sizer.cells.ffota import Mos, mim_farad
from fescue_sizer.errors import FescueError
from fescue_sizer.lut import resistors
from fescue_sizer.lut.table import Table
from fescue_sizer.size import ffota

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "cases" / "nfet_01v8_lvt-tt.npz"
LINE = ffota.Line(ffota.RESISTOR, 0.69, 0.0, 3000.0)
SENSE_LINE = ffota.Line("sky130_fd_pr__res_high_po", 0.69, 0.0, 500.0)
# The body of res_xhigh_po is 2 kOhm a square over the width less 0.056 um
RC_LINES = {width: ffota.Line(ffota.RESISTOR, width, 0.0, 2000 / (width - 0.056)) for width in (0.69, 1.41, 2.85)}


def table():
    return spec.load(ROOT / "spec" / "ffota.toml")


# W FROM THE TABLES
def test_width_is_the_current_over_id_w_within_one_finger():
    lookup = {"nfet_01v8_lvt": Table(FIXTURE, "nfet_01v8_lvt", "tt")}
    kind = {"name": "pair", "device": "nfet_01v8_lvt", "l_um": 0.5, "vds_v": 0.9, "vsb_v": 0.2}
    # At a grid VGS the table reads back exactly, so id/W and gm/ID there are the known answer
    data = lookup["nfet_01v8_lvt"]
    vgs = 0.7
    id_w = data.value("id_w", 0.5, vgs, 0.9, 0.2, 27.0)
    gm_over_id = data.gm_id(0.5, vgs, 0.9, 0.2, 27.0)
    known = 100e-6 / id_w
    device = ffota.sized("M1", kind, "d", "g", "s", "b", 100e-6, 2, gm_over_id, lookup, 10.0, "sky130A")
    assert abs(device.w_um - known) <= device.finger_um
    assert device.w_um == pytest.approx(known, rel=0.02)
    assert 7 <= device.finger_um <= 1010


def test_width_outside_the_tables_bin_fails():
    lookup = {"nfet_01v8_lvt": Table(FIXTURE, "nfet_01v8_lvt", "tt")}
    kind = {"name": "pair", "device": "nfet_01v8_lvt", "l_um": 0.5, "vds_v": 0.9, "vsb_v": 0.2}
    with pytest.raises(FescueError, match=r"outside the tables' bin of 7 to 1010 um"):
        ffota.sized("M1", kind, "d", "g", "s", "b", 2e-6, 1, 10.0, lookup, 10.0, "sky130A")


@pytest.mark.parametrize("farad, units, trimmed", [(1e-12, 4, True), (4 * mim_farad(10, 10), 4, False)])
def test_mim_units_and_trim_add_up(farad, units, trimmed):
    parts = ffota.mim("CX", "a", "b", farad, 10.0)
    assert parts[0].units == units
    assert (len(parts) == 2) == trimmed
    assert sum(part.farad for part in parts) == pytest.approx(farad, rel=0.005)


def test_resistor_segments_stay_under_the_longest():
    part = ffota.resistor("RC", "a", "b", 217e3, 0.69, 40.0, LINE)
    assert part.segments == 2 and part.l_um <= 40.0
    assert part.ohm == pytest.approx(217e3, rel=0.001)
    assert [line.split()[1:3] for line in part.lines()] == [["a", "rc_1"], ["rc_1", "b"]]


def test_repeated_units_carry_no_multiplier():
    device = Mos("M5P", "pfet_01v8_lvt", "OUTP", "x1p", "VDD", "VDD", 1.0, 10.0, 2, 3, "gm2",
                 20e-6, 12.0, 0.9, 0.0)
    lines = device.lines(0.29)
    assert [line.split()[0] for line in lines] == ["XM5P_1", "XM5P_2", "XM5P_3"]
    assert all(" m=" not in line and " mult=" not in line for line in lines)
    # ad and pd of two fingers, each as the table sweeps draw one
    assert "ad=5.8 " in lines[0] and "pd=41.16 " in lines[0]


# THE CLOSURE LOOP ON A STAND-IN SIMULATOR
def stand_in(gain_of_scale):
    """Known figures: gm follows the branch current, which follows M5's and M7's unit current."""
    def simulate(circuit_):
        scale = circuit_.device("M7P").unit_a / 20e-6
        gmc = gain_of_scale(scale)
        return {
            "M1P": ffota.Point(100e-6, 1.5e-3, 20e-6, 80e-15, 7e-15, 17e-15),
            "M3P": ffota.Point(100e-6, 1.0e-3, 15e-6, 300e-15, 1e-15, 29e-15),
            "M5P": ffota.Point(200e-6 * scale, 2.4e-3 * scale, 35e-6 * scale, 1.3e-12 * scale, 9e-15 * scale,
                               180e-15 * scale),
            "M7P": ffota.Point(200e-6 * scale, gmc, 110e-6 * scale, 200e-15 * scale, 40e-15 * scale,
                               110e-15 * scale),
            "MSA1": ffota.Point(10e-6, 0.18e-3, 2e-6, 50e-15, 3e-15, 6e-15),
        }
    return simulate


def hand_data():
    return {"design": {"gm1": 1.8e-3, "gm2": 2.4e-3, "gmc": 4.2e-3, "rc": 103e3, "cc": 2e-12},
            "extra": {"cx": 3.6e-12}}


@pytest.fixture(scope="module")
def passives():
    return ffota.Passives(SENSE_LINE, RC_LINES, resistors.Spread(ffota.RESISTOR), resistors.Spread(ffota.MIM))


@pytest.fixture(scope="module")
def lookup():
    tables = ROOT / "build" / "lut"
    devices = {"nfet_01v8_lvt", "nfet_01v8", "pfet_01v8_lvt"}
    if not all((tables / f"{device}-tt.npz").is_file() for device in devices):
        pytest.fail("no tt device tables in build/lut; 'make tables' builds them before pytest")
    return ffota.tables_for(devices, tables)


def test_closure_converges_to_the_known_answer(lookup, passives):
    reports = []
    circuit_, points, history = ffota.close(table(), hand_data(), lookup, passives, stand_in(lambda scale: 5.0e-3 * scale),
                                            5, report=reports.append)
    last = history[-1].figures
    fu, derate = ffota.targets(table())
    # Known answer: Gmc = 2 pi fu CL_eff / (derate divider), with CL_eff and the divider from the
    # stand-in's capacitances at that scale
    divider = last["cc_f"] / (last["cc_f"] + 200e-15 * last["gmc_s"] / 5.0e-3 + last["cn_f"])
    assert last["divider"] == pytest.approx(divider, rel=1e-6)
    assert last["gmc_s"] == pytest.approx(2 * math.pi * fu * last["cl_eff_f"] / (derate * divider), rel=0.02)
    wpl = 1 / (last["rl_ohm"] * last["cl_eff_f"])
    assert last["poles_hz"]["fz2_hz"] == pytest.approx(wpl / (2 * math.pi), rel=0.02)
    assert last["rc_ohm"] * (last["cc_f"] + last["gate_f"]) == pytest.approx(last["ro1_ohm"] * last["co1_f"], rel=0.02)
    assert last["cn_f"] == pytest.approx(0.75 * last["m7_cgd_f"], rel=0.02)
    assert len(reports) == 5 and "pass 5" in reports[-1]


def test_closure_reaches_the_branch_within_its_count(lookup, passives):
    # The stand-in's CL_eff grows with the branch, so the plain ratio alone takes more passes
    history = ffota.close(table(), hand_data(), lookup, passives, stand_in(lambda scale: 5.0e-3 * scale), 4,
                          report=lambda text: None)[2]
    assert history[-1].figures["gmc_s"] == pytest.approx(history[-1].gmc_from_fu, rel=0.005)


def step(scale, gmc, gmc_from_fu):
    return ffota.Pass(1, {"gmc_s": gmc}, gmc_from_fu, gmc_from_fu, scale)


def test_next_scale_takes_the_secant_to_a_known_answer():
    # Gmc = 5 mS x scale and Gmc from fu = 4 mS x scale^0.5 meet at scale 0.64
    history = [step(scale, 5e-3 * scale, 4e-3 * scale ** 0.5) for scale in (1.0, 0.8)]
    assert ffota.next_scale(history) == pytest.approx(0.64, rel=1e-9)
    assert ffota.next_scale(history[:1]) == pytest.approx(0.8)


@pytest.mark.parametrize("misses", [(0.05, 0.10), (0.10, 0.09), (0.10, 0.10)])
def test_next_scale_falls_back_to_the_ratio_when_the_secant_fails(misses):
    # A secant that points away from Gmc from fu, one that lands past three plain steps, and one
    # through two equal misses
    history = [step(scale, gmc, gmc * math.exp(miss)) for scale, gmc, miss in zip((1.0, 1.2), (5e-3, 6e-3), misses)]
    assert ffota.next_scale(history) == pytest.approx(1.2 * math.exp(misses[1]), rel=1e-9)


# NEUTRALISATION AND THE GAIN AT 10 MHZ
@pytest.mark.parametrize("fraction, fails", [(1.0, False), (1.01, True), (0.0, True)])
def test_neutralisation_stays_within_m7_gate_drain(fraction, fails):
    data = table()
    data["size"]["neutralisation"] = fraction
    if fails:
        with pytest.raises(FescueError, match="size.neutralisation"):
            ffota.neutralisation(data)
    else:
        assert ffota.neutralisation(data) == fraction


def test_square_mim_under_the_smallest_fails():
    smallest = mim_farad(ffota.MIM_SMALLEST_UM, ffota.MIM_SMALLEST_UM)
    part = ffota.mim_square("CZP", "gffp", "OUTN", smallest)
    assert part.w_um == part.l_um == ffota.MIM_SMALLEST_UM and part.farad == pytest.approx(smallest)
    with pytest.raises(FescueError, match="CZP of .* fF is under the smallest MIM unit"):
        ffota.mim_square("CZP", "gffp", "OUTN", 0.98 * smallest)


def test_gain_at_10meg_is_the_cancelled_gain_over_the_gate_drain_feedback(lookup, passives):
    circuit_ = ffota.circuit(table(), hand_data(), lookup, passives, cn=30e-15)
    points = stand_in(lambda scale: 5.0e-3 * scale)(circuit_)
    now = ffota.figures(circuit_, points, table())
    # Worked by hand from the stand-in: Ro1 = 1/(20 + 15 uS), RL = 1/(35 + 110 uS + 1/50 kOhm)
    ro1, rl = 1 / 35e-6, 1 / (145e-6 + 1 / 50e3)
    cc = 2e-12
    a0 = 1.5e-3 * ro1 * 2.4e-3 * rl
    feedback = 5.0e-3 * rl * (40e-15 - 30e-15) / (cc + 200e-15 + 30e-15)
    fpo = 1 / (2 * math.pi * ro1 * now["co1_f"])
    known = a0 / math.hypot(1, 10e6 / fpo) / (1 + feedback)
    assert now["cc_f"] == pytest.approx(cc, rel=0.005)
    assert now["gain_10meg_db"] == pytest.approx(20 * math.log10(known), abs=0.05)
    # Without CZ the whole gate-drain capacitance feeds back: the gain falls
    bare = ffota.figures(ffota.circuit(table(), hand_data(), lookup, passives, cn=mim_farad(2, 2)), points, table())
    assert bare["gain_10meg_db"] < now["gain_10meg_db"]


def test_wiring_adds_each_part_where_it_lies(lookup, passives):
    circuit_ = ffota.circuit(table(), hand_data(), lookup, passives, cn=30e-15)
    points = stand_in(lambda scale: 5.0e-3 * scale)(circuit_)
    bare = ffota.figures(circuit_, points, table())
    parts = {"x1": 500e-15, "x1_miller": 20e-15, "gff": 180e-15, "gff_cc": 100e-15, "gff_cz": 12e-15,
             "gff_cgd": 5e-15, "out": 170e-15}
    wired = ffota.figures(circuit_, points, table(), parts)
    miller = points["M5P"].gm * bare["rl_ohm"]
    assert wired["co1_f"] - bare["co1_f"] == pytest.approx(500e-15 + 20e-15 * miller, rel=1e-9)
    assert wired["cc_f"] - bare["cc_f"] == pytest.approx(100e-15, rel=1e-9)
    assert wired["cn_f"] - bare["cn_f"] == pytest.approx(12e-15, rel=1e-9)
    assert wired["m7_cgd_f"] - bare["m7_cgd_f"] == pytest.approx(5e-15, rel=1e-9)
    # The gate carries the wiring less its parts beside Cc, and the wiring beside CZ through cn
    assert wired["gate_f"] - bare["gate_f"] == pytest.approx(180e-15 - 100e-15, rel=1e-9)
    divider = wired["cc_f"] / (wired["cc_f"] + wired["gate_f"])
    assert wired["divider"] == pytest.approx(divider, rel=1e-9)
    growth = 170e-15 + ffota.series(wired["cc_f"], points["M7P"].cgg) - ffota.series(bare["cc_f"], points["M7P"].cgg) \
        + wired["cn_f"] * (1 + wired["divider"]) - bare["cn_f"] * (1 + bare["divider"])
    assert wired["cl_eff_f"] - bare["cl_eff_f"] == pytest.approx(growth, rel=1e-9)


def test_closure_takes_x1_wiring_out_of_cx(lookup, passives):
    runs = {}
    for name, parts in (("bare", None), ("wired", {"x1": 500e-15})):
        history = ffota.close(table(), hand_data(), lookup, passives, stand_in(lambda scale: 5.0e-3 * scale), 5,
                              report=lambda text: None, wiring=parts)[2]
        runs[name] = history[-1].figures
    assert runs["wired"]["co1_f"] == pytest.approx(runs["bare"]["co1_f"], rel=1e-4)
    assert runs["bare"]["cx_f"] - runs["wired"]["cx_f"] == pytest.approx(500e-15, rel=1e-3)


def test_closure_that_never_settles_stops_after_the_count(lookup, passives):
    # Gmc that jumps with each pass: the branch never settles
    count = {"runs": 0}

    def restless(scale):
        count["runs"] += 1
        return 5.0e-3 * scale * (1.6 if count["runs"] % 2 else 0.6)

    with pytest.raises(FescueError, match="not settled after 3 passes|differ by"):
        ffota.close(table(), hand_data(), lookup, passives, stand_in(restless), 3, report=lambda text: None)
    assert count["runs"] == 3


# BAD INPUT LEAVES NO NETLIST
@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    shutil.copytree(ROOT / "spec", tmp_path / "spec")
    (tmp_path / "build" / "hand").mkdir(parents=True)
    (tmp_path / "build" / "hand" / "ffota.json").write_text(json.dumps(hand_data()))
    return tmp_path


def test_garbled_hand_file_fails_and_writes_no_netlist(project, capsys):
    (project / "build" / "hand" / "ffota.json").write_text('{"design": {"gm1": ')
    assert cli.main(["size", "ffota", "--tables", str(ROOT / "build" / "lut")]) == 2
    assert "build/hand/ffota.json: not JSON" in capsys.readouterr().err
    assert not (project / "cells").exists()


def test_hand_file_without_a_figure_fails(project, capsys):
    data = hand_data()
    data["design"]["gmc"] = float("nan")
    (project / "build" / "hand" / "ffota.json").write_text(json.dumps(data))
    assert cli.main(["size", "ffota", "--tables", str(ROOT / "build" / "lut")]) == 2
    assert "design.gmc is nan, not a positive number" in capsys.readouterr().err
    assert not (project / "cells").exists()


def test_missing_device_table_fails_and_writes_no_netlist(project, capsys):
    assert cli.main(["size", "ffota", "--tables", str(project / "nothing")]) == 2
    assert "no device table; write it with 'fescue-sizer lut'" in capsys.readouterr().err
    assert not (project / "cells").exists()


def leaves(data, where=""):
    for key, value in data.items():
        dotted = f"{where}.{key}" if where else key
        if isinstance(value, dict):
            yield from leaves(value, dotted)
        else:
            yield dotted


def without(data, dotted):
    copy = json.loads(json.dumps(data))
    *path, last = dotted.split(".")
    holder = copy
    for key in path:
        holder = holder[key]
    del holder[last]
    return copy


def test_every_key_that_sizing_reads_is_checked_first(lookup, passives):
    # A key whose loss check() lets through must be one that the closure does without
    for dotted in leaves(table()):
        short = without(table(), dotted)
        try:
            ffota.check(short, hand_data())
        except FescueError:
            continue
        ffota.close(short, hand_data(), lookup, passives, stand_in(lambda scale: 5.0e-3 * scale), 5,
                    report=lambda text: None)


@pytest.mark.parametrize("dotted, value, message", [
    ("size.rc_pair_sigma_pct", "small", "must be a number"),
    ("size.neutralisation", 1.01, "must be at most 1"),
    ("load.route_pf", -0.05, "size|load.route_pf"),
    ("targets.fu_worst_mhz", "fast", "must be a number"),
    ("size.sense_resistor", "nokit_res", "must be one of"),
    ("size.startup.pull.w_um", 0, "size.startup.pull.w_um"),
    ("size.roles.pair.vsb_v", -0.01, "size.roles.pair.vsb_v' is -0.01 V, outside 0 to 1.8"),
    ("size.roles.load.vds_v", 1.81, "size.roles.load.vds_v' is 1.81 V, outside 0 to 1.8"),
    ("size.roles.sink.gm_over_id", 38.7, "size.roles.sink.gm_over_id' is 38.7 1/V, outside 0 to 38.66"),
])
def test_a_bad_key_stops_size_before_ngspice(project, capsys, monkeypatch, dotted, value, message):
    from fescue_sizer.lut import resistors

    def ran(*arguments, **keywords):
        raise AssertionError("ngspice ran before the spec was checked")

    monkeypatch.setattr(resistors, "segments", ran)
    text = (project / "spec" / "ffota.toml").read_text()
    data = spec.load(project / "spec" / "ffota.toml")
    *path, last = dotted.split(".")
    assert last in functools.reduce(lambda holder, key: holder[key], path, data), dotted
    lines = text.splitlines()
    section = "[" + ".".join(path) + "]"
    start = next(index for index, line in enumerate(lines) if line.split("#")[0].strip() == section)
    for index in range(start + 1, len(lines)):
        if lines[index].split("=")[0].strip() == last:
            lines[index] = f"{last} = {json.dumps(value)}"
            break
    (project / "spec" / "ffota.toml").write_text("\n".join(lines) + "\n")
    assert cli.main(["size", "ffota", "--tables", str(ROOT / "build" / "lut")]) == 2
    assert re.search(message, capsys.readouterr().err)
    assert not (project / "cells").exists()


def test_unknown_cell_fails(project, capsys):
    assert cli.main(["size", "nocell"]) == 2
    assert "unknown cell 'nocell'" in capsys.readouterr().err


# THE OP BENCH ON KNOWN CELLS
RUNNING = """.subckt ffbias VDD VSS IBIAS
Ibias VDD IBIAS 20u
.ends ffbias
.subckt ffota VDD VSS INP INN OUTP OUTN VOCM IBIAS
Rload VDD VSS 1.8k
Rdiode IBIAS VSS 35k
Rp OUTP VOCM 1k
Rn OUTN VOCM 1k
Rx1p x1p VSS 1k
Rx1n x1n VSS 1k
Rocm ocm VSS 1g
Rvbff vbff VSS 1g
Rgffp gffp VSS 1g
Rgffn gffn VSS 1g
.ends ffota"""


def op(bench, cells):
    return bench("benches/ffota/op.sp", cells, vdd=1.8, vicm=0.9, vocm=0.9, cl="1e-12")


def figure(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1, text
    return float(lines[0].split(" = ")[1])


def test_op_reads_the_current_of_a_known_load(bench):
    text = op(bench, RUNNING)
    # 1.8 V over 1.8 kOhm, and nothing else drawn from the OTA's VDD
    assert figure(text, "idd_ma") == pytest.approx(1.0, rel=0.01)
    assert figure(text, "ibias_ua") == pytest.approx(20, rel=0.01)


def test_op_prints_a_failing_figure_for_a_dead_cell(bench):
    dead = RUNNING.replace("Rp OUTP VOCM 1k", "Rp OUTP VSS 1k").replace("Rn OUTN VOCM 1k", "Rn OUTN VSS 1k")
    text = op(bench, dead)
    assert figure(text, "idd_ma") == 999
    assert "op: the OTA does not run" in text


def test_op_prints_a_failing_figure_without_ibias(bench):
    starved = RUNNING.replace("Ibias VDD IBIAS 20u", "Ibias VDD IBIAS 0")
    assert figure(op(bench, starved), "idd_ma") == 999


# MARGINS
NETLIST = """.subckt ffbias VDD VSS IBIAS
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1
.ends ffbias
.subckt ffota VDD VSS INP INN OUTP OUTN VOCM IBIAS
XM1P x1p INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5 nf=1
XM5P_1 OUTP x1p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4
XCX x1p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends ffota
"""


def test_margins_lists_the_transistors_of_the_cell_only():
    assert margins.devices(NETLIST) == [("XM1P", "nfet_01v8_lvt"), ("XM5P_1", "pfet_01v8_lvt")]
    assert margins.devices(NETLIST, skipped=("OUTP",)) == [("XM1P", "nfet_01v8_lvt")]
    assert margins.devices(NETLIST, skipped=("INP",)) == [("XM5P_1", "pfet_01v8_lvt")]
    # A body on the net is no reason to pass a device over
    assert len(margins.devices(NETLIST, skipped=("VSS",))) == 2
    with pytest.raises(FescueError, match="no transistor of cell ffota"):
        margins.devices(NETLIST.replace("ffota", "other"))


@pytest.mark.parametrize("order", [1, -1])
def test_margins_takes_the_least_in_either_order(order):
    found = [("XA", "nfet_01v8"), ("XB", "pfet_01v8"), ("XC", "nfet_01v8")][::order]
    lines = ["margin XA 0.5 0.1 1e-5", "margin XB -0.3 -0.25 -2e-5", "margin XC 0.0 0.05 1e-9"][::order]
    name, value, off = margins.least("\n".join(lines + ["margins done"]), found)
    assert name == "XB" and value == pytest.approx(0.05)
    # XC carries 1 nA: off, listed and not judged, though its margin would be the least
    assert off == ["XC"]


@pytest.mark.parametrize("text, message", [
    ("margin XA 0.5 0.1 1e-5\nmargins done", "no margin printed for XB"),
    ("margin XA 0.5 0.1 1e-5\nmargin XB 0.5 0.1 1e-5", "the end line"),
    ("margin XA 0.5 nan0 1e-5\nmargin XB 0.4 0.1 1e-5\nmargins done", "holds no numbers"),
    ("margin XA 0.5 0.1 1e-9\nmargin XB 0.4 0.1 0\nmargins done", "no device conducts"),
])
def test_margins_missing_or_garbled_output_fails(text, message):
    with pytest.raises(FescueError, match=message):
        margins.least(text, [("XA", "nfet_01v8"), ("XB", "nfet_01v8")])


# SENSE RESISTORS
@pytest.mark.parametrize("device, fails", [("sky130_fd_pr__res_high_po", False), ("sky130_fd_pr__res_xhigh_po", False),
                                           ("sky130_fd_pr__res_generic_nd", True), ("nokit_res", True)])
def test_sense_resistor_is_a_poly_resistor_of_the_kit(device, fails):
    data = table()
    data["size"]["sense_resistor"] = device
    if fails:
        with pytest.raises(FescueError, match="size.sense_resistor"):
            ffota.sense_resistor(data)
    else:
        assert ffota.sense_resistor(data) == device


def test_sense_resistors_take_their_own_device_and_line(lookup, passives):
    circuit_ = ffota.circuit(table(), hand_data(), lookup, passives, cn=30e-15)
    found = {part.name: part for part in circuit_.resistors}
    assert found["RCP"].device == ffota.RESISTOR and found["RSP"].device == "sky130_fd_pr__res_high_po"
    # 50 kOhm on a line of 500 Ohm/um in segments of at most 40 um
    assert found["RSP"].segments == 3 and found["RSP"].l_um == pytest.approx(100 / 3, abs=0.005)
    assert all("sky130_fd_pr__res_high_po_0p69 " in line for line in found["RSP"].lines())


# MATCHING OF THE TWO SIDES
class BodyOnly:
    """A stand-in for the kit: a body of 1 Ohm whose sigma is 4.64 % over the root of its drawn area."""

    def value(self, name, sigma, w, l):
        return 1.0 if name == "rbody" else 0.0

    def relative(self, name, w, l):
        return 0.0464 / math.sqrt(w * l) if name == "rbody" else 0.0


def pair_sigma_at(width, ohm=98e3):
    part = ffota.resistor("RCP", "gffp", "vbff", ohm, width, 40.0, RC_LINES[width])
    return ffota.resistor_pair_sigma(part, BodyOnly()), part


def test_pair_sigma_of_series_segments_is_the_kit_coefficient_over_the_total_area():
    sigma, part = pair_sigma_at(1.41)
    # Two segments of 1.41 um: sqrt 2 between the sides, over the root of both segments' area
    assert part.segments == 2
    assert sigma == pytest.approx(math.sqrt(2) * 0.0464 / math.sqrt(2 * 1.41 * part.l_um), rel=1e-9)


@pytest.mark.parametrize("order", [sorted, lambda widths: sorted(widths, reverse=True)], ids=["rising", "falling"])
def test_rc_takes_the_narrowest_width_that_holds_the_target(order):
    lines = {width: RC_LINES[width] for width in order(RC_LINES)}
    edge = pair_sigma_at(1.41)[0]
    above = ffota.matched("RCP", "gffp", "vbff", 98e3, lines, 40.0, BodyOnly(), edge * 1.001)
    below = ffota.matched("RCP", "gffp", "vbff", 98e3, lines, 40.0, BodyOnly(), edge * 0.999)
    assert above.w_um == 1.41 and below.w_um == 2.85


def test_rc_that_no_width_holds_fails():
    tightest = pair_sigma_at(2.85)[0]
    with pytest.raises(FescueError, match=r"RCP of 98 kOhm: no width .* holds the two sides within"):
        ffota.matched("RCP", "gffp", "vbff", 98e3, RC_LINES, 40.0, BodyOnly(), 0.99 * tightest)


def test_rc_width_too_short_to_draw_is_named_in_the_refusal():
    # 3 kOhm is 30 um on the 0.35 line but 0.95 um on the 0.69 line, under twice its width
    lines = {0.35: ffota.Line(ffota.RESISTOR, 0.35, 0.0, 100.0), 0.69: RC_LINES[0.69]}
    part = ffota.matched("RCP", "gffp", "vbff", 3e3, lines, 40.0, BodyOnly(), 1.0)
    assert part.w_um == 0.35
    with pytest.raises(FescueError, match="too short to draw at 0.69 um"):
        ffota.matched("RCP", "gffp", "vbff", 3e3, lines, 40.0, BodyOnly(), 1e-6)


def test_mim_pair_sigma_adds_each_unit_in_quadrature(passives):
    parts = ffota.mim("CCP", "gffp", "INN", 2e-12, 10.0)
    spread = passives.mim_spread
    # sw_mm_cmim of 4.7e-3 over the root of the drawn area, each side grown by sw_cap_mim_dw of 0.15 um
    unit = [(part.units, 2e-15 * (part.w_um + 0.15) * (part.l_um + 0.15),
             4.7e-3 / math.sqrt((part.w_um + 0.15) * (part.l_um + 0.15))) for part in parts]
    hand = math.sqrt(2 * sum(units * (farad * sigma) ** 2 for units, farad, sigma in unit)) / sum(
        units * farad for units, farad, _ in unit)
    assert ffota.mim_pair_sigma(parts, spread) == pytest.approx(hand, rel=1e-6)


def test_circuit_draws_both_rc_at_the_chosen_width(lookup, passives):
    circuit_ = ffota.circuit(table(), hand_data(), lookup, passives, cn=30e-15)
    found = {part.name: part for part in circuit_.resistors}
    assert found["RCP"].w_um == found["RCN"].w_um == 2.85
    assert (found["RCP"].segments, found["RCP"].l_um) == (found["RCN"].segments, found["RCN"].l_um)
    assert found["RCN"].plus == "gffn" and found["RCN"].minus == "vbff"
    assert all("sky130_fd_pr__res_xhigh_po_2p85 " in line for line in found["RCN"].lines())


@pytest.mark.parametrize("value, message", [(None, "is missing"), ("tight", "number"), (0, "above zero"),
                                            (-0.5, "above zero"), (100, "under 100")])
def test_rc_pair_sigma_key_missing_or_garbled_fails(value, message):
    data = table()
    if value is None:
        del data["size"]["rc_pair_sigma_pct"]
    else:
        data["size"]["rc_pair_sigma_pct"] = value
    with pytest.raises(FescueError, match=message):
        ffota.rc_pair_sigma(data)


@pytest.mark.parametrize("argv", [["--skip-net"], ["--skip-net", ""], ["--skip-net", "dead,"], ["--skip", "MSK"]])
def test_margins_refuses_a_bad_skip(argv, capsys):
    assert margins.main(argv) == 2
    assert "usage" in capsys.readouterr().err
