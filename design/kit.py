import os
import shutil
import subprocess
import tempfile
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n" + "".join(
    f"osdi {KIT}/osdi/{name}.osdi\n" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"))

# process library, temperature, supply
CORNERS = {
    "tt": ("mos_tt", 27, 1.2),
    "ss_cold": ("mos_ss", -40, 1.08),
    "ff_hot": ("mos_ff", 85, 1.32),
}


def header(corner):
    library, temp, _ = CORNERS[corner]
    return [f".lib {MODELS}/cornerMOSlv.lib {library}", f".temp {temp}", ".option reltol=1e-4 method=gear"]


def simulate(deck, prefix, outputs):
    # one folder and one thread for each ngspice run
    folder = Path(tempfile.mkdtemp(prefix=prefix))
    try:
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "run.cir").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "run.cir"], cwd=folder, capture_output=True, text=True)
        missing = [name for name in outputs if not (folder / name).exists()]
        if result.returncode != 0 or missing:
            raise RuntimeError(f"ngspice failed in {prefix}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        return {name: (folder / name).read_text() for name in outputs}
    finally:
        shutil.rmtree(folder, ignore_errors=True)
