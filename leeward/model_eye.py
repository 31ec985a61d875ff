# ------------------------------------------------------------------------------
# model_eye.py   PRBS15 eye of the fitted model at one corner
# ------------------------------------------------------------------------------

import argparse
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

from leeward import eye, waveform
from leeward.eye import EyeError
from leeward.prbs import prbs
from leeward.waveform import WaveformError

ROOT     = Path(__file__).resolve().parent.parent
DECK     = ROOT / "benches" / "model" / "eye_prbs15.sp"
OSDI     = ROOT / "build" / "model" / "leeward_drive.osdi"
RUNS     = ROOT / "build" / "signoff" / "leeward.sim.model"
UI       = 1e-9
BITS     = 2**15 - 1 + 32
START    = 20e-9
STEP     = 10e-12
FIGURES  = ("width_ui", "height_pct")


class ModelEyeError(RuntimeError):
    pass


def patterns():
    spec = importlib.util.spec_from_file_location("patterns", ROOT / "benches" / "patterns.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def stimulus(path, vdd):
    # The source inverter inverts, so the pattern's levels are the complement.
    levels = {"{vdd}": vdd, "0": 0.0}
    points = patterns().points(prbs(15, BITS), UI)
    Path(path).write_text("".join(f"{time:.6e} {levels[value]:g}\n" for time, value in points))


def supply(header, name):
    found = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", Path(header).read_text(), re.MULTILINE)
    if not found:
        raise ModelEyeError(f"{header}: no .param {name}")
    return float(found.group(1))


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------

def corner(name, out):
    run = RUNS / "spec" / "model" / name
    header, card, init = run / "header.spice", run / "leeward_fit.spice", RUNS / "spice"
    for path in (header, card, init / ".spiceinit", OSDI):
        if not path.exists():
            raise ModelEyeError(f"{path} missing; run the model bench at {name} first")
    folder = Path(out) / name
    folder.mkdir(parents=True, exist_ok=True)
    stimulus(folder / "prbs15_1g0.txt", supply(header, "vdd"))
    stop = BITS * UI
    deck = folder / "eye_prbs15.sp"
    deck.write_text(Template(DECK.read_text()).substitute(
        root=ROOT, header=header, card=card, pattern="prbs15_1g0.txt", osdi=OSDI,
        step=f"{STEP:g}", stop=f"{stop:g}"))

    # the kit's models load from the model bench's own .spiceinit
    output = folder / "pad.txt"
    if output.exists():
        output.unlink()
    with open(folder / "eye_prbs15.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT,
                                env={**os.environ, "SPICE_USERINIT_DIR": str(init)})
    if result.returncode != 0:
        raise ModelEyeError(f"{deck}: ngspice exit {result.returncode}")
    wave = waveform.read(output)
    if wave.time[-1] < stop * (1 - 1e-6):
        raise ModelEyeError(f"{deck}: run stopped at {wave.time[-1]:g} s of {stop:g} s")

    vddh = supply(header, "vddh")
    found = eye.measure(wave.time, wave["pad"], ui=UI, swing=vddh, start=START,
                        bits=prbs(15, BITS))
    output.unlink()
    text = f"width_ui = {found.width_ui:.6f}\nheight_pct = {found.height_pct:.6f}\n"
    (Path(out) / f"{name}.txt").write_text(text)
    return text


def summary(out, corners):
    rows = [f"{'corner':<10} {'width_ui':>10} {'height_pct':>11}"]
    for name in corners:
        path = Path(out) / f"{name}.txt"
        if not path.is_file():
            raise ModelEyeError(f"{path} missing")
        values = dict(re.findall(r"^(\w+) = (\S+)$", path.read_text(), re.MULTILINE))
        if set(values) != set(FIGURES):
            raise ModelEyeError(f"{path}: figures {sorted(values)}, need {list(FIGURES)}")
        rows.append(f"{name:<10} {float(values['width_ui']):>10.4f} {float(values['height_pct']):>11.2f}")
    text = "\n".join(rows) + "\n"
    (Path(out) / "summary.txt").write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="leeward.model_eye", description="model PRBS15 eye")
    parser.add_argument("--out", required=True, help="folder of the figure files")
    parser.add_argument("--corner", help="corner whose model bench run to use")
    parser.add_argument("--summary", nargs="+", metavar="CORNER", help="tabulate these corners")
    arguments = parser.parse_args(argv)
    if bool(arguments.corner) == bool(arguments.summary):
        parser.error("give exactly one of --corner and --summary")

    try:
        if arguments.corner:
            text = corner(arguments.corner, arguments.out)
        else:
            text = summary(arguments.out, arguments.summary)
    except (ModelEyeError, EyeError, WaveformError, OSError, ValueError) as error:
        print(f"leeward.model_eye: error: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
