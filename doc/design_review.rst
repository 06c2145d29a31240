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
       the secant gain, so the stack is 0.69 to 1.40 of nominal.
     - pending: ``model`` rows bandwidth_min, bandwidth_max, phase_margin
   * - 2
     - The binary search keeps the band just faster than the target, so at tt with N = 19 the lock
       point needs vctrl = 0.44 V, outside the pump's window.
     - serious
     - Keep every count and take whichever of b and b+1 reads nearer 4N.
     - pending: ``logic`` bench case over every N with slow, typical and fast model rings
   * - 3
     - Band 0 is never counted, so at ss with N = 20 a reachable target is flagged unreachable.
     - serious
     - Count band 0 when the search ends there, and judge reach from the chosen band's own count.
     - pending: ``logic`` bench cases for a slow ring at N = 20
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
     - ``fbdiv``: ratio 8 divides at both ends of the ring; the trim itself is pending in ``logic``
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
     - in part: ``outdiv`` gate_min_pulse_ns; the sequencing is pending in ``logic``
   * - 9
     - A 3 mW ring at 150 dB with a 1 MHz flicker corner alone gives 9.4 ps in the 1.6 MHz loop.
     - serious
     - The ring gets 5 mW, at least 152 dB, flicker corner under 1 MHz.
     - pending: ``model`` row jitter at ss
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
     - pending: ``logic`` case with fb within 100 ps of ref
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
     - pending: ``logic`` bad-input case, ``model`` row bandwidth_untrimmed
   * - 15
     - The sticky status bits could not be cleared, and state[2:0] could not name nine states.
     - minor
     - Write 1 to clear, state[3:0] in the result register.
     - pending: ``logic`` register cases
   * - 16
     - An output-divide write reran the calibration and lost lock for 17 us.
     - minor
     - It only gates the outputs and switches the mux.
     - pending: ``logic`` case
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
     - Not fixed yet. The ways out are a band search after a large temperature change or wider
       tuning on the fast bands. A temperature slope on the ring bias only trades fast bands
       against slow ones.
     - ``drift``: drift_margin_pct, project row band_hold_drift, on signoff/pending
   * - 19
     - Loss of lock never sees a frequency error under about 3 %, because a 32-cycle window at 2 %
       error reads 31 or 32 forever, and lock can be declared at 1 % error.
     - serious
     - A signed count error that accumulates across windows (Calibration and lock logic, Lock and loss of lock).
     - pending: ``logic`` case with a model ring held 0.5 % and 2 % off
   * - 20
     - A phase code change just after an output edge gives a runt pulse and an extra edge.
     - serious
     - Weights change together in the shifted clock's domain, a quarter period after its edge.
     - pending: ``logic`` case sweeping the update time
   * - 21
     - Count quantisation makes the reach check reject a reachable 500 MHz at ff on about one start
       in six.
     - serious
     - Recount the chosen band over 160 cycles before the check.
     - pending: ``logic`` case over several starting phases
