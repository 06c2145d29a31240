Ring layout notes
=================

The ring with its band bank is drawn by ``layout/vco.tcl``, a Magic script that
places the kit's own device generators and draws every wire itself. It first
compares every device's kind and size and the ports in ``build/cells/vco.spice``
with its own table and stops on any difference, naming the device or port. The
GDS is renamed into place only after every step has passed.

Floorplan
---------

The ring sits on top in three rows, one per node pair: ck/ckb, a1/b1 and a2/b2.
Side a is drawn left of x = 0 and side b is its mirror image. From the centre
outwards, a half row holds the latch pfet and nfet whose drains are the row's
node, the stage nfet and pfet that drive it, and then the node's half of the
band bank. For example, the ck half row holds MXPb0, MXNb0, MNa2 and MPa2, and
every drain of ck sits on one met2 line that ends in a via stack to the bank.

Each node reaches the next row's stage gates on its own met3 track (the a2 track
climbs two rows). The only break in the symmetry is where a node crosses to its
latch gates on the other side, on met3 jumpers of equal length. Each row has its
vss and vring rails along its bottom, and trunks beside the ring take them down
to a bus of met2 lines under the ring, where band0 to band3, vdd and vss are
labelled. The bank lines reach the same bus at the far ends of the rows.

Band bank
---------

Every unit is the same cell: a 4.8 um cap_mim_m3_1 with its own 1.6/0.15 switch
under it, whose drain goes straight up into the bottom plate (met3). A bit's
weight is the number of units it takes (1, 2, 4 and 8 in columns 0, 1-2, 3-6 and
7-14 from the ring), so bit 0 sees the same wiring as every other unit. Each
bit's hold sits beside its first unit. The plates of one bit are merged, and
plates of different bits stand 1.2 um apart (capm.2b). A 1 um met4 strap joins a
node's 15 top plates. The six bank lines run beside the plates, because under a
plate they added 2.3 fF a unit to its capacitance to ground, which an off bit
puts in series with its MIM on the ring node.

Bias part
---------

The bias devices stand in rows under the bus, each with a channel of twelve met2
lines above it, one per net, and every pin rises to its line on its own met3
column. The mirror is twelve pfets of 10/1 fingers in three rows of four, MPD
with 36 fingers and each MPR unit with 40 (Re-centre below). The vss, vdd and
vring lines are 2 um wide because they carry the ring current of about 3 mA.
From sheet resistance we expect about 40 mV of drop between the mirror and the
ring, which the capacitance-only extraction does not show. The kit's MIM side
is at most 30 um, so in the schematic CF became 9 units of 21.3 um (0.9 % above
one 64 um plate) and CT 4 units of 15 um (1.3 % above one 30 um plate). RF is drawn as two 150 um halves in series.

Results
-------

``signoff run signoff/ring.toml --only drc,lvs,pex`` of 2026-12-21 on commit
03ef9ec found no DRC violation in Magic's full rules or the kit's KLayout deck,
matched 114 devices and 10 ports, and gave vco.area_um2 = 65874 and
vco.wiring_fF = 6184 (extracted layout), most of it in the bias part. From
``signoff extract signoff/ring.toml vco``, each ring node carries about 24 fF
to ground and static nets, 6 fF to the other ring nodes and 42 fF to its own
bank plates (2.8 fF a unit), and an off plate keeps 2.6 fF a unit to ground.

The vco bench (``signoff sim signoff/clockgen.toml vco --corner C``, 2026-12-21,
loaded machine) was run on the schematic without wire loads and on the layout
of 03ef9ec, in a scratch copy whose configuration gives vco a layout key.

==================  =======  =======  =======  =======
figure              tt sch.  tt ext.  ss sch.  ss ext.
==================  =======  =======  =======  =======
f_b0_vmid_mhz       1676.0   1236.9   1328.9   990.7
f_b15_vmid_mhz      350.0    330.6    261.0    246.9
f_low_mhz           244.8    232.2    187.2    177.6
f_high_mhz          2067.2   1539.4   1600.8   1201.0
overlap_min_pct     40.1     47.3     34.5     40.5
gain_linearity_pct  13.5     9.8      18.9     16.4
cpu_s               72.6     579.0    48.6     521.2
==================  =======  =======  =======  =======

Band 0 at vmid loses 26 % to the layout at tt and 25 % at ss, band 15 only 6 %,
because the wiring adds a similar capacitance to every band. That is more than
the 20 % that the band plan keeps in hand, and band 0 at vmid at ss (125 C)
falls just under the plan's 1000 MHz, although no step is unreachable at either
corner. signoff's extraction writes every finger as an instance of its own, so
that netlist took about eight times the schematic's CPU time.

Extracted netlist
-----------------

The benches simulate the project's own extraction instead (``extracted`` in
both configurations). ``make layout`` runs ``layout/extract.tcl``, which gives
Magic's flat, capacitance-only netlist of a flattened copy with signoff's
settings, and ``layout/merge_fingers.py`` then writes every group of parallel
fingers (same model, W, L and terminals) as one instance with ``m``, its
junction areas and perimeters the group's mean, so every total stays exact.
On the layout at 166d93d signoff's netlist holds 828 instances and ours 115
(``make layout`` and the ring's sign-off run). Magic's own merge was not
used, because it gave some merged devices wrong junction areas. Magic's
extraction of the hierarchical GDS also counted some junction areas twice (vring
65 um2 high), which the flattened copy avoids. On the ring bench at tt every
band agreed with signoff's own netlist within 0.010 %, at 18 against 144 CPU
seconds (2026-12-21, loaded machine, layout of 0baaa07 with the bank lines
still under the plates, then 592 against 115 instances). signoff checks that the netlist matches
the schematic and holds at least half of Magic's capacitance.

The drawn ring's supply node starts from its operating point about 17 mV above
its running level at tt (6 mV on the schematic) and settles with a time
constant near 8 ns, longer at low vctrl. Its period moved by 1.9 % over the
first 25 ns in the model's ring deck at band 1 and 0.85 V, so every bench that
reads the ring from its operating point now waits for it:

=========================  ==========================  ===========================
bench                      read from                   reason
=========================  ==========================  ===========================
model ring tables          15 ns (was 2 ns)            its 1 % spread check failed
vco, drift, ring points    10 ns (was 2.5 ns)          within 0.1 % of a 15 ns read
                                                       at the top of the window and
                                                       0.9 % at 0.45 V, where the
                                                       read is high, which is the
                                                       pessimistic side for overlap
                                                       and band hold
loop gain runs             48 to 60 ns (was 16 to 28)  drift of 0.36 % in the window
                                                       against 0.05 %
noise kicks                40 periods (was 10)         0.57 of a cycle unsampled
=========================  ==========================  ===========================

Re-centre
---------

Because of that loss the ring's current was raised, which wins back band 0. We
use the supply mirror's ratio as the knob. The ring sees only its total current,
so every bias knob moves all bands together, but the mirror scales the fixed
part and the V-to-I alike. The fixed part's share of the current (about 45 % at
vmid), the shape of the tuning curve and the balance of their noise then stay as
they were. More MBM units would do the same at vmid, but they cut the tuning
range and add current from MBM, whose own flicker is not filtered. The ratio is
set by MPD's finger count rather than by a twelfth MPR unit, because one finger
moves it by about 2.8 % against 9.1 % for a unit, and the mirror stays twelve
pfets in whole rows. MPD is now 36 fingers and MPR 11 units of 40, a ratio of
12.2 (11.1 % above 11).

The ring bench (``signoff sim signoff/ring.toml ring --corner C``, with ``--at
temp=-40`` at ss and ``--at temp=125`` at ff, 2026-12-21, loaded machine)
simulates the extracted layout at commit e95c840, whose ``signoff run
signoff/ring.toml --only drc,lvs,pex`` again found no DRC violation in either
deck, matched 114 devices and 10 ports and gave vco.wiring_fF = 6169 with the
same area. tuning_min is the smallest fmax / fmin - 1 of any band over 0.45 to
1.25 V, read from the bench's point lines.

==================  =======  =======  =======  =======  =======
figure              tt       ss       ss       ff       ff
                             125 C    -40 C    -40 C    125 C
==================  =======  =======  =======  =======  =======
f_b0_vmid_mhz       1317.6   1056.0   1174.5   1638.1   1382.0
f_b15_vmid_mhz      355.5    264.9    260.7    484.3    448.1
f_low_mhz           248.8    190.0    172.9    338.1    335.7
f_high_mhz          1631.9   1263.3   1510.4   2045.0   1647.0
overlap_min_pct     47.0     38.4     53.2     50.1     38.6
unreachable_steps   0        0        0        0        0
tuning_min (%)      69.5     59.7     82.5     71.1     55.1
cpu_s               220.0    184.0    198.3    290.3    268.3
==================  =======  =======  =======  =======  =======

Band 0 at vmid now clears 1050 MHz at ss at both temperatures, but band 15 at
vmid at ff (-40 C) runs at 484.3 MHz, above the 480 MHz that we aimed for,
although inside the plan's 500 MHz. A current step alone can't meet both,
because band 15 gains more than band 0 from the same current (7.2 against 6.3 %
in attempt A at ss), and attempt D, one MPD finger more, meets 480 MHz but
leaves band 0 at 1041.6 MHz. We kept C, because band 0 at ss was the figure
that the drawn ring missed. From the drawn ring, band 0 at ss needs 4.9 % more
and band 15 at ff may gain only 5.6 %, which at that ratio leaves almost no
room. Meeting both needs less fixed capacitance on the ring nodes, which loads band 0
far more than band 15. Each node carries about 37 fF from its 15 off units
(2.6 fF under each plate in series with its MIM) and 24 fF of wiring to ground.

The supply current is the vco bench's ring_power_vmid_mw over 1.8 V (``signoff
sim signoff/clockgen.toml vco --corner tt``, band 0 at 0.85 V, on the
schematic). The schematic has no wire load, but the mirror sets the current. It
rose by 9.2 % (2.777 to 3.031 mA). In the same runs mirror_headroom_v fell from
0.376 to 0.327 V and gain_linearity_pct rose from 13.5 to 15.7 %. At ss the vco
bench on the kept schematic gives a headroom of 0.231 V and a gain linearity of
26.3 %, against 0.270 V and 18.9 % for the drawn ring's schematic in a paired
run. The loss is at the top of the window, where vring is highest and the
mirror has least headroom. At band 0 the segment from 1.05 to 1.20 V fell from
623 to 568 MHz/V, while the secant stayed at 770 MHz/V. This cost of the
re-centre is left open.

Attempts A and B were drawn before the fix for odd finger counts (Failures and
fixes), so one MPD finger had its drain open and they ran with one finger fewer
than their schematic, given in parentheses. Every attempt ran the ring bench
above on its own extracted layout.

========================  =========  =========  ==========  ==========  =======
knob                      band 0 ss  band 0 ss  band 15 ff  band 15 ff  current
                          125 C      -40 C      -40 C       125 C       tt (mA)
========================  =========  =========  ==========  ==========  =======
drawn, MPD 40             1001.1     not run    454.5       not run     2.777
A: MPD 35 (34), MBM 10    1063.8     not run    487.2       not run     not run
B: MPD 37 (36)            1056.0     1174.5     484.3       not run     not run
C: MPD 36 (kept)          1056.0     1174.5     484.3       448.1       3.031
D: MPD 37                 1041.6     not run    476.5       not run     2.962
========================  =========  =========  ==========  ==========  =======

What the drawn ring moved in the loop
-------------------------------------

The model bench at ss on the extracted ring (``signoff sim signoff/clockgen.toml model --corner
ss``, 2026-12-21, before and after the re-centre) missed two rows that the schematic ring met.
The highest safe trim override fell from 38 to 37, where code 38 gave 44.4 degrees, so the
register block's cap is now code 37. The lock time at N = 19 is 25.24 us on both rings, against
25. That run locks in band 0 at vctrl 0.713 V, because the drawn ring's top band step at ss is
about 17 % (band 0 at vmid 1045 MHz, band 1 891 MHz, vco bench at ss in the sign-off run at
f9e73dd), and the trace of that N = 19 cold start shows 20.34 us up to the loop's close. After it the loop needs 2.3 us to pull vctrl 0.10 V down from
vmid and 2.56 us of clean cycles to declare lock. The row stays on the pending list. Shorter
forced settles in the trim and the close (48 cycles each, against 570 ns measured at ss on the
schematic) would save up to 1 us, once the drawn ring's larger vctrl load has been measured.

Failures and fixes
------------------

=================================  ===================================================
failure                            cause and fix
=================================  ===================================================
resistors extracted as generic     ``drc style drc(full)`` also switches the GDS style:
                                   the GDS is now written before the DRC count
capm.2b and capm.11 in the bank    plates 0.6 um apart: bit gaps and merged plates
nwell.2a in the pfet rows          wells 0.64 um apart: one well a row
met1.6 on gate contacts            lone bottom gate pads: a bottom gate bar
met1.2 and met2.2 at one finger    0.4 um via pads by the gate: 0.26 by 0.32 um pads
vring split in two (LVS)           no via from the vring trunks onto the bus
MPD in two parts (LVS)             an odd finger count ends on a drain, which the
                                   drain line missed: each line runs to its own last
                                   strip
=================================  ===================================================

Attempts
--------

====  ==============================================  =========  ===========  =====
step  change                                          Magic DRC  KLayout DRC  LVS
====  ==============================================  =========  ===========  =====
1     ring core and bank                              0          not run      not run
2     bias rows and channels                          126        not run      fail
3     pad and column fixes, GDS before DRC            0          fail         match
4     bit gaps, wells, bottom gate bars               0          no error     match
5     mirror as 40 fingers of 10 um                   0          no error     match
6     bank lines beside the plates                    0          no error     match
7     2 um supplies and vring                         0          no error     match
8     MPD 36 fingers, lines to the last strip         0          no error     match
====  ==============================================  =========  ===========  =====
