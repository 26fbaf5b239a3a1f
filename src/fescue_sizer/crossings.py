import argparse
import json
import math
import re
import sys
from pathlib import Path

from . import files
from .errors import FescueError, message

DEVICE = "sky130_fd_pr__res_xhigh_po"
# Lengths are written to this step; a run's length must agree within it
STEP_UM = 0.001

# RANGES
# The temperatures of the kit's corners in signoff/ffota.limits.toml
TEMPERATURE_C = (-40.0, 125.0)


def temperature_within(what, temperature):
    low, high = TEMPERATURE_C
    if not low <= temperature <= high:
        raise FescueError(f"{what} is {temperature:g} C, outside {low:g} to {high:g} C, the kit's corners")
    return temperature


# THE SCALED COPY
def line_of(record_path):
    """R = intercept + slope l of one segment, as build/size/ffota.json records it from ngspice at 27 C."""
    path = Path(record_path)
    if not path.is_file():
        raise FescueError(f"{path}: no sizing record; write it with 'fescue-sizer size ffota'")
    text = files.read_text(path, "JSON")
    try:
        lines = [line for line in json.loads(text)["resistor_lines"] if line["device"] == DEVICE]
        if len(lines) > 1:
            raise FescueError(f"{path}: {DEVICE} lines at {len(lines)} widths, where the scaled copy takes one")
        intercept, slope = float(lines[0]["intercept_ohm"]), float(lines[0]["ohm_per_um"])
    except json.JSONDecodeError as error:
        raise FescueError(f"{path}: not JSON ({error})") from None
    except (ValueError, KeyError, IndexError, TypeError):
        raise FescueError(f"{path}: no resistor line of {DEVICE} with intercept_ohm and ohm_per_um") from None
    if not (math.isfinite(intercept) and math.isfinite(slope) and slope > 0):
        raise FescueError(f"{path}: {DEVICE} line {intercept:g} Ohm + {slope:g} Ohm/um does not grow with length")
    return intercept, slope


def ratio(temperature):
    """R(T) / R(27 C) that the kit declares for res_xhigh_po and ngspice does not apply (design review, R3)."""
    from .lut import resistors
    return resistors.declared(DEVICE).ratio(temperature)


def segments(text, cell="ffota", where="the netlist"):
    """The res_xhigh_po segments of one subcircuit: (line number, name, length) in netlist order."""
    found, inside, ended = [], False, False
    for number, line in enumerate(text.splitlines()):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif head == ".ends":
            ended = ended or inside
            inside = False
        elif inside and head.startswith("x") and any(word.startswith(DEVICE) for word in words[1:]):
            lengths = [word[2:] for word in words if word.lower().startswith("l=")]
            try:
                length = float(lengths[0])
            except (IndexError, ValueError):
                raise FescueError(f"{where}, line {number + 1}: res_xhigh_po segment {words[0]} has no length l=") from None
            found.append((number, words[0], length))
    if not ended:
        raise FescueError(f"{where}: no complete .subckt {cell}, cut short or missing")
    return found


def scaled_length(length, factor, line):
    intercept, slope = line
    return (factor * (intercept + slope * length) - intercept) / slope


def scaled(text, temperature, line, factor=None, where="the netlist"):
    """The netlist with every res_xhigh_po segment of ffota drawn to its declared resistance at the temperature."""
    factor = ratio(temperature) if factor is None else factor
    pieces = segments(text, where=where)
    if not pieces:
        raise FescueError("the ffota netlist holds no res_xhigh_po segment to scale")
    lines = text.splitlines()
    for number, name, length in pieces:
        new = scaled_length(length, factor, line)
        if not new > 0:
            raise FescueError(f"{name}: {length:g} um scaled by {factor:.4f} leaves no length")
        lines[number] = re.sub(r"(?i)(\sl=)\S+", lambda match: f"{match[1]}{new:.3f}", lines[number])
    note = (f"* ffota with each res_xhigh_po segment at {factor:.4f} times its resistance, as the kit declares at "
            f"{temperature:g} C: written by fescue-sizer (src/fescue_sizer/crossings.py from cells/ffota.spice)")
    return "\n".join([note] + lines) + "\n"


# THE CHECK OF EACH RUN
def temperature_of(deck):
    found = re.findall(r"(?im)^\.temp\s+(\S+)", deck)
    if len(found) != 1:
        raise FescueError(f"the deck sets the temperature {len(found)} times, not once")
    try:
        temperature = float(found[0])
    except ValueError:
        raise FescueError(f"the deck's temperature '{found[0]}' is not a number") from None
    return temperature_within("the deck's temperature", temperature)


def check_run(folder, committed, line):
    """Each ffota netlist of the run holds every res_xhigh_po segment at the length its temperature calls for.

    A deck run keeps its temperature in run.sp; a command bench in header.spice, and it simulates
    its own copies of the cells beside cells.spice.
    """
    folder = Path(folder)
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise FescueError(f"{cells}: missing")
    decks = [path for path in (folder / "run.sp", folder / "header.spice") if path.is_file()]
    if len(decks) != 1:
        raise FescueError(f"{folder}: {len(decks)} of run.sp and header.spice, not one")
    temperature = temperature_of(files.read_text(decks[0], "a deck"))
    factor = ratio(temperature)
    wanted = {name: scaled_length(length, factor, line)
              for _, name, length in segments(committed, where="the committed netlist")}
    if not wanted:
        raise FescueError("the committed ffota holds no res_xhigh_po segment")
    texts = {path: files.read_text(path, "a netlist") for path in sorted(folder.glob("*.spice"))}
    netlists = [path for path, text in texts.items() if re.search(r"(?im)^\.subckt\s+ffota\s", text)]
    if cells not in netlists:
        raise FescueError(f"{cells}: no subcircuit ffota")
    for netlist in netlists:
        simulated = {name: length for _, name, length in segments(texts[netlist], where=str(netlist))}
        missing = sorted(set(wanted) - set(simulated))
        if missing:
            raise FescueError(f"{netlist}: lacks {', '.join(missing)}")
        wrong = [f"{name} {simulated[name]:g} um against {wanted[name]:.3f}" for name in wanted
                 if abs(simulated[name] - wanted[name]) > STEP_UM]
        if wrong:
            raise FescueError(f"{netlist} at {temperature:g} C: {', '.join(wrong)}")
    return temperature, factor, sorted(wanted), len(netlists)


def runs_under(folders):
    found = []
    for folder in folders:
        # Path('') is the working folder, which would check every run under it
        if not str(folder).strip():
            raise FescueError("a run folder given is an empty name")
        folder = Path(folder)
        if not folder.is_dir():
            raise FescueError(f"{folder}: no such run folder")
        found += sorted(path.parent for path in folder.rglob("cells.spice"))
    if not found:
        raise FescueError("no run with a cells.spice under the folders given")
    return found


# THE COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fescue_sizer.crossings")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write", help="the ffota netlist with res_xhigh_po scaled to one temperature")
    write.add_argument("--temp", type=float, required=True)
    write.add_argument("--out", required=True)
    check = commands.add_parser("check", help="each run's cells.spice holds the scaled segments (design review, R15)")
    check.add_argument("folders", nargs="+")
    for command in (write, check):
        command.add_argument("--netlist", default="cells/ffota.spice")
        command.add_argument("--record", default="build/size/ffota.json")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "write":
            temperature_within("--temp", arguments.temp)
        netlist = Path(arguments.netlist)
        if not netlist.is_file():
            raise FescueError(f"{netlist}: no ffota netlist")
        line = line_of(arguments.record)
        if arguments.command == "write":
            text = files.read_text(netlist, "a netlist")
            files.write_text(arguments.out, scaled(text, arguments.temp, line, where=str(netlist)))
            print(f"wrote {arguments.out} at {arguments.temp:g} C, res_xhigh_po at {ratio(arguments.temp):.4f} times")
            return 0
        committed = files.read_text(netlist, "a netlist")
        for folder in runs_under(arguments.folders):
            temperature, factor, names, count = check_run(folder, committed, line)
            print(f"{folder}: {' '.join(names)} at {factor:.4f} times in {count} netlist{'s' * (count > 1)}, "
                  f"as declared at {temperature:g} C")
        return 0
    except (FescueError, OSError) as error:
        print(message(error), file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
