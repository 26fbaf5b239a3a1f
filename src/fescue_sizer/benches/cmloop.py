import argparse
import math
import re
import sys
from dataclasses import dataclass

from .. import files
from ..errors import FescueError, message
from . import about, ngspice, signoff_files

LOOPS = ("cmfb1", "vbff")
FET = re.compile(r"sky130_fd_pr__[np]fet\w*$", re.I)
RESISTOR = re.compile(r"sky130_fd_pr__res\w*$", re.I)
KIT = re.compile(r"sky130_fd_pr__\w+$", re.I)
FINGERS = re.compile(r"(?<!\S)nf=(\S*)", re.I)
DRIVE = "{net}_drive"


# THE CELL'S LINES
def joined(text):
    """Netlist lines with '+' continuations joined, comments dropped and no spaces around '='."""
    lines = []
    for line in text.splitlines():
        stripped = re.sub(r"\s*=\s*", "=", line.strip())
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def cell_lines(text, cell):
    lines = joined(text)
    starts = [index for index, line in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1 and line.split()[1] == cell]
    if len(starts) != 1:
        raise FescueError(f"the netlist holds {len(starts)} subcircuits named {cell}, not one")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines)) if lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise FescueError(f"subcircuit {cell} has no .ends, so the netlist is cut short")
    return lines, start, end


def transistor(words):
    return words[0].upper().startswith("X") and len(words) >= 6 and FET.fullmatch(words[5])


def on(net, node):
    """The net itself, or one of the pieces that an rc extraction cuts it into."""
    return node == net or node.startswith(net + "__")


def fingers(line):
    """The nf of a device line, 1 where it gives none."""
    values = FINGERS.findall(line)
    if not values:
        return 1
    try:
        value = float(values[0])
    except ValueError:
        value = math.nan
    if len(values) > 1 or not value.is_integer() or value < 1:
        raise FescueError(f"{line.split()[0]} gives nf={' nf='.join(values)}, not one whole number of fingers")
    return int(value)


# TERMINALS ON THE CONTROL NET
@dataclass(frozen=True)
class Terminal:
    line: int
    position: int
    role: str


def terminals(lines, start, end, net):
    """Driver terminals (drains, sources and outputs on the net, with their device's other terminals there)
    and load terminals (gates and controls on the net, resistor ends that leave it)."""
    found = []
    for index in range(start + 1, end):
        words = lines[index].split()
        name = words[0].upper()
        placed = [word for word in words if "=" not in word]
        if name.startswith("X") and len(placed) >= 2 and not KIT.fullmatch(placed[-1]):
            if any(on(net, node) for node in placed[1:-1]):
                raise FescueError(f"net {net} reaches {words[0]}, an instance of {placed[-1]}, and cmloop counts "
                                  f"the devices of a flat cell only")
        elif transistor(words):
            nodes = words[1:5]
            driver = on(net, nodes[0]) or on(net, nodes[2])
            for position, node in enumerate(nodes, start=1):
                if on(net, node):
                    found.append(Terminal(index, position, "driver" if driver else "load" if position == 2 else "other"))
        elif name.startswith("X") and len(words) >= 5 and RESISTOR.fullmatch(words[4]):
            ends = [position for position in (1, 2) if on(net, words[position])]
            if len(ends) == 1:
                found.append(Terminal(index, ends[0], "load"))
        elif name[0] in "GE" and len(words) >= 5:
            for position in (1, 2):
                if on(net, words[position]):
                    found.append(Terminal(index, position, "driver"))
            for position in (3, 4):
                if on(net, words[position]):
                    found.append(Terminal(index, position, "load"))
    return found


def counts(text, cell, net, by_finger=False):
    lines, start, end = cell_lines(text, cell)
    found = terminals(lines, start, end, net)

    def weight(terminal):
        return fingers(lines[terminal.line]) if by_finger else 1

    return (sum(weight(terminal) for terminal in found if terminal.role == "driver"),
            sum(weight(terminal) for terminal in found if terminal.role == "load"))


# THE NETLIST'S FORM
# Magic extracts one device per finger and signoff keeps them apart, while the schematic has one line
# per unit with its nf. A netlist in which no transistor carries more than one finger is taken as
# split, and the schematic is counted finger by finger for it. Taking whichever count matches would
# pass a split netlist that lost its extra fingers.
def split(lines, start, end):
    return all(fingers(lines[index]) == 1 for index in range(start + 1, end) if transistor(lines[index].split()))


def wanted(text, schematic, cell, net):
    """The schematic's driver and load terminals counted in the netlist's form, and whether that form
    is one device per finger."""
    by_finger = split(*cell_lines(text, cell))
    return counts(schematic, cell, net, by_finger), by_finger


def probed(text, cell, net, schematic):
    """The netlist with the driver's terminals moved to a new node, which becomes a port of the cell with
    the piece the first driver terminal sat on; the probe goes between the two at the top level."""
    expected, by_finger = wanted(text, schematic, cell, net)
    lines, start, end = cell_lines(text, cell)
    found = terminals(lines, start, end, net)
    drivers = [terminal for terminal in found if terminal.role == "driver"]
    got = (len(drivers), sum(terminal.role == "load" for terminal in found))
    if got != expected:
        form = ("finger by finger, as the netlist's devices are split" if by_finger
                else "device by device, as the netlist's devices carry their nf")
        raise FescueError(f"net {net}: {got[0]} driver and {got[1]} load terminals found, the schematic has "
                          f"{expected[0]} and {expected[1]} counted {form}. The loop would not be cut where it "
                          f"should.")
    if not drivers:
        raise FescueError(f"net {net}: no driver found")
    anchor = lines[drivers[0].line].split()[drivers[0].position]
    drive = DRIVE.format(net=net)
    for terminal in drivers:
        words = lines[terminal.line].split()
        words[terminal.position] = drive
        lines[terminal.line] = " ".join(words)
    header = lines[start].split()
    if anchor in header[2:] or drive in header[2:]:
        raise FescueError(f"net {net} is a port of {cell}, so it cannot be cut inside the cell")
    lines[start] = " ".join(header + [anchor, drive])
    return "\n".join(lines) + "\n"


# THE DECK
SETUPS = {
    "unity": ["Xdut vdda vss outn outp outp outn vocm ibias probe_load probe_drive ffota"],
    "driven": ["Vinp inp vss {vicm}", "Vinn inn vss {vicm}",
               "Xdut vdda vss inp inn outp outn vocm ibias probe_load probe_drive ffota"],
}


# The deck's last line, so a log without it stopped early
END = "cmloop done"


def deck(header, netlist, setup):
    return "\n".join([
        f"cmloop, {setup}",
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd vss {vdd}",
        "Vdda vdda vss {vdd}",
        "Vss vss 0 0",
        "Vocm vocm vss {vocm}",
        "Xbias vdd vss ibias ffbias",
        *SETUPS[setup],
        "Cp outp vss {cl}",
        "Cn outn vss {cl}",
        "* PROBE: + on the load side, the current into the driver side",
        "Vprobe probe_load probe_drive dc 0 ac 1",
        "Iprobe 0 probe_drive dc 0 ac 0",
        ".control",
        "set num_threads=1",
        "op",
        "ac dec 40 1k 10g",
        "let vd = v(probe_drive)",
        "let vl = v(probe_load)",
        "set voltage = \"$curplot\"",
        "alter @Vprobe[acmag] = 0",
        "alter @Iprobe[acmag] = 1",
        "ac dec 40 1k 10g",
        "* i(V) enters the source at its + terminal from the load side; the rest flows into the driver",
        "let il = -i(Vprobe)",
        "let id = 1 + i(Vprobe)",
        "* Middlebrook's combination, multiplied out as in benches/ffota/loop.sp",
        "let vd_both = {$voltage}.vd",
        "let vl_both = {$voltage}.vl",
        "let t = (vd_both * id + vl_both * il) / (vd_both * il - (id + 2 * il) * vl_both)",
        "let t_db = db(t)",
        "let t_deg = 180 / pi * cph(t)",
        "let loop_db_1k = t_db[0]",
        "echo \"loop_db_1k = $&loop_db_1k\"",
        "meas ac ugf when t_db=0 fall=1",
        "meas ac phase_at_ugf find t_deg when t_db=0 fall=1",
        "let pm = 180 + phase_at_ugf",
        "echo \"margin_deg = $&pm\"",
        "echo \"unity_hz = $&ugf\"",
        f"echo {END}",
        ".endc",
        ".end",
        "",
    ])


def read(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(loop_db_1k|margin_deg|unity_hz)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FescueError(f"ngspice printed '{line.strip()}', which is not a number") from None
    if "loop_db_1k" not in found:
        raise FescueError("ngspice printed no loop gain")
    if not math.isfinite(found["loop_db_1k"]):
        raise FescueError("the loop gain is not finite")
    # Without its crossing the loop prints no margin, so only the end line tells a whole run from a cut one
    if END not in (line.strip() for line in text.splitlines()):
        raise FescueError(f"ngspice stopped before the end line '{END}', so the log is cut short")
    return found


def run(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    code = ngspice(folder, f"{name}.sp", log)
    if code != 0:
        raise FescueError(f"ngspice stopped with exit code {code}; see {log}")
    return read_log(log)


def read_log(log):
    text = files.read_text(log, "an ngspice log")
    with about(log):
        return read(text)


def netlist_text(path, cell):
    """The text of a netlist that holds the cell whole."""
    text = files.read_text(path, "a SPICE netlist")
    with about(path):
        cell_lines(text, cell)
    return text


# A LOOP WITHOUT A CROSSING
# A loop whose gain never reaches one does not hold its common mode, so it prints a failing margin.
NO_CROSSING_DEG = 0.0


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m fescue_sizer.benches.cmloop")
    parser.add_argument("--schematic", default="cells/ffota.spice", help="the netlist whose counts are right")
    parser.add_argument("--cell", default="ffota")
    arguments = parser.parse_args(argv)
    try:
        folder, header, netlist = signoff_files()
        schematic = netlist_text(arguments.schematic, arguments.cell)
        text = netlist_text(netlist, arguments.cell)
        for net in LOOPS:
            expected, by_finger = wanted(text, schematic, arguments.cell, net)
            path = folder / f"probed_{net}.spice"
            path.write_text(probed(text, arguments.cell, net, schematic))
            print(f"cmloop {net}: {expected[0]} driver and {expected[1]} load terminals moved and kept, as in the "
                  f"schematic counted {'finger by finger' if by_finger else 'device by device'}")
            for setup in SETUPS:
                found = run(folder, f"{net}_{setup}", deck(header, path, setup))
                if "margin_deg" in found and "unity_hz" in found:
                    print(f"cmloop {net} {setup}: {found['loop_db_1k']:.1f} dB at 1 kHz, unity at "
                          f"{found['unity_hz'] / 1e6:.3g} MHz")
                    print(f"pm_deg = {found['margin_deg']:.2f}")
                else:
                    print(f"cmloop {net} {setup}: {found['loop_db_1k']:.1f} dB at 1 kHz and no unity crossing; "
                          "the loop does not hold its common mode")
                    print(f"pm_deg = {NO_CROSSING_DEG:g}")
    except (FescueError, OSError) as error:
        print(message(error), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
