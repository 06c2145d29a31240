Band hold over temperature
==========================

The band search runs at one temperature, and the part must stay in lock when
it reaches the other end of -40 to 125 C. Bench ``drift`` checks this on the
ring slice of bench ``vco`` (the ring, its buffer, their loads and the bias
block's ``ivco``) at the corner's process, supply and R and C, once at -40 C
and once at 125 C.

How the bench judges a band
---------------------------

The bench first measures every band at vctrl 0.85 V at both temperatures. At
the temperature where the search ran, a target can pick band b when it lies
between the midpoints to the neighbouring bands, widened by one count of the
recount (80 reference cycles at divider ratio 8, so one count is 5 MHz at any
N), and clipped to 500 to 1000 MHz. A band is selectable when that interval
is not empty. For each selectable band the bench measures 0.45, 0.50, 1.20 and
1.25 V at both temperatures. The margin is the distance from the farther end
of the target interval to the nearer end of the band's 0.45 to 1.25 V range at
the other temperature, as a share of the target. It is negative when lock
would be lost.

=====================  ==============================================================
figure                 meaning
=====================  ==============================================================
drift_margin_pct       least margin over the selectable bands, both directions
gain_drift_pct         largest change of a selectable band's secant gain (0.50 to
                       1.20 V) from -40 to 125 C, with its sign
drift_bN_pct           band N's frequency change at 0.85 V from -40 to 125 C
margin_bN_pct          band N's own margin
selectable_bands       how many bands some target can pick at either temperature
=====================  ==============================================================

Results
-------

Schematic with wire load estimates, ``signoff sim signoff/clockgen.toml drift
--corner C --out build/ring-drift-C``, run on 2026-12-21 on the ring with the
off-plate holds and the 400/1 supply mirror (Ring oscillator and buffer notes),
on a machine shared with other simulations.

=======  ================  ================  ==============  ==========
corner   drift_margin_pct  gain_drift_pct    selectable      CPU
=======  ================  ================  ==============  ==========
tt       6.34 (band 4)     -27.7             bands 2 to 9    113 s
ss       10.60 (band 3)    -27.4             bands 1 to 6    106 s
ff       4.15 (band 6)     -28.3             bands 4 to 14   170 s
=======  ================  ================  ==============  ==========

The row band_hold_drift is met at every corner. Before the holds and the new
mirror the same bench gave 5.51, 5.10 and 2.76 % and -29.7, -27.2 and -31.0 %.
The mirror keeps its current at the top of the window, so every band reaches
further up, the end that a band chosen cold needs once it is hot and slower. The
crossing corners are in the Crossing corners document. The first ring gave
-10.0, -4.1 and -13.6 % on the older form of this bench, which judged a fixed
set of bands (0, 1, 4, 7, 10 and 14) whether a target could pick them or not.

Bench time
~~~~~~~~~~

Each point runs 2.5 ns of start-up from its own operating point and is read from
the first to the third rising edge after that. As in bench ``vco`` (Ring
oscillator and buffer notes, Bench time), the run pauses at the first low point
after 2.5 ns and stops at the third rise, so the span only limits a run, and the
operating point takes gmin steps of 3 instead of 10. Band 0 at 125 C starts from
0.85 of its own cold frequency, and a range point takes its span from a floor on
its own frequency: 0.65 of the band's 0.85 V frequency at 0.45 V (0.67 to 0.75
seen), 1.15 of it at 1.20 V (1.19 to 1.31 seen) and the point just measured at
0.50 and 1.25 V, each with 3 % for the slower first edges. A floor set too high
costs a retry, which now ends without a failed measure. A band's 0.45 and 1.25 V
points are read only by the margin from the other temperature, so they are left
out where the band is not selectable there (band 2 at 125 C at tt). At tt every
printed figure is unchanged to the last digit. At ss and ff a few moved in their
fifth or sixth digit (gain_drift_b7_pct at ff from -27.9156 to -27.9168 %, one
frequency by 1 kHz), and drift_margin_pct did not move.

The decks run with device bypass (``bypass=1``), as in bench ``vco``. A device
whose terminal voltages moved less than reltol and abstol allow keeps its last
evaluation, and the tolerances and the step are unchanged. Against the deck
without it a frequency point moved by at most 1.8e-4 at tt and 2.2e-4 at ff (a
mean of 4e-5), and the figures built from differences moved by what that
explains. drift_margin_pct went from 6.345 to 6.329 % at tt and from 4.149 to
4.153 % at ff, and gain_drift_pct from -27.736 to -27.726 % at tt and from
-28.307 to -28.297 % at ff. The largest move of a band's figure was
gain_drift_b7_pct at ff (-27.917 to -27.863 %), whose 125 C secant holds the
point that moved most. No band became selectable or stopped being so.

=============================  =======  =======  =======
drift bench, schematic         tt       ss       ff
=============================  =======  =======  =======
time points, sign-off run      38193    30409    49369
time points now                31447    24893    40406
CPU s, sign-off run            111      82       147
CPU s now                      51       39       80
=============================  =======  =======  =======

The rows marked now come from ``signoff sim signoff/clockgen.toml drift --corner
C`` runs of 2026-12-21 with bypass on a loaded machine. They are not a sign-off
run, where eight benches run at once, and the 120 s target is judged there.
In the sign-off run of 2026-12-21 at 5e08f52 (``make test`` on a clean clone, eight benches at once) the bench
took 56, 40 and 75 s at tt, ss and ff. The
CPU figures below are the old deck against the new one run side by side. The
attempts of bench ``vco`` apply here too, and one more was made here.

==================================  ============================================================
attempt                             result
==================================  ============================================================
end at the third rise (kept)        163 against 139 s at ff
device bypass (kept)                64 against 51 s at tt, 92 against 80 and 85 against 73 s at ff
no pass 1 points past the last      not kept, as it saves the slowest points but rests on the
band a target can pick              band order, which only the measurement shows
==================================  ============================================================

How the ring was changed
------------------------

We widened the tuning rather than compensating the current. A band now tunes
by 61 to 70 % (tuning_min_pct at ss and ff) over 0.45 to 1.25 V, where the
first ring tuned by 26 to 29 %.
At ff the selectable bands still slow down by 7 to 11 % from -40 to 125 C, and
the widened range covers that drift plus half a band step on each side. See
Ring oscillator and buffer notes for the sizes.

Attempts on the way, all on the schematic with ``signoff sim ... drift`` or
``vco`` at the corner named:

=======================================  ======================================================
change from the first ring               result
=======================================  ======================================================
degeneration 2.3 k, fixed part 5 x ivco  drift ff 13.4 %, but Kvco 681 MHz/V at 670 MHz at tt
                                         (Kvco/N about 51 MHz/V, beyond the pump's trim)
degeneration 2.5 k, fixed part 12 x      drift ff 2.9 %; vco tt ring power 6.3 mW, gain error
                                         12.5 %
smaller ring (16/32 um), 10 x mirror,    drift ss 2.6 %, ff -0.4 %; band 0 at ss, 125 C only
unit 4.6 um, degeneration 2.8 k          1188 MHz at 0.85 V
as above, 2.3 k, fixed part 11 x         drift ss 4.8 %, ff 2.3 %; band 0 at ss only 1203 MHz
ring 13/26 um                            drift ff -2.8 %; band 0 at ss 1215 MHz, gain error 35 %
ring mirror twice as wide (80 um)        band 0 at ss 1238 MHz, gain error 31 % (vco ss)
mirror 11 x, unit 4.8 um (kept)          tt 5.5 %, ss 5.9 %, ff 2.6 %
=======================================  ======================================================

A replica V-to-I with its gate at a fixed 0.85 V (from ``ivco`` through 85 k)
in place of most of the fixed part made the current rise with temperature,
as a compensated current would. In an exploration deck at ss it brought the
drift of the selectable bands to -3 to +2 %, but the tuning range shrank by
the same amount when hot and the margin did not improve. At ff it changed
little, because the current rose only 7 % from -40 to 125 C. It is not in the
ring.


Gain over temperature
---------------------

Every selectable band loses 22 to 28 % of its secant gain (0.50 to 1.20 V)
from -40 to 125 C on the present ring (27 to 31 % before the new supply
mirror), against about 15 % that the bandwidth over temperature needs (project
row ring_gain_drift). The table and the attempts below are of the ring before
the holds and the new mirror. A scratch transient of band 3 at ss
(the drift bench's slice, 30 ns a point) shows where it goes:

=====================================  ========  ========  ======
band 3 at ss, vctrl 0.50 to 1.20 V     -40 C     125 C     change
=====================================  ========  ========  ======
rise of the ring's supply current      1.66 mA   1.56 mA   -6 %
rise of the frequency                  426 MHz   319 MHz   -25 %
frequency per current                  256       205       -20 %
(MHz/mA)
=====================================  ========  ========  ======

The current loses 6 % because the res_high_po degeneration rises with
temperature (2514, 2581 and 2726 ohm at -40, 27 and 125 C at tt). The larger
part is the ring itself, whose frequency per unit of current falls by 20 %.
A current that rises with temperature moves the frequency at 0.85 V but not
the slope, so holding the gain within 15 % needs a V-to-I whose slope rises by
about 15 to 20 % from cold to hot.

Attempts
~~~~~~~~

Each attempt swapped a scratch copy of the ``vco`` netlist into the decks of
``signoff sim signoff/clockgen.toml drift --corner C`` (the runs with the
low-pass above) and ran them again, once a corner. The last column compares
each selectable band's secant gain at the corner's own temperature (125 C at
ss, -40 C at ff) with the ring as it is.

==============================  =====================  =====================  ===============
change                          gain_drift_pct         drift_margin_pct       gain against
                                tt / ss / ff           tt / ss / ff           now, ss / ff
==============================  =====================  =====================  ===============
none (the cell)                 -29.7 / -27.2 / -31.0  5.51 / 5.10 / 2.76
1. degeneration in              -25.9 / -23.9 / -27.5  7.75 / 7.93 / 4.84     +2 / -1 %
res_xhigh_po_5p73, L 7.27 um
(2.59 k at tt)
2. as 1 with the kit model's    -3.7 / +6.9 / -9.1     9.10 / 2.88 / 13.43    +15 to +19 /
temperature coefficients                                                      -12 %
entered by hand
3. cross-coupling 2/4 um        -28.1 / -25.0 / -31.1  6.63 / 11.33 / 3.43    +6 to +9 /
instead of 3/6 um                                                             +4 to +6 %
4. 30 % res_high_po (L 2.15     -11.4 / -11.3 / -16.3  13.48 / 7.48 / 10.57   +10 to +14 /
um), 70 % as 2                                                                -9 %
==============================  =====================  =====================  ===============

Attempt 1 came out nearly flat over temperature because ngspice ignores the
temperature coefficients of res_xhigh_po's body. The kit writes that
resistance as an expression of the voltage across it, which ngspice turns into
a behavioural resistor, and the model's tc1 (-1.47e-3 less 5e-7 times the sheet
resistance, about -2.5e-3 per K) and tc2 are lost. In a scratch deck at tt the
kit device read 2592, 2594 and 2584 ohm at -40, 27 and 125 C. Its gain in
attempt 1 only shows what a flat resistor does.

Attempt 2 puts a plain resistor with the model's own coefficients in place of
the kit device, to show what that device would do if the simulator kept them.
It overshoots at ss and moves the gain at the corner's own temperature by up
to 19 %, more than the loop now being fitted to the present Kvco allows.
Attempt 4 keeps 30 % of the degeneration in res_high_po, which brings the
gain change to 11 to 16 % with every gain within 14 % of now, and band 0 at
ss still reaches 1341 MHz at 0.85 V and 125 C (band 15 at ff 468 MHz at 125
C).

Attempt 3 weakens the cross-coupled inverters, whose crowbar current we
suspected for the ring's own 20 %. It gains 2 to 4 points at tt and ss and
none at ff, and lifts every gain by 4 to 9 %, so the cross-coupling is not the
main cause.

What it would take
~~~~~~~~~~~~~~~~~~

A degeneration of about 70 % res_xhigh_po and 30 % res_high_po would bring the
gain change to 11 to 16 % (attempt 4) if the kit device has the coefficients
of its model.
It can't be judged in our simulation, because the drift bench would see a
flat resistor, so the cell keeps res_high_po. Either a simulation that keeps
the body's coefficients (or a measured coefficient of the device entered into
the netlist by the kit) or a transconductor biased from a PTAT current, whose
slope rises by 15 to 20 % from -40 to 125 C, is needed. The figure stays on
the pending list.
