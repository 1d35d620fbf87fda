#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sfdr
import wake


def spectrum(run, out):
    time, value, _ = sfdr.load(run / "sfdr" / "tt" / "held.txt")
    record = sfdr.samples(time, value)
    power = sfdr.power_spectrum(record)
    dbfs = 10 * np.log10(power / power[sfdr.TONE_BIN] + 1e-30)
    bins = np.arange(len(power)) / (sfdr.RECORD * sfdr.PERIOD) / 1e6

    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.vlines(bins[1:], -140, dbfs[1:], linewidth=1.5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-140, 5)
    axes.set_title(f"held samples at tt, 4.609375 MHz, SFDR {sfdr.sfdr_dbc(record):.1f} dBc")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "spectrum_tt.png", dpi=110)


def wakeup(run, out):
    time, diff, cm, vcm, ready, ph2a, pd = wake.load(run / "wake" / "tt" / "wake.txt")
    figure, axes = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    axes[0].plot(time * 1e9, diff, linewidth=0.7, label="outp - outn")
    axes[0].plot(time * 1e9, cm, linewidth=0.7, label="output cm")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="lower right", fontsize=8)
    axes[1].plot(time * 1e9, pd, label="pd")
    axes[1].plot(time * 1e9, ready, label="ready")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (ns)")
    axes[1].legend(loc="center right", fontsize=8)
    axes[0].set_title("wake-up at tt, alternating full-scale input")
    figure.tight_layout()
    figure.savefig(out / "wake_tt.png", dpi=110)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/sha/spec"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    spectrum(args.run, args.out)
    wakeup(args.run, args.out)


if __name__ == "__main__":
    main()
