import contextlib
import fcntl
import json
import os
import re
import shutil
import signal
import subprocess
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from .. import files, pdk, spec
from ..errors import FescueError, Stopped

DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
QUANTITIES = ("id_w", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat")
PARAMETERS = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat", "cgso", "cgdo", "cgbo", "capbd")
TEMPLATES = Path(__file__).parent / "templates"
# The full grid's longest axis holds 73 steps
MOST_STEPS = 1000


@dataclass(frozen=True)
class Grid:
    name: str
    temps: tuple
    lengths: tuple
    vgs: tuple
    vds: tuple
    vsb: tuple
    noise_vgs: tuple
    noise_vds: tuple
    width: float
    diffusion: float

    @property
    def points(self):
        return len(self.temps) * len(self.lengths) * len(self.vgs) * len(self.vds) * len(self.vsb)

    @property
    def noise_points(self):
        return len(self.temps) * len(self.lengths) * len(self.noise_vgs) * len(self.noise_vds)


# GRID FROM THE SPEC
def steps(table, key):
    value = spec.need(table, key, object)
    if isinstance(value, list):
        if len(value) > MOST_STEPS:
            raise FescueError(f"spec key '{key}' holds more than the {MOST_STEPS} steps a table axis may hold")
        return spec.numbers(table, key)
    start, stop, step = (spec.need(table, f"{key}.{part}") for part in ("start", "stop", "step"))
    if step <= 0 or stop < start:
        raise FescueError(f"spec key '{key}' needs start <= stop and a positive step")
    if (stop - start) / step >= MOST_STEPS:
        raise FescueError(f"spec key '{key}' gives more than the {MOST_STEPS} steps a table axis may hold")
    count = int(round((stop - start) / step)) + 1
    return tuple(round(start + index * step, 6) for index in range(count))


def grid(name="full", path="spec/lut.toml"):
    data = spec.load(path)
    if name not in data:
        raise FescueError(f"{path}: no grid named '{name}'")
    axes = {key: steps(data, f"{name}.{key}") for key in
            ("temps_c", "l_um", "vgs_v", "vds_v", "vsb_v", "noise_vgs_v", "noise_vds_v")}
    for key in ("l_um", "vgs_v", "vds_v", "vsb_v", "noise_vgs_v", "noise_vds_v"):
        if min(axes[key]) < 0:
            raise FescueError(f"spec key '{name}.{key}' holds a negative value; give magnitudes")
    for key, values in axes.items():
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise FescueError(f"spec key '{name}.{key}' must rise from each value to the next")
    # The deck sweeps VGS and VDS from their first step, so a list must be evenly spaced
    for key in ("vgs_v", "vds_v"):
        gaps = np.diff(axes[key])
        if gaps.size and not np.allclose(gaps, gaps[0], rtol=1e-6, atol=1e-9):
            raise FescueError(f"spec key '{name}.{key}' must be evenly spaced")
    if min(axes["l_um"]) == 0:
        raise FescueError(f"spec key '{name}.l_um' holds a length of zero")
    return Grid(name, axes["temps_c"], axes["l_um"], axes["vgs_v"], axes["vds_v"], axes["vsb_v"],
                axes["noise_vgs_v"], axes["noise_vds_v"],
                spec.positive(data, "device.w_um"), spec.positive(data, "device.diffusion_um"))


# THE KIT'S BINS
def bins(device, kit="sky130A"):
    models = pdk.kit_root(kit) / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    if not models.is_file():
        raise FescueError(f"model file missing: {models}")
    text = models.read_text()
    subcircuit = re.search(rf"^\.subckt\s+sky130_fd_pr__{device}\s+d g s b.*?^M\S+\s+d g s b (\S+)",
                           text, re.M | re.S | re.I)
    if not subcircuit:
        raise FescueError(f"{models}: no subcircuit sky130_fd_pr__{device}")
    model = re.escape(subcircuit.group(1))
    found = re.findall(rf"^\.model\s+{model}\.\d+\s+\w+\s*\n\+\s*level\s*=\s*\S+\s+lmin\s*=\s*(\S+)\s+"
                       rf"lmax\s*=\s*(\S+)\s+wmin\s*=\s*(\S+)\s*\n\+\s*wmax\s*=\s*(\S+)", text, re.M | re.I)
    if not found:
        raise FescueError(f"{models}: no bins read for {subcircuit.group(1)}")
    return [tuple(float(v) * 1e6 for v in row) for row in found]


def covered(length, width, device_bins):
    return any(lmin <= length <= lmax and wmin <= width <= wmax for lmin, lmax, wmin, wmax in device_bins)


def check(device, corner):
    if device not in DEVICES:
        raise FescueError(f"unknown device '{device}': the tables cover {', '.join(DEVICES)}")
    if corner not in CORNERS:
        raise FescueError(f"unknown corner '{corner}': the tables cover {', '.join(CORNERS)}")


# DECK
def render(device, corner, grid_, lengths, library, dc_raw, noise_raw):
    sign = -1 if device.startswith("pfet") else 1
    instance = f"@m.xm.msky130_fd_pr__{device}"
    blocks = [{"temp": temp, "length": length, "vb": [f"{-sign * vsb:g}" for vsb in grid_.vsb]}
              for temp in grid_.temps for length in lengths]
    noise = [{"vg": f"{sign * vg:g}", "vd": f"{sign * vd:g}"} for vd in grid_.noise_vds for vg in grid_.noise_vgs]
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    return environment.get_template("sweep.sp.j2").render(
        device=device, corner=corner, library=library, first_length=lengths[0],
        width=grid_.width, diffusion=grid_.diffusion, blocks=blocks, noise=noise,
        vectors=" ".join(f"{instance}[{name}]" for name in PARAMETERS),
        sweep={"vg_start": f"{sign * grid_.vgs[0]:g}", "vd_start": f"{sign * grid_.vds[0]:g}",
               "vg_stop": f"{sign * grid_.vgs[-1]:g}", "vg_step": f"{sign * (grid_.vgs[1] - grid_.vgs[0]):g}",
               "vd_stop": f"{sign * grid_.vds[-1]:g}", "vd_step": f"{sign * (grid_.vds[1] - grid_.vds[0]):g}"},
        dc_raw=dc_raw, noise_raw=noise_raw)


# RAW FILES
def read_plots(path, expected, what):
    from spicelib import RawRead
    if not path.is_file():
        raise FescueError(f"{path}: ngspice wrote no {what} raw file")
    try:
        raw = RawRead(str(path), verbose=False)
    except Exception as error:
        raise FescueError(f"{path}: the {what} raw file cannot be read ({type(error).__name__}: {error})") from None
    if raw.get_nr_plots() != expected:
        raise FescueError(f"{path}: {raw.get_nr_plots()} {what} plots, expected {expected}; the file is cut short")
    return raw.plots


def bare(trace):
    # ngspice writes some device parameters as i(@m...) or v(@m...)
    match = re.fullmatch(r"[iv]\((@.*)\)", trace, re.I)
    return (match.group(1) if match else trace).lower()


def wave(plot, name, length, path):
    names = {bare(trace): trace for trace in plot.get_trace_names()}
    if name.lower() not in names:
        raise FescueError(f"{path}: vector {name} missing from a plot")
    values = np.real(np.asarray(plot.get_wave(names[name.lower()]), dtype=complex))
    if values.size != length:
        raise FescueError(f"{path}: vector {name} holds {values.size} points, expected {length}; the file is cut short")
    return values


def tables(device, grid_, lengths, dc_raw, noise_raw):
    instance = f"@m.xm.msky130_fd_pr__{device}"
    shape = (len(grid_.temps), len(lengths), len(grid_.vgs), len(grid_.vds), len(grid_.vsb))
    count = len(grid_.vgs) * len(grid_.vds)
    plots = iter(read_plots(dc_raw, shape[0] * shape[1] * shape[4], "DC"))
    arrays = {name: np.empty(shape) for name in QUANTITIES}
    for t in range(shape[0]):
        for l in range(shape[1]):
            for b in range(shape[4]):
                plot = next(plots)
                # ngspice steps the first source fastest, so the data is VDS-major
                values = {name: np.abs(wave(plot, f"{instance}[{name}]", count, dc_raw)
                                       .reshape(len(grid_.vds), len(grid_.vgs)).T) for name in PARAMETERS}
                where = (t, l, slice(None), slice(None), b)
                arrays["id_w"][where] = values["id"] / grid_.width
                arrays["gm"][where] = values["gm"]
                arrays["gds"][where] = values["gds"]
                arrays["gmb"][where] = values["gmbs"]
                arrays["vth"][where] = values["vth"]
                arrays["vdsat"][where] = values["vdsat"]
                # BSIM4 gives intrinsic transcapacitances with their own signs; overlap and junction parts add on
                arrays["cgg"][where] = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
                arrays["cgs"][where] = values["cgs"] + values["cgso"]
                arrays["cgd"][where] = values["cgd"] + values["cgdo"]
                arrays["cdd"][where] = values["cdd"] + values["cgdo"] + values["capbd"]
    noise_shape = (len(grid_.temps), len(lengths), len(grid_.noise_vgs), len(grid_.noise_vds))
    noise = {"noise_10k": np.empty(noise_shape), "noise_1meg": np.empty(noise_shape)}
    plots = iter(read_plots(noise_raw, int(np.prod(noise_shape)), "noise"))
    for t in range(noise_shape[0]):
        for l in range(noise_shape[1]):
            for d in range(noise_shape[3]):
                for g in range(noise_shape[2]):
                    spectrum = wave(next(plots), "onoise_spectrum", 2, noise_raw)
                    # The 1 ohm sense resistor makes V/rtHz equal A/rtHz
                    noise["noise_10k"][t, l, g, d] = spectrum[0] ** 2
                    noise["noise_1meg"][t, l, g, d] = spectrum[1] ** 2
    return arrays, noise


# PROVENANCE
def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise FescueError("ngspice is not on PATH") from None
    line = next((line.strip() for line in result.stdout.splitlines() if "ngspice-" in line), "")
    return line.strip("* ").strip()


def kit_version(kit):
    info = pdk.kit_root(kit) / ".config" / "nodeinfo.json"
    try:
        data = json.loads(info.read_text())
        return f"open_pdks {data['commit']['open_pdks']}, sky130_fd_pr {data['reference']['sky130_fd_pr']}"
    except (OSError, KeyError, ValueError):
        return "unknown (no readable .config/nodeinfo.json)"


@dataclass(frozen=True)
class Result:
    path: Path
    device: str
    corner: str
    points: int
    noise_points: int
    model_loads: int
    seconds: float
    skipped: tuple
    folder: Path = None


# CHILDREN AND SIGNALS
def children():
    """The children of every thread of this process."""
    found = set()
    for task in Path(f"/proc/{os.getpid()}/task").glob("*"):
        try:
            found.update(int(word) for word in (task / "children").read_text().split())
        except OSError:
            continue
    return found


class Session:
    """The ngspice runs of one command, which a signal ends together before any table is written."""

    def __init__(self):
        self.lock = threading.Lock()
        self.processes = set()
        self.stopped = False

    def start(self, command, **options):
        with self.lock:
            if self.stopped:
                raise FescueError("stopped before ngspice started")
            known = children()
            try:
                process = subprocess.Popen(command, **options)
            except FileNotFoundError:
                raise FescueError("ngspice is not on PATH") from None
            except (KeyboardInterrupt, Stopped):
                # A signal after the fork and before Popen returned leaves a child that no Popen names
                for pid in children() - known:
                    with contextlib.suppress(ProcessLookupError):
                        os.kill(pid, signal.SIGKILL)
                    with contextlib.suppress(ChildProcessError):
                        os.waitpid(pid, 0)
                raise
            self.processes.add(process)
        return process

    def wait(self, process):
        try:
            return process.wait()
        except BaseException:
            # A signal in the waiting thread: the child goes with it
            process.kill()
            process.wait()
            raise
        finally:
            with self.lock:
                self.processes.discard(process)

    def stop(self):
        with self.lock:
            self.stopped = True
            running = list(self.processes)
        for process in running:
            process.kill()
        for process in running:
            process.wait()

    def commit(self, partial, target):
        # The check and the rename share the lock, so no table lands after a stop.
        with self.lock:
            if self.stopped:
                raise FescueError(f"stopped before {target} was written")
            os.replace(partial, target)


@contextlib.contextmanager
def claim(target):
    """Holds target for one run; a second run of the same table fails at once."""
    if target.is_dir():
        raise FescueError(f"{target}: a folder stands where the table goes")
    lock = target.with_name(f".{target.name}.lock")
    # A run that ends unlinks its lock file, so one opened just before that is not the live one.
    for _ in range(3):
        handle = os.open(lock, os.O_RDWR | os.O_CREAT, 0o644)
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            os.close(handle)
            raise FescueError(f"{target}: another lut run is writing this table; "
                              "wait for it to end or give another --out") from None
        try:
            live = os.stat(lock).st_ino == os.fstat(handle).st_ino
        except FileNotFoundError:
            live = False
        if live:
            break
        os.close(handle)
    else:
        raise FescueError(f"{lock}: the lock file changed three times while it was taken")
    try:
        stale(target)
        yield
    finally:
        lock.unlink(missing_ok=True)
        os.close(handle)


def stale(target):
    """Removes the partial files of target that a killed run left. The caller holds target's lock, so no live run
    is writing them."""
    pattern = re.compile(rf"\.{re.escape(target.name)}\.[^.]+\.part")
    for path in target.parent.iterdir():
        if pattern.fullmatch(path.name) and path.is_file():
            path.unlink(missing_ok=True)


def folder_for(out):
    out = Path(out)
    if out.exists() and not out.is_dir():
        raise FescueError(f"{out}: not a folder, so no table can be written there")
    out.mkdir(parents=True, exist_ok=True)
    return out


def tools():
    if shutil.which("ngspice") is None:
        raise FescueError("ngspice is not on PATH")


# ONE DEVICE AND CORNER
@dataclass(frozen=True)
class Plan:
    device: str
    corner: str
    library: Path
    lengths: tuple
    skipped: tuple


def plan(device, corner, grid_, kit):
    """Everything a run needs from the kit and the grid, checked before any file is made."""
    check(device, corner)
    library = pdk.kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise FescueError(f"model library missing: {library}")
    device_bins = bins(device, kit)
    lengths = tuple(length for length in grid_.lengths if covered(length, grid_.width, device_bins))
    skipped = tuple(f"{device} L={length:g} um W={grid_.width:g} um" for length in grid_.lengths
                    if length not in lengths)
    if len(grid_.vgs) < 2 or len(grid_.vds) < 2:
        raise FescueError(f"grid '{grid_.name}' needs at least two VGS and two VDS points")
    if len(lengths) < 2:
        raise FescueError(f"{device}: the kit's bins cover {len(lengths)} of the grid's lengths, too few for a table")
    return Plan(device, corner, library, lengths, skipped)


def build(device, corner, grid_, out="build/lut", kit="sky130A", run_root="build/lut/run", keep=False):
    tools()
    job = plan(device, corner, grid_, kit)
    out = folder_for(out)
    with claim(out / f"{device}-{corner}.npz"):
        return run_one(job, grid_, out, kit, run_root, keep, Session())


def run_one(job, grid_, out, kit, run_root, keep, session):
    Path(run_root).mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{job.device}-{job.corner}-", dir=run_root))
    try:
        result = simulate(job, grid_, folder, out, kit, session)
    except FescueError:
        # A failed run keeps its folder for the log that the message names
        if session.stopped:
            shutil.rmtree(folder, ignore_errors=True)
        raise
    except BaseException:
        # A signal in this thread: ngspice is ended before its folder goes
        session.stop()
        shutil.rmtree(folder, ignore_errors=True)
        raise
    if not keep:
        shutil.rmtree(folder, ignore_errors=True)
    return result


def simulate(job, grid_, folder, out, kit, session):
    device, corner, library, lengths, skipped = job.device, job.corner, job.library, job.lengths, job.skipped
    # The kit asks for its spinit as .spiceinit where ngspice runs
    spinit = library.parent / "spinit"
    if spinit.is_file():
        shutil.copyfile(spinit, folder / ".spiceinit")
    deck = folder / "sweep.sp"
    deck.write_text(render(device, corner, grid_, lengths, library, "dc.raw", "noise.raw"))

    start = time.monotonic()
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        process = session.start(["ngspice", "-b", "sweep.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
        status = session.wait(process)
    if session.stopped:
        raise FescueError(f"stopped while ngspice ran {device} {corner}")
    text = (folder / "ngspice.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*error", line, re.I)]
    if status != 0 or errors or "lut done" not in text:
        reason = errors[0] if errors else f"exit code {status}" if status else "the control loop did not finish"
        raise FescueError(f"ngspice failed on {device} {corner} ({reason}); see {folder / 'ngspice.log'}")
    arrays, noise = tables(device, grid_, lengths, folder / "dc.raw", folder / "noise.raw")
    seconds = time.monotonic() - start

    target = out / f"{device}-{corner}.npz"
    partial = files.temporary(out, target.name)
    try:
        with open(partial, "wb") as stream:
            np.savez_compressed(
                stream,
                temp=np.array(grid_.temps), l=np.array(lengths), vgs=np.array(grid_.vgs),
                vds=np.array(grid_.vds), vsb=np.array(grid_.vsb),
                noise_vgs=np.array(grid_.noise_vgs), noise_vds=np.array(grid_.noise_vds),
                **{name: value.astype(np.float32) for name, value in arrays.items()},
                **{name: value.astype(np.float32) for name, value in noise.items()},
                device=device, corner=corner, kit=kit, library=str(library), kit_version=kit_version(kit),
                ngspice=ngspice_version(), grid=grid_.name,
                generator=f"fescue-sizer lut --device {device} --corner {corner} --grid {grid_.name} --out {out}",
                w_um=grid_.width, diffusion_um=grid_.diffusion, skipped=np.array(skipped, dtype=str))
        session.commit(partial, target)
    finally:
        Path(partial).unlink(missing_ok=True)
    return Result(target, device, corner, grid_.points // len(grid_.lengths) * len(lengths),
                  grid_.noise_points // len(grid_.lengths) * len(lengths), 1, seconds, skipped, folder)


# MANY DEVICES AND CORNERS
def build_all(devices, corners, grid_, out="build/lut", kit="sky130A", jobs=None, run_root="build/lut/run"):
    for device in devices:
        for corner in corners:
            check(device, corner)
    tools()
    plans = [plan(device, corner, grid_, kit) for device in devices for corner in corners]
    out = folder_for(out)
    # The cores this process may use, which taskset narrows and os.cpu_count() ignores
    jobs = jobs or len(os.sched_getaffinity(0)) or 1
    session = Session()
    with contextlib.ExitStack() as claims:
        for job in plans:
            claims.enter_context(claim(out / f"{job.device}-{job.corner}.npz"))
        pool = ThreadPoolExecutor(max_workers=jobs)
        try:
            futures = [pool.submit(run_one, job, grid_, out, kit, run_root, False, session) for job in plans]
            return [future.result() for future in futures]
        except FescueError:
            raise
        except BaseException:
            # A signal or Ctrl-C: end every ngspice child and write no table after this point
            session.stop()
            raise
        finally:
            pool.shutdown(wait=True, cancel_futures=True)


def summary(result):
    lines = [f"{result.path}: {result.model_loads} model load, {result.points} DC points, "
             f"{result.noise_points} noise points, {result.seconds:.1f} s"]
    lines += [f"  skipped, no model bin: {name}" for name in result.skipped]
    return "\n".join(lines)
