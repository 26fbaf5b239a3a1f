import re
import sys

from .. import files
from ..errors import FescueError, message
from . import about, ngspice, signoff_files

FET = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__([np]fet\w*)\b", re.I)


def devices(netlist_text, cell="ffota", skipped=()):
    """Every kit transistor inside the cell's subcircuit, as (instance, model), less those with a
    drain, gate or source on a skipped net."""
    inside, ended, found = False, False, []
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            ended = ended or inside
            inside = False
        elif inside:
            match = FET.match(line)
            if match and not set(match.group(2, 3, 4)) & set(skipped):
                found.append((match.group(1), match.group(5)))
    if not found:
        raise FescueError(f"no transistor of cell {cell} in the netlist")
    if not ended:
        raise FescueError(f"subcircuit {cell} has no .ends, so the netlist is cut short")
    return found


# The deck's last line, so a log without it stopped early
END = "margins done"


def deck(header, netlist, found, bench):
    lines = ["ffota device margins: vds minus vdsat of every transistor",
             f".include {header}", f".include {netlist}", bench, ".control", "set num_threads=1", "op"]
    for instance, model in found:
        path = f"@m.xdut.{instance.lower()}.msky130_fd_pr__{model.lower()}"
        lines.append(f"echo margin {instance} $&{path}[vds] $&{path}[vdsat] $&{path}[id]")
    lines += [f"echo {END}", ".endc", ".end", ""]
    return "\n".join(lines)


# A device under this current is off, as the start-up devices are while the OTA runs
OFF_A = 100e-9


def least(text, found):
    """The smallest |vds| - |vdsat| of the devices that conduct, its device, and the devices that are off."""
    margins, off = {}, []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 5 and words[0] == "margin":
            try:
                vds, vdsat, current = (float(word) for word in words[2:])
            except ValueError:
                raise FescueError(f"ngspice printed '{line.strip()}', which holds no numbers") from None
            if abs(current) < OFF_A:
                off.append(words[1])
            else:
                margins[words[1]] = abs(vds) - abs(vdsat)
    if END not in (line.strip() for line in text.splitlines()):
        raise FescueError(f"ngspice stopped before the end line '{END}', so the log is cut short")
    missing = [instance for instance, _ in found if instance not in margins and instance not in off]
    if missing:
        raise FescueError(f"no margin printed for {', '.join(missing[:4])}")
    if not margins:
        raise FescueError("no device conducts")
    name = min(margins, key=lambda instance: margins[instance])
    return name, margins[name], off


def transistors(netlist, skipped):
    """Every transistor of the cell in the netlist, and those that the bench judges."""
    text = files.read_text(netlist, "a SPICE netlist")
    with about(netlist):
        every = devices(text)
        found = devices(text, skipped=skipped)
    missing = [net for net in skipped if len(devices(text, skipped=(net,))) == len(every)]
    if missing:
        raise FescueError(f"--skip-net names no net of the cell's transistors: {', '.join(missing)}")
    return every, found


def read_log(log, found):
    text = files.read_text(log, "an ngspice log")
    with about(log):
        return least(text, found)


BENCH = """Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vss vss 0 0
Vinp inp 0 {vicm}
Vinn inn 0 {vicm}
Vocm vocm 0 {vocm}
Xbias vdd vss ibias ffbias
Xdut vdda vss inp inn outp outn vocm ibias ffota"""


def main(argv):
    skipped = ()
    if argv[:1] == ["--skip-net"] and len(argv) == 2 and all(argv[1].split(",")):
        skipped = tuple(argv[1].split(","))
    elif argv:
        print("usage: python -m fescue_sizer.benches.margins [--skip-net NET,NET]", file=sys.stderr)
        return 2
    try:
        folder, header, netlist = signoff_files()
        every, found = transistors(netlist, skipped)
        (folder / "margins.sp").write_text(deck(header, netlist, found, BENCH))
        log = folder / "margins.log"
        code = ngspice(folder, "margins.sp", log)
        if code != 0:
            raise FescueError(f"ngspice stopped with exit code {code}; see {log}")
        name, margin, off = read_log(log, found)
    except (FescueError, OSError) as error:
        print(message(error), file=sys.stderr)
        return 1
    if skipped:
        passed = sorted({instance for instance, _ in every} - {instance for instance, _ in found})
        print(f"on {', '.join(skipped)}, not judged: {' '.join(passed)}")
    if off:
        print(f"off, not judged: {' '.join(off)}")
    print(f"least margin at {name}")
    print(f"margin_mv = {margin * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
