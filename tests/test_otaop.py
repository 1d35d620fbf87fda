import sys

import pytest

import post

sys.path.insert(0, str(post.ROOT / "benches"))
import otaop  # noqa: E402

EXTRACTED = post.CASES / "ota_extracted.spice"


def test_schematic_parts(tmp_path):
    post.ota_point(tmp_path)
    parts = otaop.parts(tmp_path, "test")
    assert parts["xinp"] == parts["xinn"] == "pair"
    assert parts["xfolda"] == parts["xfoldb"] == "fold"
    assert parts["xcasna"] == parts["xcasnb"] == "ncas"
    assert {parts[name] for name in ("xsrca", "xsrcb", "xcaspa", "xcaspb")} == {"pmos"}
    assert parts["xtail"] == "tail"
    assert {parts[name] for name in parts if name.startswith(("xbn", "xbp", "xref"))} == {"boost", "clamp"}
    assert {name for name, part in parts.items() if part == "clamp"} == {
        f"xbn{role}{side}" for role in ("sense", "kref", "inject") for side in "ab"}
    assert len(parts) == 51


def test_extracted_parts_by_gate_net(tmp_path):
    post.ota_point(tmp_path, EXTRACTED)
    parts = otaop.parts(tmp_path, "test")
    assert [parts[f"x{k}"] for k in range(13)] == ["tail", "pair", "pair", "fold", "ncas", "pmos", "pmos",
                                                     "dummy", "dummy", "dummy", "boost", "clamp", "clamp"]


def test_saturated_ota_passes(tmp_path):
    post.ota_point(tmp_path, EXTRACTED)
    assert otaop.unsaturated(tmp_path, "test") == []


@pytest.mark.parametrize("device", ["x1", "x6"])
def test_one_device_in_triode_is_named(tmp_path, device):
    # x1 sits in the first table of three names and x6 in the third, both ways round
    post.ota_point(tmp_path, EXTRACTED, vds={device: 0.05})
    errors = otaop.unsaturated(tmp_path, "test")
    assert len(errors) == 1 and errors[0].startswith(device + " ")


def test_dummy_at_zero_is_not_an_error(tmp_path):
    post.ota_point(tmp_path, EXTRACTED, vds={"x7": 0.0, "x8": 0.0, "x9": 0.0})
    assert otaop.unsaturated(tmp_path, "test") == []


def test_device_missing_from_the_tables_fails(tmp_path):
    post.ota_point(tmp_path, EXTRACTED)
    text = (tmp_path / "ota_op.txt").read_text().replace("n.xs.xota.x4.", "n.xs.xota.x44.")
    (tmp_path / "ota_op.txt").write_text(text)
    with pytest.raises(SystemExit):
        otaop.unsaturated(tmp_path, "test")


def test_garbled_tables_fail(tmp_path):
    post.ota_point(tmp_path, EXTRACTED)
    text = (tmp_path / "ota_op.txt").read_text()
    (tmp_path / "ota_op.txt").write_text(text.replace("0.1 0.1 0.1", "0.1 0.1", 1))
    with pytest.raises(SystemExit):
        otaop.unsaturated(tmp_path, "test")
    (tmp_path / "ota_op.txt").write_text(text.replace("0.3", "0.3x", 1))
    with pytest.raises(SystemExit):
        otaop.unsaturated(tmp_path, "test")


def test_missing_files_fail(tmp_path):
    post.ota_point(tmp_path, EXTRACTED)
    (tmp_path / "ota_op.txt").unlink()
    with pytest.raises(SystemExit):
        otaop.unsaturated(tmp_path, "test")
    (tmp_path / "cells.spice").write_text("* no ota here\n")
    with pytest.raises(SystemExit):
        otaop.parts(tmp_path, "test")


def test_unknown_gate_net_fails(tmp_path):
    text = EXTRACTED.read_text().replace("X3 fa vcmc", "X3 fa vbref")
    netlist = tmp_path / "odd.spice"
    netlist.write_text(text)
    post.ota_point(tmp_path, netlist)
    with pytest.raises(SystemExit):
        otaop.parts(tmp_path, "test")


def test_check_gives_the_parts_or_stops(tmp_path):
    post.ota_point(tmp_path, EXTRACTED)
    assert otaop.check(tmp_path, "test")["x1"] == "pair"
    post.ota_point(tmp_path, EXTRACTED, vds={"x3": 0.01})
    with pytest.raises(SystemExit, match="test: x3 .fold. is not saturated"):
        otaop.check(tmp_path, "test")


def test_clamp_sense_in_triode_is_not_an_error(tmp_path):
    # the comparator's sense device rests in triode by design
    post.ota_point(tmp_path, EXTRACTED, vds={"x11": 0.05})
    assert otaop.unsaturated(tmp_path, "test") == []


@pytest.mark.parametrize("current", [2e-7, -2e-7])
def test_clamp_injector_on_at_rest_is_named(tmp_path, current):
    post.ota_point(tmp_path, EXTRACTED, ids={"x12": current})
    errors = otaop.unsaturated(tmp_path, "test")
    assert len(errors) == 1 and errors[0].startswith("x12 (clamp) conducts")


def test_clamp_injector_without_current_fails(tmp_path):
    post.ota_point(tmp_path, EXTRACTED)
    text = (tmp_path / "ota_op.txt").read_text()
    (tmp_path / "ota_op.txt").write_text("\n".join(line for line in text.splitlines()
                                                  if not line.strip().startswith("ids ")))
    with pytest.raises(SystemExit, match="no current for clamp injector x12"):
        otaop.unsaturated(tmp_path, "test")
