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

Open failures
~~~~~~~~~~~~~

The pulling bench at tt on the extracted core (`signoff sim signoff/xtal.toml pulling --corner tt --samples 0`) stops at its superposition check, with code 63 off by -0.064 ppm against the 0.05 ppm allowed (code 31 is within -0.045 ppm). Coupling between plates fell from 53 fF to under 1 fF a pair while the error went from -0.645 ppm to -0.064 ppm, and cutting the plate to gate-line coupling from 74 fF to 3 fF did not move it, so the remaining error is not yet explained.

The residue is still 9 to 20 % of a unit and is not proportional to the unit count. Bits 2 and 3 carry the longest plate lines per unit and the highest residue. The VSS shields and lines add most of it.
