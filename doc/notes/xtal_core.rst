xtal_core layout
================

The drawn core is one Magic cell, xtal_core, that holds the gain npn13G2, the
feedback resistor Rf, the series clamp with its gate stack, the enable devices and
both trim banks. layout/xtal_core.tcl draws it with straight wires and writes
build/gds/xtal_core.gds. The bank itself is drawn by layout/xtal_bank.tcl, which the
core script sources and places twice.

.. image:: ../xtal_core.png

The picture is drawn from the GDS by layout/plot.py (``make plot``).

Building and checking
---------------------

``make gds`` runs Magic headless and then layout/rhigh_layers.py, which adds
the EXTBlock (111/0) and nSD (7/0) layers that Magic leaves out of every rhigh
cell. ``make layout`` then extracts the core with Magic (``signoff extract
layout/extract.toml xtal_core``) and merges its parallel fingers with
layout/merge_parallel.py into build/extracted/xtal_core_merged.spice, which both
sign-off configurations simulate as the extracted core. ``make rules`` measures the
latch-up tie distance (LU.b) and the wide-metal spacing rules on the GDS with
layout/check_rules.py. ``make test`` runs all three before sign-off. While you work
on the layout, these are the short checks:

.. code-block:: sh

   make layout rules
   signoff run signoff/xtal_core.toml --only drc,lvs
   signoff sim signoff/xtal_core.toml zc --corner tt

Magic extracts every finger of the bank's switches and pull-ups as a device of its
own, 517 MOS devices in all. Simulated finger by finger, the whole oscillator ran
about twice as slowly as its schematic. The merge joins fingers that share model,
length, gate, bulk and the pair of source and drain, summing width, junction areas
and perimeters and counting the fingers as ng, as the schematic writes them. It
leaves 126 devices and every wiring capacitor, and drops the dummy units whose
plates are both on VSS. At tt the pulling figures moved by at most 0.5 ppm against
the unmerged netlist (-54.08 against -53.87 ppm at code 63), because the kit's model
counts gate-edge junction perimeter per finger differently when ng is given.

The npn13G2 cells are taken from the kit's sg13g2_pr.gds after
``gds readonly true``, because Magic's own npn generator gives GDS that the DRC deck
refuses. Every resistor is drawn with ``bar 0``.

Floorplan
---------

The cell is symmetric about a vertical axis. The XIN bank lies west of the axis and
the XOUT bank east of it, as a mirror image, each with its node on the side that
faces the axis. The core devices sit in a 120 um wide column between the banks.

================================  ==========================================
Place                             Contents
================================  ==========================================
Axis                              Rf (rhigh, 0.5 um by 180 um, straight), gain npn13G2 above it
West half of the column           clamp gate stack, enable delay (ten rhigh segments of 45 um in series and the 36 um cmim), enable inverter, precharge and base pull-downs
East half of the column           series clamp (12 fingers of 5 um), collector pull-downs, 20 um clamp gate cmim
Column edges (x = -58 and +58)    XIN and XOUT trunks on Metal3, next to their own bank's node
Below the banks                   Metal4 buses for T0 to T5, EN, VDDD and VSS, shared by both banks
Outside                           substrate-tie ring, joined to VSS
================================  ==========================================

Every net of the column has a vertical Metal3 trunk on its side of the axis, and the
device pins reach it with horizontal Metal2 stubs. ICLAMP, ENAB and PRE, which have
devices on both sides, cross the axis on Metal4. XIN and XOUT never run side by side.
They are 116 um apart, so no grounded line between them is needed. Substrate ties run
beside both device columns and above the gain npn, so every N+ area of the column is
within 20 um of a tie (LU.b).

Ports
-----

Every port is labelled on metal in the top cell.

========  =======  =========================================
Port      Layer    Place
========  =======  =========================================
XIN       Metal3   west trunk, at the XIN bank node
XOUT      Metal3   east trunk, at the XOUT bank node
IOUT      Metal3   east clamp trunk
ICLAMP    Metal3   west ICLAMP trunk, at the axis crossing
ENA       Metal3   west ENA trunk
ENAB      Metal3   west ENAB trunk, at the axis crossing
T0 to T5  Metal4   bank bus, on the axis
EN        Metal4   bank bus, on the axis
VDDD      Metal4   bank bus, on the axis
VSS       Metal3   west VSS trunk, at the VSS bus
========  =======  =========================================

Extracted wiring capacitance
----------------------------

The figures below are Magic's wiring capacitance (Cw elements) in
build/extracted/xtal_core.spice, written by ``make layout``. The schematic
estimates are the cparasitic loads of ip/xtal_osc.spice before the core was drawn.

==============================  ==================  ===================
Capacitance                     Extracted layout    Schematic estimate
==============================  ==================  ===================
XIN to VSS                      207.9 fF            60 fF
XOUT to VSS                     212.6 fF            60 fF
XIN to XOUT                     0.018 fF            10 fF
XIN to its bank's plates        108.4 fF            none
XOUT to its bank's plates       108.4 fF            none
IOUT, all                       9.1 fF              15 fF
ICLAMP, all                     33.6 fF             10 fF
ENA, all                        8.4 fF              20 fF
ENAB, all                       22.9 fF             20 fF
==============================  ==================  ===================

The core's own trunks and stubs give 28.0 fF on XIN and 39.4 fF on XOUT. The rest
is bank wiring, and the bank notes list it bit by bit. XIN to XOUT stays far inside
the 0.1 pF that the Budgets section of the architecture allows.

The pulling bench's network run gives C1, C2 and C3 at tt (``signoff sim
signoff/xtal.toml pulling --corner tt --samples 0``, with ``--schematic`` for the
schematic column). The schematic column is the bank's schematic alone, whose fixed
capacitor is sized for the drawn bank, so the difference is what the layout adds.

=====  ================  ================  ================  ================
Code   C1 extracted      C1 schematic      C2 extracted      C2 schematic
=====  ================  ================  ================  ================
0      5.068 pF          4.036 pF          5.129 pF          4.092 pF
32     7.791 pF          7.075 pF          7.852 pF          7.130 pF
63     10.370 pF         10.017 pF         10.431 pF         10.073 pF
=====  ================  ================  ================  ================

C3 is 3.202 pF at every code in both, so the wiring adds no capacitance across the
crystal that the network run resolves. The layout adds 1.03 pF to each node at code
0 and 0.35 pF at code 63, because an off bit keeps part of its capacitance through
its plate wiring and switch.

Negative resistance of the extracted core
------------------------------------------

``signoff run signoff/xtal_core.toml`` simulates benches/zc_core.spice on the
extracted core alone. The deck feeds IOUT and ICLAMP from the schematic of xtal_dac,
loads IDET with a diode of the detector's input size and keeps the crystal board of
the whole-oscillator benches. The detector and squarer inputs are not on XIN here,
so these figures are higher than those of the whole oscillator. The CI run of
2026-12-25 on commit 6852a6b gave:

========  ===============  ==========================
Row       Worst            Range over tt, slow, fast
========  ===============  ==========================
Code 0    410.5 ohm (fast) 410.5 to 452.6 ohm
Code 63   398.5 ohm (slow) 398.5 to 461.7 ohm
========  ===============  ==========================

The cell's bounding box is 145,232 um2.

Whole oscillator on the extracted core
--------------------------------------

With the layout and extracted keys of xtal_core in signoff/xtal.toml, every
whole-oscillator bench simulates the extracted core, both banks included, and
ip/xtal_osc.spice keeps only the estimated load on IDET. Inner nets of the core then
carry their flattened names, so the bank's MSB plate on XOUT is
``xosc.xcore.xbank2_plate5``.

Before the layout was finished, a draft with the first bank drawing was checked with
``signoff validate`` on both configurations and with two mismatch samples of the
pulling bench at tt (the bench takes no single sample). Their figures (-53.25 and
-53.24 ppm at code 63, 4.503 and 4.512 ppm largest step) differed from a matched run
of the same netlist (4.519 ppm) by the few thousandths of a ppm that unit cap_cmim
mismatch gives, which shows that the samples reach the extracted banks. That draft
missed the largest-step row at code 7 to 8, because plate lines of different bits ran
side by side. The bank notes give the cause and the fix.

Re-enable while the crystal rings
---------------------------------

When EN falls during full-bias drive and rises again a few microseconds later, the
crystal still rings with most of its energy. In the first cut the base restarted
from 0 V through the 580 kohm Rf, so the npn stayed off for several microseconds. The
series clamp can source current but cannot sink it, so it clamped the collector's
troughs while the ringing arm lifted its crests. Each cycle ratcheted the collector
higher, to the clamp level plus twice the ring (1.6 V in the clamp bench).

The core now holds XOUT low and precharges XIN from the gate stack's npn diode for
about 2 us after ENA rises. An rhigh and cmim delay (XRD and XCD) sets the hold, and
an inverter drives the two holding devices (XPH and XPP). When XOUT is released the
npn already conducts and sinks the ring. The clamp bench disables at 15 us with the
crystal ringing from full-bias drive and enables again at 20 us. Its collector peak is
held below 1.5 V by the specification's collector row at every corner.

Swing limiter
-------------

Two diode-connected npn13G2 (Nx = 1) sit across the crystal, one each way.
XQL1 conducts when XOUT rises about 0.8 V above XIN and XQL2 when XIN rises as
far above XOUT. The differential swing at which they start is about twice the
base amplitude, so they stay dark over the searched 70 to 150 mV and hold a
crystal that is driven far harder near 0.4 to 0.5 V of base amplitude.

At zero bias each device puts about 2.4 fF of emitter-base capacitance between
XIN and XOUT and 1.5 fF of collector-substrate capacitance on its anode node (kit
model). The 5 fF added to C3 is well inside the 0.1 pF that extraction may add
between the nodes, and it moves -Re{Zc} at full bias by under 1 ohm.

Self-heating is turned off in both devices (selft=0). With it on, the kit model's
thermal node stopped the start-up bench's enable run at the slow corner, trim
code 0, with "timestep too small" about 6.5 us after EN, while the limiter carried
no current. The devices carry no mean current in normal operation and little at
the limit, so they do not heat.

=========== ======================== ===========================
Instance    Device                   Connection (C, B, E, S)
=========== ======================== ===========================
XQL1        npn13G2 Nx=1 selft=0     XOUT, XOUT, XIN, VSS
XQL2        npn13G2 Nx=1 selft=0     XIN, XIN, XOUT, VSS
=========== ======================== ===========================

Low-ESR crystal
---------------

A crystal with Rm well below the 60 ohm worst case is legal. The search holds each
trial code for a whole wait (about 6.6 ms with 20 ohm), which is long enough for
the amplitude to reach its steady value. With 20 ohm a trial code of 16 carries
about 19 times the critical current, and without a limiter only the npn's own
large-signal transconductance (Gm1 falling as 1/x) ends the growth. The base then
swings far below VSS and the collector and the off bank plates follow.

The large-signal Zc1 at trim code 0 falls to 20 ohm only at these arm currents
(benches/zc1.py's measurement driven to 1.5 mA in a one-off run, 64 steps and 60
settling cycles a drive step, schematic, core without the limiter):

====== ====== ============ =====================
Code   Corner Arm current  Base amplitude
====== ====== ============ =====================
16     tt     1.26 mA      0.72 V
31     tt     1.35 mA      0.77 V
16     fast   1.12 mA      0.65 V
====== ====== ============ =====================

The lowesr bench preloads the 20 ohm crystal with the tt arm current of its code
(1.26 mA at code 16, 1.35 mA at code 31) through a sine in the arm over 10 cycles,
and then runs 110 more cycles at trim code 0, where every bank bit is off. It
prints the collector peak and the highest of the twelve bank plates. Because the
preload is the unlimited steady state, the limiter must take up the whole excess.
The bench steps at 0.8 ns and takes about 1 CPU-minute a corner and code.

Run the bench with ``signoff sim signoff/xtal.toml lowesr --corner tt,slow,fast -j 2``.
Its rows are lowesr_collector (at most 1.5 V) and lowesr_plate (at most 1.32 V),
at codes 16 and 31 at every corner. The figures below are schematic, and the
before columns are the same bench on the core without XQL1 and XQL2.

====== ==== ================= ================= ================= =================
Corner Code Collector before  Collector after   Plates before     Plates after
====== ==== ================= ================= ================= =================
tt     16   1.493 V           0.922 V           1.349 V           0.823 V
tt     31   1.670 V           1.038 V           1.471 V           0.846 V
slow   16   1.467 V           0.968 V           1.379 V           0.950 V
slow   31   1.632 V           1.075 V           1.475 V           0.964 V
fast   16   1.524 V           0.871 V           1.493 V           0.911 V
fast   31   1.721 V           0.997 V           1.633 V           0.996 V
====== ==== ================= ================= ================= =================

Other rows with the limiter
---------------------------

The limiter leaves the specification's rows nearly where they were. Each figure
below is schematic, from ``signoff sim signoff/xtal.toml BENCH --corner
tt,slow,fast`` with the limiter in place. The clamp and search figures were taken
with self-heating still on in XQL1 and XQL2, which matters only where the devices
conduct. The clamp bench at slow gave the same 1.370 V without it. The locus bench
at tt gives 3.23 % (at most 10 %), and it was not run at slow or fast.

================================ ======== ======== ======== ==================
Figure (bench)                   tt       slow     fast     Limit
================================ ======== ======== ======== ==================
rneg_code0_ohm (zc)              435.4    458.8    405.4    at least 300 ohm
rneg_code63_ohm (zc)             407.3    370.7    441.0    at least 300 ohm
collector_max_v (clamp)          1.256    1.370    1.124    below 1.5 V
plate_max_v (clamp)              0.748    0.633    0.942    at most 1.32 V
base_mv (search)                 95.16    90.44    92.49    70 to 150 mV
floor_mv (search)                82.11    79.71    81.77    at least 70 mV
time_ms (startup)                0.572    0.653    0.566    at most 2 ms
total_mw (power)                 0.187                      at most 0.6 mW
================================ ======== ======== ======== ==================

Without the limiter the same benches gave 406 ohm (fast) and 371 ohm (slow) at
full bias, a collector peak of 1.37 V (slow), 1.30 V at tt, and a searched
amplitude of 89.0 to 95.4 mV, start-up in 0.65 ms (slow) and 0.187 mW. The clamp bench's full-bias drive reaches about
0.34 V of base amplitude, where the limiter starts to conduct, so it lowers that
bench's collector and plate peaks a little at tt and fast.

One diode
---------

The first limiter was XQL1 alone, on the view that the npn's own base-collector
junction clips the other half-cycle. It did not. At tt, code 16, the base rose to
1.04 V while the collector sat near 0 V, so the core npn carried the crest deep in
saturation, and trapezoidal integration stopped on it ("timestep too small") at
the end of the preload. With XQL2 added the two half-cycles clip alike at about
0.9 V, and the run completes.

Layout failures
---------------

Each failure below was reported by ``signoff run signoff/xtal_core.toml --only
drc`` or ``--only lvs`` on a build of the script, and was mended in the script.

Substrate ties
   Painting only the psubstratepcontact type gave Activ, pSD and Metal1 equal to the
   contact area. The deck reported Cnt.c and Cnt.g2 at every tie contact (3,838 of
   each) and M1.c1 at the ring's corners. The tie now paints pSD diffusion 0.2 um and
   Metal1 0.1 um beyond the contacts.

PMOS without a lower gate contact
   The precharge PMOS drawn with its gate contact on top only failed pSD.i and pSD.i1
   (pSD enclosure of the PFET gate in ThickGateOx) at the device. It now has gate
   contacts at both ends, and its source and drain leave sideways on Metal2. Its lower
   gate contact alone on Metal2 failed M2.d (0.144 um2), so a short Metal2 tail is
   added to it.

Tie links beside a via stair
   A tie's Metal2 link and the last via of the fixed capacitor's stair were 0.6 um
   apart in y and failed M2.b. A second tie link crossed the npn's tie link. The links
   were moved apart and the second one removed.

TopVia1 enclosure
   A via5 box of 1.8 um gave TopMetal1 less than its 0.42 um enclosure of TopVia1
   (TV1.d). TopMetal1 is now painted 0.5 um wider around each TopVia1.

Node wire narrower than the bank's pin
   A 2 um TopMetal1 wire into the bank's 3.6 um NODE pin made notches that failed
   TM1.b (1.64 um). The wire now has the pin's height.

Bank schematic
   LVS first stopped with "the schematic of xtal_core has no .subckt xtal_bank". The
   configuration lists ip/xtal_bank.spice beside the core's own schematic.

Stacked vias
   Magic represents only pairs of stacked contact types, so the script never paints
   two via types on one box. Each change of more than one layer is a stair of single
   vias, 1.1 um apart.

Planted fault
-------------

tests/faults/clamp_gate_trunk.patch wires the series clamp's gate to the ENAB trunk,
which runs beside its own ICLAMP trunk. The [[fault]] of signoff/xtal_core.toml
rebuilds the GDS with ``make gds`` and expects LVS to fail.
