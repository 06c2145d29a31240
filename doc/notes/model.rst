Model bench and parameter file
==============================

The model bench (``benches/model.py``, bench ``model`` in ``signoff/clockgen.toml``)
measures every block of the loop on transistors at the corner of its run, writes
what it found into the model's parameter file, runs the model (the logic of
``rtl/`` around the real-number blocks of ``model/``) and turns the model's trim
codes into loop figures with the linear loop of ``model/pll.py``. Every figure it
prints is therefore from the model, fitted to block measurements on the schematic
at that corner. Nothing is carried over from another run or corner, and there are
no default values: a measurement that fails, or a parameter file that lacks an
entry, stops the bench with a non-zero exit.

Block measurements
------------------

Each run is a plain ngspice deck that includes ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``. Logic inputs come through 1 k and two kit inverters
(``benches/drivers.spice``), current references from the bias block, and each
block drives the input of its next stage.

.. list-table::
   :header-rows: 1
   :widths: 12 52 36

   * - run
     - circuit
     - result
   * - ``force``
     - bias block with ``cal`` high, filter with its force switches, the ring's
       V-to-I stage on ``vtune``, forced to vmid, then vlo, vhi and vmid for
       800 ns each
     - force levels, ``force_tau`` (slowest single-pole fit of ``vtune``),
       ``force_settle_ns`` (last time 1 mV off)
   * - ``ring``
     - ``vco`` and ``vcobuf``, ``vctrl`` through the filter from a source,
       ``ivco`` from the bias block, band on tie-offs, the buffer loaded by the
       input gates of the retime flop and the divide-by-two stage
     - frequency of every band at 0.45 V, vmid and 1.25 V, and of every band
       that a trim or an untrimmed lock can use at this corner also at vlo,
       vhi, 0.65 and 1.05 V (``ring_more``)
   * - ``ring_cold``, ``ring_hot``
     - the same at -40 C and 125 C (``.temp`` in the deck), corner process and
       supply
     - every band at 0.45 V, vmid and 1.25 V, and the bands a trim can select
       at either extreme also at vlo and vhi (``ring_cold_trim``,
       ``ring_hot_trim``); at ss and ff, whose temperature is an extreme, the
       corner's own table serves for it
   * - ``delay``
     - the ring at vmid in the band nearest 800 MHz, driving the real feedback
       divider (ratio 8) and divide-by-two stage
     - ``divider_delay`` (ring edge at the divider input to fb), and the ring's
       frequency against its table (``ring_load_shift_pct``)
   * - ``pump``
     - one pump sourcing and one sinking, each fed by its own bias block, output
       held at the measured vmid through a meter, one operating point a code
     - up and down current of codes 0 to 63
   * - ``pfd``
     - detector with ``rst`` low and aligned 50 MHz inputs, driving the pump
       into the filter
     - ``pfd_reset``, the mean width of the up and down pulses
   * - ``filter``
     - small-signal run with the pump (off) on ``vctrl`` and the ring at its bias
       on ``vtune``, 1 A into ``vctrl`` and then into ``vtune`` from 200 kHz to
       5 MHz
     - R, C1, C2, R3 and C3 from the node equations, least squares
       (``model/fit.py``, ``filter_from_ac``)

Each ring point is its own operating point and transient. Two ring nodes are
kicked apart so that the ring starts at once. The frequency is the mean over the
periods at the ring's own output that start 2 ns or more after the kick, leaving
out the first, and the buffer's output must toggle once in each of them. The step
is a fiftieth of the last point's period. A base point within 50 mV of a force
level is left out, and a force level outside 0.45 to 1.25 V takes the place of
the window's end (vhi is 1.26 V at ff). The filter's C2 holds the pump's output
and the force switches, and its C3 holds the ring's input, which is how the loop
sees them.

Parameter file
--------------

The bench writes ``params.txt`` in its run folder, and ``params_cold.txt`` and
``params_hot.txt`` with the ring tables of the two temperature extremes and every
other entry from the corner's own temperature. The file is plain text, one entry
a line, fields separated by spaces, and ``#`` starts a comment line. Every kind
must be present, and the model's reader and ``fit.read_params`` both refuse a
file with a missing, repeated or garbled entry.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - entry
     - meaning
   * - ``corner <name>``
     - corner of the run
   * - ``vdd <volts>``
     - supply
   * - ``ring <band> <vctrl_volts> <frequency_hz>``
     - at least 3 points a band, bands 0 to 15, vctrl ascending, covering 0.45 to 1.25 V
   * - ``pump <code> <up_amps> <down_amps>``
     - codes 0 to 63
   * - ``filter <r|c1|c2|r3|c3> <value>``
     - ohms or farads
   * - ``divider_delay <seconds>``
     - divider input edge to fb edge
   * - ``pfd_reset <seconds>``
     - width of the detector's reset pulse with aligned inputs
   * - ``force <lo|mid|hi> <volts>``
     - forced vctrl levels
   * - ``force_tau <seconds>``
     - time constant of a forced vctrl

For example, the typical run below wrote ``ring 4 0.850358 8.4211683e+08``
(band 4 at the measured vmid), ``pump 27 3.070420e-05 3.080290e-05`` and
``force_tau 8.602291e-08``.

Model runs and loop figures
---------------------------

The model is built once a run (``sh model/build.sh``) and run from the shell
(``sh model/run.sh``). A cold start from reset runs for every N from 10 to 20,
and ``lock_time_us`` is the longest. The band search at vmid and the choice of the
nearer of two bands can leave a target on the band just faster than it or on the
next one, so those two, when they pass the 9 % reach check at vmid, are the
selectable bands of that N. The model's trim runs on each with a band override
and gives the logic's own pump code. A cold start that locks on a band outside
this set stops the bench, and one that does not lock within the model's 60 us
counts as 60 us.

The linear loop then runs at every N and selectable band. It takes the locked
vctrl from the band's table, the local gain there from a cubic spline through the
table's points, the mean of the up and down current of the trim code, and the
measured filter. The detector's half-period delay is in the loop.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - what it is
   * - ``lock_time_us``
     - longest cold start to lock over N = 10 to 20
   * - ``bw_min_mhz``, ``bw_max_mhz``, ``pm_min_deg``
     - over every N and selectable band, with the trim code
   * - ``bw_max_untrimmed_mhz``
     - over every N and every band whose table reaches N x 50 MHz, at the reset
       code 27
   * - ``bw_drift_min_mhz``, ``bw_drift_max_mhz``
     - trimmed on the ring at one temperature extreme, judged on the ring at the
       other, both ways, every band selectable at the trim's temperature
   * - ``trim_gain_error_max_pct``
     - largest error of the gain that the trim's counts imply against the
       table's secant between vlo and vhi
   * - ``gain_local_secant_max_pct``
     - largest difference of the local gain at lock from that secant
   * - ``jitter_ps`` and its parts
     - the noise budget of ``model/noise.py`` at N = 16 on the band and code of
       the model's own cold start (slow corner only)

The worst case of each row is printed with its N, band and code
(``bw_min_n`` and so on). A drift case whose band cannot reach its target at the
other temperature is judged at the end of the window it runs into, and is counted
in ``drift_unreachable_cases``. Lock is lost there, which the project row
``band_hold_drift`` holds.

Use from the loop bench
-----------------------

The loop bench makes the same block runs through ``measure_blocks(folder, env,
bands=(), delay=False)``, which gives every band three points (the window's ends
and vmid) and leaves out the ``delay`` run. Once the band is chosen,
``add_ring_points`` measures the rest of that band's points in a short deck
(``ring_band``) and merges them into the table. The divider delay comes from the
loop bench's own open-loop run of pll_core at N = 16, which the settling run's
behavioural divider uses too, and ``write_files`` then writes ``params.txt``.
The model is built with ``build_model`` and run once in step mode (``Model.run``
with ``n``, ``band``, ``code``, ``vctrl``, ``step_ps`` and ``cycles``), which returns
the phase error (fb edge minus reference edge) of every reference cycle from the
step on. ``fit.model_error_pct(transistor, model, step)`` gives the model's
agreement: the largest difference of the two phase errors over the cycles both
runs hold, as a share of the step.

Results
-------

Model with block measurements on the schematic (wire load estimates included),
the re-centred ring and the 6.4 k filter of ``lpf_bias.rst``, one run a
corner: ``signoff sim signoff/clockgen.toml model --corner C --out
/tmp/gain/model_C``. The bench stops at ss on the force fit (see Force levels
held too briefly below), so the ss column comes from the same command run in a
scratch copy of the tree whose bench holds each force level for 800 ns. The
worst case of each row is given as N, band and pump code.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 36

   * - figure
     - tt
     - ss
     - ff
     - worst case at tt
   * - lock_time_us
     - 18.34
     - 18.84
     - 18.34
     - N = 10
   * - bw_min_mhz
     - 1.467
     - 1.334
     - 1.495
     - N = 19, band 4, code 30
   * - bw_max_mhz
     - 1.764
     - 1.860
     - 1.683
     - N = 20, band 2, code 22
   * - pm_min_deg
     - 55.6
     - 54.7
     - 53.4
     - N = 20, band 2, code 22
   * - bw_max_untrimmed_mhz
     - 2.245
     - 2.050
     - 2.386
     - N = 10, band 7, code 27
   * - bw_drift_min_mhz
     - 0.931
     - 1.051
     - 0.806
     - N = 19, band 4, code 25
   * - bw_drift_max_mhz
     - 2.577
     - 2.685
     - 2.545
     - N = 20, band 2, code 31
   * - trim_fail_cases, drift_trim_fail_cases
     - 0, 0
     - 0, 0
     - 0, 0
     -
   * - drift_unreachable_cases
     - 0 of 44
     - 0 of 43
     - 2 of 44
     -
   * - trim codes
     - 20 to 30
     - 24 to 33
     - 20 to 26
     -
   * - Kvco at lock (MHz/V)
     - 318 to 788
     - 294 to 694
     - 335 to 709
     -
   * - trim_gain_error_max_pct
     - 0.95
     - 1.37
     - 0.88
     -
   * - gain_local_secant_max_pct
     - 9.0
     - 14.6
     - 7.2
     -
   * - jitter_ps
     -
     - 36.1
     -
     -

Lock time, both bandwidth rows after trim, phase margin and the untrimmed
bandwidth are met at the three corners, and no trim fails. The drift rows are
not met. The worst drift cases at ss are N = 20 on band 2 (1.051 MHz, code 24)
and on band 1 (2.685 MHz, code 30), and at ff N = 20 on band 6 (0.806 MHz, code
26) and N = 17 on band 5 (2.545 MHz, code 32).

The drift rows are set by the ring. Between -40 and 125 C the local gain at
the lock point of a selectable band changes by a factor of 0.55 to 1.64 at ff,
0.59 to 1.63 at tt and 0.64 to 1.56 at ss (ring tables of the same runs). With
a trim that set the nominal loop exactly at one extreme, the loop at the other
would run at 0.95 to 2.70 MHz at ff, 0.96 to 2.63 at tt and 1.00 to 2.45 at ss
(``model/pll.py`` on the measured filter). So the ring's gain change alone
leaves bw_drift_min and bw_drift_max out of reach at tt and ff, and takes the
whole 1.0 to 2.5 MHz window at ss. The greatest drift bandwidth is 2.6 to 3.2
times the least at every corner, against the window's 2.5, so no trim target
meets both rows. A ring whose gain moves by 15 % or less over temperature, as
the architecture's section Loop asks, would bring both in.

Block figures of the same runs:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - block
     - tt
     - ss
     - ff
   * - filter R, C1, C2 (k, pF, pF)
     - 6.398, 82.49, 4.498
     - 7.430, 92.55, 5.037
     - 5.510, 72.96, 3.989
   * - filter R3, C3 (k, pF)
     - 3.998, 1.260
     - 4.624, 1.465
     - 3.453, 1.139
   * - pump code 0, 27, 63 (uA)
     - 11.47, 30.75, 99.95
     - 9.89, 26.41, 85.14
     - 13.56, 36.51, 119.5
   * - pump up against down, worst code (%)
     - 0.39
     - 0.32
     - 0.44
   * - reset pulse, divider delay (ps)
     - 212, 255
     - 283, 341
     - 159, 197
   * - force levels (V)
     - 0.501, 0.850, 1.200
     - 0.478, 0.809, 1.140
     - 0.523, 0.891, 1.259
   * - force time constant, to 1 mV (ns)
     - 86.0, over 400
     - 119.0, 713
     - 61.8, 379
   * - ring band 0 and 15 at vmid (MHz)
     - 1641, 349
     - 1275, 252
     - 2102, 494
   * - ring with the real divider load, against its table (%)
     - -0.02
     - -0.19
     - +0.06

C3 holds 1.04 pF of MIM, 5 fF of wire and the ring's V-to-I input. The forced
vctrl settles to 1 mV in 713 ns at ss with 800 ns levels, inside the 48
reference cycles (960 ns) that the logic waits. With 400 ns levels vctrl was
still 1.2 to 4.9 mV from its level at tt when the level ended, so the bench now
holds each level 800 ns. With the fitted time constants vctrl is far under
1 mV off by 960 ns.

``doc/plots/lock_reset_tt.png`` was drawn from the first filter's tt run and
has not been redrawn (``benches/plot_reset.py`` on
``model_coldstart_params_n16_trace1.log`` of a run folder).

CPU time in seconds, the whole bench and its parts:

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 10 10 10 10 10 10

   * - corner
     - ring
     - ring_cold
     - ring_hot
     - delay
     - pump
     - pfd, filter, force
     - build
     - model
     - noise
     - total
   * - tt
     - 129
     - 92
     - 95
     - 34
     - 18
     - 10
     - 40
     - 5
     -
     - 422
   * - ss
     - 113
     - 71
     -
     - 34
     - 19
     - 10
     - 46
     - 5
     - 70
     - 368
   * - ff
     - 136
     -
     - 76
     - 39
     - 24
     - 11
     - 45
     - 6
     -
     - 337

At ss and ff the corner's own table serves for the extreme it sits at. The
bench takes 7.0 CPU minutes at tt, 6.1 at ss with the noise budget and 5.6 at
ff. The ring tables are most of it, and the Verilator build takes another 40
to 46 s every run, because benches share no build.

Attempts on the loop gain
-------------------------

Each attempt below is judged by the model bench's loop rows. The offline rows
ran ``model/pll.py`` and the trim's arithmetic on the ring, pump and filter
tables that the model bench wrote in the sign-off run of the first filter,
with the filter scaled from its measured corner values. They are estimates,
and the bench runs that follow replace them.

.. list-table::
   :header-rows: 1
   :widths: 24 14 62

   * - attempt
     - source
     - result
   * - first filter (16 k, 33 pF, 1.8 pF, 10 k, 0.5 pF), trim constant 3764, first ring
     - model bench, runs tt2, ss2, ff1
     - Every loop row met except bw_drift at ss (0.993 and 2.580 MHz), with trim codes 11 to 24.
   * - the same filter and trim, re-centred ring
     - model bench in the sign-off run, tt, ss, ff
     - The trim fails in 2 cases at tt and 4 at ff and keeps code 27, and lands on codes 1 to 6 at ss. bw_max 4.58 MHz (tt) and 4.82 (ff), pm_min 38.2 deg (tt), bw_max_untrimmed 5.47 MHz (ff), bw_drift 0.83 (ff) to 4.15 MHz (ss).
   * - filter divided by 2.3 to 2.75, constant 3764 times the same factor, R3 scaled or kept at 10 k
     - offline, tt, ss, ff
     - Every trim lands (codes 17 to 35), with bw 1.37 to 1.93 MHz, pm 52.4 to 56.1 deg and untrimmed 1.87 to 2.64 MHz. Drift stays at 0.81 to 2.80 MHz at every factor.
   * - factor 2.5, R3 4 k, C3 MIM 1.44, 1.04 or 0.8 pF
     - offline, tt, ss, ff
     - pm_min 52.4, 53.4 and 54.0 deg at ff. We took 1.04 pF, which keeps the plan's R3 C3 of 5 ns.
   * - factor 2.5 with C1 cut to 60 or 55 pF (C2 3 to 4.5 pF), for faster forcing
     - offline, tt, ss, ff
     - Drift min rises by about 0.1 MHz, but pm_min falls to 46.6 to 49.0 deg (60 pF) and 44.6 to 47.0 deg (55 pF) at ff. Not taken.
   * - factor 2.5: R 6.4 k, C1 82.5 pF, C2 4.5 pF, R3 4 k, C3 1.04 pF, constant 9410
     - model bench, runs model_tt, model_ff, model_ss_slot800
     - The results above. At ss the bench itself stops on the force fit, so ss ran with 800 ns force levels in a scratch copy.

Problems met
------------

Ring loaded by the real divider
    With the feedback divider and the divide-by-two stage as load, one ring point
    took 13 s, ten times the ring alone, because the TSPC nodes hold the step
    down. The input gates of both stages stand in for them, and the ``delay``
    run, which has the real stages, checks the difference at one point every
    run. The bench stops if it is over 1 %, and it was 0.03 % at tt.

Force run with the ring running
    The first force run had the whole ring on ``vtune`` and took 150 s for
    1.25 us. Its time constant is set by C1 through the ladder and switches, and
    the ring's V-to-I stage alone (cut from the ``vco`` netlist by the bench)
    gave the same 39.1 ns in 2 s.

Ring start and floating switch drains
    The first table was read at the buffer's output, and a point read soon after
    start-up came out up to 1 % slow. At ss the run stopped because band 8 at
    0.65 V had not settled within 1 % after 6 ns. The buffer's inputs are
    self-biased through 100 k into 32 fF and settle for about 15 ns, moving its
    delay meanwhile, while the ring itself held its period within 0.1 % from the
    second cycle. The period is now taken at the ring. Separately, in every band
    where a band switch is off, its drain floats and charges for hundreds of
    nanoseconds. Band 0 at 1.25 V ran 0.6 % faster after 300 ns than after 10 ns
    (tt, a scratch run of the ring deck), so a fast band runs a few tenths of a
    percent faster in a long run than in the model. A keeper on those drains
    would remove this, and the ring is unchanged here.

Force level outside the table
    The first ff run stopped because vhi is 1.2586 V there (the ladder follows
    the 1.89 V supply), past the 1.25 V end of the table, so the trim's counts
    could not be checked against it. The table now takes its points at the
    force levels themselves, which also makes the model's trim count exactly
    the measured frequencies.

Force levels held too briefly
    The force run holds each level for 400 ns. With the 82.5 pF C1 the
    forced vctrl has a time constant of 119 ns at ss, and the settling fit,
    which needs three time constants after the error falls to 30 %, found
    2.9, 2.4 and 2.1 of them and stopped the bench (``signoff sim ... model
    --corner ss --out /tmp/gain/model_ss``). A scratch copy with 800 ns levels
    fits 119 ns and reads 713 ns to 1 mV. The force run costs about 2 s, so
    longer levels cost little, and the bench now holds each level 800 ns.

Model step started before its own loop had settled
    The loop bench with the 6.4 k filter at tt gave model_error_pct 60.7: the
    model's first cycle after the 2 ns step read -787 ps against -2001 ps on
    transistors. The model's step mode closes its loop 50 reference cycles
    before the step. Run with a step of 0 ps on the same parameter file
    (``sh model/run.sh DIR +params=.../loop_tt/spec/loop/tt/params.txt
    +mode=step +n=16 +band=4 +code=27 +vctrl=0.778150 +step_ps=0.0
    +cycles=175``), it still reads +1213 ps at cycle 0, falling by about 6 %
    a cycle. With the first filter the loop at the reset code ran about 2.5
    times faster on the re-centred ring, which hid most of this (23.2 % at ss
    in the sign-off run). Taking the 0 ps response off the 2 ns one leaves
    5.9 % against the transistor loop. The model's step mode needs a settled
    start (a longer wait after closing, or the reference aligned to its fb
    edge), and ``model/model_top.sv`` is unchanged here.

Local gain from a monotone spline
    A monotone (PCHIP) curve through the points under-read the local gain of a
    curved band by 6 % at 0.85 V. A not-a-knot cubic spline is exact for a cubic
    and is used instead.

Pump codes stepped in a transient
    The first pump run stepped the code every 100 ns in one transient. At ss
    the down current of code 32, where the exponent bit turns on, was still
    0.2 % off its end value after 85 ns, and a 2 ns time step added a 0.4 %
    ripple of its own. The currents are DC figures, so the run now takes one
    operating point a code, which costs 14 s at ss against 44 s for a settled
    transient.

Runs outside signoff
    ngspice reads the ``.spiceinit`` that signoff writes (``ngbehavior=hsa``).
    Without it the same decks gave a ring about 1 % faster, so every figure here
    comes from ``signoff sim``.

Not run
-------

The crossings (slow and cold, fast and hot at low supply, passives against
transistors) were not run with this bench. The ring's temperature tables move
the ring alone: the pump, filter and bias stay at the corner's temperature in
the drift figures. Mismatch is not applied to any block measurement.

Agreement with the transistor loop
----------------------------------

The loop bench runs the model in step mode from the settling run's band, pump
code and preset vctrl, and row ``model_match`` takes the largest difference of
the two per-cycle phase errors over the settling run as a share of the 2 ns step
(the architecture, section Verification). Every figure below is from ``signoff
sim signoff/clockgen.toml loop --corner C``, the model with its blocks measured on
the schematic against the settling run with its detector, pump, filter and bias
on transistors.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - attempt
     - tt
     - ss
     - ff
     - first cycle, model against transistors (ps)
   * - sign-off run of 2026-12-20
     - 17.3
     - 23.2
     - 11.1
     - -1552 against -2017 at ss
   * - detector released between aligned edges, divider delay from the loop
       bench's open loop (runs ``loop_tt2``, ``loop_ss2``, ``loop_ff2``)
     - 6.4
     - 7.3
     - 6.9
     - -1990 against -2017 at ss

We started from the two per-cycle lists at ss (run ``loop_ss0``, the sign-off
commit). They differed most in the first
cycle after the step, by 465 ps, and the model's response stayed 230 to 465 ps
above the transistors' over the first ten cycles. The step itself was
placed alike in both (fb leads the reference by 2 ns from the first edge on), the
pump current and reset pulse in the parameter file were the ones the block runs
measured, and the model's ring at the preset vctrl ran only 0.06 % off 800 MHz
(0.10 % for the settling run's behavioural ring), which moves the phase by about
20 ps a cycle before the loop acts. The model with a step of 0 ps gave the
answer: its phase error at the moment of the step was +448 ps, decaying by a
32-cycle time constant, so the model was not yet locked when it was stepped.

Step mode lines the reference up with fb by moving the reference's grid, then
releases the detector and waits 50 cycles before the step. It used to release
the detector 10 ns after the next reference edge, but that edge can still be on
the old grid. At ss the grid moved by 10.3 ns, so the detector came out of reset
0.3 ns before a feedback edge whose reference edge was 20 ns away. dn stayed on
for those 20 ns and pulled vctrl from 0.70 V to 0.38 V, and 50 cycles were not
enough for the R C1 tail to die out. The detector is now released half a period
after the second reference edge that follows the shift, which is always on the
new grid. With the parameter file of run ``loop_ss0`` and no step, the model then
reads 8.9 ps at the moment of the step, against 448 ps before.

The loop bench now also hands the model the divider delay of its own open-loop
run of pll_core at N = 16 (266.8 ps at tt, 349.9 ps at ss), which is what the
settling run's behavioural divider uses, in place of the ``delay`` run's figure
at ratio 8 (254 and 341 ps).

What is left is a slower correction in the model. Around the fourth cycle after
the step the model still reads -489 ps at tt where the transistors read -360 ps,
and the difference is 130 to 145 ps at all three corners. We have not found its
cause.

Bench CPU time
--------------

Every ngspice run prints its own CPU time (``force_cpu_s``, ``ring_cpu_s`` and so
on), besides the model's build (``build_cpu_s``), its runs (``model_cpu_s``), the
noise budget (``noise_cpu_s``, slow corner only) and the whole bench (``cpu_s``).
Before is run ``model_tt0`` at tt (a rerun of the sign-off commit) and the sign-off
run of 2026-12-20 at ss. After is runs ``model_tt2`` and ``model_ss2`` of the present
bench (``signoff sim signoff/clockgen.toml model --corner C``). The machine was
shared with other simulations, and a deck's CPU time moved by 15 % or more from
one run to the next.

.. list-table::
   :header-rows: 1

   * - run
     - tt before
     - tt after
     - ss before
     - ss after
   * - ring
     - 145
     - 146
     - 148
     - 128
   * - ring_cold and ring_cold_trim
     - 98
     - 97
     - 89
     - 86
   * - ring_hot and ring_hot_trim
     - 100
     - 86
     -
     -
   * - delay
     - 35
     - 26
     - 37
     - 34
   * - pump
     - 22
     - 19
     - 19
     - 19
   * - pfd, force, filter
     - 9
     - 7
     - 8
     - 9
   * - build
     - 45
     - 46
     - 40
     - 45
   * - model runs
     - 6
     - 5
     - 4
     - 5
   * - noise budget
     -
     -
     - 65
     - 83
   * - whole bench
     - 460
     - 431
     - 410
     - 408

Two changes went in. The tables at the temperature extremes give every band the
window's ends and vmid, and only the bands that a trim can select at either
extreme get vlo and vhi as well (``ring_cold_trim``, ``ring_hot_trim``), which is all
the drift rows take from them. This is 60 points for the cold table at ss and
66 a table at tt, in place of 80. Every deck also saves only the vectors it
writes and uses the sparse solver, and with that alone every figure of run
``model_tt1`` equalled run ``model_tt0``'s. Together they did not bring the bench
near its target of 4 CPU minutes. The ring tables are still most of it, at about
1.1 s a point (an operating point of about 0.3 s and some 400 time points), and the
noise budget of ``model/noise.py`` takes 65 to 83 s at ss on its own.

We also tried 5.5 periods a ring point in place of 6.5 (run ``model_ss1``). It
saved about 12 % of the ring's time points but moved the ring's frequencies by up
to 0.04 %, which flipped trim codes: ``lock_time_us`` at ss went from 18.52 to
18.90 us. We kept 6.5 periods. A step of a fortieth of a period moved the
frequencies by 0.08 % in a trial deck of three bands, and a settling time of 1 ns
left band 0's periods spread by 1.25 %, so neither went in.

Every row's figure in run ``model_ss2`` equals the sign-off run's except
``bw_drift_min_mhz``, which went from 1.068 to 1.136 MHz. Its worst case (N = 20,
band 2, trimmed at -40 C and judged at 125 C) now has pump code 1 in place of 0,
because the cold table's points moved by about 0.02 % when they were measured in
a deck of three points a band. At tt every row's figure in run ``model_tt2``
equals run ``model_tt0``'s except the drift rows, for the same reason: ``bw_drift_min_mhz``
went from 0.970 to 0.975 MHz and ``bw_drift_max_mhz`` from 3.978 to 3.957 MHz.

Bench CPU, second cut
---------------------

Both command benches were cut again after the sign-off run of 2026-12-21. Every deck still
holds the same circuit and every row reads the same measurement, so most of the
cut comes from work the benches no longer repeat.

- ``model/build.sh`` builds the model as one translation unit, without
  precompiled headers, with one compiler job. The build took 22 to 34 CPU seconds
  in the runs below, against 40 to 46 s before, and a cold start at N = 20 ran in
  0.14 s against 0.18 s.
- The model bench gives every band the window's ends and vmid first (``ring``)
  and the rest of the table (vlo, vhi, 0.65 and 1.05 V) only to the bands
  that a figure reads (``ring_more``): every band that the search can select and
  every band that reaches a target from 500 to 1000 MHz. Where the corner is one
  of the temperature extremes, a band that the other extreme can select also gets
  its whole table (``ring_drift``), because the drift rows judge it there. This is
  96 points at tt in place of 112, and 84 at ss.
- The ring and pump decks skip the direct Newton attempt at each operating point
  (``.option noopiter``). With the settings that signoff gives ngspice
  (``ngbehavior=hsa`` in its ``.spiceinit``) that attempt failed at every point
  before gmin stepping took over. On the first 21 points of the tt ring deck it
  cut the run from 23.6 to 18.9 CPU seconds with every frequency equal to 2e-13,
  and the ss pump deck went from 23.9 to 18.7 s with equal currents.
- The loop bench's ten-cycle run starts from the open run's nodes and its power
  run stops at 0.10 us (``loop_bringup.rst``, Run time).

The runs are ``signoff sim signoff/clockgen.toml BENCH --corner C`` on the
schematic. Before is the sign-off run of 2026-12-21, except the loop at tt, which
is a rerun of that commit on the same machine (run ``base_loop_tt``, whose figures
all equal the sign-off run's). After is runs ``model_tt3``, ``model_ss3``,
``loop_tt2`` and ``loop_ss2``. Other simulations shared the eight cores throughout
(a load of 4 to 7), and a deck that did not change took from a third less to half
as much again CPU as in the sign-off run (``ring_hot`` at tt went from 64 to 83 s),
so the counts of ring points and time points are the firmer measure.

CPU seconds of the model bench, with the ring points of each deck in
parentheses:

.. list-table::
   :header-rows: 1

   * - run
     - tt before
     - tt after
     - ss before
     - ss after
   * - build
     - 43.5
     - 22.5
     - 40.8
     - 33.9
   * - ``ring`` and ``ring_more``
     - 182.9 (112)
     - 80.7 + 78.9 (48 + 48)
     - 176.8 (112)
     - 75.4 + 39.7 (48 + 36)
   * - ``ring_cold`` and ``ring_cold_trim``
     - 81.2 + 25.7 (48 + 18)
     - 88.2 + 38.1 (48 + 18)
     - 75.1 + 17.6 (48 + 12)
     - 58.0 + 22.1 (48 + 12)
   * - ``ring_hot`` and ``ring_hot_trim``
     - 64.5 + 30.5 (48 + 18)
     - 82.6 + 33.5 (48 + 18)
     -
     -
   * - ``pump``
     - 17.3
     - 17.1
     - 18.2
     - 18.3
   * - ``delay``
     - 44.6
     - 31.8
     - 33.4
     - 37.4
   * - ``force``, ``filter``, ``pfd``
     - 9.2
     - 9.4
     - 10.5
     - 12.4
   * - model runs
     - 5.8
     - 5.9
     - 4.7
     - 5.7
   * - noise budget
     -
     -
     - 65.8
     - 100.9
   * - whole bench (``cpu_s``)
     - 505.3
     - 488.7
     - 442.9
     - 403.9

The noise budget's decks did not change and took half as long again, which is
the size of the load's effect. Scaled to the sign-off run's load, the ring decks
do 7 % (tt) and 16 % (ss) fewer points at a fifth less CPU a point, which would
put the bench at about 6.4 CPU minutes at tt, 5.6 at ss and 4.5 at ff. That is
still over its target of 4 minutes a corner, and the lpf fault's run at ss is the
same bench.

Every figure of the model bench that moved is below. All the others, the pump,
filter, detector, force and divider delay figures among them, are equal.

.. list-table::
   :header-rows: 1

   * - figure
     - tt before
     - tt after
     - ss before
     - ss after
   * - ``lock_time_us``
     - 18.34
     - 18.40
     - 18.60
     - 18.64
   * - ``lock_time_worst_n``
     - 11
     - 16
     - 19
     - 19
   * - ``bw_min_mhz``
     - 1.440
     - 1.452
     - 1.335
     - 1.358
   * - ``bw_max_mhz``
     - 1.726
     - 1.713
     - 1.864
     - 1.829
   * - ``pm_min_deg``
     - 55.55
     - 55.57
     - 54.65
     - 54.82
   * - ``bw_max_untrimmed_mhz``
     - 2.270
     - 2.260
     - 2.079
     - 2.079
   * - ``bw_drift_min_mhz``
     - 0.9389
     - 0.9389
     - 1.051
     - 1.069
   * - ``bw_max_n``
     - 20
     - 20
     - 18
     - 19
   * - ``bw_max_code``
     - 21
     - 21
     - 25
     - 28
   * - ``pm_min_n``
     - 19
     - 19
     - 18
     - 19
   * - ``pm_min_code``
     - 29
     - 29
     - 25
     - 28
   * - ``bw_untrimmed_n``
     - 10
     - 10
     - 12
     - 10
   * - ``bw_untrimmed_band``
     - 7
     - 7
     - 3
     - 4
   * - ``kvco_min_mhz_per_v``
     - 318.8
     - 318.7
     - 295.1
     - 296.1
   * - ``kvco_max_mhz_per_v``
     - 792.5
     - 786.8
     - 700.5
     - 682.1
   * - ``vctrl_lock_min_v``
     - 0.6857
     - 0.6859
     - 0.6108
     - 0.6097
   * - ``vctrl_lock_max_v``
     - 1.052
     - 1.052
     - 1.086
     - 1.087
   * - ``ring_b00_mid_mhz``
     - 1636
     - 1635
     - 1271
     - 1270
   * - ``ring_b15_mid_mhz``
     - 347.4
     - 347.2
     - 251.6
     - 251.4
   * - ``ring_load_shift_pct``
     - -0.02355
     - 0.03497
     - -0.1905
     - -0.1085
   * - ``ring_hot_b00_mid_mhz``
     - 1485
     - 1485
     - 1271
     - 1270
   * - ``ring_hot_b15_mid_mhz``
     - 342.5
     - 342.5
     - 251.6
     - 251.4
   * - ``trim_gain_error_max_pct``
     - 1.050
     - 1.012
     - 0.9620
     - 0.9877
   * - ``gain_local_secant_max_pct``
     - 8.881
     - 8.288
     - 15.17
     - 13.59
   * - ``jitter_ps``
     -
     -
     - 9.201
     - 9.160
   * - ``jitter_ring_ps``
     -
     -
     - 8.704
     - 8.667
   * - ``jitter_pump_ps``
     -
     -
     - 1.553
     - 1.547
   * - ``jitter_filter_ps``
     -
     -
     - 2.530
     - 2.517
   * - ``jitter_divider_pfd_ps``
     -
     -
     - 0.1548
     - 0.1542
   * - ``jitter_reference_ps``
     -
     -
     - 0.2204
     - 0.2195
   * - ``ring_pn_1mhz_dbc``
     -
     -
     - -94.63
     - -94.70
   * - ``ring_fom_db``
     -
     -
     - 147.4
     - 147.5
   * - ``ring_flicker_corner_hz``
     -
     -
     - 10375
     - 10370
   * - ``ring_bias_share_1mhz_pct``
     -
     -
     - 94.64
     - 94.64
   * - ``noise_ring_core_pn_1mhz_dbc``
     -
     -
     - -107.3
     - -107.4
   * - ``noise_ring_mhz``
     -
     -
     - 797.5
     - 798.4
   * - ``noise_ring_power_mw``
     -
     -
     - 3.389
     - 3.374
   * - ``noise_isf_ck_rms_rad_per_pc``
     -
     -
     - 1.539
     - 1.538
   * - ``noise_isf_ck_dc_rad_per_pc``
     -
     -
     - 0.7787
     - 0.7789
   * - ``noise_isf_a1_rms_rad_per_pc``
     -
     -
     - 1.550
     - 1.532
   * - ``noise_isf_a1_dc_rad_per_pc``
     -
     -
     - 0.7895
     - 0.7863
   * - ``noise_isf_a2_rms_rad_per_pc``
     -
     -
     - 1.553
     - 1.545
   * - ``noise_isf_a2_dc_rad_per_pc``
     -
     -
     - 0.8053
     - 0.8125

The rows moved by a small share of their margins: ``bw_min_mhz`` by 0.012 MHz at
tt and 0.023 MHz at ss (margins 0.44 and 0.34 MHz), ``bw_max_mhz`` by 0.013 and
0.036 MHz and ``jitter_ps`` by 0.04 ps, each in the row's favour, and
``lock_time_us`` grew by 0.06 and 0.04 us. The drift rows did not move at tt. The cause is the
order of the ring points, not their number. Each point's step is a fiftieth of the
period of the point measured before it in the deck, and vmid now follows 0.45 V
in place of 0.65 V, which moved band 0 at vmid by 0.06 % at tt
(``ring_b00_mid_mhz``). The local gain through the spline follows such moves, so
``kvco_max_mhz_per_v`` moved by up to 2.6 %, and at ss the bandwidth's worst case
went to another N and pump code. The earlier trial of a deck of three points a
band (Bench CPU time, above) moved the points by about 0.02 % and flipped a trim
code in the same way.

Two further cuts were measured and left out:

- All 64 pump codes in one DC sweep, the bits made from one swept source. Under
  signoff's ngspice settings every code still needed gmin stepping, and the deck
  took 24 CPU seconds against 19 s for one operating point a code, with currents
  equal to 2e-6. Scratch runs without those settings had shown 4 s, because
  without ``ngbehavior=hsa`` the models take another path (the same pll_core deck
  ran its ring 2 % faster at tt). Scratch runs of a bench's deck must therefore
  set ``SPICE_USERINIT_DIR`` to the folder of signoff's ``.spiceinit``.
- Five periods a ring point in place of 6.5, the first point of each band kept at
  6.5 because its step comes from the faster band before it (run ``model_ss``).
  It saves about a fifth of each ring deck's time points, but it moved the ss
  figures further than the point order alone: ``bw_min_mhz`` by 0.034 MHz,
  ``bw_max_mhz`` by 0.041 MHz and ``gain_local_secant_max_pct`` from 15.2 to
  13.2 %. A ring point is not settled after 2 ns and 6.5 periods either: in a
  scratch deck at tt band 0's period was still up to 0.3 % short of its final value,
  and the frequency read over fewer periods carries more of that.

CPU seconds of the loop bench, with the time points of the transistor runs in
parentheses. Before at tt is run ``base_loop_tt``, after is runs ``loop_tt2`` and
``loop_ss2`` (the settling run at 200 ps steps, as before):

.. list-table::
   :header-rows: 1

   * - run
     - tt before
     - tt after
     - ss before
     - ss after
   * - model build
     - 44.0
     - 24.0
     - 44.7
     - 29.2
   * - block runs (``force``, ``ring``, ``ring_band``, ``pump``, ``filter``, ``pfd``)
     - 112.8
     - 71.8
     - 116.6
     - 72.7
   * - ``open``
     - 91.0 (3955)
     - 71.5 (3955)
     - 94.4 (3789)
     - 61.0 (3789)
   * - ``settle``
     - 193.0 (54571)
     - 155.9 (54571)
     - 178.6 (54304)
     - 139.6 (54304)
   * - ``cycles``
     - 295.0 (11279)
     - 234.2 (9531)
     - 247.2 (10749)
     - 202.5 (9059)
   * - ``power``
     - 429.1 (7516)
     - 315.7 (5358)
     -
     -
   * - whole bench (``cpu_s``)
     - 1166.2
     - 873.6
     - 682.3
     - 505.5

The open and settling decks did not change, and took a fifth (tt) to a third (ss)
less CPU in the later runs, so the machine's load moved every figure in this
table by about as much as the changes did. The time points give the changes
themselves: the ten-cycle run does 16 % fewer and the power run 29 % fewer, and
the ring and pump decks of the block runs take about a fifth less time when run
back to back with the former decks.
At the sign-off run's load that would be about 15.5 CPU minutes at tt, 10 at ss
and 12.5 at ff, over the targets of 12 and 9.

Every figure of the loop bench that moved:

.. list-table::
   :header-rows: 1

   * - figure
     - tt before
     - tt after
     - ss before
     - ss after
   * - ``cycles_spur_dbc``
     - -70.09
     - -70.07
     - -67.26
     - -67.27
   * - ``cycles_locked_ring_mhz``
     - 797.9
     - 797.9
     - 795.2
     - 795.2
   * - ``cycles_locked_offset_pct``
     - -0.2680
     - -0.2682
     - -0.5975
     - -0.5975
   * - ``cycles_up_minus_dn_ps``
     - 763.0
     - 761.9
     - 1159
     - 1159
   * - ``cycles_mean_error_ps``
     - 630.3
     - 629.3
     - 959.8
     - 959.6
   * - ``cycles_vtune_change_mv``
     - 6.608
     - 6.600
     - 9.638
     - 9.637
   * - ``cycles_first_error_ps``
     - 664.0
     - 663.4
     - 872.8
     - 872.1
   * - ``cycles_last_error_ps``
     - 547.8
     - 547.1
     - 967.5
     - 967.4
   * - ``spur_dbc``
     - -70.09
     - -70.07
     - -67.26
     - -67.27
   * - ``power_mw``
     - 8.744
     - 8.741
     -
     -
   * - ``clk_i_mhz``
     - 399.9
     - 399.7
     -
     -

At ff (run ``model_ff``) the here table took 87 ring points in place of 96.
``bw_max_mhz`` went from 1.678 to 1.674 MHz, ``bw_max_untrimmed_mhz`` from 2.415
to 2.407 MHz and ``bw_drift_max_mhz`` from 2.551 to 2.538 MHz, and
``lock_time_us``, ``bw_drift_min_mhz`` and the margin row did not move by more
than 0.002. The drift rows therefore stand as before: ``bw_drift_min_mhz`` is
worst at ff (0.82 MHz) and ``bw_drift_max_mhz`` at ss (2.69 MHz).

The settling run is unchanged, so its figures are equal. The ten-cycle run's
figures moved by at most 1.1 ps and 0.03 dB, and ``power_mw`` by 0.003 mW. The
new figure ``power_cycle_before_mw`` (the period from 60 to 80 ns) read 8.724 mW
at tt. At ff (run ``loop_ff``, with the settling run at 500 ps steps)
``spur_dbc`` went from -82.15 to -83.18 dBc, ``static_phase_ps`` from 4.06 to
4.05 ps and ``model_error_pct`` from 9.19 to 9.22 %, and the loop locked.

The lpf fault at ss (the patch applied to a copy of this tree, ``make
netlists``, run ``fault_ss``, made one commit before the ring and pump decks took
``noopiter``, which leaves every figure equal) gave
``jitter_ps`` 18.0 ps against the row's 14 ps, so the fault is still caught. Its
run took 418 CPU seconds.
