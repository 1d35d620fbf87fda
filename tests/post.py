import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(script, folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), str(folder)],
                          capture_output=True, text=True)


def figure(result, name):
    assert result.returncode == 0, result.stderr
    printed, value = result.stdout.strip().split(" = ")
    assert printed == name
    return float(value)


def fails(result, name):
    return result.returncode != 0 and name not in result.stdout
