import os
import sys

import numpy as np

import record
from wake import crossings

PERIOD = 100e-9
ACTIVE_PERIODS = 6
RUNNING_SETTLE = 1e-6
STOPPED_SETTLE = 0.2e-6
LEAST_WINDOW = 0.4e-6


def load(path):
    # time, current from vdd, current from vcm, vdd, ready, pd, clk
    return record.load(path, 7, "power")


def average(time, value, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, value)
    return np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start)


def figures(time, supply, reference, vdd, ready, pd, clk):
    level = np.median(vdd) / 2
    if pd[0] < level:
        raise SystemExit("power: pd is low at the start")
    falls = crossings(time, pd, level, rising=False)
    rises = crossings(time, pd, level, rising=True)
    if len(falls) != 2 or len(rises) != 1 or not falls[0] < rises[0] < falls[1]:
        raise SystemExit(f"power: expected pd to fall, rise and fall, found {len(falls) + len(rises)} edges")
    release, park, rerelease = falls[0], rises[0], falls[1]

    # active: the whole clock periods before pd rises, with ready high
    upward = crossings(time, clk, level, rising=True)
    clock = np.sort(np.concatenate([upward, crossings(time, clk, level, rising=False)]))
    end = upward[upward < park]
    if len(end) == 0 or end[-1] - ACTIVE_PERIODS * PERIOD < release:
        raise SystemExit("power: no active window between the release and the power-down")
    end = end[-1]
    start = end - ACTIVE_PERIODS * PERIOD
    window = (time >= start) & (time <= end)
    if np.any(ready[window] < level):
        raise SystemExit("power: ready is low in the active window")
    active_mw = average(time, supply * vdd, start, end) * 1e3
    if not ready[-1] > level:
        raise SystemExit("power: ready did not rise after the second release")

    # power-down: the clock running, then each stretch without a clock edge
    parked = clock[(clock > park) & (clock < rerelease)]
    bounds = np.concatenate([[park], parked, [rerelease]])
    gaps = np.flatnonzero(np.diff(bounds) > 2 * PERIOD)
    halt = bounds[gaps[0]] if len(gaps) else rerelease
    running = upward[(upward > park + RUNNING_SETTLE) & (upward <= halt)]
    windows = {}
    if len(running) > 1 and running[-1] - running[0] >= LEAST_WINDOW:
        windows["run"] = (running[0], running[-1])
    for gap in gaps:
        start, stop = bounds[gap] + STOPPED_SETTLE, bounds[gap + 1]
        if stop - start < LEAST_WINDOW or start < park + STOPPED_SETTLE:
            continue
        state = "high" if np.interp((start + stop) / 2, time, clk) > level else "low"
        if state in windows:
            raise SystemExit(f"power: two stretches with the clock stopped {state}")
        windows[state] = (start, stop)
    missing = [name for name in ("run", "low", "high") if name not in windows]
    if missing:
        raise SystemExit("power: no power-down window with the clock " + ", ".join(
            {"run": "running", "low": "stopped low", "high": "stopped high"}[name] for name in missing))

    currents = {}
    for name, (start, stop) in windows.items():
        window = (time >= start) & (time <= stop)
        if np.any(ready[window] > level):
            raise SystemExit(f"power: ready is high in power-down ({name})")
        drawn = abs(average(time, supply, start, stop))
        referenced = abs(average(time, reference, start, stop))
        currents[name] = (drawn + referenced, referenced)
    return active_mw, currents


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    active_mw, currents = figures(*load(os.path.join(folder, "power.txt")))
    print(f"active_mw = {active_mw:.5g}")
    for name, (total, referenced) in currents.items():
        print(f"pd_{name}_ua = {total * 1e6:.4g}")
    print(f"pd_vcm_ua = {max(referenced for _, referenced in currents.values()) * 1e6:.4g}")
    print(f"pd_ua = {max(total for total, _ in currents.values()) * 1e6:.4g}")


if __name__ == "__main__":
    main(sys.argv)
