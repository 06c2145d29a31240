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
run                circuit                                          result
=================  ======================================================  ==================================
``force``          bias block with ``cal`` high, filter and force          force levels, ``force_tau``,
                   switches, the ring's V-to-I stage, 800 ns a level       ``force_settle_ns``
``ring``           ``vco`` and ``vcobuf`` with vctrl through the filter    every band at 0.45 V, vmid, 1.25 V
``ring_more``      the same                                                vlo, vhi, 0.65, 1.05 V of the
                                                                           bands a figure uses
``ring_cold``,     the same at -40 C and 125 C (at ss and ff the           every band at 0.45 V and vmid,
``ring_hot``       corner's table serves its own extreme)                  1.25 V, vlo, vhi where a trim selects
``delay``          the ring at vm   into the real divider (ratio 8)        ``divider_delay``, load check
``pump``           a sourcing and a sinking pump, one operating point      up and down current, codes 0 to 63
                   a code at vmid
``pfd``            detector with aligned inputs driving the pump           ``pfd_reset``
``filter``         AC run, 1 A into vctrl and then vtune                   R, C1, C2, R3, C3
=================  ======================================================  ==================================

Each ring point is its own operating point and transient of 2 ns plus 6.5 periods. Two
ring nodes start apart so the ring runs at once. The frequency is the mean over the
periods at the ring's own output after 2 ns, leaving out the first, and the buffer
must toggle once in each. A force level outside 0.45 to 1.25 V takes the place of the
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

The loop gain is Icp Kvco R / N, and ``gain_untrimmed_max_rel`` gives the largest at
code 27 over the trim's aim (31 uA, 500 MHz/V, 6.4 k, N = 16). The worst case of each
row is printed with its N, band and code (``bw_min_n`` and so on). The bench reads
``TRIM_OVR_MAX`` from its single line ``localparam int TRIM_OVR_MAX = <code>;`` and
stops if that line is missing, repeated or holds no code from 0 to 63. A drift case
whose band cannot reach its target at the other temperature is judged at the end of
the window and counted in ``drift_unreachable_cases``.

Results
-------

One run a corner, ``signoff sim signoff/clockgen.toml model --corner C --out
build/model-C2`` on 2026-12-21, model with block measurements on the schematic of the
ring as it was before its off-plate holds and wider supply mirror, with the override cap
at code 31. The README's table of results gives the figures of the sign-off run with the
present ring and the cap at code 38.

==================================  ==========  ==========  ==========  ================================
figure                              tt          ss          ff          limit
==================================  ==========  ==========  ==========  ================================
``lock_time_us``                    18.40       18.64       18.34       at most 25
``bw_min_mhz``                      1.452       1.358       1.499       at least 1.0
``bw_max_mhz``                      1.713       1.829       1.674       at most 2.5
``pm_min_deg``                      55.57       54.82       53.44       at least 45
``trim_fail_cases``                 0           0           0           at most 0 (project row)
``bw_max_untrimmed_mhz``            2.260       2.079       2.407       at most 5.0
``bw_max_override_mhz``             2.473       2.262       2.642       at most 5.0 (project row)
``pm_override_deg``                 53.67       52.50       53.84       at least 45 (project row)
``bw_drift_min_mhz``                0.939       1.069       0.824       at least 1.0 (project row)
``bw_drift_max_mhz``                2.596       2.692       2.538       at most 2.5 (project row)
``jitter_ps``                                   9.25                    at most 14 at ss, stretch 10
==================================  ==========  ==========  ==========  ================================

Every loop row except the drift rows is met at the three corners, and no trim fails.
At ff the ring's local gain at lock changes by 0.55 to 1.64 between -40 and 125 C, so
even an exact trim at one extreme gives 0.95 to 2.70 MHz at the other (``drift.rst``).

The override rows are taken at ``TRIM_OVR_MAX`` = 31 on the case of largest loop gain
at the reset code, which is N = 10 on band 7 at tt, band 4 at ss and band 11 at ff, at
1.40, 1.31 and 1.47 times the trim's aim. Code 31 gives 2.47, 2.26 and 2.64 MHz with
53.7, 52.5 and 53.8 degrees. On the same cases the highest code that keeps 5 MHz and
45 degrees is 43 at tt, 40 at ss and 45 at ff, and the phase margin sets it at every
corner, well before the bandwidth. The largest untrimmed gain of the three is ff's,
where code 45 is the highest, but only codes up to 40 hold at all three corners. For
example, code 41 at ss gives 3.38 MHz with 44.3 degrees, and code 40 gives 3.28 MHz
with 45.1 degrees.

Bench CPU
---------

Every ngspice run prints its own CPU time (``ring_cpu_s`` and so on). At tt the ring
tables are four fifths of ``cpu_s``, at 1.8 to 2.0 CPU seconds a point on a loaded
machine, because tt measures both temperature extremes besides its own table.

The extremes measure only what a figure or the model reads. Every band gets 0.45 V and
vmid for the band choice, and the bands that a trim selects at either extreme also get
vlo, vhi and 1.25 V. At tt this leaves out 1.25 V on seven bands at each extreme. A
point's frequency moves by about 1e-4 when its time step changes by a tenth, and each
point is sized from the period of the one before it, so 0.45 V stays on every band and
the 1.25 V point is sized from its band's vmid period, which the first deck prints to
17 digits. The extremes' files then hold bands that end at vmid. ``fit.read_params``
takes them only with ``partial``, and the model's ``table_frequency`` stops the run if
the ring runs on such a band above its last point (it runs on bands 0 and 8 at vtune = 0
before and during the reset, which such a band reads as before).

At ss the divider's second fb edge came after the delay run's 30 ns (at about 31 ns), and
the bench stopped there. The fb edges come 14.7 and 22.7 ring periods in at every corner,
so the run now holds 25 periods of its band, and at least 30 ns to keep the tt run as it
was.

The runs (CPU seconds) are ``signoff sim signoff/clockgen.toml model --corner C`` of
2026-12-21 at a machine load of 3 to 8, model with blocks on the schematic. Before is the
commit before this work (``build/model2-tt-before2`` and so on), at ss with the new delay
run alone, and after is ``model2-tt-after2`` and so on. The tt pair ran side by side.

========================  =========  =========  =========  =========  =========  =========
run                       tt before  tt after   ss before  ss after   ff before  ff after
========================  =========  =========  =========  =========  =========  =========
ring points               232        218        146        137        147        143
ring decks                389.4      363.9      255.2      257.1      269.8      284.0
``delay``                 41.0       39.4       32.0       38.6       42.5       38.6
other decks and Python    28.8       30.7       24.0       29.0       34.2       30.3
build and model runs      29.0       32.7       32.3       34.1       33.3       30.7
noise budget                                    103.8      110.0
``cpu_s``                 488.2      466.7      447.4      468.9      379.7      383.6
========================  =========  =========  =========  =========  =========  =========

Every printed figure is equal before and after at tt and ss, and at ff all but
``ring_load_shift_pct`` (-0.0315 to -0.0348 %), whose delay run is now 32.3 ns. The points
both runs measured agree to the 8 digits of the parameter files. The load moves a run by
more than the cut. An earlier tt pair at a load of 4 to 8 printed 508.9 and 521.4 s, and
the final commit alone at a load of about 3 (``model2-tt-final``) printed 354.4 s with
every figure equal, so the bench keeps its 6 minutes at tt only on a quiet machine. Every
ring point left is read by a figure or by the model, and what is left is the cost of a
point (2 ns and 6.5 periods, because the off band switches' floating drains keep the
period moving) and the delay run's first 14.7 periods, which wait for the divider's first
edge.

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
    status 1, as every failed measurement does (``tests/test_model_bench.py`` feeds it decks
    that crash or print nothing through a stand-in ngspice).

Agreement with the transistor loop
----------------------------------

The loop bench runs the model in step mode from the settling run's band, code and
preset vctrl, and row ``model_match`` takes the largest difference of the two
per-cycle phase errors as a share of the 2 ns step. The sign-off run of 2026-12-20
gave 17.3, 23.2 and 11.1 % at tt, ss and ff. Releasing the detector between aligned
edges and taking the divider delay from the loop bench's own open run (266.8 ps at tt,
349.9 ps at ss, where the ``delay`` run reads 254 and 341 ps at ratio 8) brought them
to 6.4, 7.3 and 6.9 %. A slower correction is left. Near the fourth cycle the model
reads 130 to 145 ps above the transistors at every corner, for a reason we have not
found.

Attempts on the loop gain
-------------------------

The offline rows ran ``model/pll.py`` and the trim's arithmetic on the tables of the
sign-off run of the first filter. They are estimates that the bench runs replaced.

=================================================  ===========  ==========================================================
attempt                                            source       result
=================================================  ===========  ==========================================================
first filter (16 k, 33 pF, 1.8 pF, 10 k, 0.5 pF)   model bench  every loop row but bw_drift at ss, trim codes 11 to 24
the same filter on the re-centred ring             sign-off     6 failed trims, bw_max 4.82 MHz, pm_min 38.2 deg
filter divided by 2.3 to 2.75                      offline      1.37 to 1.93 MHz and 52.4 to 56.1 deg, drift 0.81 to 2.80
factor 2.5 with C3 at 1.44, 1.04 or 0.8 pF         offline      pm_min 52.4, 53.4 and 54.0 deg at ff, 1.04 pF taken
factor 2.5 with C1 at 60 or 55 pF                  offline      drift min up 0.1 MHz, pm_min down to 44.6 deg, not taken
factor 2.5: 6.4 k, 82.5 pF, 4.5 pF, 4 k, 1.04 pF   model bench  the results above
=================================================  ===========  ==========================================================

Not run
-------

The crossings were not run with this bench. The ring's temperature tables move
the ring alone: the pump, filter and bias stay at the corner's temperature in the
drift figures. Mismatch is not applied to any block measurement.
