import math
import tomllib
from pathlib import Path

from . import files
from .errors import FescueError

CELLS = ("ffbias",)
KIT = "sky130A"


def check_cell(name):
    if name not in CELLS:
        raise FescueError(f"unknown cell '{name}': this step builds {', '.join(CELLS)}")
    return name


class Spec(dict):
    """The tables of a spec file, which keep the file's path for the messages about their keys."""

    def __init__(self, path, tables):
        super().__init__(tables)
        self.path = path


def load(path):
    path = Path(path)
    text = files.read_text(path, "valid TOML", missing="no such spec file")
    try:
        return Spec(path, tomllib.loads(text))
    except tomllib.TOMLDecodeError as error:
        raise FescueError(f"{path}: not valid TOML ({error})") from None


def failure(table, text):
    """The error about a key of table, which names the spec file where the table came from one."""
    path = getattr(table, "path", None)
    return FescueError(f"{path}: {text}" if path else text)


def number(value, dotted, table=None):
    # TOML reads nan and inf as floats, and a bool is an int to Python
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise failure(table, f"spec key '{dotted}' must be a number, not {value!r}")
    if not math.isfinite(value):
        raise failure(table, f"spec key '{dotted}' must be a finite number, not {value}")
    return float(value)


def need(table, dotted, kind=float):
    value = table
    for part in dotted.split("."):
        if not isinstance(value, dict) or part not in value:
            raise failure(table, f"spec key '{dotted}' is missing")
        value = value[part]
    if kind is float:
        return number(value, dotted, table)
    if not isinstance(value, kind):
        raise failure(table, f"spec key '{dotted}' must be {kind.__name__}, not {value!r}")
    return value


def positive(table, dotted):
    value = need(table, dotted)
    if value <= 0:
        raise failure(table, f"spec key '{dotted}' must be above zero, not {value:g}")
    return value


def whole(table, dotted):
    value = positive(table, dotted)
    if value != int(value):
        raise failure(table, f"spec key '{dotted}' must be a whole number, not {value:g}")
    return int(value)


def numbers(table, dotted):
    values = need(table, dotted, list)
    if not values:
        raise failure(table, f"spec key '{dotted}' must not be empty")
    return tuple(number(value, f"{dotted}[{index}]", table) for index, value in enumerate(values))


def names(table, dotted):
    values = need(table, dotted, list)
    if not values:
        raise failure(table, f"spec key '{dotted}' must not be empty")
    for index, value in enumerate(values):
        if not isinstance(value, str):
            raise failure(table, f"spec key '{dotted}[{index}]' must be a name, not {value!r}")
    return tuple(values)
