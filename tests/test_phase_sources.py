import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import clockmeas as cm  # noqa: E402
import phase_post as post  # noqa: E402
import phase_sources as sources  # noqa: E402

POINTS = 720
PHASE = np.arange(POINTS) / POINTS
VDD = 1.8
PERIOD = 2.5e-9


def test_table_on_sine_is_rounding_only():
    sine = np.sin(2 * np.pi * PHASE)
    assert sources.table_inl(sine, np.roll(sine, POINTS // 4)) == pytest.approx(0.57, abs=0.03)


def test_table_on_triangle():
    triangle = 4 * np.abs(((PHASE + 0.25) % 1) - 0.5) - 1
    assert sources.table_inl(triangle, np.roll(triangle, POINTS // 4)) == pytest.approx(3.84, abs=0.05)


def test_fundamental_and_crossing():
    amplitude, phase = sources.fundamental(2 * np.cos(2 * np.pi * (PHASE - 0.125)))
    assert amplitude == pytest.approx(2.0)
    assert phase == pytest.approx(-45.0)
    assert sources.rising_phase(np.sin(2 * np.pi * (PHASE - 0.1))) == pytest.approx(36.0, abs=0.01)
    with pytest.raises(cm.MeasureError):
        sources.rising_phase(np.sin(4 * np.pi * PHASE))


def edge_data(gain_q, skew_deg):
    """Coupled edges over two periods: I a sine, Q scaled and lagging by 90 + skew degrees."""
    t = np.arange(0, 2 * PERIOD, PERIOD / POINTS)
    edge_i = 0.1 * np.sin(2 * np.pi * t / PERIOD)
    edge_q = 0.1 * gain_q * np.sin(2 * np.pi * t / PERIOD - np.radians(90 + skew_deg))
    data = {"time": t}
    for name, wave in (("g_i", edge_i), ("g_q", edge_q)):
        data[f"v(xdut.xinterp.{name})"] = 1.0 + wave / 2
        data[f"v(xdut.xinterp.{name}b)"] = 1.0 - wave / 2
    return data


def test_edge_amplitude_and_skew_in_both_orders():
    for gain_q, skew in ((1.05, 2.0), (0.95, -2.0)):
        figures = sources.edge_figures(edge_data(gain_q, skew), 0.3 * PERIOD, PERIOD)
        assert figures["iq_amp_err_pct"] == pytest.approx(5.0, abs=0.05)
        assert figures["iq_skew_deg"] == pytest.approx(skew, abs=0.02)
        assert figures["edge_harmonic_deg"] == pytest.approx(0.57, abs=0.03)


def test_edge_errors_reach_the_table():
    # 5 % of I/Q amplitude bends the codes by up to a quarter of it in radians (1.4 degrees)
    amplitude = sources.edge_figures(edge_data(1.05, 0.0), 0.3 * PERIOD, PERIOD)["edge_inl_deg"]
    assert 1.5 < amplitude < 2.2
    # 2 degrees of skew moves the codes by up to half of it, from the mean
    skew = sources.edge_figures(edge_data(1.0, 2.0), 0.3 * PERIOD, PERIOD)["edge_inl_deg"]
    assert 0.7 < skew < 1.4


def test_edge_outside_run_fails():
    with pytest.raises(cm.MeasureError):
        sources.edge_figures(edge_data(1.0, 0.0), 1.5 * PERIOD, PERIOD)


def sweep_data(sum_errors_deg, buffer_ps):
    """The sum crosses at 30 + k x 11.25 degrees plus an error, and the code steps a quarter
    period after each crossing, as in the bench; clk_p follows by the buffer delay."""
    step = 2e-12
    start, hold = 5e-9 + (30 / 360 + 0.25) * PERIOD, PERIOD * (1 + 1 / 32)
    t = np.arange(0, start + 32 * hold, step)
    code = np.clip(((t - start) // hold).astype(int), 0, 31)
    sum_delay = (30 + 11.25 * code + np.asarray(sum_errors_deg)[code]) / 360 * PERIOD
    wave = np.sin(2 * np.pi * (t - sum_delay) / PERIOD)
    clock = lambda delay: VDD * (np.sin(2 * np.pi * (t - delay) / PERIOD) > 0)
    # clk_p follows each crossing by the buffer delay of the code held at that crossing
    held = np.clip(((t - 150e-12 - start) // hold).astype(int), 0, 31)
    late = (30 + 11.25 * held + np.asarray(sum_errors_deg)[held]) / 360 * PERIOD
    data = {"time": t, "v(clk_i)": clock(0.0), "v(clk_p)": clock(late + np.asarray(buffer_ps)[held] * 1e-12)}
    data["v(xdut.xinterp.sum)"] = 1.2 + 0.05 * wave
    data["v(xdut.xinterp.sumb)"] = 1.2 - 0.05 * wave
    data["v(xdut.ip)"] = 0.9 + 0.3 * wave + 0.004
    data["v(xdut.ipb)"] = 0.9 - 0.3 * wave
    table = post.cosine_table()
    for channel, index in (("i", 0), ("q", 1)):
        weight = np.array([table[k][index] for k in code])
        for bit in range(5):
            data[f"v(w{channel}{bit})"] = VDD * ((np.abs(weight) >> bit) & 1)
        data[f"v(w{channel}5)"] = VDD * (weight < 0)
    return data, start + 32 * hold


def test_code_phases_split_sum_and_buffer():
    errors = np.zeros(32)
    errors[7] = 2.0
    delays = np.full(32, 100.0)
    delays[20] = 120.0
    data, end = sweep_data(errors, delays)
    codes = sources.code_phases(data, PERIOD, end, VDD)
    assert cm.inl_deg(codes["sum"]) == pytest.approx(2.0 - 2.0 / 32, abs=0.05)
    assert cm.inl_deg(codes["out"]) == pytest.approx(2.0 - 2.0 / 32, abs=0.05)
    # the buffer's 20 ps on one code is 2.88 degrees at 400 MHz
    assert 1e12 * np.ptp(codes["delay"]) == pytest.approx(20.0, abs=2.0)
    assert 1e3 * np.max(np.abs(codes["offset"])) == pytest.approx(4.0, abs=0.3)
    # slope of 0.1 V amplitude at 400 MHz
    assert np.median(codes["slope"]) == pytest.approx(0.1 * 2 * np.pi / PERIOD, rel=0.01)


def test_missing_raw_fails(tmp_path, capsys):
    assert sources.main([str(tmp_path)]) != 0
    assert "phase_sources.raw" in capsys.readouterr().err


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "phase_sources.raw").write_bytes(b"Title: phase\nNo. Variables: x\n\x00\x01")
    assert sources.main([str(tmp_path)]) != 0
