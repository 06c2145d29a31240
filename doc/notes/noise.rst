Noise budget notes
==================

The jitter row is judged on ``model.jitter_ps``, the rms jitter at the
oscillator at 800 MHz (N = 16) from 10 kHz to 25 MHz at ss. ngspice has no
periodic noise analysis and its devices are silent in transient, so every
figure here is an estimate. It combines small-signal ``.noise`` of the blocks,
the ring's impulse sensitivity function measured with charge kicks in a
transient, and the linear loop of ``model/pll.py``. No transient jitter enters
it.

The code is ``jitter_budget`` in ``model/noise.py``. The model bench calls it at
ss on the loop that the model's own cold start at N = 16 ends in: its band, the
pump code that the logic's trim chose, the locked vctrl of that run for the
pump, the vctrl where the band's table reaches 800 MHz for the ring, the local
Kvco there, the measured filter and the measured reset pulse. The budget writes
the phase noise by source into ``phase_noise.txt`` in the bench's run folder,
and the plot is drawn from it with::

    python3 benches/plot_noise.py build/signoff/clockgen/spec/model/ss/phase_noise.txt doc/plots/phase_noise_ss.png

where the run folder is the one that ``make test`` leaves, and the committed plot comes from the
sign-off run of 2026-12-21 at 5e08f52, with the ring's off-plate holds and 400/1 supply mirror
and device bypass in the ring tables.

Sources and how they reach the oscillator
-----------------------------------------

Every source is taken as uncorrelated with the others, and the total is the sum
of the phase noise densities. L(f) is half the one-sided density, and L(s) is
the open loop with the detector's sampling delay.

=====================  ==========================================  ==============================
source                 how it is obtained                          shaping at the oscillator
=====================  ==========================================  ==============================
ring, own devices      ``.noise`` into the kicked nodes at 16      1 / (1 + L)
                       bias points, weighted by the sensitivity
ring, supply path      ``.noise`` at ``vring`` and an AC probe of  1 / (1 + L)
                       the ring's response to a current there
pump and amplifier     ``.noise`` of ``cp`` into vctrl at the      (2 pi N / Icp) L / (1 + L)
                       loop's code and locked vctrl, both
                       currents on, gated by the reset pulse
filter R and R3        thermal noise at the corner's temperature   Kvco / f, 1 / (1 + L)
divider and detector   0.5 ps rms at every reference edge          N L / (1 + L)
                       (estimate, see below)
reference              -150 dBc/Hz floor                           N L / (1 + L)
=====================  ==========================================  ==============================

The ring's own devices
----------------------

The ring runs in its own deck (``vco`` and ``vcobuf`` with the bias block) at
the loop's band and vctrl, with 15 fF on each buffer output in place of the
divider and the phase generator. A short run measures the period. Two kick runs
then put 10 ps triangles of 2 fC into ``ck``, ``a1`` and ``a2``, twelve phases
each, three periods apart, with charges of opposite sign. The ring's period
drifts by tens of femtoseconds a cycle long after start-up at ss, as large as
the kicks' effect, and half the difference of the two runs cancels it. The
sensitivity in rad/C needs no node capacitance. At ss the three nodes give an
rms of 1.53 to 1.54 rad/pC and a dc of 0.78 to 0.81 rad/pC.

The bias points are 16 instants of the last cycle before the first kick. At
each, a source holds every ring node at its transient voltage, and ``.noise``
with a summary point gives each device's noise current into ``ck``, ``a1`` and
``a2``. A device is one source that its bias point modulates, so its thermal
part converts through the rms of sensitivity times noise and its flicker part
through the square of the mean::

    S_phi(f) (2 pi f)^2 = 2 sum over nodes and devices of
    [ mean(h^2 S_white) + mean(h sqrt(S_flicker(f)))^2 ]

The factor 2 stands for the other half (``ckb``, ``b1``, ``b2``). Only devices
on the ring's side count here: the ``vco`` elements joined to a ring node by a
path that avoids the rails, the band lines and ``vring`` (the stages, the band
bank and its switches), and the buffer. ``ring_elements`` finds them in the
netlist, following drains and sources but not gates, so a weak hold on the band
bank's plates biased from the mirror does not pull the mirror onto the ring's
side. The hold's own bias devices then count through ``vring`` alone, where they
give almost nothing, and their path through the hold's gates is left out.

The supply path through vring
-----------------------------

The ring's current comes from the bias block's ``ivco`` through an NMOS mirror
of 11 whose gate is low-passed by RF and CF, and a PMOS mirror of 11 into
``vring``, with the V-to-I stage in parallel. None of these devices drives a ring
node, so they reach the ring only as a current into ``vring``. In the noise deck
``vring`` is left to its mirror, its decoupling and the ring. It gets no source
and no AC ground. An inductor of 1e12 H from a source at the bias point's
voltage holds it for the operating point alone, and is 6e15 ohm at 1 kHz.

At every bias point an AC run drives 1 A into ``vring`` and reads the voltage
there and the current into all six forced ring nodes. With the sensitivity h
(the other half taken half a cycle later), the phase rate per volt at
``vring`` is S = sum of h i / v. A slow noise current sets ``vring`` to
i / mean(Y) over the cycle's admittance Y, and moves every node at once, so the
nodes add in amplitude::

    S_phi(f) (2 pi f)^2 = |mean(Y S) / mean(Y)|^2 S_i(f)
                          + (mean(|S|^2) - |mean(S)|^2) S_i,white / |mean(Y)|^2

The second term is the thermal noise near the ring's harmonics that folds down,
taken at 1 GHz. S_i is the sum of each supply device's noise current, its
noise voltage at ``vring`` from one ``.noise`` over the impedance there.

We checked the path's gain against a transient of the period deck with
20 uA put into ``vring`` either way: the ring moved by 241.9 MHz/mA, against
247.1 MHz/mA from the probes (``noise_supply_gain_mhz_per_ma``).

Pump, filter, divider and detector
----------------------------------

The pump deck holds vctrl at the cold start's locked vctrl (0.7095 V at ss)
with the trim's own code, and sets both currents into vctrl. In lock both flow
for the reset pulse at every reference edge, so the gated noise keeps d of its
thermal density and d^2 of its flicker density, with d the reset pulse over
the reference period.

The divider and detector are not simulated for noise. A kit gate's thermal
edge jitter is about sqrt(kT C gamma Vdd / Vov) / I, 0.06 ps with 10 fF, 200 uA
and 0.6 V of overdrive at 125 C. The retimer and the detector put about six
gates in each path, and twice that allows for flicker, so we take 0.5 ps rms at
every reference edge. It gives 0.15 ps at the oscillator.

Results at ss
-------------

Model bench at ss in the sign-off run of 2026-12-21 (``make test`` on a clean clone, ``signoff run
signoff/clockgen.toml``), block measurements and ring noise on the schematic of the ring with its
off-plate holds and 400/1 supply mirror. The loop is the jitter case's band at 800 MHz, pump code 21
(22.8 uA) at the locked vctrl of 0.707 V, the filter measured at ss and a 283 ps reset pulse. The
second column gives the figures of the development run before the ring change
(``build/model-ss2``, band 2, code 26).

===============================  ==========  ==========  ===================================
figure                           ss          ss, before  budget in the architecture
===============================  ==========  ==========  ===================================
jitter_ps                        10.36       9.25        7.7 (row: at most 14, stretch 10)
jitter_ring_ps                   9.83        8.76        5.8
jitter_pump_ps                   1.64        1.55        4
jitter_filter_ps                 2.81        2.52        2
jitter_divider_pfd_ps            0.15        0.15        2 (estimate, not simulated)
jitter_reference_ps              0.22        0.22
ring_pn_1mhz_dbc                 -93.6       -94.6
ring_fom_db                      146.2       147.4       at least 152
ring_flicker_corner_hz           9.5 k       10.3 k      under 1 M
ring_supply_share_1mhz_pct       96.4        95.6
noise_ring_core_pn_1mhz_dbc      -108.0      -108.2
noise_ring_mhz                   793.7       798.4
noise_ring_power_mw              3.44        3.37        5
noise_supply_gain_mhz_per_ma     261.8       247.1
noise_vring_ohm                  93.2        90.5
===============================  ==========  ==========  ===================================

The jitter row is met, and its 10 ps stretch goal is missed by 0.36 ps since the ring's supply
mirror was widened (its larger gate area moves the mirror-gate pole from 98 to 19 MHz at ss and
raises the supply path's gain into vring). The lpf fault of the sign-off run
(``tests/faults/lpf_short_zero_resistor.patch`` on a scratch copy, ``make
netlists``, the same command) gives 18.19 ps, so the row still catches it. The ring's own devices alone
would give 1.73 ps in the loop, so 95.6 % of the ring's phase noise at 1 MHz is
its supply path, and the figure of merit stays under the budget's 152 dB. The
filter's share is above its 2 ps because the re-centred ring's Kvco is about
2.5 times the plan's.

With device bypass in the ring tables (model bench note, Bench CPU) the bench at ss gives
10.30 ps, ring 9.77 ps (``signoff sim``, 2026-12-21, and the same in the sign-off run at
5e08f52), as the kicks follow the ring's period at
a locked vctrl moved by a few 1e-5 V. The lpf fault then gives 20.17 ps on a scratch copy.

With the supply devices taken one at a time through the same path (a scratch
computation on the spectra of a noise run of the same loop), the 11-times NMOS
mirror XMBM gives 5.8 ps, the PMOS mirror's diode XMPD 4.8 ps, RF 4.0 ps and the
PMOS mirror XMPR 2.2 ps. Everything ahead of RF and CF (the ``ivco`` diode, RF,
the bias block) gives 4.4 ps together, and the devices after it 7.7 ps. RF
(res_high_po_0p35, 300 um, about 280 k) into CF (64 by 64 um, about 8.2 pF) sets
a corner of about 70 kHz. The same computation with that part low-passed
harder gives:

========================================  ===============  ==============
RF and CF                                 jitter_ring_ps   jitter_ps
========================================  ===============  ==============
as drawn, 70 kHz                          8.76             9.25
twice CF, 35 kHz                          8.06             8.59
four times CF (128 by 128 um), 17 kHz     7.83             8.37
no noise ahead of CF                      7.74             8.29
========================================  ===============  ==============

So harder filtering can take at most 1 ps off the ring. The rest is XMBM and
XMPD, which sit after the filter and carry the tuning path's node, so a filter
there would slow the ring's tuning as well.

Failures and fixes
------------------

vring held as an AC ground
    The first noise deck held ``vring`` with a source, like the ring nodes. The
    supply devices then counted only through the tuning gain at DC (Kvco over
    the V-to-I stage's gain into the held ``vring``), with no decoupling, no
    folding and no share of the ring's own devices through ``vring``.
    ``vring`` now floats at AC and the supply path goes through the probes. The
    jitter moved from 9.16 to 9.25 ps and the supply share from 94.6 to 95.6 %.

Pump at a fixed vctrl
    The pump's run held vctrl at 0.85 V and took the code nearest the loop's
    current. It now runs at the trim's own code and the locked vctrl, 0.71 V at
    ss, which moved jitter_pump_ps from 1.547 to 1.550 ps.

Kick into a port node went nowhere
    A kick source that named ``xvco.ck`` made a new, unconnected node, because
    ``ck`` is a port of ``vco``. Internal nodes take the ``xvco.`` path and
    ports the deck's net, and every ring node is checked against the netlist.

Kick response hidden in the ring's drift
    A polynomial fit of one run's edges left residuals of about 100 fs, as large
    as the smaller kicks' steps. Two runs with opposite kicks cancel the drift.

Kick phases bunched up
    A ring at 797.7 MHz kicked on an 800 MHz schedule drifted a whole cycle over
    36 kicks and left a quarter of the cycle unsampled. The kicks now follow the
    period of a short first run.

Noise plots renumbered
    ``destroy`` of a noise run's plots made the next run reuse their names, so
    every analysis keeps its plots.

Attempts
--------

Rows 1 to 3 ran ``model/noise.py`` from the command line on a scratch copy of
the first ring's ``vco`` netlist at ss (band 2, 0.931 V, Kvco 242 MHz/V), once on
a provisional loop (31 uA and the first filter) and once on the model bench's
own loop. The other rows are model bench runs at ss on the re-centred ring, the
last three on 2026-12-21 (two ``signoff sim`` runs and the sign-off run, schematic).

=========================================================  ===========  =========  ===========  ======================
attempt                                                    provisional  bench      ring_fom_db  note
                                                           jitter_ps    jitter_ps
=========================================================  ===========  =========  ===========  ======================
first ring, bias as drawn                                  36.6         42.4       132.7        bias chain 99.8 %
low-pass on the 15-times mirror's gate                     10.2         12.3       144.7
low-pass and the larger mirror (8/4)                       7.5          8.8        147.5        taken into the cell
re-centred ring, first filter, vring held                               9.73                    filter 3.90 ps
scaled filter, vring held (the bench before this change)                9.16       147.5        ring 8.67 ps
scaled filter, vring free, pump at its code and vctrl                   9.25       147.4        ring 8.76 ps
off-plate holds and 400/1 supply mirror (sign-off run)                  10.36      146.2        ring 9.83 ps
=========================================================  ===========  =========  ===========  ======================
