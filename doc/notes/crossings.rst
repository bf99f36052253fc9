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

The run below used the drawn, extracted core with the other blocks as schematics. The
detector's trip and release are nominal, without mismatch.

=================== ============ ============ ============ ================
Figure              fast_hot_low ss_bcs       ff_wcs       Limit
=================== ============ ============ ============ ================
-Re{Zc} code 0      431.5 ohm    432.3 ohm    468.8 ohm    at least 300
-Re{Zc} code 63     435.7 ohm    446.5 ohm    359.8 ohm    at least 300
Bias loop margin    91.1 deg     91.1 deg     91.8 deg     at least 45
Self-bias settling  10.7 us      19.4 us      12.2 us      at most 100
AMPHI through       2.4 uV       1.6 uV       0.7 uV       at most 0.5 V
enable
Duty, 70 / 150 mV   49.6 / 50.0  49.4 / 49.7  49.1 / 49.8  45 to 55 %
Highest off plate   0.51 V       0.00 V       0.62 V       at most 1.32
Detector trip       86.3 mV      80.9 mV      94.3 mV      77 to 93
Detector release    81.7 mV      75.9 mV      88.6 mV      77 to 93
=================== ============ ============ ============ ================

Every block works at every crossing. The detector misses its window at two of them:
the trip reaches 94.3 mV with fast transistors against slow passives, and the release
falls to 75.9 mV with slow transistors against fast passives. Its offset comes partly
from a Vbe multiplier, which follows the npn, and partly from the PTAT current in
rhigh, which follows the resistor corner, so the two parts move apart when the
transistor and passive corners do. Both cases are on the pending list with these
figures.

At ss_bcs the off plates rest at VSS, because the plate bias is mirrored from the
switch leakage, which is negligible at -40 C. The slow sign-off corner shows the same.
