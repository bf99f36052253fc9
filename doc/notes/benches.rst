Bench design notes
==================

Gear integration damps the crystal
----------------------------------

The bare bench crystal, started with 1 mA in its arm and run for 400 cycles at 160
points a cycle, decays at -5,680 1/s under gear integration against the -3,409 1/s
that Rm/(2 Lm) gives. That is as if 40 ohm were added to the arm, which would swamp
every margin the whole-circuit bench measures. Trapezoidal integration gives
-3,407 1/s, so every run that measures the crystal's envelope sets method=trap, and
tests/test_crystal.py keeps the check.

Interleaved simulator output
----------------------------

ngspice writes its notes to standard error and the measures to standard output.
Sent to one file they interleaved mid-line, and a measure line was lost. The bench
runner now keeps the two streams in separate files and checks both for errors.

Convergence at the enable edge and at zero bias
-----------------------------------------------

The start-up bench's bias-settling run stopped with "timestep too small" on the
core npn just after the enable edge, and with the planted reference fault its
disabled operating point failed outright. With the motional arm open nothing
measures an envelope there, so that run and the wake-up bench use gear. At the slow
corner (-40 C) the locus bench's zero-bias point, where the npn carries no current,
failed its operating point as well. Every command bench's deck now allows 500
Newton steps for the operating point.

A 1 ns step in the clamp bench stopped trap on the npn at the fast corner, and it
read the collector peak 30 mV low. The bench runs at 0.5 ns.

Run time
--------

A clean-clone CI run of the first cut took 42 minutes on 8 cores and 275 CPU-minutes.
The long poles were the pulling bench (133 CPU-minutes over 30 mismatch samples), osc
(39), trip (38), search (24), clamp (23) and locus (12). Each was shortened where what
it shows stays intact. The figures below are from one-bench runs at tt on the
schematic (`signoff sim signoff/xtal.toml BENCH --corner tt`) unless they say otherwise.

Network runs were tried with every node started from a first operating point by
.nodeset. At tt on the schematic each .ac operating point then fell from about 1.5 s to
0.2 s, but at 105 C, and at tt once the swing limiter was added, the operating points
still fell back to gmin stepping and took about four times as long as from the
solver's own guess. The start points were dropped. Going to gmin stepping at once
(noopiter) saved about a quarter, but in one mismatch sample at fast gmin and source
stepping both failed where Newton's own 500 steps would have served, so that was
dropped as well.

The pulling bench ran 64 trim codes, each with two .ac runs. Each bank is a one-port at
its node whose bits are parallel branches set by their own switches, so the network's
admittance at any code is that of code 0 plus the change of every bit that is on. The
bench now runs code 0 and the six single-bit codes, composes the others, and runs codes
31 and 63 directly as a check that must agree within 0.05 ppm. On the schematic at tt
both agree within 0.0012 ppm and every figure is unchanged (-57.77 and +90.66 ppm,
steps 1.559 to 3.554 ppm). A sample fell from about 6.4 to 0.65 minutes, of which the
large-signal check of one code took 0.55. That check now brackets its code's steady
amplitude with three drive steps in place of five, which moved it from -0.71 to -0.60
ppm against the circle at tt (limit 2 ppm). The start-up bench's full-scale tables
stop at 210 uA of drive (about 90 mV of base amplitude), past the 70 mV that the
envelope is integrated to, and the bench fails if a table ends below it.

Every network point then still took two operating points, one for each .ac
injection. The network runs now use one S-parameter analysis a point (``sp``, with
ports at XIN and XOUT coupled through 1 mF), which gives the whole impedance matrix
from one operating point. The locus bench at tt on the extracted core printed the same
C1, C2, C3 and Zc of every code to the printed digits and the same 3.236 % deviation,
in 1.9 minutes against 3.8 (``signoff sim signoff/xtal.toml locus --corner tt``). A
nominal pulling run at tt took 36 s against about 80 s a sample before, with -53.89 and
+83.12 ppm at the ends and steps of 1.149 to 3.52 ppm. With 1 F couplings the
matrix's conditioning moved Z by about 3e-5 of its value, and with 1 mF it matched the
two-injection run.

The large-signal Zc1 tables of the search, osc and power benches were the next pole, at
about 50 s a code and six or seven codes a search. At 24 steps a cycle in place of 32,
-Re{Zc1} of bias code 8 moved by at most 0.3 ohm between 43 and 175 mV on the
schematic, but trap stopped with "timestep too small" on the extracted core in the same
deck that passes at 32 steps, so the tables stay at 32. Each table also starts with
2 us of no drive, and at 0.2 us -Re{Zc1} read 1.2 to 1.6 ohm high on the extracted
core, because the circuit is not yet at rest there, so the 2 us stay. After the
first trip a search never takes the base below the release level, so every code but
full scale is now measured from 43 mV (100 uA of drive) up, five drive steps in place
of eight. A code asked below its table fails the bench.

The whole-circuit runs of the osc bench now take 80 steps a cycle in place of 160. At
bias code 7, trim code 37, tt, the closed-loop -Re{Zc} read 78.42 ohm against 78.35 ohm.

The clamp bench re-enables 5 us after its disable in place of 10 us and ends at 32 us.
The crystal then rings harder at the re-enable, and the run is a fifth shorter (5.1
minutes at fast).

The clamp bench now kicks its arm with a 3 V sine in place of 2 V, so the arm passes
the steady full-bias current before the disable (0.39, 0.43 and 0.34 V of base
amplitude at tt, slow and fast, with the arm still shrinking). It then ends at
29 us. In a run at slow that saved the waveforms, the collector peaked at 1.197 V at
4.0 us (the release of the enable hold) and at 1.154 V at 26.6 us after the
re-enable, and stayed below 1.02 V from 28 to 32 us, so the last 3 us showed nothing
that the row reads. The run is about a tenth shorter.

Settling of the Zc1 drive steps
-------------------------------

Each drive step of a Zc1 table settles for 20 cycles before its measured cycles.
The base's DC point moves with the swing through the bias loop of Rf, with a time
constant of about 45 cycles, so the tables read -Re{Zc1} low. At bias code 6, trim
code 42, tt, on the extracted core, it read 58.5 ohm at 94 mV after 20 cycles and
62.9 ohm after 130, and the steady amplitudes read 4 to 7 % low.

Settling every step for 150 cycles would cost about 20 CPU-minutes a corner in each
of the search, power and main benches. The tables therefore keep 20 cycles for the
search's sequence, and the steady amplitude of a code (the search bench's base_mv,
the power bench's preload and the model bench's transistor figures) comes from the
two drive steps that bracket -Re{Zc1} = 60 ohm in its table, measured again in one
run with 120 settling cycles each. At the code and trim above, at tt, the 20-cycle
table gave 94.63 mV, the settled pair 99.72 mV (98.52 mV with 80 cycles) and a table
with every step settled for 150 cycles 100.18 mV. The pair costs about as much as
two partial tables.

The search's sequence runs on the 20-cycle tables, corrected where it matters. A
code whose 20-cycle steady amplitude lies between 0.8 of the release and 1.25 times
the trip has its two bracketing steps measured again with 120 settling cycles, and
the mean difference (2.2 ohm for codes 6 and 7 at slow) is added to its whole table.
Without it, the search at slow kept code 7 while code 6 settles near 88 mV, above the
87.0 mV trip, and the main bench's code below the result then held the trip
amplitude. Codes further from the levels keep their 20-cycle tables, so the floor
and the relaxation of distant trials are taken with -Re{Zc1} about 3 ohm low. The
start-up bench's Rneg(A) reads low for the same reason, so its time reads long. The
main bench's whole-circuit runs use the tables only for the drive current of an
amplitude, which settling does not move.

Drawn resistor segments
-----------------------

The drawn cells build long rhigh resistors from straight segments joined on metal
(the detector's 4.5 Mohm input resistors from ten, the squarer's bias resistor from
twenty). Extracted, each segment is a kit rhigh instance of its own, and the
extracted detector made the trip bench 3.7 times slower than its schematic.

Joining each chain of segments into one rhigh of the chain's total length, with each
inner net's capacitance moved to the nearer end, was tried and dropped. The wakeup
bench at tt took 51 s in place of 74 s, but the detector's trip at slow moved from
87.0 to 96.0 mV. The joined kit resistor puts the body capacitance of the whole
chain at its ends, where the segments keep most of it behind their own resistance,
and the detector's base is that sensitive to its load. The segments therefore stay
as drawn.

Detector couplings
------------------

In the first CI run with all four cells extracted, the clamp bench at slow did not
finish within signoff's 30 minutes, where it had taken 7 minutes with the schematic
detector. Run to 10 us in pieces, it spent minutes on each microsecond of the drive,
while the 0.43 V swing at the base reached the detector. With the detector as its
schematic, or with the extracted detector's 414 couplings under 0.5 fF split into a
capacitor of the same value from each net to ground, the same 10 us took under five
minutes. The merge step now splits those couplings for the detector, the DAC and the
squarer (``--ground-below 5e-16`` in the Makefile), while the core keeps its own,
which set C1, C2 and C3. Every net keeps at least its extracted capacitance. Which
coupling stalls the integrator was not found.

With the split, the trip bench's 30 mismatch samples took 10.5 CPU-minutes in place
of 34 and gave 82.9 to 88.73 mV trip and 78.6 to 84.89 mV release, against 82.83 to
88.69 and 78.61 to 84.87 mV before. The wakeup bench at tt took 46 s in place of
74 s with settle_us 17.48 against 17.52 us, and the duty bench at tt and the DAC's
own row at three corners kept their figures to the printed digits or within
0.3 % of duty.

Main bench runs
---------------

The growing code starts 10 % above the trip, and the code below the result at the
trip, where its margin is read. A third run of 40 measured cycles starts the code
below the result at 0.94 of the release and asks AMPHI for a definite low, because
that code may settle inside the hysteresis band. At slow, on the extracted detector,
AMPHI rose 11.8 us into a growing run that started 6 % above the trip, 0.3 us before
its end, which the bench's last-ten-cycles reading counts as toggling.

Operating point of one mismatch sample at fast
----------------------------------------------

In the tenth mismatch sample at fast, on the extracted core with the swing limiter, the
pulling bench's operating points failed at two trim codes through gmin and source
stepping, with ngspice naming the gain npn's thermal node, and so did the large-signal
check's. The same points solved in a deck of their own in some cases, so a network deck
that fails is run again one point a deck. Every whole-oscillator deck of the command
benches now also sets rshunt=1e12, 1 Tohm from every node to ground, which is a
thousandth of the switch leakage that sets the off plates at 105 C. With it the sample
solves, and the ten fast samples give 3.46 to 3.52 ppm largest step
(``signoff sim signoff/xtal.toml pulling --corner fast``, extracted core).

The tenth mismatch sample at tt then failed in the same way at bias code 8: Newton
from the solver's own guess left the gain npn's thermal node at NaN, and gmin and
source stepping failed after it. The same point solved at once with noopiter or with
gmin=1e-10, so a point that fails alone is tried with those options in turn, and a
stopped Zc1 table is repeated with noopiter as well as at half the step. Such a sample
costs about two minutes more than the others.

Result
------

The CI run of 2026-12-25 on commit 6852a6b (`bash .ci/run` on a clean clone with an
empty HOME, 8 cores) took 25 minutes and 164.5 CPU-minutes, against 42 minutes and 275
CPU-minutes before, with the drawn core extracted and simulated in every bench, the
low-ESR and bank benches and the layout checks added. Its bench wall times, added over
corners and samples: pulling 40 minutes (30 samples, one of which needed the repeats
above), osc 31, clamp 21, search 16, locus 15, trip 11, startup 7, power 7 (tt only),
lowesr 6, and the rest under 2.

With every network point from one S-parameter run, and with the model, logic and
flow benches and the logic's planted fault added, the CI run of 2026-12-25 on commit
4b6601d took 22 minutes and 130.5 CPU-minutes. Its bench wall times, added over
corners and samples: osc 27 minutes, pulling 21 (30 samples), clamp 18, search 13,
trip 9, locus 7, lowesr 5.5, power 5.5 (tt only), startup 5, model 5, flow 2.2
(one run), and the rest under 2. The faults took 3.6 minutes.

With the DAC, the detector and the squarer drawn, the CI rehearsal of 2026-12-26 on
commit c4e0565 (``bash .ci/run`` on a clean clone with an empty HOME, 8 cores) took
38 minutes and 236.0 CPU-minutes, above the 180 CPU-minutes of the budget, and every
configuration ended in SIGNOFF PASS. A run before the detector's couplings were split
took 256 CPU-minutes, 30 of them in the clamp bench at slow, which signoff stopped. The
extracted cells make every whole-oscillator step slower, and the settled drive steps
add to the search, power, main and model benches. No cut has been made for them yet.
