import re
from pathlib import Path

from . import files
from .errors import FescueError

METAL = re.compile(r"^met[1-5]$")


def ports_of(cell):
    if cell == "ffota":
        from .cells.ffota import PORTS
    elif cell == "ffbias":
        from .cells.ffbias import PORTS
    else:
        raise FescueError(f"unknown cell '{cell}': views builds ffota and ffbias")
    return PORTS


# THE LEF
def pins(text):
    """Each pin's layers, from the PIN sections of a LEF macro."""
    found, name, layers = {}, None, []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:1] == ["PIN"] and len(words) == 2:
            name, layers = words[1], []
        elif words[:1] == ["LAYER"] and name is not None:
            layers.append(words[1] if len(words) > 1 else "")
        elif words[:1] == ["END"] and name is not None and words[1:] == [name]:
            if name in found:
                raise FescueError(f"line {number}: pin {name} a second time")
            found[name] = layers
            name = None
    if name is not None:
        raise FescueError(f"pin {name} has no END, so the LEF is cut short")
    if not re.search(r"(?m)^END LIBRARY\s*$", text):
        raise FescueError("no END LIBRARY, so the LEF is cut short")
    return found


def check(text, ports):
    """Every port once as a pin on metal, and no other pin."""
    found = pins(text)
    missing = [port for port in ports if port not in found]
    extra = sorted(set(found) - set(ports))
    if missing or extra:
        raise FescueError(f"the LEF's pins are {', '.join(found) or 'none'}, where the ports are {', '.join(ports)}")
    off = [f"{name} on {', '.join(layers) or 'no layer'}" for name, layers in found.items()
           if not layers or not all(METAL.match(layer) for layer in layers)]
    if off:
        raise FescueError(f"pins not on metal: {'; '.join(off)}")
    return found


def lef(cell, gds=None, out=None, kit="sky130A", folder=None):
    """Magic's abstract of the cell's GDS, everything but the pins hidden under obstructions."""
    from .layout import magic
    ports = ports_of(cell)
    gds = Path(gds or f"build/gds/{cell}.gds")
    out = Path(out or f"lef/{cell}.lef")
    folder = Path(folder or f"build/lef/run-{cell}")
    files.read_gds(gds)
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / f"{cell}.lef"
    raw.unlink(missing_ok=True)
    script = folder / "lef.tcl"
    script.write_text("\n".join([f"gds read {gds.resolve()}", f"load {cell}", "select top cell",
                                 f"lef write {raw.resolve()} -hide", "quit -noprompt", ""]))
    magic.run(script.resolve(), folder, kit)
    text = files.read_text(raw, "LEF", missing="Magic wrote no LEF")
    try:
        check(text, ports)
    except FescueError as error:
        raise FescueError(f"{raw}: {error}") from None
    header = (f"# Written by fescue-sizer views {cell} from {gds} through Magic's lef write -hide. "
              "Edit the layout generator, not this file.\n")
    files.write_text(out, header + text)
    return out
