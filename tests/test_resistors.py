import math
import shutil
import subprocess

import pytest

from fescue_sizer import figures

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


# MISMATCH
def test_xhigh_po_body_mismatch_matches_the_kit():
    # combined/continuous/models_resistors.spice, line 184: rbody = {rbody0*(1+sw_mm_sky130_fd_pr__res_xhigh_po
    # *mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}, with 4.640e-02 at line 82 of
    # models_global.spice; rbody0 is 2 kOhm a square over leff = l - 0.0592 and weff = w - 0.056.
    spread = resistors.Spread(XHIGH)
    assert spread.relative("rbody", w=0.69, l=31.225) == pytest.approx(0.0464 / math.sqrt(0.69 * 31.225), rel=1e-9)
    assert spread.relative("rbody", w=1.41, l=33.3) == pytest.approx(0.0464 / math.sqrt(1.41 * 33.3), rel=1e-9)
    assert spread.value("rbody", 0, w=0.69, l=31.225) == pytest.approx(2000 * 31.1658 / 0.634, rel=1e-9)


def test_mim_mismatch_matches_the_kit():
    # combined/continuous/models_capacitors.spice, line 106: carea grows each side by sw_cap_mim_dw, 0.15 um at
    # tt, and draws sw_mm_cmim of 4.7e-3 over the root of that area
    spread = resistors.Spread("sky130_fd_pr__cap_mim_m3_1")
    assert spread.relative("carea", w=10, l=10) == pytest.approx(4.7e-3 / 10.15, rel=1e-9)
    assert spread.relative("carea", w=4.255, l=4.255) == pytest.approx(4.7e-3 / 4.405, rel=1e-9)


def test_spread_of_a_missing_parameter_or_device_fails():
    with pytest.raises(FescueError, match="has no parameter rbodyx"):
        resistors.Spread(XHIGH).value("rbodyx", 0, w=1, l=1)
    with pytest.raises(FescueError, match="no subcircuit nokit_res"):
        resistors.Spread("nokit_res")


def test_garbled_mismatch_term_fails(tmp_path, monkeypatch):
    text = kit_models()
    good = "/sqrt(w*l*mult))}"
    assert good in text
    monkeypatch.setenv("PDK_ROOT", str(copied_kit(tmp_path, text.replace(good, "/sqrt(w*l*mult)}"))))
    with pytest.raises(FescueError, match="models_resistors.spice"):
        resistors.Spread(XHIGH).relative("rbody", w=0.69, l=31.225)


# SEGMENTS OF SEVERAL SIZES
def test_segments_of_several_widths_read_back_in_order():
    text = "segment 2 = 3.1E+04\nsegment 1 = 7.35e+04\n"
    assert resistors.segment_resistances(text, 2) == [73500.0, 31000.0]


@pytest.mark.parametrize("text, message", [("segment 1 = 7e4\n", "no resistance for segment 2"),
                                           ("segment 1 = 7e4\nsegment 2 = -5\n", "not a positive number for segment 2"),
                                           ("segment 1 = 7e4\nsegment 2 = nan\n", "no resistance for segment 2")])
def test_segments_missing_or_garbled_fail(text, message):
    with pytest.raises(FescueError, match=message):
        resistors.segment_resistances(text, 2)


def test_segments_agree_with_the_single_segment_run():
    both = resistors.segments(XHIGH, [(0.69, 10.0), (1.41, 33.3)])
    assert both[(0.69, 10.0)] == pytest.approx(resistors.simulated(XHIGH, 0.69, 10.0, (27,))[27], rel=1e-6)
    assert both[(1.41, 33.3)] == pytest.approx(resistors.simulated(XHIGH, 1.41, 33.3, (27,))[27], rel=1e-6)


# NOISE OF A LONE SEGMENT
# A 1 A probe at 1 kHz reads the segment's resistance, and the noise run the segment's own noise
# at the probe, the only other element.
NOISE_LENGTH_UM = 31.225
BOLTZMANN = 1.380649e-23


def segment_noise(tmp_path, device):
    """The segment's noise density and 4kTR of its resistance, both in V/rtHz at 27 C."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    library = resistors.kit_root().joinpath(*COMBINED, "sky130.lib.spice")
    (tmp_path / "segment.sp").write_text("\n".join([
        f"* {device}_0p69 l={NOISE_LENGTH_UM:g} noise",
        f".lib {library} tt",
        "iprobe 0 top dc 0 ac 1",
        f"xsegment top 0 0 {device}_0p69 l={NOISE_LENGTH_UM:g}",
        ".control",
        "set num_threads=1",
        "ac lin 1 1k 1k",
        "let resistance = real(v(top))",
        'echo "resistance = $&resistance"',
        "noise v(top) iprobe lin 1 1k 1k",
        "let density = onoise_spectrum",
        'echo "density = $&density"',
        ".endc",
        ".end",
        "",
    ]))
    result = subprocess.run(["ngspice", "-b", "segment.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        pytest.fail(f"ngspice stopped with exit code {result.returncode}:\n{log}")
    try:
        found = figures.read(log, ["resistance", "density"])
    except FescueError as error:
        pytest.fail(f"{error}:\n{log}")
    return found["density"], math.sqrt(4 * BOLTZMANN * 300.15 * found["resistance"])


# Only the comparison is expected to fail: raises keeps a run that cannot be made a failure
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="R26: ngspice gives res_xhigh_po no thermal noise; listed miss misses:res_xhigh_po_noise")
def test_xhigh_po_noise_is_4ktr(tmp_path):
    density, hand = segment_noise(tmp_path, XHIGH)
    assert density == pytest.approx(hand, rel=0.05)


def test_high_po_noise_is_4ktr(tmp_path):
    density, hand = segment_noise(tmp_path, HIGH)
    assert density == pytest.approx(hand, rel=0.05)
