import json
import os
import subprocess
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# a leaf of 10 by 6 um with the given labels, each (net, layer, pin box, label point)
PRELUDE = textwrap.dedent("""
    import json
    import sys
    from pathlib import Path
    sys.path.insert(0, "layout")
    import klayout.db as db
    import livenc_macro as macro

    def leaf(path, name, labels):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 10, 6))
        for net, number, box, point in labels:
            if box is not None:
                cell.shapes(layout.layer(number, 0)).insert(db.DBox(*box))
                cell.shapes(layout.layer(number, 2)).insert(db.DBox(*box))
            cell.shapes(layout.layer(number, 25)).insert(db.DText(net, *point))
        layout.write(str(path))
""")


def layout_python(code, tmp_path):
    """Run code under the Python that has klayout, from the project's root."""
    script = tmp_path / "probe.py"
    script.write_text(PRELUDE + textwrap.dedent(code))
    return subprocess.run([PYTHON_EXE, str(script)], capture_output=True, text=True, cwd=ROOT, timeout=120)


def test_pins_come_from_labels_and_their_pin_shapes(tmp_path):
    result = layout_python(f"""
        leaf(Path("{tmp_path}/pmos_sf.gds"), "pmos_sf", [
            ("in", 10, (0.46, 0.0, 0.72, 0.4), (0.59, 0.2)),
            ("vdd", 50, (9.6, 5.0, 10.0, 5.26), (9.8, 5.13)),
        ])
        box, pins = macro.read_pins("pmos_sf", Path("{tmp_path}"))
        print(json.dumps({{"box": [box.left, box.bottom, box.right, box.top],
                          "pins": {{net: [metal, shape.left, shape.bottom, shape.right, shape.top]
                                   for net, (metal, shape) in pins.items()}}}}))
    """, tmp_path)
    assert result.returncode == 0, result.stderr
    found = json.loads(result.stdout)
    assert found["box"] == [0, 0, 10, 6]
    assert found["pins"] == {"in": ["m2", 0.46, 0.0, 0.72, 0.4], "vdd": ["m4", 9.6, 5.0, 10.0, 5.26]}


def test_pins_follow_the_leaf_when_placed_mirrored(tmp_path):
    result = layout_python(f"""
        leaf(Path("{tmp_path}/csa_core.gds"), "csa_core", [("in", 10, (0.0, 2.0, 0.4, 2.26), (0.2, 2.13))])
        canvas = macro.Canvas("top")
        placed = macro.place(canvas, "csa_core", Path("{tmp_path}"), db.DTrans(db.DTrans.M90, 50.0, 20.0))
        centre = placed.centre("in")
        print(json.dumps([placed.box.left, placed.box.right, centre.x, centre.y]))
    """, tmp_path)
    assert result.returncode == 0, result.stderr
    left, right, x, y = json.loads(result.stdout)
    assert (left, right) == (40.0, 50.0)
    assert abs(x - 49.8) < 1e-6 and abs(y - 22.13) < 1e-6


def test_sides_of_a_leaf(tmp_path):
    result = layout_python("""
        outline = db.DBox(0, 0, 100, 80)
        probes = {"north": (40, 79.6, 40.26, 80), "east": (99.6, 10, 100, 10.26), "west": (0, 30, 0.4, 30.26),
                  "south": (60, 0, 60.26, 0.4), "inside": (50, 40, 50.26, 40.4)}
        print(json.dumps({name: macro.side(db.DBox(*box), outline) for name, box in probes.items()}))
    """, tmp_path)
    assert result.returncode == 0, result.stderr
    assert json.loads(result.stdout) == {name: name for name in ("north", "east", "west", "south", "inside")}


def test_a_via_stack_steps_along_the_wire_clear_of_other_shapes(tmp_path):
    result = layout_python(f"""
        leaf(Path("{tmp_path}/dac8.gds"), "dac8", [("tail_a", 10, (0.0, 2.87, 0.4, 3.13), (0.2, 3.0))])
        canvas = macro.Canvas("top")
        placed = macro.place(canvas, "dac8", Path("{tmp_path}"), db.DTrans())
        placed.cell.shapes(canvas.layer("m2")).insert(db.DBox(0.0, 2.87, 10.0, 3.13))
        canvas.rect("m3", 0.0, 2.5, 1.0, 3.5)
        point = macro.climb(canvas, placed, "tail_a", "m3")
        print(json.dumps([point.x, point.y]))
    """, tmp_path)
    assert result.returncode == 0, result.stderr
    x, y = json.loads(result.stdout)
    assert abs(x - 1.5) < 0.03 and abs(y - 3.0) < 1e-6


def test_an_edge_pin_ends_on_the_edge(tmp_path):
    result = layout_python("""
        canvas = macro.Canvas("top")
        canvas.edge = db.DBox(0.0, 0.0, 20.0, 10.0)
        macro.edge_pin(canvas, "in", 5.0, 5.0, "top")
        macro.edge_pin(canvas, "iref", 6.0, 3.0, "left")
        wires = [shape.dbox for shape in canvas.top.shapes(canvas.layer("m3")).each()]
        pins = {net: [box.left, box.bottom, box.right, box.top] for net, (metal, box) in canvas.pins.items()}
        print(json.dumps({"reach": [max(box.top for box in wires), min(box.left for box in wires)], "pins": pins}))
    """, tmp_path)
    assert result.returncode == 0, result.stderr
    found = json.loads(result.stdout)
    assert found["reach"] == [10.0, 0.0]
    assert found["pins"] == {"in": [4.87, 9.6, 5.13, 10.0], "iref": [0.0, 2.87, 0.4, 3.13]}


def test_a_label_without_its_pin_shape_is_refused(tmp_path):
    result = layout_python(f"""
        leaf(Path("{tmp_path}/dac8.gds"), "dac8", [("tail_a", 30, None, (3.0, 3.0))])
        macro.read_pins("dac8", Path("{tmp_path}"))
    """, tmp_path)
    assert result.returncode != 0
    assert "tail_a has no pin shape" in result.stderr


def test_a_net_labelled_twice_is_refused(tmp_path):
    result = layout_python(f"""
        leaf(Path("{tmp_path}/dac8.gds"), "dac8", [
            ("vss", 8, (0.0, 0.0, 0.4, 0.3), (0.2, 0.15)),
            ("vss", 8, (9.6, 0.0, 10.0, 0.3), (9.8, 0.15)),
        ])
        macro.read_pins("dac8", Path("{tmp_path}"))
    """, tmp_path)
    assert result.returncode != 0
    assert "vss is labelled twice" in result.stderr


def test_the_macro_is_not_drawn_without_its_leaves(tmp_path):
    output = tmp_path / "livenc_macro.gds"
    result = subprocess.run([PYTHON_EXE, "layout/livenc_macro.py", "--gds", str(tmp_path), "--output", str(output)],
                            capture_output=True, text=True, cwd=ROOT, timeout=120)
    assert result.returncode != 0
    assert "dac8.gds is missing" in result.stderr
    assert not output.exists()
