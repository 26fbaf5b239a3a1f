import contextlib
import csv
import io
import math
import os
import shutil
import signal
import subprocess
import tempfile
import time
import tomllib
from pathlib import Path

from . import figures, files
from .errors import FescueError

# The figures that each bench prints, every one of which each run must print
BENCHES = {
    "ffota": {
        "op": ("idd_ma", "ibias_ua", "ocm_v", "x1cm_v"),
        "loop": ("dc_gain_db", "gain_10meg_db", "ugf_mhz", "pm_deg"),
        "noise": ("vn_1meg_nv", "vn_10k_nv"),
        "cmloop": ("pm_deg",),
        "startup": ("t_start_us", "x1p_start_v", "outp_start_v"),
        "step": ("overshoot_pct", "settle1_ns", "settle01_ns", "slew_v_us"),
        "cmrr": ("cmrr_1meg_db",),
        "psrr": ("psrr_vdd_1meg_db", "psrr_vss_1meg_db", "psrr_1meg_db"),
        "offset": ("vos_mv",),
        "pz": ("pole1_hz", "cin_ff"),
        "swing": ("swing_v",),
        "margins": ("margin_mv",),
    },
    "ffbias": {
        "iout": ("ibias_ua", "idd_ua"),
        "startup": ("t_start_us", "nbias_start_v"),
    },
}
TEMPERATURES = "-40,27,125"
# Benches of the mismatch rows, run at tt alone with --mc samples; the others run once a point,
# because signoff sim would draw samples at every corner of every bench it is given
MISMATCH = {"ffota": ("cmrr", "psrr", "offset"), "ffbias": ()}
# What one run leaves in the cell's folder. Results and summary go aside first and come in last,
# so that they never name runs of another sim.
LIVE = ("results.csv", "summary.md", "runs", "mismatch", "signoff.out", "mismatch.out")
STOPS = {signal.SIGINT, signal.SIGTERM, signal.SIGHUP}
# Reads of /proc while signoff sim comes to a halt
HALT_READS = 1000


# RUNNING SIGNOFF SIM
def command(name, corners, samples, seed, extracted, jobs, folder, mismatch=False, chosen=None):
    """signoff sim of the benches without mismatch at the corners, or of the mismatch benches at tt."""
    chosen = list(BENCHES[name]) if chosen is None else chosen
    if mismatch:
        benches, corners, drawn = [bench for bench in MISMATCH[name] if bench in chosen], ["tt"], samples
    else:
        benches, drawn = [bench for bench in BENCHES[name] if bench not in MISMATCH[name] and bench in chosen], 0
    words = ["signoff", "sim", f"signoff/{name}.toml", *benches, "--corner", ",".join(corners),
             "--samples", str(drawn), "--out", str(folder)]
    # ffbias's rows carry their own temperatures and load voltages
    if name == "ffota" and not mismatch:
        words += ["--at", f"temp={TEMPERATURES}"]
    if seed is not None:
        words += ["--seed", str(seed)]
    if not extracted:
        words.append("--schematic")
    if jobs:
        words += ["-j", str(jobs)]
    return words


def corners_of(name):
    """The corners of the locked limits file, and the rows of both it and the configuration."""
    limits, config = Path("signoff") / f"{name}.limits.toml", Path("signoff") / f"{name}.toml"
    for path in (limits, config):
        if not path.is_file():
            raise FescueError(f"{path}: no such file (run from the project's root)")
    tables = []
    for path in (limits, config):
        try:
            tables.append(tomllib.loads(files.read_text(path, "TOML")))
        except tomllib.TOMLDecodeError as error:
            raise FescueError(f"{path}: not valid TOML ({error})") from None
    data, own = tables
    return [corner["name"] for corner in data.get("corner", [])], data.get("spec", []) + own.get("spec", [])


# READING THE RUNS
def collect(spec_folder, name, benches=None):
    """One entry a run: bench, the run's folder name, and each expected figure's values."""
    runs = []
    for bench, expected in BENCHES[name].items():
        if benches is not None and bench not in benches:
            continue
        folder = Path(spec_folder) / bench
        points = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
        if not points:
            raise FescueError(f"bench {bench}: signoff sim left no run in {folder}")
        for point in points:
            logs = sorted(point.glob("*.log"))
            if not logs:
                raise FescueError(f"{point}: signoff sim left no run log")
            text = "\n".join(files.read_text(path, "a run log") for path in logs)
            found = figures.values(text, expected)
            missing = [figure for figure in expected if figure not in found]
            if missing:
                where = logs[0] if len(logs) == 1 else point
                raise FescueError(f"{where}: run {bench} {point.name} printed no {', '.join(missing)}")
            runs.append({"bench": bench, "run": point.name, "figures": {key: found[key] for key in expected}})
    return runs


# RESULTS AND SUMMARY
def results(runs):
    names = sorted({figure for run in runs for figure in run["figures"]})
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(["bench", "run", *names])
    for run in runs:
        writer.writerow([run["bench"], run["run"],
                         *(" ".join(f"{value:g}" for value in run["figures"].get(figure, [])) for figure in names)])
    return stream.getvalue()


def rows_of(rows, bench, figure):
    return [row for row in rows if row.get("figure") == f"{bench}.{figure}"]


def room(value, rows):
    """How far a value sits inside its nearest limit; negative outside."""
    sides = [value - row["min"] for row in rows if "min" in row] + [row["max"] - value for row in rows if "max" in row]
    return min(sides) if sides else None


def worst(values, rows):
    """The value with the least room to any limit of its rows, and where; with no limit, None."""
    if not any("min" in row or "max" in row for row in rows):
        return None
    return min(values, key=lambda item: room(item[0], rows))


def limit_text(rows):
    parts = []
    for row in rows:
        sides = [f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else ""]
        parts.append(f"{row.get('name', '')}: {' and '.join(side for side in sides if side)}")
    return "; ".join(parts)


def statistics(values):
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1)) if count > 1 else 0.0
    return mean, sigma


def mismatch_table(runs, rows, name, benches=None):
    lines = ["| Bench | Figure | Samples | Mean | Sigma | Worst sample | Where | Limit |", "|---|---|---|---|---|---|---|---|"]
    for bench in MISMATCH[name] if benches is None else benches:
        for figure in BENCHES[name][bench]:
            values = [(value, run["run"]) for run in runs if run["bench"] == bench for value in run["figures"][figure]]
            if not values:
                raise FescueError(f"bench {bench} has no value of {figure}")
            mean, sigma = statistics([value for value, _ in values])
            limits = rows_of(rows, bench, figure)
            chosen = worst(values, limits) or max(values, key=lambda item: abs(item[0]))
            lines.append(f"| {bench} | {figure} | {len(values)} | {mean:.4g} | {sigma:.4g} | {chosen[0]:g} | "
                         f"{chosen[1]} | {limit_text(limits)} |")
    return lines


def summary(runs, rows, name, command_words, samples=0, seed=None, mismatch_runs=(), mismatch_words=(), benches=None):
    asked = MISMATCH[name] if benches is None else [bench for bench in MISMATCH[name] if bench in benches]
    if not MISMATCH[name]:
        draw = ["No bench of this cell draws mismatch samples."]
    elif not asked:
        draw = ["No mismatch bench was among the benches asked for."]
    elif not samples:
        draw = ["No mismatch samples were asked for (--mc 0), so the mismatch benches did not run."]
    else:
        source = (f"seed {seed}, another draw than the fixed one that signoff run judges (design review, R16)"
                  if seed is not None else "signoff's own fixed draw")
        draw = [f"Mismatch: {samples} samples at tt, {source}, from `{' '.join(mismatch_words)}`.", "",
                *mismatch_table(mismatch_runs, rows, name, asked)]
    lines = [f"# sim {name}", "", f"Runs of `{' '.join(command_words)}`. The .new folders were renamed without .new "
             "once every run was read. The verdict is signoff's; this page judges nothing.",
             "", *draw, "", "| Bench | Figure | Worst | Where | Limit | Least | Greatest | Values |", "|---|---|---|---|---|---|---|---|"]
    for bench in BENCHES[name]:
        if bench in MISMATCH[name] or (benches is not None and bench not in benches):
            continue
        for figure in BENCHES[name][bench]:
            values = [(value, run["run"]) for run in runs if run["bench"] == bench
                      for value in run["figures"][figure]]
            if not values:
                raise FescueError(f"bench {bench} has no value of {figure}")
            limits = rows_of(rows, bench, figure)
            chosen = worst(values, limits)
            limit = limit_text(limits)
            least, greatest = min(values), max(values)
            lines.append(f"| {bench} | {figure} | {chosen[0]:g} | {chosen[1]} | {limit} | " if chosen else
                         f"| {bench} | {figure} | | | | ")
            lines[-1] += f"{least[0]:g} ({least[1]}) | {greatest[0]:g} ({greatest[1]}) | {len(values)} |"
    return "\n".join(lines) + "\n"


def run(name, corners=None, samples=0, seed=None, extracted=False, jobs=None, out="build/sim", benches=None):
    if name not in BENCHES:
        raise FescueError(f"unknown cell '{name}': sim runs {', '.join(BENCHES)}")
    chosen = list(BENCHES[name]) if benches is None else benches
    if not chosen or not all(chosen):
        raise FescueError(f"--benches has an empty name: {name} has {', '.join(BENCHES[name])}")
    unknown = [bench for bench in chosen if bench not in BENCHES[name]]
    if unknown:
        raise FescueError(f"unknown bench {', '.join(unknown)}: {name} has {', '.join(BENCHES[name])}")
    known, rows = corners_of(name)
    corners = known if corners is None else corners
    if not corners or not all(corners):
        raise FescueError(f"--corners has an empty name: signoff/{name}.limits.toml has {', '.join(known)}")
    unknown = [corner for corner in corners if corner not in known]
    if unknown:
        raise FescueError(f"unknown corner {', '.join(unknown)}: signoff/{name}.limits.toml has {', '.join(known)}")
    if samples < 0:
        raise FescueError(f"--mc must be 0 or more, not {samples}")
    if shutil.which("signoff") is None:
        raise FescueError("the 'signoff' command is not on PATH")
    plain = [bench for bench in chosen if bench not in MISMATCH[name]]
    drawn = [bench for bench in chosen if bench in MISMATCH[name]]
    if not plain and not samples:
        raise FescueError(f"{', '.join(drawn)} run only with mismatch samples, and --mc is 0")
    folder = Path(out) / name
    folder.mkdir(parents=True, exist_ok=True)
    discard(folder)
    try:
        runs, words = [], []
        if plain:
            words = command(name, corners, samples, seed, extracted, jobs, staged(folder, "runs"), chosen=chosen)
            launch(words, staged(folder, "signoff.out"))
            runs = collect(staged(folder, "runs") / "spec", name, plain)
        mismatch_runs, mismatch_words = [], []
        if samples and drawn:
            mismatch_words = command(name, corners, samples, seed, extracted, jobs, staged(folder, "mismatch"),
                                     mismatch=True, chosen=chosen)
            launch(mismatch_words, staged(folder, "mismatch.out"))
            mismatch_runs = collect(staged(folder, "mismatch") / "spec", name, drawn)
        staged(folder, "results.csv").write_text(results(runs + mismatch_runs))
        staged(folder, "summary.md").write_text(summary(runs, rows, name, words or mismatch_words, samples, seed,
                                                        mismatch_runs, mismatch_words, chosen))
    except BaseException as error:
        # A failed run keeps its folders for the log that its message names; a stopped one keeps none
        if not isinstance(error, (FescueError, OSError)):
            discard(folder)
        raise
    swap(folder)
    return folder, runs + mismatch_runs


# THE RUN FOLDERS
def staged(folder, name):
    """Where a run writes what it will rename over name."""
    return Path(folder) / f"{name}.new"


def remove(path):
    if path.is_dir() and not path.is_symlink():
        shutil.rmtree(path)
    else:
        path.unlink(missing_ok=True)


def discard(folder):
    """Removes what an earlier run that failed or was stopped left beside the live files."""
    for name in LIVE:
        remove(staged(folder, name))
    for aside in Path(folder).glob(".old.*"):
        remove(aside)


def swap(folder):
    """Renames the staged files and folders over the live ones, with the stop signals held back."""
    folder = Path(folder)
    held = signal.pthread_sigmask(signal.SIG_BLOCK, STOPS)
    try:
        aside = Path(tempfile.mkdtemp(prefix=".old.", dir=folder))
        for name in LIVE:
            if os.path.lexists(folder / name):
                os.rename(folder / name, aside / name)
        for name in reversed(LIVE):
            if os.path.lexists(staged(folder, name)):
                os.rename(staged(folder, name), folder / name)
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, held)
    shutil.rmtree(aside)


# SIGNOFF SIM AND ITS CHILDREN
def launch(words, log_path):
    with open(log_path, "w") as log:
        known = children(os.getpid())
        process = None
        try:
            # A process group of its own keeps Ctrl-C at the terminal from reaching signoff sim; this
            # process ends it and everything under it instead
            process = subprocess.Popen(words, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                       process_group=0)
            status = process.wait()
        except BaseException:
            if process is not None:
                end(process.pid)
                process.wait()
                raise
            # A signal after the fork and before Popen returned leaves a child that no Popen names
            for pid in children(os.getpid()) - known:
                end(pid)
                with contextlib.suppress(ChildProcessError):
                    os.waitpid(pid, 0)
            raise
    # signoff sim exits 1 when a row misses; whether each run printed its figures is read afterwards
    if status not in (0, 1):
        raise FescueError(f"signoff sim exited with {status}; see {log_path}")


def end(pid):
    """Ends signoff sim and every process under it, whichever process group each is in."""
    # signoff starts each ngspice in a process group of its own, so ending signoff's group alone
    # would leave them running. Halted first, signoff starts no more while its tree is read.
    send({pid}, signal.SIGSTOP)
    for _ in range(HALT_READS):
        if halted(pid):
            break
        time.sleep(0.001)
    send({pid} | tree(pid), signal.SIGKILL)


def send(pids, number):
    """Sends a signal to each process and to its process group, but never to this process's group."""
    for pid in pids:
        with contextlib.suppress(ProcessLookupError):
            os.kill(pid, number)
    # A child that has not yet left this process's group is reached by its id alone
    for group in {group_of(pid) for pid in pids} - {None, os.getpgrp()}:
        with contextlib.suppress(ProcessLookupError):
            os.killpg(group, number)


def fields(stat):
    """The fields of a /proc stat file after the command name, which may hold spaces."""
    return Path(stat).read_text().rsplit(")", 1)[1].split()


def group_of(pid):
    try:
        return int(fields(f"/proc/{pid}/stat")[2])
    except (OSError, IndexError, ValueError):
        return None


def halted(pid):
    """Whether every thread of pid is stopped or gone."""
    states = []
    for task in Path(f"/proc/{pid}/task").glob("*"):
        try:
            states.append(fields(task / "stat")[0])
        except (OSError, IndexError):
            continue
    return all(state in "TtZX" for state in states)


def children(pid):
    """The children of every thread of pid."""
    found = set()
    for task in Path(f"/proc/{pid}/task").glob("*"):
        try:
            found.update(int(word) for word in (task / "children").read_text().split())
        except OSError:
            continue
    return found


def tree(root):
    """Every process under root."""
    found, waiting = set(), [root]
    while waiting:
        for child in children(waiting.pop()) - found:
            found.add(child)
            waiting.append(child)
    return found
