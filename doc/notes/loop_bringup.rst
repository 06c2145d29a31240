Loop bench notes
================

The loop bench (``benches/loop.py``) closes pll_core at N = 16 and 800 MHz from a preset band
and vctrl. Wholly on transistors a settling run needs about 50 CPU minutes a corner, so the bench
uses the two runs that the specification allows, and every figure names the run that made it.

- The settling run keeps the detector, pump, filter and bias on transistors. The ring and divider
  are one behavioural block (``ringdiv_b`` in ``spice/behavioural.spice``), fitted at the same
  corner to the transistor ring's tuning at five vctrl points, to the divider's delay and to the
  length of its fb pulse. It runs 3.0 us from a 2 ns phase step, and the static phase error is the
  mean over its last 20 cycles.
- The ten-cycle run holds pll_core wholly on transistors for ten reference cycles from lock, with
  the reference at the settled phase for five cycles and then 500 ps early. It checks that every
  cycle holds 16 ring edges and that the pump pushes the right way.

Four more runs serve these two. The open run is pll_core on transistors with the detector held in
reset and the reference quiet. It gives the feedback edges that the later reference follows, the
divider's delay, fb's high time, and the node voltages from which the ten-cycle run starts. Two
gain runs measure the ring against the model's table (below), and at tt a 0.10 us run of the whole
IP gives power. The real-number model then runs the settling run's step, and ``model_error_pct``
is the largest difference of the two per-cycle phase errors, as a share of the step.

Before that, the bench measures every block as the model bench does and picks the band with the
sequencer's search at vmid, so the model's parameter file and the preset come from this corner.

Detector release
----------------

In the product the sequencer holds the detector's ``rst`` until the loop closes and releases it
from one of its own flip-flops, clocked by the reference. Synthesis maps ``pfd_rst`` (set at
reset) to ``sky130_fd_sc_hd__dfstp_1``, so ``rst`` falls that flop's clock-to-output delay after a
reference edge. The bench takes the delay from the kit's Liberty for each corner, Q falling after
CLK rising, at a clock slew of 0.1 ns and a load of 5 fF (the detector's gate and a short wire).
The kit has no view at 1.71 V and 125 C, so ss uses the slowest one it has.

======  ============================  =============  ==================================
corner  Liberty                       delay (ns)     measured in the runs (ps)
======  ============================  =============  ==================================
tt      ``tt_025C_1v80``              0.377          381 (settling), 381 (ten cycles)
ss      ``ss_100C_1v60``              0.734          733 (settling), 732 (ten cycles)
ff      ``ff_n40C_1v95``              0.241          249 (settling), 249 (ten cycles)
======  ============================  =============  ==================================

The bench's ``rst`` source passes through the same kit driver as the reference, so its fall is
placed the delay after the reference source's edge, and both runs print what they got
(``settle_release_delay_ps``, ``cycles_release_delay_ps``).

The cell's arm latches keep a reference or fb edge that came during the hold as long as that input
is still high. We therefore put the step with the reference leading fb by 2 ns. At the release the
reference is high and fb is low at every corner (the delay is at most 0.73 ns, and fb's pulse of
the cycle before ended over 15 ns earlier), so up sets at once and lasts until fb arrives. The first cycle
then carries 2 ns less the release delay, and the loop reads the step with the right sign. The other
way round (fb leading by 2 ns) both inputs can be high at the release and fb's pulse is only 2.6 ns
long, so at ss the first cycle would depend on a few tens of picoseconds.

The ten-cycle and power runs release ``rst`` after the reference edge of the first whole cycle,
where fb lies within 25 ps of the reference. Both inputs are then high, both flops set and
clear at once, and the loop carries on from lock. The model's step mode now holds its detector,
lines the reference up with fb, step included, and releases it the measured delay after a
reference edge. Its first error is taken at that edge, as in the settling run.

The model's former detector waited for a fresh edge after the release, so in the first cycle it
set dn on fb and held it for 18 ns until the next reference edge. Its step response then slipped a
cycle, and ``model_match`` read 526, 607 and 519 % at tt, ss and ff. The detector now keeps an edge
seen during the hold as the cell does (``doc/notes/pfd_cp.rst``), and the sign-off run of 2026-12-21
(``make test`` on a clean clone at ee14dfb, schematic) gives ``model_error_pct`` of 2.1, 4.4 and
3.9 %, against 5.5 and 6.9 % at tt and ss for the former bench, which released the detector before
the first edge.

Ring against the model's table
------------------------------

The settling run's ring is built from the same table as the model's, so the phase-step
comparison cannot see an error in the table. Two figures hold the transistor ring to it, both
against the table as the model reads it (straight between measured points).

- ``ring_table_error_pct``: the ring's frequency from the ten-cycle run's fb period over its locked
  cycles, times N, against the table at the mean vctrl of those cycles. The table's axis is the
  voltage ahead of R3, which is why vctrl is used. In the loop vtune sits 0.01 to 0.17 mV under it.
- ``ring_gain_error_pct``: pll_core on transistors, open, loaded as in the loop, at the locked vctrl
  plus and minus 50 mV for 28 ns each. The ring's frequency over 16 to 28 ns in each, and the mean
  vctrl there, give a secant gain, which is held to the table's secant over the same voltages. Each
  run must hold its frequency within 0.05 % between the two halves of the window.

The gain runs start from their own operating point without a kick, as the open run does. In a
scratch run at tt a kick of two ring nodes left the band bank's off plates swinging between 0 and
1.17 V instead of -0.52 and 0.75 V, and the ring ran 2.4 % faster at the same vctrl. That run
was on the ring before its off-plate holds, whose plates had no DC path, so their charge depended
on how the run started. The bench also prints where the
loop's own ring sits against the line through the two gain runs (``ring_gain_line_offset_pct``),
which shows such a jump.

Figures of the sign-off run of 2026-12-21 (``make test`` on a clean clone at ee14dfb, schematic,
the ring with its off-plate holds and 400/1 supply mirror):

======  ====  ===========  ==========  ==========  ======  ==========  ==========  ======  ======
corner  band  locked (V)   fb x N      table       error   gain runs   table       error   line
                           (MHz)       (MHz)       (%)     (MHz/V)     (MHz/V)     (%)     (%)
======  ====  ===========  ==========  ==========  ======  ==========  ==========  ======  ======
tt      4     0.7775       797.22      799.88      -0.33   651.2       652.8       -0.25   0.09
ss      3     0.9300       796.58      799.40      -0.35   518.8       523.9       -0.98   0.24
ff      8     0.9371       798.73      799.70      -0.12   569.3       566.3       0.53    0.04
======  ====  ===========  ==========  ==========  ======  ==========  ==========  ======  ======

The last column is ``ring_gain_line_offset_pct``. The ring in the loop runs 0.1 to 0.4 % under the
table, which is also how far the ten-cycle run's ring misses 800 MHz at the preset vctrl
(``cycles_locked_offset_pct``). Development runs on the ring before its holds gave -0.20, -0.57
and 0.05 % and -0.86, 0.45 and 0.46 %.

Bring-up
--------

We closed the loop on behavioural blocks first (``benches/loop_bringup.sp``), at N = 16 and
800 MHz, and put in the transistor cells one at a time, 5 us at a 25 ps step at tt. The copies with
the cells swapped in were scratch files.

=======================================  =========================================================
transistor blocks                        result
=======================================  =========================================================
none                                     locks, vtune 0.85 V, phase error 0 ps
pfd                                      locks, -2 ps
pfd, cp, bias                            locks, 31 ps, 6 CPU minutes
pfd, cp, lpf, bias                       locks, 19 ps, 8 CPU minutes
pfd, cp, lpf, bias, vco, vcobuf          not finished in 30 minutes
all of pll_core                          not finished in 40 minutes
=======================================  =========================================================

Failures and fixes
------------------

Phase step against the wrong divider
    The first settling run started 8.6 ns off, because the reference was placed against the
    transistor divider's edges while the behavioural counter starts at another phase. The step is
    now placed against the behavioural block's own open-loop edges.

Divider start-up pulled vtune down
    The divider gives a short or long first cycle at power-up, and the detector held dn for 30 ns
    on it. The reference now follows every open-loop feedback edge, and the detector stays in
    reset until the first cycle after the last one that is more than a quarter period off 20 ns.

Detector flop set at the operating point
    The operating point left a detector flop set, so every later fb edge paired with the next
    reference edge. The detector got its ``rst`` input, and no run sets a detector node with
    ``.ic``.

Ring phase differs between decks
    A ring started from its operating point grows out of numerical noise, and two decks that differ
    anywhere start it at another phase (630 ps apart at tt). The ten-cycle run therefore starts from
    the open run's nodes a nanosecond before its first checked reference edge, so both share the
    ring's phase and the reference placed from the open run's edges holds.

Lock figure too weak
    A window from one fb edge to the next holds N ring edges even with the ring far off, so
    ``locked`` also needs the ring within 1 % of 800 MHz over the locked cycles.

Spur without the ring's kickback
    The settling run's behavioural ring does not load vtune. The spur is also taken from the
    ten-cycle run's vtune ripple over its locked cycles with the measured Kvco
    (beta = Kvco A / f_ref, spur = 20 log10(beta / 2)), and the row takes the worse of the two.

Run time
--------

The bench prints each run's CPU time (``*_cpu_s``), and the ngspice logs give the time points. The
machine was loaded with other simulations throughout, so one deck's CPU time moved by up to 30 %
between runs (the power run took 262 s and 322 s for 5354 and 5358 points), and the time points
are the firmer measure.

The cuts shorten simulated time only.

- The open run lasts 70 ns instead of 90 ns. The divider's first fb edge comes at 41.6, 42.0 and
  40.4 ns at tt, ss and ff (at ff after a runt at 2.2 ns), and the start check now needs one whole
  cycle after it, not two.
- The settling run lasts 3.0 us instead of 3.5 us. With the reference leading, the phase error
  approaches its static value from below, and at ss it still rises at the end (17.9 ps over the last
  20 cycles up to 2.5 us, 22.3 ps up to 3.0 us). An exponential through the last three half
  microseconds puts the 3.0 us figure about 2.5 ps low at ss, 0.5 ps at tt and 0.2 ps at ff.
- The ten-cycle run ends 4 ns after its eleventh fb edge instead of 10 ns.
- The power run stays at 0.10 us. An 80 ns run averaged over 60 to 80 ns read 8.814 mW with
  8.772 mW in the cycle before, 0.48 % apart against the 0.5 % the bench holds it to, which is too
  close to stand.

CPU seconds of each run, with ngspice's time points in brackets. Before is the bench of commit
c94a5a7 and after the present one, each run once a corner with ``signoff sim signoff/clockgen.toml
loop --corner C`` on 2026-12-21 (schematic).

====================  ============  ============  ============  ============  ============  ============
run                   tt before     tt after      ss before     ss after      ff before     ff after
====================  ============  ============  ============  ============  ============  ============
block measurements    101           93            85            104           111           98
model build and run   24            28            20            29            29            26
open                  102 (3955)    88 (3076)     91 (3789)     84 (2947)     151 (4131)    111 (3212)
settle                142 (54571)   169 (48898)   165 (54300)   162 (47862)   197 (55220)   173 (50155)
cycles                234 (9531)    267 (9243)    214 (9059)    199 (8778)    310 (9986)    293 (9678)
gain_low, gain_high   none          73 (2464)     none          64 (2352)     none          101 (2567)
power                 262 (5354)    322 (5358)    none          none          none          none
whole bench           866           1041          576           642           800           803
====================  ============  ============  ============  ============  ============  ============

The two gain runs are new, and the cuts pay for them and little more. The bench therefore stays over
its targets of 12 CPU minutes at tt with the power run and 8 at ss and ff. What remains is set by
what the runs hold: about 100 s of block measurements, which the model bench makes too but cannot
pass on because benches share no results, 200 to 290 s for the ten cycles at 25 ps steps (50 a ring
period) with the divider's 294 transistors evaluated at every step, 140 to 170 s for the settling
run, and 260 to 340 s for the power run.

Figures of the same runs (``model_error_pct`` from the model and the schematic):

============================  =========  =========  =========  =========  =========  =========
figure                        tt before  tt after   ss before  ss after   ff before  ff after
============================  =========  =========  =========  =========  =========  =========
``locked``                    1          1          1          1          1          1
``static_phase_ps``           9.37       8.66       27.28      22.28      4.06       4.10
``settle_time_us``            1.30       1.22       1.60       1.30       1.14       1.16
``spur_settle_dbc``           -94.5      -94.3      -92.7      -92.5      -96.1      -96.1
``cycles_spur_dbc``           -70.1      -63.8      -67.3      -61.1      -83.2      -86.2
``cycles_locked_offset_pct``  -0.27      -0.25      -0.60      -0.57      -0.03      -0.03
``model_error_pct``           5.5        526        6.9        607        9.2        519
``power_mw``                  8.81       8.82
``ring_table_error_pct``                 0.20                  0.57                  0.05
``ring_gain_error_pct``                  0.86                  0.45                  0.46
============================  =========  =========  =========  =========  =========  =========

``static_phase_ps`` moved with the step's direction and the shorter settling run (above), and
``model_error_pct`` with the release and the former model detector (Detector release; the sign-off
run with the present detector gives 2.1, 4.4 and 3.9 %). ``cycles_spur_dbc`` is 6 dB worse at tt and
ss because the reference now follows the open run's edges to 70 ns and then runs at 50 MHz one cycle
earlier. The ring at the preset vctrl runs 0.25 % slow at tt, so the phase error in the ten-cycle run
reaches 62 ps at its third edge instead of its fourth, inside the cycles that the spur is taken over.
