"""Tests of the model's fitting code and the linear loop on known answers."""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402
import pll  # noqa: E402

NOMINAL = dict(n=16, kvco=200e6, icp=31e-6, r=16e3, c1=33e-12, c2=1.8e-12, r3=10e3, c3=0.5e-12)
RECENTRED = dict(n=16, kvco=500e6, icp=31e-6, r=6.4e3, c1=82.5e-12, c2=4.5e-12, r3=4e3, c3=1.25e-12)
POINTS = (0.45, 0.50, 0.85, 1.20, 1.25)


def linear_band(f_mid, gain, points=POINTS):
    return [(volts, f_mid + gain * (volts - 0.85)) for volts in points]


def sample_params():
    ring = {band: linear_band(1300e6 * 0.92 ** band, 250e6 * 0.92 ** band) for band in range(fit.BANDS)}
    pump = {code: (10e-6 + code * 1e-6, 10.1e-6 + code * 1e-6) for code in range(fit.CODES)}
    return {"corner": "tt", "vdd": 1.8, "ring": ring, "pump": pump,
            "filter": {"r": 16e3, "c1": 33e-12, "c2": 1.8e-12, "r3": 10e3, "c3": 0.5e-12},
            "divider_delay": 255e-12, "pfd_reset": 260e-12,
            "force": {"lo": 0.50, "mid": 0.85, "hi": 1.20}, "force_tau": 39e-9}


# linear loop

def test_nominal_loop():
    assert pll.crossover(NOMINAL) == pytest.approx(0.95e6, rel=0.01)
    assert pll.bandwidth(NOMINAL) == pytest.approx(1.59e6, rel=0.01)
    assert pll.phase_margin(NOMINAL) == pytest.approx(55.7, abs=0.3)


def test_filter_scaled_with_the_ring_gain_keeps_the_loop():
    assert pll.crossover(RECENTRED) == pytest.approx(0.95e6, rel=0.01)
    assert pll.bandwidth(RECENTRED) == pytest.approx(1.59e6, rel=0.01)
    assert pll.phase_margin(RECENTRED) == pytest.approx(55.7, abs=0.3)


def test_plan_filter_on_the_recentred_ring_runs_wide():
    wide = dict(NOMINAL, kvco=500e6)
    assert pll.bandwidth(wide) == pytest.approx(3.91e6, rel=0.02)
    assert pll.phase_margin(wide) < 50


def test_loop_gain_doubles_bandwidth_about_twice():
    double = dict(NOMINAL, icp=2 * NOMINAL["icp"])
    assert pll.bandwidth(double) == pytest.approx(3.22e6, rel=0.02)
    assert pll.phase_margin(double) < pll.phase_margin(NOMINAL)


# parameter file

def test_params_round_trip(tmp_path):
    params = sample_params()
    path = tmp_path / "params.txt"
    fit.write_params(path, params, ["test heading"])
    text = path.read_text()
    assert text.startswith("# test heading\n")
    for kind in ("corner", "vdd", "ring", "pump", "filter", "divider_delay", "pfd_reset", "force", "force_tau"):
        assert f"\n{kind} " in text
    back = fit.read_params(path)
    assert back["corner"] == "tt"
    assert np.array(back["ring"][3]) == pytest.approx(np.array(params["ring"][3]), rel=1e-6)
    assert back["pump"][27] == pytest.approx((37e-6, 37.1e-6), rel=1e-6)
    assert back["filter"]["c3"] == pytest.approx(0.5e-12)
    assert back["force"]["hi"] == pytest.approx(1.20)
    assert back["divider_delay"] == pytest.approx(255e-12)


def text_without(predicate):
    return "".join(line + "\n" for line in fit.format_params(sample_params()).splitlines() if not predicate(line))


@pytest.mark.parametrize("missing", ["corner ", "vdd ", "pump 63 ", "filter r3 ", "force mid ", "force_tau ",
                                     "divider_delay ", "pfd_reset ", "ring 15 "])
def test_params_missing_entry_fails(missing):
    with pytest.raises(fit.FitError):
        fit.parse_params(text_without(lambda line: line.startswith(missing)))


@pytest.mark.parametrize("line", ["pump 5 1e-5", "pump 64 1e-5 1e-5", "ring 3 0.6 abc", "filter r4 1e3",
                                  "force top 1.0", "vdd nan", "bandwidth 2e6", "force_tau 1e-8 2"])
def test_params_garbled_line_fails(line):
    with pytest.raises(fit.FitError):
        fit.parse_params(fit.format_params(sample_params()) + line + "\n")


def test_params_duplicate_fails():
    with pytest.raises(fit.FitError):
        fit.parse_params(fit.format_params(sample_params()) + "filter r 1e3\n")


def test_params_ring_rules():
    base = fit.format_params(sample_params())
    # two points only
    with pytest.raises(fit.FitError):
        fit.parse_params(text_without(lambda line: line.startswith("ring 4 ") and " 0.850000 " not in line
                                      and " 0.450000 " not in line))
    # descending vctrl
    with pytest.raises(fit.FitError):
        fit.parse_params(base.replace("ring 4 0.500000", "ring 4 0.400000"))
    # window not covered
    with pytest.raises(fit.FitError):
        fit.parse_params(text_without(lambda line: line.startswith("ring 4 1.250000")))


def test_params_partial_band_only_where_allowed(tmp_path):
    params = sample_params()
    params["ring"][12] = params["ring"][12][:3]
    with pytest.raises(fit.FitError):
        fit.write_params(tmp_path / "params.txt", params)
    fit.write_params(tmp_path / "params_cold.txt", params, partial=True)
    with pytest.raises(fit.FitError):
        fit.read_params(tmp_path / "params_cold.txt")
    back = fit.read_params(tmp_path / "params_cold.txt", partial=True)
    assert [volts for volts, _ in back["ring"][12]] == [0.45, 0.50, 0.85]

    # the band choice reads it at vmid, but nothing reads past its last point
    assert fit.frequency_at(back["ring"][12], 0.85) == pytest.approx(1300e6 * 0.92 ** 12, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.frequency_at(back["ring"][12], 1.0)
    with pytest.raises(fit.FitError):
        fit.locked_vctrl(back["ring"][12], 1300e6 * 0.92 ** 12)
    with pytest.raises(fit.FitError):
        fit.local_gain(back["ring"][12], 0.7)


@pytest.mark.parametrize("points", [[(0.45, 500e6)], [(0.50, 500e6), (0.85, 600e6)]])
def test_params_partial_band_needs_two_points_from_the_low_end(points):
    params = sample_params()
    params["ring"][3] = points
    with pytest.raises(fit.FitError):
        fit.check_params(params, partial=True)


def test_params_unreadable_file_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_params(tmp_path / "absent.txt")


# ring

def test_locked_vctrl_and_gains_of_a_line():
    band = linear_band(800e6, 250e6)
    assert fit.locked_vctrl(band, 850e6) == pytest.approx(1.05, abs=1e-6)
    assert fit.locked_vctrl(band, 750e6) == pytest.approx(0.65, abs=1e-6)
    assert fit.local_gain(band, 0.7) == pytest.approx(250e6, rel=1e-6)
    assert fit.secant_gain(band) == pytest.approx(250e6, rel=1e-6)
    assert fit.locked_vctrl(band, 1e9) is None
    assert fit.locked_vctrl(band, 600e6) is None


def test_local_gain_follows_a_curve():
    band = [(volts, 600e6 + 300e6 * (volts - 0.45) ** 2) for volts in (0.45, 0.50, 0.65, 0.85, 1.05, 1.20, 1.25)]
    assert fit.local_gain(band, 0.85) == pytest.approx(240e6, rel=0.03)
    assert fit.local_gain(band, 1.15) == pytest.approx(420e6, rel=0.03)


def test_falling_band_fails():
    band = [(0.45, 900e6), (0.85, 850e6), (1.25, 950e6)]
    with pytest.raises(fit.FitError):
        fit.locked_vctrl(band, 900e6)


def test_band_choice_brackets_the_target():
    ring = sample_params()["ring"]
    mids = [fit.frequency_at(ring[band], 0.85) for band in range(fit.BANDS)]
    # between bands 5 and 6, nearer 6
    target = mids[6] * 1.01
    assert fit.candidate_bands(ring, target, 0.85) == [5, 6]
    assert fit.selectable_bands(ring, target, 0.85) == [6, 5]
    # between bands 5 and 6, nearer 5
    target = mids[5] * 0.99
    assert fit.selectable_bands(ring, target, 0.85) == [5, 6]


def test_band_far_from_target_is_not_selectable():
    # band 1 sits 29 % below the target, beyond the 18 % reach limit; band 0 only 5 % above
    ring = {band: linear_band(1300e6 * 0.75 ** band, 250e6 * 0.75 ** band) for band in range(fit.BANDS)}
    target = fit.frequency_at(ring[0], 0.85) * 1.05
    assert fit.candidate_bands(ring, target, 0.85) == [0, 1]
    assert fit.selectable_bands(ring, target, 0.85) == [0]


def test_pump_current_is_the_mean():
    pump = {27: (30e-6, 32e-6)}
    assert fit.pump_current(pump, 27) == pytest.approx(31e-6)
    with pytest.raises(fit.FitError):
        fit.pump_current(pump, 28)


# filter

def network_voltages(values, omega, node):
    """Node voltages of the filter for 1 A into vctrl or vtune."""
    r, c1, c2, r3, c3 = (values[key] for key in fit.FILTER_PARTS)
    result = {"vctrl": [], "plate": [], "vtune": []}
    for w in omega:
        admittance = np.array([
            [1 / r + 1 / r3 + 1j * w * c2, -1 / r, -1 / r3],
            [-1 / r, 1 / r + 1j * w * c1, 0],
            [-1 / r3, 0, 1 / r3 + 1j * w * c3],
        ])
        current = np.array([1, 0, 0] if node == "vctrl" else [0, 0, 1], dtype=complex)
        voltages = np.linalg.solve(admittance, current)
        for key, value in zip(("vctrl", "plate", "vtune"), voltages):
            result[key].append(value)
    return {key: np.array(value) for key, value in result.items()}


def test_filter_values_recovered():
    values = {"r": 15.9e3, "c1": 33.4e-12, "c2": 1.83e-12, "r3": 10.2e3, "c3": 0.66e-12}
    omega = 2 * np.pi * np.logspace(5.3, 6.7, 8)
    found = fit.filter_from_ac(omega, network_voltages(values, omega, "vctrl"), network_voltages(values, omega, "vtune"))
    for key, value in values.items():
        assert found[key] == pytest.approx(value, rel=1e-6), key


def test_filter_swapped_injections_fail():
    values = {"r": 15.9e3, "c1": 33.4e-12, "c2": 1.83e-12, "r3": 10.2e3, "c3": 0.66e-12}
    omega = 2 * np.pi * np.logspace(5.3, 6.7, 8)
    with pytest.raises(fit.FitError):
        fit.filter_from_ac(omega, network_voltages(values, omega, "vtune"), network_voltages(values, omega, "vctrl"))


def test_filter_missing_node_fails():
    omega = 2 * np.pi * np.logspace(5.3, 6.7, 4)
    data = network_voltages({"r": 16e3, "c1": 33e-12, "c2": 1.8e-12, "r3": 10e3, "c3": 0.5e-12}, omega, "vctrl")
    del data["plate"]
    with pytest.raises(fit.FitError):
        fit.filter_from_ac(omega, data, data)


# forced vctrl

def settling(tau, final, start_value, start=50e-9, stop=450e-9):
    time_axis = np.linspace(0, stop, 4000)
    volts = np.where(time_axis < start, start_value,
                     final + (start_value - final) * np.exp(-(time_axis - start) / tau))
    return time_axis, volts


@pytest.mark.parametrize("start_value", [0.85, 0.2])
def test_settling_fit_known_tau(start_value):
    time_axis, volts = settling(40e-9, 0.5, start_value)
    final, tau, settle = fit.settling_fit(time_axis, volts, 50e-9, 450e-9)
    assert final == pytest.approx(0.5, abs=1e-5)
    assert tau == pytest.approx(40e-9, rel=0.01)
    assert settle == pytest.approx(40e-9 * math.log(abs(start_value - 0.5) / 1e-3), rel=0.02)


def test_settling_fit_unsettled_fails():
    time_axis, volts = settling(200e-9, 0.5, 0.85)
    with pytest.raises(fit.FitError):
        fit.settling_fit(time_axis, volts, 50e-9, 450e-9)


def test_settling_fit_without_step_fails():
    time_axis = np.linspace(0, 450e-9, 1000)
    with pytest.raises(fit.FitError):
        fit.settling_fit(time_axis, np.full_like(time_axis, 0.85), 50e-9, 450e-9)


def test_settling_fit_two_poles_fail():
    time_axis = np.linspace(0, 450e-9, 4000)
    after = np.clip(time_axis - 50e-9, 0, None)
    volts = 0.5 + 0.2 * np.exp(-after / 5e-9) + 0.15 * np.exp(-after / 60e-9) * np.sin(after / 20e-9)
    with pytest.raises(fit.FitError):
        fit.settling_fit(time_axis, volts, 50e-9, 450e-9)


# model agreement

def responses(cycles=60):
    k = np.arange(cycles)
    transistor = 20e-12 + 2e-9 * np.exp(-k / 8.0)
    model = 2e-9 * np.exp(-k / 10.0)
    return transistor, model


def test_model_error_known_answer():
    transistor, model = responses()
    k = np.arange(60)
    expected = np.max(np.abs(20e-12 + 2e-9 * np.exp(-k / 8.0) - 2e-9 * np.exp(-k / 10.0))) / 2e-9 * 100
    assert fit.model_error_pct(transistor, model, 2e-9) == pytest.approx(expected, rel=1e-9)
    assert 7 < expected < 7.5
    # a shorter window sees only the first cycles
    assert fit.model_error_pct(transistor, model, 2e-9, window=10) == pytest.approx(
        np.max(np.abs(transistor[:10] - model[:10])) / 2e-9 * 100)


def test_model_error_either_order_and_sign():
    transistor, model = responses()
    forward = fit.model_error_pct(transistor, model, 2e-9)
    assert fit.model_error_pct(model, transistor, 2e-9) == pytest.approx(forward)
    assert fit.model_error_pct(-transistor, -model, -2e-9) == pytest.approx(forward)


def test_model_error_takes_off_the_offsets():
    transistor, _ = responses()
    assert fit.model_error_pct(transistor, transistor - 20e-12, 2e-9) == pytest.approx(1.0)
    assert fit.model_error_pct(transistor, transistor - 20e-12, 2e-9, offsets=(20e-12, 0)) == pytest.approx(0, abs=1e-9)


def test_model_error_sign_error_is_large():
    transistor, model = responses()
    assert fit.model_error_pct(transistor, -model, 2e-9) > 150


def test_model_error_bad_input_fails():
    transistor, model = responses()
    with pytest.raises(fit.FitError):
        fit.model_error_pct(transistor[:8], model[:8], 2e-9)
    with pytest.raises(fit.FitError):
        fit.model_error_pct(transistor, model, 0)
    broken = model.copy()
    broken[3] = np.nan
    with pytest.raises(fit.FitError):
        fit.model_error_pct(transistor, broken, 2e-9)
    with pytest.raises(fit.FitError):
        fit.model_error_pct(transistor, model, 2e-9, window=80)


# worst case

def test_worst_in_both_orders():
    cases = [{"bw": 1.2, "n": 10}, {"bw": 2.1, "n": 20}]
    for order in (cases, cases[::-1]):
        assert fit.worst(order, "bw") == (2.1, {"bw": 2.1, "n": 20})
        assert fit.worst(order, "bw", min) == (1.2, {"bw": 1.2, "n": 10})


def test_worst_bad_input_fails():
    with pytest.raises(fit.FitError):
        fit.worst([], "bw")
    with pytest.raises(fit.FitError):
        fit.worst([{"bw": float("nan")}], "bw")


# the model's own reader of the parameter file

READER_TOP = """
module reader_top;
    string file, problem;
    int    band;
    real   volts;
    initial begin
        void'($value$plusargs("params=%s", file));
        void'($value$plusargs("band=%d", band));
        void'($value$plusargs("volts=%f", volts));
        problem = model_params::load(file, 0);
        if (problem != "") $display("problem: %s", problem);
        else $display("frequency = %0.6e", model_params::table_frequency(0, band, volts));
        $finish;
    end
endmodule
"""


@pytest.fixture(scope="module")
def reader(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reader")
    (folder / "reader_top.sv").write_text(READER_TOP)
    root = pathlib.Path(__file__).resolve().parent.parent
    done = subprocess.run(["verilator", "--binary", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", "reader_top",
                           "-Mdir", str(folder / "obj"), "-o", str(folder / "reader"), "-CFLAGS", "-O0",
                           "-MAKEFLAGS", "VM_PARALLEL_BUILDS=0", "-j", "1",
                           str(root / "model" / "model_params.sv"), str(folder / "reader_top.sv")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]

    def run(params, band, volts):
        path = folder / "params.txt"
        path.write_text(params)
        return subprocess.run([str(folder / "reader"), f"+params={path}", f"+band={band}", f"+volts={volts}"],
                              capture_output=True, text=True)
    return run


def partial_params():
    params = sample_params()
    params["ring"][12] = params["ring"][12][:3]
    return params


def test_model_reader_takes_a_band_that_ends_at_vmid(reader):
    text = fit.format_params(partial_params(), partial=True)
    middle, gain = 1300e6 * 0.92 ** 12, 250e6 * 0.92 ** 12
    done = reader(text, 12, 0.7)
    assert done.returncode == 0 and f"frequency = {middle + gain * (0.7 - 0.85):.6e}" in done.stdout
    whole = reader(text, 3, 1.0)
    assert f"frequency = {1300e6 * 0.92 ** 3 + 250e6 * 0.92 ** 3 * 0.15:.6e}" in whole.stdout


def test_model_reader_stops_past_a_short_band(reader):
    done = reader(fit.format_params(partial_params(), partial=True), 12, 1.0)
    assert done.returncode != 0 and "measured up to 0.850 V only" in done.stdout + done.stderr


@pytest.mark.parametrize("keep", [lambda line: not line.startswith("ring 3 ") or " 0.450000 " in line,
                                  lambda line: not line.startswith("ring 3 0.450000")])
def test_model_reader_refuses_a_band_of_one_point_or_above_the_low_end(reader, keep):
    text = "".join(line + "\n" for line in fit.format_params(sample_params()).splitlines() if keep(line))
    done = reader(text, 5, 0.85)
    assert "problem:" in done.stdout and "band 3" in done.stdout
