import numpy as np
import pytest

import post

VDD = 1.2
STEP = 0.1e-9
PERIOD = 100e-9


def write_wake(folder, release=302e-9, ready_edge=700e-9, errors=None, cm_errors=None, stop=3.5e-6):
    # hold k is sampled from k * 100 ns and read at the ph2a fall 0.5 ns after (k + 1) * 100 ns
    errors = errors or {}
    cm_errors = cm_errors or {}
    time = np.arange(0, stop, STEP)
    cycle = np.floor(time / PERIOD).astype(int)
    phase = time - cycle * PERIOD
    diff = np.zeros_like(time)
    cm = np.full_like(time, 0.6)
    ph2a = np.where((phase > 51e-9) | (phase < 0.5e-9), VDD, 0.0)
    for k in range(int(stop / PERIOD)):
        window = ((time >= k * PERIOD + 50e-9) & (time < (k + 1) * PERIOD + 1e-9))
        sign = 1 if k % 2 else -1
        diff[window] = sign * 0.4 + errors.get(k, 0.0)
        cm[window] = 0.6 + cm_errors.get(k, 0.0)
    ready = np.where(time > ready_edge + 0.3e-9, VDD, 0.0)
    pd = np.where(time < release, VDD, 0.0)
    vcm = np.full_like(time, 0.6)
    np.savetxt(folder / "wake.txt", np.column_stack([time, diff, cm, vcm, ready, ph2a, pd]))


def run(folder):
    return post.run("wake.py", folder)


def figure(result):
    return post.figure(result, "wake_ns")


def fails(result):
    return post.fails(result, "wake_ns")


def early_errors():
    # samples before ready are far off, as after a power-down
    return {k: 0.05 / (k + 1) for k in range(7)}


def test_end_of_first_flagged_hold(tmp_path):
    # ready rises at 700 ns, so hold 7 (sampled from 700 ns) is the first flagged one
    write_wake(tmp_path, errors=early_errors())
    assert figure(run(tmp_path)) == pytest.approx(800.5 - 302.0, abs=0.05)


def test_later_release_reads_shorter(tmp_path):
    write_wake(tmp_path, release=352e-9, errors=early_errors())
    assert figure(run(tmp_path)) == pytest.approx(800.5 - 352.0, abs=0.05)


def test_later_ready_reads_longer(tmp_path):
    write_wake(tmp_path, ready_edge=900e-9, errors=early_errors())
    assert figure(run(tmp_path)) == pytest.approx(1000.5 - 302.0, abs=0.05)


def test_unsettled_first_flagged_hold_fails(tmp_path):
    errors = early_errors()
    errors[7] = 1e-3
    write_wake(tmp_path, errors=errors)
    assert fails(run(tmp_path))


@pytest.mark.parametrize("pair", [(150e-6, 50e-6), (50e-6, 150e-6), (-150e-6, 50e-6)])
def test_worst_of_the_checked_holds(tmp_path, pair):
    errors = early_errors()
    errors[8], errors[10] = pair
    write_wake(tmp_path, errors=errors)
    assert fails(run(tmp_path))


def test_small_errors_pass(tmp_path):
    errors = early_errors()
    errors[8], errors[10] = 60e-6, -60e-6
    write_wake(tmp_path, errors=errors)
    assert figure(run(tmp_path)) == pytest.approx(498.5, abs=0.05)


def test_common_mode_error_fails(tmp_path):
    write_wake(tmp_path, errors=early_errors(), cm_errors={9: -30e-3})
    assert fails(run(tmp_path))


def test_common_mode_within_limit_passes(tmp_path):
    write_wake(tmp_path, errors=early_errors(), cm_errors={9: 15e-3})
    assert figure(run(tmp_path)) == pytest.approx(498.5, abs=0.05)


def test_ready_never_rises_fails(tmp_path):
    write_wake(tmp_path, ready_edge=5e-6, errors=early_errors())
    assert fails(run(tmp_path))


def test_short_record_fails(tmp_path):
    write_wake(tmp_path, errors=early_errors(), stop=1.3e-6)
    assert fails(run(tmp_path))


def test_missing_file_fails(tmp_path):
    assert fails(run(tmp_path))


def test_garbled_file_fails(tmp_path):
    (tmp_path / "wake.txt").write_text((post.CASES / "garbled_wake.txt").read_text())
    assert fails(run(tmp_path))
