import json
import os

import pytest

from fescue_sizer import runs

SCHEMATIC = "* ffbias\n.subckt ffbias VDD VSS IBIAS\nXM1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1\n.ends ffbias\n"
EXTRACTED = "* ffbias, extracted by Magic\n.subckt ffbias VDD VSS IBIAS\nXM1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1\nCw0 nbias VSS 1.2e-15\n.ends ffbias\n"


def write_report(folder, **changes):
    data = {"version": "1.6c", "name": folder.name, "verdict": "OPEN", "not_run": [], "figures": {},
            "checks": {"spec": {"status": "open", "seconds": 12.5, "items": [], "figures": {}, "notes": []}}}
    data.update(changes)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(data))
    (folder / "netlists").mkdir(exist_ok=True)
    (folder / "netlists/ffbias.schematic.spice").write_text(SCHEMATIC)
    (folder / "netlists/ffbias.spice").write_text(EXTRACTED)
    (folder / "spec").mkdir(exist_ok=True)
    (folder / "spec/values.csv").write_text("row,where,value,unit,netlist\n")
    return folder


def write_run(folder, point, seconds, netlist="extracted", bench="iout"):
    run = folder / "spec" / bench / point
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(f"* The cells of bench {bench}\n" + (EXTRACTED if netlist == "extracted" else SCHEMATIC))
    (run / "run.sp").write_text("* run\n")
    (run / "run.log.cmd").write_text(f"cd {run} && stdbuf -oL ngspice -b {run}/run.sp\n")
    log = run / "run.log"
    log.write_text("ibias_ua = 20\n")
    start = runs.born(log)
    os.utime(log, ns=(start, start + round(seconds * 1e9)))
    return run


def table(capsys, *folders):
    code = runs.main([str(folder) for folder in folders])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def row(out, first):
    return next(line.split() for line in out.splitlines() if line.split()[0] == first)


# BAD INPUT

def test_missing_folder(tmp_path, capsys):
    code, out, err = table(capsys, tmp_path / "absent")
    assert code != 0
    assert "no such folder" in err
    assert out == ""


def test_missing_report(tmp_path, capsys):
    (tmp_path / "ffbias").mkdir()
    code, out, err = table(capsys, tmp_path / "ffbias")
    assert code != 0
    assert "report.json: no such file" in err
    assert out == ""


def test_garbled_report(tmp_path, capsys):
    folder = write_report(tmp_path / "ffbias")
    (folder / "report.json").write_text('{"name": "ffbias", "checks": {"spec": {"seconds": 1')
    code, out, err = table(capsys, folder)
    assert code != 0
    assert "not JSON" in err
    assert out == ""


@pytest.mark.parametrize("changes, words", [
    ({"name": None}, "no design name"),
    ({"checks": {}}, "no spec check"),
    ({"checks": {"drc": {"status": "pass", "seconds": 1.0}}}, "no spec check"),
    ({"not_run": ["spec"]}, "spec check was not run"),
    ({"not_run": 5}, "not_run is 5, not a list"),
    ({"checks": {"spec": {"status": "open"}}}, "seconds is not a time"),
    ({"checks": {"spec": {"status": "open", "seconds": "12"}}}, "seconds is not a time"),
], ids=["no_name", "no_checks", "no_spec", "spec_not_run", "not_run_number", "no_seconds", "text_seconds"])
def test_report_without_fields(tmp_path, capsys, changes, words):
    folder = write_report(tmp_path / "ffbias", **changes)
    write_run(folder, "tt", 1.0)
    code, out, err = table(capsys, folder)
    assert code != 0
    assert words in err
    assert out == ""


def test_run_without_log(tmp_path, capsys):
    folder = write_report(tmp_path / "ffbias")
    write_run(folder, "tt", 1.0)
    (write_run(folder, "ss", 1.0) / "run.log").unlink()
    code, out, err = table(capsys, folder)
    assert code != 0
    assert "ss/run.log: no such file" in err
    assert out == ""


def test_run_of_unknown_netlist(tmp_path, capsys):
    folder = write_report(tmp_path / "ffbias")
    run = write_run(folder, "tt", 1.0)
    (run / "cells.spice").write_text("* The cells of bench iout\n.subckt other A B\n.ends other\n")
    code, out, err = table(capsys, folder)
    assert code != 0
    assert "can't be told schematic or extracted" in err


def test_copied_run_times(tmp_path, capsys):
    folder = write_report(tmp_path / "ffbias")
    run = write_run(folder, "tt", 1.0)
    later = runs.born(run / "run.log") + 10**9
    os.utime(run / "run.log.cmd", ns=(later, later))
    code, out, err = table(capsys, folder)
    assert code != 0
    assert "out of order" in err


# RUN TIMES

@pytest.mark.parametrize("first, second", [(1.0, 3.0), (3.0, 1.0)])
def test_unequal_runs(tmp_path, capsys, first, second):
    folder = write_report(tmp_path / "ffbias")
    write_run(folder, "tt_temp_27", first)
    write_run(folder, "tt_temp_125", second)
    summary = runs.summary(folder)
    assert sorted(summary.times(runs.EXTRACTED)) == pytest.approx([1.0, 3.0])
    code, out, err = table(capsys, folder)
    assert code == 0
    assert row(out, str(folder)) == [str(folder), "2", "2", "2.000", "0", "-", "4.0", "12.5"]
    assert row(out, "total") == ["total", "2", "4.0"]


@pytest.mark.parametrize("extracted, schematic", [(1.0, 3.0), (3.0, 1.0)])
def test_extracted_and_schematic_runs(tmp_path, capsys, extracted, schematic):
    folder = write_report(tmp_path / "ffbias")
    write_run(folder, "tt", extracted, "extracted", bench="iout")
    write_run(folder, "tt", schematic, "schematic", bench="startup")
    code, out, err = table(capsys, folder)
    assert code == 0
    assert row(out, str(folder)) == [str(folder), "2", "1", f"{extracted:.3f}", "1", f"{schematic:.3f}", "4.0", "12.5"]


def test_two_folders_add_up(tmp_path, capsys):
    ffbias = write_report(tmp_path / "ffbias")
    ffota = write_report(tmp_path / "ffota")
    write_run(ffbias, "tt", 2.0)
    write_run(ffota, "tt", 0.5)
    write_run(ffota, "ss", 1.5)
    code, out, err = table(capsys, ffbias, ffota)
    assert code == 0
    assert row(out, str(ffbias))[1:4] == ["1", "1", "2.000"]
    assert row(out, str(ffota))[1:4] == ["2", "2", "1.000"]
    assert row(out, "total") == ["total", "3", "4.0"]


def test_empty_run_list(tmp_path, capsys):
    folder = write_report(tmp_path / "ffota")
    code, out, err = table(capsys, folder)
    assert code == 0
    assert row(out, str(folder)) == [str(folder), "0", "0", "-", "0", "-", "-", "12.5"]
    assert row(out, "total") == ["total", "0", "-"]
    assert "0.0" not in out


def test_no_folder_named(capsys):
    assert runs.main([]) != 0
    assert "usage" in capsys.readouterr().err


def test_command_bench_runs_are_timed_from_their_command_log(tmp_path, capsys):
    folder = write_report(tmp_path / "ffota")
    write_run(folder, "tt", 1.0, bench="op")
    run = folder / "spec" / "cmloop" / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* The cells of bench cmloop\n" + EXTRACTED)
    (run / "command.log.cmd").write_text(".venv/bin/python -m fescue_sizer.benches.cmloop\n")
    log = run / "command.log"
    log.write_text("pm_deg = 56\n")
    start = runs.born(log)
    os.utime(log, ns=(start, start + 3 * 10**9))
    code, out, err = table(capsys, folder)
    assert code == 0, err
    assert row(out, str(folder))[1:3] == ["2", "2"]
    assert float(row(out, "total")[2]) == pytest.approx(4.0, abs=0.05)


def test_command_bench_run_without_its_log_fails(tmp_path, capsys):
    folder = write_report(tmp_path / "ffota")
    run = folder / "spec" / "cmloop" / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(EXTRACTED)
    (run / "command.log.cmd").write_text(".venv/bin/python -m fescue_sizer.benches.cmloop\n")
    code, out, err = table(capsys, folder)
    assert code != 0 and "command.log: no such file" in err
