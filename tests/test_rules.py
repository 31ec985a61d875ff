# ------------------------------------------------------------------------------
# test_rules.py   tests of the LU.b and wide-metal rule script
# ------------------------------------------------------------------------------

import json
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

from layout import rules

ROOT   = Path(__file__).resolve().parent.parent
CASES  = Path(__file__).parent / "cases" / "rules"
LAYERS = rules.kit_layers(rules.default_layer_table())


def load_cases():
    for path in sorted(CASES.glob("*.json")):
        for name, case in json.loads(path.read_text())["cases"].items():
            yield pytest.param(name, case, id=name)


def write_gds(path, name, shapes, reverse=False):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, boxes in shapes.items():
        index = layout.layer(*LAYERS[layer])
        for box in (reversed(boxes) if reverse else boxes):
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(capsys, *arguments):
    status = rules.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(output, cell):
    values = {}
    for line in output.splitlines():
        if line.startswith(f"{cell}_"):
            key, value = line[len(cell) + 1:].split(" = ")
            values[key] = float(value)
    return values


# ------------------------------------------------------------------------------
# Rule cases
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("name, case", list(load_cases()))
def test_case(tmp_path, capsys, name, case, reverse):
    gds = write_gds(tmp_path / f"{name}.gds", name, case["shapes"], reverse)
    status, output, _ = run(capsys, gds)
    assert status == case["status"], output

    values = figures(output, name)
    for key, expected in case["expect"].items():
        assert values[key] == pytest.approx(expected, abs=0.002), key
    if "note" in case:
        assert f"# {name}: {case['note']}" in output
        assert "lub_worst_um" not in values


def test_corner_distance_is_euclidean(tmp_path, capsys):
    # 6 um across and 8 um up from the tie corner
    shapes = {"Activ.drawing": [[0, 0, 1, 1], [4, 5, 7, 9]], "pSD.drawing": [[-0.5, -0.5, 1.5, 1.5]]}
    status, output, _ = run(capsys, write_gds(tmp_path / "corner.gds", "corner", shapes))
    worst = figures(output, "corner")["lub_worst_um"]
    assert status == 0
    assert worst == pytest.approx(10.0, abs=0.002)
    assert worst != pytest.approx(14.0, abs=0.5)


def test_ntap_is_ignored(tmp_path, capsys):
    shapes = {"Activ.drawing": [[0, 0, 1, 1], [4, 0, 12, 1], [14, 0, 16, 1]],
              "pSD.drawing": [[-0.5, -0.5, 1.5, 1.5]], "NWell.drawing": [[13, -1, 17, 2]]}
    _, output, _ = run(capsys, write_gds(tmp_path / "ntap.gds", "ntap", shapes))
    assert figures(output, "ntap")["lub_worst_um"] == pytest.approx(11.0, abs=0.002)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_two_areas(tmp_path, capsys, reverse):
    shapes = {"Activ.drawing": [[0, 0, 1, 1], [4, 0, 8, 1], [4, 3, 13, 4]],
              "pSD.drawing": [[-0.5, -0.5, 1.5, 1.5]]}
    _, output, _ = run(capsys, write_gds(tmp_path / "two.gds", "two", shapes, reverse))
    assert figures(output, "two")["lub_worst_um"] == pytest.approx(12.369, abs=0.002)


def test_several_files(tmp_path, capsys):
    clean = write_gds(tmp_path / "clean.gds", "clean", {"Metal1.drawing": [[0, 0, 0.31, 3], [0.53, 0, 0.69, 3]]})
    close = write_gds(tmp_path / "close.gds", "close", {"Metal1.drawing": [[0, 0, 0.31, 3], [0.52, 0, 0.68, 3]]})
    status, output, _ = run(capsys, clean, close)
    assert status == 1
    assert figures(output, "clean")["wide_space_violations"] == 0
    assert figures(output, "close")["wide_space_violations"] == 1


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_garbled_file(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes((CASES / "garbled.txt").read_bytes())
    status, output, error = run(capsys, gds)
    assert status == 2 and output == ""
    assert "not a GDS file" in error


def test_truncated_file(tmp_path, capsys):
    gds = write_gds(tmp_path / "whole.gds", "whole", {"Metal1.drawing": [[0, 0, 0.31, 3], [0.52, 0, 0.68, 3]]})
    data = gds.read_bytes()
    gds.write_bytes(data[:len(data) // 2])
    status, output, error = run(capsys, gds)
    assert status == 2 and output == ""
    assert "cannot be read" in error


def test_missing_file(tmp_path, capsys):
    clean = write_gds(tmp_path / "clean.gds", "clean", {"Metal1.drawing": [[0, 0, 1, 1]]})
    status, output, error = run(capsys, tmp_path / "absent.gds", clean)
    assert status == 2
    assert "absent.gds: no such file" in error
    assert "clean_wide_space_violations = 0" in output


def test_empty_top_cell(tmp_path, capsys):
    status, _, error = run(capsys, write_gds(tmp_path / "empty.gds", "empty", {}))
    assert status == 2
    assert "top cell empty is empty" in error


def test_two_top_cells(tmp_path, capsys):
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*LAYERS["Metal1.drawing"])).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "two.gds"))
    status, _, error = run(capsys, tmp_path / "two.gds")
    assert status == 2
    assert "2 top cells" in error


def test_missing_layer_definition(tmp_path, capsys):
    tree = ElementTree.parse(rules.default_layer_table())
    root = tree.getroot()
    for entry in list(root):
        if entry.findtext("name") == "Metal3.drawing":
            root.remove(entry)
    tree.write(tmp_path / "short.lyp")

    gds = write_gds(tmp_path / "clean.gds", "clean", {"Metal1.drawing": [[0, 0, 1, 1]]})
    status, output, error = run(capsys, "--layers", tmp_path / "short.lyp", gds)
    assert status == 2 and output == ""
    assert "no definition of Metal3.drawing" in error


def test_no_kit(monkeypatch, tmp_path, capsys):
    gds = write_gds(tmp_path / "clean.gds", "clean", {"Metal1.drawing": [[0, 0, 1, 1]]})
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    status, _, error = run(capsys, gds)
    assert status == 2
    assert "cannot read the layer table" in error

    monkeypatch.delenv("PDK_ROOT")
    status, _, error = run(capsys, gds)
    assert status == 2
    assert "PDK_ROOT is not set" in error


def test_command_line_status(tmp_path):
    script = ROOT / "layout" / "rules.py"
    clean = write_gds(tmp_path / "clean.gds", "clean", {"Metal1.drawing": [[0, 0, 1, 1]]})
    passed = subprocess.run([sys.executable, script, clean], capture_output=True, text=True)
    failed = subprocess.run([sys.executable, script, tmp_path / "absent.gds"], capture_output=True, text=True)
    assert passed.returncode == 0, passed.stderr
    assert "clean_wide_space_violations = 0" in passed.stdout
    assert failed.returncode != 0
