import pytest

import post

BOLTZMANN = 1.380649e-23
TABLES = ("ota_centre.txt", "ota_low.txt", "ota_high.txt")
EXTRACTED = post.CASES / "ota_extracted.spice"


def write(folder, netlist=post.ROOT / "spice" / "ota.spice", inoise=3e-9, kelvin=300.15, gm=None, vds=0.3):
    for table in TABLES:
        post.ota_point(folder, netlist, table=table, ids=1e-4, gm=gm if gm is not None else 2e-3,
                       vds=vds if table == "ota_centre.txt" else 0.3, prefix="n.xota.")
    (folder / "ota_white.txt").write_text(f"inoise {inoise} kelvin {kelvin}\n")


def gamma(result):
    assert result.returncode == 0, result.stderr
    printed = [line.split(" = ") for line in result.stdout.splitlines() if " = " in line]
    assert [name for name, _ in printed] == ["gamma_nf"]
    return float(printed[0][1])


def test_gamma_from_white_noise_and_one_side_gm(tmp_path):
    write(tmp_path, gm={"xinp": 4e-3, "xinn": 1e-3})
    value = gamma(post.run("ota.py", tmp_path))
    assert value == pytest.approx(3e-9 ** 2 * 4e-3 / (8 * BOLTZMANN * 300.15), rel=1e-3)


def test_extracted_pair_adds_its_fingers(tmp_path):
    # x1 is the only device on inp in the case; a second finger on inp doubles its gm
    text = EXTRACTED.read_text().replace("X2 tail inn fb", "X2 tail inp fa")
    netlist = tmp_path / "two.spice"
    netlist.write_text(text)
    write(tmp_path, netlist, gm={"x1": 2e-3, "x2": 2e-3})
    value = gamma(post.run("ota.py", tmp_path))
    assert value == pytest.approx(3e-9 ** 2 * 4e-3 / (8 * BOLTZMANN * 300.15), rel=1e-3)


def test_diagnostic_lines_group_the_fingers(tmp_path):
    write(tmp_path, EXTRACTED)
    result = post.run("ota.py", tmp_path)
    assert result.returncode == 0, result.stderr
    centre = [line for line in result.stdout.splitlines() if line.startswith("centre: ")]
    assert len(centre) == 10 and not any("dummy" in line for line in centre)
    assert "centre: pair on inp (fa-tail) id 100.00 uA gm/id 20.00 headroom 0.2000 V" in centre


def test_device_in_triode_at_the_centre_fails(tmp_path):
    write(tmp_path, vds={"xcasnb": 0.05})
    result = post.run("ota.py", tmp_path)
    assert post.fails(result, "gamma_nf") and "xcasnb" in result.stderr


@pytest.mark.parametrize("text", ["inoise 3e-9\n", "inoise 3e-9 kelvin nan?\n", "inoise -3e-9 kelvin 300\n",
                                  "noise 3e-9 kelvin 300\n"])
def test_garbled_white_noise_fails(tmp_path, text):
    write(tmp_path)
    (tmp_path / "ota_white.txt").write_text(text)
    assert post.fails(post.run("ota.py", tmp_path), "gamma_nf")


@pytest.mark.parametrize("table", TABLES)
def test_missing_table_fails(tmp_path, table):
    write(tmp_path)
    (tmp_path / table).unlink()
    assert post.fails(post.run("ota.py", tmp_path), "gamma_nf")


def test_device_missing_from_an_end_fails(tmp_path):
    write(tmp_path)
    text = (tmp_path / "ota_high.txt").read_text().replace("n.xota.xfolda.", "n.xota.xfoldz.")
    (tmp_path / "ota_high.txt").write_text(text)
    assert post.fails(post.run("ota.py", tmp_path), "gamma_nf")
