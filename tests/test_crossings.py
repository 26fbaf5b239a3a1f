import json

import pytest

from fescue_sizer import crossings
from fescue_sizer.errors import FescueError

LINE = (-30.0, 3000.0)
NETLIST = """* ffota
.subckt ffota VDD VSS INP INN OUTP OUTN VOCM IBIAS
XRCP gffp vbff VSS sky130_fd_pr__res_xhigh_po_0p69 l=31.225
XRCN_1 gffn rcn_1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=20
XRCN_2 rcn_1 vbff VSS sky130_fd_pr__res_xhigh_po_0p69 l=11.225
XRSP_1 OUTP ocm VSS sky130_fd_pr__res_high_po_0p69 l=34.27
.ends ffota
.subckt ffbias VDD VSS IBIAS
XR1 a b VSS sky130_fd_pr__res_xhigh_po_0p69 l=10
.ends ffbias
"""


def lengths(text, cell="ffota"):
    return {name: length for _, name, length in crossings.segments(text, cell)}


# THE DECLARED COEFFICIENT
def test_ratio_is_the_declared_coefficient_against_27_c():
    # Worked by hand from the kit's card: tc1 -2.47e-3 /K, tc2 2.7e-6 /K2, tnom 25 C
    def factor(temperature):
        return 1 - 2.47e-3 * (temperature - 25) + 2.7e-6 * (temperature - 25) ** 2

    for temperature in (-40, 125):
        assert crossings.ratio(temperature) == pytest.approx(factor(temperature) / factor(27), rel=1e-3)
    assert crossings.ratio(-40) > 1 > crossings.ratio(125)


# THE SCALED COPY
def test_scaled_copy_moves_only_the_xhigh_po_segments_of_ffota():
    copy = crossings.scaled(NETLIST, 125, LINE, factor=0.8)
    before, after = lengths(NETLIST), lengths(copy)
    # R = -30 + 3000 l, so each segment's R times 0.8 gives l' = (0.8 (3000 l - 30) + 30) / 3000
    for name in ("XRCP", "XRCN_1", "XRCN_2"):
        known = (0.8 * (3000 * before[name] - 30) + 30) / 3000
        assert after[name] == pytest.approx(known, abs=crossings.STEP_UM)
    assert "XRSP_1 OUTP ocm VSS sky130_fd_pr__res_high_po_0p69 l=34.27\n" in copy
    assert lengths(copy, "ffbias") == lengths(NETLIST, "ffbias")
    assert copy.startswith("* ffota with each res_xhigh_po segment at 0.8000 times its resistance")


def test_netlist_without_xhigh_po_cannot_be_scaled():
    with pytest.raises(FescueError, match="no res_xhigh_po segment"):
        crossings.scaled(NETLIST.replace("xhigh_po", "high_po"), -40, LINE)


def test_segment_without_a_length_fails():
    with pytest.raises(FescueError, match="XRCP has no length"):
        crossings.segments(NETLIST.replace("l=31.225", "w=31.225"))


# THE CHECK OF EACH RUN
def run_folder(tmp_path, cells, temperature="-40", name="ss_cold_temp_-40"):
    folder = tmp_path / "loop" / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at ss\n.temp {temperature}\n.include cells.spice\n")
    (folder / "cells.spice").write_text(cells)
    return folder


def test_run_with_the_scaled_copy_passes(tmp_path):
    folder = run_folder(tmp_path, crossings.scaled(NETLIST, -40, LINE))
    temperature, factor, names, count = crossings.check_run(folder, NETLIST, LINE)
    assert temperature == -40 and factor == pytest.approx(crossings.ratio(-40))
    assert names == ["XRCN_1", "XRCN_2", "XRCP"] and count == 1


def command_folder(tmp_path, probed):
    folder = tmp_path / "cmloop" / "ss_cold_temp_-40"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* ss temp=-40\n.temp -40\n")
    (folder / "cells.spice").write_text(crossings.scaled(NETLIST, -40, LINE))
    (folder / "probed_vbff.spice").write_text(probed)
    return folder


def test_command_run_checks_its_own_copies_too(tmp_path):
    good = command_folder(tmp_path / "good", crossings.scaled(NETLIST, -40, LINE).replace("vbff", "vbff_cut"))
    assert crossings.check_run(good, NETLIST, LINE)[3] == 2
    flat = command_folder(tmp_path / "flat", NETLIST.replace("vbff", "vbff_cut"))
    with pytest.raises(FescueError, match="probed_vbff.spice at -40 C: XRCP"):
        crossings.check_run(flat, NETLIST, LINE)


def test_run_with_both_a_deck_and_a_header_fails(tmp_path):
    folder = command_folder(tmp_path, "")
    (folder / "run.sp").write_text(".temp -40\n")
    with pytest.raises(FescueError, match="2 of run.sp and header.spice"):
        crossings.check_run(folder, NETLIST, LINE)


def test_run_that_simulated_the_flat_resistor_fails(tmp_path):
    # The case of design review R15: signoff put the committed netlist in place of the copy
    folder = run_folder(tmp_path, NETLIST)
    with pytest.raises(FescueError, match="at -40 C: XRCP 31.225 um against"):
        crossings.check_run(folder, NETLIST, LINE)


def test_copy_of_the_other_temperature_fails(tmp_path):
    folder = run_folder(tmp_path, crossings.scaled(NETLIST, 125, LINE), temperature="-40")
    with pytest.raises(FescueError, match="XRCP"):
        crossings.check_run(folder, NETLIST, LINE)


@pytest.mark.parametrize("offset, passes", [(0.0009, True), (0.0011, False), (-0.0011, False)])
def test_length_just_past_the_step_fails(tmp_path, offset, passes):
    copy = crossings.scaled(NETLIST, -40, LINE)
    wanted = crossings.scaled_length(31.225, crossings.ratio(-40), LINE)
    text = "\n".join(line if not line.startswith("XRCP ") else f"XRCP gffp vbff VSS sky130_fd_pr__res_xhigh_po_0p69 "
                     f"l={wanted + offset:.6f}" for line in copy.splitlines())
    folder = run_folder(tmp_path, text)
    if passes:
        crossings.check_run(folder, NETLIST, LINE)
    else:
        with pytest.raises(FescueError, match="XRCP"):
            crossings.check_run(folder, NETLIST, LINE)


@pytest.mark.parametrize("deck, error", [
    ("* no temperature\n", "sets the temperature 0 times"),
    (".temp -40\n.temp 125\n", "sets the temperature 2 times"),
    (".temp cold\n", "'cold' is not a number"),
])
def test_garbled_deck_fails(tmp_path, deck, error):
    folder = run_folder(tmp_path, crossings.scaled(NETLIST, -40, LINE))
    (folder / "run.sp").write_text(deck)
    with pytest.raises(FescueError, match=error):
        crossings.check_run(folder, NETLIST, LINE)


def test_run_without_a_segment_or_its_netlist_fails(tmp_path):
    folder = run_folder(tmp_path, crossings.scaled(NETLIST, -40, LINE).replace("XRCN_2", "* XRCN_2"))
    with pytest.raises(FescueError, match="cells.spice: lacks XRCN_2"):
        crossings.check_run(folder, NETLIST, LINE)
    (folder / "cells.spice").unlink()
    with pytest.raises(FescueError, match="cells.spice: missing"):
        crossings.check_run(folder, NETLIST, LINE)


# THE COMMAND
@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "ffota.spice").write_text(NETLIST)
    (tmp_path / "build" / "size").mkdir(parents=True)
    record = {"resistor_lines": [{"device": crossings.DEVICE, "w_um": 1.41, "intercept_ohm": LINE[0], "ohm_per_um": LINE[1]},
                                 {"device": "sky130_fd_pr__res_high_po", "w_um": 0.69, "intercept_ohm": 0, "ohm_per_um": 1}]}
    (tmp_path / "build" / "size" / "ffota.json").write_text(json.dumps(record))
    return tmp_path


def test_write_then_check_passes(project, capsys):
    assert crossings.main(["write", "--temp", "-40", "--out", "build/crossings/ffota-cold.spice"]) == 0
    run_folder(project / "runs", (project / "build" / "crossings" / "ffota-cold.spice").read_text())
    assert crossings.main(["check", "runs"]) == 0
    assert "XRCN_1 XRCN_2 XRCP at 1.1778 times in 1 netlist, as declared at -40 C" in capsys.readouterr().out


def test_check_of_no_runs_fails(project, capsys):
    (project / "runs").mkdir()
    assert crossings.main(["check", "runs"]) == 2
    assert "no run with a cells.spice under the folders given" in capsys.readouterr().err
    assert crossings.main(["check", "nothing"]) == 2
    assert "nothing: no such run folder" in capsys.readouterr().err


@pytest.mark.parametrize("record, error", [
    (None, "no sizing record"),
    ("{", "not JSON"),
    (json.dumps({"resistor_lines": [{"device": crossings.DEVICE, "intercept_ohm": 0, "ohm_per_um": -1}]}), "does not grow"),
    (json.dumps({"resistor_lines": [{"device": "sky130_fd_pr__res_high_po", "intercept_ohm": 0, "ohm_per_um": 1}]}),
     "no resistor line"),
    (json.dumps({"resistor_lines": [{"device": crossings.DEVICE, "intercept_ohm": 0, "ohm_per_um": 1}] * 2}),
     "lines at 2 widths"),
])
def test_write_without_a_good_record_fails_and_writes_nothing(project, capsys, record, error):
    path = project / "build" / "size" / "ffota.json"
    if record is None:
        path.unlink()
    else:
        path.write_text(record)
    assert crossings.main(["write", "--temp", "125", "--out", "build/crossings/ffota-hot.spice"]) == 2
    assert error in capsys.readouterr().err
    assert not (project / "build" / "crossings").exists()
