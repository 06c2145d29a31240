Loop bring-up notes
===================

We closed the loop on behavioural blocks first (``benches/loop_bringup.sp``, with the stand-ins in
``spice/behavioural.spice``), at N = 16 and 800 MHz, and then put in the transistor cells one at a
time. Every run below was at tt on the schematics, 5 us at a 25 ps step. Each swap ran a copy of
``benches/loop_bringup.sp`` with the chosen instances renamed from the ``_b`` stand-ins to the cells,
and with the bias cell added once the pump was on transistors (it feeds icp). Those copies were
scratch files and are not committed, so the table records what they gave.

.. list-table::
   :header-rows: 1

   * - Transistor blocks
     - Result
   * - none
     - locks, vtune settles at 0.85 V, phase error 0 ps
   * - pfd
     - locks, phase error -2 ps
   * - pfd, cp, bias
     - locks, static phase error 31 ps, 6 minutes of CPU
   * - pfd, cp, lpf, bias
     - locks, static phase error 19 ps, 8 minutes of CPU
   * - pfd, cp, lpf, bias, vco, vcobuf
     - did not finish within 30 minutes
   * - all of pll_core
     - did not finish within 40 minutes

Loop too slow on transistors
----------------------------

With the ring on transistors the 5 us run did not finish. A 100 ns piece of the whole pll_core
(about 470 devices with the feedback divider and the phase generator's first stage as load) took
5938 time points and 63 s, so 5 us would take about 50 minutes a corner, beyond the 30 minutes
that the loop bench may take. The ring with a behavioural divider was slower still, because the
event bridges force extra points at every ring edge.

The loop bench therefore uses the two runs that the specification allows. The settling run keeps
the detector, pump, filter and bias on transistors and replaces ring and divider by a controlled
oscillator and a counter, fitted at the same corner to the transistor ring's tuning at five vctrl
points and to the transistor divider's delay. A second run holds pll_core wholly on transistors for
ten reference cycles from lock and checks the count and the sign of the correction. Each figure of
the loop bench says which run made it.

Phase step taken against the wrong divider
------------------------------------------

The first settling run started 8.6 ns off instead of 2 ns, because the reference was placed
against the transistor divider's edges while the behavioural counter starts at another phase. The
step is now placed against the behavioural ring and divider's own open-loop edges.

Divider start-up pulled vtune down
----------------------------------

In the first transistor cycles run the divider gave two feedback edges 10 ns apart at power-up,
before the first reference edge. The detector held dn for 30 ns and vtune fell by 125 mV, so the
loop was far from lock and only ten feedback edges came in the run. The reference now follows
every open-loop feedback edge from power-up, including the short first cycle, and then runs on at
50 MHz, so the detector sees a reference edge just ahead of every feedback edge.

Detector flop set at the operating point
----------------------------------------

The first transistor cycles run with the following reference still went the wrong way. The
operating point left the detector's dn flop set, so the first reference edge only cleared it, every
later feedback edge was paired with the next reference edge, and dn was held for about 18 ns a cycle
while vtune fell. The settling run, with both flops set at its operating point, lost its first
feedback edge in the same way. The first loop cleared both flops with ``.ic``. The detector now has
a reset input (``rst``, joined to its own delayed reset in a NAND), which the sequencer holds high
from any restart until the loop closes. Every loop run drives it from a source through a kit driver,
high at the operating point and released 1 ns before the detector's first input edge, and no run
sets a detector node with ``.ic`` any more. With it the settling run at tt gave a static phase error
of 13.3 ps (``signoff sim signoff/clockgen.toml loop --corner tt``, schematic, 2026-12-20).

Transistor ring "faster" in the loop
------------------------------------

The first loop reported that in the ten-cycle run the transistor ring ran about 0.75 % faster than
in the open-loop run at the same vtune. We looked at it in three ways at tt and ss on the
schematic:

- A 300 ns run of the ring, its buffer and its loads with vtune held by a source drifts by only
  0.09 % after the first 14 ns (578.46 to 578.97 MHz in band 8 at 0.85 V, tt).
- The same run with vtune fed through the filter's R3 and C3 from a held vctrl, so that the ring's
  kickback stays on vtune, gives the same frequency to 0.03 %.
- In the first loop's ten-cycle run at tt the ring ran at 800.3 to 801.2 MHz, as in the open-loop
  run (800.9 to 801.8 MHz). What differed was the phase: the first feedback edge came 630 ps
  earlier than in the open-loop run, before any pump current flowed.

So the ring was not faster. A ring started from its operating point grows out of numerical noise,
and two decks that differ anywhere give it a different starting phase. The reference, placed
against the open-loop run's edges, then sat 630 ps off at tt and, once the checked cycles began at
the divider's short first cycle, several nanoseconds off at ss, where a trial run with the reference
at the settled phase lost the count (cycles_count_min = 8). The open-loop run is now the same
pll_core deck as the ten-cycle run, with the detector held in reset and the reference held low, so
both start the ring alike. In the ten-cycle run at ss the first error is then 482 ps for a reference
placed 500 ps early plus the 43 ps static error, and the ring runs 0.24 % above 800 MHz over the
locked cycles, which is how far the preset vctrl from a 14 ns tuning run misses (``signoff sim
signoff/clockgen.toml loop --corner ss``, schematic, 2026-12-20).

Reference spur with the transistor ring
---------------------------------------

The settling run's behavioural ring does not load vtune, so its spur leaves out the transistor
ring's kickback. The ten-cycle run now holds the reference at the settled phase for its first five
cycles and only then moves it 500 ps early for the correction check. The spur is taken from the
fundamental of vtune's ripple over the four locked cycles after the first, with the measured local
Kvco (beta = Kvco A / f_ref, spur = 20 log10(beta / 2)), and the settling run's spur is taken the same
way from its last 20 cycles. The row takes the worse of the two. At ss they are -92.8 dBc (settling
run) and -92.5 dBc (ten-cycle run).

Run time
--------

The settling run keeps the behavioural ring's edges digital up to the divider (``ringdiv_b``), so
only fb is an analog clock, and it runs 3.5 us (the loop is within 50 ps of its final phase after
0.9 us at tt and 1.1 us at ss). The whole IP's power run is made at tt alone and lasts 0.10 us.
Every run saves only the vectors it writes.

We cut the bench's CPU time in these ways, each checked against the figures below:

- The block runs give every band three tuning points (the window's ends and vmid), which is all
  the band search needs. The chosen band then gets the model bench's whole table in a short deck
  (``ring_band``). This is 52 ring points at tt in place of 112.
- The ``delay`` run is left out. The open-loop run already measures the divider delay at N = 16
  with the real loads, and the model's parameter file takes that figure.
- The settling run's largest step is 200 ps in place of 50 ps. Its time points are set by the
  detector's and pump's edges, so it took 52822 points at ss in place of 100123, and the per-cycle
  phase error moved by 1.1 ps at most.
- The open-loop, ten-cycle and power runs use trtol = 20, as the ring and divider decks already
  do. At ss the open loop took 3788 points in place of 4492 and the ten-cycle run 10742 in place
  of 13966, and a trial of the open loop moved the ring's edges by 10 ps over 45 cycles.
- The ten-cycle run stops 10 ns after its last window in place of 30 ns.
- Up to the detector's release the ten-cycle run is the open-loop run, with the same circuit,
  supplies and quiet reference. It now starts from the open run's node voltages at the last time
  point half a nanosecond before the release (every node but the supplies' and the devices' own
  body nodes, through ``.ic``), so it simulates 212 ns in place of 252 ns. At tt its eleven
  feedback edges fell within 1.8 ps of those of the run from power-up (run ``loop_tt2`` against a
  rerun of the former bench).
- A largest step of 500 ps in the settling run was tried and left out. It took 45206 points at tt
  in place of 54571 and moved the static phase error by 0.04 ps, but the points it saved were the
  cheap ones between edges: the same deck took 190 CPU seconds against 187 and 190 s at 200 ps at
  tt, and 193 s against 202 s at ff, run back to back.
- The power run stops at 0.10 us (see the power table below).

CPU seconds of each run, from ``cpu_s`` and the ``*_cpu_s`` figures. Before is the sign-off run of
2026-12-20 at tt (eight simulations at a time) and a rerun at ss of the same commit
(``signoff sim signoff/clockgen.toml loop --corner ss``, run ``loop_ss0``). After is runs
``loop_tt2`` and ``loop_ss2`` of the present bench. The machine was shared with other simulations
throughout, so the same deck's CPU time moved from run to run. The block runs took 71 s in run
``loop_tt1`` and 111 s in ``loop_tt2``, and ``cycles`` took 252 s in run ``loop_ss1`` and 278 s in
``loop_ss2``, which simulates 8 % less. The time points above are the firmer measure.

.. list-table::
   :header-rows: 1

   * - run
     - tt before
     - tt after
     - ss before
     - ss after
   * - block runs (ring, ring_band, pump, pfd, force, filter, delay)
     - 205
     - 111
     - 190
     - 79
   * - model build and step run
     - 36
     - 44
     - 41
     - 48
   * - open
     - 154
     - 119
     - 112
     - 78
   * - behavioural
     - 1
     - 1
     - 1
     - 1
   * - settle
     - 270
     - 175
     - 267
     - 165
   * - cycles
     - 500
     - 293
     - 338
     - 278
   * - power
     - 1007
     - 638
     -
     -
   * - whole bench (``cpu_s``)
     - 2173
     - 1382
     - 948
     - 649

The bench is still over its target of 9 CPU minutes a corner, at 23.0 minutes at tt, 10.8 at ss
and 13.9 at ff (run ``loop_ff2``, against 19.4 in the sign-off run).
The power run of the whole IP and the ten-cycle run of pll_core are most of it, and both are set
by the transistor ring's edges (about 45 time points a nanosecond at 20 to 30 ms a point).

Figures of the same runs, schematic, with the model row from the model and the schematic:

.. list-table::
   :header-rows: 1

   * - figure
     - tt before
     - tt after
     - ss before
     - ss after
   * - ``band``
     - 4
     - 4
     - 2
     - 2
   * - ``preset_vctrl_v``
     - 0.7782
     - 0.7787
     - 0.7023
     - 0.7026
   * - ``divider_delay_ps``
     - 263.6
     - 266.8
     - 350.4
     - 349.9
   * - ``settle_locked``
     - 1
     - 1
     - 1
     - 1
   * - ``static_phase_ps``
     - 9.70
     - 9.74
     - 26.53
     - 26.53
   * - ``phase_wander_ps``
     - 0.35
     - 0.29
     - 0.81
     - 0.96
   * - ``settle_time_us``
     - 0.86
     - 0.86
     - 1.02
     - 1.06
   * - ``ring_mhz``
     - 800.00
     - 800.00
     - 800.00
     - 800.00
   * - ``spur_settle_dbc``
     - -87.0
     - -87.1
     - -86.4
     - -86.4
   * - ``cycles_spur_dbc``
     - -63.7
     - -64.6
     - -62.0
     - -62.3
   * - ``spur_dbc``
     - -63.7
     - -64.6
     - -62.0
     - -62.3
   * - ``cycles_count_min``
     - 16
     - 16
     - 16
     - 16
   * - ``cycles_count_max``
     - 16
     - 16
     - 16
     - 16
   * - ``cycles_correction_ok``
     - 1
     - 1
     - 1
     - 1
   * - ``cycles_mean_error_ps``
     - 457
     - 451
     - 734
     - 733
   * - ``cycles_locked_offset_pct``
     - -0.26
     - -0.26
     - -0.58
     - -0.57
   * - ``cycles_vtune_change_mv``
     - 7.9
     - 9.6
     - 15.0
     - 16.2
   * - ``locked``
     - 1
     - 1
     - 1
     - 1
   * - ``power_mw``
     - 8.72
     - 8.73
     -
     -
   * - ``model_error_pct``
     - 17.3
     - 6.4
     - 23.2
     - 7.3

The figures move by a few picoseconds and under 1 dB, which is how far trtol = 20
shifts the transistor runs' edges, except ``model_error_pct``, which the model's own fix moved
(doc/notes/model.rst, Agreement with the transistor loop). ``cycles_vtune_change_mv`` is read at
the end of the ten-cycle run, which is now 20 ns earlier.

Power of the whole IP at tt in each reference period of run
``loop_tt1`` (mW):

.. list-table::
   :header-rows: 1

   * - from (ns)
     - 0
     - 20
     - 40
     - 60
     - 80
     - 100
     - 120
     - 140
     - 160
     - 180
   * - power (mW)
     - 7.86
     - 8.19
     - 8.50
     - 8.67
     - 8.74
     - 8.76
     - 8.75
     - 8.73
     - 8.72
     - 8.71

The row's figure, the mean over 100 to 200 ns, is 8.73 mW. The mean over 80 to 140 ns is 8.75 mW,
so a 0.14 us run moves the figure by 0.02 mW against a limit of 16 mW and saves about 30 % of
the power run. The bench then ran 0.14 us and averaged the last three reference periods. The
power still falls by about 0.15 % a period at 200 ns, so neither length is fully settled.

The bench now runs 0.10 us and averages the last reference period, 80 to 100 ns, which is the
first period that lies within 0.5 % of the period before it. The bench fails when the two differ
by more. In the sign-off run's waveform the periods from 60 ns read 8.724 and 8.741 mW, against
8.744 mW for 80 to 140 ns. Run ``loop_tt2`` of the present bench gave 8.741 mW in 316 CPU seconds,
against 8.744 mW in 429 s for a rerun of the former bench on the same machine.

Long first cycle at ff
----------------------

With the re-centred ring the divider's first cycle at ff is long, not short: in the open-loop run
the feedback edges fall at 2.2, 40.4, 60.4 and 80.4 ns. The ten-cycle check skipped only short
start-up cycles, so it counted the 38 ns cycle as one of the ten and read 30 ring edges there, and
the sign-off run of 2026-12-20 gave locked = 0 at ff while every later window held 16. The check
now starts after the last start-up cycle that is more than a quarter of a reference period away
from 20 ns, long or short. A rerun of the loop bench alone at ff with that change (``signoff sim
signoff/clockgen.toml loop --corner ff``, schematic, 2026-12-20) gave locked = 1, 16 ring edges in
each of the ten cycles, a static phase error of 4.2 ps, a spur of -73.0 dBc and a model error of
11.1 %, in 18.3 CPU minutes.

Start-up runt at ff
-------------------

With trtol = 20, the ten-cycle run at ff (run ``loop_ff1``) read a spur of -26.8 dBc and a ring
15 % fast over its locked cycles, while the count and the sign of the correction still passed.
At ff the divider's first output pulse at 2.2 ns is a runt that reaches 1.2 V for under 250 ps.
The reference followed it, as it follows every open-loop edge, and the detector, released at
1.2 ns, set up on the reference edge but its dn flop missed the runt. Up stayed on for 35 ns
until the next feedback edge, and vctrl rose from 0.94 V to 1.24 V. The ten-cycle and power runs
now hold the detector in reset until 1 ns before the first whole cycle, as the sequencer holds it
until the loop closes, so no start-up pulse reaches it. At tt and ss the first open-loop cycle is
already whole, and nothing changes there.
A rerun at ff with this change (``signoff sim signoff/clockgen.toml loop --corner ff``, run
``loop_ff2``, schematic) locked with 16 ring edges in each of the ten cycles, a static phase error
of 4.2 ps, a spur of -82.5 dBc and a ring 0.04 % below 800 MHz over the locked cycles.

That run showed the lock figure was too weak, because a window from one feedback edge to the
next holds N ring edges even with the ring far off. ``locked`` now also needs the ring within
1 % of its target over the locked cycles (``cycles_locked_offset_pct``). In the sign-off run of
2026-12-21 (schematic, 6.4 k filter) it read -0.27, -0.60 and -0.03 % at tt, ss and ff. The
ten-cycle run starts at the preset vctrl rather than the settled one, which is what moves it at ss.
