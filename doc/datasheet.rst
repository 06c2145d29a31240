lodestone_iq_clockgen datasheet
===============================

lodestone_iq_clockgen multiplies a 50 MHz reference by an integer N from 10 to 20 into a ring
oscillator at 0.5 to 1.0 GHz, divides the ring by 2, 4 or 8 into I and Q, and places a second clock
at any of 32 phases in 11.25 degree steps. It runs from one 1.8 V supply (1.71 to 1.89 V) from -40 to
125 C in SKY130.

Every figure below names its source. In this release every analog figure comes from the schematics
with junction areas and estimated wire loads. Nothing is drawn yet, so there is no extracted
figure, and the model and the logic are not built.

Operation
---------

The detector (``pfd``) is a tri-state detector with a reset delay of about 220 ps, which removes the
dead zone. The pump (``cp``) steers its up and down currents between vctrl and a dump node that a
follower holds at vctrl, and a replica sets the down current equal to the up current. Its 6-bit
code spans 11.5 to 100 uA in steps under 6.4 %, and code 27 gives 31 uA, the reset value. The
filter (``lpf``) is R = 16 k, C1 = 33 pF, C2 = 1.8 pF, R3 = 10 k and C3 = 0.45 pF of MIM plus the
ring's input. Its force switches drive the pump node and the C1 plate together to 0.50, 0.85 or
1.20 V while the sequencer calibrates.

The ring (``vco``) has three pseudo-differential stages of lvt inverters on a supply node fed by a
PMOS mirror. About three quarters of its current is fixed, from the bias block, and the rest comes
from a degenerated V-to-I on vtune, so every band tunes by a similar fraction of its frequency. A
binary bank of MIM capacitors on every stage sets 16 bands, band 0 fastest. The buffer
(``vcobuf``) turns the ring's swing into full-swing complementary clocks for the feedback divider
and the phase generator.

The feedback divider (``fbdiv``) is four TSPC 2/3 cells with range extension, so N runs from 8 to
31, and a retiming flop clocked by the ring, so the chain's delay drops out of fb. The phase
generator (``phase_gen``) has two pre-divider stages, a 3:1 differential clock mux and the last
divide-by-two (``iqdiv``), whose master and slave give I and Q. An edge load (``edgeload``) turns I
and Q into triangles in a switched capacitor chosen by the output divide, and the interpolator
(``interp``) adds them with sign and 5-bit magnitude weights. Two output buffers (``outbuf``) with
glitch-free gates drive the I clock and the shifted clock into 150 fF each.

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
signoff/clockgen.toml`` on the schematics. The block figures below come from the design benches,
each run by ``signoff sim signoff/clockgen.toml BENCH --corner C`` on the schematics. These benches
carry no rows yet.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - tt
     - ss
     - ff
   * - detector reset delay (ps)
     - pfd
     - 217
     - 284
     - 162
   * - detector up to dn skew (ps)
     - pfd
     - 4.0
     - 3.5
     - 5.1
   * - pump current at code 0 and 63 (uA)
     - pump
     - 11.5, 100.0
     - 11.0, 94.6
     - 13.0, 114.5
   * - largest pump code step (%)
     - pump
     - 6.4
     - 6.4
     - 6.4
   * - pump up to down mismatch over vctrl 0.45 to 1.25 V (%)
     - pump
     - 0.59
     - 1.17
     - 0.50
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
   * - forced filter settling to 1 mV (ns, limit 960)
     - bias
     - 226
     - 314
     - 160
   * - ring tuning per band, least (%)
     - vco
     - 28.7
     - 26.3
     - 28.5
   * - local against secant gain, worst (%)
     - vco
     - 5.3
     - 9.0
     - 5.7
   * - ring power near 800 MHz (mW)
     - vco
     - 4.80
     - 3.23
     - 7.43
   * - I to Q skew at 400 MHz, nominal (ps)
     - outdiv
     - 0.51
     - 0.69
     - 0.28
   * - feedback divider power at 800 MHz, N = 16 (mW)
     - fbdiv
     - 0.31
     - 0.29
     - 0.34

The ring's gain near 800 MHz is 270 MHz/V at tt (loop bench, tuning probe), above the 200 MHz/V of
the plan, so the reset pump code gives a wider loop than the nominal 1.6 MHz until the gain trim
sets the pump current. The I to Q skew over eight mismatch samples at tt was 1.42 ps rms for the
last divider alone, from a hand run of the outdiv deck that is not part of sign-off.

Plots
-----

.. image:: plots/tuning_tt.png

.. image:: plots/lock_tt.png
