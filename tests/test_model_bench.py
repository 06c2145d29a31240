"""Tests of the model bench's own measurements on synthetic waveforms and files."""

import pathlib
import stat
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
sys.path.insert(0, str(HERE.parent / "model"))
import clockmeas as cm  # noqa: E402
import fit  # noqa: E402
import model as bench  # noqa: E402

VDD = 1.8
CASES = HERE / "cases"


def write_raw(path, vectors):
    """An ngspice ascii raw file of one transient plot."""
    names = list(vectors)
    rows = len(vectors[names[0]])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {rows}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Values:")
    for row in range(rows):
        lines.append(f" {row}\t{vectors[names[0]][row]:.15e}")
        lines += [f"\t{vectors[name][row]:.15e}" for name in names[1:]]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def square(edges, high, time_axis, ramp=40e-12):
    wave = np.zeros_like(time_axis)
    for edge in edges:
        wave += np.clip((time_axis - edge) / ramp + 0.5, 0, 1) - np.clip((time_axis - edge - high) / ramp + 0.5, 0, 1)
    return VDD * wave


# pump

def pump_currents(code):
    return 11.5e-6 + 1.4e-6 * code, 11.6e-6 + 1.4e-6 * code


def pump_text(codes=64, skip=None, flip=False):
    lines = ["Circuit: pump current of every code at vmid"]
    for code in range(codes):
        if code == skip:
            continue
        up, down = pump_currents(code)
        # the up meter reads the sourced current as negative
        lines.append(f"pump_point {code} {up if flip else -up:.6E} {down:.6E}")
    return "\n".join(lines) + "\n"


def test_pump_table_known_currents():
    table = bench.pump_table(pump_text())
    assert sorted(table) == list(range(64))
    for code in (0, 27, 63):
        assert table[code][0] == pytest.approx(pump_currents(code)[0], rel=1e-5)
        assert table[code][1] == pytest.approx(pump_currents(code)[1], rel=1e-5)


@pytest.mark.parametrize("text", [pump_text(skip=32), pump_text(flip=True), pump_text(codes=40),
                                  pump_text() + "pump_point 5 -1e-5\n", pump_text() + "pump_point 5 -1e-5 1e-5\n",
                                  pump_text().replace("pump_point 7 ", "pump_point x ")])
def test_pump_table_bad_input_fails(text):
    with pytest.raises(cm.MeasureError):
        bench.pump_table(text)


# detector

def detector_data(up_width, down_width, cycles=5):
    time_axis = np.arange(0, 2e-9 + cycles * 20e-9, 5e-12)
    edges = 2e-9 + np.arange(cycles) * 20e-9
    return {"time": time_axis, "v(up)": square(edges + 0.2e-9, up_width, time_axis),
            "v(dn)": square(edges + 0.2e-9, down_width, time_axis)}


def test_reset_width_known():
    assert bench.reset_width(detector_data(250e-12, 270e-12), VDD, 20e-9) == pytest.approx(260e-12, abs=1e-12)


def test_reset_width_missing_or_uneven_pulses_fail():
    with pytest.raises(cm.MeasureError):
        bench.reset_width(detector_data(250e-12, 250e-12, cycles=2), VDD, 20e-9)
    with pytest.raises(cm.MeasureError):
        bench.reset_width(detector_data(250e-12, 600e-12), VDD, 20e-9)


# divider

def divider_data(delay, frequency=800e6, ratio=8, stop=30e-9, wander=0.0):
    time_axis = np.arange(0, stop, 5e-12)
    ring = 0.3e-9 + np.arange(int(stop * frequency)) / frequency
    fb_edges = ring[3::ratio] + delay + wander * np.arange(len(ring[3::ratio]))
    return {"time": time_axis, "v(ck)": square(ring, 0.5 / frequency, time_axis),
            "v(ring)": square(ring - 60e-12, 0.5 / frequency, time_axis) * 1.05 / VDD,
            "v(fb)": square(fb_edges, 2 / frequency, time_axis)}


def test_divider_delay_known():
    delay, frequency = bench.divider_delay(divider_data(255e-12), VDD)
    assert delay == pytest.approx(255e-12, abs=1e-12)
    assert frequency == pytest.approx(800e6, rel=1e-4)


def test_delay_run_holds_two_fb_edges_at_a_slow_ring():
    # the ring at ss ran 1.361 ns a period, and its second fb edge came about 31 ns in
    assert bench.delay_stop(1 / 1.361e-9) == pytest.approx(34.0e-9, rel=1e-3)
    assert bench.delay_stop(846.6e6) == pytest.approx(30e-9)


def test_divider_delay_late_edges_fail():
    with pytest.raises(cm.MeasureError):
        bench.divider_delay(divider_data(255e-12, wander=500e-12), VDD)
    with pytest.raises(cm.MeasureError):
        bench.divider_delay(divider_data(255e-12, stop=12e-9), VDD)


# ring

def ring_raw(path, frequency, start_periods=(2.0e-9, 1.2e-9), periods=7, spread=0.0, buffered=True):
    edges = [0.1e-9]
    for period in start_periods:
        edges.append(edges[-1] + period)
    for index in range(periods):
        edges.append(edges[-1] + (1 + spread * (index % 2)) / frequency)
    edges = np.array(edges)
    time_axis = np.arange(0, edges[-1] + 1 / frequency, 5e-12)
    # the ring swings to its own supply, about 1.05 V; the buffer follows 60 ps later at full swing
    ring = square(edges, 0.5 / frequency, time_axis) * 1.05 / VDD
    ck = square(edges + 60e-12, 0.5 / frequency, time_axis) if buffered else np.zeros_like(time_axis)
    write_raw(path, {"time": time_axis, "v(ring)": ring, "v(ck)": ck})


def test_ring_frequency_skips_start(tmp_path):
    ring_raw(tmp_path / "ring.raw", 812.5e6)
    assert bench.ring_frequency(tmp_path / "ring.raw", VDD, settle=2e-9) == pytest.approx(812.5e6, rel=1e-4)
    ring_raw(tmp_path / "late.raw", 812.5e6, start_periods=(2.0e-9, 1.2e-9, 1.27e-9, 1.26e-9, 1.25e-9), periods=8)
    assert bench.ring_frequency(tmp_path / "late.raw", VDD, settle=6e-9) == pytest.approx(812.5e6, rel=1e-4)


def test_ring_frequency_unsettled_short_or_unbuffered_fails(tmp_path):
    ring_raw(tmp_path / "ring.raw", 812.5e6, spread=0.03)
    with pytest.raises(cm.MeasureError):
        bench.ring_frequency(tmp_path / "ring.raw", VDD, settle=2e-9)
    ring_raw(tmp_path / "short.raw", 812.5e6, periods=2)
    with pytest.raises(cm.MeasureError):
        bench.ring_frequency(tmp_path / "short.raw", VDD, settle=2e-9)
    ring_raw(tmp_path / "flat.raw", 812.5e6, buffered=False)
    with pytest.raises(cm.MeasureError):
        bench.ring_frequency(tmp_path / "flat.raw", VDD, settle=2e-9)


def test_ring_deck_sizes_a_listed_point_from_its_own_period():
    env = environment(pathlib.Path("."))
    deck = bench.ring_deck(env, "ring_cold_trim", [(4, (0.5, 1.2, 1.25)), (5, (0.5, 1.2, 1.25))], -40, 1.3e-9,
                           periods={(4, 1.25): 1.234567890123457e-09})
    lines = deck.splitlines()
    given = lines.index("let per = 1.234567890123457e-09")
    assert lines[given - 1] == "alter vsrc dc=1.250000" and lines[given + 1] == "let tstep = per / 50"
    # only the first point of a band hands its period on to the next band
    assert deck.count("let first = per") == 2
    assert "set numdgt=17" in lines
    assert [line.strip() for line in lines if line.strip().startswith("print ")] == [
        f"print ring_period_{band:02d}_{index}" for band in (4, 5) for index in range(3)]


def test_ring_deck_bypasses_devices_with_the_tolerances_left_alone():
    deck = bench.ring_deck(environment(pathlib.Path(".")), "ring", [(0, (0.45, 0.85, 1.25))])
    options = [line for line in deck.splitlines() if line.startswith(".option")]
    assert len(options) == 1 and "bypass=1" in options[0].split()
    assert not any(word in options[0] for word in ("reltol", "abstol", "vntol", "chgtol"))
    assert "trtol=20" in options[0].split() and "let tstep = per / 50" in deck


PLAN = [(3, (0.45, 0.85)), (4, (0.45, 0.85))]
PERIOD_LINES = ("ring_period_03_0 = 1.46e-09\nring_period_03_1 = 1.02345678901234567e-09\n"
                "ring_period_04_0 = 1.59e-09\nring_period_04_1 = 1.11e-09\n")


def test_deck_periods_known():
    found = bench.deck_periods("Circuit: ring\n  " + PERIOD_LINES, "ring_cold", PLAN)
    assert found[(3, 0.85)] == 1.02345678901234567e-09
    assert found[(4, 0.45)] == 1.59e-09
    assert len(found) == 4


@pytest.mark.parametrize("text", [PERIOD_LINES.replace("ring_period_04_1 = 1.11e-09\n", ""),
                                  PERIOD_LINES + "ring_period_04_1 = 1.11e-09\n",
                                  PERIOD_LINES.replace("1.11e-09", "1.1le-09"),
                                  PERIOD_LINES.replace("1.11e-09", "-1.11e-09"),
                                  PERIOD_LINES + "ring_period_04_2 = 1.0e-09\n",
                                  PERIOD_LINES + "ring_period_04 = 1.0e-09\n", ""])
def test_deck_periods_missing_or_garbled_fail(text):
    with pytest.raises(bench.BenchError):
        bench.deck_periods(text, "ring_cold", PLAN)


# filter text

def test_read_ac(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(vctrl) v(vctrl) v(xlpf.plate) v(xlpf.plate) v(vtune) v(vtune)\n"
                    " 1e6 1 -2 3 -4 5 -6\n 2e6 1 -2 3 -4 5 -6\n 4e6 1 -2 3 -4 5 -6\n")
    omega, nodes = bench.read_ac(path)
    assert omega[1] == pytest.approx(2 * np.pi * 2e6)
    assert nodes["plate"][0] == 3 - 4j
    assert nodes["vtune"][2] == 5 - 6j


def test_read_ac_garbled_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(vctrl) v(vctrl)\n 1e6 1 -2\n 2e6 1 -2\n 4e6 1 -2\n")
    with pytest.raises(cm.MeasureError):
        bench.read_ac(path)
    path.write_text(" frequency a a b b c c\n 1e6 1 -2 3 -4 5 x\n 2e6 1 -2 3 -4 5 -6\n 4e6 1 -2 3 -4 5 -6\n")
    with pytest.raises(cm.MeasureError):
        bench.read_ac(path)
    with pytest.raises(cm.MeasureError):
        bench.read_ac(tmp_path / "absent.txt")


# forced vctrl

def test_force_figures_pick_the_slowest():
    slots = bench.force_schedule()
    time_axis = np.arange(0, slots[-1][2], 0.5e-9)
    volts = np.full_like(time_axis, 0.85)
    targets = {"lo": 0.50, "hi": 1.20, "mid": 0.85}
    taus = {"lo": 35e-9, "hi": 45e-9, "mid": 40e-9}
    level = 0.85
    for name, start, stop in slots:
        inside = (time_axis >= start) & (time_axis < stop)
        volts[inside] = targets[name] + (level - targets[name]) * np.exp(-(time_axis[inside] - start) / taus[name])
        level = volts[inside][-1]
    levels, tau, settle = bench.force_figures({"time": time_axis, "v(vtune)": volts}, slots)
    assert levels == pytest.approx(targets, abs=1e-4)
    assert tau == pytest.approx(45e-9, rel=0.01)
    assert settle == pytest.approx(45e-9 * np.log(0.70 / 1e-3), rel=0.03)


# netlist handling

def test_input_stage_keeps_the_vctrl_devices():
    netlist = CASES / "model_bench_cells.spice"
    stage = bench.input_stage(netlist)
    assert stage.splitlines()[0] == ".subckt vco_input vctrl ivco vdd vss"
    assert "XMV pd vctrl sv vss" in stage
    assert "+ w=4" not in stage and "XMPD pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=4" in stage
    assert "XMPR" not in stage and "XN1" not in stage


def test_port_check(tmp_path):
    bench.check_ports(CASES / "model_bench_cells.spice")
    old = tmp_path / "old.spice"
    old.write_text((CASES / "model_bench_cells.spice").read_text().replace("ref fb rst up", "ref fb up"))
    with pytest.raises(bench.BenchError):
        bench.check_ports(old)
    with pytest.raises(bench.BenchError):
        bench.subckt_lines(old, "nothing")


def test_driven_levels():
    text = bench.driven("force_lo", "force_lo", [(0.0, 0), (50e-9, 1), (450e-9, 1), (850e-9, 0)])
    assert "pwl(0 0 5.00000e-08 0 5.01000e-08 {vdd} 8.50000e-07 {vdd} 8.50100e-07 0)" in text
    assert "rforce_lo force_lo_src force_lo_in 1k" in text


# model output

def test_model_output_parsed():
    figures, steps = bench.parse_model_output("lock_time_us = 21.4\nband = 5\nstep 0 2.0e-9\nstep 1 1.5e-9\n"
                                              "step 2 -1e-10\nnote text\n")
    assert figures == {"lock_time_us": 21.4, "band": 5.0}
    assert steps == [2.0e-9, 1.5e-9, -1e-10]


@pytest.mark.parametrize("text", ["band = five\n", "step 0\n", "step 0 1e-9\nstep 2 1e-9\n", "step 0 1e-9\nstep 0 2e-9\n",
                                  "step 0 nan\n"])
def test_model_output_garbled_fails(text):
    with pytest.raises(bench.BenchError):
        bench.parse_model_output(text)


def fake_runner(tmp_path, body):
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script


def test_model_run_checks_its_figures(tmp_path):
    script = fake_runner(tmp_path, 'echo "pump_code = 22"; echo "count_lo = 30"; echo "count_hi = 70"; '
                                   'echo "trim_fail = 0"')
    model = bench.Model(tmp_path, tmp_path, script=script)
    assert model.run(tmp_path / "p.txt", "trim", n=16, band=4)["pump_code"] == 22
    with pytest.raises(bench.BenchError):
        model.run(tmp_path / "p.txt", "coldstart", n=16)


def test_model_run_failure_raises(tmp_path):
    script = fake_runner(tmp_path, 'echo "ERROR: assertion"; exit 1')
    with pytest.raises(bench.BenchError):
        bench.Model(tmp_path, tmp_path, script=script).run(tmp_path / "p.txt", "trim", n=16, band=4)


def test_model_step_lines(tmp_path):
    script = fake_runner(tmp_path, 'echo "step 0 2e-9"; echo "step 1 1e-9"; echo "step 2 5e-10"')
    model = bench.Model(tmp_path, tmp_path, script=script)
    figures, steps = model.run(tmp_path / "p.txt", "step", n=16, band=4, code=27, vctrl=0.8, step_ps=2000, cycles=3)
    assert steps == [2e-9, 1e-9, 5e-10]
    with pytest.raises(bench.BenchError):
        model.run(tmp_path / "p.txt", "step", n=16, band=4, code=27, vctrl=0.8, step_ps=2000, cycles=4)


# loop figures

def linear_params():
    ring = {band: [(volts, 800e6 * 0.92 ** (band - 4) + 200e6 * (volts - 0.85)) for volts in (0.45, 0.5, 0.85, 1.2, 1.25)]
            for band in range(fit.BANDS)}
    pump = {code: (31e-6 * (1 + (code - 27) * 0.04),) * 2 for code in range(fit.CODES)}
    return {"ring": ring, "pump": pump,
            "filter": {"r": 16e3, "c1": 33e-12, "c2": 1.8e-12, "r3": 10e3, "c3": 0.5e-12}}


def test_loop_case_at_the_nominal_loop():
    case = bench.loop_case(linear_params(), linear_params()["ring"], 16, 4, 27)
    assert case["vctrl"] == pytest.approx(0.85, abs=1e-6)
    assert case["kvco"] == pytest.approx(200e6, rel=1e-6)
    assert case["icp"] == pytest.approx(31e-6)
    assert case["bw_mhz"] == pytest.approx(1.59, abs=0.02)
    assert case["pm_deg"] == pytest.approx(55.7, abs=0.3)
    assert not case["clipped"]


def test_loop_case_out_of_reach_is_clipped():
    params = linear_params()
    case = bench.loop_case(params, params["ring"], 20, 4, 27)
    assert case["clipped"] and case["vctrl"] == 1.25


# cold start trace for the plot

def trace_text(rows=40, back=False, extra=""):
    lines = [f"trace {0.5 * index:.3f} {0.85 + 0.001 * index:.4f} {min(index // 5, 8)} {int(index > 35)}"
             for index in range(rows)]
    if back:
        lines[10], lines[11] = lines[11], lines[10]
    return "\n".join(lines + ["lock_time_us = 18.2", "locked = 1", extra]) + "\n"


def test_trace_read():
    import plot_reset
    rows, figures = plot_reset.read_trace(trace_text())
    assert len(rows) == 40
    assert rows[3] == (1.5, pytest.approx(0.853), 0, 0)
    assert rows[-1][3] == 1
    assert figures["lock_time_us"] == 18.2


@pytest.mark.parametrize("text", [trace_text(rows=5), trace_text(back=True), trace_text(extra="trace 30 0.8 x 1"),
                                  trace_text(extra="trace 30 0.8 2 3"), trace_text(extra="trace 30 0.8")])
def test_trace_garbled_fails(text):
    import plot_reset
    with pytest.raises(plot_reset.TraceError):
        plot_reset.read_trace(text)


def test_trace_plot_written(tmp_path):
    import plot_reset
    log = tmp_path / "coldstart.log"
    log.write_text(trace_text())
    assert plot_reset.main([str(log), str(tmp_path / "plot.png")]) == 0
    assert (tmp_path / "plot.png").read_bytes()[:4] == b"\x89PNG"
    assert plot_reset.main([str(tmp_path / "absent.log"), str(tmp_path / "other.png")]) == 1


def test_trim_accuracy_from_counts():
    params = linear_params()
    params["force"] = {"lo": 0.5, "mid": 0.85, "hi": 1.2}
    # 200 MHz/V over 0.7 V is 140 MHz, which is 44.8 counts of 128 cycles at ratio 8
    exact = {(16, 4): {"count_lo": 100, "count_hi": 144.8, "code": 27}}
    assert bench.trim_accuracy(params, exact) == pytest.approx(0, abs=1e-9)
    off = {(16, 4): {"count_lo": 100, "count_hi": 144.8, "code": 27},
           (17, 3): {"count_lo": 120, "count_hi": 162.8, "code": 27}}
    assert bench.trim_accuracy(params, off) == pytest.approx(2 / 44.8 * 100, rel=1e-6)
    assert bench.trim_accuracy(params, dict(reversed(list(off.items())))) == pytest.approx(2 / 44.8 * 100, rel=1e-6)


def test_ring_points_follow_the_force_levels():
    typical = bench.ring_points({"lo": 0.5006, "mid": 0.8504, "hi": 1.1996})
    assert typical == pytest.approx((0.45, 0.5006, 0.65, 0.8504, 1.05, 1.1996, 1.25))
    slow = bench.ring_points({"lo": 0.4775, "mid": 0.8091, "hi": 1.1402})
    assert slow == pytest.approx((0.45, 0.4775, 0.65, 0.8091, 1.05, 1.1402, 1.25))
    # vhi above the window takes the place of its end
    fast = bench.ring_points({"lo": 0.5231, "mid": 0.8907, "hi": 1.258639})
    assert fast == pytest.approx((0.45, 0.5231, 0.65, 0.8907, 1.05, 1.258639))
    assert bench.ring_points({"mid": 0.8504}, base=bench.EXTREME_POINTS) == pytest.approx((0.45, 0.8504, 1.25))


def test_cold_start_that_never_locks_counts_as_the_whole_wait(tmp_path):
    script = fake_runner(tmp_path, 'case "$*" in *n=13*) locked=0;; *) locked=1;; esac; '
                                   'echo "lock_time_us = 18.2"; echo "band = 5"; echo "pump_code = 16"; '
                                   'echo "vctrl_lock_v = 0.8"; echo "unreachable = 0"; echo "trim_fail = 0"; '
                                   'echo "locked = $locked"')
    results = bench.coldstart(bench.Model(tmp_path, tmp_path, script=script), tmp_path / "p.txt")
    assert results[12]["lock_time_us"] == 18.2
    assert results[13]["lock_time_us"] == bench.COLDSTART_LIMIT_US
    value, case = fit.worst([dict(figures, n=n) for n, figures in results.items()], "lock_time_us")
    assert value == bench.COLDSTART_LIMIT_US and case["n"] == 13


# extra points of one band, and the parameter files

def three_point_table(band):
    return [(volts, 800e6 * 0.92 ** (band - 4) + 200e6 * (volts - 0.85)) for volts in (0.45, 0.85, 1.25)]


def measured_blocks(tmp_path):
    params = dict(linear_params(), ring={band: three_point_table(band) for band in range(fit.BANDS)},
                  corner="tt", vdd=1.8, pfd_reset=260e-12, force={"lo": 0.5, "mid": 0.85, "hi": 1.2},
                  force_tau=39e-9, pump={code: pump_currents(code) for code in range(fit.CODES)})
    return {"params": params, "rings": {"here": params["ring"]}, "runner": object()}


def test_add_ring_points_measures_only_new_points(tmp_path, monkeypatch):
    asked = []

    def fake_ring(runner, name, plan, temp=None, period=1e-9):
        asked.append((plan, period))
        band, points = plan[0]
        return {band: [(volts, 800e6 + 200e6 * (volts - 0.85)) for volts in points]}

    monkeypatch.setattr(bench, "measure_ring", fake_ring)
    measured = measured_blocks(tmp_path)
    table = bench.add_ring_points(measured, 4, (0.45, 0.5, 0.85, 1.2, 1.25))
    assert asked == [([(4, (0.5, 1.2))], pytest.approx(1 / 720e6))]
    assert [volts for volts, _ in table] == [0.45, 0.5, 0.85, 1.2, 1.25]
    assert table[1][1] == pytest.approx(730e6) and table[3][1] == pytest.approx(870e6)
    assert measured["params"]["ring"][4] is table and len(measured["params"]["ring"][3]) == 3


def test_add_ring_points_that_break_the_order_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "measure_ring",
                        lambda runner, name, plan, temp=None, period=1e-9: {plan[0][0]: [(1.2, 700e6)]})
    with pytest.raises(bench.BenchError):
        bench.add_ring_points(measured_blocks(tmp_path), 4, (1.2,))


def test_write_files_takes_the_given_delay(tmp_path):
    measured = measured_blocks(tmp_path)
    with pytest.raises(fit.FitError):
        bench.write_files(measured, tmp_path, {"corner": "tt"})
    measured["params"]["divider_delay"] = 254e-12
    files = bench.write_files(measured, tmp_path, {"corner": "tt"})
    assert list(files) == ["here"]
    assert fit.read_params(files["here"])["divider_delay"] == pytest.approx(254e-12)
    assert files["here"].read_text().startswith("# generated by benches/model.py")


def test_short_points_stretch_to_a_high_force_level():
    assert bench.short_points({"lo": 0.5006, "mid": 0.8504, "hi": 1.1996}) == pytest.approx((0.45, 0.8504, 1.25))
    assert bench.short_points({"lo": 0.5231, "mid": 0.8907, "hi": 1.258639}) == pytest.approx((0.45, 0.8907, 1.258639))


class FakeRunner:
    def __init__(self, temp):
        self.env = {"temp": temp}


def fake_band_ring(calls, shift, sizes=None):
    """Bands 8 % apart, 250 MHz/V, the whole table `shift` off the corner's own; each point's period is 1/f."""
    def measure(runner, name, plan, temp=None, period=1e-9, periods=None, measured_periods=None):
        calls.append((name, [band for band, _ in plan], plan[0][1]))
        if sizes is not None:
            sizes.append(dict(periods or {}))
        table = {band: [(volts, (1400e6 * 0.92 ** band + 250e6 * (volts - 0.85)) * shift) for volts in points]
                 for band, points in plan}
        if measured_periods is not None:
            measured_periods.update({(band, volts): 1 / frequency for band in table for volts, frequency in table[band]})
        return table
    return measure


def test_extreme_rings_add_trim_points_to_selectable_bands_only(monkeypatch):
    calls, sizes = [], []
    monkeypatch.setattr(bench, "measure_ring", fake_band_ring(calls, 1.0, sizes))
    levels = {"lo": 0.5, "mid": 0.85, "hi": 1.2}
    here = {band: [(volts, 1400e6 * 0.92 ** band + 250e6 * (volts - 0.85)) for volts in (0.45, 0.5, 0.85, 1.2, 1.25)]
            for band in range(fit.BANDS)}
    rings = bench.extreme_rings(FakeRunner(27), levels, here)
    wanted = sorted(bench.selectable_anywhere(rings["cold"], 0.85) | bench.selectable_anywhere(rings["hot"], 0.85))
    # band 4 runs 1003 MHz at vmid and band 13 473 MHz, the last ones the search can leave for 1000 and 500 MHz
    assert wanted == list(range(4, 14))
    assert [call[0] for call in calls] == ["ring_cold", "ring_hot", "ring_cold_trim", "ring_hot_trim"]
    assert calls[0][1] == list(range(fit.BANDS)) and calls[0][2] == (0.45, 0.85)
    assert calls[2][1] == wanted and calls[2][2] == (0.5, 1.2, 1.25)
    assert [volts for volts, _ in rings["cold"][8]] == [0.45, 0.5, 0.85, 1.2, 1.25]
    assert [volts for volts, _ in rings["hot"][0]] == [0.45, 0.85]
    assert [volts for volts, _ in rings["hot"][14]] == [0.45, 0.85]

    # the high end takes its time step from the band's own vmid point, 1/f there in this stand-in
    assert sorted(sizes[2]) == [(band, 1.25) for band in wanted]
    assert sizes[2][(8, 1.25)] == pytest.approx(1 / (1400e6 * 0.92 ** 8))
    assert sizes[0] == {} and sizes[1] == {}


def test_extreme_rings_reuse_the_corner_table_at_its_own_extreme(monkeypatch):
    calls = []
    monkeypatch.setattr(bench, "measure_ring", fake_band_ring(calls, 1.0))
    here = {band: [(volts, 1400e6 * 0.92 ** band + 250e6 * (volts - 0.85))
                   for volts in (0.45, 0.5, 0.65, 0.85, 1.05, 1.2, 1.25)] for band in range(fit.BANDS)}
    rings = bench.extreme_rings(FakeRunner(125), {"lo": 0.5, "mid": 0.85, "hi": 1.2}, here)
    assert rings["hot"] is here
    assert [call[0] for call in calls] == ["ring_cold", "ring_cold_trim"]


def test_extreme_rings_fill_the_corner_table_where_the_other_extreme_trims(monkeypatch):
    calls = []
    monkeypatch.setattr(bench, "measure_ring", fake_band_ring(calls, 1.0))
    short = (0.45, 0.85, 1.25)
    here = {band: [(volts, 1400e6 * 0.92 ** band + 250e6 * (volts - 0.85)) for volts in short]
            for band in range(fit.BANDS)}
    rings = bench.extreme_rings(FakeRunner(125), {"lo": 0.5, "mid": 0.85, "hi": 1.2}, here)
    names = [call[0] for call in calls]
    assert names == ["ring_cold", "ring_cold_trim", "ring_drift"]
    drift = calls[2]
    assert drift[2] == (0.5, 0.65, 1.05, 1.2)
    for band in drift[1]:
        assert [volts for volts, _ in rings["hot"][band]] == [0.45, 0.5, 0.65, 0.85, 1.05, 1.2, 1.25]
    untouched = set(range(fit.BANDS)) - set(drift[1])
    assert untouched and all(len(rings["hot"][band]) == 3 for band in untouched)


def test_needed_bands_are_the_selectable_and_reachable_ones():
    # bands 8 % apart at vmid, each tuning 0.45 to 1.25 V by 250 MHz/V
    ring = {band: [(volts, 1400e6 * 0.92 ** band + 250e6 * (volts - 0.85)) for volts in (0.45, 0.85, 1.25)]
            for band in range(fit.BANDS)}
    needed = bench.needed_bands(ring, 0.85)
    reach = set()
    for n in bench.RATIOS:
        reach |= {band for band in range(fit.BANDS)
                  if ring[band][0][1] <= n * bench.F_REF <= ring[band][-1][1]}
    assert set(needed) == reach | bench.selectable_anywhere(ring, 0.85)
    # band 3 spans 990 to 1190 MHz and is the fastest to reach 1000 MHz; band 15 spans 300 to 500 MHz
    assert needed == list(range(3, 16))


def test_add_points_measures_only_what_each_band_lacks(monkeypatch):
    calls = []
    monkeypatch.setattr(bench, "measure_ring", fake_band_ring(calls, 1.0))
    def curve(band, volts):
        return 1400e6 * 0.92 ** band + 250e6 * (volts - 0.85)

    ring = {band: [(volts, curve(band, volts)) for volts in (0.45, 0.85, 1.25)] for band in range(fit.BANDS)}
    ring[5] = sorted(ring[5] + [(0.65, curve(5, 0.65))])
    bench.add_points(None, ring, [4, 5], (0.45, 0.65, 0.85, 1.05, 1.25), "ring_more")
    assert len(calls) == 1
    assert calls[0][1] == [4, 5]
    assert calls[0][2] == (0.65, 1.05)
    assert [volts for volts, _ in ring[5]] == [0.45, 0.65, 0.85, 1.05, 1.25]
    assert len(ring[3]) == 3
    calls.clear()
    bench.add_points(None, ring, [4, 5], (0.45, 0.65, 0.85, 1.05, 1.25), "ring_more")
    assert calls == []


def test_add_points_that_break_the_order_fail(monkeypatch):
    monkeypatch.setattr(bench, "measure_ring", lambda runner, name, plan, temp=None, period=1e-9:
                        {band: [(volts, 1.0e9) for volts in points] for band, points in plan})
    ring = {band: [(volts, 1e9 + volts * 1e8) for volts in (0.45, 0.85, 1.25)] for band in range(fit.BANDS)}
    with pytest.raises(bench.BenchError):
        bench.add_points(None, ring, [2], (0.65,), "ring_more")


def test_extreme_rings_that_break_the_order_fail(monkeypatch):
    def backwards(runner, name, plan, temp=None, period=1e-9, periods=None, measured_periods=None):
        if measured_periods is not None:
            measured_periods.update({(band, volts): 1e-9 for band, points in plan for volts in points})
        return {band: [(volts, 900e6 - 100e6 * volts if name.endswith("trim") else 700e6 + 200e6 * volts)
                       for volts in points] for band, points in plan}

    monkeypatch.setattr(bench, "measure_ring", backwards)
    here = {band: [(volts, 700e6 + 200e6 * volts) for volts in (0.45, 0.5, 0.85, 1.2, 1.25)] for band in range(fit.BANDS)}
    with pytest.raises(bench.BenchError):
        bench.extreme_rings(FakeRunner(125), {"lo": 0.5, "mid": 0.85, "hi": 1.2}, here)


def test_rising_table_sorts_by_vctrl():
    points = [(1.25, 900e6), (0.45, 500e6), (0.85, 700e6)]
    assert bench.rising_table("ring", 3, points) == [(0.45, 500e6), (0.85, 700e6), (1.25, 900e6)]


@pytest.mark.parametrize("points", [[(0.45, 700e6), (0.85, 500e6)], [(0.45, 500e6), (0.85, 500e6)]])
def test_rising_table_refuses_a_band_that_does_not_speed_up(points):
    with pytest.raises(bench.BenchError):
        bench.rising_table("ring", 3, points)


# trim override and the trim rule

LOGIC_LINE = "    localparam int         TRIM_OVR_MAX  = 31;\n"


def test_override_limit_read_from_the_logic(tmp_path):
    top = tmp_path / "clockgen_logic.sv"
    top.write_text("module clockgen_logic;\n    localparam int         TRIM_CODE_MAX = 50;\n" + LOGIC_LINE + "endmodule\n")
    assert bench.override_limit(top) == 31
    top.write_text(LOGIC_LINE.replace("31", "44"))
    assert bench.override_limit(top) == 44


@pytest.mark.parametrize("text", ["", "localparam int TRIM_CODE_MAX = 50;\n", LOGIC_LINE.replace("31", "31u"),
                                  LOGIC_LINE.replace("31", "64"), LOGIC_LINE.replace("31", "-1"),
                                  LOGIC_LINE.replace("31", "TRIM_CODE_MAX"), LOGIC_LINE + LOGIC_LINE])
def test_override_limit_missing_or_garbled_fails(tmp_path, text):
    top = tmp_path / "clockgen_logic.sv"
    top.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.override_limit(top)
    with pytest.raises(bench.BenchError):
        bench.override_limit(tmp_path / "absent.sv")


def test_the_project_logic_has_its_override_limit():
    assert 0 <= bench.override_limit() < fit.CODES


def strong_params():
    """Bands of 200 MHz/V at N = 16 and 250 MHz/V at N = 10, the nominal 16 k filter."""
    params = linear_params()
    params["ring"][9] = [(volts, 500e6 + 250e6 * (volts - 0.85)) for volts in (0.45, 0.5, 0.85, 1.2, 1.25)]
    return params


def untrimmed_pair(params, order):
    cases = [bench.loop_case(params, params["ring"], 16, 4, bench.RESET_CODE),
             bench.loop_case(params, params["ring"], 10, 9, bench.RESET_CODE)]
    cases = [dict(case, gain=bench.loop_gain(case)) for case in cases]
    return cases if order else cases[::-1]


@pytest.mark.parametrize("order", [True, False])
def test_override_taken_on_the_largest_untrimmed_gain(order):
    params = strong_params()
    cases = untrimmed_pair(params, order)
    # 31 uA, 250 MHz/V and 16 k over 10 is 12.4 MHz of loop gain, twice the nominal
    assert max(case["gain"] for case in cases) == pytest.approx(31e-6 * 250e6 * 16e3 / 10, rel=1e-6)
    figures = bench.override_figures(params, cases, 30)
    assert (figures["override_n"], figures["override_band"]) == (10, 9)
    assert figures["gain_untrimmed_max_rel"] == pytest.approx(2.0, rel=1e-6)
    # code 30 is 34.7 uA here: 3.56 MHz and 48.3 degrees
    assert figures["bw_max_override_mhz"] == pytest.approx(3.56, abs=0.01)
    assert figures["pm_override_deg"] == pytest.approx(48.3, abs=0.1)
    assert figures["override_code_safe_max"] == 35
    # the highest safe code keeps 5 MHz and 45 degrees, and the next one does not
    safe = figures["override_code_safe_max"]
    inside = bench.loop_case(params, params["ring"], 10, 9, safe)
    outside = bench.loop_case(params, params["ring"], 10, 9, safe + 1)
    assert inside["bw_mhz"] <= bench.BW_LIMIT_MHZ and inside["pm_deg"] >= bench.PM_LIMIT_DEG
    assert outside["bw_mhz"] > bench.BW_LIMIT_MHZ or outside["pm_deg"] < bench.PM_LIMIT_DEG


def test_override_bandwidth_rises_with_the_code():
    params = strong_params()
    cases = untrimmed_pair(params, True)
    low = bench.override_figures(params, cases, 10)
    high = bench.override_figures(params, cases, 50)
    assert high["bw_max_override_mhz"] > 1.5 * low["bw_max_override_mhz"]
    assert high["pm_override_deg"] < low["pm_override_deg"]


def trim_figures(count_lo, count_hi, failed):
    return {"count_lo": count_lo, "count_hi": count_hi, "trim_fail": failed, "pump_code": 27}


def test_trim_rule_checked_against_the_counts():
    bench.check_trim(16, 4, trim_figures(100, 150, 0), 22)
    bench.check_trim(16, 4, trim_figures(100, 115, 1), bench.RESET_CODE)
    bench.check_trim(16, 4, trim_figures(100, 140, 1), bench.RESET_CODE)
    with pytest.raises(bench.BenchError):
        bench.check_trim(16, 4, trim_figures(100, 115, 0), 22)
    with pytest.raises(bench.BenchError):
        bench.check_trim(16, 4, trim_figures(100, 150, 1), 22)
    with pytest.raises(bench.BenchError):
        bench.check_trim(16, 4, trim_figures(100, 150, 2), 22)


def test_failed_trims_are_counted(tmp_path):
    script = fake_runner(tmp_path, 'case "$*" in *n=12*band=*) echo "pump_code = 27"; echo "count_lo = 40"; '
                                   'echo "count_hi = 50"; echo "trim_fail = 1";; '
                                   '*) echo "pump_code = 22"; echo "count_lo = 40"; echo "count_hi = 90"; '
                                   'echo "trim_fail = 0";; esac')
    ring = {band: [(volts, 1400e6 * 0.92 ** band + 250e6 * (volts - 0.85)) for volts in (0.45, 0.85, 1.25)]
            for band in range(fit.BANDS)}
    trims = bench.trim_codes(bench.Model(tmp_path, tmp_path, script=script), tmp_path / "p.txt", ring, 0.85)
    failed = [key for key, trim in trims.items() if trim["trim_fail"]]
    assert failed and all(n == 12 for n, _ in failed)
    assert all(trims[key]["code"] == bench.RESET_CODE for key in failed)


# failed block measurements

def fake_ngspice(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}:{__import__('os').environ['PATH']}")


def environment(tmp_path):
    return {"header": "h.spice", "netlist": str(CASES / "model_bench_cells.spice"), "vdd": 1.8, "corner": "tt",
            "temp": 27.0, "folder": tmp_path}


@pytest.mark.parametrize("body", ["exit 1", "echo 'Error: no such vector'", "echo 'doAnalyses: TRAN:  Timestep too small'",
                                  "kill -9 $$"])
def test_a_crashed_deck_stops_the_bench(tmp_path, monkeypatch, body):
    fake_ngspice(tmp_path, monkeypatch, body)
    with pytest.raises(bench.BenchError):
        bench.measure_pump(bench.Runner(tmp_path, environment(tmp_path)), 0.85)


@pytest.mark.parametrize("body", ["echo 'pump run done'", "echo 'pump_point 0 -1e-5'",
                                  "for code in $(seq 0 63); do echo \"pump_point $code -1e-5 nan\"; done"])
def test_a_missing_or_garbled_measurement_stops_the_bench(tmp_path, monkeypatch, body):
    fake_ngspice(tmp_path, monkeypatch, body)
    with pytest.raises(cm.MeasureError):
        bench.measure_pump(bench.Runner(tmp_path, environment(tmp_path)), 0.85)


def test_a_ring_point_without_a_clock_stops_the_bench(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'ring run done'")
    runner = bench.Runner(tmp_path, environment(tmp_path))
    with pytest.raises(bench.BenchError, match="gave no clock"):
        bench.measure_ring(runner, "ring", [(3, (0.45, 0.85, 1.25))])


@pytest.mark.parametrize("error", [cm.MeasureError("no pump current for codes [5]"), bench.BenchError("deck failed"),
                                   fit.FitError("filter fit gave non-positive c3"),
                                   bench.noise.NoiseError("no device of the supply path"),
                                   ValueError("closed loop has no -3 dB point")])
def test_bench_exits_non_zero_with_the_reason(monkeypatch, capsys, error):
    def failing(argv):
        raise error

    monkeypatch.setattr(bench, "main", failing)
    assert bench.run([]) == 1
    assert str(error) in capsys.readouterr().err


def test_bench_without_its_environment_exits_non_zero(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.run([]) == 1
    assert "signoff environment incomplete" in capsys.readouterr().err


def test_ring_without_its_kick_nodes_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco vctrl band0 band1 band2 band3 ivco ck ckb vdd vss\nxm1 n1 ck vss vss n l=1\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.ring_kick(netlist)
    assert bench.ring_kick(CASES / "model_bench_cells.spice").startswith(".ic v(xvco.a1)=0")


def test_noise_budget_needs_a_locked_jitter_case(tmp_path):
    cold = {bench.NOISE_RATIO: {"locked": 0.0, "band": 4, "pump_code": 27, "vctrl_lock_v": 0.85}}
    with pytest.raises(bench.BenchError, match="did not lock"):
        bench.noise_budget(environment(tmp_path), linear_params() | {"pfd_reset": 2.6e-10}, cold, tmp_path)


def test_noise_budget_takes_the_logic_code_and_the_locked_vctrl(tmp_path, monkeypatch):
    seen = {}

    def budget(folder, loop):
        seen.update(loop)
        return {"jitter_ps": 9.0}

    monkeypatch.setattr(bench.noise, "jitter_budget", budget)
    cold = {bench.NOISE_RATIO: {"locked": 1.0, "band": 4, "pump_code": 22, "vctrl_lock_v": 0.7731}}
    params = linear_params() | {"pfd_reset": 2.6e-10}
    assert bench.noise_budget(environment(tmp_path), params, cold, tmp_path) == {"jitter_ps": 9.0}
    assert seen["pump_code"] == 22 and seen["pump_vctrl"] == pytest.approx(0.7731)
    # the ring runs where its table reaches 800 MHz, 0.85 V on this band, with the code's own current
    assert seen["vctrl"] == pytest.approx(0.85, abs=1e-6) and seen["band"] == 4
    assert seen["icp"] == pytest.approx(31e-6 * (1 + (22 - 27) * 0.04))
