"""Tests of the loop bench's own measurements on synthetic waveforms."""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import clockmeas as cm  # noqa: E402
import loop  # noqa: E402

VDD = 1.8
MODEL = loop.blocks.Model


def square(edges, high, time_axis, ramp=40e-12):
    """A rail-to-rail wave that crosses mid-rail rising at each edge and falling `high` seconds later."""
    wave = np.zeros_like(time_axis)
    for edge in edges:
        wave += np.clip((time_axis - edge) / ramp + 0.5, 0, 1) - np.clip((time_axis - edge - high) / ramp + 0.5, 0, 1)
    return VDD * wave


def settling_data(final_offset, fb_frequency=loop.F_REF, cycles=100, ripple=1e-3):
    time_axis = np.arange(0, cycles / loop.F_REF, 5e-12)
    ref = 5e-9 + np.arange(cycles) / loop.F_REF
    # fb starts 2 ns late and decays to the final offset
    offsets = final_offset + 2e-9 * np.exp(-np.arange(cycles) / 8.0)
    fb = 5e-9 + np.arange(cycles) / fb_frequency + offsets
    return {
        "time": time_axis,
        "v(ref)": square(ref, 10e-9, time_axis),
        "v(fb)": square(fb, 2.5e-9, time_axis),
        "v(vtune)": 0.84 + ripple * np.sin(2 * np.pi * loop.F_REF * time_axis),
    }, ref


def test_settling_known_offset_and_sign():
    for offset in (30e-12, -30e-12):
        data, ref = settling_data(offset)
        figures = loop.judge_settling(data, VDD, ref - 100e-12, 200e6)
        assert figures["settle_locked"] == 1
        assert figures["static_phase_ps"] == pytest.approx(30, abs=1)
        assert figures["static_phase_signed_ps"] == pytest.approx(offset * 1e12, abs=1)
        assert figures["initial_error_ps"] == pytest.approx(2030 if offset > 0 else 1970, abs=2)
        assert figures["driver_delay_ps"] == pytest.approx(100, abs=1)
        assert figures["ring_mhz"] == pytest.approx(loop.F_TARGET / 1e6, rel=1e-4)
        # 1 mV on 200 MHz/V: beta = 4e-3, spur = 20 log10(2e-3)
        assert figures["spur_dbc"] == pytest.approx(20 * np.log10(2e-3), abs=0.1)


def test_settling_wrong_frequency_is_not_locked():
    data, ref = settling_data(30e-12, fb_frequency=loop.F_REF * 1.001)
    assert loop.judge_settling(data, VDD, ref, 200e6)["settle_locked"] == 0


def test_settling_too_short_fails():
    data, ref = settling_data(30e-12, cycles=40)
    with pytest.raises(loop.LoopError):
        loop.judge_settling(data, VDD, ref, 200e6)


def test_pulse_widths_known_total():
    time_axis = np.arange(0, 100e-9, 1e-12)
    wave = square([10e-9, 30e-9, 50e-9], 150e-12, time_axis)
    assert loop.pulse_widths(time_axis, wave, VDD / 2, 0, 100e-9) == pytest.approx(450e-12, rel=0.01)
    assert loop.pulse_widths(time_axis, wave, VDD / 2, 20e-9, 100e-9) == pytest.approx(300e-12, rel=0.01)


def test_following_reference_leads_each_edge():
    edges = np.array([1e-9, 11e-9, 31e-9, 51e-9])
    lines, starts = loop.following_reference(edges, 500e-12, 120e-9, 100e-12)
    assert starts[:4] == pytest.approx(edges - 600e-12)
    assert np.diff(starts[3:]) == pytest.approx(np.full(len(starts) - 4, 1 / loop.F_REF))
    assert lines.startswith("vref refsrc 0 pwl(")


def test_bits_least_significant_first():
    assert loop.bits(16, 5) == "0 0 0 0 vdd"
    assert loop.bits(27, 6) == "vdd vdd 0 vdd vdd 0"


def test_garbled_settling_data_fails(tmp_path):
    bad = tmp_path / "settle.raw"
    bad.write_text("Title: nothing\nNo. Variables: 2\n")
    with pytest.raises(cm.MeasureError):
        cm.read_raw(bad)


def test_following_reference_steps_from_an_edge():
    edges = np.array([1e-9, 21e-9, 41e-9, 61e-9])
    lines, starts = loop.following_reference(edges, 50e-12, 80e-9, 100e-12, step_from=2, step=500e-12)
    assert starts[:2] == pytest.approx(edges[:2] - 150e-12)
    assert starts[2:4] == pytest.approx(edges[2:4] - 650e-12)


def ripple(amplitude, kvco=200e6):
    time_axis = np.linspace(0, 100e-9, 5001)
    vtune = 0.8 + 2e3 * time_axis + amplitude * np.sin(2 * np.pi * loop.F_REF * time_axis + 0.3)
    return loop.ripple_spur_dbc(time_axis, vtune, 10e-9, 90e-9, kvco)


def test_ripple_spur_known_answer():
    # 2 mV at 50 MHz on 200 MHz/V: beta = 8e-3, spur = 20 log10(4e-3)
    assert ripple(2e-3) == pytest.approx(20 * np.log10(4e-3), abs=0.05)


def test_ripple_spur_doubles_by_six_db():
    assert ripple(4e-3) - ripple(2e-3) == pytest.approx(6.02, abs=0.05)


def test_ripple_spur_short_window_fails():
    time_axis = np.linspace(0, 100e-9, 5001)
    with pytest.raises(loop.LoopError):
        loop.ripple_spur_dbc(time_axis, np.zeros_like(time_axis), 10e-9, 20e-9, 200e6)


def test_ripple_spur_needs_a_gain():
    time_axis = np.linspace(0, 100e-9, 5001)
    with pytest.raises(loop.LoopError):
        loop.ripple_spur_dbc(time_axis, np.zeros_like(time_axis), 10e-9, 90e-9, 0)


def test_settling_errors_known_offset():
    data, ref = settling_data(30e-12)
    errors = loop.settling_errors(data, VDD)
    assert errors[0] == pytest.approx(2030e-12, abs=2e-12)
    assert errors[-1] == pytest.approx(30e-12, abs=1e-12)


def test_search_band_takes_the_nearer_of_b_and_b_plus_one():
    # binary search ends at band 7 (843 MHz); band 8 (793 MHz) is nearer 800 MHz
    assert loop.search_band(lambda band: 1300e6 * 0.94 ** band) == 8
    # here the search ends at band 8 (824 MHz), nearer than band 9 (775 MHz)
    assert loop.search_band(lambda band: 1352e6 * 0.94 ** band) == 8


def test_preset_on_a_straight_band():
    points = [(volts, 500e6 + 625e6 * (volts - 0.45)) for volts in (0.45, 0.65, 0.85, 1.05, 1.25)]
    vtune, gain, curve = loop.preset({3: points}, 3)
    assert vtune == pytest.approx(0.93, abs=1e-4)
    assert gain == pytest.approx(625e6, rel=1e-3)
    assert curve[0] == pytest.approx(500e6) and curve[-1] == pytest.approx(1000e6)


def test_preset_out_of_reach_fails():
    points = [(volts, 300e6 + 100e6 * volts) for volts in (0.45, 0.85, 1.25)]
    with pytest.raises(loop.LoopError):
        loop.preset({0: points}, 0)


def test_first_full_cycle_after_short_ones():
    # one short cycle, as at tt and ss
    assert loop.first_full_cycle(np.array([18.3, 28.3, 48.3, 68.3]) * 1e-9) == 1
    # an extra early edge and a short cycle, as at ff
    assert loop.first_full_cycle(np.array([2.2, 18.3, 28.3, 48.3, 68.4]) * 1e-9) == 2
    assert loop.first_full_cycle(np.array([8.0, 28.0, 48.0]) * 1e-9) == 0
    # a long first cycle, as at ff with the re-centred ring
    assert loop.first_full_cycle(np.array([2.2, 40.4, 60.4, 80.4]) * 1e-9) == 1


def test_first_full_cycle_needs_one_whole_cycle():
    assert loop.first_full_cycle(np.array([2.2, 18.3, 28.3, 48.3]) * 1e-9) == 2
    assert loop.first_full_cycle(np.array([41.6, 61.7]) * 1e-9) == 0
    with pytest.raises(loop.LoopError):
        loop.first_full_cycle(np.array([2.2, 18.3, 28.3]) * 1e-9)
    with pytest.raises(loop.LoopError):
        loop.first_full_cycle(np.array([2.2, 40.4]) * 1e-9)


def test_model_step_known_error_and_cpu(tmp_path, monkeypatch):
    transistor = -2e-9 * np.exp(-np.arange(12) / 4.0)
    model = transistor.copy()
    model[3] += 100e-12
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/sh\n" + "".join(f"echo 'step {k} {value:.6e}'\n" for k, value in enumerate(model)))
    script.chmod(0o755)
    monkeypatch.setattr(loop.blocks, "build_model", lambda folder: tmp_path)
    monkeypatch.setattr(loop.blocks, "Model", lambda folder, build: blocks_model(folder, build, script))
    figures = loop.model_step(tmp_path, tmp_path / "params.txt", 4, 0.85, transistor, 377e-12)
    assert figures["model_error_pct"] == pytest.approx(5.0, rel=1e-3)
    assert figures["model_first_error_ps"] == pytest.approx(-2000, abs=0.01)
    assert figures["model_build_cpu_s"] >= 0 and figures["model_cpu_s"] >= 0


def test_model_step_short_answer_fails(tmp_path, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/sh\necho 'step 0 -2e-9'\n")
    script.chmod(0o755)
    monkeypatch.setattr(loop.blocks, "build_model", lambda folder: tmp_path)
    monkeypatch.setattr(loop.blocks, "Model", lambda folder, build: blocks_model(folder, build, script))
    with pytest.raises(loop.blocks.BenchError):
        loop.model_step(tmp_path, tmp_path / "params.txt", 4, 0.85, np.full(12, -1e-9), 377e-12)


def blocks_model(folder, build, script):
    return MODEL(folder, build, script=script)


def test_release_time_after_the_reference_edge():
    assert loop.release_time(40e-9, "tt") == pytest.approx(40.377e-9)
    assert loop.release_time(40e-9, "ss") == pytest.approx(40.734e-9)
    assert loop.release_time(40e-9, "ff") == pytest.approx(40.241e-9)


def test_release_time_of_an_unknown_corner_fails():
    with pytest.raises(loop.LoopError):
        loop.release_time(40e-9, "sf")


def release_waves(ref_edges, rst_fall, time_axis):
    ref = square(ref_edges, 10e-9, time_axis)
    rst = VDD * np.clip((rst_fall - time_axis) / 40e-12 + 0.5, 0, 1)
    return ref, rst


def test_release_delay_known_answer():
    time_axis = np.arange(0, 80e-9, 5e-12)
    ref, rst = release_waves([10e-9, 30e-9, 50e-9], 30.4e-9, time_axis)
    assert loop.release_delay(time_axis, ref, rst, VDD) == pytest.approx(0.4e-9, abs=2e-12)
    ref, rst = release_waves([10e-9, 30e-9, 50e-9], 49.8e-9, time_axis)
    assert loop.release_delay(time_axis, ref, rst, VDD) == pytest.approx(19.8e-9, abs=2e-12)


def test_release_delay_needs_one_release_after_a_reference_edge():
    time_axis = np.arange(0, 80e-9, 5e-12)
    ref, rst = release_waves([10e-9, 30e-9], 5e-9, time_axis)
    with pytest.raises(loop.LoopError):
        loop.release_delay(time_axis, ref, rst, VDD)
    with pytest.raises(loop.LoopError):
        loop.release_delay(time_axis, ref, np.full_like(time_axis, VDD), VDD)
    twice = np.where((time_axis > 40e-9) & (time_axis < 45e-9), VDD, rst)
    with pytest.raises(loop.LoopError):
        loop.release_delay(time_axis, ref, twice, VDD)


def test_cpu_between_adds_user_and_system_time():
    class Usage:
        def __init__(self, user, system):
            self.ru_utime, self.ru_stime = user, system

    assert loop.cpu_between(Usage(1.5, 0.25), Usage(4.0, 0.75)) == pytest.approx(3.0)
    assert loop.cpu_between(Usage(0.1, 0.2), Usage(0.1, 0.2)) == 0.0


def pwl_points(lines):
    text = lines.split("pwl(")[1].split(")")[0].split()
    return [(float(when), value) for when, value in zip(text[::2], text[1::2])]


def test_following_reference_from_an_origin_runs_behind_the_edges():
    edges = np.array([2e-9, 41e-9, 61e-9, 81e-9])
    whole, starts = loop.following_reference(edges, 50e-12, 120e-9, 100e-12)
    late, late_starts = loop.following_reference(edges, 50e-12, 120e-9, 100e-12, origin=30e-9)
    assert late_starts == pytest.approx(starts)
    # the pulse at 2 ns lies before the origin and is left out; every other point moves 30 ns earlier
    shifted = [(when - 30e-9, value) for when, value in pwl_points(whole)[5:]]
    kept = pwl_points(late)[1:]
    assert [value for _, value in kept] == [value for _, value in shifted]
    assert [when for when, _ in kept] == pytest.approx([when for when, _ in shifted], abs=1e-14)


def test_following_reference_refuses_an_origin_inside_a_pulse():
    edges = np.array([21e-9, 41e-9, 61e-9])
    with pytest.raises(loop.LoopError):
        loop.following_reference(edges, 50e-12, 80e-9, 100e-12, origin=25e-9)


def test_node_state_takes_the_last_point_before_and_skips_sources_and_bodies():
    data = {"time": np.array([0.0, 1e-9, 2e-9, 3e-9]),
            "v(ck)": np.array([0.0, 0.4, 1.2, 1.8]),
            "v(xcore.vctrl)": np.array([0.8, 0.81, 0.82, 0.83]),
            "v(vdd)": np.full(4, 1.8),
            "v(m.xcore.xm1.msky130_fd_pr__nfet_01v8#body)": np.zeros(4),
            "i(vdd)": np.full(4, -1e-3)}
    when, state = loop.node_state(data, 2.5e-9)
    assert when == 2e-9
    assert state == {"ck": 1.2, "xcore.vctrl": 0.82}
    assert loop.node_state(data, 2e-9)[0] == 2e-9


def test_node_state_needs_a_point_before_and_some_nodes():
    data = {"time": np.array([0.0, 1e-9]), "v(ck)": np.array([0.0, 1.0])}
    with pytest.raises(loop.LoopError):
        loop.node_state(data, 0.5e-9)
    with pytest.raises(loop.LoopError):
        loop.node_state({"time": data["time"], "i(vdd)": data["v(ck)"]}, 1e-9)


def test_core_deck_starts_from_a_state_or_the_preset(monkeypatch):
    monkeypatch.setattr(loop, "preamble", lambda title: f"* {title}")
    preset = loop.core_deck("t", 4, 0.78, "vref refsrc 0 0", 1e-9, 10e-9, "open", "v(fb)", state_file="nodes.raw")
    assert ".ic v(vctrl)=0.780000 v(vtune)=0.780000" in preset
    assert "save all" in preset and "write nodes.raw" in preset
    started = loop.core_deck("t", 4, 0.78, "vref refsrc 0 0", 1e-9, 10e-9, "cycles", "v(fb)",
                             state={"xcore.vctrl": 0.79, "ck": 1.8})
    assert ".ic v(ck)=1.8" in started and ".ic v(xcore.vctrl)=0.79" in started
    assert "v(vtune)=0.78" not in started and "save v(fb)" in started


def power_data(levels, vdd=VDD):
    """Supply current that holds each level (mW) for one reference cycle in turn."""
    time_axis = np.arange(0, len(levels) / loop.F_REF + 1e-12, 10e-12)
    cycle = np.minimum((time_axis * loop.F_REF).astype(int), len(levels) - 1)
    return {"time": time_axis, "i(vdd)": -np.array(levels)[cycle] * 1e-3 / vdd,
            "v(clk_i)": square(np.arange(0, time_axis[-1], 2.5e-9), 1.25e-9, time_axis)}


def test_power_known_answer_over_the_last_cycle():
    figures = loop.power_figures(power_data([7.0, 8.0, 8.70, 8.74, 8.75]), VDD)
    assert figures["power_mw"] == pytest.approx(8.75, rel=1e-3)
    assert figures["power_cycle_before_mw"] == pytest.approx(8.74, rel=1e-3)
    assert figures["clk_i_mhz"] == pytest.approx(400, rel=1e-3)


@pytest.mark.parametrize("levels", [[7.0, 8.0, 8.70, 8.00, 8.75], [7.0, 8.0, 8.70, 8.75, 8.00]])
def test_power_not_settled_fails_either_way(levels):
    with pytest.raises(loop.LoopError):
        loop.power_figures(power_data(levels), VDD)


def test_power_window_must_be_whole_cycles():
    with pytest.raises(loop.LoopError):
        loop.power_figures(power_data([8.0] * 5), VDD, start=75e-9, stop=100e-9)


def subckt_ports(path, name):
    text = " ".join(line[1:] if line.startswith("+") else "\n" + line for line in path.read_text().splitlines())
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"no .subckt {name} in {path}")


@pytest.mark.parametrize("line, name", [(loop.pll_core_line(4), "pll_core"), (loop.clockgen_line(4), "clockgen")])
def test_instance_lines_match_their_subcircuits(line, name):
    words = " ".join(part.lstrip("+") for part in line.splitlines()).split()
    assert words[-1] == name
    ports = subckt_ports(pathlib.Path(loop.ROOT) / "spice" / f"{name}.spice", name)
    assert len(words) - 2 == len(ports)
    assert words[-3:-1] == ["vdd", "0"] and ports[-2:] == ["vdd", "vss"]


# ring against the model's table

BAND = [(0.45, 607.7e6), (0.65, 719.6e6), (0.85, 838.8e6), (1.05, 948.7e6), (1.25, 1046.5e6)]


def test_table_frequency_is_straight_between_points():
    assert loop.table_frequency(BAND, 0.75) == pytest.approx(779.2e6)
    assert loop.table_frequency(BAND, 0.65) == pytest.approx(719.6e6)
    assert loop.table_frequency(list(reversed(BAND)), 0.95) == pytest.approx(893.75e6)
    # the end segments run on past the points, as in the model
    assert loop.table_frequency(BAND, 0.40) == pytest.approx(607.7e6 - 0.05 * 559.5e6)
    assert loop.table_frequency(BAND, 1.30) == pytest.approx(1046.5e6 + 0.05 * 489e6)


@pytest.mark.parametrize("points", [[(0.85, 800e6)], [(0.45, 600e6), (0.45, 700e6)],
                                    [(0.45, 600e6), (0.85, float("nan"))], [(0.45, 0.0), (0.85, 800e6)],
                                    [(0.45, 600e6, 1.0), (0.85, 800e6, 1.0)]])
def test_table_frequency_refuses_a_garbled_table(points):
    with pytest.raises(loop.LoopError):
        loop.table_frequency(points, 0.6)


def test_ring_table_error_known_answer_and_sign():
    assert loop.ring_table_error_pct(779.2e6 * 1.01, 0.75, BAND) == pytest.approx(1.0, abs=1e-6)
    assert loop.ring_table_error_pct(779.2e6 * 0.99, 0.75, BAND) == pytest.approx(-1.0, abs=1e-6)
    # half the frequency is 50 % off, not within a factor
    assert loop.ring_table_error_pct(389.6e6, 0.75, BAND) == pytest.approx(-50.0)


def test_ring_table_error_needs_a_frequency():
    for frequency in (0.0, float("nan"), -800e6):
        with pytest.raises(loop.LoopError):
            loop.ring_table_error_pct(frequency, 0.75, BAND)


def test_ring_gain_error_known_answer():
    # table 596 MHz/V from 0.65 to 0.85 V; the runs read 5 % more
    low, high = (0.70, 748.0e6), (0.80, 748.0e6 + 0.1 * 1.05 * 596.0e6)
    measured, table, error = loop.ring_gain_error(low, high, BAND)
    assert table == pytest.approx(596.0e6, rel=1e-9)
    assert measured == pytest.approx(1.05 * 596.0e6, rel=1e-9)
    assert error == pytest.approx(5.0, abs=1e-6)
    # the table's secant across a point averages its two segments
    _, straddling, _ = loop.ring_gain_error((0.80, 809e6), (0.90, 866e6), BAND)
    assert straddling == pytest.approx((0.05 * 596.0e6 + 0.05 * 549.5e6) / 0.1, rel=1e-9)


def test_ring_gain_error_catches_half_the_gain():
    _, _, error = loop.ring_gain_error((0.70, 748.0e6), (0.80, 748.0e6 + 0.5 * 59.6e6), BAND)
    assert error == pytest.approx(-50.0, abs=1e-6)


def test_ring_gain_error_refuses_swapped_or_close_runs():
    with pytest.raises(loop.LoopError):
        loop.ring_gain_error((0.80, 808e6), (0.70, 748e6), BAND)
    with pytest.raises(loop.LoopError):
        loop.ring_gain_error((0.75, 770e6), (0.76, 776e6), BAND)
    with pytest.raises(loop.LoopError):
        loop.ring_gain_error((0.70, 808e6), (0.80, 748e6), BAND)


def ring_wave(time_axis, frequency, drift=0.0):
    """A ring node swinging 0 to 1.2 V whose frequency moves by drift (a share) over the run."""
    rate = frequency * (1 + drift * time_axis / time_axis[-1])
    return 0.6 + 0.6 * np.sin(2 * np.pi * np.cumsum(rate) * (time_axis[1] - time_axis[0]))


def test_settled_frequency_known_answer():
    time_axis = np.arange(0, 22e-9, 2e-12)
    frequency, drift = loop.settled_frequency(time_axis, ring_wave(time_axis, 816.4e6), 12e-9, 22e-9)
    assert frequency == pytest.approx(816.4e6, rel=1e-4)
    assert abs(drift) < 0.01


def test_settled_frequency_reports_a_drift_either_way():
    time_axis = np.arange(0, 22e-9, 2e-12)
    _, rising = loop.settled_frequency(time_axis, ring_wave(time_axis, 800e6, 0.01), 12e-9, 22e-9)
    _, falling = loop.settled_frequency(time_axis, ring_wave(time_axis, 800e6, -0.01), 12e-9, 22e-9)
    assert rising == pytest.approx(0.23, abs=0.05) and falling == pytest.approx(-0.23, abs=0.05)


def test_settled_frequency_needs_enough_periods():
    time_axis = np.arange(0, 22e-9, 2e-12)
    with pytest.raises(loop.LoopError):
        loop.settled_frequency(time_axis, ring_wave(time_axis, 800e6), 18e-9, 22e-9)
    with pytest.raises(loop.LoopError):
        loop.settled_frequency(time_axis, np.full_like(time_axis, 0.6), 12e-9, 22e-9)


def test_window_mean_known_answer_and_bounds():
    time_axis = np.array([0.0, 1e-9, 1.1e-9, 10e-9])
    values = np.array([0.0, 1.0, 1.0, 1.0])
    assert loop.window_mean(time_axis, values, 0.0, 2e-9) == pytest.approx(0.75, abs=1e-3)
    with pytest.raises(loop.LoopError):
        loop.window_mean(time_axis, values, 5e-9, 11e-9)
    with pytest.raises(loop.LoopError):
        loop.window_mean(time_axis, values, 5e-9, 5e-9)


@pytest.mark.parametrize("drifts", [(0.01, -0.03), (-0.03, 0.01)])
def test_ring_against_table_known_answer_and_worst_drift(monkeypatch, drifts):
    runs = {"gain_low": (0.70, 748.0e6, drifts[0]), "gain_high": (0.80, 748.0e6 + 0.1 * 596.0e6, drifts[1])}
    monkeypatch.setattr(loop, "gain_run", lambda runner, band, vctrl, name: runs[name])
    cycles = {"ring_locked_vctrl_v": 0.75, "ring_fb_mhz": 779.2 * 0.995}
    figures = loop.ring_against_table(None, 4, cycles, BAND)
    assert figures["ring_table_error_signed_pct"] == pytest.approx(-0.5, abs=1e-6)
    assert figures["ring_table_error_pct"] == pytest.approx(0.5, abs=1e-6)
    assert figures["ring_gain_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["ring_gain_drift_pct"] == pytest.approx(0.03)
    # the line through the gain runs reads 777.8 MHz at 0.75 V
    assert figures["ring_gain_line_offset_pct"] == pytest.approx((779.2 * 0.995 / 777.8 - 1) * 100, abs=1e-6)


# partial parameter file

def partial_params(band=4):
    params = loop.fit.read_params(pathlib.Path(__file__).parent / "cases" / "model_tt.params")
    params["ring"] = {one: points[:2] if one != band else points for one, points in params["ring"].items()}
    return params


def test_write_params_holds_the_band_whole_and_says_it_is_partial(tmp_path):
    files = loop.write_params(partial_params(), 4, tmp_path, "tt")
    text = files["here"].read_text()
    assert "partial ring table: band 4 is whole" in text
    assert sum(line.startswith("ring 4 ") for line in text.splitlines()) == 5
    assert sum(line.startswith("ring 5 ") for line in text.splitlines()) == 2
    back = loop.fit.read_params(files["here"], partial=True)
    assert back["ring"][4][-1] == pytest.approx((1.25, 1.164398e9))
    with pytest.raises(loop.fit.FitError):
        loop.fit.read_params(files["here"])


def test_write_params_refuses_a_band_in_use_that_is_not_whole(tmp_path):
    with pytest.raises(loop.LoopError):
        loop.write_params(partial_params(), 5, tmp_path, "tt")
    assert not (tmp_path / "params.txt").exists()


# power run from the open run's nodes

def test_clockgen_state_renames_core_nodes_and_drops_stand_in_loads():
    state = {"xcore.xvco.a1": 0.4, "xcore.vctrl": 0.78, "xbias.x1": 1.1, "ck": 1.2, "vtune": 0.779, "vmid": 0.85,
             "fb": 0.0, "vctrl": 0.78, "ref": 1.8, "xref.x1": 0.1, "xload.q": 1.8, "loadq": 1.8, "itail": 0.5,
             "iedge": 0.6}
    moved = loop.clockgen_state(state)
    assert moved == {"xip.xcore.xvco.a1": 0.4, "xip.xcore.vctrl": 0.78, "xip.xbias.x1": 1.1, "xip.ck": 1.2,
                     "xip.vtune": 0.779, "xip.vmid": 0.85, "fb": 0.0, "vctrl": 0.78, "ref": 1.8, "xref.x1": 0.1}


def test_clockgen_state_needs_the_ring():
    with pytest.raises(loop.LoopError):
        loop.clockgen_state({"vctrl": 0.78, "xbias.x1": 1.1})


def test_clockgen_line_names_the_renamed_nodes():
    # every inner node the state renames is a node of clockgen's own pll_core or bias instance
    text = (pathlib.Path(loop.ROOT) / "spice" / "clockgen.spice").read_text().split()
    for node in loop.INNER_NODES:
        assert node in text
