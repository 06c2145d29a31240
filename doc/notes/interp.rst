Edge load and interpolator
==========================

The shifted clock ``clk_p`` is made from the I and Q outputs of ``iqdiv``.
``edgeload`` turns each of them into a differential triangle, ``interp`` sums
the two triangles with signed 5-bit weights, and an ``outbuf`` squares the sum
up again. ``spice/phase_gen.spice`` joins these with the dividers, the mux and
the two output buffers.

Edge load
---------

Each channel is a hard-switched NMOS pair with a 50 uA tail, driven by ``i``
and ``ib`` (or ``q`` and ``qb``). Its drains carry the triangle nodes. Two
``pfet_01v8_lvt`` loads each supply half the tail, and their gates sit on the
middle of the bleed resistors between the two nodes, so the resistors set the
differential time constant and the PMOS gates hold the common mode near 1.1 V.
The bleed resistors are 56 k each, so the time constant is about 3.5 periods
at the bottom of every octave.

Every triangle node carries a fixed MIM capacitor and two switched ones. The
load code picks the capacitance for the octave of the output divide.

.. list-table::
   :header-rows: 1

   * - load1 load0
     - divide
     - capacitance per node
   * - 01 (00 acts the same)
     - 2
     - C0
   * - 10
     - 4
     - C0 + Ca (about 2 C0)
   * - 11
     - 8
     - C0 + Ca + Cb (about 4 C0)

Since the capacitance and the period both scale by the divide, the triangle
amplitude is nearly the same in every octave and varies 2:1 across one.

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
     - differential triangles
   * - vdd, vss
     - supply
     -

Interpolator
------------

``interp`` takes the triangles through 0.4 pF MIM capacitors onto its own
gate bias (``vb``, about 1.0 V, through 110 k). We AC-couple here because a
leaky integrator with a time constant of several periods turns every DC
current error into a large DC offset of the triangle. A 1 % mismatch of the
edge-load PMOS currents would shift one triangle's rising and falling zero
crossings in opposite directions by several degrees, and a duty error of the
I or Q clock does the same. After the coupling capacitor a duty error only
delays that triangle.

Each channel has 31 unit cells in binary groups of 1, 2, 4, 8 and 16. A unit
is an LVT pair with a 10 uA tail and 30 k of source degeneration in each leg,
so the pair stays linear over the 2:1 amplitude range. The pair always
conducts, so the load on the coupling capacitors does not change with the
code. Its drain currents are steered by the magnitude bit either to the
channel's summing lines or to a shared split node, whose two devices feed both
outputs equally. The sign bit drives a four-device commutator that swaps the
channel's summing lines onto the two load resistors. The total current into
the loads is therefore the same for every code, and so is the DC level.

Every group gets its own source resistor in a wider strip (0.35, 0.69, 1.41,
2.85 and 5.73 um) with its length trimmed so the value scales as 1/m. A small
MIM capacitor across each source resistor puts a zero near 1.5 GHz, which
cancels most of the roll-off of the summing and output nodes. LVT source
followers move the output level from about 1.45 V down to about 0.86 V, where
``outbuf`` has the least offset (its threshold moves by 15 mV at 0.7 V and
by 150 mV at 1.34 V).

.. list-table:: Ports of ``interp``
   :header-rows: 1

   * - port
     - direction
     - use
   * - tri_i, tri_ib, tri_q, tri_qb
     - in
     - triangles from ``edgeload``
   * - wi0 to wi5, wq0 to wq5
     - in
     - weights, bit 5 is the sign (1 for negative), bits 4 to 0 the magnitude
   * - itail
     - in
     - 10 uA sourced into the pin
   * - out, outb
     - out
     - interpolated differential output to ``outbuf``
   * - vdd, vss
     - supply
     -

The reset code table follows the triangle law. For code k the phase is
k x 11.25 degrees, and in each quadrant the larger weight is 31 and the smaller
is 31 times the phase from the larger axis over its distance to the other, so
code 1 is (31, 4), code 3 is (31, 19) and code 9 is (-4, 31).

Phase bench
-----------

``benches/phase.sp`` drives ``phase_gen`` from an 800 MHz ring-like clock
(a phase-driven source through 1 k into four kit inverters each side). There
is one transient for each divide. The ring first runs at 800 MHz until the
coupling capacitors have settled, then the 32 codes are stepped every 1.5
output periods (divides 2 and 8 only), and finally the ring steps to 500, 750
and 1000 MHz for 3.5 output periods each. ``benches/phase_post.py`` decodes
the weight bits from the raw file, so it needs no timing from the deck, and
finds the ring frequency from the phase source. The first 0.4 period after a
code change is not measured. The swing of a code is the peak-to-peak value of
``out - outb`` of ``interp`` over the last period it is held, and its level is
the mean of ``(out + outb) / 2`` over the same period.

An octave point counts as covered when both outputs swing from below 10 % to
above 90 % of vdd and every period of the last three is within 20 % of the
expected one. We do not hold the exact period or the duty there, because the
phase of ``clk_p`` is still moving after the ring frequency steps (the
coupling capacitors settle with about 55 ns). Duty is taken in the two code
sweeps, where the bench has settled.

Results
-------

Figures of ``signoff sim signoff/clockgen.toml phase --corner CORNER --samples 0``
on the schematics (nominal, no mismatch).

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss
     - ff
   * - inl_400_deg
     - 4
     - 8.29
     - 8.50
     - 7.85
   * - inl_100_deg
     - 4
     - 3.41
     - 2.66
     - 3.82
   * - swing_var_db
     - 1.0
     - 1.80
     - 1.70
     - 2.18
   * - dc_shift_mv
     - 30
     - 2.4
     - 3.2
     - 2.2
   * - octave_gaps
     - 0
     - 0
     - 1
     - 0
   * - duty_err_pct
     - 5
     - 3.5
     - 10.2
     - 6.6

Power at tt with the ring at 800 MHz, divide 2 and code 5 is 0.18 mW in
``edgeload`` and 1.06 mW in ``interp`` (a scratch copy of the bench with a
separate supply for each cell, mean over 40 ns after 120 ns).

The eight mismatch samples at tt were not run. One run of the bench took 15
to 18 minutes on this machine, so the sample set needs about two hours of one
core. Most of it is the divide-by-8 sweep and the 300 ns the coupling
capacitors need to settle before it.

Open misses
-----------

Phase error at 400 MHz
   The zero crossings of the interpolator's own differential output are
   within 1.6 degrees of the ideal steps (tt, divide 2, dev run of the sweep
   before ``outbuf``), but ``clk_p`` is 8.3 degrees off. ``outbuf`` is built
   for full-swing inputs. With about 70 mV of differential swing its delay
   depends on the input slope, which changes 2:1 over the codes under the
   triangle law (31 s at code 0 and 62 s at code 4), and the error has exactly
   that pattern: codes at 45 degrees come out 8 degrees early. The error is a
   time, so it is a third as large in degrees at 100 MHz (3.4). The same
   effect, seen as a threshold shift, is what made us move the output level.

   Attempts, all at tt on the divide-by-2 sweep:

   1. Followers to 0.86 V and a 25 % larger load (the design above): 8.3
      degrees.
   2. Edge load at 70 uA instead of 50 uA, so the interpolator swings 40 %
      more: 7.2 degrees, and the swing spread grew to 1.9 dB because the
      pairs compress.
   3. Less high-frequency boost (1.5 fF instead of 3.5 fF per unit across the
      source resistors): 8.0 degrees and 1.9 dB.

   At ss the same limit costs an octave point and the duty. With the ring at
   1000 MHz and divide 2 the interpolator output swings about 35 mV each way
   and ``clk_p`` stays high, and at 400 MHz its duty is 59 to 60 %. At ff the
   duty of ``clk_p`` is 6.6 % off at 400 MHz.

   A limiter made for small inputs (a fast gain stage that keeps its delay
   independent of slope) between ``interp`` and the ``clk_p`` buffer is the
   fix we would try next. More swing alone costs power in proportion.

Swing spread
   The pp swing at the 45 degree codes is 23 % above that at code 0 (1.8 dB).
   Summing the measured coupled triangles by the ideal weights already gives
   0.86 dB, from the rounded triangle corners and the bleed curvature. The
   interpolator adds about as much again. Attempts 2 and 3 above did not
   reduce it.

Design failures
---------------

The kit resistor ignores ``mult``
   With ``mult=16`` on ``res_high_po`` the simulated value stays that of one
   resistor, while ``mult`` on a MOSFET does scale. The first cut used
   ``mult`` for the group resistors, so the large groups were almost
   undegenerated. The swing at code 0 was a third of the estimate and the sum
   was distorted. Every group now has its own strip width and length.

Split tails put capacitance on the degeneration
   The first unit had a resistor between the two sources and two half tails.
   The tail drains then sit on the degeneration nodes, and the gain rose by
   10 % from 0.5 to 1.5 GHz with a delay that changed with frequency. A single
   tail on the common node fixed this, at the cost of 0.15 V of headroom.

The output level was wrong for ``outbuf``
   With the loads alone the output sat at 1.34 V and ``clk_p`` never toggled
   (tt, divide 2, ``outbuf`` threshold 155 mV off at that level). The LVT
   followers fixed it.

The weight sources extrapolated
   A behavioural ``pwl()`` of the code index keeps the slope of its last
   segment beyond the last point, so every code after a bit's last change got
   a wrong bit. Each table now ends with a flat point at index 100.

Mismatch switch in the deck
   A deck line ``.param mc_mm_switch=1`` makes signoff refuse every run
   without samples (``signoff sim ... --corner ss`` stops with "asks for
   statistical models"). The line is left out, and signoff sets
   ``MC_MM_SWITCH=1`` itself in each sample run.
