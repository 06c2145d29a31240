import importlib.util
import os
import pathlib
import subprocess

import pytest
from PIL import Image

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "plot_layout.py"

spec = importlib.util.spec_from_file_location("plot_layout", SCRIPT)
plot_layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_layout)

# a 10 x 8 um cell with every layer but metals 2 to 4
MAKE_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("demo")
def box(layer, purpose, x1, y1, x2, y2):
    top.shapes(layout.layer(layer, purpose)).insert(db.DBox(x1, y1, x2, y2))
box(65, 20, 0, 0, 4, 2)
box(66, 20, 1.5, -0.5, 2.0, 2.5)
box(68, 20, 0, 3, 10, 4)
box(89, 44, 5, 5, 9, 8)
top.shapes(layout.layer(68, 5)).insert(db.DText("ck", db.DTrans(db.DVector(1, 3.5))))
layout.write(sys.argv[1])
"""


def python_exe():
    exe = os.environ.get("PYTHON_EXE")
    assert exe, "PYTHON_EXE must name the Python that has KLayout's module"
    return exe


def run_plot(*args):
    return subprocess.run([python_exe(), str(SCRIPT), *map(str, args)], capture_output=True, text=True, timeout=120)


def colours_left(png, share=0.6):
    image = Image.open(png).convert("RGB")
    width, height = image.size
    return {image.getpixel((x, y)) for x in range(int(width * share)) for y in range(height)}


def rgb(name):
    colour = dict((entry[0], entry[2]) for entry in plot_layout.LAYERS)[name]
    return (colour >> 16 & 255, colour >> 8 & 255, colour & 255)


def test_small_layout(tmp_path):
    gds = tmp_path / "demo.gds"
    png = tmp_path / "plots" / "demo.png"
    subprocess.run([python_exe(), "-c", MAKE_GDS, str(gds)], check=True, timeout=60)
    result = run_plot(gds, png, "--width", 600, "--height", 400)
    assert result.returncode == 0, result.stderr
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < 150_000
    assert Image.open(png).size == (600, 400)

    # the drawing sits left of the legend, which carries every colour
    seen = colours_left(png)
    for name in ("diffusion", "poly", "metal 1", "MIM"):
        assert rgb(name) in seen, name
    for name in ("metal 2", "metal 3", "metal 4"):
        assert rgb(name) not in seen, name
    assert (0, 0, 0) in seen


def test_missing_gds_fails(tmp_path):
    png = tmp_path / "none.png"
    result = run_plot(tmp_path / "absent.gds", png)
    assert result.returncode != 0
    assert "no GDS at" in result.stderr
    assert not png.exists()


def test_empty_cell_fails(tmp_path):
    gds = tmp_path / "empty.gds"
    subprocess.run([python_exe(), "-c", "import sys, klayout.db as db\nlayout = db.Layout()\nlayout.create_cell('empty')\nlayout.write(sys.argv[1])", str(gds)], check=True, timeout=60)
    result = run_plot(gds, tmp_path / "empty.png")
    assert result.returncode != 0
    assert "no shapes" in result.stderr
