import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import icarus  # noqa: E402

NAMES = ["failures", "checks"]
END = "benches/seq.sv:215: $finish called at 117349000 (1ps)\n"


def test_counts_read():
    text = "120.0 ns: failed: ready is known\nchecks = 2610\nfailures = 3\n" + END
    assert icarus.read_figures(text, NAMES) == {"failures": 3, "checks": 2610}


def test_other_lines_ignored():
    text = "samples = 45\nunknown_bits = 0\n" + END
    assert icarus.read_figures(text, ["unknown_bits"]) == {"unknown_bits": 0}


@pytest.mark.parametrize("text", [
    "checks = 2610\n" + END,
    "checks = 2610\nfailures = x\n" + END,
    "checks = 2610\nfailures = -1\n" + END,
    "checks = 2610\nfailures = 0\nfailures = 0\n" + END,
    "checks = 2610\nfailures = 0\n",
    "",
])
def test_garbled_output_fails(text):
    with pytest.raises(ValueError):
        icarus.read_figures(text, NAMES)
