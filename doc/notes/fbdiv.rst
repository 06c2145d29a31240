Feedback divider
================

The divider is a Vaucher chain of four TSPC 2/3 cells (``div23``) behind the clock buffer of a
retime flip-flop (``retime``), joined in ``spice/fbdiv.spice``. With n4 high all four cells count
and N = 16 + 8 n3 + 4 n2 + 2 n1 + n0. With n4 low the last cell's ``mod_out`` is forced high, the
third cell ends the chain and N = 8 + 4 n2 + 2 n1 + n0, which is the binary code of N with n3
high. Ratios below 8 are not supported.

Each cell holds three TSPC flip-flops on the rising edge of its input: a toggle flop ``a`` whose
output clocks the next cell, a flop ``b`` that delays ``a`` by one input cycle, and the
end-of-cycle flop ``m``. In state a = 0, b = 1 the cell swallows one input cycle when ``p`` and
``mod_in`` are both high, and ``m`` is high for exactly one input cycle from that edge, so
``mod_in`` and ``p`` have two input cycles of setup. The tight path is the swallow itself. After a
swallow, ``b`` must fall and the three series PMOS of the ``a`` flop's first stage must charge
``xa`` within the next low phase of the input, or the cell swallows twice. The first cell's ``m``
is already clocked by the input, so ``retime`` samples it once more and stretches it with a
second flop. The fb pulse is two input cycles wide, and its rising edge is one flop and two gates
after an input edge, whatever the chain's own delay.

Each cell inserts its swallowed cycle after its own end-of-cycle pulse, so the bits read during
one fb period set the length of the next. The last cell decides first. At ff and 2 GHz its
``mod_out`` rises about 12.4 input cycles before the first cell's, the third cell's about 4.9 and
the second cell's about 1.4, and fb follows by about 1.1 more. A ratio written just after an fb
edge therefore sets the period that starts at the next edge. n4 is the exception, because it
forces ``mod3`` at once. A falling n4 ends the period in which it is written at the third cell's
next end of cycle. A rising n4 makes the chain wait for the fourth cell, which ran free, so that
period or the next one runs long (24 input cycles where 8 or 16 had been written, in two tt runs).

NMOS devices are ``nfet_01v8_lvt`` at L = 0.15 um. PMOS devices are ``pfet_01v8`` at
L = 0.15 um, because ``pfet_01v8_lvt`` has no model below L = 0.35 um and is slower at that
length. Every dynamic node that can float has a weak keeper. The third stage of each flop (``a``,
``bb``, ``mb``) floats while ``in`` is low and is held both ways by a weak inverter pair at
L = 1.5 um fed back from the next static node (``ab``, ``b``, and a minimum inverter for ``mb``,
because ``mod_out`` is forced high in the last cell). The first and second stages float while
``in`` is high and are held low by a keeper (W = 0.42 um, L = 0.5 um) gated by the next stage and
by ``in``, so it never fights the precharge. A second stage that floats high leaks only through
its pull-down gated by the first stage, and that device is a regular-Vt ``nfet_01v8``.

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

``benches/fbdiv.sp`` feeds the divider from ``vco`` and ``vcobuf`` at band 0 with vctrl 1.25 V
(the fastest input the loop can give) and at band 15 with vctrl 0.45 V (the slowest), through the
filter's R3 and with ivco from the bias block. The buffer outputs also carry the phase
generator's first divide-by-two, fb carries the detector and lock counter inputs, and the ratio
bits come from DC sources through 2 k, as the register drives them.

Each band starts with a short run up to the fourth rising clock edge, stepped at 10 ps on band 0 and
50 ps on band 15. The shorter of the last two periods sets the step limit of the band's run, a 40th
of the period on both bands, so every corner gets the same steps a cycle. Then one transient runs
every ratio for one fb period. The control section stops the run at each rising fb edge, writes the
next ratio with ``alter`` and resumes, as the logic writes N in lock. The 4-cell ratios come first,
because a falling n4 costs only the short period 5.

=======  ===========================  ======================================================
period   ratio                        note
=======  ===========================  ======================================================
0        16                           set at power-up, from the chain's first fb edge
1 to 4   17, 18, 19, 20
5        16, not counted              n4 falls at its start, so it ends after 8 input cycles
6 to 12  8, 10, 11, 12, 13, 14, 15
=======  ===========================  ======================================================

A counted period, from one recorded fb edge to the next, must hold exactly its ratio in rising clock
edges, and a ratio whose period never came counts as an error. An fb edge within eight ring periods
of power-up is the retime flop's own pulse from its DC state at the first clock edge (0.3 ns into
the run at ff), so it is skipped. At tt on band 0 the operating point leaves every cell with a high
and m low, and the chain then misses the last cell's first end of cycle and gives its first fb edge
32 input cycles in. The deck holds the last cell's m flop high through the operating point (``.ic``
on its xm, ym and mb), the state just after that cell's end of cycle, so the first fb edge comes 15
to 19 input cycles in. Period 0 still runs from that edge to the next and is judged like the others.
Each wait for an fb edge gives up after 60 ns on band 0 and 600 ns on band 15, several times the
longest wait that can occur, so a divider that stops ends the run early with its missing ratios as
errors. The ring frequency is taken from the clock edges after 5 ns. Power is the mean divider
current over the N = 16 period of band 0, scaled to 800 MHz, since the divider's power is dynamic.
The "Too many iterations without convergence" that ngspice prints at the first pause of each run is
the pause's return code, not a failed time point.

Results and CPU
---------------

Every ratio divides at tt, ss and ff, at ff, 125 C, 1.71 V (the project row divider_hot_low) and at
tt, 125 C, 1.71 V, which ``signoff sim`` runs beside tt. The table comes from ``signoff sim
signoff/clockgen.toml fbdiv --corner tt`` (then ss and ff) on the schematics on 2026-12-21, with six
to eight other simulations on the machine. In the sign-off run of the same day the deck before the
start-up and step changes took 324, 309, 347 and 335 s, and simulated 105.7 and 868.9 ns at tt.

=====================  =======  =================  =======  =======  =================
figure                 tt       tt, 125 C, 1.71 V  ss       ff       ff, 125 C, 1.71 V
=====================  =======  =================  =======  =======  =================
ratio_errors           0        0                  0        0        0
fin_b00_mhz            2037.2   1739.1             1583.1   2544.7   1912.3
fin_b15_mhz            243.22   240.53             186.45   329.83   311.52
fbdiv_power_mw         0.4234   0.4005             0.3938   0.4601   0.4115
sim_b00_ns             97.8     114.0              125.9    78.3     103.2
sim_b15_ns             803.5    812.6              1048.3   592.5    627.4
cpu_s                  337      321                341      427      372
=====================  =======  =================  =======  =======  =================

The power sits well under the 1.4 mW planned for the chain and retime together, because only the
first cell and the retime flops run at the input rate.

We ran the present deck at three crossings (Crossing corners) on 2026-12-21 with ``signoff sim`` at
the corners of ``benches/crossings.toml``, the bench alone without its rows (ff_hot_low is the
corner of divider_hot_low). Every ratio divides at ss_low_rc (1716.6 and 278.98 MHz) and at
ff_high_rc (2219.7 and 215.30 MHz). At ss_cold band 0 runs at 1936.6 MHz, 5 % above the 1836.9 MHz
of the ring before its off-plate holds and wider supply mirror, and N = 15 reads 16 (ratio_errors =
1) with both the present deck and the one before it. Every fb edge there comes 384 ps after a clock
edge and 131 ps before the next, so the chain did run 16 input cycles with all three p bits high,
while N = 11, 13 and 14 and every ratio on band 15 divide. The cell was not changed here.

CPU moves with the load (427 s at ff, where the former deck took 347 s in the sign-off run with 7 %
more simulated time), so we compare decks by their Newton iterations. Copies of both decks with
``rusage`` after each transient ran side by side at tt, took 353 and 383 s and gave these counts
(former deck after the slash).

==============  ===============  ===============  ===============
run             accepted points  rejected points  iterations
==============  ===============  ===============  ===============
probe, band 0   289              8                1231
band 0          8406 / 9078      1242 / 1348      41896 / 45214
probe, band 15  326              39               1626 / 1625
band 15         13914 / 17194    3790 / 3955      91131 / 103723
total           22935 / 26887    5079 / 5350      135884 / 151793
==============  ===============  ===============  ===============

No time point failed to converge, since no step was cut by eight (ngspice's answer to a failed
Newton solve) in 20 ns of band 0 and 60 ns of band 15 at tt. Every rejection is on truncation error
(13 % of the attempts on band 0, 21 % on band 15), and four in five short steps on band 15 fall
where the clock has settled, so the chain's internal edges set them. An attempt takes 4.3 iterations
on band 0 and 5.1 on band 15, against the least of two. ngspice gives no count by node, and we did
not find which nodes take the extra corrections.

A clock cycle costs about 210 iterations on band 0 and 466 on band 15, so every ratio once on both
bands (173 cycles a band) is 117k iterations. The probes add 3k, and the start-up (15 to 19 cycles)
and the period after the falling n4 (8 cycles) about 16k. At 2.0 to 2.6 ms an iteration that floor
is 235 to 305 s, and the 3 CPU minutes of the architecture (section Verification) would take about
80k iterations, which only fewer ratios or bands or looser tolerances give. In the attempts a looser
step cost more iterations, and looser tolerances changed the counts or the ring or saved under 10 %.
In the sign-off run of 2026-12-21 at 5e08f52 (``make test`` on a clean clone, eight benches at once) the
bench took 229, 217 and 275 s at tt, ss and ff and 198 s at ff, 125 C and 1.71 V, so it stays over
its 180 s at every corner.

The bench can still fail. A copy of the deck with n0 held low through its 2 k (``rn0 0 n0 2k``), run
with ``signoff sim`` at tt on 2026-12-21, gave ratio_errors = 10. Every odd ratio read N - 1 on both
bands, and every even ratio read right, 16 in period 0 and 8 after the falling n4 included.

Failures and fixes
------------------

Charge sharing in the swallow stack broke the slow band at ff. The first ring-fed ff run (band
15, 445 MHz, -40 C) divided N = 14, 15, 18 and 19 wrongly (14 gave 12). The second cell's swallow
stack under ``xa`` was ordered b, p, mod_in from ``xa`` down. Its inner nodes charged to about
1.4 V while ``xa`` was high, and when b rose in a clock-high phase they lifted the floating ``xa``
to 0.6 V, which half-opened the stage 2 pull-down, so ``ya`` sagged and ``a`` toggled mid-cycle.
The stack is now p, mod_in, b from ``xa`` down, so its inner nodes only charge while b is low and
are discharged as b rises.

Leakage broke the slowest cells at ff, 125 C and 1.71 V. The first chain divided N = 18 and 19
wrongly there, with periods alternating between 10 and 18 (and 11 and 19) at 412 MHz. A
``pfet_01v8`` leaks about 175 nA/um at full drain bias, so the nodes that TSPC leaves floating
low drift up within the long clock phases of the last two cells (10 to 30 ns at that input). The
keepers above mended it, and the point is kept as the project row divider_hot_low. No PMOS keeper
holds a second stage high, because it fights that stage's pull-down at every rising edge and
stopped the toggle loop at 2.5 GHz. The regular-Vt pull-down cuts the leakage of a second stage
that floats high by about two decades instead.

The re-centred ring runs band 0 at 2494 MHz at ff, where the first ring ran at 1865 MHz, and the
chain gave no fb edge there. The first cell's ``m`` flop stuck high. Its third stage ``mb`` is
pulled low for a moment at every rising edge until ``ym`` has discharged, and then had too little
of the high phase left to rise against its keeper. With that keeper removed N = 8 divided, but
every odd ratio read N + 1, because ``b`` fell 245 ps after the rising edge of a swallow, when the
input had already fallen, so the cell swallowed twice. The third-stage keepers are now 1.5 um
long, so ``a``, ``bb`` and ``mb`` swing before the keeper turns. ``bb`` rises through a 1.26 um
PMOS and ``b`` is driven by a 1.26/0.84 um inverter (``b`` falls 135 ps after the edge at
2.8 GHz), and the ``a`` flop's first-stage PMOS that see ``a``, ``b`` and ``in`` are 1.68 um, so
``xa`` charges within the low phase.

The bench had faults of its own. Vectors made after one ``tran`` vanish with the next plot, so the
first ring-fed run judged nothing, and such vectors are now made before the first analysis. A period
was held against the wrong ratio (N = 15 read 31 on band 15) until the loop held each period against
the ratio written one edge earlier. A vector named like a saved node hides it (``alter`` failed with
"too many args" once ``vdd`` meant the saved supply), so the loop's own vectors have names that no
saved vector has.

Attempts
--------

We ran each attempt in a scratch deck with renamed copies of the cells or of the bench, at ff
unless noted. A pulse drive is a 30 ps source through 1 k and the two inverters of
``benches/drivers.spice``, "six" ratios are 8, 11, 15, 17, 19 and 20, and the last rows count the
ratio runs without the probes.

=============================================  ===============================  ========================================
attempt                                        run                              result
=============================================  ===============================  ========================================
no keepers                                     pulse 300 MHz, 125 C, 1.71 V     N = 18 gives 10, N = 20 gives 12
third-stage keepers only                       same                             N = 16, 18, 20 give 8, 10, 12
and first and second stages held low           same                             N = 17 gives 9
and second stages held high (PMOS)             same, and pulse 2.5 GHz          all divide at 300 MHz, no fb at 2.5 GHz
or a regular-Vt second-stage pull-down (kept)  same                             all divide at both
third-stage keepers at L = 0.5 um              ring 2494 MHz, N = 10            no fb edge
``mb`` keeper removed                          pulse 2.5 GHz, six               4 errors, odd ratios read N + 1
third-stage keepers at L = 1.5 um              pulse 2.5, 2.8 GHz, 8, 11, 17    0 errors, then 2 (11 and 17)
and ``b`` path and ``xa`` stack wider (kept)   pulse 2.8 GHz, then 3.0 GHz      0 errors at both
``trtol=200``, or ``reltol=1e-3``              pulse 345 MHz, N = 8 and 17      counts wrong (4, 12, 4 for 8)
Gear with ``trtol=50``                         same                             counts right, CPU 7 % down, not kept
``bypass=1``                                   ring-fed band 0                  ring at 2108 to 2131 MHz, not 2495
XSPICE flip-flops as the ratio register        15 ns                            steps near 2.7 ps, 8200 points
control loop, one fb period a ratio (kept)     every corner                     450 clock cycles a corner, not 1180
step limit in proportion to the period (kept)  ss, band 0 and band 15, N = 8    28 and 10 % fewer iterations
step limit of a 20th, 60th, 80th on band 0     tt, 25 ns, N = 16                11, 24, 60 % more iterations than 40th
step limit of a 100th on band 15               tt, 100 ns, N = 16               15 % more iterations than 56th
ring stand-in on band 15                       tt, 100 ns, N = 16               4 % more iterations, not kept
the period after a rising n4 counted           tt, band 0                       that period read 24 for 16
4-cell ratios first, first period skipped      tt, both bands                   158k iterations against 163k
4-cell ratios first, first period counted      tt, both bands (kept)            147k iterations
band 15 step a 40th (kept) or a 28th           tt, 60 ns, N = 16                5.3 % fewer, 0.8 % more than 56th
step limit of a 30th on band 0                 tt, 20 ns, N = 16                8.4 % more iterations than 40th
last cell's m flop high at power-up (kept)     tt band 0, ff band 15            first fb edge after 16 and 15, not 32
and the third cell's m flop high too           tt, band 0, 25 ns                an fb edge after 8, the next still at 16
=============================================  ===============================  ========================================
