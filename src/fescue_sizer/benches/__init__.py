import os
from pathlib import Path

from ..errors import FescueError


def signoff_files():
    """The run folder, header and netlist that signoff hands a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise FescueError(f"{missing} is not set; signoff runs this bench") from None
