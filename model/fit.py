"""Block measurements turned into the model's parameters, and the loop figures drawn from them."""

import math

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import curve_fit

BANDS = 16
CODES = 64
WINDOW = (0.45, 1.25)
TRIM_POINTS = (0.50, 1.20)
FILTER_PARTS = ("r", "c1", "c2", "r3", "c3")
FORCE_LEVELS = ("lo", "mid", "hi")
SCALARS = ("vdd", "divider_delay", "pfd_reset", "force_tau")
REACH_LIMIT = 0.18


class FitError(RuntimeError):
    """A measurement or parameter that cannot be used."""


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FitError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FitError(f"{what}: {text!r} is not finite")
    return value


def _integer(text, what, low, high):
    try:
        value = int(text)
    except ValueError:
        raise FitError(f"{what}: {text!r} is not an integer") from None
    if not low <= value <= high:
        raise FitError(f"{what}: {value} is outside {low} to {high}")
    return value


# parameter file

def check_params(params, partial=False):
    """Raise FitError unless every kind of entry is there and sensible.

    With partial, a band may stop short of the window's high end, as the temperature extremes'
    bands that only the band choice at vmid reads do.
    """
    if not params.get("corner"):
        raise FitError("no corner entry")
    for name in SCALARS:
        if name not in params:
            raise FitError(f"no {name} entry")
        if not params[name] > 0:
            raise FitError(f"{name} must be positive, not {params[name]}")

    ring = params.get("ring", {})
    for band in range(BANDS):
        points = ring.get(band)
        if not points:
            raise FitError(f"no ring entries for band {band}")
        volts = [volts for volts, _ in points]
        if any(later <= earlier for earlier, later in zip(volts, volts[1:])):
            raise FitError(f"band {band}: vctrl is not ascending")
        if not (whole(points) or partial and len(points) >= 2 and volts[0] <= WINDOW[0] + 1e-9):
            raise FitError(f"band {band}: {len(points)} points from {volts[0]} to {volts[-1]} V, need at least 3 "
                           f"from {WINDOW[0]} to {WINDOW[1]} V" + (", or 2 from 0.45 V on" if partial else ""))
        if any(frequency <= 0 for _, frequency in points):
            raise FitError(f"band {band}: a frequency is not positive")

    pump = params.get("pump", {})
    missing = [code for code in range(CODES) if code not in pump]
    if missing:
        raise FitError(f"no pump entry for codes {missing[:8]}")
    if any(up <= 0 or down <= 0 for up, down in pump.values()):
        raise FitError("a pump current is not positive")

    for part in FILTER_PARTS:
        if not params.get("filter", {}).get(part, 0) > 0:
            raise FitError(f"no positive filter {part} entry")
    for level in FORCE_LEVELS:
        if not params.get("force", {}).get(level, 0) > 0:
            raise FitError(f"no positive force {level} entry")


def format_params(params, heading=(), partial=False):
    check_params(params, partial)
    lines = [f"# {line}" for line in heading]
    lines += [f"corner {params['corner']}", f"vdd {params['vdd']:.6g}"]
    for band in range(BANDS):
        lines += [f"ring {band} {volts:.6f} {frequency:.7e}" for volts, frequency in params["ring"][band]]
    for code in range(CODES):
        up, down = params["pump"][code]
        lines.append(f"pump {code} {up:.6e} {down:.6e}")
    lines += [f"filter {part} {params['filter'][part]:.6e}" for part in FILTER_PARTS]
    lines += [f"divider_delay {params['divider_delay']:.6e}", f"pfd_reset {params['pfd_reset']:.6e}"]
    lines += [f"force {level} {params['force'][level]:.6f}" for level in FORCE_LEVELS]
    lines.append(f"force_tau {params['force_tau']:.6e}")
    return "\n".join(lines) + "\n"


def write_params(path, params, heading=(), partial=False):
    text = format_params(params, heading, partial)
    with open(path, "w") as handle:
        handle.write(text)


def parse_params(text, source="parameter file", partial=False):
    params = {"ring": {}, "pump": {}, "filter": {}, "force": {}}
    seen = set()
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        kind, where = fields[0], f"{source} line {number}"
        sizes = {"corner": 2, "vdd": 2, "ring": 4, "pump": 4, "filter": 3, "divider_delay": 2,
                 "pfd_reset": 2, "force": 3, "force_tau": 2}
        if kind not in sizes:
            raise FitError(f"{where}: unknown entry {kind!r}")
        if len(fields) != sizes[kind]:
            raise FitError(f"{where}: {kind} takes {sizes[kind] - 1} fields, not {len(fields) - 1}")

        key = tuple(fields[:2]) if kind in ("pump", "filter", "force") else (kind,)
        if kind != "ring" and key in seen:
            raise FitError(f"{where}: {' '.join(key)} given twice")
        seen.add(key)

        if kind == "corner":
            params["corner"] = fields[1]
        elif kind == "ring":
            band = _integer(fields[1], where, 0, BANDS - 1)
            params["ring"].setdefault(band, []).append((_number(fields[2], where), _number(fields[3], where)))
        elif kind == "pump":
            code = _integer(fields[1], where, 0, CODES - 1)
            params["pump"][code] = (_number(fields[2], where), _number(fields[3], where))
        elif kind == "filter":
            if fields[1] not in FILTER_PARTS:
                raise FitError(f"{where}: unknown filter part {fields[1]!r}")
            params["filter"][fields[1]] = _number(fields[2], where)
        elif kind == "force":
            if fields[1] not in FORCE_LEVELS:
                raise FitError(f"{where}: unknown force level {fields[1]!r}")
            params["force"][fields[1]] = _number(fields[2], where)
        else:
            params[kind] = _number(fields[1], where)
    check_params(params, partial)
    return params


def read_params(path, partial=False):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from None
    return parse_params(text, str(path), partial)


# ring

def whole(points):
    """A band's table holds at least 3 points and covers the tuning window."""
    return len(points) >= 3 and points[0][0] <= WINDOW[0] + 1e-9 and points[-1][0] >= WINDOW[1] - 1e-9


def _curve(points):
    if len(points) < 2:
        raise FitError(f"a band of {len(points)} point cannot be read between points")
    volts, frequency = np.array(points, dtype=float).T
    # not-a-knot spline: exact for a cubic, so a gently curved band keeps its local gain
    return CubicSpline(volts, frequency, extrapolate=False)


def frequency_at(points, volts):
    value = float(_curve(points)(volts))
    if not math.isfinite(value):
        raise FitError(f"{volts} V is outside the measured points")
    return value


def locked_vctrl(points, target):
    """vctrl at which the band runs at target, or None when the window does not reach it."""
    if not whole(points):
        raise FitError("the band's table does not cover the window, so its reach is unknown")
    volts, frequency = np.array(points, dtype=float).T
    if np.any(np.diff(frequency) <= 0):
        raise FitError("the band's frequency does not rise with vctrl")
    if not frequency[0] <= target <= frequency[-1]:
        return None
    curve = _curve(points)
    low, high = volts[0], volts[-1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if curve(middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def local_gain(points, volts):
    """Hz/V of the cubic spline through the measured points."""
    if not whole(points):
        raise FitError("the band's table does not cover the window")
    value = float(_curve(points).derivative()(volts))
    if not (math.isfinite(value) and value > 0):
        raise FitError(f"no positive gain at {volts} V")
    return value


def secant_gain(points, low=TRIM_POINTS[0], high=TRIM_POINTS[1]):
    return (frequency_at(points, high) - frequency_at(points, low)) / (high - low)


def candidate_bands(ring, target, vmid):
    """The bands that the binary search at vmid and the nearer-of-two choice can leave."""
    faster = [band for band in range(BANDS) if frequency_at(ring[band], vmid) > target]
    band = max(faster) if faster else 0
    return [band] + [band + 1] * (band < BANDS - 1)


def selectable_bands(ring, target, vmid):
    """Candidates that pass the reach check, nearest first."""
    found = []
    for band in candidate_bands(ring, target, vmid):
        error = abs(frequency_at(ring[band], vmid) / target - 1)
        if error <= REACH_LIMIT:
            found.append((error, band))
    return [band for _, band in sorted(found)]


def reachable_bands(ring, target):
    return [band for band in range(BANDS) if locked_vctrl(ring[band], target) is not None]


def pump_current(pump, code):
    """Mean of the up and down currents."""
    if code not in pump:
        raise FitError(f"no pump entry for code {code}")
    return 0.5 * sum(pump[code])


# filter

def filter_from_ac(omega, inject_vctrl, inject_vtune):
    """R, C1, C2, R3 and C3 from two current injections of 1 A.

    Each injection is a dict of complex node voltages vctrl, plate and vtune at the angular
    frequencies omega. Node equations of the network (C2 and R at vctrl, C1 at the plate, R3
    into vtune with C3) are solved in the least-squares sense over the frequencies.
    """
    omega = np.asarray(omega, dtype=float)
    a = {key: np.asarray(value, dtype=complex) for key, value in inject_vctrl.items()}
    b = {key: np.asarray(value, dtype=complex) for key, value in inject_vtune.items()}
    for name, data in (("vctrl", a), ("vtune", b)):
        for node in ("vctrl", "plate", "vtune"):
            if node not in data or data[node].shape != omega.shape:
                raise FitError(f"injection at {name}: no {node} voltage at every frequency")

    # vtune node, injection at vtune: 1 = (vt - vc) g3 + j w c3 vt
    rows = np.concatenate([np.column_stack([(b["vtune"] - b["vctrl"]).real, -(omega * b["vtune"]).imag]),
                           np.column_stack([(b["vtune"] - b["vctrl"]).imag, (omega * b["vtune"]).real])])
    g3, c3 = np.linalg.lstsq(rows, np.concatenate([np.ones_like(omega), np.zeros_like(omega)]), rcond=None)[0]

    # vctrl node, injection at vctrl: 1 = (vc - vp) g + (vc - vt) g3 + j w c2 vc
    rest = 1 - (a["vctrl"] - a["vtune"]) * g3
    rows = np.concatenate([np.column_stack([(a["vctrl"] - a["plate"]).real, -(omega * a["vctrl"]).imag]),
                           np.column_stack([(a["vctrl"] - a["plate"]).imag, (omega * a["vctrl"]).real])])
    g, c2 = np.linalg.lstsq(rows, np.concatenate([rest.real, rest.imag]), rcond=None)[0]

    # plate node: (vc - vp) g = j w c1 vp
    c1 = float(np.mean(((a["vctrl"] - a["plate"]) * g / (1j * omega * a["plate"])).real))
    values = {"r": 1 / g if g > 0 else -1, "c1": c1, "c2": c2, "r3": 1 / g3 if g3 > 0 else -1, "c3": c3}
    bad = [name for name, value in values.items() if not (math.isfinite(value) and value > 0)]
    if bad:
        raise FitError(f"filter fit gave non-positive {', '.join(bad)}: {values}")
    return {name: float(value) for name, value in values.items()}


# forced vctrl

def settling_fit(time_axis, volts, start, stop, share=0.3):
    """Final value and time constant of a single-pole settling between start and stop.

    The fit starts where the error has fallen under share of the step, so the switch's
    first, faster charge sharing stays out of it.
    """
    time_axis = np.asarray(time_axis, dtype=float)
    volts = np.asarray(volts, dtype=float)
    inside = (time_axis >= start) & (time_axis <= stop)
    if np.count_nonzero(inside) < 10:
        raise FitError(f"fewer than 10 samples from {start} to {stop} s")
    t, v = time_axis[inside], volts[inside]
    initial, final_guess = v[0], v[-1]
    step = final_guess - initial
    if abs(step) < 1e-3:
        raise FitError(f"no step to fit between {start} and {stop} s")
    late = np.nonzero(np.abs(v - final_guess) <= share * abs(step))[0]
    if len(late) == 0 or t[-1] - t[late[0]] <= 0:
        raise FitError("the settling never comes near its end value")
    first = late[0]
    t_fit, v_fit = t[first:] - t[first], v[first:]

    def shape(t_value, final, amplitude, tau):
        return final + amplitude * np.exp(-t_value / tau)

    guess = (final_guess, v_fit[0] - final_guess, max((t_fit[-1]) / 5, 1e-12))
    try:
        (final, amplitude, tau), _ = curve_fit(shape, t_fit, v_fit, p0=guess, maxfev=5000)
    except RuntimeError as error:
        raise FitError(f"settling fit failed: {error}") from None
    if not (tau > 0 and math.isfinite(tau)):
        raise FitError(f"settling fit gave tau {tau}")
    if tau * 3 > t_fit[-1]:
        raise FitError(f"the window holds only {t_fit[-1] / tau:.1f} time constants; the force has not settled")
    residual = np.max(np.abs(shape(t_fit, final, amplitude, tau) - v_fit))
    if residual > 0.05 * abs(step):
        raise FitError(f"the settling is not single-pole: residual {residual * 1e3:.1f} mV")

    # last time the error exceeds 1 mV, from the start of the window
    outside = np.nonzero(np.abs(v - final) > 1e-3)[0]
    settle = (t[outside[-1]] if len(outside) else t[0]) - start
    return float(final), float(tau), float(settle)


# model agreement

def model_error_pct(transistor, model, step, offsets=(0.0, 0.0), window=None):
    """Largest difference of the two per-cycle phase errors after the step, as a share of the step.

    Both are fb edge minus reference edge in seconds, one value a reference cycle from the step on,
    compared over the first window cycles (all that both have by default). offsets holds each
    loop's own static phase error, which is taken off first when the caller wants the step
    responses compared without it.
    """
    transistor = np.asarray(transistor, dtype=float).ravel()
    model = np.asarray(model, dtype=float).ravel()
    if not step or not math.isfinite(step):
        raise FitError(f"the step must be a finite non-zero time, not {step}")
    cycles = min(len(transistor), len(model)) if window is None else window
    if cycles < 10 or len(transistor) < cycles or len(model) < cycles:
        raise FitError(f"need at least 10 cycles of both responses, have {len(transistor)} and {len(model)}")
    if not (np.all(np.isfinite(transistor[:cycles])) and np.all(np.isfinite(model[:cycles]))
            and all(math.isfinite(offset) for offset in offsets)):
        raise FitError("a phase error or offset is not finite")
    difference = (transistor[:cycles] - offsets[0]) - (model[:cycles] - offsets[1])
    return float(np.max(np.abs(difference)) / abs(step) * 100)


# worst cases

def worst(cases, key, pick=max):
    """The case whose key is largest (pick=max) or least (pick=min), with its value."""
    cases = list(cases)
    if not cases:
        raise FitError("no cases to take the worst of")
    values = [case[key] for case in cases]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise FitError(f"a case has no finite {key}")
    chosen = pick(range(len(cases)), key=lambda index: values[index])
    return values[chosen], cases[chosen]
