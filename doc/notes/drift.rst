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
--corner C``.

=======  ================  ================  ==============  ==========
corner   drift_margin_pct  gain_drift_pct    selectable      CPU
=======  ================  ================  ==============  ==========
tt       5.48 (band 4)     -30.0             bands 2 to 9    96 s
ss       5.89 (band 2)     -27.5             bands 1 to 6    89 s
ff       2.64 (band 6)     -31.4             bands 4 to 14   109 s
=======  ================  ================  ==============  ==========

The row band_hold_drift is met at every corner, and at the four crossing
corners of ``benches/crossings.toml`` (``vco.rst``, 1.37 % at the least, at
ff_hot_low). The first ring gave -10.0,
-4.1 and -13.6 % on the older form of this bench, which judged a fixed set of
bands (0, 1, 4, 7, 10 and 14) whether a target could pick them or not.

How the ring was changed
------------------------

We widened the tuning rather than compensating the current. A band now tunes
by 52 to 61 % (tuning_min_pct at ss and ff) over 0.45 to 1.25 V, where the
first ring tuned by 26 to 29 %.
At ff the selectable bands still slow down by 6 to 10 % from -40 to 125 C, and
the widened range covers that drift plus half a band step on each side. See
``vco.rst`` for the sizes.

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
as above, degeneration 2.3 k, fixed 11 x drift ss 4.8 %, ff 2.3 %; band 0 at ss only 1203 MHz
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

Gain drift is not met
---------------------

Every selectable band loses 27 to 32 % of its secant gain from -40 to 125 C,
against about 15 % that the bandwidth over temperature needs. Two things add
up. The V-to-I's slope is 1/R, and res_high_po rises by about 9 % over the
range. The ring's frequency per unit of current falls by about 20 % from
cold to hot at a fixed vring, more in the fast bands than in the slow ones,
which we take to be the crossbar current of the lvt inverters growing as the
thresholds fall. A current that rises with temperature fixes the frequency
at 0.85 V but not the slope. Holding the gain needs a V-to-I whose slope
rises by about 25 % from cold to hot, for example a transconductor biased by
a PTAT current, and that is not built. The figure stands on the pending list.
