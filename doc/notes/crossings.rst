Crossings of the operating ranges
=================================

The sign-off corners pair slow transistors with cold, low supplies and slow passives,
and fast transistors with hot, high supplies and fast passives. The specification's
ranges allow other combinations, so the shortest bench of each block is also run at
three crossings. They are outside CI and run with ``make crossings``, which draws the
core and runs ``signoff run -j 2 crossings/xtal_crossings.toml``.

=============== ======= ====== ======= ======== ===========================
Crossing        Process VDDA   VDDD    Temp     Passives and HBT
=============== ======= ====== ======= ======== ===========================
fast_hot_low    ff      3.0 V  1.08 V  105 C    bcs
ss_bcs          ss      3.0 V  1.08 V  -40 C    bcs
ff_wcs          ff      3.6 V  1.32 V  105 C    wcs
=============== ======= ====== ======= ======== ===========================

IBIAS follows temperature as at the sign-off corners (7.768 uA at -40 C, 12.599 uA at
105 C). The rows hold each figure to the same limit as the sign-off row of the same
name.

Results
-------

The run below (``make crossings`` of 2026-12-25 on commit cbffea3) used the drawn,
extracted core with the other blocks as schematics. The detector's trip and release
are nominal, without mismatch.

=================== ============ ============ ============ ================
Figure              fast_hot_low ss_bcs       ff_wcs       Limit
=================== ============ ============ ============ ================
-Re{Zc} code 0      415.4 ohm    415.0 ohm    450.2 ohm    at least 300
-Re{Zc} code 63     457.5 ohm    467.9 ohm    387.8 ohm    at least 300
Bias loop margin    91.1 deg     91.2 deg     91.8 deg     at least 45
Duty, 70 / 150 mV   49.6 / 50.0  49.4 / 49.7  49.1 / 49.8  45 to 55 %
Highest off plate   0.51 V       0.00 V       0.63 V       at most 1.32
Detector trip       83.9 mV      78.8 mV      93.3 mV      77 to 93
Detector release    80.6 mV      76.1 mV      89.2 mV      77 to 93
Self-bias settling  9.6 us       18.6 us      12.0 us      at most 100 us
AMPHI through       4.6 uV       8.0 uV       1.1 uV       at most 0.5 V
enable
=================== ============ ============ ============ ================

The wakeup bench (self-bias settling and AMPHI through enable) first stopped at ss_bcs
with "timestep too small" on the gain npn 6.4 us after enable, where the bank's enable
hold lets go. The wakeup deck now sets trtol=1, which shortens gear's steps there. Its
two rows in the table come from one-bench runs with that deck (``signoff sim
crossings/xtal_crossings.toml wakeup --corner C`` for each crossing, extracted core).
Of the fixes tried, rshunt=1e12 let ss_bcs through but stopped tt at 19.4 us, and
reltol=1e-4 let ss_bcs through but failed the slow corner's operating point. With
trtol=1 the sign-off corners give 16.2, 26.7 and 9.5 us settling at tt, slow and fast
(``signoff sim signoff/xtal.toml wakeup --corner C``).

The detector misses its window at two crossings: the trip reaches 93.3 mV with fast
transistors against slow passives, and the release falls to 76.1 mV with slow
transistors against fast passives. Its offset comes partly from a Vbe multiplier,
which follows the npn, and partly from the PTAT current in rhigh, which follows the
resistor corner, so the two parts move apart when the transistor and passive corners
do. An earlier detector, before its mismatch rework, gave 94.3 and 75.9 mV there. Both
cases are on the pending list.

At ss_bcs the off plates rest at VSS, because the plate bias is mirrored from the
switch leakage, which is negligible at -40 C. The slow sign-off corner shows the same.
