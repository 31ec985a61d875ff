# ------------------------------------------------------------------------------
# model_fit.py   block delays, edges and output resistance for the model
# ------------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, fields
from pathlib import Path

from leeward import waveform
from leeward.waveform import WaveformError

LN4 = math.log(4.0)
LN2 = math.log(2.0)


class FitError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def first_after(t, v, level, edge, after, name="node"):
    times = waveform.crossings(t, v, level, edge)
    times = times[times >= after]
    if len(times) == 0:
        raise FitError(f"{name}: no {edge} through {level:g} V after {after:g} s")
    return float(times[0])


def delay(wave, source, source_level, source_edge, target, target_level, target_edge, after):
    start = first_after(wave.time, wave[source], source_level, source_edge, after, source)
    stop = first_after(wave.time, wave[target], target_level, target_edge, start, target)
    return stop - start


def edge_time(wave, node, swing, edge, after):
    # 20-80 % on a rise, 80-20 % on a fall
    low, high = 0.2 * swing, 0.8 * swing
    first, second = (low, high) if edge == "rise" else (high, low)
    start = first_after(wave.time, wave[node], first, edge, after, node)
    stop = first_after(wave.time, wave[node], second, edge, start, node)
    return stop - start


# ------------------------------------------------------------------------------
# Output resistance
# ------------------------------------------------------------------------------
# An RC edge takes ln4 R (C + Cown) from 20 % to 80 %, so two loads give the
# resistance from the difference and the block's own capacitance from the rest.

def two_loads(edge_big, edge_small, load_big, load_small, name="output"):
    for value in (edge_big, edge_small):
        if not (math.isfinite(value) and value > 0):
            raise FitError(f"{name}: edge {value!r} is not a positive number")
    for value in (load_big, load_small):
        if not (math.isfinite(value) and value >= 0):
            raise FitError(f"{name}: load {value!r} is not a non-negative number")
    if not load_big > load_small:
        raise FitError(f"{name}: loads must be given larger first "
                       f"({load_big:g} F, {load_small:g} F)")
    if not edge_big > edge_small:
        raise FitError(f"{name}: the edge does not slow with the load "
                       f"({edge_big:g} s at {load_big:g} F, {edge_small:g} s at {load_small:g} F)")
    resistance = (edge_big - edge_small) / (LN4 * (load_big - load_small))
    own = edge_big / (LN4 * resistance) - load_big
    if own < 0:
        raise FitError(f"{name}: negative own capacitance {own:g} F "
                       f"({resistance:g} ohm); the edges are not RC-like")
    return resistance, own


def output(rise_big, rise_small, fall_big, fall_small, load_big, load_small,
           exact="big", name="output"):
    # One own capacitance serves both edges, so each resistance is taken again
    # from its edge at the working load, which the model then meets exactly.
    _, own_up = two_loads(rise_big, rise_small, load_big, load_small, f"{name} rise")
    _, own_down = two_loads(fall_big, fall_small, load_big, load_small, f"{name} fall")
    own = (own_up + own_down) / 2
    if exact == "big":
        rise, fall, load = rise_big, fall_big, load_big
    elif exact == "small":
        rise, fall, load = rise_small, fall_small, load_small
    else:
        raise ValueError(f"exact must be 'big' or 'small', not '{exact}'")
    return rise / (LN4 * (load + own)), fall / (LN4 * (load + own)), own


def chain_delay(total, resistance, load, own, name="stage"):
    # what a block's gate chain leaves of its bench delay after its output RC
    rest = total - LN2 * resistance * (load + own)
    if not rest > 0:
        raise FitError(f"{name}: output RC {LN2 * resistance * (load + own):g} s "
                       f"takes all of the {total:g} s delay")
    return rest


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def error_pct(model, reference):
    if not (math.isfinite(reference) and reference > 0 and math.isfinite(model)):
        raise FitError(f"delays must be finite and the reference positive "
                       f"(model {model!r}, reference {reference!r})")
    return 100.0 * abs(model - reference) / reference


def worst_error_pct(model_rise, model_fall, reference_rise, reference_fall):
    return max(error_pct(model_rise, reference_rise), error_pct(model_fall, reference_fall))


# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------

@dataclass
class Fit:
    pre_tplh:       float
    pre_tphl:       float
    loop_tplh:      float
    loop_tphl:      float
    shifter_tplh:   float
    shifter_tplh_n: float
    stage_tplh:     float
    stage_tphl:     float
    stage_r_up:     float
    stage_r_dn:     float
    stage_c_pad:    float
    stage_c_load:   float
    return_tplh:    float
    return_tphl:    float
    return_r_up:    float
    return_r_dn:    float
    return_c_out:   float
    return_c_load:  float

    def names(self):
        return [field.name for field in fields(self)]

    def card(self, name="leeward_fit"):
        lines = [f".model {name} leeward_drive"]
        lines += [f"+ {key:<15} = {getattr(self, key):.6e}" for key in self.names()]
        return "\n".join(lines) + "\n"


# model constants, not fitted
CONSTANTS = {"gain", "unit"}


def model_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    names = re.findall(r"^\s*parameter\s+real\s+(\w+)", path.read_text(), re.MULTILINE)
    if not names:
        raise FitError(f"{path}: no parameters found")
    return set(names)


def check_covers(fit, path):
    wanted = model_parameters(path) - CONSTANTS
    given = set(fit.names())
    if wanted != given:
        raise FitError(f"{path}: model and fit differ, model only: "
                       f"{sorted(wanted - given)}, fit only: {sorted(given - wanted)}")
    for name in fit.names():
        value = getattr(fit, name)
        if not (math.isfinite(value) and value >= 0):
            raise FitError(f"fitted {name} = {value!r} is not a non-negative number")


# ------------------------------------------------------------------------------
# Block benches
# ------------------------------------------------------------------------------
# Each takes the wrdata waveform of its deck. The times after which edges are
# taken are those of the decks' stimuli, past the first edges so that the
# shifter latch has settled from the operating point.

def chain(wave, vddl, vddh, load, half_load):
    low, high = vddl / 2, vddh / 2
    figures = {
        "pre_tplh":       delay(wave, "din_a", low, "rise", "inp_a", low, "rise", 4e-9),
        "pre_tphl":       delay(wave, "din_a", low, "fall", "inn_a", low, "rise", 6e-9),
        "shifter_tplh":   delay(wave, "inp_a", low, "rise", "out_a", high, "rise", 4e-9),
        "shifter_tplh_n": delay(wave, "inn_a", low, "rise", "outn_a", high, "rise", 6e-9),
        "stage_tplh":     delay(wave, "out_a", high, "rise", "pad_a", high, "rise", 4e-9),
        "stage_tphl":     delay(wave, "outn_a", high, "rise", "pad_a", high, "fall", 6e-9),
        "stage_rise":     edge_time(wave, "pad_a", vddh, "rise", 4e-9),
        "stage_fall":     edge_time(wave, "pad_a", vddh, "fall", 6e-9),
        "stage_rise_b":   edge_time(wave, "pad_b", vddh, "rise", 4e-9),
        "stage_fall_b":   edge_time(wave, "pad_b", vddh, "fall", 6e-9),
    }
    figures["stage_r_up"], figures["stage_r_dn"], figures["stage_c_pad"] = output(
        figures["stage_rise"], figures["stage_rise_b"], figures["stage_fall"],
        figures["stage_fall_b"], load, half_load, "big", "pad")
    return figures


def loop(wave, vddl):
    half = vddl / 2
    return {
        "loop_tplh": delay(wave, "ret", half, "fall", "inp", half, "rise", 5e-9),
        "loop_tphl": delay(wave, "ret", half, "rise", "inn", half, "rise", 7e-9),
    }


def return_buffer(wave, vddl, vddh, extra):
    low, high = vddl / 2, vddh / 2
    figures = {
        "return_tplh":   delay(wave, "pad", high, "rise", "ret_a", low, "rise", 5e-9),
        "return_tphl":   delay(wave, "pad", high, "fall", "ret_a", low, "fall", 7e-9),
        "return_rise":   edge_time(wave, "ret_a", vddl, "rise", 5e-9),
        "return_fall":   edge_time(wave, "ret_a", vddl, "fall", 7e-9),
        "return_rise_b": edge_time(wave, "ret_b", vddl, "rise", 5e-9),
        "return_fall_b": edge_time(wave, "ret_b", vddl, "fall", 7e-9),
    }
    # ret_a carries the predriver alone, which the model holds inside, so its
    # external load is zero and ret_b's is the extra capacitor
    figures["return_r_up"], figures["return_r_dn"], figures["return_c_out"] = output(
        figures["return_rise_b"], figures["return_rise"], figures["return_fall_b"],
        figures["return_fall"], extra, 0.0, "small", "ret")
    return figures


def driver(wave, vddl, vddh):
    low, high = vddl / 2, vddh / 2
    return {
        "tplh": delay(wave, "din", low, "rise", "pad", high, "rise", 4e-9),
        "tphl": delay(wave, "din", low, "fall", "pad", high, "fall", 6e-9),
        "rise": edge_time(wave, "pad", vddh, "rise", 4e-9),
        "fall": edge_time(wave, "pad", vddh, "fall", 6e-9),
        "ret_tplh": delay(wave, "pad", high, "rise", "ret", low, "rise", 4e-9),
        "ret_tphl": delay(wave, "pad", high, "fall", "ret", low, "fall", 6e-9),
    }


def fit(chain_figures, loop_figures, ret, load):
    values = {**chain_figures, **loop_figures, **ret}
    values["stage_c_load"] = load
    values["return_c_load"] = 0.0
    missing = [field.name for field in fields(Fit) if field.name not in values]
    if missing:
        raise FitError(f"block benches gave no {', '.join(missing)}")

    # both output RCs must leave the gate chains some delay
    chain_delay(values["stage_tplh"], values["stage_r_up"], load, values["stage_c_pad"], "stage rise")
    chain_delay(values["stage_tphl"], values["stage_r_dn"], load, values["stage_c_pad"], "stage fall")
    chain_delay(values["return_tplh"], values["return_r_up"], 0.0, values["return_c_out"], "return rise")
    chain_delay(values["return_tphl"], values["return_r_dn"], 0.0, values["return_c_out"], "return fall")

    return Fit(**{field.name: values[field.name] for field in fields(Fit)})


__all__ = ["FitError", "WaveformError", "Fit", "fit", "two_loads", "output", "chain_delay",
           "error_pct", "worst_error_pct", "check_covers", "model_parameters",
           "chain", "loop", "return_buffer", "driver", "delay", "edge_time"]
