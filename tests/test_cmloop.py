import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from fescue_sizer.benches import cmloop
from fescue_sizer.errors import FescueError

ROOT = Path(__file__).resolve().parent.parent
HEADER = "\n".join([".param vdd=1.8", ".param vocm=0.9", ".param vicm=0.9", ".param cl=1e-12", ""])


# TWO COMMON-MODE LOOPS OF KNOWN MARGIN
# On each control net a transconductor drives 1 kOhm and C, and a second one, controlled by the
# net, drives 1 kOhm and C' at an inner node that closes the loop with the opposite sign.
def loop(net, inner, gain, first_hz, second_hz):
    g = math.sqrt(gain) / 1e3
    return [f"G{net}d {net} 0 {inner} 0 {g:g}", f"R{net}a {net} 0 1k",
            f"C{net}a {net} 0 {1 / (2 * math.pi * 1e3 * first_hz):g}",
            f"G{net}c 0 {inner} {net} 0 {g:g}", f"R{net}b {inner} 0 1k",
            f"C{net}b {inner} 0 {1 / (2 * math.pi * 1e3 * second_hz):g}"]


def cells(first, second):
    return "\n".join([
        ".subckt ffbias VDD VSS IBIAS", "I1 VDD IBIAS 20u", ".ends ffbias",
        ".subckt ffota VDD VSS INP INN OUTP OUTN VOCM IBIAS",
        *loop("cmfb1", "inner1", *first), *loop("vbff", "inner2", *second),
        "Rp OUTP VOCM 1k", "Rn OUTN VOCM 1k", "Rd IBIAS VSS 35k", "R3 VDD VSS 10k",
        ".ends ffota", ""])


def margin(gain, first_hz, second_hz):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        size = gain / (math.hypot(1, middle / first_hz) * math.hypot(1, middle / second_hz))
        low, high = (middle, high) if size > 1 else (low, middle)
    unity = math.sqrt(low * high)
    return 180 - math.degrees(math.atan(unity / first_hz) + math.atan(unity / second_hz))


def run(folder, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / "header.spice").write_text(HEADER)
    (folder / "cells.spice").write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "fescue_sizer.benches.cmloop", "--schematic",
                           str(folder / "cells.spice")], cwd=folder, capture_output=True, text=True,
                          env=environment, timeout=300)


def margins(output):
    return [float(line.split("=")[1]) for line in output.splitlines() if line.startswith("pm_deg = ")]


LOW = (100.0, 1e6, 30e6)
HIGH = (100.0, 1e6, 300e6)


def test_hand_margins_differ():
    assert margin(*LOW) < 45 < margin(*HIGH)


@pytest.mark.parametrize("first, second", [(LOW, HIGH), (HIGH, LOW)], ids=["low_first", "low_second"])
def test_each_loop_in_each_set_up_prints_its_margin(tmp_path, first, second):
    result = run(tmp_path, cells(first, second))
    assert result.returncode == 0, result.stderr
    found = margins(result.stdout)
    # cmfb1 in unity feedback and driven, then vbff in both
    hand = [margin(*first)] * 2 + [margin(*second)] * 2
    assert found == pytest.approx(hand, abs=1.0)
    assert min(found) == pytest.approx(margin(*LOW), abs=1.0)


def test_loop_without_a_crossing_prints_a_failing_margin(tmp_path):
    result = run(tmp_path, cells((0.5, 1e6, 30e6), HIGH))
    assert result.returncode == 0, result.stderr
    assert margins(result.stdout)[:2] == [0.0, 0.0]
    assert "no unity crossing" in result.stdout


# A CONTROL NET IN PIECES
SCHEMATIC = """.subckt ffota VDD VSS INP INN OUTP OUTN VOCM IBIAS
XMD cmfb1 cmfb1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1
XMSA2 cmfb1 vref sa VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1
XM3P_1 x1p cmfb1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1
XM3P_2 x1p cmfb1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1
XM3N_1 x1n cmfb1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1
XRCP_2 rcp_1 vbff VSS sky130_fd_pr__res_xhigh_po_0p69 l=30
XMDB vbff vbff VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.18
.ends ffota
"""

EXTRACTED = """* ffota, extracted by Magic
.subckt ffota VDD VSS INP INN OUTP OUTN VOCM IBIAS
X0 cmfb1__label1xt0 cmfb1__label1xt1 VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58
+ w=10 l=1
X1 cmfb1__label1xt2 vref sa VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1
X2 x1p cmfb1__label1xt3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1
X3 x1p cmfb1__label1xt4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1
X4 x1n cmfb1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1
X5 rcp_1 vbff__label2xt0 VSS sky130_fd_pr__res_xhigh_po_0p69 l=30
X6 vbff__label2xt1 vbff__label2xt2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.18
Rw0 cmfb1 cmfb1__label1xt0 12.5
Rw1 cmfb1__label1xt0 cmfb1__label1xt1 3.1
Rw2 cmfb1 cmfb1__label1xt2 40.2
Rw3 cmfb1__label1xn0 cmfb1__label1xt3 8.0
Rw4 cmfb1__label1xn0 cmfb1__label1xt4 8.1
Rw5 cmfb1 cmfb1__label1xn0 2.2
Rw6 vbff vbff__label2xt0 5.0
Rw7 vbff vbff__label2xt1 5.0
Rw8 vbff__label2xt1 vbff__label2xt2 1.0
C0 cmfb1 VSS 1.5f
.ends ffota
"""


@pytest.mark.parametrize("net, expected", [("cmfb1", (3, 3)), ("vbff", (2, 1))])
def test_every_piece_of_a_split_net_is_found(net, expected):
    schematic = cmloop.counts(SCHEMATIC, "ffota", net)
    assert schematic == expected
    text = cmloop.probed(EXTRACTED, "ffota", net, SCHEMATIC)
    drive = f"{net}_drive"
    # The driver's terminals moved to the new node, which is now a port with the piece it left
    assert text.count(f" {drive}") == expected[0] + 1
    lines = text.splitlines()
    header = next(line for line in lines if line.startswith(".subckt ffota"))
    assert header.endswith(drive)
    assert all(line.split()[2] != drive for line in lines if line.startswith(("X2", "X3", "X4")))


def test_a_gate_off_the_net_fails():
    missing = EXTRACTED.replace("X3 x1p cmfb1__label1xt4", "X3 x1p other")
    with pytest.raises(FescueError, match="the schematic has 3 and 3"):
        cmloop.probed(missing, "ffota", "cmfb1", SCHEMATIC)


def test_a_driver_off_the_net_fails():
    missing = EXTRACTED.replace("X1 cmfb1__label1xt2 vref", "X1 elsewhere vref")
    with pytest.raises(FescueError, match="2 driver and 3 load terminals found"):
        cmloop.probed(missing, "ffota", "cmfb1", SCHEMATIC)


# A NETLIST SPLIT FINGER BY FINGER (design review, R19)
FFOTA = (ROOT / "cells" / "ffota.spice").read_text()
LABELS = {"cmfb1": 1, "vbff": 2}


def extracted(schematic):
    """The schematic in the form signoff extracts it: one device per finger under numbered names, a
    shorted dummy, and every second terminal on cmfb1 and vbff on a piece that a wire joins to the net."""
    pieces = dict.fromkeys(LABELS, 0)
    devices, wires = [], []

    def piece(node):
        if node not in LABELS:
            return node
        pieces[node] += 1
        if pieces[node] % 2:
            return node
        name = f"{node}__label{LABELS[node]}xt{pieces[node] // 2}"
        wires.append(f"Rw{len(wires)} {node} {name} 2.5")
        return name

    lines = cmloop.joined(schematic)
    for line in lines[1:-1]:
        words = line.split()
        placed = [word for word in words if "=" not in word]
        parameters = dict(word.split("=") for word in words if "=" in word)
        nodes, model = placed[1:-1], placed[-1]
        if cmloop.FET.fullmatch(model):
            count = int(parameters["nf"])
            width = float(parameters["w"]) / count
            for _ in range(count):
                devices.append(f"{' '.join(piece(node) for node in nodes)} {model} ad={0.29 * width:.4g} "
                               f"pd={2 * (width + 0.29):.4g} as={0.29 * width:.4g} ps={2 * (width + 0.29):.4g} "
                               f"w={width:.4g} l={parameters['l']}")
        else:
            devices.append(" ".join([piece(node) for node in nodes] + [model] + words[len(placed):]))
    devices.append("VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0 pd=0 as=0 ps=0 w=4 l=1")
    return "\n".join(["* ffota, extracted by Magic", lines[0],
                      *(f"X{index} {device}" for index, device in enumerate(devices)),
                      *wires, "C0 cmfb1 VSS 1.5f", "C1 vbff VSS 0.8f", lines[-1], ""])


SPLIT = extracted(FFOTA)


def first_m3_finger(text):
    return next(line for line in text.splitlines()
                if line.split()[1] == "x1p" and cmloop.on("cmfb1", line.split()[2]))


def test_the_schematic_counts_each_finger():
    fingered = re.sub(r"(XMD .*)", r"\1 nf=2", SCHEMATIC)
    fingered = re.sub(r"(XM3P_1 .*)", r"\1 nf=3", fingered)
    assert cmloop.counts(fingered, "ffota", "cmfb1") == (3, 3)
    assert cmloop.counts(fingered, "ffota", "cmfb1", by_finger=True) == (5, 5)


@pytest.mark.parametrize("net", ["cmfb1", "vbff"])
def test_a_netlist_split_finger_by_finger_passes(net):
    fingers = cmloop.counts(FFOTA, "ffota", net, by_finger=True)
    assert fingers != cmloop.counts(FFOTA, "ffota", net)
    assert cmloop.counts(SPLIT, "ffota", net) == fingers
    assert f"{net}__label{LABELS[net]}xt1" in SPLIT
    text = cmloop.probed(SPLIT, "ffota", net, FFOTA)
    assert text.count(f" {net}_drive") == fingers[0] + 1


@pytest.mark.parametrize("net", ["cmfb1", "vbff"])
def test_the_unsplit_schematic_still_passes(net):
    units = cmloop.counts(FFOTA, "ffota", net)
    text = cmloop.probed(FFOTA, "ffota", net, FFOTA)
    assert text.count(f" {net}_drive") == units[0] + 1


@pytest.mark.parametrize("change, step", [("removed", -1), ("added", 1)])
def test_a_split_netlist_with_one_load_finger_more_or_less_fails(change, step):
    finger = first_m3_finger(SPLIT)
    if step < 0:
        text = SPLIT.replace(finger + "\n", "")
    else:
        text = SPLIT.replace(finger, f"{finger}\nX999{finger[finger.index(' '):]}")
    drivers, loads = cmloop.counts(FFOTA, "ffota", "cmfb1", by_finger=True)
    words = (f"{drivers} driver and {loads + step} load terminals found, the schematic has {drivers} and "
             f"{loads} counted finger by finger")
    with pytest.raises(FescueError, match=re.escape(words)):
        cmloop.probed(text, "ffota", "cmfb1", FFOTA)


def test_units_drawn_with_one_finger_each_fail():
    # Their count equals the schematic's units, so a check that took whichever count matched would pass.
    text = re.sub(r" nf=\d+", "", FFOTA)
    assert cmloop.counts(text, "ffota", "cmfb1") == cmloop.counts(FFOTA, "ffota", "cmfb1")
    with pytest.raises(FescueError, match="counted finger by finger"):
        cmloop.probed(text, "ffota", "cmfb1", FFOTA)


def test_a_split_netlist_with_one_device_of_two_fingers_is_counted_by_units_and_fails():
    finger = first_m3_finger(SPLIT)
    text = SPLIT.replace(finger, finger + " nf=2")
    units = cmloop.counts(FFOTA, "ffota", "cmfb1")
    with pytest.raises(FescueError, match=f"the schematic has {units[0]} and {units[1]} counted device by device"):
        cmloop.probed(text, "ffota", "cmfb1", FFOTA)


@pytest.mark.parametrize("value", ["0", "1.5", "two", "", "inf", "2 nf=2"])
@pytest.mark.parametrize("where", ["netlist", "schematic"])
def test_a_garbled_nf_fails(value, where):
    text, schematic = SPLIT, FFOTA
    if where == "netlist":
        finger = first_m3_finger(SPLIT)
        text = SPLIT.replace(finger, f"{finger} nf={value}")
    else:
        schematic = re.sub(r"(XMD .*) nf=2 ", rf"\1 nf={value} ", FFOTA)
        assert schematic != FFOTA
    with pytest.raises(FescueError, match="not one whole number of fingers"):
        cmloop.probed(text, "ffota", "cmfb1", schematic)


@pytest.mark.parametrize("node, fails", [("cmfb1__label1xt2", True), ("x1p", False)])
def test_only_an_instance_off_the_control_net_is_passed_over(node, fails):
    text = SPLIT.replace(".ends ffota", f"Xpair {node} VDD pair\n.ends ffota") + ".subckt pair A B\nR1 A B 1k\n.ends\n"
    if fails:
        with pytest.raises(FescueError, match="counts the devices of a flat cell only"):
            cmloop.probed(text, "ffota", "cmfb1", FFOTA)
    else:
        cmloop.probed(text, "ffota", "cmfb1", FFOTA)


@pytest.mark.parametrize("text, words", [
    ("loop_db_1k = \nmargin_deg = 50\n", "no loop gain"),
    ("loop_db_1k = 4x\n", "not a number"),
    ("loop_db_1k = inf\n", "not finite"),
])
def test_garbled_ngspice_output_fails(text, words):
    with pytest.raises(FescueError, match=words):
        cmloop.read(text)


# POLE AND ZERO LOG
from fescue_sizer.benches import pz  # noqa: E402


def response_log(lines, count=None):
    count = len(lines) if count is None else count
    return "\n".join([*lines, f"ac_points = {count}", "cin_ff = 812.5", ""])


# One pole at 1 MHz, 100 Hz to 10 GHz at 20 points a decade, as the pz deck prints it
LINES = [f"ac {frequency:g} {(1 / (1 + 1j * frequency / 1e6)).real:.6g} {(1 / (1 + 1j * frequency / 1e6)).imag:.6g}"
         for frequency in [100 * 10 ** (index / 20) for index in range(161)]]


def test_pz_reads_the_response_in_order():
    frequencies, values = pz.response(response_log(LINES))
    assert len(frequencies) == 161 and frequencies[0] == 100 and frequencies[-1] == pytest.approx(1e10)
    assert values[0] == pytest.approx(1, abs=1e-4) and abs(values[80]) == pytest.approx(1 / 2 ** 0.5, rel=1e-4)


@pytest.mark.parametrize("text, words", [
    (response_log(LINES[:-1] + ["ac 1e10 0.1 x"]), "not a frequency and a complex number"),
    (response_log(LINES[:-1] + ["ac 1e10 inf 0"]), "not a frequency and a complex number"),
    (response_log(LINES, count=162), "161 ac lines where the deck counted 162"),
    (response_log(LINES[:30]), "too few to fit"),
    (response_log(LINES[1:2] + LINES[:1] + LINES[2:]), "frequencies do not rise"),
    ("\n".join(LINES), "stopped before the pz deck's end"),
])
def test_pz_fails_on_a_missing_or_garbled_response(text, words):
    with pytest.raises(FescueError, match=words):
        pz.response(text)
