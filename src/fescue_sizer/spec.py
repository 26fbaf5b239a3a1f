import tomllib
from pathlib import Path

from .errors import FescueError

CELLS = ("ffbias",)
KIT = "sky130A"


def check_cell(name):
    if name not in CELLS:
        raise FescueError(f"unknown cell '{name}': this step builds {', '.join(CELLS)}")
    return name


def load(path):
    path = Path(path)
    if not path.is_file():
        raise FescueError(f"{path}: no such spec file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise FescueError(f"{path}: not valid TOML ({error})") from None


def need(table, dotted, kind=float):
    value = table
    for part in dotted.split("."):
        if not isinstance(value, dict) or part not in value:
            raise FescueError(f"spec key '{dotted}' is missing")
        value = value[part]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FescueError(f"spec key '{dotted}' must be a number, not {value!r}")
        return float(value)
    if not isinstance(value, kind):
        raise FescueError(f"spec key '{dotted}' must be {kind.__name__}, not {value!r}")
    return value


def positive(table, dotted):
    value = need(table, dotted)
    if value <= 0:
        raise FescueError(f"spec key '{dotted}' must be above zero, not {value}")
    return value
