# lizard-xtal

lizard-xtal is a 24 MHz Pierce crystal oscillator hard macro on IHP SG13G2. It is the
reference clock of a processor that sleeps with the oscillator off, so it must start
within 2 ms from a worst-case crystal (5 fF, 60 ohm, 3 pF shunt) and settle at a low,
safe amplitude. The design is done by negative-resistance analysis: at full bias the
circuit's -Re{Zc} stays far above the crystal's motional resistance and inside the
existence limit set by C3, and a wake-up search then lowers the bias to the smallest
code whose amplitude stays above the detector's threshold. A production trim code
sets the load capacitance.

The core runs from 3.0 to 3.6 V (VDDA), the logic and clock output from 1.08 to
1.32 V (VDDD), over -40 to 105 C. The bias current (PTAT, 10 uA at 27 C) and the search
clock come from the chip.

## Block diagram

```
 IBIAS ─►┌──────────┐ IOUT ┌─────────────────────────┐
 EN ────►│ xtal_dac │─────►│ xtal_core               │
 B[4:0]─►│          │ICLAMP│ series clamp ─► XOUT    │◄── VDDA
         │          │─────►│ npn13G2, Rf XOUT-XIN    │
         └──┬───────┘      └──┬────────────────┬─────┘
   ENA, ENAB, IDET         XIN│  ┌─crystal─┐   │XOUT
            │                 ├──┤         ├───┤
 AMPHI ◄─┌──▼──────────┐      │  └─────────┘   │
         │xtal_detector│◄─────┤                │
         └─────────────┘  ┌───▼──────┐   ┌─────▼────┐
 CLKOUT◄─┌────────────┐   │xtal_bank │   │xtal_bank │◄── T[5:0]
         │xtal_squarer│◄──│ (C1)     │   │ (C2)     │
         └────────────┘   └──────────┘   └──────────┘
```

| Block | File | Contents |
|---|---|---|
| xtal_core | ip/xtal_core.spice | npn13G2 in common emitter, rhigh feedback resistor, sg13_hv NMOS series clamp held in triode by its gate stack, a swing limiter, pull-downs, the enable sequence and both trim banks; drawn |
| xtal_bank | ip/xtal_bank.spice | fixed cap_cmim and six binary cap_cmim bits (LSB 0.095 pF) with sg13_lv switches, drivers and a leakage-tracking plate bias; drawn twice inside xtal_core |
| xtal_dac | ip/xtal_dac.spice | 5-bit cascoded sg13_hv PMOS DAC from IBIAS, level shifters, clamp and detector bias outputs; EN cuts IOUT and ICLAMP at once; drawn |
| xtal_detector | ip/xtal_detector.spice | AC-coupled npn follower peak detector, replica, Vbe-ratio offset, hysteresis comparator and enable blanking; drawn |
| xtal_squarer | ip/xtal_squarer.spice | cap_cmim coupling, self-biased inverter with a replica, gain stage and buffer into VDDD; drawn |
| xtal_osc | ip/xtal_osc.spice | the four top blocks and the estimated routes between them, included by the benches |
| xtal_search | rtl/xtal_search.sv | the wake-up search and tracking logic that drives B[4:0] from AMPHI, synthesisable SystemVerilog, placed and routed by the stock OpenROAD flow in flow/ |

Each analog block but the bank is drawn as a cell of its own by a short Magic
script in layout/ (xtal_core.tcl, which sources xtal_bank.tcl for both banks,
xtal_dac.tcl, xtal_detector.tcl and xtal_squarer.tcl). Every bench of the whole
oscillator simulates the four extracted netlists, and ip/xtal_osc.spice adds the
estimated routes between the cells. The top cell that places the four is not drawn
yet. The pictures are drawn from the GDS by layout/plot.py (`make plot`); the core
is shown below, and each block's notes in doc/notes/ show its own cell.

![Drawn core](doc/xtal_core.png)

The search logic (rtl/xtal_search.sv) and its Python model (model/search.py) step the
same sequence: blanking after EN, a successive approximation from the MSB, a verify
step, and tracking on AMPHI's level after done. The search, power and main benches
run the model on transistor Zc1, and the logic bench runs the RTL in Icarus through
cocotb against the model. doc/datasheet.rst is the user guide of the macro, and
doc/trim.rst the production trim procedure.

## Results

Every figure below comes from the full sign-off of the CI rehearsal of 2026-12-26 on
commit c4e0565 (`bash .ci/run` on a clean clone with an empty HOME, 8 cores: 38
minutes and 236.0 CPU-minutes), in which every configuration ended in SIGNOFF PASS.
The core, the DAC, the detector and the squarer are simulated as their extracted
layouts (Magic's extraction with parallel fingers merged), joined by the estimated
routes of ip/xtal_osc.spice. Rows marked model are the project's Python model fed by
transistor figures from the same runs. Each figure is the worst over tt, slow and
fast, and over the 10 fixed-seed mismatch samples where a row has them, with the
range after it.

| Row | Limit | Worst figure (corner); range | Source | Status |
|---|---|---|---|---|
| -Re{Zc} at full bias, trim code 0 | at least 300 ohm | 416.02 ohm (fast); 416.02 to 455.78 | extracted cells | met |
| -Re{Zc} at full bias, trim code 63 | at least 300 ohm | 394.047 ohm (slow); 394.05 to 457.48 | extracted cells | met |
| Zc locus against the C1, C2, C3 semicircle | at most 10 % | 4.176 % (fast); 3.212 to 4.176 | extracted cells | met |
| Steady base amplitude after the search | 70 to 150 mV | 87.52 mV (slow); 87.52 to 113.4 | model on extracted Zc1 | met |
| Collector peak through enable, disable, re-enable and full-bias drive | below 1.5 V | 1.247301 V (slow); 1.127 to 1.2473 | extracted cells | met |
| Pulling at code 63 against mid code, 10 samples | at most -50 ppm | -52.1 ppm (fast, sample 3); -54.68 to -52.1 | model on extracted capacitance | met |
| Pulling at code 0 against mid code, 10 samples | at least +50 ppm | 78.15 ppm (fast, sample 8); 78.15 to 86.41 | model on extracted capacitance | met |
| Largest pulling step, 10 samples | at most 4 ppm | 3.536 ppm (slow, sample 10); 3.453 to 3.536 | model on extracted capacitance | met |
| Smallest pulling step, 10 samples | at least 0 | 1.067 ppm (fast, sample 1); 1.067 to 1.198 | model on extracted capacitance | met |
| CLKOUT duty into four sg13g2_inv_1 at 70 and 150 mV | 45 to 55 % | 49.4635 % (fast, 70); 49.464 to 49.923 | extracted cells | met |
| Enable to 70 mV from a 1 uV seed | at most 2 ms (stretch 1 ms) | 0.6059 ms (slow); 0.5389 to 0.6059 | model on extracted Zc1 | met |
| Power at mid code after the search | at most 0.6 mW | 0.1807 mW (tt) | extracted cells | met |
| Closed-loop margin one code above the search result | at least 0 ohm | 3.54 ohm (slow); 3.54 to 19.92 | extracted cells | met |
| Closed-loop margin one code below the search result | at least 0 ohm | 3.822 ohm (fast); 3.822 to 12.62 | extracted cells | met |
| CLKOUT edges per crystal period in the whole-circuit run | 1 | 1 (tt); 1 to 1 | extracted cells | met |
| AMPHI high above the trip and low below the release in the whole-circuit runs | 1 | 1 (tt); 1 to 1 | extracted cells | met |
| Bias loop phase margin | at least 45 deg | 91.2651 deg (fast); 91.265 to 91.508 | extracted cells | met |
| Enable to settled self-biased nodes | at most 100 us | 27.3449 us (slow); 10.581 to 27.345 | extracted cells | met |
| AMPHI through enable, arm open | at most 0.5 V | 5.421012e-06 V (slow); 4.5554e-06 to 5.421e-06 | extracted cells | met |
| Highest off plate of both banks through enable and full-bias drive | at most 1.32 V | 0.942327 V (fast); 0.60664 to 0.94233 | extracted cells | met |
| Arm current before the disable over its value 3 us earlier | at most 1 | 0.966263 (slow); 0.9342 to 0.96626 | extracted cells | met |
| Highest off plate of one bank through enable, 10 samples at fast | at most 1.32 V | 0.90451 V (fast, sample 3); 0.62339 to 0.90451 | schematic bank | met |
| Detector trip, 10 samples a corner | 77 to 93 mV | 88.73 mV (tt, sample 3); 82.9 to 88.73 | extracted detector | met |
| Detector release, 10 samples a corner | 77 to 93 mV | 78.6 mV (fast, sample 5); 78.6 to 84.89 | extracted detector | met |
| Lowest amplitude between first trip and done | at least 70 mV | 82.5 mV (fast); 82.5 to 84.19 | model on extracted Zc1 | met |
| Base amplitude the duty bench applied, over the one asked | 0.97 to 1.03 | 0.995836 (fast, 70); 0.99584 to 0.9965 | extracted cells | met |
| 20 ohm crystal at codes 16 and 31: collector | below 1.5 V | 1.076161 V (slow, code 31); 0.8659 to 1.0762 | extracted cells | met |
| 20 ohm crystal at codes 16 and 31: highest off plate | at most 1.32 V | 1.21072 V (slow, code 31); 0.82523 to 1.2107 | extracted cells | met |
| Model steady amplitude against transistors | at most 15 % | 5.042 % (fast); 3.041 to 5.042 | model against extracted Zc1 | met |
| Search logic bench, failed checks | 0 | 0 (tt) | RTL in Icarus against the model | met |
| Search logic reset test, unknown outputs | 0 | 0 (tt) | RTL in Icarus | met |
| Search logic flow, routing and DRC violations | 0 | 0 (tt) | stock OpenROAD flow | met |
| Search logic setup slack at 32 MHz, 5 % derate, slow / fast Liberty | at least 0 ns | 20.587 / 23.083 ns | stock OpenROAD flow | met |
| Search logic hold slack, 5 % derate, slow / fast Liberty | at least 0 ns | 0.583 / 0.086 ns | stock OpenROAD flow | met |

Each drawn cell's own configuration ends in SIGNOFF PASS in the same run, with zero
DRC errors, an LVS match and its row on the extracted cell alone:

| Cell | Row | Figure | Area |
|---|---|---|---|
| xtal_core | -Re{Zc} at trim codes 0 and 63, at least 300 ohm | 398.9 ohm (slow, code 63) | 145,232 um2 |
| xtal_dac | smallest code step over the mean step, at least 0.5 | 0.99999 (fast) | 64,112 um2 |
| xtal_detector | trip and release, 77 to 93 mV | 86.75 to 88.18 / 82.51 to 84.34 mV | 163,877 um2 |
| xtal_squarer | duty at 70 and 150 mV, 45 to 55 % | 49.46 to 49.97 % | 2,206 um2 |

The four cells add up to 375,427 um2 before the top cell's routes. The planted
faults were caught: two in the analog blocks, one in the core's layout and one in
the search logic. signoff/pending is empty. CI took more than the 180 CPU-minutes of
its budget (doc/notes/benches.rst). The phase noise is an estimate from the model
bench, and the datasheet gives it at every corner with the trim procedure's residual
and the plots.

## Use

You need ngspice 45 with OSDI, Magic 8.3, the IHP SG13G2 kit under `PDK_ROOT`,
Icarus Verilog 12 or later, the stock OpenROAD flow with its ihp-sg13g2 platform under
`FLOW_HOME` (with `openroad` and `yosys` on the path), Python 3.11, GNU make and
`patch`. The Python packages, KLayout's module among them,
come from requirements.txt into .venv, cocotb among them. The sign-off tool `signoff` must be installed. It is the project's
sign-off: only a last line of SIGNOFF PASS is signed off. While rows of a
configuration stay on signoff/pending, its `signoff run` ends in SIGNOFF OPEN.

Set up, draw and extract the cells, and run the main bench (the whole oscillator
one code either side of the search's result) at the typical corner:

    make main

Set up and run every test, draw and extract every cell, measure their layout rules,
then run `signoff run` on every configuration in signoff/ (the whole oscillator and
each drawn cell):

    make test

`make BENCH CORNER=slow` runs one bench at one corner, for example `make clamp
CORNER=fast`, and first draws and extracts whatever cell is missing or older than its
script. `make layout` draws and extracts every cell again, `make rules` measures the
latch-up and wide-metal rules on them, and `make plot` draws their pictures. `make rm20`
runs the search with a 20 ohm crystal, and `make crossings` runs each block's shortest
bench at the crossings of the operating ranges. `make logic` and `make flow` run the
search logic's bench and its OpenROAD flow. `make trim-table` stores the fixed trim
table, `make trim` applies the trim procedure to the mismatch samples, and `make
plots` draws the datasheet's plots from the run folders. None of rm20, crossings,
trim-table, trim and plots is part of `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | the blocks, one hand-written SPICE subcircuit each |
| rtl/ | the search logic in SystemVerilog |
| flow/ | the stock OpenROAD flow's configuration, constraints and the script that runs it and reads its reports |
| benches/ | plain ngspice benches, the crystal and board model, and the command benches in Python (`python -m benches.osc` and so on) with their ngspice runner and Zc1 tables |
| model/ | the Python model: the chapter's equations, one subject a file |
| layout/ | the Magic scripts of the drawn cells and their shared procedures, the GDS and netlist steps after Magic, the own rule check, and the picture script |
| signoff/ | the sign-off configurations of the whole oscillator and of each drawn cell, the copies of the locked limits, and the pending list |
| crossings/ | the configuration of the crossings run, outside CI |
| tests/ | unit tests of the model, the measurements and the layout scripts, the logic bench's cases, and the planted faults |
| doc/ | the datasheet, the trim procedure, design review, design notes, the plots and their script |
