import math
import os
import re
import sys
from pathlib import Path

from .. import files
from ..errors import FescueError, message
from . import about

ROOT = re.compile(r"^\s*(pole|zero)\((\d+)\)\s*=\s*(\S+?),\s*(\S+)\s*$")
STARTS_ROOT = re.compile(r"^\s*(pole|zero)\(")
# The pz deck echoes its input capacitance after 'print all', so a log without this line after the
# last root stopped before the roots were all printed
END = re.compile(r"^\s*cin_ff\s*=\s*\S+\s*$")
GAVE_UP = "iteration limit reached"
# Roots above this are the simulator's search limit or device parasitics, not the datasheet's table
HIGHEST_HZ = 10e9
# ngspice leaves roots of a few hertz and less behind when its search fails at a point; the OTA's
# lowest pole lies near 300 kHz
LOWEST_HZ = 1e3


def roots(text):
    """Poles and zeros in Hz as (kind, real, imaginary), from the lines that 'print all' writes after pz.
    Each kind is numbered from 1 without a gap, so a line that is garbled or missing fails."""
    found, counts = [], {"pole": 0, "zero": 0}
    for line in text.splitlines():
        if not STARTS_ROOT.match(line):
            continue
        match = ROOT.match(line)
        if not match:
            raise FescueError(f"ngspice printed '{line.strip()}', which is not a complex number")
        try:
            real, imaginary = float(match.group(3)), float(match.group(4))
        except ValueError:
            raise FescueError(f"ngspice printed '{line.strip()}', which is not a complex number") from None
        if not (math.isfinite(real) and math.isfinite(imaginary)):
            raise FescueError(f"ngspice printed '{line.strip()}', which is not finite")
        kind = match.group(1)
        counts[kind] += 1
        if int(match.group(2)) != counts[kind]:
            raise FescueError(f"ngspice printed '{line.strip()}' where {kind}({counts[kind]}) was due")
        found.append((kind, real / (2 * math.pi), imaginary / (2 * math.pi)))
    if not counts["pole"]:
        raise FescueError("ngspice printed no pole")
    return found


def complete(text):
    """Fails unless the deck's last line follows the last root."""
    lines = text.splitlines()
    last = max((index for index, line in enumerate(lines) if STARTS_ROOT.match(line)), default=-1)
    if not any(END.match(line) for line in lines[last + 1:]):
        where = "after the last root" if last >= 0 else "and no root"
        raise FescueError(f"no cin_ff line {where}, so the run stopped before the pz deck's end")


def table(found):
    """Each kind sorted by magnitude, under HIGHEST_HZ, a complex pair once."""
    rows = {"pole": [], "zero": []}
    for kind, real, imaginary in found:
        size = math.hypot(real, imaginary)
        if LOWEST_HZ <= size < HIGHEST_HZ and imaginary >= 0:
            rows[kind].append((size, real, imaginary))
    return {kind: sorted(set(values)) for kind, values in rows.items()}


def read_log(log):
    """The log's text and its table, from a log that reached the deck's end."""
    text = files.read_text(log, "an ngspice log")
    with about(log):
        complete(text)
        return text, table(roots(text))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("fescue-sizer: error: SIGNOFF_DIR is not set; signoff runs this script after the pz deck",
              file=sys.stderr)
        return 2
    try:
        text, rows = read_log(folder / "run.log")
    except FescueError as error:
        print(message(error), file=sys.stderr)
        return 1
    gave_up = GAVE_UP in text.lower()
    if gave_up:
        # ngspice seeds its zero search at whole decades and leaves the seeds behind when it gives up
        print("pz: ngspice reached its iteration limit in the zero search; the poles are printed and the "
              "zeros are not")
        rows["zero"] = []
    for kind, values in rows.items():
        for index, (size, real, imaginary) in enumerate(values, start=1):
            print(f"{kind}{index}_hz = {size:.6g}")
            if imaginary:
                print(f"{kind}{index}_q = {size / (2 * abs(real)) if real else math.inf:.4g}")
            if real > 0:
                print(f"{kind}{index} is in the right half plane")
    return 0


if __name__ == "__main__":
    sys.exit(main())
