#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

from ringfit import FitError, crossings, midpoint, read_table

MIN_STEP_V = 0.1
BAND = 1e-3  # of the step, around the final value
SETTLED_TAIL = 0.02  # of the window, in band before its end
END_GUARD_S = 0.2e-6  # window ends this long before the phase falls


def parse_pair(text):
    """out=COLUMN,phase=COLUMN[,reset=COLUMN]"""
    fields = {}
    usage = f"expected out=COLUMN,phase=COLUMN[,reset=COLUMN], got {text!r}"
    for part in text.split(","):
        key, equals, value = part.partition("=")
        if not equals or not value or key in fields:
            raise argparse.ArgumentTypeError(usage)
        fields[key] = value
    if not {"out", "phase"} <= set(fields) <= {"out", "phase", "reset"}:
        raise argparse.ArgumentTypeError(usage)
    return (fields["out"], fields["phase"]) + ((fields["reset"],) if "reset" in fields else ())


def phase_windows(time, phase):
    """(rise, end) of every complete phase pulse.

    The window ends before the falling edge, because the summing-node switches
    start to open and inject charge before the phase crosses its midpoint.
    """
    rises = crossings(time, phase, rising=True)
    falls = crossings(time, phase, rising=False)
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            windows.append((rise, later[0] - END_GUARD_S))
    return windows


def window_settling(time, out, rise, end):
    """Settling time of the output in one window, or None below the step threshold."""
    initial = float(np.interp(rise, time, out))
    final = float(np.interp(end, time, out))
    step = final - initial
    if abs(step) <= MIN_STEP_V:
        return None
    inside = (time > rise) & (time < end)
    times = np.concatenate([[rise], time[inside], [end]])
    error = np.abs(np.concatenate([[initial], out[inside], [final]]) - final)
    band = BAND * abs(step)
    outside = np.nonzero(error > band)[0]
    last = outside[-1]

    # The final value is taken at the end of the window, so an output that is still
    # moving there meets it only by definition. Such a window fails.
    if last < len(times) - 2:
        fraction = (error[last] - band) / (error[last] - error[last + 1])
        settled = times[last] + fraction * (times[last + 1] - times[last]) - rise
        if settled <= (1 - SETTLED_TAIL) * (end - rise):
            return settled
    raise FitError(f"output never enters the {BAND:.1%} band in the window at {rise * 1e6:.3f} us")


def released(time, reset, rise, end):
    """True where the integrator reset is open over the whole window."""
    if reset is None:
        return True
    level = midpoint(reset)
    inside = (time >= rise) & (time <= end)
    return bool(np.all(reset[inside] < level)) and np.interp(rise, time, reset) < level


def pair_settling(table, out_name, phase_name, reset_name=None):
    time = table["time"]
    reset = table[reset_name] if reset_name else None
    times = [window_settling(time, table[out_name], rise, end)
             for rise, end in phase_windows(time, table[phase_name]) if released(time, reset, rise, end)]
    times = [value for value in times if value is not None]
    if not times:
        raise FitError(f"no {phase_name} window with a step of {out_name} above {MIN_STEP_V * 1000:.0f} mV")
    return max(times)


def settling_times(path, pairs):
    names = ["time"] + sorted({name for pair in pairs for name in pair})
    table = read_table(path, names)
    return [pair_settling(table, *pair) for pair in pairs]


def main(argv):
    parser = argparse.ArgumentParser(prog="settle_post.py")
    parser.add_argument("file", nargs="?")
    parser.add_argument("--pair", type=parse_pair, action="append", required=True,
                        help="out=COLUMN,phase=COLUMN[,reset=COLUMN], one per OTA; windows with the reset asserted are skipped")
    args = parser.parse_args(argv[1:])
    path = args.file
    if path is None:
        if "SIGNOFF_DIR" not in os.environ:
            sys.stderr.write("settle_post: no FILE given and SIGNOFF_DIR is not set\n")
            return 2
        path = os.path.join(os.environ["SIGNOFF_DIR"], "settle.dat")
    try:
        times = settling_times(path, args.pair)
    except FitError as error:
        sys.stderr.write(f"settle_post: {error}\n")
        return 1
    if not all(math.isfinite(value) for value in times):
        sys.stderr.write("settle_post: settling time is not finite\n")
        return 1
    print(f"t_settle_us = {max(times) * 1e6:.6g}")
    for index, value in enumerate(times, start=1):
        print(f"t_settle_{index}_us = {value * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
