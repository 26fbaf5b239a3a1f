import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import files
from .errors import FescueError, message

EXTRACTED = "extracted"
SCHEMATIC = "schematic"


@dataclass(frozen=True)
class Run:
    folder: Path
    netlist: str
    seconds: float


@dataclass(frozen=True)
class Summary:
    folder: Path
    name: str
    spec_seconds: float
    runs: tuple

    def times(self, netlist=None):
        return [run.seconds for run in self.runs if netlist in (None, run.netlist)]


# REPORT

def report(folder):
    path = folder / "report.json"
    if not folder.is_dir():
        raise FescueError(f"{folder}: no such folder")
    text = files.read_text(path, "JSON", missing="no such file ('signoff run' writes it)")
    try:
        data = json.loads(text)
    except ValueError as error:
        raise FescueError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("name"), str):
        raise FescueError(f"{path}: no design name, so not a signoff report")
    not_run = data.get("not_run") or []
    if not isinstance(not_run, list):
        raise FescueError(f"{path}: not_run is {not_run!r}, not a list of checks")
    if "spec" in not_run:
        raise FescueError(f"{path}: the spec check was not run")
    checks = data.get("checks")
    spec = checks.get("spec") if isinstance(checks, dict) else None
    if not isinstance(spec, dict):
        raise FescueError(f"{path}: the report has no spec check")
    seconds = spec.get("seconds")
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not math.isfinite(seconds) or seconds < 0:
        raise FescueError(f"{path}: the spec check's seconds is not a time: {seconds!r}")
    return data["name"], float(seconds)


# RUN TIMES

def born(path):
    """Creation time of a file in nanoseconds. os.stat gives none on Linux, so GNU stat is asked."""
    try:
        result = subprocess.run(["stat", "--format=%.9W", "--", str(path)], capture_output=True, text=True)
    except FileNotFoundError:
        raise FescueError("stat is not on PATH, so the run's time can't be read") from None
    text = result.stdout.strip()
    if result.returncode != 0 or not re.fullmatch(r"\d+\.\d{9}", text) or int(text.replace(".", "")) == 0:
        raise FescueError(f"{path}: the file system gives no creation time, so the run's time can't be read")
    return int(text.replace(".", ""))


def whole(path, text):
    """Fails unless the netlist holds a subcircuit and each .subckt has its .ends."""
    heads = [line.split()[0].lower() for line in text.splitlines() if line.split()]
    opened, closed = heads.count(".subckt"), heads.count(".ends")
    if not opened:
        raise FescueError(f"{path}: no .subckt line, so not a SPICE netlist")
    if opened != closed:
        raise FescueError(f"{path}: {opened} .subckt and {closed} .ends lines, so the netlist is cut short")


def netlists(folder):
    found = {SCHEMATIC: [], EXTRACTED: []}
    for path in sorted((folder / "netlists").glob("*.spice")):
        text = files.read_text(path, "a SPICE netlist").strip()
        if text:
            whole(path, text)
            found[SCHEMATIC if path.name.endswith(".schematic.spice") else EXTRACTED].append(text)
    return found


def timed(folder, texts):
    # A deck's run leaves run.log; a command bench's run leaves command.log, whose command is the project's
    deck = not (folder / "command.log.cmd").is_file() or (folder / "run.log.cmd").is_file()
    stem = "run.log" if deck else "command.log"
    command, log, cells = folder / f"{stem}.cmd", folder / stem, folder / "cells.spice"
    missing = "no such file, so the run did not start or its files were removed"
    command_text = files.read_text(command, "a command", missing)
    cell_text = files.read_text(cells, "a SPICE netlist", missing)
    log_text = files.read_text(log, "a run log", missing)
    if deck and "ngspice" not in command_text:
        raise FescueError(f"{command}: not an ngspice run")
    # The table reads only the log's times, but those of a log cut short are not the run's
    for path, text in ((command, command_text), (log, log_text)):
        if not text.endswith("\n"):
            ending = "is empty" if not text else "ends inside a line"
            raise FescueError(f"{path}: {ending}, so the run was cut short and its time is not the run's")
    if any(text in cell_text for text in texts[SCHEMATIC]):
        netlist = SCHEMATIC
    elif any(text in cell_text for text in texts[EXTRACTED]):
        netlist = EXTRACTED
    else:
        raise FescueError(f"{cells}: holds none of the netlists in {folder.parents[2] / 'netlists'}, "
                          "so the run can't be told schematic or extracted")
    # Time the run from its log's creation, not from run.log.cmd: signoff writes the command, then waits for a core.
    start = born(log)
    end = log.stat().st_mtime_ns
    if not command.stat().st_mtime_ns <= start <= end:
        raise FescueError(f"{log}: its times are out of order, as in a copied folder, so the run's time can't be read")
    return Run(folder, netlist, (end - start) / 1e9)


def summary(folder):
    folder = Path(folder)
    name, spec_seconds = report(folder)
    texts = netlists(folder)
    spec = folder / "spec"
    points = [point for bench in sorted(spec.iterdir()) if bench.is_dir()
              for point in sorted(bench.iterdir()) if point.is_dir()] if spec.is_dir() else []
    return Summary(folder, name, spec_seconds, tuple(timed(point, texts) for point in points))


# TABLE

def mean(values):
    return f"{sum(values) / len(values):.3f}" if values else "-"


def total(values):
    return f"{sum(values):.1f}" if values else "-"


def table(summaries):
    head = ("folder", "runs", "extracted", "mean s", "schematic", "mean s", "simulation s", "spec check s")
    rows = [head]
    for item in summaries:
        extracted, schematic = item.times(EXTRACTED), item.times(SCHEMATIC)
        rows.append((str(item.folder), str(len(item.runs)), str(len(extracted)), mean(extracted),
                     str(len(schematic)), mean(schematic), total(item.times()), f"{item.spec_seconds:.1f}"))
    every = [seconds for item in summaries for seconds in item.times()]
    rows.append(("total", str(len(every)), "", "", "", "", total(every), ""))
    widths = [max(len(row[column]) for row in rows) for column in range(len(head))]
    lines = ["  ".join(cell.ljust(width) if column == 0 else cell.rjust(width)
                       for column, (cell, width) in enumerate(zip(row, widths))).rstrip() for row in rows]
    return "\n".join(lines)


def main(argv):
    if not argv:
        print("usage: python -m fescue_sizer.runs BUILD_FOLDER...", file=sys.stderr)
        return 2
    try:
        # Path('') is the working folder, which is no build folder
        if not all(folder.strip() for folder in argv):
            raise FescueError("a BUILD_FOLDER given is an empty name")
        summaries = [summary(folder) for folder in argv]
    except (FescueError, OSError) as error:
        print(message(error), file=sys.stderr)
        return 2
    print(table(summaries))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
