import shutil

import pytest

from fescue_sizer.errors import FescueError
from fescue_sizer.lut import resistors

HIGH = "sky130_fd_pr__res_high_po"
XHIGH = "sky130_fd_pr__res_xhigh_po"
COMBINED = ("libs.tech", "combined")


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    """One ngspice run a device, shared by the agreement tests."""
    return {device: resistors.compare(device, run_folder=tmp_path_factory.mktemp(device))
            for device in resistors.DEVICES}


# DECLARED COEFFICIENTS
def test_high_po_declared_matches_the_kit():
    # combined/continuous/models_resistors.spice, .model rbody_model in sky130_fd_pr__res_high_po,
    # line 235: tc1 = {tc1sky130_fd_pr__res_generic_pobody} tc2 = {tc2sky130_fd_pr__res_generic_pobody} tnom = 30,
    # with the parameters at lines 79 and 80: 0.514e-3 and 0.122e-5.
    coefficients = resistors.declared(HIGH)
    assert coefficients.tc1 == pytest.approx(0.514e-3, rel=1e-9)
    assert coefficients.tc2 == pytest.approx(0.122e-5, rel=1e-9)
    assert coefficients.tnom == 30
    assert coefficients.path.name == "models_resistors.spice"
    assert coefficients.line == 235
    assert not coefficients.voltage_dependent


def test_xhigh_po_declared_matches_the_kit():
    # combined/continuous/models_resistors.spice, .model resbody in sky130_fd_pr__res_xhigh_po,
    # line 195: tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25,
    # with rs = 2000.0 at line 18 of combined/continuous/parameters_res_nom.spice, so tc1 = -2.47e-3.
    coefficients = resistors.declared(XHIGH)
    assert coefficients.tc1 == pytest.approx(-2.47e-3, rel=1e-9)
    assert coefficients.tc2 == pytest.approx(2.7e-6, rel=1e-9)
    assert coefficients.tnom == 25
    assert coefficients.line == 195
    assert coefficients.voltage_dependent


def test_declared_ratio_is_one_at_the_reference():
    coefficients = resistors.declared(XHIGH)
    assert coefficients.ratio(resistors.REFERENCE) == 1
    assert coefficients.ratio(125) == pytest.approx(0.784, abs=0.001)


# AGREEMENT WITH NGSPICE
def test_high_po_agrees_with_ngspice(rows):
    assert [row.temperature for row in rows[HIGH]] == [-40, 27, 125]
    assert all(row.agrees for row in rows[HIGH]), rows[HIGH]


@pytest.mark.xfail(strict=True, reason="R3: ngspice drops the temperature coefficient of res_xhigh_po; "
                                       "listed miss misses:res_xhigh_po_tc")
def test_xhigh_po_agrees_with_ngspice(rows):
    assert all(row.agrees for row in rows[XHIGH]), rows[XHIGH]


def test_tolerance_edges():
    edge = resistors.TOLERANCE
    for declared in (0.78, 1.06):
        assert resistors.agrees(declared, declared * (1 + 0.99 * edge))
        assert resistors.agrees(declared, declared * (1 - 0.99 * edge))
        assert not resistors.agrees(declared, declared * (1 + 1.01 * edge))
        assert not resistors.agrees(declared, declared * (1 - 1.01 * edge))


# NGSPICE OUTPUT
def test_output_with_capital_exponents_is_read():
    text = "temperature -40\nresistance = 5.097841E+03\ntemperature 125\nresistance = 5.532094e+03\n"
    assert resistors.resistances(text, (-40, 125)) == {-40: 5097.841, 125: 5532.094}


def test_missing_number_fails():
    text = "temperature -40\nresistance = 5.097841e+03\ntemperature 125\nError: singular matrix\n"
    with pytest.raises(FescueError, match="no resistance at 125"):
        resistors.resistances(text, (-40, 125))


def test_failed_ngspice_run_fails(tmp_path):
    deck = "* no such subcircuit\nvsense top 0 1\nxresistor top 0 0 nothing l=10\n.end\n"
    with pytest.raises(FescueError, match="exit code"):
        resistors.run(tmp_path, deck, tmp_path / "spinit", (27,))


# BAD INPUTS
def test_unknown_device_fails():
    with pytest.raises(FescueError, match="no subcircuit sky130_fd_pr__res_missing_po"):
        resistors.declared("sky130_fd_pr__res_missing_po")


def test_unknown_width_fails():
    with pytest.raises(FescueError, match="widths of sky130_fd_pr__res_high_po: 0p35, 0p69"):
        resistors.simulated(HIGH, width_um=0.5)


def test_unknown_kit_fails():
    with pytest.raises(FescueError, match="unknown kit 'nokit'"):
        resistors.declared(HIGH, kit="nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FescueError, match="PDK_ROOT is not set"):
        resistors.declared(HIGH)


def copied_kit(tmp_path, models):
    """Links the kit into tmp_path but for models_resistors.spice, which gets the given text or none."""
    # The library is copied, not linked: ngspice resolves a linked file's includes beside its target.
    source = resistors.kit_root()
    kit = tmp_path / "sky130A"
    folder = kit.joinpath(*COMBINED, "continuous")
    folder.mkdir(parents=True)
    for entry in source.iterdir():
        if entry.name != "libs.tech":
            (kit / entry.name).symlink_to(entry)
    for entry in source.joinpath(*COMBINED).iterdir():
        if entry.name == "sky130.lib.spice":
            shutil.copyfile(entry, folder.parent / entry.name)
        elif entry.name != "continuous":
            (folder.parent / entry.name).symlink_to(entry)
    for entry in source.joinpath(*COMBINED, "continuous").iterdir():
        if entry.name != "models_resistors.spice":
            (folder / entry.name).symlink_to(entry)
    if models is not None:
        (folder / "models_resistors.spice").write_text(models)
    return tmp_path


def kit_models():
    return resistors.kit_root().joinpath(*COMBINED, "continuous", "models_resistors.spice").read_text()


@pytest.mark.parametrize("good, bad, message", [
    ("tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}", "tc1 = {-1.47e-3-5e-7*}",
     "models_resistors.spice:195: cannot evaluate"),
    ("tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}", "tc1 = {-1.47e-3-5e-7*sw_sky130",
     "models_resistors.spice:195: cannot read the line"),
])
def test_garbled_model_file_fails(tmp_path, monkeypatch, good, bad, message):
    text = kit_models()
    assert good in text
    monkeypatch.setenv("PDK_ROOT", str(copied_kit(tmp_path, text.replace(good, bad))))
    with pytest.raises(FescueError, match=message):
        resistors.declared(XHIGH)


def test_missing_model_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(copied_kit(tmp_path, None)))
    with pytest.raises(FescueError, match="models_resistors.spice: model file missing"):
        resistors.declared(HIGH)


def test_copied_kit_reads_like_the_kit(tmp_path, monkeypatch):
    kit = resistors.declared(XHIGH)
    monkeypatch.setenv("PDK_ROOT", str(copied_kit(tmp_path, kit_models())))
    copy = resistors.declared(XHIGH)
    assert (copy.tc1, copy.tc2, copy.tnom) == (kit.tc1, kit.tc2, kit.tnom)


# ngspice reads a card without tnom at 27 C. A large tc2 makes the reference temperature show:
# tnom = 25 moves the simulated ratio at 125 C by about 2 %.
def test_card_without_tnom_reads_like_ngspice(tmp_path, monkeypatch):
    text = kit_models()
    card = "tc2 = {tc2sky130_fd_pr__res_generic_pobody} tnom = 30"
    assert card in text
    ratios = {}
    for name, replacement in (("none", "tc2 = 1e-4"), ("27", "tc2 = 1e-4 tnom = 27"), ("25", "tc2 = 1e-4 tnom = 25")):
        folder = tmp_path / name
        monkeypatch.setenv("PDK_ROOT", str(copied_kit(folder, text.replace(card, replacement))))
        rows = resistors.compare(HIGH, run_folder=folder / "run")
        ratios[name] = [row.simulated for row in rows]
        if name == "none":
            assert resistors.declared(HIGH).tnom == 27
    assert ratios["none"] == pytest.approx(ratios["27"], rel=1e-4)
    assert ratios["25"][2] / ratios["none"][2] - 1 > 0.01
