Model bench notes
=================

The model bench (``benches/model.py``) checks the course chapter's amplitude
equation against the transistors. It takes the small-signal parameters of the
oscillator from short block runs at the corner that signoff gives, predicts the
steady base amplitude of the searched code and its two neighbours from
Iq = Icrit·x·I0(x)/(2·I1(x)), and compares each with the amplitude where the
large-signal -Re{Zc1}(A) of the same code on transistors equals 60 ohm. Every run
simulates the extracted core (Magic's extraction with parallel fingers merged, both
banks included) with the DAC, detector and squarer as schematics.

Run it at one corner with::

    signoff sim signoff/xtal.toml model --corner tt

or ``make model CORNER=slow``. A run takes about two CPU-minutes, most of it in the
nine Zc1 drive steps.

Parameters
----------

The bench runs these simulations, all through the corner's header and netlist:

========================== ===================================================
Run                        Gives
========================== ===================================================
Linear network, 6 points   C1, C2, C3 and losses at trim codes 0 and 63 (bias
                           code 8), and gm at bias codes 1, 4, 10 and 31
Operating points, 4 codes  the gain npn's collector current, so gm/Ic and the
                           DAC's current per code
Linear network, 3 points   C1, C2, C3, gm and the base, collector and feedback
                           conductances at the searched code and its neighbours
Zc1 tables, 3 codes        the transistors' steady amplitude, three drive steps
                           a code about the model's amplitude
.noise, 2 runs             the phase-noise estimate at the searched code
========================== ===================================================

The trim code is the one nearest 24 MHz from the model's pulling, with each trim
code's network interpolated linearly between the two code ends (every bank bit adds
its capacitance linearly). The searched code comes from the model's own search:
the wake-up sequence of model/search.py runs on the model's Rneg(A), with gm at
each code from gm/Ic against the collector current and the design's nominal
detector levels (87.5 mV trip, 82.5 mV release). The bench reads no other bench's
results, so its trim and searched codes can differ by one from those of the search
bench. The comparison covers the code and both neighbours, so every code that a
search can end at near the threshold is checked.

Amplitude model
---------------

The critical transconductance gm_crit is where -Re{Zc} of the linear network first
reaches 60 ohm. The network includes its base, collector and feedback conductances
(G1, G2 and G3 of the pi network), so the collector's output conductance and Rf
raise gm_crit. The critical current is Icrit = gm_crit·Ic/gm, so the measured gm/Ic
of the code stands in for 1/UT, and x is the base amplitude over UT at the corner's
temperature. The transistors' drive steps are chosen from the model's amplitude
through the network's base transfer at gm_crit, at 0.85, 1.0 and 1.2 times that
current, and a step is added while -Re{Zc1} = 60 ohm lies outside them.

Results
-------

The figures below come from
``signoff sim signoff/xtal.toml model --corner CORNER`` on the extracted core, one
corner at a time. Amplitudes are in mV for the searched code's lower neighbour, the
searched code and its upper neighbour.

====== ==== ====== ==================== ==================== ====== ======
Corner Trim Codes  Model                Transistors          Error  CPU
                                                             (%)    (s)
====== ==== ====== ==================== ==================== ====== ======
tt     42   5-7    76.4, 96.3, 115.3    74.2, 94.4, 113.7    2.95   106
slow   35   6-8    75.5, 90.2, 104.4    73.7, 88.6, 103.2    2.35   123
fast   51   4-6    65.1, 92.6, 117.3    62.4, 90.7, 116.1    4.37   125
====== ==== ====== ==================== ==================== ====== ======

The specification holds the worst error over the three codes to 15 % at every
corner. Without the network's conductances (the lossless circle of the chapter) the
model read 76.4 to 122.6 mV at tt and the error was 11.6 %, and 8.7 % at slow. The
output conductance, the base's input conductance and Rf each raise gm_crit, by about
5 % together.

Note that the transistors' amplitude depends on how long each drive step settles.
The base's DC point moves with the swing through the bias loop of Rf, with a time
constant of about 45 cycles, and the Zc1 tables settle each step for 20 cycles.
At bias code 6, trim code 42, tt, -Re{Zc1} at 94 mV read 58.5 ohm after 20 cycles
and 62.9 ohm after 130. The bench therefore finds each code's crossing of 60 ohm on
its 20-cycle table and measures the two drive steps that bracket it again, settled
for 120 cycles each (benches/zc1.py, settled_crossing). The table above was taken
before that change. An earlier run with every step settled for 150 cycles, about
6.5 CPU-minutes a corner, gave:

====== ==================== ======
Corner Transistors (mV)     Error
                            (%)
====== ==================== ======
tt     79.2, 100.1, 120.5   4.35
slow   77.9, 93.5, 109.3    4.45
fast   67.7, 96.5, 123.0    4.57
====== ==================== ======

The model then lies 3 to 5 % below the transistors at every code, because the
settled tables read the steady amplitude 4 to 7 % higher.

Phase-noise estimate
--------------------

ngspice has no periodic noise analysis, so the phase noise is an estimate from
.noise at the quiescent point of the searched code, with the motional arm open and
a test current across it. The first run gives the open-circuit noise voltage across
the arm's terminals, which is every device's noise referred into the motional arm
(the collector current noise and Rf's among them). The crystal's own 4kT·Rm is added
to it. The second run gives the base's own noise density.

Leeson's form, L(df) = (2FkT/Ps)(1 + (f0/(2QL·df))²), is applied with the noise
factor F and the power Ps both referred into the arm. QL is ωLm over Rm plus the
network's passive loss (Re{Zc} at gm = 0, about 3 ohm), and Ps is the arm's steady
current squared times that loss over two. The arm current is the transistors' drive
current at their steady amplitude. Close to the carrier QL then cancels, and the
estimate is Sv/(Im·4π·Lm·df)². The far-out term 2FkT/Ps of Leeson's form is replaced
by the base's noise density over its carrier, because the base is where CLKOUT is
taken and its swing is far above the arm's voltage. Flicker noise is not included,
since .noise is linear and cannot show its upconversion.

The same runs as the table above gave these estimates at the searched code, in
dBc/Hz:

====== ======= ======== ========= ===================== =========
Corner 1 kHz   10 kHz   100 kHz   Arm noise (nV/rtHz),  Loaded Q
                                  Rm's share
====== ======= ======== ========= ===================== =========
tt     -142.8  -160.7   -164.7    1.41, 1.00            21,016
slow   -142.8  -160.5   -164.4    1.37, 0.88            21,098
fast   -142.0  -160.0   -164.0    1.43, 1.12            20,749
====== ======= ======== ========= ===================== =========

The kit's rhigh does make thermal noise in .noise. A lone rhigh of the Rf size gives
exactly 4kT·Re{Z} at 24 MHz (tests/test_model.py runs it), so Rf's noise needs no
hand-added source.

Output files
------------

Each run writes two tables in its run folder
(``build/signoff/xtal.sim.model/spec/model/CORNER/`` for ``signoff sim``). Both start
with a line of column names.

================= ============================================================
File              Columns
================= ============================================================
amplitude.txt     code, temp_c, bias_ua, icrit_ua, gm_ms, model_mv,
                  transistor_mv, arm_ua, one row for each of the three codes
phase_noise.txt   offset_hz, dbc_hz, the estimate from 100 Hz to 1 MHz
================= ============================================================
