import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from fescue_sizer import cli, sim

ROOT = Path(__file__).resolve().parent.parent

# A stand-in for signoff sim. It empties --out as signoff does and writes one run folder a bench
# and corner (or sample). In hold it writes a partial run, starts a child in a process group of
# its own, as signoff starts ngspice, and waits on it.
STAND_IN = """#!{python}
import os, shutil, subprocess, sys
from pathlib import Path

BENCHES = {benches!r}
words = sys.argv[1:]
options = [index for index, word in enumerate(words) if word.startswith("-")]
benches = words[2:options[0]]
value = {{word: words[index + 1] for index, word in enumerate(words[:-1]) if word.startswith("-")}}
out = Path(value["--out"])
samples = int(value["--samples"])
points = [f"tt_sample_{{index}}" for index in range(samples)] if samples else \\
    [f"{{corner}}_temp_27" for corner in value["--corner"].split(",")]
shutil.rmtree(out, ignore_errors=True)
mode = os.environ["SIM_STAND_IN"]
print("stand-in", mode, " ".join(words))
if mode == "fail":
    sys.exit(3)
for bench in benches:
    for point in points:
        folder = out / "spec" / bench / point
        folder.mkdir(parents=True)
        if mode == "hold":
            (folder / "run.log").write_text(f"{{BENCHES[bench][0]}} = 1\\n")
            child = subprocess.Popen(["sleep", "100000"], process_group=0)
            pids = Path(os.environ["SIM_STAND_IN_PIDS"])
            pids.with_suffix(".part").write_text(f"{{os.getpid()}} {{child.pid}}\\n")
            pids.with_suffix(".part").rename(pids)
            sys.exit(child.wait())
        figures = BENCHES[bench] if mode == "finish" else BENCHES[bench][1:]
        (folder / "run.log").write_text("".join(f"{{figure}} = {{len(point)}}\\n" for figure in figures))
sys.exit(1)
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    folder = tmp_path / "project"
    shutil.copytree(ROOT / "signoff", folder / "signoff")
    tools = tmp_path / "bin"
    tools.mkdir()
    script = tools / "signoff"
    script.write_text(STAND_IN.format(python=sys.executable, benches=sim.BENCHES["ffota"]))
    script.chmod(0o755)
    if shutil.which("sleep") is None:
        pytest.fail("sleep is not on PATH, and the stand-in's child is one")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIM_STAND_IN", "finish")
    monkeypatch.setenv("SIM_STAND_IN_PIDS", str(tmp_path / "pids"))
    monkeypatch.chdir(folder)
    return folder


def contents(folder):
    """Every file under folder with its bytes, and every folder."""
    return {str(path.relative_to(folder)): path.read_bytes() if path.is_file() else "folder"
            for path in sorted(folder.rglob("*"))}


def live(folder):
    return {name: text for name, text in contents(folder).items() if not name.split("/")[0].endswith(".new")}


def earlier(project, capsys):
    """The files of a finished run of op and offset, with mismatch samples."""
    assert cli.main(["sim", "ffota", "--benches", "op,offset", "--corners", "tt,ss", "--mc", "2"]) == 0
    capsys.readouterr()
    folder = project / "build" / "sim" / "ffota"
    found = contents(folder)
    assert sorted(name for name in found if "/" not in name) == sorted(sim.LIVE)
    assert "runs/spec/op/ss_temp_27/run.log" in found and "mismatch/spec/offset/tt_sample_1/run.log" in found
    return folder, found


def alive(pid):
    try:
        return Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0] != "Z"
    except OSError:
        return False


def gone(pids):
    # Polls by count: a process sent SIGKILL is gone once the kernel has run its exit
    for _ in range(400):
        if not any(alive(pid) for pid in pids):
            return True
        time.sleep(0.05)
    return False


# FINISHED RUNS
def test_a_finished_run_swaps_its_folders_in(project, capsys):
    folder, _ = earlier(project, capsys)
    assert cli.main(["sim", "ffota", "--benches", "loop", "--corners", "tt"]) == 0
    assert "1 runs; wrote build/sim/ffota/results.csv" in capsys.readouterr().out
    found = contents(folder)
    assert sorted(name for name in found if "/" not in name) == ["results.csv", "runs", "signoff.out", "summary.md"]
    assert sorted(name for name in found if name.startswith("runs/spec/") and name.count("/") == 2) == \
        ["runs/spec/loop"]
    assert found["results.csv"].decode().splitlines()[1:] == ["loop,tt_temp_27,10,10,10,10"]
    summary = found["summary.md"].decode()
    assert "--out build/sim/ffota/runs.new" in summary and "renamed without .new" in summary
    assert "stand-in finish sim signoff/ffota.toml loop" in found["signoff.out"].decode()


# FAILED RUNS
@pytest.mark.parametrize("mode, words", [
    ("fail", "signoff sim exited with 3; see build/sim/ffota/signoff.out.new"),
    ("silent", "build/sim/ffota/runs.new/spec/op/ss_temp_27/run.log: run op ss_temp_27 printed no idd_ma"),
])
def test_a_failed_run_keeps_the_earlier_one_and_the_log_it_names(project, capsys, monkeypatch, mode, words):
    folder, before = earlier(project, capsys)
    monkeypatch.setenv("SIM_STAND_IN", mode)
    assert cli.main(["sim", "ffota", "--benches", "op", "--corners", "ss"]) == 2
    assert words in capsys.readouterr().err
    assert live(folder) == before
    assert f"stand-in {mode}" in (folder / "signoff.out.new").read_text()
    # The next run clears what the failed one kept
    monkeypatch.setenv("SIM_STAND_IN", "finish")
    assert cli.main(["sim", "ffota", "--benches", "op", "--corners", "ss"]) == 0
    assert not [path for path in folder.iterdir() if path.name.endswith(".new") or path.name.startswith(".old.")]


# STOPPED RUNS
@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT, signal.SIGHUP])
def test_a_signal_ends_signoff_sim_and_its_child_and_keeps_the_earlier_run(project, capsys, number):
    folder, before = earlier(project, capsys)
    pids = Path(os.environ["SIM_STAND_IN_PIDS"])
    run = subprocess.Popen([sys.executable, "-m", "fescue_sizer", "sim", "ffota", "--benches", "op",
                            "--corners", "tt"], env=dict(os.environ, SIM_STAND_IN="hold"),
                           text=True, stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    # Polls by count: the stand-in writes its pids once its child has started
    for _ in range(400):
        if pids.exists() or run.poll() is not None:
            break
        time.sleep(0.05)
    assert pids.exists(), "the stand-in did not start its child before the run ended"
    stand_in, child = (int(word) for word in pids.read_text().split())
    assert alive(stand_in) and alive(child)
    assert (folder / "runs.new" / "spec" / "op" / "tt_temp_27" / "run.log").is_file()
    run.send_signal(number)
    _, error = run.communicate(timeout=120)
    assert run.returncode == 128 + number, error
    assert f"stopped by {signal.Signals(number).name}" in error
    assert "Traceback" not in error
    assert gone([stand_in, child]), "the stand-in or its child outlived the run"
    assert contents(folder) == before
