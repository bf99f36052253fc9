xtal_detector amplitude detector
================================

Design
------

The detector tells the search logic whether the base amplitude is above about
85 mV peak. XIN is coupled by a 0.38 pF cap_cmim to a base node biased
through 4.5 Mohm of rhigh, which drives sixteen npn followers in parallel. Their
emitters drive a 3.75 pF hold capacitor and a 0.5 uA sink, so they ride near the
positive crests. A replica with the same coupling capacitor, bias resistor,
followers, hold capacitor and sink carries no signal and gives the reference.

Above its replica the hold node rises by UT ln(I0(A/UT)), which at 85 mV
falls from 52.7 mV at -40 C to 41.5 mV at 105 C. The offset that this rise must
cross is placed in the base bias stack as a fixed fraction of a Vbe. A Vbe
multiplier (XQM with R1 and R2) sets it as R2/R1 times Vbe, which depends on
neither the rhigh corner nor IDET. The replica base is biased from the top of R2
and the detector base from its bottom, lower by R2/R1 times the Vbe of XQM
(about 30 mV at tt, estimated from the two resistances). The hold sinks
are four 2 um by 32 um units a side, so that the layout can interleave them.

The comparator is an sg13_hv PMOS pair (256 um2 each) with a mirror load
(1024 um2 each) and a common-source second stage. A 5 Mohm rhigh between the
first stage's output and the mirror node holds that stage's gain near 100, so
its output rests within a few tens of millivolts of the second stage's
threshold instead of at a rail. Without it the output had to slew about 0.5 V
before AMPHI moved, which delayed both edges by about 2.5 us on the trip
bench's ramp. The hold node reaches the pair through a 0.54 Mohm filter whose
capacitance is a 0.49 pF cap_cmim and the gate of the pair. Hysteresis comes
from a small extra sink on the hold node, switched on while AMPHI is low. Its
9 nA lowers the hold node by about 0.5 mV. The output is gated by the enable
timer and driven onto VDDD by an sg13_hv inverter.

Every current is mirrored from IDET, which takes 10 uA at tt into a 20-finger
NMOS diode. The sinks and the comparator run from 0.5 uA units, four of them in
the comparator's tail. The follower collectors sit on a shunt-regulated node
about 0.3 V above the bases, which keeps their vce below 1.2 V at every corner.

Enable
------

While ENA is low, a timer capacitor is held at VSS. The equalizer switch then
ties the hold node to the replica emitter and AMPHI is held low. When ENA
rises, a source of about 60 nA charges the timer. A low-threshold inverter
opens the equalizer 5 to 9 us after the edge, and a high-threshold inverter releases
AMPHI 17 to 21 us after the edge. By then the step that XIN puts on the base
through the coupling capacitor has decayed. Note that IDET must be present
for the timer to run. If IDET is cut, AMPHI stays low.

Ports
-----

====== ========= ==========================================================
Port   Direction Description
====== ========= ==========================================================
XIN    in        Oscillator base, 0.75 to 0.85 V DC, 0 to 150 mV peak
IDET   in        1.0 x IBIAS sourced by the DAC, pin at 0.73 to 0.85 V
ENA    in        Enable, VDDA level
AMPHI  out       High when the base amplitude is above the threshold, VDDD
                 level, drives one sg13g2_inv_1
VDDA   supply    3.0 to 3.6 V
VDDD   supply    1.08 to 1.32 V, output inverter only
VSS    supply    Ground
====== ========= ==========================================================

Results
-------

Trip and release come from the trip bench (``benches/trip.py``, which runs
the deck of ``benches/detector.py``). The testbench drives XIN through 2 kohm
from 0.8 V plus a 24 MHz sine. The sine holds 60 mV through the enable
blanking and rises to 70 mV at 22 us. From there its envelope ramps up at
0.625 mV/us until AMPHI rises, turns at once, and ramps down at the same rate
until AMPHI falls. Two microseconds after the release the envelope fades out,
and the run ends at 80 us, which leaves room for a trip near 97 mV. The
testbench also feeds IDET from a current source with 10 Mohm in parallel,
drives ENA through 1 kohm and loads AMPHI with one sg13g2_inv_1. Power is taken
over the last 5 us of that run, with the envelope off, and excludes the IDET
current, which the DAC draws from VDDA (33 uW at tt). The other figures come
from transient and AC runs with the same sources.

================================== ========= ========= =========
Figure                             slow      tt        fast
================================== ========= ========= =========
Trip, rising                       87.06 mV  88.12 mV  86.27 mV
Release, falling                   83.61 mV  84.82 mV  82.77 mV
Power, VDDA and VDDD               14.3 uW   20.6 uW   28.7 uW
Hold time constant, 100 to 80 mV   0.30 us   0.25 us   0.25 us
Trip delay, 60 to 100 mV step      1.7 us    1.3 us    0.9 us
Release delay, 100 to 80 mV step   3.2 us    1.9 us    1.5 us
AMPHI peak at enable, no AC        20 nV     0.3 uV    0.3 uV
Nodes within 1 mV after enable     34 us     19 us     11 us
XIN capacitance at 24 MHz          62 fF     60 fF     59 fF
XIN shunt resistance at 24 MHz     5.5 Mohm  4.4 Mohm  3.3 Mohm
Base over XIN at 24 MHz            0.855     0.844     0.831
================================== ========= ========= =========

The trip and release rows come from the trip bench on the schematic without
mismatch (``signoff sim signoff/xtal.toml trip --corner tt,slow,fast --samples
0 --schematic``). The power rows predate the removal of R3, which changed no
current, and the other rows were measured on the earlier cut with one
follower a side and the smaller comparator. None of them has been run again
since. The wakeup bench at tt (``signoff sim signoff/xtal.toml wakeup --corner
tt --schematic``) gives 4.5 uV of AMPHI through enable with the motional arm open
and 14.8 us to settled self-biased nodes.

The enable rows are taken with IDET switched on with ENA and XIN rising from
0 to 0.8 V in 2 us, and they are the later of that case and a constant IDET.
On the ramp the hysteresis is 3.2 mV at tt. About 1 mV of it is the
hysteresis sink, and the rest is the filter's lag and the comparator's delay,
so a slower envelope shows less.

Without mismatch, the present schedule read the trip and release within 0.3 mV
of the earlier, longer ramp (see Trip bench run time) on the design before the
mismatch attempts.

Limits
------

Under fixed-seed mismatch (trip bench, 10 samples a corner) every sample meets
the specification's 77 to 93 mV window for both edges, on the schematic
(``signoff sim signoff/xtal.toml trip --corner tt,slow,fast --samples 10 -j 2
--schematic``) and on the extracted detector (the same command without
``--schematic``, with the drawn detector listed in signoff/xtal.toml).

======== ========== =============== =============== =====================
Corner   Netlist    Trip (mV)       Release (mV)    Sigma, trip / release
======== ========== =============== =============== =====================
tt       schematic  85.59 to 92.18  82.26 to 88.90  1.99 / 2.01 mV
slow     schematic  85.27 to 90.01  81.80 to 86.57  1.48 / 1.50 mV
fast     schematic  82.52 to 92.11  78.96 to 88.66  2.82 / 2.86 mV
tt       extracted  84.93 to 88.69  81.09 to 84.87  1.27 / 1.28 mV
slow     extracted  84.14 to 87.39  80.21 to 83.47  1.05 / 1.05 mV
fast     extracted  82.83 to 87.39  78.61 to 83.25  1.69 / 1.72 mV
======== ========== =============== =============== =====================

The extracted netlist numbers its devices apart from the schematic, so its
samples draw other numbers, and 10 samples do not tell its sigma from the
schematic's.

At the crossings of the specification's ranges (``signoff sim
crossings/xtal_crossings.toml trip --corner ff_wcs,ss_bcs,fast_hot_low,ss_split
-j 2``, without mismatch) both edges stay inside the window.

============= ========================= =========================
Crossing      Schematic, trip / release Extracted, trip / release
============= ========================= =========================
ff_wcs        89.09 / 84.88 mV          89.13 / 84.38 mV
ss_bcs        85.89 / 83.18 mV          85.96 / 82.67 mV
fast_hot_low  86.09 / 82.71 mV          86.47 / 82.48 mV
ss_split      87.16 / 83.63 mV          87.08 / 83.05 mV
============= ========================= =========================

Design notes
------------

Offset from IDET in rhigh alone
    A PTAT current in rhigh gives an offset that rises slightly with
    temperature, while the detector needs one that falls by 0.08 mV/K. At the
    three corners it passes only because rhigh's wcs and bcs sheets are paired
    with cold and hot. At tt process and -40 C the calculated trip would be
    near 73 mV. The Vbe multiplier then carried about three quarters of the
    offset, and now carries all of it.

PTAT part from a device ratio
    The first offset had a PTAT part from R3 (rhigh) carrying the mirrored
    IDET, so it followed the rhigh sheet. At the crossings of the
    specification's ranges (schematic, ``signoff sim
    crossings/xtal_crossings.toml trip --corner
    ff_wcs,ss_bcs,fast_hot_low,ss_split -j 2 --schematic``) the trip reached
    93.26 mV at ff_wcs and the release fell to 76.13 mV at ss_bcs. R3 was
    removed and the replica base moved to the top of R2. The attempts below
    took the PTAT part from the ratio of the hold sinks instead, UT ln(5/4)
    (5.8 mV at tt), and then dropped it. Every figure is schematic and comes
    from the crossing command above and from ``signoff sim signoff/xtal.toml
    trip --corner tt,slow,fast -j 2 --schematic --samples 0``.

    1. Five sink units under the followers against four under the replica,
       R2 at 63.4 um. The trip reached 95.37 mV at ff_wcs. The replica's
       followers then draw a fifth less base current through the same
       4.5 Mohm, which adds an offset that follows beta and the rhigh sheet.
       A first try with the ratio on the replica's side gave the wrong sign
       and trips of 62 to 73 mV.

    2. As attempt 1 with XRBR lengthened to 175 um, five fourths of XRB, so
       that both bases drop the same voltage. The rhigh dependence was gone
       (fast_hot_low and ff_wcs within 2.1 mV), but the release fell to
       75.89 mV at ss_bcs and 75.92 mV at slow while the trip reached 90.28 mV
       at ff_wcs. A true PTAT part rises by 0.019 mV/K, while the R3 part it
       replaced was nearly flat over temperature, because rhigh falls with
       temperature as IDET rises.

    3. Equal sinks (the ratio at 1, no PTAT part) and the Vbe part alone,
       re-centred by R2. At 80 um the hot and cold corners were within 3 mV
       of each other. R2 then went to 82.2 um and 83.8 um to centre the
       mismatch window, and finally to 86.2 um to centre the extracted
       detector's window (see Extracted mismatch at fast, under Layout
       failures). The figures at 83.8 um are in the table below, and those at
       86.2 um under Limits.

    ============= ================= ================= =================
    Corner        Attempt 1         Attempt 2         Attempt 3, R2 at
                  trip / release    trip / release    83.8 um
    ============= ================= ================= =================
    ff_wcs        95.37 / 91.20     90.28 / 86.16     87.66 / 83.43
    ss_bcs        79.00 / 76.22     78.64 / 75.89     84.32 / 81.60
    fast_hot_low  89.35 / 85.97     88.20 / 84.84     84.68 / 81.28
    ss_split      81.05 / 77.49     79.33 / 75.96     85.58 / 82.04
    tt                              84.39 / 81.11     86.61 / 83.31
    slow                            79.26 / 75.92     85.48 / 82.02
    fast                            88.37 / 84.88     84.86 / 81.34
    ============= ================= ================= =================

    Attempt 1 was not run at the nominal corners. With R2 at 82.2 um the
    schematic's mismatch rows missed the release at fast (76.49 mV, sample 6),
    and with 83.8 um they were met (trip 81.06 to 90.75 mV and release 77.48
    to 87.28 mV at fast, ``signoff sim signoff/xtal.toml trip --corner
    tt,slow,fast --samples 10 -j 2 --schematic``).

    The detector therefore has no PTAT part. A device ratio does remove the
    rhigh sheet from the offset, but its slope is that of UT, and the Vbe
    part alone already tracks the fall of UT ln(I0(A/UT)) well enough.

HV NMOS cascode for the follower collectors
    The follower collectors were first fed by an sg13_hv NMOS source follower
    whose gate was an NMOS diode at the top of the bias stack. With body effect
    each VGS was near 1.3 V. This put the stack top at 2.86 V at the slow
    corner and left 0.14 V across the PMOS source at VDDA = 3.0 V. The
    collectors now sit on a shunt of two npn diodes and 660 kohm fed with
    1.5 uA.

AMPHI glitch at the end of blanking
    At the slow corner with 60 mV present, AMPHI pulsed high for 0.4 us when
    blanking ended. The equalizer had opened at the same instant with the hold
    node at the replica's level. The equalizer is now opened by a
    low-threshold inverter on the timer, about 12 us before the output is
    released.

Input loss at the fast corner
    With 3.3 Mohm of bias resistor the shunt at XIN was 2.3 Mohm at the fast
    corner, because rhigh's bcs sheet is 25 % low. The bias resistors are now
    4.5 Mohm, which gives 3.3 Mohm at XIN at fast.

Hysteresis too wide
    The first ramp gave 9.4 mV of hysteresis at tt (98.0 mV trip, 88.6 mV
    release). By estimate about 5 mV of that came from a hysteresis sink of a
    tenth of a unit, and most of the rest from 2 to 3 us of comparator delay on
    the ramp. The sink is now a twenty-fifth of a unit, the comparator tail is
    four units, and a resistor holds the first stage's output near the second
    stage's threshold (third mismatch attempt below).

Trip bench run time
    The first trip bench ramped from 60 to 110 mV and back over 180 us with a
    2 ns step and took 87 s of CPU a sample at tt. It now turns its envelope at
    the trip, ends at 80 us and steps at 4 ns, and 30 samples at tt take
    600 s of CPU (20 s a sample, signoff included). Leaving the step to the integrator's error
    control alone was faster still, but moved the slow and fast figures by 0.8
    to 1.2 mV against the long run, so the 4 ns ceiling stays. At 3 ns the
    figures were within 0.1 mV of the long run at 25 s a sample.

Offset under mismatch
    The first mismatch run (10 samples at tt) spread the trip from 73.3 to
    94.3 mV with a sigma of 6.1 mV. The kit draws a 10 % area mismatch for
    every npn13G2 whatever its Nx, so each side got sixteen followers in
    parallel, and the sinks, the input pair and the mirror load got 16 times
    their gate area. That left a sigma near 3.2 mV, and samples still reached
    94.8 mV (trip, fast) and 76.7 mV (release, slow).

Mismatch by device group
    Each of the kit's device subcircuits takes an ``mm_ok`` instance parameter.
    Its default of 1 draws the device's mismatch (npn13G2 area, MOS threshold
    and mobility scaled by one over the root of the gate area, the rhigh sheet
    scaled by the root of the area, cap_cmim area). With ``mm_ok=0`` the device
    draws nothing, so the devices that follow get other numbers than in a full
    run, and group runs are compared by their sigma, not sample by sample. Each
    group below was run alone with 30 samples at tt on the earlier cut and the
    present trip bench (``signoff sim signoff/xtal.toml trip --corner tt
    --samples 30``, schematic).

    ======================================= ==================
    Devices with mismatch                   Sigma, trip / rel.
    ======================================= ==================
    All                                     3.48 / 3.52 mV
    32 followers (XQD, XQR)                 1.62 / 1.65 mV
    Input pair (XM1, XM2)                   1.15 / 1.16 mV
    Mirror load (XM3, XM4)                  1.18 / 1.19 mV
    Hold sinks (XMSD, XMSR)                 0.52 / 0.53 mV
    Every other device                      0.79 / 0.82 mV
    ======================================= ==================

    The groups add up to 2.5 mV, not 3.5 mV. On the design of the first
    attempt below, the full run's draws were therefore read back for seeds 1
    to 10 (``show`` on each device at an operating point) and fitted against
    the samples' mid-points, with a residual of 0.3 mV and no term for an
    interaction between groups. A millivolt of static offset between the hold
    node and its replica moves the trip by 1.96 mV, a millivolt of pair
    threshold by 2.3 mV, of mirror load by 0.9 mV and of the second-stage NMOS
    by 0.11 mV. The highest sample (seed 7) drew 1.9 mV more Vbe on the
    detector's followers than on the replica's, about two sigma. The offset
    stack varied by 0.5 mV (sigma), from R3's 4 um2 and the 4 um2 NMOS that
    sets the stack current. The followers' base current through the 4.5 Mohm
    resistors contributed under 0.04 mV, because the kit's npn mismatch scales
    the whole device and leaves beta unchanged. The capacitors' mismatch is
    1 % over the root of the area and does not show. The gap between the
    groups and the full run is taken as the spread of a 30-sample estimate
    (about 25 % at 95 % confidence) with a few large draws such as seed 7's.

Mismatch attempts
    Every figure here is the schematic under the trip bench's 10 fixed-seed
    samples a corner (``signoff sim signoff/xtal.toml trip --corner
    tt,slow,fast``).

    1. The input pair and the mirror load went to 256 um2 a device and the
       hold sinks to 256 um2. The comparator's tail went from two units to
       four, the second-stage NMOS to 2 um2 at the mirror's density, and a
       2.5 Mohm rhigh was placed between the first stage's output and the
       mirror node, which cut the ramp hysteresis from 5.4 to 2.8 mV at tt.
       The filter resistor was halved to 0.54 Mohm against the larger gate.
       Both rows met, with margins of 0.4 to 0.6 mV.

    2. R2 and R3 were drawn at 2 um width (four times the area), the NMOS that
       sets the stack current at 16 times its area, the mirror load at
       1024 um2, and the second-stage NMOS at 8 um2. R2 was lengthened to
       recentre the trip. Sigma fell to 1.9 to 2.9 mV, but the release missed
       at fast by 0.16 mV because fast sat 3.7 mV below tt without mismatch.

    3. The gain-setting resistor went from 2.5 to 5 Mohm, which halves the
       share of the second stage's own threshold in the trip and brought fast
       to within 2.2 mV of tt. R2 was shortened from 65.8 to 63.4 um to
       centre the window. Both rows met with at least 1.5 mV to spare.

    ======== ========================= ========================= =========================
    Corner   Attempt 1, trip / release Attempt 2, trip / release Attempt 3, trip / release
    ======== ========================= ========================= =========================
    tt       92.45 / 80.72 mV          91.74 / 80.67 mV          91.42 / 80.63 mV
    slow     89.65 / 79.07 mV          89.42 / 79.56 mV          88.71 / 78.76 mV
    fast     92.43 / 77.40 mV          90.44 / 76.84 mV          91.25 / 78.52 mV
    ======== ========================= ========================= =========================

    The table gives the highest trip and the lowest release of each corner's
    samples.

Layout
------

layout/xtal_detector.tcl draws the cell with Magic. Every device is placed in a
row, and every terminal drops a Metal2 stub to a Metal3 track of its net in the
channel below its row (the two follower rows share the channel between them).
A net that reaches more than one channel, and every port, joins its tracks on a
vertical Metal4 trunk west of the devices. Within a channel the switching nets
(x, amphib, AMPHI, o1 and the timer logic) take the top tracks and the held
nodes (hold, ref, holdf, base, rbase) the bottom ones, with bias nets between
them. On the trunks the base, o1 and the second stage come first, nearest the
devices, and bias trunks separate them from the held nodes.

The MOS devices come from ``magic::gencell`` with one finger a device, so a
schematic device of ng fingers is drawn as ng devices in parallel and merged by
layout/merge_parallel.py. Each PMOS has its own well and ring, tied to its
source. The npn13G2 are the kit's cells from sg13g2_pr.gds. Every rhigh with
b=9 in the schematic is drawn as ten straight segments of its l in series, and
R2 as two segments of 43.1 um. The rows from north to south are:

=========================== ==================================================
Row                         Devices
=========================== ==================================================
Comparator passives         XRF, XCF, XRL
Input pair                  XM1 and XM2, four units each, in common centroid
Load                        XM3, XM4 side by side, XMSH
Second stage and output     XM5, XMNA, XMNB, XMNO, then XMP5, XMPA, XMPB, XMPO
Switches and timer, NMOS    XMSW, XMEQ, XMRT, XMNE, XMNR1 to XMNR3
Timer, PMOS                 XMPT, XMPE, XMPR1 to XMPR3
Bias resistors              XRB and XRBR side by side, XR1, XR2, XRS
Followers                   XQD and XQR, two rows of sixteen, then XQM, XQ1,
                            XQS1, XQS2
Small capacitors            XCC and XCCR side by side, XCS, XCT
Hold capacitors             XCH and XCHR side by side
Mirror                      XMN0 (twenty units), XMN1
Hold sinks                  XMSD and XMSR, two rows of four
Sources                     XMP0, XMP1, XMP2, XMT
=========================== ==================================================

The matched groups are drawn as follows.

=============== ================================================================
Group           Arrangement
=============== ================================================================
Followers       Two rows of 16 at a 6.7 um pitch about one channel, detector
                and replica alternating, in opposite order in the two rows. The
                upper row is shifted east by 2.25 um so that the stubs of the two
                rows pass each other. Both centroids fall on the same point.
Input pair      One row, XM1 and XM2 units in the order 1 2 2 1 2 1 1 2
Hold sinks      Two rows, D R R D over R D D R
Coupling        XCC beside XCCR, XRB beside XRBR
Hold            XCH beside XCHR
=============== ================================================================

The 32 followers stay separate devices in the extracted netlist (merge_parallel
merges MOS fingers only), so every follower keeps its own npn13G2 mismatch draw,
as in the schematic.

Ports are labelled on Metal4 trunks west of the devices, except XIN, which is
labelled on the TopMetal1 top plate of XCC and has no other wire.

====== =========== ==============================
Port   Layer       Place (um, cell origin)
====== =========== ==============================
XIN    TopMetal1   8.6, -454.3 (centre of XCC)
IDET   Metal4      -11.2, -566.6
ENA    Metal4      -30.4, -262.8
AMPHI  Metal4      -8.8, -225.0
VDDA   Metal4      -10.0, -577.0
VDDD   Metal4      -5.2, -230.4
VSS    Metal4      -13.6, -565.7
====== =========== ==============================

The cell is 277.6 um by 590.3 um (163,877 um2). A substrate-tie ring surrounds
it, a tie strip runs under every NMOS row, and each npn13G2 carries its own
substrate ring.

Build and check it with:

* ``make build/extracted/xtal_detector_merged.spice``, which draws the GDS, adds
  the rhigh layers, extracts and merges the fingers
* ``signoff run signoff/xtal_detector.toml --only drc,lvs`` while drawing
* ``make rules`` for LU.b and the wide-metal spacing
* ``signoff run signoff/xtal_detector.toml`` for the extracted trip and release

Extracted detector
------------------

``signoff run signoff/xtal_detector.toml`` ends in SIGNOFF PASS: zero DRC
errors in the kit's deck, an LVS match, and the trip bench on the extracted
detector within 77 to 93 mV at tt, slow and fast. The run took 3.1 CPU-minutes
with ``-j 1``. Its figures against the schematic's (``signoff sim
signoff/xtal.toml trip --corner tt,slow,fast --samples 0 --schematic``) are:

======== ============================ ============================
Corner   Schematic, trip / release    Extracted, trip / release
======== ============================ ============================
tt       88.12 / 84.82 mV             88.14 / 84.33 mV
slow     87.06 / 83.61 mV             86.95 / 83.05 mV
fast     86.27 / 82.77 mV             86.68 / 82.52 mV
======== ============================ ============================

With the drawn detector listed in signoff/xtal.toml, the whole-oscillator
benches at tt simulate it together with the extracted core (``signoff sim
signoff/xtal.toml wakeup --corner tt`` and the same with search). The schematic
column is the same bench with ``--schematic``, in which the core is a schematic
as well.

=============================== ============ ============ =================
Figure (bench)                  Schematic    Extracted    Row
=============================== ============ ============ =================
amphi_max_v (wakeup)            4.5 uV       32.3 uV      at most 0.5 V
settle_us (wakeup)              14.8 us      17.5 us      at most 100 us
base_mv (search)                95.56 mV     94.12 mV     70 to 150 mV
floor_mv (search)               84.55 mV     84.10 mV     at least 70 mV
=============================== ============ ============ =================

Extracted wiring
----------------

The figures below are Magic's wiring capacitance (Cw elements) in
build/extracted/xtal_detector_merged.spice. Note that Magic also lumps part of
each rhigh segment's body onto the nets at its ends.

=========== ============= ============
Net         Total         To VSS
=========== ============= ============
XIN         3.4 fF        1.8 fF
base        51.5 fF       20.6 fF
rbase       62.3 fF       19.0 fF
hold        151.3 fF      68.5 fF
ref         212.7 fF      47.4 fF
holdf       102.7 fF      38.8 fF
o1          50.8 fF       19.6 fF
mirror      275.0 fF      232.2 fF
x           10.2 fF       3.0 fF
amphib      16.3 fF       4.3 fF
=========== ============= ============

Between nets, XIN to base is 1.2 fF, base to hold 8.1 fF, base to rbase 2.7 fF,
hold to ref 24.1 fF and holdf to o1 5.8 fF. Each input of the pair has about
48 fF to tail, the same on both sides.

The base node of the schematic carries half of XRB's body capacitance, because
the kit's rhigh model puts it at the two ends of the device. Drawn in ten
segments, only a twentieth of it stays on the base and the rest sits behind the
segments' resistance. The base's 51.5 fF of wiring takes about its place, which is
why the extracted trip stays near the schematic's. Removing every Cw element of
the base from the extracted netlist lowered the trip by 9 mV at tt (a one-off
run of the trip bench on an edited copy, earlier floorplan).

Layout failures
---------------

The DRC and LVS failures below were reported by ``signoff run
signoff/xtal_detector.toml --only drc,lvs`` on a build of the script, and the
design failures by the trip bench on the extracted detector (``signoff sim
signoff/xtal_detector.toml trip --corner tt,slow,fast -j 2``). Each was mended
in the script.

XIN label in a subcell
    The XIN label on the top plate of XCC lay on TopMetal1 of the capacitor's
    own cell, and LVS stopped with "the port XIN has no label on a drawn shape
    of the top cell". A 2 um square of TopMetal1 is now painted in the top cell
    under the label.

Notched drain jogs
    A PMOS drain or source jog began at the centre of its 0.2 um stub, which
    left a 0.1 um step at the corner, and the deck reported 108 M2.a errors.
    The jogs now overlap their stubs by half a width.

Gate stub beside the drain stub
    A PMOS gate stub 0.6 um from its drain stub left 0.2 um between their
    0.4 um via pads (M2.b, M3.b). The gate stub moved to 1.2 um west of the
    device, and the script's own stub check now demands 0.62 um between stubs
    of different nets.

Label positions read before the cell was selected
    ``findlabel`` on a device cell returned the previous box until the cell was
    selected, so every terminal of the first build sat at one point and the
    stub check stopped the script. The script now selects the cell first.

Trip and release crossed
    The first rearrangement put XRF beside XRL and ran the holdf and o1 tracks
    side by side, 15.4 fF apart. At tt AMPHI fell 0.15 mV above its own trip
    (90.41 mV trip, 90.56 mV release). XCF now stands between XRF and XRL, and
    the switching tracks lie at the top of each channel, away from the held
    nodes (holdf to o1 5.8 fF).

Extracted hysteresis
    With x on a long trunk (69 fF), the 0.5 uA pull-up of XMP5 slowed the second
    stage, and the extracted trip sat 1.9 to 2.9 mV above the schematic's while
    the release stayed put. The second stage, the gate and the output inverter
    now share one row, x needs no trunk (10 fF), and the base and o1 trunks sit
    nearest the devices. The extracted trip is now within 0.4 mV of the
    schematic's at every corner.

Extracted mismatch at fast
    With R2 at 83.8 um, the extracted detector under mismatch met the trip at
    every corner (80.92 to 87.68 mV) but released at 76.64 mV at fast, sample 5
    (``signoff sim signoff/xtal.toml trip --corner tt,slow,fast --samples 10
    -j 2`` with the drawn detector). Its samples sit about 1.2 mV below its own
    nominal figures, while the schematic's do not. R2 went to 86.2 um (two
    segments of 43.1 um) in both the schematic and the layout.
