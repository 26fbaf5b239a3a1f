import contextlib
import os
import subprocess
from pathlib import Path

from ..errors import FescueError


def signoff_files():
    """The run folder, header and netlist that signoff hands a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise FescueError(f"{missing} is not set; signoff runs this bench") from None


def ngspice(folder, deck, log):
    """Runs the deck in batch in folder, writes what ngspice printed to log and returns its exit code."""
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, stdin=subprocess.DEVNULL)
    # Kept apart and joined after, so that no message lands inside a printed line
    Path(log).write_bytes(result.stdout + result.stderr)
    return result.returncode


@contextlib.contextmanager
def about(path):
    """Names path in front of a FescueError raised inside."""
    try:
        yield
    except FescueError as error:
        raise FescueError(f"{path}: {error}") from None
