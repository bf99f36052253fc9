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
about 31 mV lower. At tt the Vbe part is 23 mV and the PTAT part 8 mV.

The comparator is an sg13_hv PMOS pair with a mirror load and a common-source
second stage. The hold node reaches it through a 1 Mohm, 0.49 pF filter that
removes the 4 mV carrier ripple. Hysteresis comes from a small extra sink on
the hold node, switched on while AMPHI is low. Its 9 nA lowers the hold node
by about 0.5 mV. The output is gated
by the enable timer and driven onto VDDD by an sg13_hv inverter.

Every current is mirrored from IDET, which takes 10 uA at tt into a 20-finger
NMOS diode. The sinks and the comparator run from 0.5 uA units. The follower
collectors sit on a shunt-regulated node about 0.3 V above the bases, which
keeps their vce below 1.2 V at every corner.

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

Trip and release come from ``python -m model.detector``. The testbench drives
XIN through 2 kohm from 0.8 V plus a 24 MHz sine. The sine holds 60 mV for
20 us and then ramps to 110 mV and back at 0.625 mV/us. The testbench also
feeds IDET from a current source with 10 Mohm in parallel, drives ENA through
1 kohm and loads AMPHI with one sg13g2_inv_1. Power is taken over the last
5 us of that run and excludes the IDET current, which the DAC draws from VDDA
(33 uW at tt). The other figures come from transient and AC runs with the same
sources.

================================== ========= ========= =========
Figure                             slow      tt        fast
================================== ========= ========= =========
Trip, rising                       n/r       87.8 mV   n/r
Release, falling                   n/r       82.5 mV   n/r
Power, VDDA and VDDD               11.2 uW   15.9 uW   21.8 uW
Hold time constant, 100 to 80 mV   0.30 us   0.25 us   0.25 us
Trip delay, 60 to 100 mV step      1.7 us    1.3 us    0.9 us
Release delay, 100 to 80 mV step   3.2 us    1.9 us    1.5 us
AMPHI peak at enable, no AC        20 nV     0.3 uV    0.3 uV
Nodes within 1 mV after enable     34 us     19 us     11 us
XIN capacitance at 24 MHz          62 fF     60 fF     59 fF
XIN shunt resistance at 24 MHz     5.5 Mohm  4.4 Mohm  3.3 Mohm
Base over XIN at 24 MHz            0.855     0.844     0.831
================================== ========= ========= =========

The trip and release rows come from the trip bench on the schematic
(``signoff sim signoff/xtal.toml trip --corner tt --samples 0``) with the
sixteen followers a side described below; n/r marks a corner not run without
mismatch since that change. The other rows were measured on the earlier cut with
one follower a side and the smaller comparator, and have not been run again
since.

The enable rows are taken with IDET switched on with ENA and XIN rising from
0 to 0.8 V in 2 us, and they are the later of that case and a constant IDET.
The hysteresis measured on the ramp (about 4 mV) contains about 0.9 mV of
comparator delay, mostly on the rising edge. A slower envelope shows less.

Limits
------

Under fixed-seed mismatch (trip bench, 10 samples a corner, schematic) the trip
spreads from 83.8 to 94.3 mV at tt, 82.9 to 91.5 mV at slow and 81.8 to 94.8 mV at
fast, with a sigma of 2.9 to 3.9 mV. The release spreads from 78.5 to 89.0 mV at tt,
76.7 to 85.3 mV at slow and 77.1 to 90.3 mV at fast. Samples therefore leave the 77
to 93 mV window, and both rows are on the pending list. The offset's PTAT part
follows the rhigh sheet, so a res corner that is not paired with its usual
temperature moves the trip by about 2.5 mV.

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
    the ramp. The sink is now a twenty-fifth of a unit, and the comparator tail
    is two units with a smaller second-stage gate.

Offset under mismatch
    The first mismatch run (10 samples at tt) spread the trip from 73.3 to
    94.3 mV with a sigma of 6.1 mV, so three samples left the 77 to 93 mV
    window. The kit draws a 10 % area mismatch for every npn13G2 whatever its
    Nx, which alone gives about 3.7 mV between two single followers, and the
    comparator's 4 um2 mirror load added a few millivolts more. In a first
    attempt each side got eight followers in parallel, and the sinks, the input
    pair and the mirror load got 16 times their gate area at the same W/L. The
    sigma fell to 3.0 mV at tt, and R2 and R3 were shortened to bring the trip
    back to 88 mV. A second attempt doubled the followers to sixteen and the
    width of R1 to R3 and halved the hysteresis sink. The sigma stayed near
    3.2 mV at tt. Runs with the mismatch of one group of devices alone gave
    1.7 mV for the npn devices, 2.5 mV for the comparator, 0.6 mV for the sinks
    and under 0.5 mV for the bias mirrors, resistors and capacitors (10 samples
    each, so each figure is uncertain by about a quarter). The comparator's pair
    and load run apart gave only 1.0 and 0.8 mV, which does not add up to its
    group figure, so the next step is a larger sample count before more area is
    spent.
