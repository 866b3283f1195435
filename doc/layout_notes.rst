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
placed in drain-sharing pairs, and the pairs of A and B alternate along the
row with the surplus pairs of A spread evenly. A's gates join a bar above the
row and B's a bar below. Each segment's M2 is its own row of 8 um fingers,
A's above the M1 row and B's below, and the two cascode nodes are metal3
plates between the rows. The drains of both M2 rows join on metal3 buses and
a metal5 strap. The drain bank sections carry Cblk above them. The port bank
and the 10 kohm DC path sit to the right. The seven level shifters form a row
at the bottom, and their outputs reach the switches through a channel of
metal3 tracks.

The straps that carry the stage current are given in the table below, with
the kit's DC limit for each layer (technology LEF, 90 C).

====================================  ===============  ==========  ============  =========
Strap                                 Metal            Width       DC density    Limit
====================================  ===============  ==========  ============  =========
Drain bus of each M2 row              metal3, metal4   3.5 um      1.6 mA/um     6.8 mA/um
Drain strap to the drain pin          metal5           6.0 um      3.5 mA/um     10.17 mA/um
Source plate over M1                  metal4           7.2 um      2.9 mA/um     6.8 mA/um
Source sheet over segment B           metal5           107 um      0.2 mA/um     10.17 mA/um
vss spine                             metal5           14.5 um     1.4 mA/um     10.17 mA/um
====================================  ===============  ==========  ============  =========

The densities are for 21 mA of DC (11.3 mA, segment A's share, for one M2
row's bus, split over both metals). At the 42 mA peak the RMS current stays
below the kit's AC limits (14.9 mA/um on metal3 and metal4, 22.34 mA/um on
metal5).

2. Path resistance
------------------

The core is signed off on Magic's resistance extraction (``parasitics =
"rc"``). Its netlist was checked against the drawn geometry in two ways. The
effective resistance of each path was solved from the extracted resistor
network, with an equal current into every device terminal of the path and
the pin as reference. Each net's resistors were then shorted in turn and
bench/core.sp was run at tt on the result, which gives the gain that net's
resistance costs.

Every net of the "rc" netlist is one connected network, so there are no split
pieces or unconnected label shapes. The resistors of up to 6e14 ohm on vss and
1.6e7 ohm on segment A's cascode node sit in parallel with small ones. With
all 2,262 resistors above 1 Mohm removed from the final netlist, every net
stays one piece and the gain at tt moves by less than 0.001 dB. The gain drop that "rc" showed on the first drawing was therefore real
wire resistance, chiefly in the vss net (5.7 dB of the 8.4 dB drop). Of that,
3.8 dB came from the pre-driver's source rail, a 0.6 um metal1 strip fed to
metal5 at one end (10.9 ohm), and 1.4 dB from the M1 sources.

The table below gives each path before and after the rework, both from the
printout of layout/core.py (nominal sheet and cut resistance) and from the
"rc" netlist (``signoff extract`` on build/layout/dievra_core.gds).

=====================================  ==========  ==========  ==========  ==========
Path                                   Drawing,    Drawing,    Extracted,  Extracted,
                                       before      after       before      after
=====================================  ==========  ==========  ==========  ==========
M2 drains to the drain pin             0.55 ohm    0.31 ohm    0.64 ohm    0.43 ohm
M1 sources to the vss pin              2.00 ohm    0.09 ohm    1.38 ohm    0.49 ohm
Port bank return, pb0                  1.97 ohm    0.81 ohm    2.72 ohm    1.25 ohm
Port bank return, pb1                  2.05 ohm    0.86 ohm    3.78 ohm    1.40 ohm
Drain bank return, db0                 1.59 ohm    0.64 ohm    4.61 ohm    3.34 ohm
Drain bank return, db1                 1.77 ohm    0.70 ohm    3.36 ohm    2.08 ohm
Drain bank return, db2                 2.15 ohm    0.88 ohm    2.99 ohm    1.54 ohm
Pre-driver sources to the vss pin      not drawn   not drawn   10.9 ohm    1.08 ohm
Pre-driver Cin to the M1 gates         not drawn   not drawn   43.0 ohm    21.9 ohm
Cc top plate to the M1 gates, A        not drawn   not drawn   43.6 ohm    43.6 ohm
Cg top plate to the M2 gates, A        not drawn   not drawn   37.2 ohm    37.2 ohm
Cblk bottom plate to the coil pin      0.03 ohm    0.03 ohm    not solved  not solved
Drain bank top plate to Cblk           0.11 ohm    0.11 ohm    not solved  not solved
=====================================  ==========  ==========  ==========  ==========

The rework added an m5 sheet from the M1 source plate to the spine with via4
along the whole row, widened the spine to 14.5 um, ran each M2 drain strip
over its bus with seven via2 cuts and doubled the drain bus on metal4. The
pre-driver's source rail is stacked to metal5 every 4 um, and its gate bar
is strapped on metal3 and fed through a 2 um metal2 line. Each bank row's
source bus is doubled on metal2 and the bank stacks to metal5 carry six
via4 cuts.

The drawing estimate runs below the extracted figure because it leaves out the
contacts and strips inside each finger. The extracted figures miss the budget
of 0.5 ohm for every bank return and of 0.3 ohm for the drain strap. The gate
feeds of the output stage are still fed at one end through single cuts.

At tt the gain of bench/core.sp is 24.54 dB on the capacitance-only netlist
and 20.78 dB on the "rc" netlist (the sign-off deck at tt, run by hand with
ngspice on each extracted netlist of the final drawing). The sign-off run on
the "rc" netlist gives 20.87 dB at tt, 19.22 dB at ss_hot and 22.38 dB at
ff_cold. Of the gap, about 1.8 dB is the vss net, 1.3 dB the output stage's
gate feeds and 0.6 dB the pre-driver's gate. The "rc" netlist holds 32,233
lines against 1,341 for capacitance only. Its extraction takes 29 s against
8 s, and one run of bench/core.sp 8.2 s against 1.8 s.

3. Failures met and their fixes
-------------------------------

Each DRC or LVS failure met while drawing is listed below with its cause and
its fix.

* Shifter, difftap and nsdm/psdm overlap: the 20 um output pfet (two 10 um
  fingers) reached the vdd_pa well tap. The rails are now placed above the
  tallest pfet finger that ip/ asks for.
* Bank section, LU.2 (n-diffusion more than 15 um from a p-tap): the switch
  rows of the large sections had a tap at the right end only. Each row now has
  a tap at both ends, and rows hold at most 34 fingers.
* Core LVS, two bank sections' bottom plates shorted to vss: where the MIM is
  wider than the switch rows (db0, pb1), the metal3 bottom plate covered the
  metal3 pad of the vss via stack. The vss trunk now sits right of the MIM.
* Core LVS, rfd open: the pre-driver's metal4 riser stopped 0.1 um short of
  the top-level riser (also a met4.2 spacing error). The risers now overlap.
* Core LVS, g1 open in the gate feed: the metal3 track started at Rg instead
  of at Pd1's drain. Tracks now start at the first device that they join.
* Gate feed, met3.6 (minimum area): an unconnected via pad on the second vbn
  strip, the same track fault.
* Pre-driver, LU.3 (p-diffusion more than 15 um from an n-tap): the 39 um
  header row had a well tap at its left end only. An n-tap strip with local
  interconnect now runs between the header and the load rows.
* Pre-driver, li.3: the local interconnect bridge to that tap strip left a
  0.06 um notch. The bridge now has the strip's height.
* Pre-driver, via3.4 (metal3 enclosure): the via3 row of the Rf to out strip
  began left of the strip. The strip now starts 0.4 um further left.
* DC path resistor, met3.6: its one-cut via stack left a metal3 pad of
  0.11 um2. The stack now has three cuts.
* Core, met5.2 (metal5 spacing): the widened m5 riser of the pb1 section came
  within 1.5 um of the m5 pad of the Rdc via stack. Both are vss, so the gap
  is now filled with metal5.
