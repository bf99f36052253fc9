xtal_core design notes
======================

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
(model/zc1.py's measurement driven to 1.5 mA in a one-off run, 64 steps and 60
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
