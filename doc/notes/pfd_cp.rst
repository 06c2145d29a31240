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

The sequencer's ``rst`` drives only the flops' clear, so an edge that
arrives during the hold stays in its arm latch while its input is high and
is forgotten once the input falls. At the release a flop whose input is high
after such an edge sets at once (0.31 to 0.47 ns after ``rst`` crosses
mid-supply), and any other flop waits for its next edge. The sequencer
releases just after a reference edge, so ``up`` sets at once and lasts until
the next fb edge, a reading of fb's lag. We keep this, because a release
that waited for fresh edges would read a lag under half a period as a lead.
``model/detector.sv`` does the same, and ``tests/test_detector.py`` checks
it against the tt release cases below.

The pump (``cells/cp.sch``) steers an up source and a down sink between
``vctrl`` and a dump node. A follower made of parallel NMOS-input and
PMOS-input pairs holds the dump node at ``vctrl`` over 0.45 to 1.25 V. A
quarter-size replica of the source, the switches and the sink sits at
``rep``, and a second amplifier of the same kind drives the sink gates
(``vbn``) until ``rep`` equals ``vctrl``. The down current therefore matches
the up current at any ``vctrl``. The current code is an exponent times a
mantissa in the reference path, so the output devices never change size.
The NMOS switches of the core and the replica are low-threshold devices,
because at vctrl 1.25 V their source sits near 0.9 V, and the amplifiers'
diode loads are low-threshold PMOS to keep the input pairs out of triode.

============  ==========================================================
code bits     effect
============  ==========================================================
code5         unit current times 3.17 (legs of 6 and 13 units)
code4..code0  15 + code[4:0] units of mantissa
============  ==========================================================

Code 27 gives 30.7 uA at tt, which is the reset code for N = 16. With the
6.4 k filter the gain trim lands on codes 20 to 33 at tt, ss and ff
(*Model bench and parameter file*), near the middle of the trim's codes 0 to 50 in log terms.

The phase-error sampler (``cells/pesample.sch``) hangs on the detector's
inputs and true outputs. The logic synchronises its two levels into the
reference domain and calls a cycle's phase error high when either is set.
Each side is an inverter that puts about 2 fF on its input, a 26 um
res_high_po_0p35 into the gate of a 2 by 2 um NMOS, three inverters for the
clock pair and a static master-slave flip-flop of minimum devices, which
holds its sample even if its clock stops. The delay d from an input edge
to the sampling clock is held within 0.6 to 1.3 ns. ``pll_core`` and
``clockgen`` carry the outputs as ports ``pe_up`` and ``pe_dn``.

==============  ===  ===================================================
port            dir  function
==============  ===  ===================================================
ref, fb         in   the detector's inputs
up, dn          in   the detector's true outputs
pe_up, pe_dn    out  ``up`` sampled d after ``ref`` rises, ``dn`` d after ``fb`` rises
==============  ===  ===================================================

A sample reads high when fb lags (``pe_up``) or leads (``pe_dn``) by more
than a threshold, which is d less the input delay, the reset delay and about
0.15 ns for the flip-flop. In lock the pulse ends about 0.44 ns after the
edge at tt, well before the sample, and the threshold stays at 0.39 to
0.43 ns over tt, ss and ff. The model's detector has no input delay, so a
model samples its ``up`` at the edge plus the threshold plus the reset delay
(0.57 to 0.67 ns) to read as the cell does.

Results
-------

Schematics as in this tree, one corner a call of ``signoff sim
benches/design.toml BENCH --corner C`` (``benches/crossings.toml`` for the
crossings). The pump bench feeds each pump from its own bias cell with
``cal`` low, as in lock. The offset is the net charge per cycle in lock over
the pump current, worst of vctrl 0.45, 0.85 and 1.25 V, at the code nearest
31 uA. The mismatch is the worst of codes 0, the reset code and 63. The
release and sampler figures come from runs of 2026-12-21.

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

The ``pfd`` bench's release cases have fb 10 ns (ref high) or 5 ns late.
With fb high ref has risen and fallen in the hold, and with both low each
has. Starts are from the release at the ``rst`` pin, and each case's other
output gives one reset pulse. The ``pesample`` bench loads each output with
the input inverter of a kit flip-flop (sky130_fd_sc_hd__dfxtp_1). fb runs
20 ps a period slow from 0.1 ns late, or fast from 0.1 ns early, as a ring
0.1 % off does. The threshold is the mean pin lag of the last low and first
high sample (within 10 ps), and the other output never read high.

=========================================  ======  ======  ======
figure (ns, power in uW)                   tt      ss      ff
=========================================  ======  ======  ======
release, ref high: up start                0.38    0.46    0.31
release, ref high: up width                9.55    9.60    9.52
release, fb high: dn start                 0.38    0.47    0.31
release, fb high: dn width                 9.04    9.09    9.01
release, both high: up width               0.21    0.27    0.15
release, both low: up start                3.22    3.29    3.17
release, both low: up width                5.20    5.26    5.15
d_up_ns and d_dn_ns, to the sampler clock  1.02    1.17    0.87
threshold_up_ns, fb late                   0.43    0.39    0.41
threshold_dn_ns, fb early                  0.43    0.39    0.41
threshold plus reset delay (model)         0.64    0.67    0.57
pesample_power_uw                          14.2    13.1    15.7
=========================================  ======  ======  ======

The window that reads no error is 0.78 to 0.86 ns wide, so a ring held
0.1 % off leaves it within 43 of the 128 cycles that lock needs. At the
crossings (``benches/crossings.toml``) the RC and the detector's devices part
ways: d is 1.36, 0.87, 0.96 and 1.09 ns at ss_cold, ff_hot_low, ss_low_rc and
ff_high_rc, with thresholds of 0.58, 0.33, 0.21 and 0.61 ns. d passes 1.3 ns
at ss_cold, but a ring 0.1 % off still leaves its 1.16 ns window within 58
cycles, and ss_low_rc keeps 0.21 ns against 0.1 ns of static error. A pump run
takes 190 to 325 s of CPU, and on a loaded machine (2026-12-21) a detector
run with the release cases took 324 to 454 s and a sampler run 260 to 346 s.

Failures and fixes
------------------

Netlist was not a subcircuit
    This xschem ignores ``set top_subckt 1`` and wrote ``**.subckt``, so
    signoff dropped the cell. The Makefile now sets ``top_is_subckt``.

Reset loop too slow
    Minimum-size gates and a 13 k, 9.5 fF RC gave 464 ps at tt and 627 ps
    at ss. The poly resistor does not fall at ss to offset the slow gates
    (12.9 k at tt, 15.0 k at ss, 11.1 k at ff for 12 um), so we made the
    loop short and centred it: the NOR pull-down and the NAND at 2 to 3 um,
    the reset inverter at 3/6 um and a shorter resistor.

Width measure counted a start-up pulse
    ``rise=3`` picked a pulse from the detector's power-up state and gave
    negative widths. The bench now measures the first edges after 40 ns.

Static offset of the pump in lock
    With aligned inputs and code 27 the net charge per cycle was worth +11,
    -27 and -64 ps at vctrl 0.45, 0.85 and 1.25 V (tt), with under 0.6 % of
    DC mismatch. Near the crossing of ``dn`` and ``dnb`` both NMOS switches
    are nearly off, the sink pulls their shared source ``sd`` down by about
    0.13 V, and the switch that turns on refills it from ``vctrl``. We
    tried, all at tt:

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
    At the ends of the range only one pair of the follower is active. A
    scratch DC run of the idle pump puts the dump node -8 to -14 mV off at
    1.25 V and +14 to +16 mV at 0.45 V, a few ps of offset.

Down current lost at vctrl 1.25 V, ss, -40 C
    At ss_cold up and down differed by 191 to 199 % at every code, from a
    down current that collapsed at vctrl 1.25 V only. The down switch M28
    had its source ``sd`` at 0.95 V and a threshold of 0.93 V with body
    effect, so it passed 0.15 uA against 6.59 uA of up current. The
    replica's switch M33 was off too, and the replica amplifier's 1.1 V PMOS
    load left M45 in triode with ``vbn`` at 0.54 V. We made M28, M29 and M33
    nfet_01v8_lvt and M37, M38, M47 and M48 pfet_01v8_lvt at their old
    sizes, which gives 0.80 % with no up current moved.

Bench feed did not follow the bias block
    A 60 um res_high_po into a PMOS diode gave 6.88 uA at ss_cold where the
    bias block gives 8.90 uA, which scaled every current down by a quarter.
    Each pump in the bench now has its own bias cell.

Reset pulse over 300 ps at ss, -40 C
    The pulse was 335 ps at ss_cold and 286 ps at ss_low_rc. One stage of
    ``benches/pfd.sp`` timed each part of the reset loop (ps):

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
    threshold at ss, -40 C. The gates alone spread by 1.65, inside the 2 to
    1 window, so R1 only centres it: 1.2 um gives 158 to 284 ps over the
    seven corners (1.6 um gave 165 to 293 ps).

Output sources at L = 1 um (not kept)
    Sources at L = 1 um varied less with vctrl (1.4 % against 4.2 % at code
    0, tt) and lifted code 63 to 102.6 uA, but the larger switch node shares
    more charge and the offset in lock grew from 29 to 41 ps at tt, so the
    sources stay at 0.5 um.

Code range against the corners
    The code map runs from 0.97 to 1.23 times icp at code 0 to 8.8 to 10.6
    at code 63, while icp follows 1/R on purpose (8.17 uA at ss to 12.30 uA
    at ff), so 12 and 100 uA at every corner would need a span near 12.6.
    The gain trim needs a given Icp times R, which the span covers. At tt
    the top code reads 99.85 uA. Reaching 100 uA would cost offset or move
    the reset current the loop was sized for, so the currents stay.

Sampler delay spread with MIM
    With MIM on the RC node, scratch runs of the delay alone gave 0.91, 1.18
    and 0.67 ns at tt, ss and ff, so 1.0 ns at tt would reach 1.30 ns at ss.
    NMOS gate capacitance gives 1.02, 1.17 and 0.87 ns in the bench.

Sampler bench read every cycle as a change
    In ngspice's control language ``let bit = a > b`` redirects output to a
    file named ``b`` instead of comparing, and ``vector(2)`` holds 0 and 1,
    not zeros. The bench now compares with ``gt`` and clears with ``0 *``.
