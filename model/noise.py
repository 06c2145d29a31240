"""Jitter budget at the oscillator from .noise, the ring's impulse sensitivity function and the linear loop."""

import math
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "benches"))
import clockmeas as cm  # noqa: E402
import pll  # noqa: E402

BOLTZMANN = 1.380649e-23
BAND = (10e3, 25e6)
REFERENCE_FLOOR_DBC = -150.0
VMID = 0.85

# one side of the ring is kicked and sensed; the other side is its mirror half a period later
RING_SIDE = ("ck", "a1", "a2")
RING_MIRROR = ("ckb", "b1", "b2")
RING_SUPPLY = "vring"
PORTS = {
    "vco": "vctrl band0 band1 band2 band3 ivco ck ckb vdd vss",
    "vcobuf": "ck ckb out outb vdd vss",
    "bias": "cal vlo vmid vhi icp ivco itail iedge vdd vss",
    "cp": "up upb dn dnb code0 code1 code2 code3 code4 code5 icp vctrl vdd vss",
}
PFD_PORTS = ("ref fb rst up upb dn dnb vdd vss", "ref fb up upb dn dnb vdd vss")

# kicks
KICKS_PER_NODE = 12
KICK_SPACING = 3
KICK_CHARGE = 2e-15
KICK_WIDTH = 10e-12
SETTLE_PERIODS = 10
STEPS_PER_PERIOD = 200
LOAD_CAPACITANCE = 15e-15
MAX_PHASE_GAP = 0.25

# .noise at bias points through the cycle
BIAS_POINTS = 16
SWEEP = "dec 4 1k 1g"

# pump code: code[4:0] gives 15 + code units, code5 multiplies by about 3.17
PUMP_RESET_CODE = 27
PUMP_RESET_UNITS = 42

# The divider and detector are not simulated for noise. A kit gate's thermal edge jitter,
# sqrt(kT C gamma Vdd / Vov) / I with 10 fF, 200 uA and 0.6 V of overdrive, is about 0.06 ps at
# 125 C; the retimer and detector put six such gates in each of the two paths, and twice that
# allows for their flicker noise, so we take 0.5 ps rms for both paths at every reference edge.
DIVIDER_PFD_EDGE_JITTER = 0.5e-12

GRID_POINTS = 400


class NoiseError(RuntimeError):
    pass


# ngspice runs

class Runner:
    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu = {}

    def run(self, name, deck, minutes=5):
        path = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        path.write_text(deck)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True,
                                  timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise NoiseError(f"{name}: ngspice ran out of its {minutes} minutes") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        output = done.stdout + done.stderr
        log.write_text(output)
        self.cpu[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        errors = [line for line in output.splitlines()
                  if line.lower().startswith(("error", "fatal")) or "aborted" in line.lower()
                  or "timestep too small" in line.lower() or "singular matrix" in line.lower()]
        if done.returncode or errors:
            raise NoiseError(f"{name}: ngspice failed ({errors[:2] or done.returncode}); see {log}")
        return output


def read_spectra(path):
    """Real vectors of a binary or ascii raw file with a frequency scale, by lower-case name."""
    try:
        data = pathlib.Path(path).read_bytes()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from None
    names, points, pos, binary = [], None, 0, None
    while binary is None:
        end = data.find(b"\n", pos)
        if end < 0:
            raise NoiseError(f"{path}: header ends early")
        line = data[pos:end].decode("latin-1").strip()
        pos = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags" and "complex" in value.lower():
            raise NoiseError(f"{path}: complex data")
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            count = None
            while True:
                end = data.find(b"\n", pos)
                fields = data[pos:end].decode("latin-1").split()
                if len(fields) < 3 or not fields[0].isdigit():
                    break
                names.append(fields[1].lower())
                pos = end + 1
                count = len(names)
            if not count:
                raise NoiseError(f"{path}: no variables")
        elif key in ("binary", "values"):
            binary = key == "binary"
    if not names or not points or points < 1:
        raise NoiseError(f"{path}: header lacks its points or variables")
    if binary:
        size = points * len(names)
        if len(data) - pos < size * 8:
            raise NoiseError(f"{path}: truncated")
        table = np.frombuffer(data, dtype="<f8", count=size, offset=pos).reshape(points, len(names))
    else:
        tokens = data[pos:].split()
        if len(tokens) < points * (len(names) + 1):
            raise NoiseError(f"{path}: truncated")
        try:
            table = np.array([float(token.split(b",")[0]) for token in tokens[:points * (len(names) + 1)]])
        except ValueError:
            raise NoiseError(f"{path}: unreadable value") from None
        table = table.reshape(points, len(names) + 1)[:, 1:]
    vectors = {name: np.array(table[:, index]) for index, name in enumerate(names)}
    if "frequency" not in vectors or not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: no frequency scale or values not finite")
    return vectors


def device_spectra(vectors):
    """Per device: (total, flicker) output noise densities from a .noise run with a summary point."""
    names = {name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"}
    devices = {}
    for name in names:
        parts = [name.rsplit(mark, 1) for mark in (".", "_") if mark in name]
        owner = [(base, part) for base, part in parts if base in names]
        if not owner:
            devices.setdefault(name, [None, 0.0])[0] = vectors[name]
        elif owner[0][1] == "1overf":
            devices.setdefault(owner[0][0], [None, 0.0])[1] = vectors[name]
    if not devices or any(total is None for total, _ in devices.values()):
        raise NoiseError("noise run without per-device contributions")
    return {name: (np.asarray(total), np.broadcast_to(flicker, np.shape(total)))
            for name, (total, flicker) in devices.items()}


# netlist checks

def subckt_body(netlist, cell):
    text = pathlib.Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise NoiseError(f"{netlist}: no subcircuit {cell}")
    return match.group(1).split(), match.group(2)


def check_ports(netlist, cell, expected):
    ports, _ = subckt_body(netlist, cell)
    if ports != expected.split():
        raise NoiseError(f"{cell} has ports {' '.join(ports)}, the noise decks expect {expected}")


def ring_nodes(netlist):
    """Deck names of the ring's nodes: ports by their nets in the deck, internal nodes by path."""
    ports, body = subckt_body(netlist, "vco")
    nets = {"ck": "ring", "ckb": "ringb"}
    tokens = set(body.lower().split())
    names = {}
    for node in RING_SIDE + RING_MIRROR + (RING_SUPPLY,):
        if node in ports:
            if node not in nets:
                raise NoiseError(f"ring node {node} is a port of vco that the noise decks do not drive")
            names[node] = nets[node]
        elif node in tokens:
            names[node] = f"xvco.{node}"
        else:
            raise NoiseError(f"the vco subcircuit has no node {node}")
    return names


def header_temperature(header):
    match = re.search(r"^\.temp\s+([-+0-9.eE]+)", pathlib.Path(header).read_text(), re.M | re.I)
    if not match:
        raise NoiseError(f"{header}: no .temp line")
    return float(match.group(1))


def header_vdd(header):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", pathlib.Path(header).read_text(), re.M | re.I)
    if not match:
        raise NoiseError(f"{header}: no vdd parameter")
    return float(match.group(1))


# decks

def bits(value, width, high="vdd", low="0"):
    return " ".join(high if value >> bit & 1 else low for bit in range(width))


def preamble(title, loop):
    return [
        f"* {title}",
        f".include {loop['header']}",
        f".include {loop['netlist']}",
        f".include {ROOT}/benches/drivers.spice",
        "vdd vdd 0 {vdd}",
        "xbias 0 vlo vmid vhi icp ivco itail iedge vdd 0 bias",
        ".subckt sink pin vss",
        "xm pin pin vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        ".ends",
        "xtail itail 0 sink",
        "xedge iedge 0 sink",
    ]


def ring_lines(loop):
    # The divider and the phase generator's first stage load the buffer outputs with a few gates.
    # They are replaced by capacitors because they cost three times the ring's run time and moved
    # the ring by 0.05 % at ss.
    return [
        "xicp icp 0 sink",
        f"vtune vtune 0 {loop['vctrl']:.6f} ac 1",
        "vddosc vddosc 0 {vdd}",
        f"xvco vtune {bits(loop['band'], 4)} ivco ring ringb vddosc 0 vco",
        "xbuf ring ringb ck ckb vdd 0 vcobuf",
        f"cload ck 0 {LOAD_CAPACITANCE:.3e}",
        f"cloadb ckb 0 {LOAD_CAPACITANCE:.3e}",
    ]


def kick_schedule(period, per_node=None, nodes=None):
    """Kick times and nodes: every node sees per_node phases, interleaved so all kicks land apart in phase."""
    per_node = per_node or KICKS_PER_NODE
    nodes = nodes or len(RING_SIDE)
    spacing = KICK_SPACING
    start = SETTLE_PERIODS * period
    kicks = []
    for index in range(per_node * nodes):
        node = index % nodes
        phase = ((index // nodes) + node / nodes) / per_node
        kicks.append((start + (index * spacing + phase) * period, node))
    return kicks


def period_deck(loop, names, period):
    lines = preamble("ring period before the kicks", loop) + ring_lines(loop)
    stop = (SETTLE_PERIODS + 6) * period
    lines += [
        ".options method=trap reltol=1e-4",
        f".tran {period / 50:.4e} {stop:.4e} 0 {period / 50:.4e}",
        ".control", "set num_threads=1", f"save v({names['ck']})", "run", "write period.raw", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def kick_deck(loop, names, period, sign):
    kicks = kick_schedule(period)
    stop = kicks[-1][0] + (KICK_SPACING + 1) * period
    step = period / STEPS_PER_PERIOD
    lines = preamble("ring charge kicks for the impulse sensitivity function", loop) + ring_lines(loop)
    peak = sign * 2 * KICK_CHARGE / KICK_WIDTH
    for node_index, node in enumerate(RING_SIDE):
        points = ["0 0"]
        for kick_time, kicked in kicks:
            if kicked == node_index:
                points += [f"{kick_time - KICK_WIDTH / 2:.6e} 0", f"{kick_time:.6e} {peak:.6e}",
                           f"{kick_time + KICK_WIDTH / 2:.6e} 0"]
        lines.append(f"ikick{node} 0 {names[node]} pwl({' '.join(points)})")
    saved = " ".join(f"v({names[node]})" for node in RING_SIDE + RING_MIRROR + (RING_SUPPLY,))
    lines += [
        ".options method=trap reltol=1e-4",
        f".tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        ".control", "set num_threads=1", f"save {saved} i(vddosc)", "run",
        f"write kick_{'plus' if sign > 0 else 'minus'}.raw", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n", kicks


def noise_deck(loop, names, bias_points):
    """Ring nodes forced to each bias point; the noise current into each kicked node, then into vring."""
    lines = preamble("ring noise at bias points through its cycle", loop) + ring_lines(loop)
    forced = RING_SIDE + RING_MIRROR + (RING_SUPPLY,)
    for node in forced:
        lines += [f"vf{node} {names[node]} 0 dc 0", f"hs{node} s{node} 0 vf{node} 1"]
    # weighted sum of every ring node's current, so no ring device can cancel out of it
    previous = "0"
    for weight, node in enumerate(RING_SIDE + RING_MIRROR):
        lines.append(f"hw{node} w{node} {previous} vf{node} {2 ** weight}")
        previous = f"w{node}"
    lines += [".options sparse", ".control", "set num_threads=1"]
    count = 0

    def analysis(output, name):
        nonlocal count
        count += 1
        # every analysis adds a density and an integrated plot, so plots are never destroyed here
        return [f"noise v({output}) vtune {SWEEP} 1", f"setplot noise{2 * count - 1}", f"write {name}.raw"]

    for index, volts in enumerate(bias_points):
        lines += [f"alter vf{node} dc={volts[node]:.6f}" for node in forced]
        for node in RING_SIDE:
            lines += analysis(f"s{node}", f"noise_{index:02d}_{node}")
        if index == 0:
            lines += analysis(f"s{RING_SUPPLY}", "noise_supply")
            lines += analysis(previous, "noise_ringsum")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_deck(loop, code, up, down, noise):
    lines = preamble("pump output noise, both currents on", loop)
    lines += [
        "vup up 0 {vdd}" if up else "vup up 0 0",
        "vupb upb 0 0" if up else "vupb upb 0 {vdd}",
        "vdn dn 0 {vdd}" if down else "vdn dn 0 0",
        "vdnb dnb 0 0" if down else "vdnb dnb 0 {vdd}",
        f"xcp up upb dn dnb {bits(code, 6)} icp vctrl vdd 0 cp",
        f"vfc vctrl 0 dc {VMID} ac 1",
        "hsc sc 0 vfc 1",
        "xivco ivco 0 sink",
        ".options sparse", ".control", "set num_threads=1", "op", "print i(vfc)",
    ]
    if noise:
        lines += [f"noise v(sc) vfc {SWEEP} 1", "setplot noise1", "write noise_pump.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pfd_deck(loop, ports):
    lines = preamble("detector reset pulse with aligned inputs", loop)
    lines += [
        "xicp icp 0 sink", "xivco ivco 0 sink",
        "vclk src 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)",
        "rref src refin 1k", "xref refin ref vdd 0 clkdrv",
        "rfb src fbin 1k", "xfb fbin fb vdd 0 clkdrv",
        "xpfd ref fb rst up upb dn dnb vdd 0 pfd" if "rst" in ports.split() else "xpfd ref fb up upb dn dnb vdd 0 pfd",
        "vrst rst 0 0",
        ".tran 5p 82n", ".control", "set num_threads=1", "run", "write pfd.raw v(up) v(dn)", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


# the ring's impulse sensitivity function

def measure_isf(time_plus, wave_plus, time_minus, wave_minus, kicks, level, charge=None):
    """Phase of each kick in the cycle (0 to 1 from a rising crossing) and its sensitivity in rad/C.

    The two runs kick with opposite charges, so the ring's slow drift and the kicks' second-order
    effect cancel in half their difference.
    """
    charge = charge or KICK_CHARGE
    plus = cm.crossings(time_plus, wave_plus, level, "rise")
    minus = cm.crossings(time_minus, wave_minus, level, "rise")
    count = min(len(plus), len(minus))
    plus, minus = plus[:count], minus[:count]
    edges = (plus + minus) / 2
    shift = (plus - minus) / 2
    periods = np.diff(edges[edges < kicks[0][0]])
    if len(periods) < 3:
        raise NoiseError("fewer than four ring cycles before the first kick")
    period = float(np.median(periods[-3:]))
    found = []
    for index, (kick_time, node) in enumerate(kicks):
        before = edges[edges < kick_time]
        if len(before) == 0:
            raise NoiseError(f"no ring edge before kick {index}")
        start = kicks[index - 1][0] + 1.5 * period if index else kick_time - 3 * period
        stop = kicks[index + 1][0] if index + 1 < len(kicks) else edges[-1] + 1e-15
        earlier = (edges > start) & (edges < kick_time)
        later = (edges > kick_time + 1.5 * period) & (edges < stop)
        if not earlier.any() or not later.any():
            raise NoiseError(f"kick {index} has no settled ring edge on one side")
        delay = np.mean(shift[later]) - np.mean(shift[earlier])
        phase = ((kick_time - before[-1]) / period) % 1.0
        found.append((node, phase, -2 * np.pi * delay / period / charge))
    return found, period


def periodic_interpolate(phases, values, at):
    """Linear interpolation of samples of one cycle, phases in 0 to 1, wrapping round."""
    order = np.argsort(phases)
    phases = np.asarray(phases, dtype=float)[order]
    values = np.asarray(values, dtype=float)[order]
    if len(phases) < 4:
        raise NoiseError("fewer than four sensitivity samples in a cycle")
    gaps = np.diff(np.concatenate([phases, [phases[0] + 1]]))
    if gaps.max() > MAX_PHASE_GAP:
        raise NoiseError(f"kicks leave {gaps.max():.2f} of a cycle unsampled")
    wide = np.concatenate([phases - 1, phases, phases + 1])
    return np.interp(np.asarray(at) % 1.0, wide, np.tile(values, 3))


def isf_statistics(phases, values, points=720):
    """rms and dc of a sampled sensitivity over its cycle."""
    grid = np.arange(points) / points
    curve = periodic_interpolate(phases, values, grid)
    return float(np.sqrt(np.mean(curve ** 2))), float(np.mean(curve))


def ring_phase_noise(frequency, isf, spectra):
    """One-sided phase noise of the free-running ring in rad^2/Hz, white and flicker apart.

    isf[node] holds the sensitivity in rad/C at the bias points, spectra[node] a list over bias
    points of {device: (total, flicker)} noise current densities in A/sqrt(Hz) over frequency. A
    device's noise is one source that its bias point modulates, so its flicker part converts
    through the dc of the effective sensitivity and its white part through the rms. The ring's
    other half doubles the sum.
    """
    white, flicker = 0.0, np.zeros_like(frequency)
    for node, sensitivity in isf.items():
        points = spectra[node]
        sensitivity = np.asarray(sensitivity, dtype=float)
        if len(points) != len(sensitivity):
            raise NoiseError(f"{node}: {len(points)} noise points for {len(sensitivity)} bias points")
        for device in points[0]:
            total = np.array([point[device][0] for point in points])
            part = np.array([point[device][1] for point in points])
            white_density = np.sqrt(np.clip(total[:, -1] ** 2 - part[:, -1] ** 2, 0, None))
            white += np.mean((sensitivity * white_density) ** 2)
            flicker += np.mean(sensitivity[:, None] * part, axis=0) ** 2
    omega = 2 * np.pi * np.asarray(frequency)
    return 2 * white / omega ** 2, 2 * flicker / omega ** 2


def bias_path(supply, ring_sum, kvco, threshold=1e-6):
    """Phase noise of the ring from its bias chain (V-to-I, mirror, reference), white and flicker apart.

    Devices that also drive a ring node belong to the sensitivity path; the rest reach the ring
    only through the current into vring and are referred to vctrl by the chain's gain.
    """
    frequency = supply["frequency"]
    gain = supply["onoise_spectrum"] / supply["inoise_spectrum"]
    devices = device_spectra(supply)
    in_ring = device_spectra(ring_sum)
    white = np.zeros_like(frequency)
    flicker = np.zeros_like(frequency)
    scale = max(float(np.max(total)) for total, _ in devices.values())
    for name, (total, part) in devices.items():
        if name in in_ring and np.max(in_ring[name][0]) > threshold * scale:
            continue
        flicker += (part / gain) ** 2
        white += np.clip(total ** 2 - part ** 2, 0, None) / gain ** 2
    return kvco ** 2 * white / frequency ** 2, kvco ** 2 * flicker / frequency ** 2


# the loop's other sources

def filter_transfers(frequency, loop):
    """vtune per volt of the thermal noise of R (in series with C1) and of R3, loop open."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    z1 = loop["r"] + 1 / (s * loop["c1"])
    z3 = loop["r3"] + 1 / (s * loop["c3"])
    y = s * loop["c2"] + 1 / z1 + 1 / z3
    share = (1 / (s * loop["c3"])) / z3
    return share / (y * z1), share * (1 - 1 / (z3 * y))


def pump_noise_density(white, flicker, on_time, period):
    """Equivalent continuous pump noise: a white source gated at duty d keeps d of its density, flicker d squared."""
    duty = on_time / period
    if not 0 < duty <= 1:
        raise NoiseError(f"pump duty {duty} outside 0 to 1")
    return duty * white + duty ** 2 * flicker


def edge_jitter_density(sigma, f_ref):
    """One-sided phase noise at the reference, rad^2/Hz, of white jitter sigma at every reference edge."""
    return 2 * (2 * np.pi * f_ref * sigma) ** 2 / f_ref


def integrated_jitter(frequency, phase_density, f_out, band=BAND):
    """rms jitter in seconds of a one-sided phase noise density in rad^2/Hz over the band."""
    frequency = np.asarray(frequency, dtype=float)
    phase_density = np.asarray(phase_density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != phase_density.shape or len(frequency) < 2:
        raise NoiseError("frequency and density differ in shape or have fewer than two points")
    if not (np.all(np.isfinite(phase_density)) and np.all(phase_density >= 0)):
        raise NoiseError("phase noise density is negative or not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] > band[0] * 1.0001 or frequency[-1] < band[1] * 0.9999:
        raise NoiseError("frequency grid is not ascending or does not cover the band")
    grid = np.logspace(np.log10(band[0]), np.log10(band[1]), 2000)
    density = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(phase_density, 1e-300))))
    return math.sqrt(np.trapezoid(density, grid)) / (2 * np.pi * f_out)


def to_dbc(phase_density):
    return 10 * np.log10(np.maximum(np.asarray(phase_density) / 2, 1e-300))


def loglog(frequency, values, at):
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.maximum(values, 1e-300))))


def corner_frequency(frequency, white, flicker):
    """Where the flicker part of the phase noise falls to the white part, extrapolated at 1/f beyond the grid."""
    ratio = np.asarray(flicker) / np.maximum(white, 1e-300)
    if ratio[0] <= 1:
        return float(frequency[0] * ratio[0])
    if ratio[-1] >= 1:
        return float(frequency[-1] * ratio[-1])
    index = np.nonzero(ratio < 1)[0][0]
    x0, x1 = np.log(frequency[index - 1]), np.log(frequency[index])
    y0, y1 = np.log(ratio[index - 1]), np.log(ratio[index])
    return float(np.exp(x0 - y0 * (x1 - x0) / (y1 - y0)))


def loop_sources(grid, loop, ring_free, pump_white, pump_flicker, on_time, kelvin):
    """Phase noise at the oscillator, rad^2/Hz, of every source: the ring and filter high-passed, the rest low-passed."""
    f_ref = loop.get("f_ref", pll.F_REF)
    gain = pll.open_loop(grid, loop)
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(loop["n"] * gain / (1 + gain)) ** 2
    through_r, through_r3 = filter_transfers(grid, loop)
    filter_volts = 4 * BOLTZMANN * kelvin * (loop["r"] * np.abs(through_r) ** 2 + loop["r3"] * np.abs(through_r3) ** 2)
    return {
        "ring": ring_free * high_pass,
        "pump": pump_noise_density(pump_white, pump_flicker, on_time, 1 / f_ref) * (2 * np.pi / loop["icp"]) ** 2 * low_pass,
        "filter": filter_volts * (loop["kvco"] / grid) ** 2 * high_pass,
        "divider_pfd": edge_jitter_density(DIVIDER_PFD_EDGE_JITTER, f_ref) * low_pass,
        "reference": 2 * 10 ** (REFERENCE_FLOOR_DBC / 10) * low_pass,
    }


# the budget

def check_loop(loop):
    needed = ("n", "kvco", "icp", "r", "c1", "c2", "r3", "c3", "band", "vctrl", "f_out", "header", "netlist")
    missing = [key for key in needed if key not in loop]
    if missing:
        raise NoiseError(f"loop lacks {', '.join(missing)}")
    for key in needed[:-2]:
        try:
            value = float(loop[key])
        except (TypeError, ValueError):
            raise NoiseError(f"loop {key} = {loop[key]!r} is not a number") from None
        if not math.isfinite(value) or (value <= 0 and key != "band"):
            raise NoiseError(f"loop {key} = {value} is out of range")
    if int(loop["band"]) != loop["band"] or not 0 <= loop["band"] <= 15:
        raise NoiseError(f"loop band {loop['band']} is not 0 to 15")
    for key in ("header", "netlist"):
        if not pathlib.Path(loop[key]).is_file():
            raise NoiseError(f"loop {key} {loop[key]} is not a file")


def measure_ring(runner, loop, vdd):
    names = ring_nodes(loop["netlist"])

    # the kicks are placed by the ring's own period, because an error of 1 % would move the
    # last kicks by a whole cycle and leave part of it unsampled
    runner.run("period", period_deck(loop, names, 1 / loop["f_out"]))
    data = cm.read_raw(runner.folder / "period.raw")
    wave = data[f"v({names['ck']})"]
    late = data["time"] > (SETTLE_PERIODS - 4) / loop["f_out"]
    period = 1 / cm.frequency(data["time"], wave, float(np.mean(wave[late])), t_from=data["time"][late][0])
    if abs(period * loop["f_out"] - 1) > 0.1:
        raise NoiseError(f"the ring runs at {1e-6 / period:.1f} MHz at vctrl {loop['vctrl']:.3f} V, "
                         f"more than 10 % from {loop['f_out'] / 1e6:.1f} MHz")
    raws = {}
    for sign in (1, -1):
        deck, kicks = kick_deck(loop, names, period, sign)
        runner.run(f"kick_{'plus' if sign > 0 else 'minus'}", deck)
        raws[sign] = cm.read_raw(runner.folder / f"kick_{'plus' if sign > 0 else 'minus'}.raw")
    plus, minus = raws[1], raws[-1]
    ring = f"v({names['ck']})"
    settled = plus["time"] > (SETTLE_PERIODS - 4) * period
    level = float(np.mean(plus[ring][settled & (plus["time"] < kicks[0][0])]))
    found, period = measure_isf(plus["time"], plus[ring], minus["time"], minus[ring], kicks, level)

    # bias points: the last whole cycle before the first kick
    edges = cm.crossings(plus["time"], plus[ring], level, "rise")
    edges = edges[edges < kicks[0][0] - KICK_WIDTH]
    if len(edges) < 2:
        raise NoiseError("no whole ring cycle before the first kick")
    start, stop = edges[-2], edges[-1]
    times = start + np.arange(BIAS_POINTS) / BIAS_POINTS * (stop - start)
    bias_points = []
    for moment in times:
        bias_points.append({node: float(np.interp(moment, plus["time"], plus[f"v({names[node]})"]))
                            for node in RING_SIDE + RING_MIRROR + (RING_SUPPLY,)})
    window = (plus["time"] >= start) & (plus["time"] <= stop)
    current = np.trapezoid(plus["i(vddosc)"][window], plus["time"][window]) / (stop - start)
    power = -current * vdd

    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    isf, stats = {}, {}
    for index, node in enumerate(RING_SIDE):
        samples = [(phase, value) for kicked, phase, value in found if kicked == index]
        node_phases, node_values = zip(*samples)
        isf[node] = periodic_interpolate(node_phases, node_values, phases)
        stats[node] = isf_statistics(node_phases, node_values)
    return names, bias_points, isf, stats, 1 / period, power


def ring_noise(runner, loop, names, bias_points, isf):
    runner.run("noise", noise_deck(loop, names, bias_points))
    spectra = {node: [device_spectra(read_spectra(runner.folder / f"noise_{index:02d}_{node}.raw"))
                      for index in range(len(bias_points))] for node in RING_SIDE}
    frequency = read_spectra(runner.folder / f"noise_00_{RING_SIDE[0]}.raw")["frequency"]
    white, flicker = ring_phase_noise(frequency, isf, spectra)
    bias_white, bias_flicker = bias_path(read_spectra(runner.folder / "noise_supply.raw"),
                                         read_spectra(runner.folder / "noise_ringsum.raw"), loop["kvco"])
    return frequency, white, flicker, bias_white, bias_flicker


def pump_code(icp, reset_current):
    unit = reset_current / PUMP_RESET_UNITS
    units = icp / unit
    if units <= 46.5:
        return int(min(max(round(units) - 15, 0), 31))
    return 32 + int(min(max(round(units / 3.17) - 15, 0), 31))


def printed_current(output, name="i(vfc)"):
    match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", output, re.M | re.I)
    if not match:
        raise NoiseError(f"no {name} in the pump run")
    return float(match.group(1))


def measure_pump(runner, loop):
    check_ports(loop["netlist"], "cp", PORTS["cp"])
    if "pump_code" in loop:
        code = int(loop["pump_code"])
        if not 0 <= code < 64:
            raise NoiseError(f"pump code {code} is not 0 to 63")
    else:
        reset_current = printed_current(runner.run("pump_reset", pump_deck(loop, PUMP_RESET_CODE, True, False, False)))
        code = pump_code(loop["icp"], reset_current)
    up_current = printed_current(runner.run("pump_up", pump_deck(loop, code, True, False, False)))
    runner.run("pump", pump_deck(loop, code, True, True, True))
    vectors = read_spectra(runner.folder / "noise_pump.raw")
    devices = device_spectra(vectors)
    white = sum(np.clip(total ** 2 - part ** 2, 0, None) for total, part in devices.values())
    flicker = sum(part ** 2 for _, part in devices.values())
    return vectors["frequency"], white, flicker, code, abs(up_current)


def measure_pfd_reset(runner, loop, vdd):
    ports = " ".join(subckt_body(loop["netlist"], "pfd")[0])
    if ports not in PFD_PORTS:
        raise NoiseError(f"pfd has ports {ports}, which the reset-pulse deck does not know")
    runner.run("pfd", pfd_deck(loop, ports))
    data = cm.read_raw(runner.folder / "pfd.raw")
    widths = []
    for name in ("v(up)", "v(dn)"):
        rises = cm.crossings(data["time"], data[name], vdd / 2, "rise")
        falls = cm.crossings(data["time"], data[name], vdd / 2, "fall")
        for rise in rises[rises > 40e-9]:
            later = falls[falls > rise]
            if len(later):
                widths.append(later[0] - rise)
    if len(widths) < 4:
        raise NoiseError("the detector gave fewer than four reset pulses with aligned inputs")
    return float(np.mean(widths))


def jitter_budget(folder, loop):
    """Integrated jitter at the oscillator and each source's share, all estimates from the model."""
    check_loop(loop)
    for cell in ("vco", "vcobuf", "bias"):
        check_ports(loop["netlist"], cell, PORTS[cell])
    # decks go to a folder of their own, so they never meet the caller's runs of the same blocks
    runner = Runner(pathlib.Path(folder) / "noise")
    vdd = header_vdd(loop["header"])
    kelvin = header_temperature(loop["header"]) + 273.15
    started = time.monotonic()

    # ring: sensitivity from kicks, noise at bias points, bias chain through vctrl
    names, bias_points, isf, stats, f_ring, ring_power = measure_ring(runner, loop, vdd)
    frequency, white, flicker, bias_white, bias_flicker = ring_noise(runner, loop, names, bias_points, isf)
    ring_free = white + flicker + bias_white + bias_flicker

    pump_frequency, pump_white, pump_flicker, code, pump_current = measure_pump(runner, loop)
    on_time = loop["pfd_reset"] if "pfd_reset" in loop else measure_pfd_reset(runner, loop, vdd)

    grid = np.logspace(3, 9, GRID_POINTS)
    sources = loop_sources(grid, loop, loglog(frequency, ring_free, grid), loglog(pump_frequency, pump_white, grid),
                           loglog(pump_frequency, pump_flicker, grid), on_time, kelvin)
    total = sum(sources.values())

    figures = {"jitter_ps": integrated_jitter(grid, total, loop["f_out"]) * 1e12}
    for name, density in sources.items():
        figures[f"jitter_{name}_ps"] = integrated_jitter(grid, density, loop["f_out"]) * 1e12
    ring_1mhz = float(loglog(frequency, ring_free, np.array([1e6]))[0])
    figures["ring_pn_1mhz_dbc"] = float(to_dbc(ring_1mhz))
    figures["ring_fom_db"] = -figures["ring_pn_1mhz_dbc"] + 20 * math.log10(f_ring / 1e6) - 10 * math.log10(ring_power / 1e-3)
    figures["ring_flicker_corner_hz"] = corner_frequency(frequency, white + bias_white, flicker + bias_flicker)
    core_1mhz = float(loglog(frequency, white + flicker, np.array([1e6]))[0])
    figures["ring_bias_share_1mhz_pct"] = 100 * (1 - core_1mhz / ring_1mhz)
    figures["noise_ring_core_pn_1mhz_dbc"] = float(to_dbc(core_1mhz))
    figures["noise_ring_mhz"] = f_ring / 1e6
    figures["noise_ring_power_mw"] = ring_power * 1e3
    for node, (rms, mean) in stats.items():
        figures[f"noise_isf_{node}_rms_rad_per_pc"] = rms * 1e-12
        figures[f"noise_isf_{node}_dc_rad_per_pc"] = mean * 1e-12
    figures["noise_pump_code"] = code
    figures["noise_pump_ua"] = pump_current * 1e6
    figures["noise_pump_on_ps"] = on_time * 1e12
    figures["noise_cpu_s"] = sum(runner.cpu.values())
    figures["noise_wall_s"] = time.monotonic() - started

    runs = {f"run_{name}_cpu_s": cpu for name, cpu in runner.cpu.items()}
    write_table(pathlib.Path(folder) / "phase_noise.txt", grid, loglog(frequency, ring_free, grid), sources, total, figures | runs)
    return figures


def write_table(path, grid, ring_free, sources, total, figures):
    lines = ["# generated by model/noise.py: phase noise at the oscillator by source, dBc/Hz, estimates from",
             "# .noise and the ring's impulse sensitivity function (ngspice has no periodic noise analysis)"]
    lines += [f"# {name} = {value:.6g}" for name, value in figures.items()]
    columns = ["offset_hz", "ring_free"] + list(sources) + ["total"]
    lines.append(" ".join(columns))
    table = np.column_stack([grid, to_dbc(ring_free)] + [to_dbc(sources[name]) for name in sources] + [to_dbc(total)])
    lines += [" ".join(f"{value:.6e}" if index == 0 else f"{value:.3f}" for index, value in enumerate(row)) for row in table]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    import argparse
    import os

    parser = argparse.ArgumentParser(description="noise budget of one loop, in the environment that signoff sets")
    parser.add_argument("folder")
    parser.add_argument("--n", type=int, default=16)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--kvco", type=float, required=True, help="Hz/V")
    parser.add_argument("--icp", type=float, default=31e-6)
    parser.add_argument("--filter", type=float, nargs=5, default=[6.4e3, 82.5e-12, 4.5e-12, 4e3, 1.25e-12],
                        metavar=("R", "C1", "C2", "R3", "C3"))
    args = parser.parse_args(argv)
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise NoiseError(f"{error} is not set") from None
    loop = dict(zip(("r", "c1", "c2", "r3", "c3"), args.filter), n=args.n, band=args.band, vctrl=args.vctrl,
                kvco=args.kvco, icp=args.icp, f_out=args.n * pll.F_REF, header=header, netlist=netlist)
    for name, value in jitter_budget(args.folder, loop).items():
        cm.print_figure(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NoiseError, cm.MeasureError) as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        sys.exit(1)
