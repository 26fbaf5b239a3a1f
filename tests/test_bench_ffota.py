import math
import tomllib
from pathlib import Path

import pytest

from fescue_sizer import figures

ROOT = Path(__file__).resolve().parent.parent
STARTUP = "benches/ffota/startup.sp"
VDD, VOCM, CL = 1.8, 0.9, 1e-12
RAMP = 1e-6
RUN = 29.0
BIAS = "\n".join([".subckt ffbias VDD VSS IBIAS", "I1 VDD IBIAS 20u", "R1 VDD VSS 90k", ".ends ffbias"])


def row(name):
    limits = tomllib.loads((ROOT / "signoff/ffota.toml").read_text())
    return next(entry for entry in limits["spec"] if entry["name"] == name)


def within(entry, value):
    return entry.get("min", -math.inf) <= value <= entry.get("max", math.inf)


# Each output follows VOCM through R1 into C1 and the bench's load, so it settles with tau.
# x1p and x1n exist for the dead state's .ic; R2 draws the supply current of a running OTA.
def first_order(tau, outputs="v(VOCM)"):
    capacitance = tau / 1e3 - CL
    return "\n".join([
        BIAS,
        ".subckt ffota VDD VSS INP INN OUTP OUTN VOCM IBIAS",
        f"Bp sp VSS v={outputs}",
        f"Bn sn VSS v={outputs}",
        "R1p sp OUTP 1k",
        "R1n sn OUTN 1k",
        f"C1p OUTP VSS {capacitance:g}",
        f"C1n OUTN VSS {capacitance:g}",
        "R2 VDD VSS 1k",
        "Rd IBIAS VSS 35k",
        "Rx1p x1p VSS 1meg",
        "Rx1n x1n VSS 1meg",
        ".ends ffota",
    ])


def settling(tau, tramp):
    left = (tau / tramp) * -math.expm1(-tramp / tau)
    return tau * math.log(100 * left)


def starts(output):
    values = figures.every(output, "t_start_us")
    assert len(values) == 2, output
    return values


def run(bench, cells):
    return bench(STARTUP, cells, vdd=VDD, vocm=VOCM, vicm=VOCM, cl=CL)


def test_cell_that_starts_from_both_states(bench):
    tau = 1e-6
    output = run(bench, first_order(tau))
    ramp, dead = starts(output)
    assert ramp == pytest.approx(settling(tau, RAMP) * 1e6, rel=0.02)
    assert dead == pytest.approx(tau * math.log(100) * 1e6, rel=0.02)
    assert all(within(row("starts_from_dead_state"), value) for value in (ramp, dead))
    # The dead state held at t = 0
    assert figures.every(output, "x1p_start_v") == [pytest.approx(VDD)]
    assert figures.every(output, "outp_start_v") == [pytest.approx(0, abs=1e-6)]


def test_cell_that_never_starts_prints_the_run_length(bench):
    output = run(bench, first_order(1e-6, outputs="0"))
    assert starts(output) == [RUN, RUN]
    assert not within(row("starts_from_dead_state"), RUN)
    assert "no conducting operating point" in output


def test_cell_that_starts_too_late_fails(bench):
    tau = 5e-6
    ramp, dead = starts(run(bench, first_order(tau)))
    assert dead == pytest.approx(tau * math.log(100) * 1e6, rel=0.02)
    assert not within(row("starts_from_dead_state"), dead)


# x1p keeps its charge for the whole run, and while it sits above half of VDD the outputs are off.
# The ramp leaves it at VSS, but held at VDD it stays, as an OTA without a start-up device.
LATCH = "\n".join([
    BIAS,
    ".subckt ffota VDD VSS INP INN OUTP OUTN VOCM IBIAS",
    "C3 x1p VSS 1p",
    "R3 x1p VSS 1e12",
    "Rx1n x1n VSS 1meg",
    "Bp sp VSS v='v(VOCM)*(1-(1+tanh(50*(v(x1p)-0.5*v(VDD)-0.1)))/2)'",
    "R1p sp OUTP 1k",
    "R1n sp OUTN 1k",
    f"C1p OUTP VSS {1e-9 - CL:g}",
    f"C1n OUTN VSS {1e-9 - CL:g}",
    "R2 VDD VSS 1k",
    "Rd IBIAS VSS 35k",
    ".ends ffota",
])


def test_cell_that_starts_from_the_ramp_only_fails(bench):
    output = run(bench, LATCH)
    ramp, dead = starts(output)
    assert within(row("starts_from_dead_state"), ramp)
    assert dead == RUN and not within(row("starts_from_dead_state"), dead)
    assert "start-up failed from the dead state" in output
