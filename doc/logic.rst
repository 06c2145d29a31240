Calibration and lock logic
==========================

The logic in ``rtl/`` runs on the 50 MHz reference. It finds the ring's band, trims the pump
current to the ring's measured gain, closes the loop, watches lock, and drives the output divide,
the output gates and the interpolator weights. The top module is ``clockgen_logic``. Every module
is synthesisable SystemVerilog, one a file:

.. list-table::
   :header-rows: 1

   * - module
     - job
   * - ``register_block``
     - write and read ports, legality of every write, sticky bits
   * - ``sequencer``
     - start-up, band search, recount, reach check, trim, close, lock and relock
   * - ``fb_gray_counter``, ``fb_sampler``
     - fb edges per reference cycle
   * - ``lock_detector``
     - accumulated count error and phase error, lock and loss
   * - ``trim_calc``
     - pump code from the two trim counts
   * - ``output_control``
     - output gates, pre-dividers, mux and edge load
   * - ``code_table``, ``phase_stepper``, ``weight_loader``
     - interpolator code table and the weight crossing
   * - ``sync_bit``
     - two-flop synchroniser of the acknowledge and of the phase-error samples

Sequence
--------

A sequence starts when ``enable`` rises, when ``restart`` is written with 1, when N is written
while enabled, and with ``relock_en`` set after a loss of lock or a lock time-out. From that cycle both outputs are
gated and ``pfd_rst`` holds the detector clear until the loop closes. The state can be read in
``result[7:4]`` with ``page`` at 0.

.. list-table::
   :header-rows: 1

   * - state
     - name
     - what happens
     - reference cycles
   * - 0
     - idle
     - ``enable`` low, pump at the reset code, divider at 8
     -
   * - 1
     - start-up
     - ``cal`` high, vctrl forced to vmid, divider at 8, band 8 (or the override)
     - 48, and until 250 after reset
   * - 2
     - search
     - four binary steps from band 8, each 8 to settle and 32 to count
     - 160
   * - 3
     - band 0
     - only when the search ends at band 1 with too few counts, count band 0
     - 40
   * - 4
     - recount
     - b and b + 1 over 80 cycles each, 2 to settle, keep the nearer to 10N
     - 164
   * - 5
     - trim
     - force vlo, 48 to settle, count 128; force vhi, 48 to settle, count 128
     - 352
   * - 6
     - close
     - vmid and divider at N for 48, then ``cal`` and the force off, then ``pfd_rst`` off, then the
       pump code
     - 51
   * - 7
     - locking
     - pull-in, then 128 cycles of zero count error with the phase error low, time-out after 1024
     - 140 to 210
   * - 8
     - locked
     - outputs open, loss watched
     -
   * - 9
     - unreachable
     - no band reaches the target, stopped with the outputs gated
     -
   * - 10
     - lost
     - lock lost without ``relock_en``, outputs open, waits for a restart
     -

During the search and the trim the loop is open and the divider runs at 8, so fb runs at up to
about 210 MHz and a 32-cycle window near the target reads about 4N counts. A window with more than 4N counts means the
ring is too fast, so that band bit stays set (more capacitance). The search never tries band 0,
which is why it is counted on its own when the search ends at band 1 with too few counts.

A window with no fb edge at all also reads as too fast. The 2/3 chain stops when the ring is too
fast for it, and if an empty window read as too slow the search would move to a faster band still
and end on band 0 or at ``unreachable``. In the recount an empty band is never the nearer one, so
the other band is kept, and a band 0 whose own window is empty is not taken as short. For example,
with a divider that stops above 1.1 GHz at tt and N = 20, band 2 reads empty, the search keeps its
capacitance and goes on to band 3, and the loop locks on band 3 (logic bench case
``stopped_divider_tt``).

The recount removes the search's 2.5 % quantisation at N = 10. The last band b and b + 1 are
counted over 80 cycles (target 10N) and the nearer is kept, so a target sits at most half a band
step plus one count from vmid. Band 15 has no b + 1, and a band 0 that already counted short in its
own 32-cycle window is taken alone. The reach check then judges the chosen band's own recount. When
it is more than 18 % off 10N, ``unreachable`` is set and the sequence stops with ``cal`` low and
the outputs gated. The limit is half the least tuning range of a band. The plan's 9 % belonged to a
ring whose bands tuned by 18 %. The re-centred ring tunes each band by 40 to 60 %, and its top bands
are up to 23 % apart at ss, so with 9 % a target of 950 MHz at ss lay more than 9 % from both
neighbouring bands and was flagged unreachable (model bench at ss, 2026-12-20).

Close runs in a fixed order (bench check ``close_order``). The force to vmid and the divider at N come first, so fb is at its
locked rate when the detector wakes. ``cal`` and the force then drop together, ``pfd_rst`` falls
one cycle later and the pump code follows one cycle after that. The detector so starts from a
clear state with fb already near the reference, and the trimmed code only acts in the closed loop.

Power-up wait
-------------

The first start-up after reset holds until 250 reference cycles (5.0 us) have passed since ``rst_n``
rose, and every later restart keeps its 48 cycles. From a 1 us supply ramp the bias block's ``ivco``
takes 3.0 to 3.9 us from vdd at 0 V (ff and ss; *Ring oscillator and buffer notes*, scratch runs on
the schematic), so the wait covers the bias block's start-up when ``rst_n`` is held until the supply
is within its range, as a power-on reset does. The timer that shorts the ring's bias filter releases
during the wait or the band search, so the search may count a ring whose bias is still settling. The
wait counts from the reset, not from ``enable``, so a part enabled late does not wait again. A
supply that ramps more slowly than 1 us needs ``rst_n`` held until the supply is up.

A first wait of 300 cycles, which would also cover a reset released as the ramp begins, gave a worst
lock time from reset of 24.82 us at ss against 25 us, which left too little margin, so the wait
counts from the end of the ramp. The lock time with the wait is the model bench's
``lock_time_us``, printed in the README's table of results. The wait and the phase check add about
4 us and 1.0 to 1.3 us of settling to the count-only figures of 18.40, 18.64 and 18.34 us. In the
slowest case seen (the stand-in ss ring of ``tests/cases`` at N = 19, ``sh model/run.sh DIR
+params=tests/cases/model_ss.params +mode=coldstart +n=19``), fb lags by up to 5.7 ns while the
loop pulls in from vmid and stays outside the phase window until 1.47 us after close, so the 128
qualifying cycles end 4.0 us after close.

Gain trim
---------

The trim holds Icp Kvco R / N at its nominal value. With the 6.4 k filter that is 30.7 uA (the
reset code) times 500 MHz/V over 16, the same loop gain as the plan's 31 uA, 200 MHz/V and 16 k
(*Loop filter and bias*, Sizing for the ring's gain). At divide by 8 a 128-cycle window counts
f_ring x 320 ns, so the difference d between the two counts gives Kvco = d x 50 MHz x 8 / 128 /
0.70 V = d x 4.46 MHz/V. The pump needs

    units = 42 x (500 / 4.46) x (N / 16) / d = 294 N / d

units of 0.73 uA. ``trim_calc`` divides 9410 N by 8 d in 18 cycles with a restoring divider, which
gives four times the units, and rounds to a code. Up to 46 units the code is units - 15. Above
that, bit 5 (times 3.17) is set and the mantissa is units / 3.17 - 15. The divider finishes well
inside the 48 cycles of the close step.

For example, at tt with N = 16 the model picks band 6 and counts 192 at vlo and 307 at vhi. Then d
is 115 and the trim reads Kvco as 513 MHz/V (the model ring's secant over the same span is
512 MHz/V). The pump needs 294 x 16 / 115 = 40.9 units, which rounds to 41, code 26 (29.9 uA).
With the ring's own Kvco the loop gain is 29.9 x 512 / 16 = 957 uA MHz/V against the nominal 959
(``sh model/run.sh DIR +params=tests/cases/model_tt.params +mode=coldstart +n=16``, model). Another
start phase can read one count more or less at each end, as in the logic bench's own N = 16 case.

The trim fails when d is below 16 counts, negative, or the code leaves 0 to 50. It then keeps the
reset code 27 and sets ``trim_fail``, and the sequence goes on to close the loop at code 27. Code
50 (3.17 x 33 units, 76.5 uA) is the top of the trim's own range, which the trim only reaches for
bands of low gain.

A trim override is not matched to the band, so it is capped lower, at ``TRIM_OVR_MAX`` in
``rtl/clockgen_logic.sv``, code 37. The cap is the highest code that keeps 5 MHz and 45 degrees
at the largest untrimmed loop gain of any corner, which the model bench measures and prints
(``bw_max_override_mhz``, ``pm_override_deg`` and ``override_code_safe_max``). On the schematic
ring the model bench allowed codes 40, 38 and 43 at tt, ss and ff. The drawn ring, extracted and
re-centred, allows 37 at ss (largest untrimmed gain 1.40 times nominal), where code 38 gave 3.19 MHz
and 44.4 degrees, so the cap came down by one code (``signoff sim signoff/clockgen.toml model
--corner ss``, 2026-12-21, model fitted to the extracted ring and the other blocks' schematics).
Phase margin sets the limit. At the plan's allowance of 4.6 MHz at the reset
code the cap would have been about code 31. Code 50 on such a band would give about 8 MHz and 17
degrees. A trim override above the cap is a bad write (cases
``override_trim_above_cap`` and ``override_trim_top_of_range``). The model bench reads the cap from
its ``localparam`` line, so the line keeps its form.

Lock and loss of lock
---------------------

``fb_sampler`` gives the number of fb edges in each reference cycle, and the lock detector adds
the signed error (count minus one) of every cycle. A count alone can't qualify lock, though. Any
ring within 0.78 % passes 128 slip-free cycles, so a ring held 0.5 % off (a band that tops out
short of its target, or vctrl at a rail) would be declared locked, lost about 300 cycles later and
declared again. Lock therefore also needs the phase error to stay low.

The phase error comes from ``pesample`` in ``pll_core``. One flop samples the detector's up a delay
d after each reference edge (``pe_up``), and another samples dn the same delay after each fb edge
(``pe_dn``). Each holds its last sample as a level. Each sample is taken after its own leading edge.
With fb leading, dn rises at the fb edge and clears only at the reference edge, so a sample taken
after the reference edge alone never sees a fast ring until just before it slips. Both levels pass
through two reference flops, because ``pe_dn`` changes at fb's timing, and a cycle has a phase
error when either is set.

In lock both up and dn pulse for the detector's reset delay (159 to 282 ps). A sample reads high
once the phase error plus that pulse passes d, so the good window is a little narrower than 2d.
The cell's d is 0.6 to 1.3 ns over corners, which is above the in-lock pulse and below 1.28 ns. A
ring held 0.1 % off walks 20 ps a cycle, so it crosses a window narrower than 2.56 ns in fewer than
128 cycles and is never qualified. At d = 1.3 ns and a 159 ps reset the window is 2.28 ns, which a
0.1 % ring crosses in 114 cycles.

Lock
    128 cycles in a row that each read exactly one fb edge with the phase error low.

Loss
    An accumulated error of two counts either way, or the phase error high on four cycles running.
    The accumulator is never cleared while locked. A loss clears ``lock`` and sets the sticky
    ``lost``. With ``relock_en`` the sequence starts again. Without it the state goes to lost, the
    outputs stay open and lock is not declared again until a restart.

Time-out
    No lock 1024 reference cycles after close sets the sticky ``lock_timeout``. With ``relock_en``
    the sequence starts again, and the time-out is counted again after the next close. Without it
    the detector keeps looking for lock.

So a steady error changes the lock flag at most once. Held 0.5 % fast with the loop frozen at tt,
the phase passes the window's edge at 0.78 ns after about 8 cycles and the loss comes 16 cycles
after the pull (case ``pull_0p5_open_loss_time``), where the count rule alone took 341. With the
loop closed the same pull is tracked and lock holds (``pull_0p5_closed_held``).

A single 32-cycle window can't see a ring 2 % off (it reads 31 or 32), and two exact windows can
pass a ring 1 % off, so a per-window test is never used.

Outputs
-------

``en_i`` and ``en_p`` are low from any restart until lock. The outbuf cell latches its enable while
its own clock is low, so at the sign-off corners a gate change never cuts a pulse, except at ss,
-40 C, where a gate change at the top of the octave can cut a pulse: the buffer's own delay there
(1.02 ns, *Crossing corners*) lets the latched enable land inside a high phase. A write of the
output divide does not restart the loop. It closes both gates, waits two reference cycles so that
the slowest output (62.5 MHz) has latched the closed gate, switches ``sel``, ``load``, ``en_pre1``
and ``en_pre2``, waits four cycles for the dividers, and opens the gates again.

.. list-table::
   :header-rows: 1

   * - outdiv
     - divide
     - sel1 sel0
     - load1 load0
     - en_pre1
     - en_pre2
   * - 1
     - 2
     - 01
     - 01
     - 0
     - 0
   * - 2
     - 4
     - 10
     - 10
     - 1
     - 0
   * - 3
     - 8
     - 11
     - 11
     - 1
     - 1

Interpolator weights
--------------------

The code table holds 32 entries of ``wi`` and ``wq`` in sign and magnitude (bit 5 set is
negative). Its reset contents are 31 cos and 31 sin of k x 11.25 degrees, rounded, so code 0 is
I 31 and Q 0, code 4 is 22 and 22, and code 8 is I 0 and Q 31. The phase stepper moves the
current code one step at a time toward the phase register, the short way round, and sends each
step's twelve bits across as one word. A rewritten entry of the current code is sent the same way.

Clock crossings
---------------

Three clocks meet in the logic, and the phase-error samples arrive at fb's timing.

fb to the reference.
    fb clocks only the 4-bit Gray counter. The reference samples it on its falling edge. In lock fb
    rises with the reference, so the sample sits half a period from any counter transition. A
    sample that does land on a transition (during search and trim, when fb is free) reads the old
    or the new count, because one bit moves, and the half cycle to the rising edge lets a
    metastable flop resolve. At up to 210 MHz fb moves the counter at most five times a reference
    cycle, well inside 16.

Reference to the shifted clock.
    The weight register lives in the domain of ``load_clk``, the shifted clock a quarter period
    late. There the old and new weighted sums have the same sign, so a load neither cuts nor
    repeats an edge. The stepper holds the twelve bits stable in the reference domain and flips a
    request toggle. ``weight_loader`` synchronises the toggle in two flops, loads all twelve bits on
    the next ``load_clk`` edge and returns the toggle as the acknowledge, which comes back through
    two reference flops. The stepper changes the held bits only after the acknowledge, so the other
    domain never samples a changing word. Bits taken one by one could mix two codes (code 4 to 5
    read as 16 and 30 moves an edge by 17 degrees). The round trip paces the steps at one code every
    three to five reference cycles, depending on the output frequency, never faster than one a
    reference cycle. ``weight_loader`` releases its own reset through two ``load_clk`` flops. The
    weight flops take ``rst_n`` directly, since request and acknowledge stay equal until that
    release and the weights don't move across it.

Phase-error samples to the reference.
    ``pe_up`` changes about 1 ns after a reference edge and ``pe_dn`` about 1 ns after an fb edge,
    which during a slip can fall anywhere in the reference period. Each passes through its own two
    flops (``sync_bit``). A sample caught mid-change only moves one cycle's phase error by a cycle,
    which the 128-cycle rule and the four-cycle loss absorb.

Reference to the output clocks.
    ``en_i`` and ``en_p`` leave the reference domain as levels. Each outbuf latches its own enable
    while its clock is low, which is the gate in the output's own domain.

The static controls (``band``, ``code``, ``n``, the forces, ``cal``, ``pfd_rst``, ``sel``,
``load`` and the pre-divider enables) change only while the detector is held or the outputs are
gated, so they need no synchroniser.

Note that ``load_clk``, ``pe_up`` and ``pe_dn`` have no source in the analog ``clockgen``
subcircuit yet, and the port table below has none of them. The model makes ``load_clk`` from the
interpolator's output. The phase generator must give a clock a quarter period after the shifted
clock's rising edge before the logic can be joined to the transistors. The model's phase samples
come from a behavioural sampler (``model/phase_sampler.sv``) whose d is a model parameter
(``model_params::sample_delay``). ``model/run.sh`` takes 0.57 ns unless ``+sample_delay_ns`` sets
it, because the model's detector has no input delay and the ``pesample`` threshold plus the reset
delay is 0.64, 0.67 and 0.57 ns at tt, ss and ff in the cell's design bench. The logic bench sets
its own windows per case.

Rules
-----

These rules came from working cases through the plan. Each is held by cases of the logic bench
(``tb/logic_tb.sv``), named as the bench names its checks.

Band choice and reach check.
    The reach check never judges a band from a 32-cycle count. At ff the slowest band can run at
    540 MHz at vmid, so N = 10 reads 43 or 44 in 32 cycles depending on the starting phase, and 44
    is 10 % off, which a limit set at the first ring's 9 % would have refused although vctrl can
    still reach 500 MHz. The 80-cycle recount
    makes one count 1 % at N = 10. Cases ``coldstart_{tt,ss,ff}_n10`` to ``_n20`` (locked vctrl
    within 0.50 to 1.20 V), ``slow_ring_n20_*`` (band 0 must be counted and lock) and
    ``unreachable_*``.

Lock and loss of lock.
    Lock needs 128 cycles of exactly one fb edge with the phase error low, and the accumulator is
    never cleared while locked. Cases ``pull_0p5_*`` and ``pull_2_*`` pull the ring after lock.
    With vctrl held, the phase check sees a 0.5 % pull as a loss after 16 cycles and a 2 % pull
    after 10 (the bench accepts 6 to 20 and 3 to 12, from the window and the five cycles of
    synchroniser and loss run), and the 2 % case relocks with ``relock_en`` and keeps ``lost``.
    With the loop closed a 0.5 % pull is tracked and lock holds. After the 0.5 % loss without
    ``relock_en`` a restart must lock again. Case ``fb_aligned_*`` holds fb within 100 ps of the
    reference for 2000 cycles at the narrowest window (d = 0.6 ns, 282 ps reset) and checks that
    every cycle reads exactly one edge and that lock holds.

Held rings.
    Cases ``held_*`` hold the ring 0.1, 0.2, 0.3, 0.5, 0.7 and 1.0 % fast and slow of 800 MHz
    (N = 16, band and trim overrides), after lock and 16 cycles into locking, with relock off and
    on. They run at the widest window the cell can give (d = 1.3 ns, 159 ps reset). After lock the
    loss must come within (d less the reset) over the walk per cycle plus 10 cycles, and lock must
    change exactly once. With relock the restarted loop must still be locking 450 cycles after the
    loss, and without it the outputs must stay open. While locking lock must never be declared,
    and with relock the time-out must restart the sequence. The start phase matters most for the
    two smallest errors, so with relock off those start from fb 1.2 and 0.4 ns late and early.
    Every other case starts 1.2 ns on the side from which the phase walks into the window, where it
    stays in the window longest. Cases ``short_band_*`` cap band 6 0.5 % under 800 MHz and check
    that lock never comes and that ``lock_timeout`` sets 1023 to 1027 cycles after close.

Stopped divider.
    Cases ``stopped_divider_tt`` (N = 20, divider stops above 1.1 GHz, so band 2 reads empty) and
    ``stopped_divider_ss`` (N = 19, stops above 0.98 GHz, so band 0 reads empty in its own count
    and in the recount) check that no band faster than an empty one is tried afterwards and that
    the loop locks on band 3 and band 1. Both of these bands fail their trim, because the divider
    also stops at vhi, so they lock at code 27.

Phase code steps.
    Stepping one code a reference cycle doesn't by itself stop a runt pulse. With N = 10 and divide
    by 8 one code is 500 ps. If the weights move to the next later phase 250 ps after the shifted
    clock has risen, the new weighted sum is still negative for another 250 ps, so the output falls
    and rises again. The twelve bits therefore move together a quarter period after the shifted
    clock's rising edge. Cases ``phase_divide8_*`` and ``phase_divide2_*`` write 16 codes at times
    spread over at least 8 sixteenths of the output period and check the position of every code and
    the shortest pulse (0.45 of a period at least).

Registers
---------

Writes are synchronous in the reference domain (``reg_we``, ``reg_addr``, ``reg_wdata``), and
``reg_rdata`` reads the addressed register without a clock. A write outside a field's legal range
is refused whole. The register keeps its value, nothing else changes, and the sticky ``bad_write``
is set.

.. list-table::
   :header-rows: 1

   * - addr
     - name
     - bits
     - legal writes
     - reset
   * - 0
     - ctrl
     - 0 enable, 1 restart (reads 0), 2 band_ovr_en, 3 trim_ovr_en, 4 relock_en, 5 page, 6 table
     - bit 7 clear
     - 0
   * - 1
     - n
     - [4:0] feedback ratio
     - 10 to 20
     - 16
   * - 2
     - outdiv
     - [1:0] 1 = divide by 2, 2 = by 4, 3 = by 8
     - 1 to 3
     - 1
   * - 3
     - phase
     - [4:0] code, 11.25 degrees a step
     - 0 to 31
     - 0
   * - 4
     - band_ovr
     - [3:0] band (table entry with ctrl.table set)
     - 0 to 15 (0 to 31)
     - 0
   * - 5
     - trim_ovr
     - [5:0] pump code (the entry's wi with ctrl.table set)
     - 0 to ``TRIM_OVR_MAX`` (0 to 63)
     - 27
   * - 6
     - status
     - 0 lock, 1 lost, 2 unreachable, 3 trim_fail, 4 bad_write, 5 lock_timeout
     - bits 7 and 6 clear
     - 0
   * - 7
     - result
     - state[3:0] and band[3:0] with page 0, pump code with page 1 (the entry's wq with ctrl.table
       set)
     - only with ctrl.table set, 0 to 63
     -

``lost``, ``bad_write`` and ``lock_timeout`` are sticky and clear when written with 1. The other
status bits ignore writes.

The code table is reached through the same eight addresses. With ``ctrl.table`` set, address 4
selects the entry, and addresses 5 and 7 read and write that entry's ``wi`` and ``wq``. A new
entry reaches the interpolator when the stepper next sends it, at once for the current code. A
write that would leave an entry with both magnitudes under 16 is a bad write, because ``load_clk``
comes from the interpolator's own sum and such an entry would not swing it (cases
``bad_write_table_weak_*``, on entry 0 with ``wq`` at 0).

Ports
-----

.. list-table:: Ports of ``clockgen_logic``
   :header-rows: 1

   * - port
     - direction
     - width
     - use
   * - ref_clk
     - in
     - 1
     - 50 MHz reference, clocks everything but the fb counter and the weight register
   * - rst_n
     - in
     - 1
     - asynchronous reset, low active
   * - reg_we, reg_addr, reg_wdata
     - in
     - 1, 3, 8
     - register write port
   * - reg_rdata
     - out
     - 8
     - register read port
   * - fb
     - in
     - 1
     - feedback divider output
   * - pe_up, pe_dn
     - in
     - 1 each
     - phase-error samples from ``pesample``, up after the reference edge and dn after the fb edge,
       held as levels
   * - load_clk
     - in
     - 1
     - shifted clock a quarter period late, clocks the weight register
   * - cal
     - out
     - 1
     - bias ladder on, high from start-up to close
   * - force_lo, force_mid, force_hi
     - out
     - 1 each
     - vctrl and C1 plate force switches
   * - pfd_rst
     - out
     - 1
     - holds the detector clear, high from any restart until close
   * - band
     - out
     - 4
     - ring band
   * - code
     - out
     - 6
     - pump code, 27 at reset
   * - n
     - out
     - 5
     - divider pins (n4 high gives 16 + n[3:0], n4 low with n3 high gives 8 + n[2:0])
   * - sel, load
     - out
     - 2 each
     - output mux select and edge-load code
   * - en_pre1, en_pre2
     - out
     - 1 each
     - pre-divider enables
   * - wi, wq
     - out
     - 6 each
     - interpolator weights, sign in bit 5, in the ``load_clk`` domain
   * - en_i, en_p
     - out
     - 1 each
     - output gates
   * - lock
     - out
     - 1
     - lock flag

.. list-table:: Ports of the analog ``clockgen`` subcircuit (``spice/clockgen.spice``)
   :header-rows: 1

   * - port
     - direction
     - use
   * - ref
     - in
     - 50 MHz reference
   * - pfd_rst
     - in
     - detector reset, both flip-flops clear while high
   * - cal
     - in
     - bias ladder on
   * - band0 to band3
     - in
     - ring band
   * - code0 to code5
     - in
     - pump code
   * - n0 to n4
     - in
     - feedback divider ratio
   * - force_lo, force_hi, force_mid
     - in
     - force switches
   * - sel0, sel1, en_pre1, en_pre2, load0, load1
     - in
     - output divide
   * - wi0 to wi5, wq0 to wq5
     - in
     - interpolator weights
   * - en_i, en_p
     - in
     - output enables
   * - clk_i, clk_p
     - out
     - I clock and shifted clock
   * - fb
     - out
     - feedback clock to the logic
   * - vctrl
     - out
     - control voltage, for test
   * - vdd, vss
     - supply
     - 1.8 V and ground

Verification
------------

``sh tb/logic.sh`` builds the logic with the model in Verilator and runs ``tb/logic_tb.sv``. A
failed check prints a ``FAIL`` line, unless ``tb/misses`` lists it with its reason, in which case it
prints a ``MISS`` line. The run ends with ``failures`` (failed checks not on the list) and
``listed_misses``. A listed check that passes, or that a whole run never reaches, counts as a
failure, so the list stays true. The script then synthesises the logic with Yosys onto
sky130_fd_sc_hd and runs ``tb/reset_tb.v`` in Icarus on the kit's cell models, which counts every
output bit that is X or Z during reset and after it (``reset_unknowns``). The model parameters are
the stand-in fits in ``tests/cases``, written by ``tb/make_params.py`` until the model bench writes
measured ones. The testbench is built as one translation unit, which costs less compiler time
than the split build. Verilator builds a called task or function in full at every call site, so
the parameter reader runs in one process of its own, which cut the generated C++ from 3.8 to
1.3 MB and the build from about 75 to 38 CPU seconds.

``signoff sim signoff/clockgen.toml logic --out build/logic-run`` (2026-12-21, model with the
stand-in rings of the re-centred ring's tuning and the 6.4 k filter at tt, ss and ff) gave 472
checks with ``failures = 0``, ``listed_misses = 0``, ``reset_unknowns = 0`` and 71.6 CPU seconds on a
loaded machine (load average about 10 on 8 cores). The cold starts locked 23.7 to 24.3 us after
reset at tt, 23.4 to 25.7 us at ss with the narrowest window and 23.8 to 24.2 us at ff with the
widest. The trim's Kvco came within 1.0 % of the model ring's for every N at every corner, the trim
codes were 23 to 28, and the phase cases saw 0.467 of a period as the shortest pulse.

With the deliberate fault ``tests/faults/logic_sample_edge.patch`` (counter sampled on the rising
reference edge) applied to a copy, ``sh tb/logic.sh`` gave ``failures = 1``, the check
``fb_aligned_no_false_counts`` with 1018 cycles that read other than one fb edge. The OpenROAD
flow was not run with this logic, and the rings are stand-ins until the model bench writes
measured files.
