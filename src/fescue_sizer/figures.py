import math
import re

from .errors import FescueError

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read(text, names):
    """Figures printed as 'name = number' by a bench; every name asked for must be there once."""
    found = values(text, names)
    missing = [name for name in names if name not in found]
    if missing:
        raise FescueError(f"figures missing from the bench output: {', '.join(missing)}")
    twice = [name for name in names if len(set(found[name])) > 1]
    if twice:
        raise FescueError(f"figure {twice[0]} printed twice with different values")
    return {name: found[name][0] for name in names}


def values(text, names):
    """Every value printed as 'name = number' under each of names, in order; a garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        try:
            number = float(match.group(2))
        except ValueError:
            raise FescueError(f"figure {name} is not a number: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise FescueError(f"figure {name} is not finite: {line.strip()!r}")
        found.setdefault(name, []).append(number)
    return found


def every(text, name):
    """Every value of one figure; a bench that prints one per start gives several."""
    found = values(text, [name])
    if name not in found:
        raise FescueError(f"figure missing from the bench output: {name}")
    return found[name]
