import json
import math
import random
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import klayout.db as db
import numpy as np
import pytest

from fescue_sizer import crossings, files, runs, sim, spec
from fescue_sizer.benches import cmloop, margins, pz
from fescue_sizer.cells import ffbias
from fescue_sizer.cells.ffota import Circuit, Mim, Mos, Resistor, from_record, to_record
from fescue_sizer.errors import FescueError, message
from fescue_sizer.layout import guardring

ROOT = Path(__file__).resolve().parent.parent
SEED = 20


# GOOD INPUTS
RECORD = to_record(Circuit(
    (Mos("M1P", "nfet_01v8_lvt", "x1p", "INP", "tail", "VSS", 0.3, 10.0, 1, 2, "pair", 50e-6, 18.0, 0.6, 0.2),),
    (Mim("CXP", "x1p", "VDD", 10.0, 10.0, 4),),
    (Resistor("RCP", "sky130_fd_pr__res_xhigh_po", "gffp", "vbff", 2.85, 34.23, 2, 49.1e3),),
    0.29))

OTA = """* ffota
.subckt ffota VDD VSS INP INN OUTP OUTN VOCM IBIAS
XM1P x1p INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5 nf=1
XMD cmfb1 cmfb1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1
XM3P x1p cmfb1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1
XM5P OUTP x1p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4
XCX x1p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends ffota
"""

BIAS = """* ffbias
.subckt ffbias VDD VSS IBIAS
XM1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM2 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2
.ends ffbias
"""

NGSPICE_HEAD = ["", "Note: Compatibility modes selected: hs a", "", "", "Circuit: * run at tt, 1.8 v, 27 c", "",
                "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "",
                "Using SPARSE 1.3 as Direct Linear Solver", "", "No. of Data Rows : 1"]
NGSPICE_TAIL = ["Note: Simulation executed from .control section "]

# A known transfer: 100 V/V, poles at 1 MHz, a pair at 31.6 MHz with q 0.527 and 50 MHz, zeros at 20 MHz
# and at 400 MHz in the right half plane, as the pz deck prints its AC response
PZ_POLES = [-6.283185307e6, complex(-1.884955592e8, 6.283185307e7), complex(-1.884955592e8, -6.283185307e7),
            -3.141592654e8]
PZ_ZEROS = [-1.256637061e8, 2.513274123e9]


def pz_transfer(frequency):
    s = 2j * math.pi * frequency
    value = 100.0
    for zero in PZ_ZEROS:
        value *= 1 - s / zero
    for pole in PZ_POLES:
        value /= 1 - s / pole
    return value


PZ_LOG = "\n".join(NGSPICE_HEAD + [
    f"ac {frequency:.6g} {pz_transfer(frequency).real:.6g} {pz_transfer(frequency).imag:.6g}"
    for frequency in np.geomspace(100, 1e10, 161)] + [
    "ac_points = 161", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "", "No. of Data Rows : 1",
    "cin_ff = 812.5"] + NGSPICE_TAIL) + "\n"
PZ_TABLE = {"gain_db": 40.0, "pole1_hz": 1e6, "pole2_hz": 3.16228e7, "pole2_q": 0.527, "pole3_hz": 5e7,
            "zero1_hz": 2e7, "zero2_hz": 4e8}

CMLOOP_LOG = "\n".join(NGSPICE_HEAD + [
    "loop_db_1k = 44.2932", "ugf                 =  1.593602e+07", "phase_at_ugf        =  -1.199249e+02",
    "margin_deg = 60.0751", "unity_hz = 1.5936E+07", "cmloop done"] + NGSPICE_TAIL) + "\n"

MARGINS_DEVICES = [("XM1P", "nfet_01v8_lvt"), ("XM5P", "pfet_01v8_lvt")]
MARGINS_LOG = "\n".join(NGSPICE_HEAD + [
    "margin XM1P 0.61 0.12 2.5e-05", "margin XM5P -0.70 -0.21 -2.5e-05", "margins done"] + NGSPICE_TAIL) + "\n"

RUN_LOG = "\n".join(NGSPICE_HEAD + ["ibias_ua = 20.03"] + NGSPICE_TAIL) + "\n"


def report_json(name):
    return json.dumps({"version": "1.6c", "name": name, "verdict": "OPEN", "not_run": [], "figures": {},
                       "checks": {"spec": {"status": "open", "seconds": 12.5, "items": [], "figures": {},
                                           "notes": []}}}, indent=1)


def gds(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ffota")
    top.shapes(layout.layer(65, 20)).insert(db.Box(0, 0, 2000, 1000))
    top.shapes(layout.layer(68, 20)).insert(db.Box(100, 100, 1900, 900))
    layout.write(str(path))
    return path


# EACH READER ON ITS GOOD INPUT
@dataclass
class Case:
    path: Path
    read: Callable
    # What a message names when the file is missing, where that is not the file itself
    named_when_missing: Path = None


def written(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def run_folder(tmp_path):
    """A signoff folder with one deck run, whose command is written before its log as signoff writes them."""
    folder = tmp_path / "ffbias"
    written(folder / "report.json", report_json("ffbias"))
    written(folder / "netlists" / "ffbias.spice", BIAS)
    run = folder / "spec" / "iout" / "tt"
    written(run / "cells.spice", "* The cells of bench iout\n" + BIAS)
    written(run / "run.log.cmd", f"cd {run} && stdbuf -oL ngspice -b {run}/run.sp\n")
    written(run / "run.log", RUN_LOG)
    return folder, run


def spec_case(tmp_path):
    path = written(tmp_path / "ffbias.toml", (ROOT / "spec" / "ffbias.toml").read_text())
    return Case(path, lambda: ffbias.netlist(spec.load(path)))


def record_case(tmp_path):
    path = written(tmp_path / "ffota.json", json.dumps(RECORD, indent=2))
    return Case(path, lambda: from_record(path))


def report_case(tmp_path):
    folder, _ = run_folder(tmp_path)
    return Case(folder / "report.json", lambda: runs.summary(folder))


def run_netlist_case(tmp_path):
    folder, _ = run_folder(tmp_path)
    return Case(folder / "netlists" / "ffbias.spice", lambda: runs.summary(folder), folder / "netlists")


def run_cells_case(tmp_path):
    folder, run = run_folder(tmp_path)
    return Case(run / "cells.spice", lambda: runs.summary(folder))


def run_command_case(tmp_path):
    folder, run = run_folder(tmp_path)
    return Case(run / "run.log.cmd", lambda: runs.summary(folder))


def run_log_case(tmp_path):
    folder, run = run_folder(tmp_path)
    return Case(run / "run.log", lambda: runs.summary(folder))


def cmloop_netlist_case(tmp_path):
    path = written(tmp_path / "cells.spice", OTA + BIAS)
    return Case(path, lambda: cmloop.netlist_text(path, "ffota"))


def cmloop_log_case(tmp_path):
    path = written(tmp_path / "cmfb1_unity.log", CMLOOP_LOG)
    return Case(path, lambda: cmloop.read_log(path))


def margins_netlist_case(tmp_path):
    path = written(tmp_path / "cells.spice", OTA + BIAS)
    return Case(path, lambda: margins.transistors(path, ()))


def margins_log_case(tmp_path):
    path = written(tmp_path / "margins.log", MARGINS_LOG)
    return Case(path, lambda: margins.read_log(path, MARGINS_DEVICES))


def pz_log_case(tmp_path):
    path = written(tmp_path / "run.log", PZ_LOG)
    return Case(path, lambda: pz.read_log(path))


def gds_case(tmp_path):
    path = gds(tmp_path / "ffota.gds")
    return Case(path, lambda: guardring.read(path))


CROSSINGS_NETLIST = """.subckt ffota VDD VSS INP INN OUTP OUTN VOCM IBIAS
XRCP_1 gffp mid VSS sky130_fd_pr__res_xhigh_po_2p85 l=31.5
XRCP_2 mid vbff VSS sky130_fd_pr__res_xhigh_po_2p85 l=31.5
.ends ffota
"""
CROSSINGS_RECORD = {"resistor_lines": [{"device": "sky130_fd_pr__res_xhigh_po", "w_um": 2.85,
                                        "intercept_ohm": 150.0, "ohm_per_um": 700.0}]}


def crossings_record_case(tmp_path):
    path = written(tmp_path / "ffota.json", json.dumps(CROSSINGS_RECORD, indent=2))
    return Case(path, lambda: crossings.line_of(path))


def crossings_netlist_case(tmp_path):
    path = written(tmp_path / "ffota.spice", CROSSINGS_NETLIST)
    return Case(path, lambda: crossings.scaled(files.read_text(path, "a netlist"), 125.0, (150.0, 700.0),
                                               where=str(path)))


def sim_log_case(tmp_path):
    point = tmp_path / "spec" / "iout" / "tt_temp_27"
    path = written(point / "run.log", "\n".join(NGSPICE_HEAD + ["ibias_ua = 20.03", "idd_ua = 41.2"]
                                                + NGSPICE_TAIL) + "\n")
    return Case(path, lambda: sim.collect(tmp_path / "spec", "ffbias", ["iout"]), point)


READERS = {
    "crossings_record": crossings_record_case, "crossings_netlist": crossings_netlist_case, "sim_log": sim_log_case,
    "spec": spec_case, "size_record": record_case, "signoff_report": report_case,
    "run_netlist": run_netlist_case, "run_cells": run_cells_case, "run_command": run_command_case,
    "run_log": run_log_case, "cmloop_netlist": cmloop_netlist_case, "cmloop_log": cmloop_log_case,
    "margins_netlist": margins_netlist_case, "margins_log": margins_log_case, "pz_log": pz_log_case,
    "gds": gds_case,
}
LOGS = {"cmloop_log": (CMLOOP_LOG, "cmloop done"), "margins_log": (MARGINS_LOG, "margins done"),
        "pz_log": (PZ_LOG, "cin_ff = 812.5")}
NETLISTS = {"cmloop_netlist", "margins_netlist"}


@pytest.fixture(params=list(READERS))
def case(request, tmp_path):
    return READERS[request.param](tmp_path)


def refused(case, *words, named=None):
    with pytest.raises(FescueError) as error:
        case.read()
    text = message(error.value)
    named = str(named or case.path)
    assert named in text, text
    assert f"{named}: {named}" not in text
    assert "\n" not in text
    for word in words:
        assert word in text, text
    return text


def spoiled(case, insert):
    """The good input with bytes put in at its middle."""
    good = case.path.read_bytes()
    middle = len(good) // 2
    case.path.write_bytes(good[:middle] + insert + good[middle:])


def test_good_input_is_read(case):
    case.read()


def test_missing_file_is_named(case):
    case.path.unlink()
    refused(case, named=case.named_when_missing)


def test_folder_in_place_of_the_file_is_named(case):
    case.path.unlink()
    case.path.mkdir()
    refused(case, named=case.named_when_missing)


def test_random_bytes_are_refused(case):
    case.path.write_bytes(random.Random(SEED).randbytes(2048))
    refused(case)


def test_a_nul_is_refused(case):
    spoiled(case, b"\x00")
    refused(case)


def test_invalid_utf8_is_refused(case):
    spoiled(case, b"\xc3\x28\xff")
    refused(case)


def test_a_cut_short_copy_is_refused(case):
    good = case.path.read_bytes()
    case.path.write_bytes(good[:len(good) // 2])
    refused(case)


@pytest.mark.parametrize("insert, words", [(b"\x00", "holds a NUL byte"), (b"\xc3\x28", "not UTF-8 text")])
def test_text_reader_says_what_is_wrong(tmp_path, insert, words):
    path = tmp_path / "cells.spice"
    path.write_bytes(OTA.encode()[:40] + insert + OTA.encode()[40:])
    with pytest.raises(FescueError, match=f"{path}: not a SPICE netlist \\({words}\\)"):
        files.read_text(path, "a SPICE netlist")


# CUT AT EVERY LINE
@pytest.mark.parametrize("name", list(LOGS))
def test_every_cut_before_the_end_line_is_refused(tmp_path, name):
    text, end = LOGS[name]
    lines = text.splitlines(keepends=True)
    last = lines.index(end + "\n")
    for kept in range(last + 1):
        case = READERS[name](tmp_path / str(kept))
        case.path.write_text("".join(lines[:kept]))
        refused(case)


@pytest.mark.parametrize("name", sorted(NETLISTS))
def test_every_cut_before_the_ends_line_is_refused(tmp_path, name):
    lines = OTA.splitlines(keepends=True)
    for kept in range(len(lines) - 1):
        case = READERS[name](tmp_path / str(kept))
        case.path.write_text("".join(lines[:kept]))
        refused(case)


def test_a_cut_spec_names_its_file_and_the_missing_key(tmp_path):
    case = spec_case(tmp_path)
    lines = case.path.read_text().splitlines(keepends=True)
    case.path.write_text("".join(lines[:len(lines) // 2]))
    refused(case, "spec key", "is missing")


def test_a_log_cut_inside_a_line_is_refused_by_the_run_table(tmp_path):
    case = run_log_case(tmp_path)
    case.path.write_text(RUN_LOG[:-1])
    refused(case, "ends inside a line")
    case.path.write_text("")
    refused(case, "is empty")


def test_a_netlist_of_the_run_folder_without_its_ends_is_refused(tmp_path):
    case = run_netlist_case(tmp_path)
    case.path.write_text(BIAS.replace(".ends ffbias\n", ""))
    refused(case, "1 .subckt and 0 .ends lines")


def test_gds_in_another_format_is_refused(tmp_path):
    layout = db.Layout()
    layout.create_cell("ffota")
    oasis = tmp_path / "ffota.oas"
    layout.write(str(oasis))
    path = tmp_path / "ffota.gds"
    oasis.rename(path)
    with pytest.raises(FescueError, match="not a GDS file"):
        guardring.read(path)


# THE COMMANDS
def signoff_run(monkeypatch, folder, netlist):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(written(folder / "header.spice", ".param vdd=1.8\n")))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))


def stopped(capsys, code, expected, path):
    captured = capsys.readouterr()
    assert code == expected
    assert captured.err.startswith("fescue-sizer: error: ") and len(captured.err.splitlines()) == 1
    assert str(path) in captured.err
    return captured


def test_pz_prints_the_table_of_a_whole_log(tmp_path, monkeypatch, capsys):
    written(tmp_path / "run.log", PZ_LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pz.main() == 0
    printed = capsys.readouterr().out.splitlines()
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed if " = " in line}
    assert found.keys() == PZ_TABLE.keys()
    for name, value in PZ_TABLE.items():
        assert found[name] == pytest.approx(value, rel=0.02), name
    assert "zero2 is in the right half plane" in printed


@pytest.mark.parametrize("kept", ["ac 100 ", "ac 1e+06 ", "ac 1e+10 ", "ac_points"])
def test_pz_prints_no_table_from_a_cut_log(tmp_path, monkeypatch, capsys, kept):
    text = PZ_LOG[:PZ_LOG.index("\n", PZ_LOG.index(kept)) + 1]
    log = written(tmp_path / "run.log", text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    captured = stopped(capsys, pz.main(), 1, log)
    assert captured.out == ""
    assert "stopped before the pz deck's end" in captured.err


@pytest.mark.parametrize("which", ["netlist", "schematic"])
def test_cmloop_stops_on_a_netlist_that_is_not_text(tmp_path, monkeypatch, capsys, which):
    good = written(tmp_path / "cells.spice", OTA + BIAS)
    bad = tmp_path / "bad.spice"
    bad.write_bytes((OTA + BIAS).encode().replace(b"tail", b"t\xe4il"))
    signoff_run(monkeypatch, tmp_path, bad if which == "netlist" else good)
    code = cmloop.main(["--schematic", str(good if which == "netlist" else bad)])
    stopped(capsys, code, 1, bad)
    assert not list(tmp_path.glob("*.log"))


def test_margins_stops_on_a_netlist_that_is_not_text(tmp_path, monkeypatch, capsys):
    bad = tmp_path / "cells.spice"
    bad.write_bytes((OTA + BIAS).encode().replace(b"tail", b"t\x00il"))
    signoff_run(monkeypatch, tmp_path, bad)
    stopped(capsys, margins.main([]), 1, bad)
    assert not (tmp_path / "margins.log").exists()


def test_run_table_stops_on_a_log_that_is_not_text(tmp_path, capsys):
    folder, run = run_folder(tmp_path)
    (run / "run.log").write_bytes(RUN_LOG.encode().replace(b"Circuit", b"Circ\xffuit"))
    captured = stopped(capsys, runs.main([str(folder)]), 2, run / "run.log")
    assert captured.out == ""


def test_guardring_stops_on_a_gds_that_is_cut_short(tmp_path, capsys):
    path = gds(tmp_path / "ffota.gds")
    path.write_bytes(path.read_bytes()[:100])
    stopped(capsys, guardring.main([str(path)]), 2, path)



@pytest.mark.xfail(strict=True, reason="listed miss misses:run_log_line_cut: the run table asks a log only to end "
                                       "in a newline, so a log cut at a line boundary passes")
def test_a_run_log_cut_at_a_line_boundary_is_refused(tmp_path):
    folder, run = run_folder(tmp_path)
    written(run / "run.log", "\n".join(NGSPICE_HEAD[:5]) + "\n")
    with pytest.raises(FescueError):
        runs.summary(folder)
