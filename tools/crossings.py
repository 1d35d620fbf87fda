#!/usr/bin/env python3
import argparse
import datetime
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "crossings/sha_crossings.toml"
BENCHES = ["ota", "startup", "bootsw", "por", "loop", "phases", "hold"]

# name, corner, extra settings, what the case stresses
CASES = [
    ("ss_hot_low", "ss_cold", ["temp=85"], "ss at 85 C and 1.08 V"),
    ("ff_cold_high", "ff_hot", ["temp=-40"], "ff at -40 C and 1.32 V"),
    ("ff_cold_low", "ff_hot", ["temp=-40", "vdd=1.08"], "ff at -40 C and 1.08 V"),
    ("ff_hot_low", "ff_hot", ["vdd=1.08"], "ff at 85 C and 1.08 V"),
    ("ss_bcs", "ss_bcs", [], "ss at -40 C and 1.08 V, resistors and capacitors bcs"),
    ("ff_wcs", "ff_wcs", [], "ff at 85 C and 1.32 V, resistors and capacitors wcs"),
    ("sf_hot_low", "sf_hot", [], "sf at 85 C and 1.08 V"),
    ("fs_hot_low", "fs_hot", [], "fs at 85 C and 1.08 V"),
]


NETLIST = ("As in signoff/sha.toml, sha_core, the OTA and the CMFB are simulated from their extractions, with "
           "each device's fingers joined by layout/merge.py, and the other blocks from their schematics. "
           "signoff's tables call such a mix 'schematic'.")


def simulate(case, out, benches):
    name, corner, settings, _ = case
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--samples", "0",
               "-j", "2", "--out", str(out / name)]
    for setting in settings:
        command += ["--at", setting]
    result = subprocess.run(command, capture_output=True, text=True)
    (out / f"{name}.log").write_text(result.stdout + result.stderr)
    (out / f"{name}.code").write_text(f"{result.returncode}\n")
    return result.returncode


def describe_run():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    day = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    return f"commit {commit or 'unknown'}{' with uncommitted changes' if dirty else ''}, run on {day}"


def literal(table):
    return ["::", ""] + ["   " + row for row in table.read_text().splitlines()] + [""]


def report(out, codes, benches, run):
    lines = [
        "Crossings",
        "=========",
        "",
        "The shortest bench of each block was run once at each crossing that the specification's ranges",
        "allow, outside CI, by ``make crossings`` (tools/crossings.py). Each table below is the signoff table of",
        f"that case. Run: {run}, benches {', '.join(benches)}.",
        "",
        NETLIST,
        "",
    ]
    for case in CASES:
        name, corner, settings, about = case
        folder = out / name
        table = folder / "spec" / "table.md"
        title = f"{about} ({corner}{''.join(' ' + s for s in settings)})"
        lines += [title, "-" * len(title), ""]
        lines += [f"signoff sim exited with {codes[name]}.", ""]
        if table.exists():
            lines += literal(table)
        else:
            lines += [f"No table: the run failed (exit {codes[name]}); see build/crossings/{name}.log.", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="run the benches at the crossings and write doc/crossings.rst")
    parser.add_argument("--out", type=Path, default=Path("build/crossings"))
    parser.add_argument("--doc", type=Path, default=Path("doc/crossings.rst"))
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--benches", nargs="+", default=BENCHES)
    parser.add_argument("--report-only", action="store_true", help="write the doc from the last runs")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)

    if args.report_only:
        codes = {case[0]: (args.out / f"{case[0]}.code").read_text().strip() for case in CASES}
    else:
        (args.out / "run.txt").write_text(describe_run() + "\n")
        with ThreadPoolExecutor(args.workers) as pool:
            codes = dict(zip([case[0] for case in CASES],
                             pool.map(lambda case: simulate(case, args.out, args.benches), CASES)))
    run = (args.out / "run.txt").read_text().strip()
    args.doc.write_text(report(args.out, codes, args.benches, run))
    print(f"wrote {args.doc}")
    return 0 if all(str(code) == "0" for code in codes.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
