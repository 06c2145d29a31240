"""The ring's layout script refuses a netlist that differs from what it draws, and draws the real one."""

import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "vco.tcl"
NETLIST = ROOT / "build" / "cells" / "vco.spice"


def run_script(netlist, outdir):
    rcfile = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    env = dict(os.environ, VCO_NETLIST=str(netlist), VCO_OUTDIR=str(outdir))
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)


@pytest.fixture
def real_netlist():
    assert NETLIST.is_file(), "run make netlists first"
    return NETLIST.read_text()


def stale_output(tmp_path):
    outdir = tmp_path / "layout"
    outdir.mkdir()
    (outdir / "vco.gds").write_text("stale")
    return outdir


# bad input

def run_changed(tmp_path, text, pattern, replacement, flags=0):
    """The script on a copy of the netlist with one substitution, over a stale GDS."""
    changed, count = re.subn(pattern, replacement, text, flags=flags)
    assert count == 1
    netlist = tmp_path / "vco.spice"
    netlist.write_text(changed)
    outdir = stale_output(tmp_path)
    return run_script(netlist, outdir), outdir


def test_changed_size_names_the_device_and_leaves_no_gds(tmp_path, real_netlist):
    result, outdir = run_changed(tmp_path, real_netlist,
                                 r"(XMSck2 sck2 band2 vss vss sky130_fd_pr__nfet_01v8 L=0.15) W=1.6", r"\1 W=1.8")

    assert result.returncode != 0
    assert "device MSck2" in result.stderr
    assert "W=1.8" in result.stderr
    assert not list(outdir.glob("*.gds*"))


def test_renamed_port_is_named_and_leaves_no_gds(tmp_path, real_netlist):
    result, outdir = run_changed(tmp_path, real_netlist, r"^\.subckt vco (.*) ivco ", r".subckt vco \1 iref ",
                                 flags=re.M)

    assert result.returncode != 0
    assert "'iref'" in result.stderr and "'ivco'" in result.stderr
    assert not list(outdir.glob("*.gds*"))


def test_missing_netlist_fails(tmp_path):
    outdir = stale_output(tmp_path)
    result = run_script(tmp_path / "none.spice", outdir)
    assert result.returncode != 0
    assert not list(outdir.glob("*.gds*"))


# the real schematic

def test_real_netlist_gives_a_gds(tmp_path, real_netlist):
    outdir = tmp_path / "layout"
    result = run_script(NETLIST, outdir)
    assert result.returncode == 0, result.stderr
    gds = outdir / "vco.gds"
    assert gds.stat().st_size > 100_000
    assert not (outdir / "vco.gds.part").exists()
    assert "0 DRC errors" in result.stdout
