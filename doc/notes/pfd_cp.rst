Detector and charge pump: design notes
======================================

Design
------

The detector (``cells/pfd.sch``) is a static tri-state PFD. Each side is an
edge-triggered set latch with an arm latch (two AOI21 gates, a NOR and an
inverter), so a reset that ends while the clock is still high cannot set the
output again. The two outputs are ANDed by a NAND, delayed by a poly resistor
into a MIM capacitor and fed back as ``rst``. The true output goes through two
inverters and the complement through a pass gate and one inverter, so ``up``
and ``upb`` cross near the same instant.

The sequencer's ``rst`` reaches only the clear of the two flops, through the
NAND that also carries the delayed reset. The arm latches and the set nodes
keep working while ``rst`` is held, so an edge that arrives during the hold
is remembered for as long as its input stays high, and one whose input has
gone low again is forgotten. At the release a flop whose input is high after
such an edge sets at once (0.31 to 0.47 ns after ``rst`` crosses
mid-supply), and any other flop waits for its next edge. The sequencer
releases ``rst`` just after a reference edge, so ``up`` sets at once and
lasts until the next fb edge, which reads fb's lag behind that reference
edge. We keep this on purpose, because a release that waited for a fresh
edge on both inputs would read a lag under half a period as a lead. The
model's detector (``model/detector.sv``) releases the same way, and
``tests/test_detector.py`` runs it through the four release cases of the
``pfd`` bench (Results) against the tt figures.

The pump (``cells/cp.sch``) steers an up source and a down sink between
``vctrl`` and a dump node. A follower made of parallel NMOS-input and
PMOS-input pairs holds the dump node at ``vctrl`` over 0.45 to 1.25 V. A
quarter-size replica of the source, the switches and the sink sits at
``rep``, and a second amplifier of the same kind drives the sink gates
(``vbn``) until ``rep`` equals ``vctrl``. The down current therefore matches
the up current at any ``vctrl``. The current code is an exponent times a
mantissa in the reference path, so the output devices never change size.

The NMOS switches (both in the core and in the replica) are low-threshold
devices. At vctrl 1.25 V their source sits near 0.9 V, and at ss, 1.71 V and
-40 C a standard NMOS with that source and a 1.71 V gate does not turn on.
The diode loads of both amplifiers are low-threshold PMOS for a similar
reason, so the NMOS input pairs stay out of triode at the top of the range.

============  ==========================================================
code bits     effect
============  ==========================================================
code5         unit current times 3.17 (legs of 6 and 13 units)
code4..code0  15 + code[4:0] units of mantissa
============  ==========================================================

Code 27 gives 30.7 uA at tt, which is the reset code for N = 16. With the
6.4 k filter the gain trim lands on codes 20 to 33 at tt, ss and ff
(``model.rst``), near the middle of the trim's codes 0 to 50 in log terms.

Results
-------

Schematics as in this tree, one corner a call:
``signoff sim benches/design.toml pump --corner C --out DIR`` for
tt, ss and ff, and ``signoff sim benches/crossings.toml pump --corner C --out DIR``
for the crossings, and the same for ``pfd``. The pump bench feeds each pump
from its own bias cell with ``cal`` low, as in lock, so the currents follow
the bias block's icp (``icp_feed_ua``). The offset is the net charge per
cycle in lock over the pump current, worst of vctrl 0.45, 0.85 and 1.25 V, at
the code nearest 31 uA. The mismatch is the worst of codes 0, the reset code
and 63 over vctrl 0.45 to 1.25 V.

=========================  ======  ======  ======  =======  ==========  =========  ==========
figure                     tt      ss      ff      ss_cold  ff_hot_low  ss_low_rc  ff_high_rc
=========================  ======  ======  ======  =======  ==========  =========  ==========
reset_delay_ps             212     282     159     266      200         252        186
up_dn_skew_ps              5.9     5.1     5.1     3.4      7.6         4.9        5.1
deadzone_gain              1.07    1.05    1.09    1.07     1.07        1.06       1.07
pfd_power_mw               0.029   0.028   0.031   0.026    0.032       0.027      0.032
icp_feed_ua                10.04   8.17    12.30   8.90     10.20       10.91      9.21
icp_code_min_ua            11.45   9.85    13.54   8.63     12.53       12.88      10.33
icp_code_max_ua            99.85   84.9    119.6   77.9     107.6       110.7      91.2
icp_step_max_pct           6.39    6.37    6.42    6.50     6.36        6.36       6.42
icp_reset_code             27      33      20      35       24          23         32
icp_reset_ua               30.70   31.07   30.61   31.23    31.18       31.28      30.94
updn_mismatch_pct          0.68    1.52    0.44    0.80     2.41        1.22       0.47
offset_ps                  30      42      21      22       35          40         21
cp_power_mw                0.135   0.132   0.150   0.135    0.131       0.133      0.151
=========================  ======  ======  ======  =======  ==========  =========  ==========

The release cases of the ``pfd`` bench run with a 20 ns reference and fb
10 ns late (ref high) or 5 ns late (the others). With fb high at the release,
ref has risen and fallen during the hold, and with both low each has. Starts
are from the release at the ``rst`` pin and widths are of the first pulse
after it, in ns. Each case's other output gives one reset pulse at its next
edge.

===================================  ======  ======  ======
figure                               tt      ss      ff
===================================  ======  ======  ======
ref high: up start                   0.38    0.46    0.31
ref high: up width                   9.55    9.60    9.52
fb high: dn start                    0.38    0.47    0.31
fb high: dn width                    9.04    9.09    9.01
both high: up and dn width           0.21    0.28    0.15
both low: up start                   3.22    3.29    3.17
both low: up width                   5.20    5.26    5.15
===================================  ======  ======  ======

A pump run takes 190 to 325 s of CPU (three bias cells, 64 operating points,
three DC sweeps and three 140 ns transients). A detector run with the
release cases took 324 to 399 s on a loaded machine (2026-12-21).

The code range, taken in units of the feed, is 0.97 (ss_cold) to 1.23
times icp at code 0 and 8.8 to 10.6 times icp at code 63 over these
corners. In microamps it moves with the feed, so no corner holds both 12 and
100 uA, and tt misses 100 uA by 0.15 %; see the last section below.

Failures and fixes
------------------

Netlist was not a subcircuit
    This xschem ignores ``set top_subckt 1``, so the netlist came out with
    ``**.subckt`` and signoff dropped the cell. The Makefile now sets
    ``top_is_subckt``.

Reset loop too slow
    The first detector had minimum-size gates and a 13 k, 9.5 fF RC, and
    its pulse was 464 ps at tt and 627 ps at ss. The poly resistor does not
    fall with temperature to offset the slow gates at ss (a 12 um
    res_high_po_0p35 reads 12.9 k at tt, 15.0 k at ss and 11.1 k at ff), and
    every part of the loop scales by about 1.6 from ff to ss, so we made the
    loop short and centred it: the NOR pull-down and the NAND at 2 to 3 um,
    the reset inverter at 3/6 um and a shorter resistor.

Width measure counted a start-up pulse
    ``rise=3`` in a ``meas`` picked a pulse that the detector makes while it
    leaves its power-up state, and the widths came out negative. The bench
    now measures the first edges after 40 ns with ``td``.

Static offset of the pump in lock
    With aligned inputs, code 27 and the detector driving the pump, the net
    charge per cycle was worth +11, -27 and -64 ps at vctrl 0.45, 0.85 and
    1.25 V (tt, W = 4 um switches, 1/2 um detector drivers). DC mismatch is
    under 0.6 %, so the charge comes from the switching itself. Near the
    crossing of ``dn`` and ``dnb`` both NMOS switches are nearly off, since at
    vctrl 1.25 V their shared source ``sd`` sits at 0.9 V. The sink pulls
    ``sd`` down by about 0.13 V and the switch that turns on refills it from
    ``vctrl``. We tried, all at tt:

    ==========================================  ======  ======  ======
    change                                      0.45 V  0.85 V  1.25 V
    ==========================================  ======  ======  ======
    switches 1.5 um                             -18     -46     -63
    lvt switches                                -16     -38     -65
    1 pF on the bias gates ``p3`` and ``vbn``   +9      -34     -72
    skewed drivers (make before break on dn)    +45     +7      -48
    drivers 3/6 um (faster edges)               +30     -45     -98
    drivers 0.5/1 um (slower edges)             -6      -25     -41
    ==========================================  ======  ======  ======

    The skewed drivers moved the ``dnb`` edge by 75 ps, far outside the
    10 ps match of up and dn, so we kept the slow symmetric drivers and sized
    the dn NMOS (0.62 um) and the up PMOS (0.85 um) to the switch loads. The
    remaining offset goes into the loop's static phase error budget.

Input-range limit of the dump follower
    At the ends of the range only one pair of the follower is active, and
    the dump node sits off vctrl. With the low-threshold loads (see below) a
    scratch DC run of the idle pump gives -8 to -14 mV at 1.25 V and +14 to
    +16 mV at 0.45 V over tt, ss, ss_cold and ff, a few ps of offset.

Down current lost at vctrl 1.25 V, ss, -40 C
    At ss_cold up and down differed by 191 to 199 % at every code, from a
    down current that collapsed at vctrl 1.25 V only. The down switch M28
    had its source ``sd`` at 0.95 V and a threshold of 0.93 V with body
    effect, so it passed 0.15 uA against 6.59 uA of up current. The
    replica's switch M33 was off the same way, and the replica amplifier,
    whose PMOS diode load has a 1.1 V threshold there, left its input device
    M45 in triode with ``vbn`` at 0.54 V. We made M28, M29 and M33
    nfet_01v8_lvt and the loads M37, M38, M47 and M48 pfet_01v8_lvt at their
    old sizes. At ss_cold ``sd`` now sits at 0.92 V with the switch on,
    ``vbn`` at 0.69 V, and the mismatch is 0.80 %, with no up current moved.

Bench feed did not follow the bias block
    A 60 um res_high_po into a PMOS diode gave 6.88 uA at ss_cold where the
    bias block gives 8.90 uA, which scaled every current down by a quarter.
    Each pump in the bench now has its own bias cell.

Reset pulse over 300 ps at ss, -40 C
    The detector's pulse with aligned inputs was 335 ps at ss_cold, 286 ps
    at ss_low_rc, 250 ps at ff_high_rc and 237 ps at ff_hot_low. A scratch
    copy of one stage of ``benches/pfd.sp`` timed each part of the reset
    loop (ps):

    ============================  ====  =======  ====
    part                          tt    ss_cold  ff
    ============================  ====  =======  ====
    NAND of q_up and q_dn         59    75       40
    R1 and C1 to mid-supply       92    99       73
    gate that drives clr          101   163      79
    NOR that clears q             40    51       29
    whole pulse                   262   337      202
    ============================  ====  =======  ====

    The gate that drives ``clr`` varies most, because its PMOS has a 1.1 V
    threshold at ss, -40 C and turns on late on the slow RC ramp. The gates
    alone (R1 at 0.5 um) spread by 1.65, inside the 2 to 1 window, so R1
    only centres it. An R1 of 1.6 um gave 165 to 293 ps over the seven
    corners and 1.2 um gave 158 to 284 ps, which we took.

Output sources at L = 1 um (not kept)
    Sources at L = 1 um varied less with vctrl (1.4 % against 4.2 % at code
    0, tt) and lifted code 63 to 102.6 uA, but the larger switch node shares
    more charge and the offset in lock grew from 29 to 41 ps at tt, so the
    sources stay at 0.5 um.

Code range against the corners
    The code map spans 9.7 (8.7 measured at tt, since the mirrors compress
    at high current), while icp follows 1/R on purpose (8.17 uA at ss to
    12.30 uA at ff), so 12 and 100 uA at every corner would need a span near
    12.6. The gain trim needs a given Icp times R, which the span covers in
    units of icp. At tt the top code reads 99.85 uA, 0.15 % short of
    100 uA. Longer sources or 1.5 % more current on every code would reach
    it but cost offset or move the reset current the loop was sized for, so
    we left the currents where they were.
