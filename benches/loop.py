#!/usr/bin/env python3
"""Loop bench: settling from a phase step, ten cycles on transistors, and a locked run of the whole IP for power."""

import math
import os
import pathlib
import resource
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import clockmeas as cm  # noqa: E402
import fit  # noqa: E402
import model as blocks  # noqa: E402

bits = blocks.bits

ROOT = pathlib.Path(__file__).resolve().parent.parent

F_REF = 50e6
N = 16
F_TARGET = N * F_REF
RESET_CODE = 27
# the reference leads fb by the step, so at the release only the reference edge is held
PHASE_STEP = 2e-9
SETTLE_TIME = 3.0e-6
SETTLE_STEP = 50e-12
# Between edges nothing in the settling run moves faster than R3 C3 (4 to 7 ns), so the cap sits at 1 ns
# and the truncation error sets the step. The detector's and pump's edges keep their own steps.
SETTLE_MAX_STEP = 1e-9
CORE_STEP = 25e-12
# power is averaged over the run's last reference cycle, which must agree with the cycle before
POWER_TIME = 0.10e-6
POWER_FROM = 80e-9
POWER_SETTLED_PCT = 0.5
LAST_CYCLES = 20
BANDS = 16
TUNING_POINTS = [0.45, 0.65, 0.85, 1.05, 1.25]
CHECK_CYCLES = 10
LOCKED_CYCLES = 5
OPEN_TIME = 66e-9
CHECK_LEAD = 500e-12
CHECK_TAIL = 4e-9
STATE_LEAD = 1e-9
LOCKED_OFFSET_PCT = 1.0
DRIVER_DELAY = 0.12e-9

# The sequencer's pfd_rst comes from a sky130_fd_sc_hd__dfstp_1 (what synthesis maps it to) and falls
# its CLK to Q delay after a reference edge: cell_fall at 0.1 ns clock slew and 5 fF, from the kit's
# tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 Liberty. The kit has no view at 1.71 V and 125 C, so
# ss takes the slowest one it has.
RELEASE_DELAY = {"tt": 0.377e-9, "ss": 0.734e-9, "ff": 0.241e-9}

# The ring gain runs start from their own operating point without a kick, as the open run does. A
# kick of two ring nodes left the band bank's off plates at other levels, and the ring then ran 2.4 %
# faster at tt. The drawn ring's supply node settles from that point with a time constant near
# 10 ns, so the gain is read from 48 ns on.
GAIN_STEP = 50e-3
GAIN_TIME = 60e-9
GAIN_FROM = 48e-9
GAIN_SETTLED_PCT = 0.05

RUNS = """Runs behind the figures:
  blocks: every block measured as the model bench measures it (benches/model.py), the ring at 0.45 V
    and vmid in every band; the band comes from the sequencer's search at vmid, then that band gets the
    model bench's whole table (ring_band) and the preset vctrl comes from its curve; the model's
    parameter file is partial, with only that band whole
  open: pll_core on transistors with the detector held in reset, for the feedback edges, the divider
    delay (divider_delay_ps, which the model's parameter file takes) and fb's high time (fb_high_ns)
  settle: detector, pump, filter and bias on transistors, ring and divider behavioural and fitted to
    this corner's transistor ring and divider, from a 2 ns phase step with the reference leading fb
    (settle_*, static_phase_*, spur_settle_dbc, settle_time_us, phase_wander_ps, ring_mhz)
  cycles: pll_core wholly on transistors for ten reference cycles, started at the preset vctrl, with
    the reference at the settled phase for five cycles and then 500 ps early (cycles_*; cycles_spur_dbc
    from the vtune ripple of the locked cycles and the measured Kvco); up to a nanosecond before the
    first checked reference edge it is the open run, so it starts from the open run's nodes there
  release: every closed run releases pfd_rst a flop's clock-to-output delay after a reference edge, as
    the sequencer does (*_release_delay_ps, rst's fall after the reference's rise at mid-rail)
  model: the real-number model, from the block measurements, on the settling run's step and release
    (model_*; model_error_pct is the largest difference of the two per-cycle phase errors over the
    settling run, as a share of the step)
  ring_table: the ring's frequency from the cycles run's fb period over the locked cycles (ring_fb_mhz)
    against the model's table at the mean vctrl there (ring_table_mhz, ring_table_error_pct)
  ring_gain: pll_core on transistors, open, from vctrl 50 mV either side of the locked vctrl (gain_low,
    gain_high), the ring's secant gain against the table's over the same voltages (ring_gain_error_pct)
  spur_dbc: the worse of spur_settle_dbc and cycles_spur_dbc
  locked: settle_locked, cycles_count_ok and cycles_correction_ok, with the ring within
    LOCKED_OFFSET_PCT of its target over the locked cycles
  power (tt only): the whole IP on transistors from lock to 0.10 us, its pll_core started from the open
    run's nodes where the cycles run starts, divide by two, interpolator on, averaged over the last
    reference period (power_mw), which must lie within 0.5 % of the period before (power_cycle_before_mw)
  CPU of every ngspice run (*_cpu_s), the model's build and run, and of the whole bench (cpu_s)"""


class LoopError(RuntimeError):
    pass


def preamble(title):
    return "\n".join([
        f"* {title}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/spice/fbdiv.spice",
        f".include {ROOT}/spice/pll_core.spice",
        f".include {ROOT}/benches/drivers.spice",
        f".param vdd={os.environ['SIGNOFF_VDD']}",
        "vdd vdd 0 {vdd}",
        "",
    ])


def bias_lines():
    # bias block, calibration off
    return "\n".join([
        "xbias 0 vlo vmid vhi icp ivco itail iedge vdd 0 bias",
        "xtail itail 0 sink",
        "xedge iedge 0 sink",
        ".subckt sink pin vss",
        "xm pin pin vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        ".ends",
    ])


def detector_reset(release):
    """The sequencer's detector reset: high from power-up, released at release through a kit driver."""
    return "\n".join([
        f"vrst rstsrc 0 pwl(0 {{vdd}} {release:.5e} {{vdd}} {release + 100e-12:.5e} 0)",
        "rrst rstsrc rstin 1k",
        "xrst rstin pfd_rst vdd 0 clkdrv",
    ])


def release_time(reference_start, corner):
    """The sequencer's release, its flop's clock-to-output delay after a reference edge.

    reference_start is when the reference source starts that edge. pfd_rst passes through the
    same kit driver as the reference, so the driver's delay drops out.
    """
    if corner not in RELEASE_DELAY:
        raise LoopError(f"no clock-to-output delay for corner {corner!r}")
    return reference_start + RELEASE_DELAY[corner]


def release_delay(time_axis, ref, rst, vdd):
    """pfd_rst's fall after the last reference rise before it, both at mid-rail."""
    falls = cm.crossings(time_axis, rst, vdd / 2, "fall")
    rises = cm.crossings(time_axis, ref, vdd / 2, "rise")
    if len(falls) != 1:
        raise LoopError(f"pfd_rst fell {len(falls)} times, not once")
    before = rises[rises < falls[0]]
    if not len(before):
        raise LoopError("no reference edge before the detector's release")
    return float(falls[0] - before[-1])


def pll_core_line(band):
    return "\n".join([
        f"xcore ref pfd_rst {bits(band, 4)} {bits(RESET_CODE, 6)} {bits(N, 5)} 0 0 0 vlo vhi vmid icp ivco",
        "+ ck ckb fb vctrl vtune pe_up pe_dn vdd 0 pll_core",
    ])


def clockgen_line(band):
    # divide by two, interpolator on with the I weights full
    weights_i, weights_q = bits(31, 6), bits(0, 6)
    return "\n".join([
        f"xip ref pfd_rst 0 {bits(band, 4)} {bits(RESET_CODE, 6)} {bits(N, 5)} 0 0 0",
        f"+ vdd 0 0 0 vdd 0 {weights_i} {weights_q} vdd vdd clk_i clk_p fb vctrl pe_up pe_dn vdd 0 clockgen",
    ])


def cpu_between(before, after):
    """User and system CPU of the children reaped between two getrusage readings."""
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


class Runner:
    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.cpu = {}

    def run(self, name, deck, minutes):
        path = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        path.write_text(deck)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        wall = time.monotonic()
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True,
                                  timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise LoopError(f"{name}: ngspice ran out of its {minutes} minutes") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        log.write_text(done.stdout + done.stderr)
        self.cpu[name] = (cpu_between(before, after), time.monotonic() - wall)
        errors = [line for line in (done.stdout + done.stderr).splitlines()
                  if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
                  or "timestep too small" in line.lower()]
        if done.returncode or errors:
            raise LoopError(f"{name}: ngspice failed ({errors[:2] or done.returncode}); see {log}")
        return done.stdout


def write_params(params, band, folder, corner):
    """The model's parameter file, partial: only the band in use holds its whole table."""
    if not fit.whole(params["ring"][band]):
        raise LoopError(f"band {band} has no whole tuning table for the model's step run")
    path = pathlib.Path(folder) / "params.txt"
    heading = [f"generated by benches/loop.py: block measurements at corner {corner}, schematic",
               f"partial ring table: band {band} is whole, every other band ends at vmid"]
    fit.write_params(path, params, heading, partial=True)
    return {"here": path}


def search_band(frequency_of):
    """Binary band search at vmid as the sequencer runs it, then the nearer of b and b+1."""
    band = 0
    for bit in (8, 4, 2, 1):
        if frequency_of(band | bit) > F_TARGET:
            band |= bit
    candidates = [band] + [band + 1] * (band < BANDS - 1)
    return min(candidates, key=lambda one: abs(frequency_of(one) - F_TARGET))


def preset(ring, band):
    """vctrl for the target on this band from the measured table, its local gain, and the fitted curve."""
    vtune = fit.locked_vctrl(ring[band], F_TARGET)
    if vtune is None:
        raise LoopError(f"band {band} does not reach {F_TARGET / 1e6:.0f} MHz inside the tuning window")
    curve = [fit.frequency_at(ring[band], volts) for volts in TUNING_POINTS]
    return vtune, fit.local_gain(ring[band], vtune), curve


def core_deck(title, band, vtune, reference, release, stop, name, saves, state=None, state_file=None):
    """pll_core on transistors with the ring's load, the same in every run but for the reference and the
    detector's release, so the ring starts up alike and the open loop's edges hold for the closed one.

    With a state (node voltages), the run starts from it instead of from the preset vctrl. With a
    state_file, the run also writes every node to that file for a later run to start from.
    """
    if state is None:
        start = [f".ic v(vctrl)={vtune:.6f} v(vtune)={vtune:.6f}"]
    else:
        start = [f".ic v({node})={volts:.9g}" for node, volts in sorted(state.items())]
    writes = [f"write {name}.raw {saves}"] + ([f"write {state_file}"] if state_file else [])
    return "\n".join([
        preamble(title), bias_lines(), reference, detector_reset(release), pll_core_line(band),
        "xload ck ckb 0 loadq loadqb vdd 0 div2",
        *start,
        ".option trtol=20",
        f".tran {CORE_STEP:.3e} {stop:.4e} 0 {CORE_STEP:.3e}",
        ".control", "set num_threads=1", "save all" if state_file else f"save {saves}", "run", *writes,
        ".endc", ".end", "",
    ])


# nodes that a source sets
SOURCE_NODES = {"vdd", "refsrc", "rstsrc"}


def node_state(data, when):
    """Every circuit node's voltage at the last time point at or before when.

    The devices' body nodes (names with #) are left out, because .ic cannot name them; the
    operating point under the .ic settles them.
    """
    index = int(np.searchsorted(data["time"], when, side="right")) - 1
    if index < 1:
        raise LoopError(f"no time point before {when * 1e9:.2f} ns to start from")
    state = {}
    for name, values in data.items():
        if name.startswith("v(") and name.endswith(")") and "#" not in name:
            node = name[2:-1]
            if node not in SOURCE_NODES:
                state[node] = float(values[index])
    if not state:
        raise LoopError("the open loop's run holds no node voltages")
    return float(data["time"][index]), state


QUIET_REFERENCE = "\n".join(["vref refsrc 0 0", "rref refsrc refin 1k", "xref refin ref vdd 0 clkdrv"])


def open_loop(runner, vdd, band, vtune):
    """Feedback edges with the detector held in reset at the preset vctrl, the divider's delay from its
    input edge, fb's high time, and every node's voltage, from which the later runs start."""
    deck = core_deck("pll_core on transistors, detector held in reset", band, vtune, QUIET_REFERENCE,
                     OPEN_TIME + 1e-9, OPEN_TIME, "open", "v(fb) v(ck)", state_file="open_nodes.raw")
    runner.run("open", deck, 10)
    data = cm.read_raw(runner.folder / "open.raw")
    fb = cm.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    falls = cm.crossings(data["time"], data["v(fb)"], vdd / 2, "fall")
    ring = cm.crossings(data["time"], data["v(ck)"], vdd / 2, "rise")
    steady = fb[fb > 30e-9]
    if len(steady) < 2:
        raise LoopError("the open loop gave fewer than two feedback edges after 30 ns")
    delays = [edge - ring[ring < edge][-1] for edge in steady]
    widths = [falls[falls > edge][0] - edge for edge in steady if np.any(falls > edge)]
    if not widths:
        raise LoopError("no feedback pulse ends inside the open loop")
    nodes = cm.read_raw(runner.folder / "open_nodes.raw")
    (runner.folder / "open_nodes.raw").unlink()
    return fb, float(np.mean(delays)), float(np.mean(widths)), nodes


def behavioural_lines(curve, divider_delay, high_cycles):
    # The ring's edges stay digital up to the divider, so the run pays only for fb's analog edges.
    # Its ck would cross mid-rail as the divider's digital input does, so the delay is the measured one.
    tuning = " ".join(f"v{index + 1}={volts:.4f} f{index + 1}={frequency:.6e}"
                      for index, (volts, frequency) in enumerate(zip(TUNING_POINTS, curve)))
    return "\n".join([
        f".include {ROOT}/spice/behavioural.spice",
        f"xring vtune fb vdd 0 ringdiv_b {tuning} ratio={N} high={high_cycles} delay={max(divider_delay, 1e-12):.4e}",
        "cfb fb 0 5f",
    ])


def behavioural_edges(runner, vdd, vtune, curve, divider_delay, high_cycles):
    """Feedback edges of the behavioural ring and divider alone, so the settling run starts from the planned step."""
    lines = [preamble("behavioural ring and divider, open loop"), bias_lines(),
             behavioural_lines(curve, divider_delay, high_cycles),
             f"vtune vtune 0 {vtune:.6f}", ".tran 25p 80n 0 25p", ".control", "set num_threads=1", "save v(fb)", "run",
             "write behavioural.raw v(fb)", ".endc", ".end"]
    runner.run("behavioural", "\n".join(lines) + "\n", 10)
    data = cm.read_raw(runner.folder / "behavioural.raw")
    edges = cm.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    if len(edges) < 3:
        raise LoopError("the behavioural ring and divider gave fewer than three feedback edges")
    return edges


def settle(runner, vdd, vtune, curve, divider_delay, high_cycles, reference, release):
    """Detector, pump, filter and bias on transistors; ring and divider behavioural, fitted at this corner."""
    lines = [preamble("loop settling from a phase step, behavioural ring and divider"),
             bias_lines(), reference, detector_reset(release), behavioural_lines(curve, divider_delay, high_cycles)]
    lines += [
        "xpfd ref fb pfd_rst up upb dn dnb vdd 0 pfd",
        f"xcp up upb dn dnb {bits(RESET_CODE, 6)} icp vctrl vdd 0 cp",
        "xlpf vctrl 0 0 0 vlo vhi vmid vtune vdd 0 lpf",
        f".ic v(vctrl)={vtune:.6f} v(vtune)={vtune:.6f}",
        f".tran {SETTLE_STEP:.3e} {SETTLE_TIME:.3e} 0 {SETTLE_MAX_STEP:.3e}",
        ".control", "set num_threads=1", "save v(ref) v(fb) v(vctrl) v(vtune) v(pfd_rst)", "run",
        "write settle.raw v(ref) v(fb) v(vctrl) v(vtune) v(pfd_rst)", ".endc", ".end",
    ]
    runner.run("settle", "\n".join(lines) + "\n", 30)
    return cm.read_raw(runner.folder / "settle.raw")


def judge_settling(data, vdd, starts, kvco):
    time_axis = data["time"]
    ref = cm.crossings(time_axis, data["v(ref)"], vdd / 2, "rise")
    count = min(len(ref), len(starts))
    fb = cm.crossings(time_axis, data["v(fb)"], vdd / 2, "rise")
    if len(ref) < 4 * LAST_CYCLES:
        raise LoopError(f"only {len(ref)} reference edges in the settling run")
    delays = cm.edge_delays(ref, fb)
    tail = delays[-LAST_CYCLES:]
    window = (ref[-LAST_CYCLES - 1], ref[-1])
    inside = fb[(fb > window[0]) & (fb <= window[1])]
    if len(inside) < 2:
        raise LoopError("fewer than two feedback edges in the last cycles of the settling run")
    ring_frequency = N * (len(inside) - 1) / (inside[-1] - inside[0])
    static = cm.static_phase(ref, fb, LAST_CYCLES)
    locked = (len(inside) == LAST_CYCLES and abs(static) < 1e-9 and np.ptp(tail) < 50e-12
              and abs(ring_frequency / F_TARGET - 1) < 5e-4)
    settled = np.nonzero(np.abs(delays - static) > 50e-12)[0]
    settle_time = ref[settled[-1] + 1] if len(settled) and settled[-1] + 1 < len(ref) else ref[0]
    return {
        "settle_locked": int(locked),
        "initial_error_ps": delays[0] * 1e12,
        "static_phase_ps": abs(static) * 1e12,
        "static_phase_signed_ps": static * 1e12,
        "phase_wander_ps": np.ptp(tail) * 1e12,
        "settle_time_us": settle_time * 1e6,
        "ring_mhz": ring_frequency / 1e6,
        "spur_dbc": ripple_spur_dbc(time_axis, data["v(vtune)"], *window, kvco),
        "final_vtune_v": float(np.mean(data["v(vtune)"][time_axis > window[0]])),
        "driver_delay_ps": float(np.mean(ref[:count] - starts[:count])) * 1e12,
    }


def settling_errors(data, vdd):
    """fb edge minus reference edge at every reference edge of the settling run, from the step on."""
    ref = cm.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
    fb = cm.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    half = 0.5 / F_REF
    return cm.edge_delays(ref[(ref >= fb[0] - half) & (ref <= fb[-1] + half)], fb)


def model_step(folder, params, band, vtune, transistor, release):
    """The model on the settling run's step and release, from this corner's block measurements.

    The model's step_ps delays the reference, so a reference that leads fb is a negative step.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    build = blocks.build_model(folder)
    built = resource.getrusage(resource.RUSAGE_CHILDREN)
    _, steps = blocks.Model(folder, build).run(params, "step", n=N, band=band, code=RESET_CODE, vctrl=f"{vtune:.6f}",
                                               step_ps=f"{-PHASE_STEP * 1e12:.1f}", release_ps=f"{release * 1e12:.1f}",
                                               cycles=len(transistor))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {
        "model_error_pct": fit.model_error_pct(transistor, steps, PHASE_STEP),
        "model_first_error_ps": steps[0] * 1e12,
        "model_last_error_ps": steps[-1] * 1e12,
        "model_build_cpu_s": cpu_between(before, built),
        "model_cpu_s": cpu_between(built, after),
    }


def following_reference(edges, lead, stop, driver_delay, step_from=None, step=0.0, origin=0.0):
    """A reference that leads each open-loop feedback edge by lead, then runs on at 50 MHz.

    From edge index step_from on, the reference leads by lead + step. A run that starts from a state
    taken at origin runs its sources origin behind the edges' time; starts stay in the edges' time.
    """
    times = list(edges[edges < stop])
    while times[-1] + 1 / F_REF < stop:
        times.append(times[-1] + 1 / F_REF)
    points, starts = ["0 0"], []
    for index, edge in enumerate(times):
        shift = lead + (step if step_from is not None and index >= step_from else 0.0)
        start = max(edge - shift - driver_delay, 0.2e-9)
        width = min(0.5 / F_REF, 0.5 * (times[index + 1] - edge)) if index + 1 < len(times) else 0.5 / F_REF
        if start <= origin < start + width + 100e-12:
            raise LoopError(f"a reference pulse at {start * 1e9:.2f} ns spans the run's start at {origin * 1e9:.2f} ns")
        if start > origin:
            local = start - origin
            points += [f"{local:.5e} 0", f"{local + 100e-12:.5e} {{vdd}}", f"{local + width:.5e} {{vdd}}",
                       f"{local + width + 100e-12:.5e} 0"]
        starts.append(start)
    lines = "\n".join([f"vref refsrc 0 pwl({' '.join(points)})", "rref refsrc refin 1k", "xref refin ref vdd 0 clkdrv"])
    return lines, np.array(starts)


def pulse_widths(time_axis, signal, level, t_from, t_to):
    rises = cm.crossings(time_axis, signal, level, "rise")
    falls = cm.crossings(time_axis, signal, level, "fall")
    total = 0.0
    for rise in rises[(rises >= t_from) & (rises < t_to)]:
        later = falls[falls > rise]
        total += (later[0] if len(later) else t_to) - rise
    return total


def ripple_spur_dbc(time_axis, vtune, t_from, t_to, kvco, f_ref=F_REF):
    """Reference spur from the fundamental of vtune's ripple: beta = Kvco A / f_ref, spur = beta / 2."""
    if not (kvco > 0 and f_ref > 0):
        raise LoopError(f"ripple spur needs a positive gain and reference, got {kvco} and {f_ref}")
    if t_to - t_from < 1 / f_ref:
        raise LoopError("ripple window shorter than one reference period")
    inside = (time_axis >= t_from) & (time_axis <= t_to)
    if np.count_nonzero(inside) < 50:
        raise LoopError(f"only {np.count_nonzero(inside)} points in the ripple window")

    # uniform resampling, then the fundamental fitted together with a line for the loop's drift
    grid = np.linspace(t_from, t_to, 4000)
    level = np.interp(grid, time_axis, vtune)
    angle = 2 * np.pi * f_ref * grid
    basis = np.column_stack([np.ones_like(grid), grid - t_from, np.cos(angle), np.sin(angle)])
    solution = np.linalg.lstsq(basis, level, rcond=None)[0]
    amplitude = float(np.hypot(solution[2], solution[3]))
    if not amplitude > 0:
        raise LoopError("no ripple at the reference frequency")
    return 20 * np.log10(kvco * amplitude / f_ref / 2)


def first_full_cycle(edges):
    """Index of the feedback edge after which every open-loop cycle is a whole reference period.

    The divider starts with a short or a long cycle or two, depending on the corner, and one whole
    cycle must follow.
    """
    irregular = np.nonzero(np.abs(np.diff(edges) * F_REF - 1) > 0.25)[0]
    start = int(irregular[-1]) + 1 if len(irregular) else 0
    if len(edges) - start < 2:
        raise LoopError(f"no whole cycle in the open loop's feedback edges: {edges}")
    return start


def window_mean(time_axis, values, t_from, t_to):
    """Time average of a waveform from t_from to t_to."""
    if not (time_axis[0] <= t_from < t_to <= time_axis[-1]):
        raise LoopError(f"window {t_from * 1e9:.2f} to {t_to * 1e9:.2f} ns lies outside the run")
    grid = np.linspace(t_from, t_to, 4001)
    return float(np.mean(np.interp(grid, time_axis, values)))


def table_frequency(points, volts):
    """The ring table as the model reads it: straight between measured points, the end segments extended."""
    table = np.array(sorted(points), dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise LoopError(f"a ring table needs two or more (vctrl, frequency) points, not {points!r}")
    axis, frequency = table.T
    if np.any(np.diff(axis) <= 0) or np.any(frequency <= 0):
        raise LoopError("the ring table's points repeat a voltage or hold a frequency that is not positive")
    if not math.isfinite(volts):
        raise LoopError(f"no table frequency at {volts} V")
    index = min(int(np.searchsorted(axis[1:], volts, side="left")), len(axis) - 2)
    slope = (frequency[index + 1] - frequency[index]) / (axis[index + 1] - axis[index])
    return float(frequency[index] + slope * (volts - axis[index]))


def ring_table_error_pct(frequency, volts, points):
    """Measured ring frequency against the table at the same control voltage, in percent."""
    if not frequency > 0:
        raise LoopError(f"no ring frequency to judge: {frequency}")
    return (frequency / table_frequency(points, volts) - 1) * 100


def ring_gain_error(low, high, points):
    """Secant gain of two (vctrl, frequency) runs, the table's over the same voltages, and their error in percent."""
    (v_low, f_low), (v_high, f_high) = low, high
    span = v_high - v_low
    if not span > 0.5 * GAIN_STEP:
        raise LoopError(f"the gain runs sit {span * 1e3:.1f} mV apart, not about {2 * GAIN_STEP * 1e3:.0f} mV")
    measured = (f_high - f_low) / span
    table = (table_frequency(points, v_high) - table_frequency(points, v_low)) / span
    if not (measured > 0 and table > 0):
        raise LoopError(f"the ring does not speed up with vctrl: {measured / 1e6:.1f} MHz/V measured, "
                        f"{table / 1e6:.1f} MHz/V in the table")
    return measured, table, (measured / table - 1) * 100


def settled_frequency(time_axis, wave, t_from, t_to):
    """Mean frequency over the whole periods in the window, at the wave's mid-level, and how far the
    second half's frequency lies from the first half's, in percent."""
    inside = (time_axis >= t_from) & (time_axis <= t_to)
    if np.count_nonzero(inside) < 20:
        raise LoopError(f"only {np.count_nonzero(inside)} points from {t_from * 1e9:.1f} to {t_to * 1e9:.1f} ns")
    level = 0.5 * (np.max(wave[inside]) + np.min(wave[inside]))
    rises = cm.crossings(time_axis, wave, level, "rise")
    rises = rises[(rises >= t_from) & (rises <= t_to)]
    if len(rises) < 7:
        raise LoopError(f"{len(rises)} rising edges in the window, need 7")
    middle = len(rises) // 2
    first = middle / (rises[middle] - rises[0])
    second = (len(rises) - 1 - middle) / (rises[-1] - rises[middle])
    return (len(rises) - 1) / (rises[-1] - rises[0]), (second / first - 1) * 100


def transistor_cycles(runner, vdd, band, vtune, edges, nodes, static, divider_delay, driver_delay, kvco, corner):
    """pll_core on transistors alone from lock: the reference at the settled phase for LOCKED_CYCLES,
    then CHECK_LEAD earlier at every feedback edge."""
    # the checked cycles start after the divider's short start-up cycles
    start = first_full_cycle(edges)
    # the run ends a little after the eleventh feedback edge, late by up to the ring's 1 % offset
    stop = edges[start] + CHECK_CYCLES / F_REF + CHECK_TAIL
    _, starts = following_reference(edges, static, stop, driver_delay, start + LOCKED_CYCLES, CHECK_LEAD)
    # The detector stays in reset through the divider's start-up, whose first pulse at ff is a runt
    # that the dn flop can miss, and is released after the first whole cycle's reference edge.
    release = release_time(starts[start], corner)

    # Until the release this run is the open loop's, so it starts from the open loop's nodes there.
    origin, state = node_state(nodes, starts[start] - STATE_LEAD)
    reference, _ = following_reference(edges, static, stop, driver_delay, start + LOCKED_CYCLES, CHECK_LEAD,
                                       origin=origin)
    deck = core_deck("pll_core on transistors, ten cycles from lock", band, vtune, reference,
                     release - origin, stop - origin, "cycles",
                     "v(ref) v(fb) v(ck) v(vctrl) v(vtune) v(pfd_rst) v(xcore.up) v(xcore.dn)", state=state)
    runner.run("cycles", deck, 30)
    data = cm.read_raw(runner.folder / "cycles.raw")
    data["time"] = data["time"] + origin
    time_axis = data["time"]
    ref = cm.crossings(time_axis, data["v(ref)"], vdd / 2, "rise")
    fb = cm.crossings(time_axis, data["v(fb)"], vdd / 2, "rise")
    ring = cm.crossings(time_axis, data["v(ck)"], vdd / 2, "rise")
    fb = fb[fb > edges[start] - 1e-9]
    if len(fb) < CHECK_CYCLES + 1:
        raise LoopError(f"only {len(fb)} feedback edges in the transistor cycles run")
    fb = fb[:CHECK_CYCLES + 1]

    # count windows end half a ring period before each divider input edge
    shift = divider_delay + 0.5 / F_TARGET
    counts = [int(np.sum((ring > fb[index] - shift) & (ring <= fb[index + 1] - shift))) for index in range(CHECK_CYCLES)]

    # spur from the locked cycles' ripple, clear of the first cycle and of the first early reference edge
    spur = ripple_spur_dbc(time_axis, data["v(vtune)"], fb[1] - 2e-9, fb[LOCKED_CYCLES] - 2e-9, kvco)

    # ring frequency over the locked cycles, against the target, before the early reference pulls it
    locked_ring = ring[(ring > fb[1]) & (ring <= fb[LOCKED_CYCLES])]
    locked_mhz = (len(locked_ring) - 1) / (locked_ring[-1] - locked_ring[0]) / 1e6

    # The ring's own frequency over the same cycles, from fb, at the mean vctrl there. vctrl is
    # taken because the table's axis is the voltage ahead of R3.
    fb_frequency = N * (LOCKED_CYCLES - 1) / (fb[LOCKED_CYCLES] - fb[1])
    locked_vctrl = window_mean(time_axis, data["v(vctrl)"], fb[1], fb[LOCKED_CYCLES])
    locked_vtune = window_mean(time_axis, data["v(vtune)"], fb[1], fb[LOCKED_CYCLES])

    # the pump must push against the phase error it sees once the reference runs early
    window = (fb[LOCKED_CYCLES] - 0.5 / F_REF, min(fb[-1] + 0.25 / F_REF, time_axis[-1]))
    up = pulse_widths(time_axis, data["v(xcore.up)"], vdd / 2, *window)
    down = pulse_widths(time_axis, data["v(xcore.dn)"], vdd / 2, *window)
    delays = cm.edge_delays(ref, fb)[(ref >= window[0]) & (ref <= window[1])]
    if len(delays) < 2:
        raise LoopError("fewer than two early reference edges in the transistor cycles run")
    error = float(np.mean(delays))
    stepped = CHECK_CYCLES - LOCKED_CYCLES
    return {
        "cycles_count_ok": int(all(count == N for count in counts)),
        "cycles_count_min": min(counts),
        "cycles_count_max": max(counts),
        "cycles_release_delay_ps": release_delay(time_axis, data["v(ref)"], data["v(pfd_rst)"], vdd) * 1e12,
        "cycles_spur_dbc": spur,
        "cycles_locked_ring_mhz": locked_mhz,
        "cycles_locked_offset_pct": (locked_mhz * 1e6 / F_TARGET - 1) * 100,
        "cycles_up_minus_dn_ps": (up - down) / stepped * 1e12,
        "cycles_mean_error_ps": error * 1e12,
        "cycles_correction_ok": int(abs(error) > 20e-12 and (up - down) * error > 0),
        "cycles_vtune_change_mv": (data["v(vtune)"][-1] - vtune) * 1e3,
        "cycles_first_error_ps": delays[0] * 1e12,
        "cycles_last_error_ps": delays[-1] * 1e12,
        "ring_fb_mhz": fb_frequency / 1e6,
        "ring_locked_vctrl_v": locked_vctrl,
        "ring_locked_vtune_v": locked_vtune,
    }


def gain_run(runner, band, vctrl, name):
    """The ring in pll_core, open, with the filter at vctrl: its frequency, the mean vctrl and its drift."""
    deck = core_deck(f"pll_core on transistors, detector held in reset, vctrl {vctrl:.4f} V", band, vctrl,
                     QUIET_REFERENCE, GAIN_TIME + 1e-9, GAIN_TIME, name, "v(xcore.ring) v(vctrl)")
    runner.run(name, deck, 10)
    data = cm.read_raw(runner.folder / f"{name}.raw")
    frequency, drift = settled_frequency(data["time"], data["v(xcore.ring)"], GAIN_FROM, GAIN_TIME)
    if abs(drift) > GAIN_SETTLED_PCT:
        raise LoopError(f"{name}: the ring's frequency still moves by {drift:.3f} % inside the window")
    return window_mean(data["time"], data["v(vctrl)"], GAIN_FROM, GAIN_TIME), frequency, drift


def ring_against_table(runner, band, cycles, points):
    """The transistor ring's frequency and local gain at the locked vctrl against the model's table."""
    locked = cycles["ring_locked_vctrl_v"]
    table_error = ring_table_error_pct(cycles["ring_fb_mhz"] * 1e6, locked, points)
    low = gain_run(runner, band, locked - GAIN_STEP, "gain_low")
    high = gain_run(runner, band, locked + GAIN_STEP, "gain_high")
    measured, table, gain_error = ring_gain_error(low[:2], high[:2], points)

    # where the loop's ring sits against the line through the two gain runs
    line = low[1] + measured * (locked - low[0])
    return {
        "ring_gain_line_offset_pct": (cycles["ring_fb_mhz"] * 1e6 / line - 1) * 100,
        "ring_table_mhz": table_frequency(points, locked) / 1e6,
        "ring_table_error_signed_pct": table_error,
        "ring_table_error_pct": abs(table_error),
        "ring_gain_low_vctrl_v": low[0],
        "ring_gain_high_vctrl_v": high[0],
        "ring_gain_low_mhz": low[1] / 1e6,
        "ring_gain_high_mhz": high[1] / 1e6,
        "ring_gain_drift_pct": max(abs(low[2]), abs(high[2])),
        "ring_gain_mhz_per_v": measured / 1e6,
        "ring_table_gain_mhz_per_v": table / 1e6,
        "ring_gain_error_signed_pct": gain_error,
        "ring_gain_error_pct": abs(gain_error),
    }


# pll_core and bias nodes that keep their names in the whole IP, and those that move inside it
SHARED_NODES = {"ref", "pfd_rst", "fb", "vctrl", "pe_up", "pe_dn", "refin", "rstin"}
INNER_NODES = {"vlo", "vhi", "vmid", "icp", "ivco", "ck", "ckb", "vtune"}


def clockgen_state(state):
    """The open run's pll_core, bias and driver nodes under their names in the whole IP.

    The open run's stand-in loads (the divide-by-two stage and the two bias sinks) are left out,
    so the phase generator starts from its operating point.
    """
    moved = {}
    for node, volts in state.items():
        if node.startswith(("xcore.", "xbias.")) or node in INNER_NODES:
            moved[f"xip.{node}"] = volts
        elif node in SHARED_NODES or node.startswith(("xref.", "xrst.")):
            moved[node] = volts
    if "xip.xcore.xvco.a1" not in moved:
        raise LoopError("the open run's state holds no ring nodes for the whole IP")
    return moved


def power_run(runner, vdd, band, edges, nodes, static, driver_delay, corner):
    """The whole IP, its pll_core started from the open run's nodes where the ten-cycle run starts, so
    the ring and divider go on as in the open run and the reference meets fb as it does there."""
    start = first_full_cycle(edges)
    _, starts = following_reference(edges, static, POWER_TIME, driver_delay)
    origin, state = node_state(nodes, starts[start] - STATE_LEAD)
    reference, _ = following_reference(edges, static, POWER_TIME, driver_delay, origin=origin)
    # The operating point under these .ic lines took 194 CPU s with gmin stepping at tt and 96 s
    # with source stepping alone, so the deck goes straight to source stepping.
    lines = [preamble("whole IP locked, divide by two, interpolator on"),
             f".include {ROOT}/spice/phase_gen.spice", f".include {ROOT}/spice/clockgen.spice",
             reference, detector_reset(release_time(starts[start], corner) - origin), clockgen_line(band),
             "cload_i clk_i 0 150f",
             "cload_p clk_p 0 150f",
             *[f".ic v({node})={volts:.9g}" for node, volts in sorted(clockgen_state(state).items())],
             ".option trtol=20 noopiter gminsteps=0",
             f".tran 10p {POWER_TIME - origin + 20e-12:.4e} 0 20p",
             ".control", "set num_threads=1", "save v(clk_i) v(clk_p) v(fb) v(ref) i(vdd)", "run",
             "write power.raw v(clk_i) v(clk_p) v(fb) v(ref) i(vdd)", ".endc", ".end"]
    runner.run("power", "\n".join(lines) + "\n", 40)
    data = cm.read_raw(runner.folder / "power.raw")
    data["time"] = data["time"] + origin
    return power_figures(data, vdd)


def power_figures(data, vdd, start=POWER_FROM, stop=POWER_TIME):
    """Mean supply power over whole reference cycles from start to stop, once the cycle before agrees."""
    cycles = (stop - start) * F_REF
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise LoopError(f"the power window {start * 1e9:.1f} to {stop * 1e9:.1f} ns is not a whole number of cycles")
    power = cm.average_power(data["time"], data["i(vdd)"], vdd, start, stop)
    before = cm.average_power(data["time"], data["i(vdd)"], vdd, start - 1 / F_REF, start)
    change = (power / before - 1) * 100
    if not abs(change) <= POWER_SETTLED_PCT:
        raise LoopError(f"supply power moves by {change:.2f} % from the cycle before the window, not settled")
    output = cm.frequency(data["time"], data["v(clk_i)"], vdd / 2, t_from=start)
    return {"power_mw": power * 1e3, "power_cycle_before_mw": before * 1e3, "clk_i_mhz": output / 1e6}


def main(argv):
    env = blocks.environment()
    folder, vdd, corner = env["folder"], env["vdd"], env["corner"]
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    runner = Runner(folder)
    figures = {}

    # blocks as the model bench measures them, the ring at the window's low end and vmid
    measured = blocks.measure_blocks(folder, env, bands=(), delay=False, first_points=2)
    ring, levels = measured["params"]["ring"], measured["params"]["force"]
    band = search_band(lambda one: fit.frequency_at(ring[one], levels["mid"]))

    # the whole tuning table of the band in use
    blocks.add_ring_points(measured, band, blocks.ring_points(levels))
    vtune, gain, curve = preset(ring, band)
    figures |= {"band": band, "preset_vctrl_v": vtune, "kvco_mhz_per_v": gain / 1e6}

    # open loop on transistors: feedback edges, divider delay and every node's voltage
    edges, divider_delay, fb_high, nodes = open_loop(runner, vdd, band, vtune)
    high_cycles = max(1, round(fb_high * F_TARGET))
    figures |= {"divider_delay_ps": divider_delay * 1e12, "fb_high_ns": fb_high * 1e9}
    measured["params"]["divider_delay"] = divider_delay
    files = write_params(measured["params"], band, folder, corner)

    # The settling run's reference leads every behavioural feedback edge by the step, from the second
    # edge on, since the first comes too early to lead. The detector is released after its first edge.
    behavioural = behavioural_edges(runner, vdd, vtune, curve, divider_delay, high_cycles)
    behavioural = behavioural[behavioural > PHASE_STEP + 2 * DRIVER_DELAY + 0.2e-9]
    reference, starts = following_reference(behavioural, PHASE_STEP, SETTLE_TIME, DRIVER_DELAY)
    release = release_time(starts[0], corner)
    settled = settle(runner, vdd, vtune, curve, divider_delay, high_cycles, reference, release)
    figures |= judge_settling(settled, vdd, starts, gain)
    figures["settle_release_delay_ps"] = release_delay(settled["time"], settled["v(ref)"], settled["v(pfd_rst)"],
                                                       vdd) * 1e12
    figures |= model_step(folder, files["here"], band, vtune, settling_errors(settled, vdd),
                          figures["settle_release_delay_ps"] * 1e-12)

    # ten cycles on transistors alone, then the ring against the model's table
    driver_delay = figures["driver_delay_ps"] * 1e-12
    static = figures["static_phase_signed_ps"] * 1e-12
    figures |= transistor_cycles(runner, vdd, band, vtune, edges, nodes, static, divider_delay, driver_delay, gain,
                                 corner)
    figures |= ring_against_table(runner, band, figures, ring[band])
    figures["spur_settle_dbc"] = figures.pop("spur_dbc")
    figures["spur_dbc"] = max(figures["spur_settle_dbc"], figures["cycles_spur_dbc"])
    # a count window from fb edge to fb edge holds N ring edges even with the ring well off, so
    # the locked cycles' own frequency is judged too
    on_target = abs(figures["cycles_locked_offset_pct"]) <= LOCKED_OFFSET_PCT
    figures["locked"] = int(figures["settle_locked"] and figures["cycles_count_ok"]
                            and figures["cycles_correction_ok"] and on_target)

    # power is bound at tt alone, and the whole IP's run is the longest of the bench
    if corner == "tt":
        figures |= power_run(runner, vdd, band, edges, nodes, static, driver_delay, corner)
    del nodes

    for name, (cpu, _) in measured["runner"].cpu.items():
        figures[f"{name}_cpu_s"] = cpu
    for name, (cpu, wall) in runner.cpu.items():
        figures[f"{name}_cpu_s"] = cpu
        figures[f"{name}_wall_s"] = wall
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = cpu_between(start, used)
    print(RUNS)
    for name, value in figures.items():
        cm.print_figure(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (LoopError, cm.MeasureError, blocks.BenchError, fit.FitError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
