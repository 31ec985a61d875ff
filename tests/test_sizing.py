# ------------------------------------------------------------------------------
# test_sizing.py   self-loading loop and chain on synthetic tables
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from sizing import chain
from sizing.chain import SizingError, bandwidth, fingers, settle, worst_edge
from sizing.tables import COLUMNS, TableError, read_table, write_table

# Cdd/gm = 79.6 fF/mS into 1 pF at 1 GHz
GM_PER_UM  = 1e-3
CDD_PER_UM = 79.6e-15
EXACT      = 2 * math.pi * 1e9 * 1e-12 / (1 - 2 * math.pi * 1e9 * CDD_PER_UM / GM_PER_UM)


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

def test_first_pass_and_fixed_point():
    settled = settle(1e-12, 1e9, GM_PER_UM, CDD_PER_UM)
    assert settled.history[0] == pytest.approx(6.283e-3, rel=1e-4)
    assert settled.gm == pytest.approx(12.570e-3, rel=1e-3)
    assert settled.width == pytest.approx(settled.gm / GM_PER_UM, rel=1e-12)
    assert settled.cdd == pytest.approx(settled.width * CDD_PER_UM, rel=2e-6, abs=0)


def test_stopping_rule_is_residual():
    settled = settle(1e-12, 1e9, GM_PER_UM, CDD_PER_UM)
    last, before = settled.history[-1], settled.history[-2]
    assert abs(last - before) / before < 1e-6
    assert settled.residual < 1e-6

    # a first change under 0.1 % stops at 12.558 mS, 0.1 % short
    assert abs(settled.gm / EXACT - 1) < 1e-5
    early = next(b for a, b in zip(settled.history, settled.history[1:]) if abs(b - a) / a < 1e-3)
    assert early == pytest.approx(12.558e-3, rel=1e-4)
    assert abs(early / EXACT - 1) > 5e-4


def test_fixed_drain_term():
    settled = settle(1e-12, 1e9, GM_PER_UM, CDD_PER_UM, cdd_fixed=100e-15)
    assert settled.gm == pytest.approx(EXACT * 1.1, rel=1e-5)


@pytest.mark.parametrize("scale", [1.0, 1.5])
def test_divergent_loop_raises(scale):
    cdd_per_um = scale * GM_PER_UM / (2 * math.pi * 1e9)
    with pytest.raises(SizingError, match="cannot converge"):
        settle(1e-12, 1e9, GM_PER_UM, cdd_per_um)


def test_pass_limit_raises():
    with pytest.raises(SizingError, match="no convergence"):
        settle(1e-12, 1e9, GM_PER_UM, CDD_PER_UM, limit=5)


@pytest.mark.parametrize("figures", [(1e-12, 1e9, 0.0, CDD_PER_UM), (1e-12, 1e9, math.nan, CDD_PER_UM),
                                     (1e-12, -1e9, GM_PER_UM, CDD_PER_UM)])
def test_bad_input_raises(figures):
    with pytest.raises(SizingError):
        settle(*figures)


def test_bandwidth_of_edge():
    frequency = bandwidth(200e-12)
    assert frequency == pytest.approx(1.1032e9, rel=1e-4)
    tau = 1 / (2 * math.pi * frequency)
    assert tau * (math.log(1 / 0.2) - math.log(1 / 0.8)) == pytest.approx(200e-12, rel=1e-12, abs=0)


# ------------------------------------------------------------------------------
# Rounding and worst picks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width, expected", [(10.0, (10.0, 2)), (10.01, (10.2, 4)),
                                             (36.3, (36.4, 8)), (2.0, (2.0, 2))])
def test_fingers(width, expected):
    assert fingers(width) == expected


@pytest.mark.parametrize("width", [0.0, -1.0, math.nan])
def test_fingers_reject(width):
    with pytest.raises(SizingError):
        fingers(width)


def test_worst_edge_both_orders():
    heavy, light = (2e-15, 1e-15), (1e-15, 3e-15)
    assert worst_edge(heavy, light) == ("fall", 2e-15, 1e-15)
    assert worst_edge(light, heavy) == ("rise", 2e-15, 1e-15)


# ------------------------------------------------------------------------------
# Synthetic tables
# ------------------------------------------------------------------------------

VDD = 3.3


def synthetic(path, device, current, gm, cdd_on, cdd_off, cgg):
    vgs = np.round(np.arange(0, 331) * 0.01, 6)
    ramp = vgs / VDD
    table = {
        "vgs_V":        vgs,
        "id_A_per_um":  current * ramp,
        "gm_S_per_um":  gm * ramp,
        "gm_id_per_V":  np.full_like(vgs, 1.0),
        "gds_S_per_um": np.full_like(vgs, 1e-6),
        "cgg_F_per_um": np.full_like(vgs, cgg),
        "cdd_F_per_um": cdd_off + (cdd_on - cdd_off) * ramp,
        "ft_Hz":        np.full_like(vgs, 1e10),
        "cgg_fixed_F":  np.zeros_like(vgs),
        "cdd_fixed_F":  np.zeros_like(vgs),
    }
    meta = {"device": device, "corner": "tt", "temp_C": 25, "vdd_V": VDD, "vds_V": VDD / 2, "l_um": 0.45}
    write_table(path / f"{device}_tt.csv", table, meta)


def pair(path, nmos_gm=0.2e-3, pmos_gm=0.1e-3, nmos_cdd=(0.6e-15, 0.4e-15), pmos_cdd=(0.5e-15, 0.3e-15)):
    synthetic(path, "sg13_hv_nmos", 0.5e-3, nmos_gm, *nmos_cdd, 2e-15)
    synthetic(path, "sg13_hv_pmos", 0.25e-3, pmos_gm, *pmos_cdd, 1.5e-15)
    return (read_table(path / "sg13_hv_nmos_tt.csv"), read_table(path / "sg13_hv_pmos_tt.csv"))


def test_figures_from_tables(tmp_path):
    figures = chain.figures_from(*pair(tmp_path))
    assert figures.ratio == pytest.approx(2.0)
    assert figures.gm_per_um == pytest.approx(0.2e-3)

    # fall 0.6 + 2 * 0.3, rise 0.4 + 2 * 0.5
    assert figures.heavier == "rise"
    assert figures.cdd_per_um * 1e15 == pytest.approx(1.4)
    assert figures.cgg_n * 1e15 == pytest.approx(2.0)
    assert figures.cgg_p * 1e15 == pytest.approx(1.5)


def test_figures_pick_weaker_gm_both_orders(tmp_path):
    strong_p = chain.figures_from(*pair(tmp_path, pmos_gm=0.15e-3))
    assert strong_p.gm_per_um == pytest.approx(0.2e-3)
    weak_p = chain.figures_from(*pair(tmp_path, pmos_gm=0.08e-3))
    assert weak_p.gm_per_um == pytest.approx(0.16e-3)


def test_figures_pick_heavier_edge_both_orders(tmp_path):
    fall = chain.figures_from(*pair(tmp_path, nmos_cdd=(1.0e-15, 0.1e-15), pmos_cdd=(0.1e-15, 0.3e-15)))
    assert (fall.heavier, fall.cdd_per_um * 1e15) == ("fall", pytest.approx(1.6))
    rise = chain.figures_from(*pair(tmp_path, nmos_cdd=(0.1e-15, 0.1e-15), pmos_cdd=(1.0e-15, 0.1e-15)))
    assert (rise.heavier, rise.cdd_per_um * 1e15) == ("rise", pytest.approx(2.1))


def test_chain_on_synthetic_tables(tmp_path, capsys):
    pair(tmp_path)
    assert chain.main(["--tables", str(tmp_path)]) == 0
    lines = [line for line in (tmp_path / "chain.txt").read_text().splitlines() if line.startswith("stage")]
    assert lines == capsys.readouterr().out.splitlines()[-len(lines):]
    assert len(lines) == 2

    fields = [dict(item.split("=") for item in line.split()[1:]) for line in lines]
    first, last = fields
    assert float(last["load_fF"]) == pytest.approx(1000.0)
    assert float(first["load_fF"]) == pytest.approx(float(last["cin_fF"]), abs=0.1)
    assert float(first["cin_fF"]) <= 100.0 < float(last["cin_fF"])

    # pad stage: gm = 2 pi f (1 pF + 1.4 fF/um * W), W = gm / 0.2 mS/um
    omega = 2 * math.pi * bandwidth(200e-12)
    gm = omega * 1e-12 / (1 - omega * 1.4e-15 / 0.2e-3)
    assert float(last["gm_mS"]) == pytest.approx(gm * 1e3, rel=1e-4)
    assert float(last["wn_um"]) >= gm / 0.2e-3
    assert float(last["wp_um"]) >= 2 * gm / 0.2e-3
    assert int(last["ng_n"]) % 2 == 0 and float(last["wn_um"]) / int(last["ng_n"]) <= 5.0


# ------------------------------------------------------------------------------
# Bad table files
# ------------------------------------------------------------------------------

def test_missing_table_raises(tmp_path):
    with pytest.raises(TableError, match="missing"):
        read_table(tmp_path / "sg13_hv_nmos_tt.csv")
    assert chain.main(["--tables", str(tmp_path)]) == 1


def garble(path, old, new, count=1):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))


@pytest.mark.parametrize("old, new", [
    ("vgs_V,id_A_per_um", "vgs_V,idd_A_per_um"),
    ("\n0.01,", "\n0.01,x"),
    ("\n0.02,", "\n0.02,1e-3,"),
    ("\n0.03,", "\nnan,"),
    ("\n0.04,", "\n0.00,"),
    ("vdd_V=3.3", "vdd=3.3"),
    ("vdd_V=3.3", "vdd_V=3.3V"),
])
def test_garbled_table_raises(tmp_path, old, new):
    pair(tmp_path)
    path = tmp_path / "sg13_hv_nmos_tt.csv"
    garble(path, old, new)
    with pytest.raises(TableError):
        read_table(path)
    assert chain.main(["--tables", str(tmp_path)]) == 1


def test_truncated_table_raises(tmp_path):
    pair(tmp_path)
    path = tmp_path / "sg13_hv_pmos_tt.csv"
    path.write_text("\n".join(path.read_text().splitlines()[:3]) + "\n")
    with pytest.raises(TableError):
        read_table(path)


def test_short_sweep_raises(tmp_path):
    pair(tmp_path)
    path = tmp_path / "sg13_hv_nmos_tt.csv"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    assert chain.main(["--tables", str(tmp_path)]) == 1


def test_columns_are_written_in_order(tmp_path):
    pair(tmp_path)
    header = (tmp_path / "sg13_hv_nmos_tt.csv").read_text().splitlines()[2]
    assert tuple(header.split(",")) == COLUMNS


def test_swapped_device_raises(tmp_path, capsys):
    pair(tmp_path)
    garble(tmp_path / "sg13_hv_nmos_tt.csv", "device=sg13_hv_nmos", "device=sg13_hv_pmos")
    assert chain.main(["--tables", str(tmp_path)]) == 1
    assert "holds sg13_hv_pmos" in capsys.readouterr().err
