Loop bring-up notes
===================

We closed the loop on behavioural blocks first (``benches/loop_bringup.sp``, with the stand-ins in
``spice/behavioural.spice``), at N = 16 and 800 MHz, and then put in the transistor cells one at a
time. Every run below was at tt on the schematics, 5 us at a 25 ps step. Each swap ran a copy of
``benches/loop_bringup.sp`` with the chosen instances renamed from the ``_b`` stand-ins to the cells,
and with the bias cell added once the pump was on transistors (it feeds icp). Those copies were
scratch files and are not committed, so the table records what they gave.

.. list-table::
   :header-rows: 1

   * - Transistor blocks
     - Result
   * - none
     - locks, vtune settles at 0.85 V, phase error 0 ps
   * - pfd
     - locks, phase error -2 ps
   * - pfd, cp, bias
     - locks, static phase error 31 ps, 6 minutes of CPU
   * - pfd, cp, lpf, bias
     - locks, static phase error 19 ps, 8 minutes of CPU
   * - pfd, cp, lpf, bias, vco, vcobuf
     - did not finish within 30 minutes
   * - all of pll_core
     - did not finish within 40 minutes

Loop too slow on transistors
----------------------------

With the ring on transistors the 5 us run did not finish. A 100 ns piece of the whole pll_core
(about 470 devices with the feedback divider and the phase generator's first stage as load) took
5938 time points and 63 s, so 5 us would take about 50 minutes a corner, beyond the 30 minutes
that the loop bench may take. The ring with a behavioural divider was slower still, because the
event bridges force extra points at every ring edge.

The loop bench therefore uses the two runs that the specification allows. The settling run keeps
the detector, pump, filter and bias on transistors and replaces ring and divider by a controlled
oscillator and a counter, fitted at the same corner to the transistor ring's tuning at five vctrl
points and to the transistor divider's delay. A second run holds pll_core wholly on transistors for
ten reference cycles from lock and checks the count and the sign of the correction. Each figure of
the loop bench says which run made it.

Phase step taken against the wrong divider
------------------------------------------

The first settling run started 8.6 ns off instead of 2 ns, because the reference was placed
against the transistor divider's edges while the behavioural counter starts at another phase. The
step is now placed against the behavioural ring and divider's own open-loop edges.

Divider start-up pulled vtune down
----------------------------------

In the first transistor cycles run the divider gave two feedback edges 10 ns apart at power-up,
before the first reference edge. The detector held dn for 30 ns and vtune fell by 125 mV, so the
loop was far from lock and only ten feedback edges came in the run. The reference now follows
every open-loop feedback edge from power-up, including the short first cycle, and then runs on at
50 MHz, so the detector sees a reference edge just ahead of every feedback edge.

Detector flop set at the operating point
----------------------------------------

The first transistor cycles run with the following reference still went the wrong way. The
operating point left the detector's dn flop set, so the first reference edge only cleared it, every
later feedback edge was paired with the next reference edge, and dn was held for about 18 ns a cycle
while vtune fell. The settling run, with both flops set at its operating point, lost its first
feedback edge in the same way. Each run now starts with both detector flops cleared
(``.ic`` on q_up and q_dn), as the sequencer leaves them when it closes the loop, and a 60 ns piece
of the settling run at tt then gives a 2.2 ns dn pulse on the first pair of edges.

Transistor ring faster in the loop
----------------------------------

In the cycles run at tt the feedback edges drift early by about 150 ps a cycle, so the transistor
ring runs about 0.75 % faster in the loop than in the open-loop run that held vtune with a source,
at the same starting vtune. We have not found the cause yet. A likely one is charge that the
V-to-I device (W = 200 um) couples back onto the 0.45 pF vtune node. The settling run uses a
behavioural ring that does not load vtune, so its spur figure does not contain this effect.
