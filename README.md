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
| xtal_core | ip/xtal_core.spice | npn13G2 in common emitter, rhigh feedback resistor, sg13_hv NMOS series clamp held in triode by its gate stack, pull-downs, the enable sequence and both trim banks; the drawn cell |
| xtal_bank | ip/xtal_bank.spice | fixed cap_cmim and six binary cap_cmim bits (LSB 0.095 pF) with sg13_lv switches, drivers and a leakage-tracking plate bias |
| xtal_dac | ip/xtal_dac.spice | 5-bit cascoded sg13_hv PMOS DAC from IBIAS, level shifters, clamp and detector bias outputs; EN cuts IOUT and ICLAMP at once |
| xtal_detector | ip/xtal_detector.spice | AC-coupled npn follower peak detector, replica, offset stack, hysteresis comparator and enable blanking |
| xtal_squarer | ip/xtal_squarer.spice | cap_cmim coupling, self-biased inverter with a replica, gain stage and buffer into VDDD |
| xtal_osc | ip/xtal_osc.spice | the four top blocks and the estimated load on IDET, included by the benches |

The core is drawn as one cell with both banks by layout/xtal_core.tcl, a Magic
script that sources layout/xtal_bank.tcl. Every bench of the whole oscillator
simulates its extracted netlist. The picture below is drawn from the GDS by
layout/plot.py (`make plot`).

![Drawn core](doc/xtal_core.png)

The successive-approximation search logic is not built yet. Its sequence is
modelled in model/search.py, which the search, power and main benches run.

## Results

Every figure below is from the schematic (no layout is drawn yet). Unless the row
says otherwise it comes from the full `signoff run signoff/xtal.toml` of the CI run of
2026-12-25 on a clean clone, at the tt, slow and fast corners. That run missed the
pulling rows in one mismatch sample at fast, whose Zc1 run stopped on the npn. The
pulling figures are therefore from one-bench runs, `signoff sim signoff/xtal.toml
pulling --corner fast` with its 10 mismatch samples after the fix, and the same
bench at tt and slow without mismatch (`--samples 0`). The detector rows are from `signoff sim
signoff/xtal.toml trip --corner tt,slow,fast`.

| Row | Limit | Worst figure (corner) | Status |
|---|---|---|---|
| -Re{Zc} at full bias, trim code 0 | ≥ 300 ohm | 406 ohm (fast) | met |
| -Re{Zc} at full bias, trim code 63 | ≥ 300 ohm | 371 ohm (slow) | met |
| Zc locus against the C1, C2, C3 semicircle | ≤ 10 % | 3.9 % (fast) | met |
| Steady base amplitude after the search | 70 to 150 mV | 89.0 to 95.4 mV | met |
| Collector peak through enable, disable, re-enable and full-bias drive | ≤ 1.5 V | 1.37 V (slow) | met |
| Pulling at code 63 and code 0 against mid code | ≤ -50 and ≥ +50 ppm | -57.5 ppm (fast) and +88.0 ppm (fast) | met in one-bench runs |
| Largest and smallest pulling step | ≤ 4 ppm, ≥ 0 | 3.69 ppm (slow) and 1.55 ppm (slow) | met in one-bench runs |
| CLKOUT duty into four sg13g2_inv_1 at 70 and 150 mV | 45 to 55 % | 49.0 % (fast, 70 mV) | met |
| Enable to 70 mV from a 1 uV seed (model on transistor Zc1) | ≤ 2 ms (stretch 1 ms) | 0.65 ms (slow) | met |
| Power at mid code after the search | ≤ 0.6 mW | 0.187 mW (tt) | met |
| Closed-loop margin one code above / below the search result | ≥ 0 ohm | +13.5 ohm (slow) / +3.96 ohm (tt) | met |
| CLKOUT edges per crystal period in the whole-circuit run | 1 | 1 | met |
| Bias loop phase margin | ≥ 45 deg | 91.1 deg (fast) | met |
| Enable to settled self-biased nodes | ≤ 100 us | 27.6 us (slow) | met |
| AMPHI through enable, arm open | ≤ 0.5 V | 2.3 uV (slow) | met |
| Off MSB switch drain on XOUT through enable | ≤ 1.32 V | 1.04 V (fast) | met |
| Lowest amplitude between first trip and done | ≥ 70 mV | 79.6 mV (slow) | met |
| Detector trip and release, 10 mismatch samples a corner | 77 to 93 mV | trip up to 94.8 mV (fast), release down to 76.7 mV (slow) | missed, pending |
| Model steady amplitude against transistors | ≤ 15 % |  | not built, pending |

signoff/pending lists every row and part not yet met or built. The search RTL, the
layout and the model bench are not built yet.

## Use

You need ngspice 45 with OSDI, Magic 8.3, the IHP SG13G2 kit under `PDK_ROOT`,
Python 3.11, GNU make and `patch`. The Python packages, KLayout's module among them,
come from requirements.txt into .venv. The sign-off tool `signoff` must be installed. It is the project's
sign-off: only a last line of SIGNOFF PASS is signed off. While rows stay on
signoff/pending, `signoff run` ends in SIGNOFF OPEN.

Set up and run the main bench (the whole oscillator one code either side of the
search's result) at the typical corner:

    make main

Set up and run every test, draw and extract the core, measure its layout rules, then
run `signoff run` on every configuration in signoff/ (the whole oscillator and the
drawn core):

    make test

`make BENCH CORNER=slow` runs one bench at one corner, for example `make clamp
CORNER=fast`. `make layout` draws and extracts the core, `make rules` measures the
latch-up and wide-metal rules on it, and `make plot` draws its picture. `make rm20`
runs the search with a 20 ohm crystal, and `make crossings` runs each block's shortest
bench at the crossings of the operating ranges. Neither is part of `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | the blocks, one hand-written SPICE subcircuit each |
| benches/ | plain ngspice benches, the crystal and board model |
| model/ | the Python model and the command benches that call it |
| layout/ | the Magic scripts of the drawn core and its bank, the GDS and netlist steps after Magic, the own rule check, and the picture script |
| signoff/ | the two sign-off configurations, their copies of the locked limits, and the pending list |
| crossings/ | the configuration of the crossings run, outside CI |
| tests/ | unit tests of the model, the measurements and the layout scripts, and the planted faults |
| doc/ | design review, design notes and the layout picture |
