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

============  ==========================================================
code bits     effect
============  ==========================================================
code5         unit current times 3.17 (legs of 6 and 13 units)
code4..code0  15 + code[4:0] units of mantissa
============  ==========================================================

Code 27 gives 30.7 uA at tt, which is the reset code for N = 16.

Results
-------

Schematics as in this tree, run with
``signoff sim signoff/clockgen.toml pfd --corner C`` and the same for
``pump``, one corner a call. The pump figures at ss and ff follow the bench's
own icp feed (9.19 uA at ss, 11.75 uA at ff), because the current scales with
icp. The offset is the net charge per cycle in lock over the pump current,
worst of vctrl 0.45, 0.85 and 1.25 V, at the code nearest 31 uA (the sign is
negative, net down charge).

=========================  ======  ======  ======
figure                     tt      ss      ff
=========================  ======  ======  ======
reset_delay_ps             217     284     162
up_dn_skew_ps              4.0     3.5     5.1
deadzone_gain              1.07    1.06    1.09
pfd_power_mw               0.027   0.026   0.029
icp_code_min_ua            11.5    11.0    13.0
icp_code_max_ua            100.0   94.6    114.5
icp_step_max_pct           6.4     6.4     6.4
icp_reset_ua               30.7    30.7    30.9
updn_mismatch_pct          0.59    1.17    0.50
offset_ps                  39      51      27
cp_power_mw                0.136   0.125   0.148
=========================  ======  ======  ======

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
    At vctrl 1.25 V only the PMOS pair of the follower is active and the dump
    node sits 25 mV below vctrl (0.45 V: 11 mV above). This adds a few ps of
    offset at the ends of the range.
