import os
import sys

import otaop
from loop import loop_gain, phase_margin


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    otaop.check(folder, "ota_alone")
    margin, crossover = phase_margin(*loop_gain(os.path.join(folder, "dm_hold.txt")))
    print(f"dm_hold: crossover {crossover:.4g} Hz")
    print(f"pm_deg = {margin:.3f}")


if __name__ == "__main__":
    main(sys.argv)
