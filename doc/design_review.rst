Design review
=============

The plan was tested against the specification before any circuit was drawn, by working concrete
cases through it. Each finding below was shown with numbers, and the plan carries its fix. The last
column names the bench and figure that covers it now, or the part that will and is still on
signoff/pending.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The loop was centred high. Icp = 38 uA with C2 = 2.7 pF and C3 = 1 pF gives 1.82 MHz and 51
       degrees nominal, and the error stack then pushes it to 2.8 MHz and 39 degrees.
     - serious
     - Icp = 31 uA at N = 16 and 200 MHz/V, C2 = 1.8 pF, C3 = 0.5 pF, and local gain within 10 % of
       the secant gain, so the stack is 0.69 to 1.40 of nominal. The re-centred ring has about 2.5
       times the plan's Kvco / N, so the filter's impedance is divided by 2.5 (6.4 k, 82.5 pF,
       4.5 pF, 4 k, 1.25 pF) and the trim's constant multiplied by it, which keeps the same loop
       (*Loop filter and bias*).
     - ``model``: rows bandwidth_min, bandwidth_max, phase_margin over every N and selectable band at tt, ss and ff, with the sampling delay
   * - 2
     - The binary search keeps the band just faster than the target, so at tt with N = 19 the lock
       point needs vctrl = 0.44 V, outside the pump's window.
     - serious
     - Keep every count and take whichever of b and b+1 reads nearer 4N.
     - ``logic``: cold_starts over N = 10 to 20 with the rings of tt, ss and ff, locked vctrl inside 0.50 to 1.20 V
   * - 3
     - Band 0 is never counted, so at ss with N = 20 a reachable target is flagged unreachable.
     - serious
     - Count band 0 when the search ends there, and judge reach from the chosen band's own count.
     - ``logic``: slow_ring_n20_lock and unreachable_flag
   * - 4
     - The band plan covered 1.52:1 while the R and C corners alone spread the ring by 1.65:1, so
       N = 20 was missed at ss and N = 10 at ff.
     - serious
     - Band 0 at least 1200 MHz and band 15 at most 420 MHz at tt and vmid, at least 18 % tuning a
       band.
     - ``vco``: f_low_mhz, f_high_mhz, overlap_min_pct, unreachable_steps at tt, ss and ff
   * - 5
     - The forced vctrl did not settle: a 0.3 mW ladder into 36.7 pF has a time constant of 214 to
       380 ns against a 160 ns wait, and the ladder tracked vdd.
     - serious
     - The ladder runs at about 0.5 mA only while cal is high, each force waits 48 cycles, the force
       switches drive vctrl and the C1 plate together, and the pump reference comes from the same
       ladder.
     - ``bias``: force_settle_ns and icp_r_ratio at tt, ss and ff (design bench, no row yet)
   * - 6
     - With 160-cycle windows at ratio N, the trim's count difference at N = 20 is 13 counts, so two
       counts of error is 15 %.
     - serious
     - Count band search and trim with the loop open and the divider at 8.
     - ``fbdiv``: ratio 8 divides at both ends of the ring; ``logic``: cold_starts checks the trim's Kvco within 8 % of the model ring's
   * - 7
     - Rail-to-rail I and Q switch the interpolator's pairs hard, which spreads the swing by 3 dB
       and gives 26 to 33 degrees of phase error.
     - serious
     - Current-steered edge load into a switched capacitor (unsaturated triangles), degenerated
       pairs, triangle-law code table.
     - ``phase``: inl_100_deg, inl_400_deg (8 samples), swing_var_db, dc_shift_mv
   * - 8
     - Outputs glitched and over-ran on mode changes (a runt pulse on a phase write, 563 MHz during a
       relock).
     - serious
     - Both outputs gated low in their own clock domains until lock, one phase code per reference
       cycle, an output-divide write only gates and switches the mux.
     - ``logic``: unreachable_outputs_low, output_divide and phase_steps (shortest pulse at least 0.45 of a period)
   * - 9
     - A 3 mW ring at 150 dB with a 1 MHz flicker corner alone gives 9.4 ps in the 1.6 MHz loop.
     - serious
     - The ring gets 5 mW, at least 152 dB, flicker corner under 1 MHz.
     - ``model``: row jitter at ss, with doc/plots/phase_noise_ss.png; not met, on signoff/pending
   * - 10
     - The loop bench with the phase generator in it held about 650 transistors and overran 30
       minutes a corner.
     - serious
     - The settling run holds pll_core alone for 5 us, and a 0.5 us locked run of the whole IP gives
       power.
     - ``loop``: the CPU time of every run is printed at every corner. pll_core wholly on
       transistors takes about 50 minutes for 5 us, so the bench uses the two runs that the
       specification allows (settling with a behavioural ring and divider, ten cycles on
       transistors).
   * - 11
     - In lock fb and ref rise together, so a counter sampled on the reference edge reads 31 or 33.
     - minor
     - Sample the Gray counter on the falling reference edge.
     - ``logic``: fb_aligned_within_100ps, fb_aligned_no_false_counts
   * - 12
     - 3 mV of ripple gives -41 to -44 dBc, and with C2 = 1.8 pF the same pump charge gives -37 dBc.
     - minor
     - Budget the ripple at 2 mV or less.
     - ``loop``: spur_dbc at tt, ss and ff
   * - 13
     - A linear 6-bit code cannot span 15 to 100 uA in steps under 8 %.
     - minor
     - Segmented code from 12 to 100 uA.
     - ``pump``: icp_step_max_pct (design bench, no row yet)
   * - 14
     - A trim override of 100 uA at N = 10 gives up to 5 MHz and 20 degrees.
     - minor
     - An override above the trim's own range is refused.
     - ``logic``: override_trim_above_range; ``model``: row bandwidth_untrimmed
   * - 15
     - The sticky status bits could not be cleared, and state[2:0] could not name nine states.
     - minor
     - Write 1 to clear, state[3:0] in the result register.
     - ``logic``: bad_writes, lost_clears
   * - 16
     - An output-divide write reran the calibration and lost lock for 17 us.
     - minor
     - It only gates the outputs and switches the mux.
     - ``logic``: output_divide (no relock, outputs gated and released)
   * - 17
     - The power table did not add up.
     - minor
     - Table redone with the ring at 5 mW: 11.8 mW.
     - ``loop``: power_mw at tt

Findings of a second review
---------------------------

A second reading of the plan found four more cases. Each held when worked through, and the one
that a block bench can show was simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - A band chosen at one temperature extreme has too little tuning left at the other. The
       ``drift`` bench shows it on the schematic: band 0 slows by 10.9 % from -40 to 125 C at tt,
       and band 7 at ff (about 820 MHz) runs out of range by 1 % when the part warms.
     - serious
     - Wider tuning: each band now tunes by 40 to 50 % over 0.45 to 1.25 V (Band hold over
       temperature, in *Band hold over temperature*).
     - ``drift``: drift_margin_pct, project row band_hold_drift, at tt, ss and ff
   * - 19
     - Loss of lock never sees a frequency error under about 3 %, because a 32-cycle window at 2 %
       error reads 31 or 32 forever, and lock can be declared at 1 % error.
     - serious
     - A signed count error that accumulates across windows (Calibration and lock logic, Lock and loss of lock).
     - ``logic``: pull_0p5_* and pull_2_* cases
   * - 20
     - A phase code change just after an output edge gives a runt pulse and an extra edge.
     - serious
     - Weights change together in the shifted clock's domain, a quarter period after its edge.
     - ``logic``: phase_steps at 16 update times across a period
   * - 21
     - Count quantisation makes the reach check reject a reachable 500 MHz at ff on about one start
       in six.
     - serious
     - Recount b and b+1 over 80 cycles each before the check.
     - ``logic``: cold_starts; the recount of b and b+1 over 80 cycles replaced the 160-cycle recount

Review of the first loop
------------------------

The first transistor loop was read at a design review, from its netlists, benches, waveforms and
sign-off run at tt, ss and ff. Each finding was shown by a figure of that run or a short check.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The interpolator's phase error was 8.2 degrees at 400 MHz without mismatch and 22.7
       degrees in the worst of 8 samples. The triangle law changed the crossing slope 2:1 over the
       codes and the output buffer, fed about 70 mV, turned slope into delay.
     - serious
     - Edge load of three poles (a steered triangle and two more poles of the load's code), the
       rounded cosine table, and gain stages before the buffer (*Edge load and interpolator*).
     - ``phase``: inl_100, inl_400 with 8 samples; the error-by-source bench in benches/design.toml
   * - R2
     - At ss clk_p stayed high at a 1000 MHz ring and divide by 2, and its duty was 10.2 % off.
     - serious
     - The gain stages of R1.
     - ``phase``: octave_cover and duty_cycle at tt, ss and ff
   * - R3
     - A band chosen at one temperature extreme ran out of tuning at the other (band 7 at ff by
       1.0 %, band 14 at ss by 0.9 %).
     - serious
     - Wider tuning, so each selectable band reaches half a step plus the drift on each side of
       vmid. The gain still changes by about 30 % over temperature, more than the 15 % asked.
     - ``drift``: band_hold_drift and gain_drift_pct; ``model``: bw_drift_min and bw_drift_max
   * - R4
     - Band 0 reached 1158 MHz at ss on the schematic, too little for a 20 % extraction loss.
     - serious
     - Ring re-centred: band 0 at vmid is 1290 MHz at ss and 125 C, band 15 at vmid 475 MHz at ff
       and -40 C, each at the worse temperature (*Ring oscillator and buffer notes*).
     - ``vco`` and ``drift`` on the schematic, then ``ring``: ring_reach on the extracted layout (D9)
   * - R5
     - CI used 517 CPU minutes and ended in SIGNOFF FAIL when two phase runs passed 30 minutes.
     - serious
     - Power run at tt only, design benches moved out of the sign-off run, a digital ring path in
       the settling run, CPU printed by every bench. The phase bench is still far over its share.
     - ``cpu_s`` of every bench; README's table of benches; signoff/pending
   * - R6
     - The detector had no reset input, so every loop run set its flops with .ic.
     - serious
     - A ``rst`` input joined to the detector's own delayed reset, driven by the sequencer's pfd_rst.
     - ``loop`` without .ic on the detector; ``logic``: pfd_rst_held_until_close, close_order
   * - R7
     - The spur came from a run whose ring does not load vtune, and the transistor ring seemed to
       run 0.75 % fast in the ten-cycle run.
     - minor
     - Spur from the ten-cycle run's vtune ripple and the measured Kvco, the row on the worse of
       the two. The 0.75 % was a starting-phase offset of the ring between two decks, not a
       frequency offset (*Loop bench notes*).
     - ``loop``: spur_dbc, spur_settle_dbc, cycles_spur_dbc, cycles_locked_offset_pct
   * - R8
     - At ff, 125 C and 1.71 V the divider divided 18 and 19 wrongly.
     - serious
     - Weak keepers on the nodes of the 2/3 cell that float low, regular-Vt pull-downs in stage 2
       (*Feedback divider*).
     - ``fbdiv``: project row divider_hot_low

Review of the plan's changes
----------------------------

The changes made after that review were read once more by working cases through them by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Two poles in all left a third harmonic of 1/27 and at least 2.5 degrees.
     - serious
     - Three poles: the triangle and two more of the load's code.
     - ``phase``: inl_100, inl_400
   * - C2
     - The extraction margin was set at the top of the window while the search works at vmid.
     - serious
     - Margins set at vmid at the worse temperature (R4).
     - ``vco`` and ``drift`` at ss and ff; ``model`` cold start at N = 20
   * - C3
     - One trim could not hold the bandwidth across temperature.
     - serious
     - Judged by the model with the trim taken at the other extreme. The ring's gain still drifts by
       about 30 %, and its local gain at lock by a factor of 0.55 to 1.64, which alone takes both
       drift rows out of reach at tt and ff (*Model bench and parameter file*).
     - ``model``: bw_drift_min_mhz, bw_drift_max_mhz
   * - C4
     - The plan's bench times added to 169 CPU minutes before faults.
     - serious
     - As R5.
     - README's table of benches
   * - C5
     - The band choice could leave a target 5.0 % from vmid.
     - serious
     - Recount of b and b+1 over 80 cycles; the drift bench widens each band's target interval by
       one count of the recount.
     - ``drift``; ``logic``: cold_starts
   * - C6
     - Trim counts over 96 cycles were too few.
     - minor
     - 128-cycle trim counts.
     - ``model``: lock_time; ``logic``: cold_starts
   * - C7
     - Weight bits sampled one by one could mix old and new codes.
     - minor
     - The twelve bits are held and loaded together by a synchronised toggle.
     - ``logic``: phase_steps
   * - C8
     - Lock within one count over 128 cycles passed a ring 1.5 % off.
     - minor
     - Lock needs zero accumulated error.
     - ``logic``: pull_0p5_* and pull_2_*

Review of the third landing
---------------------------

The landing with the logic, the model, the noise budget and the corners was read from its
netlists, RTL, model and waveforms. The faults below lie between two parts, so no bench showed them
until the cases in the last column were added. The rows marked open belong to the phase
generator's second round or to the drawn ring and stay on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The detector keeps an edge that arrives while ``rst`` holds it, so at the sequencer's
       release just after a reference edge up sets at once. The loop bench released 1 ns before
       the first edge and the model's detector waited for a fresh edge, so neither reproduced the
       first cycle after close.
     - serious
     - The cell keeps its behaviour, which is now written down. The model's detector keeps an
       edge seen during the hold, and the loop bench and the model's step mode release a
       ``dfstp_1`` clock-to-output delay after a reference edge.
     - ``pfd`` design bench, release cases at tt, ss and ff; ``tests/test_detector.py``;
       ``loop``: model_match at every corner
   * - D2
     - Lock by count alone passed a ring held 0.5 % fast, lost it 300 cycles later and declared
       it again, every 400 cycles, and nothing timed out.
     - serious
     - The ``pesample`` cell samples up about 1 ns after the reference edge and dn about 1 ns
       after the fb edge. Lock also needs 128 cycles with no phase-error sample, loss also comes
       on four samples running, lock is never declared again without a restart when relock is
       off, and ``lock_timeout`` is set 1024 cycles after close.
     - ``pesample`` design bench at tt, ss, ff and the crossings; ``logic``: held_errors (0.1 to
       1.0 % fast and slow, after lock and while locking, relock on and off), short_band
   * - D3
     - A divider that stops on a ring too fast for it gives empty windows, which the search read
       as too slow.
     - serious
     - An empty window reads as too fast in the search, the band 0 count and the recount.
     - ``logic``: stopped_divider
   * - D4
     - model_match can't see an error in the ring's gain, because the settling run's ring comes
       from the model's own table.
     - serious
     - The ten-cycle transistor run's ring frequency is held to the model's table.
     - ``loop``: ring_table_error at tt, ss and ff
   * - D5
     - A failed trim keeps the reset code and enters the rows after trim unseen, and the model's
       assertions passed with no output edge and were not re-armed after a loss.
     - serious
     - Failed trims are counted as a row; the assertions re-arm and fail a lock with no output
       edge within 2 us.
     - ``model``: trim_fail at every corner; ``logic``: model_assertions
   * - D6
     - The weight bits have no load clock.
     - serious
     - ``load_clk`` from the interpolator's gain stage (phase generator's second round).
     - open: weight_load_clock
   * - D7
     - The worst mismatch sample gives 8.44 degrees at 400 MHz against 4.
     - serious
     - Code-turning offsets sized against the edge amplitude (phase generator's second round).
     - open: inl_100, inl_400
   * - D8
     - The sign-off run used 229 CPU minutes, and its last 20 held the phase bench's ff run
       alone.
     - serious
     - Benches listed longest first; CPU targets for each bench. The loop, model, divider and
       ring benches were cut, and the sign-off run of 2026-12-21 at 5e08f52 took 174.8 CPU
       minutes and 32 minutes on 8 cores. The model, vco, drift and logic benches are within
       their targets, and the loop and divider benches are over at every corner.
     - ``make test``: cpu_min total; README, Benches and their CPU time; open: cpu_budget
   * - D9
     - The re-centred ring survives an extraction loss of 22 % and no more.
     - serious
     - The ring core was drawn and extracted first. It lost 26 % at band 0 at tt and 25 % at ss,
       mostly to the off plates' 2.6 fF a unit to ground in series with their MIMs and 24 fF of
       wiring a node, so the ring was re-centred by its supply mirror's ratio (11 to 12.2). On the
       extracted layout band 0 at vmid runs 1056 MHz at ss and 125 C and 1175 MHz at ss and -40 C,
       and band 15 484 MHz at ff and -40 C (*Ring layout notes*).
     - ``ring``: ring_reach; ``vco`` and ``drift`` on the extracted ring
   * - D10
     - The band bank's off plates had no DC path and swung below vss, and the supply mirror had
       0.26 V across it at 1.71 V at the top of the window.
     - serious
     - A weak hold on each off plate and a 400/1 supply mirror.
     - ``vco``: off_plate_min_v, mirror_headroom_v, gain_linearity_pct; ``drift``; crossings
       ss_cold and ff_hot_low; open: ring_gain_linearity
   * - D11
     - The ring's .noise held vring as AC ground, so the supply mirror and bias chain reached
       vring nowhere.
     - minor
     - vring is left free in the .noise deck, and the supply path is measured through AC probes
       at the ring's bias points.
     - ``model``: jitter at ss; doc/plots/phase_noise_ss.png

Review of the plan's changes after the third landing
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A weight register inside the synthesised logic lands the load past the falling crossing
       at 475 MHz.
     - serious
     - Weight flip-flops beside the unit cells in ``interp`` (phase generator's second round).
     - open: weight_load_clock
   * - E2
     - Sampling up and dn after the reference edge alone misses a fast ring.
     - serious
     - up is sampled after the reference edge and dn after the fb edge.
     - ``logic``: held_errors fast and slow
   * - E3
     - An output-divide write during a phase step can leave a mixed code.
     - serious
     - Stop requests, wait for the acknowledge, gate ``load_clk``, resend (phase generator's
       second round).
     - open: weight_load_clock
   * - E4
     - The interpolator budget took the worst of 8 samples as 1.5 sigma.
     - serious
     - Random part held to about 1.0 degree one sigma (phase generator's second round).
     - open: inl_100, inl_400
   * - E5
     - A trim override of code 50 on the band of largest untrimmed gain gives about 8 MHz and 17
       degrees.
     - serious
     - Overrides above ``TRIM_OVR_MAX`` (code 37, set from the largest untrimmed gains of tt, ss
       and ff) are refused.
     - ``model``: bw_override, pm_override; ``logic``: override_trim_above_cap
   * - E6
     - A frequency check at one vtune can't see a gain error.
     - minor
     - Two open runs at the locked vctrl plus and minus 50 mV.
     - ``loop``: ring_gain_error
   * - E7
     - A table entry with zero weights stops ``load_clk``.
     - minor
     - Table writes that leave both magnitudes under 16 are refused. The stepper's resend
       belongs to the phase generator's second round.
     - ``logic``: bad_writes; open: weight_load_clock
   * - E8
     - The per-bench targets leave about 29 CPU minutes for the faults and the drawn ring.
     - minor
     - Faults aimed at short benches.
     - ``make test``: cpu_min total
   * - E9
     - The documents claimed a settled ring bias after the power-up wait, gates that never cut a
       pulse even at ss and -40 C, an unnamed bandwidth, and force settling of vtune itself.
     - minor
     - Each narrowed to what holds.
     - documents only
