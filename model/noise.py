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

# kicks
KICKS_PER_NODE = 12
KICK_SPACING = 3
KICK_CHARGE = 2e-15
KICK_WIDTH = 10e-12
# The drawn ring's supply settles with a time constant near 10 ns, and a period still moving by
# 0.5 % when it is measured puts the last kicks a whole cycle off, so the kicks start 40 periods in.
SETTLE_PERIODS = 40
STEPS_PER_PERIOD = 200
LOAD_CAPACITANCE = 15e-15
MAX_PHASE_GAP = 0.25

# .noise at bias points through the cycle
BIAS_POINTS = 16
SWEEP = "dec 4 1k 1g"
HOLD_INDUCTANCE = 1e12
# nets that bound the ring's side, so an element reached only through them is on the supply path
RAILS = ("vdd", "vss", RING_SUPPLY, "band0", "band1", "band2", "band3")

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


def element_lines(body):
    """Element lines of a subcircuit body, continuation lines joined, comments dropped."""
    lines = []
    for raw in body.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NoiseError("a subcircuit body starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def element_nodes(line):
    """An element's name and the nodes its current flows through: a transistor's drain and source only."""
    words = line.lower().split()
    if words[0].startswith("x"):
        for index, word in enumerate(words[1:], 1):
            if "__" in word or "=" in word:
                nodes = words[1:index]
                return words[0], [nodes[0], nodes[2]] if "fet" in word and len(nodes) == 4 else nodes
        raise NoiseError(f"cannot find the model of {words[0]}")
    return words[0], words[1:3]


def ring_elements(netlist):
    """vco elements on the ring's side: those whose current reaches a ring node other than through the rails
    and vring.

    The others (the V-to-I stage, the mirrors, the bias filter) reach the ring only through vring. Gates
    are no path, so a device biased from the chain, such as a hold on the band bank's plates, does not
    pull the chain onto the ring's side. Nor is a plain capacitor, such as the extraction's coupling
    between a ring node and the mirror's gate, which carries no noise of its own.
    """
    _, body = subckt_body(netlist, "vco")
    elements = dict(element_nodes(line) for line in element_lines(body))
    reached = set(RING_SIDE + RING_MIRROR)
    grown = True
    while grown:
        grown = False
        for name, nodes in elements.items():
            if name.startswith("c"):
                continue
            inner = set(nodes) - set(RAILS)
            if inner & reached and not inner <= reached:
                reached |= inner
                grown = True
    inside = {name for name, nodes in elements.items() if set(nodes) & reached}
    if not inside or inside == set(elements):
        raise NoiseError(f"{netlist}: the vco's elements do not split into a ring and a supply path")
    return inside


def device_path(name):
    """Instance path of a noise vector's device, without the onoise prefix and model name."""
    name = name.lower()
    for prefix in ("onoise_", "onoise."):
        if name.startswith(prefix):
            name = name[len(prefix):]
    parts = name.split(".")
    return [part for part in parts[1:] if part.startswith("x")] if len(parts) > 1 else parts


def on_ring(device, inside):
    """True for a device of the ring's own side: a vco element of `inside`, or a buffer device on the ring."""
    path = device_path(device)
    if path[:1] == ["xbuf"]:
        return True
    return path[:1] == ["xvco"] and len(path) > 1 and path[1] in inside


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
    """Ring nodes forced to each bias point, vring left to its mirror and decoupling.

    At each point .noise gives the noise current into every kicked node and an AC run the ring's
    response to a current into vring. The first point also gives the noise at vring itself, from
    which the chain's own noise currents follow.
    """
    lines = preamble("ring noise at bias points through its cycle", loop) + ring_lines(loop)
    supply = names[RING_SUPPLY]
    for node in RING_SIDE + RING_MIRROR:
        lines += [f"vf{node} {names[node]} 0 dc 0", f"hs{node} s{node} 0 vf{node} 1"]
    # The inductor holds vring at the bias point for the operating point alone. It is 6e15 ohm at
    # 1 kHz, so at every offset of the sweep vring is loaded only by its mirror, decoupling and ring.
    lines += [f"vhold hold 0 dc {bias_points[0][RING_SUPPLY]:.6f}", f"lhold hold {supply} {HOLD_INDUCTANCE:.0e}",
              f"iprobe 0 {supply} dc 0 ac 1"]
    # Direct Newton fails at every bias point and dynamic gmin stepping finds each one anyway, so the
    # deck starts there. The output spectra stayed the same to 1e-12 in a quarter fewer iterations.
    lines += [".options sparse noopiter", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    count = 0

    def analysis(output, name):
        nonlocal count
        count += 1
        # every analysis adds a density and an integrated plot, so plots are never destroyed here
        return [f"noise v({output}) iprobe {SWEEP} 1", f"setplot noise{2 * count - 1}", f"write {name}.raw"]

    probed = " ".join(f"v(s{node})" for node in RING_SIDE + RING_MIRROR) + f" v({supply})"
    for index, volts in enumerate(bias_points):
        lines += [f"alter vf{node} dc={volts[node]:.6f}" for node in RING_SIDE + RING_MIRROR]
        lines.append(f"alter vhold dc={volts[RING_SUPPLY]:.6f}")
        for node in RING_SIDE:
            lines += analysis(f"s{node}", f"noise_{index:02d}_{node}")
        if index == 0:
            lines += analysis(supply, "noise_supply")
        lines += [f"ac {SWEEP}", f"wrdata probe_{index:02d}.txt {probed}"]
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
        f"vfc vctrl 0 dc {loop['pump_vctrl']:.6f} ac 1",
        "hsc sc 0 vfc 1",
        "xivco ivco 0 sink",
        ".options sparse", ".control", "set num_threads=1", "op", "print i(vfc)",
    ]
    if noise:
        lines += [f"noise v(sc) vfc {SWEEP} 1", "setplot noise1", "write noise_pump.raw"]
    lines += [".endc", ".end"]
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


def read_probe(path):
    """wrdata text of an AC run: frequency, then the real and imaginary part of each vector, by name."""
    try:
        rows = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from None
    if not rows:
        raise NoiseError(f"{path}: empty")
    heading = rows[0].split()
    try:
        table = np.array([[float(field) for field in row.split()] for row in rows[1:] if row.strip()])
    except ValueError:
        raise NoiseError(f"{path}: unreadable number") from None
    if table.ndim != 2 or len(table) < 2 or table.shape[1] != len(heading) or len(heading) % 2 != 1:
        raise NoiseError(f"{path}: expected a frequency and pairs of columns under its heading")
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: values not finite")
    vectors = {heading[index].lower(): table[:, index] + 1j * table[:, index + 1]
               for index in range(1, len(heading), 2)}
    return table[:, 0], vectors


def supply_path(frequency, probes, isf, devices, top=-1):
    """Phase noise of the ring from noise currents into vring, white and flicker apart, rad^2/Hz.

    probes holds, for each bias point, the complex current into each ring node and the voltage at
    vring per ampere into vring (keys = RING_SIDE + RING_MIRROR and RING_SUPPLY). isf holds the
    sensitivity of RING_SIDE in rad/C at the bias points; the other half repeats it half a cycle
    later. devices maps each supply-path device to its (total, flicker) noise voltage at vring at the
    first bias point. A slow current i into vring sets vring to i over the cycle's mean admittance,
    and vring moves every node at once, so the nodes add in amplitude:
    the phase rate is mean(Y S) / mean(Y) per ampere, with S the sensitivity-weighted node current per
    volt at vring. White noise near the ring's harmonics folds down through the rest of S's power.
    """
    through, folded, admittance = supply_transfer(probes, isf, top)

    # each device's own current noise, from its voltage at vring over the first point's impedance
    impedance = np.abs(probes[0][RING_SUPPLY])
    white_current = sum(np.clip(total ** 2 - part ** 2, 0, None) for total, part in devices.values()) / impedance ** 2
    flicker_current = sum(part ** 2 for _, part in devices.values()) / impedance ** 2
    omega = 2 * np.pi * np.asarray(frequency)
    spread = folded / np.abs(admittance[top]) ** 2 * white_current[top]
    return (np.abs(through) ** 2 * white_current + spread) / omega ** 2, np.abs(through) ** 2 * flicker_current / omega ** 2


def supply_transfer(probes, isf, top=-1):
    """Phase rate per ampere into vring (rad/C), the folded power of the node sensitivity at the top
    frequency, and the mean admittance at vring, from the AC probes at the bias points."""
    points = len(probes)
    if points != len(next(iter(isf.values()))) or points % 2:
        raise NoiseError(f"{points} probe points for {len(next(iter(isf.values())))} bias points")
    half = points // 2
    rates, admittances = [], []
    for index, probe in enumerate(probes):
        missing = [node for node in RING_SIDE + RING_MIRROR + (RING_SUPPLY,) if node not in probe]
        if missing:
            raise NoiseError(f"bias point {index}: no AC response at {', '.join(missing)}")
        rate = sum(isf[node][index] * probe[node] for node in RING_SIDE)
        rate = rate + sum(isf[side][(index - half) % points] * probe[mirror]
                          for side, mirror in zip(RING_SIDE, RING_MIRROR))
        if np.any(np.abs(probe[RING_SUPPLY]) == 0):
            raise NoiseError(f"bias point {index}: no voltage at vring")
        admittances.append(1 / probe[RING_SUPPLY])
        rates.append(rate * admittances[-1])
    rates, admittances = np.array(rates), np.array(admittances)
    admittance = admittances.mean(axis=0)
    folded = np.mean(np.abs(rates[:, top]) ** 2) - np.abs(rates[:, top].mean()) ** 2
    return rates.mean(axis=0) / admittance, folded, admittance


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
    needed = ("n", "kvco", "icp", "r", "c1", "c2", "r3", "c3", "band", "vctrl", "f_out", "pump_vctrl", "pump_code",
              "pfd_reset", "header", "netlist")
    missing = [key for key in needed if key not in loop]
    if missing:
        raise NoiseError(f"loop lacks {', '.join(missing)}")
    for key in needed[:-2]:
        try:
            value = float(loop[key])
        except (TypeError, ValueError):
            raise NoiseError(f"loop {key} = {loop[key]!r} is not a number") from None
        if not math.isfinite(value) or (value <= 0 and key not in ("band", "pump_code")):
            raise NoiseError(f"loop {key} = {value} is out of range")
    if int(loop["band"]) != loop["band"] or not 0 <= loop["band"] <= 15:
        raise NoiseError(f"loop band {loop['band']} is not 0 to 15")
    if int(loop["pump_code"]) != loop["pump_code"] or not 0 <= loop["pump_code"] <= 63:
        raise NoiseError(f"loop pump code {loop['pump_code']} is not 0 to 63")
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
    """The ring's own devices through the sensitivity, and the supply path through vring, white and flicker apart."""
    runner.run("noise", noise_deck(loop, names, bias_points))
    inside = ring_elements(loop["netlist"])
    spectra = {}
    for node in RING_SIDE:
        spectra[node] = []
        for index in range(len(bias_points)):
            devices = device_spectra(read_spectra(runner.folder / f"noise_{index:02d}_{node}.raw"))
            spectra[node].append({name: value for name, value in devices.items() if on_ring(name, inside)})
    if not spectra[RING_SIDE[0]][0]:
        raise NoiseError("no device of the ring's own side in the noise runs")
    frequency = read_spectra(runner.folder / f"noise_00_{RING_SIDE[0]}.raw")["frequency"]
    white, flicker = ring_phase_noise(frequency, isf, spectra)

    at_supply = device_spectra(read_spectra(runner.folder / "noise_supply.raw"))
    chain = {name: value for name, value in at_supply.items() if not on_ring(name, inside)}
    if not chain:
        raise NoiseError("no device of the supply path in the noise run at vring")
    probes = []
    for index in range(len(bias_points)):
        probe_frequency, vectors = read_probe(runner.folder / f"probe_{index:02d}.txt")
        if len(probe_frequency) != len(frequency) or not np.allclose(probe_frequency, frequency, rtol=1e-6):
            raise NoiseError(f"probe_{index:02d}.txt has other frequencies than the noise runs")
        probe = {node: vectors.get(f"v(s{node})") for node in RING_SIDE + RING_MIRROR}
        probe[RING_SUPPLY] = vectors.get(f"v({names[RING_SUPPLY]})")
        probes.append({node: value for node, value in probe.items() if value is not None})
    supply_white, supply_flicker = supply_path(frequency, probes, isf, chain)
    return frequency, white, flicker, supply_white, supply_flicker, probes


def printed_current(output, name="i(vfc)"):
    match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", output, re.M | re.I)
    if not match:
        raise NoiseError(f"no {name} in the pump run")
    return float(match.group(1))


def measure_pump(runner, loop):
    """Noise of the pump at the loop's own code and locked vctrl, both currents on."""
    check_ports(loop["netlist"], "cp", PORTS["cp"])
    code = int(loop["pump_code"])
    up_current = printed_current(runner.run("pump_up", pump_deck(loop, code, True, False, False)))
    runner.run("pump", pump_deck(loop, code, True, True, True))
    vectors = read_spectra(runner.folder / "noise_pump.raw")
    devices = device_spectra(vectors)
    white = sum(np.clip(total ** 2 - part ** 2, 0, None) for total, part in devices.values())
    flicker = sum(part ** 2 for _, part in devices.values())
    return vectors["frequency"], white, flicker, code, abs(up_current)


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

    # ring: sensitivity from kicks, noise at bias points, supply path through vring
    names, bias_points, isf, stats, f_ring, ring_power = measure_ring(runner, loop, vdd)
    frequency, white, flicker, supply_white, supply_flicker, probes = ring_noise(runner, loop, names, bias_points, isf)
    ring_free = white + flicker + supply_white + supply_flicker

    pump_frequency, pump_white, pump_flicker, code, pump_current = measure_pump(runner, loop)
    on_time = loop["pfd_reset"]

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
    figures["ring_flicker_corner_hz"] = corner_frequency(frequency, white + supply_white, flicker + supply_flicker)
    core_1mhz = float(loglog(frequency, white + flicker, np.array([1e6]))[0])
    figures["ring_supply_share_1mhz_pct"] = 100 * (1 - core_1mhz / ring_1mhz)
    figures["noise_ring_core_pn_1mhz_dbc"] = float(to_dbc(core_1mhz))
    figures["noise_ring_mhz"] = f_ring / 1e6
    figures["noise_ring_power_mw"] = ring_power * 1e3
    for node, (rms, mean) in stats.items():
        figures[f"noise_isf_{node}_rms_rad_per_pc"] = rms * 1e-12
        figures[f"noise_isf_{node}_dc_rad_per_pc"] = mean * 1e-12
    through, _, admittance = supply_transfer(probes, isf)
    figures["noise_supply_gain_mhz_per_ma"] = float(np.real(through[0])) / (2 * np.pi) * 1e-9
    figures["noise_vring_ohm"] = float(np.abs(1 / admittance[0]))
    figures["noise_pump_code"] = code
    figures["noise_pump_vctrl_v"] = loop["pump_vctrl"]
    figures["noise_pump_ua"] = pump_current * 1e6
    figures["noise_pump_on_ps"] = on_time * 1e12
    figures["noise_cpu_s"] = sum(runner.cpu.values())
    figures["noise_wall_s"] = time.monotonic() - started

    runs = {f"run_{name}_cpu_s": cpu for name, cpu in runner.cpu.items()}
    free = {"ring_free": loglog(frequency, ring_free, grid),
            "ring_supply_free": loglog(frequency, supply_white + supply_flicker, grid)}
    write_table(pathlib.Path(folder) / "phase_noise.txt", grid, free, sources, total, figures | runs)
    return figures


def write_table(path, grid, free, sources, total, figures):
    """phase_noise.txt: the free-running ring and its supply path, each source in the loop, and the total."""
    lines = ["# generated by model/noise.py: phase noise at the oscillator by source, dBc/Hz, estimates from",
             "# .noise and the ring's impulse sensitivity function (ngspice has no periodic noise analysis)"]
    lines += [f"# {name} = {value:.6g}" for name, value in figures.items()]
    columns = ["offset_hz"] + list(free) + list(sources) + ["total"]
    lines.append(" ".join(columns))
    table = np.column_stack([grid] + [to_dbc(free[name]) for name in free] + [to_dbc(sources[name]) for name in sources]
                            + [to_dbc(total)])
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
    parser.add_argument("--icp", type=float, required=True, help="A, the mean of up and down at the code")
    parser.add_argument("--code", type=int, required=True, help="the pump code of the loop")
    parser.add_argument("--pump-vctrl", type=float, required=True, help="locked vctrl for the pump's run")
    parser.add_argument("--pfd-reset", type=float, required=True, help="s, the detector's reset pulse")
    parser.add_argument("--filter", type=float, nargs=5, required=True, metavar=("R", "C1", "C2", "R3", "C3"))
    args = parser.parse_args(argv)
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise NoiseError(f"{error} is not set") from None
    loop = dict(zip(("r", "c1", "c2", "r3", "c3"), args.filter), n=args.n, band=args.band, vctrl=args.vctrl,
                kvco=args.kvco, icp=args.icp, pump_code=args.code, pump_vctrl=args.pump_vctrl,
                pfd_reset=args.pfd_reset, f_out=args.n * pll.F_REF, header=header, netlist=netlist)
    for name, value in jitter_budget(args.folder, loop).items():
        cm.print_figure(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NoiseError, cm.MeasureError) as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        sys.exit(1)
