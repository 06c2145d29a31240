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
``mod_in`` and ``p`` therefore have two input cycles of setup, and the only
one-cycle path is the toggle loop through ``a`` itself.

The first cell's ``m`` is already clocked by the input, so ``retime`` samples
it once more and stretches it with a second flop. The fb pulse is two input
cycles wide (1.2 ns at 1.7 GHz), and its rising edge is one flop and two gates
after an input edge, whatever the chain's own delay.

NMOS devices are ``nfet_01v8_lvt`` at L = 0.15 um. PMOS devices are
``pfet_01v8`` at L = 0.15 um, because ``pfet_01v8_lvt`` has no model below
L = 0.35 um and is slower at that length.

Every dynamic node that can float low has a weak keeper (W = 0.42 um,
L = 0.5 um). The third stage of each flop (``a``, ``bb``, ``mb``) floats while
``in`` is low, and is held both ways by a weak inverter pair fed back from the
next static node (``ab``, ``b``, and a minimum inverter for ``mb``, because
``mod_out`` is forced high in the last cell). The first and second stages
float while ``in`` is high, and are held low by a keeper gated by the next
stage and by ``in``, so it never fights the precharge. A second stage that
floats high leaks only through its pull-down gated by the first stage, and
that device is a regular-Vt ``nfet_01v8``. The reason is in Keepers against
leakage below.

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
divide-by-two clock load. A short run first measures the ring frequency. A
single run for each band then steps the ratio bits, as the register would
write them, through 8 and 10 to 20, holding each ratio for 3 N + 6 clock
cycles. The step is a fiftieth of a clock cycle. For each ratio we skip the
first fb edge after the change and the fb period that follows it, then count
the clock edges of the next fb period, which must hold exactly N. Power is
taken over the N = 16 period of the fast band and scaled to 800 MHz, since
the divider's power is dynamic.

Results
-------

Run with ``signoff sim signoff/clockgen.toml fbdiv --corner CORNER`` on the
schematics of ``div23``, ``retime``, ``vco``, ``vcobuf`` and ``bias``, with the
keepers and the re-centred ring.

======================  ===========  ===========  ============  ================  ========
corner                  band 0 MHz   band 15 MHz  ratio_errors  power at 800 MHz  CPU
======================  ===========  ===========  ============  ================  ========
tt                      1977         251          0             0.41 mW           918 s
ss                      1521         191          0             0.38 mW           901 s
ff                      2494         345          12            not measured      1030 s
ff, 125 C, 1.71 V       1842         328          0             0.39 mW           898 s
ss, -40 C, 1.71 V       1833         none         24            not measured      255 s
======================  ===========  ===========  ============  ================  ========

The ring frequencies are those of the ``vco`` schematic, measured by the bench
itself. The crossing rows are ``benches/crossings.toml`` at ``ff_hot_low`` and
``ss_cold``. In the ``ss_cold`` run the fast band gave no fb edge at 1833 MHz,
and the slow band (166 MHz at 0.45 V) was judged not started because its probe
held only 20 ns. The probe now runs 40 ns after start-up, and that run has not
been repeated.

At ff and at ss, -40 C the fast band fails. The re-centred ring's band 0 runs at 2494 MHz at
1.25 V, where the first ring ran at 1865 MHz, and the chain gives no fb edge
for most ratios (the counts read 0, with 12 and 18 for N = 11 and 17). The
slow band divides every ratio. A scratch deck of the divider alone, clocked
through two inverters, divided N = 10 correctly at 2.5 GHz at ff with these
keepers, so the clock that ``vcobuf`` and the retimer's input buffer deliver
at that rate is the first suspect. This is open. Band 0 at 0.85 V, where the
band search counts, runs at 2040 MHz at ff.

The power sits well under the 1.4 mW planned for the chain and retime
together, because only the first cell and the retime flops run at the input
rate, and it is taken at the fast band's N = 16 period, scaled to 800 MHz.

The first chain, before the keepers and with the first ring, gave no error at
tt, ss and ff in about 10 CPU minutes a corner (band 0 at 1477, 1161 and 1865
MHz, band 15 at 322, 244 and 445 MHz, 0.31, 0.29 and 0.34 mW).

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

The bench was too slow for its budget. The first form ran 24 separate
transients and took about 10 CPU minutes a corner. The present form steps the
ratio within one run a band. We first counted two periods right after the
first fb edge that followed a change, and at tt that read 11 for N = 12 and 23
for N = 16, because the retimer's latency lets a change reach the period after
that edge too. Skipping that period costs N cycles a ratio. A looser reltol
(1e-3) cut the time points by 2.5 times, but then the edge counts were
nonsense at every corner, so the bench keeps the sign-off's reltol with
trtol = 20. The transistor chain needs about five Newton iterations a time
point at any step we tried (a fiftieth or a twentieth of a cycle gave the same
73757 points at tt, 300 MHz), so the bench stays far over the 1.5 CPU minutes
we aimed for.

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

Counting edges in a control loop was too slow. A ``while`` loop over every
sample took 11 s of a 34 s case. The bench now finds edges with vector
operations and gets the fb edge positions from ``sortorder``, which takes well
under a second.

A correct case was counted as an error. The number of fb edges, computed as
the mean of a 0/1 vector times its length, came out just under 4 for N = 15 at
ss and 400 MHz, so the case failed the ``nfb >= 4`` test. Every count is now
rounded to the nearest integer.

Vectors made after one ``tran`` vanish with the next plot. The first
ring-fed run lost its threshold and frequency after the probe run and judged
nothing. Vectors that must outlive a run are now made before the first
analysis.

The slow band's probe window was too short. A 10 ns window holds only three
edges at 350 MHz, so the probe reported no clock. It now runs for 30 ns after
start-up.

The bench is slow. At a fiftieth of a cycle the step control still added
points on every internal edge of the chain, about 69 points a cycle with 12 %
rejected. With ``trtol=20`` the step is set by the fiftieth-of-a-cycle limit
(about 62 points a cycle) and a case runs about 20 % faster. Even so, the 24
ratio runs on about 330 transistors take about 10 minutes a corner, against the
5 minutes we aimed for.
