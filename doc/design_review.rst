Design review
=============

The plan was reviewed three times, by reading and arithmetic, from the sides of
ordinary operation, limits and mode changes, and the budgets: before the first
transistor cut, during it, and before the layout and the search logic. The landed
macro was then reviewed a fourth time. Each finding below names the case that fails,
its severity, the fix, and the test or bench run that would fail if the fault came
back. Where no test covers a
finding yet, the table says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - high
     - A saturated series clamp at full bias lets the capacitance at IOUT ground its
       drain at 24 MHz, so XOUT sees about 1/gm of the clamp and -Re{Zc} falls far
       below the 300 ohm row.
     - The clamp is held in triode at full bias by its gate stack. IOUT of the zc and
       locus benches comes from xtal_dac, never from an ideal source.
     - zc at every corner, which also prints the clamp's Vds at both trim codes; locus
       at every corner.
   * - DR2
     - high
     - Pulling read from Im{Zc} at full bias overstates the steps at code 0
       (4.7 to 5.9 ppm) and would carry the error into the trim table.
     - Each code's C1, C2 and C3 come from the linear network, and the code is moved
       along its own circle to Rc = 60 ohm. One code is checked against the
       large-signal Zc1 at its steady amplitude.
     - pulling at every corner with its mismatch samples; the bench fails when the
       large-signal check differs by more than 2 ppm.
   * - DR3
     - medium
     - A 5.3 pF load at code 0 with a 0.09 pF LSB leaves the -50 ppm end without
       margin once off-bit residue and package capacitance are added.
     - C(0) is 5.1 pF and the LSB 0.095 pF per side. An off bit keeps at most 1.5 %
       of its capacitance.
     - pulling at every corner with its samples, on the extracted core with both
       banks drawn.
   * - DR4
     - high
     - A trial held for too short a time is decided on an amplitude still on its way
       down, so a code below threshold is kept.
     - Each trial is held for at least four relaxation times, and ends at once when
       amp_hi falls. The search bench runs the search's own sequence on the envelope
       fed by transistor -Re{Zc1}(A).
     - search at every corner, which logs each visited code's relaxation time against
       the wait; tests/test_search.py. The logic bench's cases tt_60ohm, slow_60ohm,
       fast_60ohm and hysteresis_band hold the RTL's trials to the model's.
   * - DR5
     - high
     - A 20 ohm crystal (legal) has three times the relaxation time, and a search
       that applies code 0 lets the oscillation die.
     - The wait pin counts ticks of 64 clocks, the wait is tripled for 20 ohm, and no
       trial or result is ever code 0.
     - ``make rm20`` runs the search bench at tt with Rm = 20 ohm; its last result
       (code 3, 127.6 mV, passed) is in the search notes. tests/test_search.py has
       the Icrit/3 case.
   * - DR6
     - high
     - The DAC step grows with absolute temperature, so a high threshold plus one step
       passes 150 mV at the fast corner.
     - An effective 3.6 mS at full bias (LSB about 3.2 uA), and the detector's trip and
       release both within 77 to 93 mV at every corner.
     - search at every corner prints trip_mv and release_mv beside base_mv.
   * - DR7
     - high
     - Disabling while oscillating leaves the DAC running into a collector whose base
       is grounded, and the crests reach about 2 V.
     - EN cuts IOUT and ICLAMP inside the DAC at once, the clamp gate goes to VSS, and
       XIN and XOUT are pulled down.
     - clamp at every corner, disabling with the crystal ringing from full-bias drive.
       The logic bench's cases disable_mid_search and disable_mid_tracking check that
       a fall of en returns bias to 0 in the RTL.
   * - DR8
     - high
     - The enable edge steps the base through C3, the detector's hold capacitor keeps
       the step and AMPHI rises within microseconds, so the search decides its MSB on
       a 1 uV oscillation.
     - The hold node is held at the replica's level while ENA is low, and the search
       ignores amp_hi for 100 us after en rises.
     - wakeup at every corner prints amphi_max_v, held below 0.5 V by a row of the
       project's own; the blanking is in the search sequence and in the RTL, whose
       logic bench case blanking_glitch raises amp_hi for 30 ticks of the blanking.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - RR1
     - high
     - EN falls during full-bias drive and rises 10 us later while the crystal still
       rings. The base restarts from 0 V through Rf, the npn stays off, and the
       clamp, which sources but cannot sink, lets the crests ratchet to the clamp
       level plus twice the ring (1.6 V seen in the first cut).
     - For about 2 us after ENA rises the core holds XOUT low and precharges XIN from
       its clamp stack's npn diode, so the npn conducts as soon as XOUT is released.
     - clamp at every corner re-enables 5 us after the full-bias disable.
   * - RR2
     - high
     - A 5-bit SAR applies code 0, as a trial or as a result, with a crystal well below
       60 ohm, or holds a sub-critical trial for a full wait, so the clock is lost
       long after start-up.
     - A trial ends when amp_hi falls and the last passing code is restored for one
       wait (TR1 replaced the first fix, a restore until amp_hi is high again). The
       result is the last passing code, and code 0 is never applied.
     - search at every corner prints floor_mv, the lowest base amplitude between the
       first trip and done, held at 70 mV or more by a row of the project's own;
       tests/test_search.py. The logic bench checks in every case that code 0 is never
       applied while en is high, and its cases tt_20ohm, slow_20ohm and fast_20ohm
       run the 20 ohm crystal through the RTL.
   * - RR3
     - medium
     - With a PTAT bias the amplitude scales with absolute temperature after the
       search, so a search at 105 C followed by a cool-down to -40 C ends near 52 mV.
     - After done, the logic steps up one code whenever amp_hi is low, and at
       intervals tries one code lower, restoring it as soon as amp_hi falls.
     - The logic bench's cases hot_to_cold and cold_to_hot (search at one end of the
       temperature range, then a ramp to the other) on the RTL against the model.
   * - RR4
     - medium
     - At enable the collector steps up while the off bits' plates sit at their bias,
       so an sg13_lv switch drain can see about 2 V (1.48 V seen at tt in the clamp
       bench with trim code 0).
     - xtal_bank has an EN input and keeps every switch on while EN is low and for
       about 5 us after it rises, so the plates stay at VSS while the node settles.
     - clamp at every corner prints plate_max_v, the highest off-bit switch drain of
       both banks at trim code 0, held at 1.32 V or less by a row of the project's
       own. The hold raises the re-enable collector peak, which the collector row
       still holds.
   * - RR5
     - medium
     - The detector's trip window holds offset, drift and hysteresis, but no bench
       simulates mismatch of the detector. Once simulated, the first cut's trip
       spread from 73 to 94 mV over 10 samples at tt.
     - Sixteen followers a side, because the kit's npn mismatch does not shrink with
       Nx, and larger sinks, input pair and mirror load. The trip sigma fell from
       6.1 to about 3.2 mV, which still left samples outside the window at slow
       and fast. A later rework of the detector (its design notes) brought every
       sample inside.
     - trip bench, 10 samples at each corner, rows of the project's own for trip and
       release within 77 to 93 mV, met in the CI run on commit 4b6601d (trip 81.97 to
       91.42 mV, release 78.52 to 88.23 mV). The detector's nominal trip and release
       at two crossings of the operating ranges stay on the pending list.
   * - RR6
     - medium
     - The core and the two banks are drawn and extracted apart, so XIN-XOUT coupling
       between them is in no extracted netlist.
     - The drawn core is one parent cell with xtal_core, both banks and their wiring,
       checked and extracted as one.
     - signoff/xtal_core.toml signs off the drawn core with both banks (DRC, LVS,
       both -Re{Zc} rows after extraction), and every bench of signoff/xtal.toml
       simulates the extracted core.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - TR1
     - high
     - A code that settles inside the detector's hysteresis band never lifts amp_hi
       again after its restore, so a restore held until amp_hi is high never ends.
     - The restore lasts one wait, whatever amp_hi does. The remaining trials fail at
       once and the verify step lifts the code.
     - The logic bench's case hysteresis_band (code 10 settles at 84.1 mV, between
       the release and the trip) on the RTL against the model; the search bench runs
       the same rule on transistor Zc1 at every corner.
   * - TR2
     - high
     - Tracking on edges of amp_hi lowers the code after a time-out until it is below
       critical, and after a normal search sinks the amplitude below 70 mV.
     - Both tracking rules act on amp_hi's level.
     - The logic bench's cases timeout_then_tracking (a dead crystal until after the
       time-out, then tracking), hot_to_cold and cold_to_hot, on the RTL against the
       model.
   * - TR3
     - high
     - CI took 42 minutes on 8 cores and 275 CPU-minutes, well over 120 minutes on a
       2-core machine.
     - Pulling composes every code from code 0 and the single-bit networks and checks
       two codes directly, network runs start from one operating point, the search
       measures full scale whole and other codes from 43 mV up, the osc runs take 80
       steps a cycle and the clamp bench is a fifth shorter. The bench notes give the
       times.
     - .ci/run prints each bench's wall time and the run's CPU time.
   * - TR4
     - medium
     - Pulling rows judged on a cell that no extracted netlist holds could lose the
       banks' mismatch.
     - The pulling rows name xtal_core, which holds both banks once drawn.
     - A draft run of two mismatch samples on the extracted core gave figures that
       differ from the matched run (core notes); pulling at every corner with its 10
       samples on the extracted core.
   * - TR5
     - high
     - A 20 ohm crystal held at trial code 16 swings the base 1.4 V peak to peak at
       fast and lifts an off plate to 1.40 V.
     - Two diode-connected npn13G2 across the crystal, one each way, conduct where XIN
       and XOUT part by about 0.8 V. They hold a hard-driven crystal near 0.45 V of
       base amplitude and stay off over the searched 70 to 150 mV.
     - lowesr at every corner, preloaded at the unlimited swing of codes 16 and 31 with
       a 20 ohm crystal, rows of the project's own for the collector (below 1.5 V)
       and the highest of the twelve plates (at most 1.32 V).
   * - TR6
     - medium
     - The bank_plate row read one plate of one bank at nominal, while leakage
       mismatch at 105 C can move a plate by about 0.3 V.
     - The clamp bench reads the highest of all twelve plates, and a bench of one bank
       through enable runs 10 fixed-seed samples at fast.
     - clamp at every corner (bank_plate); bank at fast with 10 samples
       (bank_plate_mismatch), 0.62 to 0.90 V on the schematic bank.
   * - TR7
     - medium
     - No whole-circuit run looked at AMPHI, so a detector that never trips in the
       assembled oscillator passed every main row.
     - The osc bench preloads the growing code 4% above the trip, saves AMPHI, and
       requires it to start low, rise in that run and agree with the amplitude in
       every run whose amplitude lies outside the hysteresis band.
     - osc at every corner (main_detector, a row of the project's own).
   * - TR8
     - medium
     - README called every figure a schematic one, and its pulling figures came from
       one-bench runs.
     - Each README row says model, schematic or extracted layout and names the run.
     - README read at each landing.

Checked and found sound in the third review: the detector's hold node settles in about
0.3 us against relaxation times of 0.36 to 0.55 ms, and 0.1 pF more between XIN and
XOUT would cost about 1.4 ppm at the -50 ppm end. The drawn core adds 0.02 fF there.

Fourth review
-------------

The landed macro was tried as a new user would, and its netlists, layout, benches,
model, logic and sign-off configurations were read again.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - FR1
     - high
     - On a fresh clone, ``make main`` stopped at "there is no file
       build/extracted/xtal_core_merged.spice", because no bench target drew and
       extracted the core first.
     - Every drawn cell's GDS and merged extracted netlist are file targets of the
       Makefile, built from layout/NAME.tcl. Every bench target, ``make signoff``,
       ``make crossings`` and the trim targets depend on them.
     - ``make main`` on a fresh clone with an empty HOME.
   * - FR2
     - high
     - The detector's PTAT offset was an rhigh times a mirrored IDET, so it followed
       the rhigh sheet. The trip reached 93.26 mV at ff_wcs and the release fell to
       76.13 mV at ss_bcs.
     - The offset is now R2/R1 times the Vbe of the multiplier's npn alone, a ratio of
       two rhigh resistors, so the rhigh sheet cancels. Two attempts to take a PTAT
       part from a sink ratio instead (5:4, then with the replica's base resistor
       scaled to match) missed a crossing: the first at 95.37 mV (ff_wcs), the second
       at 75.89 mV (ss_bcs), because a true PTAT term rises faster with temperature
       than the old rhigh-times-IDET term did. The detector notes record each attempt.
     - trip at the crossings (``make crossings``), and the detector's mismatch rows at
       tt, slow and fast on the extracted detector.
   * - FR3
     - medium
     - The whole-circuit run of the code below the result started at the trip and
       ended inside the hysteresis band, so a detector that never released passed
       main_detector.
     - A third, short run starts the code below the result at 0.94 of the release,
       and the row needs a definite low there as well as a definite high in the
       growing run, which now starts 10 % above the trip. The decay margin is still
       read at the trip, because the code below the result may settle inside the
       hysteresis band, where the search lifts it.
     - osc at every corner (main_detector); tests/test_osc.py.
   * - FR4
     - medium
     - The clamp bench's drive reached 0.335 V of base amplitude, below the steady
       full-bias swing that a 60 ohm crystal carries.
     - The arm is kicked by a 3 V sine, past the steady full-bias current, and the
       bench prints the arm's peak current over the last microsecond before the
       disable against its value 3 us earlier. That ratio must not exceed 1, so the
       arm is not still growing towards the steady swing when EN falls.
     - clamp at every corner (clamp_drive, a row of the project's own; collector and
       bank_plate).
   * - FR5
     - medium
     - The wire loads between the drawn core and the schematic blocks were removed
       with the core's layout, leaving only IDET's.
     - ip/xtal_osc.spice estimates the routes from a floorplan of the four cells: XIN
       to the detector and the squarer, XIN to XOUT, IOUT, ICLAMP, ENA, ENAB and IDET.
     - every whole-oscillator bench.
   * - FR6
     - medium
     - The trim range was off centre: code 32 sat +18.8 ppm above 24 MHz at tt.
     - The bench crystal is ordered for 24 MHz at code 32's load from the extracted
       core at tt, and the datasheet gives that load.
     - tests/test_crystal.py ties the crystal to the trim table's code 32; ``make
       trim`` with crystals 30 ppm either side at every corner.
   * - FR7
     - medium
     - The rule that each trial waits four relaxation times was only logged. At fast,
       code 4 relaxed in 0.611 ms against a 2.2 ms wait.
     - The search bench fails when a visited code that settles within 10 mV of the
       release relaxes more slowly than a quarter of the wait. The wait is 1,400
       ticks (2.8 ms at 32 MHz) for a 60 ohm crystal.
     - search at every corner; tests/test_sequence.py.
   * - FR8
     - low
     - Zc1 drive steps settled 20 cycles against a bias time constant of about 45, so
       steady amplitudes read 4 to 7 % low; power fell back silently on a zero
       amplitude; the detector bench's main named an undefined variable; the reset
       test's unknown en was hidden by an if; the duty bench did not check the
       amplitude it applied; the level shifters' worst split ran nowhere.
     - The steady amplitude of a code comes from its two bracketing drive steps
       measured again with 120 settling cycles. A drive current asked outside a
       table raises. The detector bench's main prints its own ramp. The reset test
       holds en and amp_hi unknown only while reset is asserted, then drives known
       levels, and checks bias and done apart. The duty bench prints the applied
       amplitude over the one asked. The crossings include ss at -40 C with VDDA
       3.6 V and VDDD 1.08 V.
     - search, power and model at every corner; tests/test_zc1.py,
       tests/test_detector.py; logic (reset_unknowns); duty (duty_drive, a row of
       the project's own); ``make crossings``.
   * - FR9
     - medium
     - Search durations in the trim guide and datasheet came from shorter waits; no
       supply order before EN was given.
     - Done is given as six waits after the first trip; EN follows VDDA and VDDD.
     - None; documents only.
