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
