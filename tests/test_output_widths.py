# ------------------------------------------------------------------------------
# test_output_widths.py   output stage netlist against the sizing loop
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from sizing import chain, tables

NETLIST = Path(__file__).resolve().parents[1] / "circuits" / "output_stage.spice"
DEVICE  = re.compile(r"^(X\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_hv_[np]mos)\s+(.*)$")
LOOP    = re.compile(r"\bloop (\d+(?:\.\d+)?)u\b")


def netlist_devices(path):
    if not path.is_file():
        raise FileNotFoundError(path)
    devices = {}
    for line in path.read_text().splitlines():
        line, _, note = line.partition("$")
        line = line.strip()
        if not line.startswith("X"):
            continue
        match = DEVICE.match(line)
        if not match:
            raise ValueError(f"unparsed device line {line!r}")
        name, model, rest = match.groups()
        values = dict(re.findall(r"(\w+)=(\S+)", rest))
        loop = LOOP.search(note)
        try:
            devices[name] = {"model": model, "w_um": float(values["w"].removesuffix("u")),
                             "l_um": float(values["l"].removesuffix("u")), "ng": int(values["ng"]),
                             "loop_um": float(loop.group(1))}
        except (AttributeError, KeyError, ValueError):
            raise ValueError(f"garbled device line {line!r}") from None
    return devices


def sized_devices(lines):
    devices = {}
    for line in lines:
        if line.startswith("X"):
            name, *items = line.split()
            values = dict(item.split("=") for item in items if "=" in item)
            devices[name] = {"w_um": float(values["w_um"]), "l_um": float(values["l_um"]), "ng": int(values["ng"])}
    return devices


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizing")
    tables.build("tt", "25", 3.3, 1.2, folder)
    assert chain.main(["--tables", str(folder)]) == 0
    devices = sized_devices((folder / "chain.txt").read_text().splitlines())
    assert list(devices) == list(chain.ORDER)
    return devices


@pytest.fixture(scope="module")
def netlist():
    return netlist_devices(NETLIST)


def test_netlist_parser_known_answer(tmp_path):
    path = tmp_path / "stage.spice"
    path.write_text("* title\nXf_p pad gp vddh vddh sg13_hv_pmos w=79.2u l=0.40u ng=16 $ loop 40.5u, w=1u\n"
                    "Cw pad vss 20f\n")
    assert netlist_devices(path) == {"Xf_p": {"model": "sg13_hv_pmos", "w_um": 79.2, "l_um": 0.4, "ng": 16,
                                              "loop_um": 40.5}}


@pytest.mark.parametrize("line", ["Xf_p pad gp vddh vddh sg13_hv_pmos w=79.2u ng=16",
                                  "Xf_p pad gp vddh vddh sg13_hv_pmos w=79.2x l=0.40u ng=16",
                                  "Xf_p pad gp vddh sg13_hv_pmos w=79.2u l=0.40u ng=16",
                                  "Xf_p pad gp vddh vddh sg13_hv_pmos w=79.2u l=0.40u ng=16 $ first cut 40u",
                                  "Xf_p pad gp vddh vddh sg13_hv_pmos w=79.2u l=0.40u ng=16 $ loop 40.5"])
def test_netlist_parser_rejects_garbled(tmp_path, line):
    path = tmp_path / "stage.spice"
    path.write_text(line + "\n")
    with pytest.raises(ValueError):
        netlist_devices(path)


def test_netlist_parser_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        netlist_devices(tmp_path / "nokit.spice")


def test_netlist_lists_every_device(netlist):
    assert sorted(netlist) == sorted(chain.ORDER)


# The loop gives the first cut. The drawn widths were then set by simulation for
# break-before-make and delay, and each device line keeps its loop width.

@pytest.mark.parametrize("name", chain.ORDER)
def test_loop_width_recorded(sized, netlist, name):
    assert name in netlist
    assert netlist[name]["model"] == chain.DEVICES[name[-1]]
    assert round(netlist[name]["loop_um"], 2) == round(sized[name]["w_um"], 2)
    assert netlist[name]["l_um"] == sized[name]["l_um"]

