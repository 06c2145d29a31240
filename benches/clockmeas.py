"""Clock measurements on ngspice transient results."""

import argparse
import math
import sys

import numpy as np


class MeasureError(RuntimeError):
    """A measurement that cannot be made from the data it was given."""


# raw files

def _header_line(data, pos):
    end = data.find(b"\n", pos)
    if end < 0:
        raise MeasureError("raw file ends inside a header")
    return data[pos:end].decode("latin-1").rstrip("\r"), end + 1


def _read_header(data, pos, path):
    header = {}
    names = []
    while True:
        line, pos = _header_line(data, pos)
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            break
        if key == "variables":
            count = header.get("no. variables")
            if count is None:
                raise MeasureError(f"{path}: variable list before its count")
            for _ in range(count):
                line, pos = _header_line(data, pos)
                fields = line.split()
                if len(fields) < 3:
                    raise MeasureError(f"{path}: bad variable line {line!r}")
                names.append((fields[1].lower(), fields[2].lower()))
            continue
        if key in ("no. variables", "no. points"):
            try:
                header[key] = int(value)
            except ValueError:
                header[key] = -1
            if header[key] < 0:
                raise MeasureError(f"{path}: bad line {line!r}")
        else:
            header[key] = value.strip()
    if "no. points" not in header or not names:
        raise MeasureError(f"{path}: header lacks its points or variables")
    if "complex" in header.get("flags", "").lower():
        raise MeasureError(f"{path}: complex data is not supported")
    return header, names, key, pos


def _ascii_values(data, pos, rows, columns, path):
    # The value block ends where the next plot's header starts.
    end = data.find(b"\nTitle:", pos)
    end = len(data) if end < 0 else end + 1
    tokens = data[pos:end].split()
    if len(tokens) != rows * (columns + 1):
        raise MeasureError(f"{path}: {len(tokens)} values where "
                           f"{rows * (columns + 1)} were expected")
    try:
        table = np.array([float(token) for token in tokens]).reshape(rows, columns + 1)
    except ValueError:
        raise MeasureError(f"{path}: unreadable value in the data") from None
    if not np.array_equal(table[:, 0], np.arange(rows)):
        raise MeasureError(f"{path}: point indices out of order")
    return table[:, 1:], end


def read_raw(path):
    """Vectors of the last plot in an ngspice raw file, binary or ascii, by lower-case name."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not data.startswith(b"Title:"):
        raise MeasureError(f"{path}: not an ngspice raw file")

    pos = 0
    plot = None
    while pos < len(data):
        header, names, section, pos = _read_header(data, pos, path)
        rows, columns = header["no. points"], len(names)
        if columns != header["no. variables"]:
            raise MeasureError(f"{path}: variable count does not match its list")
        if section == "binary":
            size = rows * columns * 8
            if pos + size > len(data):
                raise MeasureError(f"{path}: truncated, {len(data) - pos} of {size} data bytes")
            table = np.frombuffer(data, dtype="<f8", count=rows * columns, offset=pos)
            table = table.reshape(rows, columns)
            pos += size
        else:
            table, pos = _ascii_values(data, pos, rows, columns, path)
        plot = (names, table)
        while data[pos:pos + 1] in (b"\n", b"\r"):
            pos += 1

    names, table = plot
    vectors = {}
    for column, (name, kind) in enumerate(names):
        vector = np.array(table[:, column], dtype=float)
        vectors[name] = vector
        # older ngspice names a source current v1#branch
        if name.endswith("#branch"):
            vectors.setdefault(f"i({name[:-7]})", vector)
        elif kind == "voltage" and "(" not in name:
            vectors.setdefault(f"v({name})", vector)
    if "time" not in vectors:
        raise MeasureError(f"{path}: the last plot has no time vector")
    if len(vectors["time"]) == 0:
        raise MeasureError(f"{path}: the last plot has no points")
    return vectors


# edges

def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and signal differ in shape: {t.shape} and {v.shape}")
    if len(t) < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("time or signal is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, by linear interpolation between samples."""
    t, v = _series(t, v)
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")

    # A sample exactly at the level counts as high, so a touch gives a rise and a fall.
    high = v >= level
    change = np.nonzero(high[1:] != high[:-1])[0]
    if edge == "rise":
        change = change[high[change + 1]]
    elif edge == "fall":
        change = change[~high[change + 1]]

    before, after = v[change], v[change + 1]
    share = (level - before) / (after - before)
    return t[change] + share * (t[change + 1] - t[change])


def _in_window(edges, t_from, t_to):
    edges = np.asarray(edges, dtype=float)
    if t_from is not None:
        edges = edges[edges >= t_from]
    if t_to is not None:
        edges = edges[edges <= t_to]
    return edges


def frequency(t, v, level, t_from=None, t_to=None):
    """Mean frequency over the whole periods between rising crossings in the window."""
    rises = _in_window(crossings(t, v, level, "rise"), t_from, t_to)
    if len(rises) < 2 or rises[-1] <= rises[0]:
        raise MeasureError(f"{len(rises)} rising crossings of {level} in the window, need two")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def duty(t, v, level, t_from=None, t_to=None):
    """Mean duty cycle (0 to 1) over the whole periods between rising crossings in the window."""
    rises = _in_window(crossings(t, v, level, "rise"), t_from, t_to)
    falls = crossings(t, v, level, "fall")
    if len(rises) < 2 or rises[-1] <= rises[0]:
        raise MeasureError(f"{len(rises)} rising crossings of {level} in the window, need two")

    first = np.searchsorted(falls, rises[:-1], side="right")
    last = np.searchsorted(falls, rises[1:], side="left")
    if np.any(last - first != 1):
        raise MeasureError("a period without exactly one falling crossing (glitch or wrong level)")
    high = falls[first] - rises[:-1]
    return float(np.sum(high) / (rises[-1] - rises[0]))


# phase

def _edge_array(edges, what):
    edges = np.asarray(edges, dtype=float).ravel()
    if len(edges) == 0:
        raise MeasureError(f"no {what} edges")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{what} edges are not finite")
    if np.any(np.diff(edges) < 0):
        raise MeasureError(f"{what} edges are not in time order")
    return edges


def _nearest(edges, times):
    after = np.clip(np.searchsorted(edges, times), 0, len(edges) - 1)
    before = np.clip(after - 1, 0, len(edges) - 1)
    take_before = np.abs(times - edges[before]) < np.abs(edges[after] - times)
    return np.where(take_before, edges[before], edges[after])


def phase_deg(edges_ref, edges_sig, period):
    """Circular mean phase of the signal's edges after the reference's, in degrees in [0, 360)."""
    ref = _edge_array(edges_ref, "reference")
    sig = _edge_array(edges_sig, "signal")
    if not (math.isfinite(period) and period > 0):
        raise MeasureError(f"period must be positive, not {period}")

    # Signal edges more than a period from any reference edge are left out.
    offset = sig - _nearest(ref, sig)
    offset = offset[np.abs(offset) <= period]
    if len(offset) == 0:
        raise MeasureError("no signal edge within a period of a reference edge")
    angle = 2 * np.pi * offset / period
    mean = np.mean(np.exp(1j * angle))

    # A short mean vector means the edges do not hold a phase (other frequency or no lock).
    if abs(mean) < 0.5:
        raise MeasureError(f"edges hold no steady phase (resultant {abs(mean):.2f})")
    degrees = math.degrees(np.angle(mean)) % 360.0
    return 0.0 if degrees >= 360.0 else degrees


def edge_delays(edges_ref, edges_fb):
    """For each reference edge, the nearest feedback edge's time minus the reference edge's."""
    ref = _edge_array(edges_ref, "reference")
    fb = _edge_array(edges_fb, "feedback")
    return _nearest(fb, ref) - ref


def static_phase(edges_ref, edges_fb, last=20):
    """Mean of edge_delays over the last `last` reference edges (positive: fb after ref)."""
    ref = _edge_array(edges_ref, "reference")
    fb = _edge_array(edges_fb, "feedback")

    # Reference edges outside the feedback edges' span are dropped, because the
    # feedback edge that pairs with the last one may lie past the end of the run.
    ref = ref[(ref >= fb[0]) & (ref <= fb[-1])]
    if len(ref) < last:
        raise MeasureError(f"{len(ref)} reference edges inside the feedback span, need {last}")
    return float(np.mean(edge_delays(ref[-last:], fb)))


# spur

def spur_dbc(edges, f_carrier, f_spur):
    """Phase-modulation sideband at f_spur in dBc, from the carrier's rising edge times."""
    edges = _edge_array(edges, "carrier")
    if not (f_carrier > 0 and 0 < f_spur < f_carrier / 2):
        raise MeasureError(f"need 0 < f_spur < f_carrier / 2, got {f_spur} and {f_carrier}")
    if len(edges) < 8 or edges[-1] - edges[0] < 1 / f_spur:
        raise MeasureError("edges span less than one period of the spur")

    # Ideal clock from a line through edge index and time, then the sideband
    # fitted together with the line so a part-period record does not leak into it.
    index = np.arange(len(edges), dtype=float)
    ideal = np.polyval(np.polyfit(index, edges, 1), index)
    angle = 2 * np.pi * f_spur * ideal
    basis = np.column_stack([np.ones_like(index), index, np.cos(angle), np.sin(angle)])
    solution = np.linalg.lstsq(basis, edges, rcond=None)[0]
    amplitude = 2 * np.pi * f_carrier * math.hypot(solution[2], solution[3])

    if not amplitude > 0:
        raise MeasureError("no sideband found at the spur frequency")
    return 20 * math.log10(amplitude / 2)


# power

def average_power(t, current, volts, t_from, t_to):
    """Mean supply power in watts over [t_from, t_to], from the supply source's current and voltage.

    ngspice gives a source's current as negative while it delivers. We take the
    magnitude of the window's mean of volts * current, so either sign convention
    gives the same figure, and charge returned to the supply counts against it.
    """
    t, current = _series(t, current)
    try:
        volts = np.broadcast_to(np.asarray(volts, dtype=float), t.shape)
    except ValueError:
        raise MeasureError("supply voltage and current differ in length") from None
    if not np.all(np.isfinite(volts)):
        raise MeasureError("supply voltage is not finite")
    if not (t[0] <= t_from < t_to <= t[-1]):
        raise MeasureError(f"window {t_from} to {t_to} is not inside {t[0]} to {t[-1]}")

    inside = (t > t_from) & (t < t_to)
    times = np.concatenate([[t_from], t[inside], [t_to]])
    power = volts * current
    samples = np.concatenate([[np.interp(t_from, t, power)], power[inside],
                              [np.interp(t_to, t, power)]])
    energy = np.sum(np.diff(times) * (samples[1:] + samples[:-1]) / 2)
    return float(abs(energy / (t_to - t_from)))


# interpolator linearity

def inl_deg(phases_deg, step_deg=11.25):
    """Largest distance in degrees of phase k from k * step_deg, with the mean offset removed."""
    phases = np.asarray(phases_deg, dtype=float).ravel()
    if len(phases) < 2 or not np.all(np.isfinite(phases)):
        raise MeasureError("need at least two finite phases")

    # Unwrap around the circular mean first, then remove the plain mean.
    error = phases - step_deg * np.arange(len(phases))
    centre = math.degrees(np.angle(np.mean(np.exp(1j * np.radians(error)))))
    error = (error - centre + 180.0) % 360.0 - 180.0
    return float(np.max(np.abs(error - np.mean(error))))


# figures

def print_figure(name, value):
    """Print 'name = value' for the sign-off tool."""
    if not name or any(character.isspace() or character == "=" for character in name):
        raise MeasureError(f"bad figure name {name!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name}: {number} is not finite")
    print(f"{name} = {number:.6g}", flush=True)


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Clock measurements on ngspice raw files.")
    commands = parser.add_subparsers(dest="command", required=True)
    edges = commands.add_parser("edges", help="print the crossing times of one vector")
    edges.add_argument("raw")
    edges.add_argument("vector")
    edges.add_argument("level", type=float)
    edges.add_argument("--edge", choices=("rise", "fall", "both"), default="both")
    arguments = parser.parse_args(argv)

    try:
        vectors = read_raw(arguments.raw)
        name = arguments.vector.lower()
        if name not in vectors:
            raise MeasureError(f"no vector {name}; the file has {', '.join(sorted(vectors))}")
        t, v = vectors["time"], vectors[name]
        rises = crossings(t, v, arguments.level, "rise")
        falls = crossings(t, v, arguments.level, "fall")
    except MeasureError as error:
        print(f"clockmeas: {error}", file=sys.stderr)
        return 1

    rows = []
    if arguments.edge in ("rise", "both"):
        rows += [(time, "rise") for time in rises]
    if arguments.edge in ("fall", "both"):
        rows += [(time, "fall") for time in falls]
    for time, kind in sorted(rows):
        print(f"{kind} {time:.9e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
