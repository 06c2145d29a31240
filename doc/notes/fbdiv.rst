Feedback divider
================

The divider is a Vaucher-style chain of four TSPC 2/3 cells (``div23``) behind
a clock input buffer, with one retime flip-flop on the output (``retime``).
``spice/fbdiv.spice`` joins them. With n4 high all four cells count and
N = 16 + 8 n3 + 4 n2 + 2 n1 + n0. With n4 low the last cell's ``mod_out`` is
forced high, so the third cell acts as the end of the chain and N = 8 + 4 n2 +
2 n1 + n0 (n3 must then be high). Ratios below 8 are not supported.

Each 2/3 cell holds three TSPC flip-flops on the rising edge of its input:
a toggle flop ``a`` whose output is the next cell's clock, a flop ``b`` that
delays ``a`` by one input cycle, and the end-of-cycle flop ``m``. In state
a = 0, b = 1 the cell swallows one input cycle when ``p`` and ``mod_in`` are
both high, and ``m`` goes high for exactly one input cycle at that same edge.
``mod_in`` and ``p`` therefore have two input cycles of setup. The tight path
is the swallow itself. After a swallow, ``b`` must fall and the three series
PMOS of the ``a`` flop's first stage must charge ``xa`` within the next low
phase of the input, or the cell swallows twice.

The first cell's ``m`` is already clocked by the input, so ``retime`` samples
it once more and stretches it with a second flop. The fb pulse is two input
cycles wide, and its rising edge is one flop and two gates after an input
edge, whatever the chain's own delay.

Each cell inserts its swallowed cycle after its own end-of-cycle pulse, so the
bits read during one output cycle set the length of the next. The last cell
decides first. Its ``mod_out`` rises about 12.4 input cycles before the first
cell's, the third cell's about 4.9 and the second cell's about 1.4, and fb
follows the first cell's ``mod_out`` by about 1.1 input cycles (ff, 2 GHz).
A ratio written just after an fb edge therefore sets the period that starts
at the next fb edge. n4 is different, because it forces ``mod3`` at once. It
changes the period in which it is written, and the period after a rising n4
still carries the phase in which the fourth cell ran free.

NMOS devices are ``nfet_01v8_lvt`` at L = 0.15 um. PMOS devices are
``pfet_01v8`` at L = 0.15 um, because ``pfet_01v8_lvt`` has no model below
L = 0.35 um and is slower at that length.

Every dynamic node that can float has a weak keeper. The third stage of each
flop (``a``, ``bb``, ``mb``) floats while ``in`` is low, and is held both
ways by a weak inverter pair at L = 1.5 um fed back from the next static node
(``ab``, ``b``, and a minimum inverter for ``mb``, because ``mod_out`` is
forced high in the last cell). The first and second stages float while ``in``
is high, and are held low by a keeper (W = 0.42 um, L = 0.5 um) gated by the
next stage and by ``in``, so it never fights the precharge. A second stage
that floats high leaks only through its pull-down gated by the first stage,
and that device is a regular-Vt ``nfet_01v8``. The reasons are in Keepers
against leakage and Speed with the re-centred ring below.

Ports
-----

=========  =========  ===================================================
cell       port       use
=========  =========  ===================================================
div23      in         clock, rising edge
div23      mod_in     from the next cell's ``mod_out``, high at the end
div23      p          divide by 3 once per chain cycle when high
div23      active     low forces ``mod_out`` high (range extension)
div23      out        clock to the next cell
div23      mod_out    to the previous cell's ``mod_in``
retime     in         divider input clock from the ring buffer
retime     d          first cell's ``mod_out``
retime     ck         buffered clock to the first cell
retime     fb         retimed and stretched output
=========  =========  ===================================================

Both cells end their port lists with vdd and vss.

Bench
-----

``benches/fbdiv.sp`` feeds the divider from ``vco`` and ``vcobuf`` at band 0
with vctrl 1.25 V and at band 15 with vctrl 0.45 V, through the filter's 10 k
R3 and with ivco from the bias block. The buffer outputs also carry the
divide-by-two clock load, and fb carries the detector and lock counter inputs.
The ratio bits come from DC sources through 2 k.

One transient a band covers every ratio, one fb period each. The control
section stops the run at each rising fb edge, writes the next ratio with
``alter`` and resumes, as the logic writes N in lock. The schedule is 8
twice from the chain's first fb edge, 10 to 15, then 8 and 16 around the
change of n4, 16 again and 17 to 20. Period q, from the q-th recorded fb edge
to the next, holds the ratio written one edge earlier. It is counted from the
clock edges between those two fb edges and must hold exactly N. The first
period, and the two periods next to a change of n4, are not counted, so every
ratio has exactly one counted period. The ring frequency is taken from the
clock edges after 5 ns. Power is the mean divider current over the counted
N = 16 period of the fast band, scaled to 800 MHz, since the divider's power
is dynamic.

At some corners the retime flop gives an fb pulse of its own at the first
clock edge after power-up, from its DC state (0.3 ns into the run at ff). It
is not a chain cycle, so an fb edge within four ring periods of the start is
skipped and the first recorded edge is the chain's own.

Each band starts with a short run up to the fourth rising clock edge, which
gives the ring period (the shorter of the last two) and sets the step limit
of the band's run to a fortieth of that period on the fast band and a 56th
on the slow band. At ff (2490 and 345 MHz) that is the 10 ps and 50 ps that ff
ran with before, and the slower corners get the same steps a
cycle instead of more. The run uses trap with ``trtol=20``.

Each wait for an fb edge gives up after 60 ns on the fast band and 600 ns on
the slow band, longer than any fb period there. A run that ends before the
schedule does (no fb edge, say) leaves the remaining ratios at -1, and they
count as errors. ngspice prints "Too many
iterations without convergence" at the first pause of each run. It is the
pause's return code, not a failed time point, and the run continues.

Results
-------

Run on the schematics of ``div23``, ``retime``, ``vco``, ``vcobuf`` and
``bias``. The tt row is ``signoff sim signoff/clockgen.toml fbdiv --corner
tt``. That command also starts the row divider_hot_low alongside, so the
other rows ran the same deck from a copy of the configuration that names it as
a bench of its own, with ``--corner ss``, ``--corner ff``, ``--corner ff --at
temp=125 --at vdd=1.71``, and the corners of ``benches/crossings.toml``. CPU
is the bench's own ``cpu_s``. Only the ff row ran the final deck. The others
ran it before the wait limit was added, which changes a run only where it gives
up, and the same ff run then took 396 s.

=======================================  ==========  ===========  ============  ================  =====
corner                                   band 0 MHz  band 15 MHz  ratio_errors  power at 800 MHz  CPU
=======================================  ==========  ===========  ============  ================  =====
tt                                       1980        251          0             0.42 mW           438 s
tt, 125 C, 1.71 V                        1679        250          0             0.40 mW           417 s
ss                                       1526        192          0             0.39 mW           408 s
ff                                       2494        345          0             0.46 mW           303 s
ff, 125 C, 1.71 V                        1844        328          0             0.41 mW           339 s
ss_cold (ss, -40 C, 1.71 V, high RC)     1838        166          0             0.36 mW           515 s
ff_hot_low (ff, 125 C, 1.71 V, low RC)   1844        328          0             0.41 mW           363 s
ss_low_rc (ss, 125 C, 1.71 V, low RC)    1638        282          0             0.39 mW           406 s
ff_high_rc (ff, -40 C, 1.89 V, high RC)  2208        230          0             0.46 mW           482 s
=======================================  ==========  ===========  ============  ================  =====

The ring frequencies are those of the ``vco`` schematic, measured by the bench
itself. The tt, 125 C, 1.71 V row is the row divider_hot_low, which ``signoff
sim`` ran alongside the tt run. Every ratio of both bands divides at every
corner and crossing that was run, the ring's fastest band at ff (2494 MHz)
included. The power sits well under the 1.4 mW
planned for the chain and retime together, because only the first cell and
the retime flops run at the input rate.

Each corner run took 5.0 to 8.6 CPU minutes, against 13.6 to 15.7 for the
first form of the bench and the 2.5 minutes it must come down to. The present
bench needs about 2 to 17 % fewer Newton iterations (Bench CPU below), so that
target is still not met. The present deck divided every ratio of both bands
at tt, ss, ff, ff at 125 C and 1.71 V, and tt at 125 C and 1.71 V.

Speed with the re-centred ring
------------------------------

The re-centred ring runs band 0 at 2494 MHz at ff and 1.25 V, where the first
ring ran at 1865 MHz, and the chain gave no fb edge there. A transient of the
ring-fed divider at N = 10 showed why. The first cell's ``m`` flop stuck
high, so ``mod0`` stayed high and fb had no edge. Its third stage ``mb`` is pulled
low for a moment at every rising edge, until ``ym`` has discharged, and it then
had too little of the high phase left to rise against its keeper, which holds
whatever state the minimum inverter saw last. Driven from a pulse through two
inverters at 2.5 GHz the same cells also failed (N = 8 gave no fb edge and
every odd ratio read N + 1). With the ``mb`` keeper removed N = 8 divided, but
the odd ratios still read N + 1. After a swallow the first cell's ``b`` fell
245 ps after the rising edge, when the input had already fallen, so the
swallow condition still held in the next low phase and the cell swallowed
twice.
The 2.5 GHz column of the keeper table below was taken at N = 10, where the
first cell never swallows.

Attempts, each in a scratch deck with renamed copies of the cells, at ff unless
noted. The pulse drive is a 30 ps source through 1 k and the two inverters of
``benches/drivers.spice``, into the divider and the divide-by-two load.

============================================  ======================  ============  ==================  ========
cells                                         drive, ratios           ratio errors  highest that works  CPU
============================================  ======================  ============  ==================  ========
as before (third-stage keepers L = 0.5)       ring 2494 MHz, N = 10   no fb edge    below 2494 MHz      43 s
as before                                     pulse 2.5 GHz, six      5             below 2.5 GHz       145 s
mb keeper removed                             pulse 2.5 GHz, six      4             below 2.5 GHz       140 s
third-stage keepers at L = 1.5                pulse 2.5 GHz, 8 11 17  0             2.5 GHz             53 s
same                                          pulse 2.8 GHz, 8 11 17  2 (11, 17)    below 2.8 GHz       55 s
and b path and xa stack widened (kept)        pulse 2.8 GHz, N = 11   0                                 23 s
same                                          pulse 3.0 GHz, six      0             3.0 GHz, top tried  142 s
same, ff, 125 C, 1.71 V                       ring 328 MHz, 8 17-20   0                                 330 s
same, ss (1.71 V, 125 C, high RC)             pulse 1.8 GHz, six      0             1.8 GHz (only run)  158 s
============================================  ======================  ============  ==================  ========

"six" is 8, 11, 15, 17, 19 and 20. The present bench, run on renamed copies
of the cells as before at ff, found the fast band's 12 errors again (no fb
edge, 373 s for the fast band alone, before the wait limit was added). In the kept cell ``bb`` rises through a
1.26 um PMOS and ``b`` is driven by a 1.26/0.84 um inverter, so ``b`` falls
135 ps after the rising edge at 2.8 GHz. The ``a`` flop's first-stage PMOS
that see ``a``, ``b`` and ``in`` are 1.68 um, so ``xa`` charges within the low
phase. Lengthening the third-stage keepers from 0.5 um to 1.5 um lets ``a``,
``bb`` and ``mb`` swing before the keeper turns. The keepers still hold the
slow cells at ff, 125 C and 1.71 V, where the bench divides every ratio
(Results).

Bench CPU
---------

The first form of this bench took 13.6 to 15.7 CPU minutes a corner. It
measured the ring in a probe run and then held each ratio for 3 N + 6 clock
cycles of a stepped PWL, at a step of a fiftieth of a cycle, which is about
1180 clock cycles a corner. The transistor chain costs about 0.6 s of CPU a
clock cycle on the fast band and about 1.2 s on the slow band at ff, where
every clock edge sets off about 20 internal edges and the truncation control
adds points at each of them, so the time goes with the number of clock
cycles.

We tried these, at ff:

=================================================================  ===========================================
change                                                             effect
=================================================================  ===========================================
``trtol=200`` (pulse drive, 345 MHz, N = 8 and 17)                 41 % fewer points, 10 iterations a point,
                                                                   CPU 11 % up, counts wrong (4, 12, 4 for 8)
``reltol=1e-3`` on top of ``trtol=20``                             counts wrong in the same way
Gear, ``trtol=50`` (same pulse case)                               counts right, CPU 7 % down
Gear, ``trtol=50``, ``bypass=1``, ring-fed band 0                  the ring ran at 2131 MHz instead of 2497 MHz
trap, ``trtol=20``, ``bypass=1``, ring-fed band 0                  CPU 35 % down, but the ring ran at 2108 MHz
                                                                   instead of 2493 MHz
step limit of a twentieth of a cycle, ring-fed band 15, 345 MHz    209 s against 163 s at a fiftieth (15700
                                                                   points at 6.8 iterations against 14400 at 5.4)
a register of XSPICE flip-flops clocked by fb                      every step held near 2.7 ps while digital
                                                                   instances were present, 8200 points against
                                                                   2150 in 15 ns
a control loop that stops at each fb edge (kept)                   one period a ratio, about 450 clock cycles
                                                                   a corner against 1180
=================================================================  ===========================================

So the bench keeps trap with ``trtol=20`` and the signoff reltol, and cuts
the clock cycles instead. One period a ratio is the least that counts every
ratio, 173 clock cycles a band.

Where a cycle's time goes
~~~~~~~~~~~~~~~~~~~~~~~~~

We ran the bench's circuit for 60 ns on band 15 and 20 ns on band 0 at ff,
once as it is and once with a 5 fF capacitor in place of the divider (scratch
decks with signoff's ngspice settings, N = 8):

==========================  ==========================  =================
run                         time points (rejected)      Newton iterations
==========================  ==========================  =================
band 15 (342 MHz)           1681 (397)                  10706
band 15, no divider         1475 (228)                  7427
band 0 (2489 MHz)           2198 (464)                  11592
band 0, no divider          2159 (388)                  10389
==========================  ==========================  =================

The ring sets the time points and the divider sets the cost of each. Without
the divider there are only 12 % fewer points on band 15 and 2 % fewer on band
0, but the load time of an iteration falls to a fifth (0.35 against 1.69 ms on
band 15), because the chain's 294 transistors are three quarters of those in
the deck. On band 0 the 10 ps limit sets nearly every step (44 points in
a 402 ps cycle). On band 15 about 45 % of the steps sit at the 50 ps limit, in
the long phases where only the ring moves, and the rest gather at the clock
edges, where the buffer and the chain's internal edges need steps of a few ps.
Each time point takes 4.4 to 5.2 Newton iterations.

Step limit from the ring period
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fixed limits of 10 and 50 ps were chosen at ff. At ss the rings run at
1524 and 190 MHz, so the same limits allowed 66 and 105 steps a cycle against
40 and 58 at ff. These scratch runs at ss show what a limit in proportion to the
period saves (Newton iterations, N = 8):

==============================  ============  ============  ======
run                             old limit     new limit     change
==============================  ============  ============  ======
band 0, 30 ns                   10 ps: 12265  16.5 ps: 8813  -28 %
band 15, 100 ns                 50 ps: 9745   95 ps: 8722    -10 %
==============================  ============  ============  ======

A longer limit still on band 15 (150 ps) gave only 5 % more, because the
truncation error at the edges then sets most steps. At ff a longer limit does
not pay on band 15 either (N = 8, 60 ns: 10706 iterations at 50 ps, 10836
at 57 ps, 11604 at 70 ps), which agrees with the twentieth of a cycle tried
before. The bench therefore keeps the ff steps a cycle at every corner,
a fortieth of the period on band 0 and a 56th on band 15, and finds the period
with a short run of four clock edges (about 1500 iterations a band).

Start of the run
~~~~~~~~~~~~~~~~

The first schedule did not count the first two periods, because the first fb
edge could be the retime flop's power-up pulse. With that pulse skipped by
time, only the period after the chain's first edge is left uncounted. Where
there is no such pulse that saves one period of 8. In the runs below the pulse
came only on one band at ff, and on band 0 at ss the run now ends at 157.3 ns
instead of 161.7 ns.

We also put an 8 in place of the second 15 at the change of n4, to shorten
that uncounted period. It saves nothing, because the period in which n4 rises
is set by the fourth cell's free-running phase. On band 0 at ss it ran 24
clock cycles with the 8 and 23 with the 15.

Before and after
~~~~~~~~~~~~~~~~

The before column is the bench as it was at the sign-off run of 2026-12-21,
the after column the present one, both on the same schematics. Figures and
CPU after are from ``signoff sim signoff/clockgen.toml fbdiv --corner tt``
and ``--corner ss``, ``--corner ff``, each with ``-j 1``. The ff command also
ran the ff, 125 C, 1.71 V point (divider_hot_low). The ss command ran the ss
deck twice, once under the name of that point (ss is already at 125 C and
1.71 V), and the second run was stopped. CPU before is from that sign-off
run. The Newton iterations of both forms, probe runs included, are from
scratch copies of the same decks with ``rusage`` added, which reproduced every
figure of the table.

=========================  ===============  ===============  ===============  ===============
figure                     tt               ss               ff               ff, 125 C, 1.71 V
=========================  ===============  ===============  ===============  ===============
ratio_errors               0 / 0            0 / 0            0 / 0            0 / 0
fin_b00_mhz                1976.9 / 1975.1  1524.4 / 1522.3  2489.9 / 2489.4  1841.7 / 1840.3
fin_b15_mhz                249.38 / 249.31  190.25 / 190.18  342.03 / 342.01  325.18 / 325.14
fbdiv_power_mw             0.4231 / 0.4227  0.3937 / 0.3947  0.4611 / 0.4606  0.4109 / 0.4118
iterations (thousands)     181.5 / 166.3    191.4 / 158.6    184.0 / 179.3    158.2 / 154.7
change of iterations       -8.4 %           -17.1 %          -2.6 %           -2.2 %
cpu_s                      418 / 342        426 / 372        415 / 454        274 / 397
=========================  ===============  ===============  ===============  ===============

The CPU seconds do not compare well. The machine ran five to seven other
simulations at the same time, and the same deck took 274 and 337 s at the
hot point in two runs before the change, so the iterations are the better
measure. The ring frequencies move by 0.14 % at most, from the longer steps
at ss and tt, and the divider power by 0.3 %. Every ratio still divides at
every corner run, and also at tt, 125 C and 1.71 V (405 s).

Together the four runs need 8 % fewer iterations, which would be about 23.5
CPU minutes against 25.6 at the load of the sign-off run. That is still far
from the 2 minutes a corner in the architecture, section Verification. Most of
the time is the slow band at every corner (two thirds of the iterations),
where each clock cycle takes some 500 iterations of a deck whose divider can't
be left out. A bench that meets the target needs a chain with fewer devices
evaluated at each point, or a different way to show every ratio on both bands.

Keepers against leakage
-----------------------

At ff, 125 C and 1.71 V the first chain divided N = 18 and 19 wrongly, with
periods alternating between 10 and 18 (and 11 and 19) at 412 MHz. The cause
is leakage in the slowest cells. There a ``pfet_01v8`` leaks about 175 nA/um at
full drain bias, so the nodes that TSPC leaves floating low drift up within
the long clock phases of the last two cells (10 to 30 ns at this input). In
that run the last cell's ``a``, ``xa`` and ``ya`` spent 42, 16 and 17 ns of
190 ns between 0.35 and 1.35 V, and so did the third cell's ``xm`` for 27 ns.
With the re-centred ring the slow band runs at 328 MHz there, and six ratios
divided wrongly.

We tried the keepers in a scratch deck of the divider alone, clocked through
two inverters at 300 MHz for the hot crossing and at 2.5 GHz at ff, -40 C and
1.89 V, where the re-centred ring's band 0 runs at 1.25 V:

=======================================  ================================  ==============
keepers                                  ff, 125 C, 1.71 V, 300 MHz        ff, 2.5 GHz
=======================================  ================================  ==============
none                                     N = 18 gives 10, N = 20 gives 12  divides
third stages only (a, bb, mb)            N = 16, 18, 20 give 8, 10, 12     divides
and the first stages low                 N = 17 gives 9, N = 20 gives 12   divides
and the second stages low                N = 17 gives 9                    divides
and the second stages high (PMOS)        every ratio divides               no fb output
the second stages high at L = 2 um       not run                           no fb output
second stages low, regular-Vt pull-down  every ratio divides               divides (kept)
=======================================  ================================  ==============

In the kept version, N = 19 read 11 in the third fb period after power-up and
19 in every later one, which we take to be the chain settling from its DC
state.

A PMOS that holds a second stage high fights that stage's pull-down at every
rising clock edge, and at 2.5 GHz the toggle loop no longer closes, even with
a keeper four times weaker. A second stage floats high only while the first
stage holds its pull-down off, so a regular-Vt device there cuts the leakage
by about two decades at a small cost in speed, and no high keeper is needed.
With all keepers, high ones included, the full bench at the crossing
(``signoff sim signoff/clockgen.toml fbdiv --corner ff --at temp=125 --at
vdd=1.71``) divided every ratio of both bands correctly, but at ff the fast
band (2494 MHz) gave no fb edge at all.

Before the ring existed the same bench ran from a pulse source through 1 k and
two inverters at 1.7 GHz and 400 MHz, with the swallow stack in its first
order (see below). At ss (1.71 V, 125 C) all 12 ratios
divided correctly at 1.7 GHz, which is faster than the ring's band 0 reaches at
ss, and the divider took 0.29 mW at 800 MHz.

Problems met
------------

Charge sharing in the swallow stack broke the slow band at ff. The first
ring-fed ff run (band 15, 445 MHz, -40 C) divided N = 14, 15, 18 and 19 wrongly
(14 gave 12). In the second cell the swallow stack under ``xa`` was ordered
b, p, mod_in from ``xa`` down. Its inner nodes charged to about 1.4 V while
``xa`` was high, and when b rose in a clock-high phase they lifted the floating
``xa`` from 0 to 0.6 V. With low-threshold devices at ff that half-opened the
stage 2 pull-down, ``ya`` sagged over the long clock-high phase and ``a``
toggled mid-cycle. The fast band hid it because the clock fell before ``ya``
had moved far. The stack is now p, mod_in, b from ``xa`` down. Its inner nodes
only charge while b is low and are discharged as b rises, and the case then
divided by 14.

Vectors made after one ``tran`` vanish with the next plot. The first
ring-fed run lost its threshold and frequency after the probe run and judged
nothing. Vectors that must outlive a run are now made before the first
analysis.

A period was counted against the wrong ratio. The control loop first assumed
that bits written at an fb edge set the period that starts there, and at the
slow band N = 15 read 31. Bits set the period after that, and the 31 was the
15 period into which n4 had been written. The schedule now runs 15 twice as
well as 16, and the periods next to a change of n4 are not counted.

A vector named like a saved node hides it. In the control loop ``vdd`` meant
the saved supply waveform once the run had started, and ``alter`` failed with
"too many args". The loop's own vectors now have names that no saved vector
has.
