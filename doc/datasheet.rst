xtal_osc 24 MHz crystal oscillator
==================================

xtal_osc is a 24 MHz Pierce crystal oscillator hard macro on IHP SG13G2. It is
meant as the reference clock of a processor that turns it off while it sleeps, so
it starts within 2 ms of enable and then runs at a low, safe amplitude. A single
npn13G2 in common emitter drives the crystal between XIN and XOUT. A 5-bit bias DAC
sets its current, a series clamp holds the collector below 1.5 V, and two 6-bit
capacitor banks set the load and with it the frequency. A peak detector tells the
search logic whether the base amplitude is above its threshold, and a squarer turns
the sine at XIN into CLKOUT in the 1.2 V domain.

The core (the npn, its feedback resistor, the clamp, the enable devices and both
banks), the DAC, the detector and the squarer are four drawn cells, and every figure
of the whole oscillator below is simulated on their extracted netlists with estimated
routes between them. The top cell that places the four is not drawn yet. The search logic (xtal_search) that drives
B[4:0] from AMPHI is synthesisable SystemVerilog for your digital domain, placed and
routed by the stock OpenROAD flow of the kit.

Pins
----

=========== ====== ====================================================================
Pin         Dir    Function
=========== ====== ====================================================================
VDDA        supply core, DAC and detector supply, 3.0 to 3.6 V
VDDD        supply logic inputs and CLKOUT, 1.08 to 1.32 V
VSS         supply ground
XIN         analog crystal pin at the base, also loaded by bank C1
XOUT        analog crystal pin at the collector, also loaded by bank C2
IBIAS       in     PTAT reference current sunk from the pin, 10 uA at 27 C
EN          in     enable, VDDD level; low turns the oscillator off
T0 to T5    in     trim code, VDDD level, T0 the LSB; the same code sets both banks
B0 to B4    in     bias code from the search logic, VDDD level, B0 the LSB
AMPHI       out    high while the base amplitude is above the detector's threshold
CLKOUT      out    24 MHz clock in the VDDD domain, low while disabled
=========== ====== ====================================================================

The search logic has these ports.

============== ====== ================================================================
Port           Dir    Function
============== ====== ================================================================
clk            in     search clock, 32 MHz at most in the flow's constraints
rst_n          in     asynchronous reset, active low
en             in     enable, synchronous to clk; also drives EN of the oscillator
amp_hi         in     AMPHI of the oscillator, synchronised inside by two flip-flops
wait_ticks     in     16 bits, the length of one wait in ticks of 64 clock cycles
bias           out    5 bits, to B[4:0]
done           out    high once the search has ended, while tracking
============== ====== ================================================================

Operation
---------

Enable
~~~~~~

Raise EN only after VDDA and VDDD are both within their ranges. While VDDA is down
and VDDD is up, AMPHI reads high.

While EN is low the DAC cuts the core's current, XIN, XOUT and the clamp gate are
pulled to VSS, every bank switch is held on and CLKOUT is low. When you raise EN,
the self-biased nodes (core base, squarer input, detector) settle within 100 us, and
AMPHI stays low during that time. The search logic must hold the bias code at full
scale (31) from the rising edge of EN, and xtal_search does so.

Wake search
~~~~~~~~~~~

At full scale the circuit's negative resistance is far above the crystal's motional
resistance, so the oscillation grows from noise and reaches 70 mV of base amplitude
within 0.606 ms at the worst corner. The search logic ignores AMPHI for 100 us after
EN rises and then waits for it. Once the detector trips, the logic runs a
successive-approximation search for the smallest bias code whose steady amplitude
stays above the detector's threshold (77 to 93 mV). Each trial is held for a number
of ticks set on its wait pin (64 clock cycles a tick), which must cover four
relaxation times of the amplitude: 1,400 ticks at a 32 MHz search clock for a 60 ohm
crystal and 4,200 ticks for a 20 ohm one. A trial ends at the first tick with AMPHI low,
and the last passing code is then restored for one wait, whatever AMPHI does, so code
0 is never applied. After the search the result is held once more and stepped up one
code a wait while AMPHI is low, and done is asserted. Done comes no sooner than six
waits after the first trip, 16.8 ms with a 60 ohm crystal at 1,400 ticks and 32 MHz.
CLKOUT is usable from the first trip on, because the base amplitude stays above
70 mV throughout the search (82.5 mV at worst).

Tracking
~~~~~~~~

The amplitude of a fixed bias code scales with absolute temperature, so after the
search the logic keeps tracking. While AMPHI is low it steps the code up one a wait,
up to 31. After AMPHI has been high for a whole interval it tries one code lower for
one wait and keeps it only if AMPHI stays high throughout. Both rules act on AMPHI's
level, never on its edges. If the detector never trips within 65,535 ticks, done is
asserted with the code at 31, and tracking starts from there. A fall of en returns
the code to 0 and clears done.

Trim code
~~~~~~~~~

The trim code sets the load capacitance and is static. You set it once per part on
the production tester from a count of CLKOUT at code 32, as described in the
production trim guide. A higher code gives a lower frequency. Over the corners and
mismatch samples the range is at least +78.15 and -52.1 ppm about code 32, in steps
of 1.067 to 3.536 ppm.

Crystal and board
-----------------

Every figure below is taken with this bench model of the crystal and board. A
crystal with a lower motional resistance is legal. Order the crystal for 24 MHz at a
load capacitance of 4.12 pF, which is the load of trim code 32 at tt (the fixed
trim table, from the extracted cells). The trim range is then centred on 24 MHz.

========================== ======================================================
Element                    Value
========================== ======================================================
Frequency                  24 MHz at a load of 4.124 pF
Motional Cm, Rm            5 fF, 60 ohm (worst case)
Motional Lm                8.801416 mH, series resonance 23.991581 MHz
Shunt C0                   3 pF
Each pin to ground         1.5 pF (pad, package and board)
Pin to pin                 0.2 pF (package)
========================== ======================================================

Electrical characteristics
--------------------------

The corners are tt (3.3 V, 1.2 V, 27 C, typical), slow (ss, 3.0 V, 1.08 V, -40 C,
worst-case passives and HBT, IBIAS 7.768 uA) and fast (ff, 3.6 V, 1.32 V, 105 C,
best-case passives and HBT, IBIAS 12.599 uA). Each figure is the worst over the
three corners, and over 10 fixed-seed mismatch samples a corner where the row has
them. Every figure comes from the full sign-off of the CI rehearsal of 2026-12-26 on
commit c4e0565 (``bash .ci/run`` on a clean clone with an empty HOME, ``signoff
run`` on every configuration in signoff/). In that run the core, the DAC, the
detector and the squarer are their extracted layouts (Magic's extraction with
parallel fingers merged), joined by the estimated routes of ip/xtal_osc.spice.
signoff's own table labels the rows "met on the schematic", although the run's
netlist holds the extracted cells. A source of model means the project's Python
model fed by transistor figures from the same run. The logic rows come from Icarus
and from the stock flow, which are judged at one corner.

The rows below are the specification's and the project's own, from the
whole-oscillator configuration. Each figure is the worst, with the range over the
corners and samples after it.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst (corner); range
     - Source
     - Status
   * - -Re{Zc} at full bias, trim code 0
     - at least 300 ohm
     - 416.02 ohm (fast); 416.02 to 455.78
     - extracted cells
     - met
   * - -Re{Zc} at full bias, trim code 63
     - at least 300 ohm
     - 394.047 ohm (slow); 394.05 to 457.48
     - extracted cells
     - met
   * - Zc locus against the C1, C2, C3 semicircle
     - at most 10 %
     - 4.176 % (fast); 3.212 to 4.176
     - extracted cells
     - met
   * - Steady base amplitude after the search
     - 70 to 150 mV
     - 87.52 mV (slow); 87.52 to 113.4
     - model on extracted Zc1
     - met
   * - Collector peak through enable, disable, re-enable and full-bias drive
     - below 1.5 V
     - 1.247301 V (slow); 1.127 to 1.2473
     - extracted cells
     - met
   * - Pulling at code 63 against mid code, 10 samples
     - at most -50 ppm
     - -52.1 ppm (fast, sample 3); -54.68 to -52.1
     - model on extracted capacitance
     - met
   * - Pulling at code 0 against mid code, 10 samples
     - at least +50 ppm
     - 78.15 ppm (fast, sample 8); 78.15 to 86.41
     - model on extracted capacitance
     - met
   * - Largest pulling step, 10 samples
     - at most 4 ppm
     - 3.536 ppm (slow, sample 10); 3.453 to 3.536
     - model on extracted capacitance
     - met
   * - Smallest pulling step, 10 samples
     - at least 0
     - 1.067 ppm (fast, sample 1); 1.067 to 1.198
     - model on extracted capacitance
     - met
   * - CLKOUT duty into four sg13g2_inv_1 at 70 and 150 mV
     - 45 to 55 %
     - 49.4635 % (fast, 70); 49.464 to 49.923
     - extracted cells
     - met
   * - Enable to 70 mV from a 1 uV seed
     - at most 2 ms (stretch 1 ms)
     - 0.6059 ms (slow); 0.5389 to 0.6059
     - model on extracted Zc1
     - met
   * - Power at mid code after the search
     - at most 0.6 mW
     - 0.1807 mW (tt)
     - extracted cells
     - met
   * - Closed-loop margin one code above the search result
     - at least 0 ohm
     - 3.54 ohm (slow); 3.54 to 19.92
     - extracted cells
     - met
   * - Closed-loop margin one code below the search result
     - at least 0 ohm
     - 3.822 ohm (fast); 3.822 to 12.62
     - extracted cells
     - met
   * - CLKOUT edges per crystal period in the whole-circuit run
     - 1
     - 1 (tt); 1 to 1
     - extracted cells
     - met
   * - AMPHI high above the trip and low below the release in the whole-circuit runs
     - 1
     - 1 (tt); 1 to 1
     - extracted cells
     - met
   * - Bias loop phase margin
     - at least 45 deg
     - 91.2651 deg (fast); 91.265 to 91.508
     - extracted cells
     - met
   * - Enable to settled self-biased nodes
     - at most 100 us
     - 27.3449 us (slow); 10.581 to 27.345
     - extracted cells
     - met
   * - AMPHI through enable, arm open
     - at most 0.5 V
     - 5.421012e-06 V (slow); 4.5554e-06 to 5.421e-06
     - extracted cells
     - met
   * - Highest off plate of both banks through enable and full-bias drive
     - at most 1.32 V
     - 0.942327 V (fast); 0.60664 to 0.94233
     - extracted cells
     - met
   * - Arm current before the disable over its value 3 us earlier
     - at most 1
     - 0.966263 (slow); 0.9342 to 0.96626
     - extracted cells
     - met
   * - Highest off plate of one bank through enable, 10 samples at fast
     - at most 1.32 V
     - 0.90451 V (fast, sample 3); 0.62339 to 0.90451
     - schematic bank
     - met
   * - Detector trip, 10 samples a corner
     - 77 to 93 mV
     - 88.73 mV (tt, sample 3); 82.9 to 88.73
     - extracted detector
     - met
   * - Detector release, 10 samples a corner
     - 77 to 93 mV
     - 78.6 mV (fast, sample 5); 78.6 to 84.89
     - extracted detector
     - met
   * - Lowest amplitude between first trip and done
     - at least 70 mV
     - 82.5 mV (fast); 82.5 to 84.19
     - model on extracted Zc1
     - met
   * - Base amplitude the duty bench applied, over the one asked
     - 0.97 to 1.03
     - 0.995836 (fast, 70); 0.99584 to 0.9965
     - extracted cells
     - met
   * - 20 ohm crystal at codes 16 and 31: collector
     - below 1.5 V
     - 1.076161 V (slow, code 31); 0.8659 to 1.0762
     - extracted cells
     - met
   * - 20 ohm crystal at codes 16 and 31: highest off plate
     - at most 1.32 V
     - 1.21072 V (slow, code 31); 0.82523 to 1.2107
     - extracted cells
     - met
   * - Model steady amplitude against transistors
     - at most 15 %
     - 5.042 % (fast); 3.041 to 5.042
     - model against extracted Zc1
     - met
   * - Search logic bench, failed checks
     - 0
     - 0 (tt)
     - RTL in Icarus against the model
     - met
   * - Search logic reset test, unknown outputs
     - 0
     - 0 (tt)
     - RTL in Icarus
     - met
   * - Search logic flow, routing and DRC violations
     - 0
     - 0 (tt)
     - stock OpenROAD flow
     - met

   * - Search logic setup slack at 32 MHz, 5 % derate, slow / fast Liberty
     - at least 0 ns
     - 20.587 / 23.083 ns
     - stock OpenROAD flow
     - met
   * - Search logic hold slack, 5 % derate, slow / fast Liberty
     - at least 0 ns
     - 0.583 / 0.086 ns
     - stock OpenROAD flow
     - met

Each drawn cell's own configuration holds the cell alone to one row: the core's
-Re{Zc} at codes 0 and 63 (at least 398.9 ohm), the DAC's smallest code step over the
mean step (0.99999), the detector's trip and release (86.75 to 88.18 and 82.51 to
84.34 mV) and the squarer's duty (49.46 to 49.97 %), each with zero DRC errors and an
LVS match in the same run.

Area
----

The drawn cells' areas, as reported by their configurations in the same CI run, are
145,232 um2 for the core with both trim banks, 64,112 um2 for the DAC, 163,877 um2
for the detector and 2,206 um2 for the squarer, 375,427 um2 in all. The top cell and
its routes are not drawn yet and are not included. The search logic, placed and
routed by the stock flow in the same run, has 599 cells (55 flip-flops) on a die of
34,760 um2.

Plots
-----

The plots are drawn by ``make plots`` (doc/plots.py) from the run folders of a full
sign-off (build/signoff/xtal/spec/) and from the fixed trim table. The plots below
have not been drawn again since the CI run of 2026-12-25 on commit 4b6601d, in which
the core was extracted and the DAC, detector and squarer were schematics.

.. figure:: locus.png

   Zc of bias codes 1 to 31 at trim codes 0 and 63 against the semicircle computed
   from C1, C2 and C3 at zero bias, at tt (locus bench). The dashed line is
   Rc = -60 ohm.

.. figure:: pulling.png

   Frequency against code 32 for every trim code, 10 mismatch samples at each
   corner (pulling bench) and the fixed trim table at tt without mismatch. Model on
   extracted capacitance.

.. figure:: startup.png

   Base amplitude from enable at full bias, trim codes 0 and 63, from the model's
   envelope fed by the extracted core's large-signal -Re{Zc1} (start-up bench). The
   dotted line is 70 mV.

.. figure:: amplitude.png

   Steady base amplitude of the searched bias code and its two neighbours at each
   corner's temperature, from the chapter's amplitude equation on block parameters
   (lines) and where the extracted core's large-signal -Re{Zc1} equals 60 ohm
   (points), model bench. The shaded band is 70 to 150 mV.

.. figure:: noise.png

   Phase noise estimate at the searched code, tt (model bench). It is an estimate,
   not a simulated spectrum.

.. figure:: xtal_core.png

   The drawn core (layout/plot.py from the GDS of layout/xtal_core.tcl).

Phase noise
-----------

ngspice has no periodic noise analysis, so the phase noise is an estimate. A .noise
run of the core at the searched code, with the motional arm open, gives every
device's noise referred into the arm (the collector current noise and Rf's among
them), and Leeson's form with the loaded Q turns it into sideband noise. Flicker
noise and its upconversion are not included, so the estimate is optimistic close to
the carrier. The table below is the model bench's estimate from the CI run of
2026-12-25 on commit 4b6601d and has not been updated from the rehearsal on c4e0565,
in dBc/Hz:

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 kHz
     - 10 kHz
     - 100 kHz
   * - tt
     - -142.8 (estimate)
     - -160.7 (estimate)
     - -164.7 (estimate)
   * - slow
     - -142.8 (estimate)
     - -160.5 (estimate)
     - -164.4 (estimate)
   * - fast
     - -142.0 (estimate)
     - -160.0 (estimate)
     - -164.0 (estimate)

Trim residual
-------------

The production trim takes the code from one fixed table for every part. Applied to
10 mismatch samples at each corner, each with a crystal at -30, 0 and +30 ppm from
nominal, it leaves the errors below (model on extracted capacitance, ``make trim``
at commit 9267129, outside CI). The crystal is ordered for code 32's load, so code 32
lands on 24 MHz at tt.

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

Every part ends within 2 ppm of 24 MHz.

Open items
----------

Every locked row is met in the CI run above. The following is not met, not built or
not run:

- The top cell that places the four drawn cells is not drawn. The routes between
  the cells are estimated wire loads in ip/xtal_osc.spice, and the area below adds
  the cells without the routes.
- CI takes more than the 180 CPU-minutes that its budget allows (see the bench
  notes), mostly in the whole-oscillator benches on the extracted cells.
- In the detector, the DAC and the squarer, couplings under 0.5 fF are split to
  ground before simulation, because some of the detector's stalled the clamp bench
  at slow. Which one does it has not been found.
- The search's sequence runs on Zc1 tables whose drive steps settle for 20 cycles
  against a bias time constant of about 45, corrected only for codes near the
  detector's levels. The floor and the start-up time therefore read slightly low and
  long.
- The crossings (``make crossings``) were last run at commit 9267129, before the
  small couplings were split, and all passed.
- The phase noise is an estimate without flicker noise.
- The trim table is taken at bias code 8 only, and how much the relative pulling
  moves with the bias code has not been run.
