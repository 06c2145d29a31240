import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import clockmeas as cm  # noqa: E402


def clock(period, high, delay=0.0, cycles=10, edge=100e-12, step=10e-12):
    """Trapezoid clock of 0 to 1 V, rising through 0.5 V at delay + k * period."""
    corners = []
    for k in range(cycles):
        start = delay + k * period - edge / 2
        corners += [(start, 0.0), (start + edge, 1.0),
                    (start + high, 1.0), (start + high + edge, 0.0)]
    knots, levels = np.array(corners).T
    t = np.arange(0.0, delay + cycles * period, step)
    return t, np.interp(t, knots, levels)


def modulated_edges(f_carrier, f_spur, amplitude, count):
    """Rising edges of a clock whose phase carries amplitude * sin(2 pi f_spur t)."""
    index = np.arange(count)
    edges = index / f_carrier
    for _ in range(20):
        phase = amplitude * np.sin(2 * np.pi * f_spur * edges)
        edges = (index - phase / (2 * np.pi)) / f_carrier
    return edges


# crossings, frequency, duty

def test_square_wave_frequency_and_duty():
    t, v = clock(10e-9, 3e-9)
    assert cm.frequency(t, v, 0.5) == pytest.approx(100e6, rel=1e-9)
    assert cm.duty(t, v, 0.5) == pytest.approx(0.30, abs=1e-6)

    t, v = clock(10e-9, 7e-9)
    assert cm.duty(t, v, 0.5) == pytest.approx(0.70, abs=1e-6)


def test_crossing_times_by_edge():
    t, v = clock(10e-9, 3e-9, delay=2e-9, cycles=3)
    rises = [2e-9, 12e-9, 22e-9]
    falls = [5e-9, 15e-9, 25e-9]
    assert cm.crossings(t, v, 0.5, "rise") == pytest.approx(rises, abs=1e-15)
    assert cm.crossings(t, v, 0.5, "fall") == pytest.approx(falls, abs=1e-15)
    assert cm.crossings(t, v, 0.5, "both") == pytest.approx(sorted(rises + falls), abs=1e-15)


def test_window_limits_the_periods():
    t, v = clock(10e-9, 3e-9, cycles=10)
    assert cm.frequency(t, v, 0.5, t_from=25e-9, t_to=75e-9) == pytest.approx(100e6, rel=1e-9)
    with pytest.raises(cm.MeasureError):
        cm.frequency(t, v, 0.5, t_from=25e-9, t_to=35e-9)
    with pytest.raises(cm.MeasureError):
        cm.duty(t, v, 2.0)


def test_bad_series_raise():
    t, v = clock(10e-9, 3e-9)
    with pytest.raises(cm.MeasureError):
        cm.crossings(t, v[:-1], 0.5)
    with pytest.raises(cm.MeasureError):
        cm.crossings(t[::-1], v, 0.5)
    with pytest.raises(cm.MeasureError):
        cm.crossings(t, np.where(t > 5e-9, np.nan, v), 0.5)
    with pytest.raises(cm.MeasureError):
        cm.crossings(t, v, 0.5, "up")


# phase

def test_phase_order_of_arguments():
    ref = np.arange(20) * 10e-9
    sig = ref + 2.5e-9
    assert cm.phase_deg(ref, sig, 10e-9) == pytest.approx(90.0, abs=1e-9)
    assert cm.phase_deg(sig, ref, 10e-9) == pytest.approx(270.0, abs=1e-9)


def test_phase_mean_is_circular():
    ref = np.arange(20) * 10e-9
    sig = ref + np.where(np.arange(20) % 2, 1.0, -1.0) / 360 * 10e-9
    result = cm.phase_deg(ref, sig, 10e-9)
    assert 0.0 <= result < 360.0
    assert min(result, 360.0 - result) < 1e-6


def test_phase_without_lock_raises():
    ref = np.arange(40) * 10e-9
    with pytest.raises(cm.MeasureError):
        cm.phase_deg(ref, np.arange(40) * 10.25e-9, 10e-9)
    with pytest.raises(cm.MeasureError):
        cm.phase_deg(ref, [], 10e-9)


def test_static_phase_sign():
    ref = np.arange(30) * 20e-9
    assert cm.static_phase(ref, ref + 50e-12) == pytest.approx(50e-12, abs=1e-18)
    assert cm.static_phase(ref, ref - 50e-12) == pytest.approx(-50e-12, abs=1e-18)
    assert cm.edge_delays(ref, ref + 3e-9) == pytest.approx(np.full(30, 3e-9))


def test_static_phase_skips_unpaired_last_edge():
    ref = np.arange(30) * 20e-9
    fb = ref[:-1] + 50e-12
    assert cm.static_phase(ref, fb) == pytest.approx(50e-12, abs=1e-18)
    with pytest.raises(cm.MeasureError):
        cm.static_phase(ref[:10], fb[:10])


# spur

def test_spur_level_of_known_modulation():
    edges = modulated_edges(800e6, 50e6, 0.02, 800)
    assert cm.spur_dbc(edges, 800e6, 50e6) == pytest.approx(-40.0, abs=0.05)
    edges = modulated_edges(800e6, 50e6, 0.04, 803)
    assert cm.spur_dbc(edges, 800e6, 50e6) == pytest.approx(-33.98, abs=0.05)


def test_spur_bad_input_raises():
    edges = modulated_edges(800e6, 50e6, 0.02, 800)
    with pytest.raises(cm.MeasureError):
        cm.spur_dbc(edges, 800e6, 400e6)
    with pytest.raises(cm.MeasureError):
        cm.spur_dbc(edges[:10], 800e6, 50e6)


# power

def test_average_power_window_and_sign():
    t = np.linspace(0.0, 1e-9, 11)
    current = -(1e-3 + 1e-3 * t / 1e-9)
    assert cm.average_power(t, current, 1.8, 0.25e-9, 0.75e-9) == pytest.approx(2.7e-3, rel=1e-9)
    assert cm.average_power(t, -current, 1.8, 0.25e-9, 0.75e-9) == pytest.approx(2.7e-3, rel=1e-9)
    with pytest.raises(cm.MeasureError):
        cm.average_power(t, current, 1.8, 0.5e-9, 2e-9)


# interpolator linearity

def test_inl_picks_worst_in_both_orders():
    steps = 11.25 * np.arange(32)
    error = np.zeros(32)
    for worst, other in ((3.0, -2.0), (-2.0, 3.0), (2.0, -3.0)):
        error[3], error[10] = worst, other
        assert cm.inl_deg(steps + error) == pytest.approx(3.0 - 1.0 / 32, abs=1e-9)


def test_inl_unwraps_across_360():
    error = np.zeros(32)
    error[20] = 2.5
    phases = (11.25 * np.arange(32) + 355.0 + error) % 360.0
    assert cm.inl_deg(phases) == pytest.approx(2.5 - 2.5 / 32, abs=1e-9)
    assert cm.inl_deg((11.25 * np.arange(32) + 200.0) % 360.0) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(cm.MeasureError):
        cm.inl_deg([10.0, float("nan")])


# figures

def test_print_figure(capsys):
    cm.print_figure("static_phase_ps", 12.5)
    assert capsys.readouterr().out == "static_phase_ps = 12.5\n"
    for value in (float("nan"), float("inf"), None):
        with pytest.raises(cm.MeasureError):
            cm.print_figure("power_mw", value)
    with pytest.raises(cm.MeasureError):
        cm.print_figure("power mw", 1.0)


# raw files from ngspice

DECK = """clockmeas reader fixture
v1 in 0 pulse(0 1 1n 10p 10p 2.99n 10n)
r1 in out 1k
c1 out 0 0.5p
.option method=trap
.control
set num_threads=1
tran 5p 60n 0 5p
write bin.raw v(in) v(out) i(v1)
set filetype=ascii
write asc.raw v(in) v(out) i(v1)
.endc
.end
"""

TWO_PLOTS = """clockmeas two plots
v1 in 0 pulse(0 1 1n 10p 10p 2.99n 10n)
r1 in out 1k
c1 out 0 0.5p
.op
.tran 10p 20n
.end
"""


def ngspice(folder, name, deck, *options):
    assert shutil.which("ngspice"), "ngspice is needed for the reader tests"
    (folder / name).write_text(deck)
    subprocess.run(["ngspice", "-b", *options, name], cwd=folder, check=True,
                   capture_output=True, timeout=60)


@pytest.fixture(scope="module")
def raw_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    ngspice(folder, "rc.sp", DECK)
    return folder


def test_binary_and_ascii_agree(raw_folder):
    binary = cm.read_raw(raw_folder / "bin.raw")
    text = cm.read_raw(raw_folder / "asc.raw")
    assert set(binary) == {"time", "v(in)", "v(out)", "i(v1)"}
    assert len(binary["time"]) > 1000
    for name in binary:
        assert text[name] == pytest.approx(binary[name], rel=1e-12, abs=1e-18)


def test_ngspice_waveforms(raw_folder):
    vectors = cm.read_raw(raw_folder / "bin.raw")
    t = vectors["time"]
    assert cm.frequency(t, vectors["v(in)"], 0.5) == pytest.approx(100e6, rel=1e-6)
    assert cm.duty(t, vectors["v(in)"], 0.5) == pytest.approx(0.30, abs=1e-3)

    # RC of 0.5 ns reaches half swing ln 2 tau after the input
    delay = cm.crossings(t, vectors["v(out)"], 0.5) - cm.crossings(t, vectors["v(in)"], 0.5)
    assert delay == pytest.approx(np.full(6, 0.5e-9 * math.log(2)), abs=10e-12)

    # a near step into RC draws C V^2 from the source each cycle
    power = cm.average_power(t, vectors["i(v1)"], vectors["v(in)"], 20e-9, 60e-9)
    assert power == pytest.approx(0.5e-12 * 1e8, rel=0.03)
    assert np.mean(vectors["i(v1)"][(t > 1e-9) & (t < 1.5e-9)]) < 0


def test_last_plot_is_read(tmp_path):
    ngspice(tmp_path, "two.sp", TWO_PLOTS, "-r", "two.raw")
    vectors = cm.read_raw(tmp_path / "two.raw")
    assert vectors["time"][-1] == pytest.approx(20e-9)
    assert "v(out)" in vectors


def test_no_time_vector_raises(tmp_path):
    ngspice(tmp_path, "op.sp", TWO_PLOTS.replace(".tran 10p 20n\n", ""), "-r", "op.raw")
    with pytest.raises(cm.MeasureError, match="time"):
        cm.read_raw(tmp_path / "op.raw")


def test_missing_and_garbled_files_raise(raw_folder, tmp_path):
    with pytest.raises(cm.MeasureError):
        cm.read_raw(tmp_path / "absent.raw")

    data = (raw_folder / "bin.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-100])
    with pytest.raises(cm.MeasureError, match="truncated"):
        cm.read_raw(tmp_path / "cut.raw")

    text = (raw_folder / "asc.raw").read_text()
    lines = text.splitlines(keepends=True)
    (tmp_path / "short.raw").write_text("".join(lines[:-6]))
    with pytest.raises(cm.MeasureError, match="expected"):
        cm.read_raw(tmp_path / "short.raw")
    lines[-2] = "\tgarbage\n"
    (tmp_path / "bad.raw").write_text("".join(lines))
    with pytest.raises(cm.MeasureError, match="unreadable"):
        cm.read_raw(tmp_path / "bad.raw")

    header = re.sub(r"No\. Points:\s*\d+", "No. Points: 0", text[:text.index("Values:")])
    (tmp_path / "empty.raw").write_text(header + "Values:\n")
    with pytest.raises(cm.MeasureError, match="no points"):
        cm.read_raw(tmp_path / "empty.raw")

    (tmp_path / "junk.raw").write_bytes(b"\x00\x01 not a raw file")
    with pytest.raises(cm.MeasureError):
        cm.read_raw(tmp_path / "junk.raw")


def test_command_line_prints_edges(raw_folder):
    script = Path(cm.__file__)
    result = subprocess.run([sys.executable, str(script), "edges", str(raw_folder / "bin.raw"),
                             "v(in)", "0.5", "--edge", "rise"],
                            capture_output=True, text=True, check=True, timeout=30)
    times = [float(line.split()[1]) for line in result.stdout.splitlines()]
    assert times == pytest.approx([1.005e-9 + k * 10e-9 for k in range(6)], abs=1e-15)
    failed = subprocess.run([sys.executable, str(script), "edges", str(raw_folder / "bin.raw"),
                             "v(nowhere)", "0.5"], capture_output=True, text=True, timeout=30)
    assert failed.returncode != 0
