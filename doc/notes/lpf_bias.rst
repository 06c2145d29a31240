Loop filter and bias
====================

Loop filter
-----------

The filter in ``cells/lpf.sch`` is the plain third-order network. The pump
drives ``vctrl``, which carries C2 (4.5 pF) and the series R (6.4 k) to C1
(82.5 pF). R3 (4 k) then feeds ``vtune`` with C3, which is 1.04 pF of MIM.
The ring's V-to-I input (about 0.2 pF) and a 5 fF wire estimate bring C3 to
about 1.25 pF. The resistors are ``res_high_po_0p35``, the same width as the
bias block's R_set, so that their corners move together. C1 is 45 units of
30 x 30.2 um, about 41 000 um2 of MIM, and C2 and C3 are single squares of
47.1 and 22.6 um.

Each force input closes two transmission gates, one onto ``vctrl`` and one
onto the C1 plate, so both ends of R move together and no charge is left in
R when the force is released. The plate switch is large (lvt, N 20/0.15 and
P 80/0.35) because it charges 82.5 pF. The ``vctrl`` switch only sees C2 and
C3 and is small (N 1.25/0.15, P 5/0.35). Both switches grew with the
capacitors they drive, so the two nodes still reach the force level
together. The cell draws no static current.

Sizing for the ring's gain
--------------------------

The first filter (16 k, 33 pF, 1.8 pF, 10 k and 0.5 pF) was sized for the
plan's ring, whose Kvco / N was about 12.5 MHz/V. The re-centred ring tunes
about twice as far, for band hold over temperature (*Band hold over temperature*). Its
secant gain over N, taken between vlo and vhi as the trim takes it, lies
between 26.7 and 37.1 MHz/V over every N and selectable band at tt, ss and ff,
and between 22.7 and 47.6 MHz/V with the ring at -40 C and 125 C (ring tables
of the model bench in the sign-off run of the first filter). With the first
filter the trim asked for fewer units than the pump's least code, failed and
kept the reset code for some N and bands, and the loop rows failed
(*Model bench and parameter file*, Attempts on the loop gain).

We kept the pump at 12 to 100 uA and divided the filter's impedance by 2.5,
the ratio of the ring's middle Kvco / N (about 31 MHz/V) to the plan's
12.5 MHz/V. R and R3 go down by 2.5 and every capacitor up by 2.5, so the
zero, both poles and the C3 corner stay where they were against the
crossover, and the loop at the reset code with the ring's middle gain is the
plan's nominal loop. ``model/pll.py`` gives 0.95 MHz crossover, 1.59 MHz
bandwidth and 55.7 degrees for 31 uA, 500 MHz/V, N = 16 and this filter,
exactly as for the plan's loop. The trim's constant in ``rtl/trim_calc.sv``
moves by the same factor (*Calibration and lock logic*, Gain trim).

=========================  ==================  ==========  ====================================
element                    first filter        now         drawn as
=========================  ==================  ==========  ====================================
R                          16 k                6.4 k       res_high_po_0p35, L = 5.462 um
C1                         33 pF               82.5 pF     45 x 30 x 30.2 um
C2                         1.8 pF              4.5 pF      47.1 x 47.1 um
R3                         10 k                4 k         res_high_po_0p35, L = 3.05 um
C3 with the ring's input   0.5 pF (0.66 meas)  1.25 pF     22.6 x 22.6 um (1.26 measured)
trim constant              3764                9410        ``rtl/trim_calc.sv``
=========================  ==================  ==========  ====================================

The resistor lengths follow the kit's 965 + 995 L ohm for this width (see
Design failures below), and the model bench fits R = 6.398 k, C1 = 82.49 pF
and C2 = 4.498 pF at tt.

The trim lands between codes 20 and 30 at tt, 20 and 26 at ff and 24 and
33 at ss (model bench runs in *Model bench and parameter file*), that is 35 to 51 units of
0.73 uA around the reset code's 42. The trim's own range is 15 to 105 units
(codes 0 to 50), so in log terms the spread sits in its middle, 2.3 times
above the least code and 2.1 times below the greatest. At the reset code the
bandwidth is at most 2.39 MHz, well under the 4.6 MHz the plan allows.

Other routes
------------

A pump unit 2.5 times smaller would have kept the filter. We did not take it,
because the pump's unit and code map are shared with the logic and the model,
and because the pump's switching charge and the leakage into the filter give
a static phase error in proportion to 1 / Icp. A smaller C1 with the zero
closer to the crossover costs phase margin. On the sign-off run's ring tables
(offline, ``model/pll.py`` with the trim's arithmetic) C1 = 55 pF with
C2 = 3 pF gave 47.0 degrees at ff, against 53.4 with the full C1.

Force settling with the larger C1
---------------------------------

The forced vctrl settles through the ladder's tap resistance (about 0.9 k at
vmid) into C1, so its time constant grew with C1, from 39 to 86 ns at tt, from
57 to 119 ns at ss and from 27 to 62 ns at ff (``force_tau`` of the model
bench). The bias bench reads 416, 570 and 301 ns to within 1 mV of the ladder
tap at tt, ss and ff, and 533 ns at ss and -40 C (Results below), inside the
48 reference cycles (960 ns) that the logic waits. The tap itself is pulled by
the closing force switch and recovers with the filter, so vtune reaches its
own final value later than these figures. A 1 mV error would move the trim's
count by about a quarter of a count at the ring's largest Kvco. The plate and
``vctrl`` switches are a small part of the time constant, so wider switches do
not help, while a lower-impedance ladder in the bias block would.

The model bench holds each force level for 800 ns, so its settling fit sees more than three time
constants at every corner.

Transistor loop
---------------

The loop bench's runs with this filter, at tt, ss and ff, are in *Loop bench notes*.

Fault on the zero resistor
--------------------------

The fault ``tests/faults/lpf_short_zero_resistor.patch`` draws R 0.5462 um
long in place of 5.462 um. On a patched copy the model bench at tt measured
R = 1.507 k and gave bw_min_mhz 0.829 (N = 19, band 4, code 30) and
pm_min_deg 18.0, so the row bandwidth_min fails (``signoff sim
signoff/clockgen.toml model --corner tt --out /tmp/gain/fault_tt`` in the
copy). At ss the same copy gave bw_min_mhz 0.70, pm_min_deg 19.6 and a jitter
of 17.8 ps against 9.2 ps without the fault, because the loop's peaking lifts
the ring's and the pump's noise around the bandwidth. The sign-off's fault
entry is aimed at the jitter row, which is judged at ss alone, so the fault
costs one model run instead of three.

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

==================  ==================================================
output              what it tracks
==================  ==================================================
icp                 Icp x R = vdd / 2 x R / R_set, so it tracks the filter R
ivco, itail, iedge  plain 10 uA copies of the same current
==================  ==================================================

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

The deck prints the currents (``icp_ua`` and the others) as their mean from 6.3 to 6.8 us, in
lock after a calibration, and each tap voltage at the end of its force. ``icp_r_ratio`` is icp times
a 16 k ``res_high_po_0p35`` of the filter's width (the first filter's R), over the tt value typed
into the deck (icp_r_v, 0.160318 V). ``force_settle_ns`` is the last time the worst of ``vctrl``,
the C1 plate and ``vtune`` is more than 1 mV from the tap, from the control edge, worst of the four
forces. ``force_leak_na`` is the current into two idle filters whose pump node is held at 0.45 V
and at 1.25 V, worst of the two, and the two power figures hold the four 10 uA outputs.

Any failed measure or a transient that stops early makes the deck exit with
code 1, so no figure is printed.

Results
-------

Schematic with the 6.4 k filter, ``signoff sim benches/design.toml bias
--corner C --out /tmp/gain/bias_C`` with C set to tt, ss and ff.

====================  =====  =====  =====
figure                tt     ss     ff
====================  =====  =====  =====
icp_ua (each output)  10.02  8.15   12.28
vlo_v                 0.501  0.478  0.523
vmid_v                0.850  0.809  0.891
vhi_v                 1.200  1.140  1.259
icp_r_ratio           1.000  0.948  1.052
force_settle_ns       416    570    301
force_leak_na         0.005  0.35   0.006
bias_power_lock_mw    0.131  0.101  0.168
bias_power_cal_mw     1.02   0.77   1.35
====================  =====  =====  =====

The first filter (33 pF) gave 226, 314 and 160 ns of settling and 0.15 nA of
leakage at ss. The crossings below used ``--at`` on the same command
(ss at -40 C, ff at 125 C and 1.71 V). The two crossings with the R and C
corners swapped were run with the first filter only (206 and 252 ns
there).

============================  ===============  =============  ===========
run                           force_settle_ns  force_leak_na  icp_r_ratio
============================  ===============  =============  ===========
ss, -40 C                     533              0.005          0.950
ff, 125 C, 1.71 V             340              1.19           0.949
============================  ===============  =============  ===========

The worst leakage, 1.19 nA, against a 31 uA pump on a 20 ns reference gives
a static phase error of about 0.8 ps. Every force comes within 1 mV of its
ladder tap well inside the 960 ns that the logic waits.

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
