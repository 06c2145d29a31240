lodestone_iq_clockgen datasheet
===============================

lodestone_iq_clockgen multiplies a 50 MHz reference by an integer N from 10 to 20 into a ring
oscillator at 0.5 to 1.0 GHz, divides the ring by 2, 4 or 8 into I and Q, and places a second clock
at any of 32 phases in 11.25 degree steps. It runs from one 1.8 V supply (1.71 to 1.89 V) from -40 to
125 C in SKY130.

Every figure below names its source. The ring with its band bank (``vco``) is drawn, and every
bench that holds it simulates its extracted layout (capacitance only). Every other analog block is
simulated from its schematic with junction areas and estimated wire loads. The loop's cold start,
bandwidth (the closed-loop -3 dB frequency from reference phase to output phase) and jitter come
from the real-number model around the synthesisable logic, with its parameters measured at the same
corner on the extracted ring and the other blocks' schematics.

Operation
---------

The detector (``pfd``) is a tri-state detector with a reset delay of about 210 ps, which removes the
dead zone. Its ``rst`` input, driven by the sequencer, holds both flip-flops clear until the loop
closes. An edge that arrives during the hold is kept, so at the sequencer's release, just after a
reference edge, up rises at once and reads fb's lag behind that edge. A small sampler
(``pesample``) takes up about 1 ns after each reference edge and dn about 1 ns after each fb edge
(1.02, 1.17 and 0.87 ns at tt, ss and ff in its design bench), which the logic reads as a phase
error beside the count. The pump (``cp``) steers its up and down currents between vctrl and a dump node that a
follower holds at vctrl, and a replica sets the down current equal to the up current. Its 6-bit
code spans 11.5 to 100 uA at tt in steps under 6.4 %, and code 27 gives 31 uA, the reset value. The
filter (``lpf``) is R = 6.4 k, C1 = 82.5 pF, C2 = 4.5 pF, R3 = 4 k and C3 = 1.04 pF of MIM plus the
ring's input, scaled from the plan's values by the ring's measured gain so that the trim lands near
the middle of the pump's codes. Its force switches drive the pump node and the C1 plate together to 0.50, 0.85 or
1.20 V while the sequencer calibrates.

The ring (``vco``) has three pseudo-differential stages of lvt inverters on a supply node fed by an
lvt PMOS mirror of ratio 12.2 (440 fingers of 10/1 against 36), which stays saturated across the
tuning window at 1.71 V. Part of its current is fixed, from the bias block through an RC low-pass of
about 50 kHz on the mirror gate (a power-up timer shorts its resistor at first), and the rest comes
from a degenerated V-to-I on vtune, so every band tunes by a similar fraction of its frequency, 40
to 60 % over 0.45 to 1.25 V, enough to hold a band chosen at one temperature extreme at the other. A
binary bank of MIM capacitors on every stage sets 16 bands, band 0 fastest, and a weak hold on each
off plate keeps it from swinging below vss. The buffer (``vcobuf``) turns the ring's swing into
full-swing complementary clocks for the feedback divider and the phase generator.

The feedback divider (``fbdiv``) is four TSPC 2/3 cells with range extension, so N runs from 8 to
31, and a retiming flop clocked by the ring, so the chain's delay drops out of fb. The phase
generator (``phase_gen``) has two pre-divider stages, a 3:1 differential clock mux and the last
divide-by-two (``iqdiv``), whose master and slave give I and Q. An edge load (``edgeload``) turns I
and Q into near-sinusoidal edges, a steered triangle followed by two more poles, all switched by the
output divide, and the interpolator (``interp``) adds them with sign and 5-bit magnitude weights
from a rounded cosine table, then lifts the sum through two gain stages. Two output buffers
(``outbuf``) drive the I clock and the shifted clock into 150 fF each, with gates that never cut a
pulse at the sign-off corners, except at ss, -40 C, where a gate change at the top of the octave can
cut a pulse.

Calibration and lock
--------------------

The logic (``rtl/``, clocked by the reference) waits 250 cycles (5 us) after reset for the bias
block's start-up, so ``rst_n`` must be held until the supply is within its range. The timer on the
ring's bias filter releases during the wait or the band search, so the search may count a ring whose
bias is still settling. The logic starts the ring at vmid with the divider at 8, finds the band by a
binary search on 32-cycle counts (a window with no fb edge reads as too fast), recounts the last
band and the next over 80 cycles and keeps the nearer, trims the pump code from two 128-cycle counts
at vctrl forced to 0.50 and 1.20 V, closes the loop and declares lock after 128 cycles of zero
accumulated count error with no phase-error sample from ``pesample``. A ring held 0.2 % or more off
its target is never declared locked. Loss is two counts of accumulated error or four phase-error
cycles running, and with no lock 1024 cycles after close the sticky ``lock_timeout`` bit is set. A
trim override above code 37 is refused. Both outputs stay low until lock. *Calibration and lock
logic* has the sequence, the registers and the ports.

.. image:: plots/lock_reset_tt.png
   :width: 480

The plot is the model's cold start at tt with N = 16 (``make``, which runs ``signoff sim
benches/design.toml reset --corner tt``, run on 2026-12-21 at f9e73dd), from block measurements on
the extracted ring and the other blocks' schematics.

Phase noise
-----------

.. image:: plots/phase_noise_ss.png
   :width: 480

Phase noise at the oscillator by source at ss, 800 MHz (model bench at ss, an estimate from
``.noise`` at the ring's bias points through its impulse sensitivity function, with the pump,
filter, divider and reference sources shaped by the loop), drawn from the model bench at ss in the
sign-off run of 2026-12-21 at f9e73dd, with the ring simulated from its extracted layout (*Noise
budget notes*, *Ring layout notes*). The integrated jitter from 10 kHz to 25 MHz is in the results
table of the README.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ref
     - in
     - 50 MHz reference
   * - pfd_rst
     - in
     - holds the detector's flip-flops clear until the loop closes
   * - cal
     - in
     - runs the force ladder while the sequencer calibrates
   * - band[3:0]
     - in
     - ring band, 0 fastest
   * - code[5:0]
     - in
     - pump current code, 27 for 31 uA
   * - n[4:0]
     - in
     - feedback ratio, 8 to 31
   * - force_lo, force_hi, force_mid
     - in
     - force vctrl to 0.50, 1.20 or 0.85 V
   * - sel[1:0], en_pre1, en_pre2, load[1:0]
     - in
     - output divide: sel 01, 10, 11 for 2, 4, 8, with the matching pre-divider enables and load
   * - wi[5:0], wq[5:0]
     - in
     - interpolator weights, bit 5 the sign
   * - en_i, en_p
     - in
     - output enables, latched while each output's own clock is low
   * - clk_i, clk_p
     - out
     - I clock and the shifted clock, 62.5 to 500 MHz
   * - fb, vctrl
     - out
     - divided clock for the logic, and the pump node for test
   * - vdd, vss
     - supply
     - 1.8 V

Results
-------

The sign-off rows, with every corner, are in the project's README, made by ``signoff run
signoff/clockgen.toml`` and ``signoff run signoff/ring.toml`` with the ring from its extracted layout. The block figures below come from the design benches,
each run by ``signoff sim benches/design.toml BENCH --corner C`` on the schematics on 2026-12-20
(the detector and pump after their mend for the crossings, *Detector and charge pump: design notes*). These benches
carry no rows and run outside the sign-off run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - tt
     - ss
     - ff
   * - detector reset delay (ps)
     - pfd
     - 212
     - 282
     - 159
   * - detector up to dn skew (ps)
     - pfd
     - 5.9
     - 5.1
     - 5.1
   * - pump current at code 0 and 63, fed by the bias cell (uA)
     - pump
     - 11.45, 99.85
     - 9.85, 84.9
     - 13.54, 119.6
   * - largest pump code step (%)
     - pump
     - 6.39
     - 6.37
     - 6.42
   * - pump up to down mismatch over vctrl 0.45 to 1.25 V (%)
     - pump
     - 0.68
     - 1.52
     - 0.44
   * - bias currents (uA)
     - bias
     - 10.0
     - 8.2
     - 12.3
   * - force levels vlo, vmid, vhi (V)
     - bias
     - 0.501, 0.850, 1.200
     - 0.478, 0.809, 1.140
     - 0.523, 0.891, 1.259
   * - forced filter within 1 mV of the ladder tap (ns, the sequencer waits 960)
     - bias
     - 416
     - 570
     - 301
   * - ring tuning per band, least f_max / f_min - 1 (%)
     - vco
     - 71.4
     - 61.9
     - 74.1
   * - local against secant gain, worst (%, plan 10)
     - vco
     - 12.3
     - 21.6
     - 10.6
   * - band 0 and band 15 at vctrl 0.85 V (MHz)
     - vco
     - 1304, 352
     - 1045, 263
     - 1616, 478
   * - ring power at vctrl 0.85 V, band 0 (mW)
     - vco
     - 5.46
     - 4.49
     - 6.78
   * - I to Q skew at 400 MHz, nominal (ps)
     - outdiv
     - 0.51
     - 0.69
     - 0.28
   * - feedback divider power at 800 MHz (mW)
     - fbdiv
     - 0.42
     - 0.39
     - 0.46

The ring figures are from the sign-off run of 2026-12-21 at f9e73dd (``vco`` bench, extracted
ring), the divider's power from the run at 5e08f52 (``fbdiv`` bench, schematic ring), the detector, pump and force settling figures from runs of their design benches on the
designs of this release (*Detector and charge pump: design notes*, *Loop filter and bias*), and the other bias and the
output divider figures from earlier runs of their benches. The ladder tap itself is pulled by the
closing force switch and recovers with the filter, so vtune reaches its own final value later than
the force figure. The re-centred ring's gain near 800 MHz is 490 to 550 MHz/V at tt, more than twice
the 200 MHz/V of the plan, so the filter was scaled by 2.5 (R down, the capacitors up) and the trim
now lands near the middle of the pump's codes. The I to Q skew over eight mismatch samples at tt was 1.42 ps rms for the
last divider alone, from a hand run of the outdiv deck that is not part of sign-off.

Plots
-----

.. image:: plots/tuning_tt.png

The ring's tuning at tt (``vco`` bench, extracted layout), drawn by ``benches/plot_tuning.py`` from
the sign-off run of 2026-12-21 at f9e73dd (``make typical`` draws it from its own run at tt).

.. image:: plots/lock_tt.png

The settling run at tt from a 2 ns phase step (``loop`` bench, detector, pump, filter and bias on
transistors, ring and divider behavioural and fitted to the extracted ring), drawn by
``benches/plot_lock.py`` from the same sign-off run, with the detector released just after a
reference edge as the sequencer releases it.

Layout
------

.. image:: plots/vco_layout.png
   :width: 600

The ring with its band bank (``make layout``, drawn by ``make layout-plot``). The six ring nodes
sit in three mirrored rows at the top with their bank units beside them, and the bias part (V-to-I,
supply mirror, filter and timer capacitors) lies below. From ``signoff run signoff/ring.toml`` of
2026-12-21 at f9e73dd (extracted layout):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - area (um2)
     - 65874
   * - extracted wiring capacitance, whole cell (fF)
     - 6169
   * - wiring on each ring node, to ground and static nets (fF)
     - about 24
   * - ring node to its own bank plates (fF a unit)
     - 2.8
   * - off plate to ground (fF a unit)
     - 2.6
   * - DRC errors, Magic's full rules and the kit's KLayout deck
     - 0
   * - LVS
     - match, 114 devices and 10 ports

The per-node figures are from ``signoff extract signoff/ring.toml vco`` on the layout before the
re-centre, whose ring core is the same (*Ring layout notes*).
