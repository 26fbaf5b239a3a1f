import math
import os
import re
import sys
from pathlib import Path

from ..errors import FescueError, message

ROOT = re.compile(r"^\s*(pole|zero)\((\d+)\)\s*=\s*(\S+?),\s*(\S+)\s*$")
GAVE_UP = "iteration limit reached"
# Roots above this are the simulator's search limit or device parasitics, not the datasheet's table
HIGHEST_HZ = 10e9
# ngspice leaves roots of a few hertz and less behind when its search fails at a point; the OTA's
# lowest pole lies near 300 kHz
LOWEST_HZ = 1e3


def roots(text):
    """Poles and zeros in Hz as (kind, real, imaginary), from the lines that 'print all' writes after pz."""
    found = []
    for line in text.splitlines():
        match = ROOT.match(line)
        if not match:
            continue
        try:
            real, imaginary = float(match.group(3)), float(match.group(4))
        except ValueError:
            raise FescueError(f"ngspice printed '{line.strip()}', which is not a complex number") from None
        if not (math.isfinite(real) and math.isfinite(imaginary)):
            raise FescueError(f"ngspice printed '{line.strip()}', which is not finite")
        found.append((match.group(1), real / (2 * math.pi), imaginary / (2 * math.pi)))
    if not any(kind == "pole" for kind, _, _ in found):
        raise FescueError("ngspice printed no pole")
    return found


def table(found):
    """Each kind sorted by magnitude, under HIGHEST_HZ, a complex pair once."""
    rows = {"pole": [], "zero": []}
    for kind, real, imaginary in found:
        size = math.hypot(real, imaginary)
        if LOWEST_HZ <= size < HIGHEST_HZ and imaginary >= 0:
            rows[kind].append((size, real, imaginary))
    return {kind: sorted(set(values)) for kind, values in rows.items()}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("fescue-sizer: error: SIGNOFF_DIR is not set; signoff runs this script after the pz deck",
              file=sys.stderr)
        return 2
    try:
        text = (folder / "run.log").read_text(errors="replace")
        rows = table(roots(text))
    except (FescueError, OSError) as error:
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
