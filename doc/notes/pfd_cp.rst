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

A pump run takes 190 to 325 s of CPU (three bias cells, 64 operating points,
three DC sweeps and three 140 ns transients), a detector run 170 to 220 s.

The code range, taken in units of the feed, is 0.97 (ss_cold) to 1.23
times icp at code 0 and 8.8 to 10.6 times icp at code 63 over these
corners. In microamps it moves with the feed, so no corner holds both 12 and
100 uA, and tt misses 100 uA by 0.15 %; see the last section below.

Failures and fixes
------------------

Netlist was not a subcircuit
    The Makefile passed ``set top_subckt 1`` to xschem, which this xschem
    ignores, so ``build/cells/pfd.spice`` came out with ``**.subckt`` and
    signoff dropped the cell. The variable is ``top_is_subckt``; the
    Makefile now sets that.

Reset loop too slow
    The first detector had minimum-size gates and a 13 k, 9.5 fF RC. Its
    zero-offset pulse was 464 ps at tt and 627 ps at ss (bench ``pfd``).
    We had expected the poly resistor to fall with temperature and offset the
    slow gates at ss, but it does not: a 12 um res_high_po_0p35 read
    12.9 k (tt), 15.0 k (ss) and 11.1 k (ff). Every part of the loop scales by
    about 1.6 from ff to ss, so the only fix is to make the loop short and
    centre it. We widened the NOR pull-down and the NAND to 2 to 3 um, made
    the reset inverter 3/6 um and cut the resistor to 3.5 um. The pulse is
    now 217 ps at tt, 284 ps at ss and 162 ps at ff.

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
    10 ps match of up and dn, so we kept the slow symmetric drivers and then
    sized the dn NMOS (0.62 um) and the up PMOS (0.85 um) to match the
    different switch loads. The remaining offset grows towards high vctrl and
    goes into the static phase error budget of the loop.

Input-range limit of the dump follower
    At the ends of the range only one pair of the follower is active, and
    the dump node sits off vctrl. It was 25 mV below vctrl at 1.25 V and
    11 mV above at 0.45 V (tt). With the low-threshold loads (see below) a
    scratch DC run of the idle pump, fed by a bias cell, gives -11 mV at
    1.25 V and +15 mV at 0.45 V at tt, and -8 to -14 mV and +14 to +16 mV
    at ss, ss_cold and ff. This adds a few ps of offset at the ends of the
    range.

Down current lost at vctrl 1.25 V, ss, -40 C
    At the ss_cold crossing (ss, 1.71 V, -40 C, high R and C) up and down
    differed by 191 to 199 % at every code, from a down current that
    collapsed at vctrl 1.25 V only. At 0.45 and 0.85 V both matched within
    1 %. The DC operating point of the static down pump at code 0 shows why.
    The down switch M28 had its source ``sd`` at 0.95 V and a threshold of
    0.93 V with body effect, so with 0.76 V of gate drive it passed 0.15 uA
    against 6.59 uA of up current. The replica's own NMOS switch M33 was off
    the same way, so the replica source pulled ``rep`` to vdd. The replica
    amplifier then could not raise ``vbn``. Its PMOS diode load has a 1.1 V
    threshold at this corner, which held ``da2`` at 0.53 V and left the input
    device M45 in triode with 1 mV across it, so ``vbn`` sat at 0.54 V. The up
    side was not the cause (its switch node ``su`` was at 1.27 V and the up
    current 2.6 % below its 0.85 V value), nor was the sink's headroom.

    We made M28, M29 and M33 nfet_01v8_lvt and the amplifier loads M37, M38,
    M47 and M48 pfet_01v8_lvt, all at their old sizes. At ss_cold ``sd`` now
    sits at 0.92 V with the switch on, ``vbn`` at 0.69 V, and the mismatch is
    0.80 %. The change moves no up current (the same 6.80 uA at code 0 with
    the old feed) and moves the down current only where it had failed.

Bench feed did not follow the bias block
    The bench used to feed the pumps from a 60 um res_high_po into a PMOS
    diode, which gives (vdd - Vsg) / R. At ss_cold the PMOS needs 1.1 V, and
    the feed fell to 6.88 uA where the bias block gives 8.90 uA. This alone
    scaled every current down by a quarter (code 0 at 6.76 uA, code 63 at
    60.9 uA) but did not cause the mismatch. Each pump in the bench now has
    its own bias cell, so its feed is the bias block's icp at every corner.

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
    threshold at ss, -40 C and turns on late on the slow RC ramp. With R1
    cut to 0.5 um the gates alone gave 199, 246 and 149 ps, a spread of 1.65
    that fits the 2 to 1 window, so the resistor only has to centre it. Over
    all seven corners an R1 of 1.6 um gave 165 to 293 ps (ss at 125 C is the
    slowest), and 1.2 um gave 158 to 284 ps. We took 1.2 um, which leaves
    about 5 % at each end. The bench then reads 159 ps (ff) to 282 ps (ss)
    over the seven corners, with up and dn within 7.6 ps.

Output sources at L = 1 um (not kept)
    With the up source, its diode and the replica source at L = 1 um and
    W = 8 um, the current at tt varied less with vctrl (1.4 % from 0.45 to
    1.25 V at code 0, against 4.2 %) and code 63 rose from 99.85 to
    102.6 uA. The offset in lock grew from 29 to 41 ps at tt (both runs
    with the detector's earlier 3.5 um R1), because the larger switch node
    shares more charge. The offset goes straight into the static phase
    error, so the sources stay at 0.5 um.

Code range against the corners
    The code map is fixed at 15 + code[4:0] units times 1 or 3.17, a span of
    9.7 (8.7 measured at tt, since the mirrors compress at high current).
    The bias block's icp follows 1/R on purpose, from 8.17 uA at ss to
    12.30 uA at ff, so holding 12 and 100 uA at every corner would need a
    span of about 100/12 times 1.51, near 12.6. What the gain trim needs is
    a given Icp times R, which the code span covers in units of icp. At tt
    the top code reads 99.85 uA, 0.15 % short of 100 uA. The only cell
    changes that reach 100 uA (longer sources above, or 1.5 % more current
    on every code) cost offset or move the reset current that the loop and
    the model were sized for, so we left the currents where they were.
