Crossing corners
================

The sign-off corners pair slow devices with the hot end and the low supply, and fast devices with
the cold end and the high supply. The specification's ranges also allow the crossings below, so we
ran each block's shortest bench once at each of them, outside CI, with ``signoff sim
benches/crossings.toml BENCH --corner CORNER`` (``make crossings`` runs them all). The corners are
defined in ``benches/crossings.toml``.

======================  =========  ======  =====  ==========
corner                  devices    supply  temp   R and C
======================  =========  ======  =====  ==========
ss_cold                 ss         1.71 V  -40 C  high
ff_hot_low              ff         1.71 V  125 C  low
ss_low_rc               ss         1.71 V  125 C  low
ff_high_rc              ff         1.89 V  -40 C  high
======================  =========  ======  =====  ==========

All figures are from the schematics with estimated wire loads, run on 2026-12-20.

Bias, detector and pump
-----------------------

The bias block works at every crossing: icp is 8.88, 10.18, 10.88 and 9.20 uA in the order of the
table above, and a forced vctrl comes within 1 mV of its ladder tap within 308 ns, well inside the
48 reference cycles the sequencer waits.

The first run of the pump bench failed at ss_cold. Its down switch and the replica amplifier's
switch could not turn on with their sources near 1 V at -40 C, so up and down differed by 199 %.
Both switches and the amplifier's loads are now low-threshold devices, and the detector's reset
delay, 335 ps at ss_cold against the plan's 150 to 300 ps, was centred. After the mend
(*Detector and charge pump: design notes*):

==================  =======  ==========  =========  ==========
figure              ss_cold  ff_hot_low  ss_low_rc  ff_high_rc
==================  =======  ==========  =========  ==========
reset_delay_ps      266      200         252        186
up_dn_skew_ps       3.4      7.6         4.9        5.1
up/down mismatch %  0.80     2.41        1.22       0.47
offset_ps           22       35          40         21
==================  =======  ==========  =========  ==========

Ring and divider
----------------

The ring rows come from the ring with the off-plate holds and the 400/1 supply mirror, run on
2026-12-21 with ``signoff sim benches/crossings.toml vco drift --corner CORNER --samples 0``. The
ring was not run again at ss_low_rc and ff_high_rc. The ring before its bias low-pass held every
ring row there (least overlap 24.4 %, drift margin 3.57 % at ss_low_rc).

==================  =======  ==========  =========  ==========
figure              ss_cold  ff_hot_low  ss_low_rc  ff_high_rc
==================  =======  ==========  =========  ==========
f_low_mhz           168.4    311.4       not run    not run
f_high_mhz          1867.7   1898.5      not run    not run
overlap_min_pct     44.1     37.7        not run    not run
unreachable_steps   0        0           not run    not run
gain_linearity_pct  16.5     23.3        not run    not run
band 0 at 0.85 V    1481     1601        not run    not run
band 15 at 0.85 V   254      426         not run    not run
off_plate_min_v     0.220    0.209       not run    not run
drift_margin_pct    10.60    4.28        not run    not run
gain_drift_pct      -27.4    -30.9       not run    not run
fbdiv ratio_errors  1        0           0          0
==================  =======  ==========  =========  ==========

The ring holds its rows at both crossings it was run at. Its gain linearity is worst at ff_hot_low,
where the low supply leaves the mirror least room (mirror_headroom_v 0.265 V) at the hot end.
Bench ``drift`` sets -40 and 125 C itself, so its ss_cold run repeats the ss corner. The vco bench
took 141 and 143 CPU seconds and the drift bench 95 and 157, on a loaded machine.

The divider divided 18 and 19 wrongly at ff_hot_low with
the first 2/3 cell, because leakage lifted the nodes that the cell leaves floating low. Weak
keepers mended it, and the case is kept as the project row divider_hot_low. At ss_cold the
first run gave no feedback edge on band 0 at 1833 MHz, the same failure as the fast band at ff.
The 2/3 cell was made faster for the re-centred ring (Feedback divider, section Failures and
fixes), and with the ring of that time every ratio divided at all four crossings, the fast band
running at 1836.9, 1840.2, 1635.2 and 2201.8 MHz.

The divider's row above comes from the present ring (off-plate holds, 400/1 supply mirror) and the
present divider bench, run on 2026-12-21 at each crossing with the divider bench alone from
``benches/crossings.toml`` on the schematics (ff_hot_low is the sign-off row divider_hot_low). At
ss_cold band 0 now runs at 1936.6 MHz at 1.25 V, and N = 15 runs exactly 16 input cycles (each fb
edge 384 ps after a clock edge and 131 ps before the next), while N = 11, 13 and 14 and every
ratio on the slow band divide correctly. That points to a timing margin of the 2/3 cells with all
three p bits high, at 1.9 times the top of the loop's range, and the case is listed on
signoff/pending.
ss_low_rc and ff_high_rc divide every ratio.

Phase generator
---------------

==================  =======  ==========  =========  ==========
figure              ss_cold  ff_hot_low  ss_low_rc  ff_high_rc
==================  =======  ==========  =========  ==========
inl_400_deg         4.56     1.29        2.35       not run
inl_100_deg         none     1.56        1.62       not run
swing_var_db        0.24     0.53        0.41       not run
dc_shift_mv         8.3      15.5        22.0       not run
octave_gaps         1        0           0          not run
duty_err_pct        9.9      1.54        3.91       not run
==================  =======  ==========  =========  ==========

At ss_cold the output buffer's delay is 1.02 ns, 0.41 of a period at 400 MHz, and clk_p sits at
59.9 % duty. In the 100 MHz sweep clk_p stays high after the first code pair, so no inl_100 figure
comes out, and the bench's post script stopped; the figures in that column were read from its raw
files with the post script's own functions. The same delay lets the latched enable of a gate
change land inside a high phase, so at the top of the octave a gate change can cut a pulse. The
buffer needs a faster receiver at slow devices and -40 C. The ff_high_rc run was not made for lack
of machine time. All three are listed on signoff/pending.
