#!/usr/bin/env python3
"""Loop bench: settling from a phase step, ten cycles on transistors, and a locked run of the whole IP for power."""

import os
import pathlib
import resource
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import clockmeas as cm  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

F_REF = 50e6
N = 16
F_TARGET = N * F_REF
RESET_CODE = 27
PHASE_STEP = 2e-9
SETTLE_TIME = 5e-6
SETTLE_STEP = 25e-12
POWER_TIME = 0.3e-6
LAST_CYCLES = 20
BANDS = 16
TUNING_POINTS = [0.45, 0.65, 0.85, 1.05, 1.25]
CHECK_CYCLES = 10
CHECK_LEAD = 500e-12
DRIVER_DELAY = 0.12e-9

RUNS = """Runs behind the figures:
  settle: detector, pump, filter and bias on transistors, ring and divider behavioural and fitted to
    this corner's transistor ring and divider, 5 us from a 2 ns phase step (settle_*, static_phase_*,
    spur_dbc, settle_time_us, phase_wander_ps, ring_mhz)
  cycles: pll_core wholly on transistors for ten reference cycles, started at the preset vctrl with
    the reference 500 ps early (cycles_*)
  locked: settle_locked and cycles_count_ok and cycles_correction_ok
  power: the whole IP on transistors for 0.3 us from lock, divide by two, interpolator on, averaged
    over the last 0.15 us (power_mw)"""


class LoopError(RuntimeError):
    pass


def bits(value, width, vdd_node="vdd", vss_node="0"):
    """Control bits, least significant first, as supply nodes."""
    return " ".join(vdd_node if value >> bit & 1 else vss_node for bit in range(width))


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


def detector_reset(instance):
    # The operating point can leave a detector flop set, which then eats the first reference or
    # feedback edge, so both flops start cleared as the sequencer leaves them.
    return f"v({instance}.q_up)=0 v({instance}.q_dn)=0"


def ring_lines(band_nodes, vtune_source):
    # ring, buffer and its two loads: the feedback divider and the phase generator's first stage
    return "\n".join([
        vtune_source,
        f"xvco vtune {band_nodes} ivco ring ringb vdd 0 vco",
        "xbuf ring ringb ck ckb vdd 0 vcobuf",
        f"xdiv ck {bits(N, 5)} fb vdd 0 fbdiv",
        "xload ck ckb 0 loadq loadqb vdd 0 div2",
    ])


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
        self.cpu[name] = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime, time.monotonic() - wall)
        errors = [line for line in (done.stdout + done.stderr).splitlines()
                  if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
                  or "timestep too small" in line.lower()]
        if done.returncode or errors:
            raise LoopError(f"{name}: ngspice failed ({errors[:2] or done.returncode}); see {log}")
        return done.stdout


def band_frequency(runner, vdd, band, volts=0.85):
    return tune(runner, vdd, band, [volts], f"band{band}")[0]


def search_band(runner, vdd):
    """Binary band search at vmid as the sequencer runs it, then the nearer of b and b+1."""
    seen = {}

    def measure(band):
        if band not in seen:
            seen[band] = band_frequency(runner, vdd, band)
        return seen[band]

    band = 0
    for bit in (8, 4, 2, 1):
        if measure(band | bit) > F_TARGET:
            band |= bit
    candidates = [band] + [band + 1] * (band < BANDS - 1)
    chosen = min(candidates, key=lambda one: abs(measure(one) - F_TARGET))
    return chosen, seen


def tune(runner, vdd, band, volts, name="tune"):
    """Frequency of one band at each vctrl in volts."""
    lines = [preamble("tuning probe"), bias_lines(), ring_lines(bits(band, 4), "vtune vtune 0 0.85")]
    lines += [".tran 5p 14n", ".control", "set num_threads=1"]
    for index, value in enumerate(volts):
        lines += [f"alter vtune dc={value:.6f}", "run", f"write {name}_{index}.raw v(ck)", "destroy all"]
    lines += [".endc", ".end"]
    runner.run(name, "\n".join(lines) + "\n", 10)
    found = []
    for index in range(len(volts)):
        data = cm.read_raw(runner.folder / f"{name}_{index}.raw")
        found.append(cm.frequency(data["time"], data["v(ck)"], vdd / 2, t_from=6e-9))
    return found


def preset_vctrl(runner, vdd, band):
    """vctrl for the target on this band, and the tuning curve that the behavioural ring is fitted to."""
    found = tune(runner, vdd, band, TUNING_POINTS)
    curve = np.polyfit(TUNING_POINTS, found, 2)
    roots = [root.real for root in np.roots(curve - np.array([0, 0, F_TARGET]))
             if abs(root.imag) < 1e-9 and TUNING_POINTS[0] <= root.real <= TUNING_POINTS[-1]]
    if not roots:
        raise LoopError(f"band {band} does not reach {F_TARGET / 1e6:.0f} MHz inside the tuning window: {found}")
    value = min(roots, key=lambda root: abs(root - 0.85))
    gain = float(np.polyval(np.polyder(curve), value))
    return value, gain, found


def open_loop(runner, vdd, band, vtune):
    """Feedback edges of the open loop at the preset vctrl, and the divider's delay from its input edge."""
    lines = [preamble("open-loop feedback timing"), bias_lines(), ring_lines(bits(band, 4), f"vtune vtune 0 {vtune:.6f}")]
    lines += [".tran 10p 120n", ".control", "set num_threads=1", "run", "write open.raw v(fb) v(ck)", ".endc", ".end"]
    runner.run("open", "\n".join(lines) + "\n", 10)
    data = cm.read_raw(runner.folder / "open.raw")
    fb = cm.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    ring = cm.crossings(data["time"], data["v(ck)"], vdd / 2, "rise")
    steady = fb[fb > 30e-9]
    if len(steady) < 2:
        raise LoopError("the open loop gave fewer than two feedback edges after 30 ns")
    delays = [edge - ring[ring < edge][-1] for edge in steady]
    return fb, float(np.mean(delays))


def behavioural_lines(curve, divider_delay):
    tuning = " ".join(f"v{index + 1}={volts:.4f} f{index + 1}={frequency:.6e}"
                      for index, (volts, frequency) in enumerate(zip(TUNING_POINTS, curve)))
    return "\n".join([
        f".include {ROOT}/spice/behavioural.spice",
        f"xvco vtune 0 0 0 0 ivco ck ckb vdd 0 vco_b {tuning}",
        f"xdiv ck {bits(N, 5)} fb vdd 0 fbdiv_b ratio={N} delay={max(divider_delay - 20e-12, 1e-12):.4e}",
        "cfb fb 0 5f",
    ])


def behavioural_edges(runner, vdd, vtune, curve, divider_delay):
    """Feedback edges of the behavioural ring and divider alone, so the settling run starts from the planned step."""
    lines = [preamble("behavioural ring and divider, open loop"), bias_lines(), behavioural_lines(curve, divider_delay),
             f"vtune vtune 0 {vtune:.6f}", ".tran 25p 80n 0 25p", ".control", "set num_threads=1", "run",
             "write behavioural.raw v(fb)", ".endc", ".end"]
    runner.run("behavioural", "\n".join(lines) + "\n", 10)
    data = cm.read_raw(runner.folder / "behavioural.raw")
    edges = cm.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    if len(edges) < 3:
        raise LoopError("the behavioural ring and divider gave fewer than three feedback edges")
    return edges


def settle(runner, vdd, vtune, curve, divider_delay, reference):
    """Detector, pump, filter and bias on transistors; ring and divider behavioural, fitted at this corner."""
    lines = [preamble("loop settling from a phase step, behavioural ring and divider"),
             bias_lines(), reference, behavioural_lines(curve, divider_delay)]
    lines += [
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        f"xcp up upb dn dnb {bits(RESET_CODE, 6)} icp vctrl vdd 0 cp",
        "xlpf vctrl 0 0 0 vlo vhi vmid vtune vdd 0 lpf",
        f".ic v(vctrl)={vtune:.6f} v(vtune)={vtune:.6f} {detector_reset('xpfd')}",
        f".tran {SETTLE_STEP:.3e} {SETTLE_TIME:.3e} 0 {SETTLE_STEP:.3e}",
        ".control", "set num_threads=1", "run",
        "write settle.raw v(ref) v(fb) v(ck) v(vctrl) v(vtune)", ".endc", ".end",
    ]
    runner.run("settle", "\n".join(lines) + "\n", 30)
    return cm.read_raw(runner.folder / "settle.raw")


def judge_settling(data, vdd, starts):
    time_axis = data["time"]
    ref = cm.crossings(time_axis, data["v(ref)"], vdd / 2, "rise")
    count = min(len(ref), len(starts))
    fb = cm.crossings(time_axis, data["v(fb)"], vdd / 2, "rise")
    if len(ref) < 4 * LAST_CYCLES:
        raise LoopError(f"only {len(ref)} reference edges in the settling run")
    delays = cm.edge_delays(ref, fb)
    tail = delays[-LAST_CYCLES:]
    window = (ref[-LAST_CYCLES - 1], ref[-1])
    fb_count = int(np.sum((fb > window[0]) & (fb <= window[1])))
    ring = cm.crossings(time_axis, data["v(ck)"], vdd / 2, "rise")
    ring = ring[(ring > window[0]) & (ring <= window[1])]
    ring_frequency = (len(ring) - 1) / (ring[-1] - ring[0])
    static = cm.static_phase(ref, fb, LAST_CYCLES)
    locked = (fb_count == LAST_CYCLES and abs(static) < 1e-9 and np.ptp(tail) < 50e-12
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
        "spur_dbc": cm.spur_dbc(ring, F_TARGET, F_REF),
        "final_vtune_v": float(np.mean(data["v(vtune)"][time_axis > window[0]])),
        "driver_delay_ps": float(np.mean(ref[:count] - starts[:count])) * 1e12,
    }


def following_reference(edges, lead, stop, driver_delay):
    """A reference that leads each open-loop feedback edge by lead, then runs on at 50 MHz."""
    times = list(edges[edges < stop])
    while times[-1] + 1 / F_REF < stop:
        times.append(times[-1] + 1 / F_REF)
    points, starts = ["0 0"], []
    for index, edge in enumerate(times):
        start = max(edge - lead - driver_delay, 0.2e-9)
        width = min(0.5 / F_REF, 0.5 * (times[index + 1] - edge)) if index + 1 < len(times) else 0.5 / F_REF
        points += [f"{start:.5e} 0", f"{start + 100e-12:.5e} {{vdd}}", f"{start + width:.5e} {{vdd}}", f"{start + width + 100e-12:.5e} 0"]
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


def transistor_cycles(runner, vdd, band, vtune, edges, lead, divider_delay, driver_delay):
    """pll_core on transistors alone from lock, the reference early by lead at every feedback edge."""
    stop = edges[0] + (CHECK_CYCLES + 2.5) / F_REF
    lines = [preamble("pll_core on transistors, ten cycles from lock"), bias_lines(), following_reference(edges, lead, stop, driver_delay)[0]]
    lines += [
        f"xcore ref {bits(band, 4)} {bits(RESET_CODE, 6)} {bits(N, 5)} 0 0 0 vlo vhi vmid icp ivco",
        "+ ck ckb fb vctrl vtune vdd 0 pll_core",
        "xload ck ckb 0 loadq loadqb vdd 0 div2",
        f".ic v(vctrl)={vtune:.6f} v(vtune)={vtune:.6f} {detector_reset('xcore.xpfd')}",
        f".tran {SETTLE_STEP:.3e} {stop:.4e} 0 {SETTLE_STEP:.3e}",
        ".control", "set num_threads=1", "run",
        "write cycles.raw v(ref) v(fb) v(ck) v(vctrl) v(vtune) v(xcore.up) v(xcore.dn)", ".endc", ".end",
    ]
    runner.run("cycles", "\n".join(lines) + "\n", 30)
    data = cm.read_raw(runner.folder / "cycles.raw")
    time_axis = data["time"]
    ref = cm.crossings(time_axis, data["v(ref)"], vdd / 2, "rise")
    fb = cm.crossings(time_axis, data["v(fb)"], vdd / 2, "rise")
    ring = cm.crossings(time_axis, data["v(ck)"], vdd / 2, "rise")
    fb = fb[fb > edges[0] - 1e-9]
    if len(fb) < CHECK_CYCLES + 1:
        raise LoopError(f"only {len(fb)} feedback edges in the transistor cycles run")
    fb = fb[-(CHECK_CYCLES + 1):]

    # count windows end half a ring period before each divider input edge
    shift = divider_delay + 0.5 / F_TARGET
    counts = [int(np.sum((ring > fb[index] - shift) & (ring <= fb[index + 1] - shift))) for index in range(CHECK_CYCLES)]

    # the pump must push against the phase error it sees
    window = (fb[0] - 0.5 / F_REF, fb[-1] + 0.25 / F_REF)
    up = pulse_widths(time_axis, data["v(xcore.up)"], vdd / 2, *window)
    down = pulse_widths(time_axis, data["v(xcore.dn)"], vdd / 2, *window)
    delays = cm.edge_delays(ref, fb)[(ref >= window[0]) & (ref <= window[1])]
    error = float(np.mean(delays))
    return {
        "cycles_count_ok": int(all(count == N for count in counts)),
        "cycles_count_min": min(counts),
        "cycles_count_max": max(counts),
        "cycles_up_minus_dn_ps": (up - down) / CHECK_CYCLES * 1e12,
        "cycles_mean_error_ps": error * 1e12,
        "cycles_correction_ok": int(abs(error) > 20e-12 and (up - down) * error > 0),
        "cycles_vtune_change_mv": (data["v(vtune)"][-1] - vtune) * 1e3,
        "cycles_first_error_ps": delays[0] * 1e12,
        "cycles_last_error_ps": delays[-1] * 1e12,
    }


def power_run(runner, vdd, band, vtune, edges, static, driver_delay):
    lines = [preamble("whole IP locked, divide by two, interpolator on"),
             f".include {ROOT}/spice/phase_gen.spice", f".include {ROOT}/spice/clockgen.spice"]
    weights_i, weights_q = bits(31, 6), bits(0, 6)
    lines += [
        following_reference(edges, -static, POWER_TIME, driver_delay)[0],
        f"xip ref 0 {bits(band, 4)} {bits(RESET_CODE, 6)} {bits(N, 5)} 0 0 0",
        f"+ vdd 0 0 0 vdd 0 {weights_i} {weights_q} vdd vdd clk_i clk_p fb vctrl vdd 0 clockgen",
        "cload_i clk_i 0 150f",
        "cload_p clk_p 0 150f",
        f".ic v(vctrl)={vtune:.6f} v(xip.vtune)={vtune:.6f} {detector_reset('xip.xcore.xpfd')}",
        f".tran 10p {POWER_TIME:.3e} 0 20p",
        ".control", "set num_threads=1", "run",
        "write power.raw v(clk_i) v(clk_p) v(fb) v(ref) i(vdd)", ".endc", ".end",
    ]
    runner.run("power", "\n".join(lines) + "\n", 40)
    data = cm.read_raw(runner.folder / "power.raw")
    start = POWER_TIME / 2
    power = cm.average_power(data["time"], data["i(vdd)"], vdd, start, POWER_TIME)
    output = cm.frequency(data["time"], data["v(clk_i)"], vdd / 2, t_from=start)
    return {"power_mw": power * 1e3, "clk_i_mhz": output / 1e6}


def main(argv):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    runner = Runner(folder)
    figures = {}

    # band and vctrl from the ring at this corner
    band, seen = search_band(runner, vdd)
    vtune, gain, curve = preset_vctrl(runner, vdd, band)
    figures |= {"band": band, "preset_vctrl_v": vtune, "kvco_mhz_per_v": gain / 1e6}
    for index, value in sorted(seen.items()):
        figures[f"search_b{index:02d}_mhz"] = value / 1e6

    # reference a phase step after the open loop's feedback edge
    edges, divider_delay = open_loop(runner, vdd, band, vtune)
    figures["divider_delay_ps"] = divider_delay * 1e12

    # settling run, then ten cycles on transistors alone
    # the reference trails every behavioural feedback edge by the step from power-up on
    reference, starts = following_reference(behavioural_edges(runner, vdd, vtune, curve, divider_delay),
                                            -PHASE_STEP, SETTLE_TIME, DRIVER_DELAY)
    figures |= judge_settling(settle(runner, vdd, vtune, curve, divider_delay, reference), vdd, starts)
    driver_delay = figures["driver_delay_ps"] * 1e-12
    lead = CHECK_LEAD + figures["static_phase_signed_ps"] * 1e-12
    figures |= transistor_cycles(runner, vdd, band, vtune, edges, lead, divider_delay, driver_delay)
    figures["locked"] = int(figures["settle_locked"] and figures["cycles_count_ok"] and figures["cycles_correction_ok"])

    figures |= power_run(runner, vdd, band, vtune, edges, figures["static_phase_signed_ps"] * 1e-12, driver_delay)

    for name, (cpu, wall) in runner.cpu.items():
        figures[f"{name}_cpu_s"] = cpu
        figures[f"{name}_wall_s"] = wall
    print(RUNS)
    for name, value in figures.items():
        cm.print_figure(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (LoopError, cm.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
