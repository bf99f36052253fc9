xtal_squarer clock squarer
==========================

Design
------

The squarer turns the sine on the crystal's base node (XIN) into the CLKOUT clock
on VDDD. A 7.3 um square cap_cmim (XCC, about 85 fF) couples XIN into the input
node IN, so the base carries only that capacitor in series with the input stage
and no DC path. Every transistor is an sg13_lv MOS on VDDD.

The input inverter (XA1, PMOS 1.2/0.5 um, NMOS 0.5/0.5 um) is biased at its own
trip point. A diode-connected replica of the same size (XR1) sets VREP, and a
620 um rhigh (XRB, about 1.8 Mohm) carries it to IN. The resistor and XCC put the
high-pass corner near 1 MHz, well below 24 MHz. A gain stage of the same ratio
(XA2) follows, so its trip point matches the input stage's. An inverter (XB1), a NAND with EN
(XG1, XG2) and the output inverter (XO1, PMOS 4 um, NMOS 2 um) square the edges
and drive four sg13g2_inv_1 and their wiring.

The input stage, the replica and the gain stage draw class-A current, and they
take it from VAMP through the header XHDR. When EN is low, XHDR is off, so no
current flows, and the NAND holds CLKOUT low.

========  =========  ==============================================================
Port      Direction  Description
========  =========  ==============================================================
XIN       input      crystal base node, AC-coupled through XCC
EN        input      enable on VDDD, which when low cuts the class-A current and holds CLKOUT low
CLKOUT    output     clock on VDDD, into four sg13g2_inv_1
VDDD      supply     1.2 V digital supply
VSS       ground     ground and substrate
========  =========  ==============================================================

Duty cycle
----------

benches/duty.spice drives XIN with a 24 MHz sine of base_mv from the base node's
capacitance and prints the CLKOUT duty cycle into four sg13g2_inv_1. The row of
signoff/xtal_squarer.toml holds it between 45 and 55 % at 70 and 150 mV and at
every corner, on the extracted squarer. The extracted column comes from
``signoff run signoff/xtal_squarer.toml``, and the schematic column from
``signoff sim signoff/xtal_squarer.toml duty --corner tt,slow,fast --schematic``.

======  =========  ====================  ====================
Corner  base_mv    Extracted             Schematic
======  =========  ====================  ====================
tt      70         49.84 %               49.54 %
tt      150        50.05 %               49.86 %
slow    70         49.76 %               49.44 %
slow    150        49.85 %               49.64 %
fast    70         49.53 %               49.04 %
fast    150        49.92 %               49.83 %
======  =========  ====================  ====================

The drawn squarer reads 0.1 to 0.5 points higher than its schematic.

Duty cycle off-centre with a feedback bias
------------------------------------------

The first cut biased the input inverter with rhigh from its own output to its input.
The duty cycle then read 47.4 to 48.6 % at 70 and 150 mV, and fell with amplitude.
The cause is the input stage's asymmetric clipping: the resistor forces the input's
DC to the output's average, not to the trip point, so the sine crosses the trip point
off its centre by an amount that grows with the amplitude. The input is now biased
from a diode-connected replica of the input inverter through the same rhigh, and the
schematic reads 49.0 to 49.9 % at the three corners.

Layout
------

layout/xtal_squarer.tcl draws the cell with straight wires and writes
build/gds/xtal_squarer.gds. Every device comes from the kit's generators, and
every resistor segment is drawn with ``bar 0``.

.. image:: ../xtal_squarer.png

The picture is drawn from the GDS by layout/plot.py (``.venv/bin/python
layout/plot.py build/gds/xtal_squarer.gds doc/xtal_squarer.png``).

==============================  ================================================
Place                           Contents
==============================  ================================================
West of the rows                XCC, with XIN on TopMetal1 over its top plate
Device rows, west to east       XA1, XR1, XA2, XB1, XG1, XG2, XO1, XEN1, XHDR
Device rows, south to north     VSS tie rail, NMOS row, gate channel, PMOS row in one n-well, VDDD well-tie rail
Under the rows                  XRB as 20 rhigh segments of 31 um in series at a 2 um pitch
Outside                         substrate-tie ring, joined to the VSS rail
==============================  ================================================

Each column holds one NMOS and one PMOS. Sources leave the rows outward on Metal1
to the rails, the gates meet in the channel between the rows, and the drains are
joined on Metal2 across it. Each stage's drain line feeds the next column's gate
through a short Metal2 stub. The replica's drains reach its gate line through two
short jogs, so OUT1 passes its column on Metal2. VAMP runs on Metal2 over the PMOS
row, and the NAND's series node and VREP run on Metal2 under the NMOS row.

=====================================  =========================================
Matching or placement                  How it is drawn
=====================================  =========================================
Replica XR1 beside input inverter XA1  adjacent columns, same sizes and orientation
XCC close to the input                 bottom plate steps down a via stair beside XA1, 1.1 um of Metal2 from its gate tap
XIN short and lightly loaded           TopMetal1 over XCC's top plate, out to the plate's west edge
=====================================  =========================================

XRB's west end joins IN beside XCC. Its east end is about 25 um from the replica,
and VREP returns on Metal2 under the NMOS row, because a series chain of segments ends
at opposite sides of the array. VREP is the low-impedance end of the resistor, so
the return line's capacitance does not load the signal.

The schematic is unchanged. LVS merges the 20 drawn segments into the
schematic's single 620 um XRB, and the benches simulate the segments as drawn.

Ports
-----

Every port is labelled on metal in the top cell. The label points are in the
cell's own coordinates, in which y = 0 is the foot of the NMOS row.

========  =========  ==============  ==========================================
Port      Layer      Label (um)      Place
========  =========  ==============  ==========================================
XIN       TopMetal1  (0.5, 5.0)      west edge of XCC's top plate
EN        Metal3     (37.5, 5.2)     east edge
CLKOUT    Metal3     (37.5, 2.6)     east edge
VDDD      Metal1     (9.8, 10.4)     west end of the well-tie rail over the PMOS row
VSS       Metal1     (9.8, -1.9)     west end of the tie rail under the NMOS row
========  =========  ==============  ==========================================

Extracted wiring capacitance
----------------------------

The figures below are sums of Magic's wiring capacitance (Cw elements) in
build/extracted/xtal_squarer_merged.spice, written by ``make
build/extracted/xtal_squarer_merged.spice``. The schematic has no wiring load on
these nets.

========  ===========  ===========  ================================================
Net       To VSS       All          Largest other part
========  ===========  ===========  ================================================
XIN       1.00 fF      1.79 fF      0.70 fF to IN, fringe of XCC's top plate
IN        3.64 fF      5.61 fF      0.48 fF to VDDD, 0.31 fF to OUT1
VREP      2.85 fF      5.35 fF      0.58 fF to MIDN, 0.47 fF to OUT1
OUT1      0.90 fF      2.75 fF      0.61 fF to VDDD
CLKOUT    0.82 fF      2.19 fF      0.74 fF to VDDD
========  ===========  ===========  ================================================

Magic also extracts each rhigh segment's body as a node of its own, with about
3.5 fF to VSS and 0.03 fF to each end. The kit's rhigh model carries the body's
capacitance itself, so these nodes add almost nothing.

The bounding box is 2,206 um2 (xtal_squarer.area_um2, a stretch row).

Building and checking
---------------------

.. code-block:: sh

   make build/extracted/xtal_squarer_merged.spice rules
   signoff run signoff/xtal_squarer.toml --only drc,lvs
   signoff run signoff/xtal_squarer.toml

``make build/gds/xtal_squarer.gds`` runs the script in Magic and adds the rhigh
marker layers. The extraction target runs ``signoff extract layout/extract.toml
xtal_squarer`` and the finger merge. ``make rules`` checks the latch-up tie distance
and the wide-metal spacing on every drawn cell. The full sign-off run ends in
SIGNOFF PASS: zero DRC errors, an LVS match (24 devices, 14 nets) and the duty row
met at every corner. It took 25 s and 1.5 CPU-minutes.

Whole oscillator with the drawn squarer
---------------------------------------

With the squarer's [[cell]] entry in signoff/xtal.toml, every whole-oscillator bench
simulates the extracted squarer beside the extracted core. The figures below are at
tt from ``signoff sim signoff/xtal.toml BENCH --corner tt``. The schematic column is
the same bench run from a copy of that configuration without the squarer's entry,
so the squarer is its schematic and the core is still extracted.
Every row that these benches carry is met.

=================================  ==============  ==============  ===============
Figure (bench)                     Extracted       Schematic       Limit
=================================  ==============  ==============  ===============
duty_pct at 70 mV (duty)           49.84 %         49.54 %         45 to 55 %
duty_pct at 150 mV (duty)          50.08 %         49.86 %         45 to 55 %
settle_us (wakeup)                 16.24 us        16.24 us        at most 100 us
IN settled after EN (wakeup)       3.34 us         3.32 us         none
total_mw (power)                   0.1810 mW       0.1812 mW       at most 0.6 mW
clock_edges_per_period (osc)       1               1               1
grow_margin_ohm (osc)              13.75 ohm       13.86 ohm       at least 0 ohm
decay_margin_ohm (osc)             5.30 ohm        5.19 ohm        at least 0 ohm
=================================  ==============  ==============  ===============

The detector's hold node sets settle_us at tt, and the squarer's input settles
within 3.4 us of EN either way. The drawn squarer moves the closed-loop margins
by about 0.1 ohm. ``signoff sim signoff/xtal.toml duty --corner tt,slow,fast -j 2`` gives
49.55 to 50.08 % over the three corners on the drawn squarer.

Layout failures
---------------

Each failure below was reported by ``signoff run signoff/xtal_squarer.toml --only
drc,lvs`` on a build of the script, and was mended in the script.

Metal1 area at the smallest drain
   The EN inverter's NMOS is 0.3 um wide, so its contact's Metal1 is 0.16 um tall.
   A 0.26 by 0.3 um via on it gave 0.078 um2 of Metal1 (M1.d, 0.09 um2). Every
   drain via is now 0.3 by 0.36 um.

Metal2 corners
   Six M2.a errors (0.2 um) came where a Metal2 wire ended on another wire's centre
   line, which left a notch 0.13 to 0.15 um wide at the corner. Every Metal2 and
   Metal3 wire now has square ends that reach half its width past the end points.
