Model bench and parameter file
==============================

The model bench (``benches/model.py``) measures every block of the loop on transistors
at the corner of its run, writes the model's parameter file, runs the model (the logic
of ``rtl/`` around the real-number blocks of ``model/``) and turns its trim codes into
loop figures with the linear loop of ``model/pll.py``. Every figure is from the model
fitted to block measurements on the schematic at that corner, and nothing has a
default. A deck that fails, a measurement that is missing or garbled, or a parameter
file that lacks an entry stops the bench with exit status 1 and one line on stderr
that names the run and the reason.

Block measurements
------------------

Each run is a plain ngspice deck that includes ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``. Logic inputs come through 1 k and two kit inverters
(``benches/drivers.spice``), current references from the bias block, and each block
drives the input of its next stage.

=================  ======================================================  ==================================
run                circuit                                                 result
=================  ======================================================  ==================================
``force``          bias block with ``cal`` high, filter and force          force levels, ``force_tau``,
                   switches, the ring's V-to-I stage, 800 ns a level       ``force_settle_ns``
``ring``           ``vco`` and ``vcobuf`` with vctrl through the filter    every band at 0.45 V, vmid, 1.25 V
``ring_more``      the same                                                vlo, vhi, 0.65, 1.05 V of the
                                                                           bands a figure uses
``ring_cold``,     the same at -40 C and 125 C (at ss and ff the           every band at 0.45 V and vmid,
``ring_hot``       corner's table serves its own extreme)                  1.25 V, vlo, vhi where a trim selects
``delay``          the ring at vmid into the real divider (ratio 8)        ``divider_delay``, load check
``pump``           a sourcing and a sinking pump, one operating point      up and down current, codes 0 to 63
                   a code at vmid
``pfd``            detector with aligned inputs driving the pump           ``pfd_reset``
``filter``         AC run, 1 A into vctrl and then vtune                   R, C1, C2, R3, C3
=================  ======================================================  ==================================

Each ring point is its own operating point and transient of 2 ns plus 6.5 periods, with
two ring nodes started apart. The frequency is the mean over the periods at the ring's own
output after 2 ns, leaving out the first, and the buffer must toggle once in each. A force level outside 0.45 to 1.25 V takes the place of the
window's end (vhi is 1.26 V at ff), so the model's trim counts measured frequencies.

Parameter file
--------------

The bench writes ``params.txt``, and ``params_cold.txt`` and ``params_hot.txt`` with the
ring tables of the two extremes. One entry a line, ``#`` starts a comment, and both
readers refuse a file with a missing, repeated or garbled entry.

=============================================  ====================================================
entry                                          meaning
=============================================  ====================================================
``corner <name>``, ``vdd <volts>``             corner of the run and its supply
``ring <band> <vctrl_volts> <frequency_hz>``   0.45 to 1.25 V, or to vmid where no trim selects
``pump <code> <up_amps> <down_amps>``          codes 0 to 63
``filter <r|c1|c2|r3|c3> <value>``             ohms or farads
``divider_delay``, ``pfd_reset`` (seconds)     divider input edge to fb edge, reset pulse
``force <lo|mid|hi> <volts>``, ``force_tau``   forced vctrl levels and their time constant
=============================================  ====================================================

Model runs and loop figures
---------------------------

The model is built once a run and cold-started at every N from 10 to 20. The band
search and the nearer-of-two choice can leave a target on the band just faster than it
or on the next, so those two, when they pass the reach check, are the selectable bands
of that N. The model's trim runs on each with a band override and gives the logic's
own pump code, and the bench checks it against the logic's rule: a trim whose counts
differ by fewer than 16 must fail, and a failed trim keeps the reset code 27. A cold
start that locks on a band outside the set stops the bench, and one that never locks
counts as 60 us.

The linear loop then runs at every N and selectable band with the locked vctrl from
the band's table, the local gain there from a not-a-knot cubic spline (a monotone
curve under-read a curved band by 6 %), the mean of the code's up and down current,
the measured filter and the detector's half-period delay.

==============================  ================================================================
figure                          over which cases
==============================  ================================================================
``lock_time_us``                the longest cold start, N = 10 to 20
``bw_*``, ``pm_min_deg``        every N and selectable band at the trim's own code
``trim_fail_cases``             the same cases, trims that fail by the logic's rule
``bw_max_untrimmed_mhz``        every N and every band that reaches N x 50 MHz, at code 27
``*_override_*``                ``TRIM_OVR_MAX`` on the case of largest loop gain at code 27
``override_code_safe_max``      the highest code that keeps 5 MHz and 45 degrees on that case
``bw_drift_*``                  trimmed at one temperature extreme, judged at the other
==============================  ================================================================

The loop gain is Icp Kvco R / N, and ``gain_untrimmed_max_rel`` gives the largest at code
27 over the trim's aim (31 uA, 500 MHz/V, 6.4 k, N = 16). The worst case of each row is
printed with its N, band and code (``bw_min_n`` and so on). ``TRIM_OVR_MAX`` is read from
its single ``localparam`` line, and the bench stops if that line is missing, repeated or
holds no code from 0 to 63. A drift case whose band cannot reach its target at the other
temperature is judged at the end of the window (``drift_unreachable_cases``).

Results
-------

One run a corner, ``signoff sim signoff/clockgen.toml model --corner C`` on 2026-12-21 (the
after runs of Bench CPU), model with block measurements on the schematic of the present
ring, with the override cap at code 38.

==================================  ==========  ==========  ==========  ================================
figure                              tt          ss          ff          limit
==================================  ==========  ==========  ==========  ================================
``lock_time_us``                    23.60       24.48       23.28       at most 25
``bw_min_mhz``                      1.527       1.564       1.535       at least 1.0
``bw_max_mhz``                      1.719       1.755       1.679       at most 2.5
``pm_min_deg``                      55.63       55.14       53.60       at least 45
``trim_fail_cases``                 0           0           0           at most 0 (project row)
``bw_max_untrimmed_mhz``            2.464       2.276       2.653       at most 5.0
``bw_max_override_mhz``             3.695       3.294       4.102       at most 5.0 (project row)
``pm_override_deg``                 47.52       45.02       49.05       at least 45 (project row)
``bw_drift_min_mhz``                1.073       1.165       0.960       at least 1.0 (project row)
``bw_drift_max_mhz``                2.477       2.548       2.403       at most 2.5 (project row)
``jitter_ps``                                   10.30                   at most 14 at ss, stretch 10
==================================  ==========  ==========  ==========  ================================

Every row is met except ``bw_drift_min_mhz`` at ff and ``bw_drift_max_mhz`` at ss, which the
ring's gain over temperature sets (*Band hold over temperature*), and no trim fails. The override rows are
taken on the case of largest loop gain at the reset code (N = 10 on band 7 at tt and band 4
at ss, N = 11 on band 9 at ff), where the phase margin limits the code to 40, 38 and 43.

Bench CPU
---------

Every ngspice run prints its own CPU time (``ring_cpu_s`` and so on). The ring tables are
two thirds to four fifths of ``cpu_s``, as tt also measures both temperature extremes, which
get 0.45 V and vmid on every band and vlo, vhi and 1.25 V only where a trim selects.

The ring decks run with device bypass (``bypass=1``). A device whose terminals moved less
than reltol and abstol allow keeps its last evaluation, as most of the bias block, filter
and band bank's holds do within a period. The tolerances and the step are unchanged. A point
moves by at most 2.2e-4, and the figures that read a band's slope by up to 6.5e-4. No
selected band changes, but the trim's counts integrate the ring's phase over microseconds,
so a point moved by 1e-4 can shift a count window by a cycle. One count in about 80 runs
moved by one at tt and at ss, and at ff 11 counts and 5 pump codes moved by one, which moved
``bw_drift_min_mhz`` by 1e-3 and the longest lock from 23.32 us (N = 15) to 23.28 us
(N = 20). The jitter moved by 0.5 % through its kicks, which follow the ring's period (noise
note). The noise deck skips its direct Newton attempt, which failed at every bias point, and
its spectra agree to 1e-12.

Before is the commit before this work (which gave every figure of the sign-off run) and
after is the commit with bypass, each run on 2026-12-21 in a scratch copy as
``signoff sim signoff/clockgen.toml model --corner C``, side by side on a loaded machine,
model with blocks on the schematic. CPU is in seconds.

===============================  =========  =========  =========  =========  =========  =========
run or figure                    tt before  tt after   ss before  ss after   ff before  ff after
===============================  =========  =========  =========  =========  =========  =========
ring decks                       411.8      332.5      263.5      209.1      195.7      158.9
``delay``                        34.6       37.5       44.1       42.4       26.7       27.7
other decks and Python           29.5       31.2       31.2       30.1       20.6       21.9
build and model runs             28.2       27.3       35.9       38.4       24.2       23.4
noise budget                                           111.6      112.2
``cpu_s``                        504.2      428.6      486.3      432.2      267.2      232.0
largest change of a ring point              2.2e-4                1.7e-4                1.7e-4
``bw_min_mhz``                   1.5259     1.5268     1.5647     1.5643     1.5341     1.5348
``bw_drift_min_mhz``             1.0722     1.0726     1.1653     1.1651     0.9607     0.9597
``bw_drift_max_mhz``             2.4756     2.4765     2.5480     2.5484     2.4026     2.4025
``jitter_ps``                                          10.357     10.303
===============================  =========  =========  =========  =========  =========  =========

The final commit printed 262.6 s at tt alone and 254.3 and 222.8 s at ss and ff side by
side, at a load of 2 to 4, with every figure as in the after runs.
Scaled by the pairs, the sign-off run's 448, 417 and 358 s would be about 381, 371 and
311 s, less about 4 s for the build, so under that load tt and ss can still exceed 6 CPU
minutes. In the sign-off run of 2026-12-21 at 5e08f52 (``make test`` on a clean clone, eight benches at once) the bench took
286, 279 and 242 s at tt, ss and ff, inside its 360 s. What is left is the cost of a ring point, the delay run's first 14.7 of its 25
periods (which wait for the divider's first edge) and, at ss, the noise budget's kick runs.

The build is the C++ compiler's, as Verilator itself takes 0.6 s. At ``-Og`` instead of
``-O1`` it took 19.7 against 25.7 s and a corner's 77 runs about 1.3 s more, with the same
output from every run. The delay run keeps full device evaluation because bypass has misread
a ring-fed divider before (feedback divider note, attempts). The attempts not kept are in
the last table.

Failures and fixes
------------------

Ring loaded by the real divider
    A ring point took ten times as long with the divider as load, so its next stages' input
    gates stand in, and the ``delay`` run checks the real load at one point (stop past 1 %).

Ring read at the buffer
    The buffer's self-biased inputs settle for about 15 ns, so the period is taken at the
    ring. The off band switches' floating drains still move a fast band by tenths of a percent.

Force levels held too briefly
    The forced vctrl's time constant is 119 ns at ss, too long for 400 ns levels. The levels
    are 800 ns, and vctrl is 1 mV from its level after 713 ns, inside the logic's 960 ns.

Model step started before its own loop had settled
    Step mode released the detector on an edge that could lie on the old reference grid. It
    now releases half a period after the second edge of the new grid.

Silent fallbacks
    A ring netlist without ``a1`` and ``b1`` started from the solver's noise, and the noise
    budget chose its own pump code when given none. Both now stop the bench with exit
    status 1, as every failed measurement does.

Agreement with the transistor loop
----------------------------------

The loop bench runs the model in step mode from the settling run's band, code and preset
vctrl, and row ``model_match`` takes the largest difference of the two per-cycle phase
errors as a share of the 2 ns step. Releasing the detector between aligned edges and taking
the divider delay from the loop bench's own open run (266.8 ps at tt, where the ``delay`` run
reads 254 ps) brought the sign-off run's 17.3, 23.2 and 11.1 % at tt, ss and ff to 6.4, 7.3
and 6.9 %. Near the fourth cycle the model reads 130 to 145 ps above the transistors at every
corner, for a reason we have not found.

Attempts
--------

The offline rows ran ``model/pll.py`` and the trim's arithmetic on the first filter's tables
(estimates that bench runs replaced), and the CPU rows scratch copies of a bench run's decks.

================================================  ============  ==================================================================
attempt                                           run           result
================================================  ============  ==================================================================
first filter (16 k, 33 pF, 1.8 pF, 10 k, 0.5 pF)  model bench   every loop row but bw_drift at ss, trim codes 11 to 24
the same filter on the re-centred ring            sign-off      6 failed trims, bw_max 4.82 MHz, pm_min 38.2 deg
filter divided by 2.3 to 2.75                     offline       1.37 to 1.93 MHz and 52.4 to 56.1 deg, drift 0.81 to 2.80
factor 2.5 with C3 at 1.44, 1.04 or 0.8 pF        offline       pm_min 52.4, 53.4 and 54.0 deg at ff, 1.04 pF taken
factor 2.5 with C1 at 60 or 55 pF                 offline       drift min up 0.1 MHz, pm_min down to 44.6 deg, not taken
factor 2.5: 6.4 k, 82.5 pF, 4.5 pF, 4 k, 1.04 pF  model bench   the results above
ring point: operating point reused, .nodeset      not built     it is about 120 of a point's 2200 to 5000 iterations
ring point: a start closer to the oscillation     not built     band 8, vmid, tt: 1776 ps at 4 ns, 1787 ps at 30 ns, so 1e-3
three points on bands only untrimmed reach        offline       their gain off by up to 19, 12, 44 % at tt, ss, ff, past the max
no 0.45 V point on the extremes' unused bands     not built     the model reads every band from 0.45 V, bands 0 and 8 in reset
bypass in the delay run                           scratch, tt   25.0 against 37.3 s, but delay 254.70 for 255.31 ps
three gmin steps in the delay run                 scratch, tt   46.4 against 42.9 s, and delay 256.04 ps
bypass, or the sparse solver, in the kick runs    scratch, ss   13 % less CPU but rms 0.7 % off, or no faster (42.0 against 41.4 s)
three gmin steps in the noise deck                scratch, ss   spice3 stepping failed first at every point, 22 % more iterations
bypass in the pump deck, or one DC sweep          scratch, tt   11.1 against 10.5 s, or 20.1 s with gmin stepping at every code
the model compiled at -O0                         scratch       build 19.3 against 26.7 s, but runs 5 times slower (77 a corner)
Verilator's own -O1 or -O0                        scratch       the same 26.5 s, and -O0 does not build
================================================  ============  ==================================================================

Not run
-------

The crossings were not run with this bench. The ring's temperature tables move
the ring alone: the pump, filter and bias stay at the corner's temperature in the
drift figures. Mismatch is not applied to any block measurement.
