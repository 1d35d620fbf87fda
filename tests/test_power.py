import numpy as np
import pytest

import post

STEP = 0.5e-9
PERIOD = 100e-9
STOP = 6.5e-6
ACTIVE = 1.8e-3
SPIKE = 5e-15


def write_power(path, vdd=1.2, running=(3e-6, 1e-6), low=(2e-6, 0.5e-6), high=(2.5e-6, 0.5e-6), ready_rise=6.3e-6,
                ready_low_at=None, stop_high=True, pd=None):
    # levels (from vdd, from vcm) in power-down with the clock running, stopped low and stopped high; each
    # rising edge of the running clock in power-down adds SPIKE coulomb as a 1 ns triangle
    time = np.arange(0, STOP, STEP)
    phase = np.mod(time, PERIOD)
    pulse = np.clip(np.minimum(phase / 0.2e-9, (50e-9 - phase) / 0.2e-9), 0, 1)
    clk = np.where(time < 3.7e-6, pulse, 0.0)
    if stop_high:
        clk = np.where((time >= 4.4e-6) & (time < 5.2e-6), 1.0, clk)
    clk = np.where(time >= 5.3e-6, pulse, clk) * vdd
    edges = pd or (100.3e-9, 1800.3e-9, 5598.9e-9)
    pd_level = np.where((time < edges[0]) | ((time >= edges[1]) & (time < edges[2])), vdd, 0.0)
    ready = np.where(((time > 700e-9) & (time < 1800.5e-9)) | (time > ready_rise), vdd, 0.0)
    if ready_low_at is not None:
        ready = np.where(np.abs(time - ready_low_at) < 5e-9, 0.0, ready)

    supply = np.where((time > 100e-9) & (time < 1800e-9), ACTIVE, 0.0)
    reference = np.zeros_like(time)
    for (start, stop), (drawn, referenced) in (((1.8e-6, 3.65e-6), running), ((3.65e-6, 4.4e-6), low),
                                               ((4.4e-6, 5.3e-6), high)):
        inside = (time >= start) & (time < stop)
        supply[inside] = drawn
        reference[inside] = referenced
    for edge in np.arange(1.9e-6, 3.65e-6, PERIOD):
        supply += SPIKE / 0.5e-9 * np.clip(1 - np.abs(time - edge - 0.5e-9) / 0.5e-9, 0, None)
    np.savetxt(path, np.column_stack([time, supply, reference, np.full_like(time, vdd), ready, pd_level, clk]))


def run(folder):
    return post.run("power.py", folder)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def fails(result):
    return post.fails(result, "pd_ua")


def test_known_currents(tmp_path):
    write_power(tmp_path / "power.txt")
    values = figures(run(tmp_path))
    assert values["active_mw"] == pytest.approx(ACTIVE * 1.2 * 1e3, rel=1e-3)
    assert values["pd_run_ua"] == pytest.approx(4.0 + SPIKE / PERIOD * 1e6, rel=1e-3)
    assert values["pd_low_ua"] == pytest.approx(2.5, rel=1e-3)
    assert values["pd_high_ua"] == pytest.approx(3.0, rel=1e-3)
    assert values["pd_vcm_ua"] == pytest.approx(1.0, rel=1e-3)
    assert values["pd_ua"] == pytest.approx(4.05, rel=1e-3)


def test_active_power_scales_with_the_supply(tmp_path):
    write_power(tmp_path / "power.txt", vdd=1.32)
    assert figures(run(tmp_path))["active_mw"] == pytest.approx(ACTIVE * 1.32 * 1e3, rel=1e-3)


@pytest.mark.parametrize("low, high, worst", [((4e-6, 2e-6), (1e-6, 0.5e-6), 6.0), ((1e-6, 0.5e-6), (4e-6, 2e-6), 6.0),
                                              ((5e-6, 0.0), (1e-6, 3e-6), 5.0)])
def test_worst_window_sets_the_figure(tmp_path, low, high, worst):
    write_power(tmp_path / "power.txt", running=(1e-6, 0.5e-6), low=low, high=high)
    assert figures(run(tmp_path))["pd_ua"] == pytest.approx(worst, rel=1e-3)


def test_current_into_vcm_counts(tmp_path):
    write_power(tmp_path / "power.txt", running=(1e-6, 0.0), low=(1e-6, -3e-6), high=(1e-6, 0.0))
    values = figures(run(tmp_path))
    assert values["pd_low_ua"] == pytest.approx(4.0, rel=1e-3)
    assert values["pd_vcm_ua"] == pytest.approx(3.0, rel=1e-3)


def test_vcm_doubled_moves_the_figure(tmp_path):
    write_power(tmp_path / "power.txt", running=(1e-6, 2e-6))
    assert figures(run(tmp_path))["pd_run_ua"] == pytest.approx(3.0 + SPIKE / PERIOD * 1e6, rel=1e-3)


def test_clock_never_stopped_high_fails(tmp_path):
    write_power(tmp_path / "power.txt", stop_high=False)
    assert fails(run(tmp_path))


def test_ready_low_in_the_active_window_fails(tmp_path):
    write_power(tmp_path / "power.txt", ready_low_at=1.5e-6)
    assert fails(run(tmp_path))


def test_ready_high_in_power_down_fails(tmp_path):
    write_power(tmp_path / "power.txt", ready_rise=4.0e-6)
    assert fails(run(tmp_path))


def test_no_second_wake_fails(tmp_path):
    write_power(tmp_path / "power.txt", ready_rise=7e-6)
    assert fails(run(tmp_path))


def test_pd_never_released_again_fails(tmp_path):
    write_power(tmp_path / "power.txt", pd=(100.3e-9, 1800.3e-9, 7e-6))
    assert fails(run(tmp_path))


def test_missing_file_fails(tmp_path):
    assert fails(run(tmp_path))


def test_garbled_file_fails(tmp_path):
    (tmp_path / "power.txt").write_text((post.CASES / "garbled_power.txt").read_text())
    assert fails(run(tmp_path))
