import hashlib
import json
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from fescue_sizer import cli, files
from fescue_sizer.cells import ffbias as ffbias_cell
from fescue_sizer.errors import FescueError
from fescue_sizer.lut import sweep
from fescue_sizer.lut.table import Table

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "lut"
FIXTURE = ROOT / "tests" / "cases" / "nfet_01v8_lvt-tt.npz"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TINY = (ROOT / "tests" / "cases" / "tiny-grid.toml").read_text()


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def tables_folder(folder):
    """Links to the built device tables, so that one of them can be replaced."""
    folder.mkdir()
    for corner in CORNERS:
        source = TABLES / f"nfet_01v8_lvt-{corner}.npz"
        if not source.is_file():
            pytest.fail(f"{source}: no device table; 'make tables' builds it before pytest")
        (folder / source.name).symlink_to(source)
    return folder


def refused(capsys, argv, *names):
    code = cli.main(argv)
    captured = capsys.readouterr()
    assert code == 2, captured.err
    assert captured.err.startswith("fescue-sizer: error: ")
    for name in names:
        assert name in captured.err
    return captured


# HAND: NON-FINITE SPEC NUMBERS
@pytest.fixture
def hand_project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "spec").mkdir()
    shutil.copy(ROOT / "spec" / "ffota.toml", tmp_path / "spec" / "ffota.toml")
    tables = tables_folder(tmp_path / "tables")
    assert cli.main(["hand", "spec/ffota.toml", "--tables", str(tables)]) == 0
    result = tmp_path / "build" / "hand" / "ffota.json"
    return tmp_path, tables, result, digest(result)


@pytest.mark.parametrize("line, replacement, key", [
    ("a0_db = 56 ", "a0_db = nan ", "targets.a0_db"),
    ("gm1_ms = 1.8 ", "gm1_ms = inf ", "targets.gm1_ms"),
    ("rl_kohm = 4.5 ", "rl_kohm = -inf ", "targets.rl_kohm"),
    ("value = 0.76\n", "value = nan\n", "targets.gmc_worst_over_typical.value"),
    ("temps_c = [-40, 27, 125]", "temps_c = [-40, nan, 125]", "load.input_cgg.temps_c[1]"),
    ("temps_c = [-40, 27, 125]", "temps_c = [-40, \"warm\", 125]", "load.input_cgg.temps_c[1]"),
    ("corners = [\"tt\", \"ss\", \"ff\", \"sf\", \"fs\"]", "corners = [\"tt\", 2]", "load.input_cgg.corners[1]"),
])
def test_hand_refuses_a_bad_spec_number_and_keeps_the_result(hand_project, capsys, line, replacement, key):
    folder, tables, result, before = hand_project
    path = folder / "spec" / "ffota.toml"
    text = path.read_text()
    assert line in text
    path.write_text(text.replace(line, replacement, 1))
    captured = refused(capsys, ["hand", "spec/ffota.toml", "--tables", str(tables)], key)
    assert "nan" not in captured.out
    assert digest(result) == before
    assert [item.name for item in result.parent.iterdir()] == ["ffota.json"]


def test_hand_refuses_another_rc_device(hand_project, capsys):
    folder, tables, result, before = hand_project
    path = folder / "spec" / "ffota.toml"
    path.write_text(path.read_text().replace('"sky130_fd_pr__res_xhigh_po"', '"sky130_fd_pr__res_high_po"'))
    refused(capsys, ["hand", "spec/ffota.toml", "--tables", str(tables)],
            "'rc_temperature.device' must be sky130_fd_pr__res_xhigh_po")
    assert digest(result) == before


def test_hand_refuses_a_spec_that_is_not_text(hand_project, capsys):
    folder, tables, result, before = hand_project
    (folder / "spec" / "ffota.toml").write_bytes(b"[targets]\na0_db = \xff\xfe\n")
    refused(capsys, ["hand", "spec/ffota.toml", "--tables", str(tables)], "not valid TOML (not UTF-8 text)")
    assert digest(result) == before


def test_hand_into_a_folder_where_the_result_goes_fails(hand_project, capsys):
    folder, tables, result, _ = hand_project
    result.unlink()
    result.mkdir()
    refused(capsys, ["hand", "spec/ffota.toml", "--tables", str(tables)], "a folder stands where the file goes")
    assert [item.name for item in result.parent.iterdir()] == ["ffota.json"]


def test_hand_under_a_file_where_its_folder_goes_fails(hand_project, capsys):
    folder, tables, result, _ = hand_project
    shutil.rmtree(result.parent)
    result.parent.write_text("a file")
    refused(capsys, ["hand", "spec/ffota.toml", "--tables", str(tables)], "not a folder")
    assert result.parent.read_text() == "a file"


def test_hand_refuses_a_table_of_another_corner(hand_project, capsys):
    folder, tables, result, before = hand_project
    (tables / "nfet_01v8_lvt-tt.npz").unlink()
    (tables / "nfet_01v8_lvt-tt.npz").symlink_to(TABLES / "nfet_01v8_lvt-ss.npz")
    refused(capsys, ["hand", "spec/ffota.toml", "--tables", str(tables)],
            "nfet_01v8_lvt-tt.npz", "records corner ss, not the tt asked for")
    assert digest(result) == before


def test_lookup_refuses_a_table_of_another_device(tmp_path, capsys):
    folder = tmp_path / "tables"
    folder.mkdir()
    shutil.copy(FIXTURE, folder / "nfet_01v8-tt.npz")
    before = digest(folder / "nfet_01v8-tt.npz")
    captured = refused(capsys, ["lookup", "--device", "nfet_01v8", "--corner", "tt", "--l", "0.5",
                                "--vgs", "0.7", "--tables", str(folder)],
                       "records device nfet_01v8_lvt, not the nfet_01v8 asked for")
    assert captured.out == ""
    assert digest(folder / "nfet_01v8-tt.npz") == before


@pytest.mark.parametrize("option", ["--vgs", "--l", "--vds", "--temp"])
def test_lookup_refuses_a_number_that_is_not_finite(capsys, option):
    argv = {"--device": "nfet_01v8_lvt", "--corner": "tt", "--l": "0.5", "--vgs": "0.7",
            "--tables": str(FIXTURE.parent)}
    argv[option] = "nan"
    with pytest.raises(SystemExit) as stop:
        cli.main(["lookup", *(word for pair in argv.items() for word in pair)])
    assert stop.value.code == 2
    assert "not a finite number: 'nan'" in capsys.readouterr().err


def test_lookup_where_no_current_flows_fails(capsys):
    captured = refused(capsys, ["lookup", "--device", "nfet_01v8_lvt", "--corner", "tt", "--l", "0.5",
                                "--vgs", "0.7", "--vds", "0", "--tables", str(FIXTURE.parent)],
                       "gm/ID is undefined at VGS = 0.7 V, VDS = 0 V, where id_w is 0")
    assert captured.out == ""


def test_lookup_below_threshold_still_answers(capsys):
    # Leakage at VGS = 0 gives weak inversion, where gm/ID sits under 1/(kT/q), 38.7 /V at 27 C
    assert cli.main(["lookup", "--device", "nfet_01v8_lvt", "--corner", "tt", "--l", "0.5", "--vgs", "0",
                     "--tables", str(FIXTURE.parent)]) == 0
    line = next(line for line in capsys.readouterr().out.splitlines() if "gm/ID" in line)
    assert 20 < float(line.split()[1]) < 38.7


# DEVICE TABLE CONTENTS
def rewritten(tmp_path, change):
    with np.load(FIXTURE, allow_pickle=False) as data:
        arrays = {key: data[key] for key in data.files}
    change(arrays)
    path = tmp_path / "nfet_01v8_lvt-tt.npz"
    np.savez(path, **arrays)
    return path


@pytest.mark.parametrize("change, message", [
    (lambda a: a.__setitem__("gm", np.where(a["gm"] > 0, np.nan, a["gm"])), "gm holds values that are not finite"),
    (lambda a: a.__setitem__("vgs", a["vgs"][::-1].copy()), "axis vgs is not a rising list"),
    (lambda a: a.__setitem__("w_um", np.array(0.0)), "w_um is 0, not a width"),
    (lambda a: a.__setitem__("corner", np.array("ss")), "records corner ss, not the tt asked for"),
])
def test_garbled_table_fails_on_load(tmp_path, change, message):
    path = rewritten(tmp_path, change)
    with pytest.raises(FescueError, match=message):
        Table(path, "nfet_01v8_lvt", "tt")


def test_table_loads_when_it_holds_what_was_asked():
    table = Table(FIXTURE, "nfet_01v8_lvt", "tt")
    assert (table.device, table.corner) == ("nfet_01v8_lvt", "tt")


# NETLIST AND LAYOUT SPECS
@pytest.mark.parametrize("line, replacement, message", [
    ("w_um = 5.0", "w_um = nan", "spec key 'pair.w_um' must be a finite number"),
    ("l_um = 19.5", "l_um = inf", "spec key 'resistor.l_um' must be a finite number"),
    ("ratio = 8", "ratio = 8.5", "spec key 'pair.ratio' must be a whole number"),
    ("output_units = 2", "output_units = 2.5", "spec key 'mirror.output_units' must be a whole number"),
    ("ratio = 8", "ratio = 1e9", "spec key 'pair.ratio' must be from 2 to 64, not 1000000000"),
    ("ratio = 8", "ratio = 1", "spec key 'pair.ratio' must be from 2 to 64, not 1"),
    ('ports = ["VDD", "VSS", "IBIAS"]', "ports = [1, 2, 3]", "spec key 'cell.ports[0]' must be a name"),
    ('ports = ["VDD", "VSS", "IBIAS"]', "ports = []", "spec key 'cell.ports' must not be empty"),
    ('ports = ["VDD", "VSS", "IBIAS"]', 'ports = ["VDD", "VSS", "VSS"]', "must hold VDD, VSS, IBIAS once each"),
    ('name = "ffbias"', 'name = "ff bias"', "spec key 'cell.name' must be ffbias"),
    ('device = "sky130_fd_pr__nfet_01v8"\nw_um = 5.0', 'device = "nonsense"\nw_um = 5.0',
     "spec key 'pair.device' must name an NMOS device of the kit"),
    ('device = "sky130_fd_pr__pfet_01v8_lvt"', 'device = "sky130_fd_pr__nfet_01v8_lvt"',
     "spec key 'mirror.device' must name a PMOS device of the kit"),
])
def test_netlist_refuses_a_bad_spec_and_keeps_the_netlist(tmp_path, capsys, line, replacement, message):
    path = tmp_path / "ffbias.toml"
    text = (ROOT / "spec" / "ffbias.toml").read_text()
    assert line in text
    path.write_text(text.replace(line, replacement, 1))
    out = tmp_path / "ffbias.spice"
    shutil.copy(ROOT / "cells" / "ffbias.spice", out)
    before = digest(out)
    assert ffbias_cell.main([str(path), str(out)]) == 2
    assert message in capsys.readouterr().err
    assert digest(out) == before
    assert sorted(item.name for item in tmp_path.iterdir()) == ["ffbias.spice", "ffbias.toml"]


def test_netlist_into_a_folder_leaves_no_part_file(tmp_path, capsys):
    (tmp_path / "ffbias.spice").mkdir()
    assert ffbias_cell.main([str(ROOT / "spec" / "ffbias.toml"), str(tmp_path / "ffbias.spice")]) == 2
    assert "a folder stands where the file goes" in capsys.readouterr().err
    assert [item.name for item in tmp_path.iterdir()] == ["ffbias.spice"]


def test_netlist_into_a_file_that_is_not_a_folder_fails(tmp_path, capsys):
    (tmp_path / "cells").write_text("a file")
    assert ffbias_cell.main([str(ROOT / "spec" / "ffbias.toml"), str(tmp_path / "cells" / "ffbias.spice")]) == 2
    assert "not a folder" in capsys.readouterr().err
    assert (tmp_path / "cells").read_text() == "a file"


# RESULT FILES
def test_result_file_with_a_non_finite_figure_is_not_written(tmp_path):
    path = tmp_path / "result.json"
    path.write_text("{}\n")
    with pytest.raises(FescueError, match=r"design\.ro1, poles_hz\[1\] is not finite"):
        files.write_json(path, {"design": {"ro1": float("nan"), "rl": 1.0}, "poles_hz": [1.0, float("inf")]})
    assert path.read_text() == "{}\n"
    assert [item.name for item in tmp_path.iterdir()] == ["result.json"]


def test_failed_write_leaves_the_old_file(tmp_path):
    path = tmp_path / "result.txt"
    path.write_text("old\n")

    def half(temporary):
        temporary.write_text("ne")
        raise OSError("disk full")

    with pytest.raises(OSError):
        files.replace(path, half)
    assert path.read_text() == "old\n"
    assert [item.name for item in tmp_path.iterdir()] == ["result.txt"]


def test_result_file_has_the_mode_a_plain_write_gives(tmp_path):
    plain, written = tmp_path / "plain.txt", tmp_path / "written.txt"
    plain.write_text("x\n")
    files.write_text(written, "x\n")
    assert written.stat().st_mode & 0o777 == plain.stat().st_mode & 0o777


# LUT RUNS
@pytest.fixture
def lut_project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "grids.toml").write_text(TINY)
    out = tmp_path / "lut"
    out.mkdir()
    table = out / "nfet_01v8_lvt-tt.npz"
    shutil.copy(FIXTURE, table)
    return tmp_path, table, digest(table)


def lut_argv(out):
    return ["lut", "--device", "nfet_01v8_lvt", "--corner", "tt", "--grid", "tiny",
            "--grids", "grids.toml", "--out", str(out), "--jobs", "1"]


def test_lut_without_ngspice_names_the_tool(lut_project, capsys, monkeypatch):
    folder, table, before = lut_project
    empty = folder / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    refused(capsys, lut_argv(table.parent), "ngspice is not on PATH")
    assert digest(table) == before
    assert not (folder / "build").exists()


def test_lut_refuses_a_table_that_another_run_writes(lut_project, capsys):
    folder, table, before = lut_project
    with sweep.claim(table):
        refused(capsys, lut_argv(table.parent), "another lut run is writing this table")
    assert digest(table) == before
    assert [item.name for item in table.parent.iterdir()] == [table.name]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("l_um = [0.15, 0.5, 1.0]", "l_um = [50.0, 100.0]"), "cover 0 of the grid's lengths"),
    (lambda text: text.replace("vgs_v = {start = 0.0, stop = 1.8, step = 0.3}", "vgs_v = [0.9]"),
     "needs at least two VGS and two VDS points"),
])
def test_lut_refusal_after_the_kit_is_read_makes_no_folder(lut_project, capsys, change, message):
    folder, _, _ = lut_project
    (folder / "grids.toml").write_text(change(TINY))
    refused(capsys, lut_argv(folder / "fresh"), message)
    assert not (folder / "fresh").exists()
    assert not (folder / "build").exists()


@pytest.mark.parametrize("stop, allowed", [(0.999, True), (1.0, False)])
def test_grid_axis_of_a_thousand_steps_is_the_most(tmp_path, stop, allowed):
    path = tmp_path / "grids.toml"
    path.write_text(TINY.replace("vgs_v = {start = 0.0, stop = 1.8, step = 0.3}",
                                 f"vgs_v = {{start = 0.0, stop = {stop}, step = 0.001}}"))
    if allowed:
        assert len(sweep.grid("tiny", path).vgs) == 1000
    else:
        with pytest.raises(FescueError, match="more than the 1000 steps"):
            sweep.grid("tiny", path)


def test_lut_refuses_a_folder_where_the_table_goes(lut_project, capsys):
    folder, table, _ = lut_project
    table.unlink()
    table.mkdir()
    refused(capsys, lut_argv(table.parent), "a folder stands where the table goes")
    assert not (folder / "build").exists()


def test_lut_into_a_file_that_is_not_a_folder_fails(lut_project, capsys):
    folder, _, _ = lut_project
    (folder / "plain").write_text("a file")
    refused(capsys, lut_argv(folder / "plain"), "not a folder")
    assert (folder / "plain").read_text() == "a file"


def test_lut_into_a_name_the_file_system_refuses_fails(lut_project, capsys):
    folder, table, before = lut_project
    refused(capsys, lut_argv(folder / ("x" * 300)), "File name too long")
    assert digest(table) == before


def test_netlist_into_a_name_the_file_system_refuses_fails(tmp_path, capsys):
    assert ffbias_cell.main([str(ROOT / "spec" / "ffbias.toml"), str(tmp_path / ("x" * 300) / "ffbias.spice")]) == 2
    assert capsys.readouterr().err.startswith("fescue-sizer: error: File name too long")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("vsb_v = [0.0, 0.4]", "vsb_v = [0.0, nan]"), "tiny.vsb_v[1]' must be a finite number"),
    (lambda text: text.replace("l_um = [0.15, 0.5, 1.0]", "l_um = [0.15, 1.0, 0.5]"), "tiny.l_um' must rise"),
    (lambda text: text.replace("vgs_v = {start = 0.0, stop = 1.8, step = 0.3}", "vgs_v = [0.0, 0.3, 1.2]"),
     "tiny.vgs_v' must be evenly spaced"),
    (lambda text: text.replace("step = 0.3", "step = inf"), "tiny.vgs_v.step' must be a finite number"),
    (lambda text: text.replace("l_um = [0.15, 0.5, 1.0]", "l_um = [0.0, 0.5, 1.0]"), "length of zero"),
    (lambda text: text.replace("temps_c = [27]", "temps_c = [27, 27]"), "tiny.temps_c' must rise"),
    (lambda text: text.replace("step = 0.3", "step = 1e-300"), "more than the 1000 steps a table axis may hold"),
])
def test_lut_refuses_a_bad_grid_and_keeps_the_table(lut_project, capsys, change, message):
    folder, table, before = lut_project
    (folder / "grids.toml").write_text(change(TINY))
    refused(capsys, lut_argv(table.parent), message)
    assert digest(table) == before


def command(out, grids):
    return [sys.executable, "-m", "fescue_sizer", "lut", "--device", "nfet_01v8_lvt", "--corner", "tt",
            "--grid", "tiny", "--grids", str(grids), "--out", str(out), "--jobs", "1"]


def children(pid):
    # ngspice starts from a worker thread, so every thread's children are read
    found = []
    for task in Path(f"/proc/{pid}/task").glob("*"):
        try:
            found += [int(word) for word in (task / "children").read_text().split()]
        except OSError:
            continue
    return found


def name_of(pid):
    try:
        return Path(f"/proc/{pid}/comm").read_text().strip()
    except OSError:
        return ""


def alive(pid):
    try:
        return Path(f"/proc/{pid}/stat").read_text().split()[2] != "Z"
    except OSError:
        return False


def started(argv, folder):
    """A run and its ngspice children, once they are there."""
    run = subprocess.Popen(argv, cwd=folder, text=True, stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    # Polls by count: ngspice starts after the grid and the kit's bins are read
    spice = []
    for _ in range(400):
        spice = [pid for pid in children(run.pid) if name_of(pid) == "ngspice"]
        if spice or run.poll() is not None:
            break
        time.sleep(0.05)
    assert spice, "no ngspice child was seen before the run ended"
    # Held, so that on a loaded machine the tiny grid cannot finish and its table land before the
    # signal does; the command's kill ends a held process all the same
    for pid in spice:
        os.kill(pid, signal.SIGSTOP)
    return run, spice


def test_two_runs_of_one_table_into_two_folders_both_finish(lut_project):
    folder, _, _ = lut_project
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    runs = [subprocess.Popen(command(folder / name, folder / "grids.toml"), cwd=folder, text=True,
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE) for name in ("first", "second")]
    results = [run.communicate(timeout=300) for run in runs]
    for run, (_, error) in zip(runs, results):
        assert run.returncode == 0, error
    for name in ("first", "second"):
        assert [item.name for item in (folder / name).iterdir()] == ["nfet_01v8_lvt-tt.npz"]
        Table(folder / name / "nfet_01v8_lvt-tt.npz", "nfet_01v8_lvt", "tt")
    assert list((folder / "build" / "lut" / "run").iterdir()) == []


@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT])
def test_signal_stops_ngspice_and_writes_nothing(lut_project, number):
    folder, table, before = lut_project
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    run, spice = started(command(table.parent, folder / "grids.toml"), folder)
    run.send_signal(number)
    _, error = run.communicate(timeout=120)
    assert run.returncode == 128 + number
    assert f"stopped by {signal.Signals(number).name}" in error
    assert "Traceback" not in error
    assert not any(alive(pid) for pid in spice)
    assert digest(table) == before
    assert [item.name for item in table.parent.iterdir()] == [table.name]
    assert list((folder / "build" / "lut" / "run").iterdir()) == []


SINGLE = """
import os, signal, sys, threading
from fescue_sizer.errors import Stopped
from fescue_sizer.lut import sweep

def stop(number, frame):
    raise Stopped(number)

signal.signal(signal.SIGTERM, stop)
grid = sweep.grid("tiny", "grids.toml")
try:
    sweep.build("nfet_01v8_lvt", "tt", grid, out="lut", run_root="run")
except Stopped:
    print("stopped")
"""


def test_signal_during_a_single_table_build_ends_its_ngspice(lut_project):
    folder, table, before = lut_project
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    run, spice = started([sys.executable, "-c", SINGLE], folder)
    run.send_signal(signal.SIGTERM)
    output, error = run.communicate(timeout=120)
    assert output.strip() == "stopped", error
    assert not any(alive(pid) for pid in spice)
    assert digest(table) == before
    assert list((folder / "run").iterdir()) == []
