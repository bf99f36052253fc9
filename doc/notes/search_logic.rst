Search logic notes
==================

The wake-up search is a small synchronous block, xtal_search, in
rtl/xtal_search.sv. It sets the DAC's bias code from the detector's amp_hi, and it
keeps adjusting the code after the search, because the amplitude of a fixed code
scales with absolute temperature. model/search.py holds the same state machine
(``Logic``), stepped once a tick, and every search bench runs it.

Ports
-----

============== ========= ===========================================================
Port           Direction Function
============== ========= ===========================================================
clk            in        search clock, 32 MHz in the flow's constraints
rst_n          in        asynchronous reset, active low
en             in        enable, synchronous to clk; low holds bias at 0
amp_hi         in        detector output, asynchronous, through two flip-flops
wait_ticks     in        length of one wait in ticks of 64 clocks (0 acts as 1)
bias[4:0]      out       DAC code
done           out       high once the search has ended, low while en is low
============== ========= ===========================================================

Every decision is taken on a tick, once in 64 clocks, counted from the clock edge
that sees en high. Note that amp_hi reaches the state machine two clocks after it
changes, so the model sees it one tick late. Both outputs come straight from
flip-flops with a reset, and a fall of en clears them on the next clock edge.

State machine
-------------

======== ========== ==================================================================
State    bias       Leaves when
======== ========== ==================================================================
IDLE     0          en is high, to BLANK
BLANK    31         50 ticks (100 us at 32 MHz) have passed, to WAIT; amp_hi is ignored
WAIT     31         amp_hi is high, to TRIAL with code 16; or after 65,535 ticks
                    without it, to TRACK with done asserted
TRIAL    trial      amp_hi is low on any tick, to RESTORE (the trial failed); or it
                    stayed high for the whole wait, to the next trial or VERIFY
RESTORE  last pass  one wait has passed, whatever amp_hi does, to the next trial or
                    VERIFY
VERIFY   result     one wait has passed: done if amp_hi is high or the code is 31,
                    otherwise the code steps up one and the wait repeats
TRACK    result     a wait ends with amp_hi low: one code up (31 at most); the eighth
                    wait in a row with amp_hi high on every tick: to LOWER
LOWER    one lower  amp_hi is low on any tick, to TRACK with the code restored; or it
                    stayed high for the whole wait, to TRACK with the lower code kept
======== ========== ==================================================================

Each trial code is the largest failing code with the next lower bit set, starting
from 16, so code 0 is never applied and the result is the smallest code that passed.
A code that settles inside the detector's hysteresis band leaves amp_hi low after
its restore. The remaining trials then fail at once, and the verify step lifts the
code by one. Tracking acts on the level of amp_hi, never on its edges. After a
time-out amp_hi never rose, so code 31 is kept until amp_hi has been high for eight
whole waits.

Logic bench
-----------

The bench runs the RTL in Icarus through cocotb (benches/logic_tb.py) in a closed
loop with the crystal's envelope. On every tick it reads bias, advances the model's
envelope dA/dt = A (Rneg(A) - Rm) / (2 Lm) by one tick under that code, and drives
amp_hi from the detector model with its hysteresis. The model's own state machine
runs the same case alone, and the two code sequences and done sequences must be
equal on every tick. Each case also checks that code 0 is never applied while en is
high, that a fall of en clears bias and done, and where the case asks for it, done,
the result code, the lowest amplitude after done (70 mV) and the highest amplitude
at the end (150 mV).

The cases are in tests/cases/search_cases.toml. The core there is analytic, not
transistor data: Rneg(A) = R1 code 2 I1(x) / (x I0(x)) with x = A/UT, where R1 is
13, 12 and 14 ohm a code at tt (27 C), slow (-40 C) and fast (105 C). The bench's
clock is 500 kHz, so a tick is 128 us and a wait of 18 ticks is about four
relaxation times of a 60 ohm crystal. The search's own floor between the first trip
and done is left to the search bench, which runs at the real 2 us tick.

===================== ======================================================== ===========
Case                  What it runs                                             Findings
===================== ======================================================== ===========
tt_60ohm, slow_60ohm, search and tracking of a 60 ohm crystal at each corner   DR4, RR2
fast_60ohm
tt_20ohm, slow_20ohm, the same with a 20 ohm crystal and a 54-tick wait        DR5, RR2
fast_20ohm
hysteresis_band       code 10 settles at 84.1 mV, between release and trip,    TR1, DR4
                      and is restored after code 9 fails; the result is 11
disable_mid_search    en falls during a trial and rises 30 ticks later         DR7
disable_mid_tracking  en falls after done and rises 20 ticks later             DR7
timeout_then_tracking a dead crystal until after the 65,535-tick time-out,     TR2
                      then tracking from 31 with a live one
blanking_glitch       amp_hi high for 30 ticks during blanking                 DR8
hot_to_cold           search at 105 C, then a ramp to -40 C                    TR2, RR3
cold_to_hot           search at -40 C, then a ramp to 105 C                    TR2, RR3
shortest_wait         a wait of one tick                                       DR5
longest_wait          a wait of 65,535 ticks, through the first trial          DR5
===================== ======================================================== ===========

The timeout and longest-wait cases run the full 65,535 ticks (4.2 million clocks).
The clock runs in the Verilog top, and Python wakes twice a tick, so the whole bench
takes about 25 s.

The reset test (benches/xtal_search_reset.sv) resets the block with en and amp_hi
each at 0, 1 and x, the first time before any clock edge, and then runs 4,000 clocks.
It counts every sample with an unknown output.

You run both with ``make logic``, which is
``signoff sim signoff/xtal.toml logic --corner tt``. It printed
``failures = 0`` and ``reset_unknowns = 0``.

The planted fault tests/faults/trial_bit_kept.patch leaves a failed trial's code on
bias through its restore. In a copy of the project with the patch applied,
``.venv/bin/python -m benches.logic`` printed ``failures = 26``.

Flow
----

flow/config.mk takes the RTL through the stock OpenROAD flow on the ihp-sg13g2
platform, with Yosys reading the SystemVerilog through slang. The flow repairs at
the slow and fast Liberty corners at once (CORNERS) with a hold margin of 0.1 ns,
and repairs timing after the clock tree with the propagated clock (post_cts.tcl).
The clock tree keeps clusters of 8 because of Liberty's fanout limit, the tracks on
Metal1 to Metal5 follow the cells' grid, and the fillers are plain fill cells.
flow/xtal_search.sdc sets a 32 MHz clock, a fifth of the period for the port delays,
a 5% derate on every path, and a false path from the asynchronous amp_hi.

After the flow, flow/run.py reads the detailed router's last violation count and
the antenna counts from the route log, and times the routed block with its
extracted parasitics at each corner (flow/slack.tcl). A missing report or an unread
line stops it.

You run it with ``make flow``, which is
``signoff sim signoff/xtal.toml flow --corner tt``. The run took about 2.5
CPU-minutes and printed:

===================== ==========
Figure                Value
===================== ==========
violations            0
setup_slack_slow_ns   20.587
hold_slack_slow_ns    0.583
setup_slack_fast_ns   23.083
hold_slack_fast_ns    0.086
===================== ==========

Synthesis gives 599 cells, 55 of them flip-flops. The flow's results are left in
build/flow.
