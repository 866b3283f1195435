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

====================================  =========  ========  ============  =========
Strap                                 Metal      Width     DC density    Limit
====================================  =========  ========  ============  =========
Drain bus of each M2 row              metal3     3.5 um    3.1 mA/um     6.8 mA/um
Drain strap to the drain pin          metal5     6.0 um    3.3 mA/um     10.17 mA/um
Source plate over M1                  metal4     7.2 um    2.8 mA/um     6.8 mA/um
Source riser to the vss spine         metal5     3.5 um    5.7 mA/um     10.17 mA/um
vss spine                             metal5     8.0 um    2.5 mA/um     10.17 mA/um
====================================  =========  ========  ============  =========

The densities are for 20 mA of DC (10.9 mA, segment A's share, for one M2 row's bus). At the
40 mA peak the RMS current stays below the kit's AC limits (14.9 mA/um on
metal3 and metal4, 22.34 mA/um on metal5).

2. Path resistance
------------------

Magic's resistance extraction (``parasitics = "rc"``) ran in 33 s, but its
netlist holds resistors of up to 6e14 ohm on vss and 1.6e7 ohm on the
cascode node, and the core's gain at tt fell from 25.2 dB to 16.7 dB with it
(``signoff sim`` of bench/core.sp at tt on the extracted layout, capacitance
only and with resistance).
The core is therefore signed off with capacitance only, and the series
resistance of the main paths is computed from the drawn geometry by
layout/core.py, which prints it on every run. The figures in the table below
come from that printout (nominal sheet and cut resistance, each strap in
series, current collected evenly along a row seen through a third of that
row's strap).

==========================================================  ==========
Path                                                        Resistance
==========================================================  ==========
M2 drains to the drain pin                                  0.55 ohm
M1 sources to the vss pin                                   2.00 ohm
Port bank return, pb0 switch sources to the vss pin         1.97 ohm
Port bank return, pb1 switch sources to the vss pin         2.05 ohm
Drain bank return, db0 to db2                               1.59 to 2.15 ohm
Cblk bottom plate to the coil pin                           0.03 ohm
Drain bank section top plate to Cblk                        0.11 ohm
==========================================================  ==========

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
