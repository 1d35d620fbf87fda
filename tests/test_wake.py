import numpy as np
import pytest

import post

VDD = 1.2
STEP = 0.1e-9
PERIOD = 100e-9


def write_wake(path, release=302e-9, ready_edge=700e-9, errors=None, cm_errors=None, stop=3.5e-6):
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
    np.savetxt(path, np.column_stack([time, diff, cm, vcm, ready, ph2a, pd]))


def early_errors(count=7):
    # samples before ready are far off, as after a power-down
    return {k: 0.05 / (k + 1) for k in range(count)}


def write_both(folder, after=None, before=None):
    # by default the release after the edge at 300 ns is taken an edge later than the one before it
    after = dict(dict(release=302e-9, ready_edge=700e-9, errors=early_errors()), **(after or {}))
    before = dict(dict(release=298e-9, ready_edge=600e-9, errors=early_errors(6)), **(before or {}))
    write_wake(folder / "wake_after.txt", **after)
    write_wake(folder / "wake_before.txt", **before)


def run(folder):
    return post.run("wake.py", folder)


def figure(result):
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("wake_ns = ")]
    assert len(lines) == 1, result.stdout
    return float(lines[0].split(" = ")[1])


def fails(result):
    return post.fails(result, "wake_ns")


def test_later_release_path_sets_the_figure(tmp_path):
    # after: hold 7 ends at 800.5 ns, 498.5 ns after the release; before: hold 6 ends at 700.5 ns, 402.5 ns
    write_both(tmp_path)
    result = run(tmp_path)
    assert figure(result) == pytest.approx(800.5 - 302.0, abs=0.05)
    assert "402.50" in result.stdout


def test_later_one_picked_when_before_is_longer(tmp_path):
    write_both(tmp_path, after=dict(ready_edge=600e-9, errors=early_errors(6)),
               before=dict(ready_edge=700e-9, errors=early_errors(7)))
    assert figure(run(tmp_path)) == pytest.approx(800.5 - 298.0, abs=0.05)


def test_later_release_reads_shorter(tmp_path):
    write_both(tmp_path, after=dict(release=352e-9), before=dict(release=348e-9))
    assert figure(run(tmp_path)) == pytest.approx(800.5 - 352.0, abs=0.05)


def test_later_ready_reads_longer(tmp_path):
    write_both(tmp_path, after=dict(ready_edge=900e-9), before=dict(ready_edge=800e-9))
    assert figure(run(tmp_path)) == pytest.approx(1000.5 - 302.0, abs=0.05)


def test_same_path_for_both_releases_fails(tmp_path):
    write_both(tmp_path, before=dict(ready_edge=700e-9))
    assert fails(run(tmp_path))


@pytest.mark.parametrize("record", ["after", "before"])
def test_unsettled_first_flagged_hold_fails(tmp_path, record):
    errors = early_errors(7 if record == "after" else 6)
    errors[7 if record == "after" else 6] = 1e-3
    write_both(tmp_path, **{record: dict(errors=errors)})
    assert fails(run(tmp_path))


@pytest.mark.parametrize("pair", [(150e-6, 50e-6), (50e-6, 150e-6), (-150e-6, 50e-6)])
def test_worst_of_the_checked_holds(tmp_path, pair):
    errors = early_errors()
    errors[8], errors[10] = pair
    write_both(tmp_path, after=dict(errors=errors))
    assert fails(run(tmp_path))


def test_small_errors_pass(tmp_path):
    errors = early_errors()
    errors[8], errors[10] = 60e-6, -60e-6
    write_both(tmp_path, after=dict(errors=errors))
    assert figure(run(tmp_path)) == pytest.approx(498.5, abs=0.05)


@pytest.mark.parametrize("record", ["after", "before"])
def test_common_mode_error_fails(tmp_path, record):
    write_both(tmp_path, **{record: dict(cm_errors={8: -30e-3})})
    assert fails(run(tmp_path))


def test_common_mode_within_limit_passes(tmp_path):
    write_both(tmp_path, after=dict(cm_errors={9: 15e-3}), before=dict(cm_errors={8: -15e-3}))
    assert figure(run(tmp_path)) == pytest.approx(498.5, abs=0.05)


@pytest.mark.parametrize("record", ["after", "before"])
def test_ready_never_rises_fails(tmp_path, record):
    write_both(tmp_path, **{record: dict(ready_edge=5e-6)})
    assert fails(run(tmp_path))


@pytest.mark.parametrize("record", ["after", "before"])
def test_short_record_fails(tmp_path, record):
    write_both(tmp_path, **{record: dict(stop=1.3e-6)})
    assert fails(run(tmp_path))


def test_record_of_the_bench_length_passes(tmp_path):
    # the deck stops eight holds after the fourth flagged one
    write_both(tmp_path, after=dict(stop=1.91e-6), before=dict(stop=1.81e-6))
    assert figure(run(tmp_path)) == pytest.approx(498.5, abs=0.05)


@pytest.mark.parametrize("record", ["after", "before"])
def test_missing_file_fails(tmp_path, record):
    write_both(tmp_path)
    (tmp_path / f"wake_{record}.txt").unlink()
    assert fails(run(tmp_path))


@pytest.mark.parametrize("record", ["after", "before"])
def test_garbled_file_fails(tmp_path, record):
    write_both(tmp_path)
    (tmp_path / f"wake_{record}.txt").write_text((post.CASES / "garbled_wake.txt").read_text())
    assert fails(run(tmp_path))
