import json
import math
import os
import tempfile
from pathlib import Path

from .errors import FescueError


def _umask():
    mask = os.umask(0)
    os.umask(mask)
    return mask


# Read once at import, while one thread runs: os.umask can only be read by setting it.
UMASK = _umask()


def temporary(folder, name):
    """An empty file beside the one it will replace, with the mode a plain open would give."""
    handle, path = tempfile.mkstemp(prefix=f".{name}.", suffix=".part", dir=folder)
    os.close(handle)
    # mkstemp makes the file 0600, which would leave the result unreadable to others
    os.chmod(path, 0o666 & ~UMASK)
    return Path(path)


def replace(path, write):
    """Writes through a temporary file beside path, then renames it over path."""
    path = Path(path)
    if path.parent.exists() and not path.parent.is_dir():
        raise FescueError(f"{path.parent}: not a folder, so {path.name} cannot be written there")
    if path.is_dir():
        raise FescueError(f"{path}: a folder stands where the file goes")
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = temporary(path.parent, path.name)
    try:
        write(partial)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)
    return path


def write_text(path, text):
    return replace(path, lambda temporary: temporary.write_text(text))


def not_finite(data, where=""):
    """Dotted names of every number in data that is nan or infinite."""
    if isinstance(data, dict):
        return [name for key, value in data.items() for name in not_finite(value, f"{where}.{key}" if where else str(key))]
    if isinstance(data, (list, tuple)):
        return [name for index, value in enumerate(data) for name in not_finite(value, f"{where}[{index}]")]
    if isinstance(data, float) and not math.isfinite(data):
        return [where or "the value"]
    return []


def write_json(path, data):
    bad = not_finite(data)
    if bad:
        raise FescueError(f"{path} not written: {', '.join(bad)} is not finite")
    return write_text(path, json.dumps(data, indent=2, sort_keys=True) + "\n")


# READING
def read_bytes(path, missing="no such file", what="a file"):
    path = Path(path)
    try:
        return path.read_bytes()
    except FileNotFoundError:
        raise FescueError(f"{path}: {missing}") from None
    except IsADirectoryError:
        raise FescueError(f"{path}: a folder, not {what}") from None
    except OSError as error:
        raise FescueError(f"{path}: can't be read ({error.strerror or error})") from None


def read_text(path, kind, missing="no such file"):
    """The text of a file that a user or an earlier run supplies. A missing file, a folder, bytes that
    are not UTF-8 and a NUL each stop with one line that names the file, as 'PATH: not KIND (...)'."""
    path = Path(path)
    data = read_bytes(path, missing)
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError:
        raise FescueError(f"{path}: not {kind} (not UTF-8 text)") from None
    if "\0" in text:
        raise FescueError(f"{path}: not {kind} (holds a NUL byte)")
    return text


# A GDSII stream begins with its HEADER record: 6 bytes long, record type 0, data type 2
GDS_HEADER = b"\x00\x06\x00\x02"


def read_gds(path):
    """The layout that klayout reads from a GDS file."""
    # klayout is loaded here, so that the commands that read no GDS start without it
    import klayout.db as db
    path = Path(path)
    head = read_bytes(path, "no such GDS file", "a GDS file")[:len(GDS_HEADER)]
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown error"
        raise FescueError(f"{path}: klayout can't read it ({reason})") from None
    # klayout reads OASIS, CIF, DXF and others as well, each by its own first bytes
    if head != GDS_HEADER:
        raise FescueError(f"{path}: not a GDS file (klayout read it, but it has no GDSII header record)")
    return layout
