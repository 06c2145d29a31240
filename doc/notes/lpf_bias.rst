Loop filter and bias
====================

Loop filter
-----------

The filter in ``cells/lpf.sch`` is the plain third-order network. The pump
drives ``vctrl``, which carries C2 (1.8 pF) and the series R (16 k) to C1
(33 pF). R3 (10 k) then feeds ``vtune`` with C3, which is 0.45 pF of MIM.
The ring's own input and a 5 fF wire estimate make up the rest of 0.5 pF. The
resistors are ``res_high_po_0p35``, the same width as the bias block's R_set,
so that their corners move together.

Each force input closes two transmission gates, one onto ``vctrl`` and one
onto the C1 plate, so both ends of R move together and no charge is left in
R when the force is released. The plate switch is large (lvt, N 8/0.15 and
P 32/0.35) because it charges 33 pF. The ``vctrl`` switch only sees C2 and
C3 and is small (N 0.5/0.15, P 2/0.35). The cell draws no static current.

Bias
----

The force ladder in ``cells/bias.sch`` is 3.6 k of ``res_high_po_5p73``
between a PMOS header and an NMOS footer, both driven by ``cal``. It draws
about 0.5 mA only while ``cal`` is high and gives vlo, vmid and vhi as fixed
ratios of vdd (0.50, 0.85 and 1.20 V at 1.8 V). When ``cal`` is low both ends
are cut and two 90 k resistors hold the idle ladder near vdd / 2. We do this
for leakage. With the taps in the middle of the tuning window, both devices
of every idle force switch see a reverse Vgs, so only junction leakage is
left.

The current reference is always on. Two 90 k resistors give vref = vdd / 2,
and an OTA (NMOS pair, PMOS mirror load, resistor tail) holds R_set (90 k) at
vref through a PMOS 40/2. Four identical PMOS devices copy that current to
the outputs. Every branch is set by a resistor and there is no self-biased
loop, so no start-up device is needed. A 3.6 pF MIM from the gate to vdd sets
the dominant pole.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - output
     - what it tracks
   * - icp
     - Icp x R = vdd / 2 x R / R_set, so it tracks the filter R
   * - ivco, itail, iedge
     - plain 10 uA copies of the same current

Note that Icp x R moves with vdd on purpose. The force span vhi - vlo moves
the same way, so the trim's Kvco estimate cancels it. Of the 5 % spread of
``icp_r_ratio`` below, all but 0.3 % is the supply.

Bench
-----

``benches/bias.sp`` drives ``cal`` and the force inputs from PWL sources
through 1 k and two kit inverters. It idles in lock until 1 us, then forces
vhi from 0 V, vlo, vhi and vmid for 1.2 us each, and returns to lock at
5.8 us. Each current output ends in a diode-connected NMOS (2/1). The pump
node carries two off pump devices, and ``vtune`` the gate of an NMOS 4/0.5.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - how it is measured
   * - icp_ua, ivco_ua, itail_ua, iedge_ua
     - mean from 6.3 to 6.8 us, in lock after a calibration
   * - vlo_v, vmid_v, vhi_v
     - tap voltage at the end of its force
   * - icp_r_ratio
     - icp times a copy of the filter R, over the tt value typed into the deck (icp_r_v, 0.160318 V)
   * - force_settle_ns
     - last time the worst of ``vctrl``, the C1 plate and ``vtune`` is more than 1 mV from the tap, from the control edge, worst of the four forces
   * - force_leak_na
     - current into two idle filters whose pump node is held at 0.45 V and at 1.25 V, worst of the two
   * - bias_power_lock_mw, bias_power_cal_mw
     - bias supply, including the four 10 uA outputs

Any failed measure or a transient that stops early makes the deck exit with
code 1, so no figure is printed.

Results
-------

Schematic, ``signoff sim signoff/clockgen.toml bias --corner C --out
build/work/lpf_bias/so`` with C set to tt, ss and ff.

====================  =====  =====  =====
figure                tt     ss     ff
====================  =====  =====  =====
icp_ua (each output)  10.02  8.15   12.28
vlo_v                 0.501  0.478  0.523
vmid_v                0.850  0.809  0.891
vhi_v                 1.200  1.140  1.259
icp_r_ratio           1.000  0.948  1.052
force_settle_ns       226    314    160
force_leak_na         0.005  0.15   0.006
bias_power_lock_mw    0.131  0.101  0.168
bias_power_cal_mw     1.02   0.77   1.35
====================  =====  =====  =====

The crossings were run once, outside CI. The first two used ``--at`` on the
same command. The last two are the corner's deck with its R and C includes
swapped by hand.

============================  ===============  =============  ===========
run                           force_settle_ns  force_leak_na  icp_r_ratio
============================  ===============  =============  ===========
ss, -40 C                     308              0.005          0.950
ff, 125 C, 1.71 V             186              0.58           0.949
ss transistors, low R and C   206              0.15           0.949
ff transistors, high R and C  252              0.006          1.051
============================  ===============  =============  ===========

The worst leakage, 0.58 nA, against a 31 uA pump on a 20 ns reference gives
a static phase error of about 0.4 ps.

A 1 uA step pulled from the R_set node settles without overshoot in about
80 ns at tt and ss, with 0.6 % overshoot at ff (scratch run of the bench
deck with the step added to the bias netlist).

Design failures
---------------

Resistor lengths from the symbol's formula
    The first lengths came from the formula printed on the
    ``res_high_po_0p35`` symbol. The kit's combined models give 965 + 995 L
    ohm instead, about 7 % less, so the filter R was 14.86 k and icp was
    11.03 uA at tt. We fitted the model at three lengths and resized R, R3,
    R_set and the 90 k resistors. The ``5p73`` ladder matched its formula.

Force settling too slow
    With regular plate switches of N 2/0.15 and P 4/0.15, the bias bench
    gave 749 ns at tt and 1024 ns at ss. Four times wider regular switches
    gave 424 ns at ss, but 1124 ns at ss and -40 C, with the vmid force the
    slowest. There the regular PMOS barely conducts at 0.8 to 1.14 V and
    the NMOS is cut off by body effect. Three times wider again still gave
    589 ns there. Lvt switches (N 8/0.15, P 32/0.35) give 308 ns at ss and -40 C.

Switch leakage with the ladder at vdd
    The first ladder had only the footer, so in lock the taps rose to vdd.
    The PMOS of each idle switch then sat at Vgs = 0 with up to 1.35 V
    across it, and the bench read 23.8 nA at ss. Cutting the ladder at both
    ends and holding it near vdd / 2 brought this to 0.15 nA at ss.

Hold switch kicked the reference
    The first hold was an NMOS switch from vref onto vmid. At the falling
    edge of ``cal`` the footer opened before the header, the taps jumped to
    1.56 V, and the charge kicked vref and icp up by 7 % for about 200 ns
    (tt). A separate 90 k divider on vmid, always connected, removed the
    glitch and moves vmid by about 1 mV during calibration.

Mirror gate too low
    With the mirror at W/L 8/2, its gate sat at 0.52 V at tt. The OTA's
    output pair then had less than 0.2 V across it. At 40/2 the gate sits
    at 0.67 V, close to the OTA's own load diode.

Not run
-------

Mismatch samples, noise of the reference currents, and any extracted
layout were not run. The settling figure covers the filter alone. The
pump's own output capacitance is represented by two off devices only.
