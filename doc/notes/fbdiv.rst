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
``alter`` and resumes, as the logic writes N in lock. The schedule is 8 three
times from power-up (the first fb edge may be the power-up glitch), 10 to 14,
15 and 16 twice each around the change of n4, then 17 to 20. Period q, from
the q-th recorded fb edge to the next, holds the ratio written one edge
earlier. It is counted from the clock edges between those two fb edges and
must hold exactly N. The first period, and the two periods next to a change
of n4, are not counted, so every ratio has exactly one counted period. The ring
frequency is taken from the clock edges after 5 ns. Power is the mean divider
current over the counted N = 16 period of the fast band, scaled to 800 MHz,
since the divider's power is dynamic. The step limit is 10 ps on the fast
band and 50 ps on the slow band, with trap and ``trtol=20``.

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

Each corner run takes 5.0 to 8.6 CPU minutes, against 13.6 to 15.7 for the
first form of the bench and the 2.5 minutes it must come down to. That target
is not met (Bench CPU below).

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
the clock cycles instead. At about 450 clock cycles and 0.6 to 1.2 s a cycle
it still needs 5.0 to 8.6 minutes a corner. One period a ratio is the least
that counts every ratio, so a bench of 2.5 minutes needs a cheaper clock cycle
(fewer devices evaluated at each point, or fewer points on the slow band) and
we have not found one that keeps the count right.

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
