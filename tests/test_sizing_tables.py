# ------------------------------------------------------------------------------
# test_sizing_tables.py   device sweep parsing and a kit sweep
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from sizing import tables
from sizing.tables import OPERATING, STEP, TableError, parse_wrdata, per_micron, reduce

HV_NMOS = tables.devices()["sg13_hv_nmos"]
HV_PMOS = tables.devices()["sg13_hv_pmos"]


def raw(device, width=10.0, fug_scale=1.0):
    points = int(round(device.vdd / STEP)) + 1
    vgs = np.arange(points) * STEP
    column = {
        "ids":   1e-4 * width * vgs ** 2,
        "gm":    2e-4 * width * vgs + 1e-12,
        "gds":   1e-6 * width * np.ones(points),
        "cgg":   1.0e-15 * width * np.ones(points),
        "cgsol": 0.3e-15 * width * np.ones(points),
        "cgdol": 0.2e-15 * width * np.ones(points),
        "cdd":   0.1e-15 * width * np.ones(points),
        "cjd":   0.4e-15 * width * np.ones(points),
    }
    column["fug"] = fug_scale * column["gm"] / (2 * math.pi * 1.5e-15 * width)
    return np.column_stack([device.polarity * vgs] + [column[name] for name in OPERATING])


def text(values):
    header = "v-sweep " + " ".join(f"@n.xm1.n[{name}]" for name in OPERATING)
    return "\n".join([header] + [" ".join(f"{value:.9e}" for value in row) for row in values])


# ------------------------------------------------------------------------------
# Parsing and reduction
# ------------------------------------------------------------------------------

def test_reduce_known_answer():
    table = reduce(parse_wrdata(text(raw(HV_NMOS)), len(OPERATING)), HV_NMOS, 10.0)
    on = -1
    assert table["vgs_V"][on] == pytest.approx(3.3)
    assert table["id_A_per_um"][on] == pytest.approx(1e-4 * 3.3 ** 2)
    assert table["gm_S_per_um"][on] == pytest.approx(2e-4 * 3.3)

    # gate is intrinsic plus both overlaps, drain adds overlap and junction
    assert table["cgg_F_per_um"][on] * 1e15 == pytest.approx(1.5)
    assert table["cdd_F_per_um"][on] * 1e15 == pytest.approx(0.7)


def test_reduce_pmos_magnitudes():
    table = reduce(parse_wrdata(text(raw(HV_PMOS)), len(OPERATING)), HV_PMOS, 10.0)
    assert table["vgs_V"][0] == 0.0 and not math.copysign(1, table["vgs_V"][0]) < 0
    assert table["vgs_V"][-1] == pytest.approx(3.3)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_gate_capacitance_checked_against_fug(scale):
    values = parse_wrdata(text(raw(HV_NMOS, fug_scale=scale)), len(OPERATING))
    with pytest.raises(TableError, match="fug"):
        reduce(values, HV_NMOS, 10.0)


def test_per_micron_fit_known_answer():
    narrow, wide = (reduce(raw(HV_NMOS, width), HV_NMOS, width) for width, _ in tables.WIDTHS)
    for table, width in ((narrow, 40.0), (wide, 80.0)):
        table["cgg_F_per_um"] = table["cgg_F_per_um"] + 2e-15 / width
    fit = per_micron(narrow, wide)
    assert fit["cgg_F_per_um"][-1] * 1e15 == pytest.approx(1.5)
    assert fit["cgg_fixed_F"][-1] * 1e15 == pytest.approx(2.0)
    assert fit["cdd_fixed_F"][-1] * 1e15 == pytest.approx(0.0, abs=1e-6)
    assert fit["ft_Hz"][-1] == pytest.approx(2e-4 * 3.3 / (2 * math.pi * 1.5e-15), rel=1e-6)


def test_short_sweep_raises():
    values = raw(HV_NMOS)[:-1]
    with pytest.raises(TableError, match="grid"):
        reduce(values, HV_NMOS, 10.0)


@pytest.mark.parametrize("damage", ["", "v-sweep only\n1 2", "garbled", "nan"])
def test_garbled_output_raises(damage):
    lines = text(raw(HV_NMOS)).splitlines()
    if damage == "garbled":
        lines[5] = lines[5].replace("e", "x", 1)
    elif damage == "nan":
        lines[5] = "nan " + lines[5].split(" ", 1)[1]
    else:
        lines = damage.splitlines()
    with pytest.raises(TableError):
        parse_wrdata("\n".join(lines), len(OPERATING))


def test_wrong_sign_raises():
    values = raw(HV_NMOS)
    values[:, 1 + OPERATING.index("cjd")] = -1e-14
    with pytest.raises(TableError, match="sign"):
        reduce(values, HV_NMOS, 10.0)


def test_unknown_corner_raises(tmp_path):
    with pytest.raises(TableError, match="corner"):
        tables.sweep(HV_NMOS, "nokit", "25", 10.0, 2, tmp_path)


def test_default_lengths():
    lengths = {name: device.length for name, device in tables.devices().items()}
    assert lengths == {"sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.40, "sg13_lv_nmos": 0.13, "sg13_lv_pmos": 0.13}
    netlist = tables.deck(HV_PMOS, "tt", "25", 40.0, 8, Path("kit"), "out.dat")
    assert "sg13_hv_pmos w=40.0u l=0.4u ng=8" in netlist


def test_length_override():
    devices = tables.devices(lengths=tables.parse_lengths(["sg13_hv_pmos=0.5", "sg13_hv_nmos=0.6"]))
    assert (devices["sg13_hv_pmos"].length, devices["sg13_hv_nmos"].length) == (0.5, 0.6)
    assert devices["sg13_lv_nmos"].length == 0.13


@pytest.mark.parametrize("lengths", [{"sg13_hv_pmos": 0.35}, {"sg13_hv_nmos": 0.40}, {"sg13_lv_nmos": math.nan},
                                     {"sg13_lv_pmos": math.inf}, {"nokit_nmos": 1.0}])
def test_bad_length_raises(lengths):
    with pytest.raises(TableError):
        tables.devices(lengths=lengths)


@pytest.mark.parametrize("item", ["sg13_hv_pmos", "sg13_hv_pmos=", "sg13_hv_pmos=0.4u", "nokit=0.4"])
def test_garbled_length_raises(item):
    with pytest.raises(TableError, match="garbled"):
        tables.parse_lengths([item])


def test_missing_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(TableError, match="ngspice setup"):
        tables.kit_root()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(TableError, match="PDK_ROOT"):
        tables.kit_root()


# ------------------------------------------------------------------------------
# Kit sweep
# ------------------------------------------------------------------------------

def test_kit_sweep_hv_nmos(tmp_path):
    table = tables.sweep(HV_NMOS, "tt", "25", 10.0, 2, tmp_path)
    vgs, current, gm = table["vgs_V"], table["id_A_per_um"], table["gm_S_per_um"]

    # model gm against the slope of its own ID in strong inversion
    strong = (vgs > 1.5) & (vgs < 3.2)
    slope = np.gradient(current, vgs)
    assert np.max(np.abs(slope[strong] / gm[strong] - 1)) < 0.02

    # per-micron quantities do not move with width at fixed finger width
    wide = tables.sweep(HV_NMOS, "tt", "25", 20.0, 4, tmp_path)
    assert wide["id_A_per_um"][-1] == pytest.approx(current[-1], rel=1e-3)
    assert wide["gm_S_per_um"][-1] == pytest.approx(gm[-1], rel=1e-3)


def test_kit_sweep_hv_pmos_length(tmp_path):
    # the length reaches the deck: the shorter pMOS carries more current
    short = tables.sweep(HV_PMOS, "tt", "25", 10.0, 2, tmp_path / "short")
    long = tables.sweep(tables.devices(lengths={"sg13_hv_pmos": 0.45})["sg13_hv_pmos"], "tt", "25", 10.0, 2,
                        tmp_path / "long")
    assert short["id_A_per_um"][-1] > 1.08 * long["id_A_per_um"][-1]
    assert short["id_A_per_um"][-1] * 1e6 == pytest.approx(203.3, rel=0.02)
