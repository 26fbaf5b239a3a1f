import copy
import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest
import sympy

from fescue_sizer import cli, hand, spec
from fescue_sizer.errors import FescueError

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "ffota.toml"


def table():
    return spec.load(SPEC)


# THE ARTICLE'S CASE
def test_example_reproduces_the_article(capsys):
    figures = hand.run(example_case=True)
    text = capsys.readouterr().out
    assert figures.gmc_from_fu == pytest.approx(62.8e-3, abs=0.05e-3)
    assert figures.gmc_from_zero == pytest.approx(62.7e-3, abs=0.05e-3)
    assert figures.design.ro1 == pytest.approx(3.2e3, rel=0.01)
    assert figures.design.rl == pytest.approx(239, abs=0.5)
    assert figures.a0 == pytest.approx(100, rel=0.01)
    for printed in ("62.8 mS", "62.7 mS", "239 Ohm"):
        assert printed in text
    poles = figures.poles
    assert poles["fpo"] == pytest.approx(100e6, rel=0.01)
    assert poles["fpL"] == pytest.approx(666e6, rel=0.01)
    assert poles["fz2"] == pytest.approx(poles["fpL"], rel=0.01)
    assert poles["fz1"] == pytest.approx(poles["fc"], rel=0.01)


# PROOF 1: SYMPY FROM THE NODAL EQUATIONS
s, gm1, gm2, gmc, ro1, co1, rl, cl, rc, cc = sympy.symbols("s Gm1 Gm2 Gmc Ro1 Co1 RL CL Rc Cc", positive=True)


def transfer():
    vin = 1
    vy, v1, vo = sympy.symbols("vy v1 vo")
    equations = [
        sympy.Eq(s * cc * (vy - vin) + vy / rc, 0),
        sympy.Eq(v1 * (1 / ro1 + s * co1) - gm1 * vin, 0),
        sympy.Eq(vo * (1 / rl + s * cl) - gm2 * v1 - gmc * vy, 0),
    ]
    solution = sympy.solve(equations, [vy, v1, vo], dict=True)[0]
    return sympy.simplify(solution[vo])


def test_transfer_function_is_the_articles():
    h = transfer()
    a0 = gm1 * gm2 * ro1 * rl
    article = a0 * ((rc * cc * gmc * co1 / (gm1 * gm2)) * s**2
                    + (gmc * rc * cc / (gm1 * gm2 * ro1) + rc * cc) * s + 1) / (
        (1 + rl * cl * s) * (1 + ro1 * co1 * s) * (1 + rc * cc * s))
    assert sympy.simplify(h - article) == 0


def test_numerator_factors_under_rc_cc_equal_ro1_co1():
    # The numerator is taken before the substitution, which would cancel its zero against wc.
    numerator, _ = sympy.fraction(sympy.together(transfer()))
    numerator = sympy.factor(numerator.subs(rc, ro1 * co1 / cc))
    factors = sympy.factor_list(sympy.expand(numerator))[1]
    # s is declared positive for the algebra, so the roots are sought in a free symbol
    free = sympy.Symbol("free")
    roots = sympy.solve(numerator.subs(s, free), free)
    expected = {-1 / (ro1 * co1), -gm1 * gm2 / (gmc * co1)}
    assert {sympy.simplify(root) for root in roots} == {sympy.simplify(root) for root in expected}
    assert any(sympy.simplify(factor - (ro1 * co1 * s + 1)) == 0 for factor, _ in factors)


def test_hand_equations_agree_with_the_algebra():
    h = transfer().subs(rc, ro1 * co1 / cc)
    wpl = 1 / (rl * cl)
    wpo = 1 / (ro1 * co1)
    cancelled = sympy.simplify(h.subs(gmc, gm1 * gm2 * rl * cl / co1))
    a0 = gm1 * gm2 * ro1 * rl
    assert sympy.simplify(cancelled - a0 / (1 + s / wpo)) == 0
    gmc_zero = gm1 * gm2 * rl * cl / co1
    assert sympy.simplify(gmc_zero * rl * wpl / wpo - a0) == 0
    values = {gm1: 6.25e-3, gm2: 21e-3, co1: 0.5e-12, cl: 1e-12, rl: 239.0, ro1: 3183.0, cc: 0.5e-12}
    assert hand.gmc_for_zero(6.25e-3, 21e-3, 0.5e-12, 1 / (239.0 * 1e-12)) == pytest.approx(float(gmc_zero.subs(values)), rel=1e-9)
    assert hand.zero2(6.25e-3, 21e-3, 62.8e-3, 0.5e-12) == pytest.approx(float((gm1 * gm2 / (gmc * co1)).subs(values | {gmc: 62.8e-3})), rel=1e-9)


def test_numerator_zeros_agree_with_the_algebra_off_the_condition():
    design = hand.Design(6.25e-3, 21e-3, 62.8e-3, 3183.0, 0.5e-12, 239.0, 1e-12, rc=8e3, cc=0.5e-12)
    numerator, _ = sympy.fraction(sympy.together(transfer()))
    values = {gm1: design.gm1, gm2: design.gm2, gmc: design.gmc, ro1: design.ro1, co1: design.co1,
              rl: design.rl, cl: design.cl, rc: design.rc, cc: design.cc}
    roots = sorted(-complex(root).real for root in sympy.Poly(numerator.subs(values), s).nroots())
    assert hand.numerator_zeros(design) == pytest.approx(roots, rel=1e-6)


# PROOF 2: NGSPICE .PZ ON A MACROMODEL
def macromodel(design, rc_open=False):
    rc_line = "Rc y 0 1e15" if rc_open else f"Rc y 0 {design.rc:.9g}"
    return "\n".join([
        "* test-only VCCS macromodel of the hand figures",
        "Vin in 0 dc 0 ac 1",
        f"Cc in y {design.cc:.9g}",
        rc_line,
        f"G1 0 o1 in 0 {design.gm1:.9g}",
        f"Ro1 o1 0 {design.ro1:.9g}",
        f"Co1 o1 0 {design.co1:.9g}",
        f"G2 0 out o1 0 {design.gm2:.9g}",
        f"Gc 0 out y 0 {design.gmc:.9g}",
        f"RL out 0 {design.rl:.9g}",
        f"CL out 0 {design.cl:.9g}",
    ])


def ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    path = folder / "run.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=60)
    return result.stdout + result.stderr


def pole_zero(design, folder):
    deck = macromodel(design) + "\n.control\nset num_threads=1\npz in 0 out 0 vol pz\nprint all\n.endc\n.end\n"
    output = ngspice(deck, folder)
    found = {"pole": [], "zero": []}
    for kind, real, imaginary in re.findall(r"^(pole|zero)\(\d+\)\s*=\s*(\S+),\s*(\S+)", output, re.M):
        assert abs(float(imaginary)) < 1e-3 * abs(float(real)), output
        found[kind].append(-float(real) / (2 * math.pi))
    assert found["pole"], f"ngspice printed no poles:\n{output}"
    return sorted(found["pole"]), sorted(found["zero"])


@pytest.mark.parametrize("case", ["article", "spec"])
def test_pole_zero_run_agrees_with_hand(case, tmp_path):
    figures = hand.example() if case == "article" else hand.design(table())
    poles, zeros = pole_zero(figures.design, tmp_path)
    expected_poles = sorted([figures.poles["fpo"], figures.poles["fpL"], figures.poles["fc"]])
    expected_zeros = sorted([figures.poles["fz1"], figures.poles["fz2"]])
    assert poles == pytest.approx(expected_poles, rel=0.02)
    assert zeros == pytest.approx(expected_zeros, rel=0.02)


def unity_crossing(design, folder):
    deck = macromodel(design, rc_open=folder.name.endswith("open")) + "\n".join([
        "", ".control", "set num_threads=1", "ac dec 200 1e3 1e11",
        "let mag = abs(v(out))", "meas ac fu when mag=1 fall=1",
        "let phase_deg = 180 / pi * cph(v(out))", "meas ac phase_at_fu find phase_deg at=fu",
        "echo \"fu_hz = $&fu\"", "echo \"phase_deg = $&phase_at_fu\"", ".endc", ".end", ""])
    output = ngspice(deck, folder)
    numbers = dict(re.findall(r"^(fu_hz|phase_deg) = (\S+)$", output, re.M))
    assert set(numbers) == {"fu_hz", "phase_deg"}, output
    return float(numbers["fu_hz"]), float(numbers["phase_deg"])


# R8: Rc opened keeps the feedforward through Cc, so only LVS can catch that fault
def test_rc_open_keeps_fu_and_phase_so_lvs_must_catch_it(tmp_path):
    design = hand.design(table()).design
    normal, opened = tmp_path / "normal", tmp_path / "open"
    normal.mkdir()
    opened.mkdir()
    fu, phase = unity_crossing(design, normal)
    fu_open, phase_open = unity_crossing(design, opened)
    assert fu == pytest.approx(design.gmc / (2 * math.pi * design.cl), rel=0.05)
    assert fu_open == pytest.approx(fu, rel=0.02)
    assert abs(phase_open - phase) < 2


# R7 AND THE MISMATCH CHECK
@pytest.mark.parametrize("ratio", [1.0201, 1 / 1.0201])
def test_gmc_mismatch_just_past_two_percent_stops(ratio):
    with pytest.raises(FescueError, match="Gmc mismatch"):
        hand.check(10e-3, 10e-3 * ratio)
    with pytest.raises(FescueError, match="Gmc mismatch"):
        hand.check(10e-3 * ratio, 10e-3)


@pytest.mark.parametrize("ratio", [1.0199, 1 / 1.0199])
def test_gmc_within_two_percent_passes(ratio):
    hand.check(10e-3, 10e-3 * ratio)


def test_spec_figures_are_consistent():
    figures = hand.design(table())
    d = figures.design
    assert figures.gmc_from_zero == pytest.approx(figures.gmc_from_fu, rel=0.02)
    assert d.rc * d.cc == pytest.approx(d.ro1 * d.co1, rel=1e-9)
    assert figures.poles["fpo"] < figures.poles["fpL"]
    assert figures.a0 == pytest.approx(10 ** (56 / 20), rel=0.02)
    assert figures.extra["supply_worst"] == pytest.approx(figures.extra["supply_typical"] * 1.43)
    assert figures.extra["rccc_over_ro1co1"]["-40"] > 1 > figures.extra["rccc_over_ro1co1"]["125"]


def test_json_written_for_size(tmp_path):
    out = tmp_path / "hand" / "ffota.json"
    hand.run(SPEC, out=out)
    data = json.loads(out.read_text())
    assert set(data["poles_hz"]) == {"fpo", "fpL", "fc", "fz1", "fz2", "fu"}
    assert not list(out.parent.glob("*.part"))


# BAD INPUT
def broken(change):
    data = copy.deepcopy(table())
    change(data)
    return data


@pytest.mark.parametrize("change,key", [
    (lambda d: d["load"].pop("route_pf"), "load.route_pf"),
    (lambda d: d["load"].__setitem__("output_pf", -0.1), "load.output_pf"),
    (lambda d: d["load"]["input_cgg"].pop("device"), "load.input_cgg.device"),
    (lambda d: d["load"]["input_cgg"].__setitem__("l_um", 0), "load.input_cgg.l_um"),
    (lambda d: d["load"]["input_cgg"].__setitem__("corners", []), "load.input_cgg.corners"),
    (lambda d: d["load"]["input_cgg"].__setitem__("corners", ["typical"]), "unknown corner 'typical'"),
    (lambda d: d["rc_temperature"].__setitem__("device", "sky130_fd_pr__res_missing_po"), "res_missing_po"),
    (lambda d: d["targets"].__setitem__("cc_pf", 0), "targets.cc_pf"),
    (lambda d: d["targets"].__setitem__("gm1_ms", "fast"), "targets.gm1_ms"),
    (lambda d: d["targets"]["co1_parasitic_pf"].__setitem__("value", 50.0), "targets.co1_parasitic_pf"),
    (lambda d: d["targets"].__setitem__("a0_db", 20), "targets.a0_db"),
])
def test_bad_spec_names_the_key(change, key):
    with pytest.raises(FescueError, match=re.escape(key)):
        hand.design(broken(change))


def test_missing_device_tables_fail(tmp_path):
    with pytest.raises(FescueError, match="no device table; write it with 'fescue-sizer lut'"):
        hand.design(table(), tables=tmp_path)


def test_cli_bad_input_exits_two_and_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "garbled.toml").write_text("[targets\na0_db = ")
    assert cli.main(["hand", "missing.toml"]) == 2
    assert "no such spec file" in capsys.readouterr().err
    assert cli.main(["hand", "garbled.toml"]) == 2
    assert "not valid TOML" in capsys.readouterr().err
    assert cli.main(["hand"]) == 2
    assert not (tmp_path / "build").exists()
