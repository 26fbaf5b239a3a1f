import statistics

import pytest

from fescue_sizer import cli, sim
from fescue_sizer.errors import FescueError

ROWS = [{"name": "ugf", "figure": "loop.ugf_mhz", "min": 300},
        {"name": "supply_current", "figure": "op.idd_ma", "max": 3}]


def write_run(folder, bench, point, text, log="run.log"):
    path = folder / bench / point
    path.mkdir(parents=True, exist_ok=True)
    (path / log).write_text(text)


def spec_folder(tmp_path, benches):
    folder = tmp_path / "spec"
    for bench, points in benches.items():
        for point, text in points.items():
            write_run(folder, bench, point, text)
    return folder


@pytest.fixture
def two_benches(monkeypatch):
    monkeypatch.setitem(sim.BENCHES, "test", {"loop": ("ugf_mhz", "pm_deg"), "op": ("idd_ma",)})
    monkeypatch.setitem(sim.MISMATCH, "test", ())


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_side_of_each_limit_in_either_order(tmp_path, two_benches, order):
    points = [("tt_temp_27", "ugf_mhz = 420\npm_deg = 90\n", "idd_ma = 0.8\n"),
              ("ss_temp_125", "ugf_mhz = 350\npm_deg = 91\n", "idd_ma = 0.6\n"),
              ("ff_temp_125", "ugf_mhz = 500\npm_deg = 89\n", "idd_ma = 1.2\n")][::order]
    folder = spec_folder(tmp_path, {"loop": {name: loop for name, loop, _ in points},
                                    "op": {name: op for name, _, op in points}})
    runs = sim.collect(folder, "test")
    text = sim.summary(runs, ROWS, "test", ["signoff", "sim"])
    lines = {line.split(" | ")[1]: line for line in text.splitlines() if line.startswith("| loop") or line.startswith("| op")}
    # The least unity-gain frequency and the greatest current are the worst; pm_deg has no limit here
    assert "| 350 | ss_temp_125 | ugf: at least 300 |" in lines["ugf_mhz"]
    assert "| 1.2 | ff_temp_125 | supply_current: at most 3 |" in lines["idd_ma"]
    assert "89 (ff_temp_125) | 91 (ss_temp_125) | 3 |" in lines["pm_deg"]
    csv = sim.results(runs).splitlines()
    assert csv[0] == "bench,run,idd_ma,pm_deg,ugf_mhz"
    assert len(csv) == 7


def test_two_values_of_one_figure_in_a_run_are_both_kept(tmp_path, two_benches):
    folder = spec_folder(tmp_path, {"loop": {"tt": "ugf_mhz = 420\nugf_mhz = 310\npm_deg = 90\n"},
                                    "op": {"tt": "idd_ma = 1\n"}})
    runs = sim.collect(folder, "test")
    assert runs[0]["figures"]["ugf_mhz"] == [420, 310]
    assert "| 310 | tt | ugf: at least 300 |" in sim.summary(runs, ROWS, "test", ["signoff", "sim"])


def test_a_run_without_a_figure_names_the_run(tmp_path, two_benches):
    folder = spec_folder(tmp_path, {"loop": {"tt": "ugf_mhz = 420\npm_deg = 90\n", "ss": "ugf_mhz = 400\n"},
                                    "op": {"tt": "idd_ma = 1\n"}})
    with pytest.raises(FescueError, match="run loop ss printed no pm_deg"):
        sim.collect(folder, "test")


@pytest.mark.parametrize("line, words", [("ugf_mhz = 4x20", "not a number"), ("ugf_mhz = nan", "not finite")])
def test_a_garbled_figure_fails(tmp_path, two_benches, line, words):
    folder = spec_folder(tmp_path, {"loop": {"tt": f"{line}\npm_deg = 90\n"}, "op": {"tt": "idd_ma = 1\n"}})
    with pytest.raises(FescueError, match=words):
        sim.collect(folder, "test")


def test_a_bench_without_runs_fails(tmp_path, two_benches):
    folder = spec_folder(tmp_path, {"loop": {"tt": "ugf_mhz = 420\npm_deg = 90\n"}})
    with pytest.raises(FescueError, match="bench op: signoff sim left no run"):
        sim.collect(folder, "test")


def test_a_psrr_log_without_the_vss_figure_fails(tmp_path):
    whole = "psrr_vdd_1meg_db = 83.1\npsrr_vss_1meg_db = 70.1\npsrr_1meg_db = 70.1\n"
    folder = spec_folder(tmp_path, {"psrr": {"tt_sample_1": whole}})
    assert sim.collect(folder, "ffota", ["psrr"])[0]["figures"]["psrr_vss_1meg_db"] == [70.1]
    write_run(folder, "psrr", "tt_sample_1", whole.replace("psrr_vss_1meg_db = 70.1\n", ""))
    with pytest.raises(FescueError, match="run psrr tt_sample_1 printed no psrr_vss_1meg_db"):
        sim.collect(folder, "ffota", ["psrr"])


def test_the_command_names_the_draw_and_the_netlists():
    words = sim.command("ffota", ["tt", "ss"], 30, 7, False, 2, "build/sim/ffota/runs")
    assert words[:3] == ["signoff", "sim", "signoff/ffota.toml"]
    assert words[words.index("--corner") + 1] == "tt,ss"
    # The benches without mismatch draw no sample at any corner
    assert words[words.index("--samples") + 1] == "0" and words[words.index("--seed") + 1] == "7"
    assert not set(sim.MISMATCH["ffota"]) & set(words)
    assert "--schematic" in words
    assert "--schematic" not in sim.command("ffota", ["tt"], 0, None, True, None, "out")


def test_the_mismatch_benches_run_at_tt_whatever_the_corners():
    words = sim.command("ffota", ["tt", "ss", "ff"], 30, 7, False, 2, "out", mismatch=True)
    assert words[3:3 + len(sim.MISMATCH["ffota"])] == list(sim.MISMATCH["ffota"])
    assert words[words.index("--corner") + 1] == "tt"
    assert words[words.index("--samples") + 1] == "30" and words[words.index("--seed") + 1] == "7"


@pytest.mark.parametrize("order", [1, -1])
def test_mismatch_table_gives_mean_sigma_and_the_worst_sample(monkeypatch, order):
    monkeypatch.setitem(sim.BENCHES, "test", {"cmrr": ("cmrr_1meg_db",)})
    monkeypatch.setitem(sim.MISMATCH, "test", ("cmrr",))
    runs = [{"bench": "cmrr", "run": f"tt_sample_{index}", "figures": {"cmrr_1meg_db": [value]}}
            for index, value in enumerate([72.0, 64.0, 80.0, 70.0][::order])]
    rows = [{"name": "cmrr_1meg", "figure": "cmrr.cmrr_1meg_db", "min": 60}]
    line = sim.mismatch_table(runs, rows, "test")[2]
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[2] == "4"
    assert float(cells[3]) == pytest.approx(statistics.mean([72, 64, 80, 70]), rel=1e-3)
    assert float(cells[4]) == pytest.approx(statistics.stdev([72, 64, 80, 70]), rel=1e-3)
    assert cells[5] == "64" and cells[6] == f"tt_sample_{1 if order == 1 else 2}"


def test_the_command_runs_only_the_benches_asked_for():
    words = sim.command("ffota", ["tt"], 30, None, True, None, "out", chosen=["pz", "step", "cmrr"])
    assert words[3:words.index("--corner")] == ["step", "pz"]
    drawn = sim.command("ffota", ["tt"], 30, None, True, None, "out", mismatch=True, chosen=["pz", "step", "cmrr"])
    assert drawn[3:drawn.index("--corner")] == ["cmrr"]


def test_summary_lists_only_the_benches_that_ran(tmp_path, two_benches, monkeypatch):
    folder = spec_folder(tmp_path, {"loop": {"tt_temp_27": "ugf_mhz = 420\npm_deg = 90\n"}})
    runs = sim.collect(folder, "test", ["loop"])
    text = sim.summary(runs, ROWS, "test", ["signoff", "sim"], benches=["loop"])
    assert "| loop | ugf_mhz | 420 |" in text
    assert "| op |" not in text
    monkeypatch.setitem(sim.MISMATCH, "test", ("cmrr",))
    assert "No mismatch bench was among" in sim.summary(runs, ROWS, "test", ["signoff", "sim"], 30, benches=["loop"])
    with pytest.raises(FescueError, match="bench op has no value of idd_ma"):
        sim.summary(runs, ROWS, "test", ["signoff", "sim"])


@pytest.mark.parametrize("argv, words", [
    (["sim", "ffota", "--benches", "pz,nobench"], "unknown bench nobench"),
    (["sim", "ffota", "--benches", ""], "--benches has an empty name"),
    (["sim", "ffota", "--benches", "pz,,step"], "--benches has an empty name"),
    (["sim", "ffota", "--benches", "offset"], "offset run only with mismatch samples, and --mc is 0"),
    (["sim", "nocell"], "unknown cell 'nocell'"),
    (["sim", "ffota", "--corners", "tt,typical"], "unknown corner typical"),
    (["sim", "ffota", "--corners", ""], "--corners has an empty name"),
    (["sim", "ffota", "--corners", "tt,,ss"], "--corners has an empty name"),
    (["sim", "ffota", "--mc", "-1"], "--mc must be 0 or more"),
])
def test_bad_input_stops_before_signoff_runs(capsys, argv, words):
    assert cli.main(argv) == 2
    assert words in capsys.readouterr().err


@pytest.mark.parametrize("corners", [[], [""], ["tt", "", "ss"]])
def test_an_empty_corner_list_or_name_is_refused(corners):
    with pytest.raises(FescueError, match="--corners has an empty name: signoff/ffota.limits.toml has tt, ss"):
        sim.run("ffota", corners)


@pytest.mark.parametrize("order", [1, -1])
def test_a_two_sided_row_takes_the_value_furthest_out_in_either_order(order):
    rows = [{"name": "spread", "figure": "iout.ibias_ua", "min": 16, "max": 24}]
    values = [(14.8, "ss"), (28.6, "ff"), (20.0, "tt")][::order]
    assert sim.worst(values, rows) == (28.6, "ff")


def test_two_rows_on_one_figure_take_the_tighter():
    rows = [{"name": "starts", "figure": "startup.t_start_us", "max": 10},
            {"name": "startup_time", "figure": "startup.t_start_us", "max": 1}]
    assert sim.worst([(0.5, "tt"), (0.9, "ss")], rows) == (0.9, "ss")
    assert sim.limit_text(rows) == "starts: at most 10; startup_time: at most 1"
