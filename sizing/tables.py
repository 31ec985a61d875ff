# ------------------------------------------------------------------------------
# tables.py   per-micron gm/ID and fT tables from the kit
# ------------------------------------------------------------------------------

import argparse
import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CORNERS   = ("tt", "ss", "ff", "sf", "fs")
STEP      = 0.01
COLUMNS   = ("vgs_V", "id_A_per_um", "gm_S_per_um", "gm_id_per_V", "gds_S_per_um",
             "cgg_F_per_um", "cdd_F_per_um", "ft_Hz", "cgg_fixed_F", "cdd_fixed_F")
SCALED    = ("id_A_per_um", "gm_S_per_um", "gds_S_per_um", "cgg_F_per_um", "cdd_F_per_um")
OPERATING = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "cdd", "cjd", "fug")

# slope sweeps and a narrow check, all with 5 um fingers
WIDTHS        = ((40.0, 8), (80.0, 16))
WIDTH_CHECK   = (10.0, 2)
SCALING_LIMIT = 0.02


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name:     str
    library:  str
    polarity: int
    length:   float
    vdd:      float


# kit minimum lengths in um (hv pMOS by rule Gat.a4), also the defaults
MINIMUM_LENGTHS = {"sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.40, "sg13_lv_nmos": 0.13, "sg13_lv_pmos": 0.13}


def devices(vddh=3.3, vddl=1.2, lengths=None):
    lengths = {**MINIMUM_LENGTHS, **(lengths or {})}
    unknown = set(lengths) - set(MINIMUM_LENGTHS)
    if unknown:
        raise TableError(f"no such device {', '.join(sorted(unknown))}")
    for name, length in lengths.items():
        if not (math.isfinite(length) and length >= MINIMUM_LENGTHS[name]):
            raise TableError(f"{name} length {length} um is below the kit minimum {MINIMUM_LENGTHS[name]} um")
    return {
        "sg13_hv_nmos": Device("sg13_hv_nmos", "cornerMOShv.lib", +1, lengths["sg13_hv_nmos"], vddh),
        "sg13_hv_pmos": Device("sg13_hv_pmos", "cornerMOShv.lib", -1, lengths["sg13_hv_pmos"], vddh),
        "sg13_lv_nmos": Device("sg13_lv_nmos", "cornerMOSlv.lib", +1, lengths["sg13_lv_nmos"], vddl),
        "sg13_lv_pmos": Device("sg13_lv_pmos", "cornerMOSlv.lib", -1, lengths["sg13_lv_pmos"], vddl),
    }


def parse_lengths(items):
    lengths = {}
    for item in items:
        name, separator, value = item.partition("=")
        try:
            lengths[name] = float(value)
        except ValueError:
            raise TableError(f"garbled length {item!r}, expected DEVICE=UM") from None
        if not separator or name not in MINIMUM_LENGTHS:
            raise TableError(f"garbled length {item!r}, expected DEVICE=UM")
    return lengths


# ------------------------------------------------------------------------------
# Deck and run
# ------------------------------------------------------------------------------

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (kit / ".spiceinit").is_file():
        raise TableError(f"no ngspice setup under {kit}")
    return kit


def probes(device):
    instance = f"@n.xm1.n{device.name}"
    return [f"{instance}[{name}]" for name in OPERATING]


def deck(device, corner, temp, width, fingers, kit, data):
    sign = device.polarity
    vds = sign * device.vdd / 2
    stop = sign * device.vdd
    vectors = " ".join(probes(device))
    return "\n".join([
        f"* {device.name} sweep w={width}u ng={fingers} corner={corner}",
        f".lib {kit}/models/{device.library} mos_{corner}",
        f".temp {temp}",
        f"Vd d 0 {vds:.6g}",
        "Vg g 0 0",
        f"Xm1 d g 0 0 {device.name} w={width}u l={device.length}u ng={fingers}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"save {vectors}",
        f"dc Vg 0 {stop:.6g} {sign * STEP:.6g}",
        f"wrdata {data} {vectors}",
        ".endc",
        ".end",
        "",
    ])


def parse_wrdata(text, count):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise TableError("empty ngspice output")
    header, rows = lines[0], lines[1:]
    if len(header) != count + 1:
        raise TableError(f"ngspice header has {len(header)} columns, expected {count + 1}")
    if [name.rsplit("[", 1)[-1].rstrip("]") for name in header[1:]] != list(OPERATING):
        raise TableError(f"ngspice header is not {', '.join(OPERATING)}")
    try:
        values = np.array([[float(field) for field in row] for row in rows])
    except ValueError as error:
        raise TableError(f"unparsed ngspice line: {error}") from None
    if values.ndim != 2 or values.shape[1] != count + 1:
        raise TableError("ragged ngspice output")
    if not np.all(np.isfinite(values)):
        raise TableError("non-finite value in ngspice output")
    return values


def sweep(device, corner, temp, width, fingers, folder):
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner}")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise TableError("ngspice not found")
    kit = kit_root()

    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    stem = f"{device.name}_{corner}_w{width:g}"
    data = folder / f"{stem}.dat"
    netlist = folder / f"{stem}.cir"
    data.unlink(missing_ok=True)
    netlist.write_text(deck(device, corner, temp, width, fingers, kit, data.name))

    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", netlist.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise TableError(f"ngspice timed out on {netlist}") from None
    (folder / f"{stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TableError(f"ngspice failed on {netlist} (exit {result.returncode})")
    if not data.is_file():
        raise TableError(f"ngspice wrote no data for {netlist}")

    values = parse_wrdata(data.read_text(), len(OPERATING))
    return reduce(values, device, width)


# ------------------------------------------------------------------------------
# Per-micron quantities
# ------------------------------------------------------------------------------

def reduce(values, device, width):
    points = int(round(device.vdd / STEP)) + 1
    vgs = device.polarity * values[:, 0] + 0.0
    if len(vgs) != points or np.max(np.abs(vgs - STEP * np.arange(points))) > 1e-6:
        raise TableError(f"sweep grid of {device.name} is not 0 to {device.vdd} V in {STEP} V steps")

    column = {name: values[:, index + 1] for index, name in enumerate(OPERATING)}
    ids, gm = column["ids"], column["gm"]
    cgg = column["cgg"] + column["cgsol"] + column["cgdol"]
    cdd = column["cdd"] + column["cgdol"] + column["cjd"]
    if ids[-1] <= 0 or gm[-1] <= 0 or np.any(cgg <= 0) or np.any(cdd <= 0):
        raise TableError(f"unexpected sign in {device.name} operating point")

    # Cgg check against fug
    on = ids > 1e-3 * ids[-1]
    mismatch = np.max(np.abs(gm[on] / (2 * math.pi * cgg[on]) / column["fug"][on] - 1))
    if mismatch > 1e-4:
        raise TableError(f"fT of {device.name} disagrees with model fug by {mismatch:.2e}")

    return {
        "vgs_V":        vgs,
        "id_A_per_um":  ids / width,
        "gm_S_per_um":  gm / width,
        "gds_S_per_um": column["gds"] / width,
        "cgg_F_per_um": cgg / width,
        "cdd_F_per_um": cdd / width,
    }


def per_micron(narrow, wide):
    # the kit's capacitances carry a per-instance part, so fit C = fixed + slope * W
    low, high = WIDTHS[0][0], WIDTHS[1][0]
    table = {"vgs_V": narrow["vgs_V"]}
    for name in SCALED:
        table[name] = (wide[name] * high - narrow[name] * low) / (high - low)
    for name in ("cgg", "cdd"):
        table[f"{name}_fixed_F"] = (narrow[f"{name}_F_per_um"] - table[f"{name}_F_per_um"]) * low
    with np.errstate(divide="ignore", invalid="ignore"):
        table["gm_id_per_V"] = np.where(table["id_A_per_um"] > 0,
                                        table["gm_S_per_um"] / table["id_A_per_um"], np.nan)
    table["ft_Hz"] = table["gm_S_per_um"] / (2 * math.pi * table["cgg_F_per_um"])
    return table


def scaling(table, check, vdd):
    # switching point and on-state
    rows = [int(round(vdd / 2 / STEP)), int(round(vdd / STEP))]
    width = WIDTH_CHECK[0]
    worst = {}
    for name in ("id_A_per_um", "gm_S_per_um", "cgg_F_per_um", "cdd_F_per_um"):
        predicted = table[name][rows] * width
        if name.startswith("c"):
            predicted = predicted + table[f"{name.split('_')[0]}_fixed_F"][rows]
        worst[name] = float(np.max(np.abs(predicted / (check[name][rows] * width) - 1)))
    return worst


# ------------------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------------------

def write_table(path, table, meta):
    fields = " ".join(f"{key}={value}" for key, value in meta.items())
    lines = ["# generator: sizing/tables.py", f"# {fields}", ",".join(COLUMNS)]
    for row in zip(*(table[name] for name in COLUMNS)):
        lines.append(",".join(f"{value:.9g}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing table {path}")
    lines = path.read_text().splitlines()

    meta = {}
    body = []
    for line in lines:
        if line.startswith("# generator"):
            continue
        if line.startswith("#"):
            for field in line[1:].split():
                if "=" not in field:
                    raise TableError(f"{path}: garbled field {field!r}")
                key, value = field.split("=", 1)
                meta[key] = value
        elif line.strip():
            body.append(line)
    if not body or tuple(body[0].split(",")) != COLUMNS:
        raise TableError(f"{path}: header is not {','.join(COLUMNS)}")

    rows = []
    for number, line in enumerate(body[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}: row {number} has {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TableError(f"{path}: unparsed row {number}: {line!r}") from None
    if len(rows) < 2:
        raise TableError(f"{path}: fewer than two rows")

    values = np.array(rows)
    table = {name: values[:, index] for index, name in enumerate(COLUMNS)}
    required = [name for name in COLUMNS if name != "gm_id_per_V"]
    if not all(np.all(np.isfinite(table[name])) for name in required):
        raise TableError(f"{path}: non-finite value")
    if np.any(np.diff(table["vgs_V"]) <= 0):
        raise TableError(f"{path}: vgs is not ascending")
    for key in ("device", "vdd_V", "l_um"):
        if key not in meta:
            raise TableError(f"{path}: no {key} in header")
    for key in ("vdd_V", "l_um"):
        try:
            meta[key] = float(meta[key])
        except ValueError:
            raise TableError(f"{path}: garbled {key}") from None
    return table, meta


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def build(corner, temp, vddh, vddl, out, lengths=None):
    out = Path(out)
    work = out / "spice"
    report = ["# generator: sizing/tables.py",
              f"# {WIDTH_CHECK[0]:g} um predicted from the {WIDTHS[0][0]:g} and {WIDTHS[1][0]:g} um fit,"
              f" corner={corner} temp_C={temp}"]
    failures = []

    for device in devices(vddh, vddl, lengths).values():
        narrow, wide, check = (sweep(device, corner, temp, width, fingers, work)
                               for width, fingers in (*WIDTHS, WIDTH_CHECK))
        table = per_micron(narrow, wide)
        meta = {"device": device.name, "corner": corner, "temp_C": temp,
                "vdd_V": f"{device.vdd:g}", "vds_V": f"{device.vdd / 2:g}", "l_um": f"{device.length:g}",
                "finger_um": f"{WIDTHS[0][0] / WIDTHS[0][1]:g}"}
        write_table(out / f"{device.name}_{corner}.csv", table, meta)

        worst = scaling(table, check, device.vdd)
        figures = " ".join(f"{name.split('_')[0]}={value * 100:.2f}%" for name, value in worst.items())
        fixed = " ".join(f"{name}_fixed_fF={table[f'{name}_fixed_F'][-1] * 1e15:.2f}" for name in ("cgg", "cdd"))
        report.append(f"{device.name} l_um={device.length:g} {figures} {fixed}")
        if max(worst.values()) > SCALING_LIMIT:
            failures.append(device.name)

    (out / f"scaling_{corner}.txt").write_text("\n".join(report) + "\n")
    print("\n".join(report[1:]))
    if failures:
        raise TableError(f"per-micron fit misses {WIDTH_CHECK[0]:g} um by more than {SCALING_LIMIT:.0%}: "
                         f"{', '.join(failures)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="sweep per-micron device tables")
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--temp", type=float, default=25.0)
    parser.add_argument("--vddh", type=float, default=3.3)
    parser.add_argument("--vddl", type=float, default=1.2)
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--length", action="append", default=[], metavar="DEVICE=UM",
                        help="drawn length of one device, repeatable")
    args = parser.parse_args(argv)
    try:
        build(args.corner, f"{args.temp:g}", args.vddh, args.vddl, args.out, parse_lengths(args.length))
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
