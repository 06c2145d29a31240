"""Interpolator phase error split by source, from the raw file of benches/phase_sources.sp."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import clockmeas as cm  # noqa: E402
import phase_post as post  # noqa: E402

STEP_DEG = post.STEP_DEG
FIGURES = ("edge_harmonic_deg", "edge_inl_deg", "iq_amp_err_pct", "iq_skew_deg",
           "sum_inl_deg", "slope_spread_pct", "gain_inl_deg", "clk_inl_deg",
           "buffer_delay_spread_ps", "out_offset_mv")


def differential(data, name):
    return np.asarray(data[f"v({name})"], dtype=float) - np.asarray(data[f"v({name}b)"], dtype=float)


def one_period(t, v, t_from, period, points=720):
    """v on an even grid over the period that starts at t_from."""
    grid = t_from + period * np.arange(points) / points
    if grid[-1] > t[-1] or grid[0] < t[0]:
        raise cm.MeasureError("the edge period lies outside the run")
    return np.interp(grid, t, v)


def fundamental(wave):
    """Amplitude and phase (degrees) of the first harmonic of one period."""
    spectrum = np.fft.rfft(wave) / len(wave) * 2
    return abs(spectrum[1]), math.degrees(np.angle(spectrum[1]))


def rising_phase(wave):
    """Phase in degrees of the first rising zero crossing of one period, by linear interpolation."""
    ahead = np.roll(wave, -1)
    found = np.nonzero((wave < 0) & (ahead >= 0))[0]
    if len(found) != 1:
        raise cm.MeasureError(f"{len(found)} rising zero crossings in one period, need one")
    k = found[0]
    return 360.0 * (k + wave[k] / (wave[k] - ahead[k])) / len(wave)


def table_inl(edge_i, edge_q):
    """INL of the code table applied exactly to two sampled edges of one period."""
    phases = [rising_phase(wi * edge_i + wq * edge_q) for wi, wq in post.cosine_table()]
    return cm.inl_deg(np.unwrap(np.radians(phases)) * 180 / math.pi, STEP_DEG)


def edge_figures(data, t_from, period):
    """Edge shape: the table applied to the coupled edges, and to I alone shifted a quarter period."""
    t = np.asarray(data["time"], dtype=float)
    edge_i = one_period(t, differential(data, "xdut.xinterp.g_i"), t_from, period)
    edge_q = one_period(t, differential(data, "xdut.xinterp.g_q"), t_from, period)
    amp_i, phase_i = fundamental(edge_i)
    amp_q, phase_q = fundamental(edge_q)
    if min(amp_i, amp_q) <= 0:
        raise cm.MeasureError("an edge has no fundamental")
    skew = (phase_i - phase_q - 90.0 + 180.0) % 360.0 - 180.0
    return {
        "edge_harmonic_deg": table_inl(edge_i, np.roll(edge_i, len(edge_i) // 4)),
        "edge_inl_deg": table_inl(edge_i, edge_q),
        "iq_amp_err_pct": 100 * abs(amp_q / amp_i - 1),
        "iq_skew_deg": skew,
    }


def code_phases(data, period, t_to, vdd):
    """Per code: phase of the sum's and output's rising zero crossings, slope, clk_p edge and offset."""
    t = np.asarray(data["time"], dtype=float)
    windows = post.code_windows(t, post.decode_codes(data, vdd))
    missing = [code for code in range(32) if code not in windows or windows[code][0] >= t_to]
    if missing:
        raise cm.MeasureError(f"codes {missing} never held in the sweep")
    ref = cm.crossings(t, np.asarray(data["v(clk_i)"]), vdd / 2, "rise")
    clk = cm.crossings(t, np.asarray(data["v(clk_p)"]), vdd / 2, "rise")
    total = differential(data, "xdut.xinterp.sum")
    out = differential(data, "xdut.ip")
    sum_rises = cm.crossings(t, total, 0.0, "rise")
    out_rises = cm.crossings(t, out, 0.0, "rise")

    result = {key: [] for key in ("sum", "out", "clk", "slope", "delay", "offset")}
    for code in range(32):
        start, end = windows[code][0], min(windows[code][1], t_to)
        # the last output crossing in the window belongs to this code; see phase_post.sweep
        out_edges = out_rises[(out_rises > start) & (out_rises <= end)][-1:]
        if len(out_edges) == 0:
            raise cm.MeasureError(f"code {code}: no rising crossing of the output")
        sum_edges = sum_rises[(sum_rises > out_edges[0] - 0.5 * period) & (sum_rises <= out_edges[0] + 0.25 * period)][-1:]
        clk_edges = clk[(clk > out_edges[0]) & (clk < out_edges[0] + 0.75 * period)][:1]
        if not (len(sum_edges) and len(clk_edges)):
            raise cm.MeasureError(f"code {code}: a rising crossing is missing")
        result["sum"].append(cm.phase_deg(ref, sum_edges, period))
        result["out"].append(cm.phase_deg(ref, out_edges, period))
        result["clk"].append(cm.phase_deg(ref, clk_edges, period))
        result["delay"].append(clk_edges[0] - out_edges[0])

        # slope of the sum at its crossing, over 2 % of a period either side
        edge = sum_edges[0]
        span = 0.02 * period
        result["slope"].append((np.interp(edge + span, t, total) - np.interp(edge - span, t, total)) / (2 * span))
        part = post.window(t, out, end - period, end)
        result["offset"].append((part.max() + part.min()) / 2)
    return {key: np.array(value) for key, value in result.items()}


def measure(path):
    data = cm.read_raw(path)
    t = np.asarray(data["time"], dtype=float)
    vdd = float(np.median(data["v(vdd)"]))
    start, end, ring = post.ring_segments(t, data["v(ring_phase)"])[0]
    period = 2 / ring

    windows = post.code_windows(t, post.decode_codes(data, vdd))
    figures = edge_figures(data, windows[0][1] - 1.2 * period, period)
    codes = code_phases(data, period, end, vdd)
    if np.any(codes["slope"] <= 0):
        raise cm.MeasureError("the sum falls at a rising crossing")
    figures["sum_inl_deg"] = cm.inl_deg(codes["sum"], STEP_DEG)
    figures["slope_spread_pct"] = 100 * (codes["slope"].max() / codes["slope"].min() - 1)
    figures["gain_inl_deg"] = cm.inl_deg(codes["out"], STEP_DEG)
    figures["clk_inl_deg"] = cm.inl_deg(codes["clk"], STEP_DEG)
    figures["buffer_delay_spread_ps"] = 1e12 * np.ptp(codes["delay"])
    figures["out_offset_mv"] = 1e3 * np.max(np.abs(codes["offset"]))
    for code in range(32):
        print(f"phase_sources: code {code} sum {codes['sum'][code]:.2f} out {codes['out'][code]:.2f} "
              f"clk {codes['clk'][code]:.2f} deg, slope {codes['slope'][code] * 1e-9:.3f} V/ns, "
              f"buffer {codes['delay'][code] * 1e12:.1f} ps")
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("phase_sources: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = measure(os.path.join(folder, "phase_sources.raw"))
        for name in FIGURES:
            cm.print_figure(name, figures[name])
    except (cm.MeasureError, OSError, KeyError) as error:
        print(f"phase_sources: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
