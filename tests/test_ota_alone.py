import numpy as np
import pytest

import post

FREQUENCY = np.logspace(3, 10, 141)


def two_pole(gain_dc, first_pole, second_pole, frequency=FREQUENCY):
    s = 1j * frequency
    return gain_dc / ((1 + s / first_pole) * (1 + s / second_pole))


def true_margin(gain_dc, first_pole, second_pole):
    low, high = np.log(first_pole), np.log(1e12)
    for _ in range(100):
        middle = (low + high) / 2
        if abs(two_pole(gain_dc, first_pole, second_pole, np.exp(middle))) > 1:
            low = middle
        else:
            high = middle
    crossover = np.exp(low)
    return 180 - np.degrees(np.arctan(crossover / first_pole) + np.arctan(crossover / second_pole))


def write(folder, gain):
    # equal voltage and current ratios Tv = Ti = 1 + 2T give back T by double injection
    ratio = 1 + 2 * gain
    returned = -ratio
    current = ratio / (1 + ratio)
    table = np.column_stack([FREQUENCY, returned.real, returned.imag, np.ones_like(FREQUENCY),
                             np.zeros_like(FREQUENCY), current.real, current.imag])
    np.savetxt(folder / "dm_hold.txt", table)
    post.ota_point(folder, post.CASES / "ota_extracted.spice", prefix="n.xota.")


def margin(result):
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert list(values) == ["pm_deg"]
    return float(values["pm_deg"])


@pytest.mark.parametrize("gain_dc", [1000, 2000])
def test_known_two_pole_loop(tmp_path, gain_dc):
    write(tmp_path, two_pole(gain_dc, 1e5, 2e8))
    expected = true_margin(gain_dc, 1e5, 2e8)
    assert margin(post.run("ota_alone.py", tmp_path)) == pytest.approx(expected, abs=0.3)


def test_double_gain_moves_the_margin():
    assert true_margin(1000, 1e5, 2e8) - true_margin(2000, 1e5, 2e8) > 10


def test_positive_feedback_fails(tmp_path):
    write(tmp_path, -two_pole(1000, 1e5, 2e8))
    assert post.fails(post.run("ota_alone.py", tmp_path), "pm_deg")


def test_no_crossover_fails(tmp_path):
    write(tmp_path, two_pole(0.5, 1e5, 2e8))
    assert post.fails(post.run("ota_alone.py", tmp_path), "pm_deg")


def test_missing_file_fails(tmp_path):
    assert post.fails(post.run("ota_alone.py", tmp_path), "pm_deg")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "dm_hold.txt").write_text((post.CASES / "garbled_loop.txt").read_text())
    assert post.fails(post.run("ota_alone.py", tmp_path), "pm_deg")


def test_ota_device_in_triode_fails(tmp_path):
    write(tmp_path, two_pole(1000, 1e5, 5e7))
    post.ota_point(tmp_path, post.CASES / "ota_extracted.spice", prefix="n.xota.", vds={"x4": 0.02})
    result = post.run("ota_alone.py", tmp_path)
    assert post.fails(result, "pm_deg") and "x4" in result.stderr
