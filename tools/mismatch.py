#!/usr/bin/env python3
import argparse
import subprocess
import sys
from pathlib import Path

from crossings import NETLIST, describe_run, literal


def main():
    parser = argparse.ArgumentParser(description="run the hold bench on mismatch samples and write doc/mismatch.rst")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--out", type=Path, default=Path("build/mismatch"))
    parser.add_argument("--doc", type=Path, default=Path("doc/mismatch.rst"))
    args = parser.parse_args()

    command = ["signoff", "sim", "signoff/sha.toml", "hold", "--corner", "tt", "--samples", str(args.samples),
               "-j", "4", "--out", str(args.out)]
    run = describe_run()
    result = subprocess.run(command, capture_output=True, text=True)
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "sim.log").write_text(result.stdout + result.stderr)
    table = args.out / "spec" / "table.md"
    lines = [
        "Mismatch",
        "========",
        "",
        f"The hold bench was run on {args.samples} fixed-seed mismatch samples at tt, outside CI, by",
        f"``make mismatch`` (tools/mismatch.py). Run: {run}.",
        f"{NETLIST} signoff sim exited with {result.returncode}.",
        "The rows with samples are the offset sigma and the worst output common mode over the samples.",
        "",
    ]
    lines += literal(table) if table.exists() else ["No table: the run failed; see build/mismatch/sim.log.", ""]
    args.doc.write_text("\n".join(lines))
    print(f"wrote {args.doc}")
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
