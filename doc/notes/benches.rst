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
