import os
import sys

import numpy as np

import record

SETTLE_V = 100e-6
CM_V = 20e-3
CHECKED = 4
REFERENCE = 4
FLAG_AT = 75e-9
PERIOD = 100.0

# pd released just after and just before a rising clock edge
RECORDS = {"after": "wake_after.txt", "before": "wake_before.txt"}


def load(path):
    # time, diff, cm, vcm, ready, ph2a, pd
    return record.load(path, 7, "wake")


def crossings(time, signal, level, rising):
    above = signal > level
    edges = np.flatnonzero(above[1:] != above[:-1]) + 1
    edges = edges[above[edges] == rising]
    before, after = edges - 1, edges
    share = (level - signal[before]) / (signal[after] - signal[before])
    return time[before] + share * (time[after] - time[before])


def wake_ns(time, diff, cm, vcm, ready, ph2a, pd):
    vdd = ph2a.max()
    releases = crossings(time, pd, vdd / 2, rising=False)
    if len(releases) != 1:
        raise SystemExit(f"wake: expected one release of pd, found {len(releases)}")
    release = releases[0]

    ends = crossings(time, ph2a, vdd / 2, rising=False)
    ends = ends[ends > release]
    held = np.interp(ends, time, diff)
    common = np.interp(ends, time, cm) - np.interp(ends, time, vcm)
    flagged = np.interp(ends - FLAG_AT, time, ready) > vdd / 2
    if not flagged.any():
        raise SystemExit("wake: ready never rises")
    first = int(np.argmax(flagged))
    if not flagged[first:].all():
        raise SystemExit("wake: ready falls again after it rose")

    # final values from the last holds of each sign, all after the checked ones
    final = {}
    for sign in (1, -1):
        same = np.flatnonzero(np.sign(held) == sign)
        if len(same) < REFERENCE or same[-REFERENCE] < first + CHECKED:
            raise SystemExit("wake: the record is too short for final values")
        final[sign] = held[same[-REFERENCE:]].mean()

    errors = []
    for k in range(first, first + CHECKED):
        error = held[k] - final[np.sign(held[k])]
        if abs(error) > SETTLE_V or abs(common[k]) > CM_V:
            errors.append(f"hold ending at {ends[k] * 1e9:.1f} ns: {error * 1e6:.1f} uV, cm {common[k] * 1e3:.1f} mV")
    if errors:
        raise SystemExit("wake: ready flags unsettled samples: " + "; ".join(errors))
    return (ends[first] - release) * 1e9


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    times = {}
    for name, path in RECORDS.items():
        try:
            times[name] = wake_ns(*load(os.path.join(folder, path)))
        except SystemExit as error:
            raise SystemExit(f"{error} (release {name} the edge)")

    # one release must be taken an edge later than the other, or only one path was run
    gap = abs(times["after"] - times["before"])
    if not PERIOD / 2 < gap < 3 * PERIOD / 2:
        raise SystemExit(f"wake: both releases took the same path through the synchroniser ({gap:.1f} ns apart)")

    print(f"release after the edge {times['after']:.2f} ns, before it {times['before']:.2f} ns")
    print(f"wake_ns = {max(times.values()):.2f}")


if __name__ == "__main__":
    main(sys.argv)
