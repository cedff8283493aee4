#!/usr/bin/env python3
"""Analysis and wall time of every bench run under a signoff output folder, as a markdown table."""

import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$", re.MULTILINE)
STOP = re.compile(r"timestep too small", re.IGNORECASE)


class TimeError(Exception):
    pass


def run_analysis_seconds(log):
    """ngspice's analysis time of one run from the last `rusage time` line of its log. It counts the analyses
    since the circuit was last set up, so a deck that resets between analyses (the ota benches) shows only
    its last part, and its wall time is the measure. It is elapsed time, so a run that shares its core reads
    longer."""
    values = ANALYSIS.findall(Path(log).read_text(errors="replace"))
    if not values:
        return None
    try:
        return float(values[-1])
    except ValueError:
        raise TimeError(f"{log}: analysis time {values[-1]!r} does not parse") from None


def run_stopped(folder):
    """True where ngspice gave up a transient with a time step too small in any log of the run folder, which
    holds the logs of the decks that a command bench runs as well."""
    return any(STOP.search(log.read_text(errors="replace")) for log in Path(folder).glob("*.log"))


def run_log(folder):
    """The log of a deck run (run.log) or of a command bench (command.log)."""
    for name in ("run.log", "command.log"):
        if Path(folder, name).is_file():
            return Path(folder, name)
    raise TimeError(f"{folder}: neither run.log nor command.log")


def run_wall_seconds(folder, log):
    """From the run's command file, written when it starts, to the newest file it left."""
    folder = Path(folder)
    start = folder / f"{log.name}.cmd"
    if not start.is_file():
        raise TimeError(f"{folder}: no {start.name}")
    newest = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
    return newest - start.stat().st_mtime


def run_folders(spec_folder):
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise TimeError(f"{spec_folder}: not a folder")
    runs = sorted(path for path in spec_folder.glob("*/*") if path.is_dir())
    if not runs:
        raise TimeError(f"{spec_folder}: no run folder under BENCH/RUN")
    return runs


def bench_times(spec_folder):
    """{bench: [(run, analysis, wall)]} for every run folder spec/BENCH/RUN."""
    times = {}
    for run in run_folders(spec_folder):
        log = run_log(run)
        times.setdefault(run.parent.name, []).append((run.name, run_analysis_seconds(log), run_wall_seconds(run, log)))
    return times


def stops(spec_folders):
    """One row a folder with its runs and the runs that stopped, and a total."""
    lines = ["| Runs under | Runs | Stopped | Stopped runs |", "|---|---|---|---|"]
    total, stopped_total = 0, 0
    for spec_folder in spec_folders:
        runs = run_folders(spec_folder)
        for run in runs:
            run_log(run)
        stopped = [f"{run.parent.name}/{run.name}" for run in runs if run_stopped(run)]
        total, stopped_total = total + len(runs), stopped_total + len(stopped)
        lines.append(f"| {spec_folder} | {len(runs)} | {len(stopped)} | {', '.join(stopped)} |")
    lines.append(f"| all | {total} | {stopped_total} | |")
    return "\n".join(lines)


def table(times):
    """One row a bench, the longest analysis first. A bench whose logs carry no analysis time (a command bench
    that runs several decks of its own) shows its wall time only."""
    def weight(item):
        return sum(analysis if analysis is not None else wall for _, analysis, wall in item[1])

    lines = ["| Bench | Runs | Analysis, each (s) | Analysis, all (min) | Wall, each (s) | Wall, all (min) |",
             "|---|---|---|---|---|---|"]
    for bench, runs in sorted(times.items(), key=lambda item: -weight(item)):
        analysis = [value for _, value, _ in runs if value is not None]
        wall = [value for _, _, value in runs]
        if len(analysis) == len(runs):
            analysis_each, analysis_all = f"{min(analysis):.0f} to {max(analysis):.0f}", f"{sum(analysis) / 60:.1f}"
        elif not analysis:
            analysis_each, analysis_all = "not printed", "not printed"
        else:
            raise TimeError(f"{bench}: {len(runs) - len(analysis)} of {len(runs)} runs printed no analysis time")
        lines.append(f"| {bench} | {len(runs)} | {analysis_each} | {analysis_all} | {min(wall):.0f} to {max(wall):.0f} "
                     f"| {sum(wall) / 60:.1f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) >= 3 and argv[1] == "--stops":
        action = lambda: stops(argv[2:])  # noqa: E731
    elif len(argv) == 2 and not argv[1].startswith("--"):
        action = lambda: table(bench_times(argv[1]))  # noqa: E731
    else:
        sys.stderr.write("usage: run_times.py SIGNOFF_OUT/spec | run_times.py --stops SIGNOFF_OUT/spec ...\n")
        return 2
    try:
        print(action())
    except TimeError as error:
        sys.stderr.write(f"run_times: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
