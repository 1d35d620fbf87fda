import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import sfdr  # noqa: E402

HARMONICS = 9


def tone_power(record, tone_bin):
    power = sfdr.power_spectrum(record)
    if not 0 < tone_bin < len(power) - 1:
        raise SystemExit(f"spectrum: bin {tone_bin} is not inside the record's spectrum")
    return power, power[tone_bin]


def sndr_db(record, tone_bin):
    power, tone = tone_power(record, tone_bin)
    rest = power[1:].sum() - tone
    if rest <= 0:
        raise SystemExit("spectrum: the record holds nothing but the tone")
    return 10 * np.log10(tone / rest)


def harmonic_bins(tone_bin, length, count=HARMONICS):
    bins = set()
    for order in range(2, count + 1):
        folded = order * tone_bin % length
        bins.add(min(folded, length - folded))
    return bins


def noise_floor_dbfs(record, tone_bin, full_scale):
    # mean power of a bin without the tone and its harmonics, against a full-scale tone
    power, _ = tone_power(record, tone_bin)
    length = len(record)
    keep = [k for k in range(1, len(power)) if k != tone_bin and k not in harmonic_bins(tone_bin, length)]
    full = (full_scale * length / 2) ** 2
    return 10 * np.log10(np.mean(power[keep]) / full)


def worst(figures):
    # the lowest figure and where it was met
    if not figures:
        raise SystemExit("spectrum: no figure to take the worst of")
    return min(figures.items(), key=lambda item: item[1])
