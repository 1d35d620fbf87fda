import os
import sys

import numpy as np

import record

PERIOD = 100e-9
READ_AT = 25e-9
SAMPLE_AT = 50e-9
SKIP = 12
RECORD = 128
TONE_BIN = 59


def load(path):
    # wrdata gives each vector its own time column: time, held, time, source
    time, held, time_again, source = record.load(path, 4, "sfdr")
    if not np.allclose(time, time_again, rtol=0, atol=1e-15):
        raise SystemExit(f"sfdr: {path} has two time columns that differ")
    return time, held, source


def at(instants, time, value):
    if instants[-1] > time[-1] or instants[0] < time[0]:
        raise SystemExit(f"sfdr: the record ends at {time[-1]:.3e} s, before the last sample")
    return np.interp(instants, time, value)[SKIP:]


def samples(time, value):
    # sample k sits on the next-stage capacitors through the ph1 after its hold
    return at((np.arange(SKIP + RECORD) + 1) * PERIOD + READ_AT, time, value)


def inputs(time, value):
    # the source at the end of the sampling phase of sample k
    return at(np.arange(SKIP + RECORD) * PERIOD + SAMPLE_AT, time, value)


def power_spectrum(record):
    return np.abs(np.fft.rfft(record - record.mean())) ** 2


def sfdr_dbc(record, tone_bin=TONE_BIN):
    power = power_spectrum(record)
    tone = power[tone_bin]
    spurs = np.delete(power[1:], tone_bin - 1)
    if tone <= 0 or tone < spurs.max():
        raise SystemExit("sfdr: the largest line is not the test tone")
    return 10 * np.log10(tone / spurs.max())


def held_gain(held, source):
    # amplitude ratio of the tone, negative if the held tone is inverted
    held_line = np.fft.rfft(held - held.mean())[TONE_BIN]
    source_line = np.fft.rfft(source - source.mean())[TONE_BIN]
    if abs(source_line) == 0:
        raise SystemExit("sfdr: the source record has no test tone")
    ratio = held_line / source_line
    return np.sign(ratio.real) * abs(ratio)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    time, held, source = load(os.path.join(folder, "held.txt"))
    record = samples(time, held)
    print(f"sfdr_dbc = {sfdr_dbc(record):.3f}")
    print(f"held_gain = {held_gain(record, inputs(time, source)):.5f}")


if __name__ == "__main__":
    main(sys.argv)
