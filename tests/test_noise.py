"""Tests of the noise budget's arithmetic on spectra and kick responses with known answers."""

import math
import pathlib
import struct
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402
import plot_noise  # noqa: E402

LOOP = dict(n=16, kvco=200e6, icp=31e-6, r=16e3, c1=33e-12, c2=1.8e-12, r3=10e3, c3=0.5e-12,
            band=2, vctrl=0.9, f_out=800e6, pump_code=22, pump_vctrl=0.7731, pfd_reset=280e-12)


# integrated jitter

def test_flat_floor_integrates_to_its_known_jitter():
    # -100 dBc/Hz over 10 kHz to 25 MHz: sqrt(2e-10 x 24.99e6) rad at 800 MHz is 14.07 ps
    grid = np.logspace(3, 9, 300)
    density = np.full_like(grid, 2e-10)
    expected = math.sqrt(2e-10 * (25e6 - 10e3)) / (2 * math.pi * 800e6)
    assert noise.integrated_jitter(grid, density, 800e6) == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(14.07e-12, rel=1e-3)


def test_one_over_f_squared_integrates_exactly():
    grid = np.logspace(3, 9, 300)
    density = 1e3 / grid ** 2
    expected = math.sqrt(1e3 * (1 / 10e3 - 1 / 25e6)) / (2 * math.pi * 800e6)
    assert noise.integrated_jitter(grid, density, 800e6) == pytest.approx(expected, rel=2e-3)


def test_integration_refuses_a_short_grid_or_bad_density():
    grid = np.logspace(5, 9, 50)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(grid, np.ones_like(grid), 800e6)
    grid = np.logspace(3, 9, 50)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(grid, -np.ones_like(grid), 800e6)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(grid, np.full_like(grid, np.nan), 800e6)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(grid[::-1], np.ones_like(grid), 800e6)


def test_dbc_is_half_the_one_sided_density():
    assert noise.to_dbc(2e-10) == pytest.approx(-100.0)


# impulse sensitivity function

def kicked_wave(dc, swing, kicks, sign, period=1.25e-9, step=0.5e-12, charge=2e-15):
    """A sine whose phase jumps by sign x charge x (dc + swing cos(2 pi x)) at each kick, with a slow drift."""
    time_axis = np.arange(0, kicks[-1][0] + 6 * period, step)
    phase = 2 * np.pi * time_axis / period + 2 * np.pi * 4e-5 * (time_axis / period) ** 2 / 2
    for kick_time, _ in kicks:
        at = 2 * np.pi * kick_time / period + 2 * np.pi * 4e-5 * (kick_time / period) ** 2 / 2
        cycle = (at / (2 * np.pi)) % 1.0
        phase += np.where(time_axis > kick_time, sign * charge * (dc + swing * np.cos(2 * np.pi * cycle)), 0.0)
    return time_axis, np.sin(phase)


@pytest.mark.parametrize("dc, swing", [(0.6e12, 1.0e12), (-0.3e12, 2.0e12)])
def test_kicks_give_the_known_rms_and_dc(dc, swing):
    period = 1.25e-9
    kicks = noise.kick_schedule(period, per_node=12, nodes=1)
    time_plus, plus = kicked_wave(dc, swing, kicks, 1)
    time_minus, minus = kicked_wave(dc, swing, kicks, -1)
    found, measured = noise.measure_isf(time_plus, plus, time_minus, minus, kicks, 0.0)
    assert measured == pytest.approx(period, rel=2e-3)
    phases = [phase for _, phase, _ in found]
    values = [value for _, _, value in found]
    expected = dc + swing * np.cos(2 * np.pi * np.array(phases))
    assert np.allclose(values, expected, atol=0.03 * swing)
    rms, mean = noise.isf_statistics(phases, values)
    assert mean == pytest.approx(dc, abs=0.03 * swing)
    assert rms == pytest.approx(math.sqrt(dc ** 2 + swing ** 2 / 2), rel=0.03)


def test_a_positive_kick_on_a_rising_edge_advances_the_phase():
    period = 1.25e-9
    kicks = noise.kick_schedule(period, per_node=12, nodes=1)
    time_plus, plus = kicked_wave(1e12, 0.0, kicks, 1)
    time_minus, minus = kicked_wave(1e12, 0.0, kicks, -1)
    found, _ = noise.measure_isf(time_plus, plus, time_minus, minus, kicks, 0.0)
    assert all(value > 0.9e12 for _, _, value in found)


def test_kicks_without_ring_cycles_before_them_fail():
    period = 1.25e-9
    kicks = [(0.5e-9, 0), (4.5e-9, 0)]
    time_axis = np.arange(0, 10e-9, 1e-12)
    wave = np.sin(2 * np.pi * time_axis / period)
    with pytest.raises(noise.NoiseError):
        noise.measure_isf(time_axis, wave, time_axis, wave, kicks, 0.0)


def test_interpolation_wraps_and_refuses_a_gap():
    phases = [0.1, 0.3, 0.5, 0.7, 0.9]
    values = [1.0, 3.0, 5.0, 7.0, 9.0]
    assert noise.periodic_interpolate(phases, values, [0.0])[0] == pytest.approx(5.0)
    assert noise.periodic_interpolate(phases, values, [0.4])[0] == pytest.approx(4.0)
    with pytest.raises(noise.NoiseError):
        noise.periodic_interpolate([0.0, 0.1, 0.2, 0.3], [1, 1, 1, 1], [0.5])


def test_kick_schedule_spreads_every_node_over_the_cycle():
    period = 1.0e-9
    kicks = noise.kick_schedule(period)
    assert len(kicks) == noise.KICKS_PER_NODE * len(noise.RING_SIDE)
    for node in range(len(noise.RING_SIDE)):
        phases = sorted(((time / period) % 1.0) for time, kicked in kicks if kicked == node)
        assert np.max(np.diff(phases + [phases[0] + 1])) < noise.MAX_PHASE_GAP


# ring phase noise from sensitivities and device spectra

def spectra_of(total, flicker, points):
    return [{"m1": (np.array(total), np.array(flicker))} for _ in range(points)]


def test_white_source_converts_through_the_rms():
    frequency = np.array([1e3, 1e6, 1e9])
    sensitivity = 1e12 * np.cos(2 * np.pi * np.arange(16) / 16)
    total = [2e-11, 2e-11, 2e-11]
    white, flicker = noise.ring_phase_noise(frequency, {"ck": sensitivity}, {"ck": spectra_of(total, [0, 0, 0], 16)})
    expected = 2 * 0.5e24 * 4e-22 / (2 * np.pi * frequency) ** 2
    assert np.allclose(white, expected, rtol=1e-9)
    assert np.all(flicker == 0)


def test_flicker_converts_through_the_dc_only():
    frequency = np.array([1e3, 1e6, 1e9])
    part = [1e-9, 1e-11, 0.0]
    total = [1e-9, 1e-11, 1e-12]
    # a zero-mean sensitivity upconverts no flicker, one with a dc of 0.25e12 does
    balanced = 1e12 * np.cos(2 * np.pi * np.arange(16) / 16)
    _, flicker = noise.ring_phase_noise(frequency, {"ck": balanced}, {"ck": spectra_of(total, part, 16)})
    assert np.allclose(flicker, 0, atol=1e-30)
    offset = balanced + 0.25e12
    _, flicker = noise.ring_phase_noise(frequency, {"ck": offset}, {"ck": spectra_of(total, part, 16)})
    expected = 2 * (0.25e12 * np.array(part)) ** 2 / (2 * np.pi * frequency) ** 2
    assert np.allclose(flicker, expected, rtol=1e-9)


def test_noise_points_must_match_bias_points():
    with pytest.raises(noise.NoiseError):
        noise.ring_phase_noise(np.array([1e3, 1e9]), {"ck": np.ones(16)}, {"ck": spectra_of([1, 1], [0, 0], 15)})


def test_corner_of_a_known_flicker():
    frequency = np.logspace(3, 9, 61)
    white = 1e-3 / frequency ** 2
    flicker = white * 2e5 / frequency
    assert noise.corner_frequency(frequency, white, flicker) == pytest.approx(2e5, rel=1e-3)
    assert noise.corner_frequency(frequency, white, white * 20 / frequency) == pytest.approx(20, rel=1e-6)


# the loop's other sources

def test_loop_shapes_white_sources_at_low_and_high_offsets():
    grid = np.array([1e3, 10e3, 100e6, 1e9])
    flat = np.ones_like(grid)
    sources = noise.loop_sources(grid, LOOP, flat, 0 * flat, 0 * flat, 250e-12, 300.0)
    # the ring is high-passed: gone at 10 kHz, itself at 1 GHz
    assert sources["ring"][1] < 1e-3
    assert sources["ring"][3] == pytest.approx(1.0, rel=0.02)
    # the reference is low-passed and multiplied by N squared
    floor = 2 * 10 ** (noise.REFERENCE_FLOOR_DBC / 10)
    assert sources["reference"][1] == pytest.approx(256 * floor, rel=0.01)
    assert sources["reference"][2] < 1e-3 * 256 * floor


def test_pump_noise_refers_through_two_pi_over_icp():
    grid = np.array([10e3])
    white = np.array([1e-22])
    sources = noise.loop_sources(grid, LOOP, np.zeros(1), white, np.zeros(1), 10e-9, 300.0)
    # duty 0.5 at 50 MHz: half the white density, then (2 pi N / Icp)^2 in band
    expected = 0.5e-22 * (2 * np.pi * 16 / 31e-6) ** 2
    assert sources["pump"][0] == pytest.approx(expected, rel=0.01)


def test_gated_pump_keeps_duty_of_white_and_its_square_of_flicker():
    assert noise.pump_noise_density(1.0, 0.0, 250e-12, 20e-9) == pytest.approx(0.0125)
    assert noise.pump_noise_density(0.0, 1.0, 250e-12, 20e-9) == pytest.approx(0.0125 ** 2)
    with pytest.raises(noise.NoiseError):
        noise.pump_noise_density(1.0, 1.0, 30e-9, 20e-9)


def test_filter_noise_divides_onto_the_capacitors_at_low_frequency():
    through_r, through_r3 = noise.filter_transfers(np.array([1.0]), LOOP)
    total = LOOP["c1"] + LOOP["c2"] + LOOP["c3"]
    assert abs(through_r[0]) == pytest.approx(LOOP["c1"] / total, rel=1e-4)
    assert abs(through_r3[0]) == pytest.approx(1 - LOOP["c3"] / total, rel=1e-4)


def test_edge_jitter_spreads_its_variance_up_to_half_the_reference():
    sigma, f_ref = 1e-12, 50e6
    density = noise.edge_jitter_density(sigma, f_ref)
    assert density * f_ref / 2 == pytest.approx((2 * np.pi * f_ref * sigma) ** 2)


def write_raw(path, names, rows, binary=True, plotname="Noise Spectral Density Curves"):
    header = ["Title: test", f"Plotname: {plotname}", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage-density'}" for index, name in enumerate(names)]
    if binary:
        body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
        path.write_bytes(("\n".join(header + ["Binary:"]) + "\n").encode() + body)
    else:
        lines = header + ["Values:"]
        for index, row in enumerate(rows):
            lines.append(f" {index}\t{row[0]:.6e}")
            lines += [f"\t{value:.6e}" for value in row[1:]]
        path.write_text("\n".join(lines) + "\n")


NAMES = ["frequency", "inoise_spectrum", "onoise.m.x1.mn", "onoise.m.x1.mn.1overf", "onoise.m.x1.mn.id",
         "onoise_r1", "onoise_r1_thermal", "onoise_spectrum"]
ROWS = [[1e3, 1.0, 3e-10, 2.9e-10, 4e-11, 1e-12, 1e-12, 3.1e-10], [1e9, 1.0, 5e-12, 1e-12, 4.9e-12, 1e-12, 1e-12, 5.2e-12]]


@pytest.mark.parametrize("binary", [True, False])
def test_spectra_and_devices_read_back(tmp_path, binary):
    path = tmp_path / "n.raw"
    write_raw(path, NAMES, ROWS, binary)
    vectors = noise.read_spectra(path)
    assert vectors["frequency"][1] == 1e9
    devices = noise.device_spectra(vectors)
    assert set(devices) == {"onoise.m.x1.mn", "onoise_r1"}
    total, flicker = devices["onoise.m.x1.mn"]
    assert total[0] == 3e-10 and flicker[0] == 2.9e-10
    assert np.all(devices["onoise_r1"][1] == 0)


def test_truncated_or_missing_spectra_fail(tmp_path):
    path = tmp_path / "n.raw"
    write_raw(path, NAMES, ROWS)
    path.write_bytes(path.read_bytes()[:-20])
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(path)
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(tmp_path / "absent.raw")
    (tmp_path / "text.raw").write_text("Title: x\nNo. Points: 2\nValues:\n0 1\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(tmp_path / "text.raw")


def test_a_run_without_device_contributions_fails():
    with pytest.raises(noise.NoiseError):
        noise.device_spectra({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


def test_loop_with_a_missing_or_garbled_entry_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 125\n.param vdd=1.71\n")
    loop = LOOP | {"header": str(header), "netlist": str(header)}
    noise.check_loop(loop)
    for broken in ({"kvco": "fast"}, {"icp": -1e-6}, {"band": 16}, {"band": 2.5}, {"netlist": str(tmp_path / "none")},
                   {"pump_code": 64}, {"pump_code": 2.5}, {"pump_vctrl": 0.0}):
        with pytest.raises(noise.NoiseError):
            noise.check_loop(loop | broken)
    for key in ("f_out", "pump_code", "pump_vctrl", "pfd_reset"):
        without = dict(loop)
        del without[key]
        with pytest.raises(noise.NoiseError):
            noise.check_loop(without)
    assert noise.header_temperature(header) == 125.0
    assert noise.header_vdd(header) == 1.71
    header.write_text(".param vdd=1.71\n")
    with pytest.raises(noise.NoiseError):
        noise.header_temperature(header)


def test_netlist_ports_and_ring_nodes_are_checked(tmp_path):
    netlist = tmp_path / "cells.spice"
    body = "xm1 a1 ck vss vss n\nxm2 a2 a1 vss vss n\nxm3 ck a2 vring vring p\nxm4 b1 ckb vss vss n\nxm5 b2 b1 vss vss n\n"
    netlist.write_text(f".subckt vco {noise.PORTS['vco']}\n{body}.ends\n")
    noise.check_ports(netlist, "vco", noise.PORTS["vco"])
    names = noise.ring_nodes(netlist)
    assert names["ck"] == "ring" and names["a1"] == "xvco.a1" and names["vring"] == "xvco.vring"
    with pytest.raises(noise.NoiseError):
        noise.check_ports(netlist, "vco", "vctrl ivco ck ckb vdd vss")
    with pytest.raises(noise.NoiseError):
        noise.check_ports(netlist, "cp", noise.PORTS["cp"])
    netlist.write_text(f".subckt vco {noise.PORTS['vco']}\n{body.replace('a2', 'n2')}.ends\n")
    with pytest.raises(noise.NoiseError):
        noise.ring_nodes(netlist)


# the plot's table

def test_plot_table_reads_back_and_refuses_a_short_row(tmp_path):
    path = tmp_path / "phase_noise.txt"
    columns = "offset_hz ring_free ring_supply_free ring pump filter divider_pfd reference total"
    path.write_text(f"# generated\n# jitter_ps = 9.5\n{columns}\n1e3 -50 -51 -90 -100 -140 -130 -126 -89\n"
                    "1e4 -80 -81 -95 -105 -130 -130 -126 -94\n")
    table, figures = plot_noise.read_table(path)
    assert figures["jitter_ps"] == 9.5
    assert table["pump"][1] == -105
    path.write_text(path.read_text() + "1e5 -90 -100\n")
    with pytest.raises(plot_noise.TableError):
        plot_noise.read_table(path)
    path.write_text(f"{columns.replace('pump ', '')}\n1e3 -50 -51 -90 -140 -130 -126 -89\n1e4 -50 -51 -90 -140 -130 -126 -89\n")
    with pytest.raises(plot_noise.TableError):
        plot_noise.read_table(path)


def test_plot_written_from_a_table(tmp_path):
    path = tmp_path / "phase_noise.txt"
    columns = "offset_hz ring_free ring_supply_free ring pump filter divider_pfd reference total"
    rows = "\n".join(f"{10 ** decade:.1e} -50 -51 -90 -100 -140 -130 -126 -89" for decade in range(3, 10))
    path.write_text(f"# jitter_ps = 9.5\n{columns}\n{rows}\n")
    assert plot_noise.main([str(path), str(tmp_path / "plot.png")]) == 0
    assert (tmp_path / "plot.png").read_bytes()[:4] == b"\x89PNG"


# the supply path through vring

VCO_BODY = """xmn0 a1 ck vss vss sky130_fd_pr__nfet_01v8 l=0.3 w=16
xmp0 a1 ck vring vring sky130_fd_pr__pfet_01v8 l=0.35
+ w=32
xmn1 a2 a1 vss vss sky130_fd_pr__nfet_01v8 l=0.3 w=16
xmn2 ck a2 vss vss sky130_fd_pr__nfet_01v8 l=0.3 w=16
xmn3 b1 ckb vss vss sky130_fd_pr__nfet_01v8 l=0.3 w=16
xmn4 b2 b1 vss vss sky130_fd_pr__nfet_01v8 l=0.3 w=16
xcb ck sck sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw sck band0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.6
cw ck vss 5f
xmv pd vctrl sv vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=200
xmpd pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=80
xmpr vring pd vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=80
xrf ivf ivco vss sky130_fd_pr__res_high_po_0p35 l=300
xmbm pd ivf vss vss sky130_fd_pr__nfet_01v8 l=4 w=8
xcdec vring vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
"""


def test_ring_elements_split_at_vring(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* cells\n.subckt vco {noise.PORTS['vco']}\n{VCO_BODY}.ends\n")
    inside = noise.ring_elements(netlist)
    # the band switch reaches ck through its plate, the mirror and bias filter only through vring
    assert inside == {"xmn0", "xmp0", "xmn1", "xmn2", "xmn3", "xmn4", "xcb", "xmsw", "cw"}
    assert noise.on_ring("onoise_m.xvco.xmp0.msky130_fd_pr__pfet_01v8", inside)
    assert noise.on_ring("onoise.m.xbuf.xm1.msky130_fd_pr__nfet_01v8", inside)
    assert not noise.on_ring("onoise_m.xvco.xmpr.msky130_fd_pr__pfet_01v8_lvt", inside)
    assert not noise.on_ring("onoise_r.xvco.xrf.r0", inside)
    assert not noise.on_ring("onoise_m.xbias.xm3.msky130_fd_pr__nfet_01v8", inside)
    # a hold on a band plate, biased from the mirror's filtered gate, stays on the ring's side alone
    netlist.write_text(f".subckt vco {noise.PORTS['vco']}\n{VCO_BODY}xmh sck ivf vss vss "
                       "sky130_fd_pr__nfet_01v8 l=4 w=0.42\n.ends\n")
    assert noise.ring_elements(netlist) == inside | {"xmh"}
    # a parasitic capacitor from a ring node to the mirror's gate keeps the mirror off the ring's side
    netlist.write_text(f".subckt vco {noise.PORTS['vco']}\n{VCO_BODY}c9 a1 pd 0.2f\n.ends\n")
    assert noise.ring_elements(netlist) == inside | {"c9"}
    ring_only = "".join(VCO_BODY.splitlines(keepends=True)[:10])
    netlist.write_text(f".subckt vco {noise.PORTS['vco']}\n{ring_only}.ends\n")
    with pytest.raises(noise.NoiseError):
        noise.ring_elements(netlist)


def probe_points(conductance, admittance, points=16, frequencies=2):
    """AC probes of a vring whose every node takes conductance[k] times the vring voltage at point k."""
    probes = []
    for index in range(points):
        volts = np.full(frequencies, 1 / admittance[index], dtype=complex)
        probe = {node: conductance[index] * volts for node in noise.RING_SIDE + noise.RING_MIRROR}
        probe[noise.RING_SUPPLY] = volts
        probes.append(probe)
    return probes


def test_supply_transfer_adds_the_nodes_in_amplitude():
    # a constant sensitivity h on all six nodes and a node conductance g give 6 h g per volt at vring
    h, g, y = 1e12, 2e-3, 5e-3
    isf = {node: np.full(16, h) for node in noise.RING_SIDE}
    through, folded, admittance = noise.supply_transfer(probe_points(np.full(16, g), np.full(16, y)), isf)
    assert np.allclose(through, 6 * h * g / y, rtol=1e-12)
    assert folded == pytest.approx(0, abs=1e-6 * (6 * h * g) ** 2)
    assert np.allclose(admittance, y)
    isf = {node: np.full(16, -h) for node in noise.RING_SIDE}
    assert np.allclose(noise.supply_transfer(probe_points(np.full(16, g), np.full(16, y)), isf)[0], -6 * h * g / y)


def test_supply_transfer_averages_over_the_cycle_admittance_not_impedance():
    h = 1e12
    phase = np.arange(16) / 16
    g = 2e-3 * (1 + 0.5 * np.cos(2 * np.pi * phase))
    y = 5e-3 * (1 + 0.5 * np.cos(2 * np.pi * phase))
    isf = {node: np.full(16, h) for node in noise.RING_SIDE}
    through, folded, _ = noise.supply_transfer(probe_points(g, y), isf)
    # mean(6 h g) over mean(y), and the cosine of 6 h g folds half its amplitude squared
    assert np.allclose(through, 6 * h * 2e-3 / 5e-3, rtol=1e-12)
    assert folded == pytest.approx(0.5 * (6 * h * 1e-3) ** 2, rel=1e-9)


def test_supply_transfer_puts_the_other_half_half_a_cycle_later():
    # only ckb conducts, at the first half of the cycle; ck's sensitivity is positive in the second half only
    points = 16
    isf = {node: np.zeros(points) for node in noise.RING_SIDE}
    isf["ck"][8:] = 1e12
    probes = probe_points(np.zeros(points), np.full(points, 5e-3))
    for index in range(8):
        probes[index]["ckb"] = probes[index]["ckb"] + 2e-3 * probes[index][noise.RING_SUPPLY]
    through = noise.supply_transfer(probes, isf)[0]
    assert np.allclose(through, 0.5 * 1e12 * 2e-3 / 5e-3, rtol=1e-12)
    with pytest.raises(noise.NoiseError):
        noise.supply_transfer(probes[:15], isf)
    del probes[3]["b2"]
    with pytest.raises(noise.NoiseError):
        noise.supply_transfer(probes, isf)


def test_supply_path_refers_each_device_through_vring():
    frequency = np.array([1e3, 1e6, 1e9])
    h, g, y = 1e12, 2e-3, 5e-3
    isf = {node: np.full(16, h) for node in noise.RING_SIDE}
    probes = probe_points(np.full(16, g), np.full(16, y), frequencies=3)
    # 1 pA/sqrt(Hz) of flicker at 1 kHz and 2 pA/sqrt(Hz) white, seen as voltage at vring
    flicker_current = np.array([1e-12, 0.0, 0.0])
    white_current = 2e-12
    total = np.sqrt(flicker_current ** 2 + white_current ** 2) / y
    white, flicker = noise.supply_path(frequency, probes, isf, {"mpr": (total, flicker_current / y)})
    omega = 2 * np.pi * frequency
    assert np.allclose(flicker, (6 * h * g / y) ** 2 * flicker_current ** 2 / omega ** 2, rtol=1e-9)
    assert np.allclose(white, (6 * h * g / y) ** 2 * white_current ** 2 / omega ** 2, rtol=1e-9)


def test_probe_text_reads_back_and_refuses_garbled(tmp_path):
    path = tmp_path / "probe_00.txt"
    path.write_text(" frequency v(sck) v(sck) v(xvco.vring) v(xvco.vring)\n 1e3 1 -2 3 4\n 1e6 5 6 7 -8\n")
    frequency, vectors = noise.read_probe(path)
    assert frequency[1] == 1e6
    assert vectors["v(sck)"][0] == 1 - 2j and vectors["v(xvco.vring)"][1] == 7 - 8j
    for text in (" frequency v(sck) v(sck)\n 1e3 1 -2\n", " frequency v(sck) v(sck)\n 1e3 1 x\n 1e6 1 2\n",
                 " frequency v(sck) v(sck)\n 1e3 1 2 3\n 1e6 1 2 3\n", ""):
        path.write_text(text)
        with pytest.raises(noise.NoiseError):
            noise.read_probe(path)
    with pytest.raises(noise.NoiseError):
        noise.read_probe(tmp_path / "absent.txt")


def test_pump_deck_holds_the_locked_vctrl_at_the_given_code():
    deck = noise.pump_deck(LOOP | {"header": "h.spice", "netlist": "c.spice"}, 22, True, True, True)
    assert "vfc vctrl 0 dc 0.773100 ac 1" in deck
    assert "xcp up upb dn dnb 0 vdd vdd 0 vdd 0 icp vctrl vdd 0 cp" in deck


def test_decks_kick_every_node_and_force_every_ring_node():
    loop = LOOP | {"header": "h.spice", "netlist": "c.spice"}
    names = {"ck": "ring", "ckb": "ringb", "a1": "xvco.a1", "a2": "xvco.a2", "b1": "xvco.b1", "b2": "xvco.b2",
             "vring": "xvco.vring"}
    plus, kicks = noise.kick_deck(loop, names, 1.25e-9, 1)
    minus, _ = noise.kick_deck(loop, names, 1.25e-9, -1)
    for node in noise.RING_SIDE:
        line = next(line for line in plus.splitlines() if line.startswith(f"ikick{node} "))
        assert line.split()[2] == names[node]
        assert line.count(" 4.000000e-04") == noise.KICKS_PER_NODE
    assert minus.count(" -4.000000e-04") == len(kicks)
    # the kicks' phase shifts are far below what device bypass keeps
    assert "bypass" not in plus and "bypass" not in minus
    points = [{node: 0.5 for node in names} for _ in range(3)]
    deck = noise.noise_deck(loop, names, points)
    assert all(f"vf{node} {names[node]} 0" in deck for node in noise.RING_SIDE + noise.RING_MIRROR)
    # vring is held by nothing but an inductor for the operating point, and probed by a current
    assert "vfvring" not in deck and not any(line.startswith("v") and " xvco.vring " in f"{line} "
                                             for line in deck.splitlines())
    assert "lhold hold xvco.vring 1e+12" in deck and "iprobe 0 xvco.vring dc 0 ac 1" in deck
    assert deck.count("noise v(") == 3 * len(noise.RING_SIDE) + 1
    assert deck.count("\nac dec") == 3 and "noise v(xvco.vring) iprobe" in deck
    assert ".options sparse noopiter" in deck and "bypass" not in deck
