import random
import shutil

import klayout.db as db
import pytest

from fescue_sizer import cli
from fescue_sizer.errors import FescueError
from fescue_sizer.layout import guardring, magic
from fescue_sizer.layout.guardring import (BAND_REACH, CONTACT_GAP, DIFF, END_GAP, LI1, LICON, MCON, MET1, NSDM,
                                           OPEN_REACH, POLY, PSDM, TAP)
from fescue_sizer.layout.magic import Rect, Script, snap

UNIT = 0.001
BAND = 0.6
WIRE = 0.33
CONTACT = 0.17
PITCH = {LICON: 0.34, MCON: 0.36}
INSET = 0.2


def units(um):
    return round(um / UNIT)


class Drawing:
    """A top cell drawn the way Magic writes one."""

    def __init__(self, top="ffota"):
        self.layout = db.Layout()
        self.layout.dbu = UNIT
        self.top = self.layout.create_cell(top)
        self.nfet = self.layout.create_cell("sky130_fd_pr__nfet_01v8_example")
        self.rect(DIFF, 0.0, 0.0, 1.0, 2.0, self.nfet)
        self.rect(POLY, 0.425, -0.13, 0.575, 2.13, self.nfet)
        self.rect(NSDM, -0.125, -0.125, 1.125, 2.125, self.nfet)

    def rect(self, layer, x1, y1, x2, y2, cell=None):
        box = db.Box(units(x1), units(y1), units(x2), units(y2))
        (cell or self.top).shapes(self.layout.layer(*layer)).insert(box)

    def device(self, name, x, y):
        properties = self.layout.properties_id([[guardring.NAME_PROPERTY, name]])
        self.top.insert(db.CellInstArray(self.nfet.cell_index(), db.Trans(units(x), units(y))), properties)

    def ring(self, x1, y1, x2, y2, missing=(), gap=None, cut=None, cut_width=0.5, open_wire=None, label="VSS",
             band=BAND, implant=PSDM):
        inner = (x1 + band, y1 + band, x2 - band, y2 - band)
        middle = band / 2
        bands = {
            "bottom": (x1, y1, x2, inner[1]),
            "top": (x1, inner[3], x2, y2),
            "left": (x1, inner[1], inner[0], inner[3]),
            "right": (inner[2], inner[1], x2, inner[3]),
        }
        for side, (left, bottom, right, top) in bands.items():
            if side == cut and side in ("bottom", "top"):
                centre = (left + right) / 2
                self.rect(TAP, left, bottom, centre - cut_width / 2, top)
                self.rect(TAP, centre + cut_width / 2, bottom, right, top)
            elif side == cut:
                centre = (bottom + top) / 2
                self.rect(TAP, left, bottom, right, centre - cut_width / 2)
                self.rect(TAP, left, centre + cut_width / 2, right, top)
            else:
                self.rect(TAP, left, bottom, right, top)
            if implant:
                self.rect(implant, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
        # Metal loops along the centre line
        for layer in (LI1, MET1):
            half = WIRE / 2
            pieces = [(x1 + middle - half, y - half, x2 - middle + half, y + half) for y in (y1 + middle, y2 - middle)]
            pieces += [(x - half, y1 + middle, x + half, y2 - middle) for x in (x1 + middle, x2 - middle)]
            if layer == open_wire:
                top = pieces[1]
                centre = (top[0] + top[2]) / 2
                pieces[1:2] = [(top[0], top[1], centre - 0.15, top[3]), (centre + 0.15, top[1], top[2], top[3])]
            for piece in pieces:
                self.rect(layer, *piece)
        # Contact squares, short of the corners
        for layer in (LICON, MCON):
            for side in bands:
                horizontal = side in ("bottom", "top")
                start, end = (inner[0], inner[2]) if horizontal else (inner[1], inner[3])
                across = {"bottom": y1 + middle, "top": y2 - middle, "left": x1 + middle, "right": x2 - middle}[side]
                widening = gap[2] - (PITCH[layer] - CONTACT) if gap and gap[:2] == (layer, side) else 0.0
                squares = self.squares(start + INSET, end - INSET, PITCH[layer], widening)
                left_out = {index % len(squares) for missing_layer, missing_side, index in missing
                            if (missing_layer, missing_side) == (layer, side)}
                for index, along in enumerate(squares):
                    if index in left_out:
                        continue
                    if horizontal:
                        self.rect(layer, along, across - CONTACT / 2, along + CONTACT, across + CONTACT / 2)
                    else:
                        self.rect(layer, across - CONTACT / 2, along, across + CONTACT / 2, along + CONTACT)
        if label:
            self.label(label, (x1 + x2) / 2, y1 + middle)

    @staticmethod
    def squares(start, end, pitch, widening):
        # Magic centres the squares in their strip on the 5 nm grid
        count = int((end - start - CONTACT - widening) / pitch + 1e-9) + 1
        span = (count - 1) * pitch + CONTACT + widening
        first = snap((start + end - span) / 2)
        return [first + pitch * index + widening * (index >= count // 2) for index in range(count)]

    def label(self, name, x, y):
        self.top.shapes(self.layout.layer(68, 5)).insert(db.Text(name, db.Trans(units(x), units(y))))

    def write(self, path):
        self.layout.write(str(path))
        return path


def one_device(tmp_path, **ring):
    drawing = Drawing()
    drawing.ring(0.0, 0.0, 10.0, 8.0, **ring)
    drawing.device("M1P_1", 4.0, 3.0)
    return drawing.write(tmp_path / "ring.gds")


def check(path):
    return guardring.check(path, patterns=("M1P_*",))


def two_groups(tmp_path, rings=("input", "gmc")):
    drawing = Drawing()
    if "input" in rings:
        drawing.ring(0.0, 0.0, 10.0, 8.0)
    if "gmc" in rings:
        drawing.ring(20.0, 0.0, 30.0, 8.0)
    drawing.device("M1P_1", 2.0, 3.0)
    drawing.device("M1N_1", 6.0, 3.0)
    drawing.device("M7P_1", 22.0, 3.0)
    drawing.device("M7N_1", 26.0, 3.0)
    drawing.device("DM1_2", 40.0, 3.0)
    return drawing.write(tmp_path / "ffota.gds")


# GOOD RINGS
def test_good_ring_passes(tmp_path):
    report = check(one_device(tmp_path))
    assert report.passed, report.lines()
    [ring] = report.rings
    assert ring.kind == "P+"
    assert ring.nets == ["VSS"]
    assert ring.devices == ["M1P_1"]
    assert ring.box == pytest.approx((0.0, 0.0, 10.0, 8.0))
    assert report.lines()[-1] == "guard rings: PASS"


def test_two_groups_in_their_rings_pass(tmp_path):
    report = guardring.check(two_groups(tmp_path))
    assert report.passed, report.lines()
    assert [ring.devices for ring in report.rings] == [["M1N_1", "M1P_1"], ["M7N_1", "M7P_1"]]


def test_ring_kind_n_plus_and_no_label(tmp_path):
    report = check(one_device(tmp_path, implant=NSDM, label=None))
    assert report.passed
    assert report.rings[0].kind == "N+"
    assert "no net label" in report.rings[0].line()


def test_rings_round_an_empty_space_pass(tmp_path):
    drawing = Drawing()
    for column in range(3):
        for row in range(3):
            if (column, row) != (1, 1):
                drawing.ring(11.0 * column, 9.0 * row, 11.0 * column + 10.0, 9.0 * row + 8.0)
    drawing.device("M1P_1", 4.0, 3.0)
    report = check(drawing.write(tmp_path / "rings.gds"))
    assert report.passed, report.lines()
    assert len(report.rings) == 8


# GAPS IN A RING
def test_missing_contact_in_a_side_fails(tmp_path):
    report = check(one_device(tmp_path, missing={(LICON, "bottom", 12)}))
    assert not report.passed
    [ring] = report.rings
    [fault] = ring.faults
    assert fault.startswith("licon gap 0.510 um on the bottom side")
    assert report.misses[0].device == "M1P_1"
    assert "1 broken ring" in report.verdict()


def test_missing_mcon_fails(tmp_path):
    report = check(one_device(tmp_path, missing={(MCON, "left", 10)}))
    assert not report.passed
    assert report.rings[0].faults[0].startswith("mcon gap 0.550 um on the left side")


def test_side_without_contacts_fails(tmp_path):
    missing = {(LICON, "right", index) for index in range(40)}
    report = check(one_device(tmp_path, missing=missing))
    assert report.rings[0].faults == ["no licon on the right side"]
    assert not report.passed


@pytest.mark.parametrize("layer, side, index", [(LICON, "bottom", 0), (LICON, "bottom", -1), (MCON, "left", 0),
                                                (MCON, "left", -1)])
def test_missing_end_contact_fails(tmp_path, layer, side, index):
    report = check(one_device(tmp_path, missing={(layer, side, index)}))
    assert not report.passed
    [fault] = report.rings[0].faults
    name, _, width, _, _, _, found_side = fault.split()[:7]
    assert (name, found_side) == ("licon" if layer == LICON else "mcon", side)
    assert float(width) >= INSET + PITCH[layer]


@pytest.mark.parametrize("width, fails", [(END_GAP - 0.01, False), (END_GAP + 0.01, True)])
@pytest.mark.parametrize("at", ["start", "end"])
def test_end_gap_at_the_limit(width, fails, at):
    count = 10
    length = width + (count - 1) * PITCH[LICON] + CONTACT + INSET
    starts = [width + PITCH[LICON] * index for index in range(count)]
    if at == "end":
        starts = [length - start - CONTACT for start in starts]
    middle = -BAND / 2
    contacts = db.Region()
    for start in starts:
        contacts.insert(db.Box(units(start), units(middle - CONTACT / 2), units(start + CONTACT), units(middle + CONTACT / 2)))
    piece = db.Region(db.Box(0, units(-BAND), units(length), 0))
    hole_box = db.Box(0, 0, units(length), units(4.0))
    faults = guardring.contact_faults(piece, "bottom", "licon", contacts, hole_box, UNIT)
    assert bool(faults) == fails, faults
    if fails:
        [fault] = faults
        assert fault.startswith(f"licon gap {width:.3f} um on the bottom side")


def test_gap_just_past_the_limit_fails(tmp_path):
    report = check(one_device(tmp_path, gap=(LICON, "top", CONTACT_GAP + 0.01)))
    assert not report.passed
    assert report.rings[0].faults[0].startswith(f"licon gap {CONTACT_GAP + 0.01:.3f} um on the top side")


def test_gap_just_inside_the_limit_passes(tmp_path):
    report = check(one_device(tmp_path, gap=(LICON, "top", CONTACT_GAP - 0.01)))
    assert report.passed, report.lines()


@pytest.mark.parametrize("intervals", [[(0, 17), (68, 85), (119, 136)], [(0, 17), (51, 68), (119, 136)]])
def test_widest_gap_in_either_order(intervals):
    assert guardring.widest_gap(intervals)[0] == 51


@pytest.mark.parametrize("side", ["bottom", "left"])
def test_tap_cut_open_fails(tmp_path, side):
    report = check(one_device(tmp_path, cut=side))
    assert not report.passed
    [ring] = report.rings
    assert ring.faults[0].startswith("tap open at")
    assert ring.devices == ["M1P_1"]
    assert report.misses[0].device == "M1P_1"


@pytest.mark.parametrize("width", [2 * OPEN_REACH - 0.01, 2 * OPEN_REACH + 0.01])
def test_tap_cut_at_the_open_reach_fails(tmp_path, width):
    report = check(one_device(tmp_path, cut="bottom", cut_width=width))
    assert not report.passed
    assert report.misses[0].device == "M1P_1"
    if width < 2 * OPEN_REACH:
        [ring] = report.rings
        assert ring.faults[0].startswith("tap open at")
    else:
        assert report.rings == []


@pytest.mark.parametrize("band, passes", [(2 * BAND_REACH - 0.2, True), (2 * BAND_REACH + 0.2, False)])
def test_band_at_the_reach(tmp_path, band, passes):
    drawing = Drawing()
    drawing.ring(0.0, 0.0, 20.0, 18.0, band=band)
    drawing.device("M1P_1", 9.0, 8.0)
    report = check(drawing.write(tmp_path / "ring.gds"))
    assert report.passed == passes, report.lines()
    if not passes:
        assert "no licon on the bottom side" in report.rings[0].faults


@pytest.mark.parametrize("layer, name", [(LI1, "li1"), (MET1, "met1")])
def test_open_wire_fails(tmp_path, layer, name):
    report = check(one_device(tmp_path, open_wire=layer))
    assert not report.passed
    assert report.rings[0].faults == [f"{name} open"]


@pytest.mark.parametrize("implants", [(), (PSDM, NSDM)], ids=["none", "mixed"])
def test_tap_without_one_implant_fails(tmp_path, implants):
    drawing = Drawing()
    drawing.ring(0.0, 0.0, 10.0, 8.0, implant=None)
    for index, implant in enumerate(implants):
        drawing.rect(implant, -0.2, -0.2 + 4.1 * index, 10.2, 4.1 * index + 4.1)
    drawing.device("M1P_1", 4.0, 3.0)
    report = check(drawing.write(tmp_path / "ring.gds"))
    assert not report.passed
    [ring] = report.rings
    assert ring.kind == "no implant"
    assert ring.faults == ["neither psdm nor nsdm covers the whole tap"]
    assert report.misses[0].device == "M1P_1"


# RINGS DRAWN BY MAGIC
def paint_ring(script, x1, y1, x2, y2, shortened=0.0):
    inner = Rect(x1 + BAND, y1 + BAND, x2 - BAND, y2 - BAND)
    middle = BAND / 2
    for rect in (Rect(x1, y1, x2, inner.y1), Rect(x1, inner.y2, x2, y2), Rect(x1, inner.y1, inner.x1, inner.y2),
                 Rect(inner.x2, inner.y1, x2, inner.y2)):
        script.paint("psubdiff", rect)
    for layer in ("locali", "metal1"):
        for y in (y1 + middle, y2 - middle):
            script.paint(layer, Rect(x1 + middle - WIRE / 2, y - WIRE / 2, x2 - middle + WIRE / 2, y + WIRE / 2))
        for x in (x1 + middle, x2 - middle):
            script.paint(layer, Rect(x - WIRE / 2, y1 + middle, x + WIRE / 2, y2 - middle))
    for layer in ("psubdiffcont", "viali"):
        for y in (y1 + middle, y2 - middle):
            start = inner.x1 + INSET + (shortened if (layer, y) == ("psubdiffcont", y1 + middle) else 0.0)
            script.paint(layer, Rect(start, y - CONTACT / 2, inner.x2 - INSET, y + CONTACT / 2))
        for x in (x1 + middle, x2 - middle):
            script.paint(layer, Rect(x - CONTACT / 2, inner.y1 + INSET, x + CONTACT / 2, inner.y2 - INSET))


@pytest.fixture(scope="module")
def magic_rings(tmp_path_factory):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    folder = tmp_path_factory.mktemp("rings")
    script = Script("rings", "tests/test_guardring.py")
    # Lengths 45 nm apart over a pitch, so that the squares take every offset in their strips
    for index in range(8):
        paint_ring(script, 6.0 * index, 0.0, 6.0 * index + 4.0 + 0.045 * index, 4.0 + 0.045 * (7 - index))
    paint_ring(script, 0.0, 6.0, 4.0, 10.0, shortened=PITCH[LICON])
    (folder / "rings.tcl").write_text(script.finish("rings.gds"))
    magic.run(folder / "rings.tcl", folder)
    return [ring for ring, _ in guardring.rings(*guardring.read(folder / "rings.gds"))]


def test_rings_drawn_by_magic_pass(magic_rings):
    assert len(magic_rings) == 9
    for ring in magic_rings[:8]:
        assert ring.good, ring.line()
        assert ring.kind == "P+"


def test_ring_drawn_by_magic_without_its_first_licon_fails(magic_rings):
    [fault] = magic_rings[8].faults
    assert fault.startswith("licon gap ")
    assert float(fault.split()[2]) >= INSET + PITCH[LICON]
    assert "um on the bottom side at x 0.600 to" in fault


# DEVICES OUTSIDE
def test_device_outside_the_ring_fails_and_is_named(tmp_path):
    drawing = Drawing()
    drawing.ring(0.0, 0.0, 10.0, 8.0)
    drawing.device("M1P_1", 4.0, 3.0)
    drawing.device("M1P_2", 14.0, 3.0)
    report = check(drawing.write(tmp_path / "ring.gds"))
    assert not report.passed
    assert [miss.device for miss in report.misses] == ["M1P_2"]
    assert "M1P_2 outside every good ring" in report.verdict()
    assert "M1P_2 (M1P_*): 1 of 1 gates in no good guard ring" in report.lines()


@pytest.mark.parametrize("broken", ["inner", "outer"])
def test_device_in_nested_rings_needs_one_good(tmp_path, broken):
    drawing = Drawing()
    gap = {"missing": {(LICON, "bottom", 12)}}
    drawing.ring(0.0, 0.0, 20.0, 16.0, **(gap if broken == "outer" else {}))
    drawing.ring(4.0, 4.0, 16.0, 12.0, **(gap if broken == "inner" else {}))
    drawing.device("M1P_1", 8.0, 6.0)
    report = check(drawing.write(tmp_path / "rings.gds"))
    assert not report.passed
    assert report.misses == []
    assert [ring.good for ring in report.rings] == [broken == "inner", broken == "outer"]
    assert [ring.devices for ring in report.rings] == [["M1P_1"], ["M1P_1"]]
    assert "1 broken ring" in report.verdict()


@pytest.mark.parametrize("kept, outside", [("gmc", ["M1N_1", "M1P_1"]), ("input", ["M7N_1", "M7P_1"])])
def test_missing_ring_names_its_group(tmp_path, kept, outside):
    report = guardring.check(two_groups(tmp_path, rings=(kept,)))
    assert not report.passed
    assert len(report.rings) == 1
    assert [miss.device for miss in report.misses] == outside


def test_pattern_without_instance_fails(tmp_path):
    report = guardring.check(one_device(tmp_path), patterns=("M1P_*", "M9X_*"))
    assert not report.passed
    assert report.unmatched == ["M9X_*"]
    assert "no instance named M9X_*" in report.verdict()


# BAD INPUT
def test_no_gds(tmp_path):
    with pytest.raises(FescueError, match="no such GDS file"):
        check(tmp_path / "none.gds")


@pytest.mark.parametrize("content", [random.Random(7).randbytes(4096), b""], ids=["random", "empty"])
def test_garbled_gds(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(FescueError, match="klayout can't read it"):
        check(path)


def test_truncated_gds(tmp_path):
    path = one_device(tmp_path)
    path.write_bytes(path.read_bytes()[:300])
    with pytest.raises(FescueError, match="klayout can't read it"):
        check(path)


def test_several_top_cells(tmp_path):
    drawing = Drawing()
    drawing.ring(0.0, 0.0, 10.0, 8.0)
    drawing.device("M1P_1", 4.0, 3.0)
    drawing.layout.create_cell("other")
    with pytest.raises(FescueError, match="2 top cells"):
        check(drawing.write(tmp_path / "ring.gds"))


def test_no_top_cell(tmp_path):
    layout = db.Layout()
    path = tmp_path / "none.gds"
    layout.write(str(path))
    with pytest.raises(FescueError, match="0 top cells"):
        check(path)


# COMMANDS
def test_module_exit_codes(tmp_path, capsys):
    good = one_device(tmp_path)
    assert guardring.main([str(good), "--pattern", "M1P_*"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "guard rings: PASS"
    assert guardring.main([str(good)]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("guard rings: FAIL (no instance named M1N_*")
    assert guardring.main([str(tmp_path / "none.gds")]) == 2
    error = capsys.readouterr().err
    assert error.startswith("fescue-sizer: error: ") and len(error.splitlines()) == 1


def test_command_reads_the_built_gds(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["guardring", "ffota"]) == 2
    assert "build/gds/ffota.gds: no such GDS file" in capsys.readouterr().err
    (tmp_path / "build/gds").mkdir(parents=True)
    two_groups(tmp_path / "build/gds")
    assert cli.main(["guardring", "ffota"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "guard rings: PASS"
    other = two_groups(tmp_path, rings=("input",))
    assert cli.main(["guardring", "ffota", "--gds", str(other)]) == 1
    assert "M7P_1 outside every good ring" in capsys.readouterr().out


def test_command_unknown_cell(capsys):
    assert cli.main(["guardring", "nocell"]) == 2
    assert "nocell" in capsys.readouterr().err
