xtal_dac bias DAC
=================

Design
------

The DAC mirrors the PTAT reference current at IBIAS into three PMOS outputs.
IOUT carries the 5-bit bias code, ICLAMP feeds the collector clamp stack and
IDET feeds the amplitude detector. The reference is an sg13_hv PMOS diode of 25
fingers with a cascode and a replica switch. The cascode gate is taken one
rhigh drop below the mirror gate, so the mirror drains sit 0.3 to 0.4 V below
VDDA rather than a full VGS. The cascode gate net is the IBIAS pin itself.

IOUT is made of 31 units in binary groups of 1, 2, 4, 8 and 16. A unit is an
8-finger mirror device, a series switch, a cascode and an NMOS that pulls the
cascode source to VSS while the switch is open, and each group is drawn as four
devices with that many times the unit's fingers. The
ICLAMP (12 fingers) and IDET (25 fingers) sources are built the same way and
are switched by the enable alone.

EN and B0 to B4 are shifted to VDDA by cross-coupled sg13_hv latches, each
driven from a thin-oxide inverter on VDDD. A NAND gate per bit combines the
shifted bit with the shifted enable, so EN low opens every switch within a few
nanoseconds whatever B holds. With EN low only the reference draws current
from VDDA.

Ports
-----

======== ========= ===================================================
Port     Direction Description
======== ========= ===================================================
IBIAS    in        Reference current sunk by the bias generator
EN       in        Enable, VDDD logic level
B0..B4   in        Bias code, VDDD logic level, B4 is the MSB
IOUT     out       Code x 0.32 x IBIAS, sourced, 0.7 to 1.6 V
ICLAMP   out       0.48 x IBIAS, sourced, 1.4 to 2.3 V
IDET     out       1.0 x IBIAS, sourced, 0.5 to 1.2 V
ENA      out       EN at VDDA level, drives up to 0.2 pF
ENAB     out       Complement of ENA, drives up to 0.2 pF
VDDA     supply    3.0 to 3.6 V
VDDD     supply    1.08 to 1.32 V, used by the input inverters only
VSS      supply    Ground
======== ========= ===================================================

The IBIAS pin sits at 1.46 V (slow), 1.90 V (tt) and 2.40 V (fast), so the
bias generator must keep its sink saturated with 1.46 V across it.

Results
-------

The figures below come from transient runs with IOUT held at 1.0 V and 1.5 V,
ICLAMP at 1.8 V, IDET at 0.8 V and each enable output loaded by 0.2 pF of
sg13_hv_nmos gate. The testbench sinks ibias with 10 Mohm in parallel, and the
current through that resistor raises every output by about 2 %.

=============================== ========= ========= =========
Figure                          slow      tt        fast
=============================== ========= ========= =========
IOUT at code 31                 78.52 uA  101.11 uA 127.51 uA
Error against 31 x 0.32 x ibias +1.9 %    +1.9 %    +2.0 %
Smallest and largest step       1.019 LSB 1.019 LSB 1.020 LSB
IOUT change from 1.0 to 1.5 V   0.004 %   0.004 %   0.015 %
ICLAMP                          3.80 uA   4.89 uA   6.16 uA
IDET                            7.92 uA   10.19 uA  12.85 uA
IOUT 200 ns after EN falls      22 pA     30 pA     39 pA
Within 1 % after EN rises       9 ns      10 ns     10 ns
VDDA current, code 31           98.1 uA   126.4 uA  159.4 uA
VDDA current, code 8            39.9 uA   51.4 uA   64.8 uA
VDDA current, EN low            7.91 uA   10.19 uA  12.84 uA
VDDD current                    0.1 pA    0.3 nA    49 nA
ENA and ENAB edges, 10 to 90 %  1.9 ns    1.8 ns    1.7 ns
IOUT capacitance at 24 MHz      47 fF     43 fF     42 fF
=============================== ========= ========= =========

The IOUT capacitance is taken at code 31 and falls by about 5 fF at code 0. It
was taken with a 20 fF estimate for the IOUT bus wire in the schematic. The
schematic no longer carries that estimate, because LVS refuses ideal elements, and
the drawn bus's own capacitance comes with the extracted netlist (see Layout). At 24 MHz IOUT also shows a
shunt conductance of 1.7 to 2.8 uS at code 31, because the cascode source node
bypasses the mirror output resistance at that frequency.

At EN rising, IOUT overshoots to about 1.46 times its final value for a few
nanoseconds, because the mirror drains were held at VDDA while the switches
were open. In the first 200 ns at code 31 (tt), IOUT delivers about 0.35 pC
more than the settled current would. At EN falling, IOUT briefly sinks up to
19 uA while the cascode sources are discharged.

Simulation
----------

Run transient analyses with method=gear and reltol=1e-4 and keep the maximum
step at 5 ns or less. The level shifters are latches, so take supply and
leakage figures from a transient rather than from the operating point.

Design problems
---------------

IOUT leaked 8 nA at tt and 14 nA at fast 200 ns after EN fell. The cascode
source was left floating by the open switch and discharged into IOUT through
the cascode in weak inversion. An NMOS now pulls that node to VSS while the
switch is open, which brings the leakage below 0.1 nA.

The first version of that pull-down had no effect because VSS was not a port
of the unit cell, so ngspice treated it as a floating local node. VSS was added
to the port list of the unit cell.

With the pull-down in place, the code sweep stopped with 'timestep too small'
at a cascode source node when a maximum step of 20 ns was used. The node swings
from VSS to near VDDA in well under a nanosecond when a bit turns on. A maximum
step of 5 ns (or method=trap) runs cleanly at all three corners.

Layout
------

layout/xtal_dac.tcl draws the cell. Every MOS is a single-finger device from
``magic::gencell``, placed in rows and repeated as often as the schematic's finger
count asks, so a device of ng fingers becomes ng placements on the same four nets.
The drop resistor is an rhigh of 1 um by 35 um with ``bar 0``. The schematic is the
reference for LVS, and its devices are unchanged. Only the 20 fF IOUT bus estimate
was taken out of it.

Floorplan
~~~~~~~~~

The rows are stacked from south to north and centred on one axis (x = 75 um). Each
row's sources and drains drop to Metal4 tracks below it and its gates rise to
Metal4 tracks above it, one track a net. Every track runs west to a vertical Metal3
bus of its net, and the buses lie side by side west of the rows. IOUT, ICLAMP,
IDET, ENA, ENAB and the mirror gate take the tracks nearest the devices with an
empty track beside them, and their buses sit between buses of static inputs.

==================  ===============================================================
y (um)              Contents
==================  ===============================================================
0 to 23             31 unit pull-downs, clamp and detector pull-downs, enable inverter and ENA/ENAB NMOS
23 to 55            shifter pull-downs and select NAND NMOS
55 to 62            drop resistor, lying east to west
62 to 98            thin-oxide input inverters, the PMOS in their own VDDD well
98 to 130           VDDA well: shifter latches, NAND PMOS, enable inverter and driver PMOS
130 to 254          mirror array, 13 rows of 31 (l = 2 um)
254 to 333          switch row of 40, then cascode array, 5 rows of 33 (l = 0.5 um)
west edge           62 Metal3 buses, one a net
outside             substrate-tie ring, joined to the VSS bus
==================  ===============================================================

Substrate ties run between the NMOS rows. N-well ties run across the
VDDA well below and above the logic row, after mirror rows 2, 5, 8 and 11, and
around the switch row and the middle cascode row, so every P+ area is within 20 um
of a well tie (LU.a) and every N+ area is within 20 um of a substrate tie (LU.b).

Matching
~~~~~~~~

The mirror fingers of the reference, the five bits, the clamp and the detector
share one common-centroid array, and the cascode fingers share a second one
directly north of it. Every group's centroid falls exactly on its array's centre
slot. Fingers are placed as pairs that are point-symmetric about the centre,
dealt out so that each group is spread evenly over its array. The odd groups take
the centre slot (the reference in the mirror array, the clamp in the cascode
array) or a three-slot set whose offsets sum to zero (the detector's mirror
fingers, with the mirror image of that set left to inner dummies).

==================  ================  ================  ===========================
Group               Mirror fingers    Cascode fingers   Switch fingers (own row)
==================  ================  ================  ===========================
Reference           25                6                 3
Bit 0 to bit 4      8 to 128          2 to 32           1 to 16
Clamp               12                3                 1
Detector            25                6                 3
Inner dummies       9                 16                none
Active area         11 rows of 29     3 rows of 31      38 in one row
==================  ================  ================  ===========================

A ring of dummies surrounds both arrays: a full row south and north of each and one
device at both ends of every row, the switch row included. A dummy has its gate,
source and drain on VDDA, so LVS drops it as shorted, and the finger merge folds
all dummies of one length into a single device. The level shifters, the select
gates and the enable drivers lie outside the arrays.

Ports
~~~~~

Every port is labelled on Metal3 at the south end of its bus, on the west edge.

========  =======  =====================
Port      Layer    Place (x, y in um)
========  =======  =====================
IBIAS     Metal3   bus at x = -1.0, y = 58.4
IOUT      Metal3   bus at x = -1.6, y = 289.5
EN        Metal3   bus at x = -2.2, y = 41.1
ICLAMP    Metal3   bus at x = -2.8, y = 285.9
B0        Metal3   bus at x = -3.4, y = 42.3
IDET      Metal3   bus at x = -4.0, y = 287.1
B1        Metal3   bus at x = -4.6, y = 43.5
ENA       Metal3   bus at x = -5.2, y = 12.0
B2        Metal3   bus at x = -5.8, y = 44.7
B3        Metal3   bus at x = -6.4, y = 45.9
ENAB      Metal3   bus at x = -7.0, y = 10.8
B4        Metal3   bus at x = -7.6, y = 47.1
VDDA      Metal3   bus at x = -8.2, y = 98.1
VDDD      Metal3   bus at x = -8.8, y = 79.5
VSS       Metal3   bus at x = -9.4, y = 2.3
========  =======  =====================

Extracted wiring capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below are the sums of Magic's wiring capacitance (Cw elements) on each
net in build/extracted/xtal_dac.spice, written by ``make layout``. The device
capacitances are in the transistor models and are not included.

==========  ===========  ============================================
Net         Extracted    Largest parts
==========  ===========  ============================================
IOUT        76.4 fF      17.9 fF to VDDA, 13.1 fF to tail4
ICLAMP      35.9 fF      13.0 fF to VDDA, 8.4 fF to IDET
IDET        38.6 fF      12.4 fF to VDDA, 8.4 fF to ICLAMP
ENA         46.7 fF      15.0 fF to ENAB
ENAB        55.7 fF      15.0 fF to ENA, 12.5 fF to VSS
IBIAS       148.8 fF     105.5 fF to VDDA
gate        788.0 fF     610.3 fF to VDDA
==========  ===========  ============================================

IOUT carried the 20 fF estimate before it was drawn. About 2 fF of gate wiring to
VDDA comes with every mirror finger, which slows the mirror gate after a code
step. 200 ns after a step from code 27 to code 28 at tt, IOUT is still 0.12 LSB
short in the extracted cell and settled in the schematic. After 1 us both agree to
within 0.001 LSB, so the code-sweep testbench holds each code for 1 us.

Code sweep of the extracted DAC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/dac.spice holds EN high and counts B from 0 to 31, one code a microsecond,
with edges of 2 ns through 1 kohm. IOUT is held at 0.87 V, the collector's DC
level at full bias (tt). ICLAMP feeds the core's diode NMOS (2 um by 0.45 um) over
1.1 V that stands for the rest of the clamp stack, and IDET feeds a diode of the
detector's input size. The deck prints the smallest step over the mean step
(``step_min_lsb``) and IOUT at code 31. The row dac_monotonic of
signoff/xtal_dac.toml asks for a smallest step of at least 0.5 LSB at every corner.

==============================  ==========  ==========  ==========
Figure                          slow        tt          fast
==============================  ==========  ==========  ==========
Smallest step, extracted        1.000 LSB   1.000 LSB   1.000 LSB
Smallest step, schematic        1.000 LSB   1.000 LSB   1.000 LSB
IOUT at code 31, extracted      78.52 uA    101.11 uA   127.51 uA
IOUT at code 31, schematic      78.52 uA    101.11 uA   127.51 uA
==============================  ==========  ==========  ==========

The extracted rows come from ``signoff run signoff/xtal_dac.toml`` and the
schematic rows from ``signoff sim signoff/xtal_dac.toml dac --corner
tt,slow,fast --schematic``. No mismatch was simulated.

Whole oscillator on the extracted DAC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the layout and extracted keys of xtal_dac in signoff/xtal.toml, every
whole-oscillator bench simulates the extracted DAC next to the extracted core.
The figures below come from ``signoff sim signoff/xtal.toml BENCH --corner tt``,
first with the DAC's schematic and then with the extracted DAC. The zc and clamp
runs on the schematic still had its 20 fF IOUT estimate, and the other three ran
after it was taken out. Only tt was run.

===========================  ================  ================  ==============
Figure (tt)                  Schematic DAC     Extracted DAC     Limit
===========================  ================  ================  ==============
zc.rneg_code0_ohm            437.50 ohm        438.48 ohm        at least 300
zc.rneg_code63_ohm           429.83 ohm        428.52 ohm        at least 300
clamp.collector_max_v        1.190 V           1.220 V           at most 1.5
clamp.plate_max_v            0.698 V           0.692 V           at most 1.32
startup.time_ms              0.535 ms          0.538 ms          at most 2
wakeup.settle_us             16.24 us          16.31 us          at most 100
wakeup.amphi_max_v           5.0 uV            5.7 uV            at most 0.5
power.total_mw               0.1812 mW         0.1813 mW         at most 0.6
===========================  ================  ================  ==============

The collector peak rises by 30 mV and moves to the first enable (3.3 us), because
the drawn mirror drains and switch tails hold more charge while the switches are
open, and that charge reaches IOUT when EN rises. The clamp deck run by hand with
the DAC's wiring capacitors left out gives 1.192 V again. At slow, where the
collector row has its worst case, ``signoff sim signoff/xtal.toml clamp --corner
slow`` gave 1.234 V with the schematic DAC and 1.281 V with the extracted one,
against a limit of 1.5 V.

The wall times of these runs are below. The machine was shared with other jobs, so
they vary by tens of percent from run to run. The same decks were also run by hand
with only the DAC's netlist exchanged. ngspice then took 24.5 s of CPU time for the
wakeup deck with the schematic DAC and 26.3 s with the extracted one, and 256 s
and 324 s for the clamp deck. Without the DAC's wiring capacitors the clamp deck
took 309 s, so most of the extra time comes with the extracted devices rather
than with their wiring. Repeated runs of one deck differ by about 6 %.

==========  ================  ================
Bench       Schematic DAC     Extracted DAC
==========  ================  ================
zc          10.1 s            13.8 s
clamp       294 s             345 s
startup     84 s              104 s
wakeup      26 s              37 s
power       287 s             332 s
==========  ================  ================

Building and checking
~~~~~~~~~~~~~~~~~~~~~

``make build/gds/xtal_dac.gds`` draws the cell with Magic and
``make build/extracted/xtal_dac_merged.spice`` extracts it and merges its
fingers (607 fingers merged into 99 devices). ``make rules`` must report no
violation for xtal_dac. ``signoff run signoff/xtal_dac.toml`` runs DRC in the
kit's KLayout deck, LVS with Magic and netgen, and the code sweep at three corners
on the extracted netlist, and it ends in SIGNOFF PASS (no DRC error, LVS match,
dac_monotonic met). The cell's bounding box is 64,112 um2 (190 um by 337 um).

Layout failures
~~~~~~~~~~~~~~~

Each failure below was reported by ``signoff run signoff/xtal_dac.toml --only
drc,lvs`` on a build of the script, or found in the extracted netlist, and was
mended as described.

Ideal bus estimate
   LVS stopped with "the schematic holds ideal elements, which can't be drawn:
   Xbus". The 20 fF cparasitic on IOUT was taken out of the schematic, since the
   extracted netlist now carries the drawn bus.

Well tie enclosure
   The first N-well ties sat 0.2 um inside their wells and failed NW.e (0.24 um)
   and NW.e1 (0.62 um inside ThickGateOx). Both wells now start 0.8 um and 1.0 um
   below their first tie.

Lone Metal2 gate pads
   The generator's Via1 on the lower gate contact left an isolated Metal2 pad, and
   the 0.5 um devices had source and drain Metal2 below 0.144 um2, so M2.d failed
   686 times. The gate pads of the thin-oxide devices also came within 0.11 um of
   the source and drain Metal2 (M2.b). Every device is now generated with
   ``viagate 0``. The gate climbs on Metal1 to a Via1 0.5 um above its pad, and
   source and drain Metal2 runs 0.35 um below the diffusion.

Lone Metal1 gate pads
   Without the Via1, the lower gate contact's Metal1 alone was below 0.09 um2
   (M1.d, 290 times). It now has a 0.6 um Metal1 tail.

Via2 endcaps
   Metal3 stubs ended 5 nm past their Via2 and failed M3.c1 2,118 times. Every stub
   now runs 50 nm past its last cut.

Short buses
   The buses of the NAND stack nets, which live in one row, were bare via pads and
   failed M3.d. Every bus now runs 0.5 um past its last via.

Well ties in the array
   With ties only below and above the 124 um mirror array, LU.a (P+ within 20 um
   of an N-well tie) failed at 314 places. Ties now run after mirror rows 2, 5, 8
   and 11 and beside the middle cascode row, symmetric about each array's centre.

Output coupling
   The first extraction gave IOUT 166 fF of wiring, 74 fF of it to the tail4 track
   beside it. Outputs now take the tracks nearest the devices with an empty track
   beside each, and IOUT came down to 76 fF.

Slow mirror gate
   With 200 ns a code, the first code sweep of the extracted DAC gave a smallest
   step of 0.85 LSB at slow while the schematic gave 1.000. The extra wiring on the
   mirror gate (0.8 pF) and on the drains and tails slows the gate's recovery after
   a code step, and the step was read before it had settled. The sweep now holds
   each code for 1 us, which reads the static staircase at every corner.

Planted fault
~~~~~~~~~~~~~

tests/faults/reference_fingers.patch gives the reference 75 fingers in the
schematic and draws two more mirror rows of 25 reference fingers north of the
array. The [[fault]] of signoff/xtal.toml rebuilds the cell with ``make layout
DRAWN=xtal_dac`` and expects the startup row to fail. In a copy of the tree with
the patch applied and built, the extracted DAC gave 33.79 uA at code 31 (``signoff
sim signoff/xtal_dac.toml dac --corner tt``), and ``signoff sim signoff/xtal.toml
startup --corner slow`` gave 2.198 ms, which misses the 2 ms row.
