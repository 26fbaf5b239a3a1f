import math
import tomllib
from pathlib import Path

from . import files
from .errors import FescueError

# Each figure that size takes in: its table in the file, and the p and n side as a net or a pair of
# nets; the total on x1, gff and the outputs, and the parts of it that lie beside a drawn element
PARTS = {
    "x1": ("x1", "x1p", "x1n"),
    "x1_miller": ("x1", ("x1p", "OUTP"), ("x1n", "OUTN")),
    "gff": ("gff", "gffp", "gffn"),
    "gff_cc": ("gff", ("gffp", "INN"), ("gffn", "INP")),
    "gff_cz": ("gff", ("gffp", "OUTN"), ("gffn", "OUTP")),
    "gff_cgd": ("gff", ("gffp", "OUTP"), ("gffn", "OUTN")),
    "out": ("out", "OUTP", "OUTN"),
}
NETLIST = "build/signoff/ffota/netlists/ffota.spice"
WIRING = "cells/ffota-wiring.toml"


def key(side):
    return side if isinstance(side, str) else "_".join(side)


# READING THE EXTRACTED NETLIST
def capacitance(path, cell="ffota"):
    """Farads on each net of the cell and between each two nets, summed over the extracted capacitors."""
    path = Path(path)
    lines = files.read_text(path, "a netlist",
                            missing=f"no extracted netlist; run 'signoff run signoff/{cell}.toml' first").splitlines()
    total, inside, ended, capacitors = {}, False, False, 0
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if head == ".ends":
            ended = ended or inside
            inside = False
            continue
        if not inside or head[0] in "x+":
            continue
        if head[0] != "c" or len(words) != 4:
            raise FescueError(f"{path}:{number}: not a capacitor or device line: {line.strip()}")
        try:
            value = float(words[3])
        except ValueError:
            raise FescueError(f"{path}:{number}: capacitance '{words[3]}' is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise FescueError(f"{path}:{number}: capacitance {words[3]} is not a finite positive number")
        for net in words[1:3]:
            total[net] = total.get(net, 0.0) + value
        total[tuple(words[1:3])] = total.get(tuple(words[1:3]), 0.0) + value
        total[tuple(words[2:0:-1])] = total.get(tuple(words[2:0:-1]), 0.0) + value
        capacitors += 1
    if not ended:
        raise FescueError(f"{path}: no complete .subckt {cell}")
    if not capacitors:
        raise FescueError(f"{path}: .subckt {cell} holds no extracted capacitor")
    return total


def wiring(total):
    """Both sides of each part in farads; a pair of nets that no capacitor joins has none."""
    missing = sorted({side for _, p, n in PARTS.values() for side in (p, n) if isinstance(side, str) and side not in total})
    if missing:
        raise FescueError(f"the extracted netlist has no capacitance on {', '.join(missing)}")
    return {part: {"table": table, key(p): total.get(p, 0.0), key(n): total.get(n, 0.0),
                   "worst_f": max(total.get(p, 0.0), total.get(n, 0.0))}
            for part, (table, p, n) in PARTS.items()}


# THE COMMITTED FIGURES
def write(netlist=NETLIST, out=WIRING):
    found = wiring(capacitance(netlist))
    lines = [f"# Written by fescue-sizer wiring ffota from {netlist}.",
             "# Capacitance in fF: each net's to every other net, and between two nets where a key names both.",
             "# size ffota --wiring takes the worse side of each."]
    for table in dict.fromkeys(table for table, _, _ in PARTS.values()):
        lines += ["", f"[{table}]"]
        for part, (where, p, n) in PARTS.items():
            if where == table:
                lines += [f"{key(p)} = {found[part][key(p)] * 1e15:.2f}", f"{key(n)} = {found[part][key(n)] * 1e15:.2f}"]
    files.write_text(out, "\n".join(lines) + "\n")
    return out, found


def read(path):
    """The worse side of each part in farads, from a file that write made."""
    path = Path(path)
    text = files.read_text(path, "TOML", missing="no wiring figures; write them with 'fescue-sizer wiring ffota'")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise FescueError(f"{path}: not valid TOML ({error})") from None
    found = {}
    for part, (table, p, n) in PARTS.items():
        sides = []
        for side in (key(p), key(n)):
            value = data.get(table, {}).get(side) if isinstance(data.get(table), dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise FescueError(f"{path}: {table}.{side} is {value!r}, not a capacitance in fF")
            sides.append(value * 1e-15)
        found[part] = max(sides)
    return found
