import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import plots  # noqa: E402

FREQUENCY = np.logspace(1, 10, 181)


def test_white_density():
    density = np.full_like(FREQUENCY, 10e-9)
    expected = 10e-9 * np.sqrt(FREQUENCY[-1] - FREQUENCY[0])
    assert plots.integrated_rms(FREQUENCY, density) == pytest.approx(expected, rel=1e-6)


def test_flicker_density():
    # 1 uV/sqrt(Hz) at 1 Hz falling as 1/sqrt(f): the power is ln(f2/f1) uV^2
    density = 1e-6 / np.sqrt(FREQUENCY)
    expected = 1e-6 * np.sqrt(np.log(FREQUENCY[-1] / FREQUENCY[0]))
    assert plots.integrated_rms(FREQUENCY, density) == pytest.approx(expected, rel=1e-6)


def test_rising_density():
    density = 1e-12 * FREQUENCY
    expected = 1e-12 * np.sqrt((FREQUENCY[-1] ** 3 - FREQUENCY[0] ** 3) / 3)
    assert plots.integrated_rms(FREQUENCY, density) == pytest.approx(expected, rel=1e-6)


def test_band_edge_counts():
    # a density that is zero below 1 MHz reads the upper band alone
    density = np.where(FREQUENCY >= 1e6, 10e-9, 0.0)
    upper = plots.integrated_rms(FREQUENCY[FREQUENCY >= 1e6], density[FREQUENCY >= 1e6])
    assert plots.integrated_rms(FREQUENCY, density) >= upper
    assert plots.integrated_rms(FREQUENCY, density) < 1.01 * upper


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        plots.load_noise(tmp_path / "noise.txt")


def test_garbled_noise_file_fails():
    with pytest.raises(SystemExit):
        plots.load_noise(ROOT / "tests" / "cases" / "garbled_noise.txt")


def test_negative_density_fails(tmp_path):
    np.savetxt(tmp_path / "noise.txt", np.column_stack([FREQUENCY, np.full_like(FREQUENCY, -1e-9)]))
    with pytest.raises(SystemExit):
        plots.load_noise(tmp_path / "noise.txt")


def draw(run, out, *names):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "plots.py"), "--run", str(run), "--out", str(out),
                           "--only", *names], capture_output=True, text=True)


def test_noise_plot_drawn(tmp_path):
    folder = tmp_path / "noise" / "tt_temp_27"
    folder.mkdir(parents=True)
    np.savetxt(folder / "noise.txt", np.column_stack([FREQUENCY, np.full_like(FREQUENCY, 10e-9)]))
    result = draw(tmp_path, tmp_path, "noise")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "noise_tt.png").stat().st_size > 0


def test_missing_loop_record_fails(tmp_path):
    result = draw(tmp_path, tmp_path, "loop")
    assert result.returncode != 0
    assert not (tmp_path / "loop_tt.png").exists()


def test_missing_run_folder_fails(tmp_path):
    result = draw(tmp_path / "absent", tmp_path, "noise")
    assert result.returncode != 0
