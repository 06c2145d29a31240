Ring oscillator and buffer notes
================================

The ring is three pseudo-differential stages of lvt inverters (N 16/0.3, P
32/0.35) with cross-coupled inverters at 0.19 of their size between the two
halves. The pull-ups sit on a supply node (vring) fed by a PMOS mirror at 11
times a reference current, and vring carries 0.8 pF of MIM decoupling. The
reference current is a fixed part (11 times ivco, through a mirror whose gate
is low-passed at about 50 kHz) plus a V-to-I, a wide nfet_01v8_lvt with 2.3 k
of res_high_po in its source. About 45 % of the ring
current at vctrl 0.85 V is the fixed part, because a degenerated NMOS conducts
almost nothing at 0.45 V and alone would tune a band by a factor of three or
more. Every ring node carries a binary bank of cap_mim_m3_1 units (4.8 um
square) switched to vss by nfet_01v8 switches of 1.6 um per unit, and 5 fF of
estimated wire load. The ring's ivco comes from the bias block in the benches,
so its temperature and corner behaviour is that of the IP.

The vcobuf couples each ring output through 32 fF into a small self-biased
inverter (100 k of res_high_po from output to input), so the trip point follows
the ring swing instead of a fixed threshold. Two more inverters bring the
signal to full swing, with weak cross-coupling at the middle stage.

All figures below are from the schematic with wire load estimates, bench
``vco``, run by ``signoff sim signoff/clockgen.toml vco --corner C``. The
sections up to Results describe the first ring, and the sizes they quote are
that ring's.

Re-centred ring
---------------

The first ring (its sizes and figures are in the sections further down) had
too little margin for extraction and lost lock over temperature. We re-centred
it on the schematic so that, at vctrl 0.85 V and at the worse of -40 and 125 C,
band 0 runs at 1250 MHz or more at ss and band 15 at 500 MHz or less at ff,
and widened its tuning so that a band chosen at one temperature still holds at
the other (``drift.rst``). The changes were:

==================================  ==============  ==============
item                                first ring      now
==================================  ==============  ==============
ring inverters (N / P)              20 / 40 um      16 / 32 um
cross-coupling (N / P)              6 / 12 um       3 / 6 um
mirror to vring                     12 x 40 um      11 x 80 um
fixed part of the reference         15 x ivco       11 x ivco
V-to-I degeneration                 5.3 k           2.3 k
band unit                           4.5 um square   4.8 um square
band switch per unit                2 um            1.6 um
ivco in the benches                 PMOS and R      the bias block
==================================  ==============  ==============

The weaker cross-coupling was worth 15 % on band 0, which is loaded mostly by
the ring's own devices. The wider mirror keeps the V-to-I's drain out of triode
at ss when vctrl is near 1.25 V. The bench checks that ck and ckb stay in
antiphase at every point, because the halves are now coupled more loosely.

Schematic with wire load estimates, ``signoff sim signoff/clockgen.toml vco
--corner C``, with the low-pass on the mirror gate (see below):

=========================  =======  =======  =======
figure                     tt       ss       ff
=========================  =======  =======  =======
f_low_mhz                  248.4    189.3    340.8
f_high_mhz                 1960.5   1508.1   2475.8
overlap_min_pct            33.4     27.1     36.6
unreachable_steps          0        0        0
tuning_min_pct             60.4     52.4     62.1
gain_err_max_pct           14.3     27.3     14.2
band 0 at 0.85 V (MHz)     1623     1287     2033
band 15 at 0.85 V (MHz)    344      256      473
ring_power_mw              6.67     2.46     3.68
ring_power_vmid_mw         4.82     3.94     6.05
vcobuf_power_mw            0.23     0.21     0.26
CPU                        143 s    136 s    127 s
=========================  =======  =======  =======

Band 0 at ss reaches 1435 MHz at -40 C and 1286 MHz at 125 C, and band 15 at
ff 473 MHz at -40 C and 448 MHz at 125 C (bench ``drift`` at ss and ff), so the
worse ends are 1286 and 473 MHz, with 3 % and 5 % in hand. ring_power_mw is
taken at the table point nearest 800 MHz, which at tt is band 6 at 1.20 V, and
ring_power_vmid_mw at band 0 and 0.85 V. An 800 MHz target locks in band 4
near 0.8 V, where the ring draws about 4.9 mW. Before the low-pass the same
benches gave figures within 1.5 % of these (band 0 at 0.85 V 1628, 1290 and
2040 MHz), and every band's Kvco moved by 0.6 to 0.9 % (tt, ss, ff). The CPU
times are from a machine shared with other runs, where the same bench took 94
to 134 s before.

What is still wrong:

- The local gain strays from the secant by 14 % at tt and ff and 28 % at ss,
  against 10 %. The ring's frequency grows slower than its current, because
  vring (the swing) rises from about 1.1 to 1.4 V over the window, and the
  wider tuning makes that curvature count. It is worst at ss and 125 C.
- Kvco near 800 MHz at tt is 490 to 550 MHz/V (bands 4 and 5), so Kvco/N is
  31 to 34 MHz/V against 12.5 in the loop plan. The trim then wants a pump
  current of about 12 uA at N = 16, at the bottom of the pump's range.
- Each selectable band loses 27 to 31 % of its gain from -40 to 125 C
  (``drift.rst``, with four recorded attempts).

Low-pass on the mirror gate
---------------------------

Almost all of the ring's phase noise came from the fixed part of its current
(``noise.rst``). The ``ivco`` diode, the bias block's output devices and the
11-times mirror reach vring through two mirrors with no filtering, so their
flicker noise modulates the frequency directly. The mirror gate (``ivf``) is
now fed from the ``ivco`` diode through RF (res_high_po_0p35, 300 um, about
320 k at tt) and held by CF (cap_mim_m3_1, 64 by 64 um, 8.2 pF) plus about
2 pF of mirror gate, which puts the corner near 50 kHz. The ``ivco`` diode MB
and the mirror MBM grew from W/L 2/1 to 8/4 at the same ratio, which cuts their
flicker power by 16, because MBM's own noise is not filtered. The V-to-I feeds
the PMOS mirror directly, so the tuning path has no new pole and the loop is
unchanged. On the model bench at ss the jitter estimate fell from 36.0 to
9.73 ps (``noise.rst``).

The low-pass brings a start-up hazard. With the bias already up and ``ivf``
at 0 V, RF and CF alone bring the fixed part to within 1 % of its value only
after 26 us at ss (20 us at tt, 16 us at ff), while the sequencer gives the
bias and ring 1 us before the band search starts. A short timer therefore
shorts RF at power-up. MSC, MSP and MST copy about ivco / 16 into CT (1.8 pF),
and while CT is below the trip of the MEP/MEN inverter, ``en`` holds MBY on
(about 1 k). Once CT has charged, MBY stays off for as long as the supply
stays up, so a restart of the sequence never disturbs the filter. The timer's
copy branch keeps drawing about ivco / 16 (0.6 uA at tt). The figures
below come from a scratch deck holding the bias block and the ring's bias
branch (MV, RV, MB, MBM, RF, CF, the timer and the PMOS mirror into a 400 ohm
stand-in for the ring), with vdd ramped from 0 V:

==========================  ========  ========  ========  ========
event, time from vdd at 0   ss, 1 us  ss, 10 us ff, 1 us  ff, 10 us
                            ramp      ramp      ramp      ramp
==========================  ========  ========  ========  ========
ivco reaches 0.5 V          3.9 us    11.0 us   3.0 us    10.3 us
fixed part within 1 %       5.1 us    12.2 us   3.6 us    10.9 us
fixed part within 0.2 %     5.4 us    12.5 us   3.7 us    11.0 us
MBY opens (en at vdd / 2)   8.3 us    15.4 us   5.1 us    12.4 us
==========================  ========  ========  ========  ========

The fixed part follows ``ivco`` within about 1.5 us, and MBY opens 1.4 to 3 us
after that, so the bias block's own start-up (about 3 to 4 us from a fast ramp)
is still the longer wait. Note that a supply ramp slower than the timer
(2 to 4.5 us after ``ivco`` appears) leaves the last part of the ramp to RF
and CF, and the fixed part then lags ``ivco`` by RF CF times its rate of
change.

A band step leaves the filter alone, because ``pd`` and the mirror gate do not
move with the load on vring. From band 7 to band 8 at ss and vctrl 0.85 V
(scratch transient of the ``vco`` bench's slice, all four band bits switching
at once) the period settled within 0.1 % in 6 ns, far inside the 8 reference
cycles that the band search waits, and vring and ``pd`` moved by under 1 mV.
When MBY opens, its charge moves the fixed part by 0.03 % (ss, 1 us ramp),
which RF and CF then remove.

Pull-up with no model at L = 0.3 um
-----------------------------------

The first netlist used pfet_01v8_lvt at L = 0.3 um and ngspice stopped with
"could not find a valid modelname". The kit bins this device from L = 0.35 um,
so the ring and cross-coupling pull-ups now use 0.35 um.

Ring too weak for its current
-----------------------------

With 4/8 um inverters (nfet_01v8_lvt and pfet_01v8) the ring could not take the
mirror's current. vring rose to 1.70 V, the mirror fell into triode, and band 0
ran at 1.03 GHz while band 15 was too slow to measure within the window. Five
times the width and lvt pull-ups bring vring to about 1.1 V at tt, which
leaves the mirror about 0.7 V of headroom there.

Bench bias delivered half its current
-------------------------------------

The ivco mirror in the bench first used a pfet_01v8 diode. Its |Vgs| at 10 uA is
about 1.2 V, so 102 k from it gave 5.6 uA and the ring lost 30 % of its
current (band 0 at 0.85 V fell from 1280 to 1033 MHz). The bench now uses a
pfet_01v8_lvt diode (|Vgs| 0.67 V at tt) with 122 um of res_high_po_0p35, which
gives close to 10 uA.

Sixteen rings in one deck were too slow
---------------------------------------

The first bench held sixteen slices, one per band, in one transient. Each
vctrl point took over two minutes because sixteen free-running rings at
different frequencies keep the time step small all the time, and the run would
have taken 15 minutes a corner. The bench now holds one slice and runs 112
short transients (band code on tie-off sources, 24 ns each, with one retry at
72 ns for a slow ring), which takes three to four minutes a corner.

Vectors lost between runs
-------------------------

Scalars made with ``let`` after the first ``op`` belong to that plot, and
``destroy`` between runs removed them, so every later measure failed. Every
loop variable is now created before the first analysis, in the const plot.

Gain compressed at the bottom of the window
-------------------------------------------

With the V-to-I device at W = 20 um, L = 1 um, the local gain from 0.50 to
0.65 V was 16 % below the secant at tt and 23 % at ff (gain_err_max_pct 18.4
and 23.0), because gm R was only about 3 at 0.5 V. At W = 200 um, L = 0.5 um
the device stays in weak inversion and the error fell to 5.5 % at tt. The
large gate is bootstrapped by the degeneration, so its load on the filter is
mostly Cgd.

Tuning too wide and band 15 too fast at ff
------------------------------------------

With 4.6 k of degeneration the bands tuned by 32 % at tt and Kvco near 800 MHz
was 349 MHz/V, while band 15 at ff reached down only to 491 MHz against the
500 MHz row. We raised the degeneration to 5.3 k (less V-to-I current) and
grew the unit capacitor from 4.2 to 4.5 um square. The top band step is now
about 14 %, which is the price of covering 1000 MHz at ss and 500 MHz at ff.

First ring results
------------------

Schematic with wire load estimates, bench ``vco``, one run per corner. Kvco
is the secant from 0.50 to 1.20 V of the band nearest 800 MHz at 0.85 V, and
the powers are taken at the band and vctrl nearest 800 MHz.

======================  =======  =======  =======
figure                  tt       ss       ff
======================  =======  =======  =======
f_low_mhz               321.8    243.1    445.0
f_high_mhz              1472.1   1158.4   1861.5
overlap_min_pct         11.6     8.5      13.1
unreachable_steps       0        0        0
tuning_min_pct          28.7     26.3     28.5
gain_err_max_pct        5.3      9.0      5.7
ring_power_mw           4.80     3.23     7.43
vcobuf_power_mw         0.23     0.21     0.26
======================  =======  =======  =======

At tt and 0.85 V band 0 runs at 1308 MHz and band 15 at 375 MHz. Band 4 is
nearest 800 MHz (793 MHz) with a Kvco of 277 MHz/V, above the 200 MHz/V of the
loop plan, so the gain trim will settle on a lower pump current (about 22 uA
at N = 16). The wider tuning is kept on purpose, because the overlap at ss
would drop under 6 % with 200 MHz/V.

Temperature drift of the first ring
-----------------------------------

Band 7 at vctrl 0.85 V, from a copy of the bench cut down to that one point
(``signoff sim build/work/vco/drift/drift.toml drift --corner C --at
temp=-40,125``). The bench's own ivco reference moves with temperature too.

==========================  =========  =========  =======  ========
process and supply          -40 C      125 C      drift    per C
==========================  =========  =========  =======  ========
tt, 1.80 V                  599.9 MHz  601.1 MHz  +0.2 %   +12 ppm
ss, 1.71 V, high R and C    422.1 MHz  462.7 MHz  +9.6 %   +582 ppm
ff, 1.89 V, low R and C     820.7 MHz  767.5 MHz  -6.5 %   -393 ppm
==========================  =========  =========  =======  ========

At tt the V-to-I and the ring cancel. At ss the ring speeds up when hot, so
vctrl must fall. A band picked cold then needs half a step (4.0 % between bands
7 and 8 at ss) plus the 9.6 % drift, which is 13.6 %, while band 7 at ss has
only 13.0 % of range below 0.85 V. It misses by a little at ss, and bands
nearer 0 with their larger steps miss by more, so a relock (band search again)
is needed after a large temperature change at ss. At ff the same sum is 10.1 %
against 14.2 % of range above 0.85 V. Part of the ss drift comes from the
bench's ivco reference, and the bias block's own temperature behaviour will
change it.

First ring: band chosen at one temperature extreme loses lock at the other
--------------------------------------------------------------------------

Bench ``drift`` runs the ring slice of bench ``vco`` at the corner's process
and supply, once at -40 C and once at 125 C. A target lies up to half a band
step from band b at vctrl 0.85 V, at the temperature where the band search
ran, and half a step is half the ratio of band b to band b+1 there. The margin
is the distance from the target to the nearer end of band b's 0.45 to 1.25 V
range at the other temperature, as a share of the target, and is negative when
lock is lost. drift_margin_pct is the least over bands 0, 1, 4, 7, 10 and 14,
both directions and both ends of the window. It came out negative at every
corner (schematic with wire load estimates, ``signoff sim CONFIG drift
--corner C`` with a configuration that adds the bench).

=======  =======  =======  =======
band     tt       ss       ff
=======  =======  =======  =======
0        -9.95    -4.07    -13.56
1        -5.73    2.27     -10.64
4        2.42     1.39     -4.66
7        6.89     0.26     -1.04
10       6.65     -0.43    1.48
14       5.94     -0.92    3.54
=======  =======  =======  =======

The failures are not only in bands outside the 500 to 1000 MHz output range.
Band 7 at ff sits at 821 MHz cold and fails by 1.0 %, and band 1 at tt (1158
MHz cold, 1065 MHz hot) fails by 5.7 %. The drift from -40 to 125 C at 0.85 V
depends on the band. The fast bands slow down when hot (band 0 by 10.9 % at
tt and 15.0 % at ff), because their delay is mostly the devices' own
capacitance, while the slow bands carry mostly MIM and speed up as the ring
current rises (band 14 by 3.5 % at tt and 13.7 % at ss). The range also
narrows when hot, from 34 % to 23 % for band 0 at tt. A temperature slope
on ivco would trade the fast bands against the slow ones, so it cannot
fix both ends. The estimate for ff in Temperature drift above used the range
above 0.85 V at -40 C (14.2 %), while at 125 C band 7 has only 9.7 %. The ring is unchanged for now, and a band search must be run
again after a large temperature change. Widening the fast bands' tuning is
the other way out.

Crossing corners
----------------

One run each of ``signoff sim benches/crossings.toml vco --corner C`` and the
same for ``drift``, on the re-centred ring. Bench ``drift`` sets -40 and 125 C
itself, so its crossing runs differ from the plain corners only in supply and
R and C.

==================  =======  =======  =======  ======  =========  ========  ========  ==========
corner              f_low    f_high   overlap  steps   gain err   band 0    band 15   drift
                    MHz      MHz      %        missed  %          0.85 V    0.85 V    margin %
==================  =======  =======  =======  ======  =========  ========  ========  ==========
ss_cold             166.0    1803.8   37.5     0       18.9       1435      243       5.89
ff_hot_low          326.3    1830.2   26.2     0       33.0       1607      426       1.37
ss_low_rc           281.2    1623.8   24.4     0       40.7       1442      372       3.57
ff_high_rc          228.3    2190.4   30.1     0       12.4       1790      319       3.69
==================  =======  =======  =======  ======  =========  ========  ========  ==========

Every oscillator row and band_hold_drift hold at the crossings. The gain
error is worst at low supply and 125 C (ff_hot_low, ss_low_rc), where vring
runs closest to the mirror's headroom. The gain change over temperature
(gain_drift_pct) is -27.5, -35.6, -35.5 and -28.3 %. The benches took 107 to
133 CPU seconds (vco) and 65 to 106 (drift).

With the low-pass on the mirror gate, ``drift`` was run again at the two
tightest crossings. It gave 1.44 % at ff_hot_low (gain_drift_pct -35.2, 138
CPU seconds) and 3.48 % at ss_low_rc (-35.2, 97 CPU seconds), so band_hold_drift
still holds there. The other crossing runs were not repeated.

Bench time
----------

The bench first took 4.3 CPU minutes at tt, most of it simulating 24 ns for
every point whatever the ring's frequency. Each point now runs for 2.5 ns of
start-up and two periods, with a step of a fiftieth of a period, both sized
from the frequency of the previous point (the band above for a band's first
point), and retries longer if the ring was slower than expected. After the
``.ic`` kick the period settles with the mirror gate, and in a 16 ns scratch
run of band 0 at ss and 125 C the periods from 2.9 ns on were within 0.8 % of
the settled value, reading low. The bench now takes 94 to 134 CPU seconds a
corner.

Open points
-----------

The band switches leave their drain floating when off. We have not looked at
that node in simulation yet, and a weak pull-up may be wanted for leakage at
125 C. Start-up without the bench's ``.ic`` kick was checked only at tt with an
earlier sizing, where the ring came up in its differential mode (ck and ckb 180
degrees apart). The ring's vctrl input capacitance has not been measured yet,
and the filter's C3 budget assumes it.
