import numpy as np
import pytest

import post

FREQUENCY = np.logspace(3, 10, 141)


def probe(gain_dc, first_pole, second_pole, loading_corner=3e8):
    # an amplifier of gain A behind an impedance Z, into a forward side of admittance Y:
    # Tv = A + ZY, i_return / i_drive = (1 + A) / ZY, and the loop gain is A / (1 + ZY)
    s = 1j * FREQUENCY
    amplifier = gain_dc / ((1 + s / first_pole) * (1 + s / second_pole))
    loading = 0.05 + s / loading_corner
    returned = -(amplifier + loading)
    ratio = (1 + amplifier) / loading
    current = ratio / (1 + ratio)
    return amplifier / (1 + loading), np.column_stack([
        FREQUENCY, returned.real, returned.imag, np.ones_like(FREQUENCY), np.zeros_like(FREQUENCY),
        current.real, current.imag])


def true_margin(gain):
    fine = np.logspace(3, 10, 200001)
    values = np.interp(np.log(fine), np.log(FREQUENCY), np.log(np.abs(gain)))
    crossing = fine[np.argmax(values < 0)]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return 180 + np.interp(np.log(crossing), np.log(FREQUENCY), phase)


def write(folder, name, gain_dc, first_pole, second_pole):
    post.ota_point(folder)
    gain, table = probe(gain_dc, first_pole, second_pole)
    np.savetxt(folder / f"{name}.txt", table)
    return true_margin(gain)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return float(values["pm_deg"]), float(values["cm_pm_deg"])


def test_known_two_pole_loops(tmp_path):
    expected_dm = write(tmp_path, "dm_hold", 500, 1e5, 1.5e8)
    expected_cm = write(tmp_path, "cm_hold", 200, 2e5, 4e7)
    write(tmp_path, "cm_sampling", 100, 1e5, 5e8)
    pm, cm = figures(post.run("loop.py", tmp_path))
    assert pm == pytest.approx(expected_dm, abs=0.3)
    assert cm == pytest.approx(expected_cm, abs=0.3)
    assert 30 < cm < pm - 5 < 85


@pytest.mark.parametrize("order", [("cm_hold", "cm_sampling"), ("cm_sampling", "cm_hold")])
def test_common_mode_reports_the_worse_configuration(tmp_path, order):
    write(tmp_path, "dm_hold", 500, 1e5, 1.5e8)
    worse = write(tmp_path, order[0], 200, 2e5, 4e7)
    better = write(tmp_path, order[1], 100, 1e5, 5e8)
    assert worse < better - 10
    assert figures(post.run("loop.py", tmp_path))[1] == pytest.approx(worse, abs=0.3)


def test_no_crossover_fails(tmp_path):
    write(tmp_path, "dm_hold", 0.5, 1e5, 1.5e8)
    write(tmp_path, "cm_hold", 200, 2e5, 4e7)
    write(tmp_path, "cm_sampling", 100, 1e5, 5e8)
    assert post.fails(post.run("loop.py", tmp_path), "pm_deg")


def test_positive_feedback_fails(tmp_path):
    gain, table = probe(500, 1e5, 1.5e8)
    table[:, 1:3] *= -1
    np.savetxt(tmp_path / "dm_hold.txt", table)
    write(tmp_path, "cm_hold", 200, 2e5, 4e7)
    write(tmp_path, "cm_sampling", 100, 1e5, 5e8)
    assert post.fails(post.run("loop.py", tmp_path), "pm_deg")


def test_missing_file_fails(tmp_path):
    write(tmp_path, "dm_hold", 500, 1e5, 1.5e8)
    write(tmp_path, "cm_hold", 200, 2e5, 4e7)
    assert post.fails(post.run("loop.py", tmp_path), "cm_pm_deg")


def test_garbled_file_fails(tmp_path):
    write(tmp_path, "dm_hold", 500, 1e5, 1.5e8)
    write(tmp_path, "cm_sampling", 100, 1e5, 5e8)
    (tmp_path / "cm_hold.txt").write_text((post.CASES / "garbled_loop.txt").read_text())
    assert post.fails(post.run("loop.py", tmp_path), "cm_pm_deg")


def test_ota_device_in_triode_fails(tmp_path):
    write(tmp_path, "dm_hold", 500, 1e5, 1.5e8)
    write(tmp_path, "cm_hold", 200, 2e5, 4e7)
    write(tmp_path, "cm_sampling", 100, 1e5, 5e8)
    post.ota_point(tmp_path, vds={"xcaspb": 0.05})
    result = post.run("loop.py", tmp_path)
    assert post.fails(result, "pm_deg") and "xcaspb" in result.stderr
