# ------------------------------------------------------------------------------
# model_bench.py   block benches, model fit and model against transistors
# ------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

from leeward import model_fit, waveform
from leeward.model_fit import FitError
from leeward.waveform import WaveformError

ROOT      = Path(__file__).resolve().parent.parent
DECKS     = ROOT / "benches" / "model"
SOURCE    = ROOT / "model" / "leeward_drive.va"
OSDI      = ROOT / "build" / "model" / "leeward_drive.osdi"
TOP       = ROOT / "circuits" / "leeward_drive.spice"
CARD      = "leeward_fit.spice"

# bench loads
LOAD      = 1e-12
HALF_LOAD = 0.5e-12
RET_EXTRA = 20e-15

# stop times of the decks, which each run must reach
STOPS = {"chain": 10e-9, "loop": 10e-9, "return": 10e-9, "driver": 10e-9, "model": 10e-9}


class RunError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDH")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"environment variables not set: {' '.join(missing)}")
    settings = {name: os.environ[name] for name in names}
    try:
        settings["vddl"] = float(settings["SIGNOFF_VDD"])
        settings["vddh"] = float(settings["SIGNOFF_VDDH"])
    except ValueError:
        raise RunError(f"supplies are not numbers: SIGNOFF_VDD={settings['SIGNOFF_VDD']}, "
                       f"SIGNOFF_VDDH={settings['SIGNOFF_VDDH']}") from None
    return settings


def render(name, folder, deck=None, **values):
    text = Template((DECKS / f"{name}.sp").read_text()).substitute(root=ROOT, **values)
    path = Path(folder) / f"{deck or name}.sp"
    path.write_text(text)
    return path


def top_cell():
    # the top level without its includes, so that the listed cells stand
    lines = [line for line in TOP.read_text().splitlines()
             if not line.lower().startswith(".include")]
    return "\n".join(lines)


def simulate(deck, output, stop):
    deck = Path(deck)
    folder = deck.parent
    output = folder / output
    log = deck.with_suffix(".log")
    if output.exists():
        output.unlink()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RunError(f"{deck.name}: ngspice exit {result.returncode}, see {log}")
    text = log.read_text(errors="replace")
    for pattern in (r"^\s*Error", r"simulation\(s\) aborted", r"[Tt]imestep too small"):
        found = re.search(pattern, text, re.MULTILINE)
        if found:
            line = text[found.start():].splitlines()[0]
            raise RunError(f"{deck.name}: {line.strip()} (see {log})")

    wave = waveform.read(output)
    if wave.time[-1] < stop * (1 - 1e-6):
        raise RunError(f"{deck.name}: run stopped at {wave.time[-1]:g} s of {stop:g} s")
    return wave


def replay_points(t, v, step=2e-3, gap=100e-12):
    # keep a point where the level moved by step or time by gap
    kept = [(t[0], v[0])]
    for time, level in zip(t[1:-1], v[1:-1]):
        if abs(level - kept[-1][1]) >= step or time - kept[-1][0] >= gap:
            kept.append((time, level))
    kept.append((t[-1], v[-1]))
    return "\n".join(f"+ {time:.6e} {level:.6e}" for time, level in kept)


def model_cells(folder, fit):
    (Path(folder) / CARD).write_text(
        "* leeward_fit.spice   fitted model card, written by the model bench\n\n" + fit.card())
    return "\n".join([
        f".include {CARD}",
        ".subckt leeward_drive din test_en emph_en pad ret vddl vddh vss",
        "Ndrive din test_en pad ret vddl vddh vss leeward_fit",
        ".ends leeward_drive",
    ])


def check_model():
    if not OSDI.is_file():
        raise RunError(f"{OSDI} not built (make model)")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run(settings, jobs):
    folder = Path(settings["SIGNOFF_DIR"])
    vddl, vddh = settings["vddl"], settings["vddh"]
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    check_model()

    # transistor decks
    decks = {
        "chain": render("chain", folder, header=header, netlist=netlist,
                        load=f"{LOAD:g}", half_load=f"{HALF_LOAD:g}"),
        "loop": render("loop", folder, header=header, netlist=netlist),
        "driver": render("driver", folder, header=header,
                         cells=f".include {netlist}\n{top_cell()}",
                         nodeset=".nodeset v(pad)=0 v(ret)=0 v(xdut.ls_p)=0 v(xdut.ls_n)={vddh}",
                         osdi="", output="driver.txt"),
    }
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(simulate, deck, f"{name}.txt", STOPS[name])
                   for name, deck in decks.items()}
        waves = {name: future.result() for name, future in futures.items()}

    # block figures, the return buffer on the chain deck's full-load pad
    chain = model_fit.chain(waves["chain"], vddl, vddh, LOAD, HALF_LOAD)
    loop = model_fit.loop(waves["loop"], vddl)
    chain_wave = waves["chain"]
    deck = render("return", folder, header=header, netlist=netlist,
                  pad_points=replay_points(chain_wave.time, chain_wave["pad_a"]),
                  extra=f"{RET_EXTRA:g}", stop=f"{STOPS['return']:g}")
    ret = model_fit.return_buffer(simulate(deck, "return.txt", STOPS["return"]),
                                  vddl, vddh, RET_EXTRA)

    # fit and model run
    fit = model_fit.fit(chain, loop, ret, LOAD)
    model_fit.check_covers(fit, SOURCE)
    deck = render("driver", folder, deck="model", header=header, cells=model_cells(folder, fit),
                  nodeset=".nodeset v(pad)=0 v(ret)=0",
                  osdi=f"pre_osdi {OSDI}", output="model.txt")
    model = model_fit.driver(simulate(deck, "model.txt", STOPS["model"]), vddl, vddh)
    transistors = model_fit.driver(waves["driver"], vddl, vddh)
    return chain, loop, ret, fit, transistors, model


def report(chain, loop, ret, fit, transistors, model):
    figures = {}

    # block benches
    for name, value in {**chain, **loop, **ret}.items():
        if "_r_" in name:
            figures[f"{name}_ohm"] = value
        elif "_c_" in name:
            figures[f"{name}_ff"] = value * 1e15
        else:
            figures[f"{name}_ps"] = value * 1e12
    figures["sum_tplh_ps"] = (fit.pre_tplh + fit.shifter_tplh + fit.stage_tplh) * 1e12
    figures["sum_tphl_ps"] = (fit.pre_tphl + fit.shifter_tplh_n + fit.stage_tphl) * 1e12

    # whole driver, transistors and model
    for name in ("tplh", "tphl", "rise", "fall", "ret_tplh", "ret_tphl"):
        figures[f"driver_{name}_ps"] = transistors[name] * 1e12
        figures[f"model_{name}_ps"] = model[name] * 1e12
    figures["tplh_error_pct"] = model_fit.error_pct(model["tplh"], transistors["tplh"])
    figures["tphl_error_pct"] = model_fit.error_pct(model["tphl"], transistors["tphl"])
    figures["delay_error_pct"] = model_fit.worst_error_pct(
        model["tplh"], model["tphl"], transistors["tplh"], transistors["tphl"])
    figures["tpd_ps"] = max(model["tplh"], model["tphl"]) * 1e12
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="leeward.model_bench",
                                     description="fit the driver model and compare it")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    arguments = parser.parse_args(argv)

    try:
        settings = environment()
        figures = report(*run(settings, max(1, arguments.jobs)))
    except (RunError, FitError, WaveformError, OSError) as error:
        print(f"leeward.model_bench: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
