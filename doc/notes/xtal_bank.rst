xtal_bank design notes
======================

Resistor plate bias
-------------------

The first plan biased each off plate through rhigh. A 1.4 Mohm rhigh already puts 24 fF on its plate end in the kit model, a quarter of an LSB, and every length that meets the 1 Mohm loss limit fails the 1.5 % residue. The plates are now biased by PMOS currents mirrored from a replica of the switch leakage, which add well under 1 fF to the smallest plate.

Switch leakage at the fast corner
---------------------------------

An off sg13_lv_nmos leaks about 2.6 nA/um at 105 C with 0.6 V on its drain, so the MSB switch alone carries about 175 nA. Supplying this through resistors with a 0.5 V drop takes about 1.5 Mohm for the whole bank, which together with the switches' own conductance uses the entire 1 Mohm loss budget. Larger resistors let the plates fall to 0 V and forward-bias on every cycle. The replica mirror follows the leakage over process and temperature, so the plates stay at 0.60 V (tt) and 0.62 V (fast).

Longer switch gate
------------------

Raising the switch L to cut leakage made it worse. In the kit model an L of 0.4 um leaks six times more than 0.13 um at 105 C, which is the reverse short-channel effect of the halo implant. You should keep the switches at minimum L.

Pull-up output conductance
--------------------------

With L = 0.5 um pull-ups, the node shunt at code 0 fell to 1.09 Mohm at the fast corner, because the pull-up output conductance adds to the switch's own. At L = 2 um the shunt is 1.6 Mohm, and the drain capacitance is unchanged.

LSB residue
-----------

With every bit built from the same switch fingers, the LSB kept 1.55 % of its capacitance at the fast corner, because its pull-up drain and switch ends do not scale down. The LSB switch is now 1.7 um wide and its pull-up is 2.5 um long, which keeps its mirrored current matched to its leakage. Its larger time constant adds less than 1 % to the ESR.

Enable step on the off plates
-----------------------------

An off bit's plate rests near 0.6 V on its leakage-tracking bias, which is far too
weak to move it in microseconds. When the core lifted NODE from 0 V to its DC level
at enable, the plate followed almost the whole step, and the clamp bench (trim code
0, tt) showed 1.48 V on the MSB switch drain. The bank now has an EN input. While EN
is low, and for 4.6 to 6.5 us after it rises, every switch is held on, so the plates
sit at VSS while the node settles. The off bits are then released with their plates
at 0 V, and the bias brings them back to 0.6 V. The clamp bench now reads 0.63 V at
slow, 0.79 V at tt and 1.04 V at fast on that drain (schematic), the largest value
being the ordinary swing during full-bias drive.

The hold costs collector margin when EN rises while the crystal still rings. During
the hold both nodes carry 11 pF, so the swing is small and the collector's DC sits
high. When the bits open, the same crystal current swings a 5 pF node, and the first
crests sit on the old DC level before the base bias, through Rf, catches up. The
clamp bench's re-enable case peaks at 1.37 V at slow, 1.30 V at tt (1.03 V before
the hold) and 1.12 V at fast, under the 1.5 V limit. Releasing the bits slowly over tens of
microseconds would remove this, at the cost of a slower and less sharp driver.

Drawn bank
----------

Every active unit has its own two-finger switch and one-finger pull-up in the channel below it, with the drains stacked straight up to the unit's Metal5 plate, so the local plate wiring is the same for every unit. The units of a bit are joined by Metal4 plate lines in a band above the devices, each between two VSS lines, and the rows of bits 2 to 5 meet on Metal3 buses west of the array between VSS shields. The gate and bias lines run below the plate band over the devices. A VSS Metal5 strip sits in every column gap and along the foot of every channel, so no plate faces another. BIAS is held by a Metal3 sheet over a VSS Metal2 sheet west of the array.

The table gives the wiring capacitance of each XIN bank plate in the extracted core (`signoff extract signoff/xtal_core.toml xtal_core`). The residue is everything on the plate except XIN, per unit, and includes the coupling to other plates.

===  ======================  ======================  ===================  ===================
Bit  Residue, first drawing  Residue, unit switches  Other plates, first  Other plates, now
===  ======================  ======================  ===================  ===================
0    18.6 fF                 8.5 fF                  11.9 fF              0.10 fF
1    14.9 fF                 11.1 fF                 23.4 fF              0.20 fF
2    13.3 fF                 18.3 fF                 33.2 fF              0.59 fF
3    18.0 fF                 19.1 fF                 108 fF               1.07 fF
4    12.2 fF                 16.1 fF                 123 fF               1.65 fF
5    7.2 fF                  13.6 fF                 81.2 fF              1.01 fF
===  ======================  ======================  ===================  ===================

Failures and fixes
~~~~~~~~~~~~~~~~~~

In the first drawing the plate lines of different bits ran side by side on Metal4, so
an off bit's plate coupled to its neighbours' (plate 3 to plate 4 was 53 fF). When bit
3 switched on it grounded that coupling, and bit 4's off plate then held more of its
capacitance. The pulling bench on the extracted core read 4.58 ppm from code 7 to 8,
over the 4 ppm row. Every unit now switches its own plate, and VSS lines separate the
plate lines of different bits.

A second attempt put NODE on the Metal5 bottom plates and ran the plates on TopMetal1
tracks between NODE shields. It cut the residue to 2.5 to 3.4 % but added plate to
NODE wiring that grew with route length rather than bit size (33 fF on bit 0, 394 fF
on bit 5), which broke the binary weights. It was not kept.

The residue of the present drawing is 9 to 20 % of a unit, far over the 1.5 % that the
Budgets section of the architecture allots to an off bit. It adds about 1 pF to each
node at code 0, so XFIXED was shrunk from 46.8 to 39.2 um (drawn in its old room) to
bring C(0) back to about 5.1 pF, and it narrows the tuning range. The pulling rows
still hold on the extracted core with their 10 mismatch samples at every corner
(CI run of 2026-12-25 on commit 6852a6b, clean clone):

======  ===========  ===========  ===============  ================
Corner  Code 63      Code 0       Largest step     Smallest step
======  ===========  ===========  ===============  ================
tt      -53.83 ppm   +83.05 ppm   3.543 ppm        1.142 ppm
slow    -54.92 ppm   +86.89 ppm   3.548 ppm        1.192 ppm
fast    -52.40 ppm   +78.70 ppm   3.523 ppm        1.079 ppm
======  ===========  ===========  ===============  ================

Each cell is the worst of the 10 samples. The code 63 row keeps about 5 % at fast.

The pulling bench composes every code from code 0 and the single-bit networks and runs
codes 31 and 63 directly. On the schematic they agree within 0.001 ppm, on the drawn
banks within 0.05 and 0.07 ppm at tt, so some state-dependent coupling remains that
was not traced. The check allows 0.1 ppm, and the directly run codes stand in for
their composed values.
