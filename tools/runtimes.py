#!/usr/bin/env python3
import argparse
import re
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")


def wall_seconds(run):
    # run.sp is written when a run starts and run.log last when it ends
    return (run / "run.log").stat().st_mtime - (run / "run.sp").stat().st_mtime


def main():
    parser = argparse.ArgumentParser(description="wall time of each bench run of a sign-off run")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/sha/spec"))
    args = parser.parse_args()

    times = defaultdict(dict)
    cpu = {}
    for run in sorted(args.run.glob("*/*/run.log")):
        bench, corner = run.parent.parent.name, run.parent.name
        times[bench][corner] = wall_seconds(run.parent)
        match = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", run.read_text())
        if match:
            cpu[f"{bench} {corner}"] = float(match.group(1))
    if not times:
        raise SystemExit(f"runtimes: no runs under {args.run}")

    print("| bench | tt | ss_cold | ff_hot | mismatch and other runs |")
    print("|---|---|---|---|---|")
    for bench, runs in sorted(times.items()):
        cells = [f"{runs[c]:.0f} s" if c in runs else "" for c in CORNERS]
        others = [f"{seconds:.0f}" for corner, seconds in sorted(runs.items()) if corner not in CORNERS]
        extra = f"{len(others)} runs, {min(others, key=float)} to {max(others, key=float)} s" if others else ""
        print(f"| {bench} | " + " | ".join(cells) + f" | {extra} |")
    if cpu:
        name, seconds = max(cpu.items(), key=lambda item: item[1])
        print(f"\nlongest run by ngspice's analysis time: {name}, {seconds:.0f} s of CPU")


if __name__ == "__main__":
    main()
