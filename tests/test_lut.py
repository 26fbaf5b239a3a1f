import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fescue_sizer import cli, files, hand, pdk
from fescue_sizer.errors import FescueError
from fescue_sizer.lut import sweep
from fescue_sizer.lut.table import Table

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "cases" / "nfet_01v8_lvt-tt.npz"
DEVICE = "sky130_fd_pr__nfet_01v8_lvt"
TINY = (ROOT / "tests" / "cases" / "tiny-grid.toml").read_text()


@pytest.fixture(scope="module")
def fixture_table():
    return Table(FIXTURE)


# PROOF 3: THE TABLE AGAINST FRESH SIMULATIONS
# Two sizes off the grid in W, L, VGS, VDS and VSB. Each point also runs with VSB of the wrong
# sign, which shows that the tolerance would catch a deck that applied it forwards.
POINTS = (
    {"w": 7.3, "l": 0.63, "vgs": 0.62, "vds": 0.85, "vsb": 0.3},
    {"w": 23.5, "l": 1.7, "vgs": 0.55, "vds": 1.1, "vsb": 0.5},
)
NOISE_POINT = {"w": 7.3, "l": 0.63, "vgs": 0.6, "vds": 0.9}
# Linear interpolation on the coarse fixture grid leaves up to about 6 % in gm; a factor of 2 or
# a forward VSB moves gm by 55 % or more at these points.
TOLERANCE = 0.10


def instance(name, drain, gate, source, bulk, w, l):
    area = f"{{{w}*0.29}}"
    perimeter = f"{{2*({w}+0.29)}}"
    return (f"x{name} {drain} {gate} {source} {bulk} {DEVICE} l={l} w={w} "
            f"ad={area} as={area} pd={perimeter} ps={perimeter}")


def second_deck(library):
    lines = ["proof 3", f'.lib "{library}" tt', "vs s 0 0"]
    prints = []
    for index, point in enumerate(POINTS):
        for sign, tag in ((-1, "right"), (1, "wrong")):
            name = f"{tag}{index}"
            lines += [instance(name, f"d{name}", f"g{name}", "s", f"b{name}", point["w"], point["l"]),
                      f"vd{name} d{name} 0 {point['vds']}", f"vg{name} g{name} 0 {point['vgs']}",
                      f"vb{name} b{name} 0 {sign * point['vsb']}"]
            prints.append(f"@m.x{name}.m{DEVICE}[gm]")
    # Gate driven for Cgg, drain driven for Cgd and Cdd, at the first point
    point = POINTS[0]
    lines += [instance("gate", "dgate", "ggate", "s", "bgate", point["w"], point["l"]),
              f"vdgate dgate 0 {point['vds']}", f"vggate ggate 0 dc {point['vgs']} ac 1",
              f"vbgate bgate 0 {-point['vsb']}",
              instance("drain", "ddrain", "gdrain", "s", "bdrain", point["w"], point["l"]),
              f"vddrain ddrain 0 dc {point['vds']} ac 1", f"vgdrain gdrain 0 {point['vgs']}",
              f"vbdrain bdrain 0 {-point['vsb']}"]
    # Drain noise seen through a 10 kOhm load, a different path from the table's 1 ohm sense.
    # ngspice's noise analysis needs an AC value on its input source; 0 keeps the AC run clean.
    noise = NOISE_POINT
    lines += [instance("noise", "dnoise", "gnoise", "s", "s", noise["w"], noise["l"]),
              f"vgnoise gnoise 0 dc {noise['vgs']} ac 0", f"vdnoise supply 0 {noise['vds']}",
              "lchoke supply dnoise 1e3", "cblock dnoise mid 1", "rload mid 0 10k noisy=0",
              "iprobe 0 dnoise dc 0 ac 1"]
    lines += [".control", "set num_threads=1", "op",
              *(f"print {vector}" for vector in prints),
              "ac lin 1 1meg 1meg",
              "let cgg = abs(imag(i(vggate))) / (2 * pi * 1e6)",
              "let cgd = abs(imag(i(vgdrain))) / (2 * pi * 1e6)",
              "let cdd = abs(imag(i(vddrain))) / (2 * pi * 1e6)",
              "let zload = abs(v(dnoise))",
              "print cgg cgd cdd zload",
              "noise v(dnoise) vgnoise lin 2 10k 1meg",
              "setplot previous",
              "let noise1meg = onoise_spectrum[1]",
              "print noise1meg",
              ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    folder = tmp_path_factory.mktemp("proof3")
    library = pdk.kit_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    (folder / "proof.sp").write_text(second_deck(library))
    result = subprocess.run(["ngspice", "-b", "proof.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout[-2000:]
    values = {}
    for match in re.finditer(r"^(\S+)\s+=\s+([-+0-9.eE]+)", result.stdout, re.M):
        values[match.group(1)] = float(match.group(2))
    return values


def gm_name(tag, index):
    return f"@m.x{tag}{index}.m{DEVICE}[gm]".lower()


def lookup_gm(table, point):
    return table.value("gm", point["l"], point["vgs"], point["vds"], point["vsb"], 27, w_um=point["w"])


@pytest.mark.parametrize("index", range(len(POINTS)))
def test_gm_agrees_with_a_fresh_operating_point(fixture_table, second, index):
    predicted = lookup_gm(fixture_table, POINTS[index])
    fresh = second[gm_name("right", index)]
    assert predicted == pytest.approx(fresh, rel=TOLERANCE)


@pytest.mark.parametrize("index", range(len(POINTS)))
def test_tolerance_catches_a_factor_of_two_and_a_forward_vsb(fixture_table, second, index):
    predicted = lookup_gm(fixture_table, POINTS[index])
    assert 2 * predicted != pytest.approx(second[gm_name("right", index)], rel=TOLERANCE)
    assert predicted / 2 != pytest.approx(second[gm_name("right", index)], rel=TOLERANCE)
    assert predicted != pytest.approx(second[gm_name("wrong", index)], rel=TOLERANCE)


@pytest.mark.parametrize("name", ["cgg", "cgd", "cdd"])
def test_capacitances_agree_with_an_ac_run(fixture_table, second, name):
    point = POINTS[0]
    predicted = fixture_table.value(name, point["l"], point["vgs"], point["vds"], point["vsb"], 27, w_um=point["w"])
    assert predicted == pytest.approx(second[name], rel=TOLERANCE)


def test_drain_noise_agrees_with_a_loaded_noise_run(fixture_table, second):
    point = NOISE_POINT
    predicted = fixture_table.value("noise_1meg", point["l"], point["vgs"], point["vds"], 0, 27, w_um=point["w"])
    fresh = (second["noise1meg"] / second["zload"]) ** 2
    # A density stored as amplitude rather than power would be off by orders of magnitude
    assert predicted == pytest.approx(fresh, rel=TOLERANCE)


# LOOKUP
def test_lookup_never_extrapolates(fixture_table):
    for where in ({"l": 0.1}, {"l": 5.0}, {"vgs": 1.9}, {"vds": -0.1}, {"vsb": 0.9}, {"temp": 130}):
        point = {"l": 0.5, "vgs": 0.6, "vds": 0.9, "vsb": 0.0, "temp": 27} | where
        with pytest.raises(FescueError, match="outside the table"):
            fixture_table.value("gm", **point)


def test_grid_points_read_back_exactly(fixture_table):
    data = fixture_table.data
    t, l, g, d, b = 1, 2, 12, 4, 1
    expected = float(data["gm"][t, l, g, d, b])
    found = fixture_table.value("gm", data["l"][l], data["vgs"][g], data["vds"][d], data["vsb"][b], data["temp"][t])
    assert found == pytest.approx(expected, rel=1e-6)


def test_width_scales_currents_and_capacitances_only(fixture_table):
    point = {"l": 0.5, "vgs": 0.7, "vds": 0.9}
    assert fixture_table.value("gm", **point, w_um=20) == pytest.approx(2 * fixture_table.value("gm", **point))
    assert fixture_table.value("cgg", **point, w_um=5) == pytest.approx(fixture_table.value("cgg", **point) / 2)
    assert fixture_table.value("vth", **point, w_um=20) == fixture_table.value("vth", **point)
    assert fixture_table.value("id_w", **point, w_um=20) == fixture_table.value("id_w", **point)


@pytest.mark.parametrize("target", [6.0, 12.0, 18.0])
def test_gm_id_inverts_to_vgs(fixture_table, target):
    vgs = fixture_table.vgs_for("gm_id", target, 0.63, 0.9)
    assert fixture_table.gm_id(0.63, vgs, 0.9) == pytest.approx(target, rel=0.03)


def test_id_w_inverts_to_vgs(fixture_table):
    current = fixture_table.value("id_w", 0.63, 0.74, 0.9)
    assert fixture_table.vgs_for("id_w", current, 0.63, 0.9) == pytest.approx(0.74, abs=0.01)


def test_inversion_out_of_reach_fails(fixture_table):
    with pytest.raises(FescueError, match="not reached"):
        fixture_table.vgs_for("gm_id", 60.0, 0.5, 0.9)
    with pytest.raises(FescueError, match="not reached"):
        fixture_table.vgs_for("id_w", 1.0, 0.5, 0.9)
    with pytest.raises(FescueError, match="cannot invert"):
        fixture_table.vgs_for("gds", 1e-6, 0.5, 0.9)


def peaked_table(folder, peak_vgs):
    axes = {"temp": np.array([27.0, 125.0]), "l": np.array([0.5, 1.0]), "vgs": np.arange(0.0, 1.8001, 0.05),
            "vds": np.array([0.9, 1.8]), "vsb": np.array([0.0, 0.4]),
            "noise_vgs": np.array([0.6, 1.2]), "noise_vds": np.array([0.9, 1.8])}
    shape = tuple(axes[axis].size for axis in ("temp", "l", "vgs", "vds", "vsb"))
    vgs = axes["vgs"][None, None, :, None, None]
    id_w = np.broadcast_to(1e-7 * np.exp(2 * vgs), shape)
    gm_id = np.broadcast_to(20 * np.exp(-(vgs - peak_vgs) ** 2 / 0.1), shape)
    arrays = {name: np.ones(shape) for name in sweep.QUANTITIES}
    arrays.update(id_w=id_w, gm=gm_id * id_w * 10.0)
    noise = {name: np.ones((2, 2, 2, 2)) for name in ("noise_10k", "noise_1meg")}
    path = folder / f"peak-{peak_vgs:g}.npz"
    np.savez(path, **axes, **arrays, **noise, device="peaked", corner="tt", w_um=10.0)
    return Table(path)


# The target is met on both sides of the peak; only the strong side is a bias point we want.
@pytest.mark.parametrize("peak_vgs", [0.4, 1.0])
def test_inversion_takes_the_strong_side_of_the_peak(tmp_path, peak_vgs):
    table = peaked_table(tmp_path, peak_vgs)
    strong = peak_vgs + math.sqrt(0.1 * math.log(20 / 15))
    assert table.vgs_for("gm_id", 15.0, 0.7, 1.2) == pytest.approx(strong, abs=0.01)


def test_strong_inversion_has_lower_gm_id_and_higher_ft(fixture_table):
    weak, strong = (fixture_table.vgs_for("gm_id", target, 0.5, 0.9) for target in (18.0, 6.0))
    assert weak < strong
    assert fixture_table.ft(0.5, strong, 0.9) > fixture_table.ft(0.5, weak, 0.9)
    assert fixture_table.gm_gds(0.5, 0.7, 0.9) > 1


def test_unknown_quantity_fails(fixture_table):
    with pytest.raises(FescueError, match="unknown table quantity 'gain'"):
        fixture_table.value("gain", 0.5, 0.7, 0.9)


# TABLE FILES
def test_missing_table_fails(tmp_path):
    with pytest.raises(FescueError, match="no device table"):
        Table(tmp_path / "nfet_01v8-tt.npz")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "garbled.npz"
    path.write_bytes(FIXTURE.read_bytes()[:5000])
    with pytest.raises(FescueError, match="not a readable device table"):
        Table(path)


def test_table_without_a_quantity_fails(tmp_path):
    with np.load(FIXTURE) as data:
        kept = {key: data[key] for key in data.files if key != "cgd"}
    np.savez(tmp_path / "short.npz", **kept)
    with pytest.raises(FescueError, match="lacks cgd"):
        Table(tmp_path / "short.npz")


def test_table_with_a_wrong_shape_fails(tmp_path):
    with np.load(FIXTURE) as data:
        kept = {key: data[key] for key in data.files}
    kept["gm"] = kept["gm"][:, :-1]
    np.savez(tmp_path / "shape.npz", **kept)
    with pytest.raises(FescueError, match="gm has shape"):
        Table(tmp_path / "shape.npz")


def test_fixture_says_how_it_was_written(fixture_table):
    assert str(fixture_table.data["generator"]).startswith("fescue-sizer lut --device nfet_01v8_lvt --corner tt")
    assert str(fixture_table.data["grid"]) == "coarse"


# KIT BINS
def test_bins_cover_the_kit_sizes():
    assert sweep.covered(0.15, 10, sweep.bins("nfet_01v8"))
    assert not sweep.covered(0.15, 10, sweep.bins("pfet_01v8_lvt"))
    assert sweep.covered(0.35, 10, sweep.bins("pfet_01v8_lvt"))
    assert not sweep.covered(0.5, 0.3, sweep.bins("nfet_01v8"))


# SWEEP RUNS ON A TINY GRID
@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tiny")
    (folder / "grids.toml").write_text(TINY)
    grid = sweep.grid("tiny", folder / "grids.toml")
    result = sweep.build("pfet_01v8_lvt", "tt", grid, out=folder / "lut", run_root=folder / "run", keep=True)
    return folder, grid, result


def test_tiny_run_writes_a_pmos_table_and_reports_the_skipped_length(tiny):
    folder, grid, result = tiny
    assert result.path == folder / "lut" / "pfet_01v8_lvt-tt.npz"
    assert result.skipped == ("pfet_01v8_lvt L=0.15 um W=10 um",)
    assert result.model_loads == 1 and result.points == 7 * 4 * 2 * 2
    table = Table(result.path)
    assert list(table.data["l"]) == [0.5, 1.0]
    current = table.data["id_w"][0, 0, :, -1, 0]
    assert np.all(np.diff(current) > 0)
    assert np.all(table.data["noise_1meg"] > 0)
    assert list(folder.joinpath("lut").iterdir()) == [result.path]


def test_raw_file_cut_short_fails(tiny, tmp_path):
    _, grid, result = tiny
    for name, kept in (("dc.raw", 0.5), ("noise.raw", 0.5)):
        for raw in ("dc.raw", "noise.raw"):
            shutil.copy(result.folder / raw, tmp_path / raw)
        data = (tmp_path / name).read_bytes()
        (tmp_path / name).write_bytes(data[:int(len(data) * kept)])
        with pytest.raises(FescueError, match="cut short|cannot be read"):
            sweep.tables("pfet_01v8_lvt", grid, (0.5, 1.0), tmp_path / "dc.raw", tmp_path / "noise.raw")


def test_ngspice_error_fails_and_leaves_no_table(tiny, tmp_path, monkeypatch):
    _, grid, _ = tiny
    render = sweep.render

    def broken(*arguments):
        return render(*arguments).replace("rsense d drain 1 noisy=0", "rsense d drain 1 noisy=0\nxbad d g nosuchcell")

    monkeypatch.setattr(sweep, "render", broken)
    with pytest.raises(FescueError, match="ngspice failed on pfet_01v8_lvt tt"):
        sweep.build("pfet_01v8_lvt", "tt", grid, out=tmp_path / "lut", run_root=tmp_path / "run")
    assert not (tmp_path / "lut").exists() or not list((tmp_path / "lut").iterdir())


# PARTIAL FILES OF KILLED RUNS
def test_next_run_removes_a_stale_part_of_its_table_only(tiny, tmp_path):
    _, grid, _ = tiny
    out = tmp_path / "lut"
    out.mkdir()
    own = files.temporary(out, "pfet_01v8_lvt-tt.npz")
    other = files.temporary(out, "pfet_01v8-tt.npz")
    for path in (own, other):
        path.write_bytes(b"cut short by SIGKILL")
    result = sweep.build("pfet_01v8_lvt", "tt", grid, out=out, run_root=tmp_path / "run")
    assert sorted(path.name for path in out.iterdir()) == sorted([other.name, result.path.name])
    assert other.read_bytes() == b"cut short by SIGKILL"


def test_a_part_of_the_run_that_holds_the_table_stays(tmp_path):
    target = tmp_path / "nfet_01v8_lvt-tt.npz"
    with sweep.claim(target):
        live = files.temporary(tmp_path, target.name)
        with pytest.raises(FescueError, match="another lut run is writing this table"):
            with sweep.claim(target):
                pass
        assert live.exists()
    with sweep.claim(target):
        assert not live.exists()


# BAD INPUT
@pytest.mark.parametrize("device, corner, message", [
    ("nfet_99v9", "tt", "unknown device 'nfet_99v9'"),
    ("nfet_01v8", "typical", "unknown corner 'typical'"),
])
def test_unknown_device_or_corner_fails(device, corner, message):
    with pytest.raises(FescueError, match=message):
        sweep.check(device, corner)


def test_unknown_kit_fails(tiny, tmp_path):
    _, grid, _ = tiny
    with pytest.raises(FescueError, match="unknown kit 'nokit'"):
        sweep.build("nfet_01v8", "tt", grid, out=tmp_path, kit="nokit", run_root=tmp_path / "run")


def test_missing_pdk_root_fails(tiny, tmp_path, monkeypatch):
    _, grid, _ = tiny
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FescueError, match="PDK_ROOT is not set"):
        sweep.build("nfet_01v8", "tt", grid, out=tmp_path, run_root=tmp_path / "run")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("vsb_v = [0.0, 0.4]", "vsb_v = [0.0, -0.4]"), "negative value"),
    (lambda text: text.replace("noise_vds_v = [0.9]\n", ""), "tiny.noise_vds_v' is missing"),
    (lambda text: text.replace("step = 0.3", "step = 0"), "positive step"),
    (lambda text: text.replace("[tiny]", "[tiny"), "not valid TOML"),
])
def test_bad_grid_fails(tmp_path, change, message):
    (tmp_path / "grids.toml").write_text(change(TINY))
    with pytest.raises(FescueError, match=message):
        sweep.grid("tiny", tmp_path / "grids.toml")


def test_cli_bad_input_exits_two_and_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["lut", "--device", "nfet_99v9", "--corner", "tt"]) == 2
    assert "unknown device" in capsys.readouterr().err
    assert cli.main(["lut", "--device", "all", "--corner", "typical"]) == 2
    assert "unknown corner" in capsys.readouterr().err
    assert cli.main(["lut", "--device", "nfet_01v8", "--corner", "tt", "--kit", "nokit"]) == 2
    assert not (tmp_path / "build").exists()


def test_cli_lookup_prints_with_units(capsys):
    assert cli.main(["lookup", "--device", "nfet_01v8_lvt", "--corner", "tt", "--l", "0.5", "--vgs", "0.7",
                     "--tables", str(FIXTURE.parent)]) == 0
    text = capsys.readouterr().out
    for unit in ("gm/ID", "1/V", "gm/gds", "V/V", "Cgg/W", "fF/um", "fT", "GHz"):
        assert unit in text


# WORST INPUT CGG IN HAND
def test_worst_picks_the_largest_in_either_order():
    readings = [(0.21e-12, "tt 27 C"), (0.26e-12, "ss -40 C")]
    assert hand.worst(readings) == (0.26e-12, "ss -40 C")
    assert hand.worst(readings[::-1]) == (0.26e-12, "ss -40 C")
    with pytest.raises(FescueError):
        hand.worst([])


# RATIOS BY NAME
def test_look_up_gives_each_ratio_over_lengths(fixture_table):
    lengths = [0.25, 1.0]
    for ratio in ("gm_gds", "ft", "id_w", "cgg_w"):
        values = fixture_table.look_up(ratio, 12.0, lengths, 0.9)
        assert values.shape == (2,) and np.all(values > 0)
    for index, l in enumerate(lengths):
        vgs = fixture_table.vgs_for("gm_id", 12.0, l, 0.9)
        assert fixture_table.look_up("gm_gds", 12.0, lengths, 0.9)[index] == pytest.approx(
            fixture_table.gm_gds(l, vgs, 0.9))
        assert fixture_table.look_up("cgg_w", 12.0, lengths, 0.9)[index] == pytest.approx(
            fixture_table.value("cgg", l, vgs, 0.9) / fixture_table.width)
    # A longer device has more gain and less speed at the same gm/ID
    gain, speed = (fixture_table.look_up(ratio, 12.0, lengths, 0.9) for ratio in ("gm_gds", "ft"))
    assert gain[1] > gain[0] and speed[1] < speed[0]


def test_look_up_of_an_unknown_ratio_fails(fixture_table):
    with pytest.raises(FescueError, match="unknown ratio 'gain'"):
        fixture_table.look_up("gain", 12.0, [0.5], 0.9)
