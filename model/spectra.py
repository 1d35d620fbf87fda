import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import fit
import spectrum
import sfdr

LENGTH = 4096
BINS = (11, 257, 509, 1021, 1283, 1531, 1789, 2039)
AMPLITUDES_DBFS = (-40, -30, -20, -10, -3, 0)
CLOCK_MHZ = 10.0
FIT_RUN = "build/model_fit"


def parameters_folder(argv):
    if len(argv) > 1:
        return Path(argv[1]).resolve()
    done = subprocess.run(["signoff", "sim", "signoff/sha.toml", "model", "--corner", "tt", "--samples", "0",
                           "--out", FIT_RUN], cwd=fit.ROOT)
    if done.returncode != 0:
        raise SystemExit("spectra: the model bench failed")
    return (fit.ROOT / FIT_RUN / "spec/model/tt").resolve()


def sweep(binary, parameters, folder):
    cases = [(tone_bin, level) for level in AMPLITUDES_DBFS for tone_bin in BINS]

    def one(index):
        tone_bin, level = cases[index]
        amplitude = fit.FULL_SCALE * 10 ** (level / 20)
        held = fit.run_model(binary, parameters, folder / f"held_{tone_bin}_{level}.txt", tone_bin, LENGTH,
                             amplitude, noise=True, seed=index + 1)
        quiet = fit.run_model(binary, parameters, folder / f"quiet_{tone_bin}_{level}.txt", tone_bin, LENGTH,
                              amplitude, noise=False)
        return (tone_bin, level, sfdr.sfdr_dbc(held, tone_bin), spectrum.sndr_db(held, tone_bin),
                spectrum.noise_floor_dbfs(held, tone_bin, fit.FULL_SCALE), sfdr.sfdr_dbc(quiet, tone_bin))

    with ThreadPoolExecutor(2) as pool:
        return list(pool.map(one, range(len(cases))))


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=fit.ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise SystemExit("spectra: cannot name the commit of the sweep")
    return done.stdout.strip()


def write_document(rows, source, path):
    lowest = spectrum.worst({(row[0], row[1]): row[2] for row in rows})
    where = lowest[0][0] / LENGTH * CLOCK_MHZ
    if source.is_relative_to(fit.ROOT):
        source = source.relative_to(fit.ROOT)
    text = (
        "These spectra come from the real-number model (model/sha.sv), not from transistors. Its parameters were "
        f"fitted by the model bench at tt in {source} (the core extracted, the other blocks schematic), and the "
        f"sweep ran at commit {commit()} with model/spectra.py (``make spectra``). Each record holds {LENGTH} "
        f"samples at {CLOCK_MHZ:g} MS/s of a coherent tone, after 12 discarded, with the model's noise on (2kT/C "
        "of the sampling capacitors and the OTA's hold-phase noise from .noise, an estimate) and a fixed seed for "
        "each case. Full scale is 0.8 Vpp differential. SFDR is the tone over the largest other bin, SNDR the tone "
        "over all other bins, and the noise floor the mean power of a bin other than the tone and its harmonics up "
        "to the ninth, against a full-scale tone. With the noise on, the largest noise bin sets SFDR. The last "
        "column repeats each case with the noise off, which leaves the distortion alone."
    )
    lines = [
        "Model spectra",
        "=============",
        "",
        *textwrap.wrap(text, 110),
        "",
        f"The lowest SFDR is {lowest[1]:.1f} dBc, at {where:.3f} MHz and {lowest[0][1]} dBFS.",
        "",
        ".. image:: model_sfdr.png",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - input (MHz)",
        "     - bin",
        "     - amplitude (dBFS)",
        "     - SFDR (dBc)",
        "     - SNDR (dB)",
        "     - noise floor (dBFS per bin)",
        "     - SFDR, noise off (dBc)",
    ]
    for tone_bin, level, sfdr_value, sndr_value, floor, quiet in rows:
        lines += [f"   * - {tone_bin / LENGTH * CLOCK_MHZ:.4f}", f"     - {tone_bin}", f"     - {level}",
                  f"     - {sfdr_value:.1f}", f"     - {sndr_value:.1f}", f"     - {floor:.1f}", f"     - {quiet:.1f}"]
    path.write_text("\n".join(lines) + "\n")


def draw(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for axes, column, title in ((panels[0], 2, "noise on"), (panels[1], 5, "noise off")):
        for level in AMPLITUDES_DBFS:
            chosen = [row for row in rows if row[1] == level]
            axes.plot([row[0] / LENGTH * CLOCK_MHZ for row in chosen], [row[column] for row in chosen], marker="o",
                      markersize=3, label=f"{level} dBFS")
        axes.axhline(70, color="grey", linestyle="--", linewidth=0.8)
        axes.set_xlabel("input frequency (MHz)")
        axes.set_title(f"model SFDR, 4096 samples, {title}", fontsize=9)
        axes.grid(alpha=0.3)
    for axes in panels:
        axes.set_ylabel("SFDR (dBc)")
    panels[1].legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)


def main(argv):
    source = parameters_folder(argv)
    parameters = source / "model.parameters"
    fit.read_parameters(parameters)
    work = fit.ROOT / "build/spectra"
    work.mkdir(parents=True, exist_ok=True)
    rows = sweep(fit.build_model(work), parameters, work)
    write_document(rows, source, fit.ROOT / "doc/spectra.rst")
    draw(rows, fit.ROOT / "doc/model_sfdr.png")
    for row in rows:
        print("bin %4d  %4d dBFS  sfdr %6.1f dBc  sndr %6.1f dB  floor %6.1f dBFS  quiet sfdr %6.1f dBc" % row)


if __name__ == "__main__":
    main(sys.argv)
