#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop
import record
import sfdr
import wake

PLOTS = ("spectrum", "wake", "loop", "noise")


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
    time, diff, cm, vcm, ready, ph2a, pd = wake.load(run / "wake" / "tt" / "wake_after.txt")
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


def hold_loop(run, out):
    frequency, gain = loop.loop_gain(run / "loop" / "tt" / "dm_hold.txt")
    margin, crossover = loop.phase_margin(frequency, gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))

    figure, axes = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    axes[0].semilogx(frequency, 20 * np.log10(np.abs(gain)), linewidth=1)
    axes[0].axhline(0, color="grey", linewidth=0.5)
    axes[0].set_ylabel("gain (dB)")
    axes[1].semilogx(frequency, phase, linewidth=1)
    axes[1].axhline(-180, color="grey", linewidth=0.5)
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    for axis in axes:
        axis.axvline(crossover, color="grey", linestyle="--", linewidth=0.5)
        axis.grid(alpha=0.3, which="both")
    axes[0].set_title(f"hold loop gain at tt, crossover {crossover / 1e6:.0f} MHz, margin {margin:.1f} deg")
    figure.tight_layout()
    figure.savefig(out / "loop_tt.png", dpi=110)


def load_noise(path):
    frequency, density = record.load(path, 2, "noise")
    if np.any(density < 0):
        raise SystemExit(f"noise: {path} has a negative density")
    return frequency, density


def integrated_rms(frequency, density):
    # power law between points, as ngspice integrates its .noise
    power = density**2
    ratio = frequency[1:] / frequency[:-1]
    low, high = power[:-1], power[1:]
    segment = 0.5 * (low + high) * (frequency[1:] - frequency[:-1])
    both = (low > 0) & (high > 0)
    slope = np.zeros_like(low)
    slope[both] = np.log(high[both] / low[both]) / np.log(ratio[both])
    inverse = both & (np.abs(slope + 1) < 1e-9)
    power_law = both & ~inverse
    exponent = slope[power_law] + 1
    segment[power_law] = (low * frequency[:-1])[power_law] * (ratio[power_law] ** exponent - 1) / exponent
    segment[inverse] = (low * frequency[:-1] * np.log(ratio))[inverse]
    return np.sqrt(segment.sum())


def noise(run, out):
    frequency, density = load_noise(run / "noise" / "tt_temp_27" / "noise.txt")

    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.loglog(frequency, density * 1e9, linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred (nV/sqrt(Hz))")
    axes.grid(alpha=0.3, which="both")
    total = integrated_rms(frequency, density) * 1e6
    axes.set_title(f"OTA noise in hold at tt, 27 C, {total:.1f} uV rms (.noise estimate, no kT/C)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "noise_tt.png", dpi=110)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/sha/spec"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=PLOTS)
    args = parser.parse_args()
    if not args.run.is_dir():
        raise SystemExit(f"plots: no run folder {args.run}")
    draw = {"spectrum": spectrum, "wake": wakeup, "loop": hold_loop, "noise": noise}
    for name in args.only:
        draw[name](args.run, args.out)


if __name__ == "__main__":
    main()
