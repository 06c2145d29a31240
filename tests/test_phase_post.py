import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import clockmeas as cm  # noqa: E402
import phase_post as post  # noqa: E402

VDD = 1.8
PERIOD = 2.5e-9
STEP = 5e-12
LAG = 300e-12


def square(t, delay, period, duty=0.5, edge=20e-12):
    """Clock with linear edges, rising at delay + n period."""
    phase = ((t - delay) % period) / period
    high = np.clip(phase / (edge / period), 0, 1) * (phase < duty)
    fall = np.clip(1 - (phase - duty) / (edge / period), 0, 1) * (phase >= duty)
    return VDD * np.maximum(high, fall)


def sweep_data(errors_deg=None, swings=None, levels=None, offset_deg=40.0):
    """A clean 32-code sweep: code k steps a quarter period after the output crosses zero, clk_p at offset + k x 11.25 degrees."""
    errors_deg = np.zeros(32) if errors_deg is None else np.asarray(errors_deg)
    swings = np.full(32, 0.3) if swings is None else np.asarray(swings)
    levels = np.full(32, 0.9) if levels is None else np.asarray(levels)
    start, hold = 10e-9 + ((offset_deg - LAG / PERIOD * 360) / 360 + 0.25) * PERIOD, PERIOD * (1 + 1 / 32)
    t = np.arange(0, start + 32 * hold, STEP)
    code = np.clip(((t - start) // hold).astype(int), 0, 31)

    data = {"time": t, "v(vdd)": np.full_like(t, VDD), "v(clk_i)": square(t, 0.0, PERIOD)}
    delay = (offset_deg + 11.25 * code + errors_deg[code]) / 360 * PERIOD
    # clk_p follows the interpolator output's sign LAG later, as the buffer does
    wave = np.sin(2 * np.pi * (t - delay + LAG) / PERIOD)
    late = np.interp(t - LAG, t, wave)
    data["v(clk_p)"] = VDD * np.clip(0.5 + late / 0.02, 0, 1)
    data["v(xdut.ip)"] = levels[code] + swings[code] * wave / 4
    data["v(xdut.ipb)"] = levels[code] - swings[code] * wave / 4
    table = post.cosine_table()
    for channel, index in (("i", 0), ("q", 1)):
        weight = np.array([table[k][index] for k in code])
        for bit in range(5):
            data[f"v(w{channel}{bit})"] = VDD * ((np.abs(weight) >> bit) & 1)
        data[f"v(w{channel}5)"] = VDD * (weight < 0)
    return data, start + 32 * hold


def strided_data(errors_deg, period=10e-9, offset_deg=40.0):
    """A sweep in strides of nine codes: each code is loaded 0.11 period after the previous code's rising crossing."""
    table = post.cosine_table()
    order = [(9 * n) % 32 for n in range(32)]
    delays = {code: (offset_deg + 11.25 * code + errors_deg[code]) / 360 * period for code in range(32)}
    loads = [0.0]
    for code in order[:-1]:
        # first rising crossing of this code's sine after it is loaded
        crossing = delays[code] + period * math.ceil((loads[-1] + 10e-9 - delays[code]) / period)
        loads.append(crossing - 10e-9 + 0.11 * period)
    t = np.arange(0, loads[-1] + 10e-9 + 2 * period, STEP)
    index = np.searchsorted(np.array(loads) + 10e-9, t, side="right") - 1
    code = np.array(order)[np.clip(index, 0, 31)]
    delay = np.array([delays[c] for c in code])

    data = {"time": t, "v(vdd)": np.full_like(t, VDD), "v(clk_i)": square(t, 0.0, period)}
    wave = np.sin(2 * np.pi * (t - delay) / period)
    data["v(clk_p)"] = VDD * np.clip(0.5 + np.interp(t - LAG, t, wave) / 0.02, 0, 1)
    data["v(xdut.ip)"] = 0.9 + 0.075 * wave
    data["v(xdut.ipb)"] = 0.9 - 0.075 * wave
    for channel, column in (("i", 0), ("q", 1)):
        weight = np.array([table[k][column] for k in code])
        for bit in range(5):
            data[f"v(w{channel}{bit})"] = VDD * ((np.abs(weight) >> bit) & 1)
        data[f"v(w{channel}5)"] = VDD * (weight < 0)
    return data, t[-1]


def test_strided_sweep_finds_every_code():
    # one late code, early and late in the stride order, so a code picked from the wrong window shows
    for late in (9, 23):
        errors = np.zeros(32)
        errors[late] = 3.0
        data, end = strided_data(errors)
        phases, _, _ = post.sweep(data, 10e-9, end, VDD)
        assert cm.inl_deg(phases) == pytest.approx(3.0 - 3.0 / 32, abs=0.05)
        steps = np.diff(phases) % 360
        assert steps[late - 1] == pytest.approx(11.25 + 3.0, abs=0.05)
        assert np.delete(steps, [late - 1, late]) == pytest.approx(11.25, abs=0.05)


def test_cosine_table():
    table = post.cosine_table()
    assert table[0] == (31, 0)
    assert table[1] == (30, 6)
    assert table[2] == (29, 12)
    assert table[3] == (26, 17)
    assert table[4] == (22, 22)
    assert table[8] == (0, 31)
    assert table[16] == (-31, 0)
    assert table[17] == (-30, -6)
    assert table[31] == (30, -6)


def test_clean_sweep_has_only_rounding():
    data, end = sweep_data()
    phases, swings, levels = post.sweep(data, PERIOD, end, VDD)
    assert cm.inl_deg(phases) < 0.05
    assert post.spread_db(swings) < 0.01
    assert np.ptp(levels) < 1e-4


def test_one_code_off_by_three_degrees():
    errors = np.zeros(32)
    errors[5] = 3.0
    data, end = sweep_data(errors)
    phases, _, _ = post.sweep(data, PERIOD, end, VDD)
    # 3 degrees less its share of the mean offset, so a factor of 2 or a sign slip shows
    assert cm.inl_deg(phases) == pytest.approx(3.0 - 3.0 / 32, abs=0.05)
    assert phases[5] - phases[4] == pytest.approx(11.25 + 3.0, abs=0.05)


def test_swing_and_level_spread_in_either_order():
    for high in (0, 31):
        swings = np.full(32, 0.3)
        swings[high] = 0.33
        levels = np.full(32, 0.9)
        levels[31 - high] = 0.912
        data, end = sweep_data(swings=swings, levels=levels)
        _, measured, level = post.sweep(data, PERIOD, end, VDD)
        assert post.spread_db(measured) == pytest.approx(20 * math.log10(0.33 / 0.3), abs=0.02)
        assert np.min(measured) == pytest.approx(0.3, rel=0.01)
        assert 1e3 * np.ptp(level) == pytest.approx(12.0, abs=0.2)


def test_held_duty_in_either_order():
    t = np.arange(0, 40e-9, STEP)
    for duty_i, duty_p in ((0.52, 0.47), (0.47, 0.52)):
        data = {"time": t, "v(clk_i)": square(t, 0, 4e-9, duty_i), "v(clk_p)": square(t, 1e-9, 4e-9, duty_p)}
        assert post.held_duties(data, 40e-9, 4e-9, VDD) == pytest.approx([duty_i, duty_p], abs=0.003)


def test_missing_code_fails():
    data, end = sweep_data()
    data["v(wq5)"] = np.zeros_like(data["time"])
    with pytest.raises(cm.MeasureError):
        post.sweep(data, PERIOD, end, VDD)


def test_ring_segments_find_each_frequency():
    t = np.arange(0, 60e-9, 10e-12)
    cycles = np.where(t < 40e-9, 800e6 * t, 800e6 * 40e-9 + 500e6 * (t - 40e-9))
    segments = post.ring_segments(t, cycles)
    assert len(segments) == 2
    assert segments[0][2] == pytest.approx(800e6, rel=1e-3)
    assert segments[1][2] == pytest.approx(500e6, rel=1e-3)
    assert segments[1][0] == pytest.approx(40e-9, abs=0.2e-9)


def test_octave_point_needs_frequency_and_swing():
    t = np.arange(0, 40e-9, STEP)
    good = {"time": t, "v(clk_i)": square(t, 0, 4e-9), "v(clk_p)": square(t, 1e-9, 4e-9)}
    assert post.octave_point(good, 0, 40e-9, 4e-9, VDD)
    slow = dict(good, **{"v(clk_p)": square(t, 1e-9, 8e-9)})
    assert not post.octave_point(slow, 0, 40e-9, 4e-9, VDD)
    fast = dict(good, **{"v(clk_i)": square(t, 1e-9, 2e-9)})
    assert not post.octave_point(fast, 0, 40e-9, 4e-9, VDD)
    weak = dict(good, **{"v(clk_p)": 0.5 + 0.5 * square(t, 1e-9, 4e-9)})
    assert not post.octave_point(weak, 0, 40e-9, 4e-9, VDD)
    stuck = dict(good, **{"v(clk_i)": np.zeros_like(t)})
    assert not post.octave_point(stuck, 0, 40e-9, 4e-9, VDD)


def test_missing_raw_fails(tmp_path, capsys):
    assert post.main([str(tmp_path)]) != 0
    assert "phase_div2.raw" in capsys.readouterr().err


def test_garbled_raw_fails(tmp_path):
    for divide in post.DIVIDES:
        (tmp_path / f"phase_div{divide}.raw").write_bytes(b"Title: phase\nNo. Variables: x\n\x00\x01")
    assert post.main([str(tmp_path)]) != 0


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main([]) != 0


def test_mismatch_flag():
    assert post.is_sample({"v(mm)": np.ones(5)})
    assert not post.is_sample({"v(mm)": np.zeros(5)})
    with pytest.raises(cm.MeasureError):
        post.is_sample({"v(mm)": np.full(5, 0.5)})
    with pytest.raises(KeyError):
        post.is_sample({})


def write_raw(path, data):
    """An ngspice ascii raw file of the vectors in data, time first."""
    names = ["time"] + [name for name in data if name != "time"]
    rows = len(data["time"])
    lines = ["Title: phase test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {rows}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if name == 'time' else 'voltage'}" for k, name in enumerate(names)]
    lines.append("Values:")
    table = np.column_stack([np.asarray(data[name], dtype=float) for name in names])
    for k, row in enumerate(table):
        lines.append(f" {k}\t{row[0]:.12e}")
        lines.extend(f"\t{value:.12e}" for value in row[1:])
    path.write_text("\n".join(lines) + "\n")


def sample_raw(folder, divide, flag):
    data, end = sweep_data(offset_deg=40.0 + divide)
    data["v(mm)"] = np.full_like(data["time"], flag)
    data["v(ring_phase)"] = data["time"] * 2 / PERIOD
    keep = slice(None, None, 2)
    write_raw(folder / f"phase_div{divide}.raw", {name: np.asarray(v)[keep] for name, v in data.items()})


def test_sample_run_prints_the_sweeps_alone(tmp_path, capsys):
    for divide in (2, 8):
        sample_raw(tmp_path, divide, 1.0)
    assert post.main([str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert sorted(figures) == ["inl_100_deg", "inl_400_deg"]
    assert float(figures["inl_400_deg"]) < 0.5


def test_sample_run_needs_both_sweeps_with_one_flag(tmp_path):
    sample_raw(tmp_path, 2, 1.0)
    assert post.main([str(tmp_path)]) != 0
    sample_raw(tmp_path, 8, 0.0)
    assert post.main([str(tmp_path)]) != 0


def test_corner_run_needs_the_octave_points(tmp_path):
    for divide in (2, 4, 8):
        sample_raw(tmp_path, divide, 0.0)
    # the ring never leaves 800 MHz, so no octave point can be found
    assert post.main([str(tmp_path)]) != 0
