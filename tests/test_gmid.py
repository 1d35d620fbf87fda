import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))

import gmid  # noqa: E402

HEADER = "vsb_v,vds_v,vgs_v,gm_id_per_v,id_w_a_per_um,gm_gds,ft_hz,vth_v,vdsat_v"


def write_table(folder):
    # gm/ID falls linearly with vgs, gm/gds rises with vds and falls with vsb
    rows = []
    for vsb in gmid.VSB:
        for vds in gmid.VDS:
            for vgs in np.arange(0.0, 1.2001, 0.01):
                rows.append([vsb, vds, vgs, 30 - 20 * vgs, 1e-7 * math.exp(5 * vgs) * (1 + vds),
                             10 + 100 * vds - 10 * vsb, 1e9, 0.4, 0.1 + 0.1 * vgs])
    np.savetxt(folder / "nmos_tt_l1u.csv", np.array(rows), delimiter=",", header=HEADER, comments="", fmt="%.8g")


def test_gm_id_lookup_interpolates_vds_and_vsb(tmp_path):
    write_table(tmp_path)
    point = gmid.lookup("nmos", "tt", 1.0, 0.35, 0.1, gm_id=20.0, folder=tmp_path)
    assert point["vgs"] == pytest.approx(0.5, abs=1e-3)
    assert point["gm_gds"] == pytest.approx(44.0, abs=0.05)
    assert point["vdsat"] == pytest.approx(0.15, abs=1e-3)
    assert point["id_w"] == pytest.approx(1e-7 * math.exp(2.5) * 1.35, rel=0.02)


def test_id_w_lookup_finds_the_same_point(tmp_path):
    write_table(tmp_path)
    point = gmid.lookup("nmos", "tt", 1.0, 0.2, 0.0, id_w=1e-7 * math.exp(3.0) * 1.2, folder=tmp_path)
    assert point["vgs"] == pytest.approx(0.6, abs=2e-3)
    assert point["gm_id"] == pytest.approx(18.0, abs=0.05)


def test_lookup_rejects_points_outside_the_table(tmp_path):
    write_table(tmp_path)
    with pytest.raises(ValueError):
        gmid.lookup("nmos", "tt", 1.0, 0.8, 0.0, gm_id=20.0, folder=tmp_path)
    with pytest.raises(ValueError):
        gmid.lookup("nmos", "tt", 1.0, 0.3, 0.0, gm_id=40.0, folder=tmp_path)
    with pytest.raises(ValueError):
        gmid.lookup("nmos", "tt", 1.0, 0.3, 0.0, gm_id=20.0, id_w=1e-6, folder=tmp_path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.lookup("pmos", "tt", 1.0, 0.3, 0.0, gm_id=20.0, folder=tmp_path)
