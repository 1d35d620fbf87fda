import os
import sys

import numpy as np

import record

PERIOD = 100e-9
READ_AT = 25e-9
SKIP = 12
RECORD = 128
TONE_BIN = 59


def load(path):
    return record.load(path, 2, "sfdr")


def samples(time, value):
    # sample k sits on the next-stage capacitors through the ph1 after its hold
    instants = (np.arange(SKIP + RECORD) + 1) * PERIOD + READ_AT
    if instants[-1] > time[-1] or instants[0] < time[0]:
        raise SystemExit(f"sfdr: the record ends at {time[-1]:.3e} s, before the last sample")
    return np.interp(instants, time, value)[SKIP:]


def power_spectrum(record):
    return np.abs(np.fft.rfft(record - record.mean())) ** 2


def sfdr_dbc(record):
    power = power_spectrum(record)
    tone = power[TONE_BIN]
    spurs = np.delete(power[1:], TONE_BIN - 1)
    if tone <= 0 or tone < spurs.max():
        raise SystemExit("sfdr: the largest line is not the test tone")
    return 10 * np.log10(tone / spurs.max())


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    time, value = load(os.path.join(folder, "held.txt"))
    print(f"sfdr_dbc = {sfdr_dbc(samples(time, value)):.3f}")


if __name__ == "__main__":
    main(sys.argv)
