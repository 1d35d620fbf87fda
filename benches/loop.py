import os
import sys

import numpy as np

import otaop
import record


def loop_gain(path):
    # double injection: T = (Tv Ti - 1) / (Tv + Ti + 2), the drive at unit amplitude
    frequency, vr, vi, dr, di, ir, ii = record.load(path, 7, "loop")
    returned, driven, current = vr + 1j * vi, dr + 1j * di, ir + 1j * ii
    if np.any(driven == 0) or np.any(current == 1):
        raise SystemExit(f"loop: {path} has a zero drive or no current into the forward side")
    tv = -returned / driven
    ti = current / (1 - current)
    return frequency, (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    magnitude = np.abs(gain)
    below = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if magnitude[0] < 1 or len(below) == 0:
        raise SystemExit("loop: the loop gain never crosses one")
    k = below[0]
    share = np.log(magnitude[k]) / np.log(magnitude[k] / magnitude[k + 1])
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise SystemExit("loop: the loop gain is not negative feedback at low frequency")
    return 180 + phase[k] + share * (phase[k + 1] - phase[k]), frequency[k] * (frequency[k + 1] / frequency[k]) ** share


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    otaop.check(folder, "loop")
    margins = {}
    for name in ("dm_hold", "cm_hold", "cm_sampling"):
        margins[name], crossover = phase_margin(*loop_gain(os.path.join(folder, f"{name}.txt")))
        print(f"{name}: crossover {crossover:.4g} Hz, margin {margins[name]:.2f} deg")
    print(f"pm_deg = {margins['dm_hold']:.3f}")
    print(f"cm_pm_deg = {min(margins['cm_hold'], margins['cm_sampling']):.3f}")


if __name__ == "__main__":
    main(sys.argv)
