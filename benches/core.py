import os
import sys

import numpy as np

import record
import sfdr

PERIOD = 100e-9
READ_AT = 99e-9


def samples(time, value):
    # sample k is flipped onto the summing nodes in the second half of cycle k
    instants = np.arange(sfdr.SKIP + sfdr.RECORD) * PERIOD + READ_AT
    if instants[-1] > time[-1] or instants[0] < time[0]:
        raise SystemExit(f"core: the record ends at {time[-1]:.3e} s, before the last sample")
    return np.interp(instants, time, value)[sfdr.SKIP:]


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    time, value = record.load(os.path.join(folder, "held.txt"), 2, "core")
    print(f"sfdr_dbc = {sfdr.sfdr_dbc(samples(time, value)):.3f}")


if __name__ == "__main__":
    main(sys.argv)
