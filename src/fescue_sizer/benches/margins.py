import os
import re
import subprocess
import sys
from pathlib import Path

from ..errors import FescueError, message

FET = re.compile(r"^(X\S+)\s+(?:\S+\s+){4}sky130_fd_pr__([np]fet\w*)\b", re.I)


def devices(netlist_text, cell="ffota"):
    """Every kit transistor inside the cell's subcircuit, as (instance, model)."""
    inside, found = False, []
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            match = FET.match(line)
            if match:
                found.append((match.group(1), match.group(2)))
    if not found:
        raise FescueError(f"no transistor of cell {cell} in the netlist")
    return found


def deck(header, netlist, found, bench):
    lines = ["ffota device margins: vds minus vdsat of every transistor",
             f".include {header}", f".include {netlist}", bench, ".control", "set num_threads=1", "op"]
    for instance, model in found:
        path = f"@m.xdut.{instance.lower()}.msky130_fd_pr__{model.lower()}"
        lines.append(f"echo margin {instance} $&{path}[vds] $&{path}[vdsat]")
    lines += ["echo margins done", ".endc", ".end", ""]
    return "\n".join(lines)


def least(text, found):
    """The smallest |vds| - |vdsat| and its device; every device must be printed."""
    margins = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "margin":
            try:
                vds, vdsat = float(words[2]), float(words[3])
            except ValueError:
                raise FescueError(f"ngspice printed '{line.strip()}', which holds no numbers") from None
            margins[words[1]] = abs(vds) - abs(vdsat)
    missing = [instance for instance, _ in found if instance not in margins]
    if missing or "margins done" not in text:
        raise FescueError(f"no margin printed for {', '.join(missing[:4]) or 'the end line'}")
    name = min(margins, key=lambda instance: margins[instance])
    return name, margins[name]


BENCH = """Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vss vss 0 0
Vinp inp 0 {vicm}
Vinn inn 0 {vicm}
Vocm vocm 0 {vocm}
Xbias vdd vss ibias ffbias
Xdut vdda vss inp inn outp outn vocm ibias ffota"""


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"fescue-sizer: error: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    try:
        found = devices(Path(netlist).read_text())
        (folder / "margins.sp").write_text(deck(header, netlist, found, BENCH))
        result = subprocess.run(["ngspice", "-b", "margins.sp"], cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
        text = result.stdout + result.stderr
        (folder / "margins.log").write_text(text)
        if result.returncode != 0:
            raise FescueError(f"ngspice stopped with exit code {result.returncode}; see {folder / 'margins.log'}")
        name, margin = least(text, found)
    except (FescueError, OSError) as error:
        print(message(error), file=sys.stderr)
        return 1
    print(f"least margin at {name}")
    print(f"margin_mv = {margin * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
