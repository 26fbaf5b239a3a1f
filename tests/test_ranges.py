import copy
import json
import re
import tomllib
from pathlib import Path

import pytest

from fescue_sizer import cli, crossings, hand, sim, spec
from fescue_sizer.cells import ffbias as ffbias_cell
from fescue_sizer.errors import FescueError
from fescue_sizer.layout import ffbias as ffbias_layout
from fescue_sizer.lut import resistors, sweep, table
from fescue_sizer.lut.table import Table

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "cases" / "nfet_01v8_lvt-tt.npz"
TABLES = ROOT / "build" / "lut"
TINY = (ROOT / "tests" / "cases" / "tiny-grid.toml").read_text()
LINE = (-30.0, 3000.0)
NETLIST = """* ffota
.subckt ffota VDD VSS INP INN OUTP OUTN VOCM IBIAS
XRCP gffp vbff VSS sky130_fd_pr__res_xhigh_po_0p69 l=31.225
.ends ffota
"""


def refused(capsys, argv, *words):
    code = cli.main(argv)
    error = capsys.readouterr().err
    assert code == 2, error
    assert error.startswith("fescue-sizer: error: ") and error.count("\n") == 1
    for word in words:
        assert word in error
    return error


# WHERE THE RANGES COME FROM
def test_temperature_ranges_are_the_kits_corners():
    temperatures = set()
    for name in ("ffota", "ffbias"):
        limits = tomllib.loads((ROOT / "signoff" / f"{name}.limits.toml").read_text())
        temperatures |= {corner["temp"] for corner in limits["corner"]}
        temperatures |= {value for row in limits["spec"] for value in row.get("at", {}).get("temp", [])}
    ends = (min(temperatures), max(temperatures))
    assert table.KIT["temp"] == crossings.TEMPERATURE_C == resistors.TEMPERATURE_C == ends


def test_the_grids_lie_inside_the_kits_range():
    for name in ("full", "coarse"):
        grid = sweep.grid(name, ROOT / "spec" / "lut.toml")
        cli.grid_within_kit(grid, name)


# DEVICE TABLE AXES AND GM/ID
@pytest.mark.parametrize("axis, inside, past", [
    ("temp", (-40, 125), (-40.1, 125.1)),
    ("vgs", (0, 1.8), (-0.01, 1.81)),
    ("vds", (0, 1.8), (-0.01, 1.81)),
    ("vsb", (0, 1.8), (-0.01, 1.81)),
])
def test_kit_range_of_each_axis(axis, inside, past):
    for value in inside:
        assert table.within_kit(f"--{axis}", axis, value) == value
    for value in past:
        with pytest.raises(FescueError, match=f"--{axis} is {value:g} .*, outside"):
            table.within_kit(f"--{axis}", axis, value)


@pytest.mark.parametrize("temp, ceiling", [(27, 38.66), (-40, 49.77), (125, 29.15)])
def test_gm_id_lies_above_zero_and_under_q_over_kt(temp, ceiling):
    assert table.gm_id_ceiling(temp) == pytest.approx(ceiling, abs=0.01)
    for value in (1e-6, ceiling - 0.01):
        assert table.gm_id_within("--gm-id", value, temp) == value
    for value in (0, ceiling + 0.01):
        with pytest.raises(FescueError, match="--gm-id is .* under q/kT"):
            table.gm_id_within("--gm-id", value, temp)


@pytest.mark.parametrize("axis, inside, past", [
    ("temp", (-40, 125), (-40.1, 125.1)),
    ("l", (0.15, 4.0), (0.149, 4.01)),
    ("vgs", (0, 1.8), (-0.01, 1.81)),
    ("vsb", (0, 0.8), (-0.01, 0.81)),
])
def test_table_covers_its_own_axes(axis, inside, past):
    data = Table(FIXTURE)
    for value in inside:
        assert data.covers("--x", axis, value) == value
    for value in past:
        with pytest.raises(FescueError, match=f"--x is {value:g} .*, the {axis} axis of .*nfet_01v8_lvt-tt.npz"):
            data.covers("--x", axis, value)


def test_look_up_over_no_lengths_fails():
    with pytest.raises(FescueError, match="given no lengths"):
        Table(FIXTURE).look_up("ft", 12.0, [], 0.9)


# LOOKUP
def lookup(**given):
    options = {"device": "nfet_01v8_lvt", "corner": "tt", "l": "0.5", "vgs": "0.7", "tables": str(FIXTURE.parent)}
    options.update(given)
    return ["lookup", *(word for name, value in options.items() if value is not None
                        for word in (f"--{name.replace('_', '-')}", value))]


@pytest.mark.parametrize("option, value", [
    ("temp", "-40"), ("temp", "125"), ("l", "0.15"), ("l", "4"), ("vgs", "0"), ("vgs", "1.8"),
    ("vds", "1.8"), ("vsb", "0"), ("vsb", "0.8"),
])
def test_lookup_just_inside_answers(capsys, option, value):
    assert cli.main(lookup(**{option: value})) == 0
    assert "gm/ID" in capsys.readouterr().out


@pytest.mark.parametrize("option, value, range_text", [
    ("temp", "-40.1", "outside -40 to 125 C"), ("temp", "125.1", "outside -40 to 125 C"),
    ("vgs", "-0.01", "outside 0 to 1.8 V"), ("vgs", "1.81", "outside 0 to 1.8 V"),
    ("vds", "-0.01", "outside 0 to 1.8 V"), ("vds", "1.81", "outside 0 to 1.8 V"),
    ("vsb", "-0.01", "outside 0 to 1.8 V"), ("vsb", "1.81", "outside 0 to 1.8 V"),
])
def test_lookup_refuses_past_the_kit_before_reading_a_table(tmp_path, capsys, option, value, range_text):
    refused(capsys, lookup(**{option: value, "tables": str(tmp_path)}), f"--{option} is {value}", range_text)


@pytest.mark.parametrize("option, value, range_text", [
    ("l", "0.149", "outside 0.15 to 4 um"), ("l", "4.01", "outside 0.15 to 4 um"),
    ("vsb", "0.81", "outside 0 to 0.8 V"),
])
def test_lookup_refuses_past_the_table(capsys, option, value, range_text):
    assert refused(capsys, lookup(**{option: value}), f"--{option} is {value}", range_text)


@pytest.mark.parametrize("gm_id, temp", [("0", "27"), ("38.67", "27"), ("29.16", "125")])
def test_lookup_refuses_a_gm_id_past_q_over_kt(tmp_path, capsys, gm_id, temp):
    refused(capsys, lookup(vgs=None, gm_id=gm_id, temp=temp, tables=str(tmp_path)), f"--gm-id is {gm_id}")


def test_lookup_takes_a_gm_id_just_inside(capsys):
    assert cli.main(lookup(vgs=None, gm_id="18")) == 0
    # Inside q/kT at -40 C and out of the table's reach at 27 C
    error = refused(capsys, lookup(vgs=None, gm_id="40", temp="-40"), "not reached")
    assert "--gm-id" not in error


# LUT
@pytest.fixture
def lut_project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    asked = []
    monkeypatch.setattr(sweep, "build_all", lambda *arguments: asked.append(arguments) or [])
    return tmp_path, asked


def lut(grids="grids.toml", jobs=None):
    return ["lut", "--device", "nfet_01v8_lvt", "--corner", "tt", "--grid", "tiny", "--grids", grids,
            *(["--jobs", str(jobs)] if jobs is not None else [])]


@pytest.mark.parametrize("line, inside, past", [
    ("temps_c = [27]", ("temps_c = [-40]", "temps_c = [125]"), ("temps_c = [-40.1]", "temps_c = [125.1]")),
    ("vgs_v = {start = 0.0, stop = 1.8, step = 0.3}", ("vgs_v = [0.0, 1.8]",), ("vgs_v = [0.0, 1.81]",)),
    ("vds_v = {start = 0.0, stop = 1.8, step = 0.6}", ("vds_v = [0.0, 1.8]",), ("vds_v = [0.0, 1.81]",)),
    ("vsb_v = [0.0, 0.4]", ("vsb_v = [0.0, 1.8]",), ("vsb_v = [0.0, 1.81]",)),
    ("noise_vgs_v = [0.6, 1.2]", ("noise_vgs_v = [0.0, 1.8]",), ("noise_vgs_v = [0.6, 1.81]",)),
    ("noise_vds_v = [0.9]", ("noise_vds_v = [1.8]",), ("noise_vds_v = [1.81]",)),
])
def test_lut_grid_lies_inside_the_kit(lut_project, capsys, line, inside, past):
    folder, asked = lut_project
    assert line in TINY
    for text in inside:
        (folder / "grids.toml").write_text(TINY.replace(line, text))
        assert cli.main(lut()) == 0, capsys.readouterr().err
    for text in past:
        (folder / "grids.toml").write_text(TINY.replace(line, text))
        refused(capsys, lut(), f"spec key 'tiny.{line.split()[0]}' step", "outside", "the kit's range")
    assert len(asked) == len(inside)


@pytest.mark.parametrize("line", ["vgs_v = {start = 0.0, stop = 1.8, step = 0.3}", "vsb_v = [0.0, 0.4]"])
def test_lut_grid_refuses_a_negative_voltage(lut_project, capsys, line):
    folder, asked = lut_project
    (folder / "grids.toml").write_text(TINY.replace(line, f"{line.split()[0]} = [-0.01, 0.4]"))
    refused(capsys, lut(), "holds a negative value")
    assert asked == []


def test_lut_jobs_from_one_to_the_cores(lut_project, capsys):
    folder, asked = lut_project
    (folder / "grids.toml").write_text(TINY)
    for jobs in (1, cli.cores()):
        assert cli.main(lut(jobs=jobs)) == 0
    for jobs in (0, cli.cores() + 1):
        refused(capsys, lut(jobs=jobs), f"--jobs is {jobs}, outside 1 to {cli.cores()}")
    assert [arguments[-1] for arguments in asked] == [1, cli.cores()]


# SIM
@pytest.fixture
def sim_asked(monkeypatch):
    asked = []

    def run(name, corners, samples, seed, extracted, jobs, benches=None):
        asked.append((corners, samples, seed, jobs, benches))
        return Path("build/sim") / name, []

    monkeypatch.setattr(sim, "run", run)
    return asked


@pytest.mark.parametrize("option, inside, past", [
    ("--mc", ("2", "10000"), ("1", "10001")),
    ("--seed", ("1", "99999"), ("0", "100000")),
    ("-j", ("1", str(cli.cores())), ("0", str(cli.cores() + 1))),
])
def test_sim_numbers(sim_asked, capsys, option, inside, past):
    for value in inside:
        assert cli.main(["sim", "ffota", option, value]) == 0
    for value in past:
        refused(capsys, ["sim", "ffota", option, value], f"{option} is {value}, outside")
    assert len(sim_asked) == len(inside)


def test_sim_takes_no_samples(sim_asked):
    assert cli.main(["sim", "ffota", "--mc", "0"]) == 0
    assert sim_asked[0][1] == 0


@pytest.mark.parametrize("option", ["--corners", "--benches"])
@pytest.mark.parametrize("text", ["", "tt,,ss", ",tt", "tt,"])
def test_sim_refuses_an_empty_name(sim_asked, capsys, option, text):
    refused(capsys, ["sim", "ffota", option, text], f"{option} has an empty name")
    assert sim_asked == []


# SIZE
def test_size_takes_one_pass_and_not_none(monkeypatch, capsys):
    from fescue_sizer.size import ffota
    asked = []
    monkeypatch.setattr(ffota, "build", lambda **options: asked.append(options["passes"]))
    assert cli.main(["size", "ffota", "--passes", "1"]) == 0
    refused(capsys, ["size", "ffota", "--passes", "0"], "--passes is 0, under 1")
    assert asked == [1]


# CROSSINGS
@pytest.fixture
def crossings_project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "ffota.spice").write_text(NETLIST)
    (tmp_path / "build" / "size").mkdir(parents=True)
    record = {"resistor_lines": [{"device": crossings.DEVICE, "intercept_ohm": LINE[0], "ohm_per_um": LINE[1]}]}
    (tmp_path / "build" / "size" / "ffota.json").write_text(json.dumps(record))
    return tmp_path


@pytest.mark.parametrize("temperature", ["-40", "125"])
def test_crossings_write_just_inside(crossings_project, temperature):
    assert crossings.main(["write", "--temp", temperature, "--out", "out.spice"]) == 0
    assert (crossings_project / "out.spice").is_file()


@pytest.mark.parametrize("temperature", ["150", "125.1", "-40.1", "nan", "inf"])
def test_crossings_write_past_the_kit_writes_nothing(crossings_project, capsys, temperature):
    # The netlist is taken away as well, so that the refusal is seen to come first
    (crossings_project / "cells" / "ffota.spice").unlink()
    assert crossings.main(["write", "--temp", temperature, "--out", "out.spice"]) == 2
    error = capsys.readouterr().err
    assert error == (f"fescue-sizer: error: --temp is {float(temperature):g} C, outside -40 to 125 C, "
                     "the kit's corners\n")
    assert not (crossings_project / "out.spice").exists()


@pytest.mark.parametrize("temperature, allowed", [("-40", True), ("125", True), ("-40.1", False), ("125.1", False)])
def test_crossings_check_reads_the_decks_temperature_inside_the_kit(tmp_path, temperature, allowed):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text(f".temp {temperature}\n")
    (folder / "cells.spice").write_text(crossings.scaled(NETLIST, float(temperature), LINE,
                                                         factor=crossings.ratio(float(temperature)) if allowed else 1))
    if allowed:
        assert crossings.check_run(folder, NETLIST, LINE)[0] == float(temperature)
    else:
        with pytest.raises(FescueError, match=f"the deck's temperature is {temperature} C, outside -40 to 125 C"):
            crossings.check_run(folder, NETLIST, LINE)


@pytest.mark.parametrize("folders", [[""], ["runs", ""], [" "]])
def test_crossings_check_refuses_an_empty_folder_name(crossings_project, capsys, folders):
    (crossings_project / "runs").mkdir()
    assert crossings.main(["check", *folders]) == 2
    assert "a run folder given is an empty name" in capsys.readouterr().err


# RESISTOR RUNS
@pytest.fixture
def no_ngspice(tmp_path, monkeypatch):
    # An empty PATH: a temperature inside the range gets as far as looking for ngspice
    monkeypatch.setenv("PATH", str(tmp_path))


@pytest.mark.parametrize("temps, words", [
    ((-40,), "ngspice is not on PATH"), ((125,), "ngspice is not on PATH"),
    ((-40.1,), "temperature -40.1 C is outside -40 to 125 C"), ((27, 125.1), "temperature 125.1 C is outside"),
    ((), "no temperature was given"),
])
def test_resistor_run_temperatures(no_ngspice, temps, words):
    for run in (resistors.simulated, resistors.compare):
        with pytest.raises(FescueError, match=re.escape(words)):
            run(resistors.DEVICES[0], temps=temps)


@pytest.mark.parametrize("pieces, words", [
    ([(0.69, 10.0)], "ngspice is not on PATH"), ([], "no segment"), ([(0.69, 10.0), (0.69, 0.0)], "has no length"),
])
def test_resistor_segments(no_ngspice, pieces, words):
    with pytest.raises(FescueError, match=words):
        resistors.segments(resistors.DEVICES[1], pieces)


# HAND
def changed(*edits):
    data = spec.load(ROOT / "spec" / "ffota.toml")
    data = copy.deepcopy(data)
    for keys, value in edits:
        where = data
        for key in keys[:-1]:
            where = where[key]
        where[keys[-1]] = value
    return data


def tables():
    if not (TABLES / "nfet_01v8_lvt-tt.npz").is_file():
        pytest.fail(f"{TABLES}: no device tables; 'make tables' builds them before pytest")
    return TABLES


CGG = ("load", "input_cgg")


@pytest.mark.parametrize("edits", [
    [(CGG + ("temps_c",), [-40, 125])],
    [(CGG + ("l_um",), 0.15)], [(CGG + ("l_um",), 8.0)],
    [(CGG + ("vds_v",), 1.8)], [(CGG + ("vsb_v",), 0.0)], [(CGG + ("vsb_v",), 0.8)],
    [(("current", "gmc_gm_over_id"), 38.6)], [(("current", "gmc_gm_over_id"), 0.01)],
])
def test_hand_just_inside(edits):
    assert hand.design(changed(*edits), tables()).a0 > 0


@pytest.mark.parametrize("keys, value, words", [
    (CGG + ("temps_c",), [-40.1, 27], "'load.input_cgg.temps_c[0]' is -40.1 C, outside -40 to 125 C"),
    (CGG + ("temps_c",), [27, 125.1], "'load.input_cgg.temps_c[1]' is 125.1 C, outside -40 to 125 C"),
    (CGG + ("vds_v",), 1.81, "'load.input_cgg.vds_v' is 1.81 V, outside 0 to 1.8 V"),
    (CGG + ("vds_v",), 0, "'load.input_cgg.vds_v' must be above zero"),
    (CGG + ("vsb_v",), -0.01, "'load.input_cgg.vsb_v' is -0.01 V, outside 0 to 1.8 V"),
    (CGG + ("vsb_v",), 1.81, "'load.input_cgg.vsb_v' is 1.81 V, outside 0 to 1.8 V"),
    (("current", "input_gm_over_id"), 38.7, "'current.input_gm_over_id' is 38.7 1/V, outside 0 to 38.66"),
    (("current", "input_gm_over_id"), 0, "'current.input_gm_over_id' must be above zero"),
    (CGG + ("corners",), ["tt", ""], "'load.input_cgg.corners[1]' is an empty name"),
    (CGG + ("temps_c",), [], "'load.input_cgg.temps_c' must not be empty"),
    (CGG + ("corners",), [], "'load.input_cgg.corners' must not be empty"),
])
def test_hand_refuses_before_reading_a_table(tmp_path, keys, value, words):
    with pytest.raises(FescueError, match=re.escape(words)):
        hand.design(changed((keys, value)), tmp_path)


@pytest.mark.parametrize("keys, value, words", [
    (CGG + ("l_um",), 0.149, "'load.input_cgg.l_um' is 0.149 um, outside 0.15 to 8 um"),
    (CGG + ("l_um",), 8.01, "'load.input_cgg.l_um' is 8.01 um, outside 0.15 to 8 um"),
    (CGG + ("vsb_v",), 0.81, "'load.input_cgg.vsb_v' is 0.81 V, outside 0 to 0.8 V"),
    (("current", "gmc_gm_over_id"), 38.7, "'current.gmc_gm_over_id' is 38.7 1/V, outside 0 to 38.66"),
])
def test_hand_refuses_after_reading_the_tables(keys, value, words):
    with pytest.raises(FescueError, match=re.escape(words)):
        hand.design(changed((keys, value)), tables())


# FFBIAS NETLIST AND LAYOUT
@pytest.fixture
def ffbias_spec(tmp_path):
    def write(*edits):
        text = (ROOT / "spec" / "ffbias.toml").read_text()
        for old, new in edits:
            assert old in text
            text = text.replace(old, new, 1)
        path = tmp_path / "ffbias.toml"
        path.write_text(text)
        return path
    return write


PAIR = ("w_um = 5.0\nl_um = 1.0", "w_um = {w}\nl_um = {l}")
MIRROR = ("w_um = 4.0\nl_um = 2.0", "w_um = {w}\nl_um = {l}")


@pytest.mark.parametrize("part, w, l", [
    (PAIR, 0.42, 1.0), (PAIR, 1010, 1.0), (PAIR, 5.0, 0.15), (PAIR, 5.0, 20.2),
    (MIRROR, 4.0, 0.35), (MIRROR, 4.0, 20.2),
])
def test_netlist_takes_sizes_just_inside_the_bins(ffbias_spec, tmp_path, capsys, part, w, l):
    path = ffbias_spec((part[0], part[1].format(w=w, l=l)))
    assert ffbias_cell.main([str(path), str(tmp_path / "ffbias.spice")]) == 0, capsys.readouterr().err


@pytest.mark.parametrize("part, w, l, words", [
    (PAIR, 0.419, 1.0, "'pair.w_um' is 0.419 um, outside 0.42 to 1010 um"),
    (PAIR, 1010.1, 1.0, "'pair.w_um' is 1010.1 um, outside 0.42 to 1010 um"),
    (PAIR, 5.0, 0.149, "'pair.l_um' is 0.149 um, outside 0.15 to 20.2 um"),
    (PAIR, 5.0, 20.21, "'pair.l_um' is 20.21 um, outside 0.15 to 20.2 um"),
    (MIRROR, 4.0, 0.349, "'mirror.l_um' is 0.349 um, outside 0.35 to 20.2 um, the model bins of "
                         "sky130_fd_pr__pfet_01v8_lvt"),
    (MIRROR, 4.0, 20.21, "'mirror.l_um' is 20.21 um, outside 0.35 to 20.2 um"),
])
def test_netlist_refuses_sizes_past_the_bins_and_writes_nothing(ffbias_spec, tmp_path, capsys, part, w, l, words):
    path = ffbias_spec((part[0], part[1].format(w=w, l=l)))
    assert ffbias_cell.main([str(path), str(tmp_path / "ffbias.spice")]) == 2
    assert words in capsys.readouterr().err
    assert not (tmp_path / "ffbias.spice").exists()


@pytest.mark.parametrize("length, allowed", [(0.5, True), (0.49, False)])
def test_netlist_resistor_no_shorter_than_the_kit_draws(ffbias_spec, tmp_path, capsys, length, allowed):
    path = ffbias_spec(("l_um = 19.5", f"l_um = {length}"))
    code = ffbias_cell.main([str(path), str(tmp_path / "ffbias.spice")])
    if allowed:
        assert code == 0
    else:
        assert code == 2
        assert "'resistor.l_um' is 0.49 um, under 0.5 um" in capsys.readouterr().err
        assert not (tmp_path / "ffbias.spice").exists()


@pytest.mark.parametrize("argv", [["", "out.spice"], ["spec/ffbias.toml", ""], [" ", "out.spice"]])
def test_netlist_refuses_an_empty_argument(tmp_path, monkeypatch, capsys, argv):
    monkeypatch.chdir(tmp_path)
    assert ffbias_cell.main(argv) == 2
    assert "is an empty name" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("devices, resistor, right", [
    (20.0, 10.0, 20.0 + 0.8 + 0.6), (10.0, 20.0, 20.0 + 0.3 + 0.8 + 0.6)])
def test_the_ring_takes_in_the_wider_of_the_row_and_r1(devices, resistor, right, monkeypatch):
    from fescue_sizer.layout import rules
    monkeypatch.setattr(rules, "RING_CLEARANCE", 0.8)
    monkeypatch.setattr(rules, "RING_BAND", 0.6)
    monkeypatch.setattr(rules, "RESISTOR_HEAD_MARGIN", 0.3)
    assert ffbias_layout.ring_right(devices, resistor) == pytest.approx(right)


def test_a_long_r1_widens_the_layout_rather_than_stopping_it():
    data = spec.load(ROOT / "spec" / "ffbias.toml")
    data["resistor"]["l_um"] = 100.0
    ffbias_layout.build_script(data, "test")


# EMPTY NAMES OF THE OTHER ENTRIES
def test_an_empty_build_folder_or_pattern_is_refused(capsys):
    from fescue_sizer import runs
    from fescue_sizer.layout import guardring
    assert runs.main(["build/signoff/ffbias", ""]) == 2
    assert "a BUILD_FOLDER given is an empty name" in capsys.readouterr().err
    assert guardring.main(["build/gds/ffota.gds", "--pattern", ""]) == 2
    assert "--pattern is an empty name" in capsys.readouterr().err
