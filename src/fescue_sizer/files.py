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
