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
gain runs measure the ring against the model's table (below), and at tt a run of the whole IP to
0.10 us gives power, its pll_core started from the open run's nodes as the ten-cycle run is. The
real-number model then runs the settling run's step, and ``model_error_pct`` is the largest
difference of the two per-cycle phase errors, as a share of the step.

Before that, the bench measures every block as the model bench does and picks the band with the
sequencer's search at vmid, so the model's parameter file and the preset come from this corner. The
ring is measured at 0.45 V and vmid in every band and over the whole window only in the band in use,
so the parameter file is partial and says so in its heading. The model's ring stops the run if a
partial band is read above its last point. The step run holds the band fixed, and at ff it printed
the same 149 step lines from the partial file as from the sign-off run's whole one.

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

The model's former detector waited for a fresh edge after the release, so it held dn for 18 ns
in the first cycle, its step response slipped a cycle, and ``model_match`` read 526, 607 and 519 %
at tt, ss and ff. It now keeps an edge seen during the hold as the cell does
(*Detector and charge pump: design notes*), and the sign-off run of 2026-12-21 (``make test`` on a clean clone at
ee14dfb, schematic) gives 2.1, 4.4 and 3.9 %.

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

The gain runs start from their own operating point without a kick, as the open run does. On the
ring before its off-plate holds, a kick of two ring nodes left the plates swinging between 0 and
1.17 V instead of -0.52 and 0.75 V, and the ring ran 2.4 % fast at tt. The bench also prints where
the loop's ring sits against the line through the two gain runs (``ring_gain_line_offset_pct``),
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
(``cycles_locked_offset_pct``).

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
    ring's phase and the reference placed from the open run's edges holds. The power run started its
    own ring from the operating point and met the open run's edges within 5 ps at tt only by chance.
    When the open run was shortened to 66 ns its first fb edge moved by 170 ps, the power run's fb
    then came 0.73 ns after the reference, and power read 8.879 mW instead of 8.845 mW. The power
    run's pll_core now starts from the open run's nodes as well.

Lock figure too weak
    A window from one fb edge to the next holds N ring edges even with the ring far off, so
    ``locked`` also needs the ring within 1 % of 800 MHz over the locked cycles.

Spur without the ring's kickback
    The settling run's behavioural ring does not load vtune. The spur is also taken from the
    ten-cycle run's vtune ripple over its locked cycles with the measured Kvco
    (beta = Kvco A / f_ref, spur = 20 log10(beta / 2)), and the row takes the worse of the two.

Run time
--------

The bench prints each run's CPU time (``*_cpu_s``), and the ngspice logs give the time points,
which are the firmer measure because a deck's CPU time moves by a third with the machine's load.
pll_core on transistors costs 1.2 to 1.7 CPU s a simulated nanosecond at its 25 ps step (50 steps a
ring period). We cut simulated time and time points only, and every tolerance stays as it was.

- The ring is measured at 0.45 V and vmid in every band (32 points instead of 48), and the band in
  use gets its whole table afterwards.
- At ff the settling run held 333 time points a reference cycle: about 135 at the reference and fb
  edges (detector, pump and reset), 60 at the reference's fall, 44 at fb's fall, and nearly all the
  rest from the 200 ps step cap. The cap is now 1 ns, because between edges nothing moves faster
  than R3 C3 (4 to 7 ns), and the truncation error sets the step there. In paired decks at ff the
  static phase error moved from 3.667 to 3.684 ps and no cycle's phase error by more than 4.9 ps.
- The open run lasts 66 ns instead of 70 ns. Its second whole fb edge comes by 61.7 ns and ends by
  64.3 ns at every corner, so the divider's delay and fb's high time come from the same cycles.
- The power run's pll_core starts from the open run's nodes where the ten-cycle run starts (40.2 ns
  at tt), so it covers 60 ns instead of 100 ns. The operating point under its 332 ``.ic`` lines took
  194 CPU s with gmin stepping and 96 s with source stepping alone, which the deck now uses. Three
  gmin steps failed, a start where ck crosses ckb was still in gmin stepping after 3 minutes, and
  setting the first divide-by-two stage from the open run's stand-in load too took 90 s against 66 s.
- Earlier cuts stay: the open run from 90 to 70 ns, the ten-cycle run's tail from 10 to 4 ns, and
  the settling run from 3.5 to 3.0 us, which leaves the static phase error about 2.5 ps low at ss.

Before is the bench of ee14dfb and after the one of e94c5d6, each pair run side by side with
``signoff sim signoff/clockgen.toml loop --corner C`` on 2026-12-21 (schematic, ``model_error_pct``
also from the model) on a machine that other designers' runs shared. CPU seconds, with ngspice's
time points in brackets:

=====================  ============  ============  ============  ============  ============  ============
run or figure          tt before     tt after      ss before     ss after      ff before     ff after
=====================  ============  ============  ============  ============  ============  ============
block measurements     73            55            82            61            92            71
model build and run    19            19            19            19            23            21
open                   71 (3080)     61 (2901)     66 (2947)     64 (2781)     86 (3209)     83 (3024)
settle                 103 (48854)   91 (38592)    99 (48370)    87 (37851)    109 (50006)   94 (39769)
cycles                 225 (9239)    214 (9239)    169 (8779)    175 (8783)    274 (9668)    270 (9684)
gain_low, gain_high    60 (2460)     56 (2459)     50 (2349)     48 (2348)     83 (2562)     87 (2569)
power                  288 (5359)    237 (3239)
whole bench            838           734           485           455           668           626
``locked``             1             1             1             1             1             1
``static_phase_ps``    8.28          8.25          30.68         30.63         3.67          3.68
``spur_dbc``           -60.0         -60.2         -63.1         -63.1         -64.5         -65.0
``model_error_pct``    2.12          2.01          4.42          4.47          3.89          3.94
ring table error (%)   0.33          0.34          0.35          0.35          0.12          0.11
ring gain error (%)    0.25          0.19          0.98          0.99          0.53          0.53
``power_mw``           8.845         8.850
=====================  ============  ============  ============  ============  ============  ============

The bench of ee14dfb gave the same figures as in the sign-off run, where eight benches at once
made it 1096, 680 and 889 s at tt, ss and ff. The band in use now gets its 1.25 V point in the deck
of its other points, sized from vhi's period instead of vmid's, so it has 48 steps a period instead
of 39 and reads 0.09 % higher at tt. The shorter open run starts its ring at another phase (its
first fb edge 170 ps earlier at tt), and the runs that start from its nodes move a little with it.

These attempts were not kept:

=============================================  ===========================================================
attempt                                        result
=============================================  ===========================================================
ring at vmid in the searched bands alone       the model's loader needs two points from 0.45 V in every band
settling ring and divider as one d_osc at f/N  50362 points against 50006 at ff, so the behavioural
                                               block's edges set no time points
gain runs from the open run's end, filter      the ring settles from 792.5 to 769.0 MHz over 15 ns, so the
moved to the new vctrl, window 3 to 13 ns      window drifts 0.52 % against 0.05 %
power run from the open run's nodes at 39 ns,  the last two cycles are 1.36 % apart, because the phase
to 80 ns                                       generator settles for about 20 ns from its start
=============================================  ===========================================================

Over 16 to 28 ns at ff that gain run read 769.05 MHz at 0.8854 V, against 769.92 MHz at 0.8871 V
from the operating point, the same within 0.01 % after the local gain, but it settled no sooner.

In these pairs the bench meets its 8 CPU minutes at ss (455 s), and stays over 12 at tt with the
power run (734 s) and 8 at ff (626 s). The sign-off run's load made the former bench 1.3 to 1.4
times slower than here, which would put this one over at every corner. What remains is what the
runs hold: the block measurements and the model's build, which the model bench makes too but
cannot pass on, the ten cycles with the divider's 294 transistors at every step, the open run up
to its second whole cycle, the two gain runs and the settling run's edges.

In the sign-off run of 2026-12-21 at 5e08f52 (``make test`` on a clean clone, eight benches at once) the bench took
925, 525 and 780 s at tt, ss and ff, over its targets at every corner, and the ten-cycle run alone
took 268, 211 and 380 s of it.
