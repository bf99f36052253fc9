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
falls from 52.7 mV at -40 C to 41.5 mV at 105 C. The offset is therefore
placed in the base bias stack, where it is mostly a fixed fraction of a Vbe
and partly the PTAT bias current in rhigh. A Vbe multiplier (XQM with R1 and
R2) sets the Vbe part as R2/R1 times Vbe, which does not depend on the rhigh
corner. R3 carries the 1 uA stack current and adds the PTAT part. The replica
base is biased from the top of R3 and the detector base from the bottom of R2,
about 29 mV lower. At tt the Vbe part is about 22 mV and the PTAT part about
6 mV (operating point of the schematic).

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
Trip, rising                       84.7 mV   86.2 mV   84.2 mV
Release, falling                   81.3 mV   83.0 mV   80.8 mV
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

The trip, release and power rows come from the trip bench on the schematic
without mismatch (``signoff sim signoff/xtal.toml trip --corner tt,slow,fast
--samples 0``). The other rows were measured on the earlier cut with one
follower a side and the smaller comparator, and have not been run again since.
The wakeup bench at tt (``signoff sim signoff/xtal.toml wakeup --corner tt``,
schematic) gives 2.2 uV of AMPHI through enable with the motional arm open
and 16.3 us to settled self-biased nodes.

The enable rows are taken with IDET switched on with ENA and XIN rising from
0 to 0.8 V in 2 us, and they are the later of that case and a constant IDET.
On the ramp the hysteresis is 3.2 mV at tt. About 1 mV of it is the
hysteresis sink, and the rest is the filter's lag and the comparator's delay,
so a slower envelope shows less.

Without mismatch, the present schedule reads the trip and release within 0.3 mV
of the earlier, longer ramp (see Trip bench run time), at every corner before
the mismatch attempts and at tt after them.

============ ================= =================
Corner       Long run, trip /  Present run, trip
             release (mV)      / release (mV)
============ ================= =================
tt           87.84 / 82.53     88.12 / 82.73
slow         86.34 / 80.22     86.60 / 80.36
fast         86.59 / 81.97     86.85 / 82.19
tt, present  85.97 / 82.78     86.22 / 83.00
============ ================= =================

Limits
------

Under fixed-seed mismatch (trip bench, 10 samples a corner, schematic,
``signoff sim signoff/xtal.toml trip --corner tt,slow,fast``) every sample
meets the specification's 77 to 93 mV window for both edges.

======== =============== =============== =====================
Corner   Trip (mV)       Release (mV)    Sigma, trip / release
======== =============== =============== =====================
tt       83.87 to 91.42  80.63 to 88.23  2.10 / 2.12 mV
slow     82.16 to 88.71  78.76 to 85.35  1.81 / 1.82 mV
fast     81.97 to 91.25  78.52 to 87.89  2.66 / 2.69 mV
======== =============== =============== =====================

With 30 samples at tt (``signoff sim signoff/xtal.toml trip --corner tt
--samples 30``) the sigma is 2.33 mV for the trip and 2.35 mV for the release, and the samples span 80.36 to 91.42 mV (trip) and 77.06 to 88.23 mV (release). The offset's
PTAT part follows the rhigh sheet, so a res corner that is not paired with its
usual temperature moves the trip by about 2.5 mV.

Design notes
------------

Offset from IDET in rhigh alone
    A PTAT current in rhigh gives an offset that rises slightly with
    temperature, while the detector needs one that falls by 0.08 mV/K. At the
    three corners it passes only because rhigh's wcs and bcs sheets are paired
    with cold and hot. At tt process and -40 C the calculated trip would be
    near 73 mV. The Vbe multiplier now carries about three quarters of the
    offset.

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
