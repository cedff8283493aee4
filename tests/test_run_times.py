import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import run_times  # noqa: E402


def make_run(spec, bench, run, analysis, start, end, extra=""):
    folder = Path(spec, bench, run)
    folder.mkdir(parents=True)
    command = folder / "run.log.cmd"
    command.write_text("ngspice -b run.sp\n")
    log = folder / "run.log"
    lines = [f"Total analysis time (seconds) = {value}" for value in analysis]
    log.write_text("Circuit: x\n" + "\n".join(lines) + "\n" + extra)
    os.utime(command, (start, start))
    os.utime(log, (end, end))
    return folder


def test_known_times_and_order(tmp_path):
    make_run(tmp_path, "step", "tt", [12.0, 600.0], 1000, 1700)
    make_run(tmp_path, "step", "ss_hot", [660.0], 1000, 1800)
    make_run(tmp_path, "idd", "tt", [120.0], 1000, 1130)
    times = run_times.bench_times(tmp_path)
    assert times["step"] == [("ss_hot", 660.0, 800.0), ("tt", 600.0, 700.0)]
    rows = run_times.table(times).splitlines()
    assert rows[2].startswith("| step | 2 | 600 to 660 | 21.0 | 700 to 800 | 25.0 |")
    assert rows[3].startswith("| idd | 1 | 120 to 120 | 2.0 | 130 to 130 |")


def test_a_smaller_bench_listed_first_goes_second(tmp_path):
    make_run(tmp_path, "aaa", "tt", [10.0], 0, 20)
    make_run(tmp_path, "zzz", "tt", [30.0], 0, 40)
    rows = run_times.table(run_times.bench_times(tmp_path)).splitlines()
    assert rows[2].startswith("| zzz") and rows[3].startswith("| aaa")


def test_command_bench_shows_wall_only(tmp_path):
    folder = Path(tmp_path, "model", "tt")
    folder.mkdir(parents=True)
    for name, when in (("command.log.cmd", 0), ("command.log", 480)):
        Path(folder, name).write_text("python3 -m model.bench\n")
        os.utime(Path(folder, name), (when, when))
    rows = run_times.table(run_times.bench_times(tmp_path)).splitlines()
    assert rows[2] == "| model | 1 | not printed | not printed | 480 to 480 | 8.0 |"


def test_some_runs_without_time_fail(tmp_path):
    make_run(tmp_path, "step", "tt", [5.0], 0, 10)
    make_run(tmp_path, "step", "ff_hot", [], 0, 10)
    with pytest.raises(run_times.TimeError):
        run_times.table(run_times.bench_times(tmp_path))


def test_garbled_time_fails(tmp_path):
    make_run(tmp_path, "step", "tt", ["1.2.3"], 0, 10)
    assert run_times.main(["run_times", str(tmp_path)]) != 0


def test_missing_command_file_fails(tmp_path):
    folder = make_run(tmp_path, "step", "tt", [5.0], 0, 10)
    (folder / "run.log.cmd").unlink()
    assert run_times.main(["run_times", str(tmp_path)]) != 0


def test_empty_or_missing_folder_fails(tmp_path):
    assert run_times.main(["run_times", str(tmp_path)]) != 0
    assert run_times.main(["run_times", str(tmp_path / "nothing")]) != 0


def test_run_folder_without_a_log_fails(tmp_path):
    make_run(tmp_path, "step", "tt", [5.0], 0, 10)
    Path(tmp_path, "step", "ff_hot").mkdir()
    assert run_times.main(["run_times", str(tmp_path)]) != 0


def test_stops_counted_in_each_folder(tmp_path):
    first, second = tmp_path / "a", tmp_path / "b"
    make_run(first, "settle", "ss_cold_sample_1", [5.0], 0, 10)
    make_run(first, "settle", "ss_cold_sample_2", [5.0], 0, 10, "doAnalyses: TRAN:  Timestep too small; time = 3.5e-07\n")
    make_run(second, "step", "tt", [5.0], 0, 10)
    rows = run_times.stops([first, second]).splitlines()
    assert rows[2] == f"| {first} | 2 | 1 | settle/ss_cold_sample_2 |"
    assert rows[3] == f"| {second} | 1 | 0 |  |"
    assert rows[4] == "| all | 3 | 1 | |"


def test_stop_in_a_command_bench_deck_is_counted(tmp_path):
    folder = Path(tmp_path, "model", "tt")
    folder.mkdir(parents=True)
    Path(folder, "command.log").write_text("python3 -m model.bench\n")
    Path(folder, "filter_step.log").write_text("Error: timestep too small at time 1e-6\n")
    assert run_times.stops([tmp_path]).splitlines()[2].endswith("| 1 | 1 | model/tt |")


def test_stops_of_a_missing_folder_fail(tmp_path):
    assert run_times.main(["run_times", "--stops", str(tmp_path / "nothing")]) != 0
    assert run_times.main(["run_times", "--stops"]) != 0
