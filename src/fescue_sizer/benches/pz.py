import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .. import files
from ..errors import FescueError, message
from . import about

POINT = re.compile(r"^ac\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
COUNT = re.compile(r"^ac_points\s*=\s*(\S+)\s*$")
END = re.compile(r"^\s*cin_ff\s*=\s*\S+\s*$")
GAVE_UP = "iteration limit reached"
# The table holds the roots under this; above it lie device parasitics, not the datasheet's table
HIGHEST_HZ = 10e9
# Fits of 2 to 24 poles, the fewest that meets the tolerance taken
ORDERS = range(2, 25, 2)
RELOCATIONS = 30
# Largest error of the fit over the sweep, relative to the response at each point. At 1 % two poles
# fit the OTA and its doublets go unseen; at 0.2 % four poles fit every point and show them.
FIT_TOLERANCE = 0.002
# The table alone, roots above HIGHEST_HZ left out, against the run at each decade up to a hundredth
# of HIGHEST_HZ, where a root left out above it moves the phase by well under the limit
CHECK_DB = 0.5
CHECK_DEGREES = 3.0
CHECK_DECADES_HZ = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8)
# Frequencies scaled by this for the fit, so that the numbers stay near 1
SCALE = 2 * math.pi * 1e6


# THE LOG
def response(text):
    """Frequencies and the complex response, from the 'ac' lines; their count must match the deck's."""
    points, count, end = [], None, None
    for number, line in enumerate(text.splitlines()):
        if line.startswith("ac ") or line.startswith("ac\t"):
            match = POINT.match(line)
            try:
                frequency, real, imaginary = (float(word) for word in match.groups()) if match else (None,) * 3
            except ValueError:
                match = None
            if not match or not all(map(math.isfinite, (frequency, real, imaginary))):
                raise FescueError(f"line {number + 1}: '{line.strip()}' is not a frequency and a complex number")
            points.append((frequency, complex(real, imaginary)))
        elif COUNT.match(line):
            count = float(COUNT.match(line).group(1))
        elif END.match(line):
            end = number
    if end is None or count is None:
        raise FescueError("no ac_points and cin_ff lines, so the run stopped before the pz deck's end")
    if len(points) != count:
        raise FescueError(f"{len(points)} ac lines where the deck counted {count:g}")
    if len(points) < 2 * max(ORDERS):
        raise FescueError(f"{len(points)} ac lines, too few to fit {max(ORDERS)} poles")
    frequencies = np.array([point[0] for point in points])
    if not np.all(np.diff(frequencies) > 0):
        raise FescueError("the ac lines' frequencies do not rise")
    values = np.array([point[1] for point in points])
    if not np.all(np.abs(values) > 0):
        raise FescueError("the response is zero at some frequency")
    return frequencies, values


def read_log(log):
    """The log's text, its frequencies and its response, from a log that reached the deck's end."""
    text = files.read_text(log, "an ngspice log")
    with about(log):
        if GAVE_UP in text.lower():
            raise FescueError("ngspice reached an iteration limit, so the run is not to be read")
        return (text, *response(text))


# VECTOR FITTING
# Each pole a stands as a real one or as the upper of a pair a, a*. For a pair the basis is
# 1/(s-a) + 1/(s-a*) and j/(s-a) - j/(s-a*), so that every coefficient is real.
def basis(s, poles):
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole))
        else:
            columns += [1 / (s - pole) + 1 / (s - pole.conjugate()),
                        1j / (s - pole) - 1j / (s - pole.conjugate())]
    return np.column_stack(columns)


def state(poles):
    """The real block-diagonal A and the input b of the poles' basis."""
    blocks, inputs = [], []
    for pole in poles:
        if pole.imag == 0:
            blocks.append(np.array([[pole.real]]))
            inputs.append([1.0])
        else:
            blocks.append(np.array([[pole.real, pole.imag], [-pole.imag, pole.real]]))
            inputs.append([2.0, 0.0])
    size = sum(block.shape[0] for block in blocks)
    a, at = np.zeros((size, size)), 0
    for block in blocks:
        a[at:at + block.shape[0], at:at + block.shape[0]] = block
        at += block.shape[0]
    return a, np.concatenate(inputs)


def upper(roots):
    """Real roots and the upper of each pair, stable side up for poles."""
    kept = [complex(root.real, 0.0) if abs(root.imag) <= 1e-9 * abs(root) else root for root in roots]
    return [root for root in kept if root.imag >= 0]


def solve(rows, target, weight):
    stacked = np.vstack([(rows * weight[:, None]).real, (rows * weight[:, None]).imag])
    wanted = np.concatenate([(target * weight).real, (target * weight).imag])
    scale = np.linalg.norm(stacked, axis=0)
    scale[scale == 0] = 1.0
    found = np.linalg.lstsq(stacked / scale, wanted, rcond=None)[0]
    return found / scale


def fit(frequencies, values, order):
    """Poles, residues and the constant of an order-pole fit, weighted to the response's size."""
    s = 2j * math.pi * frequencies / SCALE
    weight = 1 / np.abs(values)
    heights = np.geomspace(s.imag.min(), s.imag.max(), order // 2)
    poles = [complex(-height / 100, height) for height in heights]
    for _ in range(RELOCATIONS):
        phi = basis(s, poles)
        rows = np.hstack([phi, np.ones((len(s), 1)), -values[:, None] * phi])
        found = solve(rows, values, weight)
        sigma = found[phi.shape[1] + 1:]
        a, b = state(poles)
        relocated = np.linalg.eigvals(a - np.outer(b, sigma))
        relocated = [complex(-abs(root.real), root.imag) for root in relocated]
        poles = upper(relocated)
    phi = basis(s, poles)
    found = solve(np.hstack([phi, np.ones((len(s), 1))]), values, weight)
    return poles, found[:-1], found[-1]


def model(s, poles, residues, constant):
    return basis(s, poles) @ residues + constant


def zeros(poles, residues, constant):
    """Roots of the fit's numerator, constant times the product of (s - p) plus each residue times the
    product without its own pole. A numerator whose top terms vanish, as where the response falls
    away at high frequency, leaves roots far above HIGHEST_HZ that the table drops."""
    every, weights = [], []
    at = 0
    for pole in poles:
        if pole.imag == 0:
            every.append(pole)
            weights.append(residues[at])
            at += 1
        else:
            pair = complex(residues[at], residues[at + 1])
            every += [pole, pole.conjugate()]
            weights += [pair, pair.conjugate()]
            at += 2
    numerator = constant * np.poly(every)
    for index, weight in enumerate(weights):
        numerator = numerator + np.concatenate([[0], weight * np.poly(every[:index] + every[index + 1:])])
    numerator = numerator.real
    while len(numerator) > 1 and numerator[0] == 0:
        numerator = numerator[1:]
    return upper(np.roots(numerator))


def table(frequencies, values):
    """Poles and zeros in Hz, as (real, imaginary) of each root and the upper of each pair, from the
    fewest poles that fit within FIT_TOLERANCE, and the gain at zero frequency."""
    s = 2j * math.pi * frequencies / SCALE
    tried = []
    for order in ORDERS:
        poles, residues, constant = fit(frequencies, values, order)
        error = np.max(np.abs(model(s, poles, residues, constant) - values) / np.abs(values))
        tried.append(f"{error:.2%} with {order}")
        if error <= FIT_TOLERANCE:
            hertz = SCALE / (2 * math.pi)
            gain = model(np.array([0j]), poles, residues, constant)[0].real
            return ([pole * hertz for pole in poles], [zero * hertz for zero in zeros(poles, residues, constant)],
                    gain, error)
    raise FescueError(f"no fit of up to {max(ORDERS)} poles comes within {FIT_TOLERANCE:.0%} of the response "
                      f"({', '.join(tried)})")


def within_table(roots):
    return sorted((root for root in roots if abs(root) < HIGHEST_HZ), key=abs)


# A pole and a zero this close cancel to the data's last digit: the fit's spare order, not a doublet,
# whose pole and zero stand a percent and more apart
CANCELLED = 1e-4


def uncancelled(poles, zeros_):
    """The poles and zeros less each pole and zero that cancel."""
    poles, zeros_ = list(poles), list(zeros_)
    for pole in list(poles):
        match = min(zeros_, key=lambda zero: abs(zero - pole), default=None)
        if match is not None and abs(match - pole) <= CANCELLED * abs(pole):
            poles.remove(pole)
            zeros_.remove(match)
    return poles, zeros_


def rebuilt(frequency, poles, zeros_, gain):
    """The response at one frequency from the table alone."""
    s = 1j * frequency
    value = complex(gain)
    for zero in zeros_:
        value *= (1 - s / zero) * ((1 - s / zero.conjugate()) if zero.imag else 1)
    for pole in poles:
        value /= (1 - s / pole) * ((1 - s / pole.conjugate()) if pole.imag else 1)
    return value


def check(frequencies, values, poles, zeros_, gain):
    """The table against the run at each decade; fails where magnitude or phase is off."""
    for frequency in CHECK_DECADES_HZ:
        if not frequencies[0] <= frequency <= frequencies[-1]:
            continue
        index = int(np.argmin(np.abs(frequencies - frequency)))
        run, table_value = values[index], rebuilt(frequencies[index], poles, zeros_, gain)
        off_db = 20 * math.log10(abs(table_value) / abs(run))
        off_degrees = math.degrees(math.remainder(np.angle(table_value) - np.angle(run), 2 * math.pi))
        if abs(off_db) > CHECK_DB or abs(off_degrees) > CHECK_DEGREES:
            raise FescueError(f"the table is {off_db:+.2f} dB and {off_degrees:+.1f} degrees off the run at "
                              f"{frequencies[index]:.4g} Hz, against {CHECK_DB:g} dB and {CHECK_DEGREES:g} degrees")


def lines(poles, zeros_, gain, error):
    printed = [f"pz: fitted to the AC response within {error:.2%}, checked against it at each decade",
               f"gain_db = {20 * math.log10(abs(gain)):.4g}"]
    for kind, roots in (("pole", poles), ("zero", zeros_)):
        for index, root in enumerate(roots, start=1):
            size = abs(root)
            printed.append(f"{kind}{index}_hz = {size:.6g}")
            if root.imag:
                printed.append(f"{kind}{index}_q = {size / (2 * abs(root.real)) if root.real else math.inf:.4g}")
            if root.real > 0:
                printed.append(f"{kind}{index} is in the right half plane")
    return printed


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("fescue-sizer: error: SIGNOFF_DIR is not set; signoff runs this script after the pz deck",
              file=sys.stderr)
        return 2
    log = folder / "run.log"
    try:
        _, frequencies, values = read_log(log)
        with about(log):
            poles, zeros_, gain, error = table(frequencies, values)
            poles, zeros_ = uncancelled(within_table(poles), within_table(zeros_))
            check(frequencies, values, poles, zeros_, gain)
    except FescueError as error:
        print(message(error), file=sys.stderr)
        return 1
    print("\n".join(lines(poles, zeros_, gain, error)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
