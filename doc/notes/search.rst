Wake-up search notes
====================

The search sequence is modelled in model/search.py and runs on the envelope
equation, fed by each visited code's large-signal -Re{Zc1}(A) from the whole
oscillator on transistors. The model steps the same state machine as the search
RTL (see the search logic notes): blanking after enable, trials that end as soon
as amp_hi falls, a return to the last passing code for one wait, and a result that
is never code 0.

20 ohm crystal
--------------

A 20 ohm crystal is legal, and it triples the relaxation time of every code, so
the wait pin is set to 4,200 ticks in place of 1,400. ``make rm20`` runs the search
bench at tt with Rm = 20 ohm on the schematic. Its last run gave:

======================== =========
Figure                   Value
======================== =========
Trim code                37
First trip               0.44 ms
Result code              3
Steady base amplitude    127.6 mV
Lowest amplitude after
the first trip           82.5 mV
======================== =========

That run was made with waits of 3,300 and 1,100 ticks, so its done time is not
given here. At 4,200 ticks done comes no sooner than six waits after the first trip,
which is 50.4 ms with a 32 MHz clock (six times 4,200 ticks of 64 cycles). Code 2
settles at 78.6 mV, below the 87.8 mV trip, so its trial failed and code 3 was
restored at once. The amplitude never fell below the release level, so the
clock stayed usable through the whole search. The amplitude is inside the
specification's 70 to 150 mV window. Only tt has been run with 20 ohm.

Wait against relaxation
-----------------------

Each trial must be held for at least four relaxation times of the code on trial, or
a code that settles near the release can still read above it when its wait ends.
The search bench computes every visited code's steady amplitude and relaxation time
from its Zc1 table and fails when a code whose steady amplitude lies within 10 mV of
the release relaxes more slowly than a quarter of the wait. At fast, code 4 relaxed
in 0.611 ms, so the wait for a 60 ohm crystal is now 1,400 ticks (2.8 ms at 32 MHz)
in place of 1,100, and 4,200 ticks for 20 ohm.
