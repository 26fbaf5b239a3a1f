import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def render(deck, cell, parameters, folder):
    """Lays out a bench run the way the sign-off header does: parameters, then the cell, then the deck."""
    lines = ["* known-answer run"]
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    lines.append(cell)
    body = (ROOT / deck).read_text().splitlines()[1:]
    path = Path(folder) / "run.sp"
    path.write_text("\n".join(lines + body) + "\n")
    return path


def ngspice(deck, cell, parameters, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    path = render(deck, cell, parameters, folder)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


@pytest.fixture
def bench(tmp_path):
    def run(deck, cell, **parameters):
        return ngspice(deck, cell, parameters, tmp_path)
    return run
