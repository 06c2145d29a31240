import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "merge_fingers.py"

spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# three fingers of one device, the second drawn with drain and source exchanged
FINGERS = f"""* NGSPICE file created from vco.ext - technology: sky130A
.subckt vco out in vdd vss
X0 out in vss vss {NFET} ad=1 pd=4 as=0.3 ps=2 w=1.6 l=0.15
X1 vss in out vss {NFET} ad=0.6 ps=5 as=2 pd=1 w=1.6 l=0.15
X2 out in vss vss {NFET} ad=0 pd=0 as=0 ps=0 w=1.6 l=0.15
X3 out vdd vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=1.6 l=0.15
X4 out in vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=1.6 l=0.3
X5 out vss {MIM} l=4.8 w=4.8
X6 out vss {MIM} l=4.8 w=4.8
X7 vss out {MIM} l=4.8 w=4.8
X8 out vss vss sky130_fd_pr__res_high_po_0p35 l=150
C0 out vss 1.5f
C1 in vss 0 $ **FLOATING
.ends
"""


def instances(lines):
    found = {}
    for line in lines:
        words = (line or "").split()
        if words and words[0].startswith("X"):
            params = dict(word.split("=") for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            found[words[0]] = (nodes, params)
    return found


def test_known_answer():
    lines, before, after = merge_fingers.merge(FINGERS)
    found = instances(lines)
    assert (before, after) == (8, 5)
    nodes, params = found["X0"]
    assert nodes == ["out", "in", "vss", "vss", NFET]
    assert params["m"] == "3"
    assert float(params["ad"]) == pytest.approx((1 + 2 + 0) / 3, rel=1e-9)
    assert float(params["as"]) == pytest.approx((0.3 + 0.6 + 0) / 3, rel=1e-9)
    assert float(params["pd"]) == pytest.approx((4 + 5 + 0) / 3, rel=1e-9)
    assert float(params["ps"]) == pytest.approx((2 + 1 + 0) / 3, rel=1e-9)

    # another gate or length stays apart
    assert found["X3"][1]["m"] == "1" and found["X3"][0][1] == "vdd"
    assert found["X4"][1]["m"] == "1" and found["X4"][1]["l"] == "0.3"

    # a MIM's plates keep their order
    assert found["X5"][1]["m"] == "2"
    assert found["X7"][0][:2] == ["vss", "out"] and found["X7"][1]["m"] == "1"

    # resistors and capacitors are copied as they are
    assert "X8 out vss vss sky130_fd_pr__res_high_po_0p35 l=150" in lines
    assert "C1 in vss 0 $ **FLOATING" in lines
    assert "X1" not in found and "X2" not in found and "X6" not in found


def test_unequal_fingers_in_both_orders():
    first = f"X0 a g b vss {NFET} ad=1 pd=2 as=5 ps=6 w=1 l=1"
    second = f"X1 b g a vss {NFET} ad=3 pd=4 as=9 ps=10 w=1 l=1"
    totals = []
    for pair in ([first, second], [second, first]):
        lines, _, after = merge_fingers.merge("\n".join([".subckt t a b g vss", *pair, ".ends"]))
        assert after == 1
        (nodes, params), = instances(lines).values()
        by_node = {nodes[0]: (params["ad"], params["pd"]), nodes[2]: (params["as"], params["ps"])}
        totals.append({node: tuple(float(value) for value in pair_) for node, pair_ in by_node.items()})
    # node a holds 1 and 9 um2 (perimeters 2 and 10), node b 5 and 3 um2 (6 and 4), whichever finger comes first
    assert totals[0] == totals[1]
    assert totals[0]["a"] == pytest.approx((5.0, 6.0))
    assert totals[0]["b"] == pytest.approx((4.0, 5.0))


def test_spice_suffixes_and_existing_multiplier():
    text = f"X0 a g b vss {NFET} ad=1.5k pd=2 as=0 ps=0 w=1 l=1 m=2\nX1 a g b vss {NFET} ad=0 pd=1 as=0 ps=0 w=1 l=1"
    lines, before, after = merge_fingers.merge(text)
    (nodes, params), = instances(lines).values()
    assert params["m"] == "3"
    assert float(params["ad"]) == pytest.approx(1000.0)
    assert float(params["pd"]) == pytest.approx(5 / 3)


def test_ports_follow_the_schematic():
    lines, _, _ = merge_fingers.merge(FINGERS, ["in", "out", "vdd", "vss"])
    assert ".subckt vco in out vdd vss" in lines
    with pytest.raises(merge_fingers.NetlistError, match="schematic"):
        merge_fingers.merge(FINGERS, ["in", "out", "vdd", "gnd"])


@pytest.mark.parametrize("line, message", [
    (f"X9 out in vss {NFET} w=1 l=1", "four nodes"),
    (f"X9 out in vss vss {NFET} ad=oops w=1 l=1", "not a number"),
    ("M9 out in vss vss nmos w=1 l=1", "can't read"),
    ("C9 out vss", "can't read"),
    ("X9 w=1 l=1", "no model"),
])
def test_unreadable_line_fails(line, message):
    with pytest.raises(merge_fingers.NetlistError, match=message):
        merge_fingers.merge(FINGERS.replace(".ends", line + "\n.ends"))


def test_no_device_fails():
    text = ".subckt vco a b\nC0 a b 1f\nX0 a b vss sky130_fd_pr__res_high_po_0p35 l=10\n.ends\n"
    with pytest.raises(merge_fingers.NetlistError, match="no MOSFET"):
        merge_fingers.merge(text)


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_command_writes_generated_netlist(tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text(FINGERS)
    merged = tmp_path / "merged.spice"
    result = run(flat, merged)
    assert result.returncode == 0, result.stderr
    text = merged.read_text()
    assert text.startswith("* vco, generated by layout/merge_fingers.py")
    assert "NGSPICE file created" not in text
    assert text.count(" m=3") == 1


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_garbled_file_fails(tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text(FINGERS.replace("X3 out vdd vss vss", "X3 out vdd vss"))
    result = run(flat, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "line 6" in result.stderr
    assert not (tmp_path / "out.spice").exists()
