"""Phase generator figures from the raw files of the phase bench."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import clockmeas as cm  # noqa: E402

DIVIDES = (2, 4, 8)
OCTAVE_MHZ = (500.0, 750.0, 1000.0)
SWEEP_DIVIDE = {2: "inl_400_deg", 8: "inl_100_deg"}
ORDERED_SWEEP = 2
STEP_DEG = 11.25
FIGURES = ("inl_100_deg", "inl_400_deg", "swing_var_db", "dc_shift_mv", "octave_gaps", "duty_err_pct")


def cosine_table():
    """Reset code table: (wi, wq) for codes 0 to 31, 31 cos and 31 sin rounded."""
    table = []
    for code in range(32):
        phase = math.radians(code * STEP_DEG)
        table.append((int(round(31 * math.cos(phase))), int(round(31 * math.sin(phase)))))
    return table


def decode_codes(data, vdd):
    """Code index at every sample from the twelve weight bits, -1 where no table entry matches."""
    weights = []
    for channel in "iq":
        bits = [np.asarray(data[f"v(w{channel}{k})"]) > vdd / 2 for k in range(6)]
        magnitude = sum(bits[k].astype(int) << k for k in range(5))
        weights.append(np.where(bits[5], -magnitude, magnitude))
    lookup = {pair: code for code, pair in enumerate(cosine_table())}
    return np.array([lookup.get((int(a), int(b)), -1) for a, b in zip(*weights)])


def code_windows(t, codes):
    """Longest run of samples for every code: {code: (start, end)}."""
    windows = {}
    change = np.nonzero(np.diff(codes))[0] + 1
    starts = np.concatenate(([0], change))
    ends = np.concatenate((change, [len(codes)])) - 1
    for first, last in zip(starts, ends):
        code = int(codes[first])
        if code < 0:
            continue
        span = (t[first], t[last])
        if code not in windows or span[1] - span[0] > windows[code][1] - windows[code][0]:
            windows[code] = span
    return windows


def ring_segments(t, ring_phase, tolerance=0.002):
    """Stretches of constant ring frequency: list of (start, end, hertz)."""
    t = np.asarray(t, dtype=float)
    cycles = np.asarray(ring_phase, dtype=float)
    grid = np.arange(t[0], t[-1], 50e-12)
    if len(grid) < 3:
        raise cm.MeasureError("run too short to find its ring frequency")
    rate = np.diff(np.interp(grid, t, cycles)) / np.diff(grid)
    segments = []
    start = 0
    for k in range(1, len(rate) + 1):
        if k == len(rate) or abs(rate[k] - rate[start]) > tolerance * rate[start]:
            if k - start > 4:
                segments.append((grid[start], grid[k], float(np.median(rate[start:k]))))
            start = k
    return segments


def window(t, v, t_from, t_to):
    keep = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(keep) < 4:
        raise cm.MeasureError(f"no samples between {t_from} and {t_to}")
    return v[keep]


def sweep(data, period, t_to, vdd):
    """Phase, swing and level for every code held before t_to."""
    t = np.asarray(data["time"])
    windows = code_windows(t, decode_codes(data, vdd))
    missing = [code for code in range(32) if code not in windows or windows[code][0] >= t_to]
    if missing:
        raise cm.MeasureError(f"codes {missing} never held in the sweep")

    ref = cm.crossings(t, np.asarray(data["v(clk_i)"]), vdd / 2, "rise")
    rises = cm.crossings(t, np.asarray(data["v(clk_p)"]), vdd / 2, "rise")
    diff = np.asarray(data["v(xdut.ip)"]) - np.asarray(data["v(xdut.ipb)"])
    common = (np.asarray(data["v(xdut.ip)"]) + np.asarray(data["v(xdut.ipb)"])) / 2

    zeros = cm.crossings(t, diff, 0.0, "rise")

    phases, swings, levels = [], [], []
    for code in range(32):
        start, end = windows[code][0], min(windows[code][1], t_to)
        # The code changes a quarter period after a rising zero crossing of the interpolator
        # output, so the crossing that it sets is the last one in its window, and clk_p
        # rises once the buffer has followed it.
        edges = []
        for crossing in zeros[(zeros > start) & (zeros <= end)][::-1]:
            edges = rises[(rises > crossing) & (rises < crossing + 0.75 * period)][:1]
            if len(edges):
                break
        if len(edges) == 0:
            raise cm.MeasureError(f"code {code}: no rising crossing of the interpolator output "
                                  "that clk_p follows")
        phases.append(cm.phase_deg(ref, edges, period))
        swing = window(t, diff, end - period, end)
        swings.append(swing.max() - swing.min())
        levels.append(window(t, common, end - period, end).mean())
    return np.array(phases), np.array(swings), np.array(levels)


def octave_point(data, start, end, period, vdd):
    """True when both outputs toggle once a period with full swing over the last three periods."""
    t = np.asarray(data["time"])
    t_from = max(start, end - 3.2 * period)
    for name in ("v(clk_i)", "v(clk_p)"):
        v = np.asarray(data[name])
        rises = cm.crossings(t, v, vdd / 2, "rise")
        rises = rises[(rises >= t_from) & (rises <= end)]
        part = window(t, v, t_from, end)
        if len(rises) < 3 or np.any(np.abs(np.diff(rises) / period - 1) > 0.2):
            return False
        if part.min() > 0.1 * vdd or part.max() < 0.9 * vdd:
            return False
    return True


def held_duties(data, end, period, vdd):
    """Duty cycles of clk_i and clk_p over the two periods before end, with the code held."""
    t = np.asarray(data["time"])
    return [cm.duty(t, np.asarray(data[name]), vdd / 2, end - 2.2 * period, end) for name in ("v(clk_i)", "v(clk_p)")]


def spread_db(swings):
    swings = np.asarray(swings, dtype=float)
    if np.any(swings <= 0):
        raise cm.MeasureError("an output swing is not positive")
    return 20 * math.log10(swings.max() / swings.min())


def is_sample(data):
    """A mismatch sample run, from the deck's copy of MC_MM_SWITCH."""
    flag = np.asarray(data["v(mm)"], dtype=float)
    if not np.all(np.isfinite(flag)) or np.any((flag > 0.01) & (flag < 0.99)):
        raise cm.MeasureError("the mismatch flag is neither 0 nor 1")
    return bool(flag[0] > 0.5)


def measure(folder):
    figures = {}
    gaps = 0
    swing_db, level_mv, duty_err = [], [], []
    first = cm.read_raw(os.path.join(folder, "phase_div2.raw"))
    sample = is_sample(first)
    for divide in DIVIDES:
        if sample and divide not in SWEEP_DIVIDE:
            continue
        data = first if divide == 2 else cm.read_raw(os.path.join(folder, f"phase_div{divide}.raw"))
        if is_sample(data) != sample:
            raise cm.MeasureError(f"phase_div{divide}.raw has another mismatch flag")
        t = np.asarray(data["time"])
        vdd = float(np.median(data["v(vdd)"]))
        segments = ring_segments(t, data["v(ring_phase)"])

        if divide in SWEEP_DIVIDE:
            start, end, ring = segments[0]
            period = divide / ring
            phases, swings, levels = sweep(data, period, end, vdd)
            figures[SWEEP_DIVIDE[divide]] = cm.inl_deg(phases, STEP_DEG)
            # A strided window is shorter than a period, so swing and level come from the ordered sweep.
            if divide == ORDERED_SWEEP:
                swing_db.append(spread_db(swings))
                level_mv.append(1e3 * (levels.max() - levels.min()))
            for code, (phase, swing) in enumerate(zip(phases, swings)):
                print(f"phase: divide {divide} code {code} at {phase:.2f} deg, swing {swing * 1e3:.1f} mV")

        if sample:
            continue
        start, end, ring = segments[0]
        duties = held_duties(data, end, divide / ring, vdd)
        print(f"phase: divide {divide} ring {ring / 1e6:.0f} MHz, duty {100 * duties[0]:.1f} % (clk_i), "
              f"{100 * duties[1]:.1f} % (clk_p)")
        duty_err.extend(100 * abs(value - 0.5) for value in duties)
        for target in OCTAVE_MHZ:
            found = [s for s in segments if abs(s[2] / 1e6 - target) < 0.01 * target]
            if not found:
                raise cm.MeasureError(f"divide {divide}: no stretch with the ring at {target} MHz")
            start, end, ring = found[0]
            ok = octave_point(data, start, end, divide / ring, vdd)
            print(f"phase: divide {divide} ring {target:.0f} MHz {'toggles' if ok else 'fails'}")
            gaps += 0 if ok else 1

    if sample:
        return figures
    figures["swing_var_db"] = max(swing_db)
    figures["dc_shift_mv"] = max(level_mv)
    figures["octave_gaps"] = gaps
    figures["duty_err_pct"] = max(duty_err)
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("phase_post: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = measure(folder)
        for name in FIGURES:
            if name in figures:
                cm.print_figure(name, figures[name])
    except (cm.MeasureError, OSError, KeyError) as error:
        print(f"phase_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
