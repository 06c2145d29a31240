#!/usr/bin/env python3
"""Model bench: block measurements at the run's corner, the model's parameter file, its runs and the loop figures."""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import clockmeas as cm  # noqa: E402
import fit  # noqa: E402
import noise  # noqa: E402
import pll  # noqa: E402

F_REF = 50e6
RATIOS = range(10, 21)
RESET_CODE = 27
RING_POINTS = (0.45, 0.65, 1.05, 1.25)
EXTREME_POINTS = (0.45, 1.25)
FORCE_CLEARANCE = 0.05
# The drawn ring's supply node starts from its operating point about 17 mV above its running
# level and settles with a time constant near 8 ns, so a point is read after 15 ns.
RING_SETTLE = 15e-9
RING_PERIODS = 6.5
EXTREMES = {"cold": -40, "hot": 125}
DELAY_RATIO = 8
DELAY_PERIODS = 25
DELAY_MIN_STOP = 30e-9
FORCE_START = 50e-9
# each level holds about seven time constants of the 82.5 pF filter at ss (119 ns)
FORCE_SLOT = 800e-9
PFD_CYCLES = 5
LOAD_SHIFT_LIMIT = 1.0
NOISE_CORNERS = ("ss",)
NOISE_RATIO = 16
TRACE_RATIO = 16
COLDSTART_LIMIT_US = 60.0
LOGIC_TOP = ROOT / "rtl" / "clockgen_logic.sv"
BW_LIMIT_MHZ = 5.0
PM_LIMIT_DEG = 45.0
# loop gain Icp Kvco R / N that the trim aims at: 31 uA and 500 MHz/V at N = 16 on 6.4 k
NOMINAL_GAIN = 31e-6 * 500e6 * 6.4e3 / 16

# sparse gives the same figures as KLU on these decks, and took 18 s against 23 s on the pump deck at tt
SOLVER = "sparse"
# Under the project's ngspice settings the direct Newton attempt fails at every operating point of
# the ring and pump decks, so these decks go straight to gmin stepping. That gave the same ring
# frequencies to 1e-12 and the same pump currents in a fifth less time.
MANY_POINTS = "noopiter"
# The ring's points also settle in three gmin steps, which reached the same frequencies to 3e-9 in
# 3 to 19 % less CPU in paired runs. The pump deck took a third more that way, so it keeps the default.
RING_POINTS_SOLVER = "noopiter gminsteps=3"
# Device bypass keeps a device's last evaluation while its terminal voltages move less than reltol
# and abstol allow, as most of the bias, filter and band-bank devices do within a ring period. It took
# a fifth off the ring decks in paired runs and moved a point by at most 2.2e-4. The tolerances stay.
RING_BYPASS = "bypass=1"

RUNS = """Runs behind the figures, all from the model with block measurements on the schematic at this corner:
  force: bias ladder and force switches, vmid to vlo to vhi to vmid, the ring's V-to-I stage on vtune (force_*)
  ring, ring_cold, ring_hot: vco and vcobuf loaded by the divider's and divide-by-two stage's input gates, vctrl
    through the filter, ivco from the bias block, at the corner's temperature, -40 C and 125 C (ring_*);
    every band at the window's ends and vmid; ring_more adds the force levels, 0.65 and 1.05 V to the bands
    a trim or an untrimmed lock can use at the corner, ring_drift the same to a band the other extreme can
    select; ring_cold_trim and ring_hot_trim add vlo and vhi to the bands a trim can select at either extreme
  delay: the ring at vmid driving the real feedback divider (ratio 8) and divide-by-two stage (divider_delay_ps,
    ring_load_shift_pct)
  pump: up and down current of every code at vmid, icp from the bias block, one operating point a code (pump_*)
  pfd: detector with aligned inputs through kit drivers, loaded by the pump (pfd_reset_ps)
  filter: small-signal fit of the filter between the pump and the ring (filter_*)
  model cold start from reset at every N (lock_time_*)
  model trim at every N and selectable band, at this temperature and at both extremes, then the linear loop of
    model/pll.py on the measured blocks (bw_*, pm_*, trim_*, kvco_*, vctrl_lock_*, drift_*)
  the linear loop at the trim override TRIM_OVR_MAX of rtl/clockgen_logic.sv on the N and band of largest loop
    gain at the reset code, and the highest code that keeps 5 MHz and 45 degrees there (*override*, gain_*)
  noise budget of model/noise.py, slow corner only (jitter_* and the figures it adds)
  CPU of each run (*_cpu_s), the model's build and runs, this script's own (python_cpu_s), and the whole bench
    with it (cpu_s)"""


class BenchError(RuntimeError):
    pass


def bits(value, width, high="vdd", low="0"):
    """Control bits, least significant first, as supply nodes."""
    return " ".join(high if value >> bit & 1 else low for bit in range(width))


def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner": os.environ["SIGNOFF_CORNER"],
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "folder": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        }
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff environment incomplete: {error}") from None


def check_ports(netlist):
    """The detector's reset input must be where the decks put it."""
    wanted = ".subckt pfd ref fb rst up upb dn dnb vdd vss"
    text = pathlib.Path(netlist).read_text().lower()
    if wanted not in " ".join(text.split()):
        raise BenchError(f"{netlist}: no '{wanted}'")


# ngspice

class Runner:
    def __init__(self, folder, env):
        self.folder = pathlib.Path(folder)
        self.env = env
        self.cpu = {}

    def run(self, name, deck, minutes=10, expected=()):
        path = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        path.write_text(deck)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        wall = time.monotonic()
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True,
                                  timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran out of its {minutes} minutes") from None
        except OSError as error:
            raise BenchError(f"{name}: cannot start ngspice: {error}") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        text = done.stdout + done.stderr
        log.write_text(text)
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        used, _ = self.cpu.get(name, (0.0, 0.0))
        self.cpu[name] = (used + cpu, time.monotonic() - wall)
        errors = [line for line in text.splitlines()
                  if (line.lower().startswith(("error", "fatal")) and not any(part in line for part in expected))
                  or "simulation(s) aborted" in line.lower() or "timestep too small" in line.lower()]
        if done.returncode or errors:
            raise BenchError(f"{name}: ngspice failed ({errors[:2] or done.returncode}); see {log}")
        return text


def preamble(env, title, temp=None):
    lines = [
        f"* {title}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT}/benches/drivers.spice",
    ]
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [f".param vdd={env['vdd']}", "vdd vdd 0 {vdd}", ""]
    return "\n".join(lines)


SINK = "\n".join([
    ".subckt sink pin vss",
    "xm pin pin vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    ".ends",
])


def sinks(*nodes):
    return "\n".join([f"xsink_{node} {node} 0 sink" for node in nodes] + [SINK])


def bias_lines(cal="0", unused=("itail", "iedge")):
    return f"xbias {cal} vlo vmid vhi icp ivco itail iedge vdd 0 bias\n" + sinks(*unused)


def driven(name, node, levels, edge=100e-12):
    """A logic input through 1 k and two kit inverters; levels is a list of (time, 0 or 1)."""
    rail = {0: "0", 1: "{vdd}"}
    points = [f"0 {rail[levels[0][1]]}"]
    previous = levels[0][1]
    for when, level in levels[1:]:
        if level != previous:
            points += [f"{when:.5e} {rail[previous]}", f"{when + edge:.5e} {rail[level]}"]
            previous = level
    return "\n".join([f"v{name} {name}_src 0 pwl({' '.join(points)})",
                      f"r{name} {name}_src {name}_in 1k",
                      f"x{name} {name}_in {node} vdd 0 clkdrv"])


def ring_load_lines():
    # input gates of the retime flop's clock buffer and the divide-by-two stage, in place of the whole
    # divider, which costs ten times the ring's own time; the delay run checks the difference
    lines = ["xgate_ret ck retb vdd 0 loadgate_lvt wp=0.84 wn=0.42",
             "xgate_ck ck ckg vdd 0 loadgate wp=1.0 wn=1.0",
             "xgate_ckb ckb ckbg vdd 0 loadgate wp=2.0 wn=0.5"]
    for name, nmos in (("loadgate", "sky130_fd_pr__nfet_01v8"), ("loadgate_lvt", "sky130_fd_pr__nfet_01v8_lvt")):
        lines += [f".subckt {name} in out vdd vss wp=1 wn=0.5",
                  "xp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={wp*0.29} as={wp*0.29} "
                  "pd={2*(wp+0.29)} ps={2*(wp+0.29)}",
                  f"xn out in vss vss {nmos} l=0.15 w={{wn}} nf=1 ad={{wn*0.29}} as={{wn*0.29}} "
                  "pd={2*(wn+0.29)} ps={2*(wn+0.29)}",
                  ".ends"]
    return "\n".join(lines)


def subckt_lines(netlist, name):
    """Element lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in pathlib.Path(netlist).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = words[1] == name
            continue
        if inside and words[0] == ".ends":
            return lines
        if inside:
            if line.startswith("+"):
                if not lines:
                    raise BenchError(f"{netlist}: {name} starts with a continuation line")
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    raise BenchError(f"{netlist}: no complete subcircuit {name}")


def element_nodes(line):
    words = line.split()
    if words[0][0].lower() == "x":
        for index, word in enumerate(words[1:], 1):
            if "__" in word or "=" in word:
                return words[1:index]
        raise BenchError(f"cannot find the model of {words[0]}")
    return words[1:3]


def input_stage(netlist):
    """The ring's V-to-I stage cut from the vco netlist: every device on vctrl's own nets and the rails.

    The forced vctrl settles over microseconds, and a running ring would hold the step at tens of
    picoseconds for all of it, so the force run loads vtune with this stage alone.
    """
    lines = subckt_lines(netlist, "vco")
    near = {"vctrl", "ivco", "vdd", "vss"}
    for line in lines:
        if "vctrl" in element_nodes(line):
            near |= set(element_nodes(line))
    kept = [line for line in lines if set(element_nodes(line)) <= near]
    if not any("vctrl" in element_nodes(line) for line in kept):
        raise BenchError(f"{netlist}: the vco has no device on vctrl")
    return "\n".join([".subckt vco_input vctrl ivco vdd vss"] + kept + [".ends"])


def ring_core(band_nodes="b0 b1 b2 b3", volts=0.85):
    return "\n".join([
        f"vsrc vsrc 0 {volts:.4f}",
        "xlpf vsrc 0 0 0 vlo vhi vmid vtune vdd 0 lpf",
        f"xvco vtune {band_nodes} ivco ring ringb vdd 0 vco",
        "xbuf ring ringb ck ckb vdd 0 vcobuf",
    ])


# ring

def ring_kick(netlist):
    """Opposite levels on two ring nodes, so every point starts oscillating at once."""
    nodes = set()
    for line in subckt_lines(netlist, "vco"):
        nodes |= set(element_nodes(line))
    if not {"a1", "b1"} <= nodes:
        raise BenchError(f"{netlist}: the vco has no nodes a1 and b1 to start the ring from")
    return ".ic v(xvco.a1)=0 v(xvco.b1)={vdd}"


def ring_deck(env, name, plan, temp=None, period=1e-9, periods=None):
    """One transient a point, each sized from the period of the last, with two longer retries.

    A point listed in periods, keyed (band, volts), is sized from the period given there instead.
    Every point prints the period that sizes the next one, so a later deck can size a point alike.
    """
    periods = periods or {}
    vh = env["vdd"] / 2
    lines = [preamble(env, f"ring tuning, every band, {name}", temp), bias_lines(unused=("itail", "iedge", "icp")),
             ring_core(), "\n".join(f"vb{bit} b{bit} 0 0" for bit in range(4)), ring_load_lines(),
             ring_kick(env["netlist"]), f".option method=trap trtol=20 {SOLVER} {RING_POINTS_SOLVER} {RING_BYPASS}", ".control", "set num_threads=1",
             "set numdgt=17", "save v(ring) v(ck)",
             f"let per = {period:.4e}", f"let first = {period:.4e}", "let ta = 0", "let tb = 0", "let tstep = 0", "let tstop = 0",
             "let tries = 0"]
    for band, points in plan:
        lines += [f"alter vb{bit} dc={env['vdd'] if band >> bit & 1 else 0}" for bit in range(4)]
        lines.append("let per = first")
        for index, volts in enumerate(points):
            lines.append(f"alter vsrc dc={volts:.6f}")
            if (band, volts) in periods:
                lines.append(f"let per = {periods[(band, volts)]!r}")
            lines += [
                "let tstep = per / 50",
                f"let tstop = {RING_SETTLE:.1e} + {RING_PERIODS} * per",
                "let tries = 0",
                "while tries < 3",
                "  tran $&tstep $&tstop",
                "  let ta = 0",
                "  let tb = 0",
                f"  meas tran ta when v(ring)={vh * 0.6:.3f} rise=2 td={RING_SETTLE:.1e}",
                f"  meas tran tb when v(ring)={vh * 0.6:.3f} rise=5 td={RING_SETTLE:.1e}",
                "  if ta > 0 and tb > ta",
                "    let per = (tb - ta) / 3",
                f"    let ring_period_{band:02d}_{index} = per",
                f"    print ring_period_{band:02d}_{index}",
                f"    write {name}_b{band:02d}_{index}.raw v(ring) v(ck)",
                "    let tries = 9",
                "  else",
                "    let tstop = tstop * 3",
                "    let tries = tries + 1",
                "  end",
                "  destroy all",
                "end",
            ]
            if index == 0 and (band, volts) not in periods:
                lines.append("let first = per")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_periods(text, name, plan):
    """The period each point of a ring deck measured, keyed (band, volts), from its print lines."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("ring_period_"):
            continue
        match = re.fullmatch(r"ring_period_(\d\d)_(\d+) = (\S+)", line)
        try:
            band, index, value = int(match[1]), int(match[2]), float(match[3])
        except (TypeError, ValueError):
            raise BenchError(f"{name}: garbled period line {line!r}") from None
        points = dict(plan).get(band, ())
        if index >= len(points) or (band, points[index]) in found or not (math.isfinite(value) and value > 0):
            raise BenchError(f"{name}: period line {line!r} is repeated, out of the plan or not positive")
        found[(band, points[index])] = value
    missing = [(band, volts) for band, points in plan for volts in points if (band, volts) not in found]
    if missing:
        raise BenchError(f"{name}: no period printed for band {missing[0][0]} at {missing[0][1]} V")
    return found


def ring_points(levels, base=RING_POINTS):
    """vctrl points of a band: the force levels, where the logic counts, and base points clear of them.

    The window's ends stay unless a force level lies beyond them (vhi is 1.26 V at ff).
    """
    forced = sorted(levels.values())
    ends = (min(fit.WINDOW[0], forced[0]), max(fit.WINDOW[1], forced[-1]))
    points = set(forced) | {end for end in ends}
    for volts in base:
        if ends[0] < volts < ends[1] and all(abs(volts - level) >= FORCE_CLEARANCE for level in forced):
            points.add(volts)
    return tuple(sorted(points))


def ring_frequency(path, vdd, settle=None):
    """Mean frequency at the ring's own output over the periods that start after settle.

    The buffer's self-biased inputs settle for about 15 ns at ss and move its delay meanwhile,
    so the period is taken at the ring, and the buffer's output must only follow it.
    """
    settle = RING_SETTLE if settle is None else settle
    data = cm.read_raw(path)
    time_axis, ring = data["time"], data["v(ring)"]
    late = time_axis >= settle
    if np.count_nonzero(late) < 10:
        raise cm.MeasureError(f"{path}: no samples after {settle * 1e9:.0f} ns")
    level = 0.5 * (np.max(ring[late]) + np.min(ring[late]))
    rises = cm.crossings(time_axis, ring, level, "rise")
    rises = rises[rises >= settle][1:]
    if len(rises) < 4:
        raise cm.MeasureError(f"{path}: {len(rises)} rising edges after {settle * 1e9:.0f} ns, need 4")
    periods = np.diff(rises)
    if np.ptp(periods) > 0.01 * np.mean(periods):
        raise cm.MeasureError(f"{path}: periods spread by {np.ptp(periods) / np.mean(periods) * 100:.2f} %, not settled")
    buffered = cm.crossings(time_axis, data["v(ck)"], vdd / 2, "rise")
    if np.count_nonzero((buffered > rises[0]) & (buffered <= rises[-1])) != len(periods):
        raise cm.MeasureError(f"{path}: the buffer's output does not follow the ring")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def measure_ring(runner, name, plan, temp=None, period=1e-9, periods=None, measured_periods=None):
    """A table of the plan's points; measured_periods, when given, receives deck_periods of the run."""
    env = runner.env
    text = runner.run(name, ring_deck(env, name, plan, temp, period, periods), minutes=15, expected=("measure",))
    table = {}
    for band, points in plan:
        table[band] = []
        for index, volts in enumerate(points):
            path = runner.folder / f"{name}_b{band:02d}_{index}.raw"
            if not path.exists():
                raise BenchError(f"{name}: band {band} at {volts} V gave no clock in three tries")
            table[band].append((volts, ring_frequency(path, env["vdd"])))
            path.unlink()
        frequencies = [frequency for _, frequency in table[band]]
        if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
            raise BenchError(f"{name}: band {band} does not speed up with vctrl: {frequencies}")
    if measured_periods is not None:
        measured_periods.update(deck_periods(text, name, plan))
    return table


# divider delay, with the real loads

def delay_stop(frequency):
    """End of the delay run, past its second fb edge.

    The divider's first fb edge came 14.7 ring periods in at every corner and the second 8 later, so
    the run holds 25 periods, and at least the 30 ns that keeps the typical corner's run as it was.
    """
    return max(DELAY_MIN_STOP, DELAY_PERIODS / frequency)


def measure_delay(runner, band, volts, frequency):
    env = runner.env
    vdd = env["vdd"]
    period = 1 / 800e6
    lines = [preamble(env, "feedback divider delay from the ring"), f".include {ROOT}/spice/fbdiv.spice",
             bias_lines(unused=("itail", "iedge", "icp")), ring_core(bits(band, 4), volts),
             f"xdiv ck {bits(DELAY_RATIO, 5)} fb vdd 0 fbdiv",
             "xload ck ckb 0 loadq loadqb vdd 0 div2", ring_kick(env["netlist"]),
             f".option method=trap {SOLVER}",
             f".tran {period / 50:.3e} {delay_stop(frequency):.4e}", ".control", "set num_threads=1", "save v(ck) v(fb) v(ring)", "run",
             "write delay.raw v(ck) v(fb) v(ring)", ".endc", ".end"]
    runner.run("delay", "\n".join(lines) + "\n")
    data = cm.read_raw(runner.folder / "delay.raw")
    return divider_delay(data, vdd)


def divider_delay(data, vdd, settle=8e-9):
    """Mean time from the divider's input edge to its fb edge, and the ring's frequency."""
    time_axis = data["time"]
    ring = cm.crossings(time_axis, data["v(ck)"], vdd / 2, "rise")
    fb = cm.crossings(time_axis, data["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > settle]
    if len(fb) < 2:
        raise cm.MeasureError(f"{len(fb)} fb edges after {settle * 1e9:.0f} ns, need 2")
    delays = []
    for edge in fb:
        earlier = ring[ring < edge]
        if len(earlier) == 0:
            raise cm.MeasureError("an fb edge with no ring edge before it")
        delays.append(edge - earlier[-1])
    period = np.median(np.diff(ring[ring > settle]))
    if max(delays) - min(delays) > 0.2 * period:
        raise cm.MeasureError(f"fb edges follow different ring edges: delays {np.array(delays) * 1e12} ps")

    # frequency at the ring itself, as in the tuning table
    late = time_axis >= settle
    level = 0.5 * (np.max(data["v(ring)"][late]) + np.min(data["v(ring)"][late]))
    frequency = cm.frequency(time_axis, data["v(ring)"], level, t_from=settle)
    return float(np.mean(delays)), frequency


# pump

def measure_pump(runner, vmid):
    """Up and down current of every code, each pump fed by its own bias block, one operating point a code."""
    env = runner.env
    code_nodes = " ".join(f"c{bit}" for bit in range(6))
    lines = [preamble(env, "pump current of every code at vmid"),
             "xbias_up 0 vlo vmid vhi icp_up ivco_up itail_up iedge_up vdd 0 bias",
             "xbias_dn 0 vlo2 vmid2 vhi2 icp_dn ivco_dn itail_dn iedge_dn vdd 0 bias",
             sinks("ivco_up", "itail_up", "iedge_up", "ivco_dn", "itail_dn", "iedge_dn"),
             "\n".join(f"vcode{bit} c{bit} 0 0" for bit in range(6)),
             f"vhold hold 0 {vmid:.4f}",
             "vmeter_up hold out_up 0",
             "vmeter_dn hold out_dn 0",
             f"xcp_up vdd 0 0 vdd {code_nodes} icp_up out_up vdd 0 cp",
             f"xcp_dn 0 vdd vdd 0 {code_nodes} icp_dn out_dn vdd 0 cp",
             f".option {SOLVER} {MANY_POINTS}", ".control", "set num_threads=1"]
    for code in range(fit.CODES):
        lines += [f"alter vcode{bit} dc={env['vdd'] if code >> bit & 1 else 0}" for bit in range(6)]
        lines += ["op", f"echo pump_point {code} $&i(vmeter_up) $&i(vmeter_dn)", "destroy all"]
    lines += [".endc", ".end"]
    return pump_table(runner.run("pump", "\n".join(lines) + "\n"))


def pump_table(text, codes=fit.CODES):
    """Currents from `pump_point <code> <up meter> <down meter>` lines; up flows out of the pump, down into it."""
    table = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != ["pump_point"]:
            continue
        try:
            code, up_meter, down_meter = int(fields[1]), float(fields[2]), float(fields[3])
        except (ValueError, IndexError):
            raise cm.MeasureError(f"garbled pump line {line!r}") from None
        if len(fields) != 4 or code in table or not 0 <= code < codes:
            raise cm.MeasureError(f"garbled or repeated pump line {line!r}")
        # the meters run from the held node into each pump, so a sourcing pump reads negative
        up, down = -up_meter, down_meter
        if not (up > 0 and down > 0 and np.isfinite(up) and np.isfinite(down)):
            raise cm.MeasureError(f"code {code}: up {up} A and down {down} A, both must be positive")
        table[code] = (up, down)
    missing = [code for code in range(codes) if code not in table]
    if missing:
        raise cm.MeasureError(f"no pump current for codes {missing[:8]}")
    return table


# detector

def measure_pfd(runner, vmid):
    env = runner.env
    stop = 2e-9 + PFD_CYCLES / F_REF
    clock = [(0.0, 0)]
    for cycle in range(PFD_CYCLES):
        start = 2e-9 + cycle / F_REF
        clock += [(start, 1), (start + 0.5 / F_REF, 0)]
    lines = [preamble(env, "detector reset pulse with aligned inputs"), bias_lines(),
             driven("ref", "ref", clock), driven("fb", "fb", clock),
             "xpfd ref fb 0 up upb dn dnb vdd 0 pfd",
             f"xcp up upb dn dnb {bits(RESET_CODE, 6)} icp vctrl vdd 0 cp",
             "xlpf vctrl 0 0 0 vlo vhi vmid vtune vdd 0 lpf",
             f".ic v(vctrl)={vmid:.4f} v(vtune)={vmid:.4f} v(xlpf.plate)={vmid:.4f}",
             f".option {SOLVER}", f".tran 5p {stop:.4e} 0 100p", ".control", "set num_threads=1",
             "save v(up) v(dn) v(ref) v(fb)", "run",
             "write pfd.raw v(up) v(dn) v(ref) v(fb)", ".endc", ".end"]
    runner.run("pfd", "\n".join(lines) + "\n")
    return reset_width(cm.read_raw(runner.folder / "pfd.raw"), env["vdd"], 2e-9 + 1 / F_REF)


def reset_width(data, vdd, t_from):
    """Mean width of the up and down pulses that start after t_from."""
    widths = []
    for name in ("v(up)", "v(dn)"):
        rises = cm.crossings(data["time"], data[name], vdd / 2, "rise")
        falls = cm.crossings(data["time"], data[name], vdd / 2, "fall")
        rises = rises[rises > t_from]
        if len(rises) < 2:
            raise cm.MeasureError(f"{len(rises)} {name} pulses after {t_from} s, need 2")
        for rise in rises:
            later = falls[falls > rise]
            if len(later) == 0:
                raise cm.MeasureError(f"{name} pulse at {rise} s never ends")
            widths.append(later[0] - rise)
    if max(widths) > 2 * min(widths):
        raise cm.MeasureError(f"reset pulses differ by more than 2:1: {np.array(widths) * 1e12} ps")
    return float(np.mean(widths))


# filter

def measure_filter(runner, vmid, band):
    """AC fit of the filter with the pump on vctrl and the ring on vtune, both at their bias."""
    env = runner.env
    lines = [preamble(env, "filter values in place"), bias_lines(),
             f"xcp 0 vdd 0 vdd {bits(RESET_CODE, 6)} icp vctrl vdd 0 cp",
             "xlpf vctrl 0 0 0 vlo vhi vmid vtune vdd 0 lpf",
             f"xvco vtune {bits(band, 4)} ivco ring ringb vdd 0 vco",
             "xbuf ring ringb ck ckb vdd 0 vcobuf", ring_load_lines(),
             # vctrl floats in the loop; 1 G from vmid sets its bias and is 1e-4 of C2's admittance at 1 MHz
             f"vbias vb 0 {vmid:.4f}", "rbias vb vctrl 1g",
             "iinj_c 0 vctrl dc 0 ac 1", "iinj_t 0 vtune dc 0 ac 0",
             f".option {SOLVER}", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "ac dec 5 200k 5meg", "wrdata filter_c.txt v(vctrl) v(xlpf.plate) v(vtune)", "destroy all",
             "alter iinj_c ac=0", "alter iinj_t ac=1",
             "ac dec 5 200k 5meg", "wrdata filter_t.txt v(vctrl) v(xlpf.plate) v(vtune)",
             ".endc", ".end"]
    runner.run("filter", "\n".join(lines) + "\n")
    omega, at_vctrl = read_ac(runner.folder / "filter_c.txt")
    omega_t, at_vtune = read_ac(runner.folder / "filter_t.txt")
    if not np.allclose(omega, omega_t):
        raise cm.MeasureError("the two filter injections have different frequencies")
    return fit.filter_from_ac(omega, at_vctrl, at_vtune)


def read_ac(path):
    """wrdata text of v(vctrl), v(xlpf.plate) and v(vtune): frequency then real and imaginary parts."""
    try:
        rows = pathlib.Path(path).read_text().split("\n")
    except OSError as error:
        raise cm.MeasureError(f"cannot read {path}: {error}") from None
    try:
        table = np.array([[float(field) for field in row.split()] for row in rows[1:] if row.strip()])
    except ValueError:
        raise cm.MeasureError(f"{path}: unreadable number") from None
    if table.ndim != 2 or table.shape[1] != 7 or len(table) < 3:
        raise cm.MeasureError(f"{path}: expected 7 columns and 3 or more rows, got {table.shape}")
    nodes = {name: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
             for index, name in enumerate(("vctrl", "plate", "vtune"))}
    return 2 * np.pi * table[:, 0], nodes


# forced vctrl

FORCE_ORDER = (("mid", None), ("lo", "mid"), ("hi", "lo"), ("mid", "hi"))


def force_schedule():
    """Slots of (level, start, stop) after the first, held from power-up."""
    slots = []
    for index, (level, _) in enumerate(FORCE_ORDER[1:]):
        start = FORCE_START + index * FORCE_SLOT
        slots.append((level, start, start + FORCE_SLOT))
    return slots


def measure_force(runner):
    env = runner.env
    slots = force_schedule()
    lines = [preamble(env, "forced vctrl through the bias ladder and force switches"), bias_lines(cal="vdd"),
             f"xcp 0 vdd 0 vdd {bits(RESET_CODE, 6)} icp vctrl vdd 0 cp",
             "xlpf vctrl force_lo force_hi force_mid vlo vhi vmid vtune vdd 0 lpf",
             input_stage(env["netlist"]), "xvco vtune ivco vdd 0 vco_input"]
    for level in ("lo", "mid", "hi"):
        levels = [(0.0, int(level == "mid"))]
        for name, start, _ in slots:
            levels.append((start, int(name == level)))
        lines.append(driven(f"force_{level}", f"force_{level}", levels))
    stop = slots[-1][2]
    lines += [f".option method=trap {SOLVER}", f".tran 1n {stop:.4e} 0 2n", ".control", "set num_threads=1",
              "save v(vtune) v(vctrl)", "run",
              "write force.raw v(vtune) v(vctrl)", ".endc", ".end"]
    runner.run("force", "\n".join(lines) + "\n", minutes=15)
    return force_figures(cm.read_raw(runner.folder / "force.raw"), slots)


def force_figures(data, slots):
    """Force levels, the slowest time constant and the longest settling to 1 mV of vtune."""
    levels, taus, settles = {}, [], []
    for level, start, stop in slots:
        final, tau, settle = fit.settling_fit(data["time"], data["v(vtune)"], start, stop)
        levels[level] = final
        taus.append(tau)
        settles.append(settle)
    return levels, max(taus), max(settles)


# model runner

def build_model(folder):
    build = pathlib.Path(folder) / "model_build"
    script = ROOT / "model" / "build.sh"
    if not script.exists():
        raise BenchError(f"{script} is missing, so the model cannot be built")
    done = subprocess.run(["sh", str(script), str(build)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    (pathlib.Path(folder) / "model_build.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"model build failed ({done.returncode}); see {folder}/model_build.log")
    return build


def parse_model_output(text):
    """Figures of `name = value` lines, and the `step k seconds` lines in cycle order."""
    figures, steps = {}, {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            try:
                figures[fields[0]] = float(fields[2])
            except ValueError:
                raise BenchError(f"model printed an unreadable figure: {line!r}") from None
        elif fields[:1] == ["step"]:
            if len(fields) != 3:
                raise BenchError(f"model printed a garbled step line: {line!r}")
            try:
                cycle, error = int(fields[1]), float(fields[2])
            except ValueError:
                raise BenchError(f"model printed a garbled step line: {line!r}") from None
            if cycle in steps or not math.isfinite(error):
                raise BenchError(f"model printed step {cycle} twice or not finite")
            steps[cycle] = error
    if steps and sorted(steps) != list(range(len(steps))):
        raise BenchError(f"model's step cycles are not 0 to {len(steps) - 1}")
    return figures, [steps[cycle] for cycle in range(len(steps))]


MODE_FIGURES = {
    "coldstart": ("lock_time_us", "band", "pump_code", "vctrl_lock_v", "unreachable", "trim_fail", "locked"),
    "trim": ("pump_code", "count_lo", "count_hi", "trim_fail"),
    "step": (),
    "ramp": ("ramp_lock_held", "vctrl_min_v", "vctrl_max_v"),
}


class Model:
    def __init__(self, folder, build, script=None):
        self.folder = pathlib.Path(folder)
        self.build = pathlib.Path(build)
        self.script = pathlib.Path(script or ROOT / "model" / "run.sh")
        self.cpu = 0.0
        self.runs = 0

    def run(self, params, mode, **settings):
        """One model run; returns its figures, and for step mode the per-cycle phase error too."""
        arguments = [f"+params={params}", f"+mode={mode}"] + [f"+{key}={value}" for key, value in settings.items()]
        name = "_".join([mode, pathlib.Path(params).stem] + [f"{key}{value}" for key, value in settings.items()
                                                             if key in ("n", "band", "code", "trace")])
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            done = subprocess.run(["sh", str(self.script), str(self.build)] + arguments, cwd=ROOT,
                                  capture_output=True, text=True, timeout=600)
        except subprocess.TimeoutExpired:
            raise BenchError(f"model {name} ran out of its 10 minutes") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        self.runs += 1
        log = self.folder / f"model_{name}.log"
        log.write_text(" ".join(arguments) + "\n" + done.stdout + done.stderr)
        if done.returncode:
            raise BenchError(f"model {name} failed ({done.returncode}); see {log}")
        figures, steps = parse_model_output(done.stdout)
        missing = [key for key in MODE_FIGURES.get(mode, ()) if key not in figures]
        if missing:
            raise BenchError(f"model {name} printed no {', '.join(missing)}; see {log}")
        if mode == "step":
            if len(steps) != int(settings.get("cycles", len(steps))) or not steps:
                raise BenchError(f"model {name} printed {len(steps)} step lines; see {log}")
            return figures, steps
        return figures


# block measurements for a corner

def measure_blocks(folder, env=None, bands=None, extremes=False, runner=None, delay=True, first_points=3):
    """Measure every block, write params.txt (and params_cold.txt, params_hot.txt) and return the data.

    Every band first gets the window's low end, vmid and high end, or the first first_points of them
    (the loop bench reads vmid alone and takes two). The full tuning table then goes to the given
    bands, or by default to every band that a trim or an untrimmed lock can use at this corner.
    Without the delay run the caller supplies divider_delay and writes the parameter file itself.
    """
    env = env or environment()
    folder = pathlib.Path(folder)
    runner = runner or Runner(folder, env)
    check_ports(env["netlist"])

    levels, tau, settle = measure_force(runner)
    vmid = levels["mid"]
    first = short_points(levels)[:first_points]
    rings = {"here": measure_ring(runner, "ring", [(band, first) for band in range(fit.BANDS)])}
    wanted = needed_bands(rings["here"], vmid) if bands is None else sorted(bands)
    if wanted:
        add_points(runner, rings["here"], wanted, ring_points(levels), "ring_more")
    if extremes:
        rings |= extreme_rings(runner, levels, rings["here"])

    band = min(range(fit.BANDS), key=lambda one: abs(fit.frequency_at(rings["here"][one], vmid) - 800e6))
    params = {
        "corner": env["corner"], "vdd": env["vdd"], "ring": rings["here"],
        "pump": measure_pump(runner, vmid),
        "filter": measure_filter(runner, vmid, band),
        "pfd_reset": measure_pfd(runner, vmid),
        "force": levels, "force_tau": tau,
    }
    measured = {"params": params, "rings": rings, "force_settle": settle, "delay_band": band, "runner": runner}
    if not delay:
        return measured

    # the delay run also checks the ring's stand-in load at one point
    params["divider_delay"], loaded = measure_delay(runner, band, vmid, fit.frequency_at(rings["here"][band], vmid))
    measured["ring_load_shift_pct"] = (loaded / fit.frequency_at(rings["here"][band], vmid) - 1) * 100
    if abs(measured["ring_load_shift_pct"]) > LOAD_SHIFT_LIMIT:
        raise BenchError(f"band {band} at vmid runs {measured['ring_load_shift_pct']:.2f} % off its table with the "
                         f"real divider load; the ring's stand-in load no longer holds")
    write_files(measured, folder, env)
    return measured


def short_points(levels):
    """The window's ends, stretched to a force level beyond them, and vmid."""
    full = ring_points(levels, EXTREME_POINTS)
    return (full[0], levels["mid"], full[-1])


def selectable_anywhere(ring, vmid):
    return {band for n in RATIOS for band in fit.selectable_bands(ring, n * F_REF, vmid)}


def extreme_rings(runner, levels, here):
    """Ring tables at both temperature extremes.

    Every band gets the window's low end and vmid, which the band choice reads. The bands that a
    trim can select at either extreme also get vlo and vhi, where the trim counts, and the window's
    high end. The slow and fast corners sit at one extreme, whose table is then the corner's own.
    """
    temp, vmid = runner.env.get("temp"), levels["mid"]
    short = short_points(levels)
    rings, periods = {}, {}
    for name, degrees in EXTREMES.items():
        if temp == degrees:
            rings[name] = here
        else:
            periods[name] = {}
            rings[name] = measure_ring(runner, f"ring_{name}", [(band, short[:2]) for band in range(fit.BANDS)],
                                       degrees, measured_periods=periods[name])

    wanted = sorted(set.union(*(selectable_anywhere(rings[name], vmid) for name in EXTREMES)))
    extra = tuple(volts for volts in ring_points(levels, EXTREME_POINTS) if volts not in short)
    for name, degrees in EXTREMES.items():
        if not wanted:
            continue
        if rings[name] is here:
            add_points(runner, here, wanted, ring_points(levels), "ring_drift")
            continue

        # The high end is sized from the period at vmid, as it was when it followed vmid in one deck,
        # so that its frequency does not move with the order of the runs.
        sizes = {(band, short[2]): periods[name][(band, vmid)] for band in wanted}
        period = 1 / rings[name][wanted[0]][0][1]
        more = measure_ring(runner, f"ring_{name}_trim", [(band, extra + short[2:]) for band in wanted], degrees,
                            period, periods=sizes)
        for band in wanted:
            rings[name][band] = rising_table(f"ring_{name}", band, rings[name][band] + more[band])
    return rings


def rising_table(name, band, points):
    """A band's (vctrl, frequency) points in order, which must speed up with vctrl."""
    table = sorted(points)
    frequencies = [frequency for _, frequency in table]
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise BenchError(f"{name}: band {band} does not speed up with vctrl: {frequencies}")
    return table


def needed_bands(ring, vmid):
    """Bands whose whole curve enters a figure: every band the search can select, or that reaches a target."""
    return sorted(selectable_anywhere(ring, vmid)
                  | {band for n in RATIOS for band in fit.reachable_bands(ring, n * F_REF)})


def add_points(runner, ring, bands, points, name):
    """Measure the points of these bands that the table lacks, and merge them in."""
    fresh = {band: tuple(volts for volts in points if all(abs(volts - old) > 1e-6 for old, _ in ring[band]))
             for band in bands}
    plan = [(band, fresh[band]) for band in bands if fresh[band]]
    if not plan:
        return ring
    slowest = 1 / min(frequency for _, frequency in ring[plan[0][0]])
    more = measure_ring(runner, name, plan, period=slowest)
    for band, _ in plan:
        ring[band] = rising_table(name, band, ring[band] + more[band])
    return ring


def add_ring_points(measured, band, points, name="ring_band"):
    """Measure more vctrl points of one band and merge them into the corner's table."""
    runner = measured["runner"]
    known = {volts for volts, _ in measured["params"]["ring"][band]}
    fresh = tuple(volts for volts in points if all(abs(volts - old) > 1e-6 for old in known))
    if fresh:
        slowest = 1 / min(frequency for _, frequency in measured["params"]["ring"][band])
        table = measure_ring(runner, name, [(band, fresh)], period=slowest)[band] + measured["params"]["ring"][band]
        measured["params"]["ring"][band] = rising_table(name, band, table)
    return measured["params"]["ring"][band]


def write_files(measured, folder, env):
    """params.txt, and a file for each temperature extreme whose ring was measured."""
    params, rings = measured["params"], measured["rings"]
    heading = [f"generated by benches/model.py: block measurements at corner {env['corner']}, schematic"]
    measured["files"] = {"here": pathlib.Path(folder) / "params.txt"}
    fit.write_params(measured["files"]["here"], params, heading)
    for name in rings:
        if name != "here":
            path = pathlib.Path(folder) / f"params_{name}.txt"
            fit.write_params(path, dict(params, ring=rings[name]),
                             heading + [f"ring at {EXTREMES[name]} C, every other block at the corner's temperature",
                                        "bands that no trim at either extreme selects end at vmid"], partial=True)
            measured["files"][name] = path
    return measured["files"]


# loop figures

def loop_case(params, ring, n, band, code):
    """The linear loop at this N, band and pump code, locked on the given ring table."""
    target = n * F_REF
    volts = fit.locked_vctrl(ring[band], target)
    clipped = volts is None
    if clipped:
        low, high = ring[band][0], ring[band][-1]
        volts = low[0] if target < low[1] else high[0]
    loop = dict(params["filter"], n=n, kvco=fit.local_gain(ring[band], volts), icp=fit.pump_current(params["pump"], code))
    return {"n": n, "band": band, "code": code, "vctrl": volts, "clipped": clipped, "kvco": loop["kvco"],
            "icp": loop["icp"], "bw_mhz": pll.bandwidth(loop) / 1e6, "pm_deg": pll.phase_margin(loop), "loop": loop}


def trim_codes(model, path, ring, vmid):
    """The logic's pump code for every N and band that the band search can leave, with its counts.

    A failed trim keeps the code the logic leaves (the reset code), and is counted, not raised.
    """
    trims = {}
    for n in RATIOS:
        bands = fit.selectable_bands(ring, n * F_REF, vmid)
        if not bands:
            raise BenchError(f"no band can select N = {n} at vmid")
        for band in bands:
            figures = model.run(path, "trim", n=n, band=band)
            code = int(round(figures["pump_code"]))
            if not 0 <= code < fit.CODES:
                raise BenchError(f"the model's trim gave code {code} at N = {n}, band {band}")
            check_trim(n, band, figures, code)
            trims[(n, band)] = dict(figures, code=code)
    return trims


def check_trim(n, band, figures, code):
    """A trim must fail where its two counts differ by fewer than 16, and a failed trim keeps the reset code."""
    failed = int(figures["trim_fail"])
    if failed not in (0, 1):
        raise BenchError(f"the model's trim at N = {n}, band {band} printed trim_fail = {figures['trim_fail']}")
    if figures["count_hi"] - figures["count_lo"] < 16 and not failed:
        raise BenchError(f"the model's trim at N = {n}, band {band} passed with counts {figures['count_lo']:.0f} "
                         f"and {figures['count_hi']:.0f}, fewer than 16 apart")
    if failed and code != RESET_CODE:
        raise BenchError(f"the model's trim at N = {n}, band {band} failed but left code {code}, not {RESET_CODE}")


def loop_figures(params, trims, ring_judge=None):
    ring_judge = ring_judge or params["ring"]
    return [loop_case(params, ring_judge, n, band, trim["code"]) for (n, band), trim in sorted(trims.items())]


def trim_accuracy(params, trims, window=128):
    """Largest error of the trim's count-based gain against the table's secant between the force levels, %."""
    low, high = params["force"]["lo"], params["force"]["hi"]
    worst_error = 0.0
    for (n, band), trim in trims.items():
        counted = (trim["count_hi"] - trim["count_lo"]) * 8 * F_REF / window / (high - low)
        table = (fit.frequency_at(params["ring"][band], high) - fit.frequency_at(params["ring"][band], low)) / (high - low)
        worst_error = max(worst_error, abs(counted / table - 1) * 100)
    return worst_error


def untrimmed_cases(params):
    cases = []
    for n in RATIOS:
        for band in fit.reachable_bands(params["ring"], n * F_REF):
            case = loop_case(params, params["ring"], n, band, RESET_CODE)
            cases.append(dict(case, gain=loop_gain(case)))
    return cases


def override_limit(path=LOGIC_TOP):
    """The largest trim override that the register block accepts, TRIM_OVR_MAX of the logic's top."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    found = re.findall(r"^\s*localparam\s+int\s+TRIM_OVR_MAX\s*=\s*([^;]*);", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} lines 'localparam int TRIM_OVR_MAX = <code>;', need exactly one")
    value = found[0].strip()
    if not value.isdigit() or not 0 <= int(value) < fit.CODES:
        raise BenchError(f"{path}: TRIM_OVR_MAX = {value!r} is not a pump code from 0 to {fit.CODES - 1}")
    return int(value)


def loop_gain(case):
    """Icp Kvco R / N of a loop case, in Hz."""
    return case["icp"] * case["kvco"] * case["loop"]["r"] / case["n"]


def override_figures(params, untrimmed, code):
    """The loop at a trim override on the case of largest untrimmed gain, and the highest code it can take."""
    _, strongest = fit.worst(untrimmed, "gain", max)
    n, band = strongest["n"], strongest["band"]
    case = loop_case(params, params["ring"], n, band, code)
    safe = -1
    for trial in reversed(range(fit.CODES)):
        try:
            trial_case = loop_case(params, params["ring"], n, band, trial)
        except ValueError:
            # a loop with no -3 dB point below 50 MHz is past both limits
            continue
        if trial_case["bw_mhz"] <= BW_LIMIT_MHZ and trial_case["pm_deg"] >= PM_LIMIT_DEG:
            safe = trial
            break
    return {
        "bw_max_override_mhz": case["bw_mhz"], "pm_override_deg": case["pm_deg"], "override_code": code,
        "override_n": n, "override_band": band, "override_code_safe_max": safe,
        "gain_untrimmed_max_mhz": strongest["gain"] / 1e6, "gain_untrimmed_max_rel": strongest["gain"] / NOMINAL_GAIN,
    }


def coldstart(model, path, traced=None):
    """Cold start at every N. One that never locks counts as the model's whole wait, so lock_time_us fails.

    The run at N = traced also prints its trace for benches/plot_reset.py, which leaves its figures alone.
    """
    results = {}
    for n in RATIOS:
        figures = model.run(path, "coldstart", n=n, **({"trace": 1} if n == traced else {}))
        if not figures["locked"]:
            figures["lock_time_us"] = COLDSTART_LIMIT_US
        results[n] = figures
    return results


def summarise(measured, cold, trimmed, untrimmed, drift):
    params = measured["params"]
    figures = {}
    lock, case = fit.worst([dict(figures_n, n=n) for n, figures_n in cold.items()], "lock_time_us")
    figures["lock_time_us"] = lock
    figures["lock_time_worst_n"] = case["n"]
    figures["coldstart_unlocked_cases"] = sum(not figures_n["locked"] for figures_n in cold.values())
    figures["bw_min_mhz"], low = fit.worst(trimmed, "bw_mhz", min)
    figures["bw_max_mhz"], high = fit.worst(trimmed, "bw_mhz", max)
    figures["pm_min_deg"], margin = fit.worst(trimmed, "pm_deg", min)
    figures["bw_max_untrimmed_mhz"], reset = fit.worst(untrimmed, "bw_mhz", max)
    figures["bw_drift_min_mhz"], drift_low = fit.worst(drift, "bw_mhz", min)
    figures["bw_drift_max_mhz"], drift_high = fit.worst(drift, "bw_mhz", max)
    for name, case in (("bw_min", low), ("bw_max", high), ("pm_min", margin), ("bw_untrimmed", reset),
                       ("bw_drift_min", drift_low), ("bw_drift_max", drift_high)):
        figures[f"{name}_n"] = case["n"]
        figures[f"{name}_band"] = case["band"]
        figures[f"{name}_code"] = case["code"]
    figures["trim_cases"] = len(trimmed)
    figures["drift_cases"] = len(drift)
    figures["drift_unreachable_cases"] = sum(case["clipped"] for case in drift)
    figures["kvco_min_mhz_per_v"] = min(case["kvco"] for case in trimmed) / 1e6
    figures["kvco_max_mhz_per_v"] = max(case["kvco"] for case in trimmed) / 1e6
    figures["trim_code_min"] = min(case["code"] for case in trimmed)
    figures["trim_code_max"] = max(case["code"] for case in trimmed)
    figures["vctrl_lock_min_v"] = min(case["vctrl"] for case in trimmed)
    figures["vctrl_lock_max_v"] = max(case["vctrl"] for case in trimmed)

    # blocks
    ring = params["ring"]
    vmid = params["force"]["mid"]
    figures["ring_b00_mid_mhz"] = fit.frequency_at(ring[0], vmid) / 1e6
    figures["ring_b15_mid_mhz"] = fit.frequency_at(ring[15], vmid) / 1e6
    figures["ring_load_shift_pct"] = measured["ring_load_shift_pct"]
    figures["divider_delay_ps"] = params["divider_delay"] * 1e12
    figures["pfd_reset_ps"] = params["pfd_reset"] * 1e12
    figures["pump_code0_ua"] = fit.pump_current(params["pump"], 0) * 1e6
    figures["pump_reset_ua"] = fit.pump_current(params["pump"], RESET_CODE) * 1e6
    figures["pump_code63_ua"] = fit.pump_current(params["pump"], 63) * 1e6
    figures["pump_updn_mismatch_max_pct"] = max(abs(up - down) / (0.5 * (up + down)) * 100
                                                for up, down in params["pump"].values())
    for part, value in params["filter"].items():
        figures[f"filter_{part}"] = value * (1e-3 if part.startswith("r") else 1e12)
    for level, value in params["force"].items():
        figures[f"force_{level}_v"] = value
    figures["force_tau_ns"] = params["force_tau"] * 1e9
    figures["force_settle_ns"] = measured["force_settle"] * 1e9
    for name, rings in measured["rings"].items():
        if name != "here":
            figures[f"ring_{name}_b00_mid_mhz"] = fit.frequency_at(rings[0], vmid) / 1e6
            figures[f"ring_{name}_b15_mid_mhz"] = fit.frequency_at(rings[15], vmid) / 1e6
    return figures


UNITS = {"filter_r": "k", "filter_r3": "k", "filter_c1": "p", "filter_c2": "p", "filter_c3": "p"}


def print_figures(figures):
    for name, value in figures.items():
        label = name + ("_kohm" if UNITS.get(name) == "k" else "_pf" if UNITS.get(name) == "p" else "")
        cm.print_figure(label, value)


def noise_budget(env, params, cold, folder):
    """jitter_budget of model/noise.py at N = 16 on the logic's own band, code and locked vctrl."""
    start = cold[NOISE_RATIO]
    if not start["locked"]:
        raise BenchError(f"the cold start at N = {NOISE_RATIO} did not lock, so the noise budget has no loop")
    band, code = int(start["band"]), int(start["pump_code"])
    case = loop_case(params, params["ring"], NOISE_RATIO, band, code)
    if case["clipped"]:
        raise BenchError(f"band {band} cannot reach N = {NOISE_RATIO} in its table, so the noise budget has no loop")
    loop = dict(case["loop"], band=band, vctrl=case["vctrl"], f_out=NOISE_RATIO * F_REF, pfd_reset=params["pfd_reset"],
                pump_code=code, pump_vctrl=float(start["vctrl_lock_v"]), header=env["header"], netlist=env["netlist"])
    return noise.jitter_budget(str(folder), loop)


def model_figures(folder, measured, build=None):
    """Every model run and the loop figures, from the measured blocks and their parameter files."""
    params, files, rings = measured["params"], measured["files"], measured["rings"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    model = Model(folder, build or build_model(folder))
    built = resource.getrusage(resource.RUSAGE_CHILDREN)
    vmid = params["force"]["mid"]

    cold = coldstart(model, files["here"], traced=TRACE_RATIO)
    trims = trim_codes(model, files["here"], params["ring"], vmid)
    for n, figures in cold.items():
        if figures["locked"] and (n, int(figures["band"])) not in trims:
            raise BenchError(f"the model locked N = {n} on band {int(figures['band'])}, which the bench did not "
                             f"count as selectable")
    trimmed = loop_figures(params, trims)
    untrimmed = untrimmed_cases(params)

    # trim at one temperature extreme, loop at the other
    drift, failed = [], 0
    for trim_at, judge_at in (("cold", "hot"), ("hot", "cold")):
        drift_trims = trim_codes(model, files[trim_at], rings[trim_at], vmid)
        drift += loop_figures(params, drift_trims, ring_judge=rings[judge_at])
        failed += sum(int(trim["trim_fail"]) for trim in drift_trims.values())

    figures = summarise(measured, cold, trimmed, untrimmed, drift)
    figures |= override_figures(params, untrimmed, override_limit())
    figures["trim_fail_cases"] = sum(int(trim["trim_fail"]) for trim in trims.values())
    figures["drift_trim_fail_cases"] = failed
    figures["trim_gain_error_max_pct"] = trim_accuracy(params, trims)
    figures["gain_local_secant_max_pct"] = max(
        abs(case["kvco"] / fit.secant_gain(params["ring"][case["band"]], params["force"]["lo"], params["force"]["hi"])
            - 1) * 100 for case in trimmed)
    figures["build_cpu_s"] = built.ru_utime + built.ru_stime - before.ru_utime - before.ru_stime
    figures["model_cpu_s"] = model.cpu
    figures["model_runs"] = model.runs
    return figures, cold


def first_lock(env):
    """The IP as a user first meets it: this corner's blocks and one traced cold start at N = 16."""
    folder = env["folder"]
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    measured = measure_blocks(folder, env)
    model = Model(folder, build_model(folder))
    figures = model.run(measured["files"]["here"], "coldstart", n=TRACE_RATIO, trace=1)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = used.ru_utime + used.ru_stime - start.ru_utime - start.ru_stime
    print_figures(figures)
    return 0


def main(argv):
    env = environment()
    if argv == ["--first-lock"]:
        return first_lock(env)
    if argv:
        raise BenchError(f"unknown arguments {argv}; the bench takes none, or --first-lock")
    folder = env["folder"]
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    measured = measure_blocks(folder, env, extremes=True)
    for name, path in measured["files"].items():
        fit.read_params(path, partial=name != "here")
    figures, cold = model_figures(folder, measured)
    for name, (cpu, _) in measured["runner"].cpu.items():
        figures[f"{name}_cpu_s"] = cpu

    if env["corner"] in NOISE_CORNERS:
        budget = noise_budget(env, measured["params"], cold, folder)
        if "jitter_ps" not in budget:
            raise BenchError("the noise budget returned no jitter_ps")
        figures |= budget

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["python_cpu_s"] = own.ru_utime + own.ru_stime
    figures["cpu_s"] = used.ru_utime + used.ru_stime - start.ru_utime - start.ru_stime + figures["python_cpu_s"]
    print(RUNS)
    print_figures(figures)
    return 0


# the linear loop raises ValueError when it finds no bandwidth or crossover
FAILURES = (BenchError, fit.FitError, cm.MeasureError, noise.NoiseError, ValueError)


def run(argv):
    """main, with every failed measurement turned into one line on stderr and exit status 1."""
    try:
        return main(argv)
    except FAILURES as error:
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:]))
