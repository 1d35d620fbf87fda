import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v", "libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"]

BENCHES = {
    "seq": {
        "top": "seq_bench",
        "sources": ["benches/seq.sv", "model/sha.sv", "rtl/seq.sv"],
        "figures": ["failures", "checks"],
        # noiseless, so that one sample is compared with another to 100 uV
        "plusargs": ["+noise=0"],
    },
    "reset": {
        "top": "reset_bench",
        "sources": ["benches/reset.sv", "rtl/seq.sv"],
        "figures": ["unknown_bits"],
        "plusargs": [],
    },
}


def read_figures(text, names):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match or match[1] not in names:
            continue
        if match[1] in figures:
            raise ValueError(f"{match[1]} printed twice")
        if not re.fullmatch(r"\d+", match[2]):
            raise ValueError(f"{match[1]} is not a count: {match[2]}")
        figures[match[1]] = int(match[2])
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    if "$finish called" not in text:
        raise ValueError("the simulation did not reach its end")
    return figures


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise SystemExit(f"usage: icarus.py {{{','.join(BENCHES)}}}")
    name = sys.argv[1]
    bench = BENCHES[name]
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / name))
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"

    sources = [ROOT / source for source in bench["sources"]] + [kit / cell for cell in CELLS]
    for source in sources:
        if not source.is_file():
            raise SystemExit(f"{name}: missing {source}")
    program = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", bench["top"]] + [str(s) for s in sources],
                              capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        # the kit's cells draw one 'sorry' line each for their edge-sensitive ifnone paths
        sys.stderr.writelines(line for line in compiled.stderr.splitlines(True) if "sorry: ifnone" not in line)
        raise SystemExit(f"{name}: iverilog failed")

    run = subprocess.run(["vvp", "-n", str(program)] + bench["plusargs"], capture_output=True, text=True, cwd=folder)
    (folder / "vvp.log").write_text(run.stdout + run.stderr)
    sys.stdout.write(run.stdout)
    if run.returncode != 0:
        sys.stderr.write(run.stderr)
        raise SystemExit(f"{name}: vvp exited with {run.returncode}")
    try:
        read_figures(run.stdout, bench["figures"])
    except ValueError as error:
        raise SystemExit(f"{name}: {error}")


if __name__ == "__main__":
    main()
