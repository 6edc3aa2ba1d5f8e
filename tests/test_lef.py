import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "lef.py"
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

DRAW = """
import json, sys
import klayout.db as db
spec = json.loads(sys.argv[2])
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(spec["top"])
inner = layout.create_cell("inner")
for target, key in ((top, "shapes"), (inner, "inner")):
    for number, datatype, box in spec.get(key, []):
        target.shapes(layout.layer(number, datatype)).insert(db.DBox(*box))
for number, datatype, points in spec.get("polygons", []):
    top.shapes(layout.layer(number, datatype)).insert(db.DPolygon([db.DPoint(*point) for point in points]))
for number, datatype, text, x, y in spec.get("labels", []):
    top.shapes(layout.layer(number, datatype)).insert(db.DText(text, x, y))
top.insert(db.DCellInstArray(inner.cell_index(), db.DTrans(0, 0)))
layout.write(sys.argv[1])
"""

# a block of 10 by 6 um with its lower left corner at (-1, -0.5)
BLOCK = {
    "top": "block",
    "shapes": [
        [189, 0, [-1, -0.5, 9, 5.5]],
        [10, 0, [-1, 2.0, 4, 2.26]],
        [10, 2, [-1, 2.0, -0.6, 2.26]],
        [30, 0, [6, 4.6, 6.26, 5.5]],
        [30, 2, [6, 5.1, 6.26, 5.5]],
        [50, 0, [1, -0.5, 2, 0.5]],
        [50, 2, [1, -0.5, 2, 0.5]],
    ],
    "inner": [
        [8, 0, [0, 0, 1, 1]],
        [8, 0, [1.3, 0, 2, 1]],
        [8, 0, [2.8, 0, 3.5, 1]],
        [19, 0, [3.0, 0.4, 3.19, 0.59]],
    ],
    "polygons": [],
    "labels": [
        [10, 25, "in", -0.8, 2.13],
        [30, 25, "vdd", 6.13, 5.3],
        [50, 25, "tail_a", 1.5, 0.0],
    ],
}


def draw(folder, spec, name="block.gds"):
    path = folder / name
    subprocess.run([KLAYOUT_PYTHON, "-c", DRAW, str(path), json.dumps(spec)], check=True,
                   capture_output=True, text=True)
    return path


def run(*arguments):
    return subprocess.run([KLAYOUT_PYTHON, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def changed(**parts):
    spec = json.loads(json.dumps(BLOCK))
    for key, value in parts.items():
        spec[key] = spec[key] + value
    return spec


@pytest.fixture
def block_lef(tmp_path):
    gds = draw(tmp_path, BLOCK)
    result = run(gds, "block", tmp_path / "block.lef")
    assert result.returncode == 0, result.stderr
    return (tmp_path / "block.lef").read_text()


def section(text, start, end):
    return text[text.index(start):text.index(end, text.index(start))]


def obstruction_layers(text):
    layers, current = {}, None
    for line in section(text, "  OBS", "END block").splitlines():
        if line.strip().startswith("LAYER"):
            current = line.split()[1]
            layers[current] = []
        elif line.strip().startswith("RECT"):
            layers[current].append(tuple(float(value) for value in line.split()[1:5]))
    return layers


def test_size_origin_and_generator(block_lef):
    assert block_lef.splitlines()[0].startswith("# written by layout/lef.py")
    assert "  CLASS BLOCK ;" in block_lef
    assert "  SIZE 10.000 BY 6.000 ;" in block_lef
    assert "  ORIGIN 1.000 0.500 ;" in block_lef


def test_pins_on_their_metal_with_known_roles(block_lef):
    pin = section(block_lef, "  PIN in", "  END in")
    assert "DIRECTION INPUT ;" in pin and "USE ANALOG ;" in pin
    assert re.search(r"LAYER Metal2 ;\s+RECT -1.000 2.000 -0.600 2.260 ;", pin)

    vdd = section(block_lef, "  PIN vdd", "  END vdd")
    assert "USE POWER ;" in vdd
    assert re.search(r"LAYER Metal3 ;\s+RECT 6.000 5.100 6.260 5.500 ;", vdd)

    # a leaf's inner net has no known role
    tail = section(block_lef, "  PIN tail_a", "  END tail_a")
    assert "DIRECTION" not in tail and "USE" not in tail


def test_obstructions_cover_the_metal_outside_the_pins(block_lef):
    layers = obstruction_layers(block_lef)
    assert set(layers) == {"Metal1", "Metal2", "Metal3", "Via1"}
    assert layers["Metal2"] == [(-0.6, 2.0, 4.0, 2.26)]
    assert layers["Metal3"] == [(6.0, 4.6, 6.26, 5.1)]
    assert layers["Via1"] == [(3.0, 0.4, 3.19, 0.59)]
    # the 0.3 um gap passes no Metal1 wire and is closed, the 0.8 um one stays open
    assert layers["Metal1"] == [(0.0, 0.0, 2.0, 1.0), (2.8, 0.0, 3.5, 1.0)]


def test_pin_map(tmp_path):
    spec = changed(shapes=[[10, 0, [8.3, 1.0, 8.7, 1.26]], [10, 2, [8.3, 1.0, 8.7, 1.26]],
                           [10, 0, [4.0, 3.0, 4.4, 3.26]], [10, 2, [4.0, 3.0, 4.4, 3.26]]],
                   labels=[[10, 25, "idac_mon", 8.5, 1.13], [10, 25, "vbp", 4.2, 3.13]])
    result = run(draw(tmp_path, spec), "block", "--pin-map")
    assert result.returncode == 0, result.stderr
    assert "   * - Pin\n     - Edge\n     - Metal\n     - x (um)\n     - y (um)\n" in result.stdout
    rows = re.findall(r"\* - (\S+)\n\s+- (\S+)\n\s+- (\S+)\n\s+- (\S+)\n\s+- (\S+)\n", result.stdout)
    assert rows == [
        ("in", "left", "Metal2", "0.20", "2.63"),
        ("vdd", "top", "Metal3", "7.13", "5.80"),
        ("idac_mon", "right", "Metal2", "9.50", "1.63"),
        ("tail_a", "bottom", "Metal4", "2.50", "0.50"),
        ("vbp", "inside", "Metal2", "5.20", "3.63"),
    ]


def test_pin_shape_on_another_metal_is_refused(tmp_path):
    spec = changed(shapes=[[30, 0, [-1, 3.0, 0, 3.26]], [30, 2, [-1, 3.0, -0.6, 3.26]]],
                   labels=[[10, 25, "iref", -0.8, 3.13]])
    result = run(draw(tmp_path, spec), "block", tmp_path / "block.lef")
    assert result.returncode != 0
    assert "label iref on Metal2" in result.stderr and "its pin shape is on Metal3" in result.stderr
    assert not (tmp_path / "block.lef").exists()


def test_pin_off_its_metal_is_refused(tmp_path):
    spec = changed(shapes=[[10, 2, [5, 3.0, 5.4, 3.26]]], labels=[[10, 25, "out", 5.2, 3.13]])
    result = run(draw(tmp_path, spec), "block", tmp_path / "block.lef")
    assert result.returncode != 0
    assert "pin out" in result.stderr and "lies off the drawn Metal2" in result.stderr


def test_pin_on_poly_is_refused(tmp_path):
    spec = changed(shapes=[[5, 0, [5, 3.0, 5.4, 3.26]], [5, 2, [5, 3.0, 5.4, 3.26]]],
                   labels=[[5, 25, "out", 5.2, 3.13]])
    result = run(draw(tmp_path, spec), "block", tmp_path / "block.lef")
    assert result.returncode != 0
    assert "label out on 5/25, not a routing metal" in result.stderr


def test_pin_that_is_no_rectangle_is_refused(tmp_path):
    corner = [[5, 3], [6, 3], [6, 4], [5.5, 4], [5.5, 3.5], [5, 3.5]]
    spec = changed(polygons=[[10, 0, corner], [10, 2, corner]], labels=[[10, 25, "out", 5.2, 3.2]])
    result = run(draw(tmp_path, spec), "block", tmp_path / "block.lef")
    assert result.returncode != 0
    assert "on Metal2 is not a rectangle" in result.stderr


def test_unlabelled_pin_shape_is_refused(tmp_path):
    spec = changed(shapes=[[10, 0, [5, 3.0, 5.4, 3.26]], [10, 2, [5, 3.0, 5.4, 3.26]]])
    result = run(draw(tmp_path, spec), "block", tmp_path / "block.lef")
    assert result.returncode != 0
    assert "on Metal2 has no label" in result.stderr


def test_missing_file_cell_or_output_is_refused(tmp_path):
    result = run(tmp_path / "absent.gds", "block", tmp_path / "block.lef")
    assert result.returncode != 0 and "no such file" in result.stderr

    result = run(draw(tmp_path, BLOCK), "other", tmp_path / "block.lef")
    assert result.returncode != 0 and "holds no cell other" in result.stderr

    result = run(tmp_path / "block.gds", "block")
    assert result.returncode != 0 and "either an output file or --pin-map" in result.stderr
    assert not (tmp_path / "block.lef").exists()


def test_garbled_file_is_refused(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream file\n")
    result = run(garbled, "block", tmp_path / "block.lef")
    assert result.returncode != 0 and "not a readable layout" in result.stderr
