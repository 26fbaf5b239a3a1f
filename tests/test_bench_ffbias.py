import math
import tomllib
from pathlib import Path

import pytest

from fescue_sizer import figures
from fescue_sizer.errors import FescueError

ROOT = Path(__file__).resolve().parent.parent
STARTUP = "benches/ffbias/startup.sp"
IOUT = "benches/ffbias/iout.sp"
VDD = 1.8
VLOAD = 0.7
STEP = 1e-9
RAMP = 1e-6
GAIN = 1e-5


def row(name):
    limits = tomllib.loads((ROOT / "signoff/ffbias.limits.toml").read_text())
    return next(entry for entry in limits["spec"] if entry["name"] == name)


def within(entry, value):
    return entry.get("min", -math.inf) <= value <= entry.get("max", math.inf)


# The node nbias follows VDD through R1 into C1, and G1 sources GAIN * v(nbias) out of IBIAS, as the
# PMOS output does. pbias sits at VDD, so the dead state's .ic finds both nets.
def first_order(tau, *extra, resistance=1e3):
    return "\n".join([
        ".subckt ffbias VDD VSS IBIAS",
        f"R1 VDD nbias {resistance:g}",
        f"C1 nbias VSS {tau / resistance:g}",
        f"G1 VSS IBIAS nbias VSS {GAIN:g}",
        "Rp VDD pbias 1k",
        *extra,
        ".ends ffbias",
    ])


def settling(tau, tramp):
    """1% settling after a linear ramp of tramp into tau: the error left at the ramp's end decays as exp(-t/tau)."""
    left = (tau / tramp) * -math.expm1(-tramp / tau)
    return tau * math.log(100 * left)


def from_rest(tau):
    """1% settling of the step from the dead state, with the supply already up."""
    return tau * math.log(100)


def start_up(bench, cell, tramp):
    return bench(STARTUP, cell, vdd=VDD, vload=VLOAD, tramp=tramp)


def starts(output):
    """The ramp's start, then the dead state's."""
    values = figures.every(output, "t_start_us")
    assert len(values) == 2, output
    return values


# START-UP TIME

def test_hand_figures():
    assert settling(1e-6, STEP) == pytest.approx(4.605e-6, rel=1e-3)
    assert settling(1e-6, RAMP) == pytest.approx(4.146e-6, rel=1e-3)
    assert from_rest(1e-6) == pytest.approx(4.605e-6, rel=1e-3)


@pytest.mark.parametrize("tramp", [STEP, RAMP], ids=["step", "ramp"])
def test_first_order_settling_from_both_states(bench, tramp):
    tau = 1e-6
    output = start_up(bench, first_order(tau), tramp)
    ramp, dead = starts(output)
    assert ramp == pytest.approx(settling(tau, tramp) * 1e6, rel=0.02)
    assert dead == pytest.approx(from_rest(tau) * 1e6, rel=0.02)
    assert "nbias_start_v = 0" in output


@pytest.mark.parametrize("ratio, meets", [(1.02, False), (0.98, True)], ids=["over", "under"])
def test_start_up_limit(bench, ratio, meets):
    limit = row("starts")
    tau = ratio * limit["max"] * 1e-6 / math.log(100)
    measured = starts(start_up(bench, first_order(tau), STEP))
    assert measured == pytest.approx([settling(tau, STEP) * 1e6, from_rest(tau) * 1e6], rel=0.02)
    assert all(within(limit, value) for value in measured) is meets


def assert_failed(output, count=2):
    run = 20.0
    assert output.count("start-up failed") == count
    assert starts(output).count(run) == count
    assert not within(row("starts"), run)


@pytest.mark.parametrize("cell", [
    "\n".join([".subckt ffbias VDD VSS IBIAS", "I1 VSS IBIAS 1n", "Rn nbias VSS 1k", "Rp VDD pbias 1k",
               ".ends ffbias"]),
    first_order(1e-6).replace("G1 VSS IBIAS", "G1 IBIAS VSS"),
], ids=["leakage", "reversed"])
def test_dead_cell_prints_the_run_length(bench, cell):
    assert_failed(start_up(bench, cell, RAMP))


def test_unsettled_cell_prints_the_run_length(bench):
    assert_failed(start_up(bench, first_order(10e-6), RAMP))


# A latch: nbias is pulled to VDD by G2 once it passes about a tenth of VDD. The ramp lifts it
# through C2, but held at 0 V it has nothing to lift it, as a cell without a start-up branch.
LATCH = "\n".join([
    ".subckt ffbias VDD VSS IBIAS",
    "R1 nbias VSS 100k",
    "C1 nbias VSS 1p",
    "C2 VDD nbias 1p",
    "G2 VSS nbias cur='v(VDD)*20u*(1+tanh(50*(v(nbias)-0.1*v(VDD))))/2'",
    "G1 VSS IBIAS nbias VSS 1e-5",
    "Rp VDD pbias 1k",
    ".ends ffbias",
])


def test_cell_that_starts_from_the_ramp_only_fails(bench):
    output = start_up(bench, LATCH, RAMP)
    ramp, dead = starts(output)
    assert within(row("starts"), ramp)
    assert dead == 20.0 and not within(row("starts"), dead)
    assert "start-up failed from the dead state" in output


def test_disturbance_takes_last_crossing(bench):
    tau = 0.5e-6
    delay, rise, width, fall = 6e-6, 10e-9, 1e-6, 2e-6
    pulse = 0.1 * GAIN * VDD
    cell = first_order(tau, f"I2 VSS IBIAS pulse(0 {pulse:g} {delay:g} {rise:g} {fall:g} {width:g} 100u)")
    ramp, dead = starts(start_up(bench, cell, RAMP))
    # The pulse falls from 10% to 1% of the current in nine tenths of its fall.
    last = delay + rise + width + 0.9 * fall
    assert ramp == pytest.approx((last - RAMP) * 1e6, rel=0.02)
    assert dead == pytest.approx(last * 1e6, rel=0.02)
    assert ramp > 2 * settling(tau, RAMP) * 1e6


# OUTPUT AND SUPPLY CURRENT

def source_cell(plus, minus, amps):
    return "\n".join([
        ".subckt ffbias VDD VSS IBIAS",
        f"I1 {plus} {minus} {amps:g}",
        "R1 VDD VSS 18k",
        ".ends ffbias",
    ])


@pytest.mark.parametrize("amps", [20e-6, 40e-6], ids=["20uA", "40uA"])
def test_output_and_supply_current(bench, amps):
    output = bench(IOUT, source_cell("VDD", "IBIAS", amps), vdd=VDD, vload=VLOAD)
    found = figures.read(output, ["ibias_ua", "idd_ua"])
    assert found["ibias_ua"] == pytest.approx(amps * 1e6, rel=0.005)
    assert found["idd_ua"] == pytest.approx(VDD / 18e3 * 1e6, rel=0.005)


def test_swapped_source_reads_negative(bench):
    output = bench(IOUT, source_cell("IBIAS", "VDD", 20e-6), vdd=VDD, vload=VLOAD)
    found = figures.read(output, ["ibias_ua", "idd_ua"])
    assert found["ibias_ua"] == pytest.approx(-20, rel=0.005)
    assert not within(row("current_spread"), found["ibias_ua"])
    assert found["idd_ua"] == pytest.approx(100, rel=0.005)


# READING FIGURES

@pytest.mark.parametrize("text", [
    "t_start_us = 4.1x\nidd_ua = 100\n",
    "t_start_us = 4.1 us\nidd_ua = 100\n",
    "t_start_us = \nidd_ua = 100\n",
    "idd_ua = 100\n",
    "t_start_us = nan\nidd_ua = 100\n",
    "t_start_us = inf\nidd_ua = 100\n",
    "t_start_us = 4.1\nidd_ua = 100\nt_start_us = 4.2\n",
], ids=["garbled", "with_unit", "empty", "missing", "nan", "inf", "twice"])
def test_bad_figures_raise(text):
    with pytest.raises(FescueError):
        figures.read(text, ["t_start_us", "idd_ua"])


@pytest.mark.parametrize("text", ["idd_ua = 1\n", "t_start_us = 2\nt_start_us = x\n", "t_start_us = nan\n"],
                         ids=["missing", "garbled", "nan"])
def test_every_value_of_a_figure_fails_on_bad_output(text):
    with pytest.raises(FescueError):
        figures.every(text, "t_start_us")


def test_every_value_of_a_figure_keeps_the_order():
    assert figures.every("t_start_us = 4.2\nx = 1\nt_start_us = 0.5\n", "t_start_us") == [4.2, 0.5]


def test_clean_figures_read():
    text = "No. of Data Rows : 1\nt_start_us = 4.14641\nidd_ua = 1.0e2\nother = x\n"
    assert figures.read(text, ["t_start_us", "idd_ua"]) == {"t_start_us": 4.14641, "idd_ua": 100.0}
