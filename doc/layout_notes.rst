Layout of the drawn core
========================

1. Drawing
----------

The core is drawn by layout/core.py with klayout.db shapes on the kit's
layers. Every device size is read from the ip/ subcircuits when the script
runs, so a change of finger count or MIM side is picked up by ``make layout``.
The script is split over four modules in layout/: devices.py (one function
for each device kind), blocks.py (shifter, bank section, output stage, gate
feed), predriver.py and netlist.py (the reader of ip/).

Segment A's and segment B's M1 share one row of 2 um fingers. The fingers are
placed in drain-sharing pairs, and the pairs form eight groups along the
row, each holding an eighth of A's pairs followed by an eighth of B's, so
that few source strips are shared by the two segments (design notes, 3.26).
A's gates join a bar above the
row and B's a bar below. Each segment's M2 is its own row of 8 um fingers,
A's above the M1 row and B's below. Each cascode node is a metal1 and metal2
bar between the M1 row and its M2 row, reached by the M1 drain strips on
metal2 and by the M2 source strips on metal1, so no cascode-node metal lies
under the drain wiring. The M2 drain strips rise to metal2 only over the
2 um of the finger next to the drain bus. The drains of both M2 rows join on
metal3 and metal4 buses on the far side of each row and on a 10 um metal5
strap right of the stage.

Each gate bar of the output stage carries a metal3 strap along its length,
tied down at every fourth source position. The Cc top plates reach the M1
straps on a metal4 strip left of the M2 rows. The Cg top plates reach the M2
straps over the drain buses on two metal5 bridges each. The M1 sources rise
on their own strips to a metal4 plate over the row and through via4 to the
metal5 sheet over segment B. That sheet has a slot over segment B's drain
bus, crossed by three ribs, and a hole around each bridge. The drain bank
sections carry Cblk above them. The port bank and the 10 kohm DC path sit to
the right. The seven level shifters form a row at the bottom, and their
outputs reach the switches through a channel of metal3 tracks under the vss
spine.

Each drain-bank section draws its pair of MIMs one above the other over the
switch rows. The lower MIM stands on the metal3 bottom plate, which is the
switch's drain. The upper MIM stands on its own metal3 plate, the middle node,
4.1 um above the lower one, and its metal4 top plate is joined to Cblk. The
lower MIM's metal4 top plate reaches up over the middle plate, where a band of
via3 joins the two 1.0 um clear of the upper capm. Rm stands above Rb in the
section's left column, with its lower head tied on metal1 to Rb's upper head
(the bottom plate) and its upper head brought to the middle plate on metal3.
Both MIMs are cap_mim_m3_1, so the pair takes two MIM areas. A capm MIM under
a cap2m MIM, which would keep one footprint, was not drawn. The wider MIMs add
10.9 um to the core's width (383.2 by 191.3 um against 372.3 by 191.3 um for
the single MIMs that layout/core.py drew before), and the height is unchanged.
``signoff run signoff/core.toml --only drawn`` on this drawing found no DRC
violation, matched 119 devices and 19 ports in LVS and extracted 4052 fF of
wiring.

The straps that carry the stage current are given in the table below, with
the kit's DC limit for each layer (technology LEF, 90 C).

=======================================  ===============  ==========  ============  =========
Strap                                    Metal            Width       DC density    Limit
=======================================  ===============  ==========  ============  =========
Drain bus of each M2 row                 metal3, metal4   3.5 um      1.6 mA/um     6.8 mA/um
Drain strap to the drain pin             metal5           10.0 um     2.1 mA/um     10.17 mA/um
Source sheet, across its slot            metal5           36 um       0.6 mA/um     10.17 mA/um
vss spine                                metal5, metal4   14.5 um     1.4 mA/um     10.17 mA/um
=======================================  ===============  ==========  ============  =========

The densities are for 21 mA of DC (11.3 mA, segment A's share, for one M2
row's bus, split over both metals). The sheet is 36 um wide where it crosses
its slot, counting the left neck and the three ribs, and the spine's metal4
is 12.1 um wide under its 14.5 um of metal5. The M1 source current leaves
the row through via3 and via4 spread along its 101 um. At the 42 mA peak the RMS
current stays below the kit's AC limits (14.9 mA/um on metal3 and metal4,
22.34 mA/um on metal5). The vss pin is labelled on the spine below the middle
of the source sheet, so the output stage's return reaches it without running
along the spine.

2. Drain net capacitance
------------------------

The capacitance of the drain net to other nets was read from the C lines of
Magic's capacitance-only extraction (``signoff extract`` with ``parasitics =
"c"`` on build/layout/dievra_core.gds), before and after this rework. Device
terminals are not counted, and every figure comes from the extracted layout.

==========================================  ==========  ==========
Coupling of the drain net to                Before      After
==========================================  ==========  ==========
Segment A's cascode node (xseg_a_x)         135.9 fF    66.9 fF
Segment B's cascode node (xseg_b_x)         114.3 fF    56.1 fF
vss                                         80.9 fF     60.4 fF
Segment A's M2 gates (xseg_a_g2)            39.0 fF     45.2 fF
Segment B's M2 gates (xseg_b_g2)            31.0 fF     38.0 fF
M1 gates, both segments                     0.0 fF      1.1 fF
rfd                                         0.7 fF      0.8 fF
Total                                       402.0 fF    268.4 fF
==========================================  ==========  ==========

The coupling to the cascode nodes does not reach the 20 fF aimed at. Removing
the metal3 plates from over the M2 rows saved only 48 fF of the 250 fF.
Lifting the M2 sources off metal2 and metal3 saved 67 fF, and shortening the
M2 drain strips on metal2 saved 11 fF more. With the drain wiring cut back to
the top 2 um of each finger, the remainder stays at 67 and 56 fF, in the
ratio of the finger counts (86 to 72). It is the sidewall coupling between
the local interconnect and metal1 strips of M2's own drains and sources,
0.83 um apart along 8 um fingers, which the schematic's model does not carry.
It can only shrink with a different M2 finger layout.

The coupling to vss fell by the slot in the source sheet and by cutting the
metal4 source plate back from under the drain strap. The three ribs across
the slot cost 12 fF and keep the source path short. The M2 gate straps and
their bridges add 13 fF to the M2 gates, which are held at AC ground by Cg.
The 60 fF to vss and the 2 fF to rfd and the M1 gates stay within the
100 fF budget for nets that are not terminals of the stage's devices.

3. Path resistance
------------------

The core is signed off on Magic's resistance extraction (``parasitics =
"rc"``). The effective resistance of each path was solved from the extracted
resistor network, with an equal current into every device terminal of the
path and the pin or MIM terminal as reference. The table below compares the
"rc" netlist of the previous drawing with that of this rework, both from
``signoff extract`` on build/layout/dievra_core.gds. The bank returns and the
source paths are taken to the vss pin, which moved with this rework.

=====================================  ==========  ==========
Path                                   Previous    This
                                       drawing     rework
=====================================  ==========  ==========
M2 drains to the drain pin             0.43 ohm    0.41 ohm
M1 sources to the vss pin              0.49 ohm    0.43 ohm
Port bank return, pb0                  1.25 ohm    0.96 ohm
Port bank return, pb1                  1.40 ohm    0.85 ohm
Drain bank return, db0                 3.34 ohm    3.25 ohm
Drain bank return, db1                 2.08 ohm    2.09 ohm
Drain bank return, db2                 1.54 ohm    1.62 ohm
Pre-driver sources to the vss pin      1.08 ohm    1.04 ohm
Pre-driver Cin to the M1 gates         21.9 ohm    16.8 ohm
Cc top plate to the M1 gates, A        43.6 ohm    7.9 ohm
Cc top plate to the M1 gates, B        45.2 ohm    8.9 ohm
Cg top plate to the M2 gates, A        37.2 ohm    8.6 ohm
Cg top plate to the M2 gates, B        40.3 ohm    10.0 ohm
=====================================  ==========  ==========

Most of what remains sits inside the devices as drawn, not in the wiring.
Magic gives each diffusion contact 185 ohm, each poly contact 152 ohm, and
poly 48 ohm per square, and every gate finger is contacted at one end only.
This puts a floor of about 0.3 ohm under the M1 sources (six contacts on each
2 um strip), about 0.5 ohm under the pre-driver's sources (eleven contacts on each 4 um
strip), and several ohms
under each gate feed, seen in the small spread between the best and the worst
finger. The bank switches of db0 and db1 have six and thirteen 10 um
fingers, so their contacts alone exceed the 0.5 ohm aimed at. The drain path
misses 0.3 ohm for the same reason and for the length of the drain buses.
The printout of layout/core.py estimates these paths from nominal sheet and
cut values and leaves out the contacts and the bank stacks, so it runs well
below the extracted figures.

The gain of bench/core.sp at tt, run by hand with ngspice on each extracted
netlist of the final drawing, is 24.20 dB on the capacitance-only netlist
and 21.92 dB on the "rc" netlist, against 24.57 and 20.81 dB for the previous
drawing with the same bank codes. The sign-off run on the "rc" netlist gives
22.00 dB at tt, 20.25 dB at ss_hot and 23.62 dB at ff_cold. Most of the drop
of 0.37 dB on the capacitance-only netlist comes from the gate straps and
feeds of M1, which add 22 and 30 fF to the M1 gate nets of A and B.

The remaining gap of 2.3 dB was split by shorting the resistors of one net
at a time in the "rc" netlist and rerunning the deck at tt. The vss net
accounts for 1.7 dB. Tying the M1 sources straight to the vss pin gains
0.86 dB and tying the pre-driver's sources gains 0.52 dB, most of it the
contact floor above. The gate nets of the output stage and the pre-driver
together now account for less than 0.1 dB. The aim of an "rc" gain within
about 1 dB of the capacitance-only gain is not met, and cannot be met by
routing alone.

3.1 Terminal resistance of an M1 finger
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's FET models carry a source and drain resistance of their own, and
the "rc" netlist adds Magic's diffusion, contacts and local interconnect of
every strip on top. Both were measured for one finger of M1 as drawn (W 2 um,
L 0.15 um, nfet_01v8).

The model's share was taken from the triode resistance of one finger at
Vds = 10 mV, tt, 27 C, with ``python3 scripts/model_rds.py``. The script
writes its decks, the sign-off command's start-up lines and a copy of the
kit's continuous FET models with rdsw at zero in all 48 bins of nfet_01v8 to a
temporary folder outside the project and the kit. The deck runs once on the
kit's model and once on the copy, each time with a second finger at
nrd = nrs = 0. The table gives the figures, which come from the model.

========================  ===========  ==========  ==========  ============  ==============
Vgs                       Kit model    rdsw = 0    nrd = 0     rdsw term     rsh x nrd term
========================  ===========  ==========  ==========  ============  ==============
0.96 V (stage bias)       1364.3 ohm   1330.0 ohm  1296.0 ohm  34.3 ohm      68.3 ohm
1.8 V (full drive)        392.6 ohm    360.0 ohm   324.6 ohm   32.7 ohm      68.0 ohm
========================  ===========  ==========  ==========  ============  ==============

The model holds two terms. The rdsw term (65.97 ohm um, rdsmod 0) gives 33 to
34 ohm for the finger, about 17 ohm a side. The kit's subcircuit also sets
nrd and nrs to 0.14/w squares by default and a sheet resistance of
89.1 nf/w + 443.5 ohm (488 ohm for one 2 um finger), which adds 34 ohm a
side. Every instance in ip/ and in the extracted netlists takes that default,
so the model holds about 51 ohm a side. The stage bias of 0.96 V is the gate
voltage at which one finger carries its 104 uA share of the 21.9 mA quiescent
current at Vds = 0.5 V.

Magic's share was solved from the "rc" netlist (``signoff extract
signoff/core.toml dievra_core``) with ``python3 scripts/finger_resistance.py
build/extracted/dievra_core.spice --device X19``, which solves the resistor
network of a net in ngspice with the current fed into the finger's terminal.
The drain side returns at the M2 sources of both cascode nodes and the source
side at the vss pin. Each 2 um strip holds six licon cuts (0.17 um at
0.34 um pitch), and at Magic's 185 ohm a contact they give 30.8 ohm a strip.
The rest of a strip's figure is Magic's n-diffusion between the gate edge and
the cuts (120 ohm a square), the local interconnect and the mcon cuts. Every
inner strip is shared by two fingers, so a finger sees about twice its strip
when all 210 fingers conduct. The table gives the figures of finger X19 of
segment A, which come from the extracted layout.

==========================================  ===========  ===========
Figure                                      Drain        Source
==========================================  ===========  ===========
Six contacts of one strip, in parallel      30.8 ohm     30.8 ohm
One finger alone                            47.7 ohm     47.2 ohm
Each finger, all 210 at equal current       118.4 ohm    89.8 ohm
Path of all 210 fingers                     0.56 ohm     0.43 ohm
==========================================  ===========  ===========

The SkyWater SKY130 PDK documentation (Device Details, section 1.8V NMOS FET)
compares the model's outputs with the e-test figures of measured devices (a
drive current of 3.51 mA at W/L 7/0.15 at tt) and does not state whether the
model's source and drain resistance includes the contacts. The revision note
of sky130_fd_pr__nfet_01v8 in the kit's continuous model library gives the
instance's nrd and nrs as the distance from the middle of the contact to the
gate. The model's own resistance therefore runs up to the contact, and the
diffusion between the gate and the contact is counted both by the model and
by Magic.

With every finger conducting, Magic adds 90 to 118 ohm a side to the model's
51 ohm, and with one finger alone 47 ohm, so the "rc" netlist roughly doubles
or triples the terminal resistance of M1. The subcircuits of the 5 V devices
carry an rdsw term and the same default nrd and nrs, so their terminals are
counted twice in the same way, although their figures were not measured. The
"rc" figures of the core are therefore not taken as they stand, and the item
is listed in signoff/pending.

As the own check, ``python3 scripts/short_contacts.py
build/extracted/dievra_core.spice OUTPUT`` joins every MOS source and drain
node of the "rc" netlist to the wiring node nearest to it and drops the
resistors between them. Nodes that met only terminals go with their nearest
terminal, a net's own name is kept, and the script fails if a net would come
apart. On the present core it joins 1,760 terminals and drops 12,106
resistors. The finger above then sees 0.15 ohm on its drain and 0.12 ohm on
its source, and the paths of all 210 fingers fall to 0.017 and 0.027 ohm, the
wiring alone. The P1dB figures of that netlist are given in the design notes,
3.20.

3.2 Paths of the redrawn banks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The banks were redrawn with the output network of design notes 3.16 and
3.17: drain sections of 4, 7 and 14 switch fingers and port sections of 5 and
6, against 6 to 151 before. The table gives the paths solved by ``python3
scripts/path_resistance.py`` from the "rc" netlist of ``signoff extract
signoff/core.toml dievra_core``, as Magic extracts it and with the MOS
terminal contacts joined to their wiring by scripts/short_contacts.py (the
own check of section 3.1). Every figure comes from the extracted layout.

=====================================  ==========  ==========  ==========
Path                                   Magic's     Contacts    Budget
                                       netlist     joined
=====================================  ==========  ==========  ==========
M2 drains to the drain pin             0.41 ohm    0.24 ohm    0.3 ohm
M1 sources to the vss pin              0.43 ohm    0.03 ohm    0.5 ohm
Drain bank return, db0                 4.13 ohm    0.74 ohm    0.5 ohm
Drain bank return, db1                 3.15 ohm    0.82 ohm    0.5 ohm
Drain bank return, db2                 2.01 ohm    0.85 ohm    0.5 ohm
Port bank return, pb0                  4.02 ohm    0.86 ohm    0.5 ohm
Port bank return, pb1                  3.43 ohm    1.07 ohm    0.5 ohm
=====================================  ==========  ==========  ==========

The 0.5 ohm budget of the bank returns was set for sections of up to 151
fingers, whose switches had an on-resistance of about 2 ohm. The redrawn
sections' switches have 20 to 70 ohm (about 2.8 kohm um at tt), so a return of
2 to 4 ohm adds 6 to 10% to the section's series resistance on Magic's
netlist and 1 to 4% with the contacts joined, and the network bench, which
simulates that netlist's capacitance only, does not see it. The drain strap
misses its 0.3 ohm on Magic's netlist and meets it with the contacts joined.
Both stay listed in signoff/pending.

4. Failures met and their fixes
-------------------------------

The failures met while drawing are kept with the other design notes, in
doc/design_notes.rst, section 4.
