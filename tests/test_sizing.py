# ------------------------------------------------------------------------------
# test_sizing.py   self-loading loop and split-gate stage sizing
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from sizing import chain
from sizing.chain import Figures, SizingError, bandwidth, fingers, settle, settle_stage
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


# ------------------------------------------------------------------------------
# Two devices on one node
# ------------------------------------------------------------------------------

def test_pair_with_silent_partner_keeps_known_answer():
    timed = Figures(GM_PER_UM, CDD_PER_UM)
    partner = Figures(GM_PER_UM, 0.0)
    settled = settle_stage(1e-12, 1e9, [timed, partner], [1.0, 1.0])
    assert settled[0].history[0] == pytest.approx(6.283e-3, rel=1e-4)
    assert settled[0].gm == pytest.approx(12.570e-3, rel=1e-3)
    assert settled[1].gm == pytest.approx(6.283e-3, rel=1e-4)


def test_untimed_share_known_answer():
    # the untimed device only sees the load, its off drain adds exactly 100 fF to the timed edge
    timed = Figures(GM_PER_UM, CDD_PER_UM)
    untimed = Figures(GM_PER_UM, 0.0, cdd_off=1e-13 / (0.5 * 2 * math.pi * 1e9 * 1e-12 / GM_PER_UM))
    settled = settle_stage(1e-12, 1e9, [timed, untimed], [1.0, 0.5])
    assert settled[1].gm == pytest.approx(2 * math.pi * 1e-3, rel=1e-9)
    assert settled[1].width == pytest.approx(0.5 * 2 * math.pi, rel=1e-9)
    assert settled[0].gm == pytest.approx(EXACT * 1.1, rel=1e-5)
    assert settled[0].cdd * 1e15 == pytest.approx(100 + settled[0].width * CDD_PER_UM * 1e15, rel=1e-5)

    # a full share doubles the untimed width and its off drain
    full = settle_stage(1e-12, 1e9, [timed, untimed], [1.0, 1.0])
    assert full[1].width == pytest.approx(2 * settled[1].width, rel=1e-9)
    assert full[0].gm == pytest.approx(EXACT * 1.2, rel=1e-5)


def test_cross_loading_can_diverge():
    # each device alone has loop gain 0.6, the pair 1.2
    cdd = 0.6 * GM_PER_UM / (2 * math.pi * 1e9)
    settle(1e-12, 1e9, GM_PER_UM, cdd)
    device = Figures(GM_PER_UM, cdd, cdd_off=cdd)
    with pytest.raises(SizingError, match="cannot converge"):
        settle_stage(1e-12, 1e9, [device, device], [1.0, 1.0])


@pytest.mark.parametrize("shares", [[1.0, 0.0], [1.0, -0.5], [1.0, math.nan], [1.0]])
def test_bad_share_raises(shares):
    device = Figures(GM_PER_UM, CDD_PER_UM)
    with pytest.raises(SizingError):
        settle_stage(1e-12, 1e9, [device, device], shares)


def test_bandwidth_of_edge():
    frequency = bandwidth(200e-12)
    assert frequency == pytest.approx(1.1032e9, rel=1e-4)
    tau = 1 / (2 * math.pi * frequency)
    assert tau * (math.log(1 / 0.2) - math.log(1 / 0.8)) == pytest.approx(200e-12, rel=1e-12, abs=0)


# ------------------------------------------------------------------------------
# Rounding
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width, expected", [(10.0, (10.0, 2)), (10.01, (10.2, 4)), (36.3, (36.4, 8)),
                                             (2.0, (2.0, 1)), (5.0, (5.0, 1)), (5.01, (5.1, 2)),
                                             (1.01, (1.05, 1)), (0.1, (0.3, 1))])
def test_fingers(width, expected):
    assert fingers(width) == expected


@pytest.mark.parametrize("width", [0.0, -1.0, math.nan])
def test_fingers_reject(width):
    with pytest.raises(SizingError):
        fingers(width)


# ------------------------------------------------------------------------------
# Synthetic tables
# ------------------------------------------------------------------------------

VDD   = 3.3
OMEGA = 2 * math.pi * bandwidth(200e-12)


def synthetic(path, device, current, gm, cdd_on, cdd_off, cgg, length):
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
    meta = {"device": device, "corner": "tt", "temp_C": 25, "vdd_V": VDD, "vds_V": VDD / 2, "l_um": length}
    write_table(path / f"{device}_tt.csv", table, meta)


def pair(path, nmos_gm=0.2e-3, pmos_gm=0.1e-3, nmos_cdd=(0.6e-15, 0.4e-15), pmos_cdd=(0.5e-15, 0.3e-15)):
    synthetic(path, "sg13_hv_nmos", 0.5e-3, nmos_gm, *nmos_cdd, 2e-15, 0.45)
    synthetic(path, "sg13_hv_pmos", 0.25e-3, pmos_gm, *pmos_cdd, 1.5e-15, 0.40)
    return (read_table(path / "sg13_hv_nmos_tt.csv"), read_table(path / "sg13_hv_pmos_tt.csv"))


def figures(path, **options):
    return chain.figures_pair(*pair(path, **options))


def fields(line):
    name, *items = line.split()
    return name, dict(item.split("=") for item in items if "=" in item)


def test_figures_from_tables(tmp_path):
    pair_figures = figures(tmp_path)
    nmos, pmos = pair_figures["n"], pair_figures["p"]
    assert nmos.gm_per_um == pytest.approx(0.2e-3)
    assert pmos.gm_per_um == pytest.approx(0.1e-3)
    assert (nmos.cdd_on * 1e15, nmos.cdd_off * 1e15) == (pytest.approx(0.6), pytest.approx(0.4))
    assert (pmos.cdd_on * 1e15, pmos.cdd_off * 1e15) == (pytest.approx(0.5), pytest.approx(0.3))
    assert (nmos.cgg * 1e15, pmos.cgg * 1e15) == (pytest.approx(2.0), pytest.approx(1.5))
    assert (nmos.length, pmos.length) == (0.45, 0.40)


def test_final_stage_known_answer(tmp_path):
    # off drains at zero decouple the two edges
    pair_figures = figures(tmp_path, nmos_cdd=(0.6e-15, 0.0), pmos_cdd=(0.5e-15, 0.0))
    final = chain.size_stage("Xf", "both", 1e-12, bandwidth(200e-12), pair_figures, 0.5)
    for kind, gm_per_um, cdd in (("n", 0.2e-3, 0.6e-15), ("p", 0.1e-3, 0.5e-15)):
        need = OMEGA * 1e-12 / (1 - OMEGA * cdd / gm_per_um)
        width, count = final.widths[kind]
        assert final.shares[kind] == 1.0
        assert final.settled[kind].gm == pytest.approx(need, rel=1e-5)
        assert need / gm_per_um <= width < need / gm_per_um + count * 0.05


def test_final_edges_load_each_other(tmp_path):
    # a heavier off drain on one side slows only the other side's edge
    light = chain.size_stage("Xf", "both", 1e-12, bandwidth(200e-12), figures(tmp_path), 1.0)
    heavy = chain.size_stage("Xf", "both", 1e-12, bandwidth(200e-12),
                             figures(tmp_path, pmos_cdd=(0.5e-15, 0.9e-15)), 1.0)
    assert heavy.settled["n"].cdd > light.settled["n"].cdd * 1.05
    assert heavy.settled["p"].cdd == pytest.approx(light.settled["p"].cdd, rel=1e-3)


def test_untimed_device_gets_its_share(tmp_path):
    pair_figures = figures(tmp_path)
    half = chain.size_stage("", "n", 100e-15, bandwidth(200e-12), pair_figures, 0.5)
    full = chain.size_stage("", "n", 100e-15, bandwidth(200e-12), pair_figures, 1.0)
    assert half.shares == {"n": 1.0, "p": 0.5}
    assert half.settled["p"].width == pytest.approx(0.5 * half.settled["p"].gm / 0.1e-3, rel=1e-9)
    assert full.settled["p"].width == pytest.approx(full.settled["p"].gm / 0.1e-3, rel=1e-9)
    assert half.widths["p"][0] < full.widths["p"][0]
    assert half.cin == pytest.approx(sum(width * cgg for width, cgg in
                                         ((half.widths["n"][0], 2e-15), (half.widths["p"][0], 1.5e-15))))


# ------------------------------------------------------------------------------
# Chain rules
# ------------------------------------------------------------------------------

def stops_at_first_allowed(stages, target):
    # the chain ends at the first stage from the pad that is small enough and nMOS-timed
    timed = [stage.timed for stage in stages]
    allowed = [stage.cin <= target and stage.timed == "n" for stage in stages]
    return allowed[0] and not any(allowed[1:]) and all(a != b for a, b in zip(timed, timed[1:]))


@pytest.mark.parametrize("target", [1e-12, 100e-15, 30e-15, 15e-15, 8e-15, 5e-15])
def test_chain_parity(tmp_path, target):
    pair_figures = figures(tmp_path)
    _, stages = chain.size_output(pair_figures, first_load=target, share=0.5, pmos_gate_edge=chain.GATE_EDGE)
    pmos_chain = [stage for stage in stages if stage.name.startswith("Xp")]
    nmos_chain = [stage for stage in stages if stage.name.startswith("Xn")]
    assert len(pmos_chain) % 2 == 1 and len(nmos_chain) % 2 == 0
    assert pmos_chain[-1].timed == "n" and nmos_chain[-1].timed == "p"
    for stages_of_chain in (pmos_chain, nmos_chain):
        assert stages_of_chain[0].timed == "n" and stages_of_chain[0].cin <= target
        assert stops_at_first_allowed(stages_of_chain, target)


def test_parity_adds_a_stage(tmp_path):
    # a 1 pF target is met by the first NMOS chain stage, which is pMOS-timed
    _, stages = chain.size_output(figures(tmp_path), first_load=1e-12)
    names = [stage.name for stage in stages]
    assert names == ["Xp1", "Xn1", "Xn2", "Xf"]
    assert stages[2].cin <= 1e-12 and stages[2].timed == "p"


def test_shared_first_stage(tmp_path):
    pair_figures = figures(tmp_path)
    _, stages = chain.size_output(pair_figures, first_load=15e-15)
    first = {stage.name: stage for stage in stages if stage.name in ("Xp1", "Xn1")}
    second = {stage.name: stage for stage in stages if stage.name in ("Xp2", "Xn2")}
    assert abs(second["Xp2"].cin / second["Xn2"].cin - 1) > 0.05
    heavier = max(second["Xp2"].cin, second["Xn2"].cin)
    assert first["Xp1"].widths == first["Xn1"].widths
    assert first["Xp1"].load == first["Xn1"].load == heavier + chain.WIRE_NODE


@pytest.mark.parametrize("loads", [(20e-15, 60e-15), (60e-15, 20e-15)])
def test_shared_first_picks_heavier_both_orders(tmp_path, loads):
    pair_figures = figures(tmp_path)
    frequency = bandwidth(200e-12)
    chains = [[chain.size_stage(name, "n", load, frequency, pair_figures, 1.0)]
              for name, load in zip(("Xp1", "Xn1"), loads)]
    chain.share_first(chains, frequency, pair_figures, 1.0, 1e-12)
    heavy = chain.size_stage("", "n", 60e-15, frequency, pair_figures, 1.0)
    for sized, name in zip(chains, ("Xp1", "Xn1")):
        assert sized[0].name == name and sized[0].load == 60e-15
        assert sized[0].widths == heavy.widths


def test_chain_on_synthetic_tables(tmp_path, capsys):
    pair(tmp_path)
    assert chain.main(["--tables", str(tmp_path)]) == 0
    lines = [line for line in (tmp_path / "chain.txt").read_text().splitlines() if line.startswith("X")]
    assert lines == capsys.readouterr().out.splitlines()[-len(lines):]
    assert [fields(line)[0] for line in lines] == list(chain.ORDER)

    devices = dict(fields(line) for line in lines)
    for name in ("Xf_p", "Xf_n"):
        assert float(devices[name]["load_fF"]) == pytest.approx(1000.0 + chain.WIRE_PAD * 1e15)
        assert devices[name]["share"] == "1"
    assert devices["Xf_p"]["l_um"] == "0.4" and devices["Xf_n"]["l_um"] == "0.45"
    for name in ("Xp1_n", "Xp1_p"):
        twin = devices[name.replace("Xp1", "Xn1")]
        assert (devices[name]["w_um"], devices[name]["ng"]) == (twin["w_um"], twin["ng"])
    for name, item in devices.items():
        width, count = float(item["w_um"]), int(item["ng"])
        assert width / count <= 5.0 and (count == 1 or count % 2 == 0)
        assert abs(width / count / 0.05 - round(width / count / 0.05)) < 1e-6


# ------------------------------------------------------------------------------
# Bad inputs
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
    ("l_um=0.45", "l=0.45"),
    ("l_um=0.45", "l_um=0.45u"),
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


@pytest.mark.parametrize("options", [{"share": 0.0}, {"share": -1.0}, {"share": math.nan},
                                     {"first_load": 0.0}, {"first_load": -15e-15}, {"edge": 0.0},
                                     {"edge": math.inf}, {"load": -1e-12}])
def test_bad_options_raise(tmp_path, options):
    with pytest.raises(SizingError):
        chain.size_output(figures(tmp_path), **options)


def test_unreachable_first_load_raises(tmp_path):
    with pytest.raises(SizingError, match="chain"):
        chain.size_output(figures(tmp_path), first_load=1e-18)


def test_stage_count_off_the_netlist_raises(tmp_path, capsys):
    pair(tmp_path)
    assert chain.main(["--tables", str(tmp_path), "--first-load", "1e-12"]) == 1
    assert "missing ['Xp2_n'" in capsys.readouterr().err
    assert not (tmp_path / "chain.txt").exists()
