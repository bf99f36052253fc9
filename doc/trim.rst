Production trim
===============

The trim code T[5:0] sets the load capacitance of both banks at once, and with it
the frequency at which the crystal oscillates. A higher code adds load and lowers the
frequency, by 1.08 to 3.55 ppm a code over the corners and mismatch. Each part is trimmed once on the tester: you
count CLKOUT at mid code (32), read the frequency error, and take the code from the
fixed table below. No second count is needed.

Procedure
---------

1. Power the part (VDDA, VDDD, IBIAS), hold T[5:0] at 32 and raise EN.
2. Wait until done is high. It comes no sooner than six waits after the first trip
   (16.8 ms at 1,400 ticks and 50.4 ms at 4,200 ticks with a 32 MHz clock).
3. Count the rising edges of CLKOUT over a gate of 6,000,000 cycles of a 24 MHz
   reference (0.25 s). One count is then 4 Hz, or 0.17 ppm, which is a sixth of the
   smallest step between codes. The reference's own error adds directly to the
   result, so it must be well below 0.2 ppm.
4. Compute the frequency f = N / 0.25 s from the count N, and the error
   e = f / 24 MHz - 1.
5. Pick the code k whose entry r(k) in the relative_ppm column of the table makes
   (1 + e)(1 + r(k)) - 1 smallest in magnitude. To first order this is the code
   whose r(k) is nearest to -e. A tie goes to the lower code.
6. Write k to T[5:0]. The code is static and must be held for as long as the
   oscillator is used.

The table covers +82.5 to -53.6 ppm about mid code. A part whose error lies outside
that range ends at code 0 or 63, and its residual is given by the same expression,
so it can be screened on the tester before the code is stored.

An example: a count of 6,000,282 gives f = 24,001,128 Hz and e = +47.0 ppm. The
table's nearest entry to -47.0 ppm is -47.745 ppm at code 59, which leaves
(1 + 47.0e-6)(1 - 47.745e-6) - 1 = -0.7 ppm.

Trim table
----------

The table holds, for every code, the bank capacitances C1 and C2 to ground, C3 across
the crystal, the pulling from series resonance and the frequency against code 32 that
step 5 uses. It comes from the extracted cells at tt with no mismatch, at bias code 8,
with the pulling converted by the model (p = -omega Cm Im{Zc} / 2 where each code's
Zc circle meets Rc = 60 ohm). It is a generated file: ``make trim-table`` runs
``signoff sim signoff/xtal.toml trimtable --corner tt`` and stores the run's table.

.. literalinclude:: trim_table.txt

Only differences against code 32 are used, so an error common to every code (the
crystal's own offset, the board, the amplitude) cancels in the count. The table is
taken at one bias code. The bias code that the search leaves in each part differs,
and how much the relative pulling moves with it has not been run.

Residual after trim
-------------------

``make trim`` applies the procedure to 10 fixed-seed mismatch samples at each corner
(``signoff sim -j 2 signoff/xtal.toml trim --corner tt,slow,fast --samples 10``),
each with a crystal at -30, 0 and +30 ppm from its nominal series resonance. Every
sample's own pulling table, from its own extracted-core network at its corner, sets
the frequency that the tester counts and the frequency at the code picked from the
fixed table. The residual is the error of that frequency against 24 MHz. The count
is taken at the corner's own temperature, as the part would be trimmed there.

Each residual below is the worst of the 10 samples, with the sample that gave it,
from ``make trim`` on the extracted cells with the crystal ordered for code 32's load
(commit 9267129, outside CI). The run took
10 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 32 error, nominal crystal
     - Crystal -30 ppm
     - Crystal 0 ppm
     - Crystal +30 ppm
   * - tt
     - -0.2 to 0.0 ppm
     - -0.386 ppm (sample 1)
     - -0.184 ppm (sample 3)
     - -0.137 ppm (sample 1)
   * - slow
     - -13.2 to -13.0 ppm
     - +1.809 ppm (sample 10)
     - +1.592 ppm (sample 5)
     - -0.801 ppm (sample 1)
   * - fast
     - +13.8 to +14.0 ppm
     - -0.199 ppm (sample 3)
     - +0.552 ppm (sample 6)
     - +0.798 ppm (sample 6)

Every part ends within 2 ppm of 24 MHz. Code 32 sits 13 ppm low at slow and 14 ppm
high at fast with a nominal crystal, because the capacitor corners move the load, so
a crystal 30 ppm off needs at most 44 ppm of pulling, inside the +78 and -52 ppm
that the codes reach at every corner. The residual is largest at slow, where the
steps are larger than those of the tt table.

The residual leaves out the tester reference's error, the dependence of pulling on
the bias code, the crystal's tolerance of Cm and C0, and any drift of the crystal or
the load with temperature after trim.
