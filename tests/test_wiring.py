import pytest

from fescue_sizer import wiring
from fescue_sizer.errors import FescueError

NETLIST = """* ffota, extracted by Magic
.subckt ffota VDD VSS INP INN OUTP OUTN VOCM IBIAS
X0 x1p INP tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.1
C0 x1p VDD 4e-13
C1 x1n VDD 3e-13
C2 x1p x1n 1e-15
C3 gffp VSS 1.5e-13
C4 gffn VSS 1.6e-13
C5 OUTP gffn 2e-14
C6 OUTP VSS 1.2e-13
C7 OUTN VSS 1.3e-13
.ends ffota
"""


def write(tmp_path, text, name="ffota.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


# READING
def test_each_capacitor_counts_on_both_its_nets(tmp_path):
    total = wiring.capacitance(write(tmp_path, NETLIST))
    assert total["x1p"] == pytest.approx(401e-15)
    assert total["x1n"] == pytest.approx(301e-15)
    assert total["OUTP"] == pytest.approx(140e-15)
    assert total["gffn"] == pytest.approx(180e-15)
    assert total["VDD"] == pytest.approx(700e-15)


def test_worse_side_either_order(tmp_path):
    for first, second in ((4e-13, 3e-13), (3e-13, 4e-13)):
        text = NETLIST.replace("C0 x1p VDD 4e-13", f"C0 x1p VDD {first}").replace("C1 x1n VDD 3e-13", f"C1 x1n VDD {second}")
        found = wiring.wiring(wiring.capacitance(write(tmp_path, text)))
        assert found["x1"]["worst_f"] == pytest.approx(401e-15)
        assert found["gff"]["worst_f"] == pytest.approx(180e-15)
        assert found["out"]["worst_f"] == pytest.approx(140e-15)


def test_other_cells_are_passed_over(tmp_path):
    text = ".subckt other a b\nC9 x1p VDD 1e-12\n.ends other\n" + NETLIST
    assert wiring.capacitance(write(tmp_path, text))["x1p"] == pytest.approx(401e-15)


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("C3 gffp VSS 1.5e-13", "C3 gffp VSS 1.5fF"), "not a number"),
    (NETLIST.replace("C3 gffp VSS 1.5e-13", "C3 gffp VSS -1.5e-13"), "not a finite positive"),
    (NETLIST.replace("C3 gffp VSS 1.5e-13", "C3 gffp VSS nan"), "not a finite positive"),
    (NETLIST.replace("C3 gffp VSS 1.5e-13", "R3 gffp VSS 12"), "not a capacitor or device line"),
    (NETLIST.replace(".ends ffota\n", ""), "no complete .subckt ffota"),
    (NETLIST.replace(".subckt ffota", ".subckt nokit"), "no complete .subckt ffota"),
    ("".join(line + "\n" for line in NETLIST.splitlines() if not line.startswith("C")), "no extracted capacitor"),
])
def test_garbled_or_cut_netlist_fails(tmp_path, text, message):
    with pytest.raises(FescueError, match=message):
        wiring.capacitance(write(tmp_path, text))


def test_missing_net_fails(tmp_path):
    total = wiring.capacitance(write(tmp_path, NETLIST.replace("C7 OUTN VSS 1.3e-13\n", "")))
    with pytest.raises(FescueError, match="no capacitance on OUTN"):
        wiring.wiring(total)


@pytest.mark.parametrize("read, name, missing", [
    (wiring.capacitance, "ffota.spice", "no extracted netlist"),
    (wiring.read, "wiring.toml", "no wiring figures"),
])
def test_missing_or_binary_input_fails(tmp_path, read, name, missing):
    with pytest.raises(FescueError, match=missing):
        read(tmp_path / name)
    path = tmp_path / name
    path.write_bytes(b"\xff\xfe\x00C0")
    with pytest.raises(FescueError, match="not UTF-8 text"):
        read(path)
    path.write_bytes(b".subckt ffota\n\x00\n")
    with pytest.raises(FescueError, match="holds a NUL byte"):
        read(path)


# THE COMMITTED FIGURES
def test_written_figures_read_back_as_the_worse_side(tmp_path):
    out = tmp_path / "ffota-wiring.toml"
    wiring.write(write(tmp_path, NETLIST), out)
    assert "Written by fescue-sizer wiring ffota" in out.read_text()
    assert wiring.read(out) == pytest.approx({"x1": 401e-15, "x1_miller": 0.0, "gff": 180e-15, "gff_cc": 0.0,
                                              "gff_cz": 20e-15, "gff_cgd": 0.0, "out": 140e-15})


def test_parts_beside_a_drawn_element_take_the_worse_side_either_order(tmp_path):
    for first, second in ((3e-14, 2e-14), (2e-14, 3e-14)):
        text = NETLIST.replace("C7 OUTN VSS 1.3e-13", f"C7 OUTN VSS 1.3e-13\nC8 gffp INN {first}\nC9 INP gffn {second}")
        out = tmp_path / "ffota-wiring.toml"
        wiring.write(write(tmp_path, text), out)
        assert wiring.read(out)["gff_cc"] == pytest.approx(30e-15)


@pytest.fixture
def figures(tmp_path):
    out = tmp_path / "ffota-wiring.toml"
    wiring.write(write(tmp_path, NETLIST), out)
    return out.read_text()


@pytest.mark.parametrize("old, new, message", [
    ("gffn = 180.00\n", "", "gff.gffn is None"),
    ("x1p = 401.00", "x1p = -1.0", "x1.x1p is -1.0"),
    ("x1p = 401.00", "x1p = 'big'", "x1.x1p is 'big'"),
    ("[x1]", "[x1", "not valid TOML"),
])
def test_garbled_figures_fail(tmp_path, figures, old, new, message):
    assert old in figures
    with pytest.raises(FescueError, match=message):
        wiring.read(write(tmp_path, figures.replace(old, new), "wiring.toml"))

