import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "syn"))

import flow  # noqa: E402

ROUTE = (CASES / "flow_route.log").read_text()
STA = (CASES / "flow_sta.log").read_text()


ROUTER = r"(DRT-0199\]\s+Number of violations = )(\d+)"
ANTENNA = r"(ANT-0002\] Found )(\d+)"


def with_counts(text, pattern, counts):
    # the case has two lines of each pattern: give them these counts in order
    assert len(re.findall(pattern, text)) == len(counts)
    counts = iter(counts)
    return re.sub(pattern, lambda match: match[1] + str(next(counts)), text)


def test_route_case_is_clean():
    assert flow.route_violations(ROUTE) == 0
    assert flow.antenna_violations(ROUTE) == 0


@pytest.mark.parametrize("counts, expected", [((5, 0), 0), ((0, 7), 7)])
def test_route_takes_the_last_iteration(counts, expected):
    assert flow.route_violations(with_counts(ROUTE, ROUTER, counts)) == expected


@pytest.mark.parametrize("counts, expected", [((3, 0), 0), ((0, 2), 2)])
def test_antenna_takes_the_last_check(counts, expected):
    assert flow.antenna_violations(with_counts(ROUTE, ANTENNA, counts)) == expected


def test_route_log_without_counts_fails():
    text = "".join(line for line in ROUTE.splitlines(True) if "DRT-0199" not in line)
    with pytest.raises(ValueError):
        flow.route_violations(text)
    text = "".join(line for line in ROUTE.splitlines(True) if "ANT-0002" not in line)
    with pytest.raises(ValueError):
        flow.antenna_violations(text)


def test_drc_markers_counted():
    assert flow.drc_markers([CASES / "flow_drc.lyrdb"]) == 2


def test_drc_markers_added_over_reports(tmp_path):
    other = tmp_path / "other.lyrdb"
    text = (CASES / "flow_drc.lyrdb").read_text()
    first = text.index("  <item>")
    other.write_text(text[:first] + text[first:text.index("  </item>") + 10] + " </items>\n</report-database>\n")
    assert flow.drc_markers([other]) == 1
    assert flow.drc_markers([CASES / "flow_drc.lyrdb", other]) == 3


def test_drc_without_report_fails(tmp_path):
    with pytest.raises(ValueError):
        flow.drc_markers([])


def test_garbled_drc_report_fails(tmp_path):
    garbled = tmp_path / "garbled.lyrdb"
    garbled.write_text((CASES / "flow_drc.lyrdb").read_text()[:700])
    with pytest.raises(ValueError):
        flow.drc_markers([garbled])
    no_items = tmp_path / "no_items.lyrdb"
    no_items.write_text("<?xml version='1.0'?>\n<report-database>\n <top-cell>seq</top-cell>\n</report-database>\n")
    with pytest.raises(ValueError):
        flow.drc_markers([no_items])


def test_slacks_of_the_case():
    assert flow.worst_slacks(STA) == (pytest.approx(23.9814), pytest.approx(0.381))


def test_negative_slacks_read():
    text = STA.replace("worst slack max 23.9814", "worst slack max -1.25").replace("worst slack min 0.3810",
                                                                                  "worst slack min -0.02")
    assert flow.worst_slacks(text) == (pytest.approx(-1.25), pytest.approx(-0.02))


@pytest.mark.parametrize("old, new", [
    ("worst slack min 0.3810\n", ""),
    ("worst slack max 23.9814\n", ""),
    ("worst slack max 23.9814", "worst slack max INF"),
    ("worst slack min 0.3810", "worst slack min 0.38.1"),
    ("worst slack min 0.3810\n", "worst slack min 0.3810\nworst slack min 0.5\n"),
    ("  por\n", "  por\nWarning: There are 3 unconstrained endpoints.\n"),
])
def test_garbled_timing_report_fails(old, new):
    assert old in STA
    with pytest.raises(ValueError):
        flow.worst_slacks(STA.replace(old, new))


def lay_out(folder, route=ROUTE, slow=STA, fast=STA):
    logs = folder / "logs" / flow.STAGES
    logs.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(route)
    (folder / "drc").mkdir()
    shutil.copy(CASES / "flow_drc.lyrdb", folder / "drc" / "seq_full.lyrdb")
    (folder / "sta").mkdir()
    (folder / "sta" / "slow.log").write_text(slow)
    (folder / "sta" / "fast.log").write_text(fast)


def test_figures_add_violations_and_keep_corners_apart(tmp_path):
    route = with_counts(with_counts(ROUTE, ROUTER, (9, 4)), ANTENNA, (0, 1))
    fast = STA.replace("worst slack max 23.9814", "worst slack max 24.6").replace("worst slack min 0.3810",
                                                                                 "worst slack min 0.098")
    lay_out(tmp_path, route=route, fast=fast)
    result = flow.figures(tmp_path)
    assert result["violations"] == 4 + 1 + 2
    assert result["setup_slow_ns"] == pytest.approx(23.9814)
    assert result["hold_slow_ns"] == pytest.approx(0.381)
    assert result["setup_fast_ns"] == pytest.approx(24.6)
    assert result["hold_fast_ns"] == pytest.approx(0.098)


def test_missing_corner_report_fails(tmp_path):
    lay_out(tmp_path)
    (tmp_path / "sta" / "fast.log").unlink()
    with pytest.raises(OSError):
        flow.figures(tmp_path)
