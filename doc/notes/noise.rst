Noise budget notes
==================

The jitter row is judged on ``model.jitter_ps``, the rms jitter at the
oscillator at 800 MHz (N = 16) from 10 kHz to 25 MHz at ss. ngspice has no
periodic noise analysis and its devices are silent in transient, so every
figure here is an estimate. It combines small-signal ``.noise`` of the blocks,
the ring's impulse sensitivity function measured with charge kicks in a
transient, and the linear loop of ``model/pll.py``. No transient jitter enters
it. The code is ``jitter_budget`` in ``model/noise.py``, which the model bench
calls at ss with its own band, vctrl, Kvco, pump current and filter. It writes
the phase noise by source into ``phase_noise.txt`` in the bench's run folder,
and ``benches/plot_noise.py`` draws it into ``doc/plots/phase_noise_ss.png``.

Sources and how they reach the oscillator
-----------------------------------------

Every source is taken as uncorrelated with the others, and the total is the sum
of the phase noise densities. L(f) is half the one-sided phase noise density,
and L(s) below is the open loop of ``model/pll.py`` with the detector's
sampling delay.

=====================  ==========================================  ==============================
source                 how it is obtained                          shaping at the oscillator
=====================  ==========================================  ==============================
ring                   ``.noise`` at 16 bias points through the    1 / (1 + L)
                       cycle, weighted by the sensitivity from
                       36 charge kicks, and the bias chain by
                       Kvco
pump and amplifier     ``.noise`` of the ``cp`` cell into vctrl    (2 pi N / Icp) L / (1 + L)
                       at vmid, both currents on, gated by the
                       detector's reset pulse
filter R and R3        thermal noise at the corner's temperature   Kvco / f, 1 / (1 + L)
                       through the third-order filter
divider and detector   estimate, 0.5 ps rms at every reference     N L / (1 + L)
                       edge (see below)
reference              -150 dBc/Hz floor                           N L / (1 + L)
=====================  ==========================================  ==============================

Ring
----

The ring runs in its own deck (``vco`` and ``vcobuf`` with the bias block) at
the band and vctrl of the loop. The feedback divider and the phase generator's
first stage, which load the buffer outputs, are replaced by 15 fF each. With
them in the deck the ring's run took three times as long, and the ring moved by
0.05 % at ss (802.7 against 802.3 MHz at band 2 and 0.931 V), because the
buffer couples to the ring through 32 fF only.

A first short run measures the ring's period. The kick runs then put 10 ps
triangles of 2 fC into ``ck``, ``a1`` and ``a2``, twelve phases each and every
kick three periods after the last. A ring's phase settles within one and a half
periods of a kick, so the phase shift of a kick is the change in the rising
edges of ``ck`` from before the kick to after that. The ring's period still
drifts by tens of femtoseconds a cycle long after start-up at ss, which is as
large as the kicks' effect. The likely cause is the drains of the band
switches that are off, which float and charge from 0.11 V at 20 ns to 0.23 V
at 200 ns over the same time (band 2, 0.931 V). So the kicks run twice, with charges of opposite sign, and the
shift is half the difference of the two runs' edges, which cancels the drift
and the kicks' second-order effect. Both runs use 200 steps a period. The
sensitivity, in rad/C, is the impulse sensitivity function divided by the
node's largest charge swing, so the node's capacitance is never needed. At ss
all three nodes gave an rms of 1.21 rad/pC and a dc of 0.62 to 0.64 rad/pC.
With a dc of half the rms, flicker noise in the ring's own devices converts to
phase noise almost as well as thermal noise does.

We checked the sensitivity against a transient that carries a known noise
current, in a scratch copy of the period deck. A seeded piecewise-constant white current (53 uA rms, a new value every
5 ps) went into ``ck`` for 120 ns, and the phase predicted from the measured
sensitivity and that current was compared with the edges against the same run
without the current. Over 4 to 16 cycles the prediction follows the simulated
edges with a correlation of 0.97 to 0.99 and a gain of 1.01 to 1.02. Over a
single cycle the gain is 1.28, because current injected just before an edge
moves that edge more than the lasting phase. A DC current of 10 uA into ``ck``
moved the ring by 0.998 MHz against 1.02 MHz from the sensitivity's dc. This
run checks the method only, and its jitter is not a figure of the ring.

The bias points are 16 instants of the last cycle before the first kick. At
each, a source holds every ring node and ``vring`` at its transient voltage,
and ``.noise`` (with a summary point, so it reports each device) gives the
noise current into ``ck``, ``a1`` and ``a2`` through a current-controlled
source of 1 ohm. KLU breaks ``.noise``, so these decks select the sparse
solver. Each device is one noise source that its bias point modulates, so its
thermal part converts through the rms of sensitivity times noise over the
cycle, and its flicker part through the square of the mean:

    S_phi(f) (2 pi f)^2 = 2 sum over nodes and devices of
    [ mean(h^2 S_white) + mean(h sqrt(S_flicker(f)))^2 ]

The factor 2 stands for the ring's other half (``ckb``, ``b1``, ``b2``), which
repeats the same cycle half a period later.

The ring's current comes from the bias block's ``ivco`` through an NMOS mirror
of 11, whose gate is low-passed at about 50 kHz, and a PMOS mirror of 11 into
``vring``, with the V-to-I stage in parallel. Noise in that chain changes the
ring's frequency directly. A further ``.noise`` gives
the current into ``vring`` from devices that drive no ring node (a weighted sum
of all six ring node currents finds those that do), and refers it to vctrl
through the chain's own gain, so it enters as S_v Kvco^2 / f^2. We checked this
path with 24 uA of DC current put into ``vring``: the ring moved 4.63 MHz in
transient against 4.50 MHz predicted from Kvco and the chain's gain.

The ring's free-running phase noise at 1 MHz gives its figure of merit,
-L + 20 log(f0 / 1 MHz) - 10 log(P / 1 mW), with P the ``vco`` cell's own
supply power. The flicker corner is where the phase noise from flicker noise
equals that from thermal noise.

Pump, filter, divider and detector
----------------------------------

The pump deck holds vctrl at vmid (0.85 V) and sets up, upb, dn and dnb so that
both currents flow into vctrl, with icp from the bias block. The code is the
caller's, or the one whose current is nearest the loop's Icp. In lock both
currents flow for the detector's reset pulse at every reference edge, so the
gated noise keeps d of its thermal density and d^2 of its flicker density, with
d the reset pulse over the reference period. The reset pulse is the caller's,
or is measured with aligned inputs through the kit drivers.

The divider and detector are not simulated for noise. A kit gate's thermal
edge jitter is about sqrt(kT C gamma Vdd / Vov) / I, 0.06 ps with 10 fF, 200 uA
and 0.6 V of overdrive at 125 C. The retimer and the detector put about six
gates in each of the two paths, and twice that allows for flicker, so we take
0.5 ps rms at every reference edge. It gives about 0.2 ps at the oscillator,
well inside the architecture's 2 ps, so a simulated figure is not needed for
the row.

Results at ss
-------------

The figures below come from the model bench at ss in the sign-off run of
2026-12-21 (``signoff run signoff/clockgen.toml``, its run folder
``spec/model/ss``), with the ring's low-pass on its mirror gate (next section)
and the filter scaled for the ring's gain (doc/notes/lpf_bias.rst). They are
estimates from the model with ring sensitivities and noise from the schematic.
The bench called ``jitter_budget`` with the logic's own choice at N = 16, a
pump current of 25.7 uA (code 26), the filter it measured at ss (7.43 k,
92.5 pF, 5.04 pF, 4.62 k, 1.46 pF) and its own reset pulse of 283 ps. The plot
``doc/plots/phase_noise_ss.png`` is drawn from the same run's
``phase_noise.txt``.

===============================  ==========  ===================================
figure                           ss          budget in the architecture
===============================  ==========  ===================================
jitter_ps                        9.20        7.7 (row: at most 14, stretch 10)
jitter_ring_ps                   8.70        5.8
jitter_pump_ps                   1.55        4
jitter_filter_ps                 2.53        2
jitter_divider_pfd_ps            0.15        2 (estimate, not simulated)
jitter_reference_ps              0.22
ring_pn_1mhz_dbc                 -94.6
ring_fom_db                      147.4       at least 152
ring_flicker_corner_hz           10.4 k      under 1 M
ring_bias_share_1mhz_pct         94.6
noise_ring_core_pn_1mhz_dbc      -107.3
noise_ring_mhz                   797.5
noise_ring_power_mw              3.39        5
noise_isf_ck_rms_rad_per_pc      1.54
noise_isf_ck_dc_rad_per_pc       0.78
noise_cpu_s                      66          target 180
===============================  ==========  ===================================

The whole model bench took 443 CPU seconds in that run. The jitter row and its
stretch goal are met. The ring's own devices would give -107.3 dBc/Hz at
1 MHz, and its bias chain still gives 94.6 % of the ring's phase noise at
1 MHz, so the figure of merit stays under the 152 dB of the budget. The
filter's share is above its 2 ps because the re-centred ring's Kvco is about
2.5 times the plan's, which turns the resistors' noise into more phase noise.
The development run on the same ring with the first filter (18.7 k, 37.0 pF at
ss, pump code 3) gave 9.73 ps, of which 3.90 ps from the filter and 2.59 ps
from the pump.

Doubling the kick charge to 4 fC changed the sensitivity by under 0.2 %, 36
phases on ``ck`` alone instead of 12 gave an rms 1.6 % higher, and 32 bias
points instead of 16 moved the ring's own phase noise by under 0.1 dB (first
ring, earlier loop).

Low-pass on the ring's bias
---------------------------

Before the low-pass, the row was missed by the ring's bias, not by its core.
On the first ring, 99.8 % of the free-running phase noise at 1 MHz came from
the chain that sets the ring's current, referred to vctrl as 534 nV/sqrt(Hz)
at 0.931 V. Most of it was the ``ivco`` diode in the ring (434 nV/sqrt(Hz),
mostly flicker), the bias block's ``ivco`` output devices (170 nV/sqrt(Hz)
each) and the 15-times mirror (114 nV/sqrt(Hz)). That fixed part carried three
quarters of the ring's current with no filtering, and the mirrors of 15 and 12
multiplied the reference's noise by 180, so it modulated the frequency
directly. The loop removes it only below its 1.6 MHz bandwidth. The sign-off
run on the re-centred ring, before the low-pass, gave 36.0 ps.

The first attempts were made on a scratch copy of the first ring's ``vco``
netlist. Each ran
``python3 model/noise.py DIR --band 2 --vctrl 0.9307 --kvco 242.45e6`` with
``SIGNOFF_HEADER`` and ``SIGNOFF_NETLIST`` from ``signoff sim`` at ss, on a
provisional loop: band 2 and vctrl 0.931 V, where that ring reaches 800 MHz
at ss, Kvco 242 MHz/V from the loop bench's band search and tuning fit at ss,
Icp 31 uA and the nominal filter (16 k, 33 pF, 1.8 pF, 10 k, 0.5 pF). The
model bench's own loop at N = 16 (band 2, vctrl 0.948 V, Kvco 245 MHz/V,
22.8 uA and the filter it measured at ss) was run the same way through the
command line's options, except in the first row, which is the model bench's
own run. The scratch low-pass was a res_high_po_0p35 of 300 um into 70 by 70
um of cap_mim_m3_1, and the larger mirror put the ``ivco`` diode and the
mirror at W/L 8/4 instead of 2/1.

======================================  ===========  ===========  ===========  ========
ring bias (first ring, scratch)         provisional  model loop   ring_fom_db  corner
                                        jitter_ps    jitter_ps
======================================  ===========  ===========  ===========  ========
schematic as drawn                      36.6         42.4         132.7        1.04 MHz
low-pass on the 15-times mirror's gate  10.2         12.3         144.7        1.6 MHz
low-pass and the larger mirror          7.5          8.8          147.5        10 kHz
======================================  ===========  ===========  ===========  ========

The cell now carries the low-pass and the larger mirror on the re-centred ring
(``vco.rst``, Low-pass on the mirror gate), which gave 9.73 ps with the first filter. The
low-pass leaves the tuning path alone, because the V-to-I stage feeds the PMOS
mirror directly. In that run the bias chain refers to vctrl as 44 nV/sqrt(Hz)
at 1 MHz. The largest parts left are the 11-times NMOS mirror's own flicker
(31 nV/sqrt(Hz)), the PMOS mirror's diode (25), the filter resistor RF (12,
and 113 at 100 kHz, where its thermal noise is not yet rolled off) and the
degeneration (9). The low corner comes from RF's thermal noise, low-passed by
its own capacitor and counted as thermal noise. A lower RF with a larger CF at
the same corner would cut RF's share, at the cost of MIM area.

Failures and fixes
------------------

Kick into a port node went nowhere
    The first kick source named ``xvco.ck``. ``ck`` is a port of ``vco``, so
    that name made a new, unconnected node, and the kicks moved the ring by a
    few femtoseconds. Internal nodes take the ``xvco.`` path, and ports take the
    deck's net (``ring``). The code now checks every ring node against the
    ``vco`` subcircuit and stops when one is missing.

Kick response hidden in the ring's drift
    A polynomial fit of one run's edges left residuals of about 100 fs, as
    large as the smaller kicks' steps (60 fs and up), because the period
    drifts for hundreds of nanoseconds at ss. Two runs with opposite kicks
    cancel it.

Kick phases bunched up
    A ring at 797.7 MHz kicked on an 800 MHz schedule drifted a whole cycle
    over 36 kicks and left a quarter of the cycle unsampled, which the code
    refuses. The kicks now follow the period measured in a short first run.

Noise plots renumbered
    ``destroy`` of a noise run's plots made the next run reuse their names, so
    ``setplot noise3`` failed. Every analysis now keeps its plots.
