import math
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
    except UnicodeDecodeError:
        raise FescueError(f"{path}: not valid TOML (not UTF-8 text)") from None


def number(value, dotted):
    # TOML reads nan and inf as floats, and a bool is an int to Python
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FescueError(f"spec key '{dotted}' must be a number, not {value!r}")
    if not math.isfinite(value):
        raise FescueError(f"spec key '{dotted}' must be a finite number, not {value}")
    return float(value)


def need(table, dotted, kind=float):
    value = table
    for part in dotted.split("."):
        if not isinstance(value, dict) or part not in value:
            raise FescueError(f"spec key '{dotted}' is missing")
        value = value[part]
    if kind is float:
        return number(value, dotted)
    if not isinstance(value, kind):
        raise FescueError(f"spec key '{dotted}' must be {kind.__name__}, not {value!r}")
    return value


def positive(table, dotted):
    value = need(table, dotted)
    if value <= 0:
        raise FescueError(f"spec key '{dotted}' must be above zero, not {value:g}")
    return value


def whole(table, dotted):
    value = positive(table, dotted)
    if value != int(value):
        raise FescueError(f"spec key '{dotted}' must be a whole number, not {value:g}")
    return int(value)


def numbers(table, dotted):
    values = need(table, dotted, list)
    if not values:
        raise FescueError(f"spec key '{dotted}' must not be empty")
    return tuple(number(value, f"{dotted}[{index}]") for index, value in enumerate(values))


def names(table, dotted):
    values = need(table, dotted, list)
    if not values:
        raise FescueError(f"spec key '{dotted}' must not be empty")
    for index, value in enumerate(values):
        if not isinstance(value, str):
            raise FescueError(f"spec key '{dotted}[{index}]' must be a name, not {value!r}")
    return tuple(values)
