import re
import shutil
import subprocess
from pathlib import Path

import pytest

from fescue_sizer import layout, spec
from fescue_sizer.errors import FescueError
from fescue_sizer.layout import ffbias, magic, rules
from fescue_sizer.layout.magic import Rect, Script

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "ffbias.toml"


def table():
    return spec.load(SPEC)


def read_mag(path):
    layers, current = {}, None
    for line in path.read_text().splitlines():
        match = re.match(r"<< (\w+) >>", line)
        if match:
            current = match.group(1)
        elif line.startswith("rect") and current != "checkpaint":
            x1, y1, x2, y2 = (int(value) / magic.GRID for value in line.split()[1:])
            layers.setdefault(current, []).append(Rect(x1, y1, x2, y2))
    return layers


def extent(rects):
    return (min(r.x1 for r in rects), min(r.y1 for r in rects),
            max(r.x2 for r in rects), max(r.y2 for r in rects))


# GENERATOR GEOMETRY
# Each device kind that the plan uses is drawn again by the kit's generator and its
# diffusion, gate contact and terminal stripes are compared with the model in ffbias.py.
CASES = [
    ("sky130_fd_pr__nfet_01v8", 5.0, 1.0, "top"),
    ("sky130_fd_pr__nfet_01v8", 5.0, 1.0, "bottom"),
    ("sky130_fd_pr__nfet_01v8", 2.0, 0.5, "top"),
    ("sky130_fd_pr__nfet_01v8", 0.5, 2.0, "top"),
    ("sky130_fd_pr__pfet_01v8_lvt", 4.0, 2.0, "top"),
    ("sky130_fd_pr__pfet_01v8_lvt", 4.0, 2.0, "bottom"),
    ("sky130_fd_pr__pfet_01v8", 1.0, 20.0, "top"),
]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    folder = tmp_path_factory.mktemp("devices")
    script = Script("devices", "tests/test_layout_ffbias.py")
    for index, (model, w, l, side) in enumerate(CASES):
        device = ffbias.Mos(f"D{index}", model, w, l, "a", "b", "c", gate_side=side)
        script.place(device.name, model, 0, 0, 0, device.parameters())
    script.place("R1", "sky130_fd_pr__res_high_po_0p69", 0, 0, 0, {"l": 19.5, "guard": 0})
    text = script.finish("devices.gds").replace("save devices", "writeall force")
    (folder / "devices.tcl").write_text(text)
    magic.run(folder / "devices.tcl", folder)
    cells = {}
    for path in folder.glob("sky130_fd_pr__*.mag"):
        body = path.read_text()
        match = re.search(r"string parameters (.*)", body)
        cells[path.name] = (match.group(1) if match else "", read_mag(path))
    return cells


def find(cells, model, w, l, side):
    wanted = f"w {w:g} l {l:g} "
    for name, (parameters, layers) in cells.items():
        top = " topc 1 " in f" {parameters} "
        if name.startswith(model + "_") and parameters.startswith(wanted) and top == (side == "top"):
            return layers
    pytest.fail(f"the generator drew no {model} w={w} l={l} gate {side}")


@pytest.mark.parametrize("model,w,l,side", CASES)
def test_mos_model_matches_generator(drawn, model, w, l, side):
    layers = find(drawn, model, w, l, side)
    device = ffbias.Mos("D", model, w, l, "a", "b", "c", x=0.0, gate_side=side)
    device.top = 0.0
    device.top = -device.origin_y()
    diffusion = [r for name, rects in layers.items() if name.endswith("diff") for r in rects]
    assert extent(diffusion)[1] == pytest.approx(device.bottom, abs=1e-6)
    assert extent(diffusion)[3] == pytest.approx(device.top, abs=1e-6)
    pad = device.pad()
    contact = extent(layers["polycont"])
    assert pad.y1 - 1e-6 <= contact[1] and contact[3] <= pad.y2 + 1e-6
    metal = layers["metal1"]
    for terminal in ("source", "drain"):
        stripe = device.stripe(terminal)
        touching = [r for r in metal if r.x1 >= stripe.x1 - 1e-6 and r.x2 <= stripe.x2 + 1e-6]
        assert touching, f"no metal1 stripe at the {terminal} place"
        assert extent(touching)[0] == pytest.approx(stripe.x1, abs=1e-6)
        assert extent(touching)[2] == pytest.approx(stripe.x2, abs=1e-6)


@pytest.mark.parametrize("model,w,l,side", CASES)
def test_gate_pad_metal_matches_generator(drawn, model, w, l, side):
    layers = find(drawn, model, w, l, side)
    device = ffbias.Mos("D", model, w, l, "a", "b", "c", x=0.0, gate_side=side)
    device.top = 0.0
    device.top = -device.origin_y()
    pad = device.pad()
    metal = [r for r in layers["metal1"] if r.y1 >= pad.y1 - 1e-6 and r.y2 <= pad.y2 + 1e-6]
    assert metal, "no metal1 on the gate pad"
    assert extent(metal) == pytest.approx((pad.x1, pad.y1, pad.x2, pad.y2), abs=1e-6)


def test_resistor_width_matches_generator(drawn):
    layers = [layers for name, (parameters, layers) in drawn.items() if name.startswith("sky130_fd_pr__res_high_po_0p69")]
    assert len(layers) == 1
    head = [r for r in layers[0]["metal1"] if r.y1 > 0]
    assert extent(head)[0] == pytest.approx(-rules.RESISTOR_PAD_HALF_WIDTH, abs=1e-6)
    assert extent(head)[2] == pytest.approx(rules.RESISTOR_PAD_HALF_WIDTH, abs=1e-6)
    body = layers[0]["xpolycontact"] + layers[0]["ppolyres"]
    assert extent(body)[0] == pytest.approx(-rules.RESISTOR_HALF_WIDTH, abs=1e-6)
    assert extent(body)[2] == pytest.approx(rules.RESISTOR_HALF_WIDTH, abs=1e-6)


def test_resistor_head_matches_generator(drawn):
    layers = [layers for name, (parameters, layers) in drawn.items() if name.startswith("sky130_fd_pr__res_high_po_0p69")]
    assert len(layers) == 1
    metal = layers[0]["metal1"]
    top = [r for r in metal if r.y1 > 0]
    assert extent(top)[1] == pytest.approx(19.5 / 2 + rules.RESISTOR_HEAD[0], abs=1e-6)
    assert extent(top)[3] == pytest.approx(19.5 / 2 + rules.RESISTOR_HEAD[1], abs=1e-6)
    heads = layers[0]["xpolycontact"]
    assert extent(heads)[3] == pytest.approx(19.5 / 2 + rules.RESISTOR_HEAD[2], abs=1e-6)


# PLAN
def test_pair_is_common_centroid_with_dummies():
    nmos, startup, pmos, resistor = ffbias.plan(table())
    names = [device.name for device in nmos.devices]
    assert names[0] == "DN1" and names[names.index("M1") + 1:].count("DN2") == 1
    pair = nmos.devices[1:names.index("DN2")]
    assert [device.name for device in pair].count("M1") == 1
    middle = len(pair) // 2
    assert pair[middle].name == "M1"
    assert all(device.name.startswith("M2_") for device in pair[:middle] + pair[middle + 1:])
    assert len(pair[:middle]) == len(pair[middle + 1:])


def test_pair_placement_is_symmetric_about_m1():
    script = ffbias.build_script(table(), "test")
    placed = dict(re.findall(r"^place (\S+) \S+ (-?\d+) ", "\n".join(script.lines), re.M))
    units = sorted(int(placed[name]) for name in placed if name.startswith("M2_"))
    centre = int(placed["M1"])
    assert sum(units) == centre * len(units)
    dummies = sorted(int(placed[name]) for name in ("DN1", "DN2"))
    assert dummies[0] < units[0] and dummies[1] > units[-1]
    assert centre - dummies[0] == dummies[1] - centre


def test_ports_and_probed_nets_are_labelled_on_metal():
    text = layout.script(table(), "spec/ffbias.toml")[1]
    labels = dict(re.findall(r"label (\S+) c (metal\d)", text))
    for name in ("VDD", "VSS", "IBIAS", "nbias", "pbias"):
        assert name in labels, f"{name} has no label on metal"
    ports = re.findall(r"label (\S+) c metal\d\nport make (\d)", text)
    assert ports and sorted(ports, key=lambda port: port[1]) == [("VDD", "1"), ("VSS", "2"), ("IBIAS", "3")]


def test_committed_tcl_is_the_generators_output():
    cell, text = layout.script(table(), "spec/ffbias.toml")
    assert cell == "ffbias"
    assert (ROOT / "layout" / "ffbias.tcl").read_text() == text


# BAD INPUT
def test_off_grid_coordinate_fails():
    assert magic.units(0.005) == 1
    with pytest.raises(FescueError, match="grid"):
        magic.units(0.0025)


def test_single_output_unit_fails():
    data = table()
    data["mirror"]["output_units"] = 1
    with pytest.raises(FescueError, match="output units"):
        ffbias.build_script(data, "test")


def test_pair_too_narrow_for_its_tracks_fails():
    data = table()
    data["pair"]["w_um"] = 2.0
    with pytest.raises(FescueError, match="too narrow"):
        ffbias.build_script(data, "test")


def test_gate_under_the_strip_fails(monkeypatch):
    original = ffbias.plan

    def moved(table_data):
        rows = original(table_data)
        devices = rows[0].devices
        inject = next(device for device in devices if device.name == "MS3")
        devices.remove(inject)
        devices.insert(3, inject)
        return rows

    monkeypatch.setattr(ffbias, "plan", moved)
    with pytest.raises(FescueError, match="under the nbias gate strip"):
        ffbias.build_script(table(), "test")


def test_magic_error_fails(tmp_path):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    (tmp_path / "bad.tcl").write_text("load bad -force\nnosuchcommand 1 2\nquit -noprompt\n")
    with pytest.raises(FescueError, match="magic stopped"):
        magic.run(tmp_path / "bad.tcl", tmp_path)


def test_failed_magic_run_leaves_no_outputs(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "spec").mkdir()
    shutil.copy(SPEC, tmp_path / "spec" / "ffbias.toml")

    def broken(tcl_path, folder, kit="sky130A", timeout=600):
        raise FescueError("magic stopped")

    monkeypatch.setattr(magic, "run", broken)
    with pytest.raises(FescueError):
        layout.build("spec/ffbias.toml", "layout/ffbias.tcl", "build/gds/ffbias.gds")
    assert not (tmp_path / "layout" / "ffbias.tcl").exists()
    assert not (tmp_path / "build" / "gds").exists()


# GENERATOR REFUSALS
# Each text is what the kit's generator printed on stderr when asked for the value named.
REFUSALS = [
    "Resistor length must be >= 0.50 um",
    "Mos length must be >= 0.15 um",
    "Mos length must be >= 0.35 um",
    "Value is not numeric!",
    "NF must be an integer!",
]
GOOD_OUTPUT = """Loading sky130A Device Generator Menu ...
Creating new cell
Diagnostic: Device bounding box e -0.789999982342124 -2.629999941214919 0.789999982342124 2.939999934285879 (um)
   Generating output for cell sky130_fd_pr__nfet_01v8_L6UEWA
Warning:  snap setting is also changing units.  This usage is deprecated
Cell ffbias couldn't be read
No such file or directory
"""


@pytest.mark.parametrize("refusal", REFUSALS)
def test_generator_refusal_is_a_complaint(refusal):
    lines = (GOOD_OUTPUT + refusal + "\n").splitlines()
    assert magic.complaint(lines) == refusal


def test_error_line_is_a_complaint():
    error = 'Error parsing "/tmp/x/ffbias.tcl": the generator drew no R1'
    assert magic.complaint((GOOD_OUTPUT + error).splitlines()) == error


def test_good_output_has_no_complaint():
    assert magic.complaint(GOOD_OUTPUT.splitlines()) is None


def test_first_complaint_is_named_in_either_order():
    error = 'Error parsing "/tmp/x/ffbias.tcl": the generator drew no R1'
    assert magic.complaint([REFUSALS[0], error]) == REFUSALS[0]
    assert magic.complaint([error, REFUSALS[0]]) == error


def test_good_layout_run_has_no_complaint(tmp_path, monkeypatch):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    monkeypatch.chdir(tmp_path)
    (tmp_path / "spec").mkdir()
    shutil.copy(SPEC, tmp_path / "spec" / "ffbias.toml")
    layout.build("spec/ffbias.toml", "layout/ffbias.tcl", "build/gds/ffbias.gds")
    lines = (tmp_path / "build" / "layout" / "ffbias" / "magic.out").read_text().splitlines()
    assert len(lines) > 100
    assert magic.complaint(lines) is None
    assert not [line for line in lines if magic.REFUSAL.search(line)]


def test_refusal_after_stdout_without_newline_stops_run(tmp_path, monkeypatch):
    def finished(command, **options):
        return subprocess.CompletedProcess(command, 0, stdout="Generating output for cell devices",
                                           stderr="Mos length must be >= 0.15 um\n")

    monkeypatch.setattr(magic.subprocess, "run", finished)
    (tmp_path / "devices.tcl").write_text("quit -noprompt\n")
    with pytest.raises(FescueError, match='"Mos length must be >= 0.15 um"'):
        magic.run(tmp_path / "devices.tcl", tmp_path)


def test_short_resistor_stops_build_and_keeps_outputs(tmp_path, monkeypatch):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    monkeypatch.chdir(tmp_path)
    (tmp_path / "spec").mkdir()
    text = SPEC.read_text()
    assert "l_um = 19.5" in text
    (tmp_path / "spec" / "ffbias.toml").write_text(text.replace("l_um = 19.5", "l_um = 0.4"))
    tcl, gds = tmp_path / "layout" / "ffbias.tcl", tmp_path / "build" / "gds" / "ffbias.gds"
    tcl.parent.mkdir(parents=True)
    gds.parent.mkdir(parents=True)
    tcl.write_bytes(b"# earlier layout\n")
    gds.write_bytes(bytes(range(256)))
    with pytest.raises(FescueError) as error:
        layout.build("spec/ffbias.toml", tcl, gds)
    message = str(error.value)
    assert "\n" not in message
    assert '"Resistor length must be >= 0.50 um"' in message
    assert tcl.read_bytes() == b"# earlier layout\n"
    assert gds.read_bytes() == bytes(range(256))
