import os
import re
import subprocess
from dataclasses import dataclass

from .. import pdk
from ..errors import FescueError
from . import rules

GRID = 200
# A kit generator's refusal stops the run as an error does. The generator prints it without "Error",
# as "Mos length must be >= 0.35 um" or "Value is not numeric!", draws the value clamped and Magic exits 0.
REFUSAL = re.compile(r"[A-Za-z][\w -]*? (?:must be|can't be|is not numeric)\b")


def units(um):
    value = um * GRID
    whole = round(value)
    if abs(value - whole) > 1e-6:
        raise FescueError(f"layout coordinate {um} um is off the 5 nm grid")
    return whole


def snap(um):
    return round(um * GRID) / GRID


@dataclass(frozen=True)
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise FescueError(f"empty layout rectangle {self}")

    @staticmethod
    def around(x, y, width, height):
        return Rect(x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def box(self):
        return f"box {units(self.x1)} {units(self.y1)} {units(self.x2)} {units(self.y2)}"


class Script:
    def __init__(self, cell, generator):
        self.cell = cell
        self.lines = [
            f"# Written by fescue-sizer ({generator}). Edit the generator, not this file.",
            "drc off",
            "snap internal",
            f"load {cell} -force",
            "",
            "# Each device is drawn by the kit's generator, then placed with its origin at x y.",
            "proc place {name generator x y orientation parameters} {",
            "    box 0 0 0 0",
            "    magic::gencell sky130::$generator $name {*}$parameters",
            "    set definition [instance list celldef $name]",
            "    if {$definition eq \"\"} {error \"the generator drew no $name\"}",
            "    select cell $name",
            "    delete",
            "    box 0 0 0 0",
            "    getcell $definition $orientation child 0 0 parent $x $y",
            "    identify $name",
            "}",
        ]

    def section(self, title):
        self.lines += ["", f"# {title.upper()}"]

    def place(self, name, generator, x, y, orientation, parameters):
        text = " ".join(f"{key} {value:g}" if isinstance(value, float) else f"{key} {value}"
                        for key, value in parameters.items())
        self.lines.append(f"place {name} {generator} {units(x)} {units(y)} {orientation} {{{text}}}")

    def paint(self, layer, rect):
        self.lines.append(f"{rect.box()}; paint {layer}")

    def via1(self, x, y, upright=False):
        width, height = rules.VIA1_MET1
        self.paint("metal1", Rect.around(x, y, height, width) if upright else Rect.around(x, y, width, height))
        self.paint("metal2", Rect.around(x, y, *rules.VIA1_MET2))
        self.paint("via1", Rect.around(x, y, rules.VIA1, rules.VIA1))

    def via2(self, x, y):
        self.paint("metal2", Rect.around(x, y, *rules.VIA2_MET2))
        self.paint("metal3", Rect.around(x, y, *rules.VIA2_MET3))
        self.paint("via2", Rect.around(x, y, rules.VIA2, rules.VIA2))

    def label(self, text, layer, rect, port=None):
        self.lines.append(f"{rect.box()}; label {text} c {layer}")
        if port is not None:
            self.lines.append(f"port make {port}")

    def finish(self, gds_path):
        self.lines += [
            "",
            "# WRITE",
            "select top cell",
            "box values 0 0 0 0",
            f"save {self.cell}",
            f"gds write {gds_path}",
            "quit -noprompt",
            "",
        ]
        return "\n".join(self.lines)


def complaint(lines):
    """The first line in which Magic or a kit generator turns down what the script asked."""
    for line in lines:
        text = line.strip()
        if text.startswith("Error") or "invalid command name" in text or REFUSAL.match(text):
            return text
    return None


def run(tcl_path, folder, kit="sky130A", timeout=600):
    rc = pdk.magic_rc(kit)
    environment = dict(os.environ, PDK_ROOT=str(pdk.kit_root(kit).parent))
    try:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl_path)],
            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
            timeout=timeout, env=environment)
    except FileNotFoundError:
        raise FescueError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise FescueError(f"magic did not finish {tcl_path} within {timeout} s") from None
    output = result.stdout + result.stderr
    log = folder / "magic.out"
    log.write_text(output)
    # Magic reports a failed Tcl line but still exits 0, so its output is read. Each stream is split on
    # its own, since stdout may end without a newline and hide the first line of stderr.
    found = complaint(result.stdout.splitlines() + result.stderr.splitlines())
    if found is not None:
        raise FescueError(f'magic stopped on {tcl_path}: "{found}" (see {log})')
    if result.returncode != 0:
        raise FescueError(f"magic exited {result.returncode} on {tcl_path} (see {log})")
    return output
