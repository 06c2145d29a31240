Ring oscillator and buffer notes
================================

The ring is three pseudo-differential stages of lvt inverters (N 16/0.3, P
32/0.35) with cross-coupled inverters at 0.19 of their size between the two
halves. The pull-ups sit on a supply node (vring) fed by a PMOS mirror (MPR, 440
fingers of 10/1 against MPD's 36, a ratio of 12.2), and vring carries 0.8 pF of
MIM decoupling. The mirror's input current is a fixed part (11 times ivco,
through an NMOS mirror whose gate is low-passed at about 50 kHz) plus a V-to-I,
a wide nfet_01v8_lvt (MV, 200/0.5) with 2.3 k of res_high_po in its source. About 45 % of the ring current at
vctrl 0.85 V is the fixed part, because a degenerated NMOS conducts almost
nothing at 0.45 V and alone would tune a band by a factor of three or more.

Every ring node carries a binary bank of cap_mim_m3_1 units (4.8 um square)
switched to vss by nfet_01v8 switches of 1.6 um per unit, each switch's drain
(the plate) with a weak hold. The schematic has no wire load, because the
ring's benches simulate its extracted layout (Ring layout notes). The benches
take ivco from the bias block, so its temperature and corner behaviour is the IP's.
The vcobuf couples each ring output through 32 fF into a self-biased inverter
(100 k from output to input), so its trip point follows the ring swing, and two
more inverters, weakly cross-coupled in the middle, bring it to full swing.

Results
-------

Schematic with wire load estimates, ``signoff sim signoff/clockgen.toml vco
--corner C --out build/ring-vco-C`` of 2026-12-21 on a loaded machine, before
bypass. Band 0 and 15 at the other temperature come from bench ``drift``.

=============================  =======  =======  =======
figure                         tt       ss       ff
=============================  =======  =======  =======
f_low_mhz                      243.4    186.3    330.7
f_high_mhz                     2015.5   1563.4   2524.1
overlap_min_pct                40.9     35.1     43.9
unreachable_steps              0        0        0
tuning_min_pct                 68.5     61.0     70.2
gain_linearity_pct             13.1     19.1     12.3
mirror_headroom_v              0.376    0.270    0.484
off_plate_min_v                0.294    0.210    0.253
band 0 at 0.85 V (MHz)         1633     1297     2030
band 15 at 0.85 V (MHz)        348      260      475
ring_power_vmid_mw             5.00     4.11     6.21
vcobuf_power_mw                0.23     0.21     0.26
cpu_s                          143      125      153
=============================  =======  =======  =======

The rows osc_low, osc_high, band_overlap and steps_reachable are met at every
corner, and so are the extraction margins. At ss band 0 at 0.85 V runs at 1481
MHz at -40 C and 1297 MHz at 125 C (3.8 % above 1250 MHz), and at ff band 15
at 475 and 443 MHz (5 % under 500 MHz). The new mirror adds about 8 % of
current at the top of the window (tuning_min_pct was 60.4, 52.4 and 62.1).

Off-plate hold
--------------

An off switch leaves its plate with no DC path, so its level is set by
history, while the MIM couples the full ring swing (1.1 to 1.45 V peak to peak)
onto it. A plate turned off while its node was high swings 0.7 V below vss,
where the switch's drain junction and its channel (gate at 0 V, plate acting
as source) conduct, and it only creeps back through that conduction.

Each plate now has a hold (MH\ *node bit*, nfet_01v8 0.42/1) from vdd with its
gate on vhold. It conducts only when the plate falls to about 0.3 V, so it sets
the bottom of the plate's swing and the top sits one swing higher, near vdd (a
hold to vss would centre the swing on vss). vhold comes from MHD (8 units of
the hold, diode) fed by MHP, a 0.42/1 copy of MPD (0.17 to 0.40 uA at ss). One
hold a plate slowed band 0 by 0.6 %, one a capacitor unit (90 in all) by 2.9 %.
An on switch sinks 26 to 62 nA from its hold at ss.

Scratch transients (200 ns) of the bench's slice at ss, band 0, vctrl 1.25 V
give the plates' extremes. The plate on ck starts at the operating point and
the MSB plate on b1 0.7 V below vss, as after a band change:

=======================================  ==========  ==========
plate                                    before      after
=======================================  ==========  ==========
ck, MSB, lowest and highest              0.00, 1.43  0.25, 1.73
b1, MSB, lowest after 10 ns              -0.47       -0.45
b1, MSB, lowest after 50 ns              -0.39       -0.32
b1, MSB, lowest after 190 ns             -0.33       -0.19
=======================================  ==========  ==========

The vco bench prints the first row as off_plate_min_v (the MSB plate on ck
over bands 0 to 7), 0.21 to 0.29 V, against -0.002 V before the hold. After a
band change a plate's junction conducts for a few hundred nanoseconds, which
held band 0 0.25 % slow before the hold, far under a count of the band search.
A settled plate tops out at 1.73 V at 1.71 V, across the off switch's gate and
drain only.

Supply mirror
-------------

MPD and MPR were 80/0.5. At ss, vctrl 1.25 V and vring 1.45 V the ring side
had 0.26 V across it against a Vdsat of 0.29 V, and the short channel lost 22 %
of its current from 1.0 to 1.45 V on vring. Both were then made 400/1 (MPR 11
of them), and MPD later lost four fingers to 360/1 when the extracted ring was
re-centred (Ring layout notes). A DC deck of the 400/1 mirror and bias chain
at ss with vring at 1.45 V gives a Vdsat of 0.19 V and a loss of 9.8 %. The bench prints the headroom left at the
highest vring of its table (mirror_headroom_v, 0.27 V at ss).

The larger devices cut the mirror's own noise. Its flicker is about ten times
lower, and the vctrl-referred noise of the bias chain into vring at 1 MHz fell
from 75.4 to 72.3 nV/sqrt(Hz) (scratch ``.noise`` at ss, vring held at 1.3 V).
The slower mirror gate moved the tuning path's pole from 98 to 19 MHz at ss,
about 3 degrees of phase at a 1 MHz crossover, which the loop bench sees.

Gain linearity
--------------

gain_linearity_pct is the largest gap, over all 16 bands, between the gain of
one of the four segments from 0.50 to 1.20 V and the secant over that span,
which the trim measures. The mirror removed a third of it at ss (27.3 to 19.1
%). The rest is the ring itself. At ss its frequency per unit of current falls
by a third across the window (band 0 from 359 to 246 MHz per mA between the
lowest and highest segment), because vring, and with it the swing, rises from
1.09 to 1.42 V. Meeting 10 % needs a V-to-I whose gain rises by about a third
across the window. A smaller MV in strong inversion gives that, but band 0 then
misses 1250 MHz at ss and its flicker is about five times larger. Current added
only at the top drives vring into the mirror's headroom (attempts below). The
cell keeps MV, and ring_gain_linearity stays pending with 19.1 % at ss.

Attempts
--------

Each attempt ran the slice of the vco bench at ss with five points from 0.50
to 1.20 V on bands 0 and 15 (scratch transients), except where the bench is
named. The hold rows come from 200 ns and 30 ns runs of band 0.

====================================  ======================  ==========================
change                                gain linearity at ss    other effect
====================================  ======================  ==========================
none (mirror 80/0.5)                  27.3 % (bench)
mirror 400/1, holds (kept)            19.1 % (bench)          band 0 at vmid 1297 MHz
mirror 640/2                          19.8 % on band 0        mirror pole 5 MHz
MV 20/1, degeneration 1.85 k          8.5 % band 0,           band 0 at vmid 1190 MHz
                                      10.8 % band 15
MV 20/1, degeneration 1.5 k           9.4 % band 0,           band 0 at vmid 1223 MHz,
                                      10.4 % band 15          Kvco up by a quarter
second V-to-I, nfet_01v8 4/1          42.5 % band 0,          the current at the top
beside MV                             28.9 % band 15          drives vring into the
                                                              mirror's headroom
holds on ivco, no hold bias           not measured            plate 0.42 to 1.96 V
one hold per capacitor unit           not measured            band 0 slower by 2.9 %
====================================  ======================  ==========================

Low-pass on the mirror gate
---------------------------

Most of the ring's phase noise came from the fixed part of its current
(Noise budget notes). The NMOS mirror's gate (``ivf``) is fed from the ``ivco``
diode through RF (res_high_po_0p35, 300 um, about 320 k at tt) and held by CF
(8.2 pF) plus about 2 pF of MBM gate, a corner near 50 kHz. MB and MBM are 8/4,
because MBM's own noise is not filtered. The V-to-I feeds the PMOS mirror
directly, so the filter adds no pole to the tuning path.

RF and CF alone would take 26 us at ss to settle within 1 %, so MBY shorts RF
until CT (1.8 pF, charged by about ivco / 16 through MSC, MSP and MST) reaches
the MEP/MEN trip and stays off after that. A scratch deck of the bias branch
with vdd ramped from 0 V gave:

==========================  =========  =========  =========  =========
event, time from vdd at 0   ss, 1 us   ss, 10 us  ff, 1 us   ff, 10 us
                            ramp       ramp       ramp       ramp
==========================  =========  =========  =========  =========
ivco reaches 0.5 V          3.9 us     11.0 us    3.0 us     10.3 us
MBY opens (en at vdd / 2)   8.3 us     15.4 us    5.1 us     12.4 us
==========================  =========  =========  =========  =========

MBY opens during the sequencer's power-up wait of 5 us or the band search, and
the fixed part steps again when it does (*Calibration and lock logic*,
Power-up wait). A band step from 7 to 8 at ss settled within 0.1 % in 6 ns.
These runs are of the ring before the new mirror, whose larger gate settles in
about 8 ns.

Failures and their fixes
------------------------

- Pull-ups at L = 0.3 um stopped ngspice ("could not find a valid
  modelname"), because the kit bins pfet_01v8_lvt from 0.35 um.
- With 4/8 um inverters vring rose to 1.70 V and the mirror fell into triode.
  Five times the width and lvt pull-ups fixed it.
- A pfet_01v8 ivco diode in the first bench gave the ring half its current.
  The bench now takes ivco from the bias block.
- Sixteen rings in one deck took 15 minutes a corner, so the bench runs one
  slice in short transients, with every loop variable made before the first
  analysis, where ``destroy`` cannot remove it.
- With MV at 20/1 the gain from 0.50 to 0.65 V was 16 to 23 % below the
  secant (gm R about 3 at 0.5 V). At 200/0.5 it stays in weak inversion.
- The first ring (1158 MHz at ss, 445 MHz at ff) lost lock over temperature.
  It was re-centred, with its attempts in Band hold over temperature.

Bench time
----------

Each point runs 2.5 ns of start-up and is read from the first to the third
rising edge of out after it. The run pauses (``stop when``, then ``resume``) at
the first low point after 2.5 ns, at the first rise two periods of the span's
frequency floor later, and then at every crossing until three rises are counted.
The conditions test ``tclock``, a node ramped at 1 V/s, because a ``stop when
time`` set in a pause puts a breakpoint there. A pause moved four figures by at
most 6e-6. Gmin steps of 3 instead of 10 took 32 operating points at tt from
9603 to 7403 iterations, every node within 50 nV.

Device bypass (``bypass=1``) lets a device whose terminal voltages moved less
than reltol and abstol allow keep its last evaluation, as the bias and band-bank
devices mostly do within a period. The tolerances and the step are unchanged. It
took a fifth of the CPU off at tt but only 3 to 7 % at ff (attempts below). A
frequency point moved by at most 1.6e-4 at tt and ff (a mean of 4e-5).
gain_linearity_pct, read from segments 0.15 to 0.2 V wide, moved from 13.103 to
13.181 % at tt, overlap_min_pct by 0.016 and off_plate_min_v by 0.3 mV at ff.
The buffer's supply current, mostly the charge of fast edges, moved by up to
1.9 % at a point (vcobuf_power_mw 0.2315 to 0.2273 mW at tt).

=================================  ============  ============  ============
vco bench, schematic               tt            ss            ff
=================================  ============  ============  ============
time points, sign-off run and now  45110, 37304  41432, 34188  50158, 42532
CPU s, sign-off run and now        140, 61       111, 57       136, 80
=================================  ============  ============  ============

The second figures are ``signoff sim`` runs of 2026-12-21 with bypass on a loaded
machine. On that schematic ring the fault vco_long_degeneration read overlap_min_pct
-9.80 % at tt (the drawn ring's layout match now refuses it first), and the sign-off
run at 5e08f52 took 64, 57 and 90 s at tt, ss and ff. Below, the old deck against
the new one, run side by side.

=================================  ==============================================================
attempt                            result
=================================  ==============================================================
end at the third rise (kept)       98 against 82 s at tt, 170 against 147 s at ff
device bypass (kept)               76 against 61 s at tt, 86 against 80 and 97 against 94 s at ff
pause at every crossing            CPU 146 s at tt, f_b moved by up to 8.5e-5
``autostop`` on a ``.meas``        checks every time point, 1.48 s against 1.43 s
span from extrapolated frequency   misses of up to 7.7 % at ff cut points short
gminfactor 4, 6 and 8              7152, 13641 and 9779 iterations (4 not benched)
fixed gmin steps, source stepping  1.7 times the time, off plate moved by 6 mV
three fixed gmin steps, bypass     61 against 60 s at tt (unpaired), f moved 2.6e-4
shorter start-up                   band 7 at tt 609.3 MHz at 2.5 ns, 604.5 at 1.5 ns
last point's ``.nodeset``          not built, as ngspice reads nodesets only with the netlist
=================================  ==============================================================

Open points
-----------

Start-up without the bench's ``.ic`` kick was checked only at tt with an
earlier sizing. The ring's vctrl input capacitance (the filter's C3 budget) has
not been measured. The tables above read each point 2.5 ns after its start, about
1 % from the settled frequency; the bench now waits 10 ns (*Ring layout notes*).
