Edge load and interpolator
==========================

The shifted clock ``clk_p`` is made from the I and Q outputs of ``iqdiv``.
``edgeload`` filters each of them into a near-sinusoidal differential edge,
``interp`` sums the two edges with signed 5-bit weights and amplifies the sum,
and an ``outbuf`` squares it up again. ``spice/phase_gen.spice`` joins these
with the dividers, the mux and the two output buffers.

The phase error of a Cartesian interpolator comes mostly from the shape of its
inputs. With the rounded cosine table, pure sinusoids give 0.57 degrees (the
rounding alone), a bare triangle 3.8 degrees, and a square through three equal
poles at 0.7 to 0.8 of the octave's lowest frequency 1.4 to 1.7 degrees over
the octave (a numerical sum of the ideal waveforms, not a simulation). The
edge load is built to give that third case in every octave.

Edge load
---------

Each channel has a hard-switched NMOS pair with a 70 uA tail, driven by ``i``
and ``ib`` (or ``q`` and ``qb``). Its drains work into 16 k to vdd and a
capacitor, which is the first pole. An NMOS follower and 36 k into a second
capacitor make the second pole, and a PMOS follower in its own well and 5.4 k
into the third capacitor, which includes the interpolator's input, make the
third. The followers keep the three poles from loading each other, and the
PMOS follower brings the level back up to about 1.25 V. The square at the
drains swings 1.1 V differential, and the edge at the output is about 0.2 V
peak to peak at 1.6 times the octave's lowest frequency.

Every pole has a fixed MIM capacitor and two switched ones, chosen by the load
code for the octave of the output divide. The first two poles sit at about 0.8
of the lowest frequency of the octave and the third, which carries the
interpolator's input, at about 0.55 (an AC run of the two cells at balance, tt).

The ``iedge`` pin's 10 uA feeds only a diode and one mirror of four units,
which sets 40 uA into the PMOS diode ``pbias``. A PMOS mirror on ``pbias``
sets 40 uA into the NMOS diode ``nbias``, also of four units. The tails hang
on ``nbias`` and the PMOS followers' loads on ``pbias``, at 10 uA a unit as
before. The tails' drains kick their shared gate line every time the pairs
switch, and on the pin's own diode that line took about 7 ns to recover, so
the edges' common mode kept drifting for about 30 ns after a start. On the
four-unit diodes it is back within a few nanoseconds.

.. list-table::
   :header-rows: 1

   * - load1 load0
     - divide
     - capacitance at each pole
   * - 01 (00 acts the same)
     - 2
     - fixed
   * - 10
     - 4
     - fixed + a (about twice)
   * - 11
     - 8
     - fixed + a + b (about four times)

.. list-table:: Ports of ``edgeload``
   :header-rows: 1

   * - port
     - direction
     - use
   * - i, ib, q, qb
     - in
     - full-swing I and Q from ``iqdiv``
   * - load0, load1
     - in
     - capacitor code
   * - iedge
     - in
     - 10 uA sourced into the pin
   * - tri_i, tri_ib, tri_q, tri_qb
     - out
     - differential edges
   * - vdd, vss
     - supply
     -

Interpolator
------------

``interp`` takes the edges through 0.4 pF MIM capacitors onto its own gate
bias (``vb``, about 1.0 V, through 19 k). We AC-couple here because the edge
load turns every DC error into a large offset against its small edge. A duty
error of 1 % in I gives 22 mV of differential DC at the edge, almost half of
its amplitude at the top of an octave, and would move the rising and falling
crossings of that channel apart by about 50 degrees. After the coupling capacitor a
duty error only delays that edge. The coupling time constant is about 8 ns, so
the high-pass corner (20 MHz) is a third of the lowest octave's lowest
frequency. Its phase lead is the same for I and Q and every code, and it raises
the third harmonic against the fundamental by under 5 %. The bias chain runs at 40 uA and
``vb`` carries 1 pF, so the gates' common mode settles within a few tens of
nanoseconds after power-up.

Each channel has 31 unit cells in binary groups of 1, 2, 4, 8 and 16. A unit
is an LVT pair with a 10 uA tail and 27 k of source degeneration in each leg,
so the pair stays linear over the edges' amplitude at 1.6 times the octave's
lowest frequency, where the phase is measured, and compresses only mildly at
the bottom of the octave. The pair
always conducts, so the load on the coupling capacitors does not change with
the code. Its drain currents are steered by the magnitude bit either to the
channel's summing lines or to a shared split node, whose two devices feed both
outputs equally. The sign bit drives a four-device commutator that swaps the
channel's summing lines onto the two 2.4 k load resistors. The total current
into the loads is therefore the same for every code, and so is the DC level.

Every group gets its own source resistor in a wider strip (0.35, 0.69, 1.41,
2.85 and 5.73 um) with its length trimmed so the value scales as 1/m, because
the kit's resistor ignores ``mult``. A small MIM capacitor across each source
resistor puts a zero near 1.5 GHz against the roll-off of the summing nodes.

The sum swings about 0.3 V peak to peak at 400 MHz, too little for
``outbuf``, whose delay then follows the slope of its input. Two LVT pairs
lift it, the first with a 100 uA tail and 9 k loads (level near 1.35 V), the
second with 200 uA and 7 k loads (level near 1.1 V at tt and 0.9 V at ss,
where the buffer is fastest). Together they give a gain of about 30 at
400 MHz at tt and 20 at ss (an AC run at balance), enough to limit at 1.6 times
an octave's lowest frequency and to give well over 400 mV peak to peak at the
top of the octave. Their delay depends on the amplitude, which is the same for
every code at one frequency, and on nothing that changes with the code.

The 62 unit tails and the two gain-stage tails share one gate line of about
4 pF. Fed from the pin's 10 uA diode it took about 25 ns to recover from the
kick that the tails' drains give it when the edges start. The pin now feeds
only a small input diode and the bias chain, and the shared gate has its own
diode at four units, fed with 40 uA by a PMOS mirror on the bias chain. The
gate then recovers in a few nanoseconds (a scratch transient at tt with
``trtol=50``, holding code 0, in which the gate was within 1 mV of its final
value 15 ns after the edges started), and it charges from power-up four
times faster.

.. list-table:: Ports of ``interp``
   :header-rows: 1

   * - port
     - direction
     - use
   * - tri_i, tri_ib, tri_q, tri_qb
     - in
     - edges from ``edgeload``
   * - wi0 to wi5, wq0 to wq5
     - in
     - weights, bit 5 is the sign (1 for negative), bits 4 to 0 the magnitude
   * - itail
     - in
     - 10 uA sourced into the pin
   * - out, outb
     - out
     - amplified differential output to ``outbuf``
   * - vdd, vss
     - supply
     -

The reset code table is 31 cos and 31 sin of the code's phase, rounded (code 1
is 30 and 6, code 3 is 26 and 17, code 4 is 22 and 22, code 8 is 0 and 31).

Power
-----

At tt, with I and Q held balanced, ``edgeload`` draws 0.48 mW and ``interp``
1.58 mW (a scratch operating-point run with a separate supply for each
cell, so the switching of the dividers and buffers is not in it). The edge load runs two 70 uA tails and eight 20 uA followers, the
interpolator 62 units of 10 uA, the two gain stages (100 and 200 uA) and a
40 uA bias chain. The second gain stage takes the interpolator above the
1.5 mW that the architecture (section Blocks) gives it. That run was made
before the tail reference was added, whose 40 uA adds about 0.07 mW at
1.8 V (computed, not simulated). The edge load's bias diodes at four units
add 70 uA, about 0.13 mW (computed), which takes the edge load to about
0.61 mW against the architecture's 0.5 mW.

Phase bench
-----------

``benches/phase.sp`` drives ``phase_gen`` from an 800 MHz ring-like clock (a
phase-driven source through 1 k into two kit inverters each side). The
stimulus, the code sequence and the instance are in
``benches/phase_stimulus.spice``, which the error-by-source bench shares.
There is one transient for each divide. A sample run (signoff sets
``MC_MM_SWITCH`` to 1, which the deck reads from the source ``vmm`` after an
operating point) makes only the two code sweeps:

#. Divide by 2 (400 MHz): settling with code 0, then the 32 codes in order.
#. Divide by 8 (100 MHz): settling, then the codes in strides of nine (0, 9,
   18, 27, 4 and so on).

A corner run adds 2.5 output periods with the last code held, where the duty
cycle of both outputs is measured, and steps the ring to 500, 750 and
1000 MHz for four output periods each. It also makes a third run, divide by 4
with code 5 after settling, for its duty and octave points.

.. list-table:: Settling before the sweep or the duty window (ns)
   :header-rows: 1

   * - run
     - divide 2
     - divide 8
     - divide 4
   * - drop within 15 mV of 0.1025 V (tt, and the samples at tt)
     - 40
     - 80
     - 30
   * - any other drop (0.163 V at ss, 0.070 V at ff)
     - 90
     - 130
     - 90

Each run starts from a state close to steady running, because the settling
otherwise costs more than the sweeps. The start has four parts:

#. The latches of ``iqdiv`` and both pre-dividers start at definite levels
   (``.ic``), and the ring source starts a quarter cycle in, where ``ck`` is
   high and ``ckb`` low. From the operating point alone the latches sat at
   their metastable midpoint and resolved in the first few nanoseconds with
   runt pulses, so the first output period carried an extra 2 to 3 ns of high
   time in I and Q.
#. ``i``, ``ib``, ``q`` and ``qb`` are held at half the supply for the
   operating point, as before, so the edge load starts balanced.
#. ``vb`` and the four interpolator gates are set (``.ic``) so that each
   coupling capacitor starts with the charge it holds in steady running. The
   gates start above ``vb`` by the drop of the edges' common mode once they
   switch, which is 0.10 V at tt, 0.16 V at ss and 0.07 V at ff. A 12.5 ns pilot transient
   at divide by 2 measures this drop at the start of every run of the deck,
   so samples and corners get their own. Each pair of gates also starts
   offset by the area that the square drive leaves behind when it starts
   from balance (about an eighth of a period for each channel): 21 mV on I
   and 16 mV on Q at divide by 2, 106 and 81 mV at divide by 8 and 55 mV on I
   at divide by 4. These offsets were fitted at tt on scratch copies of the
   deck, where the gates' differential settled within a millivolt two output
   periods after the start.
#. With mismatch, the edge load's pairs split their tails unevenly while
   they are held balanced, and the edges start with an offset that the
   running squares do not have (17 mV on I and 29 mV on Q in one draw at tt,
   against nothing at nominal). The squares' running mean is that of the two
   static states, so the deck takes one time step with I and Q held at each
   static level and adds the balanced state's difference from their mean to
   the gate offsets.

The offsets scale with the edge load's gain and the coupling time constant,
so they only fit near tt. At ss (with the drop at 0.163 V) the short settling
left the divide-by-8 sweep drifting: 3.72 degrees against 2.43 before, and a
duty cycle of 44.9 % at divide by 4 (``signoff sim`` at ss on a form of the
deck that settled 25, 50 and 30 ns at every corner). The deck
therefore takes the short settling only where the pilot's drop is within
15 mV of its value at tt, and otherwise settles as long as the table gives.
At ss with code 0 held, the phase came within 0.1 degree of its final value
after about 90 ns at divide by 2 and 100 ns at divide by 8, and the
divide-by-4 duty cycle came within 0.1 % after about 80 ns (long scratch
runs). The old bench's
60 ns at divide by 4 had not settled at ss either: its ``clk_p`` duty cycle
was still falling by 0.6 % every 5 ns when it was measured.

With mismatch the balanced start is the larger error. Sample 1 at tt starts
with 100 mV on the I gates, and without item 4 its 400 MHz sweep after 25 ns
gave 11.3 degrees against 3.96 with it. With item 4 and 25 ns, the first six
codes of sample 2 at divide by 2 still sat 0.3 to 0.5 degree off the copy
that settles 150 ns, so that sweep settles 40 ns at tt. After 50 ns the
divide-by-8 sweep of sample 2 was within 0.18 degree of the copy at every
code, but that of sample 1 was up to 1.0 degree off on its first six codes
(inl_100_deg 3.91 against 3.89), so that sweep settles 80 ns at tt.

Without the offsets the coupling network's differential mode (about 15 ns, the
0.4 pF capacitors against the 19 k bias resistors and the edge load's output
resistance) took about 100 ns to bring the divide-by-8 phase within 0.1
degree. With them, a scratch run at tt holding code 0 came within about 0.1
degree of its final phase 30 ns after the start at divide by 8 and 11 ns
after the start at divide by 2. The ff corner also settles long, because its
drop is outside the window, though it was not checked whether the short
settling would hold there.

The ring changes frequency through half an output period at the harmonic
mean of the old and the new frequency. A square wave whose period steps at
one point gains or loses net area, which the coupling capacitors turn into an
offset, and two half steps half a period apart cancel it for I and Q alike.
With a single step at a random point the octave points needed 6.5 periods, of
which the last three are judged. With the split steps four periods pass at
ss for every divide (a scratch run with code 0, in which every judged period
of ``clk_p`` was within 6 % of its nominal value).

The code steps a quarter output period after every rising zero crossing of
the interpolator's output, as the logic loads a new code in the shifted
clock's own domain. A count of those crossings (a clipped copy of the output
charging a capacitor, with only the charge of each rise kept, rounded and
delayed by an RC) indexes the code table. Every code therefore holds exactly
one rising edge, 0.75 period after the change, and the sweep needs 33 output
periods instead of the 48 a fixed 1.5-period hold took.

At divide by 8 the code leaps nine codes (101.25 degrees) at every step, which
visits all 32 codes once because 9 and 32 have no common factor. The new
code's rising crossing comes 0.28 period after the old one, so the sweep takes
10 output periods instead of the 17 of the earlier pairs (0, 16, 1, 17). The
code changes about 0.11 period after each crossing, once ``clk_p`` has risen,
and leaves 1.7 ns (about six sum-node time constants at 100 MHz) before the
next crossing. Every step is the same leap, so whatever is left of it shifts
every code alike and drops out with the mean. The count's RC does not settle
between crossings this close, so its constant is set to 0.097 period, which
gives the 0.11 period once the count runs steadily. At 400 MHz a step of this
kind leaves under three sum-node time constants, so that sweep stays in order.

``benches/phase_post.py`` decodes the weight bits from the raw file, so it
needs no timing from the deck. For every code it takes the last rising zero
crossing of the interpolator output in the code's window and the clk_p edge
that follows it. Swing and level come from the divide-by-2 sweep only, over
the last period of each code, because a strided window is shorter than a period. An
octave point counts as covered when both outputs swing from below 10 % to
above 90 % of vdd and every period of the last three is within 20 % of the
expected one.

Phase error by source
---------------------

``signoff sim benches/design.toml phase_sources --corner tt`` runs the
divide-by-2 sweep alone, saves the coupled edges, the sum and the output, and
``benches/phase_sources.py`` splits the error:

.. list-table::
   :header-rows: 1

   * - figure
     - what it is
   * - edge_harmonic_deg
     - the code table applied exactly to the I edge and to itself a quarter period
       later, so the edge's harmonics and the rounding alone
   * - edge_inl_deg
     - the code table applied exactly to the I and Q edges as they are
   * - iq_amp_err_pct, iq_skew_deg
     - I/Q amplitude and phase error of the edges' fundamentals
   * - sum_inl_deg
     - INL of the summing node's zero crossings
   * - slope_spread_pct
     - spread of the summing node's crossing slope over the codes
   * - gain_inl_deg
     - INL of the gain stages' output crossings
   * - clk_inl_deg, buffer_delay_spread_ps
     - INL of clk_p, and the spread of the buffer's delay over the codes
   * - out_offset_mv
     - largest offset of the output over the codes

It was run once, at tt on the design of attempt 2 (one gain stage, before the
sequencer counted the interpolator's own crossings), and not again on the
final design for lack of machine time. It gave 1.93 degrees from the edge
shape alone, 3.21 with the edges as they were (I and Q 3.5 % apart in
amplitude and 1.06 degrees in skew at code 0, where only I is selected),
1.73 at the sum, 1.67 after the gain stage and 1.52 at ``clk_p``. The
crossing slope spread 7.0 % over the codes and the buffer's delay 19.8 ps.
That the sum comes out better than the edges it is made of is the
code-dependent loading described under the design failures: the amplitude
difference between I and Q follows the code, so the exact table applied to
the edges of code 0 overstates it.

Results
-------

Figures of ``signoff sim signoff/clockgen.toml phase --corner CORNER --samples 0``
on the schematics (nominal, no mismatch), and the worst of the eight mismatch
samples of ``signoff sim signoff/clockgen.toml phase --corner tt --samples 8 -j 2``,
all with the edge load's four-unit bias diodes and the bench of the CPU section.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss
     - ff
     - tt, worst of 8 samples
   * - inl_400_deg
     - 4
     - 1.09
     - 1.11
     - 0.86
     - 8.44
   * - inl_100_deg
     - 4
     - 1.66
     - 2.06
     - 1.22
     - 7.90
   * - swing_var_db
     - 1.0
     - 0.42
     - 0.91
     - 0.30
     -
   * - dc_shift_mv
     - 30
     - 14.0
     - 8.9
     - 20.6
     -
   * - octave_gaps
     - 0
     - 0
     - 0
     - 0
     -
   * - duty_err_pct
     - 5
     - 3.40
     - 3.13
     - 3.99
     -
   * - cpu_s
     -
     - 847
     - 969
     - 1238
     - 456 to 584 a sample

The worst duty cycle is that of ``clk_p`` at 400 MHz (46.0 % at ff), and
``clk_i`` stays within 51.7 %. The eight samples gave 3.91 to 8.44 degrees at 400 MHz and 3.78 to 7.90 at 100 MHz, so both mismatch rows still fail. Sample 2 is the worst at both frequencies. These draws are not those of the sign-off run (12.43 and 7.05 at worst), because the edge load's two new bias devices take their own mismatch and shift every later draw. A sample run took 456 to 584 CPU seconds.

Phase error with mismatch
-------------------------

The error with mismatch comes from DC offsets behind the coupling capacitors,
so an operating point shows it without a transient. We ran the phase bench's
netlist with the sample's seed and took the DC difference of ``sum`` and
``sumb`` for each code with the edges at rest. In samples 1 to 6 of the
present design this offset, less its mean, follows the per-code error of the
400 MHz sweep with correlations of 0.92 to 0.99 at 786 to 1112 degrees a volt
(0.78 to 0.96 at 602 to 810 degrees a volt at 100 MHz). What it leaves,
which includes the nominal error, is at most 2.1 degrees at 400 MHz and 2.7
at 100 MHz.
Such an estimate costs about a minute a sample, so we used it to compare
designs, at 1050 degrees a volt where no transient of the sample was made.

Two parts of the offset turn with the code:

#. The unit pairs' offsets add to the sum in proportion to the weights, so
   they give one cycle over the 32 codes. The LVT pairs of 1 by 0.5 um have
   7.7 mV of threshold spread each (the kit's mismatch model), against an
   edge of about 0.1 V at the gates.
#. The split devices (4 by 0.15 um) carry the idle units' current, 180 to
   310 uA depending on the code, so their mismatch gives four cycles over the
   32 codes. In samples 1 and 2 of the present design this part was 4.3
   and 4.5 mV at the sum, against 3.9 and 1.7 mV for the pairs.

Larger unit pairs load the edge load's third pole and the coupling divider.
Pairs of regular NMOS, 4 by 0.5 um, cut the pairs' spread by 2.6 times, but an
AC run of the two cells at balance gave 0.36 times the gate amplitude at
400 MHz with the edge load unchanged. Scaling the third pole's resistor down,
its capacitors and switches up, the followers' current up and the coupling
capacitors to 0.8 pF brought the gate amplitude back to 0.69 times at
400 MHz and 1.26 times at 100 MHz. The estimates for these designs are in the
attempts below.

CPU
---

A time point of the phase bench costs about 16 ms at tt. It takes 5.8 Newton
iterations of about 2.8 ms, and three quarters of that is the evaluation of
the 340 transistors (ngspice's ``rusage`` on a 30 ns scratch run at divide
by 2). The step is set by the truncation error at the many fast edges of the
dividers, the mux and the buffers, not by the 25 ps largest step. The median
step was 13 ps, with 85 accepted points a nanosecond and 30 % of the tried
points rejected. The cost of a nanosecond is therefore nearly fixed, and what
we could cut was the simulated time.

We tried the solver's options on scratch copies of the deck at tt, divide
by 2, against 1.04 degrees for the same deck unchanged:

.. list-table::
   :header-rows: 1

   * - change
     - effect on the run
     - inl_400_deg
   * - ``.option klu``
     - the same 2558 points in 30 ns, no faster (factoring and solving are
       a fifth of the time)
     - not run
   * - largest step 50 ps
     - 2545 points in 30 ns
     - not run
   * - ``trtol=10``
     - about 10 % less CPU
     - 1.09
   * - ``trtol=20``
     - 37 % fewer points
     - 1.54
   * - ``trtol=50``
     - 48 % fewer points
     - 1.47
   * - ``trtol=20`` and ``bypass=1``
     - a quarter less device evaluation an iteration
     - 2.11
   * - one clock driver a side instead of two
     - 8 % fewer points
     - 1.04 (0.94 with two), and 1.70 at divide by 8 (1.69 with two)

The looser tolerances scatter the codes by about half a degree, a sixth of the
margin, so the deck keeps ngspice's defaults under signoff's
``reltol=1e-4``. An earlier round put in one clock driver a side, the stiffer
tail gate and the strided sweep at divide by 8, which took a sample run to
395 ns and a corner run to about 880 ns.

The cuts since then are in the simulated time. Each run now starts near
steady running (see Phase bench), the octave points last four periods
instead of 6.5, and the edge load's bias lines recover in a few nanoseconds.
The short settling applies at tt, which covers the tt corner run and all
eight mismatch samples.

.. list-table:: Simulated time of one run of the deck (ns)
   :header-rows: 1

   * - run
     - before
     - after
   * - tt corner
     - 880
     - 653 (pilot 12.5, divide 2 170, divide 8 362, divide 4 108)
   * - ss or ff corner
     - 880
     - 813 (pilot 12.5, divide 2 220, divide 8 412, divide 4 168)
   * - sample at tt
     - 395
     - 318 (pilot 12.5, divide 2 125, divide 8 180)

.. list-table:: CPU and accepted time points of ``signoff sim signoff/clockgen.toml phase``
   :header-rows: 1

   * - run
     - CPU before (s)
     - CPU after (s)
     - points before
     - points after
     - target (s)
   * - tt corner
     - 945
     - 847
     - 57487
     - 40045
     - 420
   * - ss corner
     - 780
     - 969
     - 49079
     - 45905
     - 420
   * - ff corner
     - 1006
     - 1238
     - 64279
     - 60461
     - 420
   * - one sample at tt
     - 461 to 554
     - 456 to 584
     - 27394 (sample 1)
     - 22267 (sample 1)
     - 180

The before columns are the sign-off run of 2026-12-21. The after columns are
our runs (tt, ss and ff with ``--samples 0``, the samples from ``--samples 8
-j 2``), made while two other benches shared the machine. The tt corner run
was made before the deck chose its settling by the pilot's drop and before it
added the edges' mismatch offset (item 4 of the start), and with 25 and 50 ns
before the sweeps instead of the 40 and 80 that the samples later showed to
be needed. The ss and ff runs were made before the mismatch offset, which is
zero without mismatch. The tt corner run inside the sample run, on the committed deck with 40, 80 and 30 ns, gave inl_400_deg 1.13, inl_100_deg 1.73, swing_var_db 0.42, dc_shift_mv 16.0, duty_err_pct 3.40 and no octave gap, in 810 CPU seconds and 43101 points. The whole phase bench
(three corners and eight samples) took 116.3 CPU minutes against 115.5 in
the sign-off run and the 45 it should take, so the targets are not met. It
simulated about a quarter fewer points, and each point cost about a third more
CPU time on the loaded machine.

The CPU time of a point moved with the machine's load: the tt corner run took
21 ms a point after against 16 ms in the sign-off run, on the same 8-core
machine shared with two other benches. The accepted points are the steadier
measure of the cut.

The sign-off run of 2026-12-21 on this design (``signoff run`` from a clean
clone, eight benches at a time) gave 955, 968 and 1304 CPU seconds for the tt,
ss and ff corner runs and 443 to 626 seconds a sample, 65.3 minutes for the
eight, so the bench took 119.1 CPU minutes. The figures were those of our runs:
inl_400_deg 1.13, 1.11 and 0.86, inl_100_deg 1.73, 2.06 and 1.22, and 8.44 and
7.90 in the worst sample. The ff run costs more than before because its
pilot's drop (0.070 V) lies outside the window of the short settling, so it
settles 90, 130 and 90 ns and also pays for the pilot.

Figures before and after the cut, each from ``signoff sim
signoff/clockgen.toml phase --corner CORNER --samples 0`` on the schematics.
The before column is the sign-off run of 2026-12-21 (the README), and the
after column includes the edge load's new bias diodes.

.. list-table:: Figures before and after, tt, ss and ff
   :header-rows: 1

   * - figure
     - limit
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - inl_400_deg
     - 4
     - 1.00
     - 1.09
     - 1.22
     - 1.11
     - 0.89
     - 0.86
   * - inl_100_deg
     - 4
     - 1.71
     - 1.66
     - 2.43
     - 2.06
     - 1.20
     - 1.22
   * - swing_var_db
     - 1.0
     - 0.42
     - 0.42
     - 0.95
     - 0.91
     - 0.28
     - 0.30
   * - dc_shift_mv
     - 30
     - 15.1
     - 14.0
     - 10.9
     - 8.9
     - 23.4
     - 20.6
   * - octave_gaps
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - duty_err_pct
     - 5
     - 3.47
     - 3.40
     - 3.18
     - 3.13
     - 4.03
     - 3.99

Every row stays met. Three figures grew, each by at most 3 % of its margin
(inl_400_deg at tt by 0.09 degree, inl_100_deg at ff by 0.02 degree and the
swing spread at ff by 0.015 dB). The others fell, most of all inl_100_deg at
ss (by 0.37 degree), the swing spread at ss (0.95 to 0.91 dB) and the level
spread at ff (by 2.8 mV). The copy that settles 150 ns gives 2.11 degrees for
inl_100_deg at ss, so that fall comes with the edge load's bias diodes and
not from the shorter settling.

The settling was checked against a copy of the deck that settles 150 ns at
every divide, run in the form of a sample run (the two sweeps only): at tt and
ss without mismatch, and for samples 1 and 2 at tt. The tt row is from the
deck's run with 25 and 50 ns, before the samples showed that they need 40 and
80 ns. The difference of each code's error from the deck's own
run is scattered with little trend through the sweep. It is of the size of
the measurement's own scatter: with code 0 held for 100 ns at tt, the phase
of ``clk_p`` moved by up to 0.17 degree from one edge to the next once it had
settled (a scratch run at divide by 2). The ss row at divide by 2 keeps a
trend of 0.19 degree, so that run is the least settled.

.. list-table:: Deck against the 150 ns copy, each code's error once the mean is removed (degrees)
   :header-rows: 1

   * - sweep and run
     - settling of the deck (ns)
     - largest difference
     - rms difference
     - trend through the sweep
     - error of the deck, copy
   * - divide 2, tt
     - 25
     - 0.24
     - 0.12
     - -0.08
     - 1.09, 1.04
   * - divide 8, tt
     - 50
     - 0.21
     - 0.06
     - 0.03
     - 1.66, 1.71
   * - divide 2, ss
     - 90
     - 0.57
     - 0.19
     - -0.19
     - 1.11, 1.12
   * - divide 8, ss
     - 130
     - 0.16
     - 0.07
     - 0.01
     - 2.06, 2.11
   * - divide 2, sample 1 at tt
     - 40
     - 0.45
     - 0.12
     - -0.12
     - 4.01, 4.00
   * - divide 8, sample 1 at tt
     - 80
     - 0.13
     - 0.05
     - 0.03
     - 3.84, 3.89
   * - divide 2, sample 2 at tt
     - 40
     - 0.25
     - 0.11
     - -0.12
     - 8.44, 8.49
   * - divide 8, sample 2 at tt
     - 80
     - 0.07
     - 0.03
     - 0.00
     - 7.90, 7.85

The last code of the strided sweep (code 23) is measured after the 2.5-period
hold in a corner run and right after its step in a sample run, which at ss
differs by 1.4 degrees; it is left out of the tt and ss divide-by-8 rows
above, whose copies ran in the form of a sample run. The
old bench measured it the same way.

Each code's error once the mean offset is removed, before and after, at tt
and ss (the same runs as the figures above).

.. csv-table:: Error of each code for inl_400_deg, divide by 2 (degrees)
   :header: "code", "tt before", "tt after", "ss before", "ss after"

   0, -0.55, -0.47, 0.58, 0.88
   1, -0.50, -0.42, -1.04, -1.11
   2, -0.01, -0.14, -1.22, -0.90
   3, -0.84, -0.70, 0.29, 0.15
   4, -0.15, -0.15, -0.35, 0.24
   5, 0.74, 0.73, 0.02, 0.63
   6, 0.91, 0.93, 0.04, 0.75
   7, 0.17, 0.32, -0.57, -0.23
   8, -0.28, -0.31, 0.51, 0.62
   9, -0.42, -0.47, -0.35, -0.13
   10, -0.43, -0.41, -0.51, -0.05
   11, -0.81, -0.73, 0.49, 0.57
   12, 0.07, 0.04, -0.09, 0.07
   13, 0.93, 1.09, 0.52, 0.54
   14, 1.00, 1.04, 0.83, 0.70
   15, 0.28, 0.09, -0.20, -0.46
   16, -0.42, -0.53, 0.50, 0.27
   17, -0.28, -0.36, -0.26, -0.25
   18, -0.35, -0.10, -0.46, -0.30
   19, -0.86, -1.02, 0.46, 0.16
   20, -0.08, -0.14, -0.29, -0.59
   21, 0.85, 0.81, -0.06, -0.01
   22, 0.80, 0.87, 0.26, 0.25
   23, 0.20, 0.39, -0.21, -0.57
   24, -0.23, -0.22, 0.96, 0.41
   25, -0.37, -0.55, -0.76, -0.89
   26, -0.12, -0.27, -0.45, -0.62
   27, -0.73, -0.66, 0.56, 0.08
   28, -0.12, -0.10, -0.18, -0.64
   29, 0.62, 0.49, 0.29, 0.18
   30, 0.84, 0.84, 0.81, 0.45
   31, 0.14, 0.11, -0.09, -0.20
   largest, 1.00, 1.09, 1.22, 1.11

.. csv-table:: Error of each code for inl_100_deg, divide by 8 (degrees)
   :header: "code", "tt before", "tt after", "ss before", "ss after"

   0, 1.31, 1.26, 2.43, 2.06
   1, 0.28, 0.21, -0.82, -0.64
   2, -0.70, -0.76, -1.90, -1.62
   3, -1.66, -1.66, -1.99, -1.80
   4, -1.05, -1.20, -0.80, -0.45
   5, 0.29, 0.32, 1.04, 0.89
   6, 0.30, 0.26, -0.13, 0.02
   7, 0.80, 0.83, -0.13, -0.11
   8, 1.02, 1.03, 0.26, 0.66
   9, 0.34, 0.18, -0.17, 0.44
   10, -0.61, -0.58, -1.31, -1.28
   11, -1.60, -1.59, -1.26, -1.15
   12, -0.76, -0.79, 0.48, 0.44
   13, 0.50, 0.50, 1.75, 1.93
   14, 0.46, 0.44, 1.03, 0.83
   15, 0.84, 0.89, 0.48, 0.36
   16, 1.21, 1.23, 0.65, 0.77
   17, 0.28, 0.27, -0.46, -0.41
   18, -0.58, -0.43, -0.72, -0.95
   19, -1.50, -1.52, -1.06, -1.15
   20, -0.77, -0.78, 0.54, 0.40
   21, 0.59, 0.61, 1.92, 1.82
   22, 0.43, 0.54, 1.01, 0.65
   23, 1.09, 1.09, 2.21, 1.73
   24, 1.11, 1.17, 0.69, 0.56
   25, 0.35, 0.36, -0.46, -0.44
   26, -0.61, -0.64, -1.80, -1.61
   27, -1.71, -1.63, -1.56, -1.93
   28, -0.99, -0.96, -0.29, -0.50
   29, 0.33, 0.33, 0.97, 0.95
   30, 0.25, 0.26, -0.21, -0.18
   31, 0.74, 0.74, -0.40, -0.30
   largest, 1.71, 1.66, 2.43, 2.06

Design attempts on the phase rows
---------------------------------

All runs are of the schematics, at the corner given, with the phase bench in the
form of its time (dev copies of the deck in a scratch folder for one divide).

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - corner
     - inl_400 / inl_100 (deg)
     - swing (dB), level (mV), duty (%)
     - octave points failing
   * - 0
     - first loop: triangle edges, triangle-law table, no gain stage
     - tt, ss, ff
     - 8.3 / 3.4 nominal, 22.7 / 16.4 worst of 8 samples at tt
     - 1.80, 2.4, 3.5 at tt; 10.2 % duty at ss
     - 1 at ss
   * - 1
     - three switched poles behind a steered driver (0.76, 0.69 and 0.67 of
       the octave's lowest frequency), rounded cosine table, 40 k
       degeneration, one gain stage (200 uA, 6 k), codes held 1.75 periods
     - tt, divide 2 only
     - 2.97 / not run
     - 0.84, 11, 6.3
     - divide 2 at 1000 MHz (0.30 V peak to peak at the buffer)
   * - 2
     - poles at 0.8, 27 k degeneration, 2.4 k sum loads, gain stage 9 k,
       40 uA gate bias chain, codes stepped from the clk_p count
     - tt; ss
     - tt 1.52 / 2.10 (chopped); ss 31 (the count double-stepped, see below)
     - tt 0.87, 13.6, 2.4
     - ss: divide 2 at 750 and 1000 MHz
   * - 3
     - two gain stages (100 uA 9 k, 200 uA 9 k), codes counted from the
       interpolator output
     - ss, divide 2 only
     - 4.62 / not run (the buffer's delay still drifting, see below)
     - 1.76, 29, 2.7
     - divide 2 at 750 and 1000 MHz
   * - 4
     - second stage at 7 k, 90 and 100 ns of settling
     - tt; ss, divide 2 only
     - tt 1.15; ss 1.94
     - tt 0.47, 15, 3.8; ss 0.92, 17, 3.5
     - tt 1000 MHz, ss 750 and 1000 MHz: a crossing lost after each ring
       frequency step, while the octave points lasted 4.5 periods
   * - 5
     - octave points 6.5 periods long (the design of attempt 4)
     - tt, ss, ff; 8 samples at tt
     - 1.15 / 1.70, 1.92 / 2.90, 0.94 / 1.27 nominal; worst of 8 samples
       7.83 / 5.11 (the sign-off run in the README)
     - tt 0.47, 15.2, 3.82; ss 0.92, 16.7, 3.05; ff 0.33, 22.8, 4.35
     - none
   * - 6
     - tail reference of its own at four units; bench with one clock driver a
       side, settling 80, 130 and 60 ns, divide 8 in strides of nine
     - tt, ss, ff; 8 samples at tt
     - 1.00 / 1.71, 1.22 / 2.43, 0.89 / 1.20 nominal; worst of 8 samples
       12.43 / 7.05
     - tt 0.42, 15.1, 3.47; ss 0.95, 10.9, 3.18; ff 0.28, 23.4, 4.03
     - none
   * - 7
     - split devices 16 by 0.5 um instead of 4 by 0.15 um (operating-point
       estimate on the design of attempt 6: each sample's change in offset,
       at its own fitted slope, added to its measured errors)
     - tt, samples 1 to 6 of attempt 6
     - 9.0, 3.8, 5.7, 5.3, 5.2 and 3.8 / 5.0, 3.1, 5.9, 4.2, 4.4 and 3.9
       (measured without the change 12.4, 7.5, 5.4, 6.1, 4.7 and 3.6 /
       7.1, 5.1, 5.9, 4.4, 4.0 and 3.6)
     - not run
     - not run
   * - 8
     - unit pairs of regular NMOS 4 by 0.5 um, coupling capacitors 0.8 pF,
       third-pole resistor 1.1 k with its capacitors and switches scaled,
       followers at three times the current (AC run and operating-point
       estimate)
     - tt, seeds 1 to 3
     - 400 MHz, offset part only, on three seeds of a scratch netlist whose
       draws differ from the sign-off samples: 6.6, 8.6 and 12.0 against
       7.9, 5.9 and 11.7 for attempt 6 (gate amplitude 0.69 times); with the
       split devices of attempt 7 as well, 4.5, 5.5 and 6.3
     - not run
     - not run
   * - 9
     - edge load's tails and followers on their own four-unit bias diodes
       (made for the bench's settling, not for the mismatch rows); bench
       with a settled start, settling 40, 80 and 30 ns at tt
     - tt, ss, ff; 8 samples at tt
     - 1.09 / 1.66, 1.11 / 2.06, 0.86 / 1.22 nominal; worst of 8 samples
       8.44 / 7.90
     - tt 0.42, 14.0, 3.40; ss 0.91, 8.9, 3.13; ff 0.30, 20.6, 3.99
     - none

Attempts 7 and 8 were not built into the cells, because neither brings the
worst of eight samples under 4 degrees once the nominal error is added, and
attempt 8 moves the edge load's third pole to 1.6 to 3.3 times each
octave's lowest frequency, whose effect on the nominal error was not run.
Reaching the rows needs the offset part at 400 MHz cut by about a further
2.5 times from attempt 8 with the split of attempt 7. Two ways are open:

#. Six times the pair area with the drive scaled along (about 1 mW more in
   the followers, coupling capacitors near 2 pF, and a ``vb`` replica of
   lower resistance so the common-mode mode does not slow the settling).
#. An amplifying third stage in the edge load ahead of the coupling
   capacitors, which remove its own offset, with the unit tails raised about
   threefold (about 1.1 mW) so the pairs stay linear over the larger edge.

Both fit within the 16 mW power row. The split devices of attempt 7 are cheap
and local, and they take out the four-cycle part, which was the larger one in
samples 1 and 2, so they belong in either.

Design failures
---------------

The kit resistor ignores ``mult``
   With ``mult=16`` on ``res_high_po`` the simulated value stays that of one
   resistor, while ``mult`` on a MOSFET does scale. The first cut used
   ``mult`` for the group resistors, so the large groups were almost
   undegenerated. Every group now has its own strip width and length.

Split tails put capacitance on the degeneration
   A resistor between the two sources with two half tails put the tail drains
   on the degeneration nodes, and the gain rose by 10 % from 0.5 to 1.5 GHz. A
   single tail on the common node fixed this.

The buffer turned slope into delay
   The first loop fed ``outbuf`` about 70 mV from the interpolator, and the
   triangle law changed the crossing slope 2:1 over the codes. The buffer's
   slope-dependent delay and its offset gave 8.3 degrees at 400 MHz nominal and
   22.7 degrees in the worst mismatch sample. The edges are now near-sinusoidal,
   the cosine table holds the slope within about 10 %, and the gain stages give
   the buffer over 1 V peak to peak.

The interpolator input loads the third pole
   With the coupling capacitor's bias resistor at 19 k, the capacitor is
   nearly a short at the edge frequencies, so the third pole sees the bias
   resistor and most of the gate load. The first sizes put that pole at 0.34
   of the octave's lowest frequency. The third resistor went from 20 k to
   5.4 k (measured with an AC run at balance, see the attempts).

A slow coupling constant hides a start-up kick
   The first loop's coupling took 44 ns, and the bench spent 250 to 300 ns
   charging it before each sweep. With the coupling at 8 ns and the edges
   starting balanced, the edges settle in a few periods. The settling was
   then set by the tails' shared gate, about 4 pF on the pin's 10 uA diode
   (about 25 ns): the tails' drains kick it when the edges start, the tail
   currents fall and the output level drifts by up to 100 mV at ss. The gate
   now has its own reference at four units. What is left at divide by 2 is a
   slower common-mode mode: the edge load's output level drops by about
   100 mV when the edges start (its followers rectify the large swing), the
   gates follow through the coupling capacitors and come back through the
   19 k resistors from ``vb``, whose replica has about 8.7 k of source
   resistance. That mode takes about 30 ns. With the tail gate held it moves
   the output's phase by only a picosecond or two at tt (a scratch run with a
   looser step, trtol=50), but at ss the swing still fell by 2 % through a
   sweep that started after 50 ns, so the divide-by-2 run settles 80 ns. A
   replica at a higher current and lower resistance would shorten it. At
   divide by 8 an
   offset in the output decays with about 20 ns (67 % duty cycle 45 ns after
   the start at ss), which sets the 130 ns of that run.

A ring frequency step loses a crossing
   The bench steps the ring frequency between octave points. The half period
   in which the step falls leaves a net area in the square drive, the coupling
   capacitors turn it into an offset of about a fifth of the top-of-octave
   amplitude, and one or two crossings are lost before it decays. Each octave
   point lasted 6.5 output periods and was judged on its last three. A ring
   in the loop changes frequency over microseconds and never steps. The bench
   now splits each step in two, half an output period apart, which leaves no
   net area, and four periods are enough.

The code count must follow the interpolator, not the buffer
   The first sequencer counted clk_p and changed the code a quarter period
   later. At ss the buffer's delay reached a quarter period, the change came
   at the sum's falling crossing, the output pulsed twice and the count
   stepped twice. It now counts the interpolator output's own crossings. Two
   faults on the way: the count's capacitor first shared its charge with the
   delay capacitor, so every rise counted a half, and a bare capacitor driven
   through ``ddt`` rang under the trapezoidal rule and added counts. An XSPICE
   counter counted correctly but its events cut the time step and doubled the
   run time.

Code-dependent edge loading
   With code 0 the I edge at the interpolator input is 4 to 9 % larger than
   the Q edge at 400 MHz, and the other way round with code 8 (AC runs at
   balance with both channels driven). Holding the selected pairs' drains still
   with cascodes did not change it, and clamping the sum made it 6 %, so the
   cause is not the sum's swing. Its share of the phase error is in the
   error-by-source figures (edge_inl_deg against edge_harmonic_deg).

Mismatch switch in the deck
   A deck line ``.param mc_mm_switch=1`` makes signoff refuse every run
   without samples. The deck reads ``MC_MM_SWITCH`` through a source and never
   sets it.

The edge load's tail gate recovered slowly
   All eight tails and followers of the edge load hung on the pin's 10 uA
   diode. The switching tails kicked that gate line at every edge, it took
   about 7 ns to recover, and the edges' common mode crept by about 20 mV over
   the first 30 ns of every run, which moved the divide-by-2 phase by about
   half a degree. The line now has its own diodes at four units.

The operating point is not the transient's start
   ngspice's ``op`` ignores ``.ic``, so the edges' common mode read from it
   (with the dividers in whatever state the solver found) was 0.1 V away from
   the transient's first point, and the first pilot measured a drop of zero at
   tt and 0.5 V at ss. The drop is now taken from the pilot's own first point.

Negative values in ``compose``
   ``compose x values -0.02 -0.1`` evaluates one expression and gives a
   scalar. Negative list values go in parentheses.
