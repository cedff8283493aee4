#!/usr/bin/env python3
"""Row values of bench runs under other simulator options against a reference run, as a markdown table."""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from run_times import TimeError, bench_times

SHARE_OF_WIDTH = 0.1
DATA_ROWS = re.compile(r"^No\. of Data Rows : (\d+)\s*$", re.MULTILINE)


class CompareError(Exception):
    pass


# READING

def read_values(folder):
    """{(row, where, occurrence): value} from a signoff output folder. A row printed twice at one place (the
    bounds of a statistic) is told apart by its occurrence."""
    path = Path(folder, "spec", "values.csv")
    if not path.is_file():
        raise CompareError(f"{path}: missing")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CompareError(f"{path}: no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise CompareError(f"{path}: value {record['value']!r} of {record['row']} does not parse") from None
            if not math.isfinite(value):
                raise CompareError(f"{path}: value of {record['row']} is not finite")
            occurrence = 0
            while (record["row"], record["where"], occurrence) in values:
                occurrence += 1
            values[record["row"], record["where"], occurrence] = value
    if not values:
        raise CompareError(f"{path}: no values")
    return values


def read_limits(config):
    """{row: (min, max)} of every [[spec]] in a configuration and the files it includes."""
    limits = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        if not path.is_file():
            raise CompareError(f"{path}: missing")
        data = tomllib.loads(path.read_text())
        include = data.get("include", [])
        pending += [Path(name) for name in ([include] if isinstance(include, str) else include)]
        for spec in data.get("spec", []):
            limits[spec["name"]] = (spec.get("min"), spec.get("max"))
    return limits


# JUDGING

def tolerance(bounds, reference):
    """A tenth of the limit's width, or of the reference's distance from its bound where only one is given
    (a stretch row that the reference misses included). An exact count has none: it must not change."""
    low, high = bounds
    if low is not None and low == high:
        return 0.0
    if low is not None and high is not None:
        width = high - low
    elif low is not None:
        width = abs(reference - low)
    elif high is not None:
        width = abs(high - reference)
    else:
        raise CompareError("a row without limits")
    if width <= 0:
        raise CompareError(f"reference {reference:g} leaves no width to its limits {low}, {high}")
    return SHARE_OF_WIDTH * width


def compare(reference, candidate, limits):
    """{row: (worst change over the limit's tenth, where)} and the places that the candidate lacks."""
    worst = {}
    missing = []
    for key, value in reference.items():
        row, where, _ = key
        if row not in limits:
            raise CompareError(f"row {row} has no limits in the configuration")
        if key not in candidate:
            missing.append(f"{row} at {where}")
            continue
        allowed = tolerance(limits[row], value)
        change = abs(candidate[key] - value)
        share = change / allowed if allowed else (math.inf if change else 0.0)
        if row not in worst or share > worst[row][0]:
            worst[row] = (share, where)
    return worst, missing


def cpu_minutes(folder):
    """ngspice's analysis time over every run of a signoff output folder; a command bench counts its wall time."""
    try:
        times = bench_times(Path(folder, "spec"))
    except TimeError as error:
        raise CompareError(str(error)) from None
    return sum(cpu if cpu is not None else wall for runs in times.values() for _, cpu, wall in runs) / 60


def time_points(folder):
    """Accepted time points over every deck run of a signoff output folder, which unlike the analysis time
    does not depend on the machine's load, and the runs that printed none (stopped). Command benches print
    none and are left out."""
    logs = sorted(Path(folder, "spec").glob("*/*/run.log"))
    if not logs:
        raise CompareError(f"{folder}: no run.log under spec/BENCH/RUN")
    total, stopped = 0, []
    for log in logs:
        rows = DATA_ROWS.findall(log.read_text(errors="replace"))
        if rows:
            total += sum(int(row) for row in rows)
        else:
            stopped.append(f"{log.parent.parent.name} at {log.parent.name}")
    return total, stopped


# TABLE

def table(config, folder, product, sets):
    limits = read_limits(config)
    runs = {name: [Path(folder, f"{product}-{name}"), Path(folder, f"{product}-{name}-mc")] for name in sets}
    values = {}
    for name, parts in runs.items():
        values[name] = {}
        for part in parts:
            values[name].update({(row, where, index): value
                                 for (row, where, index), value in read_values(part).items()})
    reference = values[sets[0]]
    results = {name: compare(reference, values[name], limits) for name in sets[1:]}
    minutes = {name: sum(cpu_minutes(part) for part in parts) for name, parts in runs.items()}
    points, stopped = {}, {}
    for name, parts in runs.items():
        counts = [time_points(part) for part in parts]
        points[name] = sum(total for total, _ in counts)
        stopped[name] = [run for _, runs_stopped in counts for run in runs_stopped]

    rows = sorted({row for row, _, _ in reference})
    lines = ["| Row | " + " | ".join(sets[1:]) + " |", "|---|" + "---|" * (len(sets) - 1)]
    for row in rows:
        cells = []
        for name in sets[1:]:
            worst, _ = results[name]
            if row in worst:
                share, where = worst[row]
                if math.isinf(share):
                    cells.append(f"changed ({where})")
                else:
                    cells.append(f"{share:.2f} ({where})" if share > 1 else f"{share:.2f}")
            else:
                cells.append("not measured")
        lines.append(f"| {row} | " + " | ".join(cells) + " |")
    lines.append("| CPU (min) | " + " | ".join(f"{minutes[name]:.0f} of {minutes[sets[0]]:.0f}"
                                               for name in sets[1:]) + " |")
    lines.append("| Time points | " + " | ".join(f"{points[name] / points[sets[0]]:.2f} of the reference"
                                                for name in sets[1:]) + " |")
    verdicts = []
    for name in sets[1:]:
        worst, missing = results[name]
        over = [row for row, (share, _) in worst.items() if share > 1]
        if missing:
            verdicts.append(f"{len(missing)} values not measured")
        elif over:
            verdicts.append("over: " + ", ".join(sorted(over)))
        else:
            verdicts.append("within")
    lines.append("| Verdict | " + " | ".join(verdicts) + " |")
    notes = [f"- {name}: not measured at " + "; ".join(results[name][1]) for name in sets[1:] if results[name][1]]
    notes += [f"- {name}: stopped without data in " + "; ".join(stopped[name]) for name in sets if stopped[name]]
    return "\n".join(lines + ([""] + notes if notes else []))


def main(argv):
    if len(argv) < 6:
        sys.stderr.write("usage: options_compare.py CONFIG OPTIONS_FOLDER PRODUCT REFERENCE SET [SET ...]\n")
        return 2
    try:
        print(table(argv[1], argv[2], argv[3], argv[4:]))
    except (CompareError, OSError, tomllib.TOMLDecodeError) as error:
        sys.stderr.write(f"options_compare: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
