import subprocess
import sys

import pytest

import post

CASE = post.CASES / "merge_fingers.spice"


def merge(source, tmp_path):
    out = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(post.ROOT / "layout" / "merge.py"), str(source), str(out)],
                            capture_output=True, text=True)
    return result, out


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[5].startswith("sg13_"):
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


def test_parallel_fingers_join_with_their_junctions(tmp_path):
    result, out = merge(CASE, tmp_path)
    assert result.returncode == 0, result.stderr
    merged = devices(out)
    # X0, X1 (drain and source swapped) and X6 (on a continuation line) are one device of three fingers
    nets, params = merged["X0"]
    assert nets == ["fa", "inp", "tail", "tail"]
    assert params["w"] == "10u" and params["m"] == "3" and params["l"] == "0.25u" and "ng" not in params
    assert float(params["ad"][:-1]) == pytest.approx(5.5 / 3) and params["ad"].endswith("p")
    assert float(params["as"][:-1]) == pytest.approx(7 / 3)
    assert float(params["pd"][:-1]) == pytest.approx(20) and params["pd"].endswith("u")
    assert float(params["ps"][:-1]) == pytest.approx(70 / 3)
    assert params["pre_layout"] == "0"


def test_other_nets_widths_and_lengths_stay_apart(tmp_path):
    _, out = merge(CASE, tmp_path)
    merged = devices(out)
    assert sorted(merged) == ["X0", "X2", "X3", "X4"]
    assert merged["X2"][0] == ["fb", "inn", "tail", "tail"]
    assert merged["X3"][1]["w"] == "5u" and merged["X4"][1]["l"] == "0.5u"
    assert merged["X2"][1]["m"] == merged["X3"][1]["m"] == merged["X4"][1]["m"] == "1"


def test_capacitors_and_other_lines_are_kept(tmp_path):
    _, out = merge(CASE, tmp_path)
    text = out.read_text()
    for line in ("C0 fa vss 12f", "C1 fa fb 1.5f", "X5 vss vss cap_cmim l=10u w=10u", ".ends",
                 ".subckt pair vdd vss inp inn fa fb tail"):
        assert line in text


def test_missing_file_fails(tmp_path):
    result, out = merge(tmp_path / "none.spice", tmp_path)
    assert result.returncode != 0 and not out.exists()


@pytest.mark.parametrize("old, new", [("w=10u l=0.25u pre_layout=0\nX1", "w=10x l=0.25u pre_layout=0\nX1"),
                                      ("ad=3p pd=30u ", "pd=30u "), ("ps=40u", "ps 40u"),
                                      ("w=5u l=0.25u", "w=5u l=0.25u ng=2"), ("w=5u l=0.25u", "w=5u l=0.25u m=2")])
def test_garbled_device_fails(tmp_path, old, new):
    source = tmp_path / "garbled.spice"
    text = CASE.read_text()
    assert old in text
    source.write_text(text.replace(old, new, 1))
    result, out = merge(source, tmp_path)
    assert result.returncode != 0 and not out.exists()


def test_netlist_without_transistors_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt empty a b\nC0 a b 1f\n.ends\n")
    result, _ = merge(source, tmp_path)
    assert result.returncode != 0
