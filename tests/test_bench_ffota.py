import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from fescue_sizer import figures, pdk
from fescue_sizer.errors import FescueError
from fescue_sizer.lut import resistors

ROOT = Path(__file__).resolve().parent.parent
STARTUP = "benches/ffota/startup.sp"
VDD, VOCM, CL = 1.8, 0.9, 1e-12
RAMP = 1e-6
RUN = 29.0
BIAS = "\n".join([".subckt ffbias VDD VSS IBIAS", "I1 VDD IBIAS 20u", "R1 VDD VSS 90k", ".ends ffbias"])
# The benches start these nets near their operating point, so every stand-in must hold them
STARTED = ["Rocm ocm VSS 1g", "Rvbff vbff VSS 1g", "Rgffp gffp VSS 1g", "Rgffn gffn VSS 1g"]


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


# LOOP: MACROMODELS WITH HAND-WORKED LOOP GAINS
# G1 turns the differential input into a current, the first pole is R1 C1 at node a, and the
# optional second pole R2 C2 sits at node b. E sources give each output half of b about VOCM
# through 1 ohm, and 1 Gohm at each input gives the current probe a load to see.
LOOP = "benches/ffota/loop.sp"


def amplifier(gain, first_hz, second_hz=None, norton=False):
    lines = [BIAS, ".subckt ffota VDD VSS INP INN OUTP OUTN VOCM IBIAS",
             f"G1 VSS a INP INN {gain / 1e3:g}", "R1 a VSS 1k", f"C1 a VSS {1 / (2 * math.pi * 1e3 * first_hz):g}"]
    if norton:
        # Current outputs into 1 kOhm to VOCM, and inputs of 1 kOhm to VOCM: each output node sees
        # 500 Ohm, the second pole is that with the bench's load, and neither injection alone
        # gives the loop gain
        lines += ["Gp VSS OUTP a VSS 0.5m", "Gn OUTN VSS a VSS 0.5m", "Rp OUTP VOCM 1k", "Rn OUTN VOCM 1k",
                  "Rip INP VOCM 1k", "Rin INN VOCM 1k", "R3 VDD VSS 10k", "Rd IBIAS VSS 35k", *STARTED, ".ends ffota"]
        return "\n".join(lines)
    if second_hz:
        lines += ["G2 VSS b a VSS 1e-3", "R2 b VSS 1k", f"C2 b VSS {1 / (2 * math.pi * 1e3 * second_hz):g}"]
    else:
        lines += ["Eb b VSS a VSS 1"]
    lines += ["Ep sp VOCM b VSS 0.5", "En sn VOCM b VSS -0.5", "Rp sp OUTP 1", "Rn sn OUTN 1",
              "Rip INP VSS 1g", "Rin INN VSS 1g", "R3 VDD VSS 10k", "Rd IBIAS VSS 35k", *STARTED, ".ends ffota"]
    return "\n".join(lines)


def hand_loop(gain, first_hz, second_hz=None):
    """DC gain, gain at 10 MHz, unity-gain frequency and phase margin of gain / ((1 + s/p1)(1 + s/p2))."""
    def magnitude(f):
        value = gain / math.hypot(1, f / first_hz)
        return value / math.hypot(1, f / second_hz) if second_hz else value

    low, high = first_hz, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    ugf = math.sqrt(low * high)
    phase = math.degrees(math.atan(ugf / first_hz) + (math.atan(ugf / second_hz) if second_hz else 0))
    return {"dc_gain_db": 20 * math.log10(gain), "gain_10meg_db": 20 * math.log10(magnitude(10e6)),
            "ugf_mhz": ugf / 1e6, "pm_deg": 180 - phase}


@pytest.mark.parametrize("gain, first_hz, second_hz, norton", [
    (1000, 100e3, None, False),
    (3000, 50e3, 80e6, False),
    (1000, 100e3, 1 / (2 * math.pi * 500 * CL), True),
], ids=["single_pole", "two_pole_low_margin", "current_outputs"])
def test_loop_gain_of_known_amplifiers(bench, gain, first_hz, second_hz, norton):
    output = bench(LOOP, amplifier(gain, first_hz, second_hz, norton), vdd=VDD, vocm=VOCM, vicm=VOCM, cl=CL)
    found = figures.read(output, ["dc_gain_db", "gain_10meg_db", "ugf_mhz", "pm_deg"])
    # The current outputs see 1 kOhm in parallel with the other side's 1 kOhm input: half the gain
    hand = hand_loop(gain / 2 if norton else gain, first_hz, second_hz)
    assert found["dc_gain_db"] == pytest.approx(hand["dc_gain_db"], abs=0.1)
    assert found["gain_10meg_db"] == pytest.approx(hand["gain_10meg_db"], abs=0.1)
    assert found["ugf_mhz"] == pytest.approx(hand["ugf_mhz"], rel=0.02)
    assert found["pm_deg"] == pytest.approx(hand["pm_deg"], abs=1.0)


def test_low_margin_fails_its_row():
    hand = hand_loop(3000, 50e3, 80e6)
    assert hand["pm_deg"] < 45
    assert not within(row_of("ffota.limits", "phase_margin"), hand["pm_deg"])
    assert within(row_of("ffota.limits", "phase_margin"), hand_loop(1000, 100e3)["pm_deg"])


# A pole in the right half plane: node a holds a negative conductance, and G1 is turned round so
# that the loop gain stays A at DC. T = A / (1 - s/p) leads by atan(f/p), so the unwrapped margin
# is 180 plus nearly 90 degrees.
def right_half_plane(gain, pole_hz):
    cells = amplifier(gain, pole_hz)
    return (cells.replace(f"G1 VSS a INP INN {gain / 1e3:g}", f"G1 a VSS INP INN {gain / 1e3:g}")
            .replace("R1 a VSS 1k", "Gr1 VSS a a VSS 1m"))


@pytest.mark.parametrize("gain", [1000, 300])
def test_margin_past_180_is_wrapped(bench, gain):
    pole = 100e3
    output = bench(LOOP, right_half_plane(gain, pole), vdd=VDD, vocm=VOCM, vicm=VOCM, cl=CL)
    found = figures.read(output, ["ugf_mhz", "pm_deg"])
    lead = math.degrees(math.atan(math.sqrt(gain ** 2 - 1)))
    assert found["ugf_mhz"] == pytest.approx(pole * math.sqrt(gain ** 2 - 1) / 1e6, rel=0.02)
    assert found["pm_deg"] == pytest.approx(180 + lead - 360, abs=1.0)
    assert not within(row_of("ffota.limits", "phase_margin"), found["pm_deg"])


def row_of(name, row_name):
    limits = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    return next(entry for entry in limits["spec"] if entry["name"] == row_name)


# NOISE: A RESISTOR OF KNOWN 4kTR AT EACH INPUT
NOISE = "benches/ffota/noise.sp"
BOLTZMANN = 1.380649e-23


def noisy(resistance):
    return "\n".join([BIAS, ".subckt ffota VDD VSS INP INN OUTP OUTN VOCM IBIAS",
                      f"Rp INP a {resistance:g}", f"Rn INN b {resistance:g}",
                      "Ep OUTP VOCM a b 50", "En OUTN VOCM b a 50",
                      "R3 VDD VSS 10k", "Rd IBIAS VSS 35k", *STARTED, ".ends ffota"])


@pytest.mark.parametrize("resistance", [10e3, 40e3])
def test_noise_of_two_known_resistors(bench, resistance):
    output = bench(NOISE, noisy(resistance), vdd=VDD, vocm=VOCM, vicm=VOCM, cl=CL)
    found = figures.read(output, ["vn_1meg_nv", "vn_10k_nv"])
    # Each input resistor adds 4kTR of its own at 27 C, and the two are uncorrelated
    hand = math.sqrt(2 * 4 * BOLTZMANN * 300.15 * resistance) * 1e9
    assert found["vn_1meg_nv"] == pytest.approx(hand, rel=0.01)
    assert found["vn_10k_nv"] == pytest.approx(hand, rel=0.01)


# Rc is noiseless here and vbff held at VSS, so only what the bench adds across Rc reaches the
# output, which senses the inputs and the two ends of Rc alike.
def sensing_rc(rc, library=None):
    return "\n".join([*([f".lib {library} tt"] if library else []), BIAS,
                      ".subckt ffota VDD VSS INP INN OUTP OUTN VOCM IBIAS", *rc, "Vhold vbff VSS 0",
                      "Epins pins VSS INP INN 1", "Esense sense pins gffp gffn 1",
                      "Ep OUTP VOCM sense VSS 50", "En OUTN VOCM VSS sense 50",
                      "R3 VDD VSS 10k", "Rd IBIAS VSS 35k", *STARTED, ".ends ffota"])


def noiseless_rc(resistance):
    return [f"Rcp gffp vbff {resistance:g} noisy=0", f"Rcn gffn vbff {resistance:g} noisy=0"]


def rc_hand(resistance):
    # Each side of Rc adds 4kTR of its own at 27 C, and the two are uncorrelated
    return math.sqrt(2 * 4 * BOLTZMANN * 300.15 * resistance) * 1e9


@pytest.mark.parametrize("resistance", [10e3, 40e3])
def test_noise_of_a_noiseless_rc(bench, resistance):
    output = bench(NOISE, sensing_rc(noiseless_rc(resistance)), vdd=VDD, vocm=VOCM, vicm=VOCM, cl=CL)
    found = figures.read(output, ["vn_1meg_nv", "vn_10k_nv"])
    assert found["vn_1meg_nv"] == pytest.approx(rc_hand(resistance), rel=0.01)
    assert found["vn_10k_nv"] == pytest.approx(rc_hand(resistance), rel=0.01)


@pytest.mark.parametrize("resistance", [10e3, 40e3])
def test_noise_without_rc_leaves_out_the_noiseless_rc(bench, resistance):
    output = bench(NOISE, sensing_rc(noiseless_rc(resistance)), vdd=VDD, vocm=VOCM, vicm=VOCM, cl=CL)
    found = figures.read(output, ["vn_1meg_without_rc_nv", "vn_10k_without_rc_nv"])
    assert found["vn_1meg_without_rc_nv"] < 0.05 * rc_hand(resistance)
    assert found["vn_10k_without_rc_nv"] < 0.05 * rc_hand(resistance)


@pytest.mark.parametrize("width, length, count", [(0.69, 31.225, 1), (2.85, 34.23, 4)], ids=["one_0p69", "four_2p85"])
def test_noise_of_kit_rc_segments(bench, width, length, count):
    device = "sky130_fd_pr__res_xhigh_po"
    model = f"{device}_{width:.2f}".replace(".", "p")
    resistance = count * resistors.simulated(device, width, length, (27,), "tt", None, "sky130A")[27]
    library = pdk.kit_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    segments = []
    for side in ("p", "n"):
        nets = [f"gff{side}"] + [f"rc{side}_{index}" for index in range(1, count)] + ["vbff"]
        segments += [f"XRC{side.upper()}_{index} {nets[index]} {nets[index + 1]} VSS {model} l={length:g}"
                     for index in range(count)]
    output = bench(NOISE, sensing_rc(segments, library), vdd=VDD, vocm=VOCM, vicm=VOCM, cl=CL)
    found = figures.read(output, ["vn_1meg_nv", "vn_10k_nv"])
    # The heads count twice and the DC run reads the segment at 1 V, each well inside 5 %
    assert found["vn_1meg_nv"] == pytest.approx(rc_hand(resistance), rel=0.05)
    assert found["vn_10k_nv"] == pytest.approx(rc_hand(resistance), rel=0.05)


# POLES AND ZEROS: TWO POLES AND ONE ZERO
# The input drives node a through G1 into R1 C1 and node b through G3 directly; a drives b through
# G2; b holds R2 C2. The transfer is R2 (G1 G2 R1 / (1 + s R1 C1) + G3) / (1 + s R2 C2), whose zero
# lies at p1 (1 + G1 G2 R1 / G3).
PZ = "benches/ffota/pz.sp"


def poles_and_zero(first_hz, second_hz, forward):
    return "\n".join([BIAS, ".subckt ffota VDD VSS INP INN OUTP OUTN VOCM IBIAS",
                      "G1 VSS a INP INN 1m", "R1 a VSS 1k", f"C1 a VSS {1 / (2 * math.pi * 1e3 * first_hz):g}",
                      "G2 VSS b a VSS 1m", f"G3 VSS b INP INN {forward:g}",
                      "R2 b VSS 1k", f"C2 b VSS {1 / (2 * math.pi * 1e3 * second_hz):g}",
                      "Ep OUTP VOCM b VSS 0.5", "En OUTN VOCM b VSS -0.5",
                      "R3 VDD VSS 10k", "Rd IBIAS VSS 35k", *STARTED, ".ends ffota"])


def test_poles_and_zero_of_a_known_amplifier(bench, tmp_path, monkeypatch):
    import os
    import subprocess
    import sys
    first, second, forward = 1e6, 50e6, 0.1e-3
    output = bench(PZ, poles_and_zero(first, second, forward), vdd=VDD, vocm=VOCM, vicm=VOCM, cl=CL)
    (tmp_path / "run.log").write_text(output)
    result = subprocess.run([sys.executable, "-m", "fescue_sizer.benches.pz"], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT / "src")))
    assert result.returncode == 0, result.stderr
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines() if " = " in line}
    assert found["pole1_hz"] == pytest.approx(first, rel=0.01)
    assert found["pole2_hz"] == pytest.approx(second, rel=0.01)
    assert found["zero1_hz"] == pytest.approx(first * (1 + 1e-3 * 1e-3 * 1e3 / forward), rel=0.01)
    assert "zero2_hz" not in found


def ac_log(frequencies, values, extra=()):
    lines = [f"ac {frequency:.6g} {value.real:.6g} {value.imag:.6g}" for frequency, value in zip(frequencies, values)]
    return "\n".join([*extra, *lines, f"ac_points = {len(lines)}", "cin_ff = 812.5", ""])


def doublet(frequencies):
    """A DC gain of 600 over a pole at 500 kHz, a doublet of a pole at 700 kHz and a zero at 650 kHz,
    and a pole at 40 MHz."""
    s = 2j * math.pi * np.asarray(frequencies)
    return 600 * (1 + s / (2 * math.pi * 650e3)) / (
        (1 + s / (2 * math.pi * 500e3)) * (1 + s / (2 * math.pi * 700e3)) * (1 + s / (2 * math.pi * 40e6)))


FREQUENCIES = np.geomspace(100, 1e10, 161)


def test_fit_finds_a_doublet_within_two_percent(tmp_path):
    from fescue_sizer.benches import pz
    path = tmp_path / "run.log"
    path.write_text(ac_log(FREQUENCIES, doublet(FREQUENCIES)))
    _, frequencies, values = pz.read_log(path)
    poles, zeros, gain, _ = pz.table(frequencies, values)
    poles, zeros = pz.uncancelled(pz.within_table(poles), pz.within_table(zeros))
    assert [abs(pole) for pole in poles] == pytest.approx([500e3, 700e3, 40e6], rel=0.02)
    assert [abs(zero) for zero in zeros] == pytest.approx([650e3], rel=0.02)
    assert gain == pytest.approx(600, rel=0.02)
    pz.check(frequencies, values, poles, zeros, gain)


@pytest.mark.parametrize("scale, passes", [(10 ** (0.45 / 20), True), (10 ** (0.55 / 20), False),
                                           (10 ** (-0.45 / 20), True), (10 ** (-0.55 / 20), False)])
def test_table_just_either_side_of_the_check(scale, passes):
    from fescue_sizer.benches import pz
    poles = [complex(-500e3, 0), complex(-700e3, 0), complex(-40e6, 0)]
    zeros = [complex(-650e3, 0)]
    values = doublet(FREQUENCIES)
    if passes:
        pz.check(FREQUENCIES, values, poles, zeros, 600 * scale)
    else:
        with pytest.raises(FescueError, match="dB and .* degrees off the run"):
            pz.check(FREQUENCIES, values, poles, zeros, 600 * scale)


@pytest.mark.parametrize("order", [1, -1])
def test_only_a_pole_and_zero_that_cancel_leave_the_table(order):
    from fescue_sizer.benches import pz
    poles = [complex(-500e3, 0), complex(-700e3, 0), complex(-40e6, 0), complex(-2e6, 0)][::order]
    zeros = [complex(-650e3, 0), complex(-2e6 * (1 + 0.5 * pz.CANCELLED), 0)][::order]
    kept_poles, kept_zeros = pz.uncancelled(poles, zeros)
    assert sorted(abs(pole) for pole in kept_poles) == [500e3, 700e3, 40e6]
    assert [abs(zero) for zero in kept_zeros] == [650e3]
    # Just past the limit the pair is kept
    zeros = [complex(-650e3, 0), complex(-2e6 * (1 + 2 * pz.CANCELLED), 0)][::order]
    assert len(pz.uncancelled(poles, zeros)[0]) == 4


def test_a_table_without_a_pole_the_run_shows_fails():
    from fescue_sizer.benches import pz
    with pytest.raises(FescueError, match="off the run"):
        pz.check(FREQUENCIES, doublet(FREQUENCIES), [complex(-500e3, 0), complex(-40e6, 0)],
                 [complex(-650e3, 0)], 600)


def test_a_response_that_no_fit_meets_fails():
    from fescue_sizer.benches import pz
    noise = np.random.default_rng(7)
    values = doublet(FREQUENCIES) * (1 + 0.05 * noise.standard_normal(len(FREQUENCIES)))
    with pytest.raises(FescueError, match="no fit of up to 24 poles comes within"):
        pz.table(FREQUENCIES, values)


def test_a_log_that_shows_the_iteration_limit_fails(tmp_path):
    from fescue_sizer.benches import pz
    path = tmp_path / "run.log"
    path.write_text(ac_log(FREQUENCIES, doublet(FREQUENCIES),
                           ["Warning: Pole-zero iteration limit reached; giving up after 471 trials"]))
    with pytest.raises(FescueError, match="iteration limit"):
        pz.read_log(path)


# MISMATCH BENCHES: MACROMODELS WITH PLANTED ASYMMETRY
# G1 and G2 turn each input into a current at node a, with a planted difference between them;
# G3 and G4 add each supply's share against the true ground, and Vos a planted input offset, x
# sitting offset above INP. a holds 1 Mohm and 1.6 pF, a single pole at 100 kHz under a DC gain of 1000.
def planted(mismatch=0.0, vdd=0.0, vss=0.0, offset=0.0):
    return "\n".join([BIAS, ".subckt ffota VDD VSS INP INN OUTP OUTN VOCM IBIAS",
                      f"Vos x INP {offset:g}",
                      f"G1 VSS a x VSS {1e-3 * (1 + mismatch / 2):g}",
                      f"G2 a VSS INN VSS {1e-3 * (1 - mismatch / 2):g}",
                      f"G3 VSS a VDD 0 {vdd:g}",
                      f"G4 VSS a VSS 0 {vss:g}",
                      "R1 a VSS 1meg", "C1 a VSS 1.6p",
                      "Ep OUTP VOCM a VSS 0.5", "En OUTN VOCM a VSS -0.5",
                      "R3 VDD VSS 10k", "Rd IBIAS VSS 35k", *STARTED, ".ends ffota"])


def mismatch_run(bench, deck, cells):
    return bench(deck, cells, vdd=VDD, vocm=VOCM, vicm=VOCM, cl=CL)


@pytest.mark.parametrize("mismatch", [1e-3, -1e-3, 1e-2])
def test_cmrr_of_a_planted_gm_mismatch(bench, mismatch):
    found = figures.read(mismatch_run(bench, "benches/ffota/cmrr.sp", planted(mismatch=mismatch)), ["cmrr_1meg_db"])
    # The common mode reaches a through the difference of G1 and G2 alone: CMRR = 1 / mismatch
    assert found["cmrr_1meg_db"] == pytest.approx(20 * math.log10(1 / abs(mismatch)), abs=0.1)


# The output common mode follows the input common mode c by follow, as the OTA's does through Cc,
# gff and M7, and c reaches the differential output by conversion beside the differential gain.
# Injected inside a unity-feedback loop, only 1 / (1 - follow) of the common mode would reach the
# pins, so follow = -3 reads 12 dB high there.
def following(gain, conversion, follow):
    common = "((v(INP) + v(INN)) / 2 - v(VOCM))"
    return "\n".join([BIAS, ".subckt ffota VDD VSS INP INN OUTP OUTN VOCM IBIAS",
                      f"Bd d VSS v='{gain:g} * (v(INP) - v(INN)) + {conversion:g} * {common}'",
                      f"Bp sp VSS v='v(VOCM) + {follow:g} * {common} + v(d) / 2'",
                      f"Bn sn VSS v='v(VOCM) + {follow:g} * {common} - v(d) / 2'",
                      "Rp sp OUTP 1", "Rn sn OUTN 1", "Rip INP VSS 1g", "Rin INN VSS 1g",
                      "R3 VDD VSS 10k", "Rd IBIAS VSS 35k", *STARTED, ".ends ffota"])


CMRR = "benches/ffota/cmrr.sp"


@pytest.mark.parametrize("conversion, follow", [(1.0, 0.0), (1.0, -3.0), (-1.0, -3.0), (0.1, 0.5)],
                         ids=["held", "inverted", "inverted_other_sign", "following"])
def test_cmrr_where_the_output_common_mode_follows_the_input(bench, conversion, follow):
    gain = 1000
    found = figures.read(mismatch_run(bench, CMRR, following(gain, conversion, follow)), ["cmrr_1meg_db"])
    assert found["cmrr_1meg_db"] == pytest.approx(20 * math.log10(gain / abs(conversion)), abs=0.05)


@pytest.mark.parametrize("conversion, passes", [(0.99, True), (1.01, False)])
def test_cmrr_just_either_side_of_its_row(bench, conversion, passes):
    found = figures.read(mismatch_run(bench, CMRR, following(1000, conversion, -3.0)), ["cmrr_1meg_db"])
    assert within(row_of("ffota.limits", "cmrr_1meg"), found["cmrr_1meg_db"]) is passes


PSRR = "benches/ffota/psrr.sp"


@pytest.mark.parametrize("vdd, vss", [(1e-6, 1e-5), (1e-5, 1e-6), (-1e-6, 1e-12), (1e-12, -1e-6)],
                         ids=["vss_worse", "vdd_worse", "vdd_only", "vss_only"])
def test_psrr_of_known_supply_gains(bench, vdd, vss):
    found = figures.read(mismatch_run(bench, PSRR, planted(vdd=vdd, vss=vss)),
                         ["psrr_vdd_1meg_db", "psrr_vss_1meg_db", "psrr_1meg_db"])
    # The differential gain over each supply's: G1 over G3 and over G4, and the row takes the worse
    hand = {name: 20 * math.log10(1e-3 / abs(gain)) for name, gain in (("vdd", vdd), ("vss", vss))}
    assert found["psrr_vdd_1meg_db"] == pytest.approx(hand["vdd"], abs=0.1)
    assert found["psrr_vss_1meg_db"] == pytest.approx(hand["vss"], abs=0.1)
    assert found["psrr_1meg_db"] == pytest.approx(min(hand.values()), abs=0.1)


@pytest.mark.parametrize("gain, passes", [(3.1e-6, True), (3.2e-6, False)])
def test_psrr_just_either_side_of_its_row(bench, gain, passes):
    # 50 dB is a supply gain of 3.162e-6 against G1's 1 mS
    found = figures.read(mismatch_run(bench, PSRR, planted(vss=gain)), ["psrr_1meg_db"])
    assert within(row_of("ffota.limits", "psrr_1meg"), found["psrr_1meg_db"]) is passes


# The output common mode follows the OTA's VSS pin by follow, and the input common mode reaches the
# differential output by conversion, as mismatch lets it; the pin's direct share is direct. With
# the inputs held only the direct share reaches the output, whatever follow and conversion are.
def rippled(gain, conversion, follow, direct):
    common = "((v(INP) + v(INN)) / 2 - v(VOCM))"
    return "\n".join([BIAS, ".subckt ffota VDD VSS INP INN OUTP OUTN VOCM IBIAS",
                      f"Bd d 0 v='{gain:g} * (v(INP) - v(INN)) + {conversion:g} * {common} + {direct:g} * v(VSS)"
                      f" + 1e-9 * (v(VDD) - {VDD})'",
                      f"Bp sp 0 v='v(VOCM) + {follow:g} * v(VSS) + v(d) / 2'",
                      f"Bn sn 0 v='v(VOCM) + {follow:g} * v(VSS) - v(d) / 2'",
                      "Rp sp OUTP 1", "Rn sn OUTN 1", "Rip INP 0 1g", "Rin INN 0 1g",
                      "R3 VDD VSS 10k", "Rd IBIAS VSS 35k", *STARTED, ".ends ffota"])


@pytest.mark.parametrize("follow", [0.0, 0.5, -3.0])
def test_psrr_with_the_inputs_held_sees_only_the_supplys_own_share(bench, follow):
    found = figures.read(mismatch_run(bench, PSRR, rippled(1000, 1.0, follow, 1.0)),
                         ["psrr_vdd_1meg_db", "psrr_vss_1meg_db", "psrr_1meg_db"])
    # 1000 over 1 from VSS, 1000 over 1e-9 from VDD
    assert found["psrr_vss_1meg_db"] == pytest.approx(60.0, abs=0.05)
    assert found["psrr_vdd_1meg_db"] == pytest.approx(240.0, abs=0.5)
    assert found["psrr_1meg_db"] == pytest.approx(60.0, abs=0.05)


@pytest.mark.parametrize("offset", [1e-3, -2e-3])
def test_offset_of_a_planted_input_offset(bench, offset):
    found = figures.read(mismatch_run(bench, "benches/ffota/offset.sp", planted(offset=offset)), ["vos_mv"])
    assert found["vos_mv"] == pytest.approx(offset * 1e3, rel=0.005)


# STEP: FIRST AND SECOND ORDER
STEP = "benches/ffota/step.sp"
EDGE_NS = 100.0


def closed_loop_step(gain, first_hz, second_hz=None):
    """Overshoot and 1 % and 0.1 % settling of T / (1 + T), a second simulation in scipy."""
    import numpy as np
    from scipy import signal
    denominator = np.polymul([1 / (2 * math.pi * first_hz), 1], [1 / (2 * math.pi * second_hz), 1] if second_hz else [1])
    closed = signal.TransferFunction([gain], np.polyadd(denominator, [gain]))
    time = np.linspace(0, 10e-6, 400001)
    _, response = signal.step(closed, T=time)
    final = gain / (1 + gain)
    error = np.abs(response - final) / final
    last = {band: time[np.nonzero(error > band)[0][-1]] for band in (0.01, 0.001)}
    return 100 * max(0.0, (response.max() - final) / final), last[0.01] * 1e9, last[0.001] * 1e9


@pytest.mark.parametrize("gain, first_hz, second_hz", [(1e4, 796, None), (1e3, 1e5, 150e6)],
                         ids=["first_order", "second_order"])
def test_step_of_known_amplifiers(bench, gain, first_hz, second_hz):
    output = bench(STEP, amplifier(gain, first_hz, second_hz), vdd=VDD, vocm=VOCM, vicm=VOCM, cl=CL)
    found = figures.read(output, ["overshoot_pct", "settle1_ns", "settle01_ns", "slew_v_us"])
    overshoot, settle1, settle01 = closed_loop_step(gain, first_hz, second_hz)
    if second_hz is None:
        # First order: tau = 1 / (2 pi GBW) of 20 ns, so 1 % takes tau ln 100 and 0.1 % tau ln 1000
        tau = 1 / (2 * math.pi * (1 + gain) * first_hz)
        assert settle1 == pytest.approx(tau * math.log(100) * 1e9, rel=0.01)
        assert found["overshoot_pct"] == pytest.approx(0, abs=0.01)
        # The steepest slope is at the edge: 100 mV over tau
        assert found["slew_v_us"] == pytest.approx(0.1 / tau * 1e-6 * gain / (1 + gain), rel=0.03)
    else:
        assert overshoot > 5
        assert found["overshoot_pct"] == pytest.approx(overshoot, abs=0.5)
    # Settling counts from the step's edge at 100 ns, not from t = 0
    assert found["settle1_ns"] == pytest.approx(settle1, rel=0.03)
    assert found["settle01_ns"] == pytest.approx(settle01, rel=0.03)


# INPUT CAPACITANCE AND OUTPUT SWING
@pytest.mark.parametrize("farad", [200e-15, 500e-15])
def test_input_capacitance_of_known_capacitors(bench, farad):
    cells = amplifier(1000, 100e3).replace("Rip INP VSS 1g", f"Rip INP VSS 1g\nCip INP VSS {farad:g}")
    output = bench(PZ, cells, vdd=VDD, vocm=VOCM, vicm=VOCM, cl=CL)
    assert figures.read(output, ["cin_ff"])["cin_ff"] == pytest.approx(farad * 1e15, rel=0.01)


# The differential output is L tanh(A vin / L): gain A near zero, limited to L.
def limited(limit, gain=1000):
    return "\n".join([BIAS, ".subckt ffota VDD VSS INP INN OUTP OUTN VOCM IBIAS",
                      f"Bd d VSS v='{limit:g} * tanh({gain:g} * (v(INP) - v(INN)) / {limit:g})'",
                      "Ep sp VOCM d VSS 0.5", "En sn VOCM d VSS -0.5", "Rp sp OUTP 1", "Rn sn OUTN 1",
                      "Rip INP VSS 1g", "Rin INN VSS 1g", "R3 VDD VSS 10k", "Rd IBIAS VSS 35k", *STARTED, ".ends ffota"])


def hand_swing(limit, gain=1000):
    """The drive at which the output trails it by 1 %: vd = L tanh(A (vs - vd) / L) with vd = 0.99 vs."""
    low, high = 1e-3, 10.0
    for _ in range(200):
        drive = (low + high) / 2
        out = 0.99 * drive
        # Where the limited gain can still reach 0.99 of the drive, the drive is under the swing
        low, high = (drive, high) if limit * math.tanh(gain * 0.01 * drive / limit) >= out else (low, drive)
    return low


@pytest.mark.parametrize("limit", [1.0, 1.4])
def test_swing_of_a_known_limit(bench, limit):
    found = figures.read(bench("benches/ffota/swing.sp", limited(limit), vdd=VDD, vocm=VOCM, vicm=VOCM, cl=CL),
                         ["swing_v"])
    assert found["swing_v"] == pytest.approx(hand_swing(limit), rel=0.01)
