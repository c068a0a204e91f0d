import json
import os
import subprocess
from pathlib import Path

import pytest

PYTHON_EXE = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python"
RULES = Path(__file__).parents[1] / "layout" / "rules.py"
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0)}

WRITER = """
import json, sys
import klayout.db as db
layout = db.Layout()
top = layout.create_cell("top")
for (layer, datatype), box in json.loads(sys.argv[2]):
    top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
layout.write(sys.argv[1])
"""


def write_gds(path, shapes):
    boxes = [(LAYERS[name], box) for name, *box in shapes]
    subprocess.run([PYTHON_EXE, "-c", WRITER, str(path), json.dumps(boxes)], check=True)
    return path


def check(path):
    return subprocess.run([PYTHON_EXE, str(RULES), str(path)], capture_output=True, text=True)


def cell(tie_x=19.0, extra=()):
    # N+ from x = 0 to 1, so its far edge lies tie_x from the tie
    return [
        ("Activ", 0, 0, 1, 1),
        ("Activ", tie_x, 0, tie_x + 1, 1),
        ("pSD", tie_x - 0.2, -0.2, tie_x + 1.2, 1.2),
        ("Cont", tie_x + 0.42, 0.42, tie_x + 0.58, 0.58),
        ("Metal1", tie_x + 0.35, 0.35, tie_x + 0.65, 0.65),
        ("Metal2", 0, 10, 10, 10.2),
        *extra,
    ]


# LU.B
@pytest.mark.parametrize("tie_x, returncode", [(19.0, 0), (21.0, 1)])
def test_substrate_tie_distance(tmp_path, tie_x, returncode):
    result = check(write_gds(tmp_path / "tie.gds", cell(tie_x)))
    assert f"lu_b_max_um {tie_x:.2f}" in result.stdout.splitlines()
    assert result.returncode == returncode


# WIDE METAL
@pytest.mark.parametrize("space, returncode", [(0.23, 1), (0.25, 0)])
def test_space_beside_wide_metal2(tmp_path, space, returncode):
    neighbour = ("Metal2", 3, 5.5 + space, 5, 5.7 + space)
    result = check(write_gds(tmp_path / "wide.gds", cell(extra=[("Metal2", 0, 5, 10, 5.5), neighbour])))
    lines = result.stdout.splitlines()
    assert f"wide_space_min_um Metal2 {space:.3f}" in lines
    assert any(line.startswith(f"violation M2.e {space:.3f} box") for line in lines) == bool(returncode)
    assert result.returncode == returncode


# BAD INPUT
@pytest.mark.parametrize("layer", LAYERS)
def test_missing_layer_fails(tmp_path, layer):
    result = check(write_gds(tmp_path / "partial.gds", [s for s in cell() if s[0] != layer]))
    assert result.returncode != 0
    assert f"no {layer} " in result.stderr


def test_missing_file_fails(tmp_path):
    result = check(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr
