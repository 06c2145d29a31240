#!/usr/bin/env python3
"""Loop bench: pll_core on transistors settling from a preset band and vctrl, and a locked run of the whole IP."""

import math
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
RESET_CODE = 20
PHASE_STEP = 2e-9
SETTLE_TIME = 5e-6
SETTLE_STEP = 25e-12
POWER_TIME = 0.5e-6
LAST_CYCLES = 20
BANDS = 16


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


def probe_bands(runner, vdd):
    """Frequency of every band at vmid, as the band search would see it."""
    lines = [preamble("band probe"), bias_lines()]
    lines.append(ring_lines("b0 b1 b2 b3", "vtune vtune 0 0.85"))
    lines += [f"vb{bit} b{bit} 0 0" for bit in range(4)]
    lines += [".tran 5p 20n", ".control", "set num_threads=1"]
    for band in range(BANDS):
        for bit in range(4):
            lines.append(f"alter vb{bit} dc={vdd if band >> bit & 1 else 0}")
        lines += ["run", f"write probe_band{band}.raw v(ring) v(ck)", "destroy all"]
    lines += [".endc", ".end"]
    runner.run("probe", "\n".join(lines) + "\n", 10)
    frequencies = []
    for band in range(BANDS):
        data = cm.read_raw(runner.folder / f"probe_band{band}.raw")
        frequencies.append(cm.frequency(data["time"], data["v(ck)"], vdd / 2, t_from=8e-9))
    return frequencies


def tune(runner, vdd, band, volts):
    """Frequency of one band at each vctrl in volts."""
    lines = [preamble("tuning probe"), bias_lines(), ring_lines(bits(band, 4), "vtune vtune 0 0.85")]
    lines += [".tran 5p 20n", ".control", "set num_threads=1"]
    for index, value in enumerate(volts):
        lines += [f"alter vtune dc={value:.6f}", "run", f"write tune{index}.raw v(ck)", "destroy all"]
    lines += [".endc", ".end"]
    runner.run("tune", "\n".join(lines) + "\n", 10)
    found = []
    for index in range(len(volts)):
        data = cm.read_raw(runner.folder / f"tune{index}.raw")
        found.append(cm.frequency(data["time"], data["v(ck)"], vdd / 2, t_from=8e-9))
    return found


def choose_band(frequencies):
    """The band whose vmid frequency lies nearest the target, as the search's final choice does."""
    return int(np.argmin([abs(f - F_TARGET) for f in frequencies]))


def preset_vctrl(runner, vdd, band):
    volts = [0.65, 0.85, 1.05]
    found = tune(runner, vdd, band, volts)
    slope = np.polyfit(volts, found, 2)
    roots = [root.real for root in np.roots(slope - np.array([0, 0, F_TARGET])) if abs(root.imag) < 1e-9 and 0.3 < root.real < 1.4]
    if not roots:
        raise LoopError(f"band {band} does not reach {F_TARGET / 1e6:.0f} MHz between 0.3 and 1.4 V: {found}")
    value = min(roots, key=lambda root: abs(root - 0.85))
    gain = float(np.polyval(np.polyder(slope), value))
    return value, gain, found


def feedback_edges(runner, vdd, band, vtune):
    """Feedback edges of the open loop at the preset vctrl, so the reference can be placed against them."""
    lines = [preamble("open-loop feedback timing"), bias_lines(), ring_lines(bits(band, 4), f"vtune vtune 0 {vtune:.6f}")]
    lines += [".tran 10p 120n", ".control", "set num_threads=1", "run", "write open.raw v(fb) v(ck)", ".endc", ".end"]
    runner.run("open", "\n".join(lines) + "\n", 10)
    data = cm.read_raw(runner.folder / "open.raw")
    return cm.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")


def settle(runner, vdd, band, vtune, ref_first):
    lines = [preamble("pll_core settling from a phase step"), bias_lines()]
    lines += [
        f"vref refsrc 0 pulse(0 {{vdd}} {ref_first - 0.25e-9:.6e} 100p 100p 9.9n 20n)",
        "rref refsrc refin 1k",
        "xref refin ref vdd 0 clkdrv",
        f"xcore ref {bits(band, 4)} {bits(RESET_CODE, 6)} {bits(N, 5)} 0 0 0 vlo vhi vmid icp ivco",
        "+ ck ckb fb vctrl vtune vdd 0 pll_core",
        "xload ck ckb 0 loadq loadqb vdd 0 div2",
        f".ic v(vctrl)={vtune:.6f} v(vtune)={vtune:.6f}",
        f".tran {SETTLE_STEP:.3e} {SETTLE_TIME:.3e} 0 {SETTLE_STEP:.3e}",
        ".control", "set num_threads=1", "run",
        "write settle.raw v(ref) v(fb) v(ck) v(vctrl) v(vtune) i(vdd)", ".endc", ".end",
    ]
    runner.run("settle", "\n".join(lines) + "\n", 40)
    return cm.read_raw(runner.folder / "settle.raw")


def judge_settling(data, vdd):
    time_axis = data["time"]
    ref = cm.crossings(time_axis, data["v(ref)"], vdd / 2, "rise")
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
        "locked": int(locked),
        "initial_error_ps": delays[0] * 1e12,
        "static_phase_ps": abs(static) * 1e12,
        "static_phase_signed_ps": static * 1e12,
        "phase_wander_ps": np.ptp(tail) * 1e12,
        "settle_time_us": settle_time * 1e6,
        "ring_mhz": ring_frequency / 1e6,
        "spur_dbc": cm.spur_dbc(ring, F_TARGET, F_REF),
    }


def power_run(runner, vdd, band, vtune, ref_first):
    lines = [preamble("whole IP locked, divide by two, interpolator on"),
             f".include {ROOT}/spice/phase_gen.spice", f".include {ROOT}/spice/clockgen.spice"]
    weights_i, weights_q = bits(31, 6), bits(0, 6)
    lines += [
        f"vref refsrc 0 pulse(0 {{vdd}} {ref_first - 0.25e-9:.6e} 100p 100p 9.9n 20n)",
        "rref refsrc refin 1k",
        "xref refin ref vdd 0 clkdrv",
        f"xip ref 0 {bits(band, 4)} {bits(RESET_CODE, 6)} {bits(N, 5)} 0 0 0",
        f"+ vdd 0 0 0 vdd 0 {weights_i} {weights_q} vdd vdd clk_i clk_p fb vctrl vdd 0 clockgen",
        "cload_i clk_i 0 150f",
        "cload_p clk_p 0 150f",
        f".ic v(vctrl)={vtune:.6f} v(xip.vtune)={vtune:.6f}",
        f".tran 10p {POWER_TIME:.3e} 0 20p",
        ".control", "set num_threads=1", "run",
        "write power.raw v(clk_i) v(clk_p) v(fb) v(ref) i(vdd)", ".endc", ".end",
    ]
    runner.run("power", "\n".join(lines) + "\n", 40)
    data = cm.read_raw(runner.folder / "power.raw")
    start = POWER_TIME * 0.4
    power = cm.average_power(data["time"], data["i(vdd)"], vdd, start, POWER_TIME)
    output = cm.frequency(data["time"], data["v(clk_i)"], vdd / 2, t_from=start)
    return {"power_mw": power * 1e3, "clk_i_mhz": output / 1e6}


def main(argv):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    runner = Runner(folder)
    figures = {}

    # band and vctrl from the ring at this corner
    frequencies = probe_bands(runner, vdd)
    band = choose_band(frequencies)
    vtune, gain, _ = preset_vctrl(runner, vdd, band)
    figures |= {"band": band, "preset_vctrl_v": vtune, "kvco_mhz_per_v": gain / 1e6}
    for index, value in enumerate(frequencies):
        figures[f"probe_b{index:02d}_mhz"] = value / 1e6

    # reference placed a phase step after the open loop's feedback edge
    edges = feedback_edges(runner, vdd, band, vtune)
    edges = edges[edges > 30e-9]
    if not len(edges):
        raise LoopError("the open loop gave no feedback edge after 30 ns")
    ref_first = edges[0] + PHASE_STEP

    figures |= judge_settling(settle(runner, vdd, band, vtune, ref_first), vdd)
    figures |= power_run(runner, vdd, band, vtune, edges[0])

    for name, (cpu, wall) in runner.cpu.items():
        figures[f"{name}_cpu_s"] = cpu
        figures[f"{name}_wall_s"] = wall
    for name, value in figures.items():
        cm.print_figure(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (LoopError, cm.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
