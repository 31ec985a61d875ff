# ------------------------------------------------------------------------------
# test_model_fit.py   tests of the model fit from the block benches
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from leeward import model_bench, model_eye, model_fit, waveform
from leeward.model_fit import LN2, LN4, FitError
from leeward.waveform import Waveform, WaveformError

CASES = Path(__file__).parent / "cases"
ROOT  = Path(__file__).parent.parent
MODEL = ROOT / "model" / "leeward_drive.va"

VDDL  = 1.2
VDDH  = 3.3
STEP  = 0.5e-12
RAMP  = 40e-12


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------
# A ramp is centred on its 50 % time. An RC edge starts ln2 tau ahead of its
# 50 % time and settles long before the next edge.

def grid(stop):
    return np.arange(0.0, stop, STEP)


def ramps(t, swing, edges, start=0.0):
    v = np.full_like(t, start)
    for centre, rising in edges:
        shape = np.clip((t - centre) / RAMP + 0.5, 0.0, 1.0)
        v = np.where(t >= centre - RAMP / 2, swing * shape if rising else swing * (1 - shape), v)
    return v


def rc(t, swing, edges, start=0.0):
    v = np.full_like(t, start)
    for centre, rising, tau in edges:
        begin = centre - LN2 * tau
        settle = np.exp(-np.clip(t - begin, 0.0, None) / tau)
        v = np.where(t >= begin, swing * (1 - settle) if rising else swing * settle, v)
    return v


def wave(t, **columns):
    return Waveform({"time": t, **{f"v({name})": v for name, v in columns.items()}}, "synthetic")


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def test_delay_and_edge_known():
    t = grid(4e-9)
    trace = wave(t, a=ramps(t, VDDL, [(1e-9, True)]), b=rc(t, VDDH, [(1.3e-9, True, 100e-12)]))
    assert model_fit.delay(trace, "a", 0.6, "rise", "b", 1.65, "rise", 0.0) == pytest.approx(300e-12, abs=1e-12)
    assert model_fit.edge_time(trace, "b", VDDH, "rise", 0.0) == pytest.approx(LN4 * 100e-12, rel=1e-3)


def test_missing_edge_fails():
    t = grid(4e-9)
    trace = wave(t, a=ramps(t, VDDL, [(1e-9, True)]), b=np.full_like(t, 1.0))
    with pytest.raises(FitError, match="b: no rise"):
        model_fit.delay(trace, "a", 0.6, "rise", "b", 1.65, "rise", 0.0)
    with pytest.raises(FitError, match="a: no fall"):
        model_fit.delay(trace, "a", 0.6, "fall", "b", 1.65, "rise", 0.0)


# ------------------------------------------------------------------------------
# Output resistance
# ------------------------------------------------------------------------------

def test_two_loads_known():
    resistance, own = 100.0, 0.2e-12
    big = LN4 * resistance * (1e-12 + own)
    small = LN4 * resistance * (0.5e-12 + own)
    assert model_fit.two_loads(big, small, 1e-12, 0.5e-12) == pytest.approx((resistance, own))


@pytest.mark.parametrize("big, small, load_big, load_small, message", [
    (100e-12, 150e-12, 1e-12, 0.5e-12, "does not slow"),
    (100e-12, 60e-12, 0.5e-12, 1e-12, "larger first"),
    (100e-12, 40e-12, 1e-12, 0.5e-12, "negative own"),
    (math.nan, 60e-12, 1e-12, 0.5e-12, "not a positive"),
    (100e-12, 60e-12, 1e-12, -1e-15, "not a non-negative"),
])
def test_two_loads_bad(big, small, load_big, load_small, message):
    with pytest.raises(FitError, match=message):
        model_fit.two_loads(big, small, load_big, load_small)


def test_output_shares_own_capacitance():
    # pull-up 100 ohm with 0.1 pF of its own, pull-down 60 ohm with 0.3 pF
    rise = [LN4 * 100 * (load + 0.1e-12) for load in (1e-12, 0.5e-12)]
    fall = [LN4 * 60 * (load + 0.3e-12) for load in (1e-12, 0.5e-12)]
    up, down, own = model_fit.output(rise[0], rise[1], fall[0], fall[1], 1e-12, 0.5e-12)
    assert own == pytest.approx(0.2e-12)
    assert LN4 * up * (1e-12 + own) == pytest.approx(rise[0])
    assert LN4 * down * (1e-12 + own) == pytest.approx(fall[0])
    up, down, own = model_fit.output(rise[0], rise[1], fall[0], fall[1], 1e-12, 0.5e-12, "small")
    assert LN4 * up * (0.5e-12 + own) == pytest.approx(rise[1])
    assert LN4 * down * (0.5e-12 + own) == pytest.approx(fall[1])


def test_chain_delay():
    assert model_fit.chain_delay(300e-12, 100, 1e-12, 0.2e-12) == pytest.approx(300e-12 - LN2 * 120e-12)
    with pytest.raises(FitError, match="takes all"):
        model_fit.chain_delay(50e-12, 100, 1e-12, 0.2e-12)


# ------------------------------------------------------------------------------
# Block benches
# ------------------------------------------------------------------------------

def test_loop_known():
    t = grid(10e-9)
    ret = ramps(t, VDDL, [(6e-9, False), (8e-9, True)], start=VDDL)
    inp = ramps(t, VDDL, [(6.24e-9, True), (8.20e-9, False)])
    inn = ramps(t, VDDL, [(6.21e-9, False), (8.23e-9, True)], start=VDDL)
    figures = model_fit.loop(wave(t, ret=ret, inp=inp, inn=inn), VDDL)
    assert figures["loop_tplh"] == pytest.approx(240e-12, abs=1e-12)
    assert figures["loop_tphl"] == pytest.approx(230e-12, abs=1e-12)


def chain_wave(up, down, own):
    t = grid(10e-9)
    columns = {
        "din_a": ramps(t, VDDL, [(5e-9, True), (7e-9, False)]),
        "inp_a": ramps(t, VDDL, [(5.15e-9, True), (7.10e-9, False)]),
        "inn_a": ramps(t, VDDL, [(5.12e-9, False), (7.13e-9, True)], start=VDDL),
        "out_a": ramps(t, VDDH, [(5.40e-9, True), (7.18e-9, False)]),
        "outn_a": ramps(t, VDDH, [(5.17e-9, False), (7.40e-9, True)], start=VDDH),
    }
    for name, load in (("pad_a", 1e-12), ("pad_b", 0.5e-12)):
        columns[name] = rc(t, VDDH, [(5.73e-9, True, up * (load + own)),
                                     (7.75e-9, False, down * (load + own))])
    return wave(t, **columns)


def test_chain_known():
    figures = model_fit.chain(chain_wave(120.0, 80.0, 0.2e-12), VDDL, VDDH, 1e-12, 0.5e-12)
    expected = {"pre_tplh": 150e-12, "pre_tphl": 130e-12, "shifter_tplh": 250e-12,
                "shifter_tplh_n": 270e-12, "stage_tplh": 330e-12, "stage_tphl": 350e-12}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-12), name
    assert figures["stage_r_up"] == pytest.approx(120.0, rel=0.01)
    assert figures["stage_r_dn"] == pytest.approx(80.0, rel=0.01)
    assert figures["stage_c_pad"] == pytest.approx(0.2e-12, rel=0.03)


def test_return_known():
    t = grid(10e-9)
    pad = rc(t, VDDH, [(6e-9, True, 150e-12), (8e-9, False, 130e-12)])
    up, down, own, extra = 2000.0, 1000.0, 30e-15, 20e-15
    columns = {"pad": pad}
    for name, load in (("ret_a", 0.0), ("ret_b", extra)):
        columns[name] = rc(t, VDDL, [(6.2e-9 + LN2 * up * load, True, up * (load + own)),
                                     (8.4e-9 + LN2 * down * load, False, down * (load + own))])
    figures = model_fit.return_buffer(wave(t, **columns), VDDL, VDDH, extra)
    assert figures["return_tplh"] == pytest.approx(200e-12, abs=1e-12)
    assert figures["return_tphl"] == pytest.approx(400e-12, abs=1e-12)
    assert figures["return_r_up"] == pytest.approx(up, rel=0.01)
    assert figures["return_r_dn"] == pytest.approx(down, rel=0.01)
    assert figures["return_c_out"] == pytest.approx(own, rel=0.03)


def test_driver_known():
    t = grid(10e-9)
    columns = {
        "din": ramps(t, VDDL, [(5e-9, True), (7e-9, False)]),
        "pad": rc(t, VDDH, [(5.8e-9, True, 110e-12), (7.75e-9, False, 95e-12)]),
        "ret": ramps(t, VDDL, [(5.95e-9, True), (8.0e-9, False)]),
    }
    figures = model_fit.driver(wave(t, **columns), VDDL, VDDH)
    assert figures["tplh"] == pytest.approx(800e-12, abs=1e-12)
    assert figures["tphl"] == pytest.approx(750e-12, abs=1e-12)
    assert figures["rise"] == pytest.approx(LN4 * 110e-12, rel=1e-3)
    assert figures["fall"] == pytest.approx(LN4 * 95e-12, rel=1e-3)
    assert figures["ret_tplh"] == pytest.approx(150e-12, abs=1e-12)
    assert figures["ret_tphl"] == pytest.approx(250e-12, abs=1e-12)


def test_chain_from_file_missing_column():
    trace = waveform.read(CASES / "model_chain_missing.txt")
    with pytest.raises(WaveformError, match="no column 'pad_b'"):
        model_fit.chain(trace, VDDL, VDDH, 1e-12, 0.5e-12)


def test_garbled_file():
    with pytest.raises(WaveformError, match="not a number"):
        waveform.read(CASES / "model_garbled.txt")


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def test_error_pct():
    assert model_fit.error_pct(1100e-12, 1000e-12) == pytest.approx(10.0)
    assert model_fit.error_pct(900e-12, 1000e-12) == pytest.approx(10.0)
    for reference in (0.0, math.nan):
        with pytest.raises(FitError):
            model_fit.error_pct(1e-9, reference)


@pytest.mark.parametrize("model_rise, model_fall, worst", [
    (1100e-12, 1020e-12, 10.0),
    (1020e-12, 1100e-12, 10.0),
])
def test_worst_error_both_orders(model_rise, model_fall, worst):
    assert model_fit.worst_error_pct(model_rise, model_fall, 1000e-12, 1000e-12) == pytest.approx(worst)


# ------------------------------------------------------------------------------
# Model card
# ------------------------------------------------------------------------------

def full_fit():
    figures = {name: 1e-12 * (index + 1) for index, name in enumerate(model_fit.Fit.__annotations__)}
    return model_fit.Fit(**figures)


def test_fit_covers_model():
    fit = full_fit()
    model_fit.check_covers(fit, MODEL)
    card = fit.card()
    assert card.startswith(".model leeward_fit leeward_drive")
    for name in fit.names():
        assert f"+ {name} " in card


def test_fit_missing_parameter(tmp_path):
    source = tmp_path / "model.va"
    source.write_text(MODEL.read_text() + "\nparameter real stage_c_extra = 0;\n")
    with pytest.raises(FitError, match="model only: \\['stage_c_extra'\\]"):
        model_fit.check_covers(full_fit(), source)


def test_fit_rejects_chain_without_delay():
    loop = {"loop_tplh": 240e-12, "loop_tphl": 230e-12}
    chain = {"pre_tplh": 150e-12, "pre_tphl": 130e-12, "shifter_tplh": 250e-12, "shifter_tplh_n": 250e-12, "stage_tplh": 60e-12,
            "stage_tphl": 340e-12, "stage_r_up": 100.0, "stage_r_dn": 80.0, "stage_c_pad": 0.2e-12}
    ret = {"return_tplh": 150e-12, "return_tphl": 250e-12, "return_r_up": 2000.0,
           "return_r_dn": 1000.0, "return_c_out": 30e-15}
    with pytest.raises(FitError, match="stage rise"):
        model_fit.fit(chain, loop, ret, 1e-12)
    chain["stage_tplh"] = 330e-12
    assert model_fit.fit(chain, loop, ret, 1e-12).stage_c_load == 1e-12
    del chain["stage_r_dn"]
    with pytest.raises(FitError, match="gave no stage_r_dn"):
        model_fit.fit(chain, loop, ret, 1e-12)


def test_bench_needs_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDH"):
        monkeypatch.setenv(name, "1.2")
    monkeypatch.setenv("SIGNOFF_VDDH", "three")
    with pytest.raises(model_bench.RunError, match="not numbers"):
        model_bench.environment()
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(model_bench.RunError, match="SIGNOFF_HEADER"):
        model_bench.environment()


# ------------------------------------------------------------------------------
# PRBS15 eye summary
# ------------------------------------------------------------------------------

def test_eye_summary(tmp_path):
    (tmp_path / "tt.txt").write_text("width_ui = 0.981000\nheight_pct = 99.100000\n")
    (tmp_path / "ss_hot.txt").write_text("width_ui = 0.950000\nheight_pct = 97.000000\n")
    text = model_eye.summary(tmp_path, ["tt", "ss_hot"])
    assert text.splitlines()[1:] == ["tt             0.9810       99.10",
                                     "ss_hot         0.9500       97.00"]
    (tmp_path / "ff_hot.txt").write_text("width_ui = 0.990000\n")
    with pytest.raises(model_eye.ModelEyeError, match="need"):
        model_eye.summary(tmp_path, ["tt", "ff_hot"])
    with pytest.raises(model_eye.ModelEyeError, match="missing"):
        model_eye.summary(tmp_path, ["fs_hot"])
